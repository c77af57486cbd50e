"""tools/crossings.py: the crossings asked for, the model files of each, the figures read, the page, and
that a run which cannot start or fails makes the runner fail."""
from __future__ import annotations

import importlib.util
import os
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


def test_the_ten_crossings():
    got = sorted((f, r, c, t, v) for f, r, c, t, v in cr.CROSSINGS.values())
    want = sorted([(f, rc, rc, 85, 1.62) for f in ("ss", "fs", "sf", "ff") for rc in ("high", "low")]
                  + [("ff", rc, rc, 0, 1.62) for rc in ("high", "low")])
    assert len(cr.CROSSINGS) == 10 and got == want
    assert cr.CROSSINGS["ff_highR_hot_lowV"] == ("ff", "high", "high", 85, 1.62)
    assert cr.CROSSINGS["ff_lowR_hot_lowV"] == ("ff", "low", "low", 85, 1.62)


def test_crossings_leave_the_locked_pairing():
    # slow with low resistance and fast with high, which the locked corners never pair
    assert ("ss", "low") in {(f, r) for f, r, *_ in cr.CROSSINGS.values()}
    assert ("ff", "high") in {(f, r) for f, r, *_ in cr.CROSSINGS.values()}


def test_cells_are_signoffs_list():
    assert "core" in cr.CELLS and "cci2r" in cr.CELLS and "dkp" in cr.CELLS and len(cr.CELLS) == 10
    assert cr.DRAWN == {"core": "build/layout/core.gds"}
    assert [p.relative_to(ROOT).as_posix() for p in cr.extraction_sources("core")] == [
        "build/layout/core.gds", "layout/core.tcl", "cells/core.sch"]


def test_every_bench_run_here_is_in_the_configuration():
    for b in cr.DEFAULT_BENCHES:
        assert b in cr.BENCHES and b in cr.SETTINGS and b in cr.SHOWN
    assert "command" in cr.BENCHES["headroom"] and "core" not in cr.BENCHES["headroom"]["cell"]


def test_params_set_only_what_the_run_sets():
    assert cr.params(1.62, 1, 0.1) == ".param vdd=1.62 hs=1 vctrl=0.1"
    assert cr.params(1.62, 0, 0.1, 0.3) == ".param vdd=1.62 hs=0 vctrl=0.1 vpp=0.3"
    assert cr.params(1.62, 0, None) == ".param vdd=1.62 hs=0"
    assert cr.params(1.62, None, None) == ".param vdd=1.62"      # the delay deck sweeps hs and vctrl itself
    assert cr.folder_name("thd", 0, 0.1, 0.1) == "thd_hs0_v0.1_pp0.1" and cr.folder_name("delay", None, None) == "delay"


def test_the_range_bottom_columns():
    assert set(cr.SETTINGS["thd"]) == {(1, 1.0, None), (1, 0.1, 0.1), (0, 0.1, 0.1), (1, 0.1, 0.3), (0, 0.1, 0.3)}
    assert set(cr.SETTINGS["step"]) == {(1, 0.1, None), (0, 0.1, None)}
    assert "reach_mv" in cr.SHOWN["step"] and "step_mv" not in cr.SHOWN["step"]


def test_deck_params_reads_names_and_continuations():
    text = "* t\n.param vdd=1.8 hs=1\n+ vctrl=1.0 ipk={1u*2}\n.PARAM vpp = 0.3\nV1 a 0 {vpp}\n.csparam x={vpp}\n"
    assert cr.deck_params(text) == {"vdd": "1.8", "hs": "1", "vctrl": "1.0", "ipk": "{1u*2}", "vpp": "0.3"}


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
    names = lambda b, n, hs, v, pp=None: {s["name"] for s in cr.SPECS if cr.applies(s, b, n, hs, v, pp)}
    assert names("ac", "tz_dbohm", 1, 1.0) == {"tz_hs_top"}
    assert names("ac", "tz_dbohm", 0, 0.1) == {"tz_hc_bottom"}
    assert names("ac", "tz_dbohm", 1, 0.1) == set()
    assert "bandwidth" in names("ac", "bw_mhz", 0, 0.1) and "bandwidth_tt" not in names("ac", "bw_mhz", 0, 0.1)
    assert names("thd", "thd_db", 1, 1.0) == {"thd"}
    assert names("headroom", "m7_triode_mv", 0, 0.1) == set()
    assert names("headroom", "m7_triode_mv", 1, 1.0) == {"m7_triode"}
    assert names("delay", "delay_spread_ns", None, None) == {"delay_spread_tr"}
    # no row of the configuration judges THD at the range bottoms at 100 or 300 mVpp: the page marks it
    assert names("thd", "thd_db", 1, 0.1) == set() and names("thd", "thd_db", 0, 0.1, 0.3) == set()
    mark = {m["name"]: m for m in cr.MARKS}["thd_100mVpp"]
    assert cr.applies(mark, "thd", "thd_db", 0, 0.1, 0.1) and cr.applies(mark, "thd", "thd_db", 1, 0.1, 0.1)
    assert not cr.applies(mark, "thd", "thd_db", 1, 0.1, 0.3) and not cr.applies(mark, "thd", "thd_db", 1, 1.0, 0.1)
    assert not cr.applies(mark, "thd", "out_pp_mv", 1, 0.1, 0.1)


