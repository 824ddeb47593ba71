#!/usr/bin/env python3
"""noise: input-referred noise, the array's kT/C from .noise and the comparator's from its response
to an impulse in each noise source over the strobe."""

import math
import os
import subprocess
import sys
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import scurve  # noqa: E402

ROOT = scurve.ROOT
VCMIN = 0.43
INPUT_STEP = 0.1e-3
DECISION_LEVEL = 0.02
POINTS = 14
PULSE_WIDTH = 10e-12
PULSE_EDGE = 2e-12
RESET_STEP = 0.2e-3
BALANCE_TRIES = 4


# decks

def response_deck(header, netlist, runs, stop, vin):
    """The noisy comparator at one input, one transient a run, each writing the latch nodes'
    difference to run_NAME.txt. A run is a name and the alter lines that set it up; every
    source that a run altered is set back after it."""
    lines = [f"""* noise response
.include {header}
.include {netlist}
.include noisy_pulse.spice
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 1n 100p 100p 3n 10n)
rclk clk_src clk 50

* inputs about the lifted common mode, into top nodes of the array's size
vinp srcp 0 {VCMIN + vin / 2:.9g}
vinn srcn 0 {VCMIN - vin / 2:.9g}
rinp srcp inp 50
rinn srcn inn 50
xcinp inp 0 cap_cmim w=62u l=62u
xcinn inn 0 cap_cmim w=62u l=62u

xdut vdda 0 inp inn clk outp outn comparator_noisy
xloadp bufp outp vddd 0 sg13g2_buf_1
xloadn bufn outn vddd 0 sg13g2_buf_1

* The SR latch must start in a definite state, or the operating point leaves it metastable and it
* settles during the strobe, differently in every run, by far more than the responses read here.
.ic v(outp)=0 v(outn)={{vdd}}

.control
* A run differs from the base by microvolts at the input, so the default tolerances would drown it.
option reltol=1e-6 abstol=1e-15 vntol=1e-9
save v(xdut.latp) v(xdut.latn)"""]
    for name, alters in runs:
        lines += alters
        lines += [f"tran 2p {stop:.4g}", "let difference = v(xdut.latp) - v(xdut.latn)",
                  f"wrdata run_{name}.txt difference"]
        lines += [undo for alter in alters for undo in quiet(alter)]
        if any(alter.startswith("alter vin") for alter in alters):
            lines += input_alters(vin)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def quiet(alter):
    """The line that sets an altered noise source back to zero."""
    if alter.startswith("alter @v.") and "[pulse]" in alter:
        return [alter.split("=")[0] + "= [ 0 0 1n 1p 1p 1p 1 ]"]
    return []


def pulse(path, height, start, width=PULSE_WIDTH, edge=PULSE_EDGE, period=1.0):
    return f"alter @{path}[pulse] = [ 0 {height:.6g} {start:.6g} {edge:g} {edge:g} {width:.6g} {period:g} ]"


def step(path, height, start=0.5e-9):
    return pulse(path, height, start, width=1.0, edge=10e-12, period=2.0)


def input_alters(vin):
    return [f"alter vinp dc = {VCMIN + vin / 2:.9g}", f"alter vinn dc = {VCMIN - vin / 2:.9g}"]


# responses

