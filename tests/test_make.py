#=====================================================================
# test_make.py   simulation targets on a fresh clone
#=====================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIMULATING = ["all", "function", "bench", "offset", "trim", "crossings", "signoff"]
LAYOUT_SCRIPTS = sorted(path.name for path in (ROOT / "layout").glob("tsb_*.py"))


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The tracked files alone, as a clone has them: no build/ and no .venv/."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    copy = tmp_path_factory.mktemp("clone")
    for name in listed.stdout.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    assert not (copy / "build").exists()
    return copy


def plan(folder, target):
    done = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_layout_scripts_found():
    assert LAYOUT_SCRIPTS == ["tsb_array.py", "tsb_readamp.py"]


@pytest.mark.parametrize("target", SIMULATING)
def test_target_draws_layout_first(fresh, target):
    steps = plan(fresh, target).splitlines()
    simulation = next(number for number, line in enumerate(steps) if "signoff " in line)
    for script in LAYOUT_SCRIPTS:
        drawn = [number for number, line in enumerate(steps) if f"layout/{script}" in line]
        assert drawn, f"make {target} does not draw {script}"
        assert drawn[0] < simulation, f"make {target} simulates before it draws {script}"


def test_cosim_built_before_bench(fresh):
    steps = plan(fresh, "bench").splitlines()
    built = next(number for number, line in enumerate(steps) if "iverilog" in line)
    simulation = next(number for number, line in enumerate(steps) if "signoff " in line)
    assert built < simulation


def test_unknown_target_fails(fresh):
    done = subprocess.run(["make", "-n", "no_such_target"], cwd=fresh, capture_output=True, text=True)
    assert done.returncode != 0


def test_layout_python_outside_venv(fresh):
    """Without PYTHON_EXE the layout scripts run on the python3 that PATH gives before the
    venv, which has no klayout, is put in front of it."""
    env = {key: value for key, value in os.environ.items() if key != "PYTHON_EXE"}
    # PATH as a shell gives it, without the venv that make check puts in front
    venv = str(ROOT / ".venv")
    env["PATH"] = os.pathsep.join(folder for folder in env["PATH"].split(os.pathsep)
                                  if not folder.startswith(venv))
    done = subprocess.run(["make", "-n", "layout"], cwd=fresh, capture_output=True, text=True,
                          env=env)
    assert done.returncode == 0, done.stderr
    drawing = [line for line in done.stdout.splitlines() if "layout/tsb_array.py" in line]
    assert drawing, done.stdout
    interpreter = drawing[0].split()[0]
    assert interpreter == shutil.which("python3", path=env["PATH"])
    assert ".venv" not in interpreter
