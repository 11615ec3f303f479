"""Elmore delay estimates for the arcs of a logic cell, from its plan, its extracted netlist and the kit's models.

Every device is an ideal switch, closed or open by the final input state, in series with R_unit / W. The nets that
the closed switches join to the switching rail carry their junction, overlap and wiring capacitance, and Y the
load as well. The estimate is 0.69 sum_k R_Yk C_k, with R the inverse of the conductance matrix of the closed
switches and the rail grounded, which for a stack is the lecture's chain formula. A cell of several stages (BUF_X2)
gets an estimate for every stage that the input edge switches, each stage loaded by the gates of the stages that
it drives and the last by the load, and the arc's estimate is their sum.
"""

import argparse
import ast
import collections
import dataclasses
import hashlib
import json
import math
import operator
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from .char import measure, session
from .char.arcs import Function, FunctionError
from .char.measure import MeasureError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
REPO = Path(__file__).resolve().parent.parent
CONFIG = REPO / "signoff" / "laneslice.toml"
RUN = REPO / "build" / "elmore"
BENCH = REPO / "benches" / "unit_resistance.sp"
PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
CORNERS = "libs.tech/ngspice/models/cornerMOSlv.lib"

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CARDS = {"nmos": "sg13g2_lv_nmos_psp", "pmos": "sg13g2_lv_pmos_psp"}
LENGTH = 0.13e-6
BENCH_WIDTH = 1e-6
BENCH_LOAD = 1e-12

# rails and bodies as fractions of vdd, the bias of every sign-off run
RAILS = {"VDD": 1.0, "VSS": 0.0, "VNW": 1.0, "VSUB": 0.0}

# the lecture's ln 2, and its factor on every overlap capacitance for a gate that swings against the node (Miller)
ELMORE = 0.69
MILLER = 2.0

# constants as PSP 103.6 defines them
BOLTZMANN = 1.3806505e-23
CHARGE = 1.6021918e-19
EPS0 = 8.8541878176e-12
EPS_SILICON = 11.8 * EPS0
KELVIN = 273.15


class ElmoreError(RuntimeError):
    pass


# netlist

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    ad: float
    pd: float
    as_: float
    ps: float


@dataclasses.dataclass(frozen=True)
class Netlist:
    devices: tuple
    wiring: tuple  # (net, net, farads)


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


