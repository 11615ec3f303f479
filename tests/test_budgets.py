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
