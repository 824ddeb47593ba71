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
import dc16  # noqa: E402
from blocks import sar_model  # noqa: E402

RATE = 4e6
TONE = 1.98e6
LEVEL_DBFS = -0.5
RECORD = 32  # codes in the coherent record, one period of the input's pattern
LEAD = 4  # flagged conversions after reset and after a release, each compared with its twin in the record
PHASE_DEG = 10.0
# the sampling network's decks and the DC model's, which leave out the kick and the DAC residue as in dc16
MODEL_BLOCKS = ("ron", "track") + dc16.MODEL_BLOCKS
RUNS = ((0.0, 1), (180.0, 0))  # tone phase offset in degrees, and whether the run takes a power-down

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


def twins(angles, record_angles, frequency, tolerance=0.1e-9):
    """For each conversion, the index in the record of the conversion that held the same input value.

    Two samples of the coherent tone hold the same value when the tone's phase at their instants is
    the same. A conversion with no such twin, or whose phase is more than 0.1 ns of the tone off every
    record phase, is an error."""
    record_angles = np.asarray(record_angles)
    limit = 2 * np.pi * frequency * tolerance
    found = []
    for angle in np.asarray(angles):
        apart = np.angle(np.exp(1j * (angle - record_angles)))
        match = np.flatnonzero(np.abs(apart) < limit)
        if len(match) != 1:
            raise Unreadable(f"the conversion at tone phase {np.degrees(angle) % 360:.3f} deg has no twin in the record")
        found.append(int(match[0]))
    return np.array(found)


def lead_error(codes, record_codes, twin):
    """Worst code difference of conversions from their twins in the record, in steady running."""
    codes = np.asarray(codes)
    if not codes.size:
        raise ValueError("no lead conversions")
    return int(np.max(np.abs(codes - np.asarray(record_codes)[np.asarray(twin)])))


def vcm_shift(vcm, record_vcm, twin):
    """vcm at a conversion's sampling instant less that at its twin in steady running, the larger either way, in volts."""
    vcm = np.asarray(vcm, dtype=float)
    if not vcm.size:
        raise ValueError("no conversions")
    shifts = vcm - np.asarray(record_vcm, dtype=float)[np.asarray(twin)]
    if not np.all(np.isfinite(shifts)):
        raise ValueError("a vcm is not finite")
    return float(shifts[np.argmax(np.abs(shifts))])


def model_codes(times, adc, ron, amplitude, frequency, phase, vref):
    """The model's noiseless codes for the input held at the same instants."""
    held = sar_model.sampled_sine(np.asarray(times), amplitude, frequency, phase, ron)
    return sar_model.convert(sar_model.input_position(held, vref), adc)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    signal_bin, frequency = tone()
    amplitude = 10 ** (LEVEL_DBFS / 20) * vref
    half = RECORD // 2

    # Two runs side by side, each holding half the record. The second's tone starts half a turn
    # later, which is 16 samples on in the coherent pattern, so its half follows the first's.
    # Only the first takes a power-down after its record and converts LEAD more after the release.
    def params(offset, release):
        return (f".param conversions={LEAD + half} lead={LEAD} release={release} amplitude={amplitude:.6f}"
                f" frequency={frequency:.1f} phase_deg={PHASE_DEG + offset}\n")

    # the two runs first and the block decks after them, at most SINE_JOBS ngspice runs at once
    jobs = int(os.environ.get("SINE_JOBS") or len(RUNS) + 1)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        runs = [pool.submit(blocks.run_deck, "sine_run", folder, header, netlist, params=params(offset, release),
                            stem=f"sine_run_{index}")
                for index, (offset, release) in enumerate(RUNS)]
        decks = {name: pool.submit(blocks.run_deck, name, folder, header, netlist) for name in MODEL_BLOCKS}
        figures = {name: blocks.read_measures(deck.result(), blocks.BLOCKS[name]) for name, deck in decks.items()}
        logs = [run.result() for run in runs]

    adc, _ = blocks.converter(figures, vref, noise=False)
    ron = blocks.ron(figures)
    results = []
    for log, (offset, release) in zip(logs, RUNS):
        count = LEAD + half + LEAD * release
        codes, _, sample, vcm = read_conversions(log, count)
        phase = np.radians(PHASE_DEG + offset)
        results.append(dict(codes=codes, sample=sample, vcm=vcm, angle=2 * np.pi * frequency * sample + phase,
                            model=model_codes(sample, adc, ron, amplitude, frequency, phase, vref)))

    record = slice(LEAD, LEAD + half)
    record_codes = np.concatenate([run["codes"][record] for run in results])
    record_model = np.concatenate([run["model"][record] for run in results])
    record_angles = np.concatenate([run["angle"][record] for run in results])
    record_vcm = np.concatenate([run["vcm"][record] for run in results])
    reset = [(run["codes"][:LEAD], run["angle"][:LEAD]) for run in results]
    release = [(run["codes"][LEAD + half:], run["angle"][LEAD + half:]) for run in results if len(run["codes"]) > LEAD + half]
    if not release:
        raise Unreadable("no conversions after the release")

    for number, run in enumerate(results):
        twin = twins(run["angle"], record_angles, frequency)
        for index in range(len(run["codes"])):
            print(f"run {number} code {index + 1}: {run['codes'][index]} model {run['model'][index]}"
                  f" twin {record_codes[twin[index]]} at {run['sample'][index] * 1e9:.3f} ns,"
                  f" vcm {run['vcm'][index] * 1e3:.2f} mV, twin's {record_vcm[twin[index]] * 1e3:.2f} mV")

    def worst(groups):
        return max(lead_error(codes, record_codes, twins(angles, record_angles, frequency)) for codes, angles in groups)

    # the first flagged sample after reset in each run and after the release, against its twin's
    firsts = [(run["vcm"][0], run["angle"][0]) for run in results]
    firsts += [(run["vcm"][LEAD + half], run["angle"][LEAD + half]) for run in results if len(run["vcm"]) > LEAD + half]
    first_shift = vcm_shift([vcm for vcm, _ in firsts], record_vcm,
                            twins([angle for _, angle in firsts], record_angles, frequency))

    print(f"frequency_mhz = {frequency / 1e6:.6f}")
    print(f"sndr_db = {sar_model.sndr_db(record_codes, signal_bin):.3f}")
    print(f"model_sndr_db = {sar_model.sndr_db(record_model, signal_bin):.3f}")
    print(f"model_code_difference = {int(np.max(np.abs(record_codes - record_model)))}")
    print(f"reset_code_error = {worst(reset)}")
    print(f"release_code_error = {worst(release)}")
    print(f"lead_code_error = {worst(reset + release)}")
    print(f"vcm_mean_mv = {record_vcm.mean() * 1e3:.3f}")
    print(f"vcm_spread_mv = {np.ptp(record_vcm) * 1e3:.3f}")
    print(f"vcm_first_mv = {max(run['vcm'][0] for run in results) * 1e3:.3f}")
    print(f"vcm_first_shift_mv = {abs(first_shift) * 1e3:.3f}")


if __name__ == "__main__":
    main()
