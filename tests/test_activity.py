# The activity model on the worked figures of "Power consumption, power reduction techniques (restructuring, input
# reordering, glitches)" of "Section 5: CMOS Combinational Circuits" and on the NAND2 of row R21 of the plan's
# review, and the model against ngspice on the NAND2 test cell.

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from laneslice import activity, activity_study, plan
from laneslice.activity import ActivityError

REPO = Path(__file__).resolve().parent.parent
LIMITS = {"nmos": 1.56, "pmos": 1.92}
NAND2 = {"function": "Y = !(A & B)", "wn_ref": 0.47, "wp_ref": 0.62, "pins": {"A": "input", "B": "input", "Y": "output"}}
NAND3 = {"function": "Y = !(A & B & C)", "wn_ref": 0.3, "wp_ref": 0.62, "pins": {"A": "input", "B": "input", "C": "input", "Y": "output"}}


def cell(entry, name="CELL"):
    return activity.Cell(plan.plan_cell(name, entry, {}, LIMITS))


def by_net(found):
    return {node.net: value for node, value in found.items()}


# gate outputs

@pytest.mark.parametrize("gates, exact, printed", [
    (["O = A & B", "F = O & C"], (1 - 0.5 * 0.2) * (0.5 * 0.2), 0.09),  # A (0.5) and B (0.2) first
    (["O = B & C", "F = O & A"], (1 - 0.2 * 0.1) * (0.2 * 0.1), 0.02),  # A put off to the last gate
])
def test_intermediate_node_of_the_reordered_chain(gates, exact, printed):
    found = activity.propagate(gates, {"A": 0.5, "B": 0.2, "C": 0.1})
    assert activity.transition(found["O"]) == pytest.approx(exact)
    assert round(activity.transition(found["O"]), 2) == printed
    assert found["F"] == pytest.approx(0.5 * 0.2 * 0.1)


def test_two_input_nor_of_example_11():
    assert activity.transition(activity.signal_probability("Y = !(A | B)", {"A": 0.5, "B": 0.5})) == pytest.approx(3 / 16)
    # the same from the count of zeros in the output column, N0 (2^N - N0) / 2^2N
    assert 3 * (4 - 3) / 16 == pytest.approx(3 / 16)
    for a, b in ((0.3, 0.6), (0.6, 0.3)):
        high = (1 - a) * (1 - b)
        assert activity.transition(activity.signal_probability("Y = !(A | B)", {"A": a, "B": b})) == pytest.approx((1 - high) * high)


@pytest.mark.parametrize("function, formula", [
    ("Y = A & B", lambda a, b: (1 - a * b) * a * b),
    ("Y = A | B", lambda a, b: (1 - a) * (1 - b) * (1 - (1 - a) * (1 - b))),
    ("Y = A & !B | !A & B", lambda a, b: (1 - (a + b - 2 * a * b)) * (a + b - 2 * a * b)),
])
def test_two_input_gates_of_example_11(function, formula):
    for a, b in ((0.3, 0.8), (0.8, 0.3)):
        assert activity.transition(activity.signal_probability(function, {"A": a, "B": b})) == pytest.approx(formula(a, b))


def test_chain_and_tree_of_and2():
    uniform = {name: 0.5 for name in "ABCD"}
    chain = activity.propagate(["O1 = A & B", "O2 = O1 & C", "F = O2 & D"], uniform)
    tree = activity.propagate(["O1 = A & B", "O2 = C & D", "F = O1 & O2"], uniform)
    assert [chain[net] for net in ("O1", "O2", "F")] == pytest.approx([1 / 4, 1 / 8, 1 / 16])
    assert [activity.transition(chain[net]) for net in ("O1", "O2", "F")] == pytest.approx([3 / 16, 7 / 64, 15 / 256])
    assert [activity.transition(tree[net]) for net in ("O1", "O2", "F")] == pytest.approx([3 / 16, 3 / 16, 15 / 256])
    # the lecture's point: the chain switches less than the tree for random inputs
    assert sum(activity.transition(chain[net]) for net in ("O1", "O2", "F")) < sum(activity.transition(tree[net]) for net in ("O1", "O2", "F"))


