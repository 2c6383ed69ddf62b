import functools
import json
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "demo" / "sprit_demo.v"
FINAL = ROOT / "build" / "demo" / "6_final.odb"

# Kit fill cells the flow may add; they have no function and no signal pin.
PHYSICAL_ONLY = {"sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"}

DECLARATION = re.compile(r"(input|output|inout|wire)\b[^()]*")
INSTANCE = re.compile(r"(\\?[A-Za-z_][\w$]*)\s+(\\?\S+)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\s*\.\w+\s*\([^()]*\)\s*")

DUMP = """\
import json, sys
import odb

db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
block = db.getChip().getBlock()
insts = []
for inst in block.getInsts():
    master = inst.getMaster()
    supplies = {}
    for iterm in inst.getITerms():
        if iterm.getSigType() in ("POWER", "GROUND"):
            net = iterm.getNet()
            supplies[iterm.getMTerm().getName()] = net.getName() if net else None
    x, y = inst.getLocation()
    insts.append({"name": inst.getName(), "master": master.getName(), "x": x, "y": y,
                  "width": master.getWidth(), "height": master.getHeight(),
                  "orient": inst.getOrient(), "status": inst.getPlacementStatus(),
                  "supplies": supplies})
print("ODB-JSON " + json.dumps(insts))
"""


# MASTER COUNTING

def netlist_masters(path):
    text = Path(path).read_text()
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+\w+\s*\([^()]*\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise ValueError(f"{path}: expected one module, found {len(modules)}")

    masters = Counter()
    for statement in modules[0].split(";"):
        statement = statement.strip()
        if not statement or DECLARATION.fullmatch(statement):
            continue
        match = INSTANCE.fullmatch(statement)
        connections = match.group(3).split(",") if match else []
        if not match or not all(CONNECTION.fullmatch(item) for item in connections):
            raise ValueError(f"{path}: cannot read statement {statement!r}")
        masters[match.group(1)] += 1
    if not masters:
        raise ValueError(f"{path}: no instances")
    return masters


def master_differences(expected, actual, physical_only=PHYSICAL_ONLY):
    problems = []
    for master in sorted(set(expected) | set(actual)):
        want, have = expected.get(master, 0), actual.get(master, 0)
        if want == have or (want == 0 and master in physical_only):
            continue
        problems.append(f"{master}: netlist {want}, layout {have}")
    return problems


def final_instances(path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "dump_instances.py"
        script.write_text(DUMP)
        result = subprocess.run([openroad, "-python", "-no_splash", "-exit", str(script), str(path)],
                                capture_output=True, text=True, timeout=300, cwd=folder)
    lines = [line for line in result.stdout.splitlines() if line.startswith("ODB-JSON ")]
    assert result.returncode == 0 and lines, result.stdout + result.stderr
    return json.loads(lines[-1].removeprefix("ODB-JSON "))


@functools.cache
def load_final():
    assert FINAL.exists(), f"{FINAL} is missing: run make -C demo"
    return final_instances(FINAL)


def test_final_masters_match_netlist():
    final = load_final()
    actual = Counter(inst["master"] for inst in final)
    assert master_differences(netlist_masters(NETLIST), actual) == []


def test_final_taps_share_one_geometry():
    by_name = {inst["name"]: inst for inst in load_final()}
    count = sum(1 for name in by_name if re.fullmatch(r"delay_\d+", name))
    assert count == netlist_masters(NETLIST)["sprit_tdc_delay"]

    delays = [by_name[f"delay_{i}"] for i in range(count)]
    samples = [by_name[f"sample_{i}"] for i in range(count)]
    pitch = samples[0]["width"]
    offset = (samples[0]["x"] - delays[0]["x"], samples[0]["y"] - delays[0]["y"])
    assert abs(offset[1]) == samples[0]["height"] and abs(offset[0]) < pitch
    for i, (delay, sample) in enumerate(zip(delays, samples)):
        assert delay["status"] == sample["status"] == "FIRM", i
        assert (delay["x"] - delays[0]["x"], delay["y"]) == (i * pitch, delays[0]["y"]), i
        assert (sample["x"] - delay["x"], sample["y"] - delay["y"]) == offset, i
        assert (delay["orient"], sample["orient"]) == (delays[0]["orient"], samples[0]["orient"]), i


def test_final_supplies_connected():
    for inst in load_final():
        for pin, net in inst["supplies"].items():
            assert net == pin, f"{inst['name']}/{pin} is on {net}"


def test_master_differences():
    netlist = Counter({"sprit_tdc_delay": 2, "sg13g2_dfrbpq_1": 2})
    assert master_differences(netlist, netlist + Counter({"sg13g2_fill_1": 9})) == []
    assert master_differences(netlist, Counter({"sprit_tdc_delay": 2})) != []
    assert master_differences(netlist, netlist + Counter({"sg13g2_buf_1": 1})) != []
    assert master_differences(netlist, netlist + Counter({"sg13g2_decap_4": 1})) != []
    assert master_differences(netlist, Counter({"sprit_tdc_delay": 3, "sg13g2_dfrbpq_1": 2})) != []
    assert master_differences(netlist, Counter({"sprit_tdc_delay": 1, "sg13g2_dfrbpq_1": 2})) != []
    assert master_differences(Counter({"sg13g2_fill_1": 1}), Counter()) != []


def test_netlist_masters(tmp_path):
    assert netlist_masters(NETLIST) == Counter(
        {"sprit_tdc_delay": 16, "sg13g2_dfrbpq_1": 16, "sprit_clkdrv_8": 1, "sg13g2_tiehi": 1,
         "sprit_dco_bias": 1, "sprit_dco_start": 1, "sprit_dco_stage": 6, "sg13g2_buf_2": 2,
         "sg13g2_nand2_1": 1, "sg13g2_inv_1": 6})

    with pytest.raises(FileNotFoundError):
        netlist_masters(tmp_path / "missing.v")

    garbled = tmp_path / "garbled.v"
    for text in ("", "module top (A); input A;",
                 "module top (A); input A; inv u0 (.A(A) endmodule",
                 "module top (A); input A; assign B = A; endmodule",
                 "module top (A); input A; endmodule"):
        garbled.write_text(text)
        with pytest.raises(ValueError):
            netlist_masters(garbled)


