import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import blocks  # noqa: E402
import dc16  # noqa: E402
import model_bench  # noqa: E402
from model import sar_model as model  # noqa: E402


def quantized_sine(bits, points=4096, cycles=1001, level_db=0.0):
    """An ideal mid-rise quantizer's codes of a coherent sine."""
    amplitude = 10 ** (level_db / 20) * (1 << bits) / 2
    wave = amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + 0.1) + (1 << bits) / 2
    return np.clip(np.floor(wave), 0, (1 << bits) - 1), cycles


def ramp_codes(transitions, hits=100):
    """Codes of a ramp through a quantizer with the given lower transitions of codes 1 to 1023."""
    positions = np.linspace(-1.0, 1025.0, hits * 1026)
    return np.searchsorted(transitions, positions, side="right")


# spectrum

@pytest.mark.parametrize("bits", [8, 10, 12])
def test_ideal_quantizer_gives_6_02n_plus_1_76(bits):
    codes, cycles = quantized_sine(bits)
    assert model.sndr_db(codes, cycles) == pytest.approx(6.02 * bits + 1.76, abs=0.3)


def test_known_third_harmonic_sets_the_sndr():
    n, cycles = 4096, 101
    phase = 2 * np.pi * cycles * np.arange(n) / n
    record = np.sin(phase) + 0.01 * np.sin(3 * phase)
    assert model.sndr_db(record, cycles) == pytest.approx(40.0, abs=0.05)
    record = np.sin(phase) + 0.02 * np.sin(3 * phase)
    assert model.sndr_db(record, cycles) == pytest.approx(33.98, abs=0.05)


def test_sndr_needs_the_signal_bin():
    codes, cycles = quantized_sine(10)
    with pytest.raises(ValueError):
        model.sndr_db(codes, cycles + 1)
    noisy = codes + np.random.default_rng(4).normal(0, 1, len(codes))
    assert model.sndr_db(noisy, cycles + 1) < 0


@pytest.mark.parametrize("record, signal_bin", [(np.ones(8), 1), (np.ones((64, 2)), 1), (np.arange(64.0), 40)])
def test_sndr_rejects_garbled_records(record, signal_bin):
    with pytest.raises(ValueError):
        model.sndr_db(record, signal_bin)


def test_coherent_bin_is_odd_and_near_the_target():
    assert model.coherent_bin(1 << 16, 4e6, 1.98e6) == 32441
    assert model.coherent_bin(1 << 14, 4e6, 1.98e6) == 8111
    assert model.coherent_bin(1 << 14, 4e6, 1.0e6) % 2 == 1


def test_model_of_an_ideal_converter_reaches_its_quantization_limit():
    rng = np.random.default_rng(1)
    codes, signal_bin = model_bench.sine_record(model.Converter(), model.ron_curve(0, 0, 0), 1.0, rng)
    assert model.sndr_db(codes, signal_bin) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.2)


# histogram

def test_ideal_ramp_has_no_dnl_and_no_missing_code():
    counts = model.code_histogram(ramp_codes(np.arange(1, 1024, dtype=float)))
    assert np.max(np.abs(model.histogram_dnl(counts))) < 1e-9
    assert model.missing_codes(counts) == 0


def test_wide_code_gives_its_dnl_and_the_neighbour_its_own():
    transitions = np.arange(1, 1024, dtype=float)
    transitions[300] += 0.5
    dnl = model.histogram_dnl(model.code_histogram(ramp_codes(transitions)))
    assert dnl[300 - 1] == pytest.approx(0.5, abs=0.02)
    assert dnl[301 - 1] == pytest.approx(-0.5, abs=0.02)
    assert np.max(np.abs(np.delete(dnl, [299, 300]))) < 0.02
    inl = model.inl_from_dnl(dnl)
    assert inl[301 - 1] == pytest.approx(0.5, abs=0.02)
    assert abs(inl[300 - 1]) < 0.02