def number(text, what):
    """Value of a SPICE number such as 0.1178p or 1.5401e-16."""
    found = NUMBER.fullmatch(str(text).strip())
    if not found:
        raise ElmoreError(f"{what} = {text!r} is no number")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def device(words, path):
    if len(words) < 6:
        raise ElmoreError(f"{path}: device line {' '.join(words)[:80]!r} has no four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise ElmoreError(f"{path}: {name} is a {model}; the estimate knows {' and '.join(MODELS)}")
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key:
            raise ElmoreError(f"{path}: {name} holds {word!r}, which is no key=value")
        values[key.lower()] = value
    what = lambda key: f"{path}: {key} of {name}"
    for key in ("w", "l", "ad", "pd", "as", "ps"):
        if key not in values:
            raise ElmoreError(f"{path}: {name} has no {key.upper()}, so its junctions cannot be sized")
    for key in ("m", "ng", "nf"):
        if key in values and number(values[key], what(key)) != 1:
            raise ElmoreError(f"{path}: {name} has {key}={values[key]}; the estimate takes one finger a device line")
    length = number(values["l"], what("l"))
    if not math.isclose(length, LENGTH, rel_tol=1e-6):
        raise ElmoreError(f"{path}: {name} has l={values['l']}, and the unit resistance is found at l = 0.13 um")
    sizes = {key: number(values[key], what(key)) for key in ("w", "ad", "pd", "as", "ps")}
    if sizes["w"] <= 0 or any(size < 0 for size in sizes.values()):
        raise ElmoreError(f"{path}: {name} has a width or junction size below zero")
    return Device(name, MODELS[model], drain, gate, source, bulk, sizes["w"], sizes["ad"], sizes["pd"], sizes["as"], sizes["ps"])


def read_netlist(path, cell):
    """Devices and wiring capacitances of .subckt cell in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ElmoreError(f"netlist {path} of {cell} does not exist; run signoff extract for it")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    devices, wiring, inside, found = [], [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            inside = words[1] == cell
            found |= inside
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head.startswith("x"):
            devices.append(device(words, path))
        elif head.startswith("c") and len(words) == 4:
            wiring.append((words[1], words[2], number(words[3], f"{path}: value of {words[0]}")))
        else:
            raise ElmoreError(f"{path}: unparsed line {line.strip()[:80]!r}")
    if not found:
        raise ElmoreError(f"netlist {path} has no .subckt {cell}")
    if not devices:
        raise ElmoreError(f"netlist {path}: .subckt {cell} holds no device")
    return Netlist(tuple(devices), tuple(wiring))


# plan

def read_plan(path):
    """(plan, [(kind, gate, drain, source, width in um)]) of a cell, over all its stages."""
    path = Path(path)
    if not path.is_file():
        raise ElmoreError(f"plan {path} does not exist; run make plan")
    try:
        plan = json.loads(path.read_text())
        stages = plan["stages"]
        if not isinstance(stages, list) or not stages:
            raise ElmoreError(f"plan {path} has {'no' if isinstance(stages, list) else 'no list of'} stages")
        devices = [(kind, entry["gate"], entry["drain"], entry["source"], float(entry["width"]))
                   for stage in stages for kind in ("nmos", "pmos") for run in stage[kind]["runs"] for entry in run["devices"]]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ElmoreError(f"plan {path} cannot be read: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise ElmoreError(f"plan {path} lacks a device field or holds a garbled one ({error!r})") from None
    return plan, devices


def plan_stages(plan, path):
    """((output, diffusion nets of the stage less the rails), ...) of every stage in order."""
    try:
        found = []
        for stage in plan["stages"]:
            nets = {net for kind in ("nmos", "pmos") for run in stage[kind]["runs"] for net in run["nets"]}
            found.append((stage["output"], frozenset(nets - set(RAILS))))
    except (KeyError, TypeError) as error:
        raise ElmoreError(f"plan {path} lacks a stage field or holds a garbled one ({error!r})") from None
    return tuple(found)


def match(plan_devices, netlist, cell):
    """Raises unless the plan and the netlist hold the same devices: type, gate, the nets they join, width."""
    planned, extracted = collections.defaultdict(float), collections.defaultdict(float)
    for kind, gate, drain, source, width in plan_devices:
        planned[(kind, gate, frozenset((drain, source)))] += width
    for found in netlist.devices:
        extracted[(found.kind, found.gate, frozenset((found.drain, found.source)))] += found.width * 1e6
    differences = []
    for key in sorted(planned.keys() | extracted.keys(), key=lambda key: (key[0], key[1], sorted(key[2]))):
        kind, gate, nets = key
        between = " and ".join(sorted(nets))
        if not math.isclose(planned.get(key, 0.0), extracted.get(key, 0.0), abs_tol=1e-4):
            differences.append(f"{kind} {gate} between {between} is {planned.get(key, 0.0):.4g} um in the plan and "
                               f"{extracted.get(key, 0.0):.4g} um in the netlist")
    if differences:
        raise ElmoreError(f"{cell}: the plan and the netlist differ: {'; '.join(differences[:4])}")


def spelled(netlist, plan_devices, pins):
    """The netlist with every net spelled as the plan spells it. SPICE reads names without regard to case, and
    signoff extract writes an inner net such as X_n as x_n, while the planner refuses names that differ only in case."""
    names = {name.lower(): name for _, gate, drain, source, _ in plan_devices for name in (gate, drain, source)}
    names |= {name.lower(): name for name in list(pins) + list(RAILS)}
    name = lambda net: names.get(net.lower(), net)
    devices = tuple(dataclasses.replace(item, drain=name(item.drain), gate=name(item.gate), source=name(item.source), bulk=name(item.bulk))
                    for item in netlist.devices)
    return Netlist(devices, tuple((name(first), name(second), farads) for first, second, farads in netlist.wiring))


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    function: Function
    netlist: Netlist
    stages: tuple = ()  # (output, nets) of each stage, for a cell of more than one


def load_cell(cell, plan_path, netlist_path):
    plan, plan_devices = read_plan(plan_path)
    if plan.get("cell") != cell:
        raise ElmoreError(f"plan {plan_path} is of {plan.get('cell')!r}, not {cell}")
    pins = plan.get("pins")
    if not isinstance(pins, dict):
        raise ElmoreError(f"plan {plan_path} has no table of pins")
    inputs = [pin for pin, kind in pins.items() if kind == "input"]
    try:
        function = Function(plan.get("function", ""), inputs)
    except FunctionError as error:
        raise ElmoreError(f"{cell}: {error}") from None
    netlist = spelled(read_netlist(netlist_path, cell), plan_devices, pins)
    match(plan_devices, netlist, cell)
    return Cell(cell, function, netlist, plan_stages(plan, plan_path) if len(plan["stages"]) > 1 else ())


# a model of the lecture's hand method: fixed Keq factors, and the perimeter taken without the gate edge

@dataclasses.dataclass(frozen=True)
class HandDevice:
    cj: float  # F/m2
    cjsw: float  # F/m
    keq_bottom: float
    keq_side: float
    cgdo: float  # F/m of width
    cox: float = 0.0  # F/m2 of gate


class HandModel:
    def __init__(self, devices):
        self.devices = devices

    def gate(self, kind, width, gate_from, gate_to):
        """Channel capacitance of a gate, Cox W L, without its overlaps."""
        return self.devices[kind].cox * width * LENGTH

    def junction(self, kind, area, perimeter, width, v_from, v_to):
        entry = self.devices[kind]
        return entry.keq_bottom * entry.cj * area + entry.keq_side * entry.cjsw * perimeter

    def overlap(self, kind, width, gate_from, gate_to):
        return self.devices[kind].cgdo * width


# the kit's PSP 103.6 and JUNCAP2 charges

@dataclasses.dataclass(frozen=True)
class Junction:
    """One part of a junction (bottom, STI edge or gate edge) at the corner's temperature."""

    cjo: float  # F/m2 or F/m
    vbi: float
    grading: float

    def charge(self, volts, vfmin, vch):
        """Charge per unit area or length at a junction voltage (p side less n side), smoothed as the model does
        near forward bias. Without the smoothing, its secant over a swing is the lecture's Keq times cjo."""
        if vch > 0:
            squared, ratio = 4 * vch * vch, vch / vfmin
            shifted = volts + vch * ratio
            vj = 2 * volts * vfmin / (vfmin + shifted + math.sqrt((vfmin - shifted) ** 2 + squared))
        else:
            vj = volts
        depletion = self.cjo * self.vbi / (1 - self.grading) * (1 - (1 - vj / self.vbi) ** (1 - self.grading))
        return depletion + 2 * self.cjo * (volts - vj)


@dataclasses.dataclass(frozen=True)
class KitDevice:
    sign: int
    bottom: Junction
    sti: Junction
    gate: Junction
    wot: float
    dwq: float
    cgov: float  # F/m of width
    cfr: float  # F/m of width
    phit: float
    gov: float
    eps2: float
    a: float
    delta1: float
    cox: float = 0.0  # F/m2 of the gate oxide (toxo)

    def parts(self, area, perimeter, width):
        """(Junction, size) of a terminal. With SWJUNCAP = 3 the gate edge is the effective width WE and the STI
        edge is the rest of the perimeter, because the extracted PS and PD include the gate edge."""
        edge = max(width - 2 * self.wot, 1e-9)
        return [(self.bottom, area), (self.sti, max(perimeter - edge, 0.0)), (self.gate, edge)]

    def smoothing(self, parts):
        """(vfmin, vch) of a terminal, from the parts that it has."""
        bottom, sti, gate = (size > 0 for _, size in parts)
        vbi = [self.bottom.vbi, self.sti.vbi, self.gate.vbi]
        grading = [self.bottom.grading, self.sti.grading, self.gate.grading]
        for at, present in enumerate((bottom, sti, gate)):
            if not present:
                others = [index for index in range(3) if index != at]
                vbi[at] = sum(vbi[index] for index in others)
                grading[at] = 0.9 * min(grading[index] for index in others)
        lowest = min(vbi)
        return lowest * (1 - 2 ** (-1 / max(grading))), 0.1 * lowest

    def oxide(self, vgs):
        """Voltage across the overlap oxide at a gate-to-terminal voltage, in the model's own sign (the overlap
        region depletes below flat band, so its capacitance falls with the gate below the terminal)."""
        x = -vgs / self.phit
        xg = 0.5 * (x + math.sqrt(x * x + self.eps2))
        xs = -xg - self.gov ** 2 / 2 + self.gov * math.sqrt(xg + self.gov ** 2 / 4 + self.a) + self.delta1
        return -self.phit * (x + xs)


class KitModel:
    def __init__(self, devices):
        self.devices = devices

    def gate(self, kind, width, gate_from, gate_to):
        """Channel capacitance of a gate, Cox W L at the drawn length, without its overlaps."""
        return self.devices[kind].cox * width * LENGTH

    def junction(self, kind, area, perimeter, width, v_from, v_to):
        entry = self.devices[kind]
        parts = entry.parts(area, perimeter, width)
        vfmin, vch = entry.smoothing(parts)
        change = sum(size * (part.charge(v_to, vfmin, vch) - part.charge(v_from, vfmin, vch)) for part, size in parts if size > 0)
        return change / (v_to - v_from)

    def overlap(self, kind, width, gate_from, gate_to):
        entry = self.devices[kind]
        start, end = entry.sign * gate_from, entry.sign * gate_to
        oxide = entry.cgov * max(width - 2 * entry.wot + entry.dwq, 1e-9)
        fringe = entry.cfr * max(width + entry.dwq, 1e-9)
        return (oxide * (entry.oxide(end) - entry.oxide(start)) + fringe * (end - start)) / (end - start)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(text, names, what):
    """Value of a parameter of the kit's model cards: a number or arithmetic on named parameters."""

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ElmoreError(f"{what} = {text!r} names {node.id}, which the corner does not set")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        raise ElmoreError(f"{what} = {text!r} is no arithmetic on numbers and parameters")

    try:
        return value(ast.parse(text.strip().strip("'").strip(), mode="eval").body)
    except (SyntaxError, ZeroDivisionError):
        raise ElmoreError(f"{what} = {text!r} is no arithmetic on numbers and parameters") from None


def model_cards(path):
    """{model name: {parameter: text}} of every .model card in a kit file."""
    path = Path(path)
    if not path.is_file():
        raise ElmoreError(f"kit file {path} does not exist; is PDK_ROOT right?")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    cards = {}
    for line in text.splitlines():
        words = line.split(None, 3)
        if len(words) >= 3 and words[0].lower() == ".model":
            body = words[3] if len(words) > 3 else ""
            cards[words[1].lower()] = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", body)}
    return cards


def corner_parameters(path, section):
    """{name: value} of the .param lines of one .LIB section of the kit's corner file."""
    path = Path(path)
    if not path.is_file():
        raise ElmoreError(f"kit file {path} does not exist; is PDK_ROOT right?")
    found = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\s*$", path.read_text(errors="replace"))
    if not found:
        raise ElmoreError(f"{path} has no section {section}")
    values = {}
    for name, text in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", found[1]):
        values[name.lower()] = number(text, f"{path}: {name}")
    return values


def read_kit(kit, corner):
    """The junction and overlap charges of sg13_lv_nmos and sg13_lv_pmos at a corner.

    From the PSP cards sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp of libs.tech/ngspice/models/sg13g2_moslv_parm.lib
    it reads type, the switches swgeo, swjuncap, swjunasym and swjunexp, the junction reference temperature trj
    and dta, the junction parameters cjorbot, cjorsti, cjorgat, vbirbot, vbirsti, vbirgat, pbot, psti, pgat and
    phigbot, phigsti, phiggat (for the temperature scaling), the width offsets wot, dwq and wvaro, and the overlap
    parameters epsroxo, toxovo, lov, novo and cfrw, and the gate oxide toxo. Their corner multipliers (sg13g2_lv_nmos_cjorbot, _toxovo
    and the like) come from section mos_<process> of libs.tech/ngspice/models/cornerMOSlv.lib, and lov is taken
    with pre_layout = 0 as in the extracted netlists.
    """
    kit = Path(kit)
    names = corner_parameters(kit / CORNERS, f"mos_{corner.process}") | {"pre_layout": 0.0, "ng": 1.0}
    cards = model_cards(kit / PARAMETERS)
    devices = {}
    for kind, card_name in CARDS.items():
        card = cards.get(card_name)
        if card is None:
            raise ElmoreError(f"{kit / PARAMETERS} has no model {card_name}")

        def get(key):
            if key not in card:
                raise ElmoreError(f"{kit / PARAMETERS}: {card_name} has no {key}")
            return evaluate(card[key], names, f"{card_name} {key}")

        sign = 1 if kind == "nmos" else -1
        expected = {"type": sign, "swgeo": 1, "swjuncap": 3, "swjunasym": 0, "swjunexp": 0, "wvaro": 0}
        for key, value in expected.items():
            if get(key) != value:
                raise ElmoreError(f"{card_name} has {key} = {get(key):g}; the estimate follows the model for {key} = {value}")

        # junctions at the device temperature
        reference, device_kelvin = KELVIN + get("trj"), KELVIN + corner.temp + get("dta")
        thermal_ref, thermal = BOLTZMANN / CHARGE * reference, BOLTZMANN / CHARGE * device_kelvin
        gap = lambda kelvin: -(7.02e-4 * kelvin * kelvin) / (1108.0 + kelvin)
        parts = {}
        for part in ("bot", "sti", "gat"):
            vbir, cjor, grading, bandgap = (get(f"vbir{part}"), get(f"cjor{part}"), get(f"p{part}"), get(f"phig{part}"))
            ratio = device_kelvin / reference
            factor = ratio ** 1.5 * math.exp(0.5 * ((bandgap + gap(reference)) / thermal_ref - (bandgap + gap(device_kelvin)) / thermal))
            unlimited = vbir * ratio - 2 * thermal * math.log(factor)
            vbi = unlimited + thermal * math.log(1 + math.exp((0.05 - unlimited) / thermal))
            parts[part] = Junction(cjor * (vbir / vbi) ** grading, vbi, grading)

        # overlap at the device temperature
        phit = BOLTZMANN / CHARGE * (KELVIN + corner.temp + get("dta"))
        oxide = EPS0 * get("epsroxo") / get("toxovo")
        doping = min(max(get("novo"), 1e23), 1e27)
        gov = math.sqrt(2 * CHARGE * doping * EPS_SILICON / phit) / oxide
        eps = 3.1 * gov + 8.5
        inverse = 1 / gov
        a = 64 * inverse if inverse < 0.06 else 22 * inverse + 3 if inverse <= 0.45 else -7.2 * inverse + 15.5 if inverse <= 1.6 else gov
        delta1 = eps / 2 + gov * gov / 2 - gov * math.sqrt(eps / 2 + gov * gov / 4 + a)
        devices[kind] = KitDevice(sign, parts["bot"], parts["sti"], parts["gat"], get("wot"), get("dwq"), oxide * get("lov"),
                                  get("cfrw") / 1e-6, phit, gov, eps * eps, a, delta1, EPS0 * get("epsroxo") / get("toxo"))
    return KitModel(devices)


# node capacitance and the Elmore sum

def levels_of(state, vdd):
    return {net: share * vdd for net, share in RAILS.items()} | {pin: level * vdd for pin, level in state.items()}


def node_capacitances(netlist, nodes, model, swing, levels, miller=MILLER):
    """{net: farads} of every net in nodes as it moves over swing (from, to) with every gate and body held at
    its level: junctions from the terminal sizes, overlaps times miller, and the wiring to any other net."""
    v_from, v_to = swing
    found = {net: 0.0 for net in nodes}
    for item in netlist.devices:
        if item.bulk not in levels:
            raise ElmoreError(f"{item.name} has its body on {item.bulk}, which has no level")
        if item.gate not in levels:
            raise ElmoreError(f"{item.name} has its gate on {item.gate}, which has no level")
        body, gate = levels[item.bulk], levels[item.gate]
        for net, area, perimeter in ((item.drain, item.ad, item.pd), (item.source, item.as_, item.ps)):
            if net not in found:
                continue
            # junction voltage, p side less n side
            if item.kind == "nmos":
                junction = (body - v_from, body - v_to)
            else:
                junction = (v_from - body, v_to - body)
            found[net] += model.junction(item.kind, area, perimeter, item.width, *junction)
            found[net] += miller * model.overlap(item.kind, item.width, gate - v_from, gate - v_to)
    for first, second, farads in netlist.wiring:
        for net in (first, second):
            if net in found:
                found[net] += farads
    return found


def reach(branches, rail):
    """Nets that the branches join to rail, rail included."""
    neighbours = collections.defaultdict(set)
    for first, second, _ in branches:
        neighbours[first].add(second)
        neighbours[second].add(first)
    seen, todo = {rail}, [rail]
    while todo:
        for net in neighbours[todo.pop()] - seen:
            seen.add(net)
            todo.append(net)
    return seen


def elmore(branches, rail, output, capacitance):
    """(tau, {net: R_Yk}) of the conducting branches (net, net, ohms) with rail grounded, over every net that they
    join to rail. R_Yk is the resistance that net k shares with the output on their way to the rail."""
    nets = sorted(reach(branches, rail) - {rail})
    if output not in nets:
        raise ElmoreError(f"no conducting path joins {output} to {rail}")
    at = {net: index for index, net in enumerate(nets)}
    conductance = np.zeros((len(nets), len(nets)))
    for first, second, ohms in branches:
        if ohms <= 0:
            raise ElmoreError(f"a branch between {first} and {second} has {ohms} ohm")
        for net, other in ((first, second), (second, first)):
            if net in at:
                conductance[at[net], at[net]] += 1 / ohms
                if other in at:
                    conductance[at[net], at[other]] -= 1 / ohms
    resistance = np.linalg.inv(conductance)
    shared = {net: float(resistance[at[output], at[net]]) for net in nets}
    return sum(shared[net] * capacitance[net] for net in nets), shared


@dataclasses.dataclass(frozen=True)
class Node:
    net: str
    farads: float
    ohms: float  # R_Yk


@dataclasses.dataclass(frozen=True)
class StageEstimate:
    output: str
    edge: str  # "rise" or "fall" of the stage's output
    delay_ps: float
    load: float  # farads on the output besides its own junctions and wiring: the gates that it drives, or the load


@dataclasses.dataclass(frozen=True)
class Estimate:
    delay_ps: float
    side: tuple  # (input, level) of the other inputs
    nodes: tuple  # Node, nearest the rail first, of the output's stage
    stages: tuple = ()  # StageEstimate of every stage that the edge switches, first stage first, for a cell of several


def estimate_state(cell, state, edge, model, units, cload, vdd, miller=MILLER):
    """The estimate of one output edge ("rise" or "fall") with the inputs at their final levels in state."""
    if edge not in ("rise", "fall"):
        raise ElmoreError(f"output edge {edge!r} is neither rise nor fall")
    levels = levels_of(state, vdd)
    output = cell.function.output
    branches = []
    for item in cell.netlist.devices:
        if item.gate not in levels:
            raise ElmoreError(f"{cell.name}: {item.name} has its gate on {item.gate}, which is neither an input nor a rail")
        high = levels[item.gate] > vdd / 2
        if high == (item.kind == "nmos"):
            branches.append((item.drain, item.source, units[item.kind] / (item.width * 1e6)))
    rail, other = ("VSS", "VDD") if edge == "fall" else ("VDD", "VSS")
    joined = reach(branches, rail)
    named = " ".join(f"{pin}={level}" for pin, level in state.items())
    if other in joined:
        raise ElmoreError(f"{cell.name}: at {named} the conducting devices join VDD to VSS")
    if output not in joined:
        raise ElmoreError(f"{cell.name}: at {named} no conducting path joins {output} to {rail}, so {output} cannot {edge}")
    return path_delay(cell, branches, rail, joined - {rail}, output, edge, levels, model, cload, vdd, miller)


def path_delay(cell, branches, rail, nodes, output, edge, levels, model, load, vdd, miller):
    """(ps, nodes) of the conducting branches that join output to rail, with load farads added on output."""
    # As in the lecture, every net on the path moves from the rail that Y leaves to vdd/2 with the gates at their
    # final levels. An inner net that already sits at the far rail is counted too, which errs on the slow side.
    swing = (vdd, vdd / 2) if edge == "fall" else (0.0, vdd / 2)
    capacitance = node_capacitances(cell.netlist, nodes, model, swing, levels, miller)
    capacitance[output] += load
    tau, shared = elmore(branches, rail, output, capacitance)
    found = sorted((Node(net, capacitance[net], shared[net]) for net in nodes), key=lambda node: (node.ohms, node.net))
    return ELMORE * tau * 1e12, tuple(found)


def stage_levels(cell, state, vdd):
    """{stage output: 0 or 1} of a cell of several stages with its inputs at state, each stage settled in turn."""
    levels = levels_of(state, vdd)
    named = " ".join(f"{pin}={level}" for pin, level in state.items())
    found = {}
    for output, nets in cell.stages:
        branches = []
        for item in cell.netlist.devices:
            if item.drain not in nets and item.source not in nets:
                continue
            if item.gate not in levels:
                raise ElmoreError(f"{cell.name}: {item.name} of the stage of {output} has its gate on {item.gate}, which no input "
                                  "or earlier stage drives")
            if (levels[item.gate] > vdd / 2) == (item.kind == "nmos"):
                branches.append((item.drain, item.source, 1.0))
        up, down = output in reach(branches, "VDD"), output in reach(branches, "VSS")
        if up == down:
            raise ElmoreError(f"{cell.name}: at {named} the stage output {output} is joined to {'both rails' if up else 'neither rail'}")
        found[output] = int(up)
        levels[output] = vdd if up else 0.0
    return found


def gate_load(cell, net, model, swing, vdd, miller=MILLER):
    """Farads that the gates on net add to it as it moves over swing: Cox W L of every channel, the overlap at the
    device's rail end once, and the overlap at its other end times miller, since that end moves against the gate."""
    found = 0.0
    for item in cell.netlist.devices:
        if item.gate != net:
            continue
        rail = 0.0 if item.kind == "nmos" else vdd
        overlap = model.overlap(item.kind, item.width, swing[0] - rail, swing[1] - rail)
        found += model.gate(item.kind, item.width, *swing) + (1 + miller) * overlap
    return found


def estimate_stage(cell, index, levels, edge, model, units, load, vdd, miller=MILLER):
    """(ps, nodes) of stage index of a cell of several stages, its output moving on edge with every gate at levels
    (volts) and load farads added on its output."""
    output, nets = cell.stages[index]
    branches = [(item.drain, item.source, units[item.kind] / (item.width * 1e6)) for item in cell.netlist.devices
                if (item.drain in nets or item.source in nets) and (levels[item.gate] > vdd / 2) == (item.kind == "nmos")]
    rail, other = ("VSS", "VDD") if edge == "fall" else ("VDD", "VSS")
    joined = reach(branches, rail)
    if other in joined or output not in joined:
        raise ElmoreError(f"{cell.name}: the stage of {output} has no conducting path from {output} to {rail} alone")
    return path_delay(cell, branches, rail, joined - {rail}, output, edge, levels, model, load, vdd, miller)


def estimate_stages(cell, pin, state, edge, model, units, cload, vdd, miller=MILLER):
    """The Estimate of a cell of several stages: each stage that the edge of pin switches, in turn, and their sum.

    A stage before the last is loaded by the gates that its output drives, the last by cload.
    """
    if edge not in ("rise", "fall"):
        raise ElmoreError(f"output edge {edge!r} is neither rise nor fall")
    final = stage_levels(cell, state, vdd)
    start = stage_levels(cell, state | {pin: 1 - state[pin]}, vdd)
    last = cell.stages[-1][0]
    named = " ".join(f"{name}={level}" for name, level in state.items())
    if final[last] == start[last] or final[last] != int(edge == "rise"):
        raise ElmoreError(f"{cell.name}: at {named} the edge of {pin} does not make {last} {edge}")
    levels = levels_of(state, vdd) | {output: level * vdd for output, level in final.items()}
    parts, nodes = [], ()
    for index, (output, _) in enumerate(cell.stages):
        if final[output] == start[output]:
            continue
        moving = "rise" if final[output] else "fall"
        swing = (vdd, vdd / 2) if moving == "fall" else (0.0, vdd / 2)
        load = cload if output == last else gate_load(cell, output, model, swing, vdd, miller)
        delay, nodes = estimate_stage(cell, index, levels, moving, model, units, load, vdd, miller)
        parts.append(StageEstimate(output, moving, delay, load))
    return Estimate(sum(part.delay_ps for part in parts), tuple((name, level) for name, level in state.items() if name != pin),
                    nodes, tuple(parts))


def greatest(candidates):
    """The greatest Estimate, the first of equals."""
    best = None
    for candidate in candidates:
        if best is None or candidate.delay_ps > best.delay_ps:
            best = candidate
    if best is None:
        raise ElmoreError("no side state to estimate")
    return best


def arc_estimates(cell, model, units, cload, vdd, miller=MILLER):
    """{(pin, "rise" or "fall"): Estimate} with the greatest estimate over every side state of the arc."""
    candidates = collections.defaultdict(list)
    for arc in cell.function.arcs():
        for edge in ("rise", "fall"):
            # the output edge and the unateness give the input's final level
            level = int((edge == "rise") == (arc.sense == "positive_unate"))
            for side in arc.sides:
                if cell.stages:
                    found = estimate_stages(cell, arc.pin, dict(side) | {arc.pin: level}, edge, model, units, cload, vdd, miller)
                    candidates[(arc.pin, edge)].append(dataclasses.replace(found, side=side))
                    continue
                delay, nodes = estimate_state(cell, dict(side) | {arc.pin: level}, edge, model, units, cload, vdd, miller)
                candidates[(arc.pin, edge)].append(Estimate(delay, side, nodes))
    return {key: greatest(found) for key, found in candidates.items()}


# unit resistance

@dataclasses.dataclass(frozen=True)
class Units:
    corner: str
    nmos: float  # ohm um
    pmos: float

    def __getitem__(self, kind):
        return {"nmos": self.nmos, "pmos": self.pmos}[kind]


def corner_lines(corner, kit, width=BENCH_WIDTH, cload=BENCH_LOAD):
    return (f"* written by laneslice.elmore for corner {corner.name}\n{session.models(corner, kit)}\n.temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g} width={width:g} cload={cload:g}\n")


def unit_from_wave(time, falling, rising, vdd, width=BENCH_WIDTH, cload=BENCH_LOAD):
    """(nmos, pmos) ohm um from the bench's waveforms: R = t50 / (0.69 cload), times the width."""
    found = []
    for volts, edge, what in ((falling, 0, "the NMOS load"), (rising, 1, "the PMOS load")):
        crossed = measure.crossings(time, volts, vdd / 2, edge)
        if not crossed:
            raise ElmoreError(f"{what} never passes {vdd / 2:.4g} V in the bench")
        found.append(crossed[0] / (ELMORE * cload) * width * 1e6)
    return tuple(found)


def run_bench(deck, folder, corner, kit=KIT):
    """Run a unit resistance deck in folder at a corner and return (nmos, pmos) ohm um."""
    deck, folder = Path(deck), Path(folder)
    if not deck.is_file():
        raise ElmoreError(f"bench {deck} does not exist")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "corner.inc").write_text(corner_lines(corner, kit))
    shutil.copy(deck, folder / "bench.sp")
    try:
        session.run_batch(folder, "bench.sp", ["unit"], kit, "bench.log")
        wave = session.read_wave(folder / "unit.txt", ["v(yn)", "v(yp)"])
        return unit_from_wave(wave["time"], wave["v(yn)"], wave["v(yp)"], corner.vdd)
    except (session.SessionError, MeasureError) as error:
        raise ElmoreError(f"unit resistance bench at {corner.name}: {error}") from None


