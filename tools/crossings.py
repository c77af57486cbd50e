#!/usr/bin/env python3
"""Run the benches once at the crossings that the specification's ranges allow, outside signoff's corners.

The locked corners pair slow transistors with high resistance and capacitance at 1.62 V and 0 C, and fast
with low at 1.98 V and 85 C. These runs take the crossings where headroom and speed are shortest: slow, and
the skewed fs and sf, at 1.62 V and 85 C; fast at 1.62 V, at 0 C and at 85 C; each with high and with low
resistance and capacitance (they move together, as in signoff's corners): ten crossings.

Each run is a plain ngspice deck in RUNS/CROSSING/BENCH_hsH_vV[_ppP]/ (RUNS: build/crossings): the kit's
model files for that crossing, the leaf netlists, then the bench deck as signoff/dahtia.toml names it, with
vdd (and hs, vctrl, vpp where the run sets them; each must be a .param of the deck). The leaves are those
signoff's rows simulate: a drawn leaf (a [[cell]] with a layout: the core) from its extraction,
build/crossings/extracted/CELL.spice, written by `signoff extract signoff/dahtia.toml --to
build/crossings/extracted --out build/crossings/extract` (`make crossings` runs it first); the others from
their schematics, build/CELL.spice. A missing extraction, or one older than its layout, its layout script or
its schematic, fails. A bench's post script, as the configuration gives it, runs after. A command bench
(headroom) is run as signoff runs it, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST written here for the
crossing from its `cell` list (headroom leaves the core out and reads the schematic core itself: its probes
name devices). Any ngspice error, failed script, missing or garbled figure makes the run, and this command,
fail. Results go to stdout as `crossing bench hs vctrl vpp: name = value` lines and, with --doc, into a
Markdown page (docs/crossings.md) that names the commit and marks each figure that misses a row of
signoff/dahtia.toml that holds at every corner, or one of the page's own marks (MARKS).

usage: crossings.py [--doc docs/crossings.md] [--commit TEXT] [--jobs 3] [--runs DIR] [--only CROSSING] [BENCH ...]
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
# the drawn leaves (name: layout), each simulated from its extraction
DRAWN = {c["name"]: c["layout"] for c in _CONF.get("cell", []) if c.get("layout")}
EXTRACTED = ROOT / "build" / "crossings" / "extracted"
RUNS = ROOT / "build" / "crossings"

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
    "ff_highR_hot_lowV": ("ff", "high", "high", 85, 1.62),
    "ff_lowR_hot_lowV": ("ff", "low", "low", 85, 1.62),
}
EXTREMES = [(1, 1.0, None), (1, 0.1, None), (0, 1.0, None), (0, 0.1, None)]
# (hs, vctrl, vpp) of each run; None: the deck sweeps it itself (hs, vctrl) or keeps its own (vpp)
SETTINGS = {
    "ac": EXTREMES,
    "bwspread": [(1, None, None), (0, None, None)],
    "thd": [(1, 1.0, None), (1, 0.1, 0.1), (0, 0.1, 0.1), (1, 0.1, 0.3), (0, 0.1, 0.3)],
    "step": [(1, 0.1, None), (0, 0.1, None)],
    "headroom": EXTREMES,
    "delay": [(None, None, None)],
}
DEFAULT_BENCHES = ["ac", "bwspread", "thd", "step", "headroom", "delay"]
# the figures of each bench that the page shows
SHOWN = {
    "ac": ["tz_dbohm", "bw_mhz", "peaking_db"],
    "bwspread": ["bw_ratio", "bw_min_mhz"],
    "thd": ["thd_db", "out_pp_mv"],
    "step": ["overshoot_pct", "delay50_ns", "reach_mv"],
    "headroom": ["headroom_mv", "m7_triode_mv"],
    "delay": ["delay_spread_ns"],
}
# figures shown at some settings only (where their row holds)
SHOWN_AT = {("headroom", "m7_triode_mv"): [(1, 1.0, None)]}
# the page's own marks, judged as rows are but only here
MARKS = [
    {"name": "thd_100mVpp", "figure": "thd.thd_db", "max": -34, "at": {"hs": [0, 1], "vctrl": 0.1, "vpp": 0.1},
     "about": "THD at the range bottoms, 100 mV peak-to-peak at OUT"},
    {"name": "reach_95mV", "figure": "step.reach_mv", "min": 95, "at": {"hs": [0, 1], "vctrl": 0.1},
     "about": "the smaller of the rising and the falling step's settled change, for a step sized for 100 mV"},
]
# command benches that take a drawn leaf from its schematic themselves
OWN_CORE = {"headroom": "the schematic core, build/core.spice, which the bench reads itself"}
HEADROOM_FLAG_MV = 50.0     # devices below this are named on the page
SIM_TIMEOUT = 1800
# what signoff's runs start ngspice with (the kit's spinit asks for hsa)
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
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


def params(vdd: float, hs, vctrl, vpp=None) -> str:
    """The .param line of a run: vdd always, hs, vctrl and vpp where the run sets them."""
    p = f".param vdd={vdd}"
    for name, value in (("hs", hs), ("vctrl", vctrl), ("vpp", vpp)):
        if value is not None:
            p += f" {name}={value}"
    return p


def folder_name(bench: str, hs, vctrl, vpp=None) -> str:
    return (bench + ("" if hs is None else f"_hs{hs}") + ("" if vctrl is None else f"_v{vctrl}")
            + ("" if vpp is None else f"_pp{vpp}"))


def label(hs, vctrl, vpp=None) -> str:
    """A setting as the page's column heads name it."""
    return (("" if hs is None else f" hs={hs}") + ("" if vctrl is None else f" v={vctrl}")
            + ("" if vpp is None else f" vpp={vpp}"))


