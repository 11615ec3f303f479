# The planner: grammar, stages, sizing, folding and the consistent Euler search, on the lecture's worked examples
# of "Section 5: CMOS Combinational Circuits" and on the cells of the table.

import itertools
import json
from pathlib import Path

import pytest
from liberty.boolean_functions import parse_boolean_function

from laneslice import euler, logic, networks, plan
from laneslice import table as table_module
from laneslice.logic import LogicError

REPO = Path(__file__).resolve().parent.parent
LIMITS = {"nmos": 1.56, "pmos": 1.92}
WIDE = {"nmos": 100.0, "pmos": 100.0}


def choose(function, wn=1.0, wp=2.0, limits=WIDE, active=None, share_output=False):
    """(stage, choice) of the last stage of a function."""
    _, _, stages = networks.stages(function)
    stage = stages[-1]
    sizes = networks.widths(stage.tree, wn, wp)
    folds = networks.fingers(stage.tree, sizes, limits["nmos"], limits["pmos"])
    rank = {signal: at for at, signal in enumerate(stage.signals())}
    return stage, euler.best(stage.tree, sizes, folds, stage.output, rank, active, share_output=share_output)


def runs(choice):
    return [path.gates for path in choice.paths]


# grammar

@pytest.mark.parametrize("written", ["Y = !(A & B | C)", "Y = (A*B+C)'", "Y = [A.B + C]'", "Y = ((A)B+C)'", "Y=!((A&B)|C)"])
def test_both_operator_sets_read_alike(written):
    output, tree = logic.parse_function(written)
    assert output == "Y"
    assert logic.truth_table(tree, "ABC") == {bits: int(not (bits[0] and bits[1] or bits[2])) for bits in itertools.product((0, 1), repeat=3)}


def test_juxtaposition_and_postfix_complement():
    _, tree = logic.parse_function("Y = [(A+C')B']'")
    assert logic.literals(tree) == ["A", "C", "B"]
    assert logic.truth_table(tree, "ABC") == {bits: int(not ((bits[0] or not bits[2]) and not bits[1]))
                                              for bits in itertools.product((0, 1), repeat=3)}


@pytest.mark.parametrize("written, position", [
    ("Y = A1 A2", 8), ("Y = !(A & B", 12), ("Y = A ^ B", 7), ("Y = [A + B)", 11), ("Y = A) | B", 6), ("Y = & A", 5),
    ("Y = A_ 1", 8), ("Y = A-B", 6),
])
def test_garbled_strings_fail_with_their_position(written, position):
    with pytest.raises(LogicError, match=f"position {position}:"):
        logic.parse_function(written)


@pytest.mark.parametrize("written, names", [("Y = !(En & B)", ["En", "B"]), ("Y = !(A_1 & b2x | c)", ["A_1", "b2x", "c"]),
                                            ("Y = !AB", ["AB"]), ("Y2 = A1A2", ["A1A2"])])
def test_a_name_is_read_whole(written, names):
    output, inputs, _ = networks.stages(written)
    assert inputs == names and output == written.split("=")[0].strip()


@pytest.mark.parametrize("written, product", [
    ("Y = [(A + C')B']'", "!((A | !C) & !B)"), ("Y = (A+C')B'", "(A | !C) & !B"), ("Y = A'B", "!A & B"),
    ("Y = A(B+C)", "A & (B | C)"), ("Y = (A)(B)", "A & B"), ("Y = !(A)B", "!A & B"), ("Y = A'B'C'", "!A & !B & !C"),
])
def test_side_by_side_next_to_a_bracket_or_prime_is_and(written, product):
    _, tree = logic.parse_function(written)
    names = logic.literals(tree)
    expected = parse_boolean_function(product)
    symbols = {str(symbol): symbol for symbol in expected.free_symbols}
    for bits, level in logic.truth_table(tree).items():
        assert level == int(bool(expected.subs({symbols[name]: bool(bit) for name, bit in zip(names, bits)}))), bits


@pytest.mark.parametrize("written, position, reason", [
    ("Y = !(A&B)junk", 11, "junk is a name of more than one letter"), ("Y = (A)En", 8, "En is a name of more than one letter"),
    ("Y = En(A)", 7, "En is a name of more than one letter"), ("Y = A B", 7, "no bracket or prime stands between them"),
    ("Y = A'BC'", 7, "BC is a name of more than one letter"), ("Y = !A !B", 8, "no bracket or prime"),
])
def test_side_by_side_elsewhere_fails(written, position, reason):
    with pytest.raises(LogicError, match=rf"position {position}: .* follows another operand with no operator, and {reason}"):
        logic.parse_function(written)


