"""signoff/laneslice.toml, written from the cell table and the configuration's fixed part.

The fixed part (signoff/laneslice.in.toml) holds everything that does not follow the table, with two marker lines
where the library's cell list and one [[cell]] entry for each cell of the table go. A cell's ports are those of
its CDL, and a `signoff` table in its entry adds keys to its [[cell]] entry (TAP names its bench there).

python -m laneslice.signoff_config [--table CELLS.toml] FIXED_PART OUT
"""

import json
import sys
from pathlib import Path

from . import table as cell_table
from .plan import PlanError, ports

CELLS_MARK = "# @library cells"
ENTRIES_MARK = "# @cell entries"
HEADER = ("# laneslice sign-off: the built cells and views against the locked specification. Written by\n"
          "# python -m laneslice.signoff_config from laneslice/cells.toml and signoff/laneslice.in.toml. Edit those two\n"
          "# and run make views, which writes this file again, not this file.\n")


class ConfigError(ValueError):
    pass


def _value(cell, key, value):
    """A TOML value of a [[cell]] key: a string, a whole number, a flag or a list of strings."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list) and all(isinstance(item, str) for item in value):
        return "[" + ", ".join(json.dumps(item) for item in value) + "]"
    raise ConfigError(f"cell {cell}: signoff.{key} = {value!r} is neither a string, a whole number, a flag nor a list of strings")


def entries(table):
    """The [[cell]] entries of every cell of the table, in table order."""
    blocks = []
    for name, entry in table.items():
        try:
            lines = ["[[cell]]", f"name = {json.dumps(name)}", f"ports = {json.dumps(' '.join(ports(name, entry)))}"]
        except PlanError as error:
            raise ConfigError(str(error)) from None
        extra = entry.get("signoff", {})
        if not isinstance(extra, dict):
            raise ConfigError(f"cell {name}: signoff = {extra!r} is no table of [[cell]] keys")
        for key, value in extra.items():
            if key in ("name", "ports"):
                raise ConfigError(f"cell {name}: signoff.{key} would replace the {key} that the table gives")
            lines.append(f"{key} = {_value(name, key, value)}")
        blocks.append("\n".join(lines) + "\n")
    return "\n".join(blocks)


def configuration(fixed, table):
    """The whole configuration text from the fixed part's text and the table."""
    if not table:
        raise ConfigError("the cell table gives no cell")
    found = {mark: [n for n, line in enumerate(fixed.splitlines()) if line.strip() == mark] for mark in (CELLS_MARK, ENTRIES_MARK)}
    for mark, lines in found.items():
        if len(lines) != 1:
            raise ConfigError(f"the fixed part holds the line {mark!r} {len(lines)} times; it needs it once")
    lines = fixed.splitlines()
    # the fixed part's own opening comment gives way to the header
    start = next((n for n, line in enumerate(lines) if not line.startswith("#")), len(lines))
    if found[ENTRIES_MARK][0] < start:
        raise ConfigError(f"the line {ENTRIES_MARK!r} is part of the fixed part's opening comment")
    library = [n for n, line in enumerate(lines) if line.strip() == "[library]"]
    if len(library) != 1 or not library[0] < found[CELLS_MARK][0] or any(
            line.strip().startswith("[") for line in lines[library[0] + 1:found[CELLS_MARK][0]]):
        raise ConfigError(f"the line {CELLS_MARK!r} of the fixed part is not inside its one [library] table")
    lines[found[CELLS_MARK][0]] = "cells = [" + ", ".join(json.dumps(name) for name in table) + "]"
    lines[found[ENTRIES_MARK][0]] = entries(table).rstrip("\n")
    return HEADER + "\n".join(lines[start:]) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    path = cell_table.CELLS
    if argv[:1] == ["--table"] and len(argv) > 1:
        path, argv = Path(argv[1]), argv[2:]
    if len(argv) != 2:
        print("usage: python -m laneslice.signoff_config [--table CELLS.toml] FIXED_PART OUT", file=sys.stderr)
        return 2
    try:
        fixed = Path(argv[0]).read_text()
        text = configuration(fixed, cell_table.read(path))
    except (OSError, UnicodeDecodeError) as error:
        print(f"signoff_config: the fixed part cannot be read: {error}", file=sys.stderr)
        return 1
    except (ConfigError, cell_table.TableError) as error:
        print(f"signoff_config: {error}", file=sys.stderr)
        return 1
    # an unchanged file keeps its time, so make extracts nothing again for it
    out = Path(argv[1])
    if out.is_file() and out.read_text() == text:
        print(f"signoff_config: {out} is unchanged")
        return 0
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"signoff_config: {len(text.splitlines())} lines -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