def test_zero_width_code_is_missing():
    transitions = np.arange(1, 1024, dtype=float)
    transitions[500] = transitions[501]
    counts = model.code_histogram(ramp_codes(transitions))
    assert model.missing_codes(counts) == 1
    assert counts[501] == 0


@pytest.mark.parametrize("offset", [-3.5, 3.5])
def test_ramp_reaches_both_end_codes_past_an_offset(offset):
    rng = np.random.default_rng(6)
    counts = model.code_histogram(model_bench.ramp_record(model.Converter(offset_lsb=offset), rng, hits=4))
    assert model.missing_codes(counts) == 0
    narrow = model_bench.ramp_record(model.Converter(offset_lsb=offset), rng, hits=4, overdrive=2)
    assert model.missing_codes(model.code_histogram(narrow)) == 1


def short_msb(shortfall, noise_lsb):
    weights = model.IDEAL_WEIGHTS.astype(float)
    weights[0] -= shortfall
    return model.Converter(weights=weights, comparator_noise_lsb=noise_lsb)


def test_missing_code_is_counted_through_comparator_noise():
    # An MSB one LSB short leaves code 511 no width. With 0.12 LSB of noise the noisy ramp still
    # scatters hits onto it, which is the count that missed it.
    adc = short_msb(1.0, 0.12)
    noisy = model.code_histogram(model_bench.ramp_record(adc, np.random.default_rng(1)))
    assert noisy[511] > 0
    assert model.missing_codes(noisy) == 0
    assert model_bench.missing_code_count(adc) == 1


def test_narrow_code_under_noise_is_not_missing():
    assert model_bench.missing_code_count(short_msb(0.5, 0.12)) == 0
    assert model_bench.missing_code_count(model.Converter(comparator_noise_lsb=0.12, sampling_noise_lsb=0.1)) == 0


def test_missing_code_count_keeps_the_draw():
    adc = short_msb(1.0, 0.12)
    model_bench.missing_code_count(adc)
    assert adc.comparator_noise_lsb == 0.12


def test_histogram_rejects_codes_out_of_range():
    with pytest.raises(ValueError):
        model.code_histogram(np.array([0, 1024]))
    with pytest.raises(ValueError):
        model.histogram_dnl(np.zeros(1024))


# conversion

def test_ideal_conversion_is_the_floor_of_the_position_less_half_an_lsb():
    positions = np.array([0.2, 1.6, 100.3, 100.8, 512.0, 512.6, 1023.7, 1030.0, -3.0])
    assert model.convert(positions, model.Converter()).tolist() == [0, 1, 99, 100, 511, 512, 1023, 1023, 0]


@pytest.mark.parametrize("code", [1, 2, 256, 511, 512, 513, 1022, 1023])
def test_code_changes_where_the_circuit_does(code):
    # the circuit goes from code - 1 to code at p = code + 0.5
    below, above = model.convert([code + 0.5 - 0.01, code + 0.5 + 0.01], model.Converter()).tolist()
    assert (below, above) == (code - 1, code)


def test_code_changes_at_the_same_volts_as_the_circuit():
    # floor((vd*1024/vref + 1023)/2), the transistors' transfer, at 0.4 and 0.6 LSB either side of 0 V
    lsb = 2.0 / 1024
    volts = [-0.6 * lsb, -0.4 * lsb, 0.4 * lsb, 0.6 * lsb]
    codes = model.convert(model.input_position(volts, 1.0), model.Converter())
    assert codes.tolist() == [int(np.floor((v * 1024 + 1023) / 2)) for v in volts] == [510, 511, 511, 512]


def test_offset_and_kick_shift_the_thresholds_their_own_way():
    assert model.convert([100.3], model.Converter(offset_lsb=0.5))[0] == 99
    assert model.convert([100.3], model.Converter(offset_lsb=-0.5))[0] == 100
    assert model.convert([101.2], model.Converter())[0] == 100
    assert model.convert([101.2], model.Converter(offset_lsb=-0.5))[0] == 101
    assert model.kick(np.array([0, 1023]), 0.4).tolist() == pytest.approx([-0.4, 0.4])
    assert model.convert([1000.2], model.Converter(kick_lsb=0.4))[0] == 999
    assert model.convert([20.2], model.Converter(kick_lsb=0.4))[0] == 20


