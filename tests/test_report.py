# ============================================================================
# test_report.py
# Tests of the README results table generator
# ============================================================================

import pytest

from nbm import report
from tests.test_trim import CASES, ROOT

CONFIG = ROOT / "signoff" / "nunbiasmeter.toml"


def test_rows_take_their_figures_by_name():
    table = report.read_table(CASES / "report_table.md")
    block = report.markdown(report.spec_rows(CONFIG), table, "signoff run x")
    lines = block.splitlines()
    function = [line for line in lines if line.startswith("| function_typical |")]
    conversion = [line for line in lines if line.startswith("| conversion_time |")]
    assert function == ["| function_typical | 96 to 160 | 133 | LSB | typical | schematic | met on the schematic |"]
    assert conversion[0].split("|")[3].strip() == "8.9"
    assert conversion[0].split("|")[5].strip() == "slow"


def test_rows_missing_from_the_run_say_so():
    table = report.read_table(CASES / "report_table.md")
    block = report.markdown(report.spec_rows(CONFIG), table, "signoff run x")
    inl = [line for line in block.splitlines() if line.startswith("| inl |")]
    assert inl[0].endswith("| not run |")


def test_every_locked_row_is_listed_once():
    rows = report.spec_rows(CONFIG)
    names = [row["name"] for row in rows]
    assert len(names) == len(set(names))
    assert {"function_typical", "code_error_16", "logic_bench", "model_agreement"} <= set(names)


def test_missing_table_fails():
    with pytest.raises(report.ReportError, match="no such file"):
        report.read_table(CASES / "no_such_table.md")


def test_garbled_table_fails():
    with pytest.raises(report.ReportError, match="unexpected columns"):
        report.read_table(CASES / "report_garbled.md")


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# title\n")
    with pytest.raises(report.ReportError, match="no results markers"):
        report.update(readme, "block")


def test_update_replaces_only_the_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{report.BEGIN}\nold\n{report.END}\ntail\n")
    report.update(readme, f"{report.BEGIN}\nnew\n{report.END}")
    assert readme.read_text() == f"head\n{report.BEGIN}\nnew\n{report.END}\ntail\n"


def test_rows_of_benches_on_the_drawn_ring_say_so():
    table = report.read_table(CASES / "report_table.md")
    drawn = report.drawn_benches(CONFIG)
    block = report.markdown(report.spec_rows(CONFIG), table, "signoff run x", drawn)
    sources = {line.split("|")[1].strip(): line.split("|")[6].strip()
               for line in block.splitlines() if line.startswith("| ")}
    assert sources["function_typical"] == "schematic, nbm_ring extracted"
    assert sources["conversion_time"] == "schematic, nbm_ring extracted"
    assert report.source_of({"figure": "tl_loop.phase_margin_deg"}, "met on the schematic",
                            drawn) == "schematic"


def test_only_benches_that_hold_a_drawn_cell_are_named():
    drawn = report.drawn_benches(CONFIG)
    assert drawn["trimmed"] == ["nbm_ring"]
    assert drawn["standby"] == ["nbm_ring"]
    assert drawn["mismatch"] == ["nbm_ring"]
    assert "tl_loop" not in drawn and "cell_ratio" not in drawn