def deck_params(text: str) -> dict[str, str]:
    """The .param names of a deck and their values as written (continuation lines joined)."""
    lines, out = [], {}
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        if line.lower().startswith(".param "):
            for m in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line[len(".param "):]):
                out[m.group(1).lower()] = m.group(2)
    return out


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


def extraction_sources(cell: str) -> list[Path]:
    """What a drawn leaf's extraction must be newer than: its layout, the script that draws it, its schematic."""
    return [ROOT / DRAWN[cell], ROOT / "layout" / f"{cell}.tcl", ROOT / "cells" / f"{cell}.sch"]


def leaf(cell: str) -> Path:
    """The netlist of a leaf as signoff's rows simulate it: a drawn leaf's extraction, checked fresh;
    any other leaf's schematic netlist."""
    if cell not in DRAWN:
        path = ROOT / "build" / f"{cell}.spice"
        if not path.is_file():
            raise CrossingError(f"{path}: not found (run make)")
        return path
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise CrossingError(f"{path}: no extraction of the drawn {cell} (make crossings writes it with "
                            "signoff extract)")
    for src in extraction_sources(cell):
        if not src.is_file():
            raise CrossingError(f"{src}: not found, so {path.name} cannot be shown to be up to date")
        if src.stat().st_mtime > path.stat().st_mtime:
            raise CrossingError(f"{path}: older than {src.relative_to(ROOT)}; extract it again")
    return path


def spiceinit(folder: Path) -> None:
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


