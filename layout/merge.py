#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge.py     extracted cdac with the fingers of each switch merged
# ------------------------------------------------------------------------------

"""Magic extracts every finger as its own transistor, 5,610 in the cdac against
88 switches in the schematic, which would make every converter bench several
times slower. Fingers that share gate, bulk, length and both diffusion nets are
written as one device with ng fingers and the summed width and junctions.
Dummy MIM units, with both plates on one net, are left out. The MIM units of
one size between the same two nets are written as one device with their summed
area and perimeter, because each unit's subcircuit adds a node of its own. The
kit scales a MIM device's mismatch draw with the inverse square root of its
area, so the merged device draws with the spread of the sum of its units. The
parasitic capacitors pass through unchanged."""

import argparse
import math
import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PLATE = re.compile(r"[ab]\d")


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def lines(path):
    """Netlist lines with continuations joined."""
    out = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def merged_mim(count, width, length):
    """Width and length of one MIM with the area and perimeter of count
    units of width x length."""
    area = count * width * length
    half_perimeter = count * (width + length)
    root = math.sqrt(half_perimeter ** 2 / 4 - area)
    return half_perimeter / 2 + root, half_perimeter / 2 - root


def merge(path):
    devices, order, rest = {}, [], []
    mims, mim_order = {}, []
    for line in lines(path):
        words = line.split()
        if len(words) > 3 and words[3] == "cap_cmim":
            if words[1] == words[2]:
                continue
            params = dict(word.split("=", 1) for word in words[4:])
            key = (words[1], words[2], params["w"], params["l"])
            if key not in mims:
                mims[key] = 0
                mim_order.append(key)
            mims[key] += 1
            continue
        if not words or not words[0].upper().startswith("X") or "sg13_lv_" not in line:
            rest.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if PLATE.fullmatch(source) or (not PLATE.fullmatch(drain) and source < drain):
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (model, drain, gate, source, bulk, params["l"])
        if key not in devices:
            devices[key] = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0}
            order.append(key)
        total = devices[key]
        for name in ("w", "ad", "as", "pd", "ps"):
            total[name] += number(params[name])
        total["ng"] += int(params.get("ng", "1"))
    return devices, order, rest, mims, mim_order


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args()

    devices, order, rest, mims, mim_order = merge(args.extracted)
    ends = next(i for i, line in enumerate(rest) if line.lower().startswith(".ends"))
    body = []
    for n, key in enumerate(mim_order):
        plus, minus, width, length = key
        w, l = merged_mim(mims[key], number(width) * 1e6, number(length) * 1e6)
        body.append(f"XC{n} {plus} {minus} cap_cmim w={w:.6g}u l={l:.6g}u")
    for n, key in enumerate(order):
        model, drain, gate, source, bulk, length = key
        t = devices[key]
        body.append(f"XM{n} {drain} {gate} {source} {bulk} {model} w={t['w'] * 1e6:.4g}u l={length} "
                    f"ng={t['ng']} ad={t['ad'] * 1e12:.5g}p as={t['as'] * 1e12:.5g}p "
                    f"pd={t['pd'] * 1e6:.5g}u ps={t['ps'] * 1e6:.5g}u pre_layout=0")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    with open(args.output, "w") as out:
        out.write("\n".join(rest[:ends] + body + rest[ends:]) + "\n")


if __name__ == "__main__":
    main()
