"""The laneslice PCell library: mos_strip and tap, registered beside the kit's SG13_dev.

Parameters are strings, as in the kit. KLayout catches an error raised while a PCell is produced and leaves an
empty cell, so `place` reads every parameter first and raises LayoutError with the parameter's name; a script that
places cells through it stops on a garbled parameter.
"""

import pya

from .geometry import LayoutError, boxes_to_cell, label, length, names, rail_pins, strip_plan, strip_shapes, tap_shapes, tech

LIBRARY = "laneslice"


def _flag(text, name):
    word = str(text).strip().lower()
    if word not in ("0", "1", "yes", "no", "true", "false"):
        raise LayoutError(f"parameter {name} = {text!r} is neither yes nor no")
    return word in ("1", "yes", "true")


STRIP_DEFAULTS = {"type": "nmos", "gates": "A", "nets": "VSS,Y", "w": "0.74u", "l": "0.13u", "contacts": "",
                  "cont_low": "", "cont_high": "", "poly_low": "", "poly_high": "", "implant": "yes"}
STRIP_PARAMETERS = {
    "type": "Device type (nmos or pmos)", "gates": "Gate names in strip order",
    "nets": "Diffusion nets, one more than gates", "w": "Width", "l": "Length",
    "contacts": "Contacted diffusions (1 or 0 each, empty for all)",
    "cont_low": "Contact keep-out from the lower Activ edge (empty for Cnt.c)",
    "cont_high": "Contact keep-out from the upper Activ edge (empty for Cnt.c)",
    "poly_low": "Gate extension below the Activ (empty for Gat.c)",
    "poly_high": "Gate extension above the Activ (empty for Gat.c)",
    "implant": "Draw the pSD of a pmos strip (yes or no)"}
TAP_DEFAULTS = {"width": "2"}


def strip_parameters(values):
    """The plan, gate extensions and implant choice of a strip from its string parameters."""
    unknown = sorted(set(values) - set(STRIP_DEFAULTS))
    if unknown:
        raise LayoutError(f"mos_strip has no parameter {unknown[0]}")
    values = STRIP_DEFAULTS | dict(values)
    gates = names(values["gates"], "gates")
    nets = names(values["nets"], "nets")
    contacts = None
    if str(values.get("contacts", "")).strip():
        marks = [word.strip() for word in str(values["contacts"]).split(",")]
        if any(mark not in ("0", "1") for mark in marks):
            raise LayoutError(f"parameter contacts = {values['contacts']!r} is not a comma-separated list of 0 and 1")
        contacts = [mark == "1" for mark in marks]
    keep = {key: length(values[key], key) for key in ("cont_low", "cont_high") if str(values[key]).strip()}
    plan = strip_plan(str(values["type"]).strip(), gates, nets, length(values["w"], "w"), length(values["l"], "l"), contacts, **keep)
    extensions = {key: length(values[key], key) for key in ("poly_low", "poly_high") if str(values[key]).strip()}
    implant = _flag(values["implant"], "implant")
    strip_shapes(plan, implant=implant, **extensions)
    return plan, extensions, implant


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


class MosStrip(pya.PCellDeclarationHelper):
    """One diffusion strip of series or parallel sg13_lv_nmos or sg13_lv_pmos, with straight gates."""

    def __init__(self):
        super().__init__()
        for name, description in STRIP_PARAMETERS.items():
            self.param(name, self.TypeString, description, default=STRIP_DEFAULTS[name])

    def display_text_impl(self):
        return f"mos_strip({self.type} {self.gates} w={self.w})"

    def produce_impl(self):
        plan, extensions, implant = strip_parameters({key: getattr(self, key) for key in STRIP_DEFAULTS})
        boxes_to_cell(self.cell, self.layout, strip_shapes(plan, implant=implant, **extensions))


class Tap(pya.PCellDeclarationHelper):
    """The tap slice: ntap in the NWell, ptap in the substrate, Metal3 straps for VNW and VSUB, rails passing through."""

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
            boxes_to_cell(self.cell, self.layout, {"Metal3.pin": [(x - half, 0, x + half, height)]})
            label(self.cell, self.layout, "Metal3.label", net, x, y)
        rail_pins(self.cell, self.layout, width)


class Library(pya.Library):
    def __init__(self):
        super().__init__()
        self.description = "laneslice primitives"
        self.technology = "sg13g2"
        self.layout().register_pcell("mos_strip", MosStrip())
        self.layout().register_pcell("tap", Tap())
        self.register(LIBRARY)


def register():
    return Library()


def place(layout, name, parameters):
    """Place a laneslice PCell variant, reading its parameters first so that a garbled one stops the caller."""
    checks = {"mos_strip": strip_parameters, "tap": tap_parameters}
    if name not in checks:
        raise LayoutError(f"the laneslice library has no PCell {name}")
    checks[name](parameters)
    library = pya.Library.library_by_name(LIBRARY, layout.technology_name)
    if library is None:
        raise LayoutError("the laneslice PCell library is not registered; put the repository's klayout folder on KLAYOUT_PATH")
    return layout.create_cell(name, LIBRARY, parameters)
