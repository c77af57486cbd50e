"""tools/crossings.py: the crossings asked for, the model files of each, the figures read, the page, and
that a run which cannot start or fails makes the runner fail."""
from __future__ import annotations

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
cr = importlib.util.module_from_spec(spec)
sys.modules["crossings"] = cr
spec.loader.exec_module(cr)


@pytest.mark.parametrize("name", sorted(cr.CROSSINGS))
def test_every_included_model_file_exists(name):
    fets, res, cap, _, _ = cr.CROSSINGS[name]
    head = cr.header(fets, res, cap)
    files = re.findall(r"^\.include (\S+)$", head, re.M)
    assert len(files) >= 10
    for f in files:
        assert Path(f).is_file(), f
    assert f"parameters_res_{res}.spice" in head and f"parameters_fet_{fets}.spice" in head


def test_the_eight_crossings():
    got = sorted((f, r, c, t, v) for f, r, c, t, v in cr.CROSSINGS.values())
    want = sorted([(f, rc, rc, 85, 1.62) for f in ("ss", "fs", "sf") for rc in ("high", "low")]
                  + [("ff", rc, rc, 0, 1.62) for rc in ("high", "low")])
    assert got == want


def test_crossings_leave_the_locked_pairing():
    # slow with low resistance and fast with high, which the locked corners never pair
    assert ("ss", "low") in {(f, r) for f, r, *_ in cr.CROSSINGS.values()}
    assert ("ff", "high") in {(f, r) for f, r, *_ in cr.CROSSINGS.values()}


def test_cells_are_signoffs_list():
    assert "core" in cr.CELLS and "cci2r" in cr.CELLS and len(cr.CELLS) == 9


def test_every_bench_run_here_is_in_the_configuration():
    for b in cr.DEFAULT_BENCHES:
        assert b in cr.BENCHES and b in cr.SETTINGS and b in cr.SHOWN
    assert "command" in cr.BENCHES["headroom"] and "core" not in cr.BENCHES["headroom"]["cell"]


def test_params_set_only_what_the_run_sets():
    assert cr.params(1.62, 1, 0.1) == ".param vdd=1.62 hs=1 vctrl=0.1"
    assert cr.params(1.62, 0, None) == ".param vdd=1.62 hs=0"
    assert cr.params(1.62, None, None) == ".param vdd=1.62"      # the delay deck sweeps hs and vctrl itself


def test_unknown_bench_or_crossing_fails():
    with pytest.raises((FileNotFoundError, KeyError, SystemExit, cr.CrossingError)):
        cr.run("ss_lowR_hot_lowV", "nosuchbench", 1, 1.0)
    with pytest.raises(KeyError):
        cr.run("ss_lowR_cold", "ac", 1, 1.0)
    assert cr.main(["nosuchbench", "--commit", "x"]) == 2


def test_figures_keep_repeats_in_order():
    text = "Doing analysis at TEMP = 85.000000\n# rise\ndelay_spread_ns = 16.9\n# fall\ndelay_spread_ns = 11.26\n" \
           "tzm                 =  7.5e+04\nnot a figure = x\n"
    assert cr.figures(text) == [("delay_spread_ns", 16.9), ("delay_spread_ns", 11.26), ("tzm", 7.5e4)]


def test_headroom_devices_pair_each_figure_with_its_line():
    text = "# operating point ...\n# cci1 Ms (X sink; nfet_01v8): |VDS| 0.2 V\nheadroom_mv = 34.1\n" \
           "# cci2r Mp (X source; pfet_01v8_lvt): |VDS| 0.29 V\nheadroom_mv = -147.2\n" \
           "# core M7 (triode pair): VDS 0.3 V\nm7_triode_mv = 109\n"
    assert cr.headroom_devices(text) == [("cci1 Ms", 34.1), ("cci2r Mp", -147.2)]
    with pytest.raises(cr.CrossingError):
        cr.headroom_devices("headroom_mv = 3\n")


def test_rows_that_judge_a_figure_here():
    names = lambda b, n, hs, v: {s["name"] for s in cr.SPECS if cr.applies(s, b, n, hs, v)}
    assert names("ac", "tz_dbohm", 1, 1.0) == {"tz_hs_top"}
    assert names("ac", "tz_dbohm", 0, 0.1) == {"tz_hc_bottom"}
    assert names("ac", "tz_dbohm", 1, 0.1) == set()
    assert "bandwidth" in names("ac", "bw_mhz", 0, 0.1) and "bandwidth_tt" not in names("ac", "bw_mhz", 0, 0.1)
    assert names("thd", "thd_db", 1, 1.0) == {"thd"}
    assert names("headroom", "m7_triode_mv", 0, 0.1) == set()
    assert names("headroom", "m7_triode_mv", 1, 1.0) == {"m7_triode"}
    assert names("delay", "delay_spread_ns", None, None) == {"delay_spread_tr"}


