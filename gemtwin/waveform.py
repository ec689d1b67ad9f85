# ----------------------------------------------------------------------------
# waveform.py : read ngspice wrdata tables and sample them
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise WaveformError(f"waveform file {path} holds no data")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"waveform file {path} has a garbled line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"waveform file {path} has rows that do not match its header")
    table = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in header:
            raise WaveformError(f"waveform file {path} has no column {name}")
        table[name] = data[:, header.index(key)]
    if np.any(np.diff(table["time"]) < 0):
        raise WaveformError(f"waveform file {path} has time running backwards")
    return table


def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError(f"sampling instants {instants.min():.4g}..{instants.max():.4g} s "
                            f"fall outside the waveform {time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(instants, time, values)


def mean_between(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g}..{stop:.4g} s is outside the waveform")
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))
