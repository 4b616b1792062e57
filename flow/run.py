#!/usr/bin/env python3
# =====================================================================
# run.py   stock ORFS flow of tsb_seq, timing and violation figures
# =====================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "tsb_seq"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = "set_timing_derate -early 0.95\nset_timing_derate -late  1.05\n"
NUM_CORES = 2
FLOW_MINUTES = 40
STA_MINUTES = 5

# Stock targets up to the routed, filled and reported design. The flow's
# own `make lvs` fails on this platform as installed, so it is not run.
TARGETS = ["finish"]

CORNER_FIGURES = ("period_ns", "setup_slack_ns", "hold_slack_ns", "max_slew", "max_capacitance", "max_fanout")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------
def corner_figures(text):
    """The 'figure NAME VALUE' lines that flow/sta.tcl prints for one corner."""
    found = {}
    for name, value in re.findall(r"(?m)^figure\s+(\w+)\s+(\S+)\s*$", text):
        if name in found:
            raise FlowError(f"figure {name} printed twice")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"figure {name} is not a number: {value!r}")
        found[name] = float(value)
    missing = [name for name in CORNER_FIGURES if name not in found]
    if missing:
        raise FlowError(f"no figure {', '.join(missing)} in the timing report")
    return found


def drc_count(metrics):
    """Routing DRC violations after detailed routing, from the step's metrics JSON text."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as problem:
        raise FlowError(f"route metrics are not JSON: {problem}") from None
    value = data.get("detailedroute__route__drc_errors") if isinstance(data, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"no count detailedroute__route__drc_errors in the route metrics: {value!r}")
    return value


def combine(corners, drc):
    """Worst setup and hold slack over the corners, one period, every violation counted."""
    if not corners:
        raise FlowError("no corner was timed")
    periods = {figures["period_ns"] for figures in corners.values()}
    if len(periods) != 1:
        raise FlowError(f"the corners were timed at different periods: {sorted(periods)}")
    electrical = sum(int(figures[name]) for figures in corners.values()
                     for name in ("max_slew", "max_capacitance", "max_fanout"))
    return {
        "period_ns": periods.pop(),
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
        "violations": drc + electrical,
    }


# ---------------------------------------------------------------------
# Flow steps
# ---------------------------------------------------------------------
def run(argv, log, minutes, env=None):
    try:
        with open(log, "w") as stream:
            done = subprocess.run(argv, cwd=log.parent, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=env, timeout=minutes * 60)
    except FileNotFoundError:
        raise FlowError(f"{argv[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{Path(argv[0]).name} had not finished after {minutes} minutes; see {log}") from None
    if done.returncode != 0:
        raise FlowError(f"{Path(argv[0]).name} exited with {done.returncode}; see {log}")
    return log.read_text(errors="replace")


def platform_copy(folder, flow_home):
    """The kit's platform as links, plus the derate that every flow step sources."""
    target = folder / "platform" / PLATFORM
    if target.exists():
        shutil.rmtree(target)
    target.parent.mkdir(parents=True)
    shutil.copytree(flow_home / "platforms" / PLATFORM, target, copy_function=os.symlink)
    (target / "derate.tcl").write_text(DERATE)


def flow(folder, flow_home):
    env = os.environ | {"TSB_ROOT": str(ROOT), "TSB_FLOW_DIR": str(folder)}
    argv = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={folder}", f"NUM_CORES={NUM_CORES}", *TARGETS]
    run(argv, folder / "flow.log", FLOW_MINUTES, env)


def corner_timing(folder, corner):
    results = folder / "results" / PLATFORM / DESIGN / "base"
    env = os.environ | {
        "TSB_LIB": str(folder / "platform" / PLATFORM / "lib" / CORNERS[corner]),
        "TSB_ODB": str(results / "6_final.odb"),
        "TSB_SDC": str(results / "6_final.sdc"),
        "TSB_SPEF": str(results / "6_final.spef"),
    }
    for name in ("TSB_ODB", "TSB_SDC", "TSB_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"the flow left no {env[name]}")
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
               folder / f"sta_{corner}.log", STA_MINUTES, env)
    return corner_figures(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    try:
        if not (flow_home / "platforms" / PLATFORM).is_dir():
            raise FlowError(f"no platform {PLATFORM} under FLOW_HOME ({flow_home})")
        for stale in ("results", "logs", "reports", "objects"):
            shutil.rmtree(folder / stale, ignore_errors=True)
        platform_copy(folder, flow_home)
        flow(folder, flow_home)
        metrics = folder / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"the flow left no {metrics}")
        drc = drc_count(metrics.read_text())
        figures = combine({corner: corner_timing(folder, corner) for corner in CORNERS}, drc)
    except FlowError as problem:
        print(f"seq_flow: {problem}", file=sys.stderr)
        return 1
    print(f"period_ns = {figures['period_ns']:g}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
