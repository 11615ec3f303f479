"""The committed Liberty against edges whose input was held at its level before it.

In a block an input mostly stands still for a while before it turns, and the inner nodes of a stack (NOR3's
pull-up nodes between C, B and A, AOI22's node between its input pairs) then sit where leakage has taken them. A
rising output must charge them first, which at light load is a large share of its delay. Each case here is a
transient of its own, written here and measured with ngspice's .meas, on the extracted netlist that signoff
extract writes, starting from the DC operating point of the input state before the edge, with the Liberty's own
driver (a straight ramp, 0 to 100 % in transition / 0.6) and a lone capacitor on the output. Its delay (50 % to
50 %) and 20 to 80 % transition must lie within the arc tolerance (5 % or 2 ps) of the table entry at the same
input transition and load: the timing group whose `when` is that side state, or where there is none, the group
without `when`.
"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from laneslice.char import liberty, session

REPO = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
BIAS = {"VNW": "vdd", "VSUB": "0", "VDD": "vdd", "VSS": "0"}

# (cell, related pin, side state, output edge, corner, input transition in ns, load in pF)
CASES = [("NOR3", "C", {"A": 0, "B": 0}, "rise", "tt", 0.3294, 0.001),
         ("NOR3", "C", {"A": 0, "B": 0}, "rise", "ss", 0.3294, 0.001),
         ("AOI22", "B1", {"A1": 0, "A2": 0, "B2": 1}, "rise", "tt", 0.3294, 0.001),
         ("AOI22", "B1", {"A1": 0, "A2": 0, "B2": 1}, "rise", "ss", 0.0186, 0.001)]


def corners():
    limits = tomllib.loads((REPO / "signoff" / "laneslice.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def held_edge(folder, cell, pin, side, edge, corner, slew, load):
    """(delay, transition) in seconds of the output edge, the input having been held at its level before it."""
    netlist = REPO / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; run make extract")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    vdd = corner["vdd"]
    ramp = slew * 1e-9 / 0.6
    # the cells are inverting: a rising output follows a falling input
    before, after = (vdd, 0.0) if edge == "rise" else (0.0, vdd)
    lead = 50e-12
    end = lead + ramp + 2e-9 + 30e-9 / 1e-12 * load * 1e-12
    lines = [f"* held input: {cell} {pin} to Y {edge} at {corner['name']}",
             f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}",
             f'.include "{netlist}"', f".temp {corner['temp']}",
             ".option method=gear reltol=1e-5",
             f"xdut {' '.join(port.lower() for port in session.subckt_ports(netlist, cell))} {cell}"]
    for port, level in BIAS.items():
        lines.append(f"v{port.lower()} {port.lower()} 0 {vdd if level == 'vdd' else 0.0}")
    for other, level in side.items():
        lines.append(f"v{other.lower()} {other.lower()} 0 {level * vdd}")
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 {before} {lead:.6g} {before} {lead + ramp:.6g} {after})",
              f"cload y 0 {load * 1e-12:.6g}",
              f".tran 0.1p {end:.6g} 0 1p",
              f".meas tran t_in when v({pin.lower()})={vdd / 2} {'fall' if edge == 'rise' else 'rise'}=1",
              f".meas tran t_mid when v(y)={vdd / 2} {edge}=last",
              f".meas tran t_low when v(y)={0.2 * vdd} {edge}=last",
              f".meas tran t_high when v(y)={0.8 * vdd} {edge}=last",
              ".end"]
    (folder / "held.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "held.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    text = run.stdout + run.stderr
    (folder / "held.log").write_text(text)
    assert run.returncode == 0, f"ngspice exited with {run.returncode}; see {folder / 'held.log'}"
    found = {name: float(value) for name, value in re.findall(r"(?m)^\s*(t_\w+)\s*=\s*(\S+)", text)}
    assert sorted(found) == ["t_high", "t_in", "t_low", "t_mid"], f"ngspice measured {sorted(found)}; see {folder / 'held.log'}"
    rise = edge == "rise"
    return found["t_mid"] - found["t_in"], (found["t_high"] - found["t_low"]) * (1 if rise else -1)


def table_entry(path, cell, pin, side, kind, slew, load):
    """Seconds at one grid point of the timing group of pin whose `when` is side, or else the one without `when`."""
    wanted = " & ".join(name if level else f"!{name}" for name, level in sorted(side.items()))
    plain, conditioned = None, None
    for group in liberty.read(path).get_groups("cell"):
        if str(group.args[0]) != cell:
            continue
        for timing in (timing for output in group.get_groups("pin") for timing in output.get_groups("timing")):
            if str(timing.get("related_pin")).strip('"') != pin:
                continue
            when = timing.get("when")
            condition = str(when).strip('"') if when is not None else None
            if condition is None:
                plain = timing
            elif sorted(term.strip() for term in condition.split("&")) == sorted(term.strip() for term in wanted.split("&")):
                conditioned = timing
    timing = conditioned or plain
    assert timing is not None, f"{path} has no timing of {cell} from {pin}"
    table = timing.get_groups(kind)[0]
    slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
    row, column = np.flatnonzero(np.isclose(slews, slew)), np.flatnonzero(np.isclose(loads, load))
    assert len(row) == 1 and len(column) == 1, f"{cell} {kind} has no point at {slew} ns and {load} pF"
    return table.get_array("values")[row[0], column[0]] * 1e-9


def tolerance(value):
    return max(0.05 * abs(value), 2e-12)


def pending(key, path=REPO / "signoff" / "pending"):
    """Whether signoff/pending holds a row with key."""
    return any(line.split()[0] == key for line in path.read_text().splitlines() if line.strip() and not line.startswith("#"))


def judge(misses, key, path=REPO / "signoff" / "pending"):
    """A listed miss stays in as a row of signoff/pending: misses under a row are expected, and a row under which
    nothing misses must go."""
    if pending(key, path):
        if not misses:
            pytest.fail(f"{key} is in signoff/pending, and nothing under it misses: remove the row")
        pytest.xfail(f"listed in signoff/pending as {key}: " + "; ".join(misses))
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("cell,pin,side,edge,corner,slew,load", CASES, ids=lambda value: str(value) if not isinstance(value, dict) else "")
def test_table_holds_for_a_held_input(tmp_path, cell, pin, side, edge, corner, slew, load):
    lib = REPO / "lib" / f"laneslice_{corner}.lib"
    delay, transition = held_edge(tmp_path, cell, pin, side, edge, corners()[corner], slew, load)
    misses = []
    for kind, simulated in ((f"cell_{edge}", delay), (f"{edge}_transition", transition)):
        entry = table_entry(lib, cell, pin, side, kind, slew, load)
        if abs(simulated - entry) > tolerance(entry):
            misses.append(f"{cell} {pin} to Y at {corner}, {slew} ns, {load} pF: {kind} {simulated * 1e12:.1f} ps simulated "
                          f"against {entry * 1e12:.1f} ps in the table")
    judge(misses, "char:held_input")


def test_tolerance_just_past_each_limit():
    assert tolerance(110e-12) == pytest.approx(5.5e-12)
    assert tolerance(30e-12) == pytest.approx(2e-12)
    entry = 110e-12
    assert abs(entry * 1.0499 - entry) <= tolerance(entry) < abs(entry * 1.0501 - entry)
    entry = 20e-12
    assert abs(1.99e-12) <= tolerance(entry) < abs(2.01e-12)


def test_listed_miss_and_a_row_without_one(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nchar:held_input   a listed miss\n")
    with pytest.raises(pytest.xfail.Exception):
        judge(["NOR3 late"], "char:held_input", path)
    with pytest.raises(pytest.fail.Exception, match="remove the row"):
        judge([], "char:held_input", path)
    path.write_text("# open items\n")
    with pytest.raises(AssertionError, match="NOR3 late"):
        judge(["NOR3 late"], "char:held_input", path)
    judge([], "char:held_input", path)


def two_groups(order):
    """A small Liberty with AOI22's B1 timing with `when` (20 ps) and without (10 ps), in the given order."""
    groups = {"when": ('when : "!A1 & !A2 & B2";', 20), "plain": ("", 10)}
    timing = []
    for name in order:
        when, value = groups[name]
        timing.append(f"""      timing () {{
        related_pin : "B1";
        {when}
        cell_rise (delay_template) {{
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("{value / 1000}, 0.1", "0.1, 0.1");
        }}
      }}""")
    return ("library (held) {\n  cell (AOI22) {\n    pin (Y) {\n      direction : output;\n" + "\n".join(timing)
            + "\n    }\n  }\n}\n")