@pytest.mark.parametrize("written, message", [
    ("Y = A | !A", "is constant, since it depends on none of A, and constants are not supported"),
    ("Y = A & !A", "is constant, since it depends on none of A"),
    ("Y = !(A & B | A & !B)", "does not depend on input B. .*constants are not supported"),
    ("Y = !(B & A | !B & A)", "does not depend on input B"),
    ("Y = !(A | A & B)", "does not depend on input B"),
    ("Y = 1", "position 5: the constant 1 cannot be read, because constants are not supported"),
    ("Y = !(A & 0)", "position 11: the constant 0 cannot be read"),
])
def test_constant_or_unused_input_fails(written, message):
    with pytest.raises(LogicError, match=message):
        logic.parse_function(written)


def test_inputs_at_their_limit_and_one_past():
    widest = " & ".join(f"I{k}" for k in range(logic.MOST_INPUTS))
    _, tree = logic.parse_function(f"Y = !({widest})")
    assert len(logic.literals(tree)) == logic.MOST_INPUTS
    with pytest.raises(LogicError, match=f"reads {logic.MOST_INPUTS + 1} inputs, more than the {logic.MOST_INPUTS}"):
        logic.parse_function(f"Y = !({widest} & J)")


@pytest.mark.parametrize("function, message", [
    ("Y = !(A & n1 & B)", "pin n1 is named like the diffusion nets"), ("Y = !(A | P12)", "pin P12 is named like"),
    ("Y = !(A & a)", "pins A and a differ only in case"), ("y = !(A & Y)", "pins Y and y differ only in case"),
    ("Y = !(A & !B | B_n)", "pin B_n has the name of the inverter output B_n"),
    ("Y = A & y_n", "pin y_n has the name of the inverter output Y_n"),
    ("Y = !(A & VDD)", "names the supply VDD as a pin"), ("vsub = !A", "names the supply vsub as a pin"),
])
def test_pin_names_that_a_netlist_would_merge_fail(function, message):
    names = logic.literals(logic.parse_function(function)[1])
    output = function.split("=")[0].strip()
    entry = {"function": function, "wn_ref": 0.74, "wp_ref": 1.12, "pins": {name: "input" for name in names} | {output: "output"}}
    with pytest.raises(plan.PlanError, match=message):
        plan.plan_cell("BAD", entry, {}, LIMITS)


@pytest.mark.parametrize("written", ["Y = ", "", "Y", "= A", "Y = ()"])
def test_empty_or_headless_strings_fail(written):
    with pytest.raises(LogicError):
        logic.parse_function(written)


def test_every_cell_of_the_table_matches_its_liberty_function():
    table = plan.read_table()
    checked = 0
    for name, entry in table.items():
        if table_module.fixed(entry):
            continue
        output, tree = logic.parse_function(entry["function"])
        names = [pin for pin, kind in entry["pins"].items() if kind == "input"]
        liberty = parse_boolean_function(entry["function"].split("=", 1)[1])
        symbols = {str(symbol): symbol for symbol in liberty.free_symbols}
        for bits, level in logic.truth_table(tree, names).items():
            expected = liberty.subs({symbols[pin]: bool(bit) for pin, bit in zip(names, bits)})
            assert level == int(bool(expected)), (name, bits)
        assert entry["pins"][output] == "output"
        checked += 1
    assert checked >= 2


# stages

def evaluate(stages, levels):
    nets = dict(levels)
    for stage in stages:
        nets[stage.output] = 1 - logic.value(stage.tree, nets)
    return nets


@pytest.mark.parametrize("function, count", [("Y = !A", 1), ("X = A", 2), ("Y = A & B", 2), ("Y = !(A & B | C)", 1),
                                             ("Y=[(A+C')B']'", 3), ("Y = !A & !B", 1)])
def test_stages_compute_the_function(function, count):
    output, inputs, stages = networks.stages(function)
    assert len(stages) == count
    _, tree = logic.parse_function(function)
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        assert evaluate(stages, levels)[output] == logic.value(tree, levels)


# the worked examples of "Physical design of complex logic gates"

def test_example_2_order():
    stage, choice = choose("Y=(A+B+C*D)'")
    assert choice.order == ["A", "B", "C", "D"] and choice.breaks == 0


def test_example_3_order_and_the_second_key():
    stage, choice = choose("Y=(A*B+C*D)'")
    assert choice.order == ["A", "B", "D", "C"] and choice.breaks == 0 and choice.moved == 0

    # A, B, C, D is consistent too, but only with a chain moved
    sizes = networks.widths(stage.tree, 1.0, 2.0)
    folds = networks.fingers(stage.tree, sizes, 100, 100)
    movers = []
    for arrangement in networks.arrangements(stage.tree):
        pdn = networks.network(stage.tree, "pdn", arrangement, sizes, folds, "Y")
        pun = networks.network(stage.tree, "pun", arrangement, sizes, folds, "Y")
        if euler.consistent([["A", "B", "C", "D"]], pdn, pun):
            movers.append(networks.moved(arrangement))
    assert movers and min(movers) == 1


