#!/usr/bin/env python3
"""Summary of the 300-sample mismatch runs (`make mismatch300`) for docs/mismatch300.md.

usage: mismatch300.py --samples N --out docs/mismatch300.md CORNER=DIR [CORNER=DIR ...]

Each DIR is the --out folder of one `signoff sim signoff/dahtia.toml mismatch --corner CORNER --samples N`
at one or more settings: the top setting (--at hs=1 --at vctrl=1.0) or the range bottoms (--at hs=0,1
--at vctrl=0.1). Each setting belongs to the one row of tz_dev_db whose own settings hold it (ROWS:
mismatch_tz at the top, mismatch_tz_bottom at the bottoms; a setting that no row, or two, hold fails).
Read from DIR:

* spec/values.csv (signoff's table of judged values): that row's tz_dev_db, one value per sample
  ("CORNER hs=.. vctrl=.. sample K"), and the netlist it was judged on;
* spec/mismatch/CORNER_SETTING_sample_K/run.log: the bench's printed d7_offset_mv and tz_dev_db of
  sample K, which must agree with signoff's value.

Per corner and setting: samples; runs with no value (a folder without a judged value: the run was
voided); dead samples (tz_dev_db below -20 dB, or |d7_offset_mv| above 50 mV); the count outside the
row's bounds; min, max and sigma of tz_dev_db; sigma of d7_offset_mv (sigma over the samples, n - 1, as
signoff's statistic). Writes the Markdown page with the commit it was run on. Fails (exit 2, no page) on
a missing folder or file, a garbled or duplicated value, a sample count other than N, a setting given
twice, or values of more than one netlist kind in a folder.
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from measure_common import MeasureError, git_commit_label  # noqa: E402
CONFIG = ROOT / "signoff" / "dahtia.toml"
with open(CONFIG, "rb") as _f:
    _CONF = tomllib.load(_f)
with open(ROOT / _CONF["include"], "rb") as _f:
    _LIMITS = tomllib.load(_f)
# the rows of each sample's tz_dev_db, each at its own settings
ROWS = {s["name"]: s for s in _LIMITS.get("spec", []) + _CONF.get("spec", [])
        if s["name"] in ("mismatch_tz", "mismatch_tz_bottom")}
DEAD_TZ_DB = -20.0
DEAD_D7_MV = 50.0
_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_WHERE = re.compile(r"^(\S+) (.*) sample (\d+)$")


class SummaryError(Exception):
    pass


@dataclass
class Corner:
    """One corner at one setting: the samples of its row."""
    name: str
    setting: str
    netlist: str
    row: str = "mismatch_tz"
    tz: dict[int, float] = field(default_factory=dict)      # sample -> tz_dev_db (signoff's)
    d7: dict[int, float] = field(default_factory=dict)      # sample -> d7_offset_mv
    no_value: list[int] = field(default_factory=list)

    @property
    def samples(self) -> int:
        return len(self.tz) + len(self.no_value)

    def dead(self) -> list[int]:
        return sorted(k for k in self.tz if self.tz[k] < DEAD_TZ_DB or abs(self.d7[k]) > DEAD_D7_MV)

    @property
    def bounds(self) -> tuple[float, float]:
        r = ROWS[self.row]
        return float(r["min"]), float(r["max"])

    def outside(self) -> list[int]:
        lo, hi = self.bounds
        return sorted(k for k in self.tz if not lo <= self.tz[k] <= hi)


def sigma(values) -> float:
    v = list(values)
    if len(v) < 2:
        raise SummaryError("a sigma needs at least two samples")
    m = sum(v) / len(v)
    return math.sqrt(sum((x - m) ** 2 for x in v) / (len(v) - 1))


def printed(log: Path, name: str) -> float:
    """The one value printed as 'name = number' in a run log."""
    if not log.is_file():
        raise SummaryError(f"{log}: not found")
    hits = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.M)
    if len(hits) != 1:
        raise SummaryError(f"{log}: {len(hits)} lines '{name} = ...' where one was expected")
    if not re.fullmatch(_NUM, hits[0]):
        raise SummaryError(f"{log}: {name} = {hits[0]!r} is not a number")
    return float(hits[0])


def parse_setting(text: str) -> dict[str, float]:
    """'hs=0.0 vctrl=0.1' as signoff's table writes a setting."""
    out = {}
    for part in text.split():
        key, _, value = part.partition("=")
        if not key or not re.fullmatch(_NUM, value):
            raise SummaryError(f"setting {text!r}: {part!r} is not NAME=NUMBER")
        out[key] = float(value)
    return out


