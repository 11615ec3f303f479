"""The committed netlist of a fixed-netlist cell (TIE), read and turned into the two strips that the gate assembly draws.

The devices of each kind, in the order that the netlist lists them, form one unbroken diffusion strip, and the
NMOS and PMOS strips must have the same gates in the same order, so that every gate column is one straight poly.
Nothing here is sized or folded: the netlist gives every device as it is drawn.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LENGTH = 0.13
GRID = 0.005
LEAST_WIDTH = 0.15  # Act.a
MODELS = {"sg13_lv_nmos": ("nmos", "VSS", "VSUB"), "sg13_lv_pmos": ("pmos", "VDD", "VNW")}
SUPPLIES = ("VDD", "VSS", "VNW", "VSUB")
SIZE = re.compile(r"^(w|l|ng|m)=([0-9.]+(?:e-?\d+)?)(u|n)?$", re.I)


class NetlistError(ValueError):
    pass


def path_of(entry):
    """The netlist file of a table entry, relative to the repository's root unless absolute."""
    path = Path(entry["netlist"])
    return path if path.is_absolute() else ROOT / path


def _size(word, where):
    match = SIZE.match(word)
    if not match:
        raise NetlistError(f"{where}: {word!r} is no size w=, l=, ng= or m=")
    value = float(match[2]) * {"u": 1.0, "n": 1e-3, None: 1.0}[match[3] and match[3].lower()]
    return match[1].lower(), value


def read(text, cell, ports, where="the netlist"):
    """(subcircuit text, [device]) of the one .SUBCKT cell, each device a dict of name, kind, drain, gate, source and
    width. ports is the port list that the subcircuit must have, in that order."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    starts = [n for n, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == ".SUBCKT"]
    if len(starts) != 1:
        raise NetlistError(f"{where} holds {len(starts)} .SUBCKT lines, not one")
    head = lines[starts[0]].split()
    if len(head) < 2 or head[1] != cell:
        raise NetlistError(f"{where} holds .SUBCKT {head[1] if len(head) > 1 else ''}, not {cell}")
    if head[2:] != list(ports):
        raise NetlistError(f"{where}: {cell} has the ports {' '.join(head[2:]) or 'none'}, not {' '.join(ports)}")
    ends = [n for n, line in enumerate(lines) if line.strip().upper() == ".ENDS" and n > starts[0]]
    if not ends:
        raise NetlistError(f"{where}: .SUBCKT {cell} has no .ENDS")
    devices = []
    for number in range(starts[0] + 1, ends[0]):
        line = lines[number].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        at = f"{where}, line {number + 1}"
        if not words[0].upper().startswith("M") or len(words) < 7:
            raise NetlistError(f"{at}: {line[:60]!r} is no MOS device line (Mname drain gate source bulk model w= l=)")
        name, drain, gate, source, bulk, model = words[:6]
        if model not in MODELS:
            raise NetlistError(f"{at}: {name} is a {model}, neither {' nor '.join(MODELS)}")
        kind, rail, body = MODELS[model]
        if bulk != body:
            raise NetlistError(f"{at}: the bulk of {name} is {bulk}, and a {kind} bulk is {body}")
        sizes = dict(_size(word, at) for word in words[6:])
        if "w" not in sizes or "l" not in sizes:
            raise NetlistError(f"{at}: {name} gives no {'w' if 'w' not in sizes else 'l'}")
        if abs(sizes["l"] - LENGTH) > 1e-9:
            raise NetlistError(f"{at}: {name} has l = {sizes['l']:g} um, and every device has {LENGTH} um")
        if sizes.get("ng", 1) != 1 or sizes.get("m", 1) != 1:
            raise NetlistError(f"{at}: {name} has ng or m other than 1; give each finger a line of its own")
        width = round(sizes["w"], 6)
        if width < LEAST_WIDTH - 1e-9 or abs(width / GRID - round(width / GRID)) > 1e-6:
            raise NetlistError(f"{at}: {name} is {width:g} um wide, below {LEAST_WIDTH} um or off the {GRID} um grid")
        if gate in SUPPLIES:
            raise NetlistError(f"{at}: the gate of {name} is on {gate}, and a gate on a supply would see its every spike")
        for net in (drain, source):
            if net in SUPPLIES and net != rail:
                raise NetlistError(f"{at}: {name} has a diffusion on {net}, and a {kind} diffusion may meet only {rail}")
        devices.append({"name": name, "kind": kind, "drain": drain, "gate": gate, "source": source, "width": width})
    if not devices:
        raise NetlistError(f"{where}: {cell} holds no device")
    body = "\n".join(lines[starts[0]:ends[0] + 1]) + "\n"
    return body, devices


def strip(devices, kind, cell):
    """The run of one kind: devices in netlist order, each sharing a diffusion with the one before."""
    mine = [device for device in devices if device["kind"] == kind]
    if not mine:
        raise NetlistError(f"{cell} has no {kind} device, and the cell is drawn as one strip of each kind")
    first = mine[0]
    if len(mine) == 1:
        nets = [first["source"], first["drain"]]
    else:
        second = {mine[1]["drain"], mine[1]["source"]}
        if first["drain"] in second:
            nets = [first["source"], first["drain"]]
        elif first["source"] in second:
            nets = [first["drain"], first["source"]]
        else:
            raise NetlistError(f"{cell}: {kind} devices {first['name']} and {mine[1]['name']} share no diffusion")
    for before, device in zip(mine, mine[1:]):
        if nets[-1] == device["source"]:
            nets.append(device["drain"])
        elif nets[-1] == device["drain"]:
            nets.append(device["source"])
        else:
            raise NetlistError(f"{cell}: {kind} devices {before['name']} and {device['name']} share no diffusion, so they "
                               f"make no one strip in netlist order")
    runs = []
    for at, device in enumerate(mine):
        left, right = nets[at], nets[at + 1]
        runs.append({"gate": device["gate"], "width": device["width"], "left": left, "right": right,
                     "drain": device["drain"], "source": device["source"], "device": device["name"], "finger": 0})
    return {"gates": [device["gate"] for device in mine], "nets": nets, "devices": runs}


def drawing(devices, cell, pins):
    """The netlist as one stage of the gate assembly's plan: an NMOS and a PMOS strip with the same gate columns.

    Every diffusion net other than the rail is contacted, since each either is a pin or meets a gate."""
    nmos, pmos = strip(devices, "nmos", cell), strip(devices, "pmos", cell)
    if nmos["gates"] != pmos["gates"]:
        raise NetlistError(f"{cell}: the NMOS gates {' '.join(nmos['gates'])} and the PMOS gates {' '.join(pmos['gates'])} "
                           f"differ, so they cannot share poly columns")
    diffusion = {net for run in (nmos, pmos) for net in run["nets"]}
    if missing := [pin for pin in pins if pin not in diffusion]:
        raise NetlistError(f"{cell}: the pin {missing[0]} is on no device's diffusion")
    if floating := sorted({device["gate"] for device in devices} - diffusion):
        raise NetlistError(f"{cell}: the gate net {floating[0]} meets no diffusion, so nothing holds it")
    return {"output": list(pins)[0],
            "nmos": {"runs": [nmos], "joined": sorted(set(nmos["nets"]) - {"VSS"})},
            "pmos": {"runs": [pmos], "joined": sorted(set(pmos["nets"]) - {"VDD"})}}
