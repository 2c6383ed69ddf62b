from sprit.characterise import liberty
from sprit.characterise.function import parse_function, verilog as expression
from sprit.characterise.spice import SimError

SPECIFY_POINT = (3, 3)    # (slew, load) indices of the Liberty entry that each path delay takes


def module(name, spec, lib):
    ports = [p for p in spec["ports"] if p in spec["inputs"] or p in spec["outputs"]]
    lines = ["`celldefine", f"module {name} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in spec["inputs"]] + [f"  output {p};" for p in spec["outputs"]] + [""]
    paths = []
    for pin, function in spec["outputs"].items():
        tree = parse_function(function, spec["inputs"])
        lines.append(f"  assign {pin} = {expression(tree)};")
        for related in spec["inputs"]:
            rise, fall = (liberty.timing_value(lib, name, pin, related, kind, SPECIFY_POINT)
                          for kind in ("cell_rise", "cell_fall"))
            paths.append(f"    ({related} => {pin}) = ({rise:.4f}, {fall:.4f});")
    if not paths:
        raise SimError(f"{name}: no path delay")
    return lines + ["", "  specify"] + paths + ["  endspecify", "endmodule", "`endcelldefine", ""]


def library(cells, lib, command, lib_name):
    """Verilog of every cell in cells ({name: spec}), delays from the Liberty lib (parsed)."""
    lines = [f"// Written by `{command}` from the cell table, with delays from {lib_name}.",
             "`timescale 1ns/1ps", ""]
    for name, spec in cells.items():
        lines += module(name, spec, lib)
    return "\n".join(lines)
