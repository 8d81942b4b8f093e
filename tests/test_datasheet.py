import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet
from datasheet import DatasheetError

CASE = os.path.join(os.path.dirname(__file__), "cases", "datasheet")

LIMITS = [
    {"name": "gain", "figure": "sparams.gain_db", "min": 9, "unit": "dB", "about": "small-signal gain"},
    {"name": "s11", "figure": "sparams.s11_db", "max": -10, "unit": "dB", "about": "input reflection, |s11|"},
    {"name": "drop", "figure": "testmode.drop_db", "min": 4.5, "max": 7.5, "unit": "dB",
     "about": "output drop with a branch disabled"},
    {"name": "evm", "figure": "model.evm_pct", "max": 5, "unit": "%", "about": "model EVM", "stretch": True},
]


def case_rows(limits=LIMITS, values=None):
    if values is None:
        values = datasheet.read_values(os.path.join(CASE, "values.csv"))
    with open(os.path.join(CASE, "report.json")) as handle:
        report = json.load(handle)
    table = datasheet.read_table(os.path.join(CASE, "table.md"))
    return {row["limit"]["name"]: row for row in datasheet.build_rows(limits, values, table, report, "schematic")}


# Worst value and margin

def test_min_row_worst_is_the_least_value():
    row = case_rows()["gain"]
    assert (row["worst"], row["where"]) == (10.5, "slow_hot")
    assert row["margin"] == pytest.approx(1.5)
    assert row["typical"] == 12.0


def test_max_row_worst_is_the_greatest_value():
    row = case_rows()["s11"]
    assert (row["worst"], row["where"]) == (-15.0, "fast_cold")
    assert row["margin"] == pytest.approx(5.0)


def test_worst_does_not_depend_on_order():
    values = datasheet.read_values(os.path.join(CASE, "values.csv"))
    reversed_values = {name: list(reversed(entries)) for name, entries in values.items()}
    for name in ("gain", "s11", "drop"):
        forward, backward = case_rows()[name], case_rows(values=reversed_values)[name]
        assert (forward["worst"], forward["where"]) == (backward["worst"], backward["where"])


def test_two_sided_row_takes_the_nearer_bound():
    row = case_rows()["drop"]
    assert (row["worst"], row["where"]) == (7.39, "slow_cold")
    assert row["margin"] == pytest.approx(0.11)
    assert row["typical"] == 6.4
    assert row["status"] == "met"


def test_stretch_row_not_measured_keeps_its_reason():
    row = case_rows()["evm"]
    assert row["stretch"] and row["source"] == "model"
    assert "no [[bench]] named model" in row["reason"]


# Missing data

def test_row_missing_from_values_fails():
    values = datasheet.read_values(os.path.join(CASE, "values.csv"))
    del values["s11"]
    with pytest.raises(DatasheetError, match="s11: missing from values.csv"):
        case_rows(values=values)


def test_row_missing_from_table_fails():
    limits = LIMITS + [{"name": "p1db", "figure": "compression.p1db_dbm", "min": 13, "unit": "dBm",
                        "about": "output 1 dB compression point"}]
    with pytest.raises(DatasheetError, match="p1db: missing from table.md"):
        case_rows(limits=limits)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(str(tmp_path / "values.csv"))


def test_value_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,,dB,schematic\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(str(path))


def test_script_exits_nonzero_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "datasheet.py"), "--signoff", str(tmp_path / "none"),
                           "--out", str(tmp_path / "datasheet.md"),
                           "--figures", str(tmp_path / "figures"), "--readme", "none"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not (tmp_path / "datasheet.md").exists()


# Records the datasheet reads

def test_disable_threshold_record_reads():
    rows, commit = datasheet.read_thresholds(os.path.join(ROOT, "runs", "disable_threshold.txt"))
    assert set(datasheet.corner_names()) <= set(rows)
    assert commit != "unknown"
    for row in rows.values():
        assert 0 < row["v99_up"] < row["v50_up"] < row["v1_up"] < row["vdd"]


def test_top_drive_reads_the_staircase(tmp_path):
    folder = tmp_path / "spec" / "compression" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt\nVenv env 0 pwl(  0n 0.000000 1n 0.316228 20n 0.316228\n"
                                   "+ 21n 3.548134 121n 3.548134  )\n.tran 6p 121n\n")
    level, hold = datasheet.top_drive(str(tmp_path), ["tt"])["tt"]
    assert level == pytest.approx(11.0, abs=1e-4)
    assert hold == pytest.approx(100e-9)


def test_top_drive_without_an_envelope_fails(tmp_path):
    folder = tmp_path / "spec" / "compression" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt\nVrf src 0 sin(0 1 5.2g)\n")
    with pytest.raises(DatasheetError, match="no envelope"):
        datasheet.top_drive(str(tmp_path), ["tt"])


def test_ratings_record_reads():
    ratings = datasheet.read_ratings(os.path.join(CASE, "ratings.txt"))
    assert ratings["rf_dbm"] == pytest.approx(7.5)
    assert ratings["needed_dbm"] == pytest.approx(6.7)
    assert ratings["met"]
    assert ratings["bvcer"] == {"tt": pytest.approx(2.673), "fast_hot": pytest.approx(2.589)}
    assert ratings["limiting"] == "fast_hot"
    assert ratings["commit"] == "1234abc"


def test_ratings_record_without_a_rating_fails(tmp_path):
    text = open(os.path.join(CASE, "ratings.txt")).read().replace("rated maximum 7.5 dBm", "no rating")
    (tmp_path / "ratings.txt").write_text(text)
    with pytest.raises(DatasheetError, match="no rated maximum"):
        datasheet.read_ratings(str(tmp_path / "ratings.txt"))


def test_ratings_short_of_the_margin_say_so(tmp_path):
    text = open(os.path.join(CASE, "ratings.txt")).read().replace("6.70 dBm: met", "8.70 dBm: not met")
    (tmp_path / "ratings.txt").write_text(text)
    assert not datasheet.read_ratings(str(tmp_path / "ratings.txt"))["met"]


def test_ratings_record_with_a_broken_row_fails(tmp_path):
    text = open(os.path.join(CASE, "ratings.txt")).read().replace("beyond_11", "beyond 11")
    (tmp_path / "ratings.txt").write_text(text)
    with pytest.raises(DatasheetError, match="not a row"):
        datasheet.read_ratings(str(tmp_path / "ratings.txt"))