def test_noise_needs_a_generator():
    with pytest.raises(ValueError):
        model.convert([10.0], model.Converter(comparator_noise_lsb=0.1))


def test_comparator_noise_spreads_codes_by_its_sigma():
    rng = np.random.default_rng(3)
    codes = model.convert(np.full(20000, 500.5), model.Converter(comparator_noise_lsb=1.0), rng)
    assert 0.8 < np.std(codes) < 1.6


def test_input_position_spans_the_codes():
    assert model.input_position([-1.0, 0.0, 1.0], 1.0).tolist() == [0.0, 512.0, 1024.0]
    assert model.input_position([0.9], 0.9)[0] == 1024.0


def test_sampling_weight_of_an_ideal_array_is_one():
    assert model.sample_weights(model.IDEAL_WEIGHTS) == pytest.approx(1023.0 / 1023 * 1024 / 1024)
    heavy = model.IDEAL_WEIGHTS.astype(float)
    heavy[0] += 1.024
    assert model.sample_weights(heavy) == pytest.approx(1.001)


# bootstrapped switch

def test_tracking_lags_a_rising_input_by_its_rc():
    flat = model.ron_curve(100.0, 100.0, 100.0)
    held = model.tracked(np.array([0.5]), np.array([1e6]), flat, capacitance=1e-12)
    assert held[0] == pytest.approx(0.5 - 300 * 1e-12 * 1e6)


def test_ron_curve_passes_its_three_points():
    curve = model.ron_curve(80.0, 100.0, 130.0)
    assert curve(np.array([0.0, 0.5, 1.0])).tolist() == pytest.approx([80.0, 100.0, 130.0])


def test_signal_dependent_ron_makes_distortion():
    rng = np.random.default_rng(2)
    flat = model_bench.sine_record(model.Converter(), model.ron_curve(100, 100, 100), 1.0, rng)
    bent = model_bench.sine_record(model.Converter(), model.ron_curve(100, 1100, 3100), 1.0,
                                   np.random.default_rng(2))
    assert model.sndr_db(*bent) < model.sndr_db(*flat) - 3


# mismatch

def drawn_steps(rng, sigma, draws):
    units = 1 + sigma * rng.standard_normal((draws, 2, 31))
    edges = np.cumsum([0, 16, 8, 4, 2, 1])
    return [[[side[edges[k]:edges[k + 1]].sum() for k in range(5)] for side in draw] for draw in units]


@pytest.mark.parametrize("sigma", [0.001, 0.002])
def test_unit_sigma_pools_to_the_drawn_sigma(sigma):
    rng = np.random.default_rng(5)
    estimates = [model.unit_sigma(steps) for steps in drawn_steps(rng, sigma, 400)]
    assert np.mean(estimates) == pytest.approx(sigma, rel=0.04)


def test_unit_squares_add_up_over_sides():
    squares, freedom = model.unit_squares([[16.16, 8, 4, 2, 1]])
    share = np.array([16.16, 8, 4, 2, 1]) / (np.array([16, 8, 4, 2, 1]) * 31.16 / 31) - 1
    assert squares == pytest.approx(np.sum(np.array([16, 8, 4, 2, 1]) * share ** 2))
    assert freedom == 4
    assert model.unit_squares([[16.16, 8, 4, 2, 1], [16, 8, 4, 2, 1]]) == (pytest.approx(squares), 8)
    with pytest.raises(ValueError):
        model.unit_sigma([])


