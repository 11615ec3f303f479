"""Switching activity of gate outputs and of the inner nodes of a cell's stacks, for inputs independent of each other.

A gate output is static, so its 0 to 1 probability is p0 x p1 of its signal probability. An inner node of a stack
is not: each input vector discharges it, charges it or leaves it floating, so with r and c the chances that a vector
discharges or charges it, and vectors independent from cycle to cycle, it rises in a cycle with probability
r c / (r + c). The switch-level replay counts a node's rises over a given vector sequence instead.
"""

import dataclasses
import itertools
import json
import math
from pathlib import Path

from . import logic
from .logic import LogicError

RAILS = {"nmos": "VSS", "pmos": "VDD"}
ON = {"nmos": 1, "pmos": 0}  # the gate level that turns a device on


class ActivityError(ValueError):
    pass


def checked(probabilities, inputs):
    """{input: probability} for exactly the inputs, each a number in [0, 1]."""
    if not isinstance(probabilities, dict):
        raise ActivityError(f"the input probabilities {probabilities!r} are no table of input names")
    if strangers := [name for name in probabilities if name not in inputs]:
        raise ActivityError(f"a probability is given for {strangers[0]!r}, which is no input of {', '.join(inputs)}")
    if missing := [name for name in inputs if name not in probabilities]:
        raise ActivityError(f"the input {missing[0]} has no probability")
    for name, value in probabilities.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 1:
            raise ActivityError(f"the probability of {name} is {value!r}, which is no number from 0 to 1")
    return {name: float(probabilities[name]) for name in inputs}


def chance(vector, probabilities):
    """Probability of one input vector {input: level}."""
    return math.prod(probabilities[name] if level else 1 - probabilities[name] for name, level in vector.items())


def transition(probability):
    """0 to 1 transition probability p0 x p1 of a static node that is 1 with the given probability."""
    if isinstance(probability, bool) or not isinstance(probability, (int, float)) or not 0 <= probability <= 1:
        raise ActivityError(f"the signal probability {probability!r} is no number from 0 to 1")
    return (1 - probability) * probability


def signal_probability(function, probabilities):
    """Probability that the output of function ('OUT = expression') is 1, summed over its truth table."""
    try:
        _, tree = logic.parse_function(function)
    except LogicError as error:
        raise ActivityError(f"function {function!r}: {error}") from None
    names = logic.literals(tree)
    probabilities = checked(probabilities, names)
    return sum(chance(dict(zip(names, bits)), probabilities) for bits, level in logic.truth_table(tree, names).items() if level)


def propagate(gates, probabilities):
    """{net: signal probability} of the inputs and of each gate output, the gates taken in the order given.

    Each gate reads the inputs or earlier outputs, and its own inputs are taken as independent, as the lecture does
    for a chain or a tree of gates.
    """
    known = dict(probabilities)
    checked(known, list(known))
    for function in gates:
        try:
            output, tree = logic.parse_function(function)
        except LogicError as error:
            raise ActivityError(f"gate {function!r}: {error}") from None
        if output in known:
            raise ActivityError(f"gate {function!r} drives {output}, which is already driven or an input")
        if unknown := [name for name in logic.literals(tree) if name not in known]:
            raise ActivityError(f"gate {function!r} reads {unknown[0]}, which no earlier gate drives and no input is")
        known[output] = signal_probability(function, {name: known[name] for name in logic.literals(tree)})
    return known


def rise(discharge, charge):
    """0 to 1 probability of a node that a cycle discharges with probability discharge and charges with charge.

    The node is high in a share c / (r + c) of the cycles and rises when a charging vector finds it low. A node
    that no vector ever drives (r + c = 0) keeps the level that it started with and never rises.
    """
    for value in (discharge, charge):
        if not 0 <= value <= 1:
            raise ActivityError(f"the chance {value!r} of a discharge or a charge is no number from 0 to 1")
    if discharge + charge > 1 + 1e-12:
        raise ActivityError(f"the chances of a discharge ({discharge}) and of a charge ({charge}) add up to more than 1")
    if discharge + charge == 0:
        return 0.0
    return discharge * charge / (discharge + charge)


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str  # "nmos" or "pmos"
    gate: str
    drain: str
    source: str


@dataclasses.dataclass(frozen=True)
class Stage:
    output: str
    devices: tuple


@dataclasses.dataclass(frozen=True)
class Node:
    net: str
    kind: str  # the network that holds it
    stage: str  # the output of its stage


