#!/usr/bin/env python3
"""Pooled unit sigma over the cdac_weights draws, its one-sided upper bound and the peak DNL at that bound."""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy import stats

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
from blocks import sar_model  # noqa: E402

CONFIDENCE = 0.95
WEIGHTS = tuple(f"w{bit}" for bit in range(9, -1, -1))
FIGURES = tuple(f"step_{side}{bit}_mv" for side in "pn" for bit in range(9, 4, -1)) + WEIGHTS + ("dnl_msb_lsb",)


def read_draws(folder, draws):
    """Figures of every draw's log under folder (one run folder a draw); a missing or short draw is an error."""
    if draws < 1:
        raise ValueError("need one draw or more")
    logs = sorted(Path(folder).glob("*_sample_*/run.log"))
    if len(logs) != draws:
        raise ValueError(f"expected {draws} draws under {folder}, found {len(logs)}")
    figures = []
    for log in logs:
        try:
            figures.append(blocks.read_measures(log.read_text(), FIGURES))
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
    return figures


def msb_steps(figures):
    return [[figures[f"step_{side}{bit}_mv"] for bit in range(9, 4, -1)] for side in "pn"]


def pooled_sigma(draws, confidence=CONFIDENCE):
    """Unit sigma pooled over the draws, its one-sided upper bound, and the degrees of freedom.

    The draws' sums of squares add up, and their total over sigma squared is chi-square on the
    pooled degrees of freedom, so the bound divides by that distribution's lower quantile."""
    squares, freedom = 0.0, 0
    for figures in draws:
        draw_squares, draw_freedom = sar_model.unit_squares(msb_steps(figures))
        squares += draw_squares
        freedom += draw_freedom
    if not freedom:
        raise ValueError("no draws")
    sigma = np.sqrt(squares / freedom) / sar_model.c4(freedom + 1)
    bound = np.sqrt(squares / stats.chi2.ppf(1 - confidence, freedom))
    return float(sigma), float(bound), freedom


def upper_sigma(values, confidence=CONFIDENCE):
    """Sample standard deviation and its one-sided upper bound, on n - 1 degrees of freedom."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise ValueError("need two values or more")
    deviation = np.std(values, ddof=1)
    return float(deviation), float(deviation * np.sqrt((len(values) - 1) / stats.chi2.ppf(1 - confidence, len(values) - 1)))


def mean_weights(draws):
    """The array's systematic bit weights, the mean over the draws."""
    return np.mean([[figures[name] for name in WEIGHTS] for figures in draws], axis=0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the cdac_weights runs, OUT/spec/cdac_weights")
    parser.add_argument("--draws", type=int, required=True, help="how many draws the run made")
    arguments = parser.parse_args()

    draws = read_draws(arguments.folder, arguments.draws)
    sigma, bound, freedom = pooled_sigma(draws)

    # The mean weights carry what every draw shares (plate parasitics, the bridge), which the
    # model's ideal array with only the LSB sub-array's weight leaves out.
    weights = mean_weights(draws)

    # the MSB transition read directly, as a check on the formula
    msb = [figures["dnl_msb_lsb"] for figures in draws]
    msb_sigma, msb_bound = upper_sigma(msb)

    print(f"draws = {len(draws)}")
    print(f"degrees_of_freedom = {freedom}")
    print(f"unit_sigma_pct = {100 * sigma:.4f}")
    print(f"unit_sigma_bound_pct = {100 * bound:.4f}")
    print(f"array_dnl_lsb = {np.max(np.abs(sar_model.array_dnl(weights))):.4f}")
    print(f"dnl_3sigma_lsb = {sar_model.dnl_3sigma(weights, sigma):.4f}")
    print(f"dnl_3sigma_bound_lsb = {sar_model.dnl_3sigma(weights, bound):.4f}")
    print(f"msb_dnl_mean_lsb = {np.mean(msb):.4f}")
    print(f"msb_dnl_sigma_lsb = {msb_sigma:.4f}")
    print(f"msb_dnl_3sigma_bound_lsb = {abs(np.mean(msb)) + 3 * msb_bound:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"dnl_bound: {error}", file=sys.stderr)
        sys.exit(1)
