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