def row_of(setting: str) -> str:
    """The one row of ROWS whose own settings hold this one."""
    have = parse_setting(setting)
    hits = []
    for name, r in ROWS.items():
        at = r.get("at", {})
        if all(key in have and any(abs(float(a) - have[key]) < 1e-9 for a in (v if isinstance(v, list) else [v]))
               for key, v in at.items()):
            hits.append(name)
    if len(hits) != 1:
        raise SummaryError(f"setting {setting}: held by {len(hits)} of the rows {', '.join(ROWS)}, where one was "
                           "expected")
    return hits[0]


def read_runs(name: str, folder: Path, samples: int) -> list[Corner]:
    """Every setting of one signoff sim folder at one corner, each with its row's values."""
    values = folder / "spec" / "values.csv"
    runs = folder / "spec" / "mismatch"
    if not values.is_file():
        raise SummaryError(f"{values}: not found (did signoff sim run into {folder}?)")
    if not runs.is_dir():
        raise SummaryError(f"{runs}: not found")
    rows: dict[str, list[dict]] = {}
    with values.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise SummaryError(f"{values}: not signoff's table (columns row, where, value, netlist)")
        for rec in reader:
            if rec["row"] in ROWS:
                rows.setdefault(rec["row"], []).append(rec)
    # setting -> sample -> value, of the row that holds the setting
    tz: dict[str, dict[int, float]] = {}
    netlists = set()
    for row, recs in rows.items():
        for rec in recs:
            m = _WHERE.match(rec["where"] or "")
            if not m or m.group(1) != name:
                raise SummaryError(f"{values}: {row} at {rec['where']!r} is not a sample of corner {name}")
            setting, k = m.group(2), int(m.group(3))
            if row_of(setting) != row:
                continue            # signoff judges every row at the settings of the run
            got = tz.setdefault(setting, {})
            if k in got:
                raise SummaryError(f"{values}: {row} at {setting} sample {k} twice")
            if not re.fullmatch(_NUM, rec["value"] or ""):
                raise SummaryError(f"{values}: {row} at {setting} sample {k}: {rec['value']!r} is not a number")
            got[k] = float(rec["value"])
            netlists.add(rec["netlist"])
    if not tz:
        raise SummaryError(f"{values}: no value of {' or '.join(ROWS)} at a setting of its own")
    if len(netlists) != 1:
        raise SummaryError(f"{values}: values on the netlists {sorted(netlists)}: one expected")
    folders: dict[str, dict[int, Path]] = {}
    for d in runs.iterdir():
        m = re.fullmatch(rf"{re.escape(name)}_(.*)_sample_(\d+)", d.name)
        if d.is_dir() and m:
            k = int(m.group(2))
            got = folders.setdefault(m.group(1), {})
            if k in got:
                raise SummaryError(f"{runs}: two run folders of sample {k} at {m.group(1)}")
            got[k] = d
    keyed = {s.replace("=", "_").replace(" ", "_"): s for s in tz}
    if set(folders) != set(keyed):
        raise SummaryError(f"{runs}: run folders of the settings {sorted(folders)}, where values.csv has "
                           f"{sorted(keyed)}")
    netlist = netlists.pop()
    # signoff's table says "schematic" while any leaf is; a drawn leaf's extraction sits in netlists/
    # as CELL.spice, beside the others' CELL.schematic.spice
    drawn = sorted(p.name[:-len(".spice")] for p in (folder / "netlists").glob("*.spice")
                   if not p.name.endswith(".schematic.spice"))
    if drawn:
        netlist = f"{netlist}, with {', '.join(drawn)} extracted from its layout"
    out = []
    for key in sorted(keyed, key=lambda x: (list(ROWS).index(row_of(keyed[x])), x)):
        setting, runs_of = keyed[key], folders[key]
        if sorted(runs_of) != list(range(1, samples + 1)):
            raise SummaryError(f"{runs}: run folders of samples {min(runs_of)} to {max(runs_of)} ({len(runs_of)}) "
                               f"at {setting}, where 1 to {samples} were expected")
        if not set(tz[setting]) <= set(runs_of):
            raise SummaryError(f"{values}: values of samples with no run folder at {setting}: "
                               f"{sorted(set(tz[setting]) - set(runs_of))[:10]}")
        c = Corner(name, setting, netlist, row_of(setting))
        for k in sorted(runs_of):
            if k not in tz[setting]:
                c.no_value.append(k)
                continue
            log = runs_of[k] / "run.log"
            own = printed(log, "tz_dev_db")
            if abs(own - tz[setting][k]) > 1e-4 * max(1.0, abs(own)):
                raise SummaryError(f"{log}: tz_dev_db = {own} but signoff judged {tz[setting][k]}")
            c.tz[k] = tz[setting][k]
            c.d7[k] = printed(log, "d7_offset_mv")
        if len(c.tz) < 2:
            raise SummaryError(f"corner {name} at {setting}: {len(c.tz)} samples with a value")
        out.append(c)
    return out


