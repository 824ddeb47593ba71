#!/usr/bin/env python3
"""scurve: the comparator's noise from its decisions, with seeded noise sources sized from .noise."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.special import ndtr, ndtri

import blocks

ROOT = Path(__file__).resolve().parent.parent
LEVELS_MV = (-0.6, -0.2, 0.2, 0.6)
DECISIONS = 300
PERIOD = 5e-9
HIGH = 3e-9
MIN_RESET = 2e-9
START = 2e-9
CURRENT_FLOOR = 1e-3
HELD_EDGE = 10e-12
SAMPLE_TIME = 10e-12
NOISE_FREQUENCY = 100e6
SENSE_OHMS = 1e3

# Devices with a noise source, by group: the subcircuit that holds them, the lead whose series
# source carries their noise (2 gate, 1 drain), and the devices in mirrored pairs (topp's side
# first). A new device is added to its group's pairs; sizing_decks and densities read them here.
GATE, DRAIN = 2, 1
SOURCES = {
    "pair": ("comparator_input", GATE, (("xinp", "xinn"),)),
    "reset": ("comparator", DRAIN, (("xrdp", "xrdn"), ("xrlp", "xrln"))),
    "latch": ("comparator", GATE, (("xlpp", "xlpn"), ("xlnp", "xlnn"))),
}
GROUPS = {group: tuple(name for pair in pairs for name in pair) for group, (_, _, pairs) in SOURCES.items()}
LATCH = GROUPS["latch"]
FIGURE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$", re.M)
DECISION = re.compile(r"^decision (\d+) (\S+)\s*$", re.M)


# noisy copy of the comparator

def subcircuits(text):
    """The body lines of each subcircuit in a netlist, by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        found[match[1].lower()] = (match[2].split(), [line for line in match[3].split("\n")
                                                     if line.strip() and not line.startswith("*")])
    return found


def device_line(lines, name):
    for index, line in enumerate(lines):
        if line.split()[0].lower() == name:
            return index
    raise ValueError(f"device {name} not found in the comparator")


def with_series(line, lead, source):
    """A MOS line with a source in series with its drain (lead 1), named source_DEVICE."""
    fields = line.split()
    name = fields[0]
    node = fields[lead]
    fields[lead] = f"{node}_{name}"
    return [" ".join(fields), f"{source}_{name} {node}_{name} {node} dc 0 pulse(0 0 1n 1p 1p 1p 1)"]


def with_channel_noise(line, random):
    """A MOS line whose channel carries a current from its source to its drain that follows a random
    sequence (unit: amps at the reference current), scaled by the root of the device's own drain
    current over that reference, so that its density follows the current as channel noise does.

    The scale never quite reaches zero, because the root's slope at zero current stops ngspice
    with 'timestep too small'."""
    fields = line.split()
    name, drain, source = fields[0], fields[1], fields[3]
    lines = with_series(line, 1, "vsense")
    lines[1] = f"vsense_{name} {drain}_{name} {drain} dc 0"
    return lines + [f"vrandom_{name} random_{name} 0 dc 0 {random(name)}",
                    f"bnoise_{name} {source} {drain} i=v(random_{name})*sqrt(sqrt(i(vsense_{name})^2"
                    f" + ({CURRENT_FLOOR:g}*{{iref_{name}}})^2)/{{iref_{name}}})"]


def random_source(name):
    # The steps start a third of a step late, because a step that lands on a clock edge's
    # breakpoint stops ngspice with 'timestep too small'.
    return f"trrandom(2 {{sample}} {{sample/3}} {{sigma_{name}}} 0)"


def quiet_source(name):
    """A pulse of zero height, which a deck alters into its own pulse or step."""
    return "pulse(0 0 1n 1p 1p 1p 1)"