def test_a_rows_vpp_is_the_decks_own_where_the_run_leaves_it(monkeypatch):
    monkeypatch.setitem(cr.BENCHES, "vppdeck", {"name": "vppdeck", "deck": "tests/cases/crossing_vpp.sp"})
    at3 = {"name": "r3", "figure": "vppdeck.v_pp", "max": 1, "at": {"hs": 1, "vpp": 0.3}}
    at1 = {"name": "r1", "figure": "vppdeck.v_pp", "max": 1, "at": {"hs": 1, "vpp": 0.1}}
    assert cr.applies(at3, "vppdeck", "v_pp", 1, 1.0) and not cr.applies(at1, "vppdeck", "v_pp", 1, 1.0)
    assert cr.applies(at1, "vppdeck", "v_pp", 1, 1.0, 0.1) and not cr.applies(at3, "vppdeck", "v_pp", 1, 1.0, 0.1)
    monkeypatch.setitem(cr.BENCHES, "nodeck", {"name": "nodeck", "command": "x", "cell": []})
    assert not cr.applies({**at3, "figure": "nodeck.v_pp"}, "nodeck", "v_pp", 1, 1.0)


@pytest.mark.parametrize("values", [[-33.5, -40.0], [-40.0, -33.5]])
def test_cell_shows_the_worst_on_the_rows_side_in_either_order(values):
    assert cr.cell("thd", "thd_db", 1, 1.0, values) == "-33.5 **(misses thd)**"
    assert cr.cell("headroom", "headroom_mv", 1, 0.1, [v + 80 for v in values]) == "40 **(misses headroom)**"
    assert cr.cell("thd", "thd_db", 1, 1.0, [v - 10 for v in values]) == "-43.5"


def test_page_names_the_commit_the_netlist_and_the_low_devices():
    dev = [("cci1 Ms", 34.1), ("cci2 Mp", 160.0)]
    results = {"ss_highR_hot_lowV": {
        ("headroom", *s): {"headroom_mv": [34.1, 160.0], "m7_triode_mv": [10.0], "_devices": dev}
        for s in cr.SETTINGS["headroom"]}}
    text = cr.page(results, ["headroom"], "abc1234")
    assert "on commit abc1234, on the **core extracted from its layout, every other leaf schematic**" in text
    assert "## headroom\n\nNetlist: the schematic core, build/core.spice" in text
    assert "| ss_highR_hot_lowV | ss | high | 85 C | 1.62 V |" in text
    assert "- ss_highR_hot_lowV: cci1 Ms 34\n" in text and "cci2 Mp 160" not in text
    assert "34.1 **(misses headroom)** (cci1 Ms)" in text
    assert "m7_triode_mv hs=1 v=1.0" in text and "m7_triode_mv hs=0" not in text


def test_low_devices_take_each_devices_least_over_the_settings_worst_first():
    runs = {("headroom", *s): {"_devices": [("cci1 Ms", 60.0 - 10 * k), ("fvf M2", 45.0 + k), ("core M9", 300.0)]}
            for k, s in enumerate(cr.SETTINGS["headroom"])}
    assert cr.low_devices(runs) == "cci1 Ms 30; fvf M2 45"
    rev = {key: {"_devices": val["_devices"][::-1]} for key, val in reversed(list(runs.items()))}
    assert cr.low_devices(rev) == "cci1 Ms 30; fvf M2 45"


# ---- runs, with the kit and the leaves left out (a stand-in deck and a stand-in command bench) ----

@pytest.fixture
def bare(monkeypatch, tmp_path):
    monkeypatch.setattr(cr, "header", lambda fets, res, cap: f"* models {fets} {res} {cap}\n")
    monkeypatch.setattr(cr, "CELLS", [])
    monkeypatch.setattr(cr, "ROOT", ROOT)
    monkeypatch.setattr(cr, "RUNS", tmp_path / "runs")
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