@pytest.mark.parametrize("probabilities, message", [
    ({"A": -0.01, "B": 0.5}, "probability of A is -0.01, which is no number from 0 to 1"),
    ({"A": 0.5, "B": 1.01}, "probability of B is 1.01"),
    ({"A": "0.5", "B": 0.5}, "probability of A is '0.5'"),
    ({"A": True, "B": 0.5}, "probability of A is True"),
    ({"A": float("nan"), "B": 0.5}, "probability of A is nan"),
    ({"A": 0.5, "B": 0.5, "C": 0.5}, "given for 'C', which is no input of A, B"),
    ({"A": 0.5}, "the input B has no probability"),
    ([0.5, 0.5], "no table of input names"),
])
def test_bad_probabilities_fail(probabilities, message):
    with pytest.raises(ActivityError, match=message):
        activity.signal_probability("Y = !(A & B)", probabilities)
    with pytest.raises(ActivityError, match=message):
        cell(NAND2).activity(probabilities)


def test_probabilities_at_their_limits_and_just_past():
    assert activity.signal_probability("Y = !(A & B)", {"A": 1, "B": 1}) == 0
    assert activity.signal_probability("Y = !(A & B)", {"A": 0, "B": 0}) == 1
    for value in (-1e-9, 1 + 1e-9):
        with pytest.raises(ActivityError):
            activity.signal_probability("Y = !(A & B)", {"A": value, "B": 0.5})
    with pytest.raises(ActivityError, match="signal probability 1.5"):
        activity.transition(1.5)


@pytest.mark.parametrize("gates, message", [
    (["O = A & X"], "reads X, which no earlier gate drives"),
    (["F = O & C", "O = A & B"], "reads O, which no earlier gate drives"),
    (["A = B & C"], "drives A, which is already driven or an input"),
    (["O = A &"], "gate 'O = A &'"),
])
def test_bad_gate_lists_fail(gates, message):
    with pytest.raises(ActivityError, match=message):
        activity.propagate(gates, {"A": 0.5, "B": 0.2, "C": 0.1})


# inner nodes

def test_nand2_of_the_review():
    found = cell(NAND2)
    (node,) = found.nodes
    assert (node.net, node.kind) == ("n1", "nmos")
    # 0.5 on A, nearest Y: discharged when B is on, charged when A is on and B off
    assert found.rates({"A": 0.5, "B": 0.2})[node] == pytest.approx((0.2, 0.4))
    assert found.activity({"A": 0.5, "B": 0.2})[node] == pytest.approx(0.08 / 0.6)
    assert round(found.activity({"A": 0.5, "B": 0.2})[node], 3) == 0.133
    # 0.5 on B, nearest VSS
    assert found.rates({"A": 0.2, "B": 0.5})[node] == pytest.approx((0.5, 0.1))
    assert round(found.activity({"A": 0.2, "B": 0.5})[node], 3) == 0.083


def test_nand2_order_follows_the_signal_probabilities():
    # r c / (r + c) with the busier input x nearest Y is p_y p_x (1 - p_y) / s, and nearest VSS p_x p_y (1 - p_x) / s,
    # with s = p_x + p_y - p_x p_y in both, so the input that is more often high belongs nearest VSS
    found = cell(NAND2)
    (node,) = found.nodes
    for a, b in ((0.5, 0.2), (0.2, 0.5), (0.5, 0.9), (0.9, 0.5), (0.3, 0.31), (0.31, 0.3)):
        nearest_y, nearest_vss = found.activity({"A": a, "B": b})[node], found.activity({"A": b, "B": a})[node]
        assert (nearest_y < nearest_vss) == (a < b), (a, b)


def test_nor2_order_follows_the_signal_probabilities():
    # the dual: in the PMOS stack the input that is more often low belongs nearest VDD
    found = cell({"function": "Y = !(A | B)", "wn_ref": 0.47, "wp_ref": 0.62, "pins": {"A": "input", "B": "input", "Y": "output"}})
    (node,) = found.nodes
    assert node.kind == "pmos"
    for a, b in ((0.5, 0.8), (0.8, 0.5), (0.5, 0.1), (0.1, 0.5)):
        nearest_y, nearest_vdd = found.activity({"A": a, "B": b})[node], found.activity({"A": b, "B": a})[node]
        assert (nearest_y < nearest_vdd) == (1 - a < 1 - b), (a, b)


