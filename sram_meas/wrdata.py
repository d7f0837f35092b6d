"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import os
import pathlib

import numpy as np


class WaveformError(Exception):
    """A waveform file is missing, garbled or lacks a signal."""


def load(path):
    """Read a waveform; a relative path is taken in the run folder $SIGNOFF_DIR where that is set."""
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}: header must start with time and name each vector once")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    return Waves(path, {name: table[:, index] for index, name in enumerate(names)})


class Waves:
    def __init__(self, path, columns):
        self.path = path
        self.columns = columns
        self.time = columns["time"]

    def __getitem__(self, name):
        for key in (name, f"v({name})"):
            if key in self.columns:
                return self.columns[key]
        raise WaveformError(f"{self.path}: no signal {name}")

    def at(self, name, when):
        return float(np.interp(when, self.time, self[name]))
