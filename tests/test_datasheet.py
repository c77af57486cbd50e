"""tools/datasheet.py reads signoff's values table and run logs; a missing or garbled input fails."""
from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
ds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ds)


def test_figures_reads_name_value_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\ntz_dbohm = 96.8\nbw_mhz = 17.19\n  note = x\n")
    assert ds.figures(log) == {"tz_dbohm": 96.8, "bw_mhz": 17.19}


def test_missing_log_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.figures(tmp_path / "nothing.log")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.need({"tz_dbohm": 1.0}, "bw_mhz", tmp_path)


def test_values_table_must_be_signoffs(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(ds.DatasheetError):
        ds.rows(bad)


def test_worst_picks_by_value_in_both_orders(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\nthd,tt,-46.4,dB,schematic\nthd,ss_cold,-40.1,dB,schematic\n")
    assert ds.worst(ds.rows(good), "thd", max)[:2] == (-40.1, "ss_cold")
    good.write_text("row,where,value,unit,netlist\nthd,ss_cold,-40.1,dB,schematic\nthd,tt,-46.4,dB,schematic\n")
    assert ds.worst(ds.rows(good), "thd", max)[:2] == (-40.1, "ss_cold")
    assert ds.worst(ds.rows(good), "thd", min)[:2] == (-46.4, "tt")
    with pytest.raises(ds.DatasheetError):
        ds.worst(ds.rows(good), "noise", max)


def test_figure_lists_keep_every_value_of_a_name(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("# rising step\novershoot_pct = 4.8\ndelay50_ns = 14.4\n# falling step\n"
                   "overshoot_pct = 5.0\ndelay50_ns = 14.8\n")
    vals = ds.figure_lists(log)
    assert vals == {"overshoot_pct": [4.8, 5.0], "delay50_ns": [14.4, 14.8]}
    assert max(vals["overshoot_pct"]) == 5.0      # the worse of the two directions, in either order
    log.write_text("overshoot_pct = 5.0\novershoot_pct = 4.8\n")
    assert max(ds.figure_lists(log)["overshoot_pct"]) == 5.0
    with pytest.raises(ds.DatasheetError):
        ds.figure_lists(tmp_path / "nothing.log")