@pytest.mark.parametrize("function", ["F=[D+A*(B+C)]'", "Y=[(A+C')B']'"])
def test_examples_give_consistent_paths(function):
    _, choice = choose(function)
    assert choice.breaks == 0
    assert euler.consistent(runs(choice), choice.pdn, choice.pun)


def test_example_4_order_over_the_complemented_inputs():
    stage, choice = choose("Y=[(A+C')B']'")
    assert set(choice.order) == {"A", "C_n", "B_n"}


def test_checker_rejects_an_inconsistent_order():
    stage, choice = choose("Y=(A*B+C*D)'")
    pdn, pun = choice.pdn, choice.pun
    assert euler.consistent([["A", "B", "D", "C"]], pdn, pun)
    assert not euler.consistent([["A", "C", "B", "D"]], pdn, pun)
    assert euler.consistent([["A", "C"], ["B", "D"]], pdn, pun)
    assert not euler.consistent([["A", "B", "D"]], pdn, pun)
    assert not euler.consistent([["A", "B", "D", "C", "C"]], pdn, pun)
    assert not euler.consistent([["A", "B"], [], ["D", "C"]], pdn, pun)


# the search

def test_a_moved_pdn_chain_removes_the_break():
    _, choice = choose("Y = !(A & (B | C) & D)")
    assert choice.breaks == 0 and choice.moved == 1 and choice.order == ["A", "D", "B", "C"]
    assert euler.consistent(runs(choice), choice.pdn, choice.pun)


@pytest.mark.parametrize("function, expected", [("Y = !((A | B) & (C | D) | E)", [["A", "B"], ["C", "D", "E"]]),
                                                ("Y = !(A & B | C & D | E & F)", None)])
def test_functions_that_need_one_break(function, expected):
    _, choice = choose(function)
    assert choice.breaks == 1
    assert expected is None or runs(choice) == expected
    assert euler.consistent(runs(choice), choice.pdn, choice.pun)


def test_active_input_stays_nearest_the_output():
    for active in "ABC":
        _, choice = choose("Y = !(A & B & C)", active=active)
        (ends,) = [(u, v) for u, v, data in choice.pdn.edges(data=True) if data["gate"] == active]
        assert "Y" in ends


def nmos_stack(entry, name="CELL"):
    """(gate order, [gates of the NMOS stack from Y to VSS]) of a single-stage cell whose PDN is one chain."""
    (stage,) = plan.plan_cell(name, entry, {}, LIMITS)["stages"]
    devices = {device["drain"]: device for run in stage["nmos"]["runs"] for device in run["devices"]}
    stack, net = [], stage["output"]
    while net != "VSS":
        stack.append(devices[net]["gate"])
        net = devices[net]["source"]
    return stage["order"], stack


NAND4_STUDY = {"function": "Y = !(A & B & C & D)", "wn_ref": 0.235, "wp_ref": 0.62, "pins": {name: "input" for name in "ABCD"} | {"Y": "output"}}


def test_explicit_order_is_the_gate_order_and_the_stack():
    assert nmos_stack(NAND4_STUDY | {"order": ["D", "C", "B", "A"]}) == (["D", "C", "B", "A"], ["D", "C", "B", "A"])
    assert nmos_stack(NAND4_STUDY | {"order": ["B", "D", "A", "C"]}) == (["B", "D", "A", "C"], ["B", "D", "A", "C"])
    # written the other way round, the same order gives the same stack
    reversed_entry = NAND4_STUDY | {"function": "Y = !(D & C & B & A)", "pins": {name: "input" for name in "DCBA"} | {"Y": "output"}}
    assert nmos_stack(reversed_entry | {"order": ["D", "C", "B", "A"]}) == (["D", "C", "B", "A"], ["D", "C", "B", "A"])
    assert nmos_stack(reversed_entry | {"order": ["A", "B", "C", "D"]}) == (["A", "B", "C", "D"], ["A", "B", "C", "D"])


def test_active_input_with_an_order_that_keeps_it_nearest_the_output():
    # the stack A B C D walked from VSS has the gate order D C B A
    assert nmos_stack(NAND4_STUDY | {"active": "A", "order": ["D", "C", "B", "A"]}) == (["D", "C", "B", "A"], ["A", "B", "C", "D"])


