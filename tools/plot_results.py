#!/usr/bin/env python3
"""Draw the datasheet plots from the run folders of a `signoff run` (needs matplotlib)."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sram_meas import wrdata  # noqa: E402


def butterfly(runs, out):
    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    for corner, colour in (("tt", "tab:blue"), ("fs_cold", "tab:red")):
        folder = runs / "hold_snm" / f"{corner}_temp_70_vdd_0.4_sample_1"
        forward = np.loadtxt(folder / "butterfly_q.txt", skiprows=1)
        backward = np.loadtxt(folder / "butterfly_qb.txt", skiprows=1)
        axes.plot(forward[:, 0], forward[:, 1], color=colour, label=f"{corner}, 70 C, sample 1")
        axes.plot(backward[:, 1], backward[:, 0], color=colour)
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title("bitcell10t hold butterfly at 0.4 V")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "hold_butterfly.png")


def read_access(runs, out):
    waves = wrdata.load(runs / "march" / "ss_cold_vdd_0.6" / "march.txt")
    time = waves.time * 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time, waves["strobe"] / 3, color="grey", label="read strobe (scaled)")
    for bit, colour in ((0, "tab:blue"), (1, "tab:orange")):
        axes.plot(time, waves[f"dout{bit}"], color=colour, label=f"dout{bit}")
    axes.set_xlim(2.7, 5.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("march reads at ss_cold, 0.6 V, extracted array")
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(out / "march_ss_cold.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/sram16x16/spec", type=pathlib.Path)
    parser.add_argument("--out", default="doc", type=pathlib.Path)
    args = parser.parse_args()
    butterfly(args.runs, args.out)
    read_access(args.runs, args.out)


if __name__ == "__main__":
    main()
