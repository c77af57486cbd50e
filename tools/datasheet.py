#!/usr/bin/env python3
"""Write docs/datasheet.md and its plots from what `signoff run signoff/dahtia.toml` left in
build/signoff/dahtia/spec/ (values.csv, and each run's log and data), and the input range from
`signoff sim signoff/dahtia.toml range` (a bench that no locked row runs).

Generator of the committed docs/datasheet.md and docs/img/*.png: every figure in them comes from that run,
on the netlists it names (the leaf schematics until the core is drawn). Rerun after a whole signoff run:
`make datasheet`. A missing run, log or figure fails: nothing is filled in by hand.
"""
from __future__ import annotations

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "build" / "signoff" / "dahtia" / "spec"
RANGE = ROOT / "build" / "signoff" / "dahtia.sim.range" / "spec" / "range"   # signoff sim ... range (no row runs it)
CORNERS = ["tt", "ss_cold", "ff_hot"]
VCTRL = [0.1, 0.2, 0.4, 0.7, 1.0]


class DatasheetError(Exception):
    pass


def figures(log: Path) -> dict[str, float]:
    if not log.is_file():
        raise DatasheetError(f"no run log {log}: run `signoff run signoff/dahtia.toml` first")
    vals = {}
    for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(), re.M):
        vals[m.group(1)] = float(m.group(2))
    return vals


def figure_lists(log: Path) -> dict[str, list[float]]:
    """Every value printed under each name, in order (the step bench prints its figures twice: the
    rising step's, then the falling step's)."""
    if not log.is_file():
        raise DatasheetError(f"no run log {log}: run `signoff run signoff/dahtia.toml` first")
    vals: dict[str, list[float]] = {}
    for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(), re.M):
        vals.setdefault(m.group(1), []).append(float(m.group(2)))
    return vals


def run_dir(bench: str, corner: str, hs: int | None = None, vctrl: float | None = None) -> Path:
    name = corner if hs is None else f"{corner}_hs_{hs}_vctrl_{vctrl}"
    return SPEC / bench / name


def need(vals: dict[str, float], key: str, where: Path) -> float:
    if key not in vals:
        raise DatasheetError(f"{where}: no figure {key}")
    return vals[key]


def rows(path: Path) -> list[dict[str, str]]:
    if not path.is_file():
        raise DatasheetError(f"no {path}: run `signoff run signoff/dahtia.toml` first")
    with path.open() as f:
        out = list(csv.DictReader(f))
    if not out or not {"row", "where", "value", "unit", "netlist"} <= set(out[0]):
        raise DatasheetError(f"{path}: not the values table signoff writes")
    return out


def worst(table, row: str, pick) -> tuple[float, str, str]:
    sel = [r for r in table if r["row"] == row]
    if not sel:
        raise DatasheetError(f"values.csv has no row {row}")
    r = pick(sel, key=lambda r: float(r["value"]))
    return float(r["value"]), r["where"], r["netlist"]


def sweep(bench: str, key: str, post: bool = False, of_all=None) -> dict[tuple[str, int], list[float]]:
    """key at every corner, range and setting; of_all (e.g. max) picks one of several values printed
    under key in one run (otherwise the one value)."""
    out = {}
    for corner in CORNERS:
        for hs in (1, 0):
            vals = []
            for v in VCTRL:
                d = run_dir(bench, corner, hs, v)
                log = d / ("post.log" if post else "run.log")
                if of_all is None:
                    vals.append(need(figures(log), key, log))
                else:
                    vals.append(of_all(need(figure_lists(log), key, log)))
            out[(corner, hs)] = vals
    return out