def test_study_cells_of_the_case_table():
    table = plan.read_table(REPO / "tests" / "cases" / "cells_cases.toml")
    assert nmos_stack(table["ACT_NAND4_OUT"])[1] == ["A", "B", "C", "D"]
    assert nmos_stack(table["ACT_NAND4_RAIL"]) == (["D", "C", "B", "A"], ["D", "C", "B", "A"])
    for name in ("ACT_NAND4_OUT", "ACT_NAND4_RAIL"):
        (stage,) = plan.plan_cell(name, table[name], table, LIMITS)["stages"]
        assert stage["fingers"] == {name: 1 for name in "ABCD"} and stage["breaks"] == []
        assert {device["width"] for run in stage["nmos"]["runs"] for device in run["devices"]} == {0.94}


def test_explicit_order_of_a_folded_cell_names_every_finger():
    entry = NAND4 | {"order": ["D", "D", "C", "B", "A", "A", "B", "C"]}
    (stage,) = plan.plan_cell("NAND4", entry, {}, LIMITS)["stages"]
    assert stage["order"] == ["D", "D", "C", "B", "A", "A", "B", "C"] and stage["breaks"] == []
    with pytest.raises(plan.PlanError, match="the order names A once, and A has 2 fingers, so it must name it twice"):
        plan.plan_cell("NAND4", NAND4 | {"order": ["D", "C", "B", "A"]}, {}, LIMITS)


def test_explicit_order_takes_the_arrangement_without_a_break():
    # AOI22's A2 A1 B1 B2 needs A1 nearest Y, although the order names A2 first
    entry = {"function": "Y = !(A1 & A2 | B1 & B2)", "wn_ref": 0.3, "wp_ref": 0.555,
             "pins": {name: "input" for name in ("A1", "A2", "B1", "B2")} | {"Y": "output"}}
    (stage,) = plan.plan_cell("AOI22", entry | {"order": ["A2", "A1", "B1", "B2"]}, {}, LIMITS)["stages"]
    assert stage["order"] == ["A2", "A1", "B1", "B2"] and stage["breaks"] == []
    assert [run["nets"] for run in stage["nmos"]["runs"]] == [["VSS", "n1", "Y", "n2", "VSS"]]


AOI22_ENTRY = {"function": "Y = !(A1 & A2 | B1 & B2)", "wn_ref": 0.3, "wp_ref": 0.555,
               "pins": {name: "input" for name in ("A1", "A2", "B1", "B2")} | {"Y": "output"}}
NAND3_ENTRY = {"function": "Y = !(A & B & C)", "wn_ref": 0.3, "wp_ref": 0.62, "pins": {name: "input" for name in "ABC"} | {"Y": "output"}}


@pytest.mark.parametrize("entry, message", [
    (NAND4_STUDY | {"order": ["D", "C", "B", "E"]}, "cell BAD: the order names 'E', which is no input"),
    (NAND4_STUDY | {"order": ["D", "C", "B", "Y"]}, "the order names 'Y', which is no input"),
    (NAND4_STUDY | {"order": ["D", "C", "B"]}, "cell BAD: the order leaves out the input A"),
    (NAND4_STUDY | {"order": ["D", "C", "B", "A", "A"]}, "the order names A twice, and A has 1 finger, so it must name it once"),
    (NAND4_STUDY | {"order": "D C B A"}, "order = 'D C B A' is no list of input names"),
    (NAND4_STUDY | {"order": []}, "is no list of input names"),
    (NAND4_STUDY | {"order": ["D", "C", "B", 1]}, "is no list of input names"),
    (AOI22_ENTRY | {"order": ["A1", "B1", "A2", "B2"]}, "cell BAD: no consistent Euler path with 0 breaks has the gate order A1 B1 A2 B2"),
    (AOI22_ENTRY | {"order": ["A2", "A1", "B1", "B2"], "share_output": True}, "order and share_output are both given"),
    ({"function": "X = A & B", "pins": {"A": "input", "B": "input", "X": "output"}, "order": ["A", "B"]},
     "an order is taken only by a cell of one stage, and its function is planned in 2"),
    (NAND3_ENTRY | {"order": ["A", "B", "C"], "active": "B"},
     "cell BAD: active = 'B' and the order conflict, since no arrangement with B nearest the output walks the strips in the order A B C"),
    (NAND3_ENTRY | {"active": "D"}, "cell BAD: the high-activity input 'D' is no input"),
])
def test_bad_orders_fail(entry, message):
    reference = {"INV_X1": {"wn_ref": 0.74, "wp_ref": 1.12}}
    with pytest.raises(plan.PlanError, match=message):
        plan.plan_cell("BAD", entry, reference, LIMITS)


