#!/usr/bin/env python3
"""Write docs/datasheet.md and its plots (docs/img/*.png) from the runs that made them.

Inputs, each a folder that signoff writes (spec/BENCH/CORNER[_NAME_VALUE...]/ with each run's deck, log and
data, and spec/values.csv):

* ``--run`` (build/signoff/dahtia): the whole ``signoff run signoff/dahtia.toml``: ac, step, noise, thd (the top
  setting and the range bottoms), power, the model bench and every row's values;
* ``--sims`` (build/datasheet): the datasheet's own ``signoff sim`` runs at settings that no row runs (the
  commands are SIM_COMMANDS below; ``make datasheet`` runs them, then this script): psrr and tzbias at the four
  extreme settings, range at every corner and at 1.62 V and 85 C, thd at the range bottoms at 300 mVpp;
* ``--docs`` (docs): the records docs/mismatch300.md and docs/crossings.md, summarised with a link;
* docs/img/core_layout.png (``make layout-png``), shown as it is.

A missing run folder, log, data file or figure, a garbled number, or a figure printed twice with two values
fails (exit 2 and a message): nothing is filled in by hand. The model bench is the one exception: when its log
holds no figures, the page says that the bench failed and quotes its last error line. Where sources
(cells, netlist, benches, layout, scripts, model, signoff/dahtia*.toml) changed after a run, the script fails, unless
``--allow-stale``, and then the page says so at the top.

usage: datasheet.py [--run DIR] [--sims DIR] [--docs DIR] [--doc FILE] [--img DIR] [--corners tt,ss_cold,ff_hot]
                    [--run-command TEXT] [--allow-stale]
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from measure_common import MeasureError, git_commit_label, read_wrdata  # noqa: E402
import step as step_measure  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
from fit import DEFAULT_CORNER as MODEL_DEFAULT_CORNER  # noqa: E402  (the corner whose fit the file ships)

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_WORDS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, 0 C, high R and C",
                "ff_hot": "ff, 1.98 V, 85 C, low R and C"}
VCTRL = [0.1, 0.2, 0.4, 0.7, 1.0]
RANGES = [1, 0]
EXTREMES = [(1, 1.0), (1, 0.1), (0, 1.0), (0, 0.1)]
STEP_RISE, STEP_FALL, STEP_EDGE = 300e-9, 1.5e-6, 1e-9      # the step bench's pwl and its post line
RESPONSIVITY = 0.55                                          # A/W at 850 nm, the specification's photodiode
HOT_LOWV = {"temp": 85.0, "vdd": 1.62}
RUN_COMMAND = "signoff run signoff/dahtia.toml"
# The datasheet's own runs: `make datasheet` runs exactly these (tests/test_datasheet.py holds the two alike).
SIM_COMMANDS = {
    "settings": "signoff sim signoff/dahtia.toml psrr tzbias -j 2 --corner tt,ss_cold,ff_hot "
                "--at hs=0,1 --at vctrl=0.1,1.0 --out build/datasheet/settings",
    "range": "signoff sim signoff/dahtia.toml range -j 2 --corner tt,ss_cold,ff_hot --out build/datasheet/range",
    "range_hot": "signoff sim signoff/dahtia.toml range -j 2 --corner ss_cold,ff_hot --at vdd=1.62 --at temp=85 "
                 "--out build/datasheet/range_hot",
    "thd_bottom300": "signoff sim signoff/dahtia.toml thd -j 2 --corner tt,ss_cold,ff_hot --at hs=0,1 --at vctrl=0.1 "
                     "--at vpp=0.3 --out build/datasheet/thd_bottom300",
}
SOURCES = ["cells", "netlist", "benches", "layout", "scripts", "model", "signoff/dahtia.toml", "signoff/dahtia.limits.toml"]
OVERLAP_ROWS = ("function_tt", "function")   # func.overlap_80_db, from the func bench's transient steps
RANGE_KEYS = {(1, 1.0): "hs1_vctrl1p0", (1, 0.1): "hs1_vctrl0p1", (0, 1.0): "hs0_vctrl1p0", (0, 0.1): "hs0_vctrl0p1"}
PSRR_F = [("100k", "100 kHz"), ("1m", "1 MHz"), ("10m", "10 MHz")]
# thd bench settings (signoff/dahtia.toml; tests/test_datasheet.py holds them alike)
THD_TOP = (1, 1.0, 0.3)                      # row thd: the deck's own vpp
THD_BOTTOM_VCTRL = 0.1
THD_BOTTOM_VPP = 0.15                        # row thd_bottom
THD_RECORD_VPP = 0.3                         # [thd_bottom300]: a record, no row's bar
THD_MAX_DB = -34.0                           # rows thd and thd_bottom
IBIAS_UA = [9, 10, 11]

_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)
_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------- reading runs

def figure_lists(log: Path) -> dict[str, list[float]]:
    """Every value printed as 'name = number' under each name, in order (the step bench's post prints its
    figures twice: the rising step's, then the falling step's). A value that is not a number fails."""
    if not log.is_file():
        raise DatasheetError(f"no run log {log}")
    vals: dict[str, list[float]] = {}
    for m in _FIGURE.finditer(log.read_text()):
        if not _NUMBER.match(m.group(2)):
            raise DatasheetError(f"{log}: {m.group(1)} = {m.group(2)} is not a number")
        vals.setdefault(m.group(1), []).append(float(m.group(2)))
    return vals


def figures(log: Path) -> dict[str, float]:
    """The figures of a run log, one value a name; a name printed twice with two values fails."""
    out = {}
    for k, v in figure_lists(log).items():
        if any(x != v[0] for x in v):
            raise DatasheetError(f"{log}: {k} printed with {len(v)} different values {v}")
        out[k] = v[0]
    return out


def need(vals: dict, key: str, where) -> float:
    if key not in vals:
        raise DatasheetError(f"{where}: no figure {key}")
    return vals[key]


def rows(path: Path) -> list[dict[str, str]]:
    if not path.is_file():
        raise DatasheetError(f"no {path}: run `{RUN_COMMAND}` first")
    with path.open() as f:
        out = list(csv.DictReader(f))
    if not out or not {"row", "where", "value", "unit", "netlist"} <= set(out[0]):
        raise DatasheetError(f"{path}: not the values table signoff writes")
    return out


def _value(r: dict[str, str]) -> float:
    try:
        return float(r["value"])
    except (TypeError, ValueError):
        raise DatasheetError(f"values.csv: row {r['row']} at {r['where']}: value {r['value']!r} is not a number") from None


def small_signal_overlap(tz: dict, corner: str) -> float:
    """How far 80 dBOhm lies inside both ranges by the ac bench's small-signal TZ (the func bench's
    definition, on the ac table): min(80 - TZ(hs=1, vctrl=0.1), TZ(hs=0, vctrl=1.0) - 80), dB."""
    return min(80 - tz[(corner, 1, 0.1)], tz[(corner, 0, 1.0)] - 80)


def worst(table, row: str, pick) -> tuple[float, str, str]:
    """The value of a row that pick (min or max) chooses over its lines: (value, where, netlist)."""
    sel = [r for r in table if r["row"] == row]
    if not sel:
        raise DatasheetError(f"values.csv has no row {row}")
    r = pick(sel, key=_value)
    return _value(r), r["where"], r["netlist"]


def parse_folder(name: str) -> tuple[str, dict[str, float]] | None:
    """'tt_hs_1.0_vctrl_0.1' -> ('tt', {'hs': 1.0, 'vctrl': 0.1}); None for a name of no known corner."""
    for c in sorted(CORNERS, key=len, reverse=True):
        if name == c or name.startswith(c + "_"):
            toks = name[len(c) + 1:].split("_") if name != c else []
            if len(toks) % 2:
                return None
            try:
                return c, {toks[i]: float(toks[i + 1]) for i in range(0, len(toks), 2)}
            except ValueError:
                return None
    return None


class Tree:
    """A folder that signoff wrote (``signoff run`` or ``signoff sim --out``): spec/BENCH/RUN/."""

    def __init__(self, root: Path, label: str):
        self.root = Path(root)
        self.label = label
        if not (self.root / "spec").is_dir():
            raise DatasheetError(f"no run at {self.root} (no spec/ folder): run `{label}` first")

    def run(self, bench: str, corner: str, **params) -> Path:
        """The one run folder of bench at corner with exactly these parameters (compared as numbers)."""
        d = self.root / "spec" / bench
        if not d.is_dir():
            raise DatasheetError(f"{self.root}: no runs of bench {bench} (run `{self.label}`)")
        want = {k: float(v) for k, v in params.items()}
        hits = [p for p in d.iterdir() if p.is_dir() and parse_folder(p.name) == (corner, want)]
        if len(hits) != 1:
            what = ", ".join(f"{k}={v:g}" for k, v in want.items()) or "no parameters"
            raise DatasheetError(f"{d}: {len(hits)} runs at {corner} with {what} (want one; run `{self.label}`)")
        return hits[0]

    def netlists(self) -> tuple[list[str], list[str]]:
        """(extracted cells, schematic cells) from the run's netlists/ folder."""
        d = self.root / "netlists"
        files = sorted(d.glob("*.spice")) if d.is_dir() else []
        if not files:
            raise DatasheetError(f"{self.root}: no netlists/ folder with the leaf netlists")
        sch = [f.name[:-len(".schematic.spice")] for f in files if f.name.endswith(".schematic.spice")]
        ext = [f.name[:-len(".spice")] for f in files if not f.name.endswith(".schematic.spice")]
        return ext, sch

    def netlist_words(self) -> str:
        ext, sch = self.netlists()
        if not ext:
            return f"every leaf as its schematic ({', '.join(sch)})"
        if not sch:
            return f"every leaf extracted from its layout ({', '.join(ext)})"
        return (f"the {', '.join(ext)} extracted from its layout (capacitance only) with the other "
                f"{len(sch)} leaves ({', '.join(sch)}) as schematics")

    def netlist_short(self) -> str:
        ext, sch = self.netlists()
        if not ext:
            return "every leaf schematic"
        if not sch:
            return "every leaf extracted"
        return f"{', '.join(ext)} extracted, other leaves schematic"

    def newest(self) -> float:
        vc = self.root / "spec" / "values.csv"
        if not vc.is_file():
            raise DatasheetError(f"no {vc}: the run `{self.label}` did not finish")
        return vc.stat().st_mtime


