import re
from pathlib import Path

import numpy as np
import pytest

from sprit.characterise import __main__ as command, liberty, spice, tables, verilog
from sprit.characterise.function import FunctionError, parse_function
from sprit.characterise.function import verilog as verilog_expression
from sprit.library import CELLS, LEGAL_TUNE, TUNE_CODES

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sprit.limits.toml"
TYP = spice.corner("typ_1p20V_25C")
INVERTER = {"ports": ["A", "Y", "VDD", "VSS"], "inputs": ["A"], "outputs": {"Y": "!A"}}
WHERE = {"in": "a", "out": "y", "source": "i(va)", "deck": "case deck"}


# CORNERS

def test_locked_corners_are_read():
    corners = spice.locked_corners(LIMITS)
    assert list(corners) == ["typ_1p20V_25C", "slow_1p08V_125C"]
    slow = corners["slow_1p08V_125C"]
    assert (slow.mos, slow.res, slow.vdd, slow.temp) == ("mos_ss", "res_wcs", 1.08, 125)
    assert (TYP.mos, TYP.res, TYP.vdd, TYP.temp) == ("mos_tt", "res_typ", 1.2, 25)


def test_corner_that_is_not_locked_raises():
    with pytest.raises(spice.SimError, match="not locked"):
        spice.corner("typ_1p20V_27C", LIMITS)


