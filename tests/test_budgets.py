# The rule budgets of the gate assembly's wiring techniques, against the plan's section "Gate assembly".

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "klayout" / "python"))

from laneslice_pcells.gate import budgets  # noqa: E402


def test_budgets_of_the_plan():
    found = budgets(0.51)
    assert found["offset_least"] == pytest.approx(0.085)
    assert found["offset_most"] == pytest.approx(0.115)
    assert found["crossing"] == pytest.approx(0.17)
    assert found["leg"] == pytest.approx(0.62)
    assert found["bridge"] == pytest.approx(0.13)
    assert found["row"] == pytest.approx(0.48)


@pytest.mark.parametrize("pitch, most, crossing", [(0.51, 0.115, 0.17), (0.6, 0.205, 0.08), (0.39, -0.005, 0.29)])
def test_budgets_follow_the_pitch(pitch, most, crossing):
    found = budgets(pitch)
    assert found["offset_most"] == pytest.approx(most)
    assert found["crossing"] == pytest.approx(crossing)


def test_no_pitch_gives_no_pitch_budgets():
    assert "offset_most" not in budgets() and "crossing" not in budgets()


@pytest.mark.parametrize("rise, fits", [(0.48, True), (0.475, False), (0.63, True)])
def test_facing_pads_on_two_rows(rise, fits):
    """Two pads that move toward each other by the least offset keep Gat.b only on rows a row pitch apart."""
    from laneslice_pcells.geometry import snap, tech
    from laneslice_pcells.router import Router

    rules, _ = tech()
    pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    least, pitch = budgets()["offset_least"], 0.51
    assert budgets()["row"] == pytest.approx(0.48)

    def box(x, y):
        return snap(x - pad), snap(y - pad), snap(x + pad), snap(y + pad)

    router = Router([0.0], [0.0], rules["M1.b"], 0.08, poly=[(box(least, 0.0), "A")], poly_space=rules["Gat.b"])
    assert router.fits("B", [("GatPoly", box(pitch - least, rise))]) is fits
