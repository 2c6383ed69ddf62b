import copy
import re
from pathlib import Path

import pytest

from sprit import cdlcheck
from sprit.library import CELLS
from sprit.schematic.starved import SchematicError, cdl

ROOT = Path(__file__).parents[1]


def devices(text):
    """{name: (drain, gate, source, bulk, model)} of the M lines."""
    return {f[0]: tuple(f[1:6]) for f in (ln.split() for ln in text.splitlines()) if f and f[0].startswith("M")}


# GENERATED CELLS

@pytest.mark.parametrize("name", ["sprit_dco_stage", "sprit_dco_start", "sprit_dco_bias"])
def test_committed_cdl_is_the_generators(name):
    assert cdlcheck.check(name, ROOT / "cells") == []


def test_edited_cdl_is_caught(tmp_path):
    text = (ROOT / "cells" / "sprit_dco_stage.cdl").read_text().replace("w=2.00u", "w=2.10u", 1)
    (tmp_path / "sprit_dco_stage.cdl").write_text(text)
    assert "line" in cdlcheck.check("sprit_dco_stage", tmp_path)[0]


def test_missing_generated_cdl_fails(tmp_path):
    with pytest.raises(cdlcheck.CdlError, match="no CDL file"):
        cdlcheck.check("sprit_dco_bias", tmp_path)


# CIRCUIT

def test_stage_ports_follow_the_library():
    head = re.search(r"^\.SUBCKT (\S+) (.*)$", cdl("sprit_dco_stage"), re.M)
    assert head[2].split() == CELLS["sprit_dco_stage"]["ports"]


def test_enable_stays_out_of_the_signal_path():
    found = devices(cdl("sprit_dco_start"))
    signal = {"Y", "ns", "ps"}
    on_enable = [name for name, (d, g, s, b, m) in found.items() if g == "EN" and {d, s} & signal]
    assert on_enable == ["MPH"]
    assert found["MPH"] == ("Y", "EN", "VDD", "VDD", "sg13_lv_pmos")


def test_stage_and_start_share_the_signal_path():
    stage, start = devices(cdl("sprit_dco_stage")), devices(cdl("sprit_dco_start"))
    for name in ["MNA", "MPA"] + [f"MPL{i}" for i in range(5)] + [f"MNL{i}" for i in range(1, 5)]:
        assert stage[name] == start[name]
    assert stage["MNL0"] == start["MNL0"]
    assert stage["MNGNB"][1] == "VDD" and start["MNGNB"][1] == "EN"


def test_reference_has_one_unit_per_code_step():
    text = cdl("sprit_dco_bias")
    units = re.findall(r"^XR\d+ \S+ VBN ", text, re.M)
    assert len(units) == CELLS["sprit_dco_bias"]["params"]["bits"] + 1


def test_zero_width_raises():
    spec = copy.deepcopy(CELLS["sprit_dco_stage"])
    spec["params"]["switch_nmos"] = 0
    with pytest.raises(SchematicError, match="width 0"):
        cdl("sprit_dco_stage", spec)


def test_unknown_pcell_raises():
    spec = dict(CELLS["sprit_tdc_delay"], pcell="NokitCell")
    with pytest.raises(SchematicError, match="no schematic generator"):
        cdl("sprit_tdc_delay", spec)
