"""Tests of benches/headroom.py (the headroom bench: |VDS| - |VDSAT| of the sources and cascodes)."""

from __future__ import annotations

import importlib.util
import os
import re
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
_spec = importlib.util.spec_from_file_location("headroom", ROOT / "benches" / "headroom.py")
hr = importlib.util.module_from_spec(_spec)
sys.modules["headroom"] = hr
_spec.loader.exec_module(hr)
MeasureError = hr.MeasureError

LEAVES = (CASES / "headroom_leaves.spice").read_text()
CORE = (CASES / "headroom_core.spice").read_text()
TOP = (CASES / "headroom_top.spice").read_text()
TABLE = """
src   MA[0-1] MAc     the source legs and their cascode
snk   Ms              the sink
core  M9              follower source
"""


def test_table_is_read():
    rows = hr.parse_table(TABLE)
    assert rows == [("src", ["MA[0-1]", "MAc"], "the source legs and their cascode"),
                    ("snk", ["Ms"], "the sink"), ("core", ["M9"], "follower source")]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "src\n", "src the sink\n"])
def test_a_garbled_or_empty_table_fails(text):
    with pytest.raises(MeasureError):
        hr.parse_table(text)


def test_devices_and_probes():
    devices, m7 = hr.plan(LEAVES, CORE, TOP, TABLE)
    got = [(d.cell, d.name, d.model, d.pmos) for d in devices]
    assert got == [("src", "XMA0", "sky130_fd_pr__pfet_01v8_lvt", True),
                   ("src", "XMA1", "sky130_fd_pr__pfet_01v8_lvt", True),
                   ("src", "XMAc", "sky130_fd_pr__pfet_01v8_lvt", True),
                   ("snk", "XMs", "sky130_fd_pr__nfet_01v8", False),
                   ("core", "XM9", "sky130_fd_pr__pfet_01v8_lvt", True)]
    assert devices[0].probe == "@m.xdut.xo.xsrc.xma0.msky130_fd_pr__pfet_01v8_lvt"
    assert devices[3].probe == "@m.xdut.xo.xsnk.xms.msky130_fd_pr__nfet_01v8"
    assert m7.probe == "@m.xdut.xo.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt"
    # the pattern MA[0-1] takes the two legs and not the cascode MAc; a resistor or capacitor is no device
    assert "XR1" not in [d.name for d in devices] and "XCc" not in [d.name for d in devices]


def test_the_deck_probes_every_device_and_prints_its_line():
    devices, m7 = hr.plan(LEAVES, CORE, TOP, TABLE)
    text = hr.deck("h.spice", "cells.spice", "core.spice", 1.62, 0, 0.1, devices + [m7])
    assert "Vdd   VDD 0 1.62" in text and "Vctl  vctl_s 0 0.1" in text and "Vrg   rg_s 0 0.0" in text
    for k, d in enumerate(devices + [m7]):
        assert f"let vds_{k} = {d.probe}[vds]" in text
        assert f"let vdsat_{k} = {d.probe}[vdsat]" in text
        assert f'echo "dev {k} $&vds_{k} $&vdsat_{k}"' in text


def test_a_renamed_device_fails_and_names_what_the_cell_has():
    with pytest.raises(MeasureError, match=r"no device Mq in cell snk \(it has XMs\)"):
        hr.plan(LEAVES, CORE, TOP, TABLE + "snk Mq  a device renamed away\n")


def test_a_device_listed_twice_fails():
    with pytest.raises(MeasureError, match="listed twice"):
        hr.plan(LEAVES, CORE, TOP, TABLE + "src MA0  again\n")


def test_a_cell_missing_from_the_netlists_or_the_top_fails():
    with pytest.raises(MeasureError, match="no netlist holds"):
        hr.plan(LEAVES, CORE, TOP, TABLE + "cvc MI0  a cell not in the netlists\n")
    top = TOP.replace("xsnk VDD VSS OUT NB\n+ snk\n", "")
    with pytest.raises(MeasureError, match="not instantiated"):
        hr.plan(LEAVES, CORE, top, TABLE)


