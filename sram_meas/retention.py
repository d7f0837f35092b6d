"""Mean supply current of the sleeping macro, from a transient.

The last window is taken only if it agrees with the one before it, so that a cell still settling, or a
decoupling capacitor draining back through the header, cannot pass as the retention current. The cells that the
deck writes out must hold their data throughout, so that an array at its metastable point cannot pass either.
"""

import argparse
import sys

import numpy as np

from sram_meas import wrdata


def window_mean(time, current, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise wrdata.WaveformError(f"fewer than two samples between {start:g} s and {end:g} s")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def retention_current(waves, signal, window, tolerance):
    time = waves.time
    current = waves[signal]
    end = time[-1]
    if end < 2 * window:
        raise wrdata.WaveformError(f"{waves.path}: run shorter than two windows")
    last = window_mean(time, current, end - window, end)
    before = window_mean(time, current, end - 2 * window, end - window)
    if last <= 0:
        raise wrdata.WaveformError(f"{waves.path}: supply current {last:g} A is not drawn from the supply")
    if abs(last - before) > tolerance * last:
        raise wrdata.WaveformError(
            f"{waves.path}: not settled, {before * 1e9:.3f} nA then {last * 1e9:.3f} nA")
    return last


def check_held(waves, margin):
    """Every held_* column is a cell's storage difference in its stored sense, and must stay above margin."""
    held = [name for name in waves.columns if name.startswith("held")]
    if not held:
        raise wrdata.WaveformError(f"{waves.path}: no held cell in the waveform")
    for name in held:
        lowest = float(np.min(waves[name]))
        if lowest < margin:
            raise wrdata.WaveformError(f"{waves.path}: {name} falls to {lowest:.3f} V, below {margin:g} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="retention current i_vdd_na of a sleeping macro")
    parser.add_argument("waveform")
    parser.add_argument("--signal", default="i_vdd", help="supply current, positive when drawn")
    parser.add_argument("--window", type=float, default=2e-6, help="seconds")
    parser.add_argument("--tolerance", type=float, default=0.05)
    parser.add_argument("--held-margin", type=float, default=0.2, help="volts between a held cell's nodes")
    args = parser.parse_args(argv)
    try:
        waves = wrdata.load(args.waveform)
        check_held(waves, args.held_margin)
        current = retention_current(waves, args.signal, args.window, args.tolerance)
    except wrdata.WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"i_vdd_na = {current * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
