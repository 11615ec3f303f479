import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from laneslice import rules as rules_module
from laneslice.rules import KIT_TABLE, PDKMASTER, RULES, RuleError, disagreements, load

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# rules with a PDKMaster constraint in the table, 65 with c4m-pdk-ihpsg13g2 0.1.3
MIN_FROM_PDKMASTER = 60


def test_sources_agree():
    rules = load()

    assert rules.pdkmaster_ran
    held = {name for name, _, _, how in RULES if how is not None}
    assert set(rules.pdkmaster) == held
    assert sum(source == PDKMASTER for source in rules.source.values()) >= MIN_FROM_PDKMASTER

    both = set(rules.pdkmaster) & set(rules.kit_table)
    assert len(both) >= MIN_FROM_PDKMASTER
    differ = disagreements(rules)
    assert not differ, f"PDKMaster and the kit rule table differ (PDKMaster, kit): {differ}"


@pytest.mark.parametrize("value", [0.115, 0.105])
def test_one_grid_step_apart_is_a_disagreement(tmp_path, value):
    kit = json.loads(rules_module.default_table_path().read_text())
    kit["drc_rules"]["Cnt_f"] = value
    table = tmp_path / "cnt_f.json"
    table.write_text(json.dumps(kit))

    rules = load(table)
    assert disagreements(rules) == {"Cnt.f": (0.11, value)}
    assert rules["Cnt.f"] == 0.11 and rules.source["Cnt.f"] == PDKMASTER


def test_rule_hidden_from_pdkmaster(monkeypatch):
    lookup = rules_module.pdkmaster_lookup
    monkeypatch.setattr(
        rules_module, "pdkmaster_lookup",
        lambda tech, name: None if name == "Cnt.e" else lookup(tech, name),
    )
    rules = load()

    assert rules.pdkmaster_ran
    assert rules.source["Cnt.e"] == KIT_TABLE
    assert rules["Cnt.e"] == rules.kit_table["Cnt.e"] == 0.14
    assert rules.source["Cnt.f"] == PDKMASTER
    assert all(rules.source[name] == PDKMASTER for name in rules.pdkmaster)


def test_packages_hidden(monkeypatch):
    monkeypatch.setitem(sys.modules, "c4m.pdk.ihpsg13g2", None)
    rules = load()

    assert not rules.pdkmaster_ran
    assert rules.pdkmaster == {}
    assert set(rules.source.values()) == {KIT_TABLE}
    assert dict(rules) == rules.kit_table
    assert len(rules) == len(RULES)


def test_rule_in_neither_source(tmp_path):
    kit = json.loads(rules_module.default_table_path().read_text())
    del kit["drc_rules"]["LU_a"]
    table = tmp_path / "no_lu_a.json"
    table.write_text(json.dumps(kit))

    with pytest.raises(RuleError, match=r"LU\.a"):
        load(table)


@pytest.mark.parametrize("case, named", [
    ("rules_broken.json", "rules_broken.json"),
    ("rules_no_drc_rules.json", "rules_no_drc_rules.json"),
    ("rules_string_value.json", "Cnt.e"),
])
def test_garbled_kit_table(case, named):
    with pytest.raises(RuleError, match=named.replace(".", r"\.")):
        load(CASES / case)


def test_missing_kit_table(tmp_path):
    with pytest.raises(RuleError, match="absent.json"):
        load(tmp_path / "absent.json")


def run_cli(*args, env=None):
    return subprocess.run(
        [sys.executable, "-m", "laneslice.rules", *map(str, args)],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=120,
    )


def test_cli_writes_rules_and_report(tmp_path):
    out, report = tmp_path / "build" / "rules.json", tmp_path / "build" / "rules.txt"
    result = run_cli(out, report)
    assert result.returncode == 0, result.stderr

    written = json.loads(out.read_text())
    names = [name for name, _, _, _ in RULES]
    assert list(written["rules"]) == names
    assert set(written["source"].values()) == {PDKMASTER, KIT_TABLE}
    assert written["rules"]["LU.a"] == 20.0 and written["source"]["LU.a"] == KIT_TABLE

    lines = {line.split()[0]: line.split() for line in report.read_text().splitlines()
             if not line.startswith("#")}
    assert list(lines) == names
    for name in names:
        assert float(lines[name][1]) == written["rules"][name]
        assert " ".join(lines[name][2:]) == written["source"][name]


def test_cli_rule_error(tmp_path):
    result = run_cli(tmp_path / "rules.json", tmp_path / "rules.txt",
                     env={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert "sg13g2_tech_default.json" in result.stderr
    assert not (tmp_path / "rules.json").exists()