def test_two_instances_of_a_cell_fail():
    top = TOP.replace("xcore VDD", "xsrc2 VDD VSS OUT PB src\nxcore VDD")
    with pytest.raises(MeasureError, match="two instances"):
        hr.plan(LEAVES, CORE, top, TABLE)


def test_a_core_in_the_signoff_netlist_is_refused():
    with pytest.raises(MeasureError, match="drop it from the bench's cell list"):
        hr.plan(LEAVES + CORE, CORE, TOP, TABLE)


def test_headroom_known_answers():
    n = hr.Device("snk", "XMs", "sky130_fd_pr__nfet_01v8", "sink")
    p = hr.Device("src", "XMA0", "sky130_fd_pr__pfet_01v8_lvt", "source")
    assert hr.headroom_mv(n, 0.30, 0.12) == pytest.approx(180.0)
    assert hr.headroom_mv(p, 0.478, 0.076) == pytest.approx(402.0)   # type-scaled: positive for a PMOS too
    assert hr.headroom_mv(n, 0.10, 0.18) == pytest.approx(-80.0)     # in triode: negative
    with pytest.raises(MeasureError, match="reversed"):
        hr.headroom_mv(p, -0.3, 0.1)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_values_are_read_by_index_in_any_order(order):
    lines = {0: "dev 0 0.5 0.1", 1: "dev 1 0.25 1.5e-01", 2: "dev 2 1.2e+00 2.5e-1"}
    out = "Circuit: x\n" + "\n".join(lines[k] for k in order) + "\nNote: done\n"
    assert hr.parse_values(out, 3) == [(0.5, 0.1), (0.25, 0.15), (1.2, 0.25)]


@pytest.mark.parametrize("text, message", [
    ("dev 0 0.5 0.1\ndev 2 0.5 0.1\n", "missing"),
    ("dev 0 0.5 0.1\ndev 1 0.5\ndev 2 0.5 0.1\n", "garbled"),
    ("dev 0 0.5 0.1\ndev 1 0.5 nan\ndev 2 0.5 0.1\n", "garbled"),
    ("dev 0 0.5 0.1\ndev 1 0.5 0.1\ndev 1 0.5 0.1\ndev 2 0.5 0.1\n", "twice"),
    ("", "missing"),
])
def test_missing_or_garbled_values_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        hr.parse_values(text, 3)


def test_report_prints_a_figure_after_each_device_line_and_m7_last():
    devices, m7 = hr.plan(LEAVES, CORE, TOP, TABLE)
    vals = [(0.5, 0.1), (0.5, 0.1), (0.9, 0.1), (0.04, 0.18), (0.8, 0.3)]
    out = hr.report(devices, vals, m7, (0.29, 0.41))
    figs = [(m.group(1), float(m.group(2))) for m in (re.match(r"^(\w+) = (\S+)$", l) for l in out) if m]
    assert figs == [("headroom_mv", 400.0), ("headroom_mv", 400.0), ("headroom_mv", 800.0),
                    ("headroom_mv", -140.0), ("headroom_mv", 500.0), ("m7_triode_mv", pytest.approx(120.0))]
    assert out[0].startswith("# src MA0 ") and out[6].startswith("# snk Ms ") and out[-2].startswith("# core M7 ")
    with pytest.raises(MeasureError, match="values for"):
        hr.report(devices, vals[:-1], m7, (0.29, 0.41))


# ---- the whole command, with a stand-in for ngspice that answers the deck's probes ----

FAKE = """#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
values = {values!r}
mode = {mode!r}
if mode == "error":
    print("Error: no such vector"); sys.exit(0)
for m in re.finditer(r'^let vds_(\\d+) = (\\S+)\\[vds\\]$', deck, re.M):
    k, probe = int(m.group(1)), m.group(2)
    if mode == "drop" and k == 1:
        continue
    vds, vdsat = values[probe]
    print(f"dev {{k}} {{vds}} {{vdsat}}")
"""


