"""Design rules of IHP SG13G2 under the kit's own rule names, in um (areas in um²).

Each rule is taken from the PDKMaster technology of c4m-pdk-ihpsg13g2 where it holds a
constraint for it, and from the kit's KLayout rule table otherwise. The values of both
sources are kept on the result so that they can be compared.
"""

import fnmatch
import json
import math
import os
import sys
from collections.abc import Mapping
from pathlib import Path

PDKMASTER = "PDKMaster"
KIT_TABLE = "kit rule table"

# name, kit table key, meaning, PDKMaster constraint [part]
#
# The PDKMaster column names the left side of a constraint in tech.rules, optionally
# followed by the part to take: min or max of an asymmetric Enclosure, or the width or
# length threshold of a wide-metal spacing. The kit table has one set of keys (Mn_*, Vn_*)
# for Metal2 to Metal5 and Via2 to Via4, and no Mn_c1, so M2.c1 to M4.c1 are left out.
#
# NW.d, NW.e and pSD.d1 are taken from the kit table only. The c4m Activ carries values
# for them (min_substrate_enclosure, min_well_enclosure_same_type), but PDKMaster makes no
# constraint of either because that Activ has no n-type implant.
RULES = (
    ("grid", "grid", "manufacturing grid", "wafer.grid"),

    # NWell
    ("NW.a", "NW_a", "min. NWell width", "NWell.width"),
    ("NW.b", "NW_b", "min. NWell space or notch (same net)", "NWell.space"),
    ("NW.c", "NW_c", "min. NWell enclosure of P+Activ not inside ThickGateOx",
     "intersect(Activ,pSD).enclosed_by(NWell)"),
    ("NW.d", "NW_d", "min. NWell space to external N+Activ not inside ThickGateOx", None),
    ("NW.e", "NW_e", "min. NWell enclosure of an NWell tie in N+Activ not inside ThickGateOx",
     None),
    ("NW.f", "NW_f", "min. NWell space to a substrate tie in P+Activ not inside ThickGateOx",
     "space(NWell,Activ)"),

    # Activ
    ("Act.a", "Act_a", "min. Activ width", "Activ.width"),
    ("Act.b", "Act_b", "min. Activ space or notch", "Activ.space"),
    ("Act.c", "Act_c", "min. Activ drain/source extension past the gate",
     "Activ.extend_over(gate:lvmosgate)"),
    ("Act.d", "Act_d", "min. Activ area (um²)", "Activ.area"),

    # GatPoly
    ("Gat.a", "Gat_a", "min. GatPoly width", "GatPoly.width"),
    ("Gat.b", "Gat_b", "min. GatPoly space or notch", "GatPoly.space"),
    ("Gat.c", "Gat_c", "min. GatPoly extension past Activ (end cap)",
     "GatPoly__conn.extend_over(gate:lvmosgate)"),
    ("Gat.d", "Gat_d", "min. GatPoly space to Activ", "space(Activ,GatPoly)"),
    ("Gat.e", "Gat_e", "min. GatPoly area (um²)", "GatPoly.area"),

    # Cont
    ("Cnt.a", "Cnt_a", "Cont width (min. and max.)", "Cont.width"),
    ("Cnt.b", "Cnt_b", "min. Cont space", "Cont.space"),
    ("Cnt.c", "Cnt_c", "min. Activ enclosure of Cont", "Cont.enclosed_by(Activ)"),
    ("Cnt.d", "Cnt_d", "min. GatPoly enclosure of Cont", "Cont.enclosed_by(GatPoly)"),
    ("Cnt.e", "Cnt_e", "min. space of Cont on GatPoly to Activ", "space(Cont,Activ)"),
    ("Cnt.f", "Cnt_f", "min. space of Cont on Activ to GatPoly", "space(Cont,GatPoly)"),
    ("Cnt.g1", "Cnt_g1", "min. pSD space to Cont on nSD-Activ", None),
    ("Cnt.g2", "Cnt_g2", "min. pSD overlap of Cont on pSD-Activ", None),

    # pSD
    ("pSD.a", "pSD_a", "min. pSD width", "pSD.width"),
    ("pSD.b", "pSD_b", "min. pSD space or notch", "pSD.space"),
    ("pSD.c", "pSD_c", "min. pSD enclosure of P+Activ in NWell",
     "intersect(Activ,NWell).enclosed_by(pSD)"),
    ("pSD.c1", "pSD_c1", "min. pSD enclosure of P+Activ in PWell",
     "intersect(Activ,substrate:IHPSG13G2).enclosed_by(pSD)"),
    ("pSD.d", "pSD_d", "min. pSD space to unrelated N+Activ in PWell", "space(Activ,pSD)"),
    ("pSD.d1", "pSD_d1", "min. pSD space to N+Activ in NWell", None),
    ("pSD.i", "pSD_i", "min. pSD enclosure of a PFET gate not inside ThickGateOx",
     "gate:mosfet:sg13g2_lv_pmos.enclosed_by(pSD)"),
    ("pSD.j", "pSD_j", "min. pSD space to an NFET gate not inside ThickGateOx",
     "space(gate:mosfet:sg13g2_lv_nmos,pSD)"),

    # Metal1 and Via1
    ("M1.a", "M1_a", "min. Metal1 width", "Metal1.width"),
    ("M1.b", "M1_b", "min. Metal1 space or notch", "Metal1.space"),
    ("M1.c", "M1_c", "min. Metal1 enclosure of Cont", "Cont.enclosed_by(Metal1) min"),
    ("M1.c1", "M1_c1", "min. Metal1 endcap enclosure of Cont", "Cont.enclosed_by(Metal1) max"),
    ("M1.d", "M1_d", "min. Metal1 area (um²)", "Metal1.area"),
    ("M1.e", "M1_e", "min. Metal1 space next to a wide line with a long parallel run",
     "space(Metal1.parts_with(*),Metal1)"),
    ("M1.e.width", "M1_e_w", "Metal1 line width from which M1.e applies",
     "space(Metal1.parts_with(*),Metal1) width"),
    ("M1.e.length", "M1_e_cr", "Metal1 parallel run from which M1.e applies",
     "space(Metal1.parts_with(*),Metal1) length"),
    ("V1.a", "V1_a", "Via1 width (min. and max.)", "Via1.width"),
    ("V1.b", "V1_b", "min. Via1 space", "Via1.space"),
    ("V1.c", "V1_c", "min. Metal1 enclosure of Via1", "Via1.enclosed_by(Metal1) min"),
    ("V1.c1", "V1_c1", "min. Metal1 endcap enclosure of Via1", "Via1.enclosed_by(Metal1) max"),

    # Metal2 and Via2
    ("M2.a", "Mn_a", "min. Metal2 width", "Metal2.width"),
    ("M2.b", "Mn_b", "min. Metal2 space or notch", "Metal2.space"),
    ("M2.c", "Mn_c", "min. Metal2 enclosure of Via1", "Via1.enclosed_by(Metal2) min"),
    ("M2.d", "Mn_d", "min. Metal2 area (um²)", "Metal2.area"),
    ("M2.e", "Mn_e", "min. Metal2 space next to a wide line with a long parallel run",
     "space(Metal2.parts_with(*),Metal2)"),
    ("M2.e.width", "Mn_e_w", "Metal2 line width from which M2.e applies",
     "space(Metal2.parts_with(*),Metal2) width"),
    ("M2.e.length", "Mn_e_cr", "Metal2 parallel run from which M2.e applies",
     "space(Metal2.parts_with(*),Metal2) length"),
    ("V2.a", "Vn_a", "Via2 width (min. and max.)", "Via2.width"),
    ("V2.b", "Vn_b", "min. Via2 space", "Via2.space"),
    ("V2.c", "Vn_c", "min. Metal2 enclosure of Via2", "Via2.enclosed_by(Metal2) min"),
    ("V2.c1", "Vn_c1", "min. Metal2 endcap enclosure of Via2", "Via2.enclosed_by(Metal2) max"),

    # Metal3 and Via3
    ("M3.a", "Mn_a", "min. Metal3 width", "Metal3.width"),
    ("M3.b", "Mn_b", "min. Metal3 space or notch", "Metal3.space"),
    ("M3.c", "Mn_c", "min. Metal3 enclosure of Via2", "Via2.enclosed_by(Metal3) min"),
    ("M3.d", "Mn_d", "min. Metal3 area (um²)", "Metal3.area"),
    ("V3.a", "Vn_a", "Via3 width (min. and max.)", "Via3.width"),
    ("V3.b", "Vn_b", "min. Via3 space", "Via3.space"),
    ("V3.c", "Vn_c", "min. Metal3 enclosure of Via3", "Via3.enclosed_by(Metal3) min"),
    ("V3.c1", "Vn_c1", "min. Metal3 endcap enclosure of Via3", "Via3.enclosed_by(Metal3) max"),

    # Metal4
    ("M4.a", "Mn_a", "min. Metal4 width", "Metal4.width"),
    ("M4.b", "Mn_b", "min. Metal4 space or notch", "Metal4.space"),
    ("M4.c", "Mn_c", "min. Metal4 enclosure of Via3", "Via3.enclosed_by(Metal4) min"),
    ("M4.d", "Mn_d", "min. Metal4 area (um²)", "Metal4.area"),

    # latch-up
    ("LU.a", "LU_a", "max. distance from P+Activ in NWell to an NWell tie", None),
)