def test_the_study_nand2_is_the_review_nand2():
    table = plan.read_table(REPO / "tests" / "cases" / "cells_cases.toml")
    found = activity.Cell(plan.plan_cell("ACT_NAND2", table["ACT_NAND2"], table, LIMITS))
    assert by_net(found.activity({"A": 0.5, "B": 0.2})) == pytest.approx({"n1": 2 / 15})


def test_rise_when_nothing_drives_the_node():
    assert activity.rise(0, 0) == 0
    assert activity.rise(0, 0.4) == 0 and activity.rise(0.4, 0) == 0
    assert activity.rise(0.5, 0.5) == pytest.approx(0.25)
    # A and B never on: no vector discharges or charges n1
    (value,) = cell(NAND2).activity({"A": 0, "B": 0}).values()
    assert value == 0
    assert cell(NAND2).rates({"A": 0, "B": 0}) == {cell(NAND2).nodes[0]: (0, 0)}


@pytest.mark.parametrize("discharge, charge, message", [(-0.1, 0.2, "chance -0.1"), (0.2, 1.1, "chance 1.1"),
                                                        (0.6, 0.5, "add up to more than 1")])
def test_rise_of_impossible_chances_fails(discharge, charge, message):
    with pytest.raises(ActivityError, match=message):
        activity.rise(discharge, charge)


def test_pdn_node_discharged_through_the_output():
    # AOI22's n1 (A1 above A2) also reaches VSS through A1, Y, B1 and B2
    entry = {"function": "Y = !(A1 & A2 | B1 & B2)", "wn_ref": 0.3, "wp_ref": 0.555,
             "pins": {name: "input" for name in ("A1", "A2", "B1", "B2")} | {"Y": "output"}}
    found = cell(entry)
    rates = by_net(found.rates({name: 0.5 for name in found.inputs}))
    assert rates["n1"] == pytest.approx((1 / 2 + 1 / 16, 3 / 16))
    assert rates["p1"] == pytest.approx((3 / 16, 3 / 4))  # the PUN node, dual: charged from VDD, discharged from a low Y


def test_nodes_of_a_cell_in_two_stages():
    # AND2 is a NAND2 and an output inverter, whose inner node is the NAND2's
    entry = {"function": "X = A & B", "wn_ref": 0.3, "wp_ref": 0.555, "pins": {"A": "input", "B": "input", "X": "output"}}
    found = cell(entry)
    assert [(node.net, node.stage) for node in found.nodes] == [("n1", "X_n")]
    assert by_net(found.activity({"A": 0.5, "B": 0.2})) == pytest.approx({"n1": 2 / 15})
    assert found.output_activity({"A": 0.5, "B": 0.5}) == pytest.approx({"X_n": 3 / 16, "X": 3 / 16})


def test_replay_counts_rises_from_known_levels():
    found = cell(NAND2)
    (node,) = found.nodes
    vectors = [{"A": a, "B": b} for a, b in ((1, 0), (1, 1), (1, 0), (0, 0), (1, 0), (0, 1), (0, 0), (1, 0))]
    # charged from an unknown level first, so the rises are the third and the eighth vectors
    assert found.replay(vectors) == {node: 2}
    assert [state[node] for state in found.trace(vectors)] == [1, 0, 1, 1, 1, 0, 0, 1]
    assert found.replay(vectors, start={node: 0}) == {node: 3}
    with pytest.raises(ActivityError, match="vector 1 of the sequence"):
        found.replay([{"A": 1, "B": 0}, {"A": 1}])
    with pytest.raises(ActivityError, match="vector 0 of the sequence"):
        found.replay([{"A": 2, "B": 0}])


def good_plan():
    return plan.plan_cell("NAND2", NAND2, {}, LIMITS)


def garble(change):
    found = good_plan()
    change(found)
    return found


