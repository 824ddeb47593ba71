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


def test_twins_one_record_apart():
    record_length = 32
    _, frequency = sine.tone()
    sample = np.arange(4 + record_length + 4) / RATE
    record = slice(4, 4 + record_length)
    twin = sine.twins(sample, record, frequency)
    assert list(twin[:4]) == [4 + record_length - 4 + k for k in range(4)]
    assert list(twin[record]) == list(range(4, 4 + record_length))
    assert list(twin[-4:]) == [4 + k for k in range(4)]


def test_off_grid_instant_has_no_twin():
    _, frequency = sine.tone()
    sample = np.arange(40) / RATE
    sample[38] += 2e-9
    with pytest.raises(sine.Unreadable):
        sine.twins(sample, slice(4, 36), frequency)


def test_lead_error_either_way():
    codes = np.array([10, 20, 30, 40])
    twin = np.array([2, 3, 2, 3])
    assert sine.lead_error(codes, [0, 1], twin) == 20
    assert sine.lead_error(codes[::-1].copy(), [0, 1], twin) == 20
    assert sine.lead_error(np.array([31, 40, 30, 40]), [0, 1], twin) == 1
    assert sine.lead_error(np.array([29, 40, 30, 40]), [0], twin) == 1
    with pytest.raises(ValueError):
        sine.lead_error(codes, [], twin)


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
