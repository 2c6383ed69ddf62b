import re
from pathlib import Path

import pytest

from sprit import sizing as S

CASES = Path(__file__).parent / "cases" / "sizing"
PORTS = ["A", "Y", "VDD", "VSS"]


def test_balance_width_takes_the_least_worst_corner():
    ws = [1.0, 1.1, 1.2]
    assert S.balance_width(ws, [[2, 0, -2], [1, -1, -3]]) in (1.07, 1.08)
    with pytest.raises(S.SimError, match="end of the sweep"):
        S.balance_width(ws, [[3, 2, 1], [2, 1, 0.5]])


@pytest.mark.parametrize("stage", [(1, 0.97, 1, 1.0), (1, 0.74, 1, 1.25), (1, 0.745, 1, 1.0), (1.5, 0.74, 1, 1.0)])
def test_row_template_is_enforced(stage):
    with pytest.raises(ValueError):
        S.check_stage(stage)


def test_subckt_renames_a_netlist():
    text = S.netlist(CASES / "sprit_tdc_delay.spice", "sprit_tdc_delay", PORTS)
    assert S.subckt("sprit_tdc_delay_0", text).startswith(".subckt sprit_tdc_delay_0 A Y VDD VSS\n")


def test_failed_simulation_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(S, "OUT", tmp_path)
    text, vectors = S.fit_bench("typ_1p20V_25C")
    with pytest.raises(S.SimError, match="ngspice exit"):
        S.run("bad", text.replace("sg13_lv_nmos w=1u", "nokit_nmos w=1u"), vectors)



def test_missing_extracted_netlist_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(S, "POST", tmp_path / "out")
    monkeypatch.setattr(S, "OUT", S.OUT)
    monkeypatch.setattr(S, "JOBS", S.JOBS)
    with pytest.raises(S.SimError):
        S.cli(["--extracted", str(tmp_path / "absent"), "-j", "1"])
    assert not (tmp_path / "out").exists()


def test_no_jobs_is_refused():
    with pytest.raises(SystemExit):
        S.cli(["-j", "0"])


def test_rescaled_fingers_get_the_diffusion_of_the_new_width():
    text = S.netlist(CASES / "sprit_tdc_delay.spice", "sprit_tdc_delay", PORTS)
    new, old = S.rescale(text, "A", 1.12)
    assert old == [1.06]
    devices = {ln.split()[0]: dict(x.split("=", 1) for x in ln.split()[6:]) for ln in new.splitlines()
               if "sg13_lv_" in ln}
    x0 = {k: S.number(v) for k, v in devices["X0"].items()}
    # 1.12 um fingers with 0.38 um shared and 0.34 um end diffusions, the shared one split between two fingers
    assert x0["w"] == pytest.approx(1.12e-6)
    assert x0["ad"] == pytest.approx(0.19 * 1.12e-12) and x0["pd"] == pytest.approx((0.38 + 1.12) * 1e-6)
    assert x0["as"] == pytest.approx(0.34 * 1.12e-12) and x0["ps"] == pytest.approx(2 * (0.34 + 1.12) * 1e-6)
    assert devices["X3"]["w"] == "0.74u" and devices["X4"]["ad"] == "0.1406p"
    assert [ln for ln in new.splitlines() if "sg13_lv_pmos" not in ln] == \
        [ln for ln in text.splitlines() if "sg13_lv_pmos" not in ln]


def test_rescaling_to_the_drawn_width_changes_nothing():
    text = S.netlist(CASES / "sprit_tdc_delay.spice", "sprit_tdc_delay", PORTS)
    new = S.rescale(text, "A", 1.06)[0]
    for a, b in zip(text.split(), new.split()):
        assert a == b or S.number(a.split("=")[1]) == pytest.approx(S.number(b.split("=")[1]))


@pytest.mark.parametrize("net", ["Y", "VDD", "n9", "A"])
def test_net_gating_no_pmos_raises(net):
    text = S.netlist(CASES / "sprit_tdc_delay.spice", "sprit_tdc_delay", PORTS)
    text = re.sub(r"^(\S+ \S+) A (.* sg13_lv_pmos .*)$", r"\1 B \2", text, flags=re.M)
    with pytest.raises(S.SimError, match=f"net {net} gates no pMOS"):
        S.rescale(text, net, 1.1)