@pytest.mark.parametrize("change, message", [
    (lambda found: found.pop("stages"), "plan NAND2 is garbled: KeyError"),
    (lambda found: found["stages"][0]["nmos"]["runs"][0]["devices"][0].pop("drain"), "garbled"),
    (lambda found: found["stages"][0]["nmos"].pop("runs"), "garbled"),
    (lambda found: found["stages"][0].update(pmos={"runs": []}), "the stage of Y lacks a network"),
    (lambda found: found["stages"][0]["nmos"]["runs"][0]["devices"][0].update(gate="C"), "is C, which neither an input"),
    (lambda found: found.update(fixed=True), "fixed netlist"),
])
def test_garbled_plan_fails(change, message):
    with pytest.raises(ActivityError, match=message):
        activity.Cell(garble(change))


def test_plan_that_is_no_static_cmos_fails():
    def without_pmos_a(found):
        found["stages"][0]["pmos"]["runs"][0]["devices"] = [device for device in found["stages"][0]["pmos"]["runs"][0]["devices"]
                                                            if device["gate"] != "A"]

    def nmos_a_to_vss(found):
        for device in found["stages"][0]["nmos"]["runs"][0]["devices"]:
            if device["gate"] == "A":
                device.update(drain="Y", source="VSS")

    with pytest.raises(ActivityError, match="at A=0 B=1 the output Y is pulled neither up nor down"):
        activity.Cell(garble(without_pmos_a)).activity({"A": 0.5, "B": 0.5})
    with pytest.raises(ActivityError, match="at A=1 B=0 the output Y is both pulled up and down"):
        activity.Cell(garble(nmos_a_to_vss)).activity({"A": 0.5, "B": 0.5})


def test_missing_or_garbled_plan_file(tmp_path):
    with pytest.raises(ActivityError, match="cannot be read"):
        activity.read_plan(tmp_path / "absent.json")
    cut = tmp_path / "cut.json"
    cut.write_text(json.dumps(good_plan())[:300])
    with pytest.raises(ActivityError, match="is no JSON"):
        activity.read_plan(cut)
    whole = tmp_path / "whole.json"
    whole.write_text(json.dumps(good_plan()))
    assert activity.read_plan(whole).inputs == ["A", "B"]


# two orders that the planner ranks alike

def order_of(entry):
    (stage,) = plan.plan_cell("NAND3", entry, {}, LIMITS)["stages"]
    return stage["order"], [run["nets"] for run in stage["nmos"]["runs"]]


def ranked(entry, sequence):
    """(breaks, output columns, chains moved) of a NAND3 walked in sequence, the measures that the planner ranks."""
    (stage,) = plan.plan_cell("NAND3", entry | {"order": sequence}, {}, LIMITS)["stages"]
    return len(stage["breaks"]), stage["output_columns"], stage["moved"]


def test_tied_orders_of_a_nand3_with_active_a():
    # A B C and A C B have no break and the same output columns; the chains moved tell them apart, so the planner
    # keeps the written order, and written the other way round it keeps A C B
    entry = NAND3 | {"active": "A"}
    assert ranked(entry, ["A", "B", "C"]) == (0, 3, 0) and ranked(entry, ["A", "C", "B"]) == (0, 3, 1)
    assert order_of(entry) == (["A", "B", "C"], [["Y", "n1", "n2", "VSS"]])
    assert order_of(entry | {"function": "Y = !(A & C & B)"}) == (["A", "C", "B"], [["Y", "n1", "n2", "VSS"]])


def test_tied_orders_of_a_nand3_with_active_b():
    # B A C and A C B (B nearest Y, walked from VSS) tie on breaks, output columns and chains moved, so the literal
    # order of the function takes A C B
    entry = NAND3 | {"active": "B"}
    assert ranked(entry, ["B", "A", "C"]) == ranked(entry, ["A", "C", "B"]) == (0, 3, 1)
    assert order_of(entry) == (["A", "C", "B"], [["VSS", "n2", "n1", "Y"]])


def test_the_tie_is_broken_alike_every_time():
    script = ("import json; from laneslice import plan; "
              f"entry = {NAND3 | {'active': 'A'}!r}; "
              "print(json.dumps(plan.plan_cell('NAND3', entry, {}, {'nmos': 1.56, 'pmos': 1.92})['stages']))")
    outputs = set()
    for seed in ("0", "1", "12345"):
        run = subprocess.run([sys.executable, "-c", script], cwd=REPO, capture_output=True, text=True, timeout=120,
                             env=dict(os.environ, PYTHONHASHSEED=seed))
        assert run.returncode == 0, run.stderr
        outputs.add(run.stdout)
    assert len(outputs) == 1
    assert [order_of(NAND3 | {"active": "A"}) for _ in range(3)] == [order_of(NAND3 | {"active": "A"})] * 3


