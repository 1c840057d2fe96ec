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

    def convert_all(jobs):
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
# Low end
# ----------------------------------------------------------------------------

def reading(code, ix_na, iref_na=100.0):
    return runner.Reading(code, 0.4, ix_na * 1e-9, iref_na * 1e-9, 0.6, 0.6)


def test_trim_point_conversions_read_back_as_written():
    bench = load_bench()
    results = [SimpleNamespace(readings=[reading(17, 16.01)]), SimpleNamespace(readings=[reading(18, 16.26)])]
    checks = bench.parse_checks(bench.format_checks((16, 16.25), results), "checks", (16, 16.25))
    assert checks[16.25] == reading(18, 16.26)
    assert checks[16].error == pytest.approx(17 - 16.01)


@pytest.mark.parametrize("text", ["16 17 0.4 1.6e-08 1e-07 0.6\n16.25 18 0.4 1.6e-08 1e-07 0.6 0.6\n",
                                  "16 17 0.4 1.6e-08 1e-07 0.6 high\n16.25 18 0.4 1.6e-08 1e-07 0.6 0.6\n",
                                  "16 17 0.4 1.6e-08 1e-07 0.6 0.6\n"])
def test_garbled_or_missing_trim_point_conversions_fail(text):
    bench = load_bench()
    with pytest.raises(runner.SimulationError):
        bench.parse_checks(text, "checks", (16, 16.25))


def run_body(monkeypatch, tmp_path, codes):
    """Run the bench on a die of unit gain, trimmed at word 27, whose code at
    each supply and current of the checks is given."""
    bench = load_bench()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    _, readings = sequential(1.0, 0.0)
    lines = "".join(f"{r.word} {r.current:g} {r.code}\n" for r in readings)
    monkeypatch.setattr(bench, "take_trim", lambda folder: lines)

    def convert_all(jobs):
        return [SimpleNamespace(readings=[reading(codes[conversion.vdd, round(conversion.ix * 1e9, 2)],
                                                  conversion.ix * 1e9)])
                for conversion, _, _ in jobs]

    monkeypatch.setattr(runner, "convert_all", convert_all)
    bench.body()


def figures(text):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line and "reading" not in line)}


@pytest.mark.parametrize("trim_point, row_point, worst", [
    ((18, 17), (17, 17), 2.0),        # worst at 16 nA at the trim point
    ((17, 17), (17, 18), 1.75),       # worst at 16.25 nA at the row's point
])
def test_low_end_takes_the_worst_of_both_points(monkeypatch, tmp_path, capsys, trim_point, row_point, worst):
    codes = {(1.2, 16): trim_point[0], (1.2, 16.25): trim_point[1],
             (1.08, 16): row_point[0], (1.08, 16.25): row_point[1], (1.08, 64): 65, (1.08, 255): 250}
    run_body(monkeypatch, tmp_path, codes)
    printed = figures(capsys.readouterr().out)
    assert printed["word"] == 27
    assert printed["error_16_trim_point_lsb"] == pytest.approx(trim_point[0] - 16)
    assert printed["error_16_25_lsb"] == pytest.approx(row_point[1] - 16.25)
    assert printed["error_255_lsb"] == pytest.approx(5.0)
    assert printed["error_low_end_lsb"] == pytest.approx(worst)
