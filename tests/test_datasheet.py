"""tools/datasheet.py: the page from a synthetic run tree with known figures; a missing or garbled input fails.

The tree is written here (tests/cases/datasheet/ holds its static pieces: a values table and the two records'
pages, mismatch300_bottoms.md and crossings_known.md; mismatch300.md and crossings.md are the records' former
format, which must fail); every figure in it is made up and chosen so that each worst the page picks comes from a different
place than its rivals.
"""
from __future__ import annotations

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
ds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ds)

CORNERS = ["tt", "ss_cold", "ff_hot"]
VCTRL = [0.1, 0.2, 0.4, 0.7, 1.0]
CELLS = ["bias", "cci1", "ctrl", "core", "cci2", "cci2r", "cvc", "fvf", "range_drv"]
OFFSET = {"tt": 0.0, "ss_cold": -0.3, "ff_hot": -0.8}


# ---------------------------------------------------------------- the synthetic tree

def tz_of(c, hs, v):
    """Top 96 dBOhm less the corner's offset, the law in VCTRL, 14 dB down at hs=0, and a law error of
    0.1*(1 - VCTRL) dB."""
    return 96.0 + OFFSET[c] + 20 * math.log10(v) - 14.0 * (1 - hs) + 0.1 * (1 - v)


def taus(c, hs, v):
    """(rising, falling) time constants of the synthetic step records: 10 and 20 ns, but a slow falling step
    at tt, hs=0, VCTRL=0.4 and a slow rising one at ss_cold, hs=1, VCTRL=0.2."""
    if (c, hs, v) == ("tt", 0, 0.4):
        return 10e-9, 50e-9
    if (c, hs, v) == ("ss_cold", 1, 0.2):
        return 60e-9, 20e-9
    return 10e-9, 20e-9


def settle_ns(tau):
    return (tau * math.log(100) - 0.5e-9) * 1e9


def step_record(path, tau_r, tau_f):
    t = np.arange(0, 2.7e-6 + 1e-13, 0.5e-9)
    up = np.where(t > 300e-9, 1 - np.exp(-(t - 300e-9) / tau_r), 0)
    dn = np.where(t > 1.5e-6, 1 - np.exp(-(t - 1.5e-6) / tau_f), 0)
    np.savetxt(path, np.column_stack([t, 0.3 + 0.1 * up - 0.1 * dn]), fmt=" %.10e")


