#=====================================================================
# tsb/noise.py   noise terms of one write and read
#=====================================================================
import numpy as np

CAPS = ("c_sum_f", "c_cell_f")
FILES = {"ktc_uv": "noise_sampling.txt",
         "reset_sum_uv": "noise_reset.txt",
         "read_uv": "noise_read.txt"}


def integrated_rms(frequency, density):
    """RMS voltage of a one-sided spectral density (V/sqrt(Hz))."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ValueError("frequency and density must be equal-length vectors")
    if len(frequency) < 2:
        raise ValueError("fewer than two frequencies")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise ValueError("NaN or infinite value in the spectrum")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies do not increase")
    if np.any(density < 0):
        raise ValueError("negative spectral density")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def read_spectrum(path):
    if not path.is_file():
        raise ValueError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from None
    if data.shape[1] != 2:
        raise ValueError(f"{path.name}: expected 2 columns, got {data.shape[1]}")
    return data[:, 0], data[:, 1]


def read_caps(path):
    """C_SUM and C in farads from `name value` lines."""
    if not path.is_file():
        raise ValueError(f"{path.name} is missing")
    caps = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in CAPS:
            raise ValueError(f"{path.name}: cannot read {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"{path.name}: {fields[1]!r} is not a number") from None
        if not np.isfinite(value) or not 1e-15 < value < 1e-9:
            raise ValueError(f"{path.name}: {fields[0]} = {value} F is not a capacitance here")
        caps[fields[0]] = value
    missing = [name for name in CAPS if name not in caps]
    if missing:
        raise ValueError(f"{path.name}: no {', '.join(missing)}")
    return caps


def terms(folder):
    """Integrated noise of the three spectra that benches/noise.sp writes, in uV.

    Each file holds `frequency spectrum` lines (Hz, V/sqrt(Hz)) as ngspice's
    wrdata writes them. The sampling term is the noise across the cell, the
    reset term is the noise on SUM scaled by C_SUM / C, and the read term is
    the noise at OUT of the flip-around loop. C_SUM and C come from
    noise_caps.txt, measured by the deck on the netlist it simulates.
    """
    values = {name: integrated_rms(*read_spectrum(folder / file)) * 1e6
              for name, file in FILES.items()}
    caps = read_caps(folder / "noise_caps.txt")
    values["c_sum_pf"] = caps["c_sum_f"] * 1e12
    values["c_cell_pf"] = caps["c_cell_f"] * 1e12
    values["reset_uv"] = values["reset_sum_uv"] * caps["c_sum_f"] / caps["c_cell_f"]
    values["total_uv"] = float(np.sqrt(values["ktc_uv"] ** 2 + values["reset_uv"] ** 2
                                       + values["read_uv"] ** 2))
    return values
