# The Elmore estimate: the lecture's Example 5 through our own code, hand calculations on a NAND2 case, one node of
# NAND4 against ngspice, the unit resistance bench, and the inputs that must stop it.

import dataclasses
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from laneslice import elmore
from laneslice.char import session
from laneslice.char.arcs import Function
from laneslice.elmore import Device, ElmoreError, Estimate, HandDevice, HandModel, Netlist

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
BUILD = REPO / "build"
KIT = elmore.KIT
TT = elmore.find_corner("tt")

# simple factors for the NAND2 case: each 1 um2, 2 um terminal holds 0.5 x 1 + 0.5 x 0.1 x 2 = 0.6 fF of junction
SIMPLE = HandModel({kind: HandDevice(cj=1e-3, cjsw=0.1e-9, keq_bottom=0.5, keq_side=0.5, cgdo=0.2e-9) for kind in ("nmos", "pmos")})
SIMPLE_UNITS = {"nmos": 2000.0, "pmos": 4000.0}


def nand2(netlist="elmore_nand2.spice"):
    return elmore.load_cell("NAND2", CASES / "elmore_nand2.json", CASES / netlist)


# the lecture's Example 5

def lecture_nand4():
    """The example's NAND4: transistor 1 on ground up to 4 on the output, 5 to 8 the PMOS, with its AS, AD, PS
    and PD in um2 and um, NMOS 0.5 um and PMOS 0.375 um wide."""
    um, um2 = 1e-6, 1e-12
    stack = [("1", "D", "n1", "VSS", 0.3125, 0.0625, 1.75, 0.25), ("2", "C", "n2", "n1", 0.0625, 0.0625, 0.25, 0.25),
             ("3", "B", "n3", "n2", 0.0625, 0.0625, 0.25, 0.25), ("4", "A", "Y", "n3", 0.0625, 0.3125, 0.25, 1.75)]
    devices = [Device(name, "nmos", drain, gate, source, "VSS", 0.5 * um, ad * um2, pd * um, as_ * um2, ps * um)
               for name, gate, drain, source, as_, ad, ps, pd in stack]
    pull_up = [("5", "A", 0.296875, 1.875), ("6", "B", 0.171875, 0.875), ("7", "C", 0.171875, 0.875), ("8", "D", 0.296875, 1.875)]
    devices += [Device(name, "pmos", "Y", gate, "VDD", "VDD", 0.375 * um, 0.171875 * um2, 0.875 * um, as_ * um2, ps * um)
                for name, gate, as_, ps in pull_up]
    return elmore.Cell("NAND4", Function("Y = !(A & B & C & D)", ["A", "B", "C", "D"]), Netlist(tuple(devices), ()))


# The example's capacitance table prints its Keq columns as NMOS 0.57 and 0.79, PMOS 0.61 and 0.86, but its own
# sums apply 0.57 (bottom) and 0.61 (sidewall) to the NMOS and 0.79 and 0.86 to the PMOS. We follow the sums.
LECTURE = HandModel({"nmos": HandDevice(cj=2e-3, cjsw=0.28e-9, keq_bottom=0.57, keq_side=0.61, cgdo=0.31e-9),
                     "pmos": HandDevice(cj=1.9e-3, cjsw=0.22e-9, keq_bottom=0.79, keq_side=0.86, cgdo=0.27e-9)})
LECTURE_UNITS = {"nmos": 6.5e3 * 0.5, "pmos": 1.0}  # R_N = 6.5 kohm at W = 0.5 um; no PMOS conducts
ALL_HIGH = {"A": 1, "B": 1, "C": 1, "D": 1}


def test_example_5_node_capacitances():
    _, nodes = elmore.estimate_state(lecture_nand4(), ALL_HIGH, "fall", LECTURE, LECTURE_UNITS, 5e-15, 2.5)
    found = {node.net: node.farads * 1e15 for node in nodes}
    assert [round(found[net], 2) for net in ("n1", "n2", "n3")] == [0.85, 0.85, 0.85]
    assert round(found["Y"], 1) == 8.5
    # by hand: C1 = 2 (0.57 x 0.0625 x 2 + 0.61 x 0.25 x 0.28) + 4 x 0.31 x 0.5 = 0.8479 fF, and
    # C_L = 0.57 x 0.3125 x 2 + 0.61 x 1.75 x 0.28 + 2 x 0.31 x 0.5 + 4 (0.79 x 0.171875 x 1.9 + 0.86 x 0.875 x 0.22)
    #       + 4 x 2 x 0.27 x 0.375 + 5 = 8.4693 fF
    assert found["n1"] == pytest.approx(0.8479, abs=1e-4)
    assert found["Y"] == pytest.approx(8.46929, abs=1e-4)
    assert [node.ohms for node in nodes] == pytest.approx([6.5e3, 13e3, 19.5e3, 26e3])


