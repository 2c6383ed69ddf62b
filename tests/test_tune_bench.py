import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
EDGE = 10e-12
CODE_EDGE = 20e-12
PERIOD = {0: 2.0e-9, 1: 1.5e-9, 2: 1.1e-9, 3: 0.8e-9, 4: 0.7e-9}
SEQUENCE = [0, 1, 0, 4, 0, 3, 4]
LAG = 0.1e-9   # from the last crossing of a segment to its code step
COLUMNS = ["v(dco_out)", "v(xdemo.vbn)", "v(xdemo.vbp)", "v(t0)", "v(t1)", "v(t2)", "v(t3)"]


def segments(first=None, count=12, sequence=SEQUENCE):
    """Periods of each segment: first[name] leads the segment after step name, settled periods follow."""
    first = first or {}
    found = []
    for k, code in enumerate(sequence):
        name = f"{sequence[k - 1]}{code}" if k else ""
        lead = list(first.get(name, []))
        found.append(lead + [PERIOD[code]] * (count - len(lead)))
    return found


def write_tune(path, periods, sequence=SEQUENCE, columns=COLUMNS, dip=0.5, peak=0.7):
    edges, steps = [0.3e-9], []
    for k, segment in enumerate(periods):
        if k:
            steps.append(edges[-1] + LAG)
        edges += list(edges[-1] + np.cumsum(segment))
    edges = np.array(edges)
    stop = edges[-1] + EDGE

    # dco_out
    falls = np.concatenate([[edges[0] / 2], (edges[:-1] + edges[1:]) / 2])
    wave = [(0.0, VDD)]
    for fall, rise in zip(falls, edges):
        wave += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]
    wave.append((stop, VDD))

    # tune bits, thermometer
    bits = []
    for bit in range(4):
        level = [VDD * (code > bit) for code in sequence]
        points = [(0.0, level[0])]
        for step, old, new in zip(steps, level, level[1:]):
            points += [(step, old), (step + CODE_EDGE, new)]
        bits.append(points + [(stop, level[-1])])

    # bias lines: a dip on vbn after the step 0->4, a peak on vbp after 4->0
    vbn = [(0.0, 0.65), (steps[2] + 1e-9, 0.65), (steps[2] + 1.5e-9, dip), (steps[2] + 3e-9, 0.65), (stop, 0.65)]
    vbp = [(0.0, 0.55), (steps[3] + 1e-9, 0.55), (steps[3] + 1.5e-9, peak), (steps[3] + 3e-9, 0.55), (stop, 0.55)]

    shapes = dict(zip(COLUMNS, [wave, vbn, vbp, *bits]))
    time = np.unique(np.concatenate([[t for t, _ in shapes[name]] for name in columns]))
    table = [time] + [np.interp(time, *np.array(shapes[name]).T) for name in columns]
    rows = "".join(" " + " ".join(f"{x:.12e}" for x in row) + "\n" for row in np.array(table).T)
    path.write_text(" time " + " ".join(columns) + "\n" + rows)
    return steps


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, "benches/tune.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


def test_clean_steps(tmp_path):
    write_tune(tmp_path / "tune.txt", segments())
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["wrong_way_pct"] == 0 and figures["settle_ns"] == 0
    assert figures["old_period_34_ps"] == pytest.approx(800, rel=1e-6)
    assert figures["new_period_34_ps"] == pytest.approx(700, rel=1e-6)
    assert figures["vbn_min_04_v"] == pytest.approx(0.5) and figures["vbn_min_01_v"] == pytest.approx(0.65)
    assert figures["vbp_max_40_v"] == pytest.approx(0.7) and figures["vbp_max_34_v"] == pytest.approx(0.55)
    assert not any(name.endswith("_03_pct") or "_03_" in name for name in figures)


def test_settling_time_ends_with_the_last_period_outside_one_percent(tmp_path):
    write_tune(tmp_path / "tune.txt", segments({"01": [1.6e-9, 1.55e-9, 1.52e-9, 1.514e-9]}))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["settle_01_ns"] == pytest.approx(1.6 + 1.55 + 1.52 - (LAG + CODE_EDGE / 2) * 1e9, rel=1e-5)
    assert figures["settle_ns"] == figures["settle_01_ns"]


@pytest.mark.parametrize("name, old, factor, wrong", [
    ("04", 0, 1 + 1e-4, 1e-2), ("04", 0, 1 - 1e-4, 0),   # step up: longer is the wrong way
    ("40", 4, 1 - 1e-4, 1e-2), ("40", 4, 1 + 1e-4, 0),   # step down: shorter is the wrong way
])
def test_wrong_way_period_just_over_and_just_under_the_old_period(tmp_path, name, old, factor, wrong):
    write_tune(tmp_path / "tune.txt", segments({name: [PERIOD[old] * factor]}))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures[f"wrong_way_{name}_pct"] == pytest.approx(wrong, rel=1e-3, abs=1e-9)
    assert figures["wrong_way_pct"] == pytest.approx(wrong, rel=1e-3, abs=1e-9)


@pytest.mark.parametrize("small, large", [("01", "34"), ("34", "01")])
def test_worst_step_is_picked_in_either_order(tmp_path, small, large):
    old = {"01": PERIOD[0], "34": PERIOD[3]}
    first = {small: [old[small] * 1.01], large: [old[large] * 1.03] * 4}
    write_tune(tmp_path / "tune.txt", segments(first))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures[f"wrong_way_{small}_pct"] == pytest.approx(1, rel=1e-4)
    assert figures[f"wrong_way_{large}_pct"] == pytest.approx(3, rel=1e-4)
    assert figures["wrong_way_pct"] == pytest.approx(3, rel=1e-4)
    assert figures[f"settle_{large}_ns"] > figures[f"settle_{small}_ns"] > 0
    assert figures["settle_ns"] == figures[f"settle_{large}_ns"]


def test_segment_that_never_settles_fails(tmp_path):
    drift = [PERIOD[0] * 1.004 ** n for n in range(12)]
    write_tune(tmp_path / "tune.txt", segments({"40": drift}))
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "step 4->0" in message and "never settled" in message


@pytest.mark.parametrize("last, settles", [(1.0099, True), (1.0102, False)])
def test_last_periods_just_within_and_just_beyond_one_percent(tmp_path, last, settles):
    tail = [PERIOD[1]] * 11 + [PERIOD[1] * last]
    write_tune(tmp_path / "tune.txt", segments({"01": tail}))
    code, figures, message = run(tmp_path)
    assert (code == 0) == settles
    assert ("settle_ns" in figures) == settles
    assert settles or "step 0->1" in message


def test_missing_column_fails(tmp_path):
    write_tune(tmp_path / "tune.txt", segments(), columns=COLUMNS[:2] + COLUMNS[3:])
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "v(xdemo.vbp)" in message


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "tune.txt"
    write_tune(path, segments())
    lines = path.read_text().split("\n")
    lines[9] = lines[9].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "line 10" in message and "garbled" in message


def test_wrong_code_sequence_fails(tmp_path):
    sequence = [0, 1, 0, 4, 0, 2, 4]
    write_tune(tmp_path / "tune.txt", segments(sequence=sequence), sequence=sequence)
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "[0, 1, 0, 4, 0, 2, 4]" in message


def test_too_few_periods_after_a_step_fail(tmp_path):
    periods = segments()
    periods[3] = periods[3][:3]
    write_tune(tmp_path / "tune.txt", periods)
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "step 0->4" in message and "2 whole periods" in message   # the first straddles the step
