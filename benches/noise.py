#!/usr/bin/env python3
"""noise: input-referred noise, the array's kT/C from .noise and the comparator's from its response
to a charge through each noisy channel over the strobe, and to the kT/C that its reset leaves."""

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
# Eight points through the strobe move each term by 3 % or less against fourteen, for half the CPU.
POINTS = 8
PULSE_WIDTH = 10e-12
PULSE_EDGE = 2e-12
PULSE_CHARGE = 2e-18
RESET_STEP = 0.2e-3
BALANCE_TRIES = 4


# decks

def response_deck(header, netlist, runs, stop, vin, injections=None):
    """The noisy comparator at one input, one transient a run, each writing the latch nodes'
    difference, and any vectors that the run names, to run_NAME.txt. A run is a name, the alter
    lines that set it up and the vectors to write; every source that it altered is set back after
    it. injections gives each current source that a run may pulse its two nodes."""
    sources = [f"iinject_{name} {plus} {minus} dc 0 {scurve.quiet_source(name)}"
               for name, (plus, minus) in (injections or {}).items()]
    vectors = sorted({vector for _, _, written in runs for vector in written})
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

xdut vdda 0 inp inn clk outp outn cbias comparator_noisy
icbias cbias 0 2u
xloadp bufp outp vddd 0 sg13g2_buf_1
xloadn bufn outn vddd 0 sg13g2_buf_1
""", "* channel noise of each listed device, from its source to its drain", *sources, f"""
* The SR latch must start in a definite state, or the operating point leaves it metastable and it
* settles during the strobe, differently in every run, by far more than the responses read here.
.ic v(outp)=0 v(outn)={{vdd}}

.control
* A run differs from the base by microvolts at the input, so the default tolerances would drown it.
option reltol=1e-6 abstol=1e-15 vntol=1e-9
save v(xdut.latp) v(xdut.latn) {" ".join(vectors)}"""]
    for name, alters, written in runs:
        lines += alters
        lines += [f"tran 2p {stop:.4g}", "let difference = v(xdut.latp) - v(xdut.latn)",
                  f"wrdata run_{name}.txt difference {' '.join(written)}".rstrip()]
        lines += [undo for alter in alters for undo in quiet(alter)]
        if any(alter.startswith("alter vin") for alter in alters):
            lines += input_alters(vin)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def quiet(alter):
    """The line that sets an altered noise source back to zero."""
    if alter.startswith("alter @") and "[pulse]" in alter:
        return [alter.split("=")[0] + "= [ 0 0 1n 1p 1p 1p 1 ]"]
    return []


def pulse(path, height, start, width=PULSE_WIDTH, edge=PULSE_EDGE, period=1.0):
    return f"alter @{path}[pulse] = [ 0 {height:.6g} {start:.6g} {edge:g} {edge:g} {width:.6g} {period:g} ]"


def step(path, height, start=0.5e-9):
    return pulse(path, height, start, width=1.0, edge=10e-12, period=2.0)


def input_alters(vin):
    return [f"alter vinp dc = {VCMIN + vin / 2:.9g}", f"alter vinn dc = {VCMIN - vin / 2:.9g}"]


# responses

def read_response(path, columns=1):
    """Time and latch difference from a wrdata file, and as many more vectors as asked; missing,
    short or garbled data is an error."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2 * columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds no usable response")
    if columns == 1:
        return data[:, 0], data[:, 1]
    return (data[:, 0],) + tuple(data[:, 2 * index + 1] for index in range(columns))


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


def injected_variance(taus, changes, charge, times, scales, densities):
    """Variance at the decision from the channel noise of a mirrored pair of devices, with the base
    run's times inside the pulses' span and each device's own response there.

    changes are the decision's changes to a charge pulse 'charge' from the topp side's source to its
    drain and its negative on the topn side, at each time in taus. Each device's own response is half
    the pair's, h/2, drawn straight between the pulses. Its channel noise has the density given at its
    reference current, scaled by scale(t)^2 over the base run's times (the drain current over that
    reference)."""
    taus = np.asarray(taus, dtype=float)
    changes = np.asarray(changes, dtype=float)
    times = np.asarray(times, dtype=float)
    if taus.ndim != 1 or taus.shape != changes.shape or len(taus) < 3 or np.any(np.diff(taus) <= 0):
        raise ValueError("the pulse times must rise and match the responses")
    if len(scales) != len(densities) or not all(np.shape(scale) == times.shape for scale in scales):
        raise ValueError("each device needs its density and a scale at every base time")
    if not (np.all(np.isfinite(changes)) and charge > 0 and all(density >= 0 for density in densities)
            and all(np.all(np.isfinite(scale)) for scale in scales)):
        raise ValueError("bad response, charge, density or scale")
    inside = (times >= taus[0]) & (times <= taus[-1])
    if np.count_nonzero(inside) < 3:
        raise ValueError("the base run does not cover the pulse times")
    half = np.interp(times[inside], taus, changes / charge) / 2
    variance = sum(density / 2 * float(np.trapezoid((np.asarray(scale, dtype=float)[inside] * half) ** 2,
                                                     times[inside]))
                   for scale, density in zip(scales, densities))
    return variance, times[inside], half


