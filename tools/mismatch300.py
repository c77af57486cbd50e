#!/usr/bin/env python3
"""Summary of the 300-sample mismatch runs (`make mismatch300`) for docs/mismatch300.md.

usage: mismatch300.py --samples N --out docs/mismatch300.md CORNER=DIR [CORNER=DIR ...]

Each DIR is the --out folder of one `signoff sim signoff/dahtia.toml mismatch --corner CORNER
--samples N --at hs=1 --at vctrl=1.0`. Read from it:

* spec/values.csv (signoff's table of judged values): the row mismatch_tz, one value of tz_dev_db
  per sample ("CORNER hs=.. vctrl=.. sample K"), and the netlist it was judged on;
* spec/mismatch/CORNER_*_sample_K/run.log: the bench's printed d7_offset_mv and tz_dev_db of
  sample K, which must agree with signoff's value.

Per corner: samples; runs with no value (a folder without a judged value: the run was voided);
dead samples (tz_dev_db below -20 dB, or |d7_offset_mv| above 50 mV); the count outside +-1.5 dB;
min, max and sigma of tz_dev_db; sigma of d7_offset_mv (sigma over the samples, n - 1, as signoff's
statistic). Writes the Markdown page with the commit it was run on. Fails (exit 2, no page) on a
missing folder or file, a garbled or duplicated value, a sample count other than N, or values of
more than one setting or netlist kind.
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from measure_common import MeasureError, git_commit_label  # noqa: E402
ROW = "mismatch_tz"
DEAD_TZ_DB = -20.0
DEAD_D7_MV = 50.0
LIMIT_DB = 1.5
_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_WHERE = re.compile(r"^(\S+) (.*) sample (\d+)$")


class SummaryError(Exception):
    pass


@dataclass
class Corner:
    name: str
    setting: str
    netlist: str
    tz: dict[int, float] = field(default_factory=dict)      # sample -> tz_dev_db (signoff's)
    d7: dict[int, float] = field(default_factory=dict)      # sample -> d7_offset_mv
    no_value: list[int] = field(default_factory=list)

    @property
    def samples(self) -> int:
        return len(self.tz) + len(self.no_value)

    def dead(self) -> list[int]:
        return sorted(k for k in self.tz if self.tz[k] < DEAD_TZ_DB or abs(self.d7[k]) > DEAD_D7_MV)

    def outside(self) -> list[int]:
        return sorted(k for k in self.tz if abs(self.tz[k]) > LIMIT_DB)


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


def read_corner(name: str, folder: Path, samples: int) -> Corner:
    values = folder / "spec" / "values.csv"
    runs = folder / "spec" / "mismatch"
    if not values.is_file():
        raise SummaryError(f"{values}: not found (did signoff sim run into {folder}?)")
    if not runs.is_dir():
        raise SummaryError(f"{runs}: not found")
    settings, netlists, tz = set(), set(), {}
    with values.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise SummaryError(f"{values}: not signoff's table (columns row, where, value, netlist)")
        for rec in reader:
            if rec["row"] != ROW:
                continue
            m = _WHERE.match(rec["where"] or "")
            if not m or m.group(1) != name:
                raise SummaryError(f"{values}: {ROW} at {rec['where']!r} is not a sample of corner {name}")
            k = int(m.group(3))
            if k in tz:
                raise SummaryError(f"{values}: {ROW} sample {k} twice")
            if not re.fullmatch(_NUM, rec["value"] or ""):
                raise SummaryError(f"{values}: {ROW} sample {k}: {rec['value']!r} is not a number")
            tz[k] = float(rec["value"])
            settings.add(m.group(2))
            netlists.add(rec["netlist"])
    if len(settings) != 1 or len(netlists) != 1:
        raise SummaryError(f"{values}: {ROW} has settings {sorted(settings)} and netlists {sorted(netlists)}: "
                           "one of each expected")
    folders = {}
    for d in runs.iterdir():
        m = re.fullmatch(rf"{re.escape(name)}_.*_sample_(\d+)", d.name)
        if d.is_dir() and m:
            k = int(m.group(1))
            if k in folders:
                raise SummaryError(f"{runs}: two run folders of sample {k}")
            folders[k] = d
    if sorted(folders) != list(range(1, samples + 1)):
        raise SummaryError(f"{runs}: run folders of samples {min(folders, default=None)} to "
                           f"{max(folders, default=None)} ({len(folders)}), where 1 to {samples} were expected")
    if not set(tz) <= set(folders):
        raise SummaryError(f"{values}: values of samples with no run folder: {sorted(set(tz) - set(folders))[:10]}")
    netlist = netlists.pop()
    # signoff's table says "schematic" while any leaf is; a drawn leaf's extraction sits in netlists/
    # as CELL.spice, beside the others' CELL.schematic.spice
    drawn = sorted(p.name[:-len(".spice")] for p in (folder / "netlists").glob("*.spice")
                   if not p.name.endswith(".schematic.spice"))
    if drawn:
        netlist = f"{netlist}, with {', '.join(drawn)} extracted from its layout"
    c = Corner(name, settings.pop(), netlist)
    for k in sorted(folders):
        if k not in tz:
            c.no_value.append(k)
            continue
        log = folders[k] / "run.log"
        own = printed(log, "tz_dev_db")
        if abs(own - tz[k]) > 1e-4 * max(1.0, abs(own)):
            raise SummaryError(f"{log}: tz_dev_db = {own} but signoff judged {tz[k]}")
        c.tz[k] = tz[k]
        c.d7[k] = printed(log, "d7_offset_mv")
    if len(c.tz) < 2:
        raise SummaryError(f"corner {name}: {len(c.tz)} samples with a value")
    return c


def commit() -> str:
    try:
        return git_commit_label(ROOT)
    except MeasureError as exc:
        raise SummaryError(f"{exc}") from None


def listing(c: Corner, keys) -> str:
    return ", ".join(f"{k} ({c.tz[k]:+.2f} dB, D7 {c.d7[k]:+.1f} mV)" for k in keys) or "none"


def page(corners: list[Corner], samples: int, made_on: str) -> str:
    kinds = {c.netlist for c in corners}
    out = [
        f"# Mismatch at the top setting, {samples} samples",
        "",
        f"Made by `make mismatch300` (tools/mismatch300.py): `signoff sim signoff/dahtia.toml mismatch --corner "
        f"CORNER --samples {samples} --at hs=1 --at vctrl=1.0`, one fixed seed a sample, at "
        f"{' and '.join(c.name for c in corners)}, on commit {made_on}. Netlist: "
        f"**{' and '.join(sorted(kinds))}**"
        + (" (the leaf schematics with estimated wire loads; no layout)." if kinds == {"schematic"} else "."),
        "",
        f"A record, not a row: the locked rows hold 40 samples. Dead: tz_dev_db below {DEAD_TZ_DB:g} dB or D7 "
        f"more than {DEAD_D7_MV:g} mV off VC2. tz_dev_db is the sample's transimpedance less the mismatch-free "
        "value of the same run; d7_offset_mv is V(D7) - V(VC2) in the dark; sigma over the samples (n - 1).",
        "",
        "| corner | setting | samples | no value | dead | outside +-1.5 dB | tz_dev_db min | max | sigma "
        "| d7_offset_mv sigma |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in corners:
        tz = list(c.tz.values())
        out.append(f"| {c.name} | {c.setting} | {c.samples} | {len(c.no_value)} | {len(c.dead())} | "
                   f"{len(c.outside())} | {min(tz):+.2f} dB | {max(tz):+.2f} dB | {sigma(tz):.2f} dB | "
                   f"{sigma(c.d7.values()):.2f} mV |")
    out.append("")
    for c in corners:
        out += [f"{c.name}: dead samples: {listing(c, c.dead())}.",
                "",
                f"{c.name}: outside +-1.5 dB: {listing(c, c.outside())}.",
                ""]
        if c.no_value:
            out += [f"{c.name}: runs with no value (voided by signoff): samples "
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
        corners = []
        for item in args.runs:
            if "=" not in item:
                raise SummaryError(f"{item!r}: expected CORNER=DIR")
            name, folder = item.split("=", 1)
            corners.append(read_corner(name, Path(folder), args.samples))
        text = page(corners, args.samples, args.commit or commit())
    except SummaryError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
