#!/usr/bin/env python3
"""Sum the extracted wiring capacitance of each array line, coupling to other nets included."""

import argparse
import collections
import re

LINES = ("wbl", "wblb", "rbl", "rwl", "wwl", "vvdd", "flt")


def read_caps(path):
    total = collections.Counter()
    for line in open(path):
        if not line[:1].upper() == "C":
            continue
        words = line.split()
        value = float(words[3]) * 1e15
        total[words[1]] += value
        total[words[2]] += value
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/sram_array.spice")
    parser.add_argument("--count", type=int, default=16, help="lines of each kind")
    parser.add_argument("--cell", help="extraction of the lone bitcell, whose share of each line is printed too")
    args = parser.parse_args()
    total = read_caps(args.netlist)
    if args.cell:
        # A bench that holds extracted cells puts on each line only what its cells do not carry.
        share = read_caps(args.cell)
        print("| line | one cell fF | whole line, mean fF |")
        print("|---|---|---|")
        for name in LINES:
            values = [total[f"{name}{index}"] for index in range(args.count)]
            if share[name] and any(values):
                print(f"| {name} | {share[name]:.2f} | {sum(values) / len(values):.1f} |")
        print()
    print("| line | min fF | max fF | mean fF |")
    print("|---|---|---|---|")
    for name in LINES:
        values = [total[f"{name}{index}"] for index in range(args.count)]
        if not any(values):
            continue
        print(f"| {name} | {min(values):.1f} | {max(values):.1f} | {sum(values) / len(values):.1f} |")
    inner = collections.defaultdict(list)
    for net, value in total.items():
        match = re.fullmatch(r"xcell_\d+_\d+_(\w+)", net)
        if match:
            inner[match.group(1)].append(value)
    for name, values in sorted(inner.items()):
        print(f"| {name} (inside each cell) | {min(values):.2f} | {max(values):.2f} | "
              f"{sum(values) / len(values):.2f} |")


if __name__ == "__main__":
    main()