def effective_window(taus, response):
    """The width of a flat weighting with the same noise bandwidth: (integral h)^2 / integral h^2."""
    return float(np.trapezoid(response, taus)) ** 2 / float(np.trapezoid(np.asarray(response) ** 2, taus))


# estimate

def balance(vin, base, plus, minus, after):
    """One step towards the input that balances the comparator, from a base run at vin and runs
    INPUT_STEP either side. Returns the decision time and the gain there, and None for the input
    when the base is balanced at the decision, or else the input that a straight line says will
    balance it: through the early responses while the base is out of the outer runs' reach at the
    decision and still apart from them early on, and else through the decision."""
    try:
        decision = observation_time(plus, minus, after=after)
    except ValueError:
        # A draw's offset can send all three runs to the same rail, so that they never part by the
        # decision level. Their linear part still tells how far the input is from balance.
        for level in (DECISION_LEVEL / 10, DECISION_LEVEL / 100):
            try:
                early = observation_time(plus, minus, level=level, after=after)
            except ValueError:
                continue
            slope = (value_at(plus, early) - value_at(minus, early)) / (2 * INPUT_STEP)
            return vin - value_at(base, early) / slope, None, None
        raise
    gain = (value_at(plus, decision) - value_at(minus, decision)) / (2 * INPUT_STEP)
    offset = value_at(base, decision)
    if abs(offset) <= DECISION_LEVEL:
        return None, decision, gain
    early = observation_time(plus, minus, level=DECISION_LEVEL / 10, after=after)
    slope = (value_at(plus, early) - value_at(minus, early)) / (2 * INPUT_STEP)
    if abs(offset) <= 5 * DECISION_LEVEL or abs(value_at(base, early)) <= DECISION_LEVEL / 100:
        return vin - offset / gain, decision, gain
    return vin - value_at(base, early) / slope, decision, gain


def balanced_input(folder, header, netlist, stop, after):
    """The input that balances the comparator at the decision, with the decision time and the gain.

    A mismatch draw's offset would drive the base into the rails, where a perturbation no longer
    adds linearly, so the input is moved to cancel it first."""
    vin = 0.0
    for attempt in range(BALANCE_TRIES):
        runs = [(f"base{attempt}", [], []), (f"plus{attempt}", input_alters(vin + INPUT_STEP), []),
                (f"minus{attempt}", input_alters(vin - INPUT_STEP), [])]
        scurve.run(folder, f"gain{attempt}", response_deck(header, netlist, runs, stop, vin))
        base, plus, minus = (read_response(folder / f"run_{name}.txt") for name, _, _ in runs)
        balanced, decision, gain = balance(vin, base, plus, minus, after)
        if balanced is None:
            return vin, decision, gain
        vin = balanced
    raise ValueError(f"the comparator could not be balanced in {BALANCE_TRIES} tries")


def channels(text, top=("vdda", "0", "inp", "inn", "clk", "outp", "outn", "cbias"), instance="xdut"):
    """Each gate-source device's flattened name, with its source and drain nodes, under a
    comparator_noisy called instance whose ports meet the top level's nodes top."""
    cells = scurve.subcircuits(text)
    outer = dict(zip(cells["comparator"][0], top))
    inner = [line.split() for line in cells["comparator"][1] if line.split()[-1].lower() == "comparator_input"]
    if len(inner) != 1:
        raise ValueError("the comparator must hold exactly one comparator_input")
    inner_name, inner_ports = inner[0][0].lower(), dict(zip(cells["comparator_input"][0], inner[0][1:-1]))

    def node(cell, name):
        if cell == "comparator_input":
            if name not in inner_ports:
                return f"{instance}.{inner_name}.{name}"
            name = inner_ports[name]
        return outer.get(name, f"{instance}.{name}")

    found = {}
    for cell, lead, pairs in scurve.SOURCES.values():
        if lead != scurve.GATE:
            continue
        lines = cells[cell][1]
        for name in (name for pair in pairs for name in pair):
            fields = lines[scurve.device_line(lines, name)].split()
            path = f"{instance}.{name}" if cell == "comparator" else f"{instance}.{inner_name}.{name}"
            found[name] = (path, node(cell, fields[3]), node(cell, fields[1]))
    return found


