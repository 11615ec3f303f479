"""The laneslice PCell library: mos_strip, tap and gate, registered beside the kit's SG13_dev.

Parameters are strings, as in the kit. KLayout catches an error raised while a PCell is produced and leaves an
empty cell, so `place` reads every parameter first and raises LayoutError with the parameter's name; a script that
places cells through it stops on a garbled parameter.
"""

import json
import math
import re

import pya

from .geometry import (LayoutError, boxes_to_cell, build_folder, finger_width, label, length, names, rail_pins, strip_plan,
                       strip_shapes, tap_shapes, tech, unfold)
from .gate import layout_cell, most_fingers, narrowest, sites_for

LIBRARY = "laneslice"
MOST_FINGERS = 64
# a slice as wide as the pitch of the block's TAP columns (tap.column_sites) would leave no room for logic between them
MOST_TAP_SITES = 72
KINDS = {"nmos": "nmos", "sg13_lv_nmos": "nmos", "pmos": "pmos", "sg13_lv_pmos": "pmos"}


def _flag(text, name):
    word = str(text).strip().lower()
    if word not in ("0", "1", "yes", "no", "true", "false"):
        raise LayoutError(f"parameter {name} = {text!r} is neither yes nor no")
    return word in ("1", "yes", "true")


STRIP_DEFAULTS = {"type": "nmos", "gates": "A", "nets": "VSS,Y", "w": "0.74u", "l": "0.13u", "fingers": "", "contacts": "",
                  "cont_low": "", "cont_high": "", "poly_low": "", "poly_high": "", "implant": "yes", "well": "yes",
                  "align": "bottom"}
STRIP_PARAMETERS = {
    "type": "Device (nmos or sg13_lv_nmos, pmos or sg13_lv_pmos)", "gates": "Gate names in strip order",
    "nets": "Diffusion nets, one more than gates", "w": "Width in um, one for the strip or one for each gate",
    "l": "Length in um",
    "fingers": "Fingers of each gate (empty for one each)",
    "contacts": "Contacted diffusions (1 or 0 each, empty for all)",
    "cont_low": "Contact keep-out from the lower Activ edge in um (empty for Cnt.c)",
    "cont_high": "Contact keep-out from the upper Activ edge in um (empty for Cnt.c)",
    "poly_low": "Gate extension below the Activ in um (empty for Gat.c)",
    "poly_high": "Gate extension above the Activ in um (empty for Gat.c)",
    "implant": "Draw the pSD of a pmos strip (yes or no)",
    "well": "Draw the NWell of a pmos strip (yes or no)",
    "align": "Edge that the gates share when their widths differ (bottom or top)"}
TAP_DEFAULTS = {"width": "2"}
GATE_DEFAULTS = {"cell": "INV_X1", "function": "", "wn_ref": "", "wp_ref": ""}
GATE_PARAMETERS = {
    "cell": "Cell of the cell table (used while function is empty)",
    "function": "Cell function such as Y = !(A & B), which replaces cell",
    "wn_ref": "Reference inverter NMOS width in um (empty for the table's or INV_X1's)",
    "wp_ref": "Reference inverter PMOS width in um (empty for the table's or INV_X1's)"}
# AOI222 at twice the kit's widths (1.48/2.24 um) needs 28 sites for its strips
MOST_SITES = 28


def _counts(text, count):
    """Finger counts from a comma-separated string, one for each gate; empty gives one each."""
    if not str(text).strip():
        return [1] * count
    found = []
    for word in str(text).split(","):
        word = word.strip()
        try:
            value = float(word)
        except ValueError:
            raise LayoutError(f"parameter fingers = {text!r} holds {word!r}, which is no number") from None
        if not math.isfinite(value) or value != int(value):
            raise LayoutError(f"parameter fingers = {text!r} holds {word}, which is no whole number")
        if value > MOST_FINGERS:
            raise LayoutError(f"parameter fingers = {text!r} holds {word}, above the {MOST_FINGERS} fingers that a strip takes")
        if value < 1:
            raise LayoutError(f"parameter fingers = {text!r} holds {word}; a gate needs at least one finger")
        found.append(int(value))
    return found


