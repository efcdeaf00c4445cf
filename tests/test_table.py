# =============================================================================
# test_table.py  Tests of the datasheet's electrical table
# =============================================================================

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from table import (Run, TableError, checkout_path, corner_of, git_revision, render, render_pending, status_word,
                   summarize, unit_of)

CASE = ROOT / "tests/cases/table"
CONFIG = CASE / "config.toml"


def load(folder=CASE / "run"):
    return Run(folder, CONFIG, revision="abc1234", shown="build/signoff/wolra")


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def by_name(lines):
    return {line[0]: line[1:] for line in lines}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_rows_take_min_typical_and_max_over_corners():
    rows = by_name(load().rows())
    assert rows["fast_latency"] == (3.08, (4.0, 4.2), 8.54, "ns", "at most 60", "extracted", "met")
    assert rows["bias_startup"] == (0.5, (0.63, 0.63), 0.71, "us", "at most 2", "schematic", "met")
    assert rows["flow_setup_slow"][4:] == ("at least 0", "flow", "missed")


def test_status_comes_from_the_report():
    # flow_setup_slow is met by its figure but failed in the report; the
    # table shows the report's word and never judges a figure itself
    rows = by_name(load().rows())
    assert rows["quiet_corner_stretch"][-1] == "missed (stretch)"
    assert rows["flow_setup_slow"][-1] == "missed"


def test_goal_names_the_sources_of_its_rows():
    goals = by_name(load().goals())
    assert goals["latency_over_settle"] == (12.03, "at most 20", "extracted and schematic", "met")


def test_printed_figures_leave_out_judged_ones():
    printed = by_name(load().printed())
    assert printed["read.wl_to_dstb_ns"] == (49.5, (50.0, 50.0), 50.5, "ns", "extracted")
    assert printed["bias.iunit_ua"] == (0.58, (0.75, 0.75), 0.99, "uA", "schematic")
    assert printed["flow.energy_quiet_pj"] == (12.95, (12.95, 12.95), 12.95, "pJ", "flow")
    assert "read.latency_fast_ns" not in printed
    assert "bias.settle_us" not in printed


def test_netlists_list_extracted_and_schematic_cells():
    netlists = by_name(load().netlists())
    assert netlists["read"] == (("wolra_col",), ("wolra_bias",))
    assert netlists["bias"] == ((), ("wolra_bias",))
    assert "flow" not in netlists


@pytest.mark.parametrize("pairs", [[("tt", 1.0), ("ss_cold", 3.0), ("ff_hot", 0.5)],
                                   [("ff_hot", 0.5), ("ss_cold", 3.0), ("tt", 1.0)]])
def test_summary_in_both_orders(pairs):
    assert summarize(pairs) == (0.5, (1.0, 1.0), 3.0)


def test_summary_of_negative_values():
    assert summarize([("tt", -2.0), ("ss_cold", -5.0)]) == (-5.0, (-2.0, -2.0), -2.0)
    assert summarize([("ss_cold", -5.0), ("tt", -2.0)]) == (-5.0, (-2.0, -2.0), -2.0)


def test_summary_without_typical():
    assert summarize([("ss_cold", 2.0)]) == (2.0, None, 2.0)


def test_rendered_table_says_it_is_generated():
    text = render([load()], first_table=4)
    assert "Generated" in text.splitlines()[1]
    assert "doc/table.py" in text.splitlines()[3]
    assert "Table 4. Rows" in text and "Table 7. Netlists" in text
    assert "     - 4 to 4.2\n" in text


def test_pending_is_grouped_under_its_headings(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# ===\n# pending  Open items\n# ===\n\n# Parts not built\nwolra:spec:model   the model comes later\n"
                       "\n# Rows missed\nwolra:goals:energy   31 pJ against\n    30 pJ\n")
    with pytest.raises(TableError):
        render_pending(pending, 10)
    pending.write_text("# ===\n# pending  Open items\n# ===\n\n# Parts not built\nwolra:spec:model   the model comes later\n"
                       "\n# Rows missed\nwolra:goals:energy   31 pJ against 30 pJ\n")
    text = render_pending(pending, 10)
    assert "Table 10. Parts not built" in text and "Table 11. Rows missed" in text
    assert "``wolra:goals:energy``\n     - 31 pJ against 30 pJ" in text


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    with pytest.raises(TableError):
        Run(tmp_path / "nothing", CONFIG, revision="abc1234", shown="build/signoff/wolra")