def test_finger_variants_read():
    assert S.finger_variants("n1=1.17,1.19,1.21") == [("n1", 1.17), ("n1", 1.19), ("n1", 1.21)]
    assert S.finger_variants(f"A={S.MAX_PMOS_FINGER}") == [("A", S.MAX_PMOS_FINGER)]


@pytest.mark.parametrize("spec, match", [
    (f"A={S.MAX_PMOS_FINGER + S.GRID:.2f}", "finger range"), ("A=0", "finger range"), ("A=1.175", "grid"),
    ("A", "NET=WIDTH"), ("=1.1", "NET=WIDTH"), ("A B=1.1", "NET=WIDTH"),
    ("A=", "garbled width"), ("A=1.17,", "garbled width"), ("A=1.17u", "garbled width"), ("A=1.1x", "garbled width"),
])
def test_bad_finger_variant_raises(spec, match):
    with pytest.raises(S.SimError, match=match):
        S.finger_variants(spec)


@pytest.mark.parametrize("spec", [f"n1={S.MAX_PMOS_FINGER + S.GRID:.2f}", "n1=1.17,1.1.9", "n1=1.17,1.17"])
def test_bad_finger_option_fails_before_any_run(tmp_path, monkeypatch, spec):
    monkeypatch.setattr(S, "POST", tmp_path / "out")
    monkeypatch.setattr(S, "OUT", S.OUT)
    monkeypatch.setattr(S, "JOBS", S.JOBS)
    with pytest.raises(SystemExit):
        S.cli(["--extracted", str(tmp_path), "-j", "1", "--pmos-finger", spec])
    assert not (tmp_path / "out").exists()


def test_finger_option_needs_extracted():
    with pytest.raises(SystemExit):
        S.cli(["--pmos-finger", "n1=1.17"])


def test_layout_allowance_off_marks_every_mos_line_and_nothing_else():
    for text in (S.netlist(CASES / "sprit_tdc_delay.cdl", "sprit_tdc_delay", PORTS),
                 S.netlist(CASES / "sprit_tdc_delay.spice", "sprit_tdc_delay", PORTS).replace(
                     "pre_layout=0", "pre_layout=1")):
        new = S.layout_allowance_off(text)
        for a, b in zip(text.splitlines(), new.splitlines(), strict=True):
            if "sg13_lv_" in a:
                assert b.endswith(" pre_layout=0") and b.count("pre_layout") == 1
                assert b.split()[:6] == a.split()[:6]
            else:
                assert b == a


