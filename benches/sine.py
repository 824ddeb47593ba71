#!/usr/bin/env python3
"""sine: the whole ADC on transistors converting a coherent sine, beside the model for the same samples."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
from blocks import sar_model  # noqa: E402

RATE = 4e6
TONE = 1.98e6
LEVEL_DBFS = -0.5
RECORD = 32  # codes in the coherent record, one period of the input's pattern
LEAD = 4  # flagged conversions after reset and after a release, each compared with its twin in the record
PHASE_DEG = 10.0

LINE = re.compile(r"^conversion (\S+) code (\S+) drdy (\S+) sample (\S+) vcm (\S+)\s*$")


class Unreadable(ValueError):
    pass


def tone(record=RECORD, rate=RATE, target=TONE):
    """Signal bin and frequency of the coherent tone nearest the target."""
    signal_bin = sar_model.coherent_bin(record, rate, target)
    return signal_bin, signal_bin * rate / record


def read_conversions(text, count):
    """Code, DRDY time, sampling instant and vcm of each flagged conversion, in order.

    A failed measure in ngspice keeps its last value, so a missing edge shows as a time that does
    not move on; every time must rise, and each conversion must sample before its own DRDY and
    after the previous one."""
    rows = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            index = int(float(match[1]))
            values = [float(value) for value in match.groups()[1:]]
        except ValueError:
            raise Unreadable(f"garbled conversion line: {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise Unreadable(f"conversion {index} has a value that is not finite")
        rows[index] = values
    if sorted(rows) != list(range(1, count + 1)):
        raise Unreadable(f"expected conversions 1 to {count}, found {sorted(rows)}")
    table = np.array([rows[index] for index in range(1, count + 1)])
    codes, drdy, sample, vcm = table.T
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > sar_model.TOP_CODE):
        raise Unreadable("a code is not a whole number from 0 to 1023")
    if np.any(np.diff(drdy) <= 0) or np.any(np.diff(sample) <= 0):
        raise Unreadable("DRDY or sampling times do not rise, so an edge was missed")
    if np.any(sample >= drdy) or np.any(sample[1:] <= drdy[:-1]):
        raise Unreadable("a conversion's sampling instant is not between the previous DRDY and its own")
    return codes.astype(int), drdy, sample, vcm


def twins(sample, record, frequency):
    """For each conversion, the index of the record conversion that held the same input value.

    The tone is coherent over the record, so an instant a whole number of tone periods from one of
    the record's sampling instants sees the same input. A conversion with no such twin, or one
    whose instant is more than 0.1 ns off the record's grid, is an error."""
    sample = np.asarray(sample)
    instants = sample[record]
    found = []
    for instant in sample:
        periods = (instant - instants) * frequency
        match = np.flatnonzero(np.abs(periods - np.round(periods)) * 1e9 / frequency < 0.1)
        if len(match) != 1:
            raise Unreadable(f"the conversion sampled at {instant * 1e9:.3f} ns has no twin in the record")
        found.append(record.start + int(match[0]))
    return np.array(found)


def lead_error(codes, leads, twin):
    """Worst code difference of the lead conversions from their twins in steady running."""
    codes = np.asarray(codes)
    leads = np.asarray(leads)
    if not leads.size:
        raise ValueError("no lead conversions")
    return int(np.max(np.abs(codes[leads] - codes[np.asarray(twin)[leads]])))


def model_codes(times, adc, ron, amplitude, frequency, phase, vref):
    """The model's noiseless codes for the input held at the same instants."""
    held = sar_model.sampled_sine(np.asarray(times), amplitude, frequency, phase, ron)
    return sar_model.convert(sar_model.input_position(held, vref), adc)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    before = LEAD + RECORD
    count = before + LEAD
    signal_bin, frequency = tone()
    amplitude = 10 ** (LEVEL_DBFS / 20) * vref
    params = (f".param conversions={before} lead={LEAD} amplitude={amplitude:.6f} frequency={frequency:.1f}"
              f" phase_deg={PHASE_DEG}\n")

    # the model's block decks run beside the long transistor run
    names = ("ron", "track", "cdac_weights", "offset", "kickback", "dac_settling")
    with ThreadPoolExecutor(2) as pool:
        run = pool.submit(blocks.run_deck, "sine_run", folder, header, netlist, params=params)
        figures = blocks.run_blocks(folder, header, netlist, names=names, jobs=1)
        log = run.result()

    codes, drdy, sample, vcm = read_conversions(log, count)
    record = slice(LEAD, LEAD + RECORD)
    twin = twins(sample, record, frequency)
    after_reset = np.arange(LEAD)
    after_release = np.arange(before, count)
    adc, _ = blocks.converter(figures, vref, noise=False)
    modelled = model_codes(sample, adc, blocks.ron(figures), amplitude, frequency, np.radians(PHASE_DEG), vref)

    for index in range(count):
        print(f"code {index + 1}: {codes[index]} model {modelled[index]} twin {codes[twin[index]]}"
              f" at {sample[index] * 1e9:.3f} ns, vcm {vcm[index] * 1e3:.2f} mV")
    steady_vcm = vcm[record]
    print(f"frequency_mhz = {frequency / 1e6:.6f}")
    print(f"sndr_db = {sar_model.sndr_db(codes[record], signal_bin):.3f}")
    print(f"model_sndr_db = {sar_model.sndr_db(modelled[record], signal_bin):.3f}")
    print(f"model_code_difference = {int(np.max(np.abs(codes[record] - modelled[record])))}")
    print(f"reset_code_error = {lead_error(codes, after_reset, twin)}")
    print(f"release_code_error = {lead_error(codes, after_release, twin)}")
    print(f"lead_code_error = {lead_error(codes, np.concatenate([after_reset, after_release]), twin)}")
    print(f"vcm_mean_mv = {steady_vcm.mean() * 1e3:.3f}")
    print(f"vcm_spread_mv = {np.ptp(steady_vcm) * 1e3:.3f}")
    print(f"vcm_first_mv = {vcm[0] * 1e3:.3f}")


if __name__ == "__main__":
    main()
