#!/usr/bin/env python3
"""logic_flow: sar_logic through the stock OpenROAD flow, then its slack, routing, power and area."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
LIBRARY = PLATFORM / "lib"

# corner name, Liberty, wire RC scale
# The platform's extraction rules are nominal, and the corners take 11 % more or less wire R and C.
TIMING_CORNERS = (
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
)
POWER_CORNER = ("typ", "sg13g2_stdcell_typ_1p20V_25C.lib", 1.0)

# The strobe port carries the generated comparator clock, so it is the one endpoint
# that check_setup may list as unconstrained.
FORWARDED_CLOCKS = {"strobe"}

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
GATING_SECTION = re.compile(r"^== gating\n(.*?)(?=^== |\Z)", re.M | re.S)
GATING_SLACK = re.compile(r"^gating slack (max|min) (\S+)\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.M)
ROUTE_COUNT = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.M)
CHECK_SETUP = re.compile(r"^Warning: There (?:is|are) \d+ (.+?)\.\n((?:  \S.*\n?)*)", re.M)
TOOL_PROBLEM = re.compile(r"^(?:\[ERROR [A-Z]+-\d+\].*|\[WARNING STA-\d+\].*|Error:.*)$", re.M)


def number(text, what):
    """A finite float, or an error naming what was being read."""
    if not re.fullmatch(NUMBER, text.strip()):
        raise ValueError(f"{what} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {text!r}")
    return value


def worst_slack(text, side):
    """OpenSTA's 'worst slack max|min' line, in ns; side is 'max' (setup) or 'min' (hold)."""
    found = [value for name, value in SLACK.findall(text) if name == side]
    if len(found) != 1:
        raise ValueError(f"expected one 'worst slack {side}' line, found {len(found)}")
    return number(found[0], f"worst slack {side}")


def gating_slack(text, side):
    """Slack of the strobe gate's data check in ns; side is 'max' (setup) or 'min' (hold)."""
    section = GATING_SECTION.search(text)
    if not section:
        raise ValueError("timing log has no gating section")
    found = [value for name, value in GATING_SLACK.findall(section.group(1)) if name == side]
    if len(found) != 1:
        raise ValueError(f"expected one 'gating slack {side}' line, found {len(found)}")
    return number(found[0], f"gating slack {side}")


def worst_over(corners):
    """The corner with the least slack and that slack, from {corner: slack}."""
    if not corners:
        raise ValueError("no corners to compare")
    corner = min(corners, key=lambda name: corners[name])
    return corner, corners[corner]


def total_power(text):
    """Total power in watts from the Total row of report_power."""
    rows = POWER_TOTAL.findall(text)
    if len(rows) != 1:
        raise ValueError(f"expected one Total row in report_power, found {len(rows)}")
    watts = number(rows[0][3], "total power")
    if watts <= 0:
        raise ValueError(f"total power is not positive: {watts}")
    return watts


def electrical_violations(text):
    """Slew, capacitance and fanout violators listed under '== limits' in a timing log."""
    section = re.search(r"^== limits\n(.*?)^== paths", text, re.M | re.S)
    if not section:
        raise ValueError("timing log has no limits section")
    return section.group(1).count("(VIOLATED)")


def route_violations(log_text):
    """Violations left after detailed routing: the last count in its log."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ValueError("detailed routing log has no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise ValueError(f"violation count is not a whole number: {counts[-1]!r}")
    return int(counts[-1])


def drc_report_count(report_text):
    """Entries in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", report_text, re.M))


def metric(metrics_text, key):
    """One number from an ORFS metrics JSON file."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ValueError(f"metrics are not JSON: {error}") from None
    if key not in metrics:
        raise ValueError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"metric {key} is not a number: {value!r}")
    return value


def sta_problems(text, allowed=FORWARDED_CLOCKS):
    """Errors, STA warnings and check_setup findings in a timing log, less the forwarded clocks' ports."""
    problems = TOOL_PROBLEM.findall(text)
    for finding, names in CHECK_SETUP.findall(text):
        tolerated = finding.startswith(("unconstrained endpoint", "output port"))
        problems += [f"{finding}: {name}" for name in names.split() or ["?"]
                     if not (tolerated and name in allowed)]
    return problems


