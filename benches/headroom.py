#!/usr/bin/env python3
"""headroom: how far each current source and cascode of the receiver sits from triode (design review 9).

Run by signoff as a command bench, once per corner and setting, from the project root, with
$SIGNOFF_DIR, $SIGNOFF_HEADER (kit models at the corner), $SIGNOFF_NETLIST (the leaf cells listed
in the bench's `cell`), $SIGNOFF_VDD, $SIGNOFF_HS and $SIGNOFF_VCTRL set::

    .venv/bin/python benches/headroom.py

The core is taken from its schematic, build/core.spice (written by `make` from cells/core.sch), and
not from $SIGNOFF_NETLIST: once the core is drawn, signoff hands over its extracted netlist, whose
devices are renumbered, so the probes below could not name them. The extraction is capacitance only,
so the operating point, all that this bench reads, is the schematic's. The bench's `cell` list holds
every other leaf. Every figure here is from the schematic, and the output says so.

One ngspice run: the whole receiver in the ac bench's conditions (photodiode = current source out of
IN with 1 pF and 100 MOhm, dark; VREF 0.9 V and VCTRL through 10 kOhm; IBIAS 10 uA from VDD; RANGE
through 1 kOhm; OUT into 200 fF), an operating point, then VDS and VDSAT of every device in DEVICES
(ngspice prints both type-scaled, positive for an NMOS and a PMOS alike). Prints, for each device, a
line ``# cell device ...`` and then ``headroom_mv = |VDS| - |VDSAT|`` in mV; last ``m7_triode_mv =
VDSAT - VDS`` of the core's M7 (positive: M7 in triode, as the law needs). Exits non-zero, with no figure, when a listed device is not in its
cell, ngspice fails, or a printed value is missing or garbled.
"""

from __future__ import annotations

import fnmatch
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from measure_common import MeasureError, format_figure, print_info, run_cli, run_ngspice  # noqa: E402

# The devices that carry signal or bias as current sources or cascodes: cell, instance names as in
# the schematic (shell patterns: MX[0-4] is MX0 to MX4; each entry must match at least one device),
# and what they are. Edit this table when a leaf's devices are renamed.
DEVICES = """
cci1   MX[0-4] MXc[0-4]     X source legs and their cascodes
cci1   MZ[0-4] MZc[0-4]     Z source legs and their cascodes
cci1   MR[0-4] MRc[0-4]     ZR source legs and their cascodes
cci1   MT[0-3] MTc[0-3]     range top-up sources and their cascodes
cci1   MRss MRs             ZR reference sink and its cascode
cci1   Ms Msc               X sink and its cascode
cci1   Mt                   the Miller stage's tail
core   M9 M18 M9r           follower sources (main, replica, VC1 reference)
core   Mpo Mpt Msk          the neutralizer's copies into D7 and D16, and its bias sink
cci2r  Mnl                  the PL line's sink
cci2   Mg                   regulated common gate (all of M7's current)
cci2   Mta Ma1 Ma2 Mm2      fast pair: tail, pair, mirror output
cci2   Mpz                  Z copy
cci2   Ms Mzs               standing-current sinks at R and at Z
cci2   Mot Mo1 Mo2 Mo4      slow pair: tail, pair, mirror output
cci2   Mxt Mx1 Mx2          trim pair: tail and pair
cci2r  Mc                   X follower device
cci2r  MF                   follower source
cci2r  Mp                   X source
cci2r  Mpz                  Z copy into node R
cci2r  Mot                  DC loop tail
cvc    MI0 MbI              I0 source and its bias copy
cvc    Mt Mtc1 Mtc2         tracking source and its copies
fvf    MI                   follower source
fvf    M2                   output sink
bias   M1 M3 M5             mirror outputs (PB, PC, NC)
dkp    Mpe Mpy              servo reference source and its mirror output
"""
M7 = ("core", "M7")
SCHEMATIC_CELL = "core"          # taken from build/core.spice, never from $SIGNOFF_NETLIST
CORE = ROOT / "build" / f"{SCHEMATIC_CELL}.spice"
TOP = ROOT / "netlist" / "dahtia.spice"
SIM_TIMEOUT = 300
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]

FIXTURE = """Vdd   VDD 0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s VREF 10k
Vctl  vctl_s 0 {vctrl}
Rctl  vctl_s VCTRL 10k
Ib    VDD IBIAS 10u
Vrg   rg_s 0 {vrange}
Rrg   rg_s RANGE 1k
Ipd   IN 0 dc 0
Cpd   IN 0 1p
Rpd   IN 0 100meg
Cl    OUT 0 200f
xdut VDD 0 IN VREF VCTRL IBIAS RANGE OUT dahtia
"""