class Cell:
    """The switches of a planned cell: its inputs, its stages in order, and the inner nodes of every stack."""

    def __init__(self, plan):
        name = plan.get("cell", "?") if isinstance(plan, dict) else "?"
        try:
            if plan["fixed"] or not plan["stages"]:
                raise ActivityError(f"plan {name} has a fixed netlist and no stages")
            self.name = name
            self.inputs = [pin for pin, kind in plan["pins"].items() if kind == "input"]
            stages = []
            for stage in plan["stages"]:
                devices = tuple(Device(kind, str(device["gate"]), str(device["drain"]), str(device["source"]))
                                for kind in ("nmos", "pmos") for run in stage[kind]["runs"] for device in run["devices"])
                stages.append(Stage(str(stage["output"]), devices))
        except (KeyError, TypeError, AttributeError) as error:
            raise ActivityError(f"plan {name} is garbled: {error!r}") from None
        self.stages = stages
        driven = set(self.inputs)
        for stage in stages:
            kinds = {device.kind for device in stage.devices}
            if kinds != {"nmos", "pmos"}:
                raise ActivityError(f"plan {name}: the stage of {stage.output} lacks a network")
            if stray := [device.gate for device in stage.devices if device.gate not in driven]:
                raise ActivityError(f"plan {name}: a gate of the stage of {stage.output} is {stray[0]}, which neither an input "
                                    "nor an earlier stage drives")
            driven.add(stage.output)
        self.nodes = []
        for stage in stages:
            for kind in ("nmos", "pmos"):
                nets = [net for device in stage.devices if device.kind == kind for net in (device.drain, device.source)]
                self.nodes += [Node(net, kind, stage.output) for net in dict.fromkeys(nets) if net not in (stage.output, RAILS[kind])]

    def _joined(self, stage, kind, levels):
        """{net: group} of the nets of one network that the devices switched on join."""
        group = {}

        def find(net):
            while group.setdefault(net, net) != net:
                net = group[net]
            return net

        for device in stage.devices:
            if device.kind == kind:
                find(device.drain), find(device.source)
                if levels[device.gate] == ON[kind]:
                    group[find(device.drain)] = find(device.source)
        return {net: find(net) for net in list(group)}

    def events(self, vector):
        """({net: level} of inputs and stage outputs, {node: 0, 1 or None}) for one input vector.

        A node is discharged (0) or charged (1) where the vector drives it, and None where it floats.
        """
        levels = {name: vector[name] for name in self.inputs}
        driven = {}
        for stage in self.stages:
            groups = {kind: self._joined(stage, kind, levels) for kind in ("nmos", "pmos")}
            low = groups["nmos"][stage.output] == groups["nmos"][RAILS["nmos"]]
            high = groups["pmos"][stage.output] == groups["pmos"][RAILS["pmos"]]
            if low == high:
                state = " ".join(f"{name}={levels[name]}" for name in self.inputs)
                raise ActivityError(f"plan {self.name}: at {state} the output {stage.output} is "
                                    f"{'both pulled up and down' if low else 'pulled neither up nor down'}")
            levels[stage.output] = int(high)
            for node in self.nodes:
                if node.stage != stage.output:
                    continue
                joined = groups[node.kind]
                if joined[node.net] == joined[RAILS[node.kind]]:
                    driven[node] = 0 if node.kind == "nmos" else 1
                elif joined[node.net] == joined[stage.output]:
                    driven[node] = levels[stage.output]
                else:
                    driven[node] = None
        return levels, driven

    def vectors(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def rates(self, probabilities):
        """{node: (r, c)}, the chances that one input vector discharges or charges the node."""
        probabilities = checked(probabilities, self.inputs)
        found = {node: [0.0, 0.0] for node in self.nodes}
        for vector in self.vectors():
            weight = chance(vector, probabilities)
            for node, level in self.events(vector)[1].items():
                if level is not None:
                    found[node][level] += weight
        return {node: tuple(pair) for node, pair in found.items()}

    def activity(self, probabilities):
        """{node: 0 to 1 probability per cycle} of every inner node."""
        return {node: rise(*pair) for node, pair in self.rates(probabilities).items()}

    def output_activity(self, probabilities):
        """{stage output: p0 x p1}."""
        probabilities = checked(probabilities, self.inputs)
        high = {stage.output: 0.0 for stage in self.stages}
        for vector in self.vectors():
            weight = chance(vector, probabilities)
            levels, _ = self.events(vector)
            for output in high:
                high[output] += weight * levels[output]
        return {output: transition(min(value, 1.0)) for output, value in high.items()}

    def trace(self, sequence, start=None):
        """[{node: level after the vector, or None while unknown}] over a sequence of input vectors.

        A node starts at the level that start gives it, by default unknown, and keeps its level where a vector
        leaves it floating.
        """
        state = {node: None for node in self.nodes} | dict(start or {})
        found = []
        for at, vector in enumerate(sequence):
            if not isinstance(vector, dict) or sorted(vector) != sorted(self.inputs) or any(vector[name] not in (0, 1) for name in vector):
                raise ActivityError(f"vector {at} of the sequence is {vector!r}, not a level 0 or 1 for each of {', '.join(self.inputs)}")
            state = state | {node: level for node, level in self.events(vector)[1].items() if level is not None}
            found.append(state)
        return found

    def replay(self, sequence, start=None):
        """{node: rises} over a sequence of input vectors; a node of unknown level that is charged does not rise."""
        states = [{node: None for node in self.nodes} | dict(start or {})] + self.trace(sequence, start)
        return {node: sum(before[node] == 0 and after[node] == 1 for before, after in zip(states, states[1:])) for node in self.nodes}

    def node(self, net):
        for node in self.nodes:
            if node.net == net:
                return node
        raise ActivityError(f"plan {self.name} has no inner node {net}")


def read_plan(path):
    path = Path(path)
    try:
        return Cell(json.loads(path.read_text()))
    except OSError as error:
        raise ActivityError(f"plan {path} cannot be read: {error.strerror}") from None
    except ValueError as error:
        if isinstance(error, ActivityError):
            raise
        raise ActivityError(f"plan {path} is no JSON: {error}") from None
