#!/usr/bin/env python3
"""dc16: sixteen separate two-conversion runs of the whole ADC, run side by side."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POINTS = 16
SPAN = 0.97  # of full scale, so the end points sit inside the range at every corner
MEASURES = ("code", "lsbp_min", "lsbp_max", "lsbn_min", "lsbn_max", "top_min", "topn_min")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


def inputs(vref, points=POINTS, span=SPAN):
    """Differential inputs in volts, evenly spread and offset by a third of a step to avoid code centres."""
    step = 2 * span * vref / (points - 1)
    return [-span * vref + k * step + step / 3 * (0 < k < points - 1) for k in range(points)]


def read_measures(text, names=MEASURES):
    """The named .meas results of an ngspice log; a missing, failed or garbled one is an error."""
    found = {}
    for name, value in VALUE.findall(text):
        found.setdefault(name.lower(), value)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"measure {name} missing from the log")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"measure {name} is not a number: {found[name]!r}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"measure {name} is not finite")
    return values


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


def expand(path):
    """A deck's text with the project's own includes written out, since ngspice knows no $ROOT."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\.include\s+\$ROOT/(\S+)", line)
        lines += expand(ROOT / match[1]).split("\n") if match else [line.replace("$ROOT", str(ROOT))]
    return "\n".join(lines)


def run_point(index, vd, folder, header, netlist):
    deck = folder / f"point{index:02d}.sp"
    log = deck.with_suffix(".log")
    body = expand(ROOT / "benches" / "dc16_run.sp")
    deck.write_text(f"* dc16 point {index}\n.include {header}\n.include {netlist}\n.param vd={vd:.6f}\n"
                    + body.split("\n", 1)[1])
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on point {index} (exit {done.returncode}); see {log}")
    return read_measures(done.stdout)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    jobs = int(os.environ.get("DC16_JOBS") or len(os.sched_getaffinity(0)))
    volts = inputs(vref)

    with ThreadPoolExecutor(max(1, min(jobs, POINTS))) as pool:
        results = list(pool.map(lambda item: run_point(*item, folder, header, netlist), enumerate(volts)))

    codes = [result["code"] for result in results]
    for index, (vd, result) in enumerate(zip(volts, results)):
        print(f"point{index:02d}_vd = {vd:.6f}")
        print(f"point{index:02d}_code = {result['code']:.0f}")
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