def w(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def netlists(root: Path):
    for c in CELLS:
        w(root / "netlists" / (f"{c}.spice" if c == "core" else f"{c}.schematic.spice"), "* netlist\n")


def build_tree(base: Path) -> dict:
    run, sims, docs, img = base / "run", base / "sims", base / "docs", base / "img"
    netlists(run)
    shutil.copy(CASES / "values.csv", w(run / "spec" / "values.csv", ""))
    for c in CORNERS:
        for hs in (0, 1):
            for v in VCTRL:
                d = run / "spec" / "ac" / f"{c}_hs_{hs}_vctrl_{v}"
                w(d / "run.log", f"Doing analysis\ntz_dbohm = {tz_of(c, hs, v)}\nbw_mhz = {15 + 2 * v + OFFSET[c]}\n"
                                 f"peaking_db = {0.1 + 0.3 * v}\n")
                f = np.logspace(3, 9, 50)
                np.savetxt(d / "ac_out.txt", np.column_stack([f, tz_of(c, hs, v) - 10 * np.log10(1 + (f / 15e6) ** 2)]))
                d = run / "spec" / "step" / f"{c}_hs_{hs}_vctrl_{v}"
                w(d / "run.log", "tzm                 =  6.98e+04\nistep_ua = 1.4\n")
                w(d / "post.log", f"# rising step\novershoot_pct = {4 + v}\ndelay50_ns = {10 + 10 * (1 - v)}\n"
                                  f"# falling step\novershoot_pct = {3 + v}\ndelay50_ns = {12 + 8 * (1 - v)}\n")
                step_record(d / "step_out.txt", *taus(c, hs, v))
        d = run / "spec" / "thd" / f"{c}_hs_1_vctrl_1.0"
        w(d / "post.log", f"# thd\nthd_db = {-40 + OFFSET[c] * 10}\nout_pp_mv = 301.5\n")
        for hs in (0, 1):
            w(run / "spec" / "thd" / f"{c}_hs_{hs}_vctrl_0.1_vpp_0.15" / "post.log",
              f"# thd\nthd_db = {-32 + OFFSET[c] * 10 - hs}\nout_pp_mv = {134.5 + hs}\n")
        w(run / "spec" / "model" / c / "command.log",
          "error: fitted dynamics unstable at vctrl = 0.47 (a1 0.56)\n" if c == "ss_cold"
          else f"# model\ntz_err_db = {0.3 - OFFSET[c]}\ndelay_var_ns = 2.5\n"
          + ("tz_err_default_db = 0.45\n" if c == "tt" else ""))
    d = run / "spec" / "noise" / "tt_hs_1_vctrl_1.0"
    w(d / "run.log", "in_pa_rthz = 5.5\nload_noise_share_pct = 12.5\n")
    f = np.logspace(5, 8, 31)
    i_n = 5.5e-12 * (1 + 0.1 * np.log10(f / 1e6) ** 2)
    np.savetxt(d / "noise_spec.txt", np.column_stack([f, i_n, f, i_n * 7e4]), fmt=" %.10e")
    for hs, v in ds.EXTREMES:
        w(run / "spec" / "power" / f"tt_hs_{hs}_vctrl_{v}" / "run.log", f"power_uw = {300 + 90 * hs * v}\n")
    for key in ds.SIM_COMMANDS:
        netlists(sims / key)
        w(sims / key / "spec" / "values.csv", "row,where,value,unit,netlist\n")
    for c in CORNERS:
        for hs, v in ds.EXTREMES:
            d = sims / "settings" / "spec" / "psrr" / f"{c}_hs_{hs}.0_vctrl_{v}"
            w(d / "run.log", f"psrr_out_db_100k = {-13.4 - hs}\npsrr_out_db_1m = -3.96\npsrr_out_db_10m = 13.5\n"
                             f"psrr_in_nav_100k = 3054.4\npsrr_in_nav_1m = 8619.5\npsrr_in_nav_10m = {74757 + v}\n")
            np.savetxt(d / "psrr_out.txt", np.column_stack([np.logspace(4, 8, 41), np.linspace(-20, 10, 41)]))
            t = tz_of(c, hs, v)
            w(sims / "settings" / "spec" / "tzbias" / f"{c}_hs_{hs}.0_vctrl_{v}" / "run.log",
              f"tz_dbohm_ib9 = {t + 0.95}\nbw_mhz_ib9 = 13.8\ntz_dbohm_ib10 = {t}\nbw_mhz_ib10 = 15.6\n"
              f"tz_dbohm_ib11 = {t - 0.84}\nbw_mhz_ib11 = 17.4\n")
        for hs in (0, 1):
            w(sims / "thd_bottom300" / "spec" / "thd" / f"{c}_hs_{hs}.0_vctrl_0.1_vpp_0.3" / "post.log",
              f"# thd\nthd_db = {-18 + OFFSET[c] * 10 + hs}\nout_pp_mv = {220.5 + hs}\n")
        sw = {"tt": (300, 250, 299, 260), "ss_cold": (289, 197.6, 289.5, 198.9), "ff_hot": (299, 280, 298, 282)}[c]
        w(sims / "range" / "spec" / "range" / c / "run.log",
          "".join(f"range_ua_{k} = {r}\nswing_mv_{k} = {s}\n"
                  for k, r, s in zip(ds.RANGE_KEYS.values(), (6.1, 22.6, 30.8, 120), sw)))
    for c, sw in (("ss_cold", (280, 124.7, 281, 125.2)), ("ff_hot", (287, 102.8, 288, 102.4))):
        w(sims / "range_hot" / "spec" / "range" / f"{c}_temp_85.0_vdd_1.62" / "run.log",
          "".join(f"range_ua_{k} = {r}\nswing_mv_{k} = {s}\n"
                  for k, r, s in zip(ds.RANGE_KEYS.values(), (3.4, 7.8, 17.3, 39.0), sw)))
    docs.mkdir(parents=True)
    shutil.copy(CASES / "mismatch300_bottoms.md", docs / "mismatch300.md")
    shutil.copy(CASES / "crossings_known.md", docs / "crossings.md")
    w(img / "core_layout.png", "a stand-in: the page only links it\n")
    return {"run": run, "sims": sims, "docs": docs, "img": img, "doc": base / "datasheet.md"}


def args_of(t: dict, *more) -> list[str]:
    return ["--run", str(t["run"]), "--sims", str(t["sims"]), "--docs", str(t["docs"]), "--img", str(t["img"]),
            "--doc", str(t["doc"]), *more]


@pytest.fixture(scope="module")
def page(tmp_path_factory):
    t = build_tree(tmp_path_factory.mktemp("tree"))
    assert ds.main(args_of(t)) == 0
    return t, t["doc"].read_text()


@pytest.fixture
def tree(tmp_path):
    return build_tree(tmp_path)


# ---------------------------------------------------------------- the page from the known tree

def test_tz_table_lines(page):
    _, text = page
    t = tz_of("tt", 1, 0.1)                                  # 76.09 dBOhm, +0.09 dB from the law
    fs = 0.3 / 10 ** (t / 20) * 1e6
    assert f"| tt | hs=1 | 0.1 | 76.09 | +0.09 | {fs:.3g} | 15.20 | 0.13 |" in text
    assert "| ff_hot | hs=0 | 1.0 | 81.20 | +0.00 | 26.1 | 16.20 | 0.40 |" in text
    # 14 dB between the ranges at each VCTRL in the tree
    assert "Range step, TZ(hs=1) - TZ(hs=0) at one VCTRL (law: 13.98 dB): tt 14.00 to 14.00 dB;" in text
    # bandwidth 15.2 to 17.0 MHz at tt, 14.4 to 16.2 at ff_hot
    assert f"tt hs=1 {17.0 / 15.2:.2f}" in text and f"ff_hot hs=0 {16.2 / 14.4:.2f}" in text


def test_step_table_lines_and_worsts(page):
    _, text = page
    # tt, hs=0, VCTRL=0.4: the slow falling step (50 ns: 229.8 ns to 1 %), the rising one 10 ns (45.6 ns)
    assert (f"| tt | hs=0 | 0.4 | 1.4 | 4.40 / 3.40 | 16.0 / 16.8 | "
            f"{settle_ns(10e-9):.0f} / {settle_ns(50e-9):.0f} |") in text
    # ss_cold, hs=1, VCTRL=0.2: the slow rising step
    assert f"| ss_cold | hs=1 | 0.2 | 1.4 | 4.20 / 3.20 | 18.0 / 18.4 | {settle_ns(60e-9):.0f} / {settle_ns(20e-9):.0f} |" in text
    # the longest settling of a corner, whichever direction holds it
    assert (f"Longest 1% settling: tt {settle_ns(50e-9):.0f} ns; ss_cold {settle_ns(60e-9):.0f} ns; "
            f"ff_hot {settle_ns(20e-9):.0f} ns.") in text
    # delay spread over both directions: the falling 19.2 ns at VCTRL 0.1 less the rising 10 ns at 1.0
    assert "rising and falling steps together: tt 9.2 ns; ss_cold 9.2 ns; ff_hot 9.2 ns." in text


def test_other_sections(page):
    t, text = page
    assert "Input-referred current noise at 1 MHz: **5.50 pA/rtHz** (10.00 pW/rtHz optical" in text
    assert "| tt | hs=1 | 1.0 | -14.40 | -3.96 | 13.50 | 3.05e+03 | 8.62e+03 | 7.48e+04 |" in text
    tz = tz_of("tt", 1, 0.1)
    assert f"| tt | hs=1 | 0.1 | {tz + 0.95:.2f} / {tz:.2f} / {tz - 0.84:.2f} | +0.95 / -0.84 | 13.8 / 15.6 / 17.4 |" in text
    assert "| [range] | ss_cold | 6.1 / 289 | 22.6 / 198 | 30.8 / 290 | 120 / 199 |" in text
    assert "| [range_hot] | ff, 1.62 V, 85 C, low R and C | 3.4 / 287 | 7.8 / 103 | 17.3 / 288 | 39 / 102 |" in text
    # the range bottoms' swing at 1.62 V, least to greatest, whichever range holds each
    assert ("At 1.62 V the range bottoms' full scale moves OUT by 198 to 199 mV (ss_cold); 125 to 125 mV "
            "(ss at 1.62 V, 85 C); 102 to 103 mV (ff at 1.62 V, 85 C)") in text
    assert "| tt | hs=1 | 1.0 | 390.0 |" in text and "| tt | hs=0 | 0.1 | 300.0 |" in text


def test_every_row_least_and_greatest_in_either_order(page):
    _, text = page
    # values.csv lists thd worst-first and tz_hs_top best-first
    assert "| thd | -43.1 | ff_hot hs=1 vctrl=1.0 | -34.2 | ss_cold hs=1 vctrl=1.0 | dB |" in text
    assert "| tz_hs_top | 96.1 | ff_hot hs=1 vctrl=1.0 | 96.9 | tt hs=1 vctrl=1.0 | dBOhm |" in text
    assert "| bw_ratio | 1.1 | ff_hot hs=1 | 1.17 | ss_cold hs=1 |  |" in text


def test_overlap_rows_carry_the_small_signal_figure(page):
    _, text = page
    # fixture at tt: TZ(hs=1, 0.1) = 76.09 and TZ(hs=0, 1.0) = 82.0 dBOhm, so 80 lies 2.00 dB inside
    note = "(from 100 mV steps read 0.5 us after the edge; the small-signal TZ table gives 2.00 dB at tt)"
    assert f"| function_tt | 2.643 {note} | tt | 2.643 | tt | dB |" in text
    assert f"| function | 2.643 {note} | tt | 3.007 | ss_cold | dB |" in text
    assert text.count(note) == 2


def test_small_signal_overlap_takes_the_nearer_end_of_either_range():
    assert ds.small_signal_overlap({("tt", 1, 0.1): 78.05, ("tt", 0, 1.0): 83.76}, "tt") == pytest.approx(1.95)
    assert ds.small_signal_overlap({("tt", 1, 0.1): 77.0, ("tt", 0, 1.0): 81.0}, "tt") == pytest.approx(1.0)
    assert ds.small_signal_overlap({("tt", 1, 0.1): 81.0, ("tt", 0, 1.0): 83.0}, "tt") == pytest.approx(-1.0)


def test_power_says_no_photocurrent(page):
    _, text = page
    assert ("Power with no photocurrent; the supply also delivers the photocurrent and its copies, so power rises "
            "with light.") in text


def test_model_section_says_where_the_bench_failed(page):
    _, text = page
    assert "| tt | 0.3 | 0.45 | 2.5 | ran |" in text
    assert ("| ss_cold | none | none | none | **failed**: `error: fitted dynamics unstable at vctrl = 0.47 (a1 0.56)` |"
            in text)
    assert "| ff_hot | 1.1 | not run (the defaults are the tt fit) | 2.5 | ran |" in text


def test_linearity_top_bottoms_and_record(page):
    _, text = page
    assert "| [W] | ss_cold | hs=1, VCTRL=1.0 | 300 | -43.00 | 301.5 | row thd, at most -34 dB |" in text
    # a miss of the bar is marked in the whole run's lines, never in the record's
    assert "| [W] | tt | hs=0, VCTRL=0.1 | 150 | -32.00 | 134.5 | row thd_bottom, at most -34 dB **(misses)** |" in text
    assert "| [W] | ss_cold | hs=0, VCTRL=0.1 | 150 | -35.00 | 134.5 | row thd_bottom, at most -34 dB |" in text
    assert "| [W] | ff_hot | hs=1, VCTRL=0.1 | 150 | -41.00 | 135.5 | row thd_bottom, at most -34 dB |" in text
    assert "| [thd_bottom300] | ss_cold | hs=0, VCTRL=0.1 | 300 | -21.00 | 220.5 | a record, no bar |" in text
    assert "| [thd_bottom300] | ff_hot | hs=1, VCTRL=0.1 | 300 | -25.00 | 221.5 | a record, no bar |" in text
    section = text[text.index("## Linearity"):text.index("## Supply rejection")]
    assert section.count("| [W] |") == 9 and section.count("| [thd_bottom300] |") == 6
    assert "[thd_bottom300] the range bottoms at 300 mV, a record that no row's bar judges" in section
    assert "transistors, core extracted, other leaves schematic." in section


def test_records_summaries(page):
    _, text = page
    assert "[docs/mismatch300.md](mismatch300.md), a record beside the mismatch rows, made by `make mismatch300` (tools/mismatch300.py)" in text
    assert ("on commit 1234abc, on the **schematic, with core extracted from its layout** (the record's words: core "
            "extracted): 300 samples at hs=1.0 vctrl=1.0 (row mismatch_tz), at ss_cold and ff_hot; 300 samples at "
            "hs=0.0 vctrl=0.1, hs=1.0 vctrl=0.1 (row mismatch_tz_bottom), at ss_cold and ff_hot.") in text
    assert "300 samples at the top setting" not in text
    # every row of the record, the bottoms too
    assert ("| ff_hot | hs=1.0 vctrl=1.0 | mismatch_tz (-1.5 to +1.5 dB) | 300 | 0 | 2 | 3 | -1.75 dB | +1.07 dB | "
            "0.52 dB | 0.73 mV |") in text
    assert ("| ss_cold | hs=0.0 vctrl=0.1 | mismatch_tz_bottom (-1.5 to +1.5 dB) | 300 | 1 | 0 | 2 | -1.14 dB | "
            "+1.58 dB | 0.53 dB | 0.86 mV |") in text
    assert "| ff_hot | hs=1.0 vctrl=0.1 | mismatch_tz_bottom" in text
    assert ("made by `make crossings` (tools/crossings.py) on commit 1234abc, on the **core extracted from its layout, "
            "every other leaf schematic** (the page's words: core extracted); 2 crossings.") in text
    assert "headroom: the schematic core, build/core.spice, which the bench reads itself." in text
    assert "thd_100mVpp (thd.thd_db at most -34); reach_95mV (step.reach_mv at least 95)" in text
    # each row holds its worst in a different column, first in one row and last in the other
    assert ("| aa_hot_lowV | 12.5 | -30.39 | -31.2 | -11.4 | 89.1 | -1.4 | 8.8 | bandwidth_goal, bw_floor, "
            "delay_spread_tr, headroom, reach_95mV, thd, thd_100mVpp |") in text
    assert "| bb_cold_lowV | 16.2 | -35.91 | -35 | -14.1 | 94 | -2.4 | 6.1 | headroom, reach_95mV |" in text


def test_page_names_its_runs_and_netlists(page):
    t, text = page
    words = ("the core extracted from its layout (capacitance only) with the other 8 leaves (bias, cci1, cci2, "
             "cci2r, ctrl, cvc, fvf, range_drv) as schematics")
    assert f"| [W] | `signoff run signoff/dahtia.toml` (the whole sign-off run) | transistors: {words} |" in text
    for key, cmd in ds.SIM_COMMANDS.items():
        assert f"| [{key}] | `{cmd}` | transistors: {words} |" in text
    assert re.search(r"^Commit [0-9a-f]{7,}", text, re.M)
    assert "A partial page" not in text and "Sources changed" not in text
    for name in ("tz_bw", "ac", "step_tt", "noise_tt", "psrr_tt"):
        png = t["img"] / f"{name}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"(img/{name}.png)" in text


# ---------------------------------------------------------------- missing and garbled inputs fail

@pytest.mark.parametrize("breakage, message", [
    (lambda t: (t["run"] / "spec" / "step" / "tt_hs_1_vctrl_0.7" / "post.log").unlink(), "no run log"),
    (lambda t: (t["run"] / "spec" / "step" / "ff_hot_hs_0_vctrl_0.1" / "step_out.txt").unlink(), "not found"),
    (lambda t: shutil.rmtree(t["sims"] / "range_hot" / "spec" / "range" / "ff_hot_temp_85.0_vdd_1.62"), "0 runs at ff_hot"),
    (lambda t: (t["run"] / "spec" / "model" / "tt" / "command.log").unlink(), "no model bench log"),
    (lambda t: w(t["run"] / "spec" / "model" / "tt" / "command.log", "tz_err_db = 0.3\ndelay_var_ns = 2.5\n"),
     "no tz_err_default_db at tt"),
    (lambda t: (t["docs"] / "crossings.md").unlink(), "make crossings"),
    (lambda t: (t["img"] / "core_layout.png").unlink(), "make layout-png"),
    (lambda t: shutil.rmtree(t["sims"] / "settings"), "no run at"),
    (lambda t: w(t["sims"] / "settings" / "spec" / "psrr" / "tt_hs_1.0_vctrl_0.1" / "run.log",
                 "psrr_out_db_100k = -4.5\npsrr_out_db_1m = 4.1.2\n"), "is not a number"),
    (lambda t: w(t["sims"] / "settings" / "spec" / "tzbias" / "ss_cold_hs_0.0_vctrl_1.0" / "run.log",
                 "tz_dbohm_ib9 = 83.8\n"), "no figure tz_dbohm_ib10"),
    (lambda t: w(t["run"] / "spec" / "noise" / "tt_hs_1_vctrl_1.0" / "run.log",
                 "in_pa_rthz = 11.0\nload_noise_share_pct = 12.5\n"), "is not the printed in_pa_rthz"),
    (lambda t: w(t["run"] / "spec" / "step" / "tt_hs_1_vctrl_1.0" / "post.log",
                 "overshoot_pct = 4.0\ndelay50_ns = 10.0\n"), "want a rising and a falling"),
    (lambda t: w(t["docs"] / "mismatch300.md", "# Mismatch\n\nno header line\n"), "Made by"),
    (lambda t: (t["docs"] / "mismatch300.md").unlink(), "make mismatch300"),
    (lambda t: shutil.copy(CASES / "mismatch300.md", t["docs"] / "mismatch300.md"), "no table with the columns"),
    (lambda t: shutil.copy(CASES / "crossings.md", t["docs"] / "crossings.md"), "no thd_db columns at v=0.1, vpp=0.1"),
    (lambda t: shutil.rmtree(t["run"] / "spec" / "thd" / "ss_cold_hs_0_vctrl_0.1_vpp_0.15"), "0 runs at ss_cold"),
    (lambda t: w(t["run"] / "spec" / "thd" / "tt_hs_1_vctrl_0.1_vpp_0.15" / "post.log", "thd_db = -33.0\n"),
     "no figure out_pp_mv"),
    (lambda t: shutil.rmtree(t["sims"] / "thd_bottom300"), "no run at"),
    (lambda t: shutil.rmtree(t["sims"] / "thd_bottom300" / "spec" / "thd" / "ff_hot_hs_1.0_vctrl_0.1_vpp_0.3"),
     "0 runs at ff_hot"),
    (lambda t: w(t["run"] / "spec" / "ac" / "tt_hs_0_vctrl_0.2" / "run.log",
                 "tz_dbohm = 69.5\ntz_dbohm = 69.7\nbw_mhz = 15\npeaking_db = 0.2\n"), "different values"),
    (lambda t: shutil.copytree(t["run"] / "spec" / "ac" / "tt_hs_1_vctrl_1.0", t["run"] / "spec" / "ac" / "tt_hs_1.0_vctrl_1.00"),
     "2 runs at tt"),
])
def test_broken_tree_fails(tree, breakage, message):
    breakage(tree)
    with pytest.raises(ds.DatasheetError, match=re.escape(message)):
        ds.main(args_of(tree))
    assert not tree["doc"].exists()


def test_unsettled_step_record_fails(tree):
    d = tree["run"] / "spec" / "step" / "ss_cold_hs_0_vctrl_0.7"
    step_record(d / "step_out.txt", 1e-6, 20e-9)
    with pytest.raises(ds.DatasheetError, match="does not settle within the record"):
        ds.main(args_of(tree))


def test_script_exits_non_zero_with_a_message(tree):
    (tree["run"] / "spec" / "values.csv").unlink()
    res = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), *args_of(tree)],
                         capture_output=True, text=True, timeout=300)
    assert res.returncode == 2
    assert "values.csv" in res.stderr and "did not finish" in res.stderr


