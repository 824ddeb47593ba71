import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dc16  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ideal_codes(volts, vref=1.0):
    return [int((v * 1024 / vref + 1023) // 2) for v in volts]


def test_inputs_span_and_order():
    volts = dc16.inputs(1.0)
    assert len(volts) == 16
    assert volts[0] == pytest.approx(-0.97) and volts[-1] == pytest.approx(0.97)
    assert all(b > a for a, b in zip(volts, volts[1:]))


def test_inputs_follow_the_reference():
    assert dc16.inputs(0.9)[-1] == pytest.approx(0.97 * 0.9)


def test_ideal_converter_within_quantization():
    volts = dc16.inputs(1.0)
    assert dc16.endpoint_error(volts, ideal_codes(volts), 1.0) <= 1.0


def test_offset_and_gain_are_removed():
    volts = dc16.inputs(1.0)
    codes = [round(1.02 * c) + 7 for c in ideal_codes(volts)]
    assert dc16.endpoint_error(volts, codes, 1.0) <= 1.5


@pytest.mark.parametrize("where", [3, 12])
def test_three_code_error_is_found_either_side(where):
    volts = dc16.inputs(1.0)
    codes = ideal_codes(volts)
    codes[where] += 3
    codes[15 - where] -= 1
    assert 2.0 < dc16.endpoint_error(volts, codes, 1.0) < 4.0


def test_worst_is_picked_in_both_orders():
    volts = dc16.inputs(1.0)
    first, second = ideal_codes(volts), ideal_codes(volts)
    first[4] += 5
    first[10] += 2
    second[4] += 2
    second[10] += 5
    assert dc16.endpoint_error(volts, first, 1.0) == pytest.approx(dc16.endpoint_error(volts, second, 1.0), abs=1.0)
    assert dc16.endpoint_error(volts, first, 1.0) > 4.0


def test_raw_error_of_an_ideal_quantizer_is_half_an_lsb_at_most():
    volts = dc16.inputs(1.0)
    assert dc16.raw_error(volts, ideal_codes(volts), 1.0) <= 0.5


def test_raw_error_keeps_gain_and_its_sign_does_not_matter():
    volts = dc16.inputs(1.0)
    ideal = ideal_codes(volts)
    shrunk = [round(511.5 + 0.99 * (c - 511.5)) for c in ideal]
    grown = [round(511.5 + 1.01 * (c - 511.5)) for c in ideal]
    # a 1 % gain error is about 5 LSB at the ends, which the endpoint fit removes
    assert 4.0 < dc16.raw_error(volts, shrunk, 1.0) < 6.0
    assert 4.0 < dc16.raw_error(volts, grown, 1.0) < 6.0
    assert dc16.endpoint_error(volts, shrunk, 1.0) < 1.5


def test_raw_error_sees_an_offset():
    volts = dc16.inputs(1.0)
    assert dc16.raw_error(volts, [c + 3 for c in ideal_codes(volts)], 1.0) == pytest.approx(3.0, abs=0.5)


def test_raw_error_refuses_missing_codes():
    with pytest.raises(ValueError):
        dc16.raw_error([0.1, 0.2], [1], 1.0)


def test_falling_codes_are_refused():
    volts = dc16.inputs(1.0)
    with pytest.raises(ValueError):
        dc16.endpoint_error(volts, list(reversed(ideal_codes(volts))), 1.0)


def test_mismatched_lengths_are_refused():
    with pytest.raises(ValueError):
        dc16.endpoint_error([0.1, 0.2, 0.3], [1, 2], 1.0)


def test_measures_read_from_a_log():
    values = dc16.read_measures((CASES / "dc16_point.log").read_text())
    assert values["code"] == 562
    assert values["lsbp_max"] == pytest.approx(0.8312)


def test_failed_measure_is_an_error():
    text = (CASES / "dc16_point.log").read_text().replace("code                =  5.620000e+02", "code                =   failed")
    with pytest.raises(ValueError, match="code"):
        dc16.read_measures(text)


def test_missing_measure_is_an_error():
    text = "\n".join(line for line in (CASES / "dc16_point.log").read_text().split("\n") if not line.startswith("top_min"))
    with pytest.raises(ValueError, match="top_min"):
        dc16.read_measures(text)


def test_empty_log_is_an_error():
    with pytest.raises(ValueError):
        dc16.read_measures("")


# model against transistors, below one code

def test_codes_differing_counts_each_input_once_either_way():
    assert dc16.codes_differing([10, 20, 30, 40], [10, 22, 29, 40]) == 2
    assert dc16.codes_differing([10, 22, 29, 40], [10, 20, 30, 40]) == 2
    assert dc16.codes_differing([5, 7], [5, 7]) == 0


def test_mean_difference_keeps_its_sign():
    model = [c + 1 if k % 2 else c for k, c in enumerate(range(100, 116))]
    transistors = list(range(100, 116))
    assert dc16.mean_difference(model, transistors) == pytest.approx(0.5)
    assert dc16.mean_difference(transistors, model) == pytest.approx(-0.5)
    assert dc16.mean_difference([10, 23, 30], [10, 20, 30]) == pytest.approx(1.0)
    assert dc16.mean_difference([11, 19], [10, 20]) == pytest.approx(0.0)
    assert dc16.codes_differing([11, 19], [10, 20]) == 2


@pytest.mark.parametrize("codes, reference", [([1, 2], [1]), ([], []), ([1, float("nan")], [1, 2]),
                                              ([1, "x"], [1, 2])])
def test_garbled_codes_are_refused(codes, reference):
    for figure in (dc16.codes_differing, dc16.mean_difference, dc16.code_difference):
        with pytest.raises(ValueError):
            figure(codes, reference)
