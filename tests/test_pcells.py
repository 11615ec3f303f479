import sys
from pathlib import Path

import klayout.db as db
import pytest
from klayout_run import klayout

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# The package imports pya, which the klayout wheel in the venv provides, so its library is registered here as well.
sys.path.insert(0, str(REPO / "klayout" / "python"))
import laneslice_pcells  # noqa: E402
import pya  # noqa: E402
from laneslice import euler, networks, plan as planner  # noqa: E402
from laneslice_pcells.geometry import LayoutError  # noqa: E402


def test_kit_and_laneslice_pcells_together(tmp_path):
    out = tmp_path / "pair.gds"
    run = klayout(CASES / "place_pair.py", out=out)
    assert run.returncode == 0, run.stdout + run.stderr

    layout = db.Layout()
    layout.read(str(out))
    placed = {each.cell.name: each.cell for each in layout.top_cell().each_inst()}
    assert {"nmos", "mos_strip"} <= {name.split("$")[0] for name in placed}
    for name, cell in placed.items():
        for layer in ((1, 0), (5, 0)):
            shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
            assert not shapes.is_empty(), f"{name} has nothing on {layer}"


@pytest.mark.parametrize("param, value", [
    ("w", "0.7x4u"),
    ("nets", "VSS,Y,Z"),
    ("type", "nfet"),
])
def test_garbled_strip_parameter(tmp_path, param, value):
    run = klayout(CASES / "place_one.py", cell="mos_strip", param=param, value=value, out=tmp_path / "one.gds")
    assert run.returncode != 0
    assert f"parameter {param}" in run.stderr


def test_tap_below_two_sites(tmp_path):
    run = klayout(CASES / "place_one.py", cell="tap", param="width", value="1", out=tmp_path / "one.gds")
    assert run.returncode != 0, run.stdout + run.stderr
    assert "parameter width" in run.stderr


def test_assemble_unknown_cell(tmp_path):
    run = klayout(REPO / "klayout" / "assemble.py", cells="NOPE_X1", out=tmp_path)
    assert run.returncode != 0
    assert "NOPE_X1" in run.stderr
    assert not list(tmp_path.glob("*.gds"))


def test_narrow_pmos_strip_with_its_nwell(tmp_path):
    out = tmp_path / "strip.gds"
    run = klayout(CASES / "strip_place.py", values='{"type": "pmos", "w": "0.15u"}', out=out)
    assert run.returncode == 0, run.stdout + run.stderr

    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    found = {name: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
             for name, layer in (("Activ", (1, 0)), ("Cont", (6, 0)), ("NWell", (31, 0)))}
    assert found["Cont"].count() == 2
    assert found["NWell"].count() == 1
    assert (found["Activ"].sized(310) - found["NWell"]).is_empty()


# cells with a fixed netlist, drawn by their class

def test_assemble_draws_fixed_cells_by_class(tmp_path):
    run = klayout(REPO / "klayout" / "assemble.py", cells="FILL_X2,TAP_X3", out=tmp_path, table=CASES / "cells_fixed.toml")
    assert run.returncode == 0, run.stdout + run.stderr
    for name, sites, drawn in (("FILL_X2", 2, (31, 0)), ("TAP_X3", 3, (6, 0))):
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        cell = layout.top_cell()
        boundary = cell.dbbox_per_layer(layout.layer(189, 4))
        assert cell.name == name and round(boundary.width(), 3) == round(sites * 0.48, 3)
        assert not db.Region(cell.begin_shapes_rec(layout.layer(*drawn))).is_empty(), f"{name} has nothing on {drawn}"
    # Cont is drawn in the tap only
    fill = db.Layout()
    fill.read(str(tmp_path / "FILL_X2.gds"))
    assert db.Region(fill.top_cell().begin_shapes_rec(fill.layer(6, 0))).is_empty()


def test_assemble_refuses_a_fixed_class_it_cannot_draw(tmp_path):
    run = klayout(REPO / "klayout" / "assemble.py", cells="DECAP_X2", out=tmp_path, table=CASES / "cells_fixed.toml")
    assert run.returncode != 0, run.stdout + run.stderr
    assert "cell DECAP_X2 has a fixed netlist and class 'CORE DECAP'" in run.stderr
    assert not (tmp_path / "DECAP_X2.gds").exists()