def test_stale_runs_fail_unless_allowed(tree):
    import os
    os.utime(tree["run"] / "spec" / "values.csv", (0, 0))
    with pytest.raises(ds.DatasheetError, match="changed after the runs"):
        ds.main(args_of(tree))
    assert ds.main(args_of(tree, "--allow-stale")) == 0
    assert "**Sources changed after these runs**" in tree["doc"].read_text()


def test_partial_page_says_so(tree):
    assert ds.main(args_of(tree, "--corners", "tt")) == 0
    text = tree["doc"].read_text()
    assert "**A partial page**: corners tt only." in text
    assert "| ss_cold | hs=1 |" not in text and "| tt | hs=1 | 0.1 |" in text


# ---------------------------------------------------------------- the pieces

def test_figures_reads_name_value_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\ntz_dbohm = 96.8\nbw_mhz = 17.19\n  note = x\ntzm                 =  6.98e+04\n")
    assert ds.figures(log) == {"tz_dbohm": 96.8, "bw_mhz": 17.19}


def test_missing_log_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.figures(tmp_path / "nothing.log")


@pytest.mark.parametrize("text", ["tz_dbohm = nan\n", "tz_dbohm = 9.6.8\n", "tz_dbohm = 96.8dB\n"])
def test_garbled_figure_fails(tmp_path, text):
    log = w(tmp_path / "run.log", text)
    with pytest.raises(ds.DatasheetError, match="is not a number"):
        ds.figures(log)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.need({"tz_dbohm": 1.0}, "bw_mhz", tmp_path)