def test_a_break_that_the_function_needs_is_kept():
    # BREAK1 needs one break, and an order with one break is taken
    entry = {"function": "Y = !(A & (B & C | D & E))", "wn_ref": 0.39, "wp_ref": 0.96,
             "pins": {name: "input" for name in "ABCDE"} | {"Y": "output"}}
    (written,) = plan.plan_cell("BREAK1", entry, {}, LIMITS)["stages"]
    (stage,) = plan.plan_cell("BREAK1", entry | {"order": written["order"][::-1]}, {}, LIMITS)["stages"]
    assert len(stage["breaks"]) == len(written["breaks"]) == 1 and stage["order"] == written["order"][::-1]


# sizing, "Transistor sizing of a logic gate"

def widths_by_signal(function, wn, wp):
    _, _, stages = networks.stages(function)
    tree = stages[-1].tree
    names = networks.occurrences(tree)
    return {names[path]: pair for path, pair in networks.widths(tree, wn, wp).items()}


def test_two_input_nor_from_the_text():
    # the PMOS pair in series doubles to 3 um against the inverter's 1.5 um, the NMOS stay at 0.5 um
    assert widths_by_signal("Y = (A + B)'", 0.5, 1.5) == {"A": (0.5, 3.0), "B": (0.5, 3.0)}


def test_example_6():
    # PDN D | A(B+C): D alone, A with B or C two deep. PUN D(A | BC): D and B, C on the three-deep path, A two deep
    assert widths_by_signal("F=[D+A*(B+C)]'", 0.5, 1.5) == {"D": (0.5, 4.5), "A": (1.0, 3.0), "B": (1.0, 4.5), "C": (1.0, 4.5)}


def test_example_7():
    # PDN A[BC + D(E+F)]: every path is three deep. PUN A | (B | C)(D | EF): A alone, D two deep, the others three
    found = widths_by_signal("Y = [A*(B*C + D*(E+F))]'", 1.0, 3.0)
    assert found == {"A": (3.0, 3.0), "B": (3.0, 9.0), "C": (3.0, 9.0), "D": (3.0, 6.0), "E": (3.0, 9.0), "F": (3.0, 9.0)}


def test_oai21_widths_differ_within_the_pun():
    found = widths_by_signal("Y = !((A1 | A2) & B1)", 0.74, 1.12)
    assert found == {"A1": (1.48, 2.24), "A2": (1.48, 2.24), "B1": (1.48, 1.12)}


# folding

def folded(name, function, pins, wn, wp):
    entry = {"function": function, "wn_ref": wn, "wp_ref": wp, "pins": pins}
    return plan.plan_cell(name, entry, {}, LIMITS)["stages"][-1]


def check_folded(stage, folds, nmos_width, pmos_width, nmos_joined, pmos_joined):
    assert stage["fingers"] == folds
    for kind, width in (("nmos", nmos_width), ("pmos", pmos_width)):
        devices = [device for run in stage[kind]["runs"] for device in run["devices"]]
        assert len(devices) == sum(folds.values())
        assert {device["width"] for device in devices} == {width}
    assert stage["nmos"]["joined"] == nmos_joined and stage["pmos"]["joined"] == pmos_joined
    assert stage["breaks"] == []


def test_folded_nand4():
    stage = folded("NAND4", "Y = !(A & B & C & D)", {"A": "input", "B": "input", "C": "input", "D": "input", "Y": "output"}, 0.74, 1.12)
    # four 2.96 um NMOS in series take two 1.48 um fingers each, and the PMOS follow the shared count
    check_folded(stage, {"A": 2, "B": 2, "C": 2, "D": 2}, 1.48, 0.56, ["n1", "n2", "n3"], [])
    assert stage["order"] == ["A", "A", "B", "C", "D", "D", "C", "B"]


def test_folded_nor3():
    stage = folded("NOR3", "Y = !(A | B | C)", {"A": "input", "B": "input", "C": "input", "Y": "output"}, 0.74, 1.12)
    # three 3.36 um PMOS in series take two 1.68 um fingers each
    check_folded(stage, {"A": 2, "B": 2, "C": 2}, 0.37, 1.68, [], ["p1", "p2"])


def test_folded_inv_x4():
    stage = folded("INV_X4", "Y = !A", {"A": "input", "Y": "output"}, 0.74, 1.12)
    # 4.48 um of PMOS needs three fingers, so the 2.96 um NMOS takes three as well, each on its nearest grid step
    check_folded(stage, {"A": 3}, 0.985, 1.495, [], [])
    assert stage["order"] == ["A", "A", "A"]