def strip_parameters(values):
    """The plan, gate extensions and layer choices (implant, well) of a strip from its string parameters.

    Each gate's fingers are equal and on the grid, so the drawn total can differ from w. The plan's drawn entry
    gives the total of each gate, and the cell's description shows it.
    """
    unknown = sorted(set(values) - set(STRIP_DEFAULTS))
    if unknown:
        raise LayoutError(f"mos_strip has no parameter {unknown[0]}")
    values = STRIP_DEFAULTS | dict(values)
    kind = KINDS.get(str(values["type"]).strip())
    if kind is None:
        raise LayoutError(f"parameter type = {values['type']!r} is none of {', '.join(KINDS)}")
    gates = names(values["gates"], "gates")
    nets = names(values["nets"], "nets")
    widths = [length(word, "w") for word in str(values["w"]).split(",")]
    if len(widths) == 1:
        widths *= len(gates)
    if len(widths) != len(gates):
        raise LayoutError(f"parameter w has {len(widths)} widths for {len(gates)} gates")
    if len(nets) != len(gates) + 1:
        raise LayoutError(f"parameter nets has {len(nets)} names for {len(gates)} gates; it needs {len(gates) + 1}")
    fingers = _counts(values["fingers"], len(gates))
    if len(fingers) != len(gates):
        raise LayoutError(f"parameter fingers has {len(fingers)} counts for {len(gates)} gates")
    drawn = [round(count * finger_width(w, count), 6) for w, count in zip(widths, fingers)]
    gates, nets, widths = unfold(gates, nets, widths, fingers)
    _, template = tech()
    most = template.get(f"{kind}.finger_max")
    if most is not None and max(widths) > most + 1e-9:
        raise LayoutError(f"parameter fingers gives a {max(widths)} um finger, above the template's {kind}.finger_max ({most} um); "
                          "raise fingers or lower w")
    contacts = None
    if str(values.get("contacts", "")).strip():
        marks = [word.strip() for word in str(values["contacts"]).split(",")]
        if any(mark not in ("0", "1") for mark in marks):
            raise LayoutError(f"parameter contacts = {values['contacts']!r} is not a comma-separated list of 0 and 1")
        contacts = [mark == "1" for mark in marks]
    keep = {key: length(values[key], key) for key in ("cont_low", "cont_high") if str(values[key]).strip()}
    plan = strip_plan(kind, gates, nets, widths, length(values["l"], "l"), contacts, align=str(values["align"]).strip(), **keep)
    extensions = {key: length(values[key], key) for key in ("poly_low", "poly_high") if str(values[key]).strip()}
    plan["drawn"] = drawn
    options = {"implant": _flag(values["implant"], "implant"), "well": _flag(values["well"], "well")}
    strip_shapes(plan, **options, **extensions)
    return plan, extensions, options


def tap_parameters(values):
    """The tap's width in sites from its string parameters."""
    unknown = sorted(set(values) - set(TAP_DEFAULTS))
    if unknown:
        raise LayoutError(f"tap has no parameter {unknown[0]}")
    word = str((TAP_DEFAULTS | dict(values))["width"]).strip()
    if not re.fullmatch(r"[0-9]+", word):
        raise LayoutError(f"parameter width = {word!r} is no whole number of sites")
    sites = int(word)
    _, template = tech()
    if sites < template["tap.sites"]:
        raise LayoutError(f"parameter width = {sites} sites is below the tap's {template['tap.sites']} (tap.sites)")
    if sites > MOST_TAP_SITES:
        raise LayoutError(f"parameter width = {sites} sites is above the {MOST_TAP_SITES} sites that a tap slice can have")
    tap_shapes(sites)
    return sites


def _planner():
    """The planner's modules, which need the repository on sys.path and the packages of its .venv."""
    try:
        from laneslice import euler, networks, plan, table
    except ImportError as error:
        if getattr(error, "name", None) == "laneslice":
            raise LayoutError("the gate PCell cannot import the planner (laneslice); register the library through "
                              "klayout/pymacros/laneslice.lym, which puts the repository root on sys.path") from None
        raise LayoutError(f"the gate PCell cannot import the planner ({error}); run make setup to make the repository's .venv, "
                          "then restart KLayout") from None
    return euler, networks, plan, table


def _reference(text, key, kind):
    """A reference width in um, no narrower than a device and no wider than a gate of MOST_SITES holds as an inverter."""
    rules, template = tech()
    width = length(text, key)
    if width < rules["Act.a"] - 1e-9:
        raise LayoutError(f"parameter {key} = {width:g} um is below Act.a ({rules['Act.a']} um), the narrowest that the "
                          f"reference inverter's {kind} can be")
    fingers = most_fingers(MOST_SITES)
    widest = round(fingers * template[f"{kind}.finger_max"], 6)
    if width > widest + 1e-9:
        raise LayoutError(f"parameter {key} = {width:g} um is above {widest:g} um, the widest {kind} that a gate of "
                          f"{MOST_SITES} sites holds ({fingers} fingers of {kind}.finger_max)")
    return width


