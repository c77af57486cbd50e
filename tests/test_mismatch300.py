"""Tests of tools/mismatch300.py (the summary of the 300-sample mismatch runs)."""
from __future__ import annotations

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("mismatch300", ROOT / "tools" / "mismatch300.py")
ms = importlib.util.module_from_spec(_spec)
sys.modules["mismatch300"] = ms
_spec.loader.exec_module(ms)

HEAD = "row,where,value,unit,netlist\n"


def make_run(folder: Path, corner: str, tz, d7, voided=(), netlist="schematic", setting="hs=1.0 vctrl=1.0",
             more=None):
    """A signoff sim --out folder: values.csv with every tz_dev_db row at each setting of the run (signoff
    judges each row at the run's --at settings), and one run.log a sample and setting. more: further
    settings, each {setting: (tz, d7)}."""
    runs = folder / "spec" / "mismatch"
    runs.mkdir(parents=True)
    lines = [HEAD, f"mismatch_pd_bias,{corner} {setting} sample 1,3.0,mV,{netlist}\n"]
    for where, (tzs, d7s) in {setting: (tz, d7), **(more or {})}.items():
        for k, (t, d) in enumerate(zip(tzs, d7s), start=1):
            run = runs / f"{corner}_{where.replace('=', '_').replace(' ', '_')}_sample_{k}"
            run.mkdir()
            run.joinpath("run.log").write_text(
                f"tzm                 =  7.5e+04\npd_bias_err_mv = 3.0\ntz_dev_db = {t:.6g}\nd7_offset_mv = {d:.6g}\n")
            if k not in voided:
                for row in ("mismatch_tz", "mismatch_tz_bottom"):
                    lines.append(f"{row},{corner} {where} sample {k},{t:.6g},dB,{netlist}\n")
        lines.append(f'd7_offset,"{corner} {where}, sigma of {len(tzs)} samples",1.0,mV,{netlist}\n')
    (folder / "spec" / "values.csv").write_text("".join(lines))
    return folder


def read_corner(name, folder, samples):
    """The one setting of a folder."""
    got = ms.read_runs(name, folder, samples)
    assert len(got) == 1
    return got[0]


TZ = [0.2, -0.4, 1.7, -124.0, 0.0, -1.6, 0.9, -3.2]
D7 = [1.0, -2.0, 3.0, 80.0, 0.5, -1.5, 60.0, -4.0]


def test_known_counts_and_figures(tmp_path):
    c = read_corner("ss_cold", make_run(tmp_path / "r", "ss_cold", TZ, D7), len(TZ))
    assert c.samples == 8 and c.no_value == []
    assert c.dead() == [4, 7]                         # TZ -124 dB; D7 60 mV off with a fine TZ
    assert c.outside() == [3, 4, 6, 8]                # |tz| > 1.5 dB
    mean = sum(TZ) / 8
    assert ms.sigma(c.tz.values()) == pytest.approx(math.sqrt(sum((x - mean) ** 2 for x in TZ) / 7))
    assert c.row == "mismatch_tz" and c.bounds == (-1.5, 1.5)
    text = ms.page([c], 8, "abc1234")
    row = [l for l in text.splitlines() if l.startswith("| ss_cold")][0]
    assert row.split("|")[3:10] == [" mismatch_tz (-1.5 to +1.5 dB) ", " 8 ", " 0 ", " 2 ", " 4 ", " -124.00 dB ",
                                    " +1.70 dB "]
    assert "abc1234" in text and "**schematic**" in text and "no layout" in text
    assert "4 (-124.00 dB, D7 +80.0 mV)" in text


def test_sample_order_does_not_matter(tmp_path):
    a = read_corner("ff_hot", make_run(tmp_path / "a", "ff_hot", TZ, D7), 8)
    b = read_corner("ff_hot", make_run(tmp_path / "b", "ff_hot", TZ[::-1], D7[::-1]), 8)
    assert len(a.dead()) == len(b.dead()) == 2 and len(a.outside()) == len(b.outside()) == 4
    assert ms.sigma(a.tz.values()) == pytest.approx(ms.sigma(b.tz.values()))
    assert ms.sigma(a.d7.values()) == pytest.approx(ms.sigma(b.d7.values()))
    assert min(a.tz.values()) == min(b.tz.values()) and max(a.tz.values()) == max(b.tz.values())


def test_dead_thresholds_are_strict_and_signed():
    c = ms.Corner("tt", "hs=1 vctrl=1.0", "schematic", tz={1: -20.0, 2: -20.01, 3: 0.0, 4: 0.0},
                  d7={1: 0.0, 2: 0.0, 3: -50.01, 4: 50.0})
    assert c.dead() == [2, 3]


def test_a_voided_run_counts_as_no_value(tmp_path):
    c = read_corner("ss_cold", make_run(tmp_path / "r", "ss_cold", TZ, D7, voided=(5,)), 8)
    assert c.no_value == [5] and c.samples == 8 and 5 not in c.tz
    text = ms.page([c], 8, "abc1234")
    assert "| 1 |" in text and "samples 5." in text


