# The activity study's ngspice driver and readers: sequences, PWL sources, rise counting, charge, and every way a
# run or its waveform can fail.

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from laneslice import activity, activity_study, plan
from laneslice.activity_study import PERIOD, StudyError

REPO = Path(__file__).resolve().parent.parent
CASE_TABLE = REPO / "tests" / "cases" / "cells_cases.toml"
LIMITS = {"nmos": 1.56, "pmos": 1.92}
VDD = 1.2


def nand2():
    table = plan.read_table(CASE_TABLE)
    return activity.Cell(plan.plan_cell("ACT_NAND2", table["ACT_NAND2"], table, LIMITS))


def study_netlists():
    netlist = REPO / "build" / "extracted" / "ACT_NAND2.spice"
    assert netlist.is_file(), "run make build/extracted/ACT_NAND2.spice"
    return netlist


# input sequences and sources

def test_sequence_is_fixed_by_its_seed():
    first = activity_study.sequence({"A": 0.5, "B": 0.2}, 50, 7)
    assert first == activity_study.sequence({"A": 0.5, "B": 0.2}, 50, 7)
    assert first != activity_study.sequence({"A": 0.5, "B": 0.2}, 50, 8)
    many = activity_study.sequence({"A": 0.5, "B": 0.2}, 20000, 7)
    for name, probability in (("A", 0.5), ("B", 0.2)):
        share = np.mean([vector[name] for vector in many])
        assert abs(share - probability) < 4 * np.sqrt(probability * (1 - probability) / len(many))


@pytest.mark.parametrize("cycles", [0, -3, 2.5, True])
def test_sequence_of_no_cycles_fails(cycles):
    with pytest.raises(StudyError, match="no positive count"):
        activity_study.sequence({"A": 0.5}, cycles, 1)


def test_sequence_with_a_bad_probability_fails():
    with pytest.raises(activity.ActivityError, match="probability of B is 1.5"):
        activity_study.sequence({"A": 0.5, "B": 1.5}, 10, 1)


def test_pwl_ramps_only_where_the_level_changes():
    points = activity_study.pwl([1, 1, 0, 0, 1], VDD, period=1e-9, ramp=0.1e-9)
    assert points == [(0.0, 1.2), (2e-9, 1.2), (2e-9 + 0.1e-9, 0.0), (4e-9, 0.0), (4e-9 + 0.1e-9, 1.2)]


# rises and cycle ends

def wave(levels, step=PERIOD / 4):
    return np.arange(len(levels)) * step, np.array(levels, float)


def test_rises_need_the_whole_band():
    low, high = activity_study.LOW * VDD, activity_study.HIGH * VDD
    # a wiggle about HIGH counts once, a lift that stays under HIGH not at all, and a sag that stays over LOW
    # does not arm the next rise
    time, volts = wave([0, high + 0.01, high - 0.01, high + 0.01, 0.8, low + 0.01, 0.8, 0.1, high - 0.01, 0.0, 0.8])
    assert len(activity_study.rises(time, volts, VDD)) == 2
    # a node that starts high rises only after it has been low
    time, volts = wave([0.8, 0.8, 0.0, 0.8])
    assert activity_study.rises(time, volts, VDD) == [3 * PERIOD / 4]


@pytest.mark.parametrize("low, high", [(0.3, 0.2), (0.2, 0.2), (0, 0.2), (0.2, 1.0)])
def test_rises_with_no_band_fail(low, high):
    time, volts = wave([0, 1])
    with pytest.raises(StudyError, match="give no band"):
        activity_study.rises(time, volts, VDD, low, high)


@pytest.mark.parametrize("volts", [[0.0], [0.0, float("nan"), 1.0]])
def test_rises_of_a_broken_waveform_fail(volts):
    time = np.arange(len(volts)) * 1e-9
    with pytest.raises(StudyError, match="too short or holds a value that is no number"):
        activity_study.rises(time, volts, VDD)