def _folded(networks, stages, wn, wp, limits):
    """[(sizes, folds, gates in the strips)] of each stage, folded as the planner folds it."""
    found = []
    for stage in stages:
        sizes = networks.widths(stage.tree, wn, wp)
        folds = networks.fingers(stage.tree, sizes, limits["nmos"], limits["pmos"])
        found.append((sizes, folds, sum(folds[signal] for signal in networks.occurrences(stage.tree).values())))
    return found


def _widest(networks, stages, key, limits, sites, scale):
    """The widest reference width in um for key whose own folding alone leaves the strips within sites, or 0."""
    network, kind = {"wn_ref": ("pdn", "nmos"), "wp_ref": ("pun", "pmos")}[key]
    alone = {"nmos": math.inf, "pmos": math.inf} | {kind: limits[kind]}
    depths = {depth for stage in stages for depth in networks.depths(stage.tree, network).values()}
    # a device takes one more finger just past k finger limits over its depth, so the widest width is one of those steps
    steps = sorted({limits[kind] * k / depth for depth in depths for k in range(1, most_fingers(sites) + 1)}, reverse=True)
    for step in steps:
        width = math.floor(step / scale / 0.005 + 1e-6) * 0.005
        if sites_for([count for *_, count in _folded(networks, stages, width * scale, width * scale, alone)]) <= sites:
            return round(width, 6)
    return 0.0


def _check_folding(networks, stages, widths, limits, sites, room, subject, thing, drive):
    """Refuse reference widths whose fingers a cell of sites cannot hold, or that leave a finger below Act.a.

    widths holds (um, how the message names it) for wn_ref and wp_ref.
    """
    rules, _ = tech()
    (wn, said_n), (wp, said_p) = widths["wn_ref"], widths["wp_ref"]
    said = {"wn_ref": said_n, "wp_ref": said_p}
    wn, wp = wn * drive, wp * drive

    # gates in the strips
    folded = _folded(networks, stages, wn, wp, limits)
    counts = [count for *_, count in folded]
    if sites_for(counts) > sites:
        unfolded = [count for *_, count in _folded(networks, stages, wn, wp, {"nmos": math.inf, "pmos": math.inf})]
        if sites_for(unfolded) > sites:
            raise LayoutError(f"{subject} has {sum(unfolded)} gates in its strips, which take at least {sites_for(unfolded)} "
                              f"sites at one finger each, more than {room}")
        blamed = []
        for key, kind in (("wn_ref", "nmos"), ("wp_ref", "pmos")):
            alone = {"nmos": math.inf, "pmos": math.inf} | {kind: limits[kind]}
            if sites_for([count for *_, count in _folded(networks, stages, wn, wp, alone)]) > sites:
                blamed.append(key)
        if not blamed:
            raise LayoutError(f"{said['wn_ref']} and {said['wp_ref']} fold {thing} into {sum(counts)} fingers, which take at "
                              f"least {sites_for(counts)} sites, more than {room}; lower either")
        key = blamed[0]
        widest = _widest(networks, stages, key, limits, sites, drive)
        if widest < rules["Act.a"] - 1e-9:
            raise LayoutError(f"{subject} folds into fingers that take more than {room} at any {key} from Act.a "
                              f"({rules['Act.a']} um) up")
        raise LayoutError(f"{said[key]} folds {thing} into {sum(counts)} fingers, which take at least {sites_for(counts)} sites, "
                          f"more than {room}; {key} can be at most {widest:g} um here")

    # fingers that the other network folds
    for stage, (sizes, folds, _) in zip(stages, folded):
        for path, signal in networks.occurrences(stage.tree).items():
            for at, (key, other, kind) in enumerate((("wn_ref", "wp_ref", "nmos"), ("wp_ref", "wn_ref", "pmos"))):
                finger = round(sizes[path][at] / folds[signal], 6)
                if finger < rules["Act.a"] - 1e-9:
                    raise LayoutError(f"{said['wn_ref']} and {said['wp_ref']} fold gate {signal} into {folds[signal]} fingers, "
                                      f"which leaves its {kind} fingers {finger:g} um wide, below Act.a ({rules['Act.a']} um); "
                                      f"raise {key} or lower {other}")


