"""Stages, transistor networks, sizing and folding of a cell, from its function.

A stage drives one net through a pull-down network (PDN) built from a tree in which AND is series and OR is
parallel, and a dual pull-up network (PUN). The written order puts the first operand of a series chain nearest
the output. An arrangement reorders the chains: its key is the tree path of a chain, its value the order of the
chain's operands, and only the network in which the node is a series chain changes.
"""

import dataclasses
import itertools
import math
import re

import networkx as nx

from . import logic
from .logic import Literal, LogicError, Node

RAILS = {"pdn": "VSS", "pun": "VDD"}
SERIES = {"pdn": "and", "pun": "or"}
INTERNAL = re.compile(r"[np][0-9]+", re.IGNORECASE)  # diffusion nets inside a network
GRID = 0.005  # um, the layout grid of the kit


@dataclasses.dataclass(frozen=True)
class Stage:
    output: str
    tree: object  # a tree of positive literals and and/or nodes, over gate signals

    def signals(self):
        return logic.literals(self.tree)


def stages(function):
    """(output, inputs in literal order, [Stage]) of a cell function 'OUT = expression'.

    An inverting function is one stage. A function whose complement needs complemented inputs but which itself
    needs none is its complement followed by an output inverter. Any other complemented input gets an input
    inverter stage of its own, whose output is the input's name with _n.
    """
    output, tree = logic.parse_function(function)
    inputs = logic.literals(tree)
    if output in inputs:
        raise LogicError(f"{function!r}: the output {output} is also an input")
    pulled = logic.negation_normal(tree, negate=True)
    if not logic.complemented(pulled):
        found = [Stage(output, pulled)]
    elif not logic.complemented(plain := logic.negation_normal(tree)):
        found = [Stage(f"{output}_n", plain), Stage(output, Literal(f"{output}_n"))]
    else:
        inverted = logic.complemented(pulled)
        renamed = _rename(pulled, {name: f"{name}_n" for name in inverted})
        found = [Stage(f"{name}_n", Literal(name)) for name in inverted] + [Stage(output, renamed)]
    _check_names(inputs + [output], [stage.output for stage in found[:-1]])
    return output, inputs, found


def _check_names(pins, made):
    """Refuse pin names that a netlist would merge with each other or with a net that the planner makes.

    SPICE reads names without regard to case, so A and a would be one net there.
    """
    seen = {}
    for pin in pins:
        if pin.lower() in seen:
            raise LogicError(f"the pins {seen[pin.lower()]} and {pin} differ only in case, which a netlist does not tell apart")
        seen[pin.lower()] = pin
        if INTERNAL.fullmatch(pin):
            raise LogicError(f"the pin {pin} is named like the diffusion nets inside a network (n1, p1 and so on)")
    for net in made:
        if net.lower() in seen:
            raise LogicError(f"the pin {seen[net.lower()]} has the name of the inverter output {net} that the planner adds")


def _rename(tree, names):
    if isinstance(tree, Literal):
        return Literal(names[tree.name], True) if not tree.positive else tree
    return Node(tree.kind, tuple(_rename(child, names) for child in tree.children))


# tree paths

def occurrences(tree, path=()):
    """{path: signal} of every literal in the tree, in written order."""
    if isinstance(tree, Literal):
        if not tree.positive:
            raise LogicError(f"{tree} is complemented inside a stage")
        return {path: tree.name}
    if tree.kind == "not":
        raise LogicError("a stage holds a NOT below its top")
    found = {}
    for index, child in enumerate(tree.children):
        found |= occurrences(child, path + (index,))
    return found


def chains(tree, path=()):
    """{path: (network, number of operands)} of every node with two or more operands."""
    if isinstance(tree, Literal):
        return {}
    found = {path: ("pdn" if tree.kind == "and" else "pun", len(tree.children))} if len(tree.children) > 1 else {}
    for index, child in enumerate(tree.children):
        found |= chains(child, path + (index,))
    return found


def arrangements(tree, fixed=None):
    """Every arrangement of the chains, the written one first. fixed is a signal that stays first in its chains."""
    places = chains(tree)
    choices = []
    for path, (_, count) in places.items():
        orders = list(itertools.permutations(range(count)))
        if fixed is not None:
            holding = [index for index in range(count) if fixed in logic.literals(_at(tree, path + (index,)))]
            if holding:
                orders = [order for order in orders if order[0] == holding[0]]
        choices.append([(path, order) for order in orders])
    for combination in itertools.product(*choices):
        yield dict(combination)


def ranked(tree, order):
    """The arrangement in which every chain takes its operands in the order that order first names them.

    An operand that holds several signals stands where the earliest of them is named, and the first operand of a
    chain sits nearest the output.
    """
    first = {}
    for at, signal in enumerate(order):
        first.setdefault(signal, at)
    arrangement = {}
    for path, (_, count) in chains(tree).items():
        place = [min(first[name] for name in logic.literals(_at(tree, path + (index,)))) for index in range(count)]
        arrangement[path] = tuple(sorted(range(count), key=place.__getitem__))
    return arrangement