def test_a_vpp_run_reaches_the_decks_param_and_csparam(bare, monkeypatch):
    monkeypatch.setitem(cr.BENCHES, "vppdeck", {"name": "vppdeck", "deck": "tests/cases/crossing_vpp.sp"})
    monkeypatch.setitem(cr.SHOWN, "vppdeck", ["v_pp", "pp_mv"])
    vals = cr.run("ff_highR_hot_lowV", "vppdeck", 1, 0.1, 0.1)
    assert vals["v_pp"] == [pytest.approx(0.1)] and vals["pp_mv"] == [pytest.approx(100.0)]
    assert (bare / "runs" / "ff_highR_hot_lowV" / "vppdeck_hs1_v0.1_pp0.1" / "run.sp").is_file()
    vals = cr.run("ff_highR_hot_lowV", "vppdeck", 1, 0.1)            # the deck's own 0.3
    assert vals["pp_mv"] == [pytest.approx(300.0)]


def test_a_vpp_run_on_a_deck_without_the_param_fails(bare, monkeypatch):
    monkeypatch.setitem(cr.BENCHES, "divider", {"name": "divider", "deck": "tests/cases/crossing_divider.sp"})
    monkeypatch.setitem(cr.SHOWN, "divider", ["v_mid"])
    with pytest.raises(cr.CrossingError, match=r"no \.param vpp"):
        cr.run("ss_highR_hot_lowV", "divider", 1, 0.4, 0.1)
    assert not (bare / "runs" / "ss_highR_hot_lowV" / "divider_hs1_v0.4_pp0.1" / "run.sp").exists()


# ---- the drawn core's extraction: a tree of its own, with the sources' times set ----

