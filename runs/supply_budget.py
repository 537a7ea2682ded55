"""Supply current branch by branch at the default biases.

Every device of the core and the bias block with a terminal on vdd carries one
branch. Their currents at the operating point are read at each corner given,
checked against the supply current of a transient after power-up, and written
to runs/supply_budget.md.

    python3 runs/supply_budget.py [CORNER ...]
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
from common import instances, simulate, tree  # noqa: E402

CELLS = {"xdut.xcore.xddcc": "DDCC", "xdut.xcore.xcccii1": "CCCII1", "xdut.xcore.xcccii2": "CCCII2",
         "xdut.xbias": "bias block"}
PINS = ("xout1", "xout2")

DECK = """sasbiq supply branches
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 dc {{vdd}} pwl(0 0 1u {{vdd}})
vsig src mid dc 0
.include "$ROOT/benches/fixture.spice"

.control
set num_threads=1
tran 5n 10u
meas tran supply avg i(vdd) from=8u to=10u
echo "budget transient $&supply"
op
echo "budget operating $&i(vdd)"
{probes}
.endc
.end
"""


def branches():
    """Each device with a terminal on vdd, its probe and the sign that turns the probe into supply current."""
    found = []
    for instance in instances():
        if instance.is_mos:
            # ngspice gives id from drain to source for nfets and from source to drain for pfets
            drain, _, source, _ = instance.top
            sign = ((drain == "vdd") - (source == "vdd")) * (-1 if "pfet" in instance.model else 1)
            probe = f"@m.{instance.path}.m{instance.model}[id]"
        elif instance.model == "sky130_fd_pr__res_high_po":
            sign = (instance.top[0] == "vdd") - (instance.top[1] == "vdd")
            probe = f"@r.{instance.path}.rhead[i]"
        else:
            continue
        if sign:
            found.append((instance, probe, sign))
    return found


def main():
    corners = sys.argv[1:] or ["tt"]
    listed = branches()
    probes = "\n".join(f'echo "budget {instance.path} $&{probe}"' for instance, probe, _ in listed)
    probes += "".join(f'\necho "budget {pin} $&@m.{pin}.msky130_fd_pr__pfet_01v8[id]"' for pin in PINS)
    command, logs = simulate("supply_budget", DECK.format(probes=probes), corners, cores=len(corners))

    currents = {}
    for corner in corners:
        values = {}
        for line in logs[corner].splitlines():
            match = re.fullmatch(r"budget (\S+) (\S+)", line.strip())
            if match:
                values[match[1]] = float(match[2])
        missing = [name for name in ["transient", "operating", *PINS] + [i.path for i, _, _ in listed]
                   if name not in values]
        if missing:
            raise SystemExit(f"supply_budget: no figure for {missing[0]} at {corner}")
        if abs(values["operating"] / values["transient"] - 1) > 0.01:
            raise SystemExit(f"supply_budget: operating point and transient disagree at {corner}")
        counted = sum(sign * values[i.path] for i, _, sign in listed) + sum(values[pin] for pin in PINS)
        if abs(counted / -values["operating"] - 1) > 0.01:
            raise SystemExit(f"supply_budget: branches add up to {counted * 1e6:.1f} uA of "
                             f"{abs(values['operating']) * 1e6:.1f} uA at {corner}")
        currents[corner] = {name: value for name, value in values.items()}
        for instance, _, sign in listed:
            currents[corner][instance.path] = sign * values[instance.path]

    head = [
        "# Supply current by branch",
        "",
        f"Written by `python3 runs/supply_budget.py {' '.join(corners)}`, which ran `{command}` "
        f"on the schematic of the tree {tree()}, at the default biases. Each branch is a device with a terminal "
        "on vdd, read at the operating point, which agreed with the supply current of a transient after "
        "power-up within 1 %. The bias pins' currents come from the board's mirrors at vdd and are counted too.",
        "",
    ]
    corner_head = " | ".join(f"{c} (uA)" for c in corners)
    summary = ["| block | " + corner_head + " |", "|---|" + "---|" * len(corners)]
    detail = ["| branch | " + corner_head + " |", "|---|" + "---|" * len(corners)]
    for place, title in CELLS.items():
        members = [instance for instance, _, _ in listed if instance.place == place]
        totals = [sum(currents[c][i.path] for i in members) * 1e6 for c in corners]
        summary.append(f"| {title} | " + " | ".join(f"{t:.1f}" for t in totals) + " |")
        for instance in members:
            detail.append(f"| {title} {instance.name} | "
                          + " | ".join(f"{currents[c][instance.path] * 1e6:.1f}" for c in corners) + " |")
    summary.append("| bias pins (IB1 + IB2, from the board) | "
                   + " | ".join(f"{sum(currents[c][pin] for pin in PINS) * 1e6:.1f}" for c in corners) + " |")
    summary.append("| supply, from the transient | "
                   + " | ".join(f"{-currents[c]['transient'] * 1e6:.1f}" for c in corners) + " |")
    text = head + ["## Blocks", ""] + summary + ["", "## Branches", ""] + detail + [""]
    (ROOT / "runs" / "supply_budget.md").write_text("\n".join(text))
    print("\n".join(text))


if __name__ == "__main__":
    sys.exit(main())
