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
LEVELS_MV = (-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75)
DECISIONS = 300
PERIOD = 5e-9
HIGH = 3.2e-9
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


def with_source(line, lead, waveform):
    """A MOS line with a source in series with its gate (lead 2) or drain (lead 1)."""
    fields = line.split()
    name = fields[0]
    node = fields[lead]
    fields[lead] = f"{node}_{name}"
    return [" ".join(fields), f"vnoise_{name} {node}_{name} {node} dc 0 {waveform(name)}"]


def random_source(name):
    # The steps start a third of a step late, because a step that lands on a clock edge's
    # breakpoint stops ngspice with 'timestep too small'.
    return f"trrandom(2 {{sample}} {{sample/3}} {{sigma_{name}}} 0)"


def quiet_source(name):
    """A pulse of zero height, which a deck alters into its own pulse or step."""
    return "pulse(0 0 1n 1p 1p 1p 1)"


def noisy_netlist(text, waveform=random_source):
    """The comparator as comparator_noisy, with a source on every listed device, and its latch alone
    as comparator_latch_noisy for sizing. A listed device that is missing is an error."""
    cells = subcircuits(text)
    for cell in ("comparator_input", "comparator"):
        if cell not in cells:
            raise ValueError(f"subcircuit {cell} not found")
    bodies = {cell: (ports, list(lines)) for cell, (ports, lines) in cells.items()}
    for cell, lead, pairs in SOURCES.values():
        lines = bodies[cell][1]
        for name in (name for pair in pairs for name in pair):
            index = device_line(lines, name)
            lines[index:index + 1] = with_source(lines[index], lead, waveform)

    ports, lines = bodies["comparator"]
    lines = [re.sub(r"\scomparator_input(\s|$)", r" comparator_input_noisy\1", line) for line in lines]
    latch = [line for line in lines if line.split()[0].lower().removeprefix("vnoise_") in LATCH]
    names = [f"sigma_{name}=0" for names in GROUPS.values() for name in names]
    return "\n".join(
        [f".param sample={SAMPLE_TIME:g} " + " ".join(names),
         ".subckt comparator_input_noisy " + " ".join(bodies["comparator_input"][0]),
         *bodies["comparator_input"][1], ".ends comparator_input_noisy",
         ".subckt comparator_noisy " + " ".join(ports), *lines, ".ends comparator_noisy",
         ".subckt comparator_latch_noisy vdda vss dp dn latp latn", *latch, ".ends comparator_latch_noisy", ""])


def source_paths(text, instance="xdut"):
    """Each listed device's source as ngspice names it under a comparator_noisy called instance."""
    cells = subcircuits(text)
    inner = [line.split()[0].lower() for line in cells["comparator"][1]
             if re.search(r"\scomparator_input(\s|$)", line)]
    if len(inner) != 1:
        raise ValueError("the comparator must hold exactly one comparator_input")
    paths = {}
    for cell, _, pairs in SOURCES.values():
        prefix = f"{instance}.{inner[0]}" if cell == "comparator_input" else instance
        for name in (name for pair in pairs for name in pair):
            paths[name] = f"v.{prefix}.vnoise_{name}"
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

def source_sigma(density, sample_time=SAMPLE_TIME):
    """Sigma of a held random sequence whose one-sided density at low frequency is density (V^2/Hz)."""
    if not density >= 0 or not sample_time > 0:
        raise ValueError(f"bad density {density} or sample time {sample_time}")
    return math.sqrt(density / (2 * sample_time))


def reset_pairs(text):
    """Each mirrored pair of reset devices with the nodes that it holds, by its first device."""
    nodes = drain_nodes(text)
    return {first: (nodes[first], nodes[second]) for first, second in SOURCES["reset"][2]}


