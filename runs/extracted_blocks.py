"""Each block's shortest bench at ss_cold and ff_hot, on the schematic and on the extracted core.

Writes runs/extracted_blocks.md.

    python3 runs/extracted_blocks.py [-j CORES]
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
from common import SHORTEST_BENCHES as BENCHES, printed_figures, tree  # noqa: E402

CONFIG = "signoff/sasbiq.toml"
CORNERS = ("ss_cold", "ff_hot")

# The cccii bench reads operating points of the schematic's named devices,
# which the extraction renumbers, so the configuration keeps that block's
# schematic and its two columns come from the same netlist.
SCHEMATIC_ONLY = {"cccii"}


def run(cores, schematic):
    views = ["--schematic"] if schematic else []
    out = "build/extracted_blocks/" + ("schematic" if schematic else "extracted")
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--samples", "0",
               *views, "-j", cores, "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    missed = [line.strip() for line in result.stdout.splitlines() if line.startswith("row ") and ", missed" in line]
    return " ".join(command), result.returncode, printed_figures(result.stdout, BENCHES, CORNERS), missed


def main():
    parser = argparse.ArgumentParser(prog="python3 runs/extracted_blocks.py", description=__doc__)
    parser.add_argument("-j", dest="cores", default="2")
    args = parser.parse_args()

    views = {"sch": run(args.cores, True), "ext": run(args.cores, False)}
    missing = [(tag, bench, corner) for tag, (_, _, figures, _) in views.items() for bench in BENCHES
               for corner in CORNERS if not any(key[0] == bench and corner in values
                                                for key, values in figures.items())]

    text = ["# Block benches on the schematic and on the extracted core", ""]
    for tag, (command, code, _, missed) in views.items():
        text.append(f"- {tag}: `{command}` (exit status {code})")
        text += [f"  - {line}" for line in missed]
    text += ["", f"Both on the tree {tree()}, written by `python3 runs/extracted_blocks.py`. sch is the schematic of "
             "every cell, without the wire estimates that the drawn cells dropped. ext is the core as extracted "
             "from `make layout`'s GDS (capacitance only), the DDCC of the ddcc bench as extracted from its own "
             "GDS, and the schematic bias block. The cccii bench reads operating points of named devices, which "
             "extraction renumbers, so it runs on the schematic CCCII in both columns (marked sch*). signoff sim "
             "judges every row at each corner that it is given, so the rows listed under each command include "
             "f0_typical and power, which the specification bounds at tt alone.", "",
             "Benches: " + ", ".join(f"{bench} ({about})" for bench, about in BENCHES.items()) + ".", ""]
    if missing:
        text += ["Runs that printed no figures, so the bench failed there:", ""]
        text += [f"- {bench} at {corner}, {tag}" for tag, bench, corner in missing]
        text.append("")

    heads = [f"{corner} {tag}" for corner in CORNERS for tag in views]
    text += ["| figure | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    names = list(dict.fromkeys(key for _, _, figures, _ in views.values() for key in figures))
    for bench, name in names:
        cells = []
        for corner in CORNERS:
            for tag, (_, _, figures, _) in views.items():
                value = figures.get((bench, name), {}).get(corner, "")
                if value and tag == "ext" and bench in SCHEMATIC_ONLY:
                    value += " sch*"
                cells.append(value)
        text.append(f"| {bench}.{name} | " + " | ".join(cells) + " |")
    text.append("")
    (ROOT / "runs" / "extracted_blocks.md").write_text("\n".join(text))
    print("\n".join(text))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
