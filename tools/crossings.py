#!/usr/bin/env python3
"""Run the benches once at the crossings that the specification's ranges allow, outside signoff's corners.

The locked corners pair slow transistors with high resistance and capacitance at 1.62 V and 0 C, and fast
with low at 1.98 V and 85 C. These runs take the crossings where headroom and speed are shortest: slow, and
the skewed fs and sf, at 1.62 V and 85 C; fast at 1.62 V and 0 C; each with high and with low resistance and
capacitance (they move together, as in signoff's corners): eight crossings.

Each run is a plain ngspice deck in build/crossings/CROSSING/BENCH_hsH_vV/: the kit's model files for that
crossing, the leaf netlists from build/ (the schematics), then the bench deck as signoff/dahtia.toml names it,
with vdd (and hs, vctrl where the run sets them). A bench's post script, as the configuration gives it, runs
after. A command bench (headroom) is run as signoff runs it, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST written
here for the crossing from its `cell` list. Any ngspice error, failed script or missing figure makes the run,
and this command, fail. Results go to stdout as `crossing bench hs vctrl: name = value` lines and, with
--doc, into a Markdown page (docs/crossings.md) that names the commit and marks each figure that misses a
row of signoff/dahtia.toml that holds at every corner.

usage: crossings.py [--doc docs/crossings.md] [--commit TEXT] [--jobs 3] [--only CROSSING] [BENCH ...]
       (default benches: ac bwspread thd step headroom delay)
"""
from __future__ import annotations

import argparse
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from measure_common import MeasureError, git_commit_label  # noqa: E402
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CONFIG = ROOT / "signoff" / "dahtia.toml"
with open(CONFIG, "rb") as _f:
    _CONF = tomllib.load(_f)
with open(ROOT / _CONF["include"], "rb") as _f:
    _LIMITS = tomllib.load(_f)
CELLS = _CONF["library"]["cells"]            # the leaf cells, as signoff lists them
BENCHES = {b["name"]: b for b in _CONF.get("bench", [])}
SPECS = _LIMITS.get("spec", []) + _CONF.get("spec", [])

# name: (fets, res, cap, temp C, vdd V)
CROSSINGS = {
    "ss_highR_hot_lowV": ("ss", "high", "high", 85, 1.62),
    "ss_lowR_hot_lowV": ("ss", "low", "low", 85, 1.62),
    "fs_highR_hot_lowV": ("fs", "high", "high", 85, 1.62),
    "fs_lowR_hot_lowV": ("fs", "low", "low", 85, 1.62),
    "sf_highR_hot_lowV": ("sf", "high", "high", 85, 1.62),
    "sf_lowR_hot_lowV": ("sf", "low", "low", 85, 1.62),
    "ff_highR_cold_lowV": ("ff", "high", "high", 0, 1.62),
    "ff_lowR_cold_lowV": ("ff", "low", "low", 0, 1.62),
}
EXTREMES = [(1, 1.0), (1, 0.1), (0, 1.0), (0, 0.1)]
# (hs, vctrl) of each run; None: the deck sweeps it itself
SETTINGS = {
    "ac": EXTREMES,
    "bwspread": [(1, None), (0, None)],
    "thd": [(1, 1.0)],
    "step": [(1, 0.1), (0, 0.1)],
    "headroom": EXTREMES,
    "delay": [(None, None)],
}
DEFAULT_BENCHES = ["ac", "bwspread", "thd", "step", "headroom", "delay"]
# the figures of each bench that the page shows
SHOWN = {
    "ac": ["tz_dbohm", "bw_mhz", "peaking_db"],
    "bwspread": ["bw_ratio", "bw_min_mhz"],
    "thd": ["thd_db", "out_pp_mv"],
    "step": ["overshoot_pct", "delay50_ns", "step_mv"],
    "headroom": ["headroom_mv", "m7_triode_mv"],
    "delay": ["delay_spread_ns"],
}
# figures shown at some settings only (where their row holds)
SHOWN_AT = {("headroom", "m7_triode_mv"): [(1, 1.0)]}
HEADROOM_FLAG_MV = 50.0     # devices below this are named on the page
SIM_TIMEOUT = 1800
_FIG = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class CrossingError(Exception):
    pass