def test_extracted_netlist_is_named(tmp_path):
    c = read_corner("ss_cold", make_run(tmp_path / "r", "ss_cold", TZ, D7, netlist="extracted"), 8)
    text = ms.page([c], 8, "abc1234")
    assert "**extracted**" in text and "no layout" not in text


@pytest.mark.parametrize("damage, message", [
    ("no_values", "values.csv: not found"),
    ("no_log", "not found"),
    ("garbled_log", "is not a number"),
    ("two_lines", "2 lines"),
    ("disagree", "but signoff judged"),
    ("count", "where 1 to 9 were expected"),
    ("other_corner", "is not a sample of corner"),
    ("garbled_csv", "is not a number"),
])
def test_missing_or_garbled_input_fails(tmp_path, damage, message):
    folder = make_run(tmp_path / "r", "ss_cold", TZ, D7)
    runs = folder / "spec" / "mismatch"
    log = runs / "ss_cold_hs_1.0_vctrl_1.0_sample_3" / "run.log"
    csvf = folder / "spec" / "values.csv"
    samples = 8
    if damage == "no_values":
        csvf.unlink()
    elif damage == "no_log":
        log.unlink()
    elif damage == "garbled_log":
        log.write_text(log.read_text().replace("d7_offset_mv = 3", "d7_offset_mv = x3"))
    elif damage == "two_lines":
        log.write_text(log.read_text() + "tz_dev_db = 1.7\n")
    elif damage == "disagree":
        log.write_text(log.read_text().replace("tz_dev_db = 1.7", "tz_dev_db = 0.7"))
    elif damage == "count":
        samples = 9
    elif damage == "other_corner":
        csvf.write_text(csvf.read_text().replace("mismatch_tz,ss_cold hs=1.0 vctrl=1.0 sample 2",
                                                 "mismatch_tz,ff_hot hs=1.0 vctrl=1.0 sample 2"))
    elif damage == "garbled_csv":
        csvf.write_text(csvf.read_text().replace("sample 2,-0.4,", "sample 2,nan,"))
    with pytest.raises(ms.SummaryError, match=message):
        read_corner("ss_cold", folder, samples)


