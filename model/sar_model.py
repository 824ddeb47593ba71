"""Behavioural model of the 10-bit split-CDAC SAR converter, one function for each effect."""

from dataclasses import dataclass, field

import numpy as np
from scipy import special

BITS = 10
CODES = 1 << BITS
TOP_CODE = CODES - 1

# units of each bit, bit 9 first; an MSB-side unit weighs 32 LSB, an LSB-side unit 1 LSB
UNITS = np.array([16, 8, 4, 2, 1, 16, 8, 4, 2, 1])
UNIT_WEIGHT = np.array([32] * 5 + [1] * 5)
IDEAL_WEIGHTS = UNITS * UNIT_WEIGHT
MSB_SIDE = slice(0, 5)
LSB_SIDE = slice(5, 10)

# Each side switches 1023 LSB and the N array takes the complement of the code, so the DAC's
# mid-scale falls between codes 511 and 512. A trial bit is kept only when the input is half an
# LSB above the trial code's level, and the transfer is floor(p - 0.5).
HALF_LSB = 0.5

# per side, at ss_cold, the largest it gets
SAMPLING_CAPACITANCE = 5.3e-12
SOURCE_RESISTANCE = 200.0
INPUT_COMMON_MODE = 0.5


@dataclass
class Converter:
    """Everything a conversion depends on, in LSB of the differential full scale."""

    weights: np.ndarray = field(default_factory=lambda: IDEAL_WEIGHTS.astype(float))
    input_gain: float = 1.0
    offset_lsb: float = 0.0
    kick_lsb: float = 0.0
    comparator_noise_lsb: float = 0.0
    sampling_noise_lsb: float = 0.0
    first_trial_settling_lsb: tuple = (0.0, 0.0)
    settling_lsb: np.ndarray = field(default_factory=lambda: np.zeros(BITS - 1))


# input and DAC levels

def input_position(volts, vref):
    """A differential input as a position on the DAC's scale, 0 at -VREF and 1024 at +VREF."""
    return (np.asarray(volts, dtype=float) / vref + 1.0) * CODES / 2


def bits_of(codes):
    """Bit matrix of codes, bit 9 in the first column."""
    codes = np.asarray(codes, dtype=np.int64)
    return (codes[..., None] >> np.arange(BITS - 1, -1, -1)) & 1


def dac_level(codes, weights):
    """The DAC's level for each code, the sum of the weights of its set bits."""
    return bits_of(codes) @ np.asarray(weights, dtype=float)


def kick(codes, kick_lsb):
    """Strobe kick on the tops, linear in the trial code and zero at mid-scale."""
    return kick_lsb * (2.0 * np.asarray(codes) / TOP_CODE - 1.0)


def sample_weights(weights):
    """Input's weight against the DAC's: the 31 MSB-side units and the one unit that stands in for the LSB sub-array."""
    weights = np.asarray(weights, dtype=float)
    return (weights[MSB_SIDE].sum() + weights[4]) / CODES


def settling(codes, bit, position, converter):
    """DAC residue at a trial's strobe, in LSB, positive where the DAC still reads high.

    The first trial moves every MSB plate away from the held input, so its residue runs from the
    -FS figure to the +FS one with the input. A later trial carries its bit's residue when the trial
    before it cleared the bit above, the transition that the dac_settling bench measures, and none
    when that bit was kept."""
    if bit == BITS - 1:
        low, high = converter.first_trial_settling_lsb
        return low + (high - low) * np.clip(np.asarray(position, dtype=float) / CODES, 0.0, 1.0)
    cleared = ((np.asarray(codes) >> (bit + 1)) & 1) == 0
    return np.where(cleared, np.asarray(converter.settling_lsb, dtype=float)[BITS - 2 - bit], 0.0)


# bootstrapped switch

def ron_curve(ron_at_0, ron_at_half, ron_at_1):
    """Quadratic on-resistance against input voltage through the three bench points."""
    return np.polynomial.Polynomial.fit([0.0, 0.5, 1.0], [ron_at_0, ron_at_half, ron_at_1], 2).convert()


def tracked(volts, slope, ron, capacitance=SAMPLING_CAPACITANCE):
    """Voltage held on a side's plates: the input lags by the RC of the source and the switch at that voltage."""
    return volts - (SOURCE_RESISTANCE + ron(volts)) * capacitance * slope


def sampled_sine(times, amplitude, frequency, phase, ron, capacitance=SAMPLING_CAPACITANCE):
    """Differential voltage held at each sampling instant for a sine around the input common mode."""
    angle = 2 * np.pi * frequency * times + phase
    differential = amplitude * np.sin(angle)
    slope = amplitude * 2 * np.pi * frequency * np.cos(angle)
    positive = tracked(INPUT_COMMON_MODE + differential / 2, slope / 2, ron, capacitance)
    negative = tracked(INPUT_COMMON_MODE - differential / 2, -slope / 2, ron, capacitance)
    return positive - negative


# conversion