def header(fets: str, res: str, cap: str) -> str:
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{fets}.spice",
             f".include {KIT}/continuous/parameters_res_{res}.spice",
             f".include {KIT}/continuous/parameters_cap_{cap}.spice"]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{m}.spice")
    lines += [f".include {KIT}/corners/{fets}.spice", f".include {KIT}/corners/{fets}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{res}__cap_{cap}.spice",
              f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice"]
    return "\n".join(lines) + "\n"


def params(vdd: float, hs, vctrl) -> str:
    """The .param line of a run: vdd always, hs and vctrl where the run sets them."""
    p = f".param vdd={vdd}"
    if hs is not None:
        p += f" hs={hs}"
    if vctrl is not None:
        p += f" vctrl={vctrl}"
    return p


def folder_name(bench: str, hs, vctrl) -> str:
    return bench + ("" if hs is None else f"_hs{hs}") + ("" if vctrl is None else f"_v{vctrl}")


def figures(text: str) -> list[tuple[str, float]]:
    """Every 'name = number' line, in order (a name may repeat)."""
    return [(m.group(1), float(m.group(2))) for m in _FIG.finditer(text)]


def headroom_devices(text: str) -> list[tuple[str, float]]:
    """(device, headroom_mv) pairs of the headroom bench's output: each figure follows its '# ' line."""
    out, label = [], None
    for line in text.splitlines():
        if line.startswith("# "):
            label = line[2:].split(" (")[0]
        m = _FIG.match(line)
        if m and m.group(1) == "headroom_mv":
            if label is None:
                raise CrossingError(f"headroom_mv = {m.group(2)} with no device line before it")
            out.append((label, float(m.group(2))))
            label = None
    return out


def run_deck(crossing: str, bench: dict, hs, vctrl, folder: Path) -> str:
    fets, res, cap, temp, vdd = CROSSINGS[crossing]
    deck = (ROOT / bench["deck"]).read_text().splitlines()
    body = [deck[0], header(fets, res, cap), f".temp {temp}"]
    body += [f".include {ROOT}/build/{c}.spice" for c in CELLS]
    for line in deck[1:]:
        if line.startswith(".include ../"):
            line = f".include {ROOT}/" + line[len(".include ../"):]
        body.append(line)
        if line.startswith(".control"):
            body.append("set ngbehavior=hsa")
    body.insert(-1, params(vdd, hs, vctrl))
    (folder / "run.sp").write_text("\n".join(body) + "\n")
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                           timeout=SIM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CrossingError(f"{folder}: ngspice timed out") from None
    log = p.stdout + p.stderr
    (folder / "run.log").write_text(log)
    if p.returncode != 0 or re.search(r"^\s*Error|error:", log, re.M | re.I):
        raise CrossingError(f"ngspice failed, see {folder}/run.log")
    out = log
    if bench.get("post"):
        q = subprocess.run(shlex.split(bench["post"]), cwd=ROOT, capture_output=True, text=True,
                           env={**os.environ, "SIGNOFF_DIR": str(folder)})
        (folder / "post.log").write_text(q.stdout + q.stderr)
        if q.returncode != 0:
            raise CrossingError(f"{bench['post']} failed: {q.stderr.strip()}")
        out += "\n" + q.stdout
        steps = re.findall(r"^# step: \S+ (?:rising|falling) ([-+0-9.eE]+) mV", q.stdout, re.M)
        if steps:
            out += f"\nstep_mv = {steps[0]}\n"
    return out


def run_command(crossing: str, bench: dict, hs, vctrl, folder: Path) -> str:
    """A command bench, as signoff runs it: its own decks on $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
    fets, res, cap, temp, vdd = CROSSINGS[crossing]
    head = folder / "header.spice"
    head.write_text(f"* {crossing}\n" + header(fets, res, cap) + f".temp {temp}\n" + params(vdd, hs, vctrl) + "\n")
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "build" / f"{c}.spice").read_text() + "\n" for c in bench["cell"]))
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(head), "SIGNOFF_NETLIST": str(cells),
           "SIGNOFF_CORNER": crossing, "SIGNOFF_PROCESS": fets, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)}
    if hs is not None:
        env["SIGNOFF_HS"] = str(hs)
    if vctrl is not None:
        env["SIGNOFF_VCTRL"] = str(vctrl)
    try:
        q = subprocess.run(shlex.split(bench["command"]), cwd=ROOT, capture_output=True, text=True, env=env,
                           timeout=SIM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CrossingError(f"{folder}: {bench['command']} timed out") from None
    (folder / "command.log").write_text(q.stdout + q.stderr)
    if q.returncode != 0:
        raise CrossingError(f"{bench['command']} failed: {q.stderr.strip()}")
    return q.stdout


def run(crossing: str, bench: str, hs, vctrl) -> dict[str, list[float]]:
    """One bench at one crossing and setting: every figure it prints, by name (a list each)."""
    if crossing not in CROSSINGS:
        raise KeyError(f"no crossing {crossing}")
    if bench not in BENCHES:
        raise KeyError(f"no bench {bench} in {CONFIG.name}")
    folder = ROOT / "build" / "crossings" / crossing / folder_name(bench, hs, vctrl)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    b = BENCHES[bench]
    text = run_command(crossing, b, hs, vctrl, folder) if "command" in b else run_deck(crossing, b, hs, vctrl, folder)
    (folder / "figures.txt").write_text(text)
    vals: dict[str, list[float]] = {}
    for name, value in figures(text):
        vals.setdefault(name, []).append(value)
    missing = [n for n in SHOWN.get(bench, []) if n not in vals]
    if not vals or missing:
        raise CrossingError(f"{crossing} {bench} hs={hs} vctrl={vctrl}: no figure {', '.join(missing) or 'at all'}")
    if bench == "headroom":
        vals["_devices"] = headroom_devices(text)   # type: ignore[assignment]
    return vals


# ---------------------------------------------------------------- the page

def applies(spec: dict, bench: str, name: str, hs, vctrl) -> bool:
    """A row of the configuration that judges this figure here and holds at every corner."""
    if spec.get("figure") != f"{bench}.{name}" or "corners" in spec or "samples" in spec or spec.get("stretch"):
        return False
    at = spec.get("at", {})
    for key, value in (("hs", hs), ("vctrl", vctrl)):
        if key in at and value is not None:
            allowed = at[key] if isinstance(at[key], list) else [at[key]]
            if not any(abs(float(a) - float(value)) < 1e-9 for a in allowed):
                return False
    return True


def misses(bench: str, name: str, hs, vctrl, value: float) -> list[str]:
    out = []
    for s in SPECS:
        if applies(s, bench, name, hs, vctrl):
            if ("min" in s and value < s["min"]) or ("max" in s and value > s["max"]):
                out.append(s["name"])
    return out


def cell(bench: str, name: str, hs, vctrl, values: list[float]) -> str:
    """The worst value of a figure (the row's side; else the smallest for a min, largest otherwise)."""
    rows = [s for s in SPECS if applies(s, bench, name, hs, vctrl)]
    use_min = any("min" in s for s in rows) and not any("max" in s for s in rows)
    v = min(values) if use_min else max(values)
    bad = sorted({r for x in values for r in misses(bench, name, hs, vctrl, x)})
    return f"{v:.4g}" + (f" **(misses {', '.join(bad)})**" if bad else "")


def low_devices(runs: dict, bench: str = "headroom") -> str:
    """The devices under HEADROOM_FLAG_MV at any setting, each with its least headroom, worst first."""
    worst: dict[str, float] = {}
    for hs, vctrl in SETTINGS[bench]:
        for dev, v in runs[(bench, hs, vctrl)]["_devices"]:
            worst[dev] = min(v, worst.get(dev, v))
    low = sorted((v, d) for d, v in worst.items() if v < HEADROOM_FLAG_MV)
    return "; ".join(f"{d} {v:.0f}" for v, d in low) or "none"


def page(results: dict, benches: list[str], made_on: str) -> str:
    lines = [
        "# Runs at the crossings outside the locked corners",
        "",
        f"Made by `make crossings` (tools/crossings.py) on commit {made_on}, on the **schematic** (the leaf "
        "netlists that `make` writes, with the estimated wire loads of netlist/dahtia.spice; no layout), one "
        "plain ngspice run per bench and setting with the kit's models of the crossing. A figure in bold misses "
        "a row of signoff/dahtia.toml that holds at every corner (named). Worst value of each run: the smallest "
        "headroom, the larger of the two delay spreads (rising and falling).",
        "",
        "| crossing | fets | R and C | temp | vdd |",
        "|---|---|---|---|---|",
    ]
    for name, (fets, res, cap, temp, vdd) in CROSSINGS.items():
        if name in results:
            lines.append(f"| {name} | {fets} | {res} | {temp} C | {vdd} V |")
    for bench in benches:
        cols = [(hs, vctrl, n) for hs, vctrl in SETTINGS[bench] for n in SHOWN[bench]
                if (hs, vctrl) in SHOWN_AT.get((bench, n), [(hs, vctrl)])]
        lines += ["", f"## {bench}", ""]
        head = ["crossing"] + [f"{n}" + ("" if hs is None else f" hs={hs}") + ("" if vctrl is None else f" v={vctrl}")
                               for hs, vctrl, n in cols]
        lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for crossing, runs in results.items():
            row = [crossing]
            for hs, vctrl, n in cols:
                vals = runs[(bench, hs, vctrl)].get(n)
                text = cell(bench, n, hs, vctrl, vals) if vals else "-"
                if bench == "headroom" and n == "headroom_mv" and vals:
                    dev, _ = min(runs[(bench, hs, vctrl)]["_devices"], key=lambda d: d[1])
                    text += f" ({dev})"
                row.append(text)
            lines.append("| " + " | ".join(row) + " |")
        if bench == "headroom":
            lines += ["", f"Devices under {HEADROOM_FLAG_MV:g} mV of headroom (|VDS| - |VDSAT|, the least over the "
                      "four settings, mV):", ""]
            for crossing, runs in results.items():
                lines.append(f"- {crossing}: {low_devices(runs, bench)}")
    return "\n".join(lines) + "\n"


def commit() -> str:
    try:
        return git_commit_label(ROOT)
    except MeasureError as exc:
        raise CrossingError(f"{exc} (give --commit)") from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="benches at the crossings outside the locked corners")
    ap.add_argument("benches", nargs="*", default=None)
    ap.add_argument("--doc", default=None, help="write the Markdown page here (docs/crossings.md)")
    ap.add_argument("--commit", default=None, help="what the runs were made on, when not this tree's commit")
    ap.add_argument("--jobs", type=int, default=3, help="simulations at once (default 3)")
    ap.add_argument("--only", action="append", default=None, help="this crossing only (repeatable)")
    args = ap.parse_args(argv)
    benches = args.benches or DEFAULT_BENCHES
    crossings = args.only or list(CROSSINGS)
    try:
        for b in benches:
            if b not in SETTINGS or b not in BENCHES:
                raise CrossingError(f"no bench {b} to run at the crossings")
        for c in crossings:
            if c not in CROSSINGS:
                raise CrossingError(f"no crossing {c}")
        made_on = args.commit or commit()
        jobs = [(c, b, hs, v) for c in crossings for b in benches for hs, v in SETTINGS[b]]
        # the long runs first, so that the three workers finish together
        order = sorted(jobs, key=lambda j: j[1] != "delay")
        pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
        try:
            futures = {j: pool.submit(run, *j) for j in order}
            results: dict[str, dict] = {c: {} for c in crossings}
            for j in jobs:
                vals = futures[j].result()
                results[j[0]][(j[1], j[2], j[3])] = vals
                shown = ", ".join(f"{k} = {', '.join(f'{x:.4g}' for x in v)}" for k, v in vals.items()
                                  if k in SHOWN[j[1]] and k != "headroom_mv")
                if "_devices" in vals:
                    dev, least = min(vals["_devices"], key=lambda d: d[1])
                    shown = f"least headroom_mv = {least:.4g} ({dev}), {shown}"
                print(f"{j[0]} {j[1]} hs={j[2]} vctrl={j[3]}: {shown}", flush=True)
        finally:
            pool.shutdown(wait=True, cancel_futures=True)   # a failure stops the runs not yet started
        if args.doc:
            Path(args.doc).write_text(page(results, benches, made_on))
    except (CrossingError, KeyError, FileNotFoundError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