_PDKMASTER_SPEC = {name: how for name, _, _, how in RULES}


class RuleError(Exception):
    pass


class Rules(Mapping):
    def __init__(self, values, source, *, pdkmaster_ran, kit_table, pdkmaster, table_path):
        self._values = values
        self.source = source
        self.pdkmaster_ran = pdkmaster_ran
        self.kit_table = kit_table
        self.pdkmaster = pdkmaster
        self.table_path = table_path

    def __getitem__(self, name):
        return self._values[name]

    def __iter__(self):
        return iter(self._values)

    def __len__(self):
        return len(self._values)


def on_grid(value):
    value = float(value)
    rounded = round(value, 3)
    return rounded if math.isclose(value, rounded, rel_tol=0.0, abs_tol=1e-9) else value


def default_table_path():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def read_kit_table(path):
    try:
        with open(path, encoding="utf-8") as table_file:
            table = json.load(table_file)
    except OSError as error:
        raise RuleError(f"cannot read the kit rule table {path}: {error.strerror}") from error
    except ValueError as error:
        raise RuleError(f"the kit rule table {path} is not valid JSON: {error}") from error

    drc_rules = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(drc_rules, dict):
        raise RuleError(f"the kit rule table {path} has no \"drc_rules\" object")

    values = {}
    for name, key, _, _ in RULES:
        if key not in drc_rules:
            continue
        value = drc_rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise RuleError(f"rule {name}: {key} in the kit rule table {path} is not a number"
                            f" ({value!r})")
        values[name] = on_grid(value)
    return values


