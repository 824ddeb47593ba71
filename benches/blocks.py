"""Block runs that feed the model, and the model's converter built from their figures."""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sar_model  # noqa: E402

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)
# A transient that gives up keeps the figures measured before it stopped, so its log must not be read.
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted|error: the transient stopped.*", re.I)
LSB_MV = 2000.0 / sar_model.CODES

# each deck and the figures the model takes from it
BLOCKS = {
    "ron": ("ron_0", "ron_05", "ron_10"),
    "cdac_weights": ("w9", "w8", "w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0", "lsb_array_weight_lsb",
                     "unit_step_p_mv", "unit_step_n_mv",
                     "step_p9_mv", "step_p8_mv", "step_p7_mv", "step_p6_mv", "step_p5_mv",
                     "step_n9_mv", "step_n8_mv", "step_n7_mv", "step_n6_mv", "step_n5_mv"),
    "offset": ("offset_mv",),
    "noise": ("comparator_noise_mv", "ktc_noise_mv"),
    "kickback": ("kick_code_mv",),
    "dac_settling": ("res_first_p",) + tuple(f"res_step{bit}" for bit in range(9, -1, -1)),
    "track": ("track_delay_ns",),
}


def read_measures(text, names):
    """The named figures of an ngspice log; a missing, garbled or non-finite one is an error."""
    found = {}
    for name, value in VALUE.findall(text):
        found.setdefault(name.lower(), value)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"figure {name} missing from the log")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {found[name]!r}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"figure {name} is not finite")
    return values


def expand(path):
    """A deck's text with the project's own includes written out, since ngspice knows no $ROOT."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\.include\s+\$ROOT/(\S+)", line)
        lines += expand(ROOT / match[1]).split("\n") if match else [line.replace("$ROOT", str(ROOT))]
    return "\n".join(lines)


def run_deck(name, folder, header, netlist, params="", stem=None):
    """Runs benches/NAME.sp behind signoff's header and netlist as folder/STEM.sp; the log stays beside it."""
    stem = stem or name
    body = expand(ROOT / "benches" / f"{name}.sp")
    deck = folder / f"{stem}.sp"
    deck.write_text(f"* {stem}, from benches/{name}.sp\n.include {header}\n.include {netlist}\n{params}"
                    + body.split("\n", 1)[1])
    done = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {stem} (exit {done.returncode}); see {log}")
    stopped = STOPPED.search(done.stdout + done.stderr)
    if stopped:
        raise RuntimeError(f"ngspice stopped {stem} early ({stopped[0]}); see {log}")
    return done.stdout


def run_block(name, folder, header, netlist):
    """One block's log: its deck, or for the noise the estimate that benches/noise.py prints."""
    if name == "noise":
        import noise

        return noise.estimate(folder, header, netlist)
    return run_deck(name, folder, header, netlist)


def run_blocks(folder, header, netlist, names=tuple(BLOCKS), jobs=len(BLOCKS)):
    """Block runs side by side, and their figures by block."""
    names = list(names)
    with ThreadPoolExecutor(max(1, min(jobs, len(names)))) as pool:
        logs = list(pool.map(lambda name: run_block(name, folder, header, netlist), names))
    return {name: read_measures(log, BLOCKS[name]) for name, log in zip(names, logs)}


def converter(blocks, vref, noise=True):
    """The model's converter for one corner and draw, from its block figures."""
    weights = blocks["cdac_weights"]

    # The input moves 32 units of a side, so the tops follow it by 32 unit steps per volt of plate swing.
    unit_step_mv = (weights["unit_step_p_mv"] + weights["unit_step_n_mv"]) / 2
    attenuation = 32 * unit_step_mv / (1e3 * vref)
    top_lsb_mv = attenuation * LSB_MV * vref
    bit_weights = [weights[f"w{bit}"] for bit in range(9, -1, -1)]
    settling = {}
    if "dac_settling" in blocks:
        residues = blocks["dac_settling"]
        settling = dict(first_trial_settling_lsb=(residues["res_step9"], residues["res_first_p"]),
                        settling_lsb=[residues[f"res_step{bit}"] for bit in range(8, -1, -1)])
    return sar_model.Converter(
        weights=bit_weights,
        input_gain=sar_model.sample_weights(bit_weights),
        offset_lsb=-blocks["offset"]["offset_mv"] / top_lsb_mv,
        kick_lsb=blocks["kickback"]["kick_code_mv"] / top_lsb_mv if "kickback" in blocks else 0.0,
        comparator_noise_lsb=blocks["noise"]["comparator_noise_mv"] / top_lsb_mv if noise else 0.0,
        sampling_noise_lsb=blocks["noise"]["ktc_noise_mv"] / (LSB_MV * vref) if noise else 0.0,
        **settling,
    ), attenuation


def ron(blocks):
    """The bootstrap's on-resistance against input voltage, as the model's sampled sine takes it.

    With the track deck's figure, the curve also carries the rest of the sampling network's delay
    (the top switch, the wiring and the array's own capacitance at this corner) as a constant
    series resistance, so that the model's held input lags the source by the measured delay at
    mid-range."""
    figures = blocks["ron"]
    curve = sar_model.ron_curve(figures["ron_0"], figures["ron_05"], figures["ron_10"])
    if "track" in blocks:
        delay = blocks["track"]["track_delay_ns"] * 1e-9
        extra = delay / sar_model.SAMPLING_CAPACITANCE - sar_model.SOURCE_RESISTANCE - curve(0.5)
        if extra < 0:
            raise ValueError(f"the tracking delay of {delay * 1e9:.3f} ns is shorter than the source and switch alone")
        curve = curve + extra
    return curve


def msb_steps(blocks):
    weights = blocks["cdac_weights"]
    return [[weights[f"step_{side}{bit}_mv"] for bit in range(9, 4, -1)] for side in "pn"]