def test_cli_writes_the_page_and_fails_without_it(tmp_path):
    a = make_run(tmp_path / "a", "ss_cold", TZ, D7)
    b = make_run(tmp_path / "b", "ff_hot", TZ[::-1], D7)
    out = tmp_path / "page.md"
    cmd = [sys.executable, str(ROOT / "tools" / "mismatch300.py"), "--samples", "8", "--out", str(out),
           "--commit", "abc1234 (a copy)", f"ss_cold={a}", f"ff_hot={b}"]
    res = subprocess.run(cmd, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    text = out.read_text()
    assert "| ss_cold |" in text and "| ff_hot |" in text and "abc1234 (a copy)" in text
    out.unlink()
    res = subprocess.run(cmd[:-1] + [f"ff_hot={tmp_path / 'missing'}"], capture_output=True, text=True)
    assert res.returncode == 2 and "not found" in res.stderr and not out.exists()


# ---- the range bottoms: the row mismatch_tz_bottom, both ranges in one run ----

BOTTOM = {"hs=0.0 vctrl=0.1": ([0.3, -1.8, 0.1, 0.6], [0.5, 1.0, -0.5, 2.0]),
          "hs=1.0 vctrl=0.1": ([1.2, 0.4, -0.2, 1.6], [-1.0, 0.2, 0.9, 55.0])}


def make_bottom(folder, corner, order=1):
    (s0, v0), (s1, v1) = list(BOTTOM.items())[::order]
    return make_run(folder, corner, *v0, setting=s0, more={s1: v1})


def test_the_rows_are_the_configurations():
    assert set(ms.ROWS) == {"mismatch_tz", "mismatch_tz_bottom"}
    assert ms.row_of("hs=1.0 vctrl=1.0") == "mismatch_tz"
    assert ms.row_of("hs=0.0 vctrl=0.1") == ms.row_of("hs=1.0 vctrl=0.1") == "mismatch_tz_bottom"
    for other in ("hs=0.0 vctrl=1.0", "hs=1.0 vctrl=0.4", "vctrl=0.1"):
        with pytest.raises(ms.SummaryError, match="held by 0 of the rows"):
            ms.row_of(other)


@pytest.mark.parametrize("order", [1, -1])
def test_a_bottom_run_gives_each_range_its_own_values(tmp_path, order):
    got = ms.read_runs("ff_hot", make_bottom(tmp_path / "b", "ff_hot", order), 4)
    assert [(c.setting, c.row) for c in got] == [("hs=0.0 vctrl=0.1", "mismatch_tz_bottom"),
                                                ("hs=1.0 vctrl=0.1", "mismatch_tz_bottom")]
    hc, hs = got
    assert list(hc.tz.values()) == BOTTOM["hs=0.0 vctrl=0.1"][0] and list(hs.d7.values()) == BOTTOM["hs=1.0 vctrl=0.1"][1]
    assert hc.outside() == [2] and hs.outside() == [4]
    assert hc.dead() == [] and hs.dead() == [4]                  # D7 55 mV off


def test_the_top_run_ignores_the_bottom_rows_values_at_its_setting(tmp_path):
    got = ms.read_runs("ss_cold", make_run(tmp_path / "t", "ss_cold", TZ, D7), 8)
    assert [(c.setting, c.row) for c in got] == [("hs=1.0 vctrl=1.0", "mismatch_tz")]


def test_outside_takes_the_rows_bounds(tmp_path, monkeypatch):
    monkeypatch.setitem(ms.ROWS, "mismatch_tz_bottom", {**ms.ROWS["mismatch_tz_bottom"], "min": -1.0, "max": 1.25})
    hc, hs = ms.read_runs("ff_hot", make_bottom(tmp_path / "b", "ff_hot"), 4)
    assert hc.outside() == [2] and hs.outside() == [4]
    monkeypatch.setitem(ms.ROWS, "mismatch_tz_bottom", {**ms.ROWS["mismatch_tz_bottom"], "min": -2.0, "max": 1.0})
    hc, hs = ms.read_runs("ff_hot", make_bottom(tmp_path / "c", "ff_hot"), 4)
    assert hc.outside() == [] and hs.outside() == [1, 4]
    top = read_corner("ff_hot", make_run(tmp_path / "t", "ff_hot", TZ, D7), 8)
    assert ms.outside_head([hc, hs]) == "outside the row's bounds" == ms.outside_head([top, hc])
    assert ms.outside_head([top]) == "outside +-1.5 dB"


@pytest.mark.parametrize("damage, message", [
    ("count_one_setting", "at hs=1.0 vctrl=0.1, where 1 to 4 were expected"),
    ("folders_of_no_value", "run folders of the settings"),
    ("no_log", "not found"),
])
def test_a_damaged_bottom_run_fails(tmp_path, damage, message):
    folder = make_bottom(tmp_path / "b", "ss_cold")
    runs = folder / "spec" / "mismatch"
    if damage == "count_one_setting":
        import shutil
        shutil.rmtree(runs / "ss_cold_hs_1.0_vctrl_0.1_sample_4")
        csvf = folder / "spec" / "values.csv"
        csvf.write_text("".join(l for l in csvf.read_text().splitlines(True) if "hs=1.0 vctrl=0.1 sample 4" not in l))
    elif damage == "folders_of_no_value":
        (runs / "ss_cold_hs_0.0_vctrl_1.0_sample_1").mkdir()
    elif damage == "no_log":
        (runs / "ss_cold_hs_0.0_vctrl_0.1_sample_2" / "run.log").unlink()
    with pytest.raises(ms.SummaryError, match=message):
        ms.read_runs("ss_cold", folder, 4)


def test_the_page_shows_the_top_and_the_bottoms_at_both_corners(tmp_path):
    folders = []
    for corner in ("ss_cold", "ff_hot"):
        top = make_run(tmp_path / corner, corner, TZ[:4], D7[:4])
        folders += [f"{corner}={top}", f"{corner}={make_bottom(tmp_path / (corner + '_bottom'), corner)}"]
    out = tmp_path / "page.md"
    cmd = [sys.executable, str(ROOT / "tools" / "mismatch300.py"), "--samples", "4", "--out", str(out),
           "--commit", "abc1234", *folders]
    res = subprocess.run(cmd, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    text = out.read_text()
    rows = [l.split(" | ")[:3] for l in text.splitlines() if l.startswith("| ss_cold") or l.startswith("| ff_hot")]
    assert rows == [[f"| {c}", s, r] for c in ("ss_cold", "ff_hot") for s, r in (
        ("hs=1.0 vctrl=1.0", "mismatch_tz (-1.5 to +1.5 dB)"), ("hs=0.0 vctrl=0.1", "mismatch_tz_bottom (-1.5 to +1.5 dB)"),
        ("hs=1.0 vctrl=0.1", "mismatch_tz_bottom (-1.5 to +1.5 dB)"))]
    assert text.startswith("# Mismatch at the top setting and at the range bottoms, 4 samples")
    assert "--at hs=0,1 --at vctrl=0.1` (mismatch_tz_bottom)" in text
    assert "ff_hot hs=1.0 vctrl=0.1: dead samples: 4 (+1.60 dB, D7 +55.0 mV)." in text
    # the same corner and setting twice, or a bottom folder missing: no page
    out.unlink()
    res = subprocess.run(cmd + [folders[1]], capture_output=True, text=True)
    assert res.returncode == 2 and "given twice" in res.stderr and not out.exists()
    res = subprocess.run(cmd[:-1] + [f"ff_hot={tmp_path / 'missing_bottom'}"], capture_output=True, text=True)
    assert res.returncode == 2 and "not found" in res.stderr and not out.exists()