def noisy_netlist(text, random=random_source, held=None):
    """The comparator as comparator_noisy, with channel noise on every listed amplifying device, a
    source in series with the drain of every listed switch (held gives its waveform by name, else a
    pulse of zero height), and its latch alone as comparator_latch_noisy for sizing. A listed device
    that is missing is an error."""
    cells = subcircuits(text)
    for cell in ("comparator_input", "comparator"):
        if cell not in cells:
            raise ValueError(f"subcircuit {cell} not found")
    bodies = {cell: (ports, list(lines)) for cell, (ports, lines) in cells.items()}
    for cell, lead, pairs in SOURCES.values():
        lines = bodies[cell][1]
        for name in (name for pair in pairs for name in pair):
            index = device_line(lines, name)
            if lead == GATE:
                lines[index:index + 1] = with_channel_noise(lines[index], random)
                continue
            lines[index:index + 1] = with_series(lines[index], DRAIN, "vnoise")
            if held is not None:
                lines[index + 1] = lines[index + 1].split(" dc 0 ")[0] + f" dc 0 {held(name)}"

    ports, lines = bodies["comparator"]
    lines = [re.sub(r"\scomparator_input(\s|$)", r" comparator_input_noisy\1", line) for line in lines]
    latch = [line for line in lines if line.split()[0].lower().split("_", 1)[-1] in LATCH]
    gated = [name for group, (_, lead, _) in SOURCES.items() if lead == GATE for name in GROUPS[group]]
    names = [f"sigma_{name}=0 iref_{name}=1" for name in gated]
    return "\n".join(
        [f".param sample={SAMPLE_TIME:g} " + " ".join(names),
         ".subckt comparator_input_noisy " + " ".join(bodies["comparator_input"][0]),
         *bodies["comparator_input"][1], ".ends comparator_input_noisy",
         ".subckt comparator_noisy " + " ".join(ports), *lines, ".ends comparator_noisy",
         ".subckt comparator_latch_noisy vdda vss dp dn latp latn", *latch, ".ends comparator_latch_noisy", ""])


def source_paths(text, kind="vnoise", instance="xdut"):
    """Each listed device's source of the given kind (vnoise, vsense or vrandom) as ngspice names it
    under a comparator_noisy called instance."""
    cells = subcircuits(text)
    inner = [line.split()[0].lower() for line in cells["comparator"][1]
             if re.search(r"\scomparator_input(\s|$)", line)]
    if len(inner) != 1:
        raise ValueError("the comparator must hold exactly one comparator_input")
    paths = {}
    for cell, _, pairs in SOURCES.values():
        prefix = f"{instance}.{inner[0]}" if cell == "comparator_input" else instance
        for name in (name for pair in pairs for name in pair):
            paths[name] = f"v.{prefix}.{kind}_{name}"
    return paths


def device_models(text):
    """The kit's model name under each listed device, as ngspice reports its noise and gm."""
    found = {}
    for _, (_, lines) in subcircuits(text).items():
        for line in lines:
            fields = line.split()
            if fields[0].lower() in {name for names in GROUPS.values() for name in names}:
                kind = next((field for field in fields if field.startswith("sg13_")), None)
                if kind is None:
                    raise ValueError(f"device {fields[0]} is not a kit MOS")
                found[fields[0].lower()] = "n" + kind
    missing = {name for names in GROUPS.values() for name in names} - set(found)
    if missing:
        raise ValueError(f"device {', '.join(sorted(missing))} not found in the comparator")
    return found


def drain_nodes(text):
    """The drain node of each listed device, which tells the reset sizing which node it holds."""
    found = {}
    for _, (_, lines) in subcircuits(text).items():
        for line in lines:
            fields = line.split()
            if fields[0].lower() in GROUPS["reset"]:
                found[fields[0].lower()] = fields[1]
    return found


# source sizes

def current_scale(current, reference):
    """The channel noise's amplitude at a drain current, relative to its amplitude at the reference."""
    current = np.asarray(current, dtype=float)
    return np.sqrt(np.sqrt(current ** 2 + (CURRENT_FLOOR * reference) ** 2) / reference)


def source_sigma(density, sample_time=SAMPLE_TIME):
    """Sigma of a held random sequence whose one-sided density at low frequency is density (per Hz)."""
    if not density >= 0 or not sample_time > 0:
        raise ValueError(f"bad density {density} or sample time {sample_time}")
    return math.sqrt(density / (2 * sample_time))


def reset_pairs(text):
    """Each mirrored pair of reset devices with the nodes that it holds, by its first device."""
    nodes = drain_nodes(text)
    return {first: (nodes[first], nodes[second]) for first, second in SOURCES["reset"][2]}


