import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sine  # noqa: E402
from blocks import sar_model  # noqa: E402

RATE = 4e6


def log_of(rows):
    return "\n".join(f"conversion {k} code {c} drdy {d} sample {s} vcm {v}" for k, c, d, s, v in rows)


def regular_rows(count, start=1e-6, codes=None):
    codes = codes if codes is not None else [500 + k for k in range(count)]
    return [(k + 1, codes[k], start + k / RATE + 170e-9, start + k / RATE, 0.3) for k in range(count)]


def test_tone_is_coherent_and_odd():
    signal_bin, frequency = sine.tone()
    assert signal_bin == 15 and frequency == pytest.approx(1.875e6)


def test_reads_every_conversion_in_order():
    rows = regular_rows(5)
    codes, drdy, sample, vcm = sine.read_conversions(log_of(rows) + "\nother line\n", 5)
    assert list(codes) == [500, 501, 502, 503, 504]
    assert sample[1] - sample[0] == pytest.approx(250e-9)
    assert np.all(vcm == 0.3)


def test_ngspice_index_format_is_read():
    text = "conversion 1.000000e+00 code 5.000000e+02 drdy 1.2e-06 sample 1.0e-06 vcm 3.0e-01"
    codes, *_ = sine.read_conversions(text, 1)
    assert list(codes) == [500]


def test_missing_conversion_fails():
    rows = regular_rows(5)
    del rows[2]
    with pytest.raises(sine.Unreadable):
        sine.read_conversions(log_of(rows), 5)


def test_stale_measure_fails():
    # a failed ngspice measure repeats the previous DRDY time
    rows = regular_rows(4)
    rows[2] = (3, 502, rows[1][2], rows[2][3], 0.3)
    with pytest.raises(sine.Unreadable):
        sine.read_conversions(log_of(rows), 4)


def test_sampling_after_own_drdy_fails():
    rows = regular_rows(3)
    rows[1] = (2, 501, rows[1][2], rows[1][2] + 1e-9, 0.3)
    with pytest.raises(sine.Unreadable):
        sine.read_conversions(log_of(rows), 3)


@pytest.mark.parametrize("bad", ["5OO", "nan", "1023.5", "1024", "-1"])
def test_garbled_or_impossible_code_fails(bad):
    text = log_of(regular_rows(2)).replace("code 500", f"code {bad}")
    with pytest.raises(sine.Unreadable):
        sine.read_conversions(text, 2)


def record_angles(frequency, phase=0.3, start=1e-6):
    return 2 * np.pi * frequency * (start + np.arange(32) / RATE) + phase


def test_twins_by_tone_phase():
    _, frequency = sine.tone()
    record = record_angles(frequency)
    # a sample 32 conversions earlier, and one 8 us plus one frame later
    angles = np.array([record[3] - 2 * np.pi * 15, record[5] + 2 * np.pi * frequency * (8e-6 + 1 / RATE)])
    assert list(sine.twins(angles, record, frequency)) == [3, 6]


def test_half_turn_run_continues_the_record():
    # a run whose tone starts half a turn later holds the pattern 16 samples on, at the same instants
    _, frequency = sine.tone()
    record = record_angles(frequency)
    shifted = record[:16] + np.pi
    assert list(sine.twins(shifted, record, frequency)) == list(range(16, 32))


def test_off_grid_instant_has_no_twin():
    _, frequency = sine.tone()
    record = record_angles(frequency)
    with pytest.raises(sine.Unreadable):
        sine.twins(np.array([record[7] + 2 * np.pi * frequency * 2e-9]), record, frequency)


def test_lead_error_either_way():
    record_codes = np.array([10, 20, 30, 40])
    assert sine.lead_error([12, 20], record_codes, [0, 1]) == 2
    assert sine.lead_error([10, 17], record_codes, [0, 1]) == 3
    assert sine.lead_error([41, 29], record_codes, [3, 2]) == 1
    assert sine.lead_error([29, 41], record_codes, [2, 3]) == 1
    with pytest.raises(ValueError):
        sine.lead_error([], record_codes, [])


def test_ideal_model_record_sndr_near_quantization():
    signal_bin, frequency = sine.tone()
    times = 1e-6 + np.arange(32) / RATE
    codes = sine.model_codes(times, sar_model.Converter(), lambda volts: 0.0 * volts, 10 ** (-0.5 / 20),
                             frequency, 0.3, 1.0)
    sndr = sar_model.sndr_db(codes, signal_bin)
    assert 58 < sndr < 66


def test_model_codes_follow_the_input_sign():
    _, frequency = sine.tone()
    quarter = 1 / frequency / 4
    codes = sine.model_codes(np.array([quarter, 3 * quarter]), sar_model.Converter(), lambda volts: 0.0 * volts,
                             0.5, frequency, 0.0, 1.0)
    assert codes[0] == 767 and codes[1] == 255


def test_model_runs_leave_out_the_kick_and_residue_decks():
    assert "dac_settling" not in sine.MODEL_BLOCKS and "kickback" not in sine.MODEL_BLOCKS
    assert {"ron", "track", "cdac_weights", "offset"} <= set(sine.MODEL_BLOCKS)


def test_vcm_shift_against_the_twin():
    record_vcm = [0.300, 0.2995, 0.301]
    assert sine.vcm_shift([0.317, 0.301], record_vcm, [0, 2]) == pytest.approx(0.017)
    assert sine.vcm_shift([0.2995 + 0.002], record_vcm, [1]) == pytest.approx(0.002)


def test_vcm_shift_keeps_its_sign_either_order():
    record_vcm = [0.300]
    assert sine.vcm_shift([0.310, 0.285], record_vcm, [0, 0]) == pytest.approx(-0.015)
    assert sine.vcm_shift([0.285, 0.310], record_vcm, [0, 0]) == pytest.approx(-0.015)
    assert sine.vcm_shift([0.290, 0.312], record_vcm, [0, 0]) == pytest.approx(0.012)
    assert sine.vcm_shift([0.312, 0.290], record_vcm, [0, 0]) == pytest.approx(0.012)


@pytest.mark.parametrize("vcm", [[], [float("nan")]])
def test_vcm_shift_without_a_value_fails(vcm):
    with pytest.raises(ValueError):
        sine.vcm_shift(vcm, [0.3], [0] * len(vcm))
