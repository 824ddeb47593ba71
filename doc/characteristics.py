#!/usr/bin/env python3
"""Writes the datasheet's generated tables: python3 doc/characteristics.py RUN_NOTE

characteristics.rst and power.rst come from the sign-off runs, characterisation.rst from
doc/characterisation.csv, which make characterise writes.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")

# The power bench converts one DC input, and the reference charge follows the code, so its figure is a
# typical at that input: the table gives it in the typ column alone.
POWER_INPUT = "DC input of +0.3127 V differential (code 671), warm-up frame after reset"
TYPICAL_ONLY = {"power"}

# row, parameter, view
ROWS = [
    ("adc", "sndr", "SNDR, -0.5 dBFS at 1.98 MHz, worst draw", "model"),
    ("adc", "dnl", "DNL, peak at 3 sigma", "model"),
    ("adc", "missing_codes", "Missing codes", "model"),
    ("adc", "dc_error", "DC error after endpoint fit, 16 inputs", "transistors, extracted CDAC"),
    ("adc", "model_agreement", "Model against transistors, 16 inputs", "model and transistors"),
    ("adc", "conversion", "Code error, 7 DC points", "transistors, extracted CDAC"),
    ("adc", "steady_shift", "First codes after reset against steady running, +-0.95 FS", "transistors, extracted CDAC"),
    ("adc", "alternate_shift", "Codes at +-0.95 FS alternating from frame to frame against repeated", "transistors, extracted CDAC"),
    ("adc", "steady_agreement", "Model against transistors in steady running, 3 DC points", "model and transistors"),
    ("adc", "sndr_transistor", "SNDR, -0.5 dBFS sine, 32 conversions", "transistors, extracted CDAC"),
    ("adc", "first_code", "First flagged codes after reset and release, moving input", "transistors, extracted CDAC"),
    ("adc", "first_vcm", "vcm at the first flagged sample after reset and release, against steady running", "transistors, extracted CDAC"),
    ("adc", "vcm_movement", "vcm spread at the sampling instants", "transistors, extracted CDAC"),
    ("adc", "dac_settling", "DAC residue at the strobe, worst transition", "transistors, extracted CDAC"),
    ("adc", "input_noise", "Input-referred noise", "schematic comparator, extracted CDAC, estimate"),
    ("adc", "input_noise_transient", "Input-referred noise, transient S-curve, 300 decisions", "schematic comparator, kT/C from the extracted CDAC"),
    ("adc", "ktc_noise", "kT/C noise of the sampled array", "transistors, extracted CDAC, .noise estimate"),
    ("adc", "sampling_settling", "Sampling error after 62.5 ns", "transistors, extracted CDAC"),
    ("adc", "comparator_decision", "Comparator decision, 0.5 LSB", "schematic"),
    ("adc", "comparator_offset", "Comparator offset, 3 sigma", "schematic, 10 draws"),
    ("adc", "kickback_code", "Code-dependent strobe kick", "transistors, extracted CDAC"),
    ("adc", "vcm_phase_margin", "Vcm OTA phase margin", "schematic"),
    ("adc", "wakeup", "Wake-up time from PD release", "transistors, extracted CDAC"),
    ("adc", "wakeup_flagged_codes", "Flagged codes off by over 1 LSB after release", "transistors, extracted CDAC"),
    ("adc", "wakeup_vcm", "vcm at the first flagged sample after a release, against steady running", "transistors, extracted CDAC"),
    ("adc", "power", f"Analog and reference power, 4 MS/s, {POWER_INPUT}; it follows the code (Power)",
     "transistors, extracted CDAC"),
    ("adc", "powerdown_current", "Power-down current", "transistors, extracted CDAC"),
    ("cdac", "bridge_parasitic", "LSB sub-array weight error", "extracted"),
    ("cdac", "unit_mismatch", "Unit capacitor sigma, 8 draws", "extracted"),
    ("adc", "logic_bench", "Logic testbench failures", "RTL"),
    ("adc", "logic_reset", "Unknown outputs after reset", "RTL"),
    ("adc", "logic_setup_slack", "Logic setup slack, slow and fast", "routed logic"),
    ("adc", "logic_hold_slack", "Logic hold slack, slow and fast", "routed logic"),
    ("adc", "logic_route_violations", "Logic route violations", "routed logic"),
    ("adc", "logic_gating_setup_slack", "Strobe gate setup slack, slow and fast", "routed logic"),
    ("adc", "logic_gating_hold_slack", "Strobe gate hold slack, slow and fast", "routed logic"),
]
WHERE = re.compile(r"^(tt|ss_cold|ff_hot)\b")

# part, bench, log, figure, unit, source
POWER = [
    (f"VDDA and VREF at 4 MS/s, {POWER_INPUT}", "power", "run.log", "power_uw", "uW",
     "power bench, tt, transistors"),
    ("of which VREF (bit drivers, lift, Vcm divider)", "power", "run.log", "vref_uw", "uW",
     "power bench, tt, transistors"),
    ("of which the comparator (ten strobes and its 2 uA bias)", "comparator", "run.log", "comparator_uw", "uW",
     "comparator bench, tt, schematic"),
    ("VDDD buffers at the analog boundary", "power", "run.log", "logic_io_uw", "uW", "power bench, tt, transistors"),
    ("SAR logic at 64 MHz", "logic_flow", "command.log", "logic_power_uw", "uW",
     "OpenSTA on the routed logic, typical Liberty, default activity"),
]


def limits(config):
    """Limits of every row in a configuration and the files it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    found = {}
    if "include" in data:
        found.update(limits(data["include"]))
    for spec in data.get("spec", []):
        found[spec["name"]] = (spec.get("min"), spec.get("max"), spec["unit"])
    return found