def test_values_table_must_be_signoffs(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(ds.DatasheetError):
        ds.rows(bad)
    bad.write_text("row,where,value,unit,netlist\nthd,tt,x,dB,schematic\n")
    with pytest.raises(ds.DatasheetError, match="not a number"):
        ds.worst(ds.rows(bad), "thd", max)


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
    with pytest.raises(ds.DatasheetError):
        ds.figure_lists(tmp_path / "nothing.log")


def test_spread_in_either_order():
    assert ds.spread([3.0, 9.5, 5.0]) == 6.5
    assert ds.spread([9.5, 3.0]) == ds.spread([3.0, 9.5]) == 6.5
    with pytest.raises(ds.DatasheetError):
        ds.spread([])


@pytest.mark.parametrize("name, parsed", [
    ("tt_hs_1_vctrl_0.1", ("tt", {"hs": 1.0, "vctrl": 0.1})),
    ("ss_cold_hs_1.0_vctrl_1.0", ("ss_cold", {"hs": 1.0, "vctrl": 1.0})),
    ("ff_hot_temp_85.0_vdd_1.62", ("ff_hot", {"temp": 85.0, "vdd": 1.62})),
    ("ss_cold", ("ss_cold", {})),
    ("ss_cold_hs", None),
    ("tt_hs_x", None),
    ("sf_hot_hs_1", None),
])
def test_parse_folder(name, parsed):
    assert ds.parse_folder(name) == parsed


def test_law_error_is_zero_on_the_law():
    tz = {("tt", 1, v): 96.0 + 20 * math.log10(v) for v in VCTRL}
    assert all(abs(ds.law_error_db(tz, "tt", 1, v)) < 1e-12 for v in VCTRL)
    tz[("tt", 1, 0.1)] += 0.5
    assert ds.law_error_db(tz, "tt", 1, 0.1) == pytest.approx(0.5)


# ---------------------------------------------------------------- the records' readers

def page_of(tmp_path, name, edit=None):
    text = (CASES / name).read_text()
    return w(tmp_path / name, edit(text) if edit else text)


def test_crossings_summary_of_the_runs_page(tmp_path):
    words, lines = ds.crossings_summary(page_of(tmp_path, "crossings_sample.md"))
    assert words.startswith("`make crossings` (tools/crossings.py) on commit 4178e31 with uncommitted changes, on the "
                            "**core extracted from its layout, every other leaf schematic** (the page's words: core "
                            "extracted); 10 crossings.")
    assert len(lines) == 12
    # bandwidth least at hs=1 v=0.1 here, at hs=0 v=1.0 in ff_highR_cold; the bottoms' THD and reach from either range
    assert ("| ss_lowR_hot_lowV | 7.495 | -33.95 | -26.88 | -9.548 | 87.54 | 76.41 | 6.905 | bandwidth_goal, "
            "delay_spread_tr, step_reach, thd, thd_100mVpp |") in lines
    assert "| ff_highR_cold_lowV | 25.38 | -41.64 | -37.52 | -19.28 | 93.13 | -26.26 | 2.313 | headroom, step_reach |" in lines
    assert "| ff_lowR_cold_lowV | 16.69 | -45.13 | -34.33 | -16.42 | 92.41 | 97.34 | 2.899 | step_reach |" in lines


def test_crossings_summary_says_a_schematic_core(tmp_path):
    path = page_of(tmp_path, "crossings_known.md", lambda t: t.replace(
        "**core extracted from its layout, every other leaf schematic**", "**schematic**"))
    words, _ = ds.crossings_summary(path)
    assert "on the **schematic** (the page's words: core schematic)" in words and "core extracted" not in words
    path = page_of(tmp_path, "crossings_known.md", lambda t: t.replace(
        "**core extracted from its layout, every other leaf schematic**", "**the netlist**"))
    with pytest.raises(ds.DatasheetError, match="neither that the core is extracted nor schematic"):
        ds.crossings_summary(path)


def _thd_page(tmp_path, a, b):
    """The known page with the aa row's two 100 mVpp THD cells (hs=1, hs=0) set to a and b."""
    return page_of(tmp_path, "crossings_known.md", lambda t: t.replace(
        "| -31.2 **(misses thd_100mVpp)** | 90.1 | -33.5 **(misses thd_100mVpp)** |", f"| {a} | 90.1 | {b} |"))


@pytest.mark.parametrize("a, b", [(-36.5, -29.25), (-29.25, -36.5)])
def test_crossings_thd_at_the_bottoms_is_the_worse_range_in_either_order(tmp_path, a, b):
    _, lines = ds.crossings_summary(_thd_page(tmp_path, a, b))
    row = next(x for x in lines if x.startswith("| aa_hot_lowV |")).split(" | ")
    assert row[3] == "-29.25" and row[4] == "-11.4"


@pytest.mark.parametrize("a, b", [(88.5, 97.25), (97.25, 88.5)])
def test_crossings_reach_is_the_less_range_in_either_order(tmp_path, a, b):
    path = page_of(tmp_path, "crossings_known.md", lambda t: t.replace(
        "| 89.1 **(misses reach_95mV)** | 1.7 | 19.7 | 91 **(misses reach_95mV)** |", f"| {a} | 1.7 | 19.7 | {b} |"))
    _, lines = ds.crossings_summary(path)
    row = next(x for x in lines if x.startswith("| aa_hot_lowV |")).split(" | ")
    assert row[5] == "88.5"


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("thd_db hs=0 v=0.1 vpp=0.1", "thd_db hs=0 v=0.1 vpp=0.2"), "for hs=0, 1"),
    (lambda t: t.replace("thd_db hs=1 v=1.0 |", "thd_db hs=1 v=1.0 vpp=0.3 |"), "no thd_db columns at hs=1, v=1, no vpp"),
    (lambda t: t.replace("reach_mv", "step_mv"), "no reach_mv columns"),
    (lambda t: t.replace("thd_db hs=1 v=0.1 vpp=0.3", "thd_db hs=1 v=0.1 vpp=x"), "'vpp=x' is not NAME=NUMBER"),
    (lambda t: t.replace("| 89.1 **(misses reach_95mV)** |", "| - |"), "'-' is not a figure"),
    (lambda t: t.replace("| bb_cold_lowV | 6.1 |", "| bb_cold_lowV | 6.1 | 7 |"), "a ragged row in the delay table"),
    (lambda t: t.replace("| bb_cold_lowV | 6.1 |", "| cc_cold_lowV | 6.1 |"), "crossing cc_cold_lowV"),
    (lambda t: t.replace("| bb_cold_lowV | 6.1 |\n", ""), "the delay table lacks bb_cold_lowV"),
    (lambda t: t.replace("## step", "## steps"), "no '## step' table"),
    (lambda t: t.replace("| bb_cold_lowV | ff | low | 0 C | 1.62 V |", ""), "crossing bb_cold_lowV"),
    (lambda t: t.replace("| crossing | fets |", "| name | fets |"), "no table of the crossings"),
    (lambda t: t.replace("Netlist: the schematic core, build/core.spice, which the bench reads itself.\n", ""),
     "no 'Netlist: ...' line under '## headroom'"),
    (lambda t: t.replace("Made by", "Written by"), "Made by"),
])
def test_garbled_crossings_page_fails(tmp_path, edit, message):
    with pytest.raises(ds.DatasheetError, match=re.escape(message)):
        ds.crossings_summary(page_of(tmp_path, "crossings_known.md", edit))