def sizing_decks(header, netlist, vdrain, held):
    """Decks whose logs give each amplifying device's channel noise and drain current where it
    matters (the pair with its drains held, the latch held at the hand-over), and the noise that each
    pair of reset switches leaves on its nodes with the strobe low, over the whole band (frozen_mv)."""
    preamble = f"""* scurve sizing
.include {header}
.include {netlist}
.include noisy.spice
.param vcmin=0.43
vdda vdda 0 {{vdd}}
vcmin cin 0 {{vcmin}}
vdiff cip cin dc 0 ac 1
* the tail's bias diode and the comparator's bias pin, each on a bench current
ipairbias pairbias 0 2u
xpairbias pairbias pairbias vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
icbias cbias 0 2u
"""
    # The summary count of 1 makes ngspice keep each device's contribution.
    noise = f"dec 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1"
    currents = {cell: " ".join(f"i(v.{cell}.vsense_{name})" for name in GROUPS[group])
                for cell, group in (("xpair", "pair"), ("xlatch", "latch"))}
    decks = {"pair": preamble + f"""xpair vdda 0 cip cin pairp pairn pairbias comparator_input_noisy
vpairp pairp 0 {{vdd/6}}
vpairn pairn 0 {{vdd/6}}
hpairp sensep 0 vpairp {SENSE_OHMS:g}
hpairn sensen 0 vpairn {SENSE_OHMS:g}
.control
op
print {currents["xpair"]}
set noisedetail
noise v(sensep,sensen) vdiff {noise}
setplot noise1
print all
.endc
.end
"""}
    for first, (plus, minus) in held.items():
        decks[f"reset_{first}"] = preamble + f"""xreset vdda 0 cip cin 0 resetp resetn cbias comparator_noisy
.control
noise v(xreset.{plus},xreset.{minus}) vdiff dec 20 1k 1t
let frozen_mv = 1e3*onoise_total
print frozen_mv
.endc
.end
"""
    decks["latch"] = preamble + f"""xlatch vdda 0 drainp drainn latchp latchn comparator_latch_noisy
vdrainp drainp 0 {vdrain:.6g}
vdrainn drainn 0 {vdrain:.6g}
vlatchp latchp 0 {{vdd/3}}
vlatchn latchn 0 {{vdd/3}}
hlatchp lsensep 0 vlatchp {SENSE_OHMS:g}
hlatchn lsensen 0 vlatchn {SENSE_OHMS:g}
.control
op
print {currents["xlatch"]}
set noisedetail
noise v(lsensep,lsensen) vdiff {noise}
setplot noise1
print all
.endc
.end
"""
    return decks


def window_deck(header, netlist):
    """One strobe of the comparator: the integration window and the drains' level where it ends."""
    return f"""* scurve window
.include {header}
.include {netlist}
.param vcmin=0.43
vdda vdda 0 {{vdd}}
vcmin cin 0 {{vcmin}}
vdiff cip cin dc 0.5m
vclk clk_src 0 pulse(0 {{vdd}} 1n 100p 100p 3n 10n)
rclk clk_src clk 50
xwindow vdda 0 cip cin clk windowp windown cbias comparator
icbias cbias 0 2u
xloadp bufp windowp vdda 0 sg13g2_buf_1
xloadn bufn windown vdda 0 sg13g2_buf_1
.csparam vdd={{vdd}}
.control
tran 2p 4n
let half = vdd/2
let threshold = vdd/3
let latch_common = (v(xwindow.latp) + v(xwindow.latn))/2
let drain_common = (v(xwindow.dp) + v(xwindow.dn))/2
meas tran t_tail when v(xwindow.clkb)=$&half fall=1
meas tran t_latch when latch_common=$&threshold rise=1
meas tran drain_end find drain_common at=$&t_latch
let window_ps = (t_latch - t_tail)*1e12
print window_ps drain_end
.endc
.end
"""


def densities(logs, models):
    """Each amplifying device's white channel-noise density (A^2/Hz) and its drain current (A) in the
    state where it matters. The differential sense carries all of a device's channel current."""
    found = {}
    for deck, cell, group in (("pair", "xpair", "pair"), ("latch", "xlatch", "latch")):
        figures_found = figures(logs[deck])
        for name in GROUPS[group]:
            current = abs(lookup(figures_found, f"i(v.{cell}.vsense_{name})"))
            if not current > 0:
                raise ValueError(f"{name} carries no current where its noise is sized")
            noise = lookup(figures_found, f"onoise_n.{cell}.{name}.{models[name]}") / SENSE_OHMS
            found[name] = (noise ** 2, current)
    return found


