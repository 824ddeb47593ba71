#!/usr/bin/env python3
"""dc16: sixteen separate two-conversion runs of the whole ADC side by side, and the model at the same inputs."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
from blocks import sar_model  # noqa: E402

POINTS = 16
SPAN = 0.97  # of full scale, so the end points sit inside the range at every corner
MEASURES = ("code", "lsbp_min", "lsbp_max", "lsbn_min", "lsbn_max", "top_min", "topn_min")
# what the model's noiseless DC codes depend on
# The bootstrap's resistance and the tracking delay move only a moving input. The code-dependent kick
# (0.11 mV at the top at worst, 0.07 LSB at full scale) and the DAC residue at the strobe (0.02 LSB)
# are left out too, because their decks would cost CI a quarter of an hour for less than 0.1 LSB.
MODEL_BLOCKS = ("cdac_weights", "offset")


def inputs(vref, points=POINTS, span=SPAN):
    """Differential inputs in volts, evenly spread and offset by a third of a step to avoid code centres."""
    step = 2 * span * vref / (points - 1)
    return [-span * vref + k * step + step / 3 * (0 < k < points - 1) for k in range(points)]


def read_measures(text, names=MEASURES):
    """The named .meas results of a point's log; a missing, failed or garbled one is an error."""
    return blocks.read_measures(text, names)


def endpoint_error(volts, codes, vref):
    """Worst code error in LSB after the line through the two end points is removed."""
    if len(volts) != len(codes) or len(volts) < 3:
        raise ValueError("need three or more points, one code each")
    ideal = [v * 1024 / vref / 2 for v in volts]
    centres = [c + 0.5 for c in codes]
    gain = (centres[-1] - centres[0]) / (ideal[-1] - ideal[0])
    if gain <= 0:
        raise ValueError("codes do not rise with the input")
    return max(abs(c - (centres[0] + gain * (x - ideal[0]))) for x, c in zip(ideal, centres))


def raw_error(volts, codes, vref):
    """Worst distance in LSB of a code centre from the ideal transfer, before any fit."""
    if len(volts) != len(codes) or not volts:
        raise ValueError("need one code for every input")
    return max(abs(c + 0.5 - (v * 1024 / vref + 1023) / 2) for v, c in zip(volts, codes))


def model_codes(volts, adc, vref):
    """The model's codes at DC inputs, without noise, since the transistor runs have none."""
    return sar_model.convert(sar_model.input_position(volts, vref), adc)


def differences(codes, reference):
    """Model codes minus transistor codes, input by input."""
    if len(codes) != len(reference) or not len(codes):
        raise ValueError("need one model code for every transistor code")
    difference = np.asarray(codes, dtype=float) - np.asarray(reference, dtype=float)
    if not np.all(np.isfinite(difference)):
        raise ValueError("a code is not a finite number")
    return difference


def code_difference(codes, reference):
    """Largest difference in codes, either way."""
    return int(np.max(np.abs(differences(codes, reference))))


def codes_differing(codes, reference):
    """How many inputs the model and the transistors convert to different codes."""
    return int(np.count_nonzero(differences(codes, reference)))


def mean_difference(codes, reference):
    """Mean signed difference, positive where the model's codes sit above the transistors'."""
    return float(np.mean(differences(codes, reference)))


def run_point(index, vd, folder, header, netlist):
    log = blocks.run_deck("dc16_run", folder, header, netlist, params=f".param vd={vd:.6f}\n", stem=f"point{index:02d}")
    return read_measures(log)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    jobs = int(os.environ.get("DC16_JOBS") or len(os.sched_getaffinity(0)))
    volts = inputs(vref)

    # the model's block decks share the pool with the sixteen points, at most DC16_JOBS runs at once
    with ThreadPoolExecutor(max(1, min(jobs, POINTS))) as pool:
        logs = {name: pool.submit(blocks.run_deck, name, folder, header, netlist) for name in MODEL_BLOCKS}
        points = [pool.submit(run_point, index, vd, folder, header, netlist) for index, vd in enumerate(volts)]
        results = [point.result() for point in points]
        figures = {name: blocks.read_measures(log.result(), blocks.BLOCKS[name]) for name, log in logs.items()}

    codes = [result["code"] for result in results]
    adc, _ = blocks.converter(figures, vref, noise=False)
    modelled = model_codes(volts, adc, vref)
    for index, (vd, result) in enumerate(zip(volts, results)):
        print(f"point{index:02d}_vd = {vd:.6f}")
        print(f"point{index:02d}_code = {result['code']:.0f}")
        print(f"point{index:02d}_model_code = {modelled[index]}")
    print(f"model_code_difference = {code_difference(modelled, codes)}")
    print(f"model_codes_differing = {codes_differing(modelled, codes)}")
    print(f"model_code_mean_difference = {mean_difference(modelled, codes):.4f}")
    print(f"error_lsb = {endpoint_error(volts, codes, vref):.4f}")
    print(f"raw_error_lsb = {raw_error(volts, codes, vref):.4f}")
    for name, pick in (("lsbp_min", min), ("lsbp_max", max), ("lsbn_min", min), ("lsbn_max", max),
                       ("top_min", min), ("topn_min", min)):
        print(f"{name} = {pick(result[name] for result in results):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"dc16: {error}", file=sys.stderr)
        sys.exit(1)