def import_tech():
    from c4m.pdk.ihpsg13g2 import tech
    return tech


def _constraint_bound(rule, part, name):
    value = rule.right
    if part in ("width", "length"):
        for condition in rule.left.mask1.condition:
            if condition.left.prop_name == part:
                return condition.right
        raise RuleError(f"rule {name}: PDKMaster constraint {rule.left.name} has no {part}")
    if part == "min":
        return value.min()
    if part == "max":
        return value.max()
    if hasattr(value, "is_assymetric"):
        if value.is_assymetric:
            raise RuleError(f"rule {name}: PDKMaster enclosure {rule.left.name} is asymmetric")
        return value.first
    return value


def _width_threshold(rule):
    return _constraint_bound(rule, "width", rule.left.name)


def pdkmaster_lookup(tech, name):
    """Value of rule `name` in PDKMaster, or None where PDKMaster holds no such constraint."""
    spec = _PDKMASTER_SPEC[name]
    if spec is None:
        return None
    pattern, _, part = spec.partition(" ")

    matches = [
        rule for rule in tech.rules
        if getattr(rule, "symbol", None) in (">=", "==")
        and fnmatch.fnmatchcase(getattr(rule.left, "name", ""), pattern)
    ]
    if not matches:
        return None

    # wide-metal tiers, the first tier is the one named .e
    if "parts_with" in pattern:
        return _constraint_bound(min(matches, key=_width_threshold), part, name)

    bounds = {_constraint_bound(rule, part, name) for rule in matches}
    if len(bounds) > 1:
        raise RuleError(f"rule {name}: PDKMaster holds conflicting values {sorted(bounds)}"
                        f" for {pattern}")
    return bounds.pop()


