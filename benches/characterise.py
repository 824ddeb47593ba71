#!/usr/bin/env python3
"""Tabulate the wake-up and power-down runs of make characterise."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "characterise.toml"

WAKE_ROWS = ("sweep_wakeup", "sweep_flagged_codes", "sweep_discharged_wakeup", "sweep_discharged_flagged_codes",
             "sweep_powerdown_length", "sweep_vcm_at_release")
POWERDOWN_ROW = "powerdown_current"

COLUMNS = ["case", "corner", "temperature_c", "powerdown_us", "release_ns", "wakeup_us",
           "flagged_bad_codes", "vcm_release_mv", "current_ua"]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class Unreadable(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise Unreadable(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def corner_temperatures(config=CONFIG):
    """Every corner's temperature, through the chain of included configurations."""
    temperatures, path = {}, Path(config)
    while path:
        settings = tomllib.loads(path.read_text())
        for corner in settings.get("corner", []):
            temperatures[corner["name"]] = float(corner["temp"])
        path = ROOT / settings["include"] if "include" in settings else None
    return temperatures


def read_point(where):
    """signoff's 'where' column, such as 'tt clock_stop=0.0 pdlen=0.3u phase=-0.5n'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise Unreadable(f"no corner in {where!r}")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise Unreadable(f"{word!r} in {where!r} is not NAME=VALUE")
        settings[name] = spice_number(value)
    return words[0], settings


def read_values(folder):
    """The one value of each row in a run folder's spec/values.csv, with its corner and settings."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise Unreadable(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            name = record.get("row")
            if not name or record.get("value") is None or record.get("where") is None:
                raise Unreadable(f"{path} has a short line: {record}")
            if name in values:
                raise Unreadable(f"{path} holds more than one value of {name}, but a folder is one run")
            value = spice_number(record["value"])
            if not math.isfinite(value):
                raise Unreadable(f"{path}: {name} is {record['value']}")
            values[name] = (value, *read_point(record["where"]))
    return values


def need(values, folder, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise Unreadable(f"{folder}: no value of {', '.join(missing)}; see the run's log")
    return {name: values[name][0] for name in names}


def count(value, name):
    if value != round(value) or value < 0:
        raise Unreadable(f"{name} = {value} is not a count")
    return int(value)


def temperature(temperatures, corner):
    if corner not in temperatures:
        raise Unreadable(f"no corner {corner} in {CONFIG.name} or the files it includes")
    return temperatures[corner]


def tabulate(folders, temperatures):
    """One line per release and corner, and one per power-down current point."""
    wake, powerdown = [], []
    for folder in folders:
        values = read_values(folder)
        if POWERDOWN_ROW in values:
            current, corner, settings = values[POWERDOWN_ROW]
            powerdown.append({"case": "powerdown_current", "corner": corner,
                              "temperature_c": settings.get("temp", temperature(temperatures, corner)), "current_ua": current})
            continue
        figures = need(values, folder, WAKE_ROWS)
        _, corner, settings = values["sweep_wakeup"]
        if "phase" not in settings or "pdlen" not in settings:
            raise Unreadable(f"{folder}: the run names no phase or pdlen")
        wake.append((corner, settings, figures))

    # The first release is the same in every run of a corner and phase, so it is taken once, from the shortest run.
    rows, first = [], {}
    for corner, settings, figures in wake:
        key = (corner, settings["phase"])
        if key not in first or settings["pdlen"] < first[key][0]["pdlen"]:
            first[key] = (settings, figures)
    for (corner, phase), (settings, figures) in first.items():
        rows.append({"case": "discharged", "corner": corner, "temperature_c": temperature(temperatures, corner),
                     "release_ns": phase * 1e9, "wakeup_us": figures["sweep_discharged_wakeup"],
                     "flagged_bad_codes": count(figures["sweep_discharged_flagged_codes"], "discharged_bad_codes")})
    for corner, settings, figures in wake:
        rows.append({"case": "after_powerdown", "corner": corner, "temperature_c": temperature(temperatures, corner),
                     "nominal_us": settings["pdlen"] * 1e6, "powerdown_us": figures["sweep_powerdown_length"],
                     "release_ns": settings["phase"] * 1e9,
                     "wakeup_us": figures["sweep_wakeup"],
                     "flagged_bad_codes": count(figures["sweep_flagged_codes"], "flagged_bad_codes"),
                     "vcm_release_mv": figures["sweep_vcm_at_release"]})

    order = {name: place for place, name in enumerate(temperatures)}
    rows.sort(key=lambda row: (order.get(row["corner"], len(order)), row["case"] != "discharged",
                               row.get("powerdown_us", 0), row["release_ns"]))
    powerdown.sort(key=lambda row: row["temperature_c"])
    return rows + powerdown


def cell(value):
    if isinstance(value, float):
        return f"{value:.5g}"
    return "" if value is None else str(value)


def write_table(rows, path):
    with Path(path).open("w", newline="") as handle:
        handle.write("# generated by make -j3 characterise (benches/characterise.py reads build/characterise); do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([cell(row.get(name)) for name in COLUMNS])


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    wake = [row for row in rows if row["case"] != "powerdown_current"]
    labels = ["discharged"] + [f"{length:g} us" for length in sorted({row["nominal_us"] for row in wake if "nominal_us" in row})]
    phases = sorted({row["release_ns"] for row in wake})
    markers = dict(zip(phases, "^os<v"))

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4.8))
    for row in wake:
        label = f"{row['nominal_us']:g} us" if "nominal_us" in row else "discharged"
        corners = list(colours)
        x = labels.index(label) + 0.25 * (corners.index(row["corner"]) - 1) + 0.06 * (phases.index(row["release_ns"]) - 1)
        colour = colours.get(row["corner"], "tab:gray")
        left.scatter(x, row["wakeup_us"], marker=markers[row["release_ns"]], edgecolors=colour,
                     facecolors="none" if row["flagged_bad_codes"] else colour)
    for phase, marker in markers.items():
        left.scatter([], [], marker=marker, color="black", label=f"release {phase:+.3g} ns from a rising edge")
    for corner, colour in colours.items():
        left.scatter([], [], marker="s", color=colour, label=corner)
    left.set_xticks(range(len(labels)), labels)
    left.set_xlabel("power-down before the release")
    left.set_ylabel("wake-up time (us)")
    left.set_title("Wake-up (open markers: a flagged code more than 1 LSB off)", fontsize=9)
    left.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=3)
    left.grid(True, axis="y", alpha=0.3)

    points = sorted((row["temperature_c"], row["current_ua"]) for row in rows if row["case"] == "powerdown_current")
    if points:
        right.semilogy(*zip(*points), "o-")
    right.set_xlabel("temperature (C)")
    right.set_ylabel("VDDA + VREF current (uA)")
    right.set_title("Power-down current, ff, 1.32 V", fontsize=9)
    right.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff sim out folders, one run each")
    parser.add_argument("--table", required=True)
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    try:
        rows = tabulate(args.folders, corner_temperatures())
    except (Unreadable, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    write_table(rows, args.table)
    for row in rows:
        print(", ".join(f"{name}={cell(row.get(name))}" for name in COLUMNS if row.get(name) is not None))
    if args.plot:
        plot(rows, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
