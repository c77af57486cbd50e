"""A stand-in command bench for tests/test_crossings.py: prints what signoff's environment gave it.

Fails (exit 2) for hs = 1, or when the header lacks the crossing's .temp and .param lines."""
import os
import re
import sys
from pathlib import Path

head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
if ".temp " + os.environ["SIGNOFF_TEMP"] not in head or ".param vdd=" + os.environ["SIGNOFF_VDD"] not in head:
    sys.exit(2)
if os.environ["SIGNOFF_HS"] == "1":
    print("error: hs = 1 refused", file=sys.stderr)
    sys.exit(2)
print(f"seen_vdd = {os.environ['SIGNOFF_VDD']}")
print(f"seen_temp = {os.environ['SIGNOFF_TEMP']}")
print(f"seen_hs = {os.environ['SIGNOFF_HS']}")
print(f"seen_vctrl = {os.environ['SIGNOFF_VCTRL']}")
print(f"subckts = {len(re.findall(r'^[.]subckt ', cells, re.M))}")
