# The planted faults' patches on a copy of the planner: each applies, and changes the plan it claims to change.

import itertools
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
TEMPLATE = REPO / "build" / "template.json"
AOI21_SWAP = REPO / "tests" / "faults" / "aoi21_pins_swapped.patch"


def planned(tree, folder, *cells):
    """{cell: plan} of the planner in tree for cells of its own table."""
    result = subprocess.run([sys.executable, "-m", "laneslice.plan", str(TEMPLATE), str(folder), *cells],
                            cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {cell: json.loads((folder / f"{cell}.json").read_text()) for cell in cells}


def patched(tmp_path, patch):
    tree = tmp_path / "tree"
    shutil.copytree(REPO / "laneslice", tree / "laneslice", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tree


def conducts(runs, inputs, level, start, end):
    """True when the devices whose gate is at level join start and end."""
    edges = [(device["drain"], device["source"]) for run in runs for device in run["devices"]
             if inputs[device["gate"]] == level]
    seen, todo = {start}, [start]
    while todo:
        net = todo.pop()
        for a, b in edges:
            for here, there in ((a, b), (b, a)):
                if here == net and there not in seen:
                    seen.add(there)
                    todo.append(there)
    return end in seen


def truth(plan):
    """Y of every input vector of a one-stage plan, with both networks checked for a fight or a float."""
    (stage,) = plan["stages"]
    table = {}
    for values in itertools.product((0, 1), repeat=3):
        inputs = dict(zip(("A1", "A2", "B1"), values))
        low = conducts(stage["nmos"]["runs"], inputs, 1, "Y", "VSS")
        high = conducts(stage["pmos"]["runs"], inputs, 0, "Y", "VDD")
        assert low != high, f"Y is {'driven both ways' if low else 'floating'} at {inputs}"
        table[values] = int(high)
    return table


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    if not TEMPLATE.exists():
        pytest.fail(f"{TEMPLATE} is missing; run make template")
    return planned(REPO, tmp_path_factory.mktemp("clean"), "AOI21", "AOI22", "OAI21")


def test_aoi21_of_the_clean_planner(clean):
    assert truth(clean["AOI21"]) == {(a1, a2, b1): int(not (a1 and a2 or b1))
                                     for a1, a2, b1 in itertools.product((0, 1), repeat=3)}


def test_aoi21_swap_patch_swaps_a1_and_b1_of_aoi21_alone(clean, tmp_path):
    tree = patched(tmp_path, AOI21_SWAP)
    faulty = planned(tree, tmp_path / "plan", "AOI21", "AOI22", "OAI21")

    # the swapped function, and no other change
    assert truth(faulty["AOI21"]) == {(a1, a2, b1): int(not (b1 and a2 or a1))
                                      for a1, a2, b1 in itertools.product((0, 1), repeat=3)}
    swap = {"A1": "B1", "B1": "A1"}
    stage, bad = clean["AOI21"]["stages"][0], faulty["AOI21"]["stages"][0]
    assert bad["order"] == [swap.get(gate, gate) for gate in stage["order"]]
    assert {swap.get(gate, gate): count for gate, count in stage["fingers"].items()} == bad["fingers"]
    assert faulty["AOI21"]["pins"] == clean["AOI21"]["pins"]
    assert faulty["AOI22"] == clean["AOI22"] and faulty["OAI21"] == clean["OAI21"]


def test_swap_patch_that_does_not_apply_fails(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(AOI21_SWAP.read_text().replace("plans[name] = plan_cell(name, table[name], table, limits)",
                                                      "plans[name] = plan_cell(name, entry, table, limits)"))
    with pytest.raises(AssertionError):
        patched(tmp_path, garbled)