def unit_resistances(corner, kit=KIT, run=RUN, deck=BENCH):
    """Units of a corner, from build/elmore/CORNER/unit.json while it was made by the same deck, corner and kit."""
    folder = Path(run) / corner.name
    stamp = {"deck": hashlib.sha256(Path(deck).read_bytes()).hexdigest() if Path(deck).is_file() else None,
             "corner": corner_lines(corner, kit), "kit": str(kit)}
    cache = folder / "unit.json"
    if cache.is_file():
        try:
            kept = json.loads(cache.read_text())
            if kept.get("stamp") == stamp:
                return Units(corner.name, float(kept["nmos"]), float(kept["pmos"]))
        except (json.JSONDecodeError, KeyError, TypeError, ValueError):
            pass  # a garbled unit.json is made again
    nmos, pmos = run_bench(deck, folder, corner, kit)
    cache.write_text(json.dumps({"stamp": stamp, "nmos": nmos, "pmos": pmos}, indent=1) + "\n")
    return Units(corner.name, nmos, pmos)


# one net against ngspice

def node_check(cell, net, corner, netlist_path, folder, kit=KIT):
    """(ngspice, estimate) in farads for one inner net of a cell over the swing of the estimate.

    A source drives the net over the swing while every other net is held: the gates at the level that keeps the
    devices on the net off, and the far ends of those devices beyond the swing, so that the net is their source.
    The charge that the source delivers, less its standing current, is set against node_capacitances with each
    overlap counted once, as no gate moves.
    """
    netlist_path, folder = Path(netlist_path), Path(folder)
    netlist = read_netlist(netlist_path, cell)
    kinds = {item.kind for item in netlist.devices if net in (item.drain, item.source)}
    if len(kinds) != 1:
        raise ElmoreError(f"{cell}: {net} joins {' and '.join(sorted(kinds)) or 'no device'}; the check takes a net of one device type")
    vdd = corner.vdd
    off, far, swing = (0.0, vdd, (vdd, vdd / 2)) if kinds == {"nmos"} else (vdd, 0.0, (0.0, vdd / 2))
    try:
        ports = session.subckt_ports(netlist_path, cell)
    except session.SessionError as error:
        raise ElmoreError(str(error)) from None
    used = {name for item in netlist.devices for name in (item.drain, item.gate, item.source, item.bulk)}
    used |= {name for first, second, _ in netlist.wiring for name in (first, second)}
    inner = sorted(used - set(ports))
    if net not in inner:
        raise ElmoreError(f"{cell}: {net} is no inner net of its netlist")
    gates = {item.gate for item in netlist.devices}
    levels = {name: RAILS[name] * vdd if name in RAILS else off if name in gates else far for name in [*ports, *inner]}

    # the netlist with its inner nets as ports, so that the bench can hold them
    folder.mkdir(parents=True, exist_ok=True)
    text = re.sub(r"\n\+", " ", netlist_path.read_text(errors="replace"))
    text = re.sub(rf"(?im)^(\.subckt\s+{re.escape(cell)}\s.*)$", lambda found: f"{found[1]} {' '.join(inner)}", text, count=1)
    (folder / "cell.spice").write_text(text)
    nodes = {name: re.sub(r"\W", "_", name.lower()) for name in levels}
    lines = [f"{cell} {net} driven over {swing[0]:g} to {swing[1]:g} V, written by laneslice.elmore", session.models(corner, kit),
             '.include "cell.spice"', f".temp {corner.temp:g}",
             ".option method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-18 vntol=1e-7",
             f"xcell {' '.join(nodes[name] for name in levels)} {cell}"]
    for name, volts in levels.items():
        held = f"pwl(0 {swing[0]:g} 1n {swing[0]:g} 3n {swing[1]:g} 4n {swing[1]:g})" if name == net else f"{volts:g}"
        lines.append(f"v{nodes[name]} {nodes[name]} 0 {held}")
    probe = f"i(v{nodes[net]})"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 2p 4n 0 2p", f"wrdata wave.txt {probe}",
              "echo laneslice: node done", "quit", ".endc", ".end"]
    (folder / "node.sp").write_text("\n".join(lines) + "\n")
    try:
        session.run_batch(folder, "node.sp", ["node"], kit, "node.log")
        wave = session.read_wave(folder / "wave.txt", [probe])
        time, amperes = wave["time"], wave[probe]
        standing = (amperes[(time > 0.5e-9) & (time < 1e-9)].mean() + amperes[time > 3.5e-9].mean()) / 2
        simulated = -measure.charge(time, amperes, 1e-9, 3e-9, standing) / (swing[1] - swing[0])
    except (session.SessionError, MeasureError) as error:
        raise ElmoreError(f"node check of {cell} {net}: {error}") from None
    estimated = node_capacitances(netlist, {net}, read_kit(kit, corner), swing, levels, miller=1)[net]
    return simulated, estimated


