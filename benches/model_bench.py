#!/usr/bin/env python3
"""model: block runs at this corner and draw, then the behavioural model's spectrum and histogram."""

import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
from blocks import sar_model  # noqa: E402

RATE = 4e6
TONE = 1.98e6
POINTS = 1 << 16
LEVEL_DBFS = -0.5
RAMP_HITS = 64
RAMP_OVERDRIVE = 32


def sine_record(adc, ron, vref, rng, points=POINTS):
    """Codes of a coherent -0.5 dBFS sine near 1.98 MHz, and its signal bin."""
    signal_bin = sar_model.coherent_bin(points, RATE, TONE)
    times = np.arange(points) / RATE
    amplitude = 10 ** (LEVEL_DBFS / 20) * vref
    held = sar_model.sampled_sine(times, amplitude, signal_bin * RATE / points, rng.uniform(0, 2 * np.pi), ron)
    return sar_model.convert(sar_model.input_position(held, vref), adc, rng), signal_bin


def ramp_record(adc, rng, hits=RAMP_HITS, overdrive=RAMP_OVERDRIVE):
    """Codes of a slow ramp that overdrives both ends of the range by 32 LSB.

    The overdrive must exceed the comparator's offset, which reaches 3.5 LSB in a 3-sigma draw at
    ff_hot, or the end code goes missing through the test and not the converter."""
    positions = np.linspace(-overdrive, sar_model.CODES + overdrive, hits * (sar_model.CODES + 2 * overdrive))
    return sar_model.convert(positions / adc.input_gain, adc, rng)


def missing_code_count(adc, hits=RAMP_HITS):
    """Codes that a noiseless ramp through this draw never hits.

    The noise is left out because, near a code that the array skips, it scatters decisions onto
    that code and a missing code collects hits. A code narrower than one ramp step (1/64 LSB at
    64 hits a code) counts as missing."""
    quiet = dataclasses.replace(adc, comparator_noise_lsb=0.0, sampling_noise_lsb=0.0)
    return sar_model.missing_codes(sar_model.code_histogram(ramp_record(quiet, None, hits)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    jobs = int(os.environ.get("MODEL_JOBS") or 4)

    # A kick linear in the trial code is a gain error, which moves neither SNDR nor DNL, so these
    # runs leave the kickback deck to dc16, where the model's codes are held to the transistors'.
    # The DAC's residue at the strobe is under 0.02 LSB at every corner and does not depend on the
    # draw, so the dac_settling deck runs only where the model meets the transistors' sine.
    figures = blocks.run_blocks(folder, header, netlist, names=("ron", "cdac_weights", "offset", "noise"),
                                 jobs=jobs)
    adc, attenuation = blocks.converter(figures, vref)
    ron = blocks.ron(figures)
    rng = np.random.default_rng(seed)

    # spectrum
    codes, signal_bin = sine_record(adc, ron, vref, rng)
    sndr = sar_model.sndr_db(codes, signal_bin)

    # histogram of this draw, with noise, and its missing codes without
    counts = sar_model.code_histogram(ramp_record(adc, rng))
    missing = missing_code_count(adc)
    dnl = sar_model.histogram_dnl(counts)
    inl = sar_model.inl_from_dnl(dnl)

    # DNL at 3 sigma of the pooled unit sigma
    sigma_unit = sar_model.unit_sigma(blocks.msb_steps(figures))
    weights = sar_model.nominal_weights(figures["cdac_weights"]["lsb_array_weight_lsb"])
    dnl_3sigma = sar_model.dnl_3sigma(weights, sigma_unit)

    (folder / "model_parameters.json").write_text(json.dumps(
        {"vref": vref, "seed": seed, "blocks": figures, "attenuation": attenuation,
         "converter": {key: np.asarray(value).tolist() for key, value in vars(adc).items()}}, indent=1))

    print(f"attenuation = {attenuation:.4f}")
    print(f"offset_lsb = {adc.offset_lsb:.4f}")
    print(f"noise_lsb = {np.hypot(adc.comparator_noise_lsb, adc.sampling_noise_lsb):.4f}")
    print(f"unit_sigma_pct = {100 * sigma_unit:.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_3sigma_lsb = {dnl_3sigma:.4f}")
    print(f"missing_codes = {missing}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