@pytest.mark.parametrize("worse", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_driver_worst_in_both_orders(worse):
    b = {c: {"rise": 100.0, "fall": 100.0, "cin": 10.0} for c in S.CORNERS}
    m = {c: {"rise": 101.0, "fall": 102.0 if c == worse else 99.0, "cin": 9.5 if c == worse else 9.2}
         for c in S.CORNERS}
    w = S.drv_worst(m, b)
    assert w["delay_ratio"] == pytest.approx(1.02) and w["delay_ratio_at"] == f"{worse} fall"
    assert w["cin_ratio"] == pytest.approx(0.95)


# SECOND CALCULATIONS

ROOT = Path(__file__).resolve().parent.parent
XS, YS = [0.01, 0.02, 0.05], [0.001, 0.003]
TABLE = [[1.0, 2.0], [3.0, 5.0], [4.0, 10.0]]
RUN_LOG = """Circuit: * run at tt, 1.2 v, 25 c
t_fall              =  2.701646e-11 targ=  2.581752e-10 trig=  2.311587e-10
t_rise              =  2.702200e-11 targ=  1.261909e-09 trig=  1.234887e-09
rise_ps = 2.7022000000e+01
fall_ps = 2.7016460000e+01
Note: Simulation executed from .control section
"""


def test_interpolation_is_exact_at_the_grid_points():
    for i, x in enumerate(XS):
        for j, y in enumerate(YS):
            assert S.bilinear(XS, YS, TABLE, x, y) == pytest.approx(TABLE[i][j], abs=1e-12)


def test_interpolation_is_linear_between_the_grid_points():
    assert S.bilinear(XS, YS, TABLE, 0.015, 0.001) == pytest.approx(2.0)
    assert S.bilinear(XS, YS, TABLE, 0.02, 0.002) == pytest.approx(4.0)
    assert S.bilinear(XS, YS, TABLE, 0.03, 0.0015) == pytest.approx((2 * 3.0 + 4.0) / 3 * 0.75
                                                                    + (2 * 5.0 + 10.0) / 3 * 0.25)


@pytest.mark.parametrize("x, y", [(0.0099, 0.002), (0.0501, 0.002), (0.02, 0.00099), (0.02, 0.00301)])
def test_interpolation_outside_the_table_raises(x, y):
    with pytest.raises(S.SimError, match="outside the table"):
        S.bilinear(XS, YS, TABLE, x, y)


@pytest.mark.parametrize("tolerance", [S.VM_TOL, S.DRV_TOL, S.LIB_TOL])
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_just_inside_and_just_past_its_tolerance(tolerance, sign):
    inside = S.compare("x", "typ_1p20V_25C", "rise", 100 * (1 + sign * 0.999 * tolerance / 100), 100.0, tolerance)
    past = S.compare("x", "typ_1p20V_25C", "rise", 100 * (1 + sign * 1.001 * tolerance / 100), 100.0, tolerance)
    assert inside["ok"] and inside["margin_pct"] == pytest.approx(0.001 * tolerance)
    assert not past["ok"] and past["margin_pct"] == pytest.approx(-0.001 * tolerance)
    assert inside["diff_pct"] == pytest.approx(sign * 0.999 * tolerance)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    rows = [S.compare("lib", "typ_1p20V_25C", "rise", 106.0, 100.0, S.LIB_TOL),
            S.compare("lib", "slow_1p08V_125C", "fall", 95.0, 100.0, S.LIB_TOL)][::order]
    i, margin = S.least_margin(rows)
    assert rows[i]["corner"] == "typ_1p20V_25C" and margin == pytest.approx(S.LIB_TOL - 6.0)


def test_figures_are_read_from_a_run_log(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    assert S.run_figures(tmp_path / "run.log", ["rise_ps", "fall_ps"]) == {"rise_ps": 27.022, "fall_ps": 27.01646}


def test_missing_run_log_raises(tmp_path):
    with pytest.raises(S.SimError, match="no run.log"):
        S.run_figures(tmp_path / "run.log", ["rise_ps"])


def test_run_log_without_a_figure_raises(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG.replace("fall_ps = 2.7016460000e+01\n", ""))
    with pytest.raises(S.SimError, match="no figure fall_ps"):
        S.run_figures(tmp_path / "run.log", ["rise_ps", "fall_ps"])


@pytest.mark.parametrize("value", ["2.70x1e+01", "", "nan", "27.0 ps", "27.0p", "2.7e+01 targ= 1e-10"])
def test_garbled_figure_raises(tmp_path, value):
    (tmp_path / "run.log").write_text(RUN_LOG.replace("= 2.7016460000e+01", f"= {value}"))
    with pytest.raises(S.SimError, match="garbled figure"):
        S.run_figures(tmp_path / "run.log", ["rise_ps", "fall_ps"])


def test_figure_printed_twice_raises(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG + "rise_ps = 2.8e+01\n")
    with pytest.raises(S.SimError, match="printed twice"):
        S.run_figures(tmp_path / "run.log", ["rise_ps"])


class Finished:
    def __init__(self, returncode):
        self.returncode, self.stdout, self.stderr = returncode, "", "ngspice: timestep too small\n"


def test_signoff_run_without_a_run_log_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(S.subprocess, "run", lambda *a, **k: Finished(0))
    with pytest.raises(S.SimError, match="no run.log"):
        S.signoff_figures(tmp_path / "signoff", {"delay": ["rise_ps"]}, 2)


def test_failed_signoff_run_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(S.subprocess, "run", lambda *a, **k: Finished(1))
    with pytest.raises(S.SimError, match="exit 1"):
        S.signoff_figures(tmp_path / "signoff", {"delay": ["rise_ps"]}, 2)
    assert "timestep too small" in (tmp_path / "signoff.log").read_text()


def test_stale_run_log_is_not_read(tmp_path, monkeypatch):
    stale = tmp_path / "signoff" / "spec" / "delay" / "typ_1p20V_25C" / "run.log"
    stale.parent.mkdir(parents=True)
    stale.write_text(RUN_LOG)
    monkeypatch.setattr(S.subprocess, "run", lambda *a, **k: Finished(0))
    with pytest.raises(S.SimError, match="no run.log"):
        S.signoff_figures(tmp_path / "signoff", {"delay": ["rise_ps"]}, 2)


def test_tap_load_is_read_from_the_delay_bench():
    tap = S.deck_params((ROOT / "benches" / "delay.sp").read_text(), ("cdpin", "cwire"))
    assert tap == {"cdpin": pytest.approx(1.5e-15), "cwire": pytest.approx(1.61e-15)}


def test_missing_cwire_raises():
    text = "\n".join(ln for ln in (ROOT / "benches" / "delay.sp").read_text().splitlines()
                     if not ln.startswith(".param cwire"))
    with pytest.raises(S.SimError, match="no .param cwire"):
        S.deck_params(text, ("cdpin", "cwire"))


@pytest.mark.parametrize("line", [".param cwire={2*cdpin}", ".param cwire=1.61f\n.param cwire=1.7f"])
def test_cwire_not_a_single_number_raises(line):
    with pytest.raises(S.SimError, match="cwire"):
        S.deck_params(f".param cdpin=1.5f\n{line}\n", ("cdpin", "cwire"))


def test_released_stages_are_the_drawn_sizes():
    assert S.released_stages("sprit_tdc_delay") == [(3, 0.74, 3, 1.06)]
    assert S.released_stages("sprit_clkdrv_8") == [(3, 0.72, 3, 1.04), (8, 0.74, 8, 1.19)]


def test_transfer_curve_bench_takes_a_netlist():
    text = S.netlist(CASES / "sprit_tdc_delay.spice", "sprit_tdc_delay", PORTS)
    deck, vectors = S.vtc_bench("typ_1p20V_25C", [text])
    assert ".subckt sprit_tdc_delay_0 A Y VDD VSS\n" in deck and "X0 a y0 vdd 0 sprit_tdc_delay_0\n" in deck
    assert vectors == ["v-sweep", "v(y0)"]


LIBERTY = """library (case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  cell (sprit_tdc_delay) {
    pin (A) {
      direction : input;
      capacitance : 0.0086;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.01, 0.02, 0.05");
          index_2 ("0.001, 0.003");
          values ("1, 2", "3, 5", "4, 10");
        }
      }
    }
  }
}
"""


def test_liberty_table_and_pin_capacitance_are_read_in_seconds_and_farads(tmp_path):
    (tmp_path / "case.lib").write_text(LIBERTY)
    lib = S.liberty.read(tmp_path / "case.lib")
    S.liberty_units(lib, "case.lib")
    x, y, v = S.liberty.delay_table(lib, "sprit_tdc_delay", "Y", "A", "cell_rise", "case.lib")
    assert x == pytest.approx([1e-11, 2e-11, 5e-11]) and y == pytest.approx([1e-15, 3e-15])
    assert v[2][1] == pytest.approx(10e-9)
    assert S.pin_capacitance(lib, "case.lib", "sprit_tdc_delay", "A") == pytest.approx(8.6e-15)
    with pytest.raises(S.SimError, match="cell_fall"):
        S.liberty.delay_table(lib, "sprit_tdc_delay", "Y", "A", "cell_fall", "case.lib")


@pytest.mark.parametrize("old, new", [('"1ns"', '"1ps"'), ("(1, pf)", "(1, ff)"),
                                      ("slew_lower_threshold_pct_fall : 10", "slew_lower_threshold_pct_fall : 20")])
def test_liberty_in_other_units_or_thresholds_raises(tmp_path, old, new):
    (tmp_path / "case.lib").write_text(LIBERTY.replace(old, new))
    with pytest.raises(S.SimError, match="not"):
        S.liberty_units(S.liberty.read(tmp_path / "case.lib"), "case.lib")


def test_second_refuses_extracted():
    with pytest.raises(SystemExit):
        S.cli(["--second", "--extracted", "build/extracted"])


# WHAT THE SECOND CALCULATIONS CATCH
# Figures of `python -m sprit.sizing --second`, 2026-12-20, typical corner; each case puts one wrong input
# into a comparison. The exchanged edges are listed misses: both cells are balanced, so no tolerance sees them.

FIT = {"n": {"beta": 946e-6, "vt": 0.397}, "p": {"beta": 524e-6, "vt": 0.377}}
VM_RUN = 0.6028
LE = {"rise": [13.34e-12, 8.99e-12], "fall": [13.12e-12, 9.58e-12], "c_um": 1.807e-15}
DRV_RUN = {"rise": 102.12e-12, "fall": 101.51e-12}
DELAY_RUN = {"rise": 27.02e-12, "fall": 27.02e-12}
EDGE_RUN = {"rise": 28.03e-12, "fall": 37.55e-12}   # input edge that makes each output edge
TAP = 1.5e-15 + 1.61e-15
OTHER = {"rise": "fall", "fall": "rise"}


def vm_case(wrong):
    wn, wp, fit = 2.22, 3.18, FIT
    if wrong == "pMOS width x 2":
        wp *= 2
    elif wrong == "pMOS width / 2":
        wp /= 2
    elif wrong == "nMOS and pMOS fits exchanged":
        fit = {"n": FIT["p"], "p": FIT["n"]}
    return [S.compare("vm", "typ", "V_M", S.vm_hand(fit, wn, wp, 1.2), VM_RUN, S.VM_TOL)]


def drv_case(wrong):
    (g1, g2), load = (S.gate_um(st) for st in S.released_stages("sprit_clkdrv_8")), S.DRV_LOAD
    if wrong == "load x 2":
        load *= 2
    elif wrong == "stage 2 gate / 2":
        g2 /= 2
    elif wrong == "stage 1 gate x 2":
        g1 *= 2
    hand = S.driver_hand(LE, g1, g2, load)
    edge = (lambda e: OTHER[e]) if wrong == "rise and fall exchanged" else (lambda e: e)
    return [S.compare("drv", "typ", e, hand[edge(e)], DRV_RUN[e], S.DRV_TOL) for e in ("rise", "fall")]


def lib_case(wrong):
    path = Path(__file__).parent.parent / "views" / "lib" / "sprit_typ_1p20V_25C.lib"
    lib = S.liberty.read(path)
    pin = S.pin_capacitance(lib, path, "sprit_tdc_delay", "A")
    tables = {e: S.liberty.delay_table(lib, "sprit_tdc_delay", "Y", "A", f"cell_{e}", path) for e in ("rise", "fall")}
    rows = []
    for e in ("rise", "fall"):
        table = tables[OTHER[e]] if wrong == "cell_rise and cell_fall exchanged" else tables[e]
        edge = EDGE_RUN[OTHER[e]] if wrong == "input edges exchanged" else EDGE_RUN[e]
        load = TAP + (0 if wrong == "pin A capacitance left out" else pin)
        run = DELAY_RUN[OTHER[e]] if wrong == "bench rise and fall exchanged" else DELAY_RUN[e]
        rows.append(S.compare("lib", "typ", e, S.bilinear(*table, edge, load), run, S.LIB_TOL))
    return rows


@pytest.mark.parametrize("case, wrong, caught", [
    (vm_case, "", False), (vm_case, "pMOS width x 2", True), (vm_case, "pMOS width / 2", True),
    (vm_case, "nMOS and pMOS fits exchanged", True),
    (drv_case, "", False), (drv_case, "load x 2", True), (drv_case, "stage 2 gate / 2", True),
    (drv_case, "stage 1 gate x 2", True), (drv_case, "rise and fall exchanged", False),
    (lib_case, "", False), (lib_case, "input edges exchanged", True),
    (lib_case, "cell_rise and cell_fall exchanged", True), (lib_case, "pin A capacitance left out", True),
    (lib_case, "bench rise and fall exchanged", False),
])
def test_what_each_comparison_catches(case, wrong, caught):
    rows = case(wrong)
    assert any(not r["ok"] for r in rows) == caught, [round(r["diff_pct"], 2) for r in rows]