def frozen_noise(logs):
    """The rms difference, in volts, that each reset pair leaves on its nodes as it opens."""
    return {first: 1e-3 * lookup(figures(logs[f"reset_{first}"]), "frozen_mv") for first, _ in SOURCES["reset"][2]}


def sized_sources(folder, header, netlist, text, jobs=1):
    """Every amplifying device's density and reference current, the frozen reset noise, and the
    strobe's timing with the drains' level where the window ends."""
    window = figures(run(folder, "window", window_deck(header, netlist)))
    decks = sizing_decks(header, netlist, lookup(window, "drain_end"), reset_pairs(text))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        logs = dict(zip(decks, pool.map(lambda item: run(folder, f"sizing_{item[0]}", item[1]), decks.items())))
    return densities(logs, device_models(text)), frozen_noise(logs), window


# decisions

def held_values(frozen, decisions, rng):
    """A seeded value for each reset switch's drain source at each strobe. The two switches of a
    pair draw their own values, so that the difference on their nodes has the frozen rms."""
    if not decisions >= 1 or not all(math.isfinite(value) and value >= 0 for value in frozen.values()):
        raise ValueError("bad frozen noise or decision count")
    values = {}
    for first, second in SOURCES["reset"][2]:
        for name in (first, second):
            values[name] = rng.normal(0.0, frozen[first] / math.sqrt(2), decisions)
    return values


def held_source(values, period, high, edge=HELD_EDGE):
    """A PWL that holds each value from the middle of the reset before its strobe to the middle of
    the next reset, so that the switch freezes it on its node as it opens. The first value holds from
    the start."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)) or not 0 < high < period:
        raise ValueError("bad held values or strobe")
    points = [f"0 {values[0]:.6g}"]
    for index in range(1, len(values)):
        change = START + index * period - (period - high) / 2
        points += [f"{change:.6g} {values[index - 1]:.6g}", f"{change + edge:.6g} {values[index]:.6g}"]
    return f"pwl({' '.join(points)})"


def level_deck(header, netlist, level_mv, seed, sources, period, high, decisions=DECISIONS, noisy="noisy.spice"):
    """One input level and its strobes, each decision printed from the latch nodes, on the noisy
    comparator in the file noisy. sources gives each amplifying device's sigma and reference current."""
    params = " ".join(f"sigma_{name}={sigma:.6g} iref_{name}={current:.6g}" for name, (sigma, current) in sources.items())
    return f"""* scurve level {level_mv} mV
.include {header}
.include {netlist}
.include {noisy}
.param {params}
.param vcmin=0.43 vin={level_mv * 1e-3:.6g}
.option seed={seed}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} {START:g} 100p 100p {high:g} {period:g})
rclk clk_src clk 50

* inputs about the lifted common mode, into top nodes of the array's size
vinp srcp 0 {{vcmin+vin/2}}
vinn srcn 0 {{vcmin-vin/2}}
rinp srcp inp 50
rinn srcn inn 50
xcinp inp 0 cap_cmim w=62u l=62u
xcinn inn 0 cap_cmim w=62u l=62u

xdut vdda 0 inp inn clk outp outn cbias comparator_noisy
icbias cbias 0 2u
xloadp outbuf outp vddd 0 sg13g2_buf_1
cw_outp outp 0 5f

.control
setseed {seed}
save v(xdut.latp) v(xdut.latn)
tran {SAMPLE_TIME / 2:g} {START + decisions * period:g}
let decided = v(xdut.latp) - v(xdut.latn)
let k = 0
while k < {decisions}
  let t = {START + high - 0.2e-9:g} + k*{period:g}
  meas tran d find decided at=$&t
  echo "decision $&k $&d"
  let k = k + 1
end
.endc
.end
"""


def read_decisions(text, count, vdd):
    """+1 where topp won, 0 where topn won; a missing, repeated or undecided strobe is an error."""
    values = {}
    for index, value in DECISION.findall(text):
        index = int(index)
        if index in values:
            raise ValueError(f"decision {index} printed twice")
        try:
            values[index] = float(value)
        except ValueError:
            raise ValueError(f"decision {index} is not a number: {value!r}") from None
    if sorted(values) != list(range(count)):
        raise ValueError(f"{len(values)} of {count} decisions read")
    outcomes = np.array([values[index] for index in range(count)])
    # Once the latch nodes part by a tenth of the supply, no source here can turn them back.
    if not np.all(np.isfinite(outcomes)) or np.any(np.abs(outcomes) < vdd / 10):
        raise ValueError("a strobe left the latch undecided")
    return (outcomes > 0).astype(int)


