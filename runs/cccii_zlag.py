"""CCCII2's damping path, Y to Z-, at 10 and 50 MHz against IB, on the schematic and the drawn cell.

The high-pass lift at the top of the IB2 range follows the quadrature part of
this transfer near 5 f0. Writes runs/cccii_zlag.md.

    make layout && python3 runs/cccii_zlag.py [CORNER ...]
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
from common import tree  # noqa: E402

CONFIG = "runs/cccii_zlag.toml"
CURRENTS = ("12.5", "20", "40", "80", "100", "160")
NAMES = ("rx_ohm", "gx10_deg", "zn10_deg", "zn50_gain", "zn50_deg")


def run(corners, schematic):
    out = "build/cccii_zlag/" + ("schematic" if schematic else "extracted")
    command = ["signoff", "sim", CONFIG, "cccii_zlag", "--corner", ",".join(corners), "--samples", "0",
               *(["--schematic"] if schematic else []), "--out", out]
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for corner in corners:
        log = ROOT / out / "spec" / "cccii_zlag" / corner / "run.log"
        text = log.read_text() if log.is_file() else ""
        for name in NAMES:
            for current in CURRENTS:
                found = re.search(rf"^{name}_{re.escape(current)} = (\S+)$", text, re.M)
                if not found:
                    raise SystemExit(f"cccii_zlag: no {name} at {current} uA, {corner}, in {log.relative_to(ROOT)}")
                figures[(corner, name, current)] = float(found[1])
    return " ".join(command), figures


def main():
    corners = sys.argv[1:] or ["tt", "ff_hot"]
    if not (ROOT / "build" / "layout" / "sasbiq_cccii.gds").is_file():
        raise SystemExit("cccii_zlag: build/layout/sasbiq_cccii.gds is missing, run make layout")
    name = tree()
    views = {"schematic": run(corners, True), "extracted": run(corners, False)}

    text = ["# CCCII Y to Z- transfer against IB", "",
            f"Tree {name}, written by `python3 runs/cccii_zlag.py {' '.join(corners)}` after `make layout`. "
            "The deck runs/cccii_zlag.sp drives Y from an ideal source at the level that zeroes the X current "
            "and holds X, Z+ and Z- at vcm. Phases are of the X current (gx) and of the Z- current (zn) against "
            "Y, the 50 MHz gain is of Z- against its 5 MHz value. extracted is the drawn cell with "
            "capacitance only.", ""]
    for view, (command, _) in views.items():
        text.append(f"- {view}: `{command}`")
    text += ["", "| corner | netlist | IB (uA) | Rx (Ohm) | gx at 10 MHz (deg) | Y to Z- at 10 MHz (deg) "
             "| Y to Z- gain at 50 MHz | Y to Z- at 50 MHz (deg) |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for view, (_, figures) in views.items():
            for current in CURRENTS:
                row = [figures[(corner, name, current)] for name in NAMES]
                text.append(f"| {corner} | {view} | {current} | {row[0]:.1f} | {row[1]:.2f} | {row[2]:.2f} "
                            f"| {row[3]:.3f} | {row[4]:.1f} |")
    text.append("")
    (ROOT / "runs" / "cccii_zlag.md").write_text("\n".join(text))
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
