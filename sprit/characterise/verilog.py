from sprit.characterise import liberty, tables
from sprit.characterise.function import parse_function, verilog as expression
from sprit.characterise.spice import SimError

SPECIFY_POINT = (3, 3)    # (slew, load) indices of the Liberty entry that each path delay takes


def module(name, spec, lib):
    """A cell's module: its function, and a path delay per Liberty arc, conditioned as the arc's `when` in the
    kit's form, which Yosys reads. VBN and VBP are ports with no logic, so a netlist can join them."""
    bias, bias_outputs = spec.get("bias", []), spec.get("bias_outputs", [])
    ports = [p for p in spec["ports"] if p in spec["inputs"] or p in spec["outputs"] or p in bias + bias_outputs]
    lines = ["`celldefine", f"module {name} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in spec["inputs"] + bias]
    lines += [f"  output {p};" for p in list(spec["outputs"]) + bias_outputs] + [""]
    paths = []
    for pin, function in spec["outputs"].items():
        tree = parse_function(function, spec["inputs"])
        lines.append(f"  assign {pin} = {expression(tree)};")
        for arc in tables.arcs(spec):
            if arc.pin != pin:
                continue
            rise, fall = (liberty.timing_value(lib, name, pin, arc.related, kind, SPECIFY_POINT, arc.when)
                          for kind in ("cell_rise", "cell_fall"))
            states = " && ".join(f"{p} == 1'b{v}" for p, v in arc.state.items())
            condition = f"if ({states}) " if arc.when else ""
            paths.append(f"    {condition}({arc.related} => {pin}) = ({rise:.4f}, {fall:.4f});")
    if spec["outputs"] and not paths:
        raise SimError(f"{name}: no path delay")
    specify = ["", "  specify"] + paths + ["  endspecify"] if paths else []
    return lines + specify + ["endmodule", "`endcelldefine", ""]


def library(cells, lib, command, lib_name):
    """Verilog of every cell in cells ({name: spec}), delays from the Liberty lib (parsed)."""
    lines = [f"// Written by `{command}` from the cell table, with delays from {lib_name}.",
             "`timescale 1ns/1ps", ""]
    for name, spec in cells.items():
        lines += module(name, spec, lib)
    return "\n".join(lines)
