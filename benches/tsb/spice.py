#=====================================================================
# tsb/spice.py   ngspice runs and their printed results
#=====================================================================
import ctypes
import ctypes.util
import math
import os
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


class StepLimit(SpiceError):
    pass


# ---------------------------------------------------------------------
# start-up file
# ---------------------------------------------------------------------
OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def spiceinit_text(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"missing compiled model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, pdk_root=None):
    path = Path(folder) / ".spiceinit"
    path.write_text(spiceinit_text(pdk_root))
    return path


# ---------------------------------------------------------------------
# log checks
# ---------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|unable to open|cannot open|"
                    r"too (few|many) parameters for subcircuit|undefined parameter", re.I)
_VALUE = re.compile(r"^\s*(?:[a-z]+\d*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def spice_number(text):
    """A number as SPICE writes it: 1.5e-9, 1.5n or 1.5ns."""
    match = re.fullmatch(rf"({NUMBER})(meg|mil|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * _SCALE.get(match[2], 1.0)


def error_lines(text):
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def check_log(text, what="ngspice"):
    found = error_lines(text)
    if found:
        raise SpiceError(f"{what}: {found[0]}" + (f" (and {len(found) - 1} more)" if len(found) > 1 else ""))


def parse_values(text, names):
    """Last value printed as 'name = number' for each name asked for, keyed in lower case."""
    seen = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            seen[match[1].lower()] = match[2]
    values = {}
    for name in names:
        key = name.lower()
        if key not in seen:
            raise SpiceError(f"no value printed for {name}")
        if not re.fullmatch(NUMBER, seen[key]):
            raise SpiceError(f"{name} = {seen[key]} is not a number")
        values[key] = float(seen[key])
        if not math.isfinite(values[key]):
            raise SpiceError(f"{name} = {seen[key]} is not finite")
    return values


# ---------------------------------------------------------------------
# batch runs
# ---------------------------------------------------------------------
def saved_vectors(deck):
    names = []
    for line in deck.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".save":
            names += [word for word in words[1:] if word.lower() != "all"]
    return names


def _split_measures(deck):
    """The deck without its .meas lines, and those lines as control-language meas commands."""
    kept, measures = [], []
    for line in deck.replace("\n+", " ").splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() in (".meas", ".measure"):
            measures.append("meas " + (words[1] if len(words) > 1 else ""))
        else:
            kept.append(line)
    return "\n".join(kept) + "\n", measures


def run_deck(deck, folder, names=(), max_points=200_000, name="deck"):
    """Run a deck with ngspice -b in folder and return (log text, values of names).

    The step count is limited through the raw file, which ngspice -b streams one
    accepted time point at a time: prlimit caps its size at max_points points of
    the .save vectors, so a longer run is stopped by the kernel. ngspice refuses
    .meas together with a raw file, so the measures run in a second ngspice on
    the raw file. A deck with a .control block runs as it is, and there the cap
    only bounds the files that the block writes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    if not deck.rstrip().lower().endswith(".end"):
        deck = deck.rstrip() + "\n.end\n"
    control = re.search(r"(?im)^\s*\.control\b", deck)
    vectors = saved_vectors(deck)
    if not control and not vectors and re.search(r"(?im)^\s*\.tran\b", deck):
        raise SpiceError("a limited transient needs .save lines naming its vectors")
    limit = max_points * 8 * (len(vectors) + 1) + 4096 + 100 * len(vectors)
    if control:
        log = _ngspice(deck, folder, name, max_points * 40 * (len(vectors) + 2) + 1_000_000, [])
    else:
        netlist, measures = _split_measures(deck)
        log = _ngspice(netlist, folder, name, limit, ["-r", f"{name}.raw"])
        if measures:
            lines = [f"* measures of {name}", "rpass pass 0 1", ".op", ".control", f"load {name}.raw",
                     *measures, ".endc", ".end"]
            log += _ngspice("\n".join(lines) + "\n", folder, f"{name}_measures", 1_000_000, [])
    return log, parse_values(log, names)


def _ngspice(deck, folder, name, limit, options):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["prlimit", f"--fsize={limit}", "stdbuf", "-oL", "ngspice", "-b", *options, deck_path.name],
                          cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          errors="replace")
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode in (-25, 128 + 25):
        raise StepLimit(f"{deck_path}: more than the allowed time points")
    if done.returncode != 0:
        raise SpiceError(f"{deck_path}: ngspice exit code {done.returncode}")
    check_log(done.stdout, str(deck_path))
    return done.stdout


def read_wrdata(path, columns=None):
    """Columns of a wrdata file as a 2-D array, one row a point. Non-numeric header lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing data file {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or not re.fullmatch(NUMBER, words[0]):
            if rows:
                raise SpiceError(f"{path}:{number}: text inside the data")
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number") from None
        if rows and len(row) != len(rows[0]):
            raise SpiceError(f"{path}:{number}: {len(row)} columns, {len(rows[0])} before")
        rows.append(row)
    if not rows:
        raise SpiceError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: values that are not finite")
    if columns is not None and data.shape[1] != columns:
        raise SpiceError(f"{path}: {data.shape[1]} columns, {columns} expected")
    return data


# ---------------------------------------------------------------------
# shared-library session
# ---------------------------------------------------------------------
class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def find_libngspice():
    for path in (os.environ.get("LIBNGSPICE"), "/usr/local/lib/libngspice.so", "/usr/lib/libngspice.so",
                 "/usr/lib/x86_64-linux-gnu/libngspice.so.0", ctypes.util.find_library("ngspice")):
        if path and (Path(path).exists() or not path.startswith("/")):
            return path
    raise SpiceError("libngspice not found")


class Session:
    """One ngspice in this process (libngspice holds a single instance).

    Every transient runs in ngspice's background thread so that it can be
    halted once it has taken max_points accepted steps.
    """

    def __init__(self, folder, max_points=200_000):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.max_points = max_points
        self.lines, self.points, self.exited = [], 0, None
        self.finished, self.wake = threading.Event(), threading.Event()
        self.log = open(self.folder / "ngspice.log", "w")

        # start-up file of this folder only
        write_spiceinit(self.folder)
        os.environ["SPICE_USERINIT_DIR"] = str(self.folder)
        os.chdir(self.folder)

        # libgomp reads this once, when the library loads, and a resumed run ignores num_threads
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lib = ctypes.CDLL(find_libngspice())
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_running.restype = ctypes.c_bool
        self.lib.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.lib.ngSpice_SetBkpt.restype = ctypes.c_bool
        self._callbacks = (_SEND_CHAR(self._char), _SEND_STAT(lambda *_: 0), _EXIT(self._exit),
                           _SEND_DATA(self._data), _SEND_INIT(lambda *_: 0), _BG_RUNNING(self._running))
        self.lib.ngSpice_Init(*self._callbacks, None)
        self._check("start-up")

    # callbacks
    def _char(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        self.finished.set()
        self.wake.set()
        return 0

    def _data(self, values, count, ident, user):
        self.points += 1
        if self.points > self.max_points:
            self.wake.set()
        return 0

    def _running(self, idle, ident, user):
        if idle:
            self.finished.set()
            self.wake.set()
        return 0

    # commands
    def _check(self, what):
        text = "\n".join(self.lines)
        self.lines = []
        self.log.flush()
        if self.exited is not None:
            raise SpiceError(f"{what}: ngspice exited with status {self.exited}")
        check_log(text, what)
        return text

    def command(self, text):
        if self.exited is not None:
            raise SpiceError(f"{text}: ngspice has exited")
        self.lines = []
        self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        output = self._check(text)
        if status != 0:
            raise SpiceError(f"{text}: ngspice returned {status}")
        return output

    def load(self, deck, name="deck.sp"):
        path = self.folder / name
        path.write_text(deck if deck.rstrip().lower().endswith(".end") else deck.rstrip() + "\n.end\n")
        return self.command(f"source {path}")

    def transient(self, arguments, pause=None):
        """Run 'tran arguments', held at the first step past pause (seconds) when given."""
        self.points = 0
        return self._background(f"bg_tran {arguments}", f"tran {arguments}", pause)

    def resume(self, pause=None):
        """Carry on with the held transient, up to the next pause or its end."""
        return self._background("bg_resume", "resume", pause)

    def breakpoints(self, times):
        """Time points that the held transient must land on, for source edges set while it is held."""
        for when in times:
            if not self.lib.ngSpice_SetBkpt(when):
                raise SpiceError(f"breakpoint at {when:g} s refused")

    def _background(self, text, what, pause):
        self.command("delete all")
        if pause is not None:
            self.command(f"stop when time > {pause:.6e}")
        self.lines = []
        self.finished.clear()
        self.wake.clear()
        self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        if status != 0:
            raise SpiceError(f"{what}: ngspice returned {status}")
        self.wake.wait()
        if not self.finished.is_set():
            self.lib.ngSpice_Command(b"bg_halt")
            self.finished.wait()
            self._check(what)
            raise StepLimit(f"{what}: more than {self.max_points} time points")
        while self.lib.ngSpice_running():
            time.sleep(0.001)
        self._check(what)
        if self.points < 2:
            raise SpiceError(f"{what}: no time points")
        if pause is not None and self.vector("time")[-1] <= pause:
            raise SpiceError(f"{what}: ended at {self.vector('time')[-1]:g} s, before {pause:g} s")
        return self.lib.ngSpice_CurPlot().decode()

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def value_at(self, name, when):
        """A vector of the current transient plot at one time, interpolated."""
        times, values = self.vector("time"), self.vector(name)
        if not times[0] <= when <= times[-1]:
            raise SpiceError(f"{name} at {when:g} s: outside 0 to {times[-1]:g} s")
        return float(np.interp(when, times, values))
