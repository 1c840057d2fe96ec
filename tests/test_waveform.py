# ============================================================================
# test_waveform.py
# Tests of the edge times and count offset
# ============================================================================

import numpy as np
import pytest

from nbm import waveform

CELL    = 10e-9          # s
RELEASE = 100e-9         # s


# ----------------------------------------------------------------------------
# Ring of known edges
# ----------------------------------------------------------------------------
# Edge n after the release is the rise of tap n mod 16, n cell delays later.

def ring(edges, delays=None):
    delays = delays or [CELL] * edges
    times = RELEASE + np.cumsum(delays[:edges])
    taps = [[] for _ in range(waveform.TAPS)]
    for n, t in enumerate(times, start=1):
        taps[n % waveform.TAPS].append(t)
    return [np.array(t) for t in taps]


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_rising_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.2, 1.2])
    assert waveform.crossings(time, values, 0.6) == pytest.approx([1.5])
    assert waveform.crossings(time, values, 0.3) == pytest.approx([1.25])


def test_falling_crossing_is_apart_from_a_rising_one():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert waveform.crossings(time, values, 0.6, rising=True) == pytest.approx([0.5])
    assert waveform.crossings(time, values, 0.6, rising=False) == pytest.approx([2.5])


# ----------------------------------------------------------------------------
# Count and offset
# ----------------------------------------------------------------------------

def test_count_and_offset_of_a_known_ring():
    fire = RELEASE + 37.3 * CELL
    result = waveform.timing(ring(37), RELEASE, RELEASE + 0.5 * CELL, fire - 0.2 * CELL, fire)
    assert result.count == pytest.approx(37.3)
    assert result.ramp == pytest.approx(36.6)
    assert result.offset == pytest.approx(0.7)
    assert result.latency_ns == pytest.approx(2.0)
    assert result.first_cell == pytest.approx(1.0)
    assert result.first_loop_ns == pytest.approx(10.0)
    assert result.loop_change_pct == pytest.approx(0.0, abs=1e-9)


def test_a_late_neuron_release_lowers_the_offset():
    fire = RELEASE + 37.3 * CELL
    early = waveform.timing(ring(37), RELEASE, RELEASE + 0.2 * CELL, fire - 0.2 * CELL, fire)
    late = waveform.timing(ring(37), RELEASE, RELEASE + 0.8 * CELL, fire - 0.2 * CELL, fire)
    assert early.offset - late.offset == pytest.approx(-0.6)


def test_unequal_cells_scale_the_count_by_their_mean():
    delays = [CELL] + [1.05 * CELL, 0.95 * CELL] * 18
    fire = RELEASE + 37.3 * CELL
    result = waveform.timing(ring(37, delays), RELEASE, RELEASE + 0.5 * CELL, fire - 0.2 * CELL, fire)
    assert result.count == pytest.approx(37.3)
    assert result.offset == pytest.approx(0.7)


def test_a_long_first_cell_shows_in_the_first_cell_alone():
    delays = [2 * CELL] + [CELL] * 40
    fire = RELEASE + 38.5 * CELL
    result = waveform.timing(ring(37, delays), RELEASE, RELEASE, RELEASE + 30 * CELL, fire)
    assert result.first_cell == pytest.approx(2.0)
    assert result.first_loop_ns == pytest.approx(10.0)


@pytest.mark.parametrize("first, last", [(11e-9, 10e-9), (10e-9, 11e-9)])
def test_loop_change_takes_its_sign_from_the_order(first, last):
    delays = [first] * 16 + [CELL] * 16 + [last] * 16
    fire = RELEASE + sum(delays) + 0.5 * last
    result = waveform.timing(ring(48, delays), RELEASE, RELEASE, RELEASE + CELL, fire)
    assert result.first_loop_ns == pytest.approx(first * 1e9)
    assert result.last_loop_ns == pytest.approx(last * 1e9)
    assert result.loop_change_pct == pytest.approx((last / first - 1) * 100)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_edges_out_of_order_fail():
    fire = RELEASE + 37.3 * CELL
    with pytest.raises(waveform.WaveformError, match="out of order"):
        waveform.timing(ring(37), RELEASE, RELEASE + 0.5 * CELL, fire + CELL, fire)


def test_a_short_conversion_has_an_offset_but_no_loop_delay():
    fire = RELEASE + 11.4 * CELL
    result = waveform.timing(ring(11), RELEASE, RELEASE + 0.5 * CELL, fire - 0.1 * CELL, fire)
    assert result.offset == pytest.approx(0.6)
    assert result.count == pytest.approx(11.4)
    assert np.isnan(result.first_loop_ns)


def test_fire_before_two_tap_rises_fails():
    with pytest.raises(waveform.WaveformError, match="fewer than two"):
        waveform.timing(ring(1), RELEASE, RELEASE, RELEASE + 0.5 * CELL, RELEASE + 1.5 * CELL)


def test_wrong_number_of_taps_fails():
    with pytest.raises(waveform.WaveformError, match="expected 16 taps"):
        waveform.timing(ring(37)[:15], RELEASE, RELEASE, RELEASE + CELL, RELEASE + 37.5 * CELL)


def test_wrdata_file_is_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.2\n 1e-9 1.2 0\n")
    waves = waveform.read_wrdata(path)
    assert waveform.column(waves, "v(b)") == pytest.approx([1.2, 0.0])
    with pytest.raises(waveform.WaveformError, match="no waveform"):
        waveform.column(waves, "v(c)")


@pytest.mark.parametrize("text, message", [
    ("",                             "empty"),
    (" v(a) time\n 0 1\n 1 2\n",     "not time"),
    (" time v(a)\n 0 x\n 1 2\n",     "not numbers"),
    (" time v(a)\n 0 1\n 1\n",       "not numbers|columns"),
    (" time v(a)\n 0 1\n",           "at least two rows"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such file"):
        waveform.read_wrdata(tmp_path / "none.txt")