# the last gate made, as (key, result or the message of its LayoutError)
_last_gate = [None, None]


def gate_parameters(values):
    """(plan, sites, (width, shapes, labels)) of a gate from its string parameters.

    Every limit of the parameters is checked before the planner searches for a gate order, since the search and
    the drawing can take long and fail far from the parameter that caused it. The last result is kept, so that
    place() and the produce() that follows it plan and draw the gate once.
    """
    unknown = sorted(set(values) - set(GATE_DEFAULTS))
    if unknown:
        raise LayoutError(f"gate has no parameter {unknown[0]}")
    values = GATE_DEFAULTS | dict(values)
    euler, networks, planner, cell_table = _planner()
    try:
        table = planner.read_table()
        limits = planner.limits_of(build_folder() / "template.json")
    except planner.PlanError as error:
        raise LayoutError(str(error)) from None

    # the same parameters over the same table, template and rules give the same gate
    key = json.dumps([{name: str(value) for name, value in values.items()}, table, limits, tech(), MOST_SITES],
                     sort_keys=True, default=str)
    if _last_gate[0] == key:
        if isinstance(_last_gate[1], str):
            raise LayoutError(_last_gate[1])
        return _last_gate[1]
    try:
        found = _gate(values, euler, networks, planner, cell_table, table, limits)
    except LayoutError as error:
        _last_gate[:] = [key, str(error)]
        raise
    _last_gate[:] = [key, found]
    return found


def _gate(values, euler, networks, planner, cell_table, table, limits):
    """The checks, the plan and the drawing of gate_parameters."""
    # a table cell, or a cell made from the function with its pins in literal order
    function, cell = str(values["function"]).strip(), str(values["cell"]).strip()
    if function:
        try:
            output, inputs, stages = networks.stages(function)
        except ValueError as error:
            raise LayoutError(f"parameter function = {function!r}: {error}") from None
        name, entry, sites = "GATE", {"function": function, "pins": {pin: "input" for pin in inputs} | {output: "output"}}, None
        subject, thing = f"parameter function = {function!r}", f"the function {function!r}"
        room = f"the {MOST_SITES} sites that a gate can have"
    elif not cell:
        raise LayoutError("parameter cell is empty and so is parameter function; give one of them")
    elif cell not in table:
        raise LayoutError(f"parameter cell = {cell!r} is not in the cell table")
    elif cell_table.constant(table[cell]):
        raise LayoutError(f"parameter cell = {cell!r} is drawn from its committed netlist by klayout/assemble.py, and "
                          "has no gate plan")
    elif cell_table.fixed(table[cell]):
        raise LayoutError(f"parameter cell = {cell!r} has a fixed netlist and no gate plan; place its own PCell")
    else:
        name, entry, sites = cell, dict(table[cell]), table[cell].get("sites")
        subject = thing = f"cell {cell}"
        room = f"the {sites} sites of {cell} in the cell table" if sites else f"the {MOST_SITES} sites that a gate can have"
        try:
            _, _, stages = networks.stages(entry.get("function", ""))
        except ValueError as error:
            raise LayoutError(f"cell {cell}: function {entry.get('function', '')!r}: {error}") from None

    # limits of the widths and of the function, before the search
    widths = {}
    for key, kind in (("wn_ref", "nmos"), ("wp_ref", "pmos")):
        if str(values[key]).strip():
            entry[key] = _reference(values[key], key, kind)
            widths[key] = (entry[key], f"parameter {key} = {entry[key]:g} um")
        else:
            origin = entry if key in entry else table.get(planner.REFERENCE, {})
            width = origin.get(key)
            if isinstance(width, (int, float)) and not isinstance(width, bool) and width > 0:
                widths[key] = (width, f"{key} = {width:g} um ({name if origin is entry else planner.REFERENCE}'s)")
    if function:
        for stage in stages:
            if reason := networks.crowded(stage.tree, euler.MOST_ARRANGEMENTS):
                raise LayoutError(f"parameter function = {function!r} has {networks.arrangement_count(stage.tree)} orders of "
                                  f"its chains, more than the {euler.MOST_ARRANGEMENTS} that are searched, because {reason}")
    # a width that the table lacks or garbles is the planner's to report
    if len(widths) == 2:
        _check_folding(networks, stages, widths, limits, sites or MOST_SITES, room, subject, thing, planner.drive(name))

    try:
        found = planner.plan_cell(name, entry, table, limits)
    except planner.PlanError as error:
        raise LayoutError(str(error)) from None

    if sites is not None:
        return found, sites, layout_cell(found, sites)

    # the narrowest cell that the gate assembly can draw
    try:
        sites, drawn = narrowest(found, MOST_SITES)
    except LayoutError as error:
        raise LayoutError(f"{subject} gives no cell: {error}") from None
    return found, sites, drawn


