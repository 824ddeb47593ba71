#!/usr/bin/env python3
"""Datasheet plots from a sign-off run folder: python3 doc/plots.py build/signoff/adc doc"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import model_bench  # noqa: E402
from blocks import sar_model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
POINT = re.compile(r"^point(\d+)_(vd|code|model_code) = (\S+)$", re.M)


def model_run(run, corner="tt", sample=1):
    """The converter and switch curve that the model bench recorded for one draw."""
    record = run / "spec" / "model" / f"{corner}_sample_{sample}" / "model_parameters.json"
    parameters = json.loads(record.read_text())
    adc = sar_model.Converter(**{key: np.asarray(value) if key == "weights" else value
                                 for key, value in parameters["converter"].items()})
    return adc, blocks.ron(parameters["blocks"]), parameters["vref"], parameters["seed"], record


def spectrum_plot(run, out):
    adc, ron, vref, seed, record = model_run(run)
    codes, signal_bin = model_bench.sine_record(adc, ron, vref, np.random.default_rng(seed))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_dbfs = 10 * np.log10(np.maximum(power, 1e-20) / (len(codes) * sar_model.CODES / 4) ** 2)
    frequency = np.arange(len(power)) * model_bench.RATE / len(codes) / 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.plot(frequency, power_dbfs, linewidth=0.5)
    axis.set(xlabel="frequency (MHz)", ylabel="power (dBFS)", ylim=(-140, 5), xlim=(0, 2.0),
             title=f"model, tt, draw 1: SNDR {sar_model.sndr_db(codes, signal_bin):.1f} dB, 2^16 points")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")
    return record


def linearity_plot(run, out):
    adc, _, _, seed, record = model_run(run)
    counts = sar_model.code_histogram(model_bench.ramp_record(adc, np.random.default_rng(seed), hits=256))
    dnl = sar_model.histogram_dnl(counts)
    inl = sar_model.inl_from_dnl(dnl)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    top.plot(np.arange(1, 1023), dnl, linewidth=0.5)
    top.set(ylabel="DNL (LSB)", title="model, tt, draw 1, ramp histogram of 256 hits a code")
    bottom.plot(np.arange(1, 1024), inl, linewidth=0.5)
    bottom.set(xlabel="code", ylabel="INL (LSB)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_linearity.png")
    return record


def dc16_points(run, corner):
    text = (run / "spec" / "dc16" / corner / "command.log").read_text()
    points = {}
    for index, name, value in POINT.findall(text):
        points.setdefault(int(index), {})[name] = float(value)
    if len(points) != 16 or any(len(point) != 3 for point in points.values()):
        raise ValueError(f"dc16 log of {corner} lacks some of its 16 points")
    return [points[index] for index in sorted(points)]


def dc_error_plot(run, out, vref=1.0):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner, marker in zip(CORNERS, "os^"):
        points = dc16_points(run, corner)
        volts = np.array([point["vd"] for point in points])
        ideal = (volts * sar_model.CODES / vref + sar_model.TOP_CODE) / 2
        codes = np.array([point["code"] for point in points])
        modelled = np.array([point["model_code"] for point in points])
        line, = axis.plot(volts, codes + 0.5 - ideal, marker=marker, linestyle="-", label=f"{corner} transistors")
        axis.plot(volts, modelled + 0.5 - ideal, marker=marker, linestyle=":", fillstyle="none",
                  color=line.get_color(), label=f"{corner} model")
    axis.set(xlabel="differential input (V)", ylabel="code centre less ideal (LSB)", ylim=(-1.5, 1.5),
             title="DC error before any fit (extracted CDAC)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "dc_error.png")


def main():
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    record = spectrum_plot(run, out)
    linearity_plot(run, out)
    dc_error_plot(run, out)
    print(f"plots from {run} (model draw {record.relative_to(run)}) written to {out}")


if __name__ == "__main__":
    main()