def test_example_5_delay():
    # from the example's rounded values: 0.69 x 6.5 kohm x (0.85 + 2 x 0.85 + 3 x 0.85 + 4 x 8.5) fF = 175.4 ps
    cell = lecture_nand4()
    branches = [(item.drain, item.source, LECTURE_UNITS["nmos"] / (item.width * 1e6)) for item in cell.netlist.devices if item.kind == "nmos"]
    tau, _ = elmore.elmore(branches, "VSS", "Y", {"n1": 0.85e-15, "n2": 0.85e-15, "n3": 0.85e-15, "Y": 8.5e-15})
    assert round(elmore.ELMORE * tau * 1e12, 1) == 175.4

    # unrounded, 0.69 x 6.5 kohm x (6 x 0.8479 + 4 x 8.46929) fF = 174.76 ps, 0.35 % below the rounded figure
    delay, _ = elmore.estimate_state(cell, ALL_HIGH, "fall", LECTURE, LECTURE_UNITS, 5e-15, 2.5)
    assert delay == pytest.approx(174.76, abs=0.01)
    assert delay == pytest.approx(175.4, rel=0.005)


# the Elmore sum and the arcs, by hand on the NAND2 case

def test_chain_gives_the_lecture_sum():
    branches = [("VSS", "a", 1e3), ("a", "b", 2e3), ("b", "Y", 3e3)]
    tau, shared = elmore.elmore(branches, "VSS", "Y", {"a": 1e-15, "b": 2e-15, "Y": 3e-15})
    # R1 C1 + (R1 + R2) C2 + (R1 + R2 + R3) C3 = 1 + 6 + 18 ps
    assert tau == pytest.approx(25e-12)
    assert shared == pytest.approx({"a": 1e3, "b": 3e3, "Y": 6e3})


def test_parallel_devices_share_their_conductance():
    # both PMOS of the NAND2 on: 4 kohm || 4 kohm = 2 kohm into Y's 14 fF, 0.69 x 28 ps
    delay, nodes = elmore.estimate_state(nand2(), {"A": 0, "B": 0}, "rise", SIMPLE, SIMPLE_UNITS, 10e-15, 1.2)
    assert [node.net for node in nodes] == ["Y"]
    assert delay == pytest.approx(0.69 * 28, rel=1e-9)