def test_missing_report_fails(copy):
    (copy / "report.json").unlink()
    with pytest.raises(TableError):
        load(copy)


def test_garbled_report_fails(copy):
    text = (copy / "report.json").read_text()
    (copy / "report.json").write_text(text[:len(text) // 2])
    with pytest.raises(TableError):
        load(copy)


def test_report_without_spec_check_fails(copy):
    report = json.loads((copy / "report.json").read_text())
    del report["checks"]["spec"]
    (copy / "report.json").write_text(json.dumps(report))
    with pytest.raises(TableError):
        load(copy)


def test_row_missing_from_report_fails(copy):
    report = json.loads((copy / "report.json").read_text())
    report["checks"]["spec"]["notes"] = []
    (copy / "report.json").write_text(json.dumps(report))
    with pytest.raises(TableError):
        load(copy).rows()


def test_garbled_values_fail(copy):
    values = copy / "spec/values.csv"
    values.write_text(values.read_text().replace("8.54", "8.5.4"))
    with pytest.raises(TableError):
        load(copy)


def test_values_with_other_header_fail(copy):
    values = copy / "spec/values.csv"
    values.write_text(values.read_text().replace("row,where", "name,where"))
    with pytest.raises(TableError):
        load(copy)


def test_missing_values_fail(copy):
    (copy / "spec/values.csv").unlink()
    with pytest.raises(TableError):
        load(copy)


@pytest.mark.parametrize("log", ["settle_us = 0.6x3\n", "settle_us = nan\n",
                                 "Doing analysis at TEMP = 27.000000\n"],
                         ids=["garbled", "nan", "no_figures"])
def test_unreadable_run_log_fails(copy, log):
    (copy / "spec/bias/tt/run.log").write_text(log)
    with pytest.raises(TableError):
        load(copy)


def test_unknown_corner_fails(copy):
    (copy / "spec/bias/tt").rename(copy / "spec/bias/nokit_hot")
    with pytest.raises(TableError):
        load(copy)


def test_cells_without_names_fail(copy):
    (copy / "spec/bias/tt/cells.spice").write_text(".subckt wolra_bias A B\n.ends\n")
    with pytest.raises(TableError):
        load(copy)


def test_revision_outside_a_checkout_fails(tmp_path):
    with pytest.raises(TableError):
        git_revision(tmp_path)
    with pytest.raises(TableError):
        checkout_path(tmp_path)


def test_run_folder_is_named_from_its_checkout():
    assert checkout_path(CASE / "run") == Path("tests/cases/table/run")


def test_deck_run_without_cells_fails(copy):
    (copy / "spec/bias/tt/cells.spice").unlink()
    with pytest.raises(TableError):
        load(copy)


def test_units_from_figure_names():
    assert unit_of("latency_fast_ns") == "ns"
    assert unit_of("errors_fast") == "bits"
    assert unit_of("quiet_hf_pct") == "%"
    assert unit_of("route_violations") == ""


def test_corners_of_where_texts_and_folders():
    corners = ["tt", "ss_cold", "ss"]
    assert corner_of("ss_cold, sigma of 40 samples", corners) == "ss_cold"
    assert corner_of("ss_cold sample 17", corners) == "ss_cold"
    assert corner_of("ss_cold_rblown_5000.0", corners) == "ss_cold"
    assert corner_of("ss rblown=5000.0", corners) == "ss"
    assert corner_of("tt", corners) == "tt"
    with pytest.raises(TableError):
        corner_of("ttx", corners)


def test_open_and_unbuilt_items():
    assert status_word({"status": "pass", "text": "0 bits (at most 0)"}) == "met"
    assert status_word({"status": "fail", "text": "31.05 (at most 30) [open: over budget]"}) == "missed (open)"
    assert status_word({"status": "fail", "text": "31.05 (at most 30)", "pending": "over budget"}) == "missed (open)"
    assert status_word({"status": "fail", "text": "there is no [[bench]] named model yet [open: later]"}) == \
        "not built (open)"


def test_bench_of_kit_devices_only(copy):
    for corner in ("tt", "ss_cold", "ff_hot"):
        (copy / f"spec/bias/{corner}/cells.spice").write_text("* The cells of bench bias")
    rows = by_name(load(copy).rows())
    assert rows["bias_startup"][5] == "devices"


def test_typical_range_only_where_the_printed_values_differ():
    from table import typical_text
    assert typical_text((1.00001, 1.00002)) == "1"
    assert typical_text((4.0, 4.2)) == "4 to 4.2"
    assert typical_text(None) == "-"
