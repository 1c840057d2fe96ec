# ============================================================================
# test_runner.py
# Tests of the whole-circuit conversion runner
# ============================================================================

import os
import threading
import time
from dataclasses import replace

import pytest

from nbm import runner


# ----------------------------------------------------------------------------
# Numbers and figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("16n", 16e-9), ("255n", 255e-9), ("1.2", 1.2), ("2.55e-07", 2.55e-7), ("1meg", 1e6),
])
def test_spice_numbers(text, value):
    assert runner.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "16 n a", "n16"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        runner.spice_number(text)


def test_figures_are_read_by_name():
    log = "noise line\ncode1 = 1.330000e+02\nt_conv1_us = 2.9\nbad = \ncode1 = 134\n"
    assert runner.parse_figures(log) == {"code1": 134.0, "t_conv1_us": 2.9}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

HEADER = "* slow\n.lib models.lib mos_ss\n.option seed=3\n.temp 0\n.param vdd=1.08\n"


def test_header_takes_the_run_supply_and_temperature():
    lines = runner.header_lines(HEADER, 1.2, 27)
    assert ".lib models.lib mos_ss" in lines and ".option seed=3" in lines
    assert ".temp 0" not in lines and ".param vdd=1.08" not in lines
    assert lines[-2:] == [".temp 27", ".param vdd=1.2"]


def test_trim_word_sets_its_bits_lsb_first(tmp_path):
    deck = runner.deck_text(runner.Conversion(128e-9, 0b100110, 1.2, 27), HEADER, "cells.spice")
    levels = {f"vtrim{k}": line.split()[-1] for k in range(6)
              for line in deck.splitlines() if line.startswith(f"vtrim{k} ")}
    assert levels == {"vtrim0": "0", "vtrim1": "1.2", "vtrim2": "1.2",
                      "vtrim3": "0", "vtrim4": "0", "vtrim5": "1.2"}


def source_values(text, name, shape):
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    return [runner.spice_number(v) for v in line.split(f"{shape}(")[1].rstrip(")").split()]


def test_ripple_is_a_square_of_the_given_swing_and_phase():
    conversion = runner.Conversion(128e-9, 31, 1.2, 27, ripple=0.02, ripple_phase=0.25)
    text = runner.supply_source(conversion)
    low, high, delay, rise, fall, width, period = source_values(text, "vripple", "pulse")
    assert (low, high) == (pytest.approx(-0.01), pytest.approx(0.01))
    assert period == pytest.approx(100e-9)
    assert delay == pytest.approx(25e-9)
    assert rise == fall == pytest.approx(1e-9)
    base = next(line for line in text.splitlines() if line.startswith("vsup "))
    assert runner.spice_number(base.split()[-1]) == pytest.approx(1.2)


def test_ripple_starts_at_the_mean_supply():
    conversion = runner.Conversion(128e-9, 31, 1.2, 27, ripple=0.02)
    text = runner.supply_source(conversion)
    low = source_values(text, "vripple", "pulse")[0]
    lift = source_values(text, "vmean", "pwl")
    assert low + lift[1] == pytest.approx(0)
    assert lift[2:] == [pytest.approx(runner.MEAN_STEP), 0]


def test_ripple_stays_on_a_supply_ramp():
    conversion = runner.Conversion(16e-9, 31, 1.2, 27, ripple=0.02, startup=True)
    text = runner.supply_source(conversion)
    assert source_values(text, "vsup", "pwl") == [0, 0, pytest.approx(runner.RAMP), pytest.approx(1.2)]
    assert source_values(text, "vripple", "pulse")[:2] == [pytest.approx(-0.01), pytest.approx(0.01)]


def test_start_waits_for_the_ripple_to_settle():
    clean = runner.Conversion(128e-9, 31, 1.2, 27)
    rippled = replace(clean, ripple=0.02)
    assert rippled.first_start() - clean.first_start() == pytest.approx(runner.RIPPLE_SETTLE)
    assert rippled.stop_time() - clean.stop_time() == pytest.approx(runner.RIPPLE_SETTLE)


