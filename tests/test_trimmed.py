# ============================================================================
# test_trimmed.py
# Tests of the trimmed bench's trim readings
# ============================================================================

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from nbm import runner, trim

BENCH = Path(__file__).resolve().parents[1] / "benches" / "trimmed.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("trimmed_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_die(monkeypatch, gain, offset):
    """convert_all on a die of code = gain g(w)/g(27) I + offset, with its batches."""
    batches = []

    def convert_all(jobs, workers=runner.WORKERS):
        batch = [(round(conversion.ix * 1e9, 6), conversion.word) for conversion, _, _ in jobs]
        batches.append(batch)
        return [SimpleNamespace(readings=[SimpleNamespace(
                    code=min(255, round(gain * trim.relative_gain(word) * current + offset)))])
                for current, word in batch]

    monkeypatch.setattr(runner, "convert_all", convert_all)
    return batches


def sequential(gain, offset):
    return trim.trim(lambda current, word: min(255, round(gain * trim.relative_gain(word) * current + offset)))


@pytest.mark.parametrize("gain, offset", [(1.1, 0.0), (1.0, 6.0), (0.8, -3.0)])
def test_readings_are_those_of_the_procedure_alone(monkeypatch, tmp_path, gain, offset):
    bench = load_bench()
    fake_die(monkeypatch, gain, offset)
    readings = trim.parse_readings(bench.take_trim(tmp_path))
    expected, taken = sequential(gain, offset)
    assert readings == taken
    assert trim.next_step(readings) == expected


def test_verify_runs_beside_its_neighbours(monkeypatch, tmp_path):
    bench = load_bench()
    batches = fake_die(monkeypatch, 1.1, 0.0)
    bench.take_trim(tmp_path)
    assert batches[0] == [(32.0, 27), (192.0, 27)]
    assert sorted(batches[1]) == [(192.0, 17), (192.0, 18), (192.0, 19)]
    assert len(batches) == 2


def test_a_step_takes_the_neighbour_already_converted(monkeypatch, tmp_path):
    bench = load_bench()
    batches = fake_die(monkeypatch, 1.0, 6.0)
    text = bench.take_trim(tmp_path)
    assert [sorted(batch) for batch in batches[1:]] == [[(192.0, 25), (192.0, 26)]]
    assert trim.next_step(trim.parse_readings(text)).word == 25


# ----------------------------------------------------------------------------
# Checks at the four points
# ----------------------------------------------------------------------------

def reading(code, ix_na, iref_na=100.0):
    return runner.Reading(code, 0.4, ix_na * 1e-9, iref_na * 1e-9, 0.6, 0.6)


def run_body(monkeypatch, tmp_path, codes, drop=0):
    """Run the bench on a die of unit gain, trimmed at word 27, whose code at
    each point and current is codes[vdd, temp, current], else the nearest to
    the current. drop leaves out that many of the last check results."""
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    _, readings = sequential(1.0, 0.0)
    lines = "".join(f"{r.word} {r.current:g} {r.code}\n" for r in readings)
    monkeypatch.setattr(bench, "take_trim", lambda folder: lines)
    batches = []

    def convert_all(jobs, workers=runner.WORKERS):
        batches.append([(c.vdd, c.temp, round(c.ix * 1e9, 2), c.word) for c, _, _ in jobs])
        results = [SimpleNamespace(readings=[reading(
                       codes.get((c.vdd, c.temp, round(c.ix * 1e9, 2)), round(c.ix * 1e9)), c.ix * 1e9)])
                   for c, _, _ in jobs]
        return results[:len(results) - drop]

    monkeypatch.setattr(runner, "convert_all", convert_all)
    bench.body()
    return batches


def figures(text):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line and "reading" not in line)}


def test_every_current_is_converted_at_the_four_points_and_the_trim_point(monkeypatch, tmp_path, capsys):
    batches = run_body(monkeypatch, tmp_path, {})
    assert len(batches) == 1
    expected = {(1.2, 27, 16.0), (1.2, 27, 16.25)}
    expected |= {(vdd, temp, current) for vdd in (1.08, 1.32) for temp in (0, 70)
                 for current in (16.0, 16.25, 64.0, 255.0)}
    assert {(vdd, temp, current) for vdd, temp, current, _ in batches[0]} == expected
    assert len(batches[0]) == len(expected)
    assert {word for *_, word in batches[0]} == {27}
    printed = figures(capsys.readouterr().out)
    assert printed["word"] == 27
    assert printed["code_64_1v32_70c"] == 64
    assert printed["error_16_lsb"] == 0


@pytest.mark.parametrize("first, second", [(66, 62), (62, 66), (64, 67), (67, 64)])
def test_worst_of_the_four_points_either_way(monkeypatch, tmp_path, capsys, first, second):
    run_body(monkeypatch, tmp_path, {(1.08, 0, 64.0): first, (1.32, 70, 64.0): second})
    printed = figures(capsys.readouterr().out)
    assert printed["error_64_1v08_0c_lsb"] == pytest.approx(abs(first - 64))
    assert printed["error_64_1v32_70c_lsb"] == pytest.approx(abs(second - 64))
    assert printed["error_64_lsb"] == pytest.approx(max(abs(first - 64), abs(second - 64)))


@pytest.mark.parametrize("trim_point, four_points, worst", [
    ((18, 17), (17, 17), 2.0),        # worst at 16 nA at the trim point
    ((17, 17), (17, 18), 1.75),       # worst at 16.25 nA at 1.32 V and 0 C
])
def test_low_end_takes_the_worst_with_the_trim_point(monkeypatch, tmp_path, capsys, trim_point, four_points, worst):
    codes = {(1.2, 27, 16.0): trim_point[0], (1.2, 27, 16.25): trim_point[1],
             (1.32, 0, 16.0): four_points[0], (1.32, 0, 16.25): four_points[1]}
    run_body(monkeypatch, tmp_path, codes)
    printed = figures(capsys.readouterr().out)
    assert printed["error_16_trim_point_lsb"] == pytest.approx(trim_point[0] - 16)
    assert printed["error_16_25_1v32_0c_lsb"] == pytest.approx(four_points[1] - 16.25)
    assert printed["error_16_lsb"] == pytest.approx(four_points[0] - 16)
    assert printed["error_low_end_lsb"] == pytest.approx(worst)


def test_a_missing_point_fails(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        run_body(monkeypatch, tmp_path, {}, drop=1)


def test_readings_that_end_before_a_trim_fail(monkeypatch, tmp_path):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(bench, "take_trim", lambda folder: "27 32 33\n")
    with pytest.raises(runner.SimulationError):
        bench.body()