@dataclass
class Device:
    cell: str
    name: str          # as in the schematic, e.g. XMp
    model: str         # e.g. sky130_fd_pr__pfet_01v8_lvt
    what: str
    probe: str = ""    # ngspice's name of the BSIM device

    @property
    def pmos(self) -> bool:
        return "pfet" in self.model


def parse_table(text: str) -> list[tuple[str, list[str], str]]:
    """(cell, [patterns], description) for each line of the table."""
    rows = []
    for lineno, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = re.match(r"^(\w+)\s+((?:M[\w\[\]\-]*\s+)+)(\S.*)$", line.strip() + " ")
        if not m:
            raise MeasureError(f"device table, line {lineno}: {line!r} is not 'cell devices... description'")
        rows.append((m.group(1), m.group(2).split(), m.group(3).strip()))
    if not rows:
        raise MeasureError("the device table is empty")
    return rows


def subckt_devices(text: str, cell: str) -> dict[str, str]:
    """Instance name -> model of the X/M devices of `.subckt cell` in a netlist text."""
    joined = re.sub(r"\n\+", " ", text)
    body = None
    for m in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", joined, re.M | re.S | re.I):
        if m.group(1).lower() == cell.lower():
            if body is not None:
                raise MeasureError(f"two .subckt {cell} in the netlist")
            body = m.group(2)
    if body is None:
        raise MeasureError(f"no .subckt {cell} in the netlist")
    out = {}
    for line in body.splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "xX" and re.match(r"sky130_fd_pr__[np]fet", tok[5]):
            out[tok[0]] = tok[5]
    return out


def instances(top_text: str) -> dict[str, str]:
    """Cell -> instance name inside dahtia_open, from netlist/dahtia.spice; one instance a cell."""
    joined = re.sub(r"\n\+", " ", top_text)
    m = re.search(r"^\.subckt\s+dahtia_open\b[^\n]*\n(.*?)^\.ends\b", joined, re.M | re.S | re.I)
    if not m:
        raise MeasureError("netlist/dahtia.spice has no .subckt dahtia_open")
    out: dict[str, str] = {}
    for line in m.group(1).splitlines():
        tok = line.split()
        if tok and tok[0][0] in "xX":
            cell = tok[-1]
            if cell in out:
                raise MeasureError(f"cell {cell} has two instances in dahtia_open: a probe could not tell them apart")
            out[cell] = tok[0]
    return out


def select(table, netlists: dict[str, str], insts: dict[str, str]) -> list[Device]:
    """The devices of the table, in its order, each with its probe name."""
    devices = []
    seen = set()
    for cell, patterns, what in table:
        if cell not in netlists:
            raise MeasureError(f"device table names cell {cell}, which no netlist holds")
        if cell not in insts:
            raise MeasureError(f"cell {cell} is not instantiated in dahtia_open")
        have = subckt_devices(netlists[cell], cell)
        for pat in patterns:
            hits = [n for n in have if fnmatch.fnmatchcase(n.lower(), "x" + pat.lower())]
            if not hits:
                raise MeasureError(f"device table: no device {pat} in cell {cell} (it has {', '.join(sorted(have))})")
            for n in hits:
                if (cell, n) in seen:
                    raise MeasureError(f"device table: {cell} {n} is listed twice")
                seen.add((cell, n))
                model = have[n]
                probe = f"@m.xdut.xo.{insts[cell]}.{n}.m{model}".lower()
                devices.append(Device(cell, n, model, what, probe))
    return devices


