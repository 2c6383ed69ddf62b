import pytest

from sprit.characterise.spice import SimError
from sprit.dco_second import BIAS_TOL, RING_TOL, comparisons, ring_hand


def stage(delay_ps=50.0, start_ps=50.0, bias_ua=100.0):
    figures = {}
    for code in range(5):
        figures.update({f"rise_code{code}_ps": delay_ps, f"fall_code{code}_ps": delay_ps,
                        f"start_rise_code{code}_ps": start_ps, f"start_fall_code{code}_ps": start_ps,
                        f"bias_ua_code{code}": bias_ua})
    return figures


def bias(pd_ua=50.0):
    return {f"pd_ua_code{code}": pd_ua for code in range(5)}


def dco(ghz):
    return {f"f_code{code}_ghz": ghz for code in range(5)}


def test_ring_frequency_is_one_over_two_n_stage_delays():
    assert ring_hand(stage(50.0, 50.0), 0) == pytest.approx(1e3 / (14 * 50.0))


def test_start_stage_counts_once():
    assert ring_hand(stage(50.0, 64.0), 3) == pytest.approx(1e3 / (12 * 50.0 + 2 * 64.0))


def test_agreeing_benches_pass():
    rows = comparisons(stage(), bias(), dco(1e3 / 700), "typ")
    assert len(rows) == 10 and all(r["ok"] for r in rows)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_the_ring_is_caught(factor):
    rows = comparisons(stage(), bias(), dco(factor * 1e3 / 700), "typ")
    assert not any(r["ok"] for r in rows if r["check"] == "ring")


@pytest.mark.parametrize("shift", [1 + BIAS_TOL / 100 + 0.01, 1 - BIAS_TOL / 100 - 0.01])
def test_bias_current_just_past_tolerance_fails(shift):
    rows = comparisons(stage(), bias(50.0 * shift), None, "typ")
    assert not any(r["ok"] for r in rows)


def test_ring_just_inside_tolerance_passes():
    rows = comparisons(stage(), bias(), dco(1e3 / 700 * (1 + RING_TOL / 100 - 0.01)), "typ")
    assert all(r["ok"] for r in rows)


def test_missing_figure_fails():
    figures = stage()
    del figures["fall_code2_ps"]
    with pytest.raises(KeyError):
        comparisons(figures, bias(), dco(1.4), "typ")


def test_zero_period_fails():
    with pytest.raises(SimError, match="add up"):
        ring_hand(stage(0.0, 0.0), 1)
