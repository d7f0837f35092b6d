"""Sequencer bench and reset test in Icarus, printed as sign-off figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SEQUENCER = "rtl/sequencer.sv"
MODEL = "model/sram16x16_model.sv"

# top module, sources, figure that its log must print once
BENCHES = [
    ("sequencer_tb", [SEQUENCER, MODEL, "benches/logic/sequencer_tb.sv"], "failures"),
    ("reset_tb", [SEQUENCER, "benches/logic/reset_tb.sv"], "unknown_outputs"),
]

TIMEOUT_S = 600


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed once as 'name = N' in a simulation log."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines for {name} in the log, expected one")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"unreadable result line: {lines[0]!r}")
    return int(match.group(1))


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s")
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError(f"{' '.join(command)} exited with status {result.returncode}")
    return result.stdout


def bench(top, sources, name, work):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources], work / f"{top}.compile.log")
    text = run(["vvp", "-n", str(image)], work / f"{top}.log")
    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "note:")):
            print(line)
    return figure(text, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="folder for the images and logs")
    args = parser.parse_args(argv)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    results = {}
    try:
        for top, sources, name in BENCHES:
            results[name] = bench(top, sources, name, work)
    except BenchError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