def test_assemble_refuses_a_fixed_cell_without_class(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text((CASES / "cells_fixed.toml").read_text().replace('class = "CORE SPACER"\n', ""))
    run = klayout(REPO / "klayout" / "assemble.py", cells="FILL_X2", out=tmp_path, table=table)
    assert run.returncode != 0, run.stdout + run.stderr
    assert "cell FILL_X2 has neither a function nor, for a fixed netlist, a class" in run.stderr
    assert not (tmp_path / "FILL_X2.gds").exists()


# parameters at their limits, refused before anything is drawn or searched

FUNCTION = "Y = !(A & B)"
NAND12 = "Y = !(A & B & C & D & E & F & G & H & I & J & K & L)"
STRIP = {"type": "nmos", "gates": "A", "nets": "VSS,Y", "w": "0.74u", "l": "0.13u"}
STEPS = ("tap_shapes", "boxes_to_cell", "layout_cell", "narrowest")


class Planned(Exception):
    """Raised in place of the planner, to show that a gate's parameters got past every check."""


@pytest.fixture(scope="module")
def library():
    return laneslice_pcells.register()


@pytest.fixture
def steps(monkeypatch):
    """Names of the drawing and search steps that ran, in order."""
    ran = []

    def watch(module, name):
        real = getattr(module, name)

        def call(*arguments, **options):
            ran.append(name)
            return real(*arguments, **options)

        monkeypatch.setattr(module, name, call)

    for name in STEPS:
        watch(laneslice_pcells, name)
    watch(planner, "plan_cell")
    watch(euler, "best")
    return ran


@pytest.fixture
def unplanned(monkeypatch):
    def stop(name, *_):
        raise Planned(f"cell {name} reached the planner")

    monkeypatch.setattr(planner, "plan_cell", stop)


def fresh():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def shapes(layout, cell):
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


def refused(capfd, name, parameters):
    """The message of place(), after create_cell has reported the same one and left its cell empty."""
    with pytest.raises(LayoutError) as error:
        laneslice_pcells.place(fresh(), name, parameters)
    capfd.readouterr()
    layout = fresh()
    cell = layout.create_cell(name, laneslice_pcells.LIBRARY, parameters)
    reported = capfd.readouterr().err
    assert f"ERROR: LayoutError: {error.value} in PCellDeclaration.produce" in reported, reported
    assert shapes(layout, cell) == 0
    return str(error.value)


def planned(capfd, parameters):
    """Both ways of placing a gate reach the planner, which stands for every step after the checks."""
    with pytest.raises(Planned):
        laneslice_pcells.place(fresh(), "gate", parameters)
    capfd.readouterr()
    fresh().create_cell("gate", laneslice_pcells.LIBRARY, parameters)
    reported = capfd.readouterr().err
    assert "ERROR: Planned: cell GATE reached the planner" in reported, reported


# tap width

@pytest.mark.parametrize("width, words", [
    ("73", ["parameter width = 73 sites", "above the 72 sites"]),
    ("1000000", ["parameter width = 1000000 sites", "above the 72 sites"]),
    ("1", ["parameter width = 1 sites", "below the tap's 2"]),
    ("²", ["parameter width = '²' is no whole number of sites"]),
])
def test_tap_width_out_of_range(library, steps, capfd, width, words):
    message = refused(capfd, "tap", {"width": width})
    for word in words:
        assert word in message
    assert steps == []


@pytest.mark.parametrize("width", ["72", "2"])
def test_tap_width_in_range(library, capfd, width):
    layout = fresh()
    cells = [laneslice_pcells.place(layout, "tap", {"width": width}),
             layout.create_cell("tap", laneslice_pcells.LIBRARY, {"width": width})]
    for cell in cells:
        assert round(cell.dbbox_per_layer(layout.layer(189, 4)).width(), 3) == round(int(width) * 0.48, 3)
    assert "ERROR" not in capfd.readouterr().err


# reference widths

@pytest.mark.parametrize("parameters, words", [
    ({"function": "Y = !A", "wn_ref": "39.005u", "wp_ref": "48u"},
     ["parameter wn_ref = 39.005 um is above 39 um", "gate of 28 sites", "25 fingers"]),
    ({"function": "Y = !A", "wn_ref": "39u", "wp_ref": "48.005u"}, ["parameter wp_ref = 48.005 um is above 48 um", "25 fingers"]),
    ({"function": FUNCTION, "wp_ref": "1e6"}, ["parameter wp_ref = 1e+06 um is above 48 um"]),
    ({"function": FUNCTION, "wn_ref": "10u", "wp_ref": "10u"},
     ["parameter wn_ref = 10 um folds the function", "26 fingers", "more than the 28 sites", "wn_ref can be at most 9.36 um"]),
    ({"function": FUNCTION, "wn_ref": "9.365u", "wp_ref": "2u"}, ["parameter wn_ref = 9.365 um", "at most 9.36 um"]),
    ({"function": FUNCTION, "wn_ref": "1u", "wp_ref": "23.045u"}, ["parameter wp_ref = 23.045 um", "at most 23.04 um"]),
    ({"cell": "NAND4", "wn_ref": "0.395u"}, ["parameter wn_ref = 0.395 um folds cell NAND4", "6 sites of NAND4", "at most 0.39 um"]),
])
def test_reference_width_too_wide(library, steps, capfd, parameters, words):
    message = refused(capfd, "gate", parameters)
    for word in words:
        assert word in message
    assert steps == []


@pytest.mark.parametrize("parameters", [
    {"function": "Y = !A", "wn_ref": "39u", "wp_ref": "48u"},
    {"function": FUNCTION, "wn_ref": "9.36u", "wp_ref": "2u"},
    {"function": FUNCTION, "wn_ref": "1u", "wp_ref": "23.04u"},
])
def test_reference_width_at_its_limit(library, unplanned, capfd, parameters):
    planned(capfd, parameters)


def test_table_cell_at_its_width_limit(library, steps, capfd):
    found, sites, _ = laneslice_pcells.gate_parameters({"cell": "NAND4", "wn_ref": "0.39u"})
    assert sites == 6 and steps[:2] == ["plan_cell", "best"]


# one plan and drawing for place() and the produce() that follows it

def test_gate_is_planned_once(library, steps, capfd, monkeypatch):
    monkeypatch.setattr(laneslice_pcells, "_last_gate", [None, None])
    parameters = {"function": FUNCTION, "wn_ref": "0.37u", "wp_ref": "0.56u"}
    layout = fresh()
    cell = laneslice_pcells.place(layout, "gate", parameters)
    assert shapes(layout, cell) > 0 and "ERROR" not in capfd.readouterr().err
    assert steps.count("plan_cell") == 1 and steps.count("narrowest") == 1

    # other parameters, or the same over another template, are planned again
    laneslice_pcells.place(layout, "gate", parameters | {"wp_ref": "0.6u"})
    assert steps.count("plan_cell") == 2
    rules, template = laneslice_pcells.tech()
    monkeypatch.setitem(laneslice_pcells.geometry._loaded, "template", template | {"unused.entry": 1.0})
    laneslice_pcells.place(fresh(), "gate", parameters | {"wp_ref": "0.6u"})
    assert steps.count("plan_cell") == 3


def test_gate_refused_after_planning_is_planned_once(library, steps, capfd, monkeypatch):
    monkeypatch.setattr(laneslice_pcells, "_last_gate", [None, None])

    def unwired(plan, sites):
        raise LayoutError(f"{plan['cell']}: no wiring at {sites} sites")

    monkeypatch.setattr(laneslice_pcells.gate, "layout_cell", unwired)
    message = refused(capfd, "gate", {"function": FUNCTION, "wn_ref": "0.37u", "wp_ref": "0.56u"})
    assert "at 4 sites, the least that holds its strips, no wiring at 4 sites" in message
    assert steps.count("plan_cell") == 1 and steps.count("narrowest") == 1


def test_widest_inverter_is_drawn():
    # 25 fingers on each strip fill the 28 sites of the widest gate
    found, sites, (width, _, _) = laneslice_pcells.gate_parameters({"function": "Y = !A", "wn_ref": "39u", "wp_ref": "48u"})
    assert sites == laneslice_pcells.MOST_SITES
    assert [len(run["gates"]) for run in found["stages"][0]["nmos"]["runs"]] == [25]


@pytest.mark.parametrize("parameters, words", [
    ({"function": FUNCTION, "wn_ref": "0.005u"}, ["parameter wn_ref = 0.005 um is below Act.a (0.15 um)"]),
    ({"function": FUNCTION, "wn_ref": "0.145u"}, ["parameter wn_ref = 0.145 um is below Act.a (0.15 um)"]),
    ({"function": FUNCTION, "wp_ref": "0.145u"}, ["parameter wp_ref = 0.145 um is below Act.a (0.15 um)"]),
    ({"function": "Y = !A", "wn_ref": "15.6u"},
     ["parameter wn_ref = 15.6 um and wp_ref = 1.115 um (INV_X1's) fold gate A into 10 fingers", "pmos fingers 0.1115 um wide",
      "raise wp_ref or lower wn_ref"]),
    ({"function": "Y = !A", "wn_ref": "15.6u", "wp_ref": "1.495u"}, ["pmos fingers 0.1495 um wide, below Act.a (0.15 um)"]),
])
def test_reference_width_too_narrow(library, steps, capfd, parameters, words):
    message = refused(capfd, "gate", parameters)
    for word in words:
        assert word in message
    assert "parameter w " not in message
    assert steps == []


@pytest.mark.parametrize("parameters", [
    {"function": FUNCTION, "wn_ref": "0.15u"},
    {"function": FUNCTION, "wp_ref": "0.15u"},
    {"function": "Y = !A", "wn_ref": "15.6u", "wp_ref": "1.5u"},
])
def test_reference_width_at_its_lower_limit(library, unplanned, capfd, parameters):
    planned(capfd, parameters)


# functions

@pytest.mark.parametrize("function, words", [
    (NAND12, ["479001600 orders", "more than the 720 that are searched", "has 12 operands and one chain can have at most 6"]),
    ("Y = !(A & B & C & D & E & F & G)", ["5040 orders", "(A & B & C & D & E & F & G) has 7 operands", "at most 6"]),
    ("Y = !((A | B | C | D | E | F) & G)", ["1440 orders", "its chains of 6 and 2 operands multiply"]),
    ("Y = !((A | B | C | D | E) & F & G & H)", ["2880 orders", "its chains of 5 and 4 operands multiply"]),
    ("Y = !((A' & B' | C' & D') & (E' & F' | G' & H) | I' & J)",
     ["has 18 gates in its strips", "at least 29 sites at one finger each", "the 28 sites"]),
])
def test_function_past_the_search(library, steps, capfd, function, words):
    message = refused(capfd, "gate", {"function": function, "wn_ref": "0.15u", "wp_ref": "0.3u"})
    assert message.startswith(f"parameter function = {function!r}")
    for word in words:
        assert word in message
    assert steps == []


@pytest.mark.parametrize("function", [
    "Y = !(A & B & C & D & E & F)",
    "Y = !((A | B | C | D | E) & F & G)",
    "Y = !(A' & B' & C' & D)",
    "Y = !(A' & B' & C' & D' & E)",
    "Y = !((A' & B' | C' & D') & (E' & F' | G' & H) | I')",
])
def test_function_within_the_search(library, unplanned, capfd, function):
    planned(capfd, {"function": function, "wn_ref": "0.15u", "wp_ref": "0.3u"})


def test_planner_names_the_long_chain():
    pins = {name: "input" for name in "ABCDEFG"} | {"Y": "output"}
    entry = {"function": "Y = !(A & B & C & D & E & F & G)", "wn_ref": 0.15, "wp_ref": 0.3, "pins": pins}
    limits = planner.limits_of(REPO / "build" / "template.json")
    with pytest.raises(planner.PlanError, match=r"cell NAND7: the function has 5040 arrangements of its chains, more than the 720 "
                                                r"that are searched, because the chain \(A & B & C & D & E & F & G\) has 7 operands "
                                                r"and one chain can have at most 6$"):
        planner.plan_cell("NAND7", entry, {}, limits)


@pytest.mark.parametrize("function, reason", [
    ("Y = !(A & B & C & D & E & F & G)", None),
    ("Y = !(A & B & C & D & E & F & G & H)", "the chain (A & B & C & D & E & F & G & H) has 8 operands and one chain can have at most 7"),
])
def test_input_kept_first_leaves_a_chain_one_operand_more(function, reason):
    (stage,) = networks.stages(function)[2]
    assert networks.crowded(stage.tree, euler.MOST_ARRANGEMENTS, "A") == reason


@pytest.mark.parametrize("function", [
    "Y = !((A | B | C | D | E | F | G) & (H | I | J | K | L | M | N | O))",
    "Y = !((H | I | J | K | L | M | N | O) & (A | B | C | D | E | F | G))",
])
def test_the_longer_of_two_long_chains_is_named(function):
    (stage,) = networks.stages(function)[2]
    assert networks.crowded(stage.tree, euler.MOST_ARRANGEMENTS) == \
        "the chain (H | I | J | K | L | M | N | O) has 8 operands and one chain can have at most 6"


# strip devices

@pytest.mark.parametrize("kit, ours", [("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos")])
def test_strip_takes_the_kit_device_names(library, capfd, kit, ours):
    drawn = {}
    for kind in (kit, ours):
        layout = fresh()
        cells = [laneslice_pcells.place(layout, "mos_strip", STRIP | {"type": kind}),
                 layout.create_cell("mos_strip", laneslice_pcells.LIBRARY, STRIP | {"type": kind, "w": "0.8u"})]
        drawn[kind] = [sorted(f"{layout.get_info(index)} {shape}" for index in layout.layer_indexes() for shape in cell.shapes(index).each())
                       for cell in cells]
    assert "ERROR" not in capfd.readouterr().err
    assert drawn[kit] == drawn[ours] and all(drawn[kit])


@pytest.mark.parametrize("kind", ["sg13_hv_nmos", "nfet", "NMOS"])
def test_strip_refuses_other_devices(library, steps, capfd, kind):
    message = refused(capfd, "mos_strip", STRIP | {"type": kind})
    assert message == f"parameter type = {kind!r} is none of nmos, sg13_lv_nmos, pmos, sg13_lv_pmos"
    assert steps == []


# units

LENGTHS = {"mos_strip": ["w", "l", "cont_low", "cont_high", "poly_low", "poly_high"], "gate": ["wn_ref", "wp_ref"]}


@pytest.mark.parametrize("name", LENGTHS)
def test_length_descriptions_give_the_unit(library, name):
    declaration = library.layout().pcell_declaration(name)
    descriptions = {each.name: each.description for each in declaration.get_parameters()}
    for parameter in LENGTHS[name]:
        assert " in um" in descriptions[parameter], descriptions[parameter]


@pytest.mark.parametrize("name, parameters, words", [
    ("mos_strip", STRIP | {"w": "0.7x"}, ["parameter w = '0.7x' is no length in um"]),
    ("mos_strip", STRIP | {"w": "-0.74u"}, ["parameter w = '-0.74u' is no positive length in um"]),
    ("mos_strip", STRIP | {"w": "0.145u"}, ["parameter w = 0.145 um is below Act.a (0.15 um)"]),
    ("mos_strip", STRIP | {"l": "0.125u"}, ["parameter l = 0.125 um is below Gat.a (0.13 um)"]),
    ("mos_strip", STRIP | {"cont_low": "0.065u"}, ["parameter cont_low = 0.065 um is below Cnt.c (0.07 um)"]),
    ("mos_strip", STRIP | {"cont_high": "0.065u"}, ["parameter cont_high = 0.065 um is below Cnt.c (0.07 um)"]),
    ("mos_strip", STRIP | {"poly_low": "0.175u"}, ["parameter poly_low = 0.175 um is below Gat.c (0.18 um)"]),
    ("mos_strip", STRIP | {"poly_high": "0.175u"}, ["parameter poly_high = 0.175 um is below Gat.c (0.18 um)"]),
    ("mos_strip", STRIP | {"w": "1.565u"}, ["1.565 um finger", "nmos.finger_max (1.56 um)"]),
    ("mos_strip", STRIP | {"w": "0.7412u"}, ["0.005 um grid"]),
    ("gate", {"function": FUNCTION, "wn_ref": "wide"}, ["parameter wn_ref = 'wide' is no length in um"]),
    ("gate", {"function": FUNCTION, "wp_ref": "0"}, ["parameter wp_ref = '0' is no positive length in um"]),
])
def test_length_errors_give_the_unit(library, steps, capfd, name, parameters, words):
    message = refused(capfd, name, parameters)
    for word in words:
        assert word in message
    assert steps == []


@pytest.mark.parametrize("name, parameters", [
    ("mos_strip", STRIP | {"w": "0.15u", "l": "0.13u", "cont_low": "0.07u", "cont_high": "0.07u"}),
    ("mos_strip", STRIP | {"poly_low": "0.18u", "poly_high": "0.18u"}),
    ("mos_strip", STRIP | {"w": "1.56u"}),
])
def test_lengths_at_their_limits(library, capfd, name, parameters):
    layout = fresh()
    cells = [laneslice_pcells.place(layout, name, parameters), layout.create_cell(name, laneslice_pcells.LIBRARY, parameters)]
    assert all(shapes(layout, cell) > 0 for cell in cells)
    assert "ERROR" not in capfd.readouterr().err


def test_tap_limit_is_the_column_pitch():
    _, template = laneslice_pcells.tech()
    assert laneslice_pcells.MOST_TAP_SITES == template["tap.column_sites"]