def arrangement_count(tree, fixed=None):
    """How many arrangements `arrangements` gives, without making them."""
    count = 1
    for path, (_, operands) in chains(tree).items():
        held = fixed is not None and any(fixed in logic.literals(_at(tree, path + (index,))) for index in range(operands))
        count *= math.factorial(operands - 1 if held else operands)
    return count


def most_operands(most):
    """The most operands of one chain whose orders stay within `most` arrangements."""
    count = 1
    while math.factorial(count + 1) <= most:
        count += 1
    return count


def crowded(tree, most, fixed=None):
    """Why the chains of the tree have more than `most` arrangements, as a clause, or None if they have no more.

    A chain of n operands takes n! orders, one operand fewer where fixed stays first, and the orders of all chains
    multiply, so either one chain is too long or the chains are too many together.
    """
    if arrangement_count(tree, fixed) <= most:
        return None
    places = chains(tree)
    alone = {}
    for path, (_, operands) in places.items():
        held = fixed is not None and fixed in logic.literals(_at(tree, path))
        if math.factorial(operands - held) > most:
            alone[path] = (operands, most_operands(most) + held)
    if alone:
        path = max(alone, key=lambda at: alone[at][0])
        operands, limit = alone[path]
        return f"the chain {_at(tree, path)} has {operands} operands and one chain can have at most {limit}"
    counts = sorted((operands for _, operands in places.values()), reverse=True)
    return f"its chains of {', '.join(map(str, counts[:-1]))} and {counts[-1]} operands multiply"


def _at(tree, path):
    for index in path:
        tree = tree.children[index]
    return tree


def moved(arrangement):
    return sum(1 for order in arrangement.values() if list(order) != sorted(order))


# sizing

def depths(tree, network):
    """{path: depth}: the most series devices on any conducting path of the network through each device."""
    series = SERIES[network]

    def longest(node):
        if isinstance(node, Literal):
            return 1
        lengths = [longest(child) for child in node.children]
        return sum(lengths) if node.kind == series else max(lengths)

    found = {}

    def walk(node, path, outside):
        if isinstance(node, Literal):
            found[path] = outside + 1
            return
        lengths = [longest(child) for child in node.children]
        for index, child in enumerate(node.children):
            rest = sum(lengths) - lengths[index] if node.kind == series else 0
            walk(child, path + (index,), outside + rest)

    walk(tree, (), 0)
    return found


def widths(tree, wn, wp):
    """{path: (NMOS width, PMOS width)}, each the reference width times the device's depth in its network."""
    down, up = depths(tree, "pdn"), depths(tree, "pun")
    return {path: (round(wn * down[path], 6), round(wp * up[path], 6)) for path in occurrences(tree)}


def fingers(tree, sizes, nmos_max, pmos_max):
    """{signal: fingers}: per input, the largest of its widths over its strip's finger limit, rounded up."""
    found = {}
    for path, signal in occurrences(tree).items():
        wn, wp = sizes[path]
        count = max(math.ceil(wn / nmos_max - 1e-9), math.ceil(wp / pmos_max - 1e-9), 1)
        found[signal] = max(found.get(signal, 1), count)
    return found


def finger_width(width, count):
    """One of count equal fingers of a device, on the layout grid, so that the CDL gives the width that is drawn.

    The nearest grid step is taken (2.24 um in three fingers gives 0.745 um each). A finger never passes its
    finger limit this way, since the limits lie on the grid.
    """
    return round(round(width / (count * GRID)) * GRID, 6)


# graphs

def network(tree, kind, arrangement, sizes, folds, output):
    """The folded network as a MultiGraph of diffusion nets; each edge is one finger, keyed by device and finger."""
    graph = nx.MultiGraph()
    rail, series, prefix = RAILS[kind], SERIES[kind], "n" if kind == "pdn" else "p"
    counter = itertools.count(1)
    graph.add_nodes_from([output, rail])

    def build(node, path, top, bottom):
        if isinstance(node, Literal):
            width = sizes[path][0 if kind == "pdn" else 1]
            for finger in range(folds[node.name]):
                graph.add_edge(top, bottom, key=(path, finger), gate=node.name, device=path, finger=finger,
                               width=finger_width(width, folds[node.name]))
            return
        order = arrangement.get(path, range(len(node.children)))
        if node.kind == series:
            nets = [top] + [f"{prefix}{next(counter)}" for _ in node.children[1:]] + [bottom]
            for at, index in enumerate(order):
                build(node.children[index], path + (index,), nets[at], nets[at + 1])
        else:
            for index, child in enumerate(node.children):
                build(child, path + (index,), top, bottom)

    build(tree, (), output, rail)
    return graph