def test_start_falls_once_a_conversion():
    conversion = runner.Conversion(255e-9, 31, 1.2, 27, conversions=3)
    values = runner.start_source(conversion).split("pwl(")[1].rstrip(")").split()
    levels = [float(v) for v in values[1::2]]
    falls = sum(1 for a, b in zip(levels, levels[1:]) if a > b)
    assert falls == 3


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def test_run_deck_reads_a_known_answer(tmp_path):
    deck = "divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet x = v(b)\necho \"x = $&x\"\n.endc\n.end\n"
    figures = runner.run_deck(deck, tmp_path, "divider", ["x"])
    assert figures["x"] == pytest.approx(0.9)
    assert figures["cpu_s"] >= 0


def test_run_deck_fails_on_a_missing_figure(tmp_path):
    deck = "divider\nv1 a 0 1.2\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(runner.SimulationError, match="no figure x"):
        runner.run_deck(deck, tmp_path, "divider", ["x"])


def test_run_deck_fails_on_a_broken_deck(tmp_path):
    deck = "broken\nv1 a 0 1.2\nx1 a 0 no_such_subcircuit\n.control\nop\nlet x = 1\necho \"x = $&x\"\n.endc\n.end\n"
    with pytest.raises(runner.SimulationError):
        runner.run_deck(deck, tmp_path, "broken", ["x"])


# ----------------------------------------------------------------------------
# Bench environment
# ----------------------------------------------------------------------------

def test_bench_point_reads_the_sign_off_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert runner.bench_point() == (tmp_path, 1.08, 70.0)


def test_bench_without_its_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        runner.bench_main(lambda: runner.bench_point())
    assert stop.value.code == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Retry after a too-small time step
# ----------------------------------------------------------------------------

EXTRACTED = (".subckt nbm_ring VDD VSS VBP VBPC VBT NRST T0\n"
             "X0 tap0 trip VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n"
             "C0 tap0 VSS 1.2e-15\n"
             ".ends\n")
SCHEMATIC = (".subckt nbm_ring VDD VSS VBP VBPC VBT NRST T0\n"
             "Xcell0  VDD VSS VBT source NRST nrst_b VDD VSS tap15 tap1  tap0  nbm_cell\n"
             ".ends\n")


def fake_ngspice(monkeypatch, tmp_path, logs):
    """run_deck that writes the next log and fails unless it holds figures."""
    steps = []

    def run_deck(text, folder, name, needed, priority=False):
        steps.append(float(text.split("\ntran 1n ")[1].split()[2]))
        (tmp_path / "deck.sp").write_text(text)
        log = logs.pop(0)
        (tmp_path / f"{name}.log").write_text(log)
        figures = runner.parse_figures(log)
        if any(key not in figures for key in needed):
            raise runner.SimulationError("no figure")
        figures["cpu_s"] = 1.0
        return figures

    monkeypatch.setattr(runner, "run_deck", run_deck)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    return steps


CONVERSION_LOG = ("t_start1 = 5e-07\ncode1 = 135\nt_conv1_us = 2.5\ni_avg = -1e-05\n"
                  "ix1 = 1.3e-07\niref1 = 1.04e-07\nv_ix1 = 0.6\nv_iref1 = 0.5\n")


