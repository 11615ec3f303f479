"""CDL of each cell, written from its function and the cell table, never from the layout.

Until the planner lands, a logic cell may only be a single inverter (Y = !A); the TAP has a fixed netlist with no
device. Every logic cell has four supply ports: VDD and VSS on the rails, VNW on the PMOS bulk and VSUB on the
NMOS bulk.
"""

import re
import sys
import tomllib
from pathlib import Path

CELLS = Path(__file__).with_name("cells.toml")
SUPPLIES = ["VDD", "VSS", "VNW", "VSUB"]
LENGTH = 0.13


class CdlError(Exception):
    pass


def read_table(path=CELLS):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CdlError(f"cell table {path} cannot be read: {error}") from None


def _width(entry, key, name):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise CdlError(f"cell {name}: {key} = {value!r} is no positive width")
    return value


def netlist(name, entry):
    """The subcircuit of one cell table entry, as CDL text."""
    function = entry.get("function", "")
    if name == "TAP":
        ports, devices = SUPPLIES, []
    else:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*!\s*(\w+)\s*", function)
        if not match:
            raise CdlError(f"cell {name}: function {function!r} is not a single inverter, the only logic this writer knows yet")
        output, data = match.groups()
        wn, wp = _width(entry, "wn_ref", name), _width(entry, "wp_ref", name)
        ports = [data, output, *SUPPLIES]
        devices = [f"MN0 {output} {data} VSS VSUB sg13_lv_nmos w={wn:g}u l={LENGTH:g}u ng=1 m=1",
                   f"MP0 {output} {data} VDD VNW sg13_lv_pmos w={wp:g}u l={LENGTH:g}u ng=1 m=1"]
    kinds = {"input": "I", "output": "O"}
    directions = {}
    for pin, kind in entry.get("pins", {}).items():
        if kind not in kinds:
            raise CdlError(f"cell {name}: pin {pin} is {kind!r}, neither input nor output")
        directions[pin] = kinds[kind]
    info = " ".join(f"{port}:{directions.get(port, 'B')}" for port in ports)
    return "\n".join([f".SUBCKT {name} {' '.join(ports)}", f"*.PININFO {info}", *devices, ".ENDS", ""])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m laneslice.cdl OUT_FOLDER CELL ...", file=sys.stderr)
        return 2
    folder, names = Path(argv[0]), argv[1:]
    try:
        table = read_table()
        for name in names:
            if name not in table:
                raise CdlError(f"cell {name} is not in the cell table")
            text = f"* {name}: written by make cdl (laneslice.cdl) from the cell table\n" + netlist(name, table[name])
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.cdl").write_text(text)
            print(f"cdl: {name} -> {folder / (name + '.cdl')}")
    except CdlError as error:
        print(f"cdl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