def test_nand2_by_hand():
    # n1: two NMOS sources of 0.6 fF junction, overlaps 2 x 0.2 x 1 and 2 x 0.2 x 2 fF, wiring 1 + 2 fF = 5.4 fF
    # Y: NMOS drain 1.0 fF, two PMOS terminals 1.0 fF each, wiring 1 fF and the 10 fF load = 14 fF
    found = elmore.arc_estimates(nand2(), SIMPLE, SIMPLE_UNITS, 10e-15, 1.2)
    assert sorted(found) == [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise")]
    # falling: 1 kohm to n1, 3 kohm to Y, 0.69 (1 x 5.4 + 3 x 14) ps
    assert found[("A", "fall")].delay_ps == pytest.approx(0.69 * 47.4)
    assert {node.net: node.farads for node in found[("A", "fall")].nodes} == pytest.approx({"n1": 5.4e-15, "Y": 14e-15})
    # A rising at B = 1: the PMOS on A alone charges Y, 0.69 x 4 x 14 ps
    assert found[("A", "rise")].delay_ps == pytest.approx(0.69 * 56)
    assert found[("A", "rise")].side == (("B", 1),)
    # B rising at A = 1: n1 hangs on Y through the NMOS on A and is charged too, 0.69 x 4 x (14 + 5.4) ps
    assert found[("B", "rise")].delay_ps == pytest.approx(0.69 * 77.6)
    assert [node.ohms for node in found[("B", "rise")].nodes] == pytest.approx([4000, 4000])


def test_greatest_side_state_in_either_order():
    low, high = Estimate(100.0, (("B", 0),), ()), Estimate(100.5, (("B", 1),), ())
    assert elmore.greatest([low, high]) is high
    assert elmore.greatest([high, low]) is high
    with pytest.raises(ElmoreError, match="no side state"):
        elmore.greatest([])


def oai21():
    """An OAI21 with unequal NMOS on A1 (1 um) and A2 (2 um), so its side states give unequal estimates."""
    terminals = dict(ad=1e-12, pd=2e-6, as_=1e-12, ps=2e-6)
    rows = [("N1", "nmos", "Y", "A1", "n1", 1e-6), ("N2", "nmos", "Y", "A2", "n1", 2e-6), ("N3", "nmos", "n1", "B1", "VSS", 2e-6),
            ("P1", "pmos", "Y", "A1", "p1", 1e-6), ("P2", "pmos", "p1", "A2", "VDD", 1e-6), ("P3", "pmos", "Y", "B1", "VDD", 1e-6)]
    devices = [Device(name, kind, drain, gate, source, "VSS" if kind == "nmos" else "VDD", width, **terminals)
               for name, kind, drain, gate, source, width in rows]
    return elmore.Cell("OAI21", Function("Y = !((A1 | A2) & B1)", ["A1", "A2", "B1"]), Netlist(tuple(devices), ()))


@pytest.mark.parametrize("reverse", [False, True])
def test_greatest_over_the_side_states_of_an_arc(monkeypatch, reverse):
    cell = oai21()
    sides = [arc.sides for arc in cell.function.arcs() if arc.pin == "B1"][0]
    each = {side: elmore.estimate_state(cell, dict(side) | {"B1": 1}, "fall", SIMPLE, SIMPLE_UNITS, 10e-15, 1.2)[0] for side in sides}
    assert len(set(each.values())) == len(sides)
    if reverse:
        original = Function.arcs
        monkeypatch.setattr(Function, "arcs", lambda self: [dataclasses.replace(arc, sides=arc.sides[::-1]) for arc in original(self)])
    found = elmore.arc_estimates(cell, SIMPLE, SIMPLE_UNITS, 10e-15, 1.2)[("B1", "fall")]
    assert found.side == max(each, key=each.get)
    assert found.delay_ps == max(each.values())


def test_side_state_that_keeps_the_stack_off_fails():
    with pytest.raises(ElmoreError, match="no conducting path joins Y to VSS"):
        elmore.estimate_state(nand2(), {"A": 1, "B": 0}, "fall", SIMPLE, SIMPLE_UNITS, 10e-15, 1.2)


def test_devices_that_join_the_rails_fail():
    terminals = dict(ad=1e-12, pd=2e-6, as_=1e-12, ps=2e-6)
    devices = (Device("N1", "nmos", "Y", "A", "VSS", "VSS", 1e-6, **terminals), Device("N2", "nmos", "VDD", "A", "Y", "VSS", 1e-6, **terminals))
    cell = elmore.Cell("INV", Function("Y = !A", ["A"]), Netlist(devices, ()))
    with pytest.raises(ElmoreError, match="join VDD to VSS"):
        elmore.estimate_state(cell, {"A": 1}, "fall", SIMPLE, SIMPLE_UNITS, 10e-15, 1.2)


def test_unit_resistance_scales_with_width():
    cell = nand2()
    doubled = Netlist(tuple(dataclasses.replace(item, width=2e-6) if item.name == "X2" else item for item in cell.netlist.devices),
                      cell.netlist.wiring)
    narrow, _ = elmore.estimate_state(cell, {"A": 0, "B": 1}, "rise", SIMPLE, SIMPLE_UNITS, 10e-15, 1.2)
    halved, _ = elmore.estimate_state(elmore.Cell("NAND2", cell.function, doubled), {"A": 0, "B": 1}, "rise", SIMPLE, SIMPLE_UNITS,
                                      10e-15, 1.2)
    # 2 um gives 2 kohm; the wider PMOS also brings 0.4 fF more overlap to Y
    assert halved == pytest.approx(0.69 * 2 * (14 + 0.4))
    assert narrow == pytest.approx(0.69 * 4 * 14)


# inputs that must stop the estimate

def test_missing_netlist_fails():
    with pytest.raises(ElmoreError, match="does not exist; run signoff extract"):
        elmore.read_netlist(CASES / "absent.spice", "NAND2")


def test_netlist_without_the_cell_fails():
    with pytest.raises(ElmoreError, match="has no .subckt NOR2"):
        elmore.read_netlist(CASES / "elmore_nand2.spice", "NOR2")


@pytest.mark.parametrize("netlist, message", [
    ("elmore_nand2_cut.spice", "has no four nets and a model"),
    ("elmore_nand2_garbled.spice", r"ad of X2 = '1x0p' is no number"),
    ("elmore_nand2_no_as.spice", "X0 has no AS"),
])
def test_broken_netlist_fails(netlist, message):
    with pytest.raises(ElmoreError, match=message):
        elmore.read_netlist(CASES / netlist, "NAND2")


def test_unparsed_line_fails(tmp_path):
    text = (CASES / "elmore_nand2.spice").read_text().replace("Cw1 n1 VSS 2f", "R1 n1 VSS 2k")
    (tmp_path / "nand2.spice").write_text(text)
    with pytest.raises(ElmoreError, match="unparsed line 'R1 n1 VSS 2k'"):
        elmore.read_netlist(tmp_path / "nand2.spice", "NAND2")


def test_plan_and_netlist_mismatch_fails():
    with pytest.raises(ElmoreError, match="nmos A between VSS and n1 is 0 um in the plan and 2 um in the netlist"):
        nand2("elmore_nand2_mismatch.spice")


def test_width_mismatch_fails(tmp_path):
    plan = json.loads((CASES / "elmore_nand2.json").read_text())
    plan["stages"][0]["nmos"]["runs"][0]["devices"][1]["width"] = 2.01
    (tmp_path / "nand2.json").write_text(json.dumps(plan))
    with pytest.raises(ElmoreError, match="nmos B between VSS and n1 is 2.01 um in the plan and 2 um"):
        elmore.load_cell("NAND2", tmp_path / "nand2.json", CASES / "elmore_nand2.spice")


def test_missing_or_garbled_plan_fails(tmp_path):
    with pytest.raises(ElmoreError, match="does not exist; run make plan"):
        elmore.read_plan(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text((CASES / "elmore_nand2.json").read_text()[:200])
    with pytest.raises(ElmoreError, match="cannot be read"):
        elmore.read_plan(tmp_path / "cut.json")
    plan = json.loads((CASES / "elmore_nand2.json").read_text())
    del plan["stages"][0]["pmos"]["runs"][0]["devices"][0]["gate"]
    (tmp_path / "gateless.json").write_text(json.dumps(plan))
    with pytest.raises(ElmoreError, match="lacks a device field"):
        elmore.read_plan(tmp_path / "gateless.json")


def test_spice_numbers():
    assert elmore.number("0.1178p", "ad") == pytest.approx(0.1178e-12)
    assert elmore.number("1.5401e-16", "c") == pytest.approx(1.5401e-16)
    assert elmore.number("2meg", "r") == pytest.approx(2e6)
    for text in ("1x0p", "", "p", "1.2.3"):
        with pytest.raises(ElmoreError, match="is no number"):
            elmore.number(text, "value")


# the kit's charges

def test_junction_charge_without_smoothing_is_the_lecture_keq():
    # the closed form Keq = -phi0^m / ((V2 - V1)(1 - m)) [(phi0 - V2)^(1 - m) - (phi0 - V1)^(1 - m)] is 0.573 for
    # phi0 = 0.9 V and m = 0.5 from -2.5 V to -1.25 V
    part = elmore.Junction(1.0, 0.9, 0.5)
    keq = (part.charge(-1.25, 1.0, 0.0) - part.charge(-2.5, 1.0, 0.0)) / 1.25
    assert keq == pytest.approx(-math.sqrt(0.9) / (1.25 * 0.5) * (math.sqrt(2.15) - math.sqrt(3.4)))
    assert round(keq, 2) == 0.57


def test_kit_parameters_at_tt():
    model = elmore.read_kit(KIT, TT)
    nmos = model.devices["nmos"]
    # cjorbot 0.97636 fF/um2 at trj = 21 C grows slightly to 25 C as vbirbot 0.708 V falls
    assert 0.97636e-3 < nmos.bottom.cjo < 0.99e-3
    assert nmos.bottom.vbi == pytest.approx(0.701, abs=0.002)
    # 3.9 eps0 / 2.2404 nm over lov = 29.423 - 9 nm with pre_layout = 0
    assert nmos.cgov == pytest.approx(3.9 * 8.8541878176e-12 / 2.2404e-9 * 20.423e-9)
    assert nmos.cfr == pytest.approx(2e-10)


def test_kit_corner_multipliers_reach_the_charges():
    ss = elmore.find_corner("ss")
    assert elmore.read_kit(KIT, ss).devices["pmos"].cgov == pytest.approx(elmore.read_kit(KIT, TT).devices["pmos"].cgov / 1.04)


def test_kit_with_another_junction_switch_fails(tmp_path):
    models = tmp_path / "libs.tech/ngspice/models"
    models.mkdir(parents=True)
    shutil.copy(KIT / elmore.CORNERS, models)
    text = (KIT / elmore.PARAMETERS).read_text().replace("swjuncap      =  3.0", "swjuncap      =  2.0", 1)
    (models / "sg13g2_moslv_parm.lib").write_text(text)
    with pytest.raises(ElmoreError, match="sg13g2_lv_nmos_psp has swjuncap = 2"):
        elmore.read_kit(tmp_path, TT)


def test_kit_without_its_files_or_corner_fails(tmp_path):
    with pytest.raises(ElmoreError, match="does not exist; is PDK_ROOT right"):
        elmore.read_kit(tmp_path, TT)
    with pytest.raises(ElmoreError, match="has no section mos_nokit"):
        elmore.read_kit(KIT, session.Corner("nokit", "nokit", 1.2, 25))


# one node of NAND4 against ngspice

# node_check drives NAND4's n1, between the NMOS on A and on B, from vdd to vdd/2 as the estimate assumes for a
# falling output, with A to D at 0 and every other net at its rail or at vdd, so that neither device conducts.
# At tt the module gives 1.185 fF. Taking the whole of PS as STI edge, as if the gate edge were not in it, gives
# 0.66 % less; counting the gate edge twice (STI edge PS and gate edge WE) gives 3.4 % more, and the factor 2 on the
# overlaps 70 % more. A tolerance of 0.3 % sets all three apart.
NODE_TOLERANCE = 0.003


def test_nand4_inner_node_against_ngspice(tmp_path):
    simulated, found = elmore.node_check("NAND4", "n1", TT, BUILD / "extracted" / "NAND4.spice", tmp_path, KIT)
    assert found == pytest.approx(simulated, rel=NODE_TOLERANCE)
    assert 1.0e-15 < simulated < 1.4e-15

    # the wrong perimeters and the Miller factor all fall outside the tolerance
    netlist = elmore.read_netlist(BUILD / "extracted" / "NAND4.spice", "NAND4")
    model = elmore.read_kit(KIT, TT)
    nmos = model.devices["nmos"]
    swing = (TT.vdd, TT.vdd / 2)
    terminals = [(item.ad, item.pd, item.width) if item.drain == "n1" else (item.as_, item.ps, item.width)
                 for item in netlist.devices if "n1" in (item.drain, item.source)]
    assert len(terminals) == 2

    def junctions(parts_of):
        total = 0.0
        for area, perimeter, width in terminals:
            parts = parts_of(area, perimeter, width)
            vfmin, vch = nmos.smoothing(parts)
            total += sum(size * (part.charge(-swing[1], vfmin, vch) - part.charge(-swing[0], vfmin, vch)) for part, size in parts
                         if size > 0) / (swing[0] - swing[1])
        return total

    right = junctions(nmos.parts)
    no_gate_edge = junctions(lambda area, perimeter, width: [(nmos.bottom, area), (nmos.sti, perimeter), (nmos.gate, 0.0)])
    twice = junctions(lambda area, perimeter, width: [(nmos.bottom, area), (nmos.sti, perimeter), (nmos.gate, width - 2 * nmos.wot)])
    held = {"A": 0, "B": 0, "C": 0, "D": 0, "Y": 1, "n2": 1, "n3": 1} | elmore.RAILS
    levels = {net: share * TT.vdd for net, share in held.items()}
    miller = elmore.node_capacitances(netlist, {"n1"}, model, swing, levels, miller=2)["n1"]
    changes = [(wrong / found - 1) * 100 for wrong in (found - right + no_gate_edge, found - right + twice, miller)]
    assert -1.0 < changes[0] < -0.4 and 2.5 < changes[1] < 4.5 and 60 < changes[2] < 80
    assert all(abs(change) > 200 * NODE_TOLERANCE for change in changes)


def test_node_check_needs_a_net_of_one_device_type(tmp_path):
    with pytest.raises(ElmoreError, match="Y joins nmos and pmos"):
        elmore.node_check("NAND4", "Y", TT, BUILD / "extracted" / "NAND4.spice", tmp_path, KIT)
    with pytest.raises(ElmoreError, match="A joins no device"):
        elmore.node_check("NAND4", "A", TT, BUILD / "extracted" / "NAND4.spice", tmp_path, KIT)


# the unit resistance

def test_ideal_rc_gives_its_resistors_back(tmp_path):
    # t50 = ln 2 R C, so R = t50 / (0.69 C) is ln 2 / 0.69 = 1.0046 times the resistor
    nmos, pmos = elmore.run_bench(CASES / "elmore_rc.sp", tmp_path / "rc", TT)
    assert nmos == pytest.approx(2000 * math.log(2) / 0.69, rel=2e-3)
    assert pmos == pytest.approx(5000 * math.log(2) / 0.69, rel=2e-3)
    assert nmos == pytest.approx(2000, rel=0.01) and pmos == pytest.approx(5000, rel=0.01)


def test_bench_whose_load_never_passes_half_the_supply_fails(tmp_path):
    with pytest.raises(ElmoreError, match="the NMOS load never passes 0.6 V"):
        elmore.run_bench(CASES / "elmore_rc_slow.sp", tmp_path / "slow", TT)


def test_bench_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ElmoreError, match="ngspice is not on PATH"):
        elmore.run_bench(elmore.BENCH, tmp_path / "none", TT)
    with pytest.raises(ElmoreError, match="ngspice is not on PATH"):
        elmore.node_check("NAND4", "n1", TT, BUILD / "extracted" / "NAND4.spice", tmp_path / "node", KIT)


def test_bench_that_ngspice_rejects_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text((CASES / "elmore_rc.sp").read_text().replace(".include corner.inc", ".include absent.inc"))
    with pytest.raises(ElmoreError):
        elmore.run_bench(deck, tmp_path / "broken", TT)


def test_unit_resistances_at_tt_are_kept(tmp_path, monkeypatch):
    units = elmore.unit_resistances(TT, KIT, tmp_path)
    assert 1000 < units.nmos < units.pmos < 10000
    monkeypatch.setattr(elmore, "run_bench", lambda *args: pytest.fail("the kept figures were not used"))
    assert elmore.unit_resistances(TT, KIT, tmp_path) == units


def test_unit_resistances_run_again_for_another_deck(tmp_path, monkeypatch):
    elmore.unit_resistances(TT, KIT, tmp_path, CASES / "elmore_rc.sp")
    monkeypatch.setattr(elmore, "run_bench", lambda *args: (1.0, 2.0))
    assert elmore.unit_resistances(TT, KIT, tmp_path) == elmore.Units("tt", 1.0, 2.0)


# the built cells

def test_every_arc_of_the_built_nand4(tmp_path):
    found = elmore.estimates("NAND4", "tt", 23.4e-15, BUILD / "plan" / "NAND4.json", BUILD / "extracted" / "NAND4.spice", run=tmp_path)
    assert sorted(found) == [(pin, edge) for pin in "ABCD" for edge in ("fall", "rise")]
    # every falling arc ends with the whole stack on, so all four are one estimate
    assert len({round(found[(pin, "fall")].delay_ps, 6) for pin in "ABCD"}) == 1
    # a rising arc lower in the stack leaves more of it hanging on Y
    rising = [found[(pin, "rise")].delay_ps for pin in "ABCD"]
    assert rising == sorted(rising) and rising[0] < rising[-1]
    assert [node.net for node in found[("D", "rise")].nodes] == ["Y", "n1", "n2", "n3"]


def test_command_line(tmp_path, capsys):
    assert elmore.main(["--corner", "tt", "--cload", "5f", "--run", str(tmp_path), "INV_X1"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("elmore: tt, 1.2 V, 25 C, R_unit")
    assert [line.split()[:3] for line in printed[1:]] == [["INV_X1", "A->Y", "rise"], ["INV_X1", "A->Y", "fall"]]
    assert elmore.main(["--corner", "tt", "--run", str(tmp_path), "--plans", str(tmp_path), "INV_X1"]) == 1
    assert "run make plan" in capsys.readouterr().err