def commit() -> str:
    try:
        return git_commit_label(ROOT)
    except MeasureError as exc:
        raise SummaryError(f"{exc}") from None


def listing(c: Corner, keys) -> str:
    return ", ".join(f"{k} ({c.tz[k]:+.2f} dB, D7 {c.d7[k]:+.1f} mV)" for k in keys) or "none"


SIM = "signoff sim signoff/dahtia.toml mismatch --corner CORNER --samples {n}"
AT = {"mismatch_tz": "--at hs=1 --at vctrl=1.0", "mismatch_tz_bottom": "--at hs=0,1 --at vctrl=0.1"}


def outside_head(corners: list[Corner]) -> str:
    """The column of the count outside the bounds: named by them where every row has the same, as +-X."""
    bounds = {c.bounds for c in corners}
    if len(bounds) == 1:
        lo, hi = bounds.pop()
        if lo == -hi:
            return f"outside +-{hi:g} dB"
    return "outside the row's bounds"


def page(corners: list[Corner], samples: int, made_on: str) -> str:
    kinds = {c.netlist for c in corners}
    rows = [r for r in ROWS if any(c.row == r for c in corners)]
    names = list(dict.fromkeys(c.name for c in corners))
    where = {"mismatch_tz": "the top setting", "mismatch_tz_bottom": "the range bottoms"}
    out = [
        f"# Mismatch at {' and at '.join(where.get(r, r) for r in rows)}, {samples} samples",
        "",
        "Made by `make mismatch300` (tools/mismatch300.py): "
        + "; ".join(f"`{SIM.format(n=samples)} {AT[r]}` ({r})" for r in rows)
        + f", one fixed seed a sample, at {' and '.join(names)}, on commit {made_on}. Netlist: "
        f"**{' and '.join(sorted(kinds))}**"
        + (" (the leaf schematics with estimated wire loads; no layout)." if kinds == {"schematic"} else "."),
        "",
        f"A record, not a row: the rows hold 40 samples, at ss_cold only. Dead: tz_dev_db below {DEAD_TZ_DB:g} dB "
        f"or D7 more than {DEAD_D7_MV:g} mV off VC2. tz_dev_db is the sample's transimpedance less the "
        "mismatch-free value of the same run; outside: beyond the bounds of the row that holds the setting; "
        "d7_offset_mv is V(D7) - V(VC2) in the dark; sigma over the samples (n - 1).",
        "",
        f"| corner | setting | row (bounds) | samples | no value | dead | {outside_head(corners)} | tz_dev_db min | max "
        "| sigma | d7_offset_mv sigma |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        tz = list(c.tz.values())
        lo, hi = c.bounds
        out.append(f"| {c.name} | {c.setting} | {c.row} ({lo:+g} to {hi:+g} dB) | {c.samples} | "
                   f"{len(c.no_value)} | {len(c.dead())} | {len(c.outside())} | {min(tz):+.2f} dB | "
                   f"{max(tz):+.2f} dB | {sigma(tz):.2f} dB | {sigma(c.d7.values()):.2f} mV |")
    out.append("")
    for c in corners:
        lo, hi = c.bounds
        out += [f"{c.name} {c.setting}: dead samples: {listing(c, c.dead())}.",
                "",
                f"{c.name} {c.setting}: outside {lo:+g} to {hi:+g} dB: {listing(c, c.outside())}.",
                ""]
        if c.no_value:
            out += [f"{c.name} {c.setting}: runs with no value (voided by signoff): samples "
                    f"{', '.join(map(str, c.no_value))}.", ""]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="summary of the 300-sample mismatch runs")
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--out", required=True, help="the Markdown page to write")
    ap.add_argument("--commit", default=None,
                    help="what the runs were made on, when not this work tree's commit (a copy of the tree)")
    ap.add_argument("runs", nargs="+", metavar="CORNER=DIR")
    args = ap.parse_args(argv)
    try:
        corners: list[Corner] = []
        for item in args.runs:
            if "=" not in item:
                raise SummaryError(f"{item!r}: expected CORNER=DIR")
            name, folder = item.split("=", 1)
            for c in read_runs(name, Path(folder), args.samples):
                if any((c.name, c.setting) == (d.name, d.setting) for d in corners):
                    raise SummaryError(f"{c.name} at {c.setting}: given twice ({folder})")
                corners.append(c)
        text = page(corners, args.samples, args.commit or commit())
    except SummaryError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