# fit

def fit_scurve(levels, ones, totals, iterations=50):
    """Probit fit by maximum likelihood: P(one) = Phi((level - mu)/sigma). Returns mu and sigma."""
    levels = np.asarray(levels, dtype=float)
    ones = np.asarray(ones, dtype=float)
    totals = np.asarray(totals, dtype=float)
    if not (levels.shape == ones.shape == totals.shape) or levels.ndim != 1 or len(levels) < 2:
        raise ValueError("levels, counts and totals must be two or more matching values")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(ones)) and np.all(np.isfinite(totals))):
        raise ValueError("non-finite input")
    if np.any(totals <= 0) or np.any(ones < 0) or np.any(ones > totals):
        raise ValueError("counts out of range")
    fraction = ones / totals
    # With one mixed level or none, the likelihood grows without end as sigma falls to zero.
    if np.count_nonzero((fraction > 0) & (fraction < 1)) < 2:
        raise ValueError("fewer than two levels with mixed decisions, so the noise cannot be resolved")

    # start from a straight line through the mixed levels' probits
    clipped = np.clip(fraction, 0.5 / totals, 1 - 0.5 / totals)
    slope, intercept = np.polyfit(levels, ndtri(clipped), 1, w=np.sqrt(totals))
    beta = np.array([intercept, slope])
    design = np.column_stack([np.ones_like(levels), levels])
    for _ in range(iterations):
        z = design @ beta
        p = np.clip(ndtr(z), 1e-12, 1 - 1e-12)
        density = np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)
        weight = totals * density ** 2 / (p * (1 - p))
        working = z + (ones - totals * p) / (totals * density + 1e-300)
        step = np.linalg.solve(design.T @ (weight[:, None] * design), design.T @ (weight * working))
        if np.allclose(step, beta, rtol=1e-10, atol=1e-12):
            beta = step
            break
        beta = step
    intercept, slope = beta
    if not slope > 0:
        raise ValueError("the decisions do not rise with the input")
    return -intercept / slope, 1 / slope


def sigma_error(levels, totals, mu, sigma):
    """Relative standard error of the fitted sigma, from the Fisher information of the probit fit."""
    levels = np.asarray(levels, dtype=float)
    totals = np.asarray(totals, dtype=float)
    if not sigma > 0 or levels.shape != totals.shape or np.any(totals <= 0):
        raise ValueError("bad sigma, levels or totals")
    z = (levels - mu) / sigma
    p = np.clip(ndtr(z), 1e-12, 1 - 1e-12)
    weight = totals * (np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)) ** 2 / (p * (1 - p))
    design = np.column_stack([np.ones_like(levels), levels])
    covariance = np.linalg.inv(design.T @ (weight[:, None] * design))
    # sigma is 1/slope, so its relative error is the slope's
    return math.sqrt(covariance[1, 1]) * sigma


# run

def run(folder, name, text, timeout=3600):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    deck.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {done.returncode}); see {deck.with_suffix('.log')}")
    return done.stdout