def load(json_path=None):
    table_path = Path(json_path) if json_path is not None else default_table_path()
    kit_table = read_kit_table(table_path)

    try:
        tech = import_tech()
    except ImportError:
        tech = None

    pdkmaster = {}
    if tech is not None:
        for name, _, _, _ in RULES:
            value = pdkmaster_lookup(tech, name)
            if value is not None:
                pdkmaster[name] = on_grid(value)

    values, source, missing = {}, {}, []
    for name, key, _, _ in RULES:
        if name in pdkmaster:
            values[name], source[name] = pdkmaster[name], PDKMASTER
        elif name in kit_table:
            values[name], source[name] = kit_table[name], KIT_TABLE
        else:
            missing.append(f"{name} ({key})")
    if missing:
        raise RuleError(f"neither PDKMaster nor the kit rule table {table_path} holds"
                        f" rule {', '.join(missing)}")

    return Rules(values, source, pdkmaster_ran=tech is not None, kit_table=kit_table,
                 pdkmaster=pdkmaster, table_path=table_path)


def disagreements(rules):
    """{name: (PDKMaster's value, the kit table's)} for every rule that both sources hold with different values."""
    return {name: (rules.pdkmaster[name], rules.kit_table[name]) for name in rules.pdkmaster
            if name in rules.kit_table and round(rules.pdkmaster[name], 3) != round(rules.kit_table[name], 3)}


def write_outputs(rules, json_path, report_path):
    json_path, report_path = Path(json_path), Path(report_path)
    json_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.parent.mkdir(parents=True, exist_ok=True)

    with open(json_path, "w", encoding="utf-8") as json_file:
        json.dump({"rules": dict(rules), "source": rules.source}, json_file, indent=1)
        json_file.write("\n")

    from_pdkmaster = sum(source == PDKMASTER for source in rules.source.values())
    lines = [
        f"# design rules, kit rule table {rules.table_path}",
        f"# PDKMaster {'ran' if rules.pdkmaster_ran else 'did not run'}:"
        f" {from_pdkmaster} rules from PDKMaster,"
        f" {len(rules) - from_pdkmaster} from the kit rule table",
    ]
    width = max(len(name) for name in rules)
    for name, value in rules.items():
        line = f"{name:<{width}}  {value:<8g} {rules.source[name]}"
        kit_value = rules.kit_table.get(name)
        if rules.source[name] == PDKMASTER and kit_value is not None and kit_value != value:
            line += f"  (kit rule table: {kit_value:g})"
        lines.append(line)
    report_path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m laneslice.rules OUT.json REPORT.txt", file=sys.stderr)
        return 2
    try:
        rules = load()
    except RuleError as error:
        print(f"laneslice.rules: {error}", file=sys.stderr)
        return 1
    write_outputs(rules, *args)
    from_pdkmaster = sum(source == PDKMASTER for source in rules.source.values())
    print(f"rules: {from_pdkmaster} from PDKMaster, {len(rules) - from_pdkmaster} from the kit rule table; sources in {args[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