def test_folded_inv_x4_of_the_table():
    table = plan.read_table()
    planned = plan.plan_cell("INV_X4", table["INV_X4"], table, LIMITS)
    assert planned["reference"] == {"wn": 2.56, "wp": 4.472, "drive": 4}
    (stage,) = planned["stages"]
    # 4.472 um of PMOS needs three fingers, and each network takes the grid step nearest its share
    check_folded(stage, {"A": 3}, 0.855, 1.49, [], [])
    assert stage["order"] == ["A", "A", "A"] and stage["output_columns"] == 4
    for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
        (run,) = stage[kind]["runs"]
        assert run["nets"] == [rail, "Y", rail, "Y"]
        assert all(device["drain"] == "Y" and device["source"] == rail for device in run["devices"])


# the cell table

def test_plans_of_the_table(tmp_path):
    table = plan.read_table()
    nand4 = plan.plan_cell("NAND4", table["NAND4"], table, LIMITS)
    (stage,) = nand4["stages"]
    assert stage["fingers"] == {"A": 1, "B": 1, "C": 1, "D": 1} and stage["order"] == ["A", "B", "C", "D"]
    assert nand4["reference"] == {"wn": table["NAND4"]["wn_ref"], "wp": table["NAND4"]["wp_ref"], "drive": 1}
    # an entry without its own wp_ref takes INV_X1's
    inherited = plan.plan_cell("NAND4", {key: value for key, value in table["NAND4"].items() if key != "wp_ref"}, table, LIMITS)
    assert inherited["reference"]["wp"] == table["INV_X1"]["wp_ref"]
    assert plan.plan_cell("TAP", table["TAP"], table, LIMITS)["fixed"]


@pytest.mark.parametrize("entry, message", [
    ({"function": "Y = !(A & B)", "pins": {"A": "input", "Y": "output"}}, "input pins"),
    ({"function": "Y = !A", "pins": {"A": "input", "Z": "output"}}, "one output"),
    ({"function": "Y = !A", "wn_ref": -0.74, "pins": {"A": "input", "Y": "output"}}, "positive width"),
    ({"function": "Y = !A", "wn_ref": "0.74", "pins": {"A": "input", "Y": "output"}}, "positive width"),
    ({"function": "Y = A1A2", "pins": {"A1": "input", "A2": "input", "Y": "output"}}, "reads A1A2, and the input pins are A1, A2"),
    ({"function": "Y = A1 A2", "pins": {"A1": "input", "A2": "input", "Y": "output"}}, "position 8"),
    ({"function": "Y = !A", "active": "B", "pins": {"A": "input", "Y": "output"}}, "high-activity"),
    ({"function": "Y = !A", "pins": {"A": "clock", "Y": "output"}}, "neither"),
])
def test_bad_entries_fail(entry, message):
    reference = {"INV_X1": {"wn_ref": 0.74, "wp_ref": 1.12}}
    with pytest.raises(plan.PlanError, match=message):
        plan.plan_cell("BAD", entry, reference, LIMITS)


def test_missing_or_garbled_template(tmp_path):
    garbled = tmp_path / "template.json"
    garbled.write_text('{"nmos.finger_max": 1.56')
    for path in (tmp_path / "absent.json", garbled):
        with pytest.raises(plan.PlanError, match="finger limits"):
            plan.limits_of(path)
    assert plan.main([str(garbled), str(tmp_path / "plans"), "INV_X1"]) == 1
    assert not (tmp_path / "plans").exists()


def test_fewest_breaks_against_brute_force():
    import brute_breaks

    functions = brute_breaks.function_set()
    assert len(functions) >= 20
    for function in functions:
        _, choice = choose(function)
        assert choice.breaks == brute_breaks.fewest_breaks(function), function
        assert euler.consistent(runs(choice), choice.pdn, choice.pun), function


# fewest output columns

def strip_nets(choice, network):
    return [net for path in choice.paths for net in path.nets[network]]


@pytest.mark.parametrize("function, shared, plain", [
    ("Y = !(A1 & A2 | B1 & B2)", ["A2", "A1", "B1", "B2"], ["A1", "A2", "B2", "B1"]),
    ("Y = !(B1 & B2 | A1 & A2)", ["B2", "B1", "A1", "A2"], ["B1", "B2", "A2", "A1"]),
    ("Y = !((A1 | A2) & B1)", ["A2", "A1", "B1"], ["A1", "A2", "B1"]),
])
def test_shared_output_takes_the_fewest_output_columns(function, shared, plain):
    # AOI22 written either way round, and OAI21, each lose one column of Y
    _, choice = choose(function, share_output=True)
    _, written = choose(function)
    assert choice.order == shared and written.order == plain
    assert choice.columns == written.columns - 1 and choice.breaks == written.breaks == 0
    assert choice.columns == strip_nets(choice, "pdn").count("Y") + strip_nets(choice, "pun").count("Y")
    assert euler.consistent(runs(choice), choice.pdn, choice.pun)


