"""Merges the fingers of each MOS of an extracted netlist into one instance with ng fingers."""

import argparse
import re
import sys
from pathlib import Path

AREAS = ("ad", "pd", "as", "ps")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(lines):
    """The lines with parallel fingers joined: same model, gate, bulk, length and pair of terminals."""
    groups = {}
    order = []
    out = []
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "xX" and len(words) > 5 and words[5].endswith("mos")):
            out.append(line)
            continue
        d, g, s, b, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        key = (model, g, b, params["l"], frozenset((d, s)))
        if key not in groups:
            groups[key] = {"name": words[0], "d": d, "s": s, "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "extra": {}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += value(params["w"])
        group["ng"] += int(params.get("ng", "1"))
        flipped = d != group["d"]

        # junction areas stay with their net, whichever way round the finger was drawn
        for name in AREAS:
            if name in params:
                target = name if not flipped else name.translate(str.maketrans("ds", "sd"))
                group[target] += value(params[name])
        group["extra"] = {k: v for k, v in params.items() if k not in ("w", "l", "ng", *AREAS)}

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, g, b, length, _ = item
        group = groups[item]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
        merged.append(f"{group['name']} {group['d']} {g} {group['s']} {b} {model} w={group['w']:.6g} l={length} "
                      f"ng={group['ng']} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} "
                      f"ps={group['ps']:.6g} {extra}".rstrip())
    return merged, len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    if not args.netlist.is_file():
        sys.exit(f"{args.netlist} is missing: run signoff extract first")
    lines = args.netlist.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{args.netlist} has continuation lines, which this merge does not read")
    fingers = sum(1 for line in lines if line[:1] in "xX" and len(line.split()) > 5 and line.split()[5].endswith("mos"))
    merged, devices = merge(lines)
    if devices == 0:
        sys.exit(f"{args.netlist} holds no MOS")
    args.output.write_text("\n".join(merged) + "\n")
    print(f"fingers = {fingers}")
    print(f"devices = {devices}")


if __name__ == "__main__":
    main()
