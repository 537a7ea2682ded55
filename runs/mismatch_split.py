"""Split the low-pass offset and the f0 spread at tt by device.

Each MOS of the core and the bias block has its threshold moved by one sigma
of the kit's mismatch model (A_vt / sqrt(W L)), one device at a time, and the
shift of lp against vcm and of f0 is recorded. Writes runs/mismatch_split.md.

    python3 runs/mismatch_split.py
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
from common import instances, simulate, tree  # noqa: E402

# threshold mismatch per um, sw_mm_vth0 of the kit's global model parameters
A_VT = {
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
}

DECK_HEAD = """sasbiq mismatch split
.param ib1=80e-6 ib2=40e-6
vdd vdd 0 {vdd}
vsig src mid dc 0 ac 1
.include "$ROOT/benches/fixture.spice"

.control
set num_threads=1
"""

STEP = """
let base = {ref}
set base = "$&base"
let moved = base + {sigma}
alter {ref} = $&moved
op
let offset = v(lp) - v(vcm)
set offset = "$&offset"
ac lin 81 {low} {high}
let phase = cph(v(bp) / v(vin))
let f0 = -1
meas ac f0 when phase=0
echo "split {name} $offset $&f0"
alter {ref} = $base
"""


def devices():
    found = []
    for instance in instances():
        if not instance.is_mos:
            continue
        if instance.model not in A_VT:
            raise SystemExit(f"mismatch_split: no A_vt for {instance.model} in {instance.place}")
        sigma = A_VT[instance.model] / math.sqrt(instance.sizes["w"] * instance.sizes["l"])
        found.append((instance.path, f"@m.{instance.path}.m{instance.model}[delvto]", sigma))
    return found


def parse(text, expected):
    rows = {}
    for line in text.splitlines():
        match = re.fullmatch(r"split (\S+) (\S+) (\S+)", line.strip())
        if match:
            rows[match[1]] = (float(match[2]), float(match[3]))
    missing = [name for name in expected if name not in rows]
    if missing:
        raise SystemExit(f"mismatch_split: no figure for {len(missing)} devices, first {missing[0]}")
    return rows


def main():
    listed = devices()
    nominal = ("nominal", "@m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8_lvt[delvto]", 0.0)
    deck = DECK_HEAD + "".join(
        STEP.format(name=name, ref=ref, sigma=sigma, low=5e6, high=15e6)
        for name, ref, sigma in [nominal] + listed) + ".endc\n.end\n"
    command, logs = simulate("mismatch_split", deck, ["tt"])
    text = logs["tt"]
    rows = parse(text, ["nominal"] + [name for name, _, _ in listed])

    offset0, f00 = rows["nominal"]
    if f00 <= 0:
        raise SystemExit("mismatch_split: no nominal f0")
    shifts = []
    for name, _, sigma in listed:
        offset, f0 = rows[name]
        if f0 <= 0:
            raise SystemExit(f"mismatch_split: no f0 with {name} moved")
        shifts.append((name, sigma * 1e3, (offset - offset0) * 1e3, (f0 / f00 - 1) * 100))

    lp_total = math.sqrt(sum(s[2] ** 2 for s in shifts))
    f0_total = math.sqrt(sum(s[3] ** 2 for s in shifts))
    lines = [
        "# Mismatch split at tt",
        "",
        f"Written by `python3 runs/mismatch_split.py`, which ran `{command}` on the schematic of the tree {tree()}. "
        "Each MOS threshold was moved by one sigma of the kit's mismatch model, one device at a time, "
        "and the table gives the shift of lp against vcm and of f0 at the default biases. "
        "The sums are root-sum-square over all devices and assume independent, linear contributions. "
        "Passive mismatch is left out: one res_high_po unit of R1 has a sigma of 0.34 % and one MIM unit 0.013 %.",
        "",
        f"Nominal: lp offset {offset0 * 1e3:.2f} mV, f0 {f00 / 1e6:.4f} MHz. "
        f"Root-sum-square of the shifts: lp offset {lp_total:.2f} mV, f0 {f0_total:.3f} %.",
        "",
    ]
    for title, index, unit in (("lp offset", 2, "mV"), ("f0", 3, "%")):
        ranked = sorted(shifts, key=lambda s: -abs(s[index]))
        total = sum(s[index] ** 2 for s in shifts)
        lines += [f"## Largest contributors to the {title}", "",
                  f"| device | sigma of Vth (mV) | shift ({unit}) | share of the variance |", "|---|---|---|---|"]
        lines += [f"| {s[0]} | {s[1]:.2f} | {s[index]:+.3f} | {100 * s[index] ** 2 / total:.1f} % |"
                  for s in ranked[:12]]
        lines.append("")
    (ROOT / "runs" / "mismatch_split.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
