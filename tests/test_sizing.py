import os
import re
from pathlib import Path

import numpy as np
import pytest

from sprit import sizing as S

CASES = Path(__file__).parent / "cases" / "sizing"
T50 = 100.25e-12


def ramp(t50, rising=True):
    """0 to 1.2 V over 10 ps, crossing 0.6 V at t50, sampled every 1 ps."""
    t = np.arange(0, 300e-12, 1e-12)
    v = np.clip((t - t50) / 10e-12 + 0.5, 0, 1) * 1.2
    return t, v if rising else 1.2 - v


def test_crossing_just_inside_the_window_is_found():
    t, v = ramp(T50)
    assert S.cross(t, v, 0.6, True, 0, T50 + 0.05e-12) == pytest.approx(T50, abs=1e-16)
    assert S.cross(t, v, 0.6, True, T50 - 0.05e-12, 300e-12) == pytest.approx(T50, abs=1e-16)


@pytest.mark.parametrize("window", [(0, T50 - 0.05e-12), (T50 + 0.05e-12, 300e-12)])
def test_crossing_just_outside_the_window_is_absent(window):
    t, v = ramp(T50)
    with pytest.raises(S.SimError, match="no rising crossing"):
        S.cross(t, v, 0.6, True, *window)


def test_crossing_in_the_wrong_direction_is_absent():
    t, v = ramp(T50)
    with pytest.raises(S.SimError):
        S.cross(t, v, 0.6, False, 0, 300e-12)


def test_delay_needs_the_output_inside_the_window():
    t, a = ramp(50e-12)
    y = ramp(150e-12, rising=False)[1]
    assert S.delay(t, a, y, 1.2, True, False, 0, 151e-12) == pytest.approx(100e-12)
    with pytest.raises(S.SimError):
        S.delay(t, a, y, 1.2, True, False, 0, 149e-12)


def test_slew_is_10_to_90_percent():
    t, v = ramp(T50)
    assert S.slew(t, v, 1.2, True, 0, 300e-12) == pytest.approx(8e-12)


@pytest.mark.parametrize("values", [{"typ": 1.02, "slow": 1.04}, {"slow": 1.04, "typ": 1.02}])
def test_worst_and_least_in_both_orders(values):
    assert S.worst(values) == ("slow", 1.04)
    assert S.worst(values, larger_is_worse=False) == ("typ", 1.02)


def test_nothing_to_pick_from_raises():
    with pytest.raises(S.SimError):
        S.worst({})


def test_mismatch_is_symmetric():
    assert S.mismatch_pct(102, 98) == pytest.approx(4.0)
    assert S.mismatch_pct(98, 102) == pytest.approx(4.0)


def test_balance_width_takes_the_least_worst_corner():
    ws = [1.0, 1.1, 1.2]
    assert S.balance_width(ws, [[2, 0, -2], [1, -1, -3]]) in (1.07, 1.08)
    with pytest.raises(S.SimError, match="end of the sweep"):
        S.balance_width(ws, [[3, 2, 1], [2, 1, 0.5]])


def test_table_reads():
    r = S.read_table(CASES / "ok.txt", ["time", "v(l0_4)", "v(l0_5)"])
    assert list(r["v(l0_5)"]) == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt", "short.txt", "nan.txt", "absent.txt"])
def test_bad_output_raises(name):
    with pytest.raises(S.SimError):
        S.read_table(CASES / name, ["time", "v(l0_4)"])


def test_missing_vector_raises():
    with pytest.raises(S.SimError, match="missing"):
        S.read_table(CASES / "ok.txt", ["time", "v(l0_6)"])


def test_wrong_kit_raises():
    with pytest.raises(S.SimError, match="nokit"):
        S.kit_paths(os.environ.get("PDK_ROOT", "/"), "nokit")


@pytest.mark.parametrize("stage", [(1, 0.97, 1, 1.0), (1, 0.74, 1, 1.25), (1, 0.745, 1, 1.0), (1.5, 0.74, 1, 1.0)])
def test_row_template_is_enforced(stage):
    with pytest.raises(ValueError):
        S.check_stage(stage)


def test_failed_simulation_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(S, "OUT", tmp_path)
    text, vectors = S.fit_bench("typ_1p20V_25C")
    with pytest.raises(S.SimError, match="ngspice exit"):
        S.run("bad", text.replace("sg13_lv_nmos w=1u", "nokit_nmos w=1u"), vectors)


PORTS = ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text, value", [("2.16u", 2.16e-6), ("130.00n", 130e-9), ("1.8614e-16", 1.8614e-16),
                                         ("0.2516p", 0.2516e-12), ("1meg", 1e6), ("3", 3.0)])
def test_numbers_read(text, value):
    assert S.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.06uu", "3.5#5e-16", "", "u"])
def test_garbled_number_raises(text):
    with pytest.raises(S.SimError, match="garbled number"):
        S.number(text)


def test_extracted_netlist_reads():
    text = S.netlist(CASES / "sprit_tdc_delay.spice", "sprit_tdc_delay", PORTS)
    assert text.startswith(".subckt sprit_tdc_delay A Y VDD VSS\n") and text.endswith("\n.ends\n")
    assert text.count("sg13_lv_pmos") == 3 and text.count("sg13_lv_nmos") == 3 and "Cw5 VSS Y 3.5556e-16" in text
    assert S.subckt("sprit_tdc_delay_0", text).startswith(".subckt sprit_tdc_delay_0 A Y VDD VSS\n")


def test_cdl_devices_become_instances():
    text = S.netlist(CASES / "sprit_tdc_delay.cdl", "sprit_tdc_delay", PORTS)
    assert "XMN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n ng=3" in text
    assert "PININFO" not in text


@pytest.mark.parametrize("old, new, match", [
    (".ends sprit_tdc_delay", "", "no .ends"),
    ("A Y VDD VSS\n", "Y A VDD VSS\n", "ports"),
    (".subckt sprit_tdc_delay", ".subckt sprit_tdc_dly", "0 subcircuits"),
    ("3.5556e-16", "3.55#56e-16", "garbled number"),
    ("w=1.06u", "w=1.06uu", "garbled number"),
    ("l=0.13u pre_layout=0\nX4", "pre_layout=0\nX4", "garbled device"),
    ("pre_layout=0\nX4", "pre_layout\nX4", "garbled device"),
    ("Cw5 VSS Y", "Cw5 VSS", "unexpected line"),
    ("sg13_lv_pmos", "nokit_pmos", "unexpected line"),
])
def test_garbled_netlist_raises(tmp_path, old, new, match):
    text = (CASES / "sprit_tdc_delay.spice").read_text()
    assert old in text
    (tmp_path / "cell.spice").write_text(text.replace(old, new))
    with pytest.raises(S.SimError, match=match):
        S.netlist(tmp_path / "cell.spice", "sprit_tdc_delay", PORTS)


def test_netlist_without_pmos_raises(tmp_path):
    text = re.sub(r"\n\S+ .* sg13_lv_pmos .*", "", (CASES / "sprit_tdc_delay.spice").read_text())
    (tmp_path / "cell.spice").write_text(text)
    with pytest.raises(S.SimError, match="lacks"):
        S.netlist(tmp_path / "cell.spice", "sprit_tdc_delay", PORTS)


def test_two_subcircuits_of_one_name_raise(tmp_path):
    text = (CASES / "sprit_tdc_delay.spice").read_text()
    (tmp_path / "cell.spice").write_text(text + text)
    with pytest.raises(S.SimError, match="2 subcircuits"):
        S.netlist(tmp_path / "cell.spice", "sprit_tdc_delay", PORTS)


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