# API and command line

def find_corner(name, config=CONFIG):
    from .char.__main__ import CharError, corner_named

    try:
        return corner_named(name, config)[0]
    except CharError as error:
        raise ElmoreError(str(error)) from None


def estimates(cell, corner_name, cload_farad, plan_path, netlist_path, kit=KIT, config=CONFIG, run=RUN, units=None):
    """{(pin, "rise" or "fall"): Estimate} of a cell at a corner, rise and fall being the output's edge."""
    corner = find_corner(corner_name, config)
    loaded = load_cell(cell, plan_path, netlist_path)
    units = units or unit_resistances(corner, kit, run)
    return arc_estimates(loaded, read_kit(kit, corner), units, cload_farad, corner.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laneslice.elmore", description="Elmore delay estimates of the arcs of logic cells")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cload", default="23.4f", help="load on the output, a SPICE number in farads")
    parser.add_argument("--plans", default=str(REPO / "build" / "plan"))
    parser.add_argument("--netlists", default=str(REPO / "build" / "extracted"))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--node", metavar="NET", help="set this inner net of each cell against ngspice instead")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        cload = number(args.cload, "--cload")
        corner = find_corner(args.corner, args.config)
        if args.node:
            for name in args.cells:
                simulated, estimated = node_check(name, args.node, corner, Path(args.netlists) / f"{name}.spice",
                                                  Path(args.run) / corner.name / f"node_{name}_{args.node}")
                print(f"{name} {args.node} at {corner.name}: ngspice {simulated * 1e15:.4f} fF, estimate {estimated * 1e15:.4f} fF "
                      f"({(estimated / simulated - 1) * 100:+.2f} %)")
            return 0
        units = unit_resistances(corner, KIT, args.run)
        model = read_kit(KIT, corner)
        print(f"elmore: {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, R_unit {units.nmos:.0f} ohm um (nmos) and "
              f"{units.pmos:.0f} ohm um (pmos), load {cload * 1e15:g} fF")
        for name in args.cells:
            cell = load_cell(name, Path(args.plans) / f"{name}.json", Path(args.netlists) / f"{name}.spice")
            for (pin, edge), estimate in arc_estimates(cell, model, units, cload, corner.vdd).items():
                side = " ".join(f"{other}={level}" for other, level in estimate.side) or "no side input"
                stages = ", ".join(f"{part.output} {part.edge} {part.delay_ps:.1f} ps" for part in estimate.stages)
                print(f"{name} {pin}->{cell.function.output} {edge:4s} {estimate.delay_ps:7.1f} ps  at {side}" + (f"  ({stages})" if stages else ""))
    except (ElmoreError, OSError) as error:
        print(f"elmore: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