@pytest.mark.parametrize("values", [[-33.5, -40.0], [-40.0, -33.5]])
def test_cell_shows_the_worst_on_the_rows_side_in_either_order(values):
    assert cr.cell("thd", "thd_db", 1, 1.0, values) == "-33.5 **(misses thd)**"
    assert cr.cell("headroom", "headroom_mv", 1, 0.1, [v + 80 for v in values]) == "40 **(misses headroom)**"
    assert cr.cell("thd", "thd_db", 1, 1.0, [v - 10 for v in values]) == "-43.5"


def test_page_names_the_commit_the_netlist_and_the_low_devices():
    dev = [("cci1 Ms", 34.1), ("cci2 Mp", 160.0)]
    results = {"ss_highR_hot_lowV": {
        ("headroom", hs, v): {"headroom_mv": [34.1, 160.0], "m7_triode_mv": [10.0], "_devices": dev}
        for hs, v in cr.SETTINGS["headroom"]}}
    text = cr.page(results, ["headroom"], "abc1234")
    assert "abc1234" in text and "**schematic**" in text
    assert "| ss_highR_hot_lowV | ss | high | 85 C | 1.62 V |" in text
    assert "- ss_highR_hot_lowV: cci1 Ms 34\n" in text and "cci2 Mp 160" not in text
    assert "34.1 **(misses headroom)** (cci1 Ms)" in text
    assert "m7_triode_mv hs=1 v=1.0" in text and "m7_triode_mv hs=0" not in text


def test_low_devices_take_each_devices_least_over_the_settings_worst_first():
    runs = {("headroom", hs, v): {"_devices": [("cci1 Ms", 60.0 - 10 * k), ("fvf M2", 45.0 + k), ("core M9", 300.0)]}
            for k, (hs, v) in enumerate(cr.SETTINGS["headroom"])}
    assert cr.low_devices(runs) == "cci1 Ms 30; fvf M2 45"
    rev = {key: {"_devices": val["_devices"][::-1]} for key, val in reversed(list(runs.items()))}
    assert cr.low_devices(rev) == "cci1 Ms 30; fvf M2 45"


# ---- runs, with the kit and the leaves left out (a stand-in deck and a stand-in command bench) ----

@pytest.fixture
def bare(monkeypatch, tmp_path):
    monkeypatch.setattr(cr, "header", lambda fets, res, cap: f"* models {fets} {res} {cap}\n")
    monkeypatch.setattr(cr, "CELLS", [])
    monkeypatch.setattr(cr, "ROOT", ROOT)
    return tmp_path


def test_a_deck_run_reads_its_figures(bare, monkeypatch):
    monkeypatch.setitem(cr.BENCHES, "divider", {"name": "divider", "deck": "tests/cases/crossing_divider.sp"})
    monkeypatch.setitem(cr.SHOWN, "divider", ["v_mid"])
    vals = cr.run("ss_highR_hot_lowV", "divider", 1, 0.4)
    assert vals["v_mid"] == [pytest.approx(1.62 * 0.4 / 2, rel=1e-6)]    # vdd and vctrl of the run reach the deck
    assert vals["t_run"] == [pytest.approx(85.0)]


def test_a_failing_deck_fails(bare, monkeypatch):
    monkeypatch.setitem(cr.BENCHES, "broken", {"name": "broken", "deck": "tests/cases/crossing_broken.sp"})
    with pytest.raises(cr.CrossingError, match="ngspice failed"):
        cr.run("ff_lowR_cold_lowV", "broken", 1, 1.0)


def test_a_missing_figure_fails(bare, monkeypatch):
    monkeypatch.setitem(cr.BENCHES, "divider", {"name": "divider", "deck": "tests/cases/crossing_divider.sp"})
    monkeypatch.setitem(cr.SHOWN, "divider", ["v_mid", "no_such_figure"])
    with pytest.raises(cr.CrossingError, match="no_such_figure"):
        cr.run("ss_highR_hot_lowV", "divider", 1, 0.4)


def test_a_command_bench_gets_signoffs_environment(bare, monkeypatch):
    bench = {"name": "cmd", "command": f"{sys.executable} tests/cases/crossing_command.py", "cell": ["fvf", "cvc"]}
    monkeypatch.setitem(cr.BENCHES, "cmd", bench)
    monkeypatch.setitem(cr.SHOWN, "cmd", ["seen_vdd"])
    built = [ROOT / "build" / f"{c}.spice" for c in bench["cell"]]
    assert all(p.is_file() for p in built), "run make first: the leaf netlists are missing"
    vals = cr.run("fs_lowR_hot_lowV", "cmd", 0, 0.1)
    assert vals == {"seen_vdd": [1.62], "seen_temp": [85.0], "seen_hs": [0.0], "seen_vctrl": [0.1], "subckts": [2.0]}
    with pytest.raises(cr.CrossingError, match="failed"):
        cr.run("fs_lowR_hot_lowV", "cmd", 1, 0.1)          # the stand-in refuses hs = 1
