#!/usr/bin/env python3
"""logic: the SAR logic's self-checking testbench and reset test, run with Icarus."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = {
    "logic_tb": ("conversions", "checks", "failures"),
    "logic_reset_tb": ("reset_checks", "unknown_outputs"),
}
COUNTED = ("checks", "reset_checks")


def read_results(text, names):
    """The named counts, each printed exactly once as 'name = N'; a missing, garbled or repeated one is an error."""
    values = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise ValueError(f"no '{name} = N' line in the output")
        if len(lines) > 1:
            raise ValueError(f"'{name}' is printed {len(lines)} times")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise ValueError(f"garbled result line: {lines[0]!r}")
        values[name] = int(match[1])
    return values


def judge(values):
    """The counts, provided the benches checked something."""
    for name in COUNTED:
        if values.get(name, 0) <= 0:
            raise ValueError(f"{name} is {values.get(name)}, so the bench checked nothing")
    return values


def simulate(bench, rtl, folder):
    """Compiles and runs one testbench with Icarus and returns what it printed."""
    image = folder / f"{bench}.vvp"
    log = folder / f"{bench}.log"
    source = ROOT / "benches" / f"{bench}.sv"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(rtl)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        log.write_text(built.stdout + built.stderr)
        raise RuntimeError(f"iverilog failed on {bench} (exit {built.returncode}):\n{built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp failed on {bench} (exit {ran.returncode}); see {log}")
    return ran.stdout


def run(rtl, folder):
    values = {}
    for bench, names in RESULTS.items():
        text = simulate(bench, rtl, folder)
        for line in text.splitlines():
            if line.startswith(("fail:", "unknown:")):
                print(f"{bench}: {line}", file=sys.stderr)
        values.update(read_results(text, names))
    return judge(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=Path(os.environ.get("LOGIC_RTL", ROOT / "rtl" / "sar_logic.sv")),
                        help="the SAR logic to test (default rtl/sar_logic.sv, or $LOGIC_RTL)")
    args = parser.parse_args(argv)

    # signoff gives each run its own folder; a run by hand gets a temporary one
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(tempfile.mkdtemp(prefix="logic_"))
    try:
        folder.mkdir(parents=True, exist_ok=True)
        if not args.rtl.is_file():
            raise RuntimeError(f"no RTL at {args.rtl}")
        values = run(args.rtl.resolve(), folder)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "unknown_outputs", "checks", "reset_checks", "conversions"):
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