def read_response(path):
    """Time and latch difference from a wrdata file; missing, short or garbled data is an error."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise ValueError(f"{path} holds no usable response")
    return data[:, 0], data[:, 1]


def value_at(response, time):
    times, values = response
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"time {time:.4g} s is outside the response")
    return float(np.interp(time, times, values))


def observation_time(plus, minus, level=DECISION_LEVEL, after=0.0):
    """The first time after 'after' at which half the difference between the two runs reaches level."""
    times = plus[0]
    spread = np.abs(plus[1] - np.interp(times, minus[0], minus[1])) / 2
    found = np.nonzero((spread >= level) & (times > after))[0]
    if not len(found):
        raise ValueError("the latch did not regenerate within the run")
    return float(times[found[0]])


def impulse_variance(taus, responses, density_sum, area):
    """Variance at the decision from a mirrored pair of white gate sources, and the pair's response.

    responses are the changes of the decision to a pulse of area 'area' (V s) on the topp side's
    source and its negative on the topn side's, at each time in taus. With the two devices' own
    responses h and -h, each source adds density/2 times the integral of h^2."""
    taus = np.asarray(taus, dtype=float)
    response = np.asarray(responses, dtype=float)
    if taus.ndim != 1 or taus.shape != response.shape or len(taus) < 3 or np.any(np.diff(taus) <= 0):
        raise ValueError("the pulse times must rise and match the responses")
    if not (np.all(np.isfinite(response)) and density_sum >= 0 and area > 0):
        raise ValueError("bad response, density or pulse area")
    response = response / area
    return density_sum / 8 * float(np.trapezoid(response ** 2, taus)), response / 2


def effective_window(taus, response):
    """The width of a flat weighting with the same noise bandwidth: (integral h)^2 / integral h^2."""
    return float(np.trapezoid(response, taus)) ** 2 / float(np.trapezoid(np.asarray(response) ** 2, taus))


# estimate

def balance(vin, base, plus, minus, after):
    """One step towards the input that balances the comparator, from a base run at vin and runs
    INPUT_STEP either side. Returns the decision time and the gain there, and None for the input
    when the base is balanced, or else the input that a straight line through the early responses
    says will balance it."""
    decision = observation_time(plus, minus, after=after)
    gain = (value_at(plus, decision) - value_at(minus, decision)) / (2 * INPUT_STEP)
    if abs(value_at(base, decision)) <= DECISION_LEVEL:
        return None, decision, gain
    early = observation_time(plus, minus, level=DECISION_LEVEL / 10, after=after)
    slope = (value_at(plus, early) - value_at(minus, early)) / (2 * INPUT_STEP)
    return vin - value_at(base, early) / slope, decision, gain


def balanced_input(folder, header, netlist, stop, after):
    """The input that balances the comparator at the decision, with the decision time and the gain.

    A mismatch draw's offset would drive the base into the rails, where a perturbation no longer
    adds linearly, so the input is moved to cancel it first."""
    vin = 0.0
    for attempt in range(BALANCE_TRIES):
        runs = [(f"base{attempt}", []), (f"plus{attempt}", input_alters(vin + INPUT_STEP)),
                (f"minus{attempt}", input_alters(vin - INPUT_STEP))]
        scurve.run(folder, f"gain{attempt}", response_deck(header, netlist, runs, stop, vin))
        base, plus, minus = (read_response(folder / f"run_{name}.txt") for name, _ in runs)
        balanced, decision, gain = balance(vin, base, plus, minus, after)
        if balanced is None:
            return vin, decision, gain
        vin = balanced
    raise ValueError(f"the comparator could not be balanced in {BALANCE_TRIES} tries")


def comparator_noise(folder, header, netlist, text, jobs=1):
    """The comparator's noise at its input, by group, with the timing it was read at."""
    densities, frozen, window = scurve.sized_sources(folder, header, netlist, text, jobs)
    t_tail, t_latch = scurve.lookup(window, "t_tail"), scurve.lookup(window, "t_latch")
    width = t_latch - t_tail
    if not width > 0:
        raise ValueError("the integration window is empty")
    stop = t_latch + 2 * width + 0.5e-9
    (folder / "noisy_pulse.spice").write_text(scurve.noisy_netlist(text, scurve.quiet_source))
    paths = scurve.source_paths(text)

    vin, decision, gain = balanced_input(folder, header, netlist, stop, t_tail)
    if not gain > 0:
        raise ValueError("the decision does not rise with the input")

    # pulses on each mirrored pair of gate sources, from before the tail turns on to the decision
    start = t_tail - 0.2 * width
    taus = np.linspace(start, decision, POINTS)
    area = INPUT_STEP * width / 2
    height = area / (PULSE_WIDTH + PULSE_EDGE)
    decks, pulsed, stepped = {}, [], []
    for group, (_, lead, pairs) in scurve.SOURCES.items():
        for first, second in pairs:
            if lead == scurve.GATE:
                runs = [("base", [])] + [
                    (f"{first}_{index}", [pulse(paths[first], height, tau - PULSE_EDGE - PULSE_WIDTH / 2),
                                          pulse(paths[second], -height, tau - PULSE_EDGE - PULSE_WIDTH / 2)])
                    for index, tau in enumerate(taus)]
                pulsed.append((group, first, second))
            else:
                # a step while the switch holds its node, left on, is what the node freezes as it opens
                runs = [("base", []), (f"{first}_step", [step(paths[first], RESET_STEP), step(paths[second], -RESET_STEP)])]
                stepped.append((group, first, second))
            runs = [(f"{first}_{name}" if name == "base" else name, alters) for name, alters in runs]
            decks[first] = response_deck(header, netlist, runs, stop, vin)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        list(pool.map(lambda item: scurve.run(folder, f"response_{item[0]}", item[1]), decks.items()))

    def change(name, first):
        own = read_response(folder / f"run_{first}_base.txt")
        return value_at(read_response(folder / f"run_{name}.txt"), decision) - value_at(own, decision)

    terms, windows = {}, {}
    for group, first, second in pulsed:
        changes = [change(f"{first}_{index}", first) for index in range(POINTS)]
        variance, response = impulse_variance(taus, changes, densities[first] + densities[second], area)
        terms[first] = math.sqrt(variance) / gain
        windows[first] = effective_window(taus, response)
    for group, first, second in stepped:
        sensitivity = change(f"{first}_step", first) / (2 * RESET_STEP)
        terms[first] = frozen[first] * abs(sensitivity) / gain
    timing = {"window_ps": 1e12 * width, "decision_ps": 1e12 * (decision - t_tail), "balance_uv": 1e6 * vin}
    return terms, windows, timing


def grouped(terms):
    """The terms of each group added in power, in volts."""
    return {group: math.sqrt(sum(terms[first] ** 2 for first, _ in pairs))
            for group, (_, _, pairs) in scurve.SOURCES.items()}


def estimate(folder, header, netlist, jobs=1):
    """Every figure of the noise bench as 'name = value' lines."""
    import blocks

    array = blocks.read_measures(blocks.run_deck("noise", folder, header, netlist), ("ktc_noise_mv", "atten"))
    text = (ROOT / "spice" / "comparator.spice").read_text()
    (folder / "noisy.spice").write_text(scurve.noisy_netlist(text))
    terms, windows, timing = comparator_noise(folder, header, netlist, text, jobs)

    lines = [f"{name} = {value:.1f}" for name, value in timing.items()]
    lines += [f"term_{first}_mv = {1e3 * value:.4f}" for first, value in terms.items()]
    lines += [f"effective_window_{first}_ps = {1e12 * value:.1f}" for first, value in windows.items()]
    groups = grouped(terms)
    lines += [f"{group}_noise_mv = {1e3 * value:.4f}" for group, value in groups.items()]
    comparator_mv = 1e3 * math.sqrt(sum(value ** 2 for value in groups.values()))
    input_mv = math.hypot(comparator_mv / array["atten"], array["ktc_noise_mv"])
    lines += [f"comparator_noise_mv = {comparator_mv:.4f}", f"ktc_noise_mv = {array['ktc_noise_mv']:.4f}",
              f"input_noise_mv = {input_mv:.4f}"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    jobs = int(os.environ.get("NOISE_JOBS") or 1)
    print(estimate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], jobs), end="")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