def fake_run(tmp_path, monkeypatch, values, mode="ok"):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text(FAKE.format(python=sys.executable, values=values, mode=mode))
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    leaves, core, top = tmp_path / "cells.spice", tmp_path / "core.spice", tmp_path / "top.spice"
    leaves.write_text(LEAVES)
    core.write_text(CORE)
    top.write_text(TOP)
    (tmp_path / "header.spice").write_text("* header\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(hr, "CORE", core)
    monkeypatch.setattr(hr, "TOP", top)
    monkeypatch.setattr(hr, "DEVICES", TABLE)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    for k, v in {"SIGNOFF_DIR": run, "SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": leaves,
                 "SIGNOFF_VDD": "1.8", "SIGNOFF_HS": "1", "SIGNOFF_VCTRL": "1.0"}.items():
        monkeypatch.setenv(k, str(v))
    return hr.main([])


VALUES = {
    "@m.xdut.xo.xsrc.xma0.msky130_fd_pr__pfet_01v8_lvt": (0.6, 0.2),
    "@m.xdut.xo.xsrc.xma1.msky130_fd_pr__pfet_01v8_lvt": (0.45, 0.2),
    "@m.xdut.xo.xsrc.xmac.msky130_fd_pr__pfet_01v8_lvt": (1.0, 0.1),
    "@m.xdut.xo.xsnk.xms.msky130_fd_pr__nfet_01v8": (0.21, 0.18),
    "@m.xdut.xo.xcore.xm9.msky130_fd_pr__pfet_01v8_lvt": (0.87, 0.26),
    "@m.xdut.xo.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt": (0.30, 0.25),
}


def test_main_with_a_stand_in_simulator(tmp_path, monkeypatch, capsys, tools):
    assert fake_run(tmp_path, monkeypatch, VALUES) == 0
    out = capsys.readouterr().out
    figs = tools.figures(out)
    assert figs == [("headroom_mv", 400.0), ("headroom_mv", 250.0), ("headroom_mv", 900.0),
                    ("headroom_mv", pytest.approx(30.0)), ("headroom_mv", pytest.approx(610.0)),
                    ("m7_triode_mv", pytest.approx(-50.0))]     # M7 saturated: the row fails
    assert "schematic" in out.splitlines()[0]
    deck = (tmp_path / "run" / "headroom" / "op.sp").read_text()
    assert f".include {tmp_path / 'core.spice'}" in deck and ".include " + str(tmp_path / "cells.spice") in deck


def test_main_fails_on_a_simulator_error(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="ngspice failed"):
        fake_run(tmp_path, monkeypatch, VALUES, mode="error")


def test_main_fails_on_a_missing_value(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="missing"):
        fake_run(tmp_path, monkeypatch, VALUES, mode="drop")


def test_main_needs_the_setting(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCTRL", raising=False)
    for k, v in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path, "SIGNOFF_NETLIST": tmp_path,
                 "SIGNOFF_VDD": "1.8", "SIGNOFF_HS": "1"}.items():
        monkeypatch.setenv(k, str(v))
    with pytest.raises(MeasureError, match="SIGNOFF_VCTRL"):
        hr.main([])


# ---- the table against the project's own leaves ----

def test_the_table_names_devices_of_the_leaf_schematics():
    """Every entry of DEVICES is a device of the netlists that `make` writes (renamed devices fail here)."""
    built = sorted((ROOT / "build").glob("*.spice"))
    assert built, "no leaf netlists in build/: run make first"
    leaves = "\n".join(p.read_text() for p in built if p.stem != hr.SCHEMATIC_CELL)
    devices, m7 = hr.plan(leaves, hr.CORE.read_text(), hr.TOP.read_text(), hr.DEVICES)
    assert len(devices) >= 20 and m7.name == "XM7"
