"""CDL of each cell, written from its folded plan (build/plan/CELL.json), never from the layout.

Every cell has four supply ports: VDD and VSS on the rails, VNW on the PMOS bulk and VSUB on the NMOS bulk. Each
finger is a device of its own, in strip order, with its drain on the net nearer the stage's output. A cell with a
committed netlist (TIE) gets that netlist's subcircuit as the planner read and checked it.
"""

import json
import sys
from pathlib import Path

LENGTH = 0.13
MODELS = {"nmos": ("MN", "VSS", "VSUB", "sg13_lv_nmos"), "pmos": ("MP", "VDD", "VNW", "sg13_lv_pmos")}


class CdlError(Exception):
    pass


def netlist(plan):
    """The subcircuit of one plan, as CDL text."""
    try:
        name, ports, pins = plan["cell"], plan["ports"], plan["pins"]
        lines, counts = [], {"nmos": 0, "pmos": 0}
        for stage in plan["stages"]:
            for kind, (prefix, _, bulk, model) in MODELS.items():
                for run in stage[kind]["runs"]:
                    for device in run["devices"]:
                        width = float(device["width"])
                        if not width > 0:
                            raise CdlError(f"cell {name}: a {kind} finger of {device['gate']} has width {width}")
                        lines.append(f"{prefix}{counts[kind]} {device['drain']} {device['gate']} {device['source']} {bulk} "
                                     f"{model} w={width:g}u l={LENGTH:g}u ng=1 m=1")
                        counts[kind] += 1
    except (KeyError, TypeError, ValueError) as error:
        raise CdlError(f"plan {plan.get('cell', '?') if isinstance(plan, dict) else '?'} is garbled: {error!r}") from None
    kinds = {"input": "I", "output": "O"}
    info = " ".join(f"{port}:{kinds.get(pins.get(port), 'B')}" for port in ports)
    return "\n".join([f".SUBCKT {name} {' '.join(ports)}", f"*.PININFO {info}", *lines, ".ENDS", ""])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m laneslice.cdl OUT_FOLDER PLAN.json ...", file=sys.stderr)
        return 2
    folder, paths = Path(argv[0]), [Path(path) for path in argv[1:]]
    try:
        texts = {}
        for path in paths:
            try:
                plan = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise CdlError(f"plan {path} cannot be read: {error}") from None
            if not isinstance(plan, dict) or "cell" not in plan:
                raise CdlError(f"plan {path} names no cell")
            if "subckt" in plan:
                if not isinstance(plan["subckt"], str) or not plan["subckt"].startswith(f".SUBCKT {plan['cell']} "):
                    raise CdlError(f"plan {path} holds no .SUBCKT {plan['cell']} of its netlist")
                texts[plan["cell"]] = f"* {plan['cell']}: copied by make cdl (laneslice.cdl) from {plan.get('netlist', '?')}\n" + plan["subckt"]
            else:
                texts[plan["cell"]] = f"* {plan['cell']}: written by make cdl (laneslice.cdl) from {path.name}\n" + netlist(plan)
    except CdlError as error:
        print(f"cdl: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / f"{name}.cdl").write_text(text)
        print(f"cdl: {name} -> {folder / (name + '.cdl')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
