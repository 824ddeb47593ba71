#!/usr/bin/env python3
"""convert: the whole ADC converting DC points, and the model's codes for the three read in steady running."""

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

DECK = Path(__file__).resolve().parent / "convert.sp"
STEADY = (4, 5, 6)  # points converted after 1.25 us of running
FIGURES = ("code_error_lsb", "steady_shift_lsb", "lsbp_min", "lsbp_max", "lsbn_min", "lsbn_max",
           "topp_min", "topn_min", "drive_gap_ns")


def deck_inputs(text):
    """The differential DC points of the deck, vd0 onwards, from its .param line."""
    found = dict(re.findall(r"\bvd(\d+)=(\S+)", text))
    if not found:
        raise ValueError("no vd points in the deck")
    indices = sorted(int(index) for index in found)
    if indices != list(range(len(indices))):
        raise ValueError(f"the deck's points are not vd0 to vd{len(indices) - 1}")
    return [float(found[str(index)]) for index in indices]


def model_difference(codes, modelled):
    """Largest difference between the transistors' and the model's codes, either way."""
    codes, modelled = np.asarray(codes), np.asarray(modelled)
    if codes.shape != modelled.shape or not codes.size:
        raise ValueError("need one model code for every transistor code")
    return int(np.max(np.abs(codes - modelled)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    volts = deck_inputs(DECK.read_text())
    codes_names = tuple(f"code{index}" for index in range(len(volts)))

    with ThreadPoolExecutor(2) as pool:
        run = pool.submit(blocks.run_deck, "convert", folder, header, netlist)
        figures = blocks.run_blocks(folder, header, netlist, names=dc16.MODEL_BLOCKS, jobs=1)
        log = run.result()
    measured = blocks.read_measures(log, codes_names + FIGURES)

    adc, _ = blocks.converter(figures, vref, noise=False)
    steady = [volts[index] for index in STEADY]
    modelled = sar_model.convert(sar_model.input_position(steady, vref), adc)
    codes = [int(measured[f"code{index}"]) for index in STEADY]

    for name in codes_names + FIGURES:
        print(f"{name} = {measured[name]:g}")
    for index, code, model in zip(STEADY, codes, modelled):
        print(f"steady point {index}: vd {volts[index]:+.4f} V, code {code}, model {model}")
    print(f"steady_model_difference = {model_difference(codes, modelled)}")


if __name__ == "__main__":
    main()
