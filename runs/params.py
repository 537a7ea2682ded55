"""Record the model's block parameters at every locked corner.

Runs the model bench through signoff sim and copies each corner's parameter
record into runs/params/CORNER.json, with the tree and the command.

    python3 runs/params.py [-j CORES]
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sasbiq.model import CORNERS, ModelError, check_record  # noqa: E402

sys.path.insert(0, str(ROOT / "runs"))
from common import printed_figures, tree  # noqa: E402

OUT = "build/params"


def main():
    parser = argparse.ArgumentParser(prog="python3 runs/params.py", description=__doc__)
    parser.add_argument("-j", dest="cores", default="3")
    args = parser.parse_args()

    command = ["signoff", "sim", "signoff/sasbiq.toml", "model", "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", args.cores, "--out", OUT]
    commit = tree()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = printed_figures(result.stdout, ("model",), CORNERS)
    errors = figures.get(("model", "f0_error_pct"), {})

    failed = []
    for corner in CORNERS:
        source = ROOT / OUT / "spec" / "model" / corner / "params.json"
        if corner not in errors or not source.is_file():
            failed.append(corner)
            continue
        try:
            record = check_record(json.loads(source.read_text()), str(source))
        except (ModelError, json.JSONDecodeError) as error:
            print(f"params: {error}", file=sys.stderr)
            failed.append(corner)
            continue
        record = {
            "generated": "by make params (python3 runs/params.py), from the model bench's block benches",
            "tree": commit,
            "command": " ".join(command),
            "netlist": "extracted core and DDCC (make layout, parasitics c), CCCII and bias block schematic",
            "f0_error_pct": float(errors[corner]),
            **record,
        }
        target = ROOT / "runs" / "params" / f"{corner}.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(json.dumps(record, indent=1) + "\n")
        print(f"{target.relative_to(ROOT)}: f0 error against the filter {float(errors[corner]):.2f} %")

    if failed:
        print(result.stdout[-2000:], result.stderr[-2000:], sep="\n", file=sys.stderr)
        print(f"params: no record at {', '.join(failed)}; see {OUT}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