def run_deck(crossing: str, bench: dict, hs, vctrl, vpp, folder: Path) -> str:
    fets, res, cap, temp, vdd = CROSSINGS[crossing]
    text = (ROOT / bench["deck"]).read_text()
    declared = deck_params(text)
    for name, value in (("vdd", vdd), ("hs", hs), ("vctrl", vctrl), ("vpp", vpp)):
        if value is not None and name not in declared:
            raise CrossingError(f"{bench['deck']}: no .param {name}, which this run sets ({name}={value})")
    deck = text.splitlines()
    body = [deck[0], header(fets, res, cap), f".temp {temp}"]
    body += [f".include {leaf(c)}" for c in CELLS]
    for line in deck[1:]:
        if line.startswith(".include ../"):
            line = f".include {ROOT}/" + line[len(".include ../"):]
        body.append(line)
    ends = [k for k, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise CrossingError(f"{bench['deck']}: no .end line")
    # after the deck's own .param line: the last definition holds
    body.insert(ends[-1], params(vdd, hs, vctrl, vpp))
    (folder / "run.sp").write_text("\n".join(body) + "\n")
    spiceinit(folder)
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
    return out


def run_command(crossing: str, bench: dict, hs, vctrl, vpp, folder: Path) -> str:
    """A command bench, as signoff runs it: its own decks on $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
    fets, res, cap, temp, vdd = CROSSINGS[crossing]
    head = folder / "header.spice"
    head.write_text(f"* {crossing}\n" + header(fets, res, cap) + f".temp {temp}\n" + params(vdd, hs, vctrl, vpp)
                    + "\n")
    cells = folder / "cells.spice"
    cells.write_text("".join(leaf(c).read_text() + "\n" for c in bench["cell"]))
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(head), "SIGNOFF_NETLIST": str(cells),
           "SIGNOFF_CORNER": crossing, "SIGNOFF_PROCESS": fets, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)}
    for name, value in (("HS", hs), ("VCTRL", vctrl), ("VPP", vpp)):
        if value is not None:
            env[f"SIGNOFF_{name}"] = str(value)
    try:
        q = subprocess.run(shlex.split(bench["command"]), cwd=ROOT, capture_output=True, text=True, env=env,
                           timeout=SIM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CrossingError(f"{folder}: {bench['command']} timed out") from None
    (folder / "command.log").write_text(q.stdout + q.stderr)
    if q.returncode != 0:
        raise CrossingError(f"{bench['command']} failed: {q.stderr.strip()}")
    return q.stdout


def run(crossing: str, bench: str, hs, vctrl, vpp=None, runs: Path | None = None) -> dict[str, list[float]]:
    """One bench at one crossing and setting: every figure it prints, by name (a list each)."""
    if crossing not in CROSSINGS:
        raise KeyError(f"no crossing {crossing}")
    if bench not in BENCHES:
        raise KeyError(f"no bench {bench} in {CONFIG.name}")
    folder = (runs or RUNS) / crossing / folder_name(bench, hs, vctrl, vpp)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    b = BENCHES[bench]
    if "command" in b:
        text = run_command(crossing, b, hs, vctrl, vpp, folder)
    else:
        text = run_deck(crossing, b, hs, vctrl, vpp, folder)
    (folder / "figures.txt").write_text(text)
    vals: dict[str, list[float]] = {}
    for name, value in figures(text):
        vals.setdefault(name, []).append(value)
    missing = [n for n in SHOWN.get(bench, []) if n not in vals]
    if not vals or missing:
        raise CrossingError(f"{crossing} {bench}{label(hs, vctrl, vpp)}: no figure "
                            f"{', '.join(missing) or 'at all'}")
    if bench == "headroom":
        vals["_devices"] = headroom_devices(text)   # type: ignore[assignment]
    return vals


# ---------------------------------------------------------------- the page

def _matches(allowed, value) -> bool:
    allowed = allowed if isinstance(allowed, list) else [allowed]
    return any(abs(float(a) - float(value)) < 1e-9 for a in allowed)


def applies(spec: dict, bench: str, name: str, hs, vctrl, vpp=None) -> bool:
    """A row of the configuration (or a mark) that judges this figure here and holds at every corner.
    hs or vctrl None: the deck sweeps it, and the row is not narrowed by it; any other parameter of the
    row (vpp) is compared with the run's value or, where the run leaves it, the deck's own."""
    if spec.get("figure") != f"{bench}.{name}" or "corners" in spec or "samples" in spec or spec.get("stretch"):
        return False
    at = spec.get("at", {})
    for key, value in (("hs", hs), ("vctrl", vctrl)):
        if key in at and value is not None and not _matches(at[key], value):
            return False
    for key in at:
        if key in ("hs", "vctrl"):
            continue
        value = vpp if key == "vpp" else None
        if value is None and "deck" in BENCHES.get(bench, {}):
            value = deck_params((ROOT / BENCHES[bench]["deck"]).read_text()).get(key)
        try:
            if value is None or not _matches(at[key], value):
                return False
        except ValueError:
            return False
    return True


def _missed(s: dict, value: float) -> bool:
    return ("min" in s and value < s["min"]) or ("max" in s and value > s["max"])


def misses(bench: str, name: str, hs, vctrl, value: float, vpp=None) -> list[str]:
    """The rows that this value misses, then the marks it misses that no missed row with the same
    bounds already names."""
    rows = [s for s in SPECS if applies(s, bench, name, hs, vctrl, vpp) and _missed(s, value)]
    bounds = {(s.get("min"), s.get("max")) for s in rows}
    marks = [m for m in MARKS if applies(m, bench, name, hs, vctrl, vpp) and _missed(m, value)
             and (m.get("min"), m.get("max")) not in bounds]
    return [s["name"] for s in rows] + [m["name"] for m in marks]


def cell(bench: str, name: str, hs, vctrl, values: list[float], vpp=None) -> str:
    """The worst value of a figure (the side of its rows and marks; else the largest)."""
    rows = [s for s in SPECS + MARKS if applies(s, bench, name, hs, vctrl, vpp)]
    use_min = any("min" in s for s in rows) and not any("max" in s for s in rows)
    v = min(values) if use_min else max(values)
    bad = sorted({r for x in values for r in misses(bench, name, hs, vctrl, x, vpp)})
    return f"{v:.4g}" + (f" **(misses {', '.join(bad)})**" if bad else "")


def low_devices(runs: dict, bench: str = "headroom") -> str:
    """The devices under HEADROOM_FLAG_MV at any setting, each with its least headroom, worst first."""
    worst: dict[str, float] = {}
    for setting in SETTINGS[bench]:
        for dev, v in runs[(bench, *setting)]["_devices"]:
            worst[dev] = min(v, worst.get(dev, v))
    low = sorted((v, d) for d, v in worst.items() if v < HEADROOM_FLAG_MV)
    return "; ".join(f"{d} {v:.0f}" for v, d in low) or "none"


def core_words(bench: str) -> str:
    """Which netlist of the drawn leaves a bench's figures come from."""
    if bench in OWN_CORE:
        return OWN_CORE[bench]
    return ", ".join(f"the drawn {c}'s extraction" for c in sorted(DRAWN)) or "every leaf from its schematic"


def page(results: dict, benches: list[str], made_on: str) -> str:
    drawn = ", ".join(sorted(DRAWN))
    lines = [
        "# Runs at the crossings outside the locked corners",
        "",
        f"Made by `make crossings` (tools/crossings.py) on commit {made_on}, on the **{drawn} extracted from its "
        "layout, every other leaf schematic** (the leaves that signoff's rows simulate: "
        "build/crossings/extracted/ from `signoff extract`, build/CELL.spice, with the estimated wire loads of "
        "netlist/dahtia.spice), one plain ngspice run per bench and setting with the kit's models of the "
        "crossing. The headroom bench alone takes the schematic core (its probes name the schematic's "
        "devices); each bench's table names its netlist. A figure in bold misses a row of signoff/dahtia.toml "
        "that holds at every corner, or one of this page's marks (below). Worst value of each run: the "
        "smallest headroom, the smaller of the two step reaches (rising and falling), the larger of the two "
        "delay spreads.",
        "",
        "Marks, this page's own and not rows of the configuration: "
        + "; ".join(f"{m['name']}: {m['figure']} " + (f"at most {m['max']:g}" if "max" in m else f"at least {m['min']:g}")
                    + " at " + ", ".join(f"{k} = {v}" for k, v in m["at"].items()) + f" ({m['about']})"
                    for m in MARKS) + ".",
        "",
        "| crossing | fets | R and C | temp | vdd |",
        "|---|---|---|---|---|",
    ]
    for name, (fets, res, cap, temp, vdd) in CROSSINGS.items():
        if name in results:
            lines.append(f"| {name} | {fets} | {res} | {temp} C | {vdd} V |")
    for bench in benches:
        cols = [(s, n) for s in SETTINGS[bench] for n in SHOWN[bench] if s in SHOWN_AT.get((bench, n), [s])]
        lines += ["", f"## {bench}", "", f"Netlist: {core_words(bench)}.", ""]
        head = ["crossing"] + [f"{n}{label(*s)}" for s, n in cols]
        lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for crossing, runs in results.items():
            row = [crossing]
            for s, n in cols:
                vals = runs[(bench, *s)].get(n)
                text = cell(bench, n, s[0], s[1], vals, s[2]) if vals else "-"
                if bench == "headroom" and n == "headroom_mv" and vals:
                    dev, _ = min(runs[(bench, *s)]["_devices"], key=lambda d: d[1])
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
    ap.add_argument("--runs", default=None, help="run folders under this one (default build/crossings)")
    ap.add_argument("--only", action="append", default=None, help="this crossing only (repeatable)")
    args = ap.parse_args(argv)
    benches = args.benches or DEFAULT_BENCHES
    crossings = args.only or list(CROSSINGS)
    runs_dir = Path(args.runs).resolve() if args.runs else RUNS
    try:
        for b in benches:
            if b not in SETTINGS or b not in BENCHES:
                raise CrossingError(f"no bench {b} to run at the crossings")
        for c in crossings:
            if c not in CROSSINGS:
                raise CrossingError(f"no crossing {c}")
        for c in DRAWN:
            leaf(c)                  # a missing or stale extraction fails before any run
        made_on = args.commit or commit()
        jobs = [(c, b, *s) for c in crossings for b in benches for s in SETTINGS[b]]
        # the long runs first, so that the workers finish together
        order = sorted(jobs, key=lambda j: j[1] != "delay")
        pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
        try:
            futures = {j: pool.submit(run, *j, runs=runs_dir) for j in order}
            results: dict[str, dict] = {c: {} for c in crossings}
            for j in jobs:
                vals = futures[j].result()
                results[j[0]][j[1:]] = vals
                shown = ", ".join(f"{k} = {', '.join(f'{x:.4g}' for x in v)}" for k, v in vals.items()
                                  if k in SHOWN[j[1]] and k != "headroom_mv")
                if "_devices" in vals:
                    dev, least = min(vals["_devices"], key=lambda d: d[1])
                    shown = f"least headroom_mv = {least:.4g} ({dev}), {shown}"
                print(f"{j[0]} {j[1]} hs={j[2]} vctrl={j[3]} vpp={j[4]}: {shown}", flush=True)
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
