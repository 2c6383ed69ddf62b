import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sprit import cdlcheck
from sprit.cdlcheck import CdlError, check, expected
from sprit.library import CELLS

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "cdl"


def planted(tmp_path, case=None):
    """A copy of cells/ with the named patch applied; a patch that does not apply fails the test."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    if case:
        run = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(CASES / f"{case}.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
    return tmp_path / "cells"


def sizes(name):
    return [(s.stage, s.kind, s.nets, s.fingers, pytest.approx(s.width)) for s in expected(name)]


# EXPECTED DEVICES

def test_tdc_delay_expects_the_table_sizes():
    assert sizes("sprit_tdc_delay") == [(1, "nMOS", ("Y", "A", "VSS", "VSS"), 3, 0.74),
                                        (1, "pMOS", ("Y", "A", "VDD", "VDD"), 3, 1.06)]


def test_clkdrv_8_expects_the_table_sizes():
    assert sizes("sprit_clkdrv_8") == [(1, "nMOS", ("n1", "A", "VSS", "VSS"), 3, 0.72),
                                       (1, "pMOS", ("n1", "A", "VDD", "VDD"), 3, 1.04),
                                       (2, "nMOS", ("X", "n1", "VSS", "VSS"), 8, 0.74),
                                       (2, "pMOS", ("X", "n1", "VDD", "VDD"), 8, 1.19)]


# RELEASED CELLS

@pytest.mark.parametrize("name", ["sprit_tdc_delay", "sprit_clkdrv_8"])
def test_released_cell_matches_its_pcell(name):
    assert name in CELLS
    assert check(name, ROOT / "cells") == []


def test_source_and_drain_exchanged_pass(tmp_path):
    assert check("sprit_tdc_delay", planted(tmp_path, "tdc_pmos_source_drain")) == []


def test_entry_passes_on_released_cells(capsys):
    assert cdlcheck.main(["--cells", str(ROOT / "cells")]) == 0
    assert "sprit_clkdrv_8: 4 devices match TaperedDriver" in capsys.readouterr().out


# PLANTED DIFFERENCES

@pytest.mark.parametrize("case, name, message", [
    ("tdc_nmos_finger", "sprit_tdc_delay", r"MN0 \(stage 1 nMOS\) fingers: CDL 4, PCell 3"),
    ("tdc_nmos_width", "sprit_tdc_delay", r"MN0 \(stage 1 nMOS\) total width: CDL 2.230 um, PCell 2.220 um"),
    ("tdc_nmos_length", "sprit_tdc_delay", r"MN0 \(stage 1 nMOS\) length: CDL 0.140 um, PCell 0.130 um"),
    ("clkdrv_stage1_pmos_finger", "sprit_clkdrv_8", r"MP0 \(stage 1 pMOS\) fingers: CDL 4, PCell 3"),
    ("tdc_dropped_pmos", "sprit_tdc_delay", r"stage 1 pMOS device: CDL none"),
    ("clkdrv_swapped_gate", "sprit_clkdrv_8", r"MN1 \(stage 2 nMOS\) gate: CDL A, PCell n1"),
    ("tdc_second_nmos", "sprit_tdc_delay", r"MN1 \(stage 1 nMOS\) devices: CDL MN0 and MN1, PCell one"),
    ("tdc_port_order", "sprit_tdc_delay", r"ports: CDL Y A VDD VSS, library A Y VDD VSS"),
])
def test_planted_difference_fails(tmp_path, case, name, message):
    problems = check(name, planted(tmp_path, case))
    assert len(problems) == 1
    assert problems[0].startswith(name) and re.search(message, problems[0])


def test_entry_fails_on_a_planted_difference(tmp_path, capsys):
    assert cdlcheck.main(["--cells", str(planted(tmp_path, "tdc_nmos_finger"))]) == 1
    assert "fingers: CDL 4, PCell 3" in capsys.readouterr().out


# UNREADABLE INPUT

@pytest.mark.parametrize("case, message", [
    ("tdc_garbled_number", r"sprit_tdc_delay.cdl:3: garbled number '2.22uu'"),
    ("tdc_bare_parameter", r"sprit_tdc_delay.cdl:3: parameter 'ng=' has no value"),
    ("tdc_short_device", r"sprit_tdc_delay.cdl:4: device line needs"),
    ("tdc_unknown_line", r"sprit_tdc_delay.cdl:5: unexpected line R0"),
])
def test_garbled_line_fails(tmp_path, case, message):
    with pytest.raises(CdlError, match=message):
        check("sprit_tdc_delay", planted(tmp_path, case))


def test_missing_file_fails(tmp_path):
    cells = planted(tmp_path)
    (cells / "sprit_tdc_delay.cdl").unlink()
    with pytest.raises(CdlError, match="sprit_tdc_delay.cdl: no CDL file"):
        check("sprit_tdc_delay", cells)
    assert cdlcheck.main(["--cells", str(cells)]) == 1


def test_missing_subcircuit_fails(tmp_path):
    cells = planted(tmp_path)
    shutil.copy(cells / "sprit_clkdrv_8.cdl", cells / "sprit_tdc_delay.cdl")
    with pytest.raises(CdlError, match="no subcircuit sprit_tdc_delay"):
        check("sprit_tdc_delay", cells)


def test_pcell_without_stage_function_fails(monkeypatch):
    monkeypatch.setitem(CELLS["sprit_tdc_delay"], "pcell", "NokitCell")
    with pytest.raises(CdlError, match="no stage function for PCell 'NokitCell'"):
        check("sprit_tdc_delay", ROOT / "cells")
