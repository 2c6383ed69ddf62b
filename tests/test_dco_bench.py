import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "bench"
VDD = 1.2
EDGE = 10e-12
GHZ = [0.40, 0.70, 0.90, 1.05, 1.20]


def square(edges, vdd=VDD):
    """A trapezoid wave, high at first, that rises through vdd/2 exactly at each of edges."""
    edges = np.asarray(edges)
    falls = np.concatenate([[edges[0] / 2], (edges[:-1] + edges[1:]) / 2])
    points = [(0.0, vdd)]
    for fall, rise in zip(falls, edges):
        points += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd)]
    points.append((edges[-1] + EDGE, vdd))
    return np.array(points).T


def write_wave(path, column, edges):
    time, volts = square(edges)
    rows = "".join(f" {t:.12e} {v:.12e}\n" for t, v in zip(time, volts))
    path.write_text(f" time {column}\n" + rows)


def ring(ghz, periods=10, start=0.3e-9):
    return start + np.arange(periods + 1) / (ghz * 1e9)


def write_runs(folder, ghz=GHZ, ref=2.5):
    for code, value in enumerate(ghz):
        write_wave(folder / f"dco_code{code}.txt", "v(dco_out)", ring(value))
    write_wave(folder / "dco_ref.txt", "v(ref_out)", ring(ref))


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, "benches/dco.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


def test_figures_of_five_codes_and_the_reference(tmp_path):
    write_runs(tmp_path)
    code, figures, _ = run(tmp_path)
    assert code == 0
    for n, ghz in enumerate(GHZ):
        assert figures[f"f_code{n}_ghz"] == pytest.approx(ghz, rel=1e-5)
    assert figures["step4_pct"] == pytest.approx(100 * (1.20 / 1.05 - 1), rel=1e-4)
    assert figures["range"] == pytest.approx(3.0, rel=1e-5)
    assert figures["ref_ghz"] == pytest.approx(2.5, rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_just_above_and_just_below_zero(tmp_path, sign):
    ghz = [0.40, 0.70, 0.90, 0.90 * (1 + sign * 1e-4), 1.20]
    write_runs(tmp_path, ghz)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["step3_pct"] == pytest.approx(sign * 1e-2, rel=1e-2)
    assert figures["step4_pct"] == pytest.approx(100 * (1.20 / ghz[3] - 1), rel=1e-4)


@pytest.mark.parametrize("ghz", [GHZ, GHZ[::-1]])
def test_unequal_frequencies_in_both_orders(tmp_path, ghz):
    write_runs(tmp_path, ghz)
    code, figures, _ = run(tmp_path)
    assert code == 0
    for n in range(1, 5):
        assert figures[f"step{n}_pct"] == pytest.approx(100 * (ghz[n] / ghz[n - 1] - 1), rel=1e-4)
    assert figures["range"] == pytest.approx(ghz[4] / ghz[0], rel=1e-5)


def test_missing_code_fails_and_names_it(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "dco_code3.txt").unlink()
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "code 3" in message and "dco_code3.txt" in message


def test_missing_column_fails(tmp_path):
    write_runs(tmp_path)
    write_wave(tmp_path / "dco_ref.txt", "v(dco_out)", ring(2.5))
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "reference ring" in message and "v(ref_out)" in message


def test_garbled_number_fails(tmp_path):
    write_runs(tmp_path)
    shutil.copy(CASES / "garbled_wave.txt", tmp_path / "dco_code2.txt")
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "code 2" in message and "line 4" in message


def test_too_few_periods_fail(tmp_path):
    write_runs(tmp_path)
    write_wave(tmp_path / "dco_code0.txt", "v(dco_out)", ring(0.4, periods=6))
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "code 0" in message and "6 whole periods" in message


def test_periods_that_never_settle_fail(tmp_path):
    write_runs(tmp_path)
    edges = 0.3e-9 + np.cumsum([0.0, *(1e-9 * 1.005 ** n for n in range(10))])
    write_wave(tmp_path / "dco_code1.txt", "v(dco_out)", edges)
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "code 1" in message and "never settled" in message


def test_half_swing_is_no_period(tmp_path):
    write_runs(tmp_path)
    time, volts = square(ring(1.2))
    rows = "".join(f" {t:.12e} {0.3 + v / 2:.12e}\n" for t, v in zip(time, volts))
    (tmp_path / "dco_code4.txt").write_text(" time v(dco_out)\n" + rows)
    code, figures, message = run(tmp_path)
    assert code != 0 and not figures
    assert "code 4" in message and "0 whole periods" in message


def test_missing_supply_fails(tmp_path):
    write_runs(tmp_path)
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"} | {"SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "benches/dco.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout
    assert "SIGNOFF_VDD" in done.stderr
