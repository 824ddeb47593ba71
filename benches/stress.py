#!/usr/bin/env python3
"""Worst voltage across every terminal pair of every bootstrap device, from the sampling bench's waveforms."""

import glob
import math
import os
import re
import sys
from pathlib import Path

PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))

# An inverted channel takes the gate's field off the bulk. Above this gate drive we take the
# oxide voltage as gate to channel, below it as gate to bulk.
INVERSION_V = 0.3


def subcircuit(text, name):
    """Cards of one subcircuit, continuation lines joined, comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    lines = [line.strip() for line in match[1].split("\n")]
    return lines[0].split(), [line for line in lines[1:] if line and not line.startswith("*")]


def devices(text, name="bootstrap"):
    """MOS as (name, kind, {d, g, s, b}) and capacitors as (name, "cap", {t, b}) of a subcircuit."""
    ports, cards = subcircuit(text, name)
    found = []
    for card in cards:
        words = card.split()
        model = next((word for word in reversed(words) if "=" not in word), "").lower()
        if re.fullmatch(r"sg13_lv_[np]mos", model):
            found.append((words[0], model[-4:], dict(zip("dgsb", words[1:5]))))
        elif model == "cap_cmim":
            found.append((words[0], "cap", {"t": words[1], "b": words[2]}))
    if not found:
        raise ValueError(f"no devices in {name}")
    return ports, found


def instances(deck_text, name="bootstrap"):
    """Each instance of the subcircuit in a deck, as its name and the nodes on its ports."""
    found = {}
    for card in re.sub(r"\n\+", " ", deck_text).split("\n"):
        words = card.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == name:
            found[words[0].lower()] = words[1:-1]
    return found


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no header")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: empty or ragged")
    columns = {name.lower(): [float(row[i]) for row in rows] for i, name in enumerate(names)}
    for name, values in columns.items():
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: {name} is not finite")
    return columns


def node_wave(columns, node, instance, ports, connections):
    """The waveform of a device terminal, through the instance's port map; ground is zero."""
    if node.lower() in ports:
        node = connections[ports.index(node.lower())]
        name = f"v({node.lower()})"
    else:
        name = f"v({instance}.{node.lower()})"
    if node in ("0", "gnd"):
        return None
    if name not in columns:
        raise ValueError(f"waveform {name} was not written")
    return columns[name]


def worst(first, second):
    """Largest magnitude of the difference of two waveforms (None is ground)."""
    if first is None and second is None:
        return 0.0
    zero = [0.0] * len(first or second)
    return max(abs(a - b) for a, b in zip(first or zero, second or zero))


def oxide(gate, source, drain, bulk, kind):
    """Worst oxide voltage: gate to channel while inverted at either end, else gate to bulk."""
    sign = 1 if kind == "nmos" else -1
    length = len(next(wave for wave in (gate, source, drain, bulk) if wave))
    zero = [0.0] * length
    gate, source, drain, bulk = (wave or zero for wave in (gate, source, drain, bulk))
    values = []
    for g, s, d, b in zip(gate, source, drain, bulk):
        drive = max(sign * (g - s), sign * (g - d))
        values.append(max(abs(g - s), abs(g - d)) if drive > INVERSION_V else abs(g - b))
    return max(values)


def stress(files, netlist_text, deck_text, names=("xbsp", "xbsn")):
    """Per device and pair, the worst voltage over every waveform file, for the named instances."""
    ports, parts = devices(netlist_text)
    ports = [port.lower() for port in ports]
    placed = {name: nodes for name, nodes in instances(deck_text).items() if name in names}
    if not placed:
        raise ValueError("no bootstrap instance in the deck")
    table = {}
    for path in files:
        columns = read_waves(path)
        for instance, connections in placed.items():
            for name, kind, terminals in parts:
                waves = {key: node_wave(columns, node, instance, ports, connections) for key, node in terminals.items()}
                key = (instance, name.lower())
                entry = table.setdefault(key, {"kind": kind})
                if kind == "cap":
                    entry["tb"] = max(entry.get("tb", 0.0), worst(waves["t"], waves["b"]))
                    continue
                for a, b in PAIRS:
                    entry[a + b] = max(entry.get(a + b, 0.0), worst(waves[a], waves[b]))
                entry["ox"] = max(entry.get("ox", 0.0), oxide(waves["g"], waves["s"], waves["d"], waves["b"], kind))
    return table


def summary(table):
    """Worst figures by kind of stress over every MOS."""
    mos = [entry for entry in table.values() if entry["kind"] != "cap"]
    if not mos:
        raise ValueError("no MOS in the table")
    return {
        "gate_source_v": max(max(entry["gs"], entry["gd"]) for entry in mos),
        "gate_bulk_v": max(entry["gb"] for entry in mos),
        "oxide_v": max(entry["ox"] for entry in mos),
        "drain_source_v": max(entry["ds"] for entry in mos),
        "junction_v": max(max(entry["db"], entry["sb"]) for entry in mos),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = sorted(glob.glob(str(folder / "stress_*")))
    if not files:
        raise ValueError(f"no stress_* waveforms in {folder}")
    # the deck and the cells as simulated, includes written out
    table = stress(files, (folder / "cells.spice").read_text(), (folder / "run.sp").read_text())
    print("worst voltage across each terminal pair, V")
    print("instance device kind  gs    gd    gb    ds    db    sb    oxide")
    for (instance, name), entry in sorted(table.items()):
        if entry["kind"] == "cap":
            print(f"{instance} {name} cap   top to bottom {entry['tb']:.3f}")
        else:
            values = " ".join(f"{entry[pair]:.3f}" for pair in ("gs", "gd", "gb", "ds", "db", "sb", "ox"))
            print(f"{instance} {name} {entry['kind']} {values}")
    for name, value in summary(table).items():
        print(f"stress_{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