@pytest.mark.parametrize("order", [("when", "plain"), ("plain", "when")])
def test_entry_of_the_when_group_before_the_plain_one(tmp_path, order):
    path = tmp_path / "held.lib"
    path.write_text(two_groups(order))
    assert table_entry(path, "AOI22", "B1", {"A1": 0, "A2": 0, "B2": 1}, "cell_rise", 0.0186, 0.001) == pytest.approx(20e-12)
    assert table_entry(path, "AOI22", "B1", {"A1": 1, "A2": 0, "B2": 1}, "cell_rise", 0.0186, 0.001) == pytest.approx(10e-12)


def test_missing_point_group_or_file_fails(tmp_path):
    path = tmp_path / "held.lib"
    path.write_text(two_groups(["when", "plain"]))
    with pytest.raises(AssertionError, match="no point at 0.05 ns"):
        table_entry(path, "AOI22", "B1", {"A1": 0, "A2": 0, "B2": 1}, "cell_rise", 0.05, 0.001)
    with pytest.raises(AssertionError, match="no timing of AOI22 from A1"):
        table_entry(path, "AOI22", "A1", {"A2": 1, "B1": 0, "B2": 0}, "cell_rise", 0.0186, 0.001)
    path.write_text(two_groups(["when"])[:-20])
    with pytest.raises(liberty.LibertyError, match="cannot be read back"):
        table_entry(path, "AOI22", "B1", {"A1": 0, "A2": 0, "B2": 1}, "cell_rise", 0.0186, 0.001)
    with pytest.raises(FileNotFoundError):
        table_entry(tmp_path / "absent.lib", "AOI22", "B1", {"A1": 0, "A2": 0, "B2": 1}, "cell_rise", 0.0186, 0.001)
