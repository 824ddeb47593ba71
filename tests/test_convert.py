import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import convert  # noqa: E402


def test_points_of_the_committed_deck():
    volts = convert.deck_inputs(convert.DECK.read_text())
    assert len(volts) == 7
    assert [volts[k] for k in convert.STEADY] == [0.95, -0.95, 0.0]
    assert volts[0] == volts[4] and volts[1] == volts[5]


def test_points_in_index_order():
    assert convert.deck_inputs(".param vd1=-0.5 vd0=0.25 vd2=0") == [0.25, -0.5, 0.0]


@pytest.mark.parametrize("text", ["", ".param vd0=0.1 vd2=0.3", ".param vd0=zero"])
def test_missing_or_garbled_points_fail(text):
    with pytest.raises(ValueError):
        convert.deck_inputs(text)


def test_model_difference_either_way():
    assert convert.model_difference([997, 24, 511], [997, 24, 511]) == 0
    assert convert.model_difference([999, 24, 511], [997, 24, 511]) == 2
    assert convert.model_difference([997, 24, 511], [997, 26, 511]) == 2
    assert convert.model_difference([997, 24, 509], [997, 24, 511]) == 2


@pytest.mark.parametrize("codes, modelled", [([1, 2], [1]), ([], [])])
def test_model_difference_needs_matching_codes(codes, modelled):
    with pytest.raises(ValueError):
        convert.model_difference(codes, modelled)
