"""The laneslice PCell library: mos_strip, tap and gate, registered beside the kit's SG13_dev.

Parameters are strings, as in the kit. KLayout catches an error raised while a PCell is produced and leaves an
empty cell, so `place` reads every parameter first and raises LayoutError with the parameter's name; a script that
places cells through it stops on a garbled parameter.
"""

import math

import pya

from .geometry import (LayoutError, boxes_to_cell, build_folder, finger_width, label, length, names, rail_pins, strip_plan,
                       strip_shapes, tap_shapes, tech, unfold)
from .gate import layout_cell, narrowest

LIBRARY = "laneslice"
MOST_FINGERS = 64


def _flag(text, name):
    word = str(text).strip().lower()
    if word not in ("0", "1", "yes", "no", "true", "false"):
        raise LayoutError(f"parameter {name} = {text!r} is neither yes nor no")
    return word in ("1", "yes", "true")


STRIP_DEFAULTS = {"type": "nmos", "gates": "A", "nets": "VSS,Y", "w": "0.74u", "l": "0.13u", "fingers": "", "contacts": "",
                  "cont_low": "", "cont_high": "", "poly_low": "", "poly_high": "", "implant": "yes", "well": "yes",
                  "align": "bottom"}
STRIP_PARAMETERS = {
    "type": "Device type (nmos or pmos)", "gates": "Gate names in strip order",
    "nets": "Diffusion nets, one more than gates", "w": "Width, one for the strip or one for each gate", "l": "Length",
    "fingers": "Fingers of each gate (empty for one each)",
    "contacts": "Contacted diffusions (1 or 0 each, empty for all)",
    "cont_low": "Contact keep-out from the lower Activ edge (empty for Cnt.c)",
    "cont_high": "Contact keep-out from the upper Activ edge (empty for Cnt.c)",
    "poly_low": "Gate extension below the Activ (empty for Gat.c)",
    "poly_high": "Gate extension above the Activ (empty for Gat.c)",
    "implant": "Draw the pSD of a pmos strip (yes or no)",
    "well": "Draw the NWell of a pmos strip (yes or no)",
    "align": "Edge that the gates share when their widths differ (bottom or top)"}
TAP_DEFAULTS = {"width": "2"}
GATE_DEFAULTS = {"cell": "INV_X1", "function": "", "wn_ref": "", "wp_ref": ""}
GATE_PARAMETERS = {
    "cell": "Cell of the cell table (used while function is empty)",
    "function": "Cell function such as Y = !(A & B), which replaces cell",
    "wn_ref": "Reference inverter NMOS width (empty for the table's or INV_X1's)",
    "wp_ref": "Reference inverter PMOS width (empty for the table's or INV_X1's)"}
MOST_SITES = 12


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
    kind = str(values["type"]).strip()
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
        raise LayoutError(f"parameter fingers gives a {max(widths)} um finger, above the template's {kind}.finger_max ({most}); "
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
    if not word.isdigit() or int(word) < 1:
        raise LayoutError(f"parameter width = {word!r} is no whole number of sites")
    tap_shapes(int(word))
    return int(word)


def _planner():
    """The planner's modules, which need the repository on sys.path and the packages of its .venv."""
    try:
        from laneslice import networks, plan, table
    except ImportError as error:
        if getattr(error, "name", None) == "laneslice":
            raise LayoutError("the gate PCell cannot import the planner (laneslice); register the library through "
                              "klayout/pymacros/laneslice.lym, which puts the repository root on sys.path") from None
        raise LayoutError(f"the gate PCell cannot import the planner ({error}); run make setup to make the repository's .venv, "
                          "then restart KLayout") from None
    return networks, plan, table


def gate_parameters(values):
    """(plan, sites, (width, shapes, labels)) of a gate from its string parameters."""
    unknown = sorted(set(values) - set(GATE_DEFAULTS))
    if unknown:
        raise LayoutError(f"gate has no parameter {unknown[0]}")
    values = GATE_DEFAULTS | dict(values)
    networks, planner, cell_table = _planner()
    try:
        table = planner.read_table()
        limits = planner.limits_of(build_folder() / "template.json")
    except planner.PlanError as error:
        raise LayoutError(str(error)) from None

    # a table cell, or a cell made from the function with its pins in literal order
    function, cell = str(values["function"]).strip(), str(values["cell"]).strip()
    if function:
        try:
            output, inputs, _ = networks.stages(function)
        except ValueError as error:
            raise LayoutError(f"parameter function = {function!r}: {error}") from None
        name, entry, sites = "GATE", {"function": function, "pins": {pin: "input" for pin in inputs} | {output: "output"}}, None
    elif not cell:
        raise LayoutError("parameter cell is empty and so is parameter function; give one of them")
    elif cell not in table:
        raise LayoutError(f"parameter cell = {cell!r} is not in the cell table")
    elif cell_table.fixed(table[cell]):
        raise LayoutError(f"parameter cell = {cell!r} has a fixed netlist and no gate plan; place its own PCell")
    else:
        name, entry, sites = cell, dict(table[cell]), table[cell].get("sites")
    for key in ("wn_ref", "wp_ref"):
        if str(values[key]).strip():
            entry[key] = length(values[key], key)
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
        given = f"parameter function = {function!r}" if function else f"parameter cell = {cell!r}"
        raise LayoutError(f"{given} gives no cell: {error}") from None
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
        self.param("width", self.TypeString, "Width in sites", default=TAP_DEFAULTS["width"])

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