def read(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(work):
    shutil.rmtree(work, ignore_errors=True)
    result = subprocess.run([str(FLOW / "run.sh"), str(work)], cwd=ROOT, env=dict(os.environ, FLOW_HOME=str(FLOW_HOME)),
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        log = work / "flow.log"
        tail = log.read_text(errors="replace").splitlines()[-15:] if log.is_file() else []
        print("\n".join(tail), file=sys.stderr)
        raise RuntimeError(f"flow failed (exit {result.returncode}), see {log}")


def run_timing(results, out, corner, liberty, rc_scale):
    log = out / f"timing_{corner}.log"
    env = dict(os.environ,
               LOGIC_RESULTS=str(results),
               LOGIC_LIBERTY=str(LIBRARY / liberty),
               LOGIC_SDC=str(FLOW / "constraint.sdc"),
               LOGIC_RCX_RULES=str(PLATFORM / "rcx_patterns.rules"),
               LOGIC_RC_SCALE=str(rc_scale),
               LOGIC_SPEF=str(out / f"final_{corner}.spef"))
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                                cwd=out, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"timing at {corner} failed (exit {result.returncode}), see {log}")
    text = read(log)
    problems = sta_problems(text)
    if problems:
        raise RuntimeError(f"timing at {corner}: " + "; ".join(problems[:5]))
    return text


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "orfs"
    run_flow(work)

    design = "ihp-sg13g2/sar_logic/base"
    results = work / "results" / design
    logs = work / "logs" / design
    reports = work / "reports" / design

    # slack, worst over the corners
    setup, hold = {}, {}
    gating_setup, gating_hold = {}, {}
    electrical = 0
    for corner, liberty, rc_scale in TIMING_CORNERS:
        text = run_timing(results, out, corner, liberty, rc_scale)
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")
        gating_setup[corner] = gating_slack(text, "max")
        gating_hold[corner] = gating_slack(text, "min")
        electrical += electrical_violations(text)
        print(f"# {corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns, "
              f"strobe gate setup {gating_setup[corner]:.4f} ns, hold {gating_hold[corner]:.4f} ns")
    setup_corner, setup_slack = worst_over(setup)
    hold_corner, hold_slack = worst_over(hold)
    gating_setup_corner, gating_setup_slack = worst_over(gating_setup)
    gating_hold_corner, gating_hold_slack = worst_over(gating_hold)

    # routing
    violations = route_violations(read(logs / "5_2_route.log"))
    listed = drc_report_count(read(reports / "5_route_drc.rpt"))
    if listed != violations:
        raise RuntimeError(f"routing log counts {violations} violations, its DRC report lists {listed}")

    # power at the typical corner, vectorless
    corner, liberty, rc_scale = POWER_CORNER
    power = total_power(run_timing(results, out, corner, liberty, rc_scale))

    # area and cells, without fill
    metrics = read(logs / "6_report.json")
    area = metric(metrics, "finish__design__instance__area__stdcell")
    cells = metric(metrics, "finish__design__instance__count__stdcell")

    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}; power at {corner}, 1.2 V, 25 C, vectorless")
    print(f"# strobe gate: worst setup at {gating_setup_corner}, worst hold at {gating_hold_corner}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"gating_setup_slack_ns = {gating_setup_slack:.4f}")
    print(f"gating_hold_slack_ns = {gating_hold_slack:.4f}")
    print(f"route_violations = {violations}")
    print(f"electrical_violations = {electrical}")
    print(f"logic_power_uw = {power * 1e6:.2f}")
    print(f"logic_area_um2 = {area:.1f}")
    print(f"cell_count = {int(cells)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
