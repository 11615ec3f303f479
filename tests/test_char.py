# The characteriser's measurements on synthetic waveforms, its readers on broken ngspice output, and one hand
# calculation through a real ngspice session.

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from laneslice.char import measure, session, tables
from laneslice.char.arcs import Function, FunctionError
from laneslice.char.measure import MeasureError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
VDD = 1.2


def edge(peak, rising=True, start=1e-9, length=1e-9, points=2001):
    """A ramp from one rail towards the other that stops at peak (share of the swing)."""
    time = np.linspace(0, 4e-9, points)
    share = np.clip((time - start) / length, 0, 1) * peak
    return time, VDD * (share if rising else 1 - share)


# crossings and thresholds

@pytest.mark.parametrize("rising", [True, False])
def test_delay_just_inside_and_past_the_threshold(rising):
    time, volts = edge(0.501, rising)
    found = measure.delay(time, volts, 1e-9, int(rising), (0, VDD), 0, 4e-9)
    assert found == pytest.approx(0.5 / 0.501 * 1e-9, rel=1e-6)
    time, volts = edge(0.499, rising)
    with pytest.raises(measure.NotSettled, match="never"):
        measure.delay(time, volts, 1e-9, int(rising), (0, VDD), 0, 4e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_transition_needs_both_thresholds(rising):
    time, volts = edge(0.801, rising)
    found = measure.transition(time, volts, int(rising), (0, VDD), 0, 4e-9)
    assert found == pytest.approx(0.6 / 0.801 * 1e-9, rel=1e-6)
    time, volts = edge(0.799, rising)
    with pytest.raises(MeasureError):
        measure.transition(time, volts, int(rising), (0, VDD), 0, 4e-9)
    time, volts = edge(0.201, rising, length=1e-9)
    with pytest.raises(MeasureError):
        measure.transition(time, volts, int(rising), (0, VDD), 0, 4e-9)


def test_transition_that_never_completes_fails():
    time = np.linspace(0, 4e-9, 401)
    stuck = np.full_like(time, VDD)
    for figure in (lambda: measure.delay(time, stuck, 1e-9, 0, (0, VDD), 0, 4e-9),
                   lambda: measure.transition(time, stuck, 0, (0, VDD), 0, 4e-9)):
        with pytest.raises(MeasureError):
            figure()


def test_crossing_outside_the_window_is_not_taken():
    time, volts = edge(1.0, True, start=3e-9, length=0.5e-9)
    with pytest.raises(MeasureError):
        measure.delay(time, volts, 1e-9, 1, (0, VDD), 0, 2.9e-9)


def test_delay_takes_the_last_crossing_of_a_glitch():
    time = np.linspace(0, 4e-9, 4001)
    volts = np.interp(time, [0, 1e-9, 1.2e-9, 1.4e-9, 2e-9, 2.2e-9, 4e-9], [0, 0, VDD, 0.1, 0.1, VDD, VDD])
    assert measure.delay(time, volts, 0, 1, (0, VDD), 0, 4e-9) == pytest.approx(2e-9 + 0.2e-9 * 0.5 / 1.1, rel=1e-6)


def test_settled_just_inside_and_past():
    time = np.linspace(0, 1e-9, 11)
    measure.settled(time, np.full_like(time, VDD - 0.0119), VDD, 0.012, 1e-9, "out")
    with pytest.raises(measure.NotSettled, match="not yet within"):
        measure.settled(time, np.full_like(time, VDD - 0.0121), VDD, 0.012, 1e-9, "out")
    with pytest.raises(MeasureError, match="before") as raised:
        measure.settled(time, np.full_like(time, VDD), VDD, 0.012, 2e-9, "out")
    assert not isinstance(raised.value, measure.NotSettled)


@pytest.mark.parametrize("damage", ["nan", "length", "backwards", "short"])
def test_garbled_waveform_fails(damage):
    time, volts = edge(1.0)
    if damage == "nan":
        volts[100] = np.nan
    elif damage == "length":
        volts = volts[:-1]
    elif damage == "backwards":
        time[100], time[101] = time[101], time[100]
    else:
        time, volts = time[:1], volts[:1]
    with pytest.raises(MeasureError):
        measure.delay(time, volts, 1e-9, 1, (0, VDD), 0, 4e-9)


# charge and energy

def test_charge_of_a_pulse_by_hand():
    time = np.array([0, 1e-9, 1e-9, 2e-9, 2e-9, 3e-9])
    amperes = np.array([1e-6, 1e-6, 3e-4, 3e-4, 1e-6, 1e-6])
    assert measure.charge(time, amperes, 0.5e-9, 3e-9, standing=1e-6) == pytest.approx(3e-4 * 1e-9 - 1e-6 * 1e-9, rel=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.charge(time, amperes, 0.5e-9, 4e-9)


def test_edge_energy_by_hand():
    load, short, own = 10e-15, 5e-15, 2e-15
    volts = {"VDD": VDD, "VNW": VDD, "VSS": 0.0, "VSUB": 0.0}
    # rising output: the supplies charge the load and the cell's own node, and pass the short-circuit charge to ground
    rise = {"VDD": (load + own) * VDD + short, "VNW": 0.0, "VSS": -short, "VSUB": 0.0}
    # falling output: ground takes the stored charge and the short-circuit charge
    fall = {"VDD": short, "VNW": 0.0, "VSS": -((load + own) * VDD + short), "VSUB": 0.0}
    expected = VDD * short + own * VDD ** 2 / 2
    assert measure.edge_energy(rise, volts, VDD, load) == pytest.approx(expected, rel=1e-9)
    assert measure.edge_energy(fall, volts, VDD, load) == pytest.approx(expected, rel=1e-9)
    total = measure.edge_energy(rise, volts, VDD, load) + measure.edge_energy(fall, volts, VDD, load)
    assert total == pytest.approx(VDD * (rise["VDD"] + fall["VDD"]) - load * VDD ** 2, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.edge_energy({"VDD": 1e-15}, volts, VDD, load)


# functions and arcs

def test_inverter_has_one_arc():
    (arc,) = Function("Y = !A", ["A"]).arcs()
    assert (arc.pin, arc.output, arc.sense, arc.sides) == ("A", "Y", "negative_unate", ((),))


def test_nand_side_states_and_xor_senses():
    arcs = Function("Y = !(A & B)", ["A", "B"]).arcs()
    assert [(arc.pin, arc.sense, arc.sides) for arc in arcs] == [("A", "negative_unate", ((("B", 1),),)),
                                                                ("B", "negative_unate", ((("A", 1),),))]
    senses = [(arc.pin, arc.sense, arc.sides) for arc in Function("Y = A ^ B", ["A", "B"]).arcs()]
    assert ("A", "negative_unate", ((("B", 1),),)) in senses and ("A", "positive_unate", ((("B", 0),),)) in senses


@pytest.mark.parametrize("text, inputs", [("Y = !(A &", ["A"]), ("Y !A", ["A"]), ("Y = ", ["A"]), ("Y = !A", ["A", "B"]),
                                          ("Y = A | !A", ["A"])])
def test_bad_functions_fail(text, inputs):
    with pytest.raises(FunctionError):
        Function(text, inputs).arcs()


# side states and bends

def test_slowest_side_state_kept_in_either_order():
    slow = {"cell_rise": np.array([[2.0, 5.0]]), "cell_fall": np.array([[1.0, 1.0]])}
    fast = {"cell_rise": np.array([[1.0, 6.0]]), "cell_fall": np.array([[3.0, 0.5]])}
    for order in ([slow, fast], [fast, slow]):
        merged = tables.merge_sides(order)
        assert merged["cell_rise"].tolist() == [[2.0, 6.0]] and merged["cell_fall"].tolist() == [[3.0, 1.0]]
    with pytest.raises(MeasureError):
        tables.merge_sides([])
    energies = tables.merge_sides([{"rise_power": np.array([[1.0, 4.0]])}, {"rise_power": np.array([[3.0, 2.0]])}])
    assert energies["rise_power"].tolist() == [[2.0, 3.0]]
    with pytest.raises(MeasureError):
        tables.merge_sides([slow, {"cell_rise": slow["cell_rise"]}])


def test_side_states_differ_just_past_the_tolerance():
    slowest = {"cell_rise": np.array([[100e-12]])}
    assert not tables.differs({"cell_rise": np.array([[95.01e-12]])}, slowest)
    assert tables.differs({"cell_rise": np.array([[94.99e-12]])}, slowest)
    small = {"cell_rise": np.array([[10e-12]])}
    assert not tables.differs({"cell_rise": np.array([[8.01e-12]])}, small)
    assert tables.differs({"cell_rise": np.array([[7.99e-12]])}, small)


def test_bends_just_inside_and_past_the_tolerance():
    # the line gives 95 ps between 80 and 110 ps, and the tolerance at 100 ps is 5 ps
    assert tables.bends({1.0: [(100e-12 - 0.01e-12, 80e-12, 110e-12)]}) == []
    assert tables.bends({1.0: [(100e-12 + 0.3e-12, 80e-12, 110e-12)]}) == [1.0]


def test_bends_keep_the_worst_in_either_order():
    probes = {point: [(100e-12 + error * 1e-12, 80e-12, 110e-12)] for point, error in [(1, 6), (2, 9), (3, 7), (4, 8)]}
    assert tables.bends(probes) == [2, 3, 4]
    assert tables.bends(dict(reversed(list(probes.items())))) == [2, 3, 4]


def test_ramp_is_the_full_swing_of_a_20_to_80_transition():
    assert tables.ramp(0.6e-9) == pytest.approx(1e-9)


def test_table_with_a_missing_point_fails():
    (arc,) = Function("Y = !A", ["A"]).arcs()
    figures = {"delay": 1e-11, "transition": 1e-11, "energy": 1e-15}
    results = {(0, 0, 1e-11, 1e-15): {"rise": figures, "fall": figures}}
    with pytest.raises(MeasureError, match="no rise of the output at 0.02 ns"):
        tables.build([arc], results, [1e-11, 2e-11], [1e-15])
    # one of the two trials of a point missing
    results[(0, 0, 2e-11, 1e-15)] = {"rise": figures}
    with pytest.raises(MeasureError, match="no fall of the output at 0.02 ns"):
        tables.build([arc], results, [1e-11, 2e-11], [1e-15])
    results[(0, 0, 2e-11, 1e-15)]["fall"] = figures
    assert tables.build([arc], results, [1e-11, 2e-11], [1e-15])[0]["slowest"]["cell_rise"].shape == (2, 1)


# each trial: one input edge from the operating point of the level before it

@pytest.mark.parametrize("rising", [True, False])
def test_trial_turns_its_input_once_from_the_held_level(rising):
    (arc,) = Function("Y = !(A & B)", ["A", "B"]).arcs()[:1]
    trial = tables.trial((0, 0, 0.1e-9, 1e-15), arc, (("B", 1),), 0.1e-9, 1e-15, rising=rising)
    assert trial.rising is rising and dict(trial.start) == {"A": 0 if rising else 1, "B": 1}
    points = session.levels(trial, "A", VDD)
    before, after = (0.0, VDD) if rising else (VDD, 0.0)
    assert [volts for _, volts in points] == [before, before, after, after]
    assert points[1][0] == pytest.approx(trial.edge[0]) and points[2][0] == pytest.approx(trial.edge[1])
    assert trial.edge[0] == pytest.approx(tables.LEAD) and trial.edge[1] - trial.edge[0] == pytest.approx(tables.ramp(0.1e-9))
    assert trial.end - trial.edge[0] == pytest.approx(tables.window(0.1e-9, 1e-15))
    assert session.levels(trial, "B", VDD) == [(0, VDD), (1, VDD)]
    # the transient starts from its operating point, which no option of the tran line skips
    (line,) = [line for line in session.control(session.Cell("X", Path("X.spice"), ["A", "B", "Y"], ["A", "B"], "Y", {}), [trial], "X",
                                                VDD, "tt") if line.startswith("tran ")]
    assert "uic" not in line


def test_plan_runs_each_point_once_with_each_input_edge():
    arcs = Function("Y = !(A & B)", ["A", "B"]).arcs()
    trials = tables.plan(arcs, [1e-11, 2e-11], [1e-15], probe=False)
    assert len(trials) == 2 * 2 * 2
    by_key = {}
    for trial in trials:
        by_key.setdefault(trial.key, []).append(trial.rising)
    assert all(sorted(edges) == [False, True] for edges in by_key.values()) and len(by_key) == 4


@pytest.mark.parametrize("rising", [True, False])
def test_each_trial_measures_the_output_edge_that_its_input_makes(rising):
    function = Function("Y = !A", ["A"])
    (arc,) = function.arcs()
    cell = session.Cell("INV", Path("INV.spice"), ["A", "Y", "VDD", "VSS"], ["A"], "Y", {"VDD": VDD, "VSS": 0.0})
    trial = tables.trial((0, 0, 0.06e-9, 1e-15), arc, (), 0.06e-9, 1e-15, rising=rising)
    time = np.linspace(0, trial.end, 4001)
    share = np.clip((time - trial.t1 - 20e-12) / 100e-12 + 0.5, 0, 1)
    output = VDD * (1 - share if rising else share)
    wave = {"time": time, "v(y)": output, "i(vvdd)": np.zeros_like(time), "i(vvss)": np.zeros_like(time), "i(va)": np.zeros_like(time)}
    found = tables.measure_trial(wave, trial, function, cell, VDD)
    name = "fall" if rising else "rise"
    assert list(found) == [name] and found[name]["input_edge"] == ("rise" if rising else "fall")
    assert found[name]["delay"] == pytest.approx(20e-12, abs=1e-13)
    assert found[name]["transition"] == pytest.approx(60e-12, abs=1e-13)



# input capacitance

def charges(arcs, values):
    """Results at the first grid point that give each arc and side state its (rising, falling) input charge."""
    found, values = {}, iter(values)
    for a, arc in enumerate(arcs):
        for s, _ in enumerate(arc.sides):
            rise, fall = next(values)
            found[(a, s, 1e-11, 1e-15)] = {"fall": {"input_edge": "rise", "input_charge": rise},
                                            "rise": {"input_edge": "fall", "input_charge": -fall}}
    return found


def test_capacitance_takes_the_greatest_in_either_order():
    # A has one arc with three side states, and XOR's A has two arcs
    for function, inputs in (("Y = !(A & (B | C))", ["A", "B", "C"]), ("Y = A ^ B", ["A", "B"])):
        arcs = Function(function, inputs).arcs()
        count = sum(len(arc.sides) for arc in arcs if arc.pin == "A")
        assert count >= 2
        for big in (0, count - 1):
            values = [(4e-15, 1e-15) if k == big else (1e-15, 5e-15) for k in range(count)] + [(1e-15, 1e-15)] * 8
            found = tables.capacitance(arcs, charges(arcs, values), [1e-11], [1e-15], 2.0)
            assert found["A"] == pytest.approx((2e-15, 2.5e-15)), (function, big)


@pytest.mark.parametrize("damage", ["missing run", "one edge", "nan", "text"])
def test_capacitance_of_a_missing_or_garbled_run_fails(damage):
    arcs = Function("Y = !(A & B)", ["A", "B"]).arcs()
    results = charges(arcs, [(1e-15, 1e-15)] * 2)
    entry = results[(1, 0, 1e-11, 1e-15)]
    if damage == "missing run":
        del results[(1, 0, 1e-11, 1e-15)]
    elif damage == "one edge":
        entry["rise"]["input_edge"] = "rise"
    else:
        entry["fall"]["input_charge"] = float("nan") if damage == "nan" else "1e-15"
    with pytest.raises(MeasureError, match="B->Y A"):
        tables.capacitance(arcs, results, [1e-11], [1e-15], 2.0)


# ngspice output

def write_wave(path, header, rows):
    path.write_text("\n".join([" ".join(header), *(" ".join(map(str, row)) for row in rows)]) + "\n")
    return path


def test_wave_reader_on_broken_files(tmp_path):
    columns = ["v(a)", "v(y)"]
    good = write_wave(tmp_path / "good.txt", ["time", *columns], [[0, 0, 1.2], [1e-9, 1.2, 0]])
    assert session.read_wave(good, columns)["v(y)"].tolist() == [1.2, 0]
    with pytest.raises(MeasureError, match="not written"):
        session.read_wave(tmp_path / "absent.txt", columns)
    with pytest.raises(MeasureError, match="not time"):
        session.read_wave(write_wave(tmp_path / "other.txt", ["time", "v(b)", "v(y)"], [[0, 0, 0], [1, 0, 0]]), columns)
    with pytest.raises(MeasureError, match="cut short"):
        session.read_wave(write_wave(tmp_path / "cut.txt", ["time", *columns], [[0, 0, 1.2], [1e-9, 1.2]]), columns)
    with pytest.raises(MeasureError, match="no number"):
        session.read_wave(write_wave(tmp_path / "text.txt", ["time", *columns], [[0, 0, 1.2], [1e-9, "nan(", 0]]), columns)
    for value in ("nan", "inf", "-inf"):
        with pytest.raises(MeasureError, match="not finite"):
            session.read_wave(write_wave(tmp_path / "odd.txt", ["time", *columns], [[0, 0, 1.2], [1e-9, value, 0]]), columns)


def test_wave_reader_names_the_owner_of_a_missing_column(tmp_path):
    columns = ["v(a)", "v(y)", "v(z)"]
    path = write_wave(tmp_path / "two.txt", ["time", "v(a)"], [[0, 0], [1e-9, 1.2]])
    with pytest.raises(MeasureError, match=r"holds no waveform of CELL, KIT \(v\(y\) v\(z\)\)"):
        session.read_wave(path, columns, {"v(a)": "CELL", "v(y)": "KIT", "v(z)": "CELL"})
    with pytest.raises(MeasureError, match="not time"):
        session.read_wave(path, columns)


def inverter_cell(netlist=Path("INV.spice")):
    return session.Cell("INV", netlist, ["A", "Y", "VDD", "VSS"], ["A"], "Y", {"VDD": VDD, "VSS": 0.0})


def test_rest_reader_on_broken_logs():
    cell = inverter_cell()
    good = "laneslice-rest INV 3 begin\ni(vvdd) = -3.1e-11\ni(vvss) = 1.5e-11\ni(va) = 1e-12\nlaneslice-rest INV 3 end\n"
    assert session.read_rest(good, cell, 3)["i(vvdd)"] == -3.1e-11
    with pytest.raises(MeasureError, match="not printed"):
        session.read_rest(good, cell, 4)
    with pytest.raises(MeasureError, match="holds the line"):
        session.read_rest(good.replace("i(vvss) = 1.5e-11", "i(vvss) = 1.5e-11 extra"), cell, 3)
    with pytest.raises(MeasureError, match="not"):
        session.read_rest(good.replace("i(va) = 1e-12\n", ""), cell, 3)


def test_log_check_on_errors_and_cut_logs():
    session.check_log("laneslice: tt INV done\n", ["INV"])
    with pytest.raises(session.SessionError, match="reported"):
        session.check_log("Error: unknown subckt: xdut\nlaneslice: tt INV done\n", ["INV"])
    with pytest.raises(session.SessionError, match="reported"):
        session.check_log("doAnalyses: TRAN:  Timestep too small\nlaneslice: tt INV done\n", ["INV"])
    with pytest.raises(session.SessionError, match="before it finished"):
        session.check_log("laneslice: tt INV loaded, 75 runs\n", ["INV"])


def test_netlist_ports(tmp_path):
    netlist = tmp_path / "INV.spice"
    netlist.write_text("* INV\n.subckt INV A Y\n+ VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends INV\n")
    assert session.subckt_ports(netlist, "INV") == ["A", "Y", "VDD", "VSS"]
    with pytest.raises(session.SessionError, match="does not exist"):
        session.subckt_ports(tmp_path / "absent.spice", "INV")
    with pytest.raises(session.SessionError, match="no .subckt"):
        session.subckt_ports(netlist, "NAND2")


# the ideal RC by hand, through a real ngspice session

def rc_delay(ramp, rc):
    """50 % delay of an RC driven by a straight ramp of this length, from the ramp's own 50 % point."""
    if ramp == 0:
        return rc * math.log(2)
    late = rc * math.log(2 * rc / ramp * (math.exp(ramp / rc) - 1))
    if late >= ramp:
        return late - ramp / 2
    t = ramp / 2 + rc
    for _ in range(200):
        t = ramp / 2 + rc * (1 - math.exp(-t / rc))
    return t - ramp / 2


def test_rc_by_hand_through_ngspice(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    rc = 10e3 * 10e-15
    cell = session.Cell("RC", CASES / "char_rc.spice", ["A", "Y", "VDD", "VSS"], ["A"], "Y", {"VDD": VDD, "VSS": 0.0})
    function = Function("Y = A", ["A"])
    (arc,) = function.arcs()
    trials = [tables.trial((0, 0, slew, 1e-18), arc, (), slew, 1e-18, rising=rising) for slew in (0.6e-12, 600e-12) for rising in (True, False)]
    corner = session.Corner("tt", "tt", VDD, 25.0)
    session.run(tmp_path / "run", corner, [cell], {"RC": trials}, KIT, progress=lambda line: None)
    found = {}
    for at, trial in enumerate(trials):
        wave = session.read_wave(tmp_path / "run" / "RC" / f"{at}.txt", session.probes(cell))
        found.setdefault(trial.slew, {}).update(tables.measure_trial(wave, trial, function, cell, VDD))
    step, ramped = (found[slew]["rise"]["delay"] for slew in (0.6e-12, 600e-12))
    assert step == pytest.approx(0.693 * rc, rel=0.01)
    assert ramped - step == pytest.approx(rc_delay(1e-9, rc) - rc_delay(0, rc), rel=0.01)
    assert found[0.6e-12]["fall"]["delay"] == pytest.approx(step, rel=0.01)
    assert found[600e-12]["fall"]["delay"] == pytest.approx(ramped, rel=0.01)


# trials run again with a longer settling time

def test_stretch_lengthens_the_settling_time_alone():
    (arc,) = Function("Y = A", ["A"]).arcs()
    slew, load = 0.174e-9, 0.0648e-12
    settle = tables.window(slew, load) - tables.ramp(slew)
    for stretch in tables.STRETCHES:
        assert tables.window(slew, load, stretch) - tables.ramp(slew) == pytest.approx(stretch * settle)
        trial = tables.trial((0, 0, slew, load), arc, (), slew, load, stretch)
        assert trial.stretch == stretch and trial.end - trial.edge[0] == pytest.approx(tables.window(slew, load, stretch))
        assert trial.edge[1] - trial.edge[0] == pytest.approx(tables.ramp(slew))


def test_stretched_trial_keeps_the_longest_time_step():
    (arc,) = Function("Y = A", ["A"]).arcs()
    cell = session.Cell("RC", Path("RC.spice"), ["A", "Y", "VDD", "VSS"], ["A"], "Y", {"VDD": VDD, "VSS": 0.0})
    steps = []
    for stretch in tables.STRETCHES:
        trial = tables.trial((0, 0, 0.0186e-9, 0.3e-12), arc, (), 0.0186e-9, 0.3e-12, stretch)
        (line,) = [line for line in session.control(cell, [trial], "RC", VDD, "tt") if line.startswith("tran ")]
        steps.append(float(line.split()[-1]))
    assert steps[0] == pytest.approx(tables.window(0.0186e-9, 0.3e-12) / session.ACCURACY["production"]["steps"], rel=1e-5)
    assert all(step <= steps[0] * (1 + 1e-5) for step in steps[1:])


def slow_round(tmp_path, name, progress):
    from laneslice.char.__main__ import run_round

    cell = session.Cell(name, CASES / "char_slow_rc.spice", ["A", "Y", "VDD", "VSS"], ["A"], "Y", {})
    function = Function("Y = A", ["A"])
    (arc,) = function.arcs()
    trials = [tables.trial((0, 0, 0.0186e-9, 1e-18), arc, (), 0.0186e-9, 1e-18)]
    corner = session.Corner("tt", "tt", VDD, 25.0)
    return run_round(corner, [(cell, function, {})], {name: trials}, tmp_path / "grid", progress.append)


def test_unsettled_trial_runs_again_with_twice_the_settling_time(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    said = []
    results, _ = slow_round(tmp_path, "RC_300P", said)
    figures = results["RC_300P"][(0, 0, 0.0186e-9, 1e-18)]
    assert figures["rise"]["delay"] == pytest.approx(0.693 * 300e-12, rel=0.02)
    assert any("RC_300P: 1 runs had not settled, and run again with 2 times the settling time" in line for line in said)
    assert (tmp_path / "grid_x2").is_dir() and not (tmp_path / "grid_x4").exists()


def test_trial_unsettled_in_the_longest_window_fails(tmp_path):
    from laneslice.char.__main__ import CharError

    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    said = []
    with pytest.raises(CharError, match=r"RC_1N at tt, arc A->Y .*not yet within .*, with 4 times the usual settling time"):
        slow_round(tmp_path, "RC_1N", said)
    assert (tmp_path / "grid_x4").is_dir()


def rc_round(folder, trials, progress):
    """run_round on the ideal RC with trials of its one arc, made by trials(arc)."""
    from laneslice.char.__main__ import run_round

    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    cell = session.Cell("RC", CASES / "char_rc.spice", ["A", "Y", "VDD", "VSS"], ["A"], "Y", {})
    function = Function("Y = A", ["A"])
    (arc,) = function.arcs()
    return run_round(session.Corner("tt", "tt", VDD, 25.0), [(cell, function, {})], {"RC": trials(arc)}, folder, progress)


def test_settled_trial_runs_once(tmp_path):
    said = []
    results, _ = rc_round(tmp_path / "grid", lambda arc: [tables.trial((0, 0, 0.0186e-9, 1e-18), arc, (), 0.0186e-9, 1e-18)], said.append)
    assert list(results["RC"]) == [(0, 0, 0.0186e-9, 1e-18)]
    assert not any("had not settled" in line for line in said) and not (tmp_path / "grid_x2").exists()


def test_two_trials_of_one_edge_at_a_point_fail(tmp_path):
    from laneslice.char.__main__ import CharError

    key = (0, 0, 0.0186e-9, 1e-18)

    def both(arc):
        return [tables.trial(key, arc, (), 0.0186e-9, 1e-18, rising=rising) for rising in (True, False)]

    results, _ = rc_round(tmp_path / "both", both, print)
    assert sorted(results["RC"][key]) == ["fall", "rise"]
    with pytest.raises(CharError, match="a second rise of the output at the same grid point"):
        rc_round(tmp_path / "twice", lambda arc: [both(arc)[0]] * 2, print)


# the command on a cell that never switches and on a missing netlist

def characterise(tmp_path, netlists, *cells):
    command = [sys.executable, "-m", "laneslice.char", "--config", str(CASES / "char_stuck.toml"), "--table",
               str(CASES / "char_stuck_cells.toml"), "--template", str(tmp_path / "template.json"), "--netlists", str(netlists),
               "--run", str(tmp_path / "run"), "--out", str(tmp_path / "lib"), *cells]
    (tmp_path / "template.json").write_text('{"cell.site_width": 0.48, "cell.height": 5.04}')
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True)


def test_measure_that_does_not_trigger_stops_the_build(tmp_path):
    run = characterise(tmp_path, CASES, "STUCK")
    assert run.returncode == 1
    assert "STUCK at tt, arc A->Y" in run.stderr and "input transition" in run.stderr and "load" in run.stderr
    assert not (tmp_path / "lib").exists()


def test_missing_netlist_fails(tmp_path):
    run = characterise(tmp_path, tmp_path / "nowhere", "STUCK")
    assert run.returncode == 1 and "does not exist" in run.stderr


# leakage and bias levels

def test_leakage_counts_supplies_and_high_inputs_by_hand():
    cell = session.Cell("INV", Path("INV.spice"), ["A", "Y", "VDD", "VSS", "VNW"], ["A"], "Y", {"VDD": VDD, "VSS": 0.0, "VNW": VDD})
    currents = {"i(vvdd)": -30e-12, "i(vvss)": 40e-12, "i(vvnw)": -2e-12, "i(va)": -8e-12}
    assert tables.leakage(currents, cell, {"A": 1}, VDD) == pytest.approx(VDD * (30e-12 + 2e-12 + 8e-12), rel=1e-12)
    assert tables.leakage(currents, cell, {"A": 0}, VDD) == pytest.approx(VDD * (30e-12 + 2e-12), rel=1e-12)
    with pytest.raises(KeyError):
        tables.leakage({"i(vvdd)": -30e-12}, cell, {"A": 0}, VDD)


def test_bias_levels():
    from laneslice.char.__main__ import CharError, level, port_levels

    assert level("vdd", 1.08) == 1.08 and level("0", 1.2) == 0 and level("vdd - 0.1", 1.2) == pytest.approx(1.1)
    for garbled in ("vdd +", "vcc", "__import__('os')", ""):
        with pytest.raises(CharError):
            level(garbled, 1.2)
    assert port_levels(["A", "Y", "VDD", "VSS", "VNW"], ["A", "Y"], {"VNW": "vdd"}, 1.2) == {"VDD": 1.2, "VSS": 0.0, "VNW": 1.2}
    with pytest.raises(CharError, match="no bias"):
        port_levels(["A", "Y", "VDD", "VSS", "VNW"], ["A", "Y"], {}, 1.2)


# corners of the sign-off configuration

LIMITS = REPO / "signoff" / "laneslice.limits.toml"


def corner_config(tmp_path, old="", new=""):
    """The sign-off configuration with its limits file edited, both written to tmp_path."""
    text = LIMITS.read_text()
    assert text.count(old) == 1
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace(old, new))
    config = (REPO / "signoff" / "laneslice.toml").read_text().replace('"signoff/laneslice.limits.toml"', f'"{limits}"')
    path = tmp_path / "config.toml"
    path.write_text(config)
    return path


SS = 'name = "ss"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n'


def test_every_corner_with_process_vdd_and_temp(tmp_path):
    from laneslice.char.__main__ import read_config

    corners, _, _ = read_config(corner_config(tmp_path, SS, SS))
    assert corners == [session.Corner("tt", "tt", 1.2, 25.0), session.Corner("ss", "ss", 1.08, 125.0)]


@pytest.mark.parametrize("key", ["process", "vdd", "temp"])
def test_corner_without_a_key_stops(tmp_path, key):
    from laneslice.char.__main__ import CharError, read_config

    kept = "".join(line + "\n" for line in SS.splitlines() if not line.startswith(key))
    with pytest.raises(CharError, match=f"corner ss has no {key}"):
        read_config(corner_config(tmp_path, SS, kept))


@pytest.mark.parametrize("old, new, words", [
    (SS, SS.replace('name = "ss"\n', ""), "corner 2 has no name"),
    ("vdd = 1.08", 'vdd = "low"', "vdd = 'low' is no number"),
    ("temp = 125", "temp = true", "temp = True is no number"),
    ('process = "ss"', "process = 3", "process = 3 is no process name"),
    ("temp = 125", "temp = 125\ntemp = 126", "cannot be read"),
])
def test_garbled_corner_stops(tmp_path, old, new, words):
    from laneslice.char.__main__ import CharError, read_config

    with pytest.raises(CharError, match=re.escape(words)):
        read_config(corner_config(tmp_path, old, new))


def test_config_without_corner_tables_stops(tmp_path):
    from laneslice.char.__main__ import CharError, read_config

    path = tmp_path / "config.toml"
    path.write_text('corner = ["tt"]\n')
    with pytest.raises(CharError, match=re.escape("corner is no list of [[corner]] tables")):
        read_config(path)
    path.write_text('kind = "cells"\n')
    with pytest.raises(CharError, match="name no corner"):
        read_config(path)
    with pytest.raises(CharError, match="cannot be read"):
        read_config(tmp_path / "absent.toml")


def test_corner_given_twice_with_other_values_stops(tmp_path):
    from laneslice.char.__main__ import CharError, read_config

    path = corner_config(tmp_path, SS, SS)
    path.write_text(path.read_text().replace('name = "ss"\n', 'name = "ss"\ntemp = 100\n', 1))
    with pytest.raises(CharError, match="corner ss: temp is 100 in one file and 125 in"):
        read_config(path)


def test_command_names_the_corner_without_temp(tmp_path):
    config = corner_config(tmp_path, SS, SS.replace("temp = 125\n", ""))
    (tmp_path / "template.json").write_text('{"cell.site_width": 0.48, "cell.height": 5.04}')
    run = subprocess.run([sys.executable, "-m", "laneslice.char", "--config", str(config), "--table", str(CASES / "char_stuck_cells.toml"),
                          "--template", str(tmp_path / "template.json"), "--netlists", str(CASES), "--run", str(tmp_path / "run"),
                          "--out", str(tmp_path / "lib"), "STUCK"], cwd=REPO, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.strip() == f"char: corner ss has no temp in {config} or its includes"
    assert not (tmp_path / "lib").exists() and not (tmp_path / "run").exists()


def test_corner_by_name(tmp_path):
    from laneslice.char.__main__ import CharError, corner_named

    path = corner_config(tmp_path, SS, SS)
    assert corner_named("ss", path) == (session.Corner("ss", "ss", 1.08, 125.0), {"VNW": "vdd", "VSUB": "0"})
    assert corner_named("tt", path)[0] == session.Corner("tt", "tt", 1.2, 25.0)
    with pytest.raises(CharError, match="has no corner ff; it has tt, ss"):
        corner_named("ff", path)
    with pytest.raises(CharError, match="cannot be read"):
        corner_named("tt", tmp_path / "absent.toml")


# a cell's area in the Liberty

TEMPLATE = {"cell.site_width": 0.48, "cell.height": 4.536}


def boundary_layout(folder, name, width, layer=(189, 4)):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, width, TEMPLATE["cell.height"]))
    layout.write(str(folder / f"{name}.gds"))


def test_area_from_the_table_or_the_drawn_boundary(tmp_path):
    from laneslice.char.__main__ import cell_area

    assert cell_area("X", {"sites": 3}, TEMPLATE, tmp_path) == pytest.approx(3 * 0.48 * 4.536)
    boundary_layout(tmp_path, "X", 1.92)
    assert cell_area("X", {}, TEMPLATE, tmp_path) == pytest.approx(1.92 * 4.536)
    # the table's width wins over a layout of another width
    assert cell_area("X", {"sites": 3}, TEMPLATE, tmp_path) == pytest.approx(1.44 * 4.536)


def test_area_without_a_readable_boundary_fails(tmp_path):
    from laneslice.char.__main__ import CharError, cell_area

    with pytest.raises(CharError, match="no layout at"):
        cell_area("X", {}, TEMPLATE, tmp_path)
    boundary_layout(tmp_path, "X", 1.92, layer=(8, 0))
    with pytest.raises(CharError, match="no cell X with a prBoundary"):
        cell_area("X", {}, TEMPLATE, tmp_path)
    boundary_layout(tmp_path, "Y", 1.92)
    (tmp_path / "X.gds").write_bytes((tmp_path / "Y.gds").read_bytes())
    with pytest.raises(CharError, match="no cell X with a prBoundary"):
        cell_area("X", {}, TEMPLATE, tmp_path)
    (tmp_path / "X.gds").write_text("no layout\n")
    with pytest.raises(CharError, match="cannot be read"):
        cell_area("X", {}, TEMPLATE, tmp_path)