def comparator_noise(folder, header, netlist, text, jobs=1):
    """The comparator's noise at its input by pair, the pairs' effective windows, and the timing."""
    densities, frozen, window = scurve.sized_sources(folder, header, netlist, text, jobs)
    senses = scurve.source_paths(text, "vsense")
    t_tail, t_latch = scurve.lookup(window, "t_tail"), scurve.lookup(window, "t_latch")
    width = t_latch - t_tail
    if not width > 0:
        raise ValueError("the integration window is empty")
    (folder / "noisy_pulse.spice").write_text(scurve.noisy_netlist(text, scurve.quiet_source))
    paths, models, points = scurve.source_paths(text), scurve.device_models(text), channels(text)
    injections = {name: (source, drain) for name, (_, source, drain) in points.items()}

    vin, decision, gain = balanced_input(folder, header, netlist, t_latch + 2 * width + 0.5e-9, t_tail)
    if not gain > 0:
        raise ValueError("the decision does not rise with the input")
    stop = decision + 2 * (PULSE_WIDTH + PULSE_EDGE)

    # charge pulses through each mirrored pair's channels, from before the tail turns on to the decision
    taus = np.linspace(t_tail - 0.2 * width, decision, POINTS)
    height = PULSE_CHARGE / (PULSE_WIDTH + PULSE_EDGE)
    decks, pulsed, stepped = {}, [], []
    for group, (_, lead, pairs) in scurve.SOURCES.items():
        for first, second in pairs:
            if lead == scurve.GATE:
                written = [f"i({senses[name]})" for name in (first, second)]
                written += [f"@n.{points[name][0]}.{models[name]}[gm]" for name in (first, second)]
                runs = [(f"{first}_base", [], written)] + [
                    (f"{first}_{index}", [pulse(f"iinject_{first}", height, tau - PULSE_EDGE - PULSE_WIDTH / 2),
                                          pulse(f"iinject_{second}", -height, tau - PULSE_EDGE - PULSE_WIDTH / 2)], [])
                    for index, tau in enumerate(taus)]
                pulsed.append((group, first, second))
            else:
                # a step while the switch holds its node, left on, is what the node freezes as it opens
                runs = [(f"{first}_base", [], []),
                        (f"{first}_step", [step(paths[first], RESET_STEP), step(paths[second], -RESET_STEP)], [])]
                stepped.append((group, first, second))
            decks[first] = response_deck(header, netlist, runs, stop, vin, injections)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        list(pool.map(lambda item: scurve.run(folder, f"response_{item[0]}", item[1]), decks.items()))

    def change(name, first):
        own = read_response(folder / f"run_{first}_base.txt")
        return value_at(read_response(folder / f"run_{name}.txt"), decision) - value_at(own, decision)

    terms, windows, checks = {}, {}, {}
    for group, first, second in pulsed:
        changes = [change(f"{first}_{index}", first) for index in range(POINTS)]
        times, _, current_first, current_second, gm_first, gm_second = read_response(
            folder / f"run_{first}_base.txt", columns=5)
        (density_first, reference_first), (density_second, reference_second) = densities[first], densities[second]
        scales = (scurve.current_scale(current_first, reference_first),
                  scurve.current_scale(current_second, reference_second))
        variance, inside, half = injected_variance(taus, changes, PULSE_CHARGE, times, scales,
                                                   (density_first, density_second))
        terms[first] = math.sqrt(variance) / gain
        if group == "pair":
            # the pair passes a signal at its gates by gm, and its weighting integrates to the gain
            # that the input runs measured, less the charge that the gates share with the drains
            mask = (times >= taus[0]) & (times <= taus[-1])
            weighting = (np.abs(gm_first[mask]) + np.abs(gm_second[mask])) / 2 * half
            windows[first] = effective_window(inside, weighting)
            checks[first] = abs(float(np.trapezoid(weighting, inside))) / gain
    for group, first, second in stepped:
        sensitivity = change(f"{first}_step", first) / (2 * RESET_STEP)
        terms[first] = frozen[first] * abs(sensitivity) / gain
    timing = {"window_ps": 1e12 * width, "decision_ps": 1e12 * (decision - t_tail), "balance_uv": 1e6 * vin}
    return terms, windows, checks, timing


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
    terms, windows, checks, timing = comparator_noise(folder, header, netlist, text, jobs)

    lines = [f"{name} = {value:.1f}" for name, value in timing.items()]
    lines += [f"term_{first}_mv = {1e3 * value:.4f}" for first, value in terms.items()]
    lines += [f"effective_window_{first}_ps = {1e12 * value:.1f}" for first, value in windows.items()]
    lines += [f"gain_check_{first} = {value:.3f}" for first, value in checks.items()]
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