@pytest.fixture
def drawn_tree(monkeypatch, tmp_path):
    root = tmp_path / "tree"
    for rel in ("layout/core.tcl", "cells/core.sch", "build/layout/core.gds"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text("source\n")
        os.utime(root / rel, (1000, 1000))
    (root / "build" / "fvf.spice").write_text(".subckt fvf a b\nR1 a b 1k\n.ends\n")
    ext = root / "build" / "crossings" / "extracted"
    ext.mkdir(parents=True)
    (ext / "core.spice").write_text(".subckt core a b\nR1 a b 2k\n.ends\n")
    os.utime(ext / "core.spice", (2000, 2000))
    (root / "tests" / "cases").mkdir(parents=True)
    (root / "tests" / "cases" / "crossing_divider.sp").write_text((CASES / "crossing_divider.sp").read_text())
    monkeypatch.setattr(cr, "ROOT", root)
    monkeypatch.setattr(cr, "EXTRACTED", ext)
    monkeypatch.setattr(cr, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(cr, "DRAWN", {"core": "build/layout/core.gds"})
    monkeypatch.setattr(cr, "header", lambda fets, res, cap: "* models\n")
    return root


def test_a_deck_run_takes_the_drawn_core_from_its_extraction(drawn_tree, monkeypatch, tmp_path):
    monkeypatch.setattr(cr, "CELLS", ["core", "fvf"])
    monkeypatch.setitem(cr.BENCHES, "divider", {"name": "divider", "deck": "tests/cases/crossing_divider.sp"})
    monkeypatch.setitem(cr.SHOWN, "divider", ["v_mid"])
    cr.run("sf_lowR_hot_lowV", "divider", 1, 1.0)
    deck = (tmp_path / "runs" / "sf_lowR_hot_lowV" / "divider_hs1_v1.0" / "run.sp").read_text()
    incs = re.findall(r"^\.include (\S+)$", deck, re.M)
    assert incs == [str(drawn_tree / "build/crossings/extracted/core.spice"), str(drawn_tree / "build/fvf.spice")]
    assert ".param vdd=1.62 hs=1 vctrl=1.0\n.end" in deck
    assert "ngbehavior=hsa" in (tmp_path / "runs" / "sf_lowR_hot_lowV" / "divider_hs1_v1.0" / ".spiceinit").read_text()


def test_a_command_bench_gets_the_schematic_leaves_of_its_list(drawn_tree):
    assert cr.leaf("fvf") == drawn_tree / "build" / "fvf.spice"
    assert cr.leaf("core") == drawn_tree / "build" / "crossings" / "extracted" / "core.spice"


def test_a_missing_extraction_fails(drawn_tree):
    (drawn_tree / "build" / "crossings" / "extracted" / "core.spice").unlink()
    with pytest.raises(cr.CrossingError, match="no extraction of the drawn core"):
        cr.leaf("core")
    assert cr.main(["thd", "--only", "ff_highR_hot_lowV", "--commit", "x"]) == 2


@pytest.mark.parametrize("source", ["layout/core.tcl", "cells/core.sch", "build/layout/core.gds"])
def test_an_extraction_older_than_a_source_fails(drawn_tree, source, capsys):
    os.utime(drawn_tree / source, (3000, 3000))
    with pytest.raises(cr.CrossingError, match=f"older than {source}"):
        cr.leaf("core")
    assert cr.main(["thd", "--only", "ff_highR_hot_lowV", "--commit", "x"]) == 2
    assert "older than" in capsys.readouterr().err
    assert not (drawn_tree.parent / "runs").exists()                 # no run was started


def test_a_missing_source_of_the_extraction_fails(drawn_tree):
    (drawn_tree / "layout" / "core.tcl").unlink()
    with pytest.raises(cr.CrossingError, match="core.tcl: not found"):
        cr.leaf("core")


# ---- the step's reach: the smaller of the rising and the falling one ----

@pytest.mark.parametrize("hs, rise, fall", [(1, 92.0, 100.0), (0, 100.0, 92.0)])
def test_the_reach_through_the_benchs_own_post(bare, monkeypatch, hs, rise, fall):
    post = cr.BENCHES["step"]["post"]
    monkeypatch.setitem(cr.BENCHES, "step", {"name": "step", "deck": "tests/cases/crossing_step.sp", "post": post})
    vals = cr.run("ss_lowR_hot_lowV", "step", hs, 0.1)
    assert vals["reach_mv"] == [pytest.approx(rise, abs=0.01), pytest.approx(fall, abs=0.01)]
    monkeypatch.setattr(cr, "SPECS", [s for s in cr.SPECS if s["figure"] != "step.reach_mv"])
    assert cr.cell("step", "reach_mv", hs, 0.1, vals["reach_mv"]) == "92 **(misses reach_95mV)**"


@pytest.mark.parametrize("values", [[96.5, 120.0], [120.0, 96.5], [94.0, 99.0], [99.0, 94.0]])
def test_the_smaller_reach_is_shown_in_either_order(monkeypatch, values):
    monkeypatch.setattr(cr, "SPECS", [s for s in cr.SPECS if s["figure"] != "step.reach_mv"])
    want = f"{min(values):g}" + (" **(misses reach_95mV)**" if min(values) < 95 else "")
    assert cr.cell("step", "reach_mv", 1, 0.1, values) == want
    assert cr.cell("step", "reach_mv", 0, 0.1, values) == want


def test_a_row_with_the_marks_bound_names_the_row_alone(monkeypatch):
    row = {"name": "reach_row", "figure": "step.reach_mv", "min": 95, "at": {"hs": [0, 1], "vctrl": [0.1, 1.0]}}
    monkeypatch.setattr(cr, "SPECS", [s for s in cr.SPECS if s["figure"] != "step.reach_mv"] + [row])
    assert cr.cell("step", "reach_mv", 1, 0.1, [99.0, 94.0]) == "94 **(misses reach_row)**"
    tighter = {**row, "name": "reach_tight", "min": 98}
    monkeypatch.setattr(cr, "SPECS", [s for s in cr.SPECS if s["figure"] != "step.reach_mv"] + [tighter])
    assert cr.cell("step", "reach_mv", 1, 0.1, [99.0, 94.0]) == "94 **(misses reach_95mV, reach_tight)**"


def test_a_missing_or_garbled_reach_fails(bare, monkeypatch):
    monkeypatch.setitem(cr.BENCHES, "step", {"name": "step", "deck": "tests/cases/crossing_noreach.sp"})
    with pytest.raises(cr.CrossingError, match="no figure reach_mv"):
        cr.run("ss_lowR_hot_lowV", "step", 1, 0.1)


# ---- the thd columns at the range bottoms ----

def test_thd_at_100_mvpp_is_marked_and_at_300_mvpp_recorded():
    runs = {("thd", *s): {"thd_db": [-31.3 if s[2] == 0.1 else (-12.1 if s[2] == 0.3 else -39.0)],
                          "out_pp_mv": [90.0]} for s in cr.SETTINGS["thd"]}
    text = cr.page({"ff_highR_hot_lowV": runs}, ["thd"], "abc1234")
    row = [line for line in text.splitlines() if line.startswith("| ff_highR_hot_lowV | -")][0]
    heads = [line for line in text.splitlines() if line.startswith("| crossing | thd_db")][0]
    cells = dict(zip(heads.split(" | ")[1:], row.split(" | ")[1:]))
    assert cells["thd_db hs=1 v=0.1 vpp=0.1"] == "-31.3 **(misses thd_100mVpp)**"
    assert cells["thd_db hs=0 v=0.1 vpp=0.1"] == "-31.3 **(misses thd_100mVpp)**"
    assert cells["thd_db hs=1 v=0.1 vpp=0.3"] == "-12.1" and cells["thd_db hs=0 v=0.1 vpp=0.3"] == "-12.1"
    assert cells["thd_db hs=1 v=1.0"] == "-39"
    assert "## thd\n\nNetlist: the drawn core's extraction.\n" in text