def figures(text):
    """Every 'name = number' line of a log; a name printed twice keeps its first value."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name.lower(), value)
    return found


def lookup(found, name):
    if name.lower() not in found:
        raise ValueError(f"figure {name} missing from a sizing log")
    try:
        value = float(found[name.lower()])
    except ValueError:
        raise ValueError(f"figure {name} is not a number: {found[name.lower()]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is not finite")
    return value


def chosen_sources(text, names):
    """The devices whose sources stay on, from a list of groups; empty keeps them all, and none keeps
    none, which leaves the spread that the bench itself adds."""
    if not text.strip():
        return set(names)
    if text.strip() == "none":
        return set()
    chosen = set()
    for group in text.split(","):
        if group.strip() not in GROUPS:
            raise ValueError(f"unknown source group {group!r}, not one of {', '.join(GROUPS)}")
        chosen |= set(GROUPS[group.strip()])
    return chosen


def options(arguments, environment):
    """Levels, decisions, clock period and high time: each from SCURVE_* in the environment, else from
    --name=value arguments, else the defaults for the full record."""
    given = {}
    for argument in arguments:
        name, _, value = argument.removeprefix("--").partition("=")
        if name not in ("levels", "decisions", "period", "high") or not value:
            raise ValueError(f"unknown argument {argument!r}")
        given[name] = value
    for name in ("levels", "decisions", "period", "high"):
        if environment.get(f"SCURVE_{name.upper()}"):
            given[name] = environment[f"SCURVE_{name.upper()}"]
    levels = [float(level) for level in given.get("levels", ",".join(map(str, LEVELS_MV))).split(",")]
    decisions = int(given.get("decisions", DECISIONS))
    period = float(given.get("period", PERIOD))
    high = float(given.get("high", HIGH))
    if len(levels) < 2 or decisions < 1 or not 0 < high < period:
        raise ValueError("need two or more levels, one or more decisions and a high time inside the period")
    # Each decision kicks the inputs, which recover through 50 ohm into the array-sized top nodes
    # (about 0.19 ns). With 1 ns of reset the previous decision still moved the next one's trip point
    # by 0.1 to 0.3 mV, and no source on, decisions alternated at 0.1 mV; with 2 ns none moved at 0.02 mV.
    if period - high < MIN_RESET - 1e-15:
        raise ValueError(f"the clock must stay low for {MIN_RESET * 1e9:g} ns or more, so that the inputs recover")
    return levels, decisions, period, high


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    jobs = int(os.environ.get("SCURVE_JOBS") or 1)
    levels, decisions, period, high = options(sys.argv[1:], os.environ)
    text = (ROOT / "spice" / "comparator.spice").read_text()
    (folder / "noisy.spice").write_text(noisy_netlist(text))

    # the array's kT/C and the attenuation, which refer the comparator to the converter's input
    array = blocks.read_measures(blocks.run_deck("noise", folder, header, netlist), ("ktc_noise_mv", "atten"))

    # every source sized from .noise where its device matters
    found, frozen, window = sized_sources(folder, header, netlist, text, jobs)
    window_ps = lookup(window, "window_ps")
    kept = chosen_sources(os.environ.get("SCURVE_SOURCES", ""), {name for names in GROUPS.values() for name in names})
    sources = {name: (source_sigma(density) if name in kept else 0.0, current)
               for name, (density, current) in found.items()}
    for name, (value, _) in sources.items():
        print(f"source_{name}_na = {1e9 * value:.4g}")

    # the reset's kT/C as a seeded value on each switch's drain, which it freezes as it opens
    for first, _ in SOURCES["reset"][2]:
        print(f"held_{first}_uv = {1e6 * frozen[first] / math.sqrt(2) if first in kept else 0.0:.4g}")

    def noisy_level(index):
        values = held_values(frozen, decisions, np.random.default_rng(seed * 100 + index))
        name = f"noisy_level{index}.spice"
        (folder / name).write_text(noisy_netlist(
            text, held=lambda device: held_source(values[device] if device in kept else np.zeros(decisions),
                                                  period, high)))
        return name

    # decisions at each level, with a seed of its own
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        logs = list(pool.map(
            lambda item: run(folder, f"level{item[0]}", level_deck(
                header, netlist, item[1], seed * 100 + item[0], sources, period, high, decisions,
                noisy_level(item[0]))),
            enumerate(levels)))
    ones = [int(read_decisions(log, decisions, vdd).sum()) for log in logs]
    for level, count in zip(levels, ones):
        print(f"level {level:+.2f} mV: {count} of {decisions} to topp")

    totals = [decisions] * len(levels)
    mu, sigma = fit_scurve(levels, ones, totals)
    input_mv = math.hypot(sigma / array["atten"], array["ktc_noise_mv"])
    print(f"window_ps = {window_ps:.1f}")
    print(f"decisions = {decisions * len(levels)}")
    print(f"scurve_offset_mv = {mu:.4f}")
    print(f"scurve_sigma_mv = {sigma:.4f}")
    print(f"scurve_sigma_error_pct = {100 * sigma_error(levels, totals, mu, sigma):.2f}")
    print(f"ktc_noise_mv = {array['ktc_noise_mv']:.4f}")
    print(f"input_noise_mv = {input_mv:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"scurve: {error}", file=sys.stderr)
        sys.exit(1)