def sizing_decks(header, netlist, vdrain, models, held):
    """Decks whose logs give each device's density: the pair with its drains held, the comparator in
    reset, and the latch held at the hand-over. Each prints its noise plot whole, and each reset
    deck also the whole band's noise that its devices leave on their nodes (frozen_mv)."""
    preamble = f"""* scurve sizing
.include {header}
.include {netlist}
.include noisy.spice
.param vcmin=0.43
vdda vdda 0 {{vdd}}
vcmin cin 0 {{vcmin}}
vdiff cip cin dc 0 ac 1
"""
    # The summary count of 1 makes ngspice keep each device's contribution.
    noise = f"dec 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1"
    pair = preamble + f"""xpair vdda 0 cip cin pairp pairn comparator_input_noisy
vpairp pairp 0 {{vdd/6}}
vpairn pairn 0 {{vdd/6}}
hpairp sensep 0 vpairp {SENSE_OHMS:g}
hpairn sensen 0 vpairn {SENSE_OHMS:g}
.control
set noisedetail
noise v(sensep,sensen) vdiff {noise}
setplot noise1
print all
.endc
.end
"""
    decks = {"pair": pair}
    for first, (plus, minus) in held.items():
        decks[f"reset_{first}"] = preamble + f"""xreset vdda 0 cip cin 0 resetp resetn comparator_noisy
.control
set noisedetail
noise v(xreset.{plus},xreset.{minus}) vdiff {noise}
setplot noise1
print all
unset noisedetail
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
print {" ".join(f"@n.xlatch.{name}.{models[name]}[gm]" for name in LATCH)}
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
xwindow vdda 0 cip cin clk windowp windown comparator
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


def densities(logs, models, held):
    """Each device's white density at its own gate (amplifying devices) or drain (switches), V^2/Hz."""
    pair = figures(logs["pair"])
    gain = lookup(pair, "onoise_spectrum") / lookup(pair, "inoise_spectrum")
    found = {name: (lookup(pair, f"onoise_n.xpair.{name}.{models[name]}") / gain) ** 2
             for name in GROUPS["pair"]}

    # below the reset switch's corner its node follows the switch's own noise
    for first, second in SOURCES["reset"][2]:
        if first not in held:
            raise ValueError(f"reset device {first} has no sizing deck")
        reset = figures(logs[f"reset_{first}"])
        for name in (first, second):
            found[name] = lookup(reset, f"onoise_n.xreset.{name}.{models[name]}") ** 2

    latch = figures(logs["latch"])
    for name in LATCH:
        current = lookup(latch, f"onoise_n.xlatch.{name}.{models[name]}") / SENSE_OHMS
        gm = lookup(latch, f"@n.xlatch.{name}.{models[name]}[gm]")
        if not gm > 0:
            raise ValueError(f"{name} has no transconductance at the hand-over")
        found[name] = (current / gm) ** 2
    return found


def frozen_noise(logs):
    """The rms difference, in volts, that each reset pair leaves on its nodes as it opens."""
    return {first: 1e-3 * lookup(figures(logs[f"reset_{first}"]), "frozen_mv") for first, _ in SOURCES["reset"][2]}


def sized_sources(folder, header, netlist, text, jobs=1):
    """Every source's density from .noise where its device matters, the frozen reset noise, and the
    integration window with the drains' level where it ends."""
    window = figures(run(folder, "window", window_deck(header, netlist)))
    models, held = device_models(text), reset_pairs(text)
    decks = sizing_decks(header, netlist, lookup(window, "drain_end"), models, held)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        logs = dict(zip(decks, pool.map(lambda item: run(folder, f"sizing_{item[0]}", item[1]), decks.items())))
    return densities(logs, models, held), frozen_noise(logs), window


# decisions

def level_deck(header, netlist, level_mv, seed, sigmas, period, high, decisions=DECISIONS):
    """One input level and its strobes, each decision printed from the latch nodes."""
    params = " ".join(f"sigma_{name}={value:.6g}" for name, value in sigmas.items())
    start = 2e-9
    return f"""* scurve level {level_mv} mV
.include {header}
.include {netlist}
.include noisy.spice
.param {params}
.param vcmin=0.43 vin={level_mv * 1e-3:.6g}
.option seed={seed}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} {start:g} 100p 100p {high:g} {period:g})
rclk clk_src clk 50

* inputs about the lifted common mode, into top nodes of the array's size
vinp srcp 0 {{vcmin+vin/2}}
vinn srcn 0 {{vcmin-vin/2}}
rinp srcp inp 50
rinn srcn inn 50
xcinp inp 0 cap_cmim w=62u l=62u
xcinn inn 0 cap_cmim w=62u l=62u

xdut vdda 0 inp inn clk outp outn comparator_noisy
xloadp outbuf outp vddd 0 sg13g2_buf_1
cw_outp outp 0 5f

.control
setseed {seed}
save v(xdut.latp) v(xdut.latn)
tran {SAMPLE_TIME / 2:g} {start + decisions * period:g}
let decided = v(xdut.latp) - v(xdut.latn)
let k = 0
while k < {decisions}
  let t = {start + high - 0.2e-9:g} + k*{period:g}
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
    """The devices whose sources stay on, from a list of groups; empty keeps them all."""
    if not text.strip():
        return set(names)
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
    found, _, window = sized_sources(folder, header, netlist, text, jobs)
    window_ps = lookup(window, "window_ps")
    sigmas = {name: source_sigma(density) for name, density in found.items()}
    kept = chosen_sources(os.environ.get("SCURVE_SOURCES", ""), sigmas)
    sigmas = {name: value if name in kept else 0.0 for name, value in sigmas.items()}
    for name, value in sigmas.items():
        print(f"source_{name}_uv = {1e6 * value:.4g}")

    # decisions at each level, with a seed of its own
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        logs = list(pool.map(
            lambda item: run(folder, f"level{item[0]}", level_deck(
                header, netlist, item[1], seed * 100 + item[0], sigmas, period, high, decisions)),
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