def test_shared_output_after_the_breaks_and_before_the_moved_chains():
    # the lecture's Example 3 keeps A, B, D, C without the key; with it, Y has one column in each strip
    _, choice = choose("Y=(A*B+C*D)'", share_output=True)
    assert choice.order == ["B", "A", "C", "D"] and choice.columns == 2 and choice.moved == 0
    _, broken = choose("Y = !((A | B) & (C | D) | E)", share_output=True)
    assert broken.breaks == 1


def test_fewest_output_columns_against_brute_force():
    import brute_breaks

    for function in brute_breaks.function_set():
        _, choice = choose(function, share_output=True)
        _, written = choose(function)
        assert choice.columns == brute_breaks.fewest_output_columns(function) <= written.columns, function
        assert choice.breaks == written.breaks and euler.consistent(runs(choice), choice.pdn, choice.pun), function


@pytest.mark.parametrize("value", ["true", 1, None])
def test_share_output_other_than_a_boolean_fails(value):
    entry = {"function": "Y = !(A & B)", "wn_ref": 0.74, "wp_ref": 1.12, "share_output": value, "pins": {"A": "input", "B": "input", "Y": "output"}}
    with pytest.raises(plan.PlanError, match="share_output"):
        plan.plan_cell("NAND2", entry, {}, LIMITS)


def test_share_output_reaches_the_plan():
    entry = {"function": "Y = !(A1 & A2 | B1 & B2)", "wn_ref": 0.37, "wp_ref": 0.555, "share_output": True,
             "pins": {name: "input" for name in ("A1", "A2", "B1", "B2")} | {"Y": "output"}}
    (stage,) = plan.plan_cell("AOI22", entry, {}, LIMITS)["stages"]
    assert stage["order"] == ["A2", "A1", "B1", "B2"] and stage["output_columns"] == 2
    assert [run["nets"] for run in stage["nmos"]["runs"]] == [["VSS", "n1", "Y", "n2", "VSS"]]
    (plain,) = plan.plan_cell("AOI22", entry | {"share_output": False}, {}, LIMITS)["stages"]
    assert plain["order"] == ["A1", "A2", "B2", "B1"] and plain["output_columns"] == 3


# limits of the search

@pytest.mark.parametrize("function, active", [("Y = !(A & B & C)", None), ("Y = !(A & B & C)", "B"),
                                              ("Y = !(A & B | C & D | E & F)", None), ("Y = !((A | B) & (C | D) | E)", "C")])
def test_arrangement_count_matches_the_arrangements(function, active):
    _, _, stages = networks.stages(function)
    tree = stages[-1].tree
    assert networks.arrangement_count(tree, active) == sum(1 for _ in networks.arrangements(tree, active))


NAND4 = {"function": "Y = !(A & B & C & D)", "wn_ref": 0.74, "wp_ref": 1.12, "pins": {name: "input" for name in "ABCD"} | {"Y": "output"}}
AND3 = {"function": "X = A & B & C", "wn_ref": 0.74, "wp_ref": 1.12, "pins": {name: "input" for name in "ABC"} | {"X": "output"}}


def test_arrangements_at_their_limit_and_one_past(monkeypatch):
    pins = {name: "input" for name in "ABCDEFG"} | {"Y": "output"}
    with pytest.raises(plan.PlanError, match="5040 arrangements"):
        plan.plan_cell("NAND7", {"function": "Y = !(A & B & C & D & E & F & G)", "wn_ref": 0.74, "wp_ref": 1.12, "pins": pins}, {}, WIDE)
    planned = plan.plan_cell("NAND4", NAND4, {}, LIMITS)
    monkeypatch.setattr(euler, "MOST_ARRANGEMENTS", 24)
    assert plan.plan_cell("NAND4", NAND4, {}, LIMITS) == planned
    monkeypatch.setattr(euler, "MOST_ARRANGEMENTS", 23)
    with pytest.raises(plan.PlanError, match="cell NAND4: the function has 24 arrangements of its chains, more than the 23"):
        plan.plan_cell("NAND4", NAND4, {}, LIMITS)


def spied(monkeypatch, name, entry, table=None):
    """(plan, the most states of one arrangement's walk, the states of the whole search) at the module's limits."""
    searches, budgets = [], []
    search_init, budget_init = euler._Search.__init__, euler.Budget.__init__

    def keep_search(self, *arguments):
        search_init(self, *arguments)
        searches.append(self)

    def keep_budget(self, *arguments):
        budget_init(self, *arguments)
        budgets.append(self)

    with monkeypatch.context() as patch:
        patch.setattr(euler._Search, "__init__", keep_search)
        patch.setattr(euler.Budget, "__init__", keep_budget)
        planned = plan.plan_cell(name, entry, table or {}, LIMITS)
    (budget,) = budgets
    return planned, max(len(search.known) for search in searches), budget.used