def plots(tz, bw, img: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    img.mkdir(parents=True, exist_ok=True)
    style = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for (corner, hs), vals in tz.items():
        ax[0].plot(VCTRL, vals, style[corner], marker="o", ms=3, color="C0" if hs else "C1",
                   label=f"{'hs=1' if hs else 'hs=0'} {corner}")
    for (corner, hs), vals in bw.items():
        ax[1].plot(VCTRL, vals, style[corner], marker="o", ms=3, color="C0" if hs else "C1")
    ax[0].axhline(94, color="gray", lw=0.6); ax[0].axhline(66, color="gray", lw=0.6); ax[0].axhline(80, color="gray", lw=0.4, ls=":")
    ax[1].axhline(5, color="gray", lw=0.6)
    ax[0].set(xlabel="VCTRL (V)", ylabel="transimpedance (dBOhm)", xscale="log")
    ax[1].set(xlabel="VCTRL (V)", ylabel="-3 dB bandwidth (MHz)", xscale="log")
    ax[0].legend(fontsize=6, ncol=2); ax[0].grid(alpha=0.3); ax[1].grid(alpha=0.3)
    fig.tight_layout(); fig.savefig(img / "tz_bw.png", dpi=90); plt.close(fig)

    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for hs in (1, 0):
        for v in VCTRL:
            d = run_dir("ac", "tt", hs, v) / "ac_out.txt"
            s = run_dir("step", "tt", hs, v) / "step_out.txt"
            for p in (d, s):
                if not p.is_file():
                    raise DatasheetError(f"no {p}")
            a = np.loadtxt(d); ax[0].semilogx(a[:, 0], a[:, 1], color="C0" if hs else "C1", lw=0.8)
            b = np.loadtxt(s); t = b[:, 0]; y = b[:, 1]
            y0 = y[(t > 250e-9) & (t < 299e-9)].mean(); y1 = y[(t > 1.35e-6) & (t < 1.5e-6)].mean()
            m = (t > 280e-9) & (t < 500e-9)
            ax[1].plot((t[m] - 300e-9) * 1e9, (y[m] - y0) / (y1 - y0), color="C0" if hs else "C1", lw=0.8)
    ax[0].set(xlabel="frequency (Hz)", ylabel="V(OUT)/Iph (dBOhm)", ylim=(40, 105), xlim=(1e4, 1e9))
    ax[1].set(xlabel="time from the step (ns)", ylabel="normalised V(OUT)")
    ax[0].grid(alpha=0.3); ax[1].grid(alpha=0.3)
    fig.tight_layout(); fig.savefig(img / "ac_step_tt.png", dpi=90); plt.close(fig)


def main() -> int:
    table = rows(SPEC / "values.csv")
    netlists = sorted({r["netlist"] for r in table})
    tz = sweep("ac", "tz_dbohm")
    bw = sweep("ac", "bw_mhz")
    # the step bench steps both ways: the worse of the rising and the falling step
    delay = sweep("step", "delay50_ns", post=True, of_all=max)
    over = sweep("step", "overshoot_pct", post=True, of_all=max)
    noise = need(figures(run_dir("noise", "tt", 1, 1.0) / "run.log"), "in_pa_rthz", run_dir("noise", "tt", 1, 1.0))
    lines = ["# dahtia datasheet", "",
             "Generated by `tools/datasheet.py` from `signoff run signoff/dahtia.toml` "
             f"(figures on the {', '.join(netlists)}; corners tt = tt/1.8 V/27 C, ss_cold = ss/1.62 V/0 C/high R and C, "
             "ff_hot = ff/1.98 V/85 C/low R and C). Do not edit: rerun `make datasheet` after a whole run.", "",
             "## Pins", "",
             "| pin | function |", "|---|---|",
             "| VDD, VSS | 1.62 to 1.98 V supply |",
             "| IN | photodiode cathode (anode to VSS); held at VREF; photocurrent out of IN |",
             "| VREF | photodiode bias, 0.9 V; drives two MOS gates only (no DC current); source impedance up to 10 kOhm (the benches' value) |",
             "| VCTRL | gain control, 0.1 to 1.0 V; loads a 1.33 MOhm divider; source impedance up to 10 kOhm |",
             "| IBIAS | 10 uA sunk into the pin (the pin sits near 0.75 V) |",
             "| RANGE | high: high-sensitivity range (hs=1); low: high-current range (hs=0) |",
             "| OUT | output to the ranging comparator, up to 200 fF; rises with photocurrent |", "",
             "## Transimpedance, bandwidth and step, by setting and corner", "",
             "Full scale: the photocurrent that moves OUT by 300 mV, 0.3 V / TZ, from the small-signal TZ. Where it "
             "exceeds the core's linear input range (about 14 uA in hs=1 and 70 uA in hs=0 by the plan) the input "
             "range caps it; a DC sweep that measures that cap per setting and corner is not written yet.", "",
             "| corner | range | VCTRL (V) | TZ (dBOhm) | full scale (uA) | -3 dB bandwidth (MHz) | 50% delay, worse of rise and fall (ns) | overshoot, worse of rise and fall (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for hs in (1, 0):
            for k, v in enumerate(VCTRL):
                t = tz[(corner, hs)][k]
                lines.append(f"| {corner} | {'hs=1' if hs else 'hs=0'} | {v} | {t:.2f} | {0.3 / 10 ** (t / 20) * 1e6:.3g} | "
                             f"{bw[(corner, hs)][k]:.2f} | {delay[(corner, hs)][k]:.1f} | {over[(corner, hs)][k]:.2f} |")
    lines += ["", "Linear input range (benches/range.sp): the DC photocurrent where the incremental transimpedance "
              "has fallen 1 dB below its dark value.", "",
              "| corner | hs=1, VCTRL=1.0 (uA) | hs=1, VCTRL=0.1 (uA) | hs=0, VCTRL=1.0 (uA) | hs=0, VCTRL=0.1 (uA) |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        log = RANGE / corner / "run.log"
        r = figures(log)
        keys = ["range_ua_hs1_vctrl1p0", "range_ua_hs1_vctrl0p1", "range_ua_hs0_vctrl1p0", "range_ua_hs0_vctrl0p1"]
        lines.append(f"| {corner} | " + " | ".join(f"{need(r, k, log):.3g}" for k in keys) + " |")
    spread = {c: max(max(delay[(c, 1)]), max(delay[(c, 0)])) - min(min(delay[(c, 1)]), min(delay[(c, 0)])) for c in CORNERS}
    lines += ["", "Spread of the 50% delay (the worse of rise and fall) over all settings (transistors): " +
              ", ".join(f"{c} {s:.1f} ns" for c, s in spread.items()) + ".", "",
              "![transimpedance and bandwidth against VCTRL](img/tz_bw.png)", "",
              "![frequency response and step response at tt, every setting](img/ac_step_tt.png)", "",
              "## Other figures (worst over corners and settings)", "",
              "| figure | value | where |", "|---|---|---|"]
    for row, label, pick, unit in (("noise", "input-referred noise at 1 MHz, hs=1, VCTRL=1.0", max, "pA/rtHz"),
                                   ("thd", "THD, 1 MHz, 300 mVpp at OUT, hs=1, VCTRL=1.0", max, "dB"),
                                   ("power", "power at 1.8 V, 27 C", max, "uW"),
                                   ("stability", "least phase margin of any loop", min, "deg"),
                                   ("mismatch_pd_bias", "\\|V(IN) - VREF\\|, 40 mismatch samples, dark and full scale", max, "mV"),
                                   ("mismatch_tz", "TZ deviation from nominal, 40 samples (most negative)", min, "dB"),
                                   ("mismatch_tz", "TZ deviation from nominal, 40 samples (most positive)", max, "dB")):
        val, where, _ = worst(table, row, pick)
        lines.append(f"| {label} | {val:.3g} {unit} | {where} |")
    lines += ["", f"Noise at tt from the noise bench: {noise:.2f} pA/rtHz at 1 MHz (sensitivity 0.55 A/W at 850 nm: "
              f"{noise / 0.55:.2f} pW/rtHz optical).", ""]
    (ROOT / "docs" / "datasheet.md").write_text("\n".join(lines))
    plots(tz, bw, ROOT / "docs" / "img")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