@pytest.mark.parametrize("active, orders", [("A", (["A", "B", "C"], ["A", "C", "B"])), ("B", (["B", "A", "C"], ["A", "C", "B"]))])
def test_tied_orders_have_the_same_activity_with_equal_inputs(active, orders):
    first, second = (cell(NAND3 | {"active": active, "order": sequence}) for sequence in orders)
    equal = {"A": 0.4, "B": 0.4, "C": 0.4}
    assert by_net(first.activity(equal)) == pytest.approx(by_net(second.activity(equal)))
    # and they differ once the two inputs that change places differ, either way round
    moved = [name for name in "ABC" if name != active]
    for high, low in ((0.9, 0.2), (0.2, 0.9)):
        unequal = {active: 0.4, moved[0]: high, moved[1]: low}
        assert by_net(first.activity(unequal))["n2"] != pytest.approx(by_net(second.activity(unequal))["n2"])


# the model against ngspice on the NAND2 test cell

@pytest.fixture(scope="module")
def nand2_runs(tmp_path_factory):
    """{input that carries the busier sequence: Result}, one ngspice run with each input nearest Y."""
    netlist = REPO / "build" / "extracted" / f"{activity_study.COMPARE_CELL}.spice"
    assert netlist.is_file(), "run make build/extracted/ACT_NAND2.spice (make cases, then signoff extract signoff/cases.toml ACT_NAND2)"
    found = activity_study.compare(tmp_path_factory.mktemp("nand2"))
    corner, _ = activity_study.corner_of("tt")
    return found, corner


def test_the_comparison_is_the_review_nand2():
    assert activity_study.COMPARE_INPUTS == (0.5, 0.2) and activity_study.COMPARE_CYCLES >= 500


def test_ngspice_rises_match_the_replay_and_the_model(nand2_runs):
    found, _ = nand2_runs
    cycles = activity_study.COMPARE_CYCLES
    expected = {}
    for first, result in found.items():
        assert result.cycles == cycles
        assert result.measured["n1"] == result.replayed["n1"], first
        mean, bound = result.expected["n1"] * cycles, 3 * activity_study.spread(*result.rates["n1"], cycles)
        expected[first] = mean
        assert abs(result.measured["n1"] - mean) <= bound, (first, result.measured["n1"], mean, bound)
        # the bound would catch a factor of 2
        assert mean / 2 < mean - bound and 2 * mean > mean + bound
    assert expected["A"] == pytest.approx(cycles * 2 / 15) and expected["B"] == pytest.approx(cycles / 12)
    # and the swapped order, either way round
    for first, other in (("A", "B"), ("B", "A")):
        bound = 3 * activity_study.spread(*found[first].rates["n1"], cycles)
        assert abs(found[first].measured["n1"] - expected[other]) > bound, first


def test_the_counting_band_lies_between_the_held_levels(nand2_runs):
    # A node that the replay holds high must never sink below LOW, and one held low never reach HIGH, on these runs
    found, corner = nand2_runs
    for first, result in found.items():
        states = [{node.net: level for node, level in state.items()} for state in states_of(result)]
        time, volts = result.waves["time"], result.waves["v(xdut.n1)"]
        lowest_high, highest_low = [], []
        for at in range(1, len(result.vectors)):
            inside = (time >= at * activity_study.PERIOD) & (time <= (at + 1) * activity_study.PERIOD)
            if states[at - 1]["n1"] == states[at]["n1"] == 1:
                lowest_high.append(volts[inside].min())
            if states[at - 1]["n1"] == states[at]["n1"] == 0:
                highest_low.append(volts[inside].max())
        assert lowest_high and highest_low, first
        assert min(lowest_high) > activity_study.LOW * corner.vdd, first
        assert max(highest_low) < activity_study.HIGH * corner.vdd, first


def states_of(result):
    plan_cell = activity.read_plan(REPO / "build" / "cases" / "plan" / f"{activity_study.COMPARE_CELL}.json")
    return plan_cell.trace(result.vectors)