def test_unit_sigma_of_a_perfect_array_is_zero():
    assert model.unit_sigma([[16, 8, 4, 2, 1], [32, 16, 8, 4, 2]]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("steps", [[[16, 8, 4, 2]], [[16, 8, 4, 2, -1]], [[16, 8, 4, 2, 0]]])
def test_unit_sigma_rejects_garbled_steps(steps):
    with pytest.raises(ValueError):
        model.unit_sigma(steps)


def test_transition_sigma_at_the_msb_and_the_lsb():
    sigma = model.transition_sigma(0.001)
    assert sigma[511] == pytest.approx(0.001 * np.sqrt((31 * 1024 + 31 + 31 ** 2) / 2))
    assert sigma[0] == pytest.approx(0.001)
    assert sigma[31] == pytest.approx(0.001 * np.sqrt((1024 + 31 + 31 ** 2) / 2))


def test_dnl_3sigma_adds_the_arrays_own_dnl():
    assert model.dnl_3sigma(model.nominal_weights(31), 0.001) == pytest.approx(3 * 0.1279, abs=0.001)
    assert model.dnl_3sigma(model.nominal_weights(31.5), 0.0) == pytest.approx(0.5, abs=0.01)
    assert model.dnl_3sigma(model.nominal_weights(30.5), 0.0) == pytest.approx(0.5, abs=0.01)


def test_c4_matches_its_table():
    assert model.c4(2) == pytest.approx(0.7979, abs=1e-4)
    assert model.c4(10) == pytest.approx(0.9727, abs=1e-4)
    assert model.c4(801) == pytest.approx(1 - 1 / (4 * 800), abs=1e-6)


# block figures into the converter

def block_figures(offset_mv=0.0, kick_mv=0.0):
    weights = {f"w{bit}": float(1 << bit) for bit in range(10)}
    weights.update({"lsb_array_weight_lsb": 31.0, "unit_step_p_mv": 25.0, "unit_step_n_mv": 25.0})
    for side in "pn":
        weights.update({f"step_{side}{bit}_mv": 25.0 * (1 << (bit - 5)) for bit in range(5, 10)})
    return {"ron": {"ron_0": 80.0, "ron_05": 100.0, "ron_10": 120.0}, "cdac_weights": weights,
            "offset": {"offset_mv": offset_mv}, "noise": {"comparator_noise_mv": 0.2, "ktc_noise_mv": 0.05},
            "kickback": {"kick_code_mv": kick_mv}}


def test_converter_refers_the_comparator_to_the_input():
    adc, attenuation = blocks.converter(block_figures(), 1.0)
    assert attenuation == pytest.approx(0.8)
    assert adc.comparator_noise_lsb == pytest.approx(0.2 / (0.8 * 2000 / 1024))
    assert adc.sampling_noise_lsb == pytest.approx(0.05 / (2000 / 1024))
    assert adc.input_gain == pytest.approx(1.0)


def test_noise_block_runs_the_estimate_and_reads_its_figures(monkeypatch, tmp_path):
    import noise

    calls = []

    def estimate(folder, header, netlist):
        calls.append((folder, header, netlist))
        return "comparator_noise_mv = 0.7\nktc_noise_mv = 0.06\ninput_noise_mv = 0.85\n"

    monkeypatch.setattr(noise, "estimate", estimate)
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: pytest.fail("the noise block ran a deck"))
    figures = blocks.run_blocks(tmp_path, "h.spice", "n.spice", names=("noise",))
    assert calls == [(tmp_path, "h.spice", "n.spice")]
    assert figures == {"noise": {"comparator_noise_mv": 0.7, "ktc_noise_mv": 0.06}}


def test_noise_block_fails_without_its_figure(monkeypatch, tmp_path):
    import noise

    monkeypatch.setattr(noise, "estimate", lambda *arguments: "ktc_noise_mv = 0.06\n")
    with pytest.raises(ValueError, match="comparator_noise_mv"):
        blocks.run_blocks(tmp_path, "h.spice", "n.spice", names=("noise",))


def test_positive_comparator_offset_raises_the_codes():
    top_lsb_mv = 0.8 * 2000 / 1024
    adc, _ = blocks.converter(block_figures(offset_mv=top_lsb_mv), 1.0, noise=False)
    assert adc.offset_lsb == pytest.approx(-1.0)
    assert model.convert([100.5], adc)[0] == 101
    adc, _ = blocks.converter(block_figures(offset_mv=-top_lsb_mv), 1.0, noise=False)
    assert model.convert([100.5], adc)[0] == 99


