"""Bit errors and access time of the reads in a macro testbench run.

The bench driver raises a strobe at the clock edge that starts each read and drops it at the end of the access,
and carries the data that the read must return on expected0..15 at 1.8 V levels. A bit's final value is dout at
the end of the window; it is valid from the last time it was outside 10% of vdd of that level.
"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

from sram_meas import wrdata

BITS = 16
VALID_BAND = 0.1


@dataclasses.dataclass
class Read:
    start: float
    end: float
    errors: int
    access: float


def windows(time, strobe, threshold):
    high = strobe > threshold
    if high[0]:
        raise wrdata.WaveformError("read strobe is high at the start of the run")
    if high[-1]:
        raise wrdata.WaveformError("run ends inside a read")
    edges = np.flatnonzero(np.diff(high.astype(int)))
    return [(time[edges[k] + 1], time[edges[k + 1]]) for k in range(0, len(edges), 2)]


def settle_time(time, signal, final, band, start, end):
    """Last time in [start, end] at which signal lies farther than band from final, or start."""
    inside = (time >= start) & (time <= end)
    index = np.flatnonzero(inside)
    outside = np.abs(signal[index] - final) > band
    if not outside.any():
        return start
    last = index[np.flatnonzero(outside)[-1]]
    if last + 1 >= len(time) or time[last + 1] > end:
        return end
    # interpolate the crossing into the band
    before, after = abs(signal[last] - final), abs(signal[last + 1] - final)
    share = (before - band) / (before - after) if before != after else 1.0
    return time[last] + share * (time[last + 1] - time[last])


def evaluate(waves, vddh_threshold=0.9):
    time = waves.time
    reads = []
    for start, end in windows(time, waves["strobe"], vddh_threshold):
        supply = waves.at("vdd", end)
        band = VALID_BAND * supply
        errors = 0
        access = start
        for bit in range(BITS):
            out = waves[f"dout{bit}"]
            want = waves.at(f"expected{bit}", end) > vddh_threshold
            final = waves.at(f"dout{bit}", end)
            rail = supply if want else 0.0
            if abs(final - rail) > band:
                errors += 1
                access = end
                continue
            access = max(access, settle_time(time, out, rail, band, start, end))
        reads.append(Read(start, end, errors, access - start))
    if not reads:
        raise wrdata.WaveformError(f"{waves.path}: no read in the run")
    return reads


def wake_time(waves, reads, vddh_threshold=0.9):
    """Sleep release (sleep falling) to the first read whose every bit is correct, settled."""
    time = waves.time
    sleep = waves["sleep"] > vddh_threshold
    falls = np.flatnonzero(sleep[:-1] & ~sleep[1:])
    if len(falls) == 0:
        raise wrdata.WaveformError(f"{waves.path}: sleep is never released")
    release = time[falls[-1] + 1]
    after = [read for read in reads if read.start > release]
    if not after:
        raise wrdata.WaveformError(f"{waves.path}: no read after sleep release")
    for read in after:
        if read.errors == 0:
            return read.start + read.access - release
    return after[-1].end - release


def reset_release(waves, vddh_threshold=0.9):
    released = waves["rst_n"] > vddh_threshold
    if not released.any():
        raise wrdata.WaveformError(f"{waves.path}: reset is never released")
    return waves.time[np.argmax(released)]


def supply_check(waves, vddh_threshold=0.9, margin=0.02):
    """After reset the supply may sit below its awake level only while the macro reports asleep."""
    supply = waves["vdd"]
    low = (supply < supply.max() - margin) & (waves.time >= reset_release(waves, vddh_threshold))
    asleep = waves["asleep"] > vddh_threshold
    bad = low & ~asleep
    if bad.any():
        when = waves.time[np.flatnonzero(bad)[0]]
        raise wrdata.WaveformError(f"{waves.path}: vdd lowered at {when * 1e9:.1f} ns while asleep is low")
    if not low.any():
        raise wrdata.WaveformError(f"{waves.path}: vdd was never lowered")


def planned_reads(ops_path):
    count = 0
    for line in pathlib.Path(ops_path).read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == "read":
            count += 1
    if count == 0:
        raise wrdata.WaveformError(f"{ops_path}: no read planned")
    return count


def run_check(waves, reads, ops_path, vddh_threshold=0.9):
    """The driver finished every operation, no control was unknown after reset, and every planned read ran."""
    if waves["done"][-1] < vddh_threshold:
        raise wrdata.WaveformError(f"{waves.path}: the operations did not finish within the run")
    after_reset = waves.time >= reset_release(waves, vddh_threshold)
    if np.any((waves["unknown"] > vddh_threshold) & after_reset):
        raise wrdata.WaveformError(f"{waves.path}: a sequencer output was unknown after reset")
    planned = planned_reads(ops_path)
    if len(reads) != planned:
        raise wrdata.WaveformError(f"{waves.path}: {len(reads)} reads ran, {planned} planned")


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit_errors and t_access_ns of a macro testbench run")
    parser.add_argument("waveform")
    parser.add_argument("--ops", help="operations file of the run: every planned read must be there")
    parser.add_argument("--wake", action="store_true", help="check the supply against asleep and print t_wake_ns")
    args = parser.parse_args(argv)
    try:
        waves = wrdata.load(args.waveform)
        reads = evaluate(waves)
        if args.ops:
            run_check(waves, reads, args.ops)
        wake = None
        if args.wake:
            supply_check(waves)
            wake = wake_time(waves, reads)
    except (wrdata.WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"reads = {len(reads)}")
    print(f"bit_errors = {sum(read.errors for read in reads)}")
    print(f"t_access_ns = {max(read.access for read in reads) * 1e9:.2f}")
    if wake is not None:
        print(f"t_wake_ns = {wake * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
