import os
import re
from pathlib import Path

import numpy as np
import pytest

from sprit.characterise import spice as S
from sprit.library import CELLS

CASES = Path(__file__).parent / "cases" / "sizing"
PORTS = ["A", "Y", "VDD", "VSS"]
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


# KIT RESISTORS

BIAS_PORTS = ["T0", "VBN", "VDD", "VSS"]
RESISTOR = "XR0 VDD VBN VSS rppd w={res_width:.2f}u l={res_length:.2f}u m=1 b=0".format(
    **CELLS["sprit_dco_bias"]["params"])
BIAS = f"""* a schematic resistor and an extracted one
.SUBCKT bias T0 VBN VDD VSS
{RESISTOR}
MN0 VBN VBN VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MP0 VBN T0 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
X9 VBN VBN__x VSS__y rppd l=10u w=0.5u postsim=1
.ENDS
"""


def bias(tmp_path, text=BIAS):
    (tmp_path / "bias.cdl").write_text(text)
    return tmp_path / "bias.cdl"


def test_rppd_resistors_are_read(tmp_path):
    text = S.netlist(bias(tmp_path), "bias", BIAS_PORTS, True)
    assert RESISTOR in text and "X9 VBN VBN__x VSS__y rppd l=10u w=0.5u postsim=1" in text and S.holds_rppd(text)


@pytest.mark.parametrize("new, match", [
    ("XR0 VDD VBN VSS rppd w=0.50u l=20.0#0u m=1 b=0", "garbled number"),
    ("XR0 VDD VBN VSS rppd w=0.50u m=1 b=0", "garbled resistor"),
    ("XR0 VDD VBN VSS rppd w=0.50u l=20.00u m b=0", "garbled resistor"),
    ("XR0 VDD VBN rppd w=0.50u l=20.00u m=1 b=0", "unexpected line"),
    ("XR0 VDD VBN VSS rhigh w=0.50u l=20.00u m=1 b=0", "unexpected line"),
    ("RR0 VDD VBN VSS rppd w=0.50u l=20.00u m=1 b=0", "unexpected line"),
])
def test_garbled_rppd_raises(tmp_path, new, match):
    with pytest.raises(S.SimError, match=match):
        S.netlist(bias(tmp_path, BIAS.replace(RESISTOR, new)), "bias", BIAS_PORTS, True)


def test_missing_rppd_raises(tmp_path):
    text = "\n".join(line for line in BIAS.splitlines() if " rppd " not in line)
    with pytest.raises(S.SimError, match="holds 0 rppd resistors, where its schematic has some"):
        S.netlist(bias(tmp_path, text), "bias", BIAS_PORTS, True)


def test_rppd_where_the_schematic_has_none_raises(tmp_path):
    assert S.holds_rppd(S.netlist(bias(tmp_path), "bias", BIAS_PORTS, None))
    with pytest.raises(S.SimError, match="holds 2 rppd resistors, where its schematic has none"):
        S.netlist(bias(tmp_path), "bias", BIAS_PORTS)
