# The kit comparison bench: its generator, its post script on synthetic run folders, and one run of the committed
# deck at tt on the extracted netlists, whose figures are set against our Liberty, the kit's typical Liberty and
# hand calculations of charge and current.

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from laneslice import kitbench, kitpost
from laneslice import table as cell_table
from laneslice.char import liberty

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LIB = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
VDD = 1.2
CELLS = [(cell, kit, function) for cell, kit, function, _ in kitbench.logic_cells(cell_table.read())]

# synthetic runs: the input's ramp and the runs' end, as in the deck
START, RAMP, END = 20e-12, 96.6e-12 / 0.6, 2.181e-9
MIDDLE = START + RAMP / 2


# generator

def test_committed_deck_is_the_generators():
    pairs = kitbench.pairs(cell_table.read(), kitbench.KIT_CDL, REPO / "cells")
    assert (REPO / "benches" / "kit_compare.sp").read_text() == kitbench.deck(pairs), \
        "benches/kit_compare.sp differs from what the cell table and the committed CDL give; run make views"


def test_runs_of_every_arc_and_side_state():
    plan = kitbench.runs(CELLS)
    counts = {cell: sum(run.cell == cell for run in plan) for cell, _, _ in CELLS}
    assert counts == {"INV_X1": 2, "NAND4": 8, "AOI22": 24, "OAI21": 10, "NAND3": 6, "NOR3": 6, "AOI21": 10, "INV_X4": 2,
                      "BUF_X2": 2}
    assert [run.number for run in plan] == list(range(1, len(plan) + 1))
    functions = {cell: function for cell, _, function in CELLS}
    for run in plan:
        function, side = functions[run.cell], dict(run.side)
        before, after = function.value(side | {run.pin: run.level}), function.value(side | {run.pin: 1 - run.level})
        assert before != after and run.output_edge == ("rise" if after else "fall")
    nand4 = [run.describe() for run in plan if run.cell == "NAND4" and run.pin == "D"]
    assert nand4 == ["D fall side A:1 B:1 C:1", "D rise side A:1 B:1 C:1"]


def test_generator_refuses_a_kit_cell_of_other_ports():
    table = cell_table.read(CASES / "kit_compare_inverter.toml")
    with pytest.raises(kitbench.KitBenchError, match="sg13g2_inv_1 has the ports Y A VDD VSS B"):
        kitbench.pairs(table, CASES / "kit_compare_other_ports.cdl", REPO / "cells")


def test_generator_fails_without_the_kit_cdl_or_its_cell(tmp_path):
    table = cell_table.read(CASES / "kit_compare_inverter.toml")
    with pytest.raises(kitbench.KitBenchError, match="cannot be read"):
        kitbench.pairs(table, tmp_path / "absent.cdl", REPO / "cells")
    with pytest.raises(kitbench.KitBenchError, match="the kit's CDL has no .subckt sg13g2_inv_1"):
        kitbench.pairs(table, REPO / "cells" / "NAND4.cdl", REPO / "cells")
    assert kitbench.main(["--table", str(CASES / "kit_compare_inverter.toml"), "--kit-cdl", str(tmp_path / "absent.cdl"),
                          str(tmp_path / "deck.sp")]) == 1
    assert not (tmp_path / "deck.sp").exists()


# post script on synthetic run folders

def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0, 1)


def pulse(time, middle, height):
    """A current with a 20 ps top and 40 ps flanks, so that its peak falls on a time point: 60 ps x height."""
    return height * np.clip((50e-12 - np.abs(time - middle)) / 40e-12, 0, 1)


def shape_of(name, run):
    """Defaults of one cell in one run: delay (s), peak current (A), VNW current (A) and the output's start and
    end as shares of its swing."""
    return {"delay": 100e-12, "peak": 200e-6, "vnw": 0.0, "from": 0.0, "to": 1.0}