def test_states_of_one_walk_at_their_limit_and_one_past(monkeypatch):
    planned, most, _ = spied(monkeypatch, "NAND4", NAND4)
    monkeypatch.setattr(euler, "MOST_STATES", most)
    assert plan.plan_cell("NAND4", NAND4, {}, LIMITS) == planned
    monkeypatch.setattr(euler, "MOST_STATES", most - 1)
    with pytest.raises(plan.PlanError, match=f"cell NAND4: the gate order search passed {most - 1} states; the function is too large"):
        plan.plan_cell("NAND4", NAND4, {}, LIMITS)


@pytest.mark.parametrize("entry", [NAND4, AND3])
def test_states_of_the_whole_search_at_their_limit_and_one_past(monkeypatch, entry):
    # AND3 is a NAND3 and an output inverter, so its stages share one count
    planned, most, used = spied(monkeypatch, "CELL", entry)
    assert most < used
    monkeypatch.setattr(euler, "MOST_CELL_STATES", used)
    assert plan.plan_cell("CELL", entry, {}, LIMITS) == planned
    monkeypatch.setattr(euler, "MOST_CELL_STATES", used - 1)
    with pytest.raises(plan.PlanError, match=f"cell CELL: the gate order search passed {used - 1} states over all its stages and arrangements"):
        plan.plan_cell("CELL", entry, {}, LIMITS)


def test_every_cell_plans_within_the_limits(monkeypatch):
    for path in (table_module.CELLS, REPO / "tests" / "cases" / "cells_cases.toml"):
        table = plan.read_table(path)
        for name, entry in table.items():
            if not table_module.fixed(entry):
                _, _, used = spied(monkeypatch, name, entry, table | {"INV_X1": plan.read_table()["INV_X1"]})
                assert used <= euler.MOST_CELL_STATES, name


def test_fixed_cells_planned_from_the_table_alone(tmp_path):
    cases = REPO / "tests" / "cases" / "cells_fixed.toml"
    assert plan.main(["--table", str(cases), str(REPO / "build" / "template.json"), str(tmp_path), "FILL_X2", "TAP_X3", "INV_X2"]) == 0
    for name in ("FILL_X2", "TAP_X3"):
        found = json.loads((tmp_path / f"{name}.json").read_text())
        assert found["fixed"] and found["stages"] == [] and found["ports"] == ["VDD", "VSS", "VNW", "VSUB"]
    assert not json.loads((tmp_path / "INV_X2.json").read_text())["fixed"]

    garbled = tmp_path / "garbled.toml"
    garbled.write_text(cases.read_text().replace('class = "CORE WELLTAP"\n', ""))
    assert plan.main(["--table", str(garbled), str(REPO / "build" / "template.json"), str(tmp_path / "none"), "TAP_X3"]) == 1
    assert not (tmp_path / "none").exists()


# folding at the finger limit

def test_nand4_fingers_at_the_limit_and_just_past():
    at = plan.plan_cell("NAND4", NAND4 | {"wn_ref": 0.39}, {}, LIMITS)["stages"][0]
    assert at["fingers"] == {"A": 1, "B": 1, "C": 1, "D": 1}
    past = plan.plan_cell("NAND4", NAND4 | {"wn_ref": 0.391}, {}, LIMITS)["stages"][0]
    assert past["fingers"] == {"A": 2, "B": 2, "C": 2, "D": 2}


def test_fingers_take_the_largest_width_in_either_order():
    # A drives two devices, in either order the wider one sets its fingers, and so does the wider network
    for function in ("Y = !(A & B | A & C & D)", "Y = !(A & C & D | A & B)"):
        _, _, (stage,) = networks.stages(function)
        paths = [path for path, signal in networks.occurrences(stage.tree).items() if signal == "A"]
        for wide, narrow in (paths, paths[::-1]):
            sizes = {path: (0.5, 0.5) for path in networks.occurrences(stage.tree)} | {wide: (1.57, 0.5), narrow: (0.5, 0.5)}
            assert networks.fingers(stage.tree, sizes, 1.56, 1.92)["A"] == 2
            sizes |= {wide: (0.5, 1.93)}
            assert networks.fingers(stage.tree, sizes, 1.56, 1.92)["A"] == 2
            sizes |= {wide: (1.56, 1.92)}
            assert networks.fingers(stage.tree, sizes, 1.56, 1.92)["A"] == 1