def test_too_small_a_step_is_repeated_with_a_smaller_charge_tolerance(monkeypatch, tmp_path):
    logs = ["doAnalyses: TRAN:  Timestep too small", CONVERSION_LOG]
    steps = fake_ngspice(monkeypatch, tmp_path, logs)
    result = runner.convert(runner.Conversion(128e-9, 18, 1.2, 27), tmp_path, "run",
                            header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    assert [r.code for r in result.readings] == [135]
    assert result.supply_current == pytest.approx(1e-5)
    assert steps == [2e-9, 2e-9]
    deck = (tmp_path / "deck.sp").read_text()
    assert "set xtrtol=10\n" in deck and "chgtol=1e-16" in deck


def test_a_second_too_small_step_is_repeated_with_ngspice_own_factor(monkeypatch, tmp_path):
    logs = ["Timestep too small", "Timestep too small", CONVERSION_LOG]
    steps = fake_ngspice(monkeypatch, tmp_path, logs)
    runner.convert(runner.Conversion(128e-9, 18, 1.2, 27), tmp_path, "run",
                   header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    assert steps == [2e-9, 2e-9, 2e-9]
    deck = (tmp_path / "deck.sp").read_text()
    assert "set xtrtol=7\n" in deck and "chgtol=1e-16" in deck


def test_a_repeat_keeps_a_finer_maximum_step(monkeypatch, tmp_path):
    steps = fake_ngspice(monkeypatch, tmp_path, ["Timestep too small"] * 4 + [CONVERSION_LOG])
    runner.convert(runner.Conversion(16e-9, 0, 1.32, 70, max_step=0.5e-9), tmp_path, "run",
                   header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    assert steps == [0.5e-9] * 5


def test_reading_is_scored_against_the_sink_currents(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, [CONVERSION_LOG])
    reading = runner.convert(runner.Conversion(128e-9, 18, 1.2, 27), tmp_path, "run",
                             header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice").readings[0]
    assert reading.ideal == pytest.approx(125.0)
    assert reading.error == pytest.approx(10.0)
    assert (reading.v_ix, reading.v_iref) == (0.6, 0.5)


def test_a_conversion_without_its_pin_currents_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, [CONVERSION_LOG.replace("iref1", "other")])
    with pytest.raises(runner.SimulationError):
        runner.convert(runner.Conversion(128e-9, 18, 1.2, 27), tmp_path, "run",
                       header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")


def test_other_failures_are_not_repeated(monkeypatch, tmp_path):
    steps = fake_ngspice(monkeypatch, tmp_path, ["Error: unknown subckt"])
    with pytest.raises(runner.SimulationError):
        runner.convert(runner.Conversion(128e-9, 18, 1.2, 27), tmp_path, "run",
                       header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    assert steps == [2e-9]


def test_repeated_too_small_steps_fail_in_the_end(monkeypatch, tmp_path):
    steps = fake_ngspice(monkeypatch, tmp_path, ["Timestep too small"] * 5)
    with pytest.raises(runner.SimulationError):
        runner.convert(runner.Conversion(128e-9, 18, 1.2, 27), tmp_path, "run",
                       header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    assert steps == [2e-9, 2e-9, 2e-9, 1.5e-9, 1e-9]


def test_a_failed_operating_point_is_repeated_from_a_supply_ramp(monkeypatch, tmp_path):
    logs = ["Error: The operating point could not be simulated successfully.\n"
            "doAnalyses: OP:  Timestep too small", CONVERSION_LOG]
    steps = fake_ngspice(monkeypatch, tmp_path, logs)
    result = runner.convert(runner.Conversion(16e-9, 0, 1.08, 0), tmp_path, "run",
                            header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    assert result.ramp_start
    assert steps == [2e-9, 2e-9]
    assert "pwl(0 0" in (tmp_path / "deck.sp").read_text()


def test_a_ramp_start_that_fails_its_operating_point_fails(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully."
    fake_ngspice(monkeypatch, tmp_path, [failed, failed])
    with pytest.raises(runner.SimulationError):
        runner.convert(runner.Conversion(16e-9, 0, 1.08, 0), tmp_path, "run",
                       header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")


def test_a_settled_start_is_not_a_ramp_start(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, [CONVERSION_LOG])
    result = runner.convert(runner.Conversion(128e-9, 18, 1.2, 27), tmp_path, "run",
                            header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    assert not result.ramp_start


# ----------------------------------------------------------------------------
# Drawn ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("netlist", [SCHEMATIC, EXTRACTED.replace("nbm_ring", "nbm_core"), None])
def test_a_conversion_without_the_extracted_ring_fails(monkeypatch, tmp_path, netlist):
    steps = fake_ngspice(monkeypatch, tmp_path, [CONVERSION_LOG])
    cells = tmp_path / "cells.spice"
    if netlist is None:
        cells.unlink()
    else:
        cells.write_text(netlist)
    with pytest.raises(runner.SimulationError):
        runner.convert(runner.Conversion(128e-9, 18, 1.2, 27), tmp_path, "run",
                       header=tmp_path / "header.spice", netlist=cells)
    assert steps == []


def test_the_ring_is_taken_from_the_netlist_alone(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, [CONVERSION_LOG])
    runner.convert(runner.Conversion(128e-9, 18, 1.2, 27), tmp_path, "run",
                   header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    deck = (tmp_path / "deck.sp").read_text()
    assert ".subckt nbm_ring" not in deck.lower()


# ----------------------------------------------------------------------------
# Conversions at once
# ----------------------------------------------------------------------------

def test_conversions_at_once_keep_their_order(monkeypatch, tmp_path):
    def convert(conversion, folder, name):
        return (name, conversion.ix)

    monkeypatch.setattr(runner, "convert", convert)
    jobs = [(runner.Conversion(ix * 1e-9, 0, 1.2, 27), tmp_path / str(ix), str(ix))
            for ix in (255, 16, 64, 128, 32, 192)]
    assert runner.convert_all(jobs) == [(str(ix), ix * 1e-9) for ix in (255, 16, 64, 128, 32, 192)]


def test_a_failed_conversion_among_several_fails(monkeypatch, tmp_path):
    def convert(conversion, folder, name):
        if name == "bad":
            raise runner.SimulationError("no figure")
        return name

    monkeypatch.setattr(runner, "convert", convert)
    jobs = [(runner.Conversion(16e-9, 0, 1.2, 27), tmp_path / name, name) for name in ("a", "bad", "c")]
    with pytest.raises(runner.SimulationError):
        runner.convert_all(jobs)


def test_cpu_time_is_that_of_the_deck_alone(tmp_path):
    deck = "* idle\n.control\necho \"x = 1\"\nquit\n.endc\n.end\n"
    figures = runner.run_deck(deck, tmp_path, "idle", ["x"])
    assert 0 <= figures["cpu_s"] < 5


# ----------------------------------------------------------------------------
# Shared results
# ----------------------------------------------------------------------------

def test_a_shared_text_is_computed_once(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return "27 32 120\n"

    assert runner.shared(tmp_path, "key", compute) == ("27 32 120\n", True)
    assert runner.shared(tmp_path, "key", compute) == ("27 32 120\n", False)
    assert runner.shared(tmp_path, "other", compute) == ("27 32 120\n", True)
    assert len(calls) == 2


def test_a_failed_shared_compute_leaves_nothing(tmp_path):
    def fail():
        raise runner.SimulationError("no figure")

    with pytest.raises(runner.SimulationError):
        runner.shared(tmp_path, "key", fail)
    assert runner.shared(tmp_path, "key", lambda: "done\n") == ("done\n", True)


def test_a_run_waits_for_the_run_computing(tmp_path):
    import threading
    import time

    started = threading.Event()
    results = {}

    def slow():
        started.set()
        time.sleep(0.3)
        return "first\n"

    first = threading.Thread(target=lambda: results.update(a=runner.shared(tmp_path, "key", slow)))
    first.start()
    started.wait()
    results["b"] = runner.shared(tmp_path, "key", lambda: "second\n")
    first.join()
    assert results == {"a": ("first\n", True), "b": ("first\n", False)}


def test_the_point_key_ignores_the_run_point_alone(tmp_path):
    cold, hot, netlist, other = (tmp_path / name for name in ("cold", "hot", "net", "other"))
    cold.write_text("* slow temp=0 vdd=1.08\n" + HEADER)
    hot.write_text("* slow temp=70 vdd=1.32\n"
                   + HEADER.replace(".temp 0", ".temp 70").replace("vdd=1.08", "vdd=1.32"))
    netlist.write_text(".subckt nbm_ring a\n.ends\n")
    other.write_text(".subckt nbm_ring b\n.ends\n")
    key = runner.point_key(1.2, 27, cold, netlist)
    assert runner.point_key(1.2, 27, hot, netlist) == key
    assert runner.point_key(1.2, 27, cold, other) != key
    assert runner.point_key(1.08, 27, cold, netlist) != key
    typical = tmp_path / "typical"
    typical.write_text(HEADER.replace("mos_ss", "mos_tt"))
    assert runner.point_key(1.2, 27, typical, netlist) != key


# ----------------------------------------------------------------------------
# Inert devices
# ----------------------------------------------------------------------------

RING_TEXT = """* extracted
.subckt nbm_ring VDD VSS T0
X0 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
X1 T0 VDD VSS VSS sg13_lv_nmos w=1u l=1u
X2 VDD VDD VDD
+ VDD sg13_lv_pmos w=1u l=1u
X3 VSS VSS cap_cmim w=4u l=4u
C0 T0 VSS 1f
C1 VDD VDD 1f
X4 VSS VSS VSS T0 sg13_lv_nmos w=1u l=1u
.ends
.subckt other a
X9 a a a a sg13_lv_nmos w=1u l=1u
.ends
"""


def test_devices_with_every_terminal_on_one_net_are_left_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING_TEXT)
    text = runner.active_netlist(netlist, tmp_path / "run").read_text()
    names = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    assert names == ["X1", "C0", "X4", "X9"]
    assert "+ VDD" not in text
    assert "with 4 devices" in text.splitlines()[0]


def test_a_netlist_without_the_ring_has_no_active_copy(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a\n.ends\n")
    with pytest.raises(runner.SimulationError):
        runner.active_netlist(netlist, tmp_path)


# ----------------------------------------------------------------------------
# Slots
# ----------------------------------------------------------------------------

def test_no_more_slots_are_taken_than_there_are(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(runner, "SLOT_COUNT", 2)
    monkeypatch.setattr(runner, "SLOT_WAIT", 0.01)
    first, second = runner.take_slot(), runner.take_slot()
    taken = []
    waiter = threading.Thread(target=lambda: taken.append(runner.take_slot()))
    waiter.start()
    waiter.join(0.3)
    assert not taken
    second.close()
    waiter.join(2)
    assert len(taken) == 1
    first.close()
    taken[0].close()


def queued_grants(monkeypatch, tmp_path, priorities):
    """The order in which waiters of the given priorities, asking one after
    another while both slots are taken, get a slot once the slots free."""
    monkeypatch.setattr(runner, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(runner, "QUEUE", tmp_path / "slots" / "queue")
    monkeypatch.setattr(runner, "SLOT_COUNT", 2)
    monkeypatch.setattr(runner, "SLOT_WAIT", 0.01)
    held = [runner.take_slot(), runner.take_slot()]
    granted = []

    def wait(index, priority):
        slot = runner.take_slot(priority)
        granted.append(index)
        held.append(slot)

    waiters = []
    for index, priority in enumerate(priorities):
        waiters.append(threading.Thread(target=wait, args=(index, priority)))
        waiters[-1].start()
        time.sleep(0.05)
    assert not granted
    for _ in priorities:
        held.pop(0).close()
        deadline = time.time() + 2
        while len(held) < 2 and time.time() < deadline:
            time.sleep(0.01)
    for waiter in waiters:
        waiter.join(2)
    for slot in held:
        slot.close()
    return granted


def test_slots_go_out_in_order_of_asking(monkeypatch, tmp_path):
    assert queued_grants(monkeypatch, tmp_path, [False, False, False]) == [0, 1, 2]


@pytest.mark.parametrize("priorities, order", [([False, True, False], [1, 0, 2]),
                                               ([True, False, True], [0, 2, 1])])
def test_priority_runs_go_first(monkeypatch, tmp_path, priorities, order):
    assert queued_grants(monkeypatch, tmp_path, priorities) == order


def test_an_entry_left_by_an_ended_run_is_passed_over(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(runner, "QUEUE", tmp_path / "slots" / "queue")
    monkeypatch.setattr(runner, "SLOT_COUNT", 1)
    monkeypatch.setattr(runner, "SLOT_WAIT", 0.01)
    runner.QUEUE.mkdir(parents=True)
    (runner.QUEUE / "0-00000000000000000001-1-1").write_text("")
    slot = runner.take_slot()
    assert os.listdir(runner.QUEUE) == []
    slot.close()


FAKE_NGSPICE = """#!/usr/bin/env python3
import fcntl, pathlib, sys
held = 0
for path in sorted(pathlib.Path(sys.argv[3]).glob("slot*")):
    with open(path, "a") as slot:
        try:
            fcntl.flock(slot, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            held += 1
print(f"held = {held}")
"""


def test_ngspice_runs_in_a_slot_and_frees_it(monkeypatch, tmp_path):
    slots = tmp_path / "slots"
    monkeypatch.setattr(runner, "SLOTS", slots)
    monkeypatch.setattr(runner, "SLOT_COUNT", 3)
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE.replace("sys.argv[3]", repr(str(slots))))
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{runner.os.environ['PATH']}")
    assert runner.run_deck("* deck\n", tmp_path / "run", "deck", ["held"])["held"] == 1
    assert runner.run_deck("* deck\n", tmp_path / "run", "deck", ["held"])["held"] == 1