def write_folder(folder, shape=shape_of, drop=lambda line: False, end=END, cells=CELLS):
    """A run folder as the deck leaves it, with a waveform file for every run."""
    folder.mkdir(exist_ok=True)
    lines = [f"kit_compare: runs end at {end:.4E} s"]
    time = np.linspace(0, end, int(round(end / 2e-12)) + 1)
    plan = kitbench.runs(cells)
    for run in plan:
        lines.append(f"kit_compare: run {run.number} {run.cell} {run.kit} {run.describe()}")
        columns = {f"v({kitbench.node(run.cell, run.pin)})": ramp(time, START, RAMP, run.level * VDD, (1 - run.level) * VDD)}
        currents = {}
        for name, meters in ((run.cell, ("vdd", "vnw")), (run.kit, ("vdd",))):
            values = shape_of(name, run) | shape(name, run)
            rising = run.output_edge == "rise"
            low, high = (values["from"], values["to"]) if rising else (1 - values["from"], 1 - values["to"])
            middle = MIDDLE + values["delay"]
            columns[f"v({kitbench.node(name, run.output)})"] = ramp(time, middle - 50e-12, 100e-12, low * VDD, high * VDD)
            currents[f"i(vdd_{name.lower()})"] = pulse(time, middle, values["peak"])
            if "vnw" in meters:
                currents[f"i(vnw_{name.lower()})"] = pulse(time, middle, values["vnw"])
        columns |= currents
        np.savetxt(folder / f"kc{run.number}.txt", np.column_stack([time, *columns.values()]), fmt="%.8e",
                   header=" time " + " ".join(columns), comments="")
    lines.append(f"kit_compare: done {len(plan)} runs")
    (folder / "run.log").write_text("\n".join(line for line in lines if not drop(line)) + "\n")
    return folder