def test_cycle_rises_leave_out_a_lift_within_a_cycle():
    # cycle 1 lifts the node to 0.6 V and lets it fall again, cycle 2 charges it
    time = np.array([0, 1, 1.5, 1.9, 2.5, 2.9, 3.2, 3.9, 4.0]) * PERIOD
    volts = np.array([0, 0, 0.6, 0, 0.8, 0.8, 0.8, 0.8, 0.8])
    assert activity_study.cycle_rises(time, volts, VDD, 2) == [2]
    assert len(activity_study.rises(time, volts, VDD)) == 2
    with pytest.raises(StudyError, match="ends before the end of its cycle 4"):
        activity_study.cycle_rises(time, volts, VDD, 4)


# spread of the count

def test_spread_from_renewal_theory():
    # r = c = 1: the node rises every second cycle exactly, so there is no spread
    assert activity_study.spread(1, 1, 100) == 0
    # r = 0.2, c = 0.4: spells of mean 7.5 cycles and variance 23.75
    assert activity_study.spread(0.2, 0.4, 600) == pytest.approx(np.sqrt(600 * 23.75 / 7.5 ** 3))
    assert activity_study.spread(0.4, 0.2, 600) == pytest.approx(activity_study.spread(0.2, 0.4, 600))
    for rates in ((0, 0.4), (0.4, 0), (0, 0)):
        with pytest.raises(StudyError, match="has no renewal cycle"):
            activity_study.spread(*rates, 600)


# netlists, runs and waveforms

def test_bench_of_the_nand2(tmp_path):
    netlist = study_netlists()
    corner, bias = activity_study.corner_of("tt")
    setup = activity_study.bench("ACT_NAND2", netlist, nand2(), bias, corner.vdd, 2e-15)
    assert setup.ports == ["A", "B", "Y", "VDD", "VSS", "VNW", "VSUB"]
    assert setup.fixed == {"VDD": 1.2, "VSS": 0.0, "VNW": 1.2, "VSUB": 0.0} and setup.nodes == ["n1"]
    text = activity_study.deck(setup, corner, [{"A": 1, "B": 1}, {"A": 0, "B": 1}])
    assert "wrdata waves.txt v(a) v(b) v(y) v(xdut.n1) i(vvdd) i(vvss) i(vvnw) i(vvsub)" in text
    assert "set num_threads=1" in text and "mos_tt" in text and "cload y 0 2e-15" in text


def test_bench_of_a_missing_or_foreign_netlist(tmp_path):
    corner, bias = activity_study.corner_of("tt")
    with pytest.raises(StudyError, match="does not exist"):
        activity_study.bench("ACT_NAND2", tmp_path / "absent.spice", nand2(), bias, corner.vdd, 2e-15)
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(study_netlists().read_text().replace(" n1 ", " x1_n1 ").replace(" n1\n", " x1_n1\n"))
    with pytest.raises(StudyError, match="has no net n1, an inner node of its plan"):
        activity_study.bench("ACT_NAND2", renamed, nand2(), bias, corner.vdd, 2e-15)
    with pytest.raises(StudyError, match="has no .subckt ACT_NAND4_OUT"):
        activity_study.bench("ACT_NAND4_OUT", study_netlists(), nand2(), bias, corner.vdd, 2e-15)
    with pytest.raises(StudyError, match="port VNW is no pin, no rail and has no bias"):
        activity_study.bench("ACT_NAND2", study_netlists(), nand2(), {}, corner.vdd, 2e-15)


def test_corner_that_the_configuration_lacks():
    with pytest.raises(StudyError, match="has no corner ff"):
        activity_study.corner_of("ff")


