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


def make_run(folder: Path, corner: str, tz, d7, voided=(), netlist="schematic", setting="hs=1.0 vctrl=1.0"):
    """A signoff sim --out folder: values.csv with the mismatch_tz row, and one run.log a sample."""
    runs = folder / "spec" / "mismatch"
    runs.mkdir(parents=True)
    lines = [HEAD, f"mismatch_pd_bias,{corner} {setting} sample 1,3.0,mV,{netlist}\n"]
    for k, (t, d) in enumerate(zip(tz, d7), start=1):
        run = runs / f"{corner}_{setting.replace('=', '_').replace(' ', '_')}_sample_{k}"
        run.mkdir()
        run.joinpath("run.log").write_text(
            f"tzm                 =  7.5e+04\npd_bias_err_mv = 3.0\ntz_dev_db = {t:.6g}\nd7_offset_mv = {d:.6g}\n")
        if k not in voided:
            lines.append(f"mismatch_tz,{corner} {setting} sample {k},{t:.6g},dB,{netlist}\n")
    lines.append(f'd7_offset,"{corner} {setting}, sigma of {len(tz)} samples",1.0,mV,{netlist}\n')
    (folder / "spec" / "values.csv").write_text("".join(lines))
    return folder


TZ = [0.2, -0.4, 1.7, -124.0, 0.0, -1.6, 0.9, -3.2]
D7 = [1.0, -2.0, 3.0, 80.0, 0.5, -1.5, 60.0, -4.0]


def test_known_counts_and_figures(tmp_path):
    c = ms.read_corner("ss_cold", make_run(tmp_path / "r", "ss_cold", TZ, D7), len(TZ))
    assert c.samples == 8 and c.no_value == []
    assert c.dead() == [4, 7]                         # TZ -124 dB; D7 60 mV off with a fine TZ
    assert c.outside() == [3, 4, 6, 8]                # |tz| > 1.5 dB
    mean = sum(TZ) / 8
    assert ms.sigma(c.tz.values()) == pytest.approx(math.sqrt(sum((x - mean) ** 2 for x in TZ) / 7))
    text = ms.page([c], 8, "abc1234")
    row = [l for l in text.splitlines() if l.startswith("| ss_cold")][0]
    assert row.split("|")[3:9] == [" 8 ", " 0 ", " 2 ", " 4 ", " -124.00 dB ", " +1.70 dB "]
    assert "abc1234" in text and "**schematic**" in text and "no layout" in text
    assert "4 (-124.00 dB, D7 +80.0 mV)" in text


def test_sample_order_does_not_matter(tmp_path):
    a = ms.read_corner("ff_hot", make_run(tmp_path / "a", "ff_hot", TZ, D7), 8)
    b = ms.read_corner("ff_hot", make_run(tmp_path / "b", "ff_hot", TZ[::-1], D7[::-1]), 8)
    assert len(a.dead()) == len(b.dead()) == 2 and len(a.outside()) == len(b.outside()) == 4
    assert ms.sigma(a.tz.values()) == pytest.approx(ms.sigma(b.tz.values()))
    assert ms.sigma(a.d7.values()) == pytest.approx(ms.sigma(b.d7.values()))
    assert min(a.tz.values()) == min(b.tz.values()) and max(a.tz.values()) == max(b.tz.values())


def test_dead_thresholds_are_strict_and_signed():
    c = ms.Corner("tt", "hs=1 vctrl=1.0", "schematic", tz={1: -20.0, 2: -20.01, 3: 0.0, 4: 0.0},
                  d7={1: 0.0, 2: 0.0, 3: -50.01, 4: 50.0})
    assert c.dead() == [2, 3]


def test_a_voided_run_counts_as_no_value(tmp_path):
    c = ms.read_corner("ss_cold", make_run(tmp_path / "r", "ss_cold", TZ, D7, voided=(5,)), 8)
    assert c.no_value == [5] and c.samples == 8 and 5 not in c.tz
    text = ms.page([c], 8, "abc1234")
    assert "| 1 |" in text and "samples 5." in text


def test_extracted_netlist_is_named(tmp_path):
    c = ms.read_corner("ss_cold", make_run(tmp_path / "r", "ss_cold", TZ, D7, netlist="extracted"), 8)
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
        ms.read_corner("ss_cold", folder, samples)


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
