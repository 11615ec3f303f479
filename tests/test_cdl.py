from pathlib import Path

import pytest

from laneslice.cdl import CdlError, main, netlist, read_table

REPO = Path(__file__).resolve().parent.parent


def parse(text):
    """(ports, {device: (nodes, model, {parameter: value})}) of one subcircuit."""
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0].startswith(".SUBCKT ") and lines[-1] == ".ENDS"
    ports = lines[0].split()[2:]
    devices = {}
    for line in lines[1:-1]:
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nodes[:-1], nodes[-1], parameters)
    return ports, devices


def micrometres(text):
    assert text.endswith("u")
    return float(text[:-1])


def test_inverter():
    entry = read_table()["INV_X1"]
    ports, devices = parse(netlist("INV_X1", entry))

    assert ports == ["A", "Y", "VDD", "VSS", "VNW", "VSUB"]
    (n_nodes, n_model, n_values), = [device for name, device in devices.items() if name.startswith("MN")]
    (p_nodes, p_model, p_values), = [device for name, device in devices.items() if name.startswith("MP")]
    assert (n_model, p_model) == ("sg13_lv_nmos", "sg13_lv_pmos")
    assert n_nodes == ["Y", "A", "VSS", "VSUB"]
    assert p_nodes == ["Y", "A", "VDD", "VNW"]
    assert micrometres(n_values["w"]) == entry["wn_ref"]
    assert micrometres(p_values["w"]) == entry["wp_ref"]


def test_tap():
    ports, devices = parse(netlist("TAP", read_table()["TAP"]))
    assert ports == ["VDD", "VSS", "VNW", "VSUB"]
    assert devices == {}


@pytest.mark.parametrize("name, entry", [
    ("NAND2_X1", {"function": "Y = !(A & B)", "wn_ref": 0.74, "wp_ref": 1.12}),
    ("INV_X2", {"function": "Y = !A", "wp_ref": 1.12}),
    ("INV_X4", {"function": "Y = !A", "wn_ref": -0.74, "wp_ref": 1.12}),
])
def test_bad_entry(name, entry):
    with pytest.raises(CdlError, match=name):
        netlist(name, entry)


def test_committed_views(tmp_path):
    committed = REPO / "cells"
    if not committed.is_dir():
        pytest.fail("cells/ is missing; run make views and commit the CDL")
    names = list(read_table())
    assert main([str(tmp_path), *names]) == 0
    for name in names:
        path = committed / f"{name}.cdl"
        assert path.exists(), f"cells/{name}.cdl is missing; run make views"
        assert path.read_text() == (tmp_path / f"{name}.cdl").read_text(), f"cells/{name}.cdl is stale; run make views"
