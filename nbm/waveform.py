# ============================================================================
# waveform.py
# Edge times and count offset from conversion waveforms
# ============================================================================
"""Reads the waveforms that a conversion deck writes with ngspice's wrdata
(one time column, named columns) and measures, from the ring's taps and the
neuron's edges:

- the continuous count at FIRE, the number of tap rises since the ring's
  release plus the fraction of a cell delay elapsed at FIRE, which the
  control floors into the code;
- the count offset b, the continuous count less the neuron's ideal ramp
  time in cell delays, so that code = floor(x + b);
- the cell delay of the first and of the last whole loop of the ring.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

TAPS = 16


class WaveformError(ValueError):
    """A missing, garbled or incomplete waveform file."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first column is not time")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: not numbers: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: expected {len(names)} columns of at least two rows")
    return {name: data[:, k] for k, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"no waveform {name}") from None


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    v0, v1 = values[index], values[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0)


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise WaveformError(f"no {what} after {start:.4g} s")
    return later[0]


# ----------------------------------------------------------------------------
# Count and offset
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    count: float            # continuous count at FIRE, cell delays
    offset: float           # b, cell delays
    ramp: float             # neuron ramp to its decision, cell delays
    latency_ns: float       # tN0, the decision to FIRE
    first_cell: float       # release to the first tap rise, cell delays
    first_loop_ns: float    # cell delay of the first whole loop, nan under two loops
    last_loop_ns: float     # cell delay of the last whole loop before FIRE

    @property
    def loop_change_pct(self):
        return (self.last_loop_ns / self.first_loop_ns - 1) * 100


def timing(taps, release, neuron_release, decision, fire):
    """Count, offset and loop delays from edge times in seconds.

    taps holds the rise times of each of the sixteen taps; release is the
    ring's release, neuron_release the neuron's, decision the neuron trip
    stage's crossing and fire the FIRE edge. The cell delay that scales the
    count is the mean of the elapsed cells after the first, because the drawn
    ring's cells differ by a few percent, and one cell's delay would move the
    offset by that share of the whole ramp."""
    if len(taps) != TAPS:
        raise WaveformError(f"expected {TAPS} taps, got {len(taps)}")
    if not release <= neuron_release <= decision <= fire:
        raise WaveformError("edges out of order: release, neuron release, decision, FIRE")
    taps = [np.asarray(t, dtype=float) for t in taps]
    rises = np.sort(np.concatenate([t[(t > release) & (t <= fire)] for t in taps]))
    if rises.size < 2:
        raise WaveformError(f"only {rises.size} tap rises before FIRE, fewer than two")

    # Count at FIRE
    delay = (rises[-1] - rises[0]) / (rises.size - 1)
    count = rises.size + (fire - rises[-1]) / delay
    ramp = (decision - neuron_release) / delay
    one = first_after(taps[1], release, "rise of tap 1")

    # Loops on tap 0, which holds the parked pulse at the release
    zero = taps[0][(taps[0] > release) & (taps[0] <= fire)]
    first_loop = last_loop = float("nan")
    if zero.size >= 2:
        first_loop = (zero[0] - one) / (TAPS - 1) * 1e9
        last_loop = (zero[-1] - zero[-2]) / TAPS * 1e9

    return Timing(count=count, offset=count - ramp, ramp=ramp,
                  latency_ns=(fire - decision) * 1e9, first_cell=(one - release) / delay,
                  first_loop_ns=first_loop, last_loop_ns=last_loop)