class MosStrip(pya.PCellDeclarationHelper):
    """One diffusion strip of series or parallel sg13_lv_nmos or sg13_lv_pmos, with straight gates."""

    def __init__(self):
        super().__init__()
        for name, description in STRIP_PARAMETERS.items():
            self.param(name, self.TypeString, description, default=STRIP_DEFAULTS[name])

    def display_text_impl(self):
        text = f"mos_strip({self.type} {self.gates} w={self.w}{' fingers=' + self.fingers if self.fingers else ''}"
        try:
            plan = strip_parameters({key: getattr(self, key) for key in STRIP_DEFAULTS})[0]
        except LayoutError as error:
            return f"{text}, {error})"
        return f"{text}, drawn {','.join(f'{total:g}u' for total in plan['drawn'])})"

    def produce_impl(self):
        plan, extensions, options = strip_parameters({key: getattr(self, key) for key in STRIP_DEFAULTS})
        boxes_to_cell(self.cell, self.layout, strip_shapes(plan, **options, **extensions))


class Tap(pya.PCellDeclarationHelper):
    """The tap slice: ntap in the NWell, ptap in the substrate, Metal3 and Metal4 straps for VNW and VSUB, rails passing through."""

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeString, f"Width in sites (tap.sites to {MOST_TAP_SITES})", default=TAP_DEFAULTS["width"])

    def display_text_impl(self):
        return f"tap({self.width} sites)"

    def produce_impl(self):
        _, template = tech()
        width, shapes, straps = tap_shapes(tap_parameters({"width": self.width}))
        boxes_to_cell(self.cell, self.layout, shapes)
        height = template["cell.height"]
        for net, (x, y) in straps.items():
            half = template["tap.strap_width"] / 2
            end = template["tap.strap_end"]
            boxes_to_cell(self.cell, self.layout, {"Metal3.pin": [(x - half, end, x + half, height - end)]})
            label(self.cell, self.layout, "Metal3.label", net, x, y)
        rail_pins(self.cell, self.layout, width)


class Gate(pya.PCellDeclaration):
    """A logic cell, planned from the cell table or a function and drawn by the gate assembly as make gds draws it.

    It is declared on PCellDeclaration itself, because PCellDeclarationHelper keeps the cell being produced in an
    attribute named cell, which the parameter of that name would overwrite.
    """

    def get_parameters(self):
        found = []
        for name, description in GATE_PARAMETERS.items():
            declaration = pya.PCellParameterDeclaration(name, pya.PCellParameterDeclaration.TypeString, description)
            declaration.default = GATE_DEFAULTS[name]
            found.append(declaration)
        return found

    def get_layers(self, parameters):
        return []

    def display_text(self, parameters):
        values = dict(zip(GATE_PARAMETERS, parameters))
        return f"gate({values['function'] or values['cell']})"

    def produce(self, layout, layers, parameters, cell):
        _, _, (width, shapes, labels) = gate_parameters(dict(zip(GATE_PARAMETERS, parameters)))
        boxes_to_cell(cell, layout, shapes)
        for layer, text, x, y in labels:
            label(cell, layout, layer, text, x, y)
        rail_pins(cell, layout, width)


class Library(pya.Library):
    def __init__(self):
        super().__init__()
        self.description = "laneslice primitives"
        self.technology = "sg13g2"
        self.layout().register_pcell("mos_strip", MosStrip())
        self.layout().register_pcell("tap", Tap())
        self.layout().register_pcell("gate", Gate())
        self.register(LIBRARY)


def register():
    return Library()


def place(layout, name, parameters):
    """Place a laneslice PCell variant, reading its parameters first so that a garbled one stops the caller."""
    checks = {"mos_strip": strip_parameters, "tap": tap_parameters, "gate": gate_parameters}
    if name not in checks:
        raise LayoutError(f"the laneslice library has no PCell {name}")
    checks[name](parameters)
    library = pya.Library.library_by_name(LIBRARY, layout.technology_name)
    if library is None:
        raise LayoutError("the laneslice PCell library is not registered; put the repository's klayout folder on KLAYOUT_PATH")
    return layout.create_cell(name, LIBRARY, parameters)