def test_missing_crossings_page_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="make crossings"):
        ds.crossings_summary(tmp_path / "crossings.md")


def test_mismatch300_summary_reads_every_row(tmp_path):
    words, lines = ds.mismatch300_summary(page_of(tmp_path, "mismatch300_bottoms.md"))
    assert len(lines) == 2 + 6
    assert sum(" | mismatch_tz_bottom (" in x for x in lines) == 4
    assert ": 300 samples at hs=1.0 vctrl=1.0 (row mismatch_tz), at ss_cold and ff_hot; 300 samples at hs=0.0 " \
           "vctrl=0.1, hs=1.0 vctrl=0.1 (row mismatch_tz_bottom), at ss_cold and ff_hot" in words
    assert "(the record's words: core extracted)" in words
    # the column of the count outside may be named by the row's bounds
    path = page_of(tmp_path, "mismatch300_bottoms.md", lambda t: t.replace("outside +-1.5 dB", "outside the row's bounds"))
    assert ds.mismatch300_summary(path)[1] == lines


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("| row (bounds) |", "| row |"), "no table with the columns"),
    (lambda t: t.replace("| outside +-1.5 dB |", "| beyond |"), "no one 'outside ...' column"),
    (lambda t: t.replace("| 300 | 1 | 0 | 2 |", "| 300 | 1 | 0 | two |"), "outside 'two' at ss_cold hs=0.0 vctrl=0.1"),
    (lambda t: t.replace("| -1.04 dB |", "| -1.04 |"), "tz_dev_db min '-1.04' at ff_hot hs=0.0 vctrl=0.1"),
    (lambda t: t.replace("| 0.43 dB | 0.84 mV |", "| 0.43 dB | nan mV |"), "d7_offset_mv sigma 'nan mV'"),
    (lambda t: t.replace("mismatch_tz (-1.5 to +1.5 dB) | 300 | 0 | 2", "mismatch_tz | 300 | 0 | 2"),
     "'mismatch_tz' is not 'ROW (LOW to HIGH dB)'"),
    (lambda t: t.replace("| ff_hot | hs=0.0 vctrl=0.1 |", "| ff_hot | bottom |"), "setting 'bottom'"),
    (lambda t: t.replace("| 0.48 dB | 0.84 mV |", "| 0.48 dB |"), "a ragged row"),
    (lambda t: t[:t.index("| ss_cold | hs=1.0 vctrl=1.0 |")], "its table has no rows"),
    (lambda t: t.replace("**schematic, with core extracted from its layout**", "**netlist**"), "neither that the core"),
])
def test_garbled_mismatch300_page_fails(tmp_path, edit, message):
    with pytest.raises(ds.DatasheetError, match=re.escape(message)):
        ds.mismatch300_summary(page_of(tmp_path, "mismatch300_bottoms.md", edit))


