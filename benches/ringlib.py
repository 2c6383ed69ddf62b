import math
import os
import sys
from pathlib import Path

import numpy as np

SETTLED = 0.01   # periods that agree within 1% of their mean are settled
LOW, MID, HIGH = 0.1, 0.5, 0.9   # of vdd


class BenchError(Exception):
    """A waveform is missing, garbled or too short for what the bench measures."""


def conditions():
    """The run folder and vdd that signoff gives a post script."""
    folder, vdd = os.environ.get("SIGNOFF_DIR", ""), os.environ.get("SIGNOFF_VDD", "")
    if not folder or not Path(folder).is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder!r} is not a folder")
    try:
        volts = float(vdd)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {vdd!r} is not a number") from None
    if not math.isfinite(volts) or volts <= 0:
        raise BenchError(f"SIGNOFF_VDD {vdd!r} is not a supply voltage")
    return Path(folder), volts


def read_wave(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    head = lines[0].split() if lines else []
    if missing := [name for name in ["time", *names] if name not in head]:
        raise BenchError(f"{path.name}: no column {', '.join(missing)} (header: {' '.join(head) or 'none'})")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path.name} line {number}: garbled number in {line.strip()!r}") from None
        if len(values) != len(head) or not all(map(math.isfinite, values)):
            raise BenchError(f"{path.name} line {number}: not {len(head)} finite numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path.name}: fewer than two samples")
    table = np.array(rows)
    if np.any(np.diff(table[:, head.index("time")]) <= 0):
        raise BenchError(f"{path.name}: time does not rise from sample to sample")
    return {name: table[:, head.index(name)] for name in head}


def rising(time, volts, vdd):
    """Times at which volts rises through vdd/2, interpolated between samples. A crossing counts only
    when the wave has been below 10% and, after the last one counted, above 90% of vdd, so a glitch
    or a ring that never swings full is not taken for a period."""
    level = MID * vdd
    up = np.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0]
    found, last = [], None
    for i in up:
        before = volts[: i + 1] if last is None else volts[last : i + 1]
        if before.min() > LOW * vdd or last is not None and before.max() < HIGH * vdd:
            continue
        found.append(time[i] + (time[i + 1] - time[i]) * (level - volts[i]) / (volts[i + 1] - volts[i]))
        last = i
    return np.array(found)


def settled(periods, what):
    """Mean of periods that agree within SETTLED of it; raises if they spread wider."""
    periods = np.asarray(periods, float)
    mean = float(periods.mean())
    spread = float(periods.max() - periods.min()) / mean
    if spread > SETTLED:
        raise BenchError(f"{what}: the {len(periods)} periods spread {100 * spread:.3g}% of their mean, "
                         f"more than {100 * SETTLED:g}%, so they never settled")
    return mean


def report(measure):
    """Print measure()'s figures as 'name = number', or its reasons on stderr and exit 1."""
    try:
        figures = measure()
    except BenchError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
