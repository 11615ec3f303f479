"""The cell table's reader, for the planner, the characteriser, klayout/assemble.py and the Makefile.

It needs no package beyond Python's own, so the system Python that klayout -zz embeds can import it. A cell with
an empty function and a LEF class has a fixed netlist (TAP, FILL) and is drawn by its class `sites` wide. A cell with
a `netlist` has a committed netlist with constant outputs (TIE), which the gate assembly draws `sites` wide from
the netlist's two strips. Every other cell is planned from its function and drawn `sites` wide, or where the table
gives no sites, as narrow as the gate assembly can draw it.

python3 -m laneslice.table cells          the cells that make builds
python3 -m laneslice.table class CELL     its LEF class
python3 -m laneslice.table pins CELL      its LEF pins as name:direction:use
python3 -m laneslice.table bodies CELL    its body pins without geometry as name:use

--table FILE before the command reads another table.
"""

import sys
import tomllib
from pathlib import Path

CELLS = Path(__file__).with_name("cells.toml")
SUPPLIES = {"VDD": "power", "VSS": "ground"}
BODIES = {"VNW": "power", "VSUB": "ground"}


class TableError(ValueError):
    pass


def read(path=CELLS):
    """{cell: entry} of the table, each entry a table with a function, or an empty function and a class."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cell table {path} cannot be read: {error}") from None
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise TableError(f"cell table {path}: {name} is no [{name}] table")
        function = entry.get("function", "")
        if not isinstance(function, str):
            raise TableError(f"cell table {path}: cell {name} has function = {function!r}, which is no string")
        kind = entry.get("class")
        if kind is not None and (not isinstance(kind, str) or not kind.strip()):
            raise TableError(f"cell table {path}: cell {name} has class = {kind!r}, which is no LEF class")
        if "netlist" in entry:
            constant_entry(path, name, entry)
        elif not function.strip() and kind is None:
            raise TableError(f"cell table {path}: cell {name} has neither a function nor, for a fixed netlist, a class")
        elif "constants" in entry:
            raise TableError(f"cell table {path}: cell {name} gives constants and no netlist that drives them")
        sites = entry.get("sites")
        if sites is not None and (isinstance(sites, bool) or not isinstance(sites, int) or sites < 1):
            raise TableError(f"cell table {path}: cell {name} has sites = {sites!r}, which is no whole number of sites")
        if sites is None and not function.strip():
            raise TableError(f"cell table {path}: cell {name} has a fixed netlist and no sites; give its width as sites = N")
        marked = entry.get("central", False)
        if not isinstance(marked, bool):
            raise TableError(f"cell table {path}: cell {name} has central = {marked!r}, which is neither true nor false")
    return table


def constant_entry(path, name, entry):
    """Refuses a garbled entry of a cell with a committed netlist: every pin an output with the constant 0 or 1."""
    netlist = entry["netlist"]
    if not isinstance(netlist, str) or not netlist.strip():
        raise TableError(f"cell table {path}: cell {name} has netlist = {netlist!r}, which is no file name")
    if entry.get("function", "").strip():
        raise TableError(f"cell table {path}: cell {name} has both a function and a netlist; a netlist cell's outputs are "
                         f"its constants")
    pins, constants = entry.get("pins"), entry.get("constants")
    if not isinstance(pins, dict) or not pins:
        raise TableError(f"cell table {path}: cell {name} has a netlist and no pins")
    if inputs := [pin for pin, kind in pins.items() if kind != "output"]:
        raise TableError(f"cell table {path}: cell {name} has a netlist, and its pin {inputs[0]} is {pins[inputs[0]]!r}; "
                         f"a netlist cell has outputs only")
    if not isinstance(constants, dict):
        raise TableError(f"cell table {path}: cell {name} has a netlist and no constants = {{ PIN = \"1\" or \"0\" }}")
    for pin, value in constants.items():
        if pin not in pins:
            raise TableError(f"cell table {path}: cell {name} gives a constant for {pin}, which is no pin")
        if value not in ("0", "1"):
            raise TableError(f"cell table {path}: cell {name} has constant {pin} = {value!r}, neither \"0\" nor \"1\"")
    if missing := [pin for pin in pins if pin not in constants]:
        raise TableError(f"cell table {path}: cell {name} gives no constant for its output {missing[0]}")


def fixed(entry):
    """Whether the cell has a fixed netlist rather than one planned from its function."""
    return not entry.get("function", "").strip() and ("class" in entry or "netlist" in entry)


def constant(entry):
    """Whether the cell is drawn from a committed netlist and its outputs are constants."""
    return "netlist" in entry


def central(entry):
    """Whether the cell is one of the central cells that the kit comparison's wins count."""
    return entry.get("central", False) is True


def lef_pins(entry):
    pins = [f"{pin}:{kind}:signal" for pin, kind in entry.get("pins", {}).items()]
    return pins + [f"{pin}:inout:{use}" for pin, use in entry.get("supplies", SUPPLIES).items()]


def bodies(entry):
    """VNW and VSUB where the table's supplies leave them out, because the cell draws them only as NWell and
    substrate, which no LEF layer holds. Every cell has both in its netlist."""
    supplies = entry.get("supplies", SUPPLIES)
    return [f"{pin}:{use}" for pin, use in BODIES.items() if pin not in supplies]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    path = CELLS
    if argv[:1] == ["--table"] and len(argv) > 1:
        path, argv = Path(argv[1]), argv[2:]
    try:
        table = read(path)
        if argv == ["cells"]:
            print(" ".join(table))
        elif len(argv) == 2 and argv[0] in ("class", "pins", "bodies"):
            entry = table[argv[1]]
            if argv[0] == "class":
                print(entry.get("class", "CORE"))
            elif argv[0] == "pins":
                print(" ".join(lef_pins(entry)))
            else:
                print(" ".join(bodies(entry)))
        else:
            print(__doc__.split("\n\n", 2)[2], file=sys.stderr)
            return 2
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"table: no cell {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
