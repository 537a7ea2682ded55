"""Rx of the drawn CCCII with its wire resistance against the schematic's, at 80 uA and tt.

The core's sign-off extraction carries capacitance only, so a resistance in
series with X does not show there. This runs the same deck (runs/cccii_rx.sp)
on the CCCII's RC extraction and on its schematic, and writes runs/cccii_rc.md.

    make layout && python3 runs/cccii_rc.py
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
from common import tree  # noqa: E402

CONFIG = "runs/cccii_rc.toml"
GDS = ROOT / "build" / "layout" / "sasbiq_cccii.gds"
LIMIT_PCT = 1.0


def run(schematic):
    out = "build/cccii_rc/" + ("schematic" if schematic else "rc")
    command = ["signoff", "sim", CONFIG, "cccii_rx", "--corner", "tt", "--samples", "0",
               *(["--schematic"] if schematic else []), "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"^cccii_rx tt: rx_ohm=(\S+)$", result.stdout, re.M)
    if not found:
        raise SystemExit(f"cccii_rc: no rx_ohm from {' '.join(command)}:\n{result.stdout}{result.stderr}")
    return " ".join(command), float(found[1])


def main():
    sources = list((ROOT / "layout").glob("*.tcl"))
    if not GDS.is_file() or any(path.stat().st_mtime > GDS.stat().st_mtime for path in sources):
        raise SystemExit("cccii_rc: build/layout/sasbiq_cccii.gds is missing or older than layout/, run make layout")

    name = tree()
    schematic_command, schematic = run(True)
    rc_command, rc = run(False)
    error = (rc / schematic - 1) * 100
    verdict = "within" if abs(error) <= LIMIT_PCT else "outside"

    text = ["# CCCII Rx with wire resistance", "",
            f"Rx at IB = 80 uA and tt is {rc:.2f} Ohm on the RC extraction of the drawn CCCII and "
            f"{schematic:.2f} Ohm on its schematic, {error:+.2f} %, {verdict} the {LIMIT_PCT:g} % aim.", "",
            "| netlist | Rx (Ohm) | command |", "|---|---|---|",
            f"| schematic | {schematic:.2f} | `{schematic_command}` |",
            f"| RC extraction | {rc:.2f} | `{rc_command}` |", "",
            f"Tree {name}, written by `python3 runs/cccii_rc.py` after `make layout`. Both runs use "
            "runs/cccii_rx.sp, which finds the Y level that zeroes the X current, checks the operating point "
            "against a power-up transient and takes Rx from Y to the X current at 100 kHz, as the cccii bench "
            "does. The X source is held at the x pin, so the resistance from the X-stage sources through the "
            "met2 buses, the via2 runs and the met3 plate to the pin is in the figure. The core's met4 drop "
            "from the pin to vcm is not.", ""]
    (ROOT / "runs" / "cccii_rc.md").write_text("\n".join(text))
    print("\n".join(text))
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main())