def test_block_figures_missing_or_garbled_fail():
    with pytest.raises(ValueError):
        blocks.read_measures("w9 = 512\n", ("w9", "w8"))
    with pytest.raises(ValueError):
        blocks.read_measures("offset_mv = nan\n", ("offset_mv",))
    with pytest.raises(ValueError):
        blocks.read_measures("offset_mv = 1.2.3\n", ("offset_mv",))
    assert blocks.read_measures("offset_mv = -2.5e+00\n", ("offset_mv",)) == {"offset_mv": -2.5}
    with pytest.raises(KeyError):
        blocks.converter({"ron": {}}, 1.0)


# model against transistors

def test_code_difference_takes_the_largest_either_way():
    assert dc16.code_difference([10, 20, 30], [10, 22, 29]) == 2
    assert dc16.code_difference([10, 22, 29], [10, 20, 30]) == 2
    assert dc16.code_difference([5, 7], [8, 7]) == 3
    with pytest.raises(ValueError):
        dc16.code_difference([1, 2], [1])


def test_model_codes_at_dc16_inputs_follow_the_ideal_transfer():
    volts = dc16.inputs(1.0)
    codes = dc16.model_codes(volts, model.Converter(), 1.0)
    ideal = [int(np.floor((v + 1.0) * 512 - 0.5)) for v in volts]
    assert codes.tolist() == ideal
    assert sum(int(np.floor((v + 1.0) * 512)) != code for v, code in zip(volts, ideal)) == 8


# DAC residue at the strobe

def test_first_trial_residue_follows_the_input():
    adc = model.Converter(first_trial_settling_lsb=(-0.2, 0.4))
    values = model.settling(np.zeros(3, dtype=int), 9, np.array([0.0, 512.0, 1024.0]), adc)
    assert values == pytest.approx([-0.2, 0.1, 0.4])


def test_later_residue_only_after_a_cleared_bit():
    residues = np.zeros(9)
    residues[8 - 3] = 0.3  # bit 3
    adc = model.Converter(settling_lsb=residues)
    # code 16 set so far means bit 4 was kept; code 0 means it was cleared
    values = model.settling(np.array([16, 0]), 3, np.array([500.0, 500.0]), adc)
    assert values == pytest.approx([0.0, 0.3])
    assert model.settling(np.array([0]), 2, np.array([500.0]), adc) == pytest.approx([0.0])


def test_residue_moves_the_code_the_right_way():
    # input 0.2 LSB above the last trial's threshold (code 9 at 9.5), reached after bit 1 was cleared
    residues = np.zeros(9)
    residues[8] = 0.3  # bit 0
    position = np.array([9.7])
    assert model.convert(position, model.Converter())[0] == 9
    assert model.convert(position, model.Converter(settling_lsb=residues))[0] == 8
    assert model.convert(position, model.Converter(settling_lsb=-residues))[0] == 9


def test_tracking_delay_becomes_series_resistance():
    figures = {"ron": {"ron_0": 100.0, "ron_05": 150.0, "ron_10": 200.0}}
    plain = blocks.ron(figures)
    assert plain(0.5) == pytest.approx(150.0)
    delay_ns = (200.0 + 150.0 + 300.0) * model.SAMPLING_CAPACITANCE * 1e9
    with_track = blocks.ron({**figures, "track": {"track_delay_ns": delay_ns}})
    assert with_track(0.5) == pytest.approx(450.0)
    assert with_track(1.0) - with_track(0.0) == pytest.approx(100.0)


def test_tracking_delay_too_short_fails():
    figures = {"ron": {"ron_0": 100.0, "ron_05": 150.0, "ron_10": 200.0}, "track": {"track_delay_ns": 1.0}}
    with pytest.raises(ValueError):
        blocks.ron(figures)