def deck(header: str, netlist: str, core: str, vdd: float, hs: int, vctrl: float,
         devices: list[Device]) -> str:
    lines = [f"* headroom: hs={hs} vctrl={vctrl}, core from its schematic ({core})",
             f".include {header}", f".include {netlist}", f".include {core}",
             f".include {TOP}",
             FIXTURE.format(vdd=vdd, vctrl=vctrl, vrange=hs * vdd),
             ".control", "set num_threads=1", "op"]
    for k, d in enumerate(devices):
        lines += [f"let vds_{k} = {d.probe}[vds]", f"let vdsat_{k} = {d.probe}[vdsat]",
                  f'echo "dev {k} $&vds_{k} $&vdsat_{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


def parse_values(stdout: str, n: int) -> list[tuple[float, float]]:
    """The 'dev K VDS VDSAT' lines: exactly K = 0..n-1, once each, two plain numbers each."""
    vals: dict[int, tuple[float, float]] = {}
    for line in stdout.splitlines():
        if not line.startswith("dev "):
            continue
        m = re.fullmatch(rf"dev (\d+) ({_NUM}) ({_NUM})\s*", line)
        if not m:
            raise MeasureError(f"garbled device line: {line!r}")
        k = int(m.group(1))
        if k in vals:
            raise MeasureError(f"device line {k} printed twice")
        vals[k] = (float(m.group(2)), float(m.group(3)))
    if sorted(vals) != list(range(n)):
        missing = sorted(set(range(n)) - set(vals))
        raise MeasureError(f"device lines {missing[:10]} missing ({len(vals)} of {n} printed)")
    return [vals[k] for k in range(n)]


def headroom_mv(device: Device, vds: float, vdsat: float) -> float:
    """|VDS| - |VDSAT| in mV.

    ngspice prints BSIM4's VDS and VDSAT scaled by the device's type, positive for an NMOS and a PMOS
    alike in forward operation (a PMOS with its source at 1.8 V and its drain at 1.32 V prints vds =
    0.478). A negative VDS means the device conducts from its schematic source to its drain (terminals
    swapped, or a source pushed the wrong way): an error, never a headroom."""
    if vds < -1e-6 or vdsat < -1e-6:
        raise MeasureError(f"{device.cell} {device.name}: VDS {vds:.4g} V, VDSAT {vdsat:.4g} V: the device runs "
                           "reversed (source and drain swapped?)")
    return 1e3 * (abs(vds) - abs(vdsat))


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set: run this bench through signoff (its rows give hs and vctrl)")
    return value


def report(devices: list[Device], values, m7: Device, m7_values) -> list[str]:
    """The output lines: a comment and a figure per device, then m7_triode_mv."""
    if len(devices) != len(values):
        raise MeasureError(f"{len(values)} values for {len(devices)} devices")
    out = []
    for d, (vds, vdsat) in zip(devices, values):
        out.append(f"# {d.cell} {d.name[1:]} ({d.what}; {d.model.replace('sky130_fd_pr__', '')}): "
                   f"|VDS| {abs(vds):.4f} V, |VDSAT| {abs(vdsat):.4f} V")
        out.append(format_figure("headroom_mv", headroom_mv(d, vds, vdsat)))
    if m7.pmos:
        raise MeasureError(f"{m7.cell} {m7.name} is expected to be an NMOS")
    vds, vdsat = m7_values
    headroom_mv(m7, vds, vdsat)   # the sign check
    out.append(f"# {m7.cell} {m7.name[1:]} ({m7.what}): VDS {vds:.4f} V, VDSAT {vdsat:.4f} V")
    out.append(format_figure("m7_triode_mv", 1e3 * (vdsat - vds)))
    return out


def shown(path: Path) -> str:
    """A path as the project names it (relative to its root where it lies inside)."""
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


def plan(leaf_text: str, core_text: str, top_text: str, table_text: str):
    """The devices of the table and the core's M7, from the leaf netlists and the level above."""
    if re.search(rf"^\.subckt\s+{SCHEMATIC_CELL}\b", leaf_text, re.M | re.I):
        raise MeasureError(f"$SIGNOFF_NETLIST holds {SCHEMATIC_CELL}: drop it from the bench's cell list, "
                           f"this bench takes it from {shown(CORE)}")
    netlists = {c: leaf_text for c in re.findall(r"^\.subckt\s+(\S+)", leaf_text, re.M | re.I)}
    netlists[SCHEMATIC_CELL] = core_text
    insts = instances(top_text)
    devices = select(parse_table(table_text), netlists, insts)
    m7 = select([(M7[0], [M7[1]], "triode pair, VDS = VC2")], netlists, insts)[0]
    return devices, m7


def main(argv=None) -> int:
    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    hs = int(float(env("SIGNOFF_HS")))
    vctrl = float(env("SIGNOFF_VCTRL"))
    for p in (header, netlist, CORE, TOP):
        if not Path(p).is_file():
            raise MeasureError(f"{p}: not found (run make first)")
    devices, m7 = plan(Path(netlist).read_text(), CORE.read_text(), TOP.read_text(), DEVICES)

    work = run_dir / "headroom"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    path = work / "op.sp"
    path.write_text(deck(header, netlist, str(CORE), vdd, hs, vctrl, devices + [m7]))
    values = parse_values(run_ngspice(path, SIM_TIMEOUT), len(devices) + 1)
    print_info(f"operating point of the schematic (core from {shown(CORE)}, the other leaves from "
               f"$SIGNOFF_NETLIST), hs = {hs}, vctrl = {vctrl}, vdd = {vdd}; {len(devices)} devices")
    for line in report(devices, values[:-1], m7, values[-1]):
        print(line)
    return 0


if __name__ == "__main__":
    run_cli(main)