@pytest.fixture
def post(capsys, monkeypatch):
    """Runs the post script on a folder: (exit code, {figure: value}, stderr)."""

    def run(folder, vdd="1.2", table=None):
        if vdd is None:
            monkeypatch.delenv("SIGNOFF_VDD", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_VDD", vdd)
        code = kitpost.main([*(["--table", str(table)] if table else []), str(folder)])
        out, err = capsys.readouterr()
        return code, {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", out)}, err

    return run


def test_figures_of_a_clean_folder(tmp_path, post):
    code, figures, err = post(write_folder(tmp_path / "run"))
    assert code == 0, err
    for cell, kit, function in CELLS:
        for name in (cell, kit):
            assert figures[f"{name}_delay_ps"] == pytest.approx(100, abs=1e-3)
            assert figures[f"{name}_peak_ua"] == pytest.approx(200, abs=1e-3)
            assert figures[f"{name}_q_rise_fc"] == pytest.approx(12, rel=2e-3)
            for pin in function.inputs:
                assert {f"{name}_{pin}_{edge}_{kind}" for edge in ("rise", "fall") for kind in ("delay_ps", "peak_ua", "q_fc")} <= set(figures)
        assert figures[f"{cell}_peak_vdd_ua"] == pytest.approx(200, abs=1e-3)
        assert f"{kit}_peak_vdd_ua" not in figures
        assert figures[f"{cell}_win"] == 0
    assert figures["wins"] == 0
    notes = (tmp_path / "run" / kitpost.ARCS).read_text()
    assert "NAND4 worst delay 100 ps at A fall side B:1 C:1 D:1" in notes


@pytest.mark.parametrize("slow_side", [0, 2])
def test_worst_side_state_kept_in_either_order(tmp_path, post, slow_side):
    # A1 rises with A2 high and B1 B2 at 00, 01 or 10: one side state is slower and draws more than the others
    sides = [run.side for run in kitbench.runs(CELLS) if run.cell == "AOI22" and run.pin == "A1" and run.output_edge == "fall"]
    assert len(sides) == 3

    def shape(name, run):
        if name in ("AOI22", "sg13g2_a22oi_1") and run.pin == "A1" and run.output_edge == "fall":
            slow = run.side == sides[slow_side]
            return {"delay": 170e-12 if slow else 150e-12, "peak": 260e-6 if slow else 250e-6}
        return {}

    code, figures, err = post(write_folder(tmp_path / "run", shape))
    assert code == 0, err
    for name in ("AOI22", "sg13g2_a22oi_1"):
        assert figures[f"{name}_A1_fall_delay_ps"] == pytest.approx(170, abs=1e-3)
        assert figures[f"{name}_A1_fall_peak_ua"] == pytest.approx(260, abs=1e-3)
        assert figures[f"{name}_delay_ps"] == pytest.approx(170, abs=1e-3)
        assert figures[f"{name}_peak_ua"] == pytest.approx(260, abs=1e-3)
    slow = " ".join(f"{pin}:{level}" for pin, level in sides[slow_side])
    notes = (tmp_path / "run" / kitpost.ARCS).read_text()
    assert f"AOI22 worst delay 170 ps at A1 fall side {slow}" in notes
    assert f"sg13g2_a22oi_1 peak current 260 uA at A1 fall side {slow}" in notes


def test_peak_adds_vnw_to_vdd(tmp_path, post):
    def shape(name, run):
        return {"vnw": -10e-6} if name == "INV_X1" else {}

    code, figures, err = post(write_folder(tmp_path / "run", shape))
    assert code == 0, err
    assert figures["INV_X1_peak_ua"] == pytest.approx(190, abs=1e-3)
    assert figures["INV_X1_peak_vdd_ua"] == pytest.approx(200, abs=1e-3)
    assert figures["sg13g2_inv_1_peak_ua"] == pytest.approx(200, abs=1e-3)


# ours against the kit's, in both orders, at the printed resolution (6 digits: 0.001 uA at 200 uA)
@pytest.mark.parametrize("ours, theirs, win", [
    ({"peak": 199.999e-6}, {}, 1),
    ({}, {"peak": 199.999e-6}, 0),
    ({"peak": 199.9996e-6}, {}, 0),
    ({"peak": 199.999e-6, "delay": 100.001e-12}, {}, 0),
    ({"peak": 199.999e-6}, {"delay": 100.001e-12}, 1),
    ({"peak": 199.999e-6, "delay": 100.0004e-12}, {}, 1),
])
def test_win_needs_a_lower_peak_and_no_larger_delay(tmp_path, post, ours, theirs, win):
    def shape(name, run):
        return ours if name == "OAI21" else theirs if name == "sg13g2_o21ai_1" else {}

    code, figures, err = post(write_folder(tmp_path / "run", shape))
    assert code == 0, err
    assert figures["OAI21_win"] == win
    assert figures["wins"] == win
    assert figures["INV_X1_win"] == figures["NAND4_win"] == figures["AOI22_win"] == 0


# wins counts the central cells alone: two central cells and one that is not, with the latter first or last
CENTRAL = ['[INV_X1]\nfunction = "Y = !A"\nkit_cell = "sg13g2_inv_1"\ncentral = true\npins = { A = "input", Y = "output" }\n',
           '[NAND4]\nfunction = "Y = !(A & B & C & D)"\nkit_cell = "sg13g2_nand4_1"\ncentral = true\n'
           'pins = { A = "input", B = "input", C = "input", D = "input", Y = "output" }\n']
OTHER = '[NAND2]\nfunction = "Y = !(A & B)"\nkit_cell = "sg13g2_nand2_1"\npins = { A = "input", B = "input", Y = "output" }\n'


def central_table(tmp_path, other_first, other=OTHER):
    path = tmp_path / "cells.toml"
    path.write_text("\n".join([other, *CENTRAL] if other_first else [*CENTRAL, other]))
    return path


def benched(path):
    return [(cell, kit, function) for cell, kit, function, _ in kitbench.logic_cells(cell_table.read(path))]


@pytest.mark.parametrize("other_first", [True, False])
@pytest.mark.parametrize("winners, wins", [
    ({"INV_X1", "NAND4"}, 2),
    ({"INV_X1", "NAND4", "NAND2"}, 2),
    ({"NAND4", "NAND2"}, 1),
    ({"INV_X1", "NAND2"}, 1),
    ({"NAND2"}, 0),
])
def test_wins_counts_the_central_cells_alone(tmp_path, post, other_first, winners, wins):
    path = central_table(tmp_path, other_first)

    def shape(name, run):
        return {"peak": 190e-6} if name in winners else {}

    code, figures, err = post(write_folder(tmp_path / "run", shape, cells=benched(path)), table=path)
    assert code == 0, err
    for cell in ("INV_X1", "NAND4", "NAND2"):
        assert figures[f"{cell}_win"] == (cell in winners)
    assert figures["wins"] == wins


@pytest.mark.parametrize("other, says", [
    (OTHER.replace('"sg13g2_nand2_1"', '""') + "central = true\n", "NAND2 is marked central, and the bench compares it with no kit cell"),
    (OTHER + 'central = "yes"\n', "NAND2 has central = 'yes', which is neither true nor false"),
    (OTHER + "central = 1\n", "NAND2 has central = 1, which is neither true nor false"),
    ("\n".join(CENTRAL).replace("central = true\n", "") + OTHER, "marks no cell central = true"),
])
def test_central_cell_unbenched_garbled_or_missing_fails(tmp_path, post, other, says):
    folder = write_folder(tmp_path / "run", cells=benched(central_table(tmp_path, True)))
    path = tmp_path / "garbled.toml"
    path.write_text(other if "marks no cell" in says else "\n".join([other, *CENTRAL]))
    code, figures, err = post(folder, table=path)
    assert code == 1 and not figures
    assert says in err, err


def damaged(tmp_path, number, change):
    folder = write_folder(tmp_path / "run")
    path = folder / f"kc{number}.txt"
    path.write_text(change(path.read_text()))
    return folder


@pytest.mark.parametrize("change, says", [
    (lambda text: text[:len(text) * 2 // 3].rsplit(" ", 1)[0], "cut short or garbled"),
    (lambda text: text.replace(" 1.20000000e+00 ", " nan( ", 1), "no number"),
    (lambda text: text.replace(" time ", " tiem ", 1), "not time and"),
    (lambda text: text.split("\n", 1)[0] + "\n", "cut short or garbled"),
    (lambda text: "", "holds no waveform"),
])
def test_garbled_or_truncated_file_fails(tmp_path, post, change, says):
    code, figures, err = post(damaged(tmp_path, 5, change))
    assert code == 1 and not figures
    assert "NAND4 and sg13g2_nand4_1, arc B fall side A:1 C:1 D:1" in err and says in err


def test_file_that_ends_early_fails(tmp_path, post):
    def cut(text):
        rows = text.split("\n")
        return "\n".join(rows[:len(rows) // 2]) + "\n"

    code, figures, err = post(damaged(tmp_path, 7, cut))
    assert code == 1 and not figures
    assert "NAND4 and sg13g2_nand4_1, arc C fall side A:1 B:1 D:1: kc7.txt ends at 1.088 ns" in err


def test_missing_file_fails(tmp_path, post):
    folder = write_folder(tmp_path / "run")
    (folder / "kc44.txt").unlink()
    code, figures, err = post(folder)
    assert code == 1 and not figures
    assert "OAI21 and sg13g2_o21ai_1, arc B1 rise side A1:1 A2:1: " in err and "/kc44.txt was not written" in err


def test_kit_cell_missing_from_a_waveform_file_is_named(tmp_path, post):
    def without_kit(text):
        rows = [line.split() for line in text.split("\n") if line.strip()]
        keep = [at for at, name in enumerate(rows[0]) if "sg13g2_nand4_1" not in name]
        return "\n".join(" ".join(row[at] for at in keep) for row in rows) + "\n"

    code, figures, err = post(damaged(tmp_path, 3, without_kit))
    assert code == 1 and not figures
    assert "kc3.txt holds no waveform of sg13g2_nand4_1" in err


@pytest.mark.parametrize("name", ["sg13g2_nand4_1", "NAND4"])
def test_cell_missing_from_the_log_is_named(tmp_path, post, name):
    folder = write_folder(tmp_path / "run")
    log = folder / "run.log"
    log.write_text(re.sub(rf"(?m)^(kit_compare: run \d+ )NAND4 sg13g2_nand4_1 ", lambda match: match[1] + (
        "NAND4 sg13g2_nand4_2 " if name == "sg13g2_nand4_1" else "NAND5 sg13g2_nand4_1 "), log.read_text()))
    code, figures, err = post(folder)
    assert code == 1 and not figures
    assert f"the bench ran no arc of {name}" in err


def test_arc_missing_from_the_log_is_named(tmp_path, post):
    folder = write_folder(tmp_path / "run", drop=lambda line: line.startswith("kit_compare: run 20 "))
    code, figures, err = post(folder)
    assert code == 1 and not figures
    assert "the bench did not run AOI22 and sg13g2_a22oi_1, arc A2 rise side A1:1 B1:0 B2:1" in err


@pytest.mark.parametrize("line, says", [("kit_compare: done", "stopped before its last run"),
                                        ("kit_compare: runs end", "does not say when its runs end")])
def test_log_without_its_last_or_first_line_fails(tmp_path, post, line, says):
    code, figures, err = post(write_folder(tmp_path / "run", drop=lambda text: text.startswith(line)))
    assert code == 1 and not figures
    assert says in err


def test_missing_log_or_supply_fails(tmp_path, post):
    folder = write_folder(tmp_path / "run")
    for vdd in (None, "", "1.2V"):
        code, figures, err = post(folder, vdd)
        assert code == 1 and not figures and "SIGNOFF_VDD" in err
    (folder / "run.log").unlink()
    code, figures, err = post(folder)
    assert code == 1 and not figures and "run.log cannot be read" in err


@pytest.mark.parametrize("name", ["NAND4", "sg13g2_nand4_1"])
@pytest.mark.parametrize("number, arc", [(5, "B fall side A:1 C:1 D:1"), (6, "B rise side A:1 C:1 D:1")])
def test_output_that_never_switches_names_cell_and_arc(tmp_path, post, name, number, arc):
    def shape(owner, run):
        return {"to": 0.0} if owner == name and run.number == number else {}

    code, figures, err = post(write_folder(tmp_path / "run", shape))
    assert code == 1 and not figures
    edge = "rises" if "rise" in arc else "falls"
    assert f"NAND4 and sg13g2_nand4_1, arc {arc}: the output of {name} never {edge}" in err


def test_input_that_never_switches_fails(tmp_path, post):
    def flat(text):
        rows = [line.split() for line in text.split("\n") if line.strip()]
        return "\n".join(" ".join(row[:1] + ["0.0" if at else row[1]] + row[2:]) for at, row in enumerate(rows)) + "\n"

    code, figures, err = post(damaged(tmp_path, 1, flat))
    assert code == 1 and not figures
    assert "INV_X1 and sg13g2_inv_1, arc A fall side none: the input A crosses 0.6 V 0 times" in err


# An output must start and end within 1 % of the swing from its rails: 0.9 % passes, 1.1 % fails, on either edge
@pytest.mark.parametrize("number", [1, 2])
@pytest.mark.parametrize("key, inside, past", [("to", 0.991, 0.989), ("from", 0.009, 0.011)])
def test_settling_limit(tmp_path, post, number, key, inside, past):
    def shape(share):
        return lambda owner, run: {key: share} if owner == "INV_X1" and run.number == number else {}

    code, figures, err = post(write_folder(tmp_path / "inside", shape(inside)))
    assert code == 0, err
    code, figures, err = post(write_folder(tmp_path / "past", shape(past)))
    assert code == 1 and not figures
    assert "the output of INV_X1" in err and ("not yet within" in err if key == "to" else "starts at" in err)


# the committed deck at tt on the extracted netlists

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """(figures, run folder) of the committed deck at tt, run by ngspice as signoff runs it."""
    ngspice, signoff = shutil.which("ngspice"), shutil.which("signoff")
    if ngspice is None or signoff is None:
        pytest.fail("ngspice and signoff must be on the PATH")
    limits = tomllib.loads((REPO / "signoff" / "laneslice.limits.toml").read_text())
    corner = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    assert corner["vdd"] == VDD
    kits = [kit for _, kit, _ in CELLS]
    extract = subprocess.run([signoff, "extract", "signoff/laneslice.toml", *kits], cwd=REPO, capture_output=True, text=True, timeout=600)
    if extract.returncode:
        pytest.fail(f"signoff extract failed:\n{extract.stdout}{extract.stderr}")
    netlists = [REPO / "build" / "extracted" / f"{name}.spice" for cell, kit, _ in CELLS for name in (cell, kit)]
    if missing := [str(path) for path in netlists if not path.is_file()]:
        pytest.fail(f"no extracted netlist {', '.join(missing)}; run make extract")

    folder = tmp_path_factory.mktemp("kit_compare")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    title, rest = (REPO / "benches" / "kit_compare.sp").read_text().split("\n", 1)
    header = [title, f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}", f".temp {corner['temp']}",
              f".param vdd={VDD}", *(f'.include "{path}"' for path in netlists)]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + rest)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        run = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=1200)
    if run.returncode:
        pytest.fail(f"ngspice exited with {run.returncode}; see {folder / 'run.log'}")
    post = subprocess.run([str(REPO / ".venv" / "bin" / "python"), "-m", "laneslice.kitpost", str(folder)], cwd=REPO, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_VDD=str(VDD)), timeout=600)
    if post.returncode:
        pytest.fail(f"the post script failed: {post.stderr}")
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", post.stdout)}, folder


def table_delays(path, cell):
    """{(related pin, 'cell_rise' or 'cell_fall'): ps} at 0.0966 ns and 0.0234 pF, the slowest over its whens."""
    found = {}
    for group in liberty.read(path).get_groups("cell"):
        if str(group.args[0]) != cell:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing.get("related_pin")).strip('"')
                for kind in ("cell_rise", "cell_fall"):
                    table = timing.get_groups(kind)[0]
                    slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
                    row, column = np.flatnonzero(np.isclose(slews, 0.0966)), np.flatnonzero(np.isclose(loads, 0.0234))
                    assert len(row) == 1 and len(column) == 1, f"{cell} {kind} has no point at 0.0966 ns and 0.0234 pF"
                    value = table.get_array("values")[row[0], column[0]] * 1e3
                    found[(related, kind)] = max(found.get((related, kind), 0), value)
    assert found, f"{path} has no timing of {cell}"
    return found


def test_inverter_delay_against_our_liberty(bench):
    figures, _ = bench
    tables = table_delays(REPO / "lib" / "laneslice_tt.lib", "INV_X1")
    for edge in ("rise", "fall"):
        assert figures[f"INV_X1_A_{edge}_delay_ps"] == pytest.approx(tables[("A", f"cell_{edge}")], rel=0.005)


def test_kit_inverter_against_the_kits_liberty(bench):
    # The extracted kit cell ran 9 % (rise) and 13 % (fall) faster than the kit's own tables at this point
    figures, _ = bench
    tables = table_delays(KIT_LIB, "sg13g2_inv_1")
    for edge in ("rise", "fall"):
        faster = 1 - figures[f"sg13g2_inv_1_A_{edge}_delay_ps"] / tables[("A", f"cell_{edge}")]
        assert 0.05 <= faster <= 0.15, (edge, faster)


def capacitance_on(name, net="Y"):
    """Sum of the extracted netlist's capacitors on net."""
    total = 0.0
    for line in (REPO / "build" / "extracted" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and net in words[1:3]:
            total += float(words[3])
    assert total > 0, f"{name} has no capacitor on {net}"
    return total


def load():
    return float(re.search(r"(?m)^\.param cload=(\S+)f$", (REPO / "benches" / "kit_compare.sp").read_text())[1]) * 1e-15


def test_rising_charge_against_c_vdd(bench):
    # The cells' own junctions, gate overlaps and inner nodes add to C VDD: 9 % in the inverters, up to 50 % in AOI22
    figures, _ = bench
    for cell, kit, function in CELLS:
        for name in (cell, kit):
            charge = (load() + capacitance_on(name, function.output)) * VDD * 1e15
            for pin in function.inputs:
                assert charge <= figures[f"{name}_{pin}_rise_q_fc"] <= 1.6 * charge, (name, pin)
            if name in ("INV_X1", "sg13g2_inv_1"):
                assert figures[f"{name}_q_rise_fc"] == pytest.approx(1.094 * charge, rel=0.02)


def test_peak_against_c_dv_dt(bench):
    # The current that the load and Y's wiring need at the output's steepest slope, against each rising run's peak
    figures, folder = bench
    named = kitpost.manifest((folder / "run.log").read_text())
    peaks = {}
    for run in kitbench.runs(CELLS):
        if run.output_edge != "rise":
            continue
        path = folder / f"kc{named[(run.cell, run.kit, run.describe())]}.txt"
        columns = dict(zip(path.read_text().split("\n", 1)[0].split(), np.loadtxt(path, skiprows=1).T))
        for name, meters in ((run.cell, ("vdd", "vnw")), (run.kit, ("vdd",))):
            volts = columns[f"v({kitbench.node(name, run.output)})"]
            needed = (load() + capacitance_on(name, run.output)) * np.max(np.diff(volts) / np.diff(columns["time"]))
            peak = sum(columns[f"i({meter}_{name.lower()})"] for meter in meters).max()
            assert needed <= peak <= 1.6 * needed, (name, run.describe(), needed, peak)
            if name in ("INV_X1", "sg13g2_inv_1"):
                assert peak == pytest.approx(1.063 * needed, rel=0.02)
            peaks[(name, run.pin)] = max(peaks.get((name, run.pin), 0), peak)
    for (name, pin), peak in peaks.items():
        assert figures[f"{name}_{pin}_rise_peak_ua"] == pytest.approx(peak * 1e6, rel=1e-5)
