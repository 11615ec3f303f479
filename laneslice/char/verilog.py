"""Verilog of each cell, read from a Liberty file: its function, and a specify block at one stated table point.

python -m laneslice.char.verilog LIB OUT_FOLDER CELL... writes OUT_FOLDER/CELL.v for each cell.
"""

import sys
from pathlib import Path

import numpy as np
import sympy
from liberty.boolean_functions import parse_boolean_function
from sympy.logic import boolalg

from . import liberty

SLEW_NS, LOAD_PF = 0.0966, 0.0234  # the kit comparison point
CONSTANTS = ("0", "1")


class VerilogError(ValueError):
    pass


def expression(function):
    """A Liberty function as a Verilog expression, through liberty-parser's reading of it."""
    try:
        parsed = parse_boolean_function(function)
    except Exception as error:
        raise VerilogError(f"function {function!r} cannot be read: {str(error).splitlines()[0]}") from None

    def written(node):
        if isinstance(node, sympy.Symbol):
            return str(node)
        if node in (sympy.true, sympy.false):
            return "1'b1" if node == sympy.true else "1'b0"
        if isinstance(node, boolalg.Not):
            return f"~{written(node.args[0])}"
        operators = {boolalg.And: " & ", boolalg.Or: " | ", boolalg.Xor: " ^ "}
        for kind, operator in operators.items():
            if isinstance(node, kind):
                return "(" + operator.join(sorted(map(written, node.args))) + ")"
        raise VerilogError(f"function {function!r} holds {type(node).__name__}, which this writer does not translate")

    return written(parsed)


def lookup(timing, kind):
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise VerilogError(f"a timing group holds {len(tables)} {kind} tables")
    found = tables[0]
    slews, loads = found.get_array("index_1")[0], found.get_array("index_2")[0]
    values = found.get_array("values")
    rows, columns = np.flatnonzero(np.isclose(slews, SLEW_NS)), np.flatnonzero(np.isclose(loads, LOAD_PF))
    if len(rows) != 1 or len(columns) != 1:
        raise VerilogError(f"{kind} has no entry at {SLEW_NS} ns and {LOAD_PF} pF")
    return float(values[rows[0], columns[0]])


def module(cell, source):
    name = str(cell.args[0])
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    outputs = [pin for pin, group in pins.items() if str(group["direction"]) == "output"]
    inputs = [pin for pin, group in pins.items() if str(group["direction"]) == "input"]
    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(outputs + inputs)});"]
    lines += [f"  output {pin};" for pin in outputs] + [f"  input {pin};" for pin in inputs]
    paths = []
    for pin in outputs:
        function = pins[pin].get("function")
        if function is None:
            raise VerilogError(f"{name}: output {pin} has no function")
        lines.append(f"  assign {pin} = {expression(str(function.value))};")
        timings = pins[pin].get_groups("timing")
        # a tie's output has no arc, and one that has an arc is no tie
        if str(function.value).strip() in CONSTANTS:
            if timings:
                raise VerilogError(f"{name}: output {pin} is the constant {function.value} and has a timing arc")
            continue
        before = len(paths)
        for timing in timings:
            if timing.get("when") is not None:
                continue
            related = str(timing["related_pin"].value)
            rise, fall = lookup(timing, "cell_rise"), lookup(timing, "cell_fall")
            paths.append(f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});")
        if len(paths) == before:
            raise VerilogError(f"{name}: output {pin} has no timing arc")
    if paths:
        lines += ["  specify", *paths, "  endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    top = [f"// {name}: written by python -m laneslice.char.verilog from {source}."]
    if paths:
        top.append(f"// Path delays are cell_rise and cell_fall at {SLEW_NS} ns input transition and {LOAD_PF} pF load.")
    return "\n".join(top + lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python -m laneslice.char.verilog LIB OUT_FOLDER CELL...", file=sys.stderr)
        return 2
    path, folder, names = Path(argv[0]), Path(argv[1]), argv[2:]
    try:
        library = liberty.read(path)
        cells = {str(cell.args[0]): cell for cell in library.get_groups("cell")}
        texts = {}
        for name in names:
            if name not in cells:
                raise VerilogError(f"{path} has no cell {name}")
            texts[name] = module(cells[name], path.name)
    except (liberty.LibertyError, VerilogError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / f"{name}.v").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