def test_mismatch300_schematic_core(tmp_path):
    path = page_of(tmp_path, "mismatch300_bottoms.md", lambda t: t.replace(
        "**schematic, with core extracted from its layout**", "**schematic**"))
    assert "(the record's words: core schematic)" in ds.mismatch300_summary(path)[0]


# ---------------------------------------------------------------- the runs it reads are the ones made

def test_make_datasheet_runs_the_sim_commands():
    text = (ROOT / "Makefile").read_text()
    m = re.search(r"^datasheet:.*\n((?:\t.*\n)+)", text, re.M)
    assert m, "no datasheet target in the Makefile"
    recipe = m.group(1).replace("\\\n", " ")
    for cmd in ds.SIM_COMMANDS.values():
        assert cmd.replace("signoff sim", "$(SIGNOFF) sim", 1) in recipe
    assert "tools/datasheet.py" in recipe


def test_benches_print_the_figures_read():
    psrr = (ROOT / "benches" / "psrr.sp").read_text()
    for k, _ in ds.PSRR_F:
        for name in (f"psrr_out_db_{k}", f"psrr_in_nav_{k}"):
            assert f'echo "{name} = $&{name}"' in psrr
    tzb = (ROOT / "benches" / "tzbias.sp").read_text()
    for n in ds.IBIAS_UA:
        assert f'echo "tz_dbohm_ib{n} = ' in tzb and f'echo "bw_mhz_ib{n} = ' in tzb
        assert f"alterparam ib = {n}u" in tzb
    rng = (ROOT / "benches" / "range.sp").read_text()
    for k in ds.RANGE_KEYS.values():
        assert f'echo "range_ua_{k} = ' in rng and f'echo "swing_mv_{k} = ' in rng
    assert "wrdata noise_spec.txt inoise_spectrum onoise_spectrum" in (ROOT / "benches" / "noise.sp").read_text()


def test_linearity_settings_are_the_rows_and_the_decks():
    import tomllib
    conf = tomllib.loads((ROOT / "signoff" / "dahtia.toml").read_text())
    limits = tomllib.loads((ROOT / conf["include"]).read_text())
    rows = {r["name"]: r for r in limits.get("spec", []) + conf.get("spec", [])}
    hs, v, vpp = ds.THD_TOP
    assert rows["thd"]["figure"] == rows["thd_bottom"]["figure"] == "thd.thd_db"
    assert rows["thd"]["at"] == {"hs": hs, "vctrl": v} and rows["thd"]["max"] == ds.THD_MAX_DB
    assert rows["thd_bottom"]["at"] == {"hs": [0, 1], "vctrl": ds.THD_BOTTOM_VCTRL, "vpp": ds.THD_BOTTOM_VPP}
    assert rows["thd_bottom"]["max"] == ds.THD_MAX_DB
    assert re.search(rf"^\.param .*\bvpp={vpp}\b", (ROOT / "benches" / "thd.sp").read_text(), re.M)
    assert f"--at vpp={ds.THD_RECORD_VPP}" in ds.SIM_COMMANDS["thd_bottom300"]
