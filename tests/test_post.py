#=====================================================================
# test_post.py   INL and settling post scripts on written files
#=====================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
TOL = 0.5e-3


def run(script, folder, *options):
    return subprocess.run([sys.executable, str(BENCHES / "post" / script), "--folder", str(folder), *options],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line and not line.startswith("#"))}


# ---------------------------------------------------------------------
# INL
# ---------------------------------------------------------------------
def write_points(folder, vin, vout, header=True):
    lines = ["vin vout"] * header + [f" {a:.10e}  {b:.10e} " for a, b in zip(vin, vout)]
    (folder / "inl_points.txt").write_text("\n".join(lines) + "\n")


def test_inl_known(tmp_path):
    vin = np.linspace(0.5, 2.5, 17)
    write_points(tmp_path, vin, 0.998 * vin + 0.004 + 0.8e-3 * (vin - 0.5) * (2.5 - vin))
    done = run("inl_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["inl_mv"] == pytest.approx(0.8, abs=1e-4)


def test_inl_missing_file(tmp_path):
    assert run("inl_post.py", tmp_path).returncode != 0


@pytest.mark.parametrize("damage", ["short", "text", "columns", "nan", "empty"])
def test_inl_garbled(tmp_path, damage):
    vin = np.linspace(0.5, 2.5, 17)
    write_points(tmp_path, vin, vin)
    path = tmp_path / "inl_points.txt"
    lines = path.read_text().splitlines()
    if damage == "short":
        lines = lines[:-1]
    elif damage == "text":
        lines[5] = "Error: measure failed"
    elif damage == "columns":
        lines[5] += " 1.0"
    elif damage == "nan":
        lines[5] = " 1.0 nan"
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    assert run("inl_post.py", tmp_path).returncode != 0


# ---------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------
RISE = (300e-9, 680e-9)
FALL = (980e-9, 1360e-9)


def read_wave(tau_rise, tau_fall, dt=0.1e-9):
    t = np.arange(0.0, 1400e-9, dt)
    v = np.full_like(t, 0.5)
    rise = (t >= RISE[0]) & (t < FALL[0])
    v[rise] = 2.5 - 2.0 * np.exp(-(t[rise] - RISE[0]) / tau_rise)
    fall = t >= FALL[0]
    v[fall] = 0.5 + (v[rise][-1] - 0.5) * np.exp(-(t[fall] - FALL[0]) / tau_fall)
    return t, v


def write_wave(folder, t, v, headers=None):
    headers = headers if headers is not None else [f"rise {RISE[0]:g} {RISE[1]:g}", "fall 980n 1.36u"]
    lines = headers + [f" {a:.10e}  {b:.10e} " for a, b in zip(t, v)]
    (folder / "settle_wave.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("tau_rise, tau_fall", [(30e-9, 20e-9), (20e-9, 30e-9)])
def test_settle_worst_both_orders(tmp_path, tau_rise, tau_fall):
    write_wave(tmp_path, *read_wave(tau_rise, tau_fall))
    done = run("settle_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["settle_rise_ns"] == pytest.approx(tau_rise * 1e9 * math.log(2.0 / TOL), abs=0.5)
    assert found["settle_fall_ns"] == pytest.approx(tau_fall * 1e9 * math.log(2.0 / TOL), abs=0.5)
    assert found["settle_ns"] == max(found["settle_rise_ns"], found["settle_fall_ns"])
    assert found["settle_ns"] == pytest.approx(30 * math.log(2.0 / TOL), abs=0.5)


def test_settle_edges_file(tmp_path):
    write_wave(tmp_path, *read_wave(30e-9, 20e-9), headers=[])
    edges = ["# direction t_rise_s t_end_s", f"up {RISE[0]:g} {RISE[1]:g}", f"down {FALL[0]:g} {FALL[1]:g}"]
    (tmp_path / "settle_edges.txt").write_text("\n".join(edges) + "\n")
    done = run("settle_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["settle_up_ns"] == pytest.approx(30 * math.log(2.0 / TOL), abs=0.5)
    assert found["settle_down_ns"] == pytest.approx(20 * math.log(2.0 / TOL), abs=0.5)
    assert found["settle_ns"] == found["settle_up_ns"]


def test_settle_missing_file(tmp_path):
    assert run("settle_post.py", tmp_path).returncode != 0


@pytest.mark.parametrize("headers", [[], ["rise 300n 680n"], ["rise 300n", "fall 980n 1.36u"],
                                     ["rise 300n 680n", "rise 980n 1.36u"], ["rise 300x 680n", "fall 980n 1.36u"],
                                     ["rise 300n 680n", "fall 980n 2u"]])
def test_settle_bad_headers(tmp_path, headers):
    write_wave(tmp_path, *read_wave(20e-9, 20e-9), headers=headers)
    assert run("settle_post.py", tmp_path).returncode != 0


def test_settle_unsettled_fails(tmp_path):
    write_wave(tmp_path, *read_wave(20e-9, 150e-9))
    assert run("settle_post.py", tmp_path).returncode != 0


def test_settle_garbled_data(tmp_path):
    t, v = read_wave(20e-9, 20e-9)
    write_wave(tmp_path, t, v)
    path = tmp_path / "settle_wave.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0]
    path.write_text("\n".join(lines) + "\n")
    assert run("settle_post.py", tmp_path).returncode != 0