def test_wrong_kit_in_the_lock_raises(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(spice.SimError, match="nokit"):
        spice.locked_corners(path)


@pytest.mark.parametrize("text", ['kit = "ihp-sg13g2"\n[[corner]]\nname = "typ"\n', "kit = [", ""])
def test_garbled_or_missing_lock_raises(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text:
        path.write_text(text)
    with pytest.raises(spice.SimError):
        spice.locked_corners(path)


def test_resistor_models_only_where_a_netlist_has_a_resistor():
    assert "cornerRES.lib" not in spice.models(TYP, "XM1 d g s b sg13_lv_nmos w=1u l=0.13u\nRw0 a b 3.4\n")
    assert "cornerRES.lib res_typ" in spice.models(TYP, "XR1 a b sub rppd w=0.5u l=2u\n")


# GRID AND ARCS

def test_loads_span_one_femtofarad_to_the_maximum():
    values = tables.loads(30e-15)
    assert len(values) == tables.POINTS and values[0] == 1e-15 and values[-1] == 30e-15
    assert all(a < b for a, b in zip(values, values[1:]))


@pytest.mark.parametrize("maximum", [1e-15, 0.5e-15, 1.0004e-15])
def test_maximum_load_at_or_near_the_minimum_raises(maximum):
    with pytest.raises(spice.SimError):
        tables.loads(maximum)


def test_every_released_cell_with_an_output_has_a_load_range():
    for spec in CELLS.values():
        if spec["outputs"]:
            tables.loads(spec["max_load_ff"] * 1e-15)


def test_arcs_of_inverter_buffer_nand_and_xor():
    (arc,) = tables.arcs(INVERTER)
    assert (arc.related, arc.pin, arc.inverting, arc.when) == ("A", "Y", True, "")
    (arc,) = tables.arcs({**INVERTER, "outputs": {"Y": "A"}})
    assert not arc.inverting
    nand = tables.arcs({"inputs": ["A", "B"], "outputs": {"Y": "!(A & B)"}})
    assert [(a.related, a.state, a.when) for a in nand] == [("A", {"B": 1}, ""), ("B", {"A": 1}, "")]
    xor = tables.arcs({"inputs": ["A", "B"], "outputs": {"Y": "A ^ B"}})
    assert [(a.related, a.inverting, a.when) for a in xor] == [
        ("A", False, "!B"), ("A", True, "B"), ("B", False, "!A"), ("B", True, "A")]


def test_garbled_function_raises():
    with pytest.raises(FunctionError):
        tables.arcs({**INVERTER, "outputs": {"Y": "!(A"}})


def test_table_deck_states_step_and_window_by_counts():
    cell_loads = tables.loads(30e-15)
    text = tables.table_deck("sprit_tdc_delay", CELLS["sprit_tdc_delay"], ".subckt x\n.ends\n", TYP,
                             tables.arcs(INVERTER)[0], True, cell_loads)
    assert text.startswith("* sprit.characterise sprit_tdc_delay typ_1p20V_25C A_Y rise\n")
    assert "VA a 0 PWL(0 1.2 {start} 1.2 {start+slew/0.8} 0)" in text      # output rises, so A falls
    for s in tables.SLEWS:
        step = s / tables.STEP_DIVISOR
        assert text.count(f"tran {step:g} {tables.WINDOW_STEPS * step:g} 0 {step:g}\n") == len(cell_loads)
        assert f"alterparam start={tables.LEAD_STEPS * step:g}\n" in text
    assert text.count("wrdata ") == len(tables.SLEWS) * len(cell_loads)
    assert tables.WINDOW_STEPS <= 800


# ONE RUN

def run(out_final=0.0, rising=False, load=1e-15, supply_charge=1e-15, leak=0.0):
    """A 10 ps input ramp from 10 ps, the output crossing 50% at 40 ps with 20 ps from 10% to 90%."""
    t = np.linspace(0, 400e-12, 801)
    vin = np.clip((t - 10e-12) / 12.5e-12, 0, 1) * 1.2
    share = np.clip((t - 40e-12) / 25e-12 + 0.5, 0, 1)
    vout = 1.2 - share * (1.2 - out_final) if not rising else share * out_final
    vin = 1.2 - vin if rising else vin
    supply = -leak - np.where((t >= 30e-12) & (t < 40e-12), supply_charge / 10e-12, 0.0)
    source = -np.where((t >= 10e-12) & (t < 22.5e-12), 10e-15 * 1.2 / 12.5e-12, 0.0)
    return {"time": t, "v(a)": vin, "v(y)": vout, "i(vdd)": supply, "i(va)": source}


def test_one_run_is_measured():
    m = tables.measure_run(run(), TYP, 10e-12, 1e-15, True, False, WHERE)
    assert m["delay"] == pytest.approx(40e-12 - 16.25e-12, abs=1e-15)
    assert m["transition"] == pytest.approx(20e-12, abs=1e-15)
    assert m["energy"] == pytest.approx(1.2e-15, rel=1e-3)
    assert m["pin_cap"] == pytest.approx(10e-15, rel=1e-2)


def test_rising_output_energy_leaves_out_the_load_and_leakage():
    data = run(out_final=1.2, rising=True, load=1e-15, supply_charge=2e-15, leak=1e-9)
    m = tables.measure_run(data, TYP, 10e-12, 1e-15, False, True, WHERE)
    assert m["energy"] == pytest.approx(1.2 * 2e-15 - 1e-15 * 1.44, rel=1e-3)


def test_output_just_settled_passes():
    tables.measure_run(run(out_final=0.0119), TYP, 10e-12, 1e-15, True, False, WHERE)


def test_output_just_short_of_settled_fails_with_the_deck():
    with pytest.raises(spice.SimError, match="case deck: output at 0.0121 V, not settled within 800 steps"):
        tables.measure_run(run(out_final=0.0121), TYP, 10e-12, 1e-15, True, False, WHERE)


@pytest.mark.parametrize("t50, fails", [(379e-12, False), (381e-12, True)])
def test_output_crossing_at_the_window_end(t50, fails):
    data = run()
    t = data["time"]
    data["v(y)"] = 1.2 - np.clip((t - t50) / 1e-12 + 0.5, 0, 1) * 1.2
    args = (data, TYP, 9.5e-12, 1e-15, True, False, WHERE)    # window 800 steps of 0.475 ps, 380 ps
    if fails:
        with pytest.raises(spice.SimError, match="no falling crossing"):
            tables.measure_run(*args)
    else:
        assert tables.measure_run(*args)["delay"] == pytest.approx(t50 - 16.25e-12, abs=1e-15)


# LEAKAGE

def test_leakage_read_per_state():
    log = ("Note: x\ni(vdd) = -9.10033e-11\ni(va) = 4.4e-11\nother line\n"
           "i(vdd) = -1.29274e-10\ni(va) = -6.1e-11\n")
    states = [{"A": 0}, {"A": 1}]
    assert tables.leakage(log, states, 1.2, "deck") == [({"A": 0}, pytest.approx(1.2 * 9.10033e-11)),
                                                        ({"A": 1}, pytest.approx(1.2 * (1.29274e-10 + 6.1e-11)))]


@pytest.mark.parametrize("log", ["i(vdd) = -9.1e-11\ni(va) = 1e-12\n", "",
                                 "i(vdd) = -9.1e-11\ni(va) = 1e-12\ni(vdd) = -9.1x-11\ni(va) = 1e-12\n",
                                 "i(vdd) = -9.1e-11\ni(vdd) = -9.1e-11\ni(va) = 1e-12\ni(va) = 1e-12\n"])
def test_missing_or_garbled_leakage_raises(log):
    with pytest.raises(spice.SimError):
        tables.leakage(log, [{"A": 0}, {"A": 1}], 1.2, "deck")


# LIBERTY AND VERILOG

def result(cell_loads, shift=0.0):
    grid = np.add.outer(np.arange(7) * 1e-12, np.arange(7) * 1e-13) + 20e-12 + shift
    edges = {rising: {"delay": grid + (1e-12 if rising else 0), "transition": 2 * grid,
                      "energy": np.full((7, 7), 5e-15)} for rising in (True, False)}
    return {"loads": cell_loads, "arcs": [(tables.arcs(INVERTER)[0], edges)],
            "leakage": [({"A": 0}, 100e-12), ({"A": 1}, 200e-12)],
            "caps": {"A": {"rise": [8.6e-15, 8.5e-15, 8.7e-15], "fall": [8.4e-15, 8.4e-15]}}}


def write(tmp_path, res=None):
    cell_loads = tables.loads(30e-15)
    text = liberty.library(TYP, {"sprit_tdc_delay": (CELLS["sprit_tdc_delay"], res or result(cell_loads))},
                           {"sprit_tdc_delay": (1.92, 3.78)}, "python -m sprit.characterise")
    path = tmp_path / "typ.lib"
    path.write_text(text)
    return text, path


def test_liberty_is_written_and_reads_back(tmp_path):
    text, path = write(tmp_path)
    assert text.startswith("/* Written by `python -m sprit.characterise`")
    lib = liberty.read(path)
    for edge in ("rise", "fall"):
        assert lib[f"slew_lower_threshold_pct_{edge}"] == 10 and lib[f"slew_upper_threshold_pct_{edge}"] == 90
        assert lib[f"input_threshold_pct_{edge}"] == 50 and lib[f"output_threshold_pct_{edge}"] == 50
    cell = lib.get_group("cell", "sprit_tdc_delay")
    assert float(cell["area"]) == pytest.approx(1.92 * 3.78)
    pin = cell.get_group("pin", "A")
    assert float(pin["rise_capacitance"]) == pytest.approx(0.0086) and float(pin["capacitance"]) == pytest.approx(0.0085)
    assert liberty.timing_value(lib, "sprit_tdc_delay", "Y", "A", "cell_rise", (0, 0)) == pytest.approx(0.021)
    assert liberty.timing_value(lib, "sprit_tdc_delay", "Y", "A", "cell_fall", (6, 6)) == pytest.approx(0.0266)


def test_empty_table_cell_stops_the_writer(tmp_path):
    res = result(tables.loads(30e-15))
    res["arcs"][0][1][True]["delay"][3, 4] = np.nan
    with pytest.raises(spice.SimError, match="A_Y cell_rise: empty or garbled table"):
        write(tmp_path, res)


def test_pin_without_capacitance_stops_the_writer(tmp_path):
    res = result(tables.loads(30e-15))
    res["caps"]["A"]["fall"] = []
    with pytest.raises(spice.SimError, match="pin A"):
        write(tmp_path, res)


def test_cell_without_lef_size_stops_the_writer():
    with pytest.raises(spice.SimError, match="no SIZE"):
        liberty.library(TYP, {"sprit_tdc_delay": (CELLS["sprit_tdc_delay"], result(tables.loads(30e-15)))}, {},
                        "python -m sprit.characterise")


@pytest.mark.parametrize("text", ["MACRO a\n  CLASS CORE ;\nEND a\n", None])
def test_lef_without_size_or_file_raises(tmp_path, text):
    path = tmp_path / "cells.lef"
    if text:
        path.write_text(text)
    with pytest.raises(spice.SimError):
        liberty.lef_sizes(path)


def test_garbled_liberty_raises(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) {\n  cell (y) {\n")
    with pytest.raises(spice.SimError, match="unreadable"):
        liberty.read(path)


def test_verilog_takes_its_delays_from_the_liberty(tmp_path):
    _, path = write(tmp_path)
    lib = liberty.read(path)
    text = verilog.library({"sprit_tdc_delay": CELLS["sprit_tdc_delay"]}, lib, "python -m sprit.characterise", "x.lib")
    rise = liberty.timing_value(lib, "sprit_tdc_delay", "Y", "A", "cell_rise", verilog.SPECIFY_POINT)
    fall = liberty.timing_value(lib, "sprit_tdc_delay", "Y", "A", "cell_fall", verilog.SPECIFY_POINT)
    assert rise != fall
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in text
    assert "module sprit_tdc_delay (A, Y);" in text and "assign Y = ~A;" in text


# NGSPICE

def test_window_too_short_for_the_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "SLEWS", (10e-12,))
    monkeypatch.setattr(tables, "WINDOW_STEPS", 100)
    subckt = spice.netlist(ROOT / "cells" / "sprit_tdc_delay.cdl", "sprit_tdc_delay", INVERTER["ports"])
    arc = tables.arcs(CELLS["sprit_tdc_delay"])[0]
    with pytest.raises(spice.SimError, match=r"deck.cir r0_1: output at .* not settled within 100 steps"):
        tables.run_table(tmp_path / "short", "sprit_tdc_delay", CELLS["sprit_tdc_delay"], subckt, TYP, arc, True,
                         [1e-15, 30e-15])
    result = tables.run_table(tmp_path / "ok", "sprit_tdc_delay", CELLS["sprit_tdc_delay"], subckt, TYP, arc,
                              True, [1e-15, 1.5e-15])
    delays = result["tables"]["delay"]
    assert delays.shape == (1, 2) and 5e-12 < delays[0, 0] < delays[0, 1] < 50e-12


# DCO CELLS

STAGE, START, BIAS = (CELLS[c] for c in ("sprit_dco_stage", "sprit_dco_start", "sprit_dco_bias"))
NAMES = ["!T0 & !T1 & !T2 & !T3", "T0 & !T1 & !T2 & !T3", "T0 & T1 & !T2 & !T3", "T0 & T1 & T2 & !T3",
         "T0 & T1 & T2 & T3"]


def code(state):
    return tuple(int(state[p]) for p in tables.TUNE_PINS)


def test_legal_codes_are_the_thermometer_codes():
    assert tables.legal(STAGE) == LEGAL_TUNE and tables.legal(INVERTER) == "1"
    assert sorted({code(s) for s in tables.legal_states(STAGE)}) == sorted(TUNE_CODES)
    assert [len(tables.legal_states(spec)) for spec in (STAGE, START, BIAS)] == [10, 20, 5]


def test_stage_has_one_arc_per_code_and_start_two():
    assert [(a.related, a.inverting, a.when) for a in tables.arcs(STAGE)] == [("A", True, n) for n in NAMES]
    assert [(a.related, a.when) for a in tables.arcs(START)] == (
        [("A", f"EN & {n}") for n in NAMES] + [("EN", f"A & {n}") for n in NAMES])
    assert all(a.inverting for a in tables.arcs(START)) and tables.arcs(BIAS) == []


def held(deck):
    """Every tune code that a deck applies: by its DC sources, and in each state that a leakage or pin deck sets."""
    levels, codes = {}, set()
    for line in deck.splitlines() + ["op"]:
        found = re.fullmatch(r"(?:V|alter V|alterparam (lo|hi)_)(t\d)(?: t\d 0 | dc=|=)(\S+)", line, re.I)
        if found:
            levels[found[1] or "", found[2].upper()] = int(float(found[3]) > 0.6)
        elif line in ("op", "reset"):
            codes |= {tuple(levels[end, p] for p in tables.TUNE_PINS)
                      for end in ("", "lo", "hi") if (end, "T0") in levels}
    return codes


def test_no_deck_sets_an_illegal_code():
    subckt, seen = ".subckt x\n.ends\n", set()
    for cell, spec in (("sprit_dco_stage", STAGE), ("sprit_dco_start", START), ("sprit_dco_bias", BIAS)):
        cell_arcs = tables.arcs(spec)
        decks = [tables.table_deck(cell, spec, subckt, TYP, arc, True, [1e-15, 2e-15]) for arc in cell_arcs]
        decks += [tables.leakage_deck(cell, spec, subckt, TYP, tables.legal_states(spec)),
                  tables.pin_deck(cell, spec, subckt, TYP, tables.pin_steps(spec, cell_arcs))]
        for deck in decks:
            seen |= held(deck)
    assert seen == set(TUNE_CODES)


def test_leakage_is_over_legal_states_only():
    deck = tables.leakage_deck("sprit_dco_start", START, ".subckt x\n.ends\n", TYP, tables.legal_states(START))
    assert deck.count("\nop\n") == 20
    assert {code(s) for s in tables.legal_states(START)} == set(TUNE_CODES)


def test_tune_pins_step_between_neighbouring_codes():
    steps = tables.pin_steps(STAGE, tables.arcs(STAGE))
    assert {pin for pin, _, _ in steps} == set(tables.TUNE_PINS) and len(steps) == 16
    for pin, before, after in steps:
        assert {code(before), code(after)} <= set(TUNE_CODES)
        assert [p for p in before if before[p] != after[p]] == [pin]
    assert len(tables.pin_steps(START, tables.arcs(START))) == 32
    assert len(tables.pin_steps(BIAS, [])) == 8


def test_starved_cells_get_the_bias_cell_on_their_own_nodes():
    fixture = tables.instances("sprit_dco_stage", STAGE).splitlines()[1]
    assert fixture == "XBIAS t0 t1 t2 t3 vbn vbp vdd 0 sprit_dco_bias"
    assert "XBIAS" not in tables.instances("sprit_tdc_delay", CELLS["sprit_tdc_delay"])


def test_starved_cells_bring_the_bias_cell_along():
    assert command.needed(["sprit_dco_stage"]) == ["sprit_dco_stage", "sprit_dco_bias"]
    assert command.needed(["sprit_tdc_delay"]) == ["sprit_tdc_delay"]


def test_extracted_bias_cell_must_hold_resistors_as_its_schematic(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = (ROOT / "cells" / "sprit_dco_bias.cdl").read_text()
    (tmp_path / "bias.spice").write_text("\n".join(line for line in text.splitlines() if " rppd " not in line))
    with pytest.raises(spice.SimError, match="holds 0 rppd resistors, where its schematic has some"):
        command.read({"sprit_dco_bias": tmp_path / "bias.spice"}, "sprit_dco_bias")
    with pytest.raises(spice.SimError, match="no netlist"):
        command.given(["sprit_dco_bias"], str(tmp_path / "none_{cell}.spice"))


def pin_run(end_current=0.0):
    """A T-pin step at 100 ps: 3 fF at 1.2 V over the 125 ps ramp from 100 ps."""
    t = np.linspace(0, 4e-9, 801)
    i = -np.where((t >= 100e-12) & (t < 225e-12), 3e-15 * 1.2 / 125e-12, 0.0)
    i[-1] = end_current
    return {"time": t, "i(vt0)": i}


@pytest.mark.parametrize("end, fails", [(0.0, False), (8.9e-9, False), (9.1e-9, True)])
def test_pin_run_settles_or_fails(end, fails):
    # 1% of 3.6 fC carried over the 4 ns window is 9 nA
    if fails:
        with pytest.raises(spice.SimError, match="case p0: input current .* not settled"):
            tables.measure_pin(pin_run(end), TYP, 100e-12, "i(vt0)", "case p0")
    else:
        assert tables.measure_pin(pin_run(end), TYP, 100e-12, "i(vt0)", "case p0") == pytest.approx(3e-15, rel=0.01)


def test_missing_pin_run_fails(tmp_path, monkeypatch):
    steps = tables.pin_steps(STAGE, tables.arcs(STAGE))[:4]

    def fake(folder, text):
        folder.mkdir(parents=True)
        for k in (0, 1, 3):
            data = pin_run()
            rows = np.column_stack([data["time"], np.zeros(801), data["i(vt0)"]])
            np.savetxt(folder / f"p{k}.txt", rows, header="time v(t0) i(vt0)", comments="")
        return 1.0

    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(spice.SimError, match="p2.txt: no ngspice output"):
        tables.run_pins(tmp_path / "pins", "sprit_dco_stage", STAGE, "", TYP, steps)


def dco_result(cell_arcs, cell_loads):
    edges = lambda k: {rising: {"delay": np.full((7, 7), (100 - 10 * k + rising) * 1e-12),
                               "transition": np.full((7, 7), 50e-12), "energy": np.full((7, 7), 5e-15)}
                       for rising in (True, False)}
    caps = {"rise": [3e-15, 3e-15], "fall": [3.1e-15, 3.1e-15]}
    return {"loads": cell_loads, "arcs": [(arc, edges(k)) for k, arc in enumerate(cell_arcs)],
            "leakage": [(s, 1e-10) for s in tables.legal_states(STAGE)], "caps": {p: caps for p in STAGE["inputs"]}}


def test_dco_liberty_and_verilog(tmp_path):
    cell_loads = tables.loads(20e-15)
    bias = {"loads": [], "arcs": [], "leakage": [(s, 1e-4) for s in tables.legal_states(BIAS)],
            "caps": {p: {"rise": [2.5e-15], "fall": [2.5e-15]} for p in BIAS["inputs"]}}
    cells = {"sprit_dco_stage": (STAGE, dco_result(tables.arcs(STAGE), cell_loads)), "sprit_dco_bias": (BIAS, bias)}
    path = tmp_path / "dco.lib"
    path.write_text(liberty.library(TYP, cells, {c: (4.8, 3.78) for c in cells}, "python -m sprit.characterise"))
    lib = liberty.read(path)
    for name, direction in (("sprit_dco_stage", "input"), ("sprit_dco_bias", "output")):
        for pin in ("VBN", "VBP"):
            group = lib.get_group("cell", name).get_group("pin", pin)
            assert group["direction"] == direction and not group.groups and len(group.attributes) == 1
    bias_cell = lib.get_group("cell", "sprit_dco_bias")
    assert float(bias_cell.get_group("pin", "T2")["capacitance"]) == pytest.approx(0.0025)
    assert len(bias_cell.get_groups("leakage_power")) == 5 and "lu_table_template" not in [
        g.group_name for g in lib.groups if "sprit_dco_bias" in str(g.args)]
    text = verilog.library({c: CELLS[c] for c in cells}, lib, "python -m sprit.characterise", "x.lib")
    assert "module sprit_dco_stage (A, T0, T1, T2, T3, Y, VBN, VBP);" in text and "  input VBP;" in text
    assert "module sprit_dco_bias (T0, T1, T2, T3, VBN, VBP);" in text and "  output VBN;" in text
    assert "if (T0 == 1'b0 && T1 == 1'b0 && T2 == 1'b0 && T3 == 1'b0) (A => Y) = (0.1010, 0.1000);" in text
    assert "if (T0 == 1'b1 && T1 == 1'b1 && T2 == 1'b1 && T3 == 1'b1) (A => Y) = (0.0610, 0.0600);" in text
    assert text.count("(A => Y)") == 5


# FUNCTIONS

@pytest.mark.parametrize("function, inputs", [("A &", ["A"]), ("B", ["A"]), ("!(A", ["A"]), ("A B", ["A", "B"]),
                                              ("A # B", ["A", "B"]), ("", ["A"]), ("()", ["A"])])
def test_bad_functions_raise(function, inputs):
    with pytest.raises(FunctionError):
        parse_function(function, inputs)


@pytest.mark.parametrize("function, expression", [("!A", "~A"), ("A", "A"), ("!(A & B)", "~(A & B)"),
                                                  ("A ^ !B", "(A ^ ~B)"), ("A' | 0", "(~A | 1'b0)")])
def test_functions_in_verilog(function, expression):
    assert verilog_expression(parse_function(function, ["A", "B"])) == expression