def stale_sources(trees: list[Tree], root: Path = ROOT) -> list[str]:
    """Tracked source files changed after the oldest of the runs."""
    try:
        files = subprocess.run(["git", "-C", str(root), "ls-files", *SOURCES], capture_output=True, text=True,
                               check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise DatasheetError(f"cannot list the sources: {exc}") from None
    oldest = min(t.newest() for t in trees)
    return [f for f in files if (root / f).is_file() and (root / f).stat().st_mtime > oldest]


# ---------------------------------------------------------------- the figures

def ac_tables(run: Tree, corners) -> dict[str, dict]:
    out: dict[str, dict] = {"tz_dbohm": {}, "bw_mhz": {}, "peaking_db": {}}
    for c in corners:
        for hs in RANGES:
            for v in VCTRL:
                log = run.run("ac", c, hs=hs, vctrl=v) / "run.log"
                vals = figures(log)
                for key in out:
                    out[key][(c, hs, v)] = need(vals, key, log)
    return out


def law_error_db(tz: dict, c: str, hs: int, v: float) -> float:
    """TZ less the law's value, TZ at the range top times VCTRL/1.0 (the law is linear in VCTRL)."""
    return tz[(c, hs, v)] - (tz[(c, hs, 1.0)] + 20 * math.log10(v / 1.0))


def step_table(run: Tree, corners) -> dict:
    """(corner, hs, vctrl) -> dict of the rising and falling figures of the step bench: the post's overshoot
    and 50% delay (rising first), and the 1% settling from the run's record (scripts/step.py)."""
    out = {}
    for c in corners:
        for hs in RANGES:
            for v in VCTRL:
                d = run.run("step", c, hs=hs, vctrl=v)
                post = figure_lists(d / "post.log")
                ov, dl = need(post, "overshoot_pct", d / "post.log"), need(post, "delay50_ns", d / "post.log")
                if len(ov) != 2 or len(dl) != 2:
                    raise DatasheetError(f"{d / 'post.log'}: want a rising and a falling overshoot_pct and delay50_ns")
                istep = need(figures(d / "run.log"), "istep_ua", d / "run.log")
                try:
                    wd = read_wrdata(d / "step_out.txt", ncols=2, min_rows=3)
                    s_rise, s_fall = step_measure.both_ways_settling(wd.column(0), wd.column(1), STEP_RISE, STEP_FALL,
                                                                     edge=STEP_EDGE, source=str(d / "step_out.txt"))
                except MeasureError as exc:
                    raise DatasheetError(str(exc)) from None
                out[(c, hs, v)] = {"istep_ua": istep, "over_rise": ov[0], "over_fall": ov[1],
                                   "delay_rise": dl[0], "delay_fall": dl[1], "settle_rise": s_rise, "settle_fall": s_fall}
    return out


def spread(values) -> float:
    """max - min of a list, in either order."""
    values = list(values)
    if not values:
        raise DatasheetError("no values to take a spread of")
    return max(values) - min(values)


def noise_figures(run: Tree) -> dict:
    d = run.run("noise", "tt", hs=1, vctrl=1.0)
    vals = figures(d / "run.log")
    fig = {"in_pa_rthz": need(vals, "in_pa_rthz", d / "run.log"),
           "load_share": need(vals, "load_noise_share_pct", d / "run.log")}
    try:
        wd = read_wrdata(d / "noise_spec.txt", ncols=4, min_rows=3)
    except MeasureError as exc:
        raise DatasheetError(str(exc)) from None
    f, i_n, o_n = wd.column(0), wd.column(1), wd.column(3)
    k = int(abs(f - 1e6).argmin())
    if abs(f[k] - 1e6) > 1 or abs(i_n[k] * 1e12 - fig["in_pa_rthz"]) > 1e-3 * fig["in_pa_rthz"]:
        raise DatasheetError(f"{d}: the spectrum's 1 MHz point ({i_n[k] * 1e12:.4g} pA/rtHz at {f[k]:.6g} Hz) is not "
                             f"the printed in_pa_rthz {fig['in_pa_rthz']:.4g}")
    fig.update(f=f, i_n=i_n, o_n=o_n, dir=d)
    return fig


def model_lines(run: Tree, corners) -> list[str]:
    """The model bench's figures at each corner (the file's defaults at MODEL_DEFAULT_CORNER only, where a
    bench that ran must have printed them), or what its log says when it printed none."""
    out = []
    for c in corners:
        log = run.run("model", c) / "command.log"
        if not log.is_file():
            raise DatasheetError(f"no model bench log {log}: run `{run.label}` first")
        vals = figure_lists(log)
        if "tz_err_db" in vals and "delay_var_ns" in vals:
            if c == MODEL_DEFAULT_CORNER:
                if "tz_err_default_db" not in vals:
                    raise DatasheetError(f"{log}: no tz_err_default_db at {c}, whose fit the file's defaults are")
                dflt = f"{max(vals['tz_err_default_db']):.3g}"
            else:
                dflt = f"not run (the defaults are the {MODEL_DEFAULT_CORNER} fit)"
            out.append(f"| {c} | {max(vals['tz_err_db']):.3g} | {dflt} | {max(vals['delay_var_ns']):.3g} | ran |")
        else:
            errs = [ln.strip() for ln in log.read_text().splitlines() if ln.strip()]
            last = errs[-1] if errs else "an empty log"
            out.append(f"| {c} | none | none | none | **failed**: `{last.replace('|', '/')}` |")
    return out


def psrr_table(sims: Tree, corners) -> dict:
    keys = [f"psrr_out_db_{k}" for k, _ in PSRR_F] + [f"psrr_in_nav_{k}" for k, _ in PSRR_F]
    out = {}
    for c in corners:
        for hs, v in EXTREMES:
            log = sims.run("psrr", c, hs=hs, vctrl=v) / "run.log"
            vals = figures(log)
            out[(c, hs, v)] = {k: need(vals, k, log) for k in keys}
    return out


def tzbias_table(sims: Tree, corners) -> dict:
    out = {}
    for c in corners:
        for hs, v in EXTREMES:
            log = sims.run("tzbias", c, hs=hs, vctrl=v) / "run.log"
            vals = figures(log)
            out[(c, hs, v)] = {(k, n): need(vals, f"{k}_ib{n}", log) for k in ("tz_dbohm", "bw_mhz") for n in IBIAS_UA}
    return out


def range_table(tree: Tree, corner: str, **params) -> dict:
    log = tree.run("range", corner, **params) / "run.log"
    vals = figures(log)
    return {s: (need(vals, f"range_ua_{k}", log), need(vals, f"swing_mv_{k}", log)) for s, k in RANGE_KEYS.items()}


def thd_lines(run: Tree, record: Tree, corners) -> list[dict]:
    """Every thd run the page shows: the whole run's top setting and range bottoms (rows thd and thd_bottom),
    then the record's bottoms at 300 mVpp. Each: run tag, corner, hs, vctrl, vpp, thd_db, out_pp_mv, bar."""
    out = []

    def add(tag, tree, c, hs, v, vpp, bar, named):
        """named: the folder names vpp (a setting of the run), else the deck's own vpp"""
        d = tree.run("thd", c, hs=hs, vctrl=v, **({"vpp": vpp} if named else {}))
        p = figures(d / "post.log")
        out.append({"run": tag, "corner": c, "hs": hs, "vctrl": v, "vpp": vpp, "bar": bar,
                    "thd_db": need(p, "thd_db", d / "post.log"), "out_pp_mv": need(p, "out_pp_mv", d / "post.log")})

    for c in corners:
        add("W", run, c, *THD_TOP, f"row thd, at most {THD_MAX_DB:g} dB", False)
        for hs in RANGES:
            add("W", run, c, hs, THD_BOTTOM_VCTRL, THD_BOTTOM_VPP, f"row thd_bottom, at most {THD_MAX_DB:g} dB", True)
    for c in corners:
        for hs in RANGES:
            add("thd_bottom300", record, c, hs, THD_BOTTOM_VCTRL, THD_RECORD_VPP, "a record, no bar", True)
    return out


def markdown_tables(text: str) -> list[tuple[list[str], list[list[str]], str]]:
    """Every Markdown table of a page: (header cells, body rows, the '## ' heading above it)."""
    out, heading, lines = [], "", text.splitlines()
    i = 0
    while i < len(lines):
        if lines[i].startswith("## "):
            heading = lines[i][3:].strip()
        if lines[i].startswith("|") and i + 1 < len(lines) and re.match(r"^\|(\s*-+\s*\|)+\s*$", lines[i + 1]):
            head = [x.strip() for x in lines[i].strip().strip("|").split("|")]
            body, i = [], i + 2
            while i < len(lines) and lines[i].startswith("|"):
                body.append([x.strip() for x in lines[i].strip().strip("|").split("|")])
                i += 1
            out.append((head, body, heading))
            continue
        i += 1
    return out


def made_by(text: str, path: Path) -> tuple[str, str, str]:
    """(command, commit, netlist words) from a record's 'Made by ... on commit X ...' line."""
    m = re.search(r"^Made by (.+?) on commit (.+?)[,.] (?:on the|Netlist:) \*\*(.+?)\*\*", text, re.M)
    if not m:
        raise DatasheetError(f"{path}: no 'Made by ... on commit ...' line naming its netlist")
    return m.group(1), m.group(2), m.group(3)


def core_kind(net: str, path: Path) -> str:
    """'extracted' or 'schematic': the core as a record's own netlist words name it."""
    if re.search(r"\bcore\b[^,;]*\bextracted\b", net):
        return "extracted"
    if "extracted" not in net and "schematic" in net:
        return "schematic"
    raise DatasheetError(f"{path}: its netlist words **{net}** say neither that the core is extracted nor schematic")


def mismatch300_summary(path: Path) -> tuple[str, list[str]]:
    """(what the record covers and who made it, the summary table): every row of its table."""
    if not path.is_file():
        raise DatasheetError(f"no {path}: run `make mismatch300`")
    text = path.read_text()
    cmd, commit, net = made_by(text, path)
    want = ["corner", "setting", "row (bounds)", "samples", "no value", "dead", "tz_dev_db min", "max", "sigma",
            "d7_offset_mv sigma"]
    for head, body, _ in markdown_tables(text):
        if head[:2] != ["corner", "setting"] or not all(w in head for w in want):
            continue
        out_col = [i for i, h in enumerate(head) if h.startswith("outside ")]
        if len(out_col) != 1:
            raise DatasheetError(f"{path}: no one 'outside ...' column in its table")
        if not body:
            raise DatasheetError(f"{path}: its table has no rows")
        idx = {w: head.index(w) for w in want}
        lines, cover = [], {}
        for r in body:
            if len(r) != len(head):
                raise DatasheetError(f"{path}: a ragged row in its table")
            cell = {w: r[i] for w, i in idx.items()}
            cell["outside"] = r[out_col[0]]
            if not re.fullmatch(rf"(?:\w+={_NUM})(?: \w+={_NUM})*", cell["setting"]):
                raise DatasheetError(f"{path}: setting {cell['setting']!r} is not NAME=NUMBER ...")
            m = re.fullmatch(rf"(\w+) \(({_NUM}) to ({_NUM}) dB\)", cell["row (bounds)"])
            if not m:
                raise DatasheetError(f"{path}: {cell['row (bounds)']!r} is not 'ROW (LOW to HIGH dB)'")
            for w in ("samples", "no value", "dead", "outside"):
                if not re.fullmatch(r"\d+", cell[w]):
                    raise DatasheetError(f"{path}: {w} {cell[w]!r} at {cell['corner']} {cell['setting']} is not a count")
            for w, unit in (("tz_dev_db min", "dB"), ("max", "dB"), ("sigma", "dB"), ("d7_offset_mv sigma", "mV")):
                if not re.fullmatch(rf"{_NUM} {unit}", cell[w]):
                    raise DatasheetError(f"{path}: {w} {cell[w]!r} at {cell['corner']} {cell['setting']} is not "
                                         f"a figure in {unit}")
            c = cover.setdefault(m.group(1), {"settings": [], "corners": [], "samples": set()})
            for key, val in (("settings", cell["setting"]), ("corners", cell["corner"])):
                if val not in c[key]:
                    c[key].append(val)
            c["samples"].add(int(cell["samples"]))
            lines.append(f"| {cell['corner']} | {cell['setting']} | {cell['row (bounds)']} | {cell['samples']} | "
                         f"{cell['no value']} | {cell['dead']} | {cell['outside']} | {cell['tz_dev_db min']} | "
                         f"{cell['max']} | {cell['sigma']} | {cell['d7_offset_mv sigma']} |")
        kind = core_kind(net, path)
        words = "; ".join(
            f"{' to '.join(str(n) for n in sorted({min(c['samples']), max(c['samples'])}))} samples at "
            f"{', '.join(c['settings'])} (row {row}), at {' and '.join(c['corners'])}"
            for row, c in cover.items())
        return (f"{cmd} on commit {commit}, on the **{net}** (the record's words: core {kind}): {words}",
                ["| corner | setting | row (bounds) | samples | no value | dead | outside the bounds | "
                 "TZ deviation least | greatest | sigma | D7 offset sigma |",
                 "|---|---|---|---|---|---|---|---|---|---|---|"] + lines)
    raise DatasheetError(f"{path}: no table with the columns {', '.join(want)}, outside ...")


def _lead_number(cell: str, path: Path) -> float:
    m = re.match(rf"^\s*({_NUM})", cell)
    if not m:
        raise DatasheetError(f"{path}: {cell!r} is not a figure")
    return float(m.group(1))


def column_setting(head: str, path: Path) -> tuple[str, dict[str, float]]:
    """'thd_db hs=1 v=0.1 vpp=0.1' -> ('thd_db', {'hs': 1.0, 'v': 0.1, 'vpp': 0.1})."""
    name, *parts = head.split()
    out = {}
    for part in parts:
        m = re.fullmatch(rf"(\w+)=({_NUM})", part)
        if not m:
            raise DatasheetError(f"{path}: column {head!r}: {part!r} is not NAME=NUMBER")
        out[m.group(1)] = float(m.group(2))
    return name, out


def _at(setting: dict[str, float], want: dict) -> bool:
    """want: NAME -> number, or None where the column must not set NAME (the deck's own value)."""
    return all((k not in setting) if v is None else (k in setting and abs(setting[k] - v) < 1e-9)
               for k, v in want.items())


# (bench, figure, the columns' settings, ranges they must hold, pick, words)
CROSSING_COLUMNS = [
    ("ac", "bw_mhz", {}, None, min, "least bandwidth (MHz)"),
    ("thd", "thd_db", {"hs": 1, "v": 1.0, "vpp": None}, {1}, max, "THD at the top, 300 mVpp (dB)"),
    ("thd", "thd_db", {"v": 0.1, "vpp": 0.1}, {0, 1}, max, "THD at the range bottoms, 100 mVpp, worse of hs=0/1 (dB)"),
    ("thd", "thd_db", {"v": 0.1, "vpp": 0.3}, {0, 1}, max, "same at 300 mVpp, recorded (dB)"),
    ("step", "reach_mv", {"v": 0.1}, {0, 1}, min, "step reach at the range bottoms, less of hs=0/1 (mV)"),
    ("headroom", "headroom_mv", {}, None, min, "least headroom (mV)"),
    ("delay", "delay_spread_ns", {}, None, max, "delay spread (ns)"),
]


def section_netlists(text: str) -> dict[str, str]:
    """'## BENCH' -> the words of its 'Netlist: ...' line."""
    out, heading = {}, ""
    for line in text.splitlines():
        if line.startswith("## "):
            heading = line[3:].strip()
        m = re.match(r"^Netlist: (.+?)\.?\s*$", line)
        if m and heading and heading not in out:
            out[heading] = m.group(1)
    return out


def crossings_summary(path: Path) -> tuple[str, list[str]]:
    """Per crossing: the worst of each figure over the columns that CROSSING_COLUMNS picks, and the rows and
    marks missed."""
    if not path.is_file():
        raise DatasheetError(f"no {path}: run `make crossings`")
    text = path.read_text()
    cmd, commit, net = made_by(text, path)
    kind = core_kind(net, path)
    all_tables = markdown_tables(text)
    listed = [r[0] for head, body, _ in all_tables if head[:2] == ["crossing", "fets"] for r in body]
    if not listed:
        raise DatasheetError(f"{path}: no table of the crossings (crossing | fets | ...)")
    if len(set(listed)) != len(listed):
        raise DatasheetError(f"{path}: a crossing listed twice")
    tables = {heading: (head, body) for head, body, heading in all_tables
              if head and head[0] == "crossing" and heading}
    per: dict[str, dict] = {c: {"misses": set()} for c in listed}
    for k, (bench, fig, want, ranges, pick, words) in enumerate(CROSSING_COLUMNS):
        if bench not in tables:
            raise DatasheetError(f"{path}: no '## {bench}' table")
        head, body = tables[bench]
        cols = []
        for i, h in enumerate(head[1:], 1):
            name, setting = column_setting(h, path)
            if name == fig and _at(setting, want):
                cols.append((i, setting))
        what = ", ".join(f"{n}={v:g}" if v is not None else f"no {n}" for n, v in want.items()) or "any setting"
        if not cols or (ranges is not None and {int(s.get("hs", -1)) for _, s in cols} != ranges):
            raise DatasheetError(f"{path}: the {bench} table has no {fig} columns at {what}"
                                 + (f" for hs={', '.join(map(str, sorted(ranges)))}" if ranges else ""))
        seen = set()
        for r in body:
            if len(r) != len(head):
                raise DatasheetError(f"{path}: a ragged row in the {bench} table")
            if r[0] not in per or r[0] in seen:
                raise DatasheetError(f"{path}: the {bench} table's crossing {r[0]} is not one of the listed once")
            seen.add(r[0])
            per[r[0]][k] = pick(_lead_number(r[i], path) for i, _ in cols)
        if seen != set(per):
            raise DatasheetError(f"{path}: the {bench} table lacks {', '.join(sorted(set(per) - seen))}")
    for head, body in tables.values():
        for r in body:
            for cell in r[1:]:
                for m in re.finditer(r"\(misses ([^)]*)\)", cell):
                    per.setdefault(r[0], {"misses": set()})["misses"].update(x.strip() for x in m.group(1).split(","))
    nets = section_netlists(text)
    benches = list(dict.fromkeys(c[0] for c in CROSSING_COLUMNS))
    for b in benches:
        if b not in nets:
            raise DatasheetError(f"{path}: no 'Netlist: ...' line under '## {b}'")
    by_net: dict[str, list[str]] = {}
    for b in benches:
        by_net.setdefault(nets[b], []).append(b)
    lines = ["| crossing | " + " | ".join(c[5] for c in CROSSING_COLUMNS) + " | rows and marks missed |",
             "|---|" + "---|" * len(CROSSING_COLUMNS) + "---|"]
    for name, d in per.items():
        lines.append(f"| {name} | " + " | ".join(f"{d[k]:.4g}" for k in range(len(CROSSING_COLUMNS))) + " | "
                     + (", ".join(sorted(d["misses"])) or "none") + " |")
    marks = re.findall(r"(\w+): (\w+\.\w+) (at most|at least) (\S+) at ", text)
    words = (f"{cmd} on commit {commit}, on the **{net}** (the page's words: core {kind}); {len(per)} crossings. "
             "Netlists as the page's tables name them: "
             + "; ".join(f"{', '.join(bs)}: {n}" for n, bs in by_net.items()) + "."
             + (" The page's own marks, not rows: " + "; ".join(f"{m[0]} ({m[1]} {m[2]} {m[3]})" for m in marks) + "."
                if marks else ""))
    return words, lines


# ---------------------------------------------------------------- plots

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_tz_bw(ac, corners, img: Path) -> None:
    plt = _plt()
    style = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for c in corners:
        for hs in RANGES:
            col = "C0" if hs else "C1"
            ax[0].plot(VCTRL, [ac["tz_dbohm"][(c, hs, v)] for v in VCTRL], style[c], marker="o", ms=3, color=col,
                       label=f"hs={hs} {c}")
            ax[1].plot(VCTRL, [ac["bw_mhz"][(c, hs, v)] for v in VCTRL], style[c], marker="o", ms=3, color=col)
    for y, w in ((94, 0.6), (66, 0.6), (80, 0.4)):
        ax[0].axhline(y, color="gray", lw=w, ls=":" if y == 80 else "-")
    ax[1].axhline(5, color="gray", lw=0.6)
    ax[0].set(xlabel="VCTRL (V)", ylabel="transimpedance (dBOhm)", xscale="log")
    ax[1].set(xlabel="VCTRL (V)", ylabel="-3 dB bandwidth (MHz)", xscale="log", ylim=(0, None))
    ax[0].legend(fontsize=6, ncol=2)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(img / "tz_bw.png", dpi=80)
    plt.close(fig)


def plot_ac(run: Tree, corners, img: Path) -> None:
    import numpy as np
    plt = _plt()
    fig, ax = plt.subplots(1, len(corners), figsize=(3.3 * len(corners), 3.2), sharey=True, squeeze=False)
    for a, c in zip(ax[0], corners):
        for hs in RANGES:
            for v in VCTRL:
                p = run.run("ac", c, hs=hs, vctrl=v) / "ac_out.txt"
                if not p.is_file():
                    raise DatasheetError(f"no {p}")
                d = np.loadtxt(p)
                a.semilogx(d[:, 0], d[:, 1], color="C0" if hs else "C1", lw=0.8)
        a.set(title=c, xlabel="frequency (Hz)", xlim=(1e4, 1e9), ylim=(40, 105))
        a.grid(alpha=0.3)
    ax[0][0].set_ylabel("V(OUT)/Iph (dBOhm)")
    fig.tight_layout()
    fig.savefig(img / "ac.png", dpi=80)
    plt.close(fig)


def plot_step(run: Tree, img: Path) -> None:
    import numpy as np
    plt = _plt()
    fig, ax = plt.subplots(1, 3, figsize=(10, 3.2))
    for hs in RANGES:
        for v in VCTRL:
            d = run.run("step", "tt", hs=hs, vctrl=v)
            try:
                wd = read_wrdata(d / "step_out.txt", ncols=2, min_rows=3)
                rise, fall = step_measure.both_ways_from_samples(wd.column(0), wd.column(1), STEP_RISE, STEP_FALL,
                                                                 edge=STEP_EDGE, source=str(d))
            except MeasureError as exc:
                raise DatasheetError(str(exc)) from None
            t, y = wd.column(0), wd.column(1)
            col = "C0" if hs else "C1"
            for k, (r, t0, a) in enumerate(((rise, STEP_RISE, ax[0]), (fall, STEP_FALL, ax[1]))):
                m = (t > t0 - 20e-9) & (t < t0 + 150e-9)
                a.plot((t[m] - t0) * 1e9, (y[m] - r.initial) / r.step, color=col, lw=0.8)
                m = (t > t0) & (t < t0 + 1.2e-6)
                ax[2].plot((t[m] - t0) * 1e9, 100 * ((y[m] - r.initial) / r.step - 1), color=col, lw=0.7,
                           ls="-" if k == 0 else "--")
    ax[0].set(title="rising", xlabel="time from the step (ns)", ylabel="normalised V(OUT)")
    ax[1].set(title="falling", xlabel="time from the step (ns)")
    ax[2].set(title="error, rising (-) and falling (--)", xlabel="time from the step (ns)",
              ylabel="% of the step", ylim=(-3, 3))
    for y0 in (-1, 1):
        ax[2].axhline(y0, color="gray", lw=0.6)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(img / "step_tt.png", dpi=80)
    plt.close(fig)


def plot_noise(nz: dict, img: Path) -> None:
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.loglog(nz["f"], nz["i_n"] * 1e12, color="C0", label="input-referred (pA/rtHz)")
    ax.loglog(nz["f"], nz["o_n"] * 1e9 / 10, color="C2", lw=0.8, label="output / 10 (nV/rtHz)")
    ax.axvline(1e6, color="gray", lw=0.6)
    ax.set(xlabel="frequency (Hz)", ylabel="noise density")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(img / "noise_tt.png", dpi=80)
    plt.close(fig)


def plot_psrr(sims: Tree, img: Path) -> None:
    import numpy as np
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for (hs, v), ls in zip(EXTREMES, ("-", "--", "-", "--")):
        p = sims.run("psrr", "tt", hs=hs, vctrl=v) / "psrr_out.txt"
        if not p.is_file():
            raise DatasheetError(f"no {p}")
        d = np.loadtxt(p)
        ax.semilogx(d[:, 0], d[:, 1], ls, color="C0" if hs else "C1", lw=0.9, label=f"hs={hs}, VCTRL={v}")
    ax.set(xlabel="supply ripple frequency (Hz)", ylabel="V(OUT)/V(VDD) (dB)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(img / "psrr_tt.png", dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------- the page

def f2(x: float) -> str:
    return f"{x:.2f}"


def g3(x: float) -> str:
    return f"{x:.3g}"


def make_page(run: Tree, sims: dict[str, Tree], docs: Path, img: Path, corners: list[str], commit: str,
              stale: list[str]) -> str:
    table = rows(run.root / "spec" / "values.csv")
    ac = ac_tables(run, corners)
    st = step_table(run, corners)
    nz = noise_figures(run) if "tt" in corners else None
    psrr = psrr_table(sims["settings"], corners)
    tzb = tzbias_table(sims["settings"], corners)
    rng = {c: range_table(sims["range"], c) for c in corners}
    hot = {c: range_table(sims["range_hot"], c, **HOT_LOWV) for c in ("ss_cold", "ff_hot") if c in corners}
    thd = thd_lines(run, sims["thd_bottom300"], corners)
    m300 = mismatch300_summary(docs / "mismatch300.md")
    cross = crossings_summary(docs / "crossings.md")
    layout_png = img / "core_layout.png"
    if not layout_png.is_file():
        raise DatasheetError(f"no {layout_png}: run `make layout-png`")
    words = run.netlist_words()
    for t in sims.values():
        if t.netlist_words() != words:
            raise DatasheetError(f"{t.root}: simulated {t.netlist_words()}, the whole run {words}")
    where = f"transistors: {words}"
    short = f"transistors, {run.netlist_short()}"

    L: list[str] = ["# dahtia datasheet", ""]
    L += ["Variable-transimpedance photoreceiver front end, SKY130 (sky130A, 1.8 V devices). Generated by "
          "`tools/datasheet.py` (`make datasheet`), which also draws every plot on this page but the layout's; "
          "do not edit by hand. Every figure below comes from one of these runs, named in brackets where it is used:", ""]
    L += ["| run | command | made from |", "|---|---|---|",
          f"| [W] | `{run.label}` (the whole sign-off run) | {where} |"]
    for key, t in sims.items():
        L.append(f"| [{key}] | `{t.label}` | {where} |")
    L += ["", f"Commit {commit} (the work tree when this page was made). Corners: "
          + "; ".join(f"{c} = {CORNER_WORDS[c]}" for c in corners) + "."]
    if corners != CORNERS:
        L += ["", f"**A partial page**: corners {', '.join(corners)} only."]
    if stale:
        L += ["", f"**Sources changed after these runs** ({len(stale)} files, e.g. {', '.join(stale[:5])}): the "
              "figures may not be those of the commit above."]
    L += ["", "Nothing on this page comes from the Verilog-A model except the model's agreement (its own section).",
          ""]

    L += ["## Pins and conditions", "",
          "| pin | function |", "|---|---|",
          "| VDD, VSS | 1.62 to 1.98 V supply |",
          "| IN | photodiode cathode (anode to VSS); held at VREF; photocurrent out of IN |",
          "| VREF | photodiode bias, 0.9 V; drives two MOS gates only (no DC current); source impedance up to 10 kOhm (the benches' value) |",
          "| VCTRL | gain control, 0.1 to 1.0 V; loads a resistive divider to VSS; source impedance up to 10 kOhm |",
          "| IBIAS | 10 uA into the pin from a current source to VDD |",
          "| RANGE | high: high-sensitivity range (hs=1); low: high-current range (hs=0) |",
          "| OUT | output to the ranging comparator, up to 200 fF; rises with photocurrent |", "",
          "Bench conditions of every run: photodiode = current source out of IN with 1 pF and 100 MOhm to VSS; VREF "
          "0.9 V and VCTRL through 10 kOhm each; IBIAS 10 uA from a current source to VDD (but where the IBIAS table "
          "moves it); RANGE through 1 kOhm; OUT into 200 fF. Temperature 0 to 85 C, supply 1.62 to 1.98 V; all "
          "figures untrimmed.", ""]

    L += ["## Transimpedance law", "",
          "    TZ = g_f * k_r * (VC2/VC1) * R,   VC2 = 0.3 * VCTRL,   VC1 = IB1 * R1", "",
          "k_r = 1 (RANGE high, hs=1) or 1/5 (RANGE low, hs=0); IB1 a copy of IBIAS; R and R1 the same res_high_po "
          "type; g_f the output stage's gain. TZ is linear in VCTRL (20 dB per decade), 20 log10(5) = 13.98 dB apart "
          "between the ranges at one VCTRL, and goes as 1/IBIAS. The column 'from the law' is TZ less what the law gives from "
          "the range top, TZ(1.0 V) + 20 log10(VCTRL / 1.0 V). Full scale: the photocurrent that moves OUT by 300 mV at the "
          "small-signal TZ, 0.3 V / TZ (the input range and swing below say how much of it the receiver takes).", "",
          f"[W] ac bench (benches/ac.sp), {short}.", "",
          "| corner | range | VCTRL (V) | TZ (dBOhm) | from the law (dB) | full scale (uA) | -3 dB bandwidth (MHz) | peaking (dB) |",
          "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for hs in RANGES:
            for v in VCTRL:
                t = ac["tz_dbohm"][(c, hs, v)]
                L.append(f"| {c} | hs={hs} | {v} | {f2(t)} | {law_error_db(ac['tz_dbohm'], c, hs, v):+.2f} | "
                         f"{g3(0.3 / 10 ** (t / 20) * 1e6)} | {f2(ac['bw_mhz'][(c, hs, v)])} | "
                         f"{f2(ac['peaking_db'][(c, hs, v)])} |")
    L += ["", "Range step, TZ(hs=1) - TZ(hs=0) at one VCTRL (law: 13.98 dB): " + "; ".join(
        f"{c} {min(ac['tz_dbohm'][(c, 1, v)] - ac['tz_dbohm'][(c, 0, v)] for v in VCTRL):.2f} to "
        f"{max(ac['tz_dbohm'][(c, 1, v)] - ac['tz_dbohm'][(c, 0, v)] for v in VCTRL):.2f} dB" for c in corners) + ".",
          "", "Bandwidth over VCTRL, largest over smallest in one range: " + "; ".join(
        f"{c} hs={hs} {max(ac['bw_mhz'][(c, hs, v)] for v in VCTRL) / min(ac['bw_mhz'][(c, hs, v)] for v in VCTRL):.2f}"
        for c in corners for hs in RANGES) + ".", "",
          f"![transimpedance and bandwidth against VCTRL, every corner (solid tt, dashed ss_cold, dotted ff_hot; "
          f"blue hs=1, orange hs=0); [W], {short}](img/tz_bw.png)", "",
          "## Frequency response", "",
          f"[W] ac bench, every setting (blue hs=1, orange hs=0; VCTRL 0.1 to 1.0 from the bottom), {short}.", "",
          f"![V(OUT)/Iph against frequency at each corner, every setting; [W], {short}](img/ac.png)", ""]

    L += ["## Step response", "",
          "A photocurrent step with 1 ns edges, up at 300 ns and back down at 1.5 us, sized from the setting's "
          "own TZ to move OUT by 100 mV (benches/step.sp). Overshoot and 50% delay from the step bench's post "
          "(scripts/step.py); 1% settling from the same record, by scripts/step.py's both_ways_settling: from the "
          "input's 50% point to the output's last entry into +-1% of the step around its final level (the mean "
          "of the last 10% of each half of the record). Delays and settling times in ns.", "",
          f"[W] step bench, {short}.", "",
          "| corner | range | VCTRL (V) | step (uA) | overshoot rise / fall (%) | 50% delay rise / fall | 1% settling rise / fall |",
          "|---|---|---|---|---|---|---|"]
    for c in corners:
        for hs in RANGES:
            for v in VCTRL:
                s = st[(c, hs, v)]
                L.append(f"| {c} | hs={hs} | {v} | {g3(s['istep_ua'])} | {f2(s['over_rise'])} / {f2(s['over_fall'])} | "
                         f"{s['delay_rise']:.1f} / {s['delay_fall']:.1f} | {s['settle_rise']:.0f} / {s['settle_fall']:.0f} |")
    L += ["", "Spread of the 50% delay over all ten settings, rising and falling steps together: " + "; ".join(
        f"{c} {spread(x for v in VCTRL for hs in RANGES for x in (st[(c, hs, v)]['delay_rise'], st[(c, hs, v)]['delay_fall'])):.1f} ns"
        for c in corners) + ". Longest 1% settling: " + "; ".join(
        f"{c} {max(max(s['settle_rise'], s['settle_fall']) for k, s in st.items() if k[0] == c):.0f} ns" for c in corners)
          + ".", ""]
    if "tt" in corners:
        L += ["![step response at tt, every setting: rising and falling steps normalised, and the error against "
              f"the final level in % of the step with the 1% band; [W], {short}](img/step_tt.png)", ""]

    L += ["## Noise", ""]
    if nz is not None:
        L += [f"[W] noise bench (benches/noise.sp, .noise on the whole receiver), tt, hs=1, VCTRL=1.0, {short}.", "",
              f"Input-referred current noise at 1 MHz: **{nz['in_pa_rthz']:.2f} pA/rtHz** "
              f"({nz['in_pa_rthz'] / RESPONSIVITY:.2f} pW/rtHz optical at {RESPONSIVITY} A/W, 850 nm); the "
              f"converter's res_high_po load makes {nz['load_share']:.1f}% of the output noise power there.", "",
              f"![input-referred and output noise density, 100 kHz to 100 MHz, tt, hs=1, VCTRL=1.0; [W], {short}](img/noise_tt.png)", ""]
    else:
        L += ["Not on this page: the noise row runs at tt only, and tt is not among this page's corners.", ""]

    L += ["## Linearity", "",
          "A 1 MHz photocurrent, fully modulated, sized from the setting's own TZ for vpp peak-to-peak at OUT "
          "(benches/thd.sp, its .param vpp; scripts/thd.py). [W] thd bench at the top setting (row thd, the deck's "
          f"own vpp, {THD_TOP[2] * 1e3:.0f} mV) and at the range bottoms, VCTRL={THD_BOTTOM_VCTRL} (row thd_bottom, "
          f"{THD_BOTTOM_VPP * 1e3:.0f} mV), both at most {THD_MAX_DB:g} dB; [thd_bottom300] the range bottoms at "
          f"{THD_RECORD_VPP * 1e3:.0f} mV, a record that no row's bar judges; {short}.", "",
          "| run | corner | setting | vpp (mV) | THD (dB) | OUT peak-to-peak (mV) | judged by |",
          "|---|---|---|---|---|---|---|"]
    for t in thd:
        L.append(f"| [{t['run']}] | {t['corner']} | hs={t['hs']}, VCTRL={t['vctrl']} | {t['vpp'] * 1e3:.0f} | "
                 f"{f2(t['thd_db'])} | {t['out_pp_mv']:.1f} | {t['bar']}"
                 + (" **(misses)**" if t["run"] == "W" and t["thd_db"] > THD_MAX_DB else "") + " |")
    L += [""]

    L += ["## Supply rejection", "",
          "1 V of ripple on VDD, the photocurrent source's ac off (benches/psrr.sp): the output ripple per volt, "
          "and the photocurrent that would give the same output ripple at the setting's TZ at that frequency "
          "(from a second ac run with the photocurrent alone), in nA per volt of supply ripple.", "",
          f"[settings] psrr bench, {short}.", "",
          "| corner | range | VCTRL (V) | " + " | ".join(f"V(OUT)/V(VDD) {w} (dB)" for _, w in PSRR_F) + " | "
          + " | ".join(f"input-referred {w} (nA/V)" for _, w in PSRR_F) + " |", "|---|---|---|" + "---|" * 6]
    for c in corners:
        for hs, v in EXTREMES:
            p = psrr[(c, hs, v)]
            L.append(f"| {c} | hs={hs} | {v} | " + " | ".join(f2(p[f'psrr_out_db_{k}']) for k, _ in PSRR_F) + " | "
                     + " | ".join(f"{p[f'psrr_in_nav_{k}']:.3g}" for k, _ in PSRR_F) + " |")
    if "tt" in corners:
        L += ["", f"![V(OUT)/V(VDD) against frequency at tt, the four extreme settings; [settings], {short}](img/psrr_tt.png)"]
    L += [""]

    L += ["## Input range and output swing", "",
          "benches/range.sp: a DC sweep of the photocurrent at the four extreme settings. Input range: the "
          "photocurrent where the incremental TZ has fallen 1 dB below its dark value. Swing: how far OUT moves "
          "from dark at the setting's full scale (0.3 V over the dark incremental TZ); 300 mV where the receiver "
          "is linear up to full scale.", "",
          f"[range] at each corner; [range_hot] at 1.62 V and 85 C; {short}.", "",
          "| run | corner | " + " | ".join(f"hs={hs}, VCTRL={v}: range (uA) / swing (mV)" for hs, v in EXTREMES) + " |",
          "|---|---|" + "---|" * 4]
    for c in corners:
        L.append(f"| [range] | {c} | " + " | ".join(f"{g3(rng[c][s][0])} / {rng[c][s][1]:.0f}" for s in EXTREMES) + " |")
    for c, r in hot.items():
        L.append(f"| [range_hot] | {c.split('_')[0]}, 1.62 V, 85 C, {'high' if c == 'ss_cold' else 'low'} R and C | "
                 + " | ".join(f"{g3(r[s][0])} / {r[s][1]:.0f}" for s in EXTREMES) + " |")
    low = [("ss_cold", rng["ss_cold"])] if "ss_cold" in rng else []
    low += [(f"{c.split('_')[0]} at 1.62 V, 85 C", r) for c, r in hot.items()]
    if low:
        L += ["", "At 1.62 V the range bottoms' full scale moves OUT by " + "; ".join(
            f"{min(r[(hs, 0.1)][1] for hs in RANGES):.0f} to {max(r[(hs, 0.1)][1] for hs in RANGES):.0f} mV ({w})"
            for w, r in low) + " of the 300 mV. The 100 mV step at 1.62 V and 85 C, at other crossings, is in the "
            "crossings' summary below."]
    L += [""]

    L += ["## Transimpedance against the bias current", "",
          "benches/tzbias.sp: the ac bench with IBIAS at 9, 10 and 11 uA. By the law TZ moves +0.92 dB at 9 uA "
          "and -0.83 dB at 11 uA.", "", f"[settings] tzbias bench, {short}.", "",
          "| corner | range | VCTRL (V) | TZ at 9 / 10 / 11 uA (dBOhm) | change at 9 / 11 uA (dB) | bandwidth at 9 / 10 / 11 uA (MHz) |",
          "|---|---|---|---|---|---|"]
    for c in corners:
        for hs, v in EXTREMES:
            b = tzb[(c, hs, v)]
            L.append(f"| {c} | hs={hs} | {v} | " + " / ".join(f2(b[('tz_dbohm', n)]) for n in IBIAS_UA) + " | "
                     f"{b[('tz_dbohm', 9)] - b[('tz_dbohm', 10)]:+.2f} / {b[('tz_dbohm', 11)] - b[('tz_dbohm', 10)]:+.2f} | "
                     + " / ".join(f"{b[('bw_mhz', n)]:.1f}" for n in IBIAS_UA) + " |")
    L += [""]

    L += ["## Power", "", f"[W] power bench (benches/power.sp, a transient after a supply ramp; every bench source "
          f"that delivers power), {short}. Power with no photocurrent; the supply also delivers the photocurrent "
          "and its copies, so power rises with light.", "", "| corner | range | VCTRL (V) | power (uW) |", "|---|---|---|---|"]
    for c in [c for c in corners if c == "tt"]:          # the power row holds at tt only
        for hs, v in EXTREMES:
            d = run.run("power", c, hs=hs, vctrl=v)
            L.append(f"| {c} | hs={hs} | {v} | {need(figures(d / 'run.log'), 'power_uw', d / 'run.log'):.1f} |")
    L += [""]

    L += ["## Every row of the whole run", "",
          f"[W] least and greatest value of each row over its corners, settings and samples, from "
          f"{run.root.relative_to(ROOT) if run.root.is_relative_to(ROOT) else run.root}/spec/values.csv; signoff's own "
          "table (spec/table.md) judges them against their limits. Rows on transistors, " + words + ".", "",
          "| row | least | where | greatest | where | unit |", "|---|---|---|---|---|---|"]
    seen = []
    for r in table:
        if r["row"] not in seen:
            seen.append(r["row"])
    for name in seen:
        lo, wlo, _ = worst(table, name, min)
        hi, whi, _ = worst(table, name, max)
        unit = next(r["unit"] for r in table if r["row"] == name)
        cells = [f"{lo:.4g}", f"{hi:.4g}"]
        if name in OVERLAP_ROWS and "tt" in (wlo, whi):           # the note after the first tt figure
            k = (wlo, whi).index("tt")
            cells[k] += (" (from 100 mV steps read 0.5 us after the edge; the small-signal TZ table gives "
                         f"{small_signal_overlap(ac['tz_dbohm'], 'tt'):.2f} dB at tt)")
        L.append(f"| {name} | {cells[0]} | {wlo} | {cells[1]} | {whi} | {unit} |")
    L += [""]

    L += ["## The model's agreement", "",
          "The model bench (benches/model.py, model/dahtia.va) of [W]: tz_err_db, the largest |model - transistors| "
          "transimpedance across the control sweep in both ranges (dB), with the parameters that the bench fits "
          "from that corner's block runs (row model); tz_err_default_db, the same with the file's own default "
          f"parameters, the {MODEL_DEFAULT_CORNER} fit that `make model-defaults` writes into it (row model_defaults, "
          f"run at {MODEL_DEFAULT_CORNER} only); and delay_var_ns, the spread of the model's 50% step delay over the "
          "settings (ns). At the other corners the model's parameters come from benches/model.py's block runs at "
          "that corner. Figures from the model, against transistors.", "",
          "| corner | tz_err_db, fitted | tz_err_default_db, the file's defaults | delay_var_ns | bench |",
          "|---|---|---|---|---|"] + model_lines(run, corners) + [""]

    L += ["## Records outside the sign-off", "",
          f"[docs/mismatch300.md](mismatch300.md), a record beside the mismatch rows, made by {m300[0]}.",
          ""] + m300[1] + ["",
          f"[docs/crossings.md](crossings.md), made by {cross[0]} The benches at the crossings of process, 1.62 V, "
          "temperature and R outside the locked corners; per crossing the worst of each bench's settings that a "
          "column names (THD at the range bottoms at 100 mVpp judged by the page's mark; at 300 mVpp recorded "
          "only).", ""] + cross[1] + [""]

    L += ["## Layout of the core", "",
          "The drawn core (layout/core.tcl, Magic); docs/img/core_layout.png is drawn by `make layout-png` from "
          "its GDS (KLayout), not by this script.", "", "![layout of the core](img/core_layout.png)", ""]

    plot_tz_bw(ac, corners, img)
    plot_ac(run, corners, img)
    if "tt" in corners:
        plot_step(run, img)
        plot_noise(nz, img)
        plot_psrr(sims["settings"], img)
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="docs/datasheet.md and its plots from the whole run and the datasheet's sims")
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "dahtia"), help="the whole run's folder")
    ap.add_argument("--run-command", default=RUN_COMMAND, help="the command that made --run (named on the page)")
    ap.add_argument("--sims", default=str(ROOT / "build" / "datasheet"), help="the folder of SIM_COMMANDS' --out folders")
    ap.add_argument("--docs", default=str(ROOT / "docs"), help="where mismatch300.md and crossings.md are")
    ap.add_argument("--doc", default=str(ROOT / "docs" / "datasheet.md"), help="the page to write")
    ap.add_argument("--img", default=str(ROOT / "docs" / "img"), help="the plots' folder (holds core_layout.png)")
    ap.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas (a partial page says so)")
    ap.add_argument("--allow-stale", action="store_true", help="write the page although sources changed after a run")
    args = ap.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    if not corners or any(c not in CORNERS for c in corners):
        raise DatasheetError(f"--corners: give some of {', '.join(CORNERS)}")
    corners = [c for c in CORNERS if c in corners]
    run = Tree(Path(args.run), args.run_command)
    sims = {k: Tree(Path(args.sims) / k, cmd) for k, cmd in SIM_COMMANDS.items()}
    stale = stale_sources([run, *sims.values()])
    if stale and not args.allow_stale:
        raise DatasheetError(f"{len(stale)} source files changed after the runs (e.g. {', '.join(stale[:5])}): "
                             "rerun them, or give --allow-stale and the page says so")
    try:
        commit = git_commit_label(ROOT)
    except MeasureError as exc:
        raise DatasheetError(str(exc)) from None
    img = Path(args.img)
    img.mkdir(parents=True, exist_ok=True)
    page = make_page(run, sims, Path(args.docs), img, corners, commit, stale)
    Path(args.doc).write_text(page)
    print(f"wrote {args.doc} and its plots in {img}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