def convert(position, converter, rng=None):
    """Binary search of each input position, one comparator decision a bit.

    The comparator keeps a bit when the held input is at or above the trial level plus half an
    LSB, shifted by its offset, the strobe kick and the DAC's residue at the strobe, with a fresh
    noise draw in each decision."""
    position = np.asarray(position, dtype=float) * converter.input_gain
    if converter.sampling_noise_lsb or converter.comparator_noise_lsb:
        if rng is None:
            raise ValueError("a converter with noise needs a random generator")
        position = position + rng.normal(0.0, converter.sampling_noise_lsb, position.shape)
    codes = np.zeros(position.shape, dtype=np.int64)
    for bit in range(BITS - 1, -1, -1):
        trial = codes | (1 << bit)
        threshold = (dac_level(trial, converter.weights) + HALF_LSB + converter.offset_lsb
                     + kick(trial, converter.kick_lsb) + settling(codes, bit, position, converter))
        decision = position
        if converter.comparator_noise_lsb:
            decision = position + rng.normal(0.0, converter.comparator_noise_lsb, position.shape)
        codes = np.where(decision >= threshold, trial, codes)
    return codes


# spectrum

def coherent_bin(points, rate, target):
    """Odd FFT bin nearest a target frequency, so the record holds a whole number of periods."""
    cycles = int(round(target / rate * points))
    return cycles if cycles % 2 else cycles + (1 if target / rate * points > cycles else -1)


def sndr_db(codes, signal_bin):
    """Signal to noise and distortion of a coherent record, rectangular window, DC left out."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 16:
        raise ValueError("need a one-dimensional record of 16 or more codes")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if not 0 < signal_bin < len(power) - 1:
        raise ValueError("signal bin outside the spectrum")
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no signal in the signal bin")
    if rest <= 0:
        raise ValueError("no noise or distortion in the record")
    return 10 * np.log10(signal / rest)


# histogram

def code_histogram(codes):
    """Hits of every code from 0 to 1023."""
    codes = np.asarray(codes)
    if codes.min() < 0 or codes.max() > TOP_CODE:
        raise ValueError("code outside 0 to 1023")
    return np.bincount(codes, minlength=CODES)


def histogram_dnl(counts):
    """DNL of codes 1 to 1022 from a ramp's histogram; the end codes take the overrange."""
    inner = np.asarray(counts, dtype=float)[1:-1]
    if inner.mean() <= 0:
        raise ValueError("empty histogram")
    return inner / inner.mean() - 1.0


def inl_from_dnl(dnl):
    """Endpoint INL at each code's lower transition, from the DNL of the codes above code 0."""
    edges = np.concatenate([[0.0], np.cumsum(dnl)])
    return edges - np.linspace(0.0, edges[-1], len(edges))


def missing_codes(counts):
    """Codes that never appear."""
    return int(np.count_nonzero(np.asarray(counts) == 0))


# mismatch

def unit_squares(msb_steps):
    """Unit-weighted sum of squares of the MSB-side bit steps of each side, and its degrees of freedom.

    Each bit's step against its share of the side's total is a group mean about the grand mean,
    so the sum over the five bits carries four degrees of freedom a side."""
    squares, freedom = 0.0, 0
    for steps in msb_steps:
        steps = np.asarray(steps, dtype=float)
        if steps.shape != (5,) or np.any(steps <= 0):
            raise ValueError("need five positive MSB-side steps a side, bit 9 first")
        share = steps / (UNITS[MSB_SIDE] * steps.sum() / UNITS[MSB_SIDE].sum()) - 1.0
        squares += np.sum(UNITS[MSB_SIDE] * share ** 2)
        freedom += len(steps) - 1
    return squares, freedom


def unit_sigma(msb_steps):
    """Unit capacitor sigma, relative, from the MSB-side bit steps of each side."""
    squares, freedom = unit_squares(msb_steps)
    if not freedom:
        raise ValueError("no MSB-side steps")
    return np.sqrt(squares / freedom) / c4(freedom + 1)


def c4(samples):
    """Bias of a sample standard deviation, E[s] = c4 sigma."""
    return np.sqrt(2.0 / (samples - 1)) * np.exp(special.gammaln(samples / 2) - special.gammaln((samples - 1) / 2))


def nominal_weights(lsb_array_weight):
    """The model's array: ideal bits, with the LSB sub-array at its extracted weight."""
    weights = IDEAL_WEIGHTS.astype(float)
    weights[LSB_SIDE] *= lsb_array_weight / IDEAL_WEIGHTS[LSB_SIDE].sum()
    return weights


def transition_sigma(sigma_unit):
    """Sigma in LSB of each code's width, codes 0 to 1022, for a relative unit sigma.

    Going from code c to c + 1 switches some units on and others off. Each unit's error is
    independent, the bridge scales the LSB sub-array's net change, and the P and N arrays average."""
    flips = np.abs(np.diff(bits_of(np.arange(CODES)), axis=0))
    unit_variance = flips @ (UNITS * UNIT_WEIGHT.astype(float) ** 2)
    lsb_change = np.diff(dac_level(np.arange(CODES), np.where(np.arange(BITS) >= 5, IDEAL_WEIGHTS, 0)))
    return sigma_unit * np.sqrt((unit_variance + lsb_change ** 2) / 2)


def array_dnl(weights):
    """DNL of codes 1 to 1022 of an array with these weights, without comparator or noise."""
    widths = np.diff(dac_level(np.arange(CODES), weights))[1:]
    return widths / widths.mean() - 1.0


def dnl_3sigma(weights, sigma_unit):
    """Peak DNL at 3 sigma over codes 1 to 1022: the array's own DNL plus three sigmas of its width."""
    return float(np.max(np.abs(array_dnl(weights)) + 3 * transition_sigma(sigma_unit)[1:]))