def write_waves(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")


def test_missing_or_garbled_waveform(tmp_path):
    columns = ["v(a)", "v(xdut.n1)"]
    with pytest.raises(StudyError, match="was not written"):
        activity_study.read_waves(tmp_path / "waves.txt", columns)
    write_waves(tmp_path / "other.txt", ["time", "v(a)", "v(b)"], [[0, 0, 0], [1, 1, 1]])
    with pytest.raises(StudyError, match="not time and v\\(a\\) v\\(xdut.n1\\)"):
        activity_study.read_waves(tmp_path / "other.txt", columns)
    write_waves(tmp_path / "cut.txt", ["time", *columns], [[0, 0, 0], [1, 1]])
    with pytest.raises(StudyError, match="cut short or garbled"):
        activity_study.read_waves(tmp_path / "cut.txt", columns)
    write_waves(tmp_path / "word.txt", ["time", *columns], [[0, 0, 0], [1, "x", 1]])
    with pytest.raises(StudyError, match="no number"):
        activity_study.read_waves(tmp_path / "word.txt", columns)


def test_run_that_ngspice_refuses(tmp_path):
    corner, bias = activity_study.corner_of("tt")
    broken = tmp_path / "ACT_NAND2.spice"
    broken.write_text(study_netlists().read_text().replace("sg13_lv_nmos", "sg13_no_such_nmos"))
    setup = activity_study.bench("ACT_NAND2", broken, nand2(), bias, corner.vdd, 2e-15)
    with pytest.raises(StudyError, match="ngspice"):
        activity_study.simulate(tmp_path / "run", setup, corner, [{"A": 1, "B": 1}, {"A": 0, "B": 1}])
    assert (tmp_path / "run" / "run.log").is_file()


def test_missing_ngspice(tmp_path, monkeypatch):
    corner, bias = activity_study.corner_of("tt")
    setup = activity_study.bench("ACT_NAND2", study_netlists(), nand2(), bias, corner.vdd, 2e-15)
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(StudyError, match="ngspice is not on PATH"):
        activity_study.simulate(tmp_path / "run", setup, corner, [{"A": 1, "B": 1}, {"A": 0, "B": 1}])


def fake_waves(setup, vectors, output_levels, vdd=VDD):
    """Waveforms with the output at the given level through each cycle, and a constant current in each source."""
    time = np.concatenate([[0.0]] + [[(at + 0.01) * PERIOD, (at + 1) * PERIOD] for at in range(len(vectors))])
    output = np.concatenate([[output_levels[0] * vdd]] + [[level * vdd] * 2 for level in output_levels])
    waves = {"time": time, f"v({setup.output.lower()})": output}
    for port, volts in setup.fixed.items():
        waves[f"i(v{port.lower()})"] = np.full(len(time), -1e-6 if volts > 0 else 1e-6)
    return waves


def test_output_that_has_not_settled_fails():
    corner, bias = activity_study.corner_of("tt")
    setup = activity_study.bench("ACT_NAND2", study_netlists(), nand2(), bias, corner.vdd, 2e-15)
    vectors = [{"A": 1, "B": 1}, {"A": 0, "B": 1}, {"A": 1, "B": 1}]
    activity_study.settled(fake_waves(setup, vectors, [0, 1, 0]), setup, vectors, VDD, nand2())
    for levels, cycle in (([0, 0.85, 0], 1), ([0.15, 1, 0], 0)):
        with pytest.raises(StudyError, match=f"at the end of cycle {cycle}, not within 0.12 V .* the period is too short"):
            activity_study.settled(fake_waves(setup, vectors, levels), setup, vectors, VDD, nand2())
    # just inside the tolerance either way
    activity_study.settled(fake_waves(setup, vectors, [0.09, 0.91, 0.09]), setup, vectors, VDD, nand2())
    short = fake_waves(setup, vectors[:2], [0, 1])
    with pytest.raises(StudyError, match="before its last cycle"):
        activity_study.settled(short, setup, vectors, VDD, nand2())


def test_supply_charge_over_the_random_cycles():
    corner, bias = activity_study.corner_of("tt")
    setup = activity_study.bench("ACT_NAND2", study_netlists(), nand2(), bias, corner.vdd, 2e-15)
    vectors = [{"A": 1, "B": 1}, {"A": 0, "B": 1}, {"A": 1, "B": 1}]
    found = activity_study.supply_charge(fake_waves(setup, vectors, [0, 1, 0]), setup, 2)
    assert found == pytest.approx({"VDD": 1e-6 * PERIOD, "VNW": 1e-6 * PERIOD})
    with pytest.raises(StudyError, match="lies outside the run"):
        activity_study.supply_charge(fake_waves(setup, vectors, [0, 1, 0]), setup, 3)


# the study end to end, shortened

def test_short_study_and_its_report(tmp_path):
    plans = tmp_path / "plans"
    plans.mkdir()
    table = plan.read_table(CASE_TABLE)
    (plans / "ACT_NAND2.json").write_text(json.dumps(plan.plan_cell("ACT_NAND2", table["ACT_NAND2"], table, LIMITS)))
    results, plan_cells = activity_study.study(tmp_path / "run", plans, study_netlists().parent, cycles=40, seed=3,
                                               loads=(2e-15, 5e-15), cells={"ACT_NAND2": "A nearest Y"}, inputs={"A": 0.5, "B": 0.2})
    assert [(result.cell, result.load) for result in results] == [("ACT_NAND2", 2e-15), ("ACT_NAND2", 5e-15)]
    for result in results:
        assert result.cycles == 40 and result.measured == result.replayed and result.ends == result.replayed
        assert result.expected == pytest.approx({"n1": 2 / 15})
        assert 0 < result.charge["VDD"] < 10e-15
    # the heavier load takes more charge on the same sequence
    assert results[1].charge["VDD"] > results[0].charge["VDD"]
    text = activity_study.report(results, plan_cells, "make activity", "2026-01-01", VDD, cells={"ACT_NAND2": "A nearest Y"}, inputs={"A": 0.5, "B": 0.2}, others=(0.5,))
    assert text.startswith(".. Written by make activity on 2026-01-01. Regenerate it, never edit it.")
    assert "ACT_NAND2  A nearest Y  0.133     0.133" in text
    with pytest.raises(StudyError, match="no result to report"):
        activity_study.report([], plan_cells, "make activity", "2026-01-01", VDD)


def test_main_with_missing_inputs(tmp_path, monkeypatch, capsys):
    assert activity_study.main([str(tmp_path / "run")]) == 2
    monkeypatch.setattr(activity_study, "PLANS", tmp_path / "no_plans")
    assert activity_study.main([str(tmp_path / "run"), str(tmp_path / "out.rst")]) == 1
    assert "activity: plan" in capsys.readouterr().err and not (tmp_path / "out.rst").exists()
    plans = tmp_path / "plans"
    plans.mkdir()
    table = plan.read_table(CASE_TABLE)
    for name in [*activity_study.STUDY_CELLS, activity_study.COMPARE_CELL]:
        (plans / f"{name}.json").write_text(json.dumps(plan.plan_cell(name, table[name], table, LIMITS)))
    monkeypatch.setattr(activity_study, "PLANS", plans)
    monkeypatch.setattr(activity_study, "NETLISTS", tmp_path / "no_netlists")
    assert activity_study.main([str(tmp_path / "run"), str(tmp_path / "out.rst")]) == 1
    assert "does not exist" in capsys.readouterr().err and not (tmp_path / "out.rst").exists()


def test_committed_figures_hold_the_model_as_it_stands():
    # the calculated tables of doc/activity_figures.rst, made again from the case table's plans
    table = plan.read_table(CASE_TABLE)
    plan_cells = {name: activity.Cell(plan.plan_cell(name, table[name], table, LIMITS)) for name in activity_study.STUDY_CELLS}
    committed = (REPO / "doc" / "activity_figures.rst").read_text()
    assert committed.startswith(".. Written by python -m laneslice.activity_study build/activity doc/activity_figures.rst on ")
    assert "\n".join(activity_study.calculated_tables(plan_cells)) in committed
    for rubric in ("NAND2, model against ngspice", "NAND4, rises of the inner nodes", "NAND4, charge drawn from the supplies"):
        assert f".. rubric:: {rubric}" in committed


def test_comparison_of_a_cell_that_is_no_nand2_with_a_on_top(tmp_path, monkeypatch):
    plans = tmp_path / "plans"
    plans.mkdir()
    table = plan.read_table(CASE_TABLE)
    swapped = plan.plan_cell("ACT_NAND2", table["ACT_NAND2"] | {"order": ["B", "A"]}, table, LIMITS)
    (plans / "ACT_NAND2.json").write_text(json.dumps(swapped))
    with pytest.raises(StudyError, match="is no NAND2 of inputs A and B with A nearest Y"):
        activity_study.compare(tmp_path / "run", plans, study_netlists().parent)