def corner_values(path):
    """Each row's value at each corner; of several draws the worst against its limit is kept later."""
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            match = WHERE.match(entry["where"])
            if not match:
                raise ValueError(f"unread place {entry['where']!r} in {path}")
            values.setdefault(entry["row"], {}).setdefault(match[1], []).append(float(entry["value"]))
    return values


def worst(values, low, high):
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    return max(values, key=abs)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(run_note, folders):
    lines = [".. Generated by doc/characteristics.py from the sign-off runs' spec/values.csv; do not edit.", "",
             f"Figures from {run_note}. Min and max are taken over the three corners and typ is tt.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Limit",
             "     - View"]
    bounds = {config: limits(f"signoff/{config}.toml") for config in folders}
    values = {config: corner_values(folder / "spec" / "values.csv") for config, folder in folders.items()}
    for config, row, parameter, view in ROWS:
        low, high, unit = bounds[config][row]
        if row not in values[config]:
            raise ValueError(f"row {row} has no value in the {config} run")
        per_corner = {corner: worst(found, low, high) for corner, found in values[config][row].items()}
        across = list(per_corner.values())
        limit = " to ".join(filter(None, [number(low), number(high)])) if low is not None and high is not None \
            else (f">= {number(low)}" if low is not None else f"<= {number(high)}")
        low_shown, high_shown = (None, None) if row in TYPICAL_ONLY else (min(across), max(across))
        lines += [f"   * - {parameter}", f"     - {number(low_shown)}", f"     - {number(per_corner.get('tt'))}",
                  f"     - {number(high_shown)}", f"     - {unit}", f"     - {limit}", f"     - {view}"]
    return "\n".join(lines) + "\n"


def printed(log, name):
    """A figure that a bench printed as 'name = number'; missing or garbled is an error."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log.read_text(), re.M)
    if not found:
        raise ValueError(f"{name} not printed in {log}")
    return float(found[-1])


def power_table(run_note, run):
    lines = [".. Generated by doc/characteristics.py from the sign-off run's logs; do not edit.", "",
             f"Figures from {run_note}.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Part", "     - Power", "     - Unit", "     - Source"]
    for part, bench, log, name, unit, source in POWER:
        value = printed(run / "spec" / bench / "tt" / log, name)
        lines += [f"   * - {part}", f"     - {number(value)}", f"     - {unit}", f"     - {source}"]
    return "\n".join(lines) + "\n"


def characterisation_table(path):
    rows = list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))
    wake = [row for row in rows if row["case"] in ("discharged", "after_powerdown")]
    current = [row for row in rows if row["case"] == "powerdown_current"]
    if not wake or not current:
        raise ValueError(f"{path} lacks wake-up or power-down current rows")
    lines = [".. Generated by doc/characteristics.py from doc/characterisation.csv (make -j3 characterise); do not edit.",
             "", "These tables describe the design before the bit drivers, the Vcm generator and the kick cancellation "
             "changed, whose first flagged code came 0.53 us after a release. This design's wake-up and power-down "
             "current are the rows 'Wake-up time from PD release' and 'Power-down current' of the electrical "
             "characteristics.",
             "", "Transistors with the extracted CDAC, from the run of make -j3 characterise that wrote doc/characterisation.csv.",
             "", "Wake-up, from release to the first DRDY-flagged code within 1 LSB of steady state, at +0.95 FS:", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Before release", "     - Release from a rising edge, ns", "     - Wake-up, us",
             "     - Flagged codes off by over 1 LSB", "     - vcm at release, mV"]
    for row in wake:
        before = "discharged" if row["case"] == "discharged" else f"{float(row['powerdown_us']):.3g} us power-down"
        vcm = f"{float(row['vcm_release_mv']):.0f}" if row["vcm_release_mv"] else ""
        lines += [f"   * - {row['corner']}", f"     - {before}", f"     - {float(row['release_ns']):g}",
                  f"     - {float(row['wakeup_us']):.3f}", f"     - {int(float(row['flagged_bad_codes']))}",
                  f"     - {vcm}"]
    lines += ["", "Power-down current on VDDA and VREF at ff, 1.32 V, clock stopped:", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Temperature, C", "     - Current, uA"]
    for row in current:
        lines += [f"   * - {row['temperature_c']}", f"     - {float(row['current_ua']):.3f}"]
    return "\n".join(lines) + "\n"


def main():
    run_note = sys.argv[1]
    folders = {"adc": ROOT / "build/signoff/adc", "cdac": ROOT / "build/signoff/cdac"}
    (ROOT / "doc" / "characteristics.rst").write_text(table(run_note, folders))
    (ROOT / "doc" / "power.rst").write_text(power_table(run_note, folders["adc"]))
    (ROOT / "doc" / "characterisation.rst").write_text(characterisation_table(ROOT / "doc" / "characterisation.csv"))


if __name__ == "__main__":
    main()
