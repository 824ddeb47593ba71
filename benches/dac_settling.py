"""Types out benches/dac_settling.sp: the logic's outputs as PWL sources for the worst DAC transitions."""

import sys
from pathlib import Path

DECK = Path(__file__).resolve().parent / "dac_settling.sp"

PERIOD = 15.625
DELAY = 0.2  # clock edge to the logic's output at the interface, as in the co-simulation
EDGE = 0.05
HOLD = 3  # cycles each trial code stays, so that it is settled before the next
FINAL = 2  # cycles from a strobe to the settled reading

# Frame P converts +FS and only takes its first trial. Frame N converts -FS with every
# decision low, so each trial clears the bit above the one it sets: 512, 256, ..., 1.
TRACK_P = 2
SAMPLE_P = TRACK_P + 4
TRACK_N = SAMPLE_P + 4
SAMPLE_N = TRACK_N + 4
CODES_N = [512 >> step for step in range(10)]
END = SAMPLE_N + 1 + HOLD * len(CODES_N)

# the transient must reach its stop time, as in every whole-ADC deck
END_CHECK = [
    ".control",
    "run",
    "",
    "* the transient must reach its stop time",
    "* A run that stops early prints no measures after the stop, or keeps their last values in a script.",
    "let reached = time[length(time) - 1]",
    "if reached lt tstop - 1p",
    '  echo "error: the transient stopped at $&reached s, short of its stop time of $&tstop s"',
    "  quit 1",
    "end",
    "",
    "* Quit here, because ngspice in batch mode would run the netlist's .tran again for its .meas lines.",
    "quit 0",
    ".endc",
]

SIGNALS = ["sample_l", "idle_b", "strobe_l", "sleep_l", "en_b", "lift"] + [f"dac{bit}" for bit in range(9, -1, -1)]


def rising(cycle):
    return cycle * PERIOD


def falling(cycle):
    return cycle * PERIOD + PERIOD / 2


def events():
    """(time in ns, signal, level) for every change of the logic's outputs."""
    changes = []

    def put(time, signal, level):
        changes.append((time + DELAY, signal, level))

    def code(time, value):
        for bit in range(10):
            put(time, f"dac{bit}", (value >> bit) & 1)

    # idle with the Vcm generator awake, then tracking
    put(0, "idle_b", 0)
    put(0, "en_b", 0)
    put(falling(TRACK_P - 1), "en_b", 1)
    put(rising(TRACK_P), "idle_b", 1)
    put(rising(TRACK_P), "sample_l", 1)

    # frame P: first trial only
    put(rising(SAMPLE_P), "sample_l", 0)
    put(falling(SAMPLE_P), "en_b", 0)
    put(falling(SAMPLE_P), "lift", 1)
    code(falling(SAMPLE_P), 512)
    strobes = [SAMPLE_P + 1]
    put(falling(SAMPLE_P + FINAL + 1), "en_b", 1)
    put(rising(TRACK_N), "sample_l", 1)
    put(falling(TRACK_N), "lift", 0)
    code(falling(TRACK_N), 0)

    # frame N: every trial, each clearing the bit above
    put(rising(SAMPLE_N), "sample_l", 0)
    put(falling(SAMPLE_N), "en_b", 0)
    put(falling(SAMPLE_N), "lift", 1)
    for step, value in enumerate(CODES_N):
        code(falling(SAMPLE_N + HOLD * step), value)
        strobes.append(SAMPLE_N + HOLD * step + 1)

    for cycle in strobes:
        put(rising(cycle), "strobe_l", 1)
        put(falling(cycle), "strobe_l", 0)
    return changes, strobes


def pwl(changes, signal, start):
    """PWL text of one signal, with its edges EDGE long and centred on each change."""
    points = [(0.0, start)]
    level = start
    for time, name, new in sorted(changes):
        if name != signal or new == level:
            continue
        points.append((time - EDGE / 2, level))
        points.append((time + EDGE / 2, new))
        level = new
    return " ".join(f"{time:.4f}n {{{value}*vdd}}" for time, value in points)


def deck():
    changes, strobes = events()
    start = {signal: 0 for signal in SIGNALS}
    start["sample_l"] = 0
    lines = [
        "* dac_settling: residue of each bit's worst transition at the strobe",
        "* Typed out by benches/dac_settling.py, which holds the sequence; edit that and rerun it.",
        ".include $ROOT/benches/supply_fixture.inc",
        "",
        "* frame P samples +FS and frame N -FS, with the step after frame P's last reading",
        f".param tstep={falling(SAMPLE_P + FINAL + 1) + 1:.4f}n",
        "vinp vinp_src 0 pwl(0 {0.5+vref/2} {tstep} {0.5+vref/2} {tstep+1n} {0.5-vref/2})",
        "vinn vinn_src 0 pwl(0 {0.5-vref/2} {tstep} {0.5-vref/2} {tstep+1n} {0.5+vref/2})",
        "vclk clk_src 0 0",
        "vrst rst_src 0 {vdd}",
        "vpd pd_src 0 0",
        "",
        "* the logic's outputs, as the co-simulation's bridges drive them",
    ]
    for signal in SIGNALS:
        lines.append(f"v{signal} {signal} 0 pwl({pwl(changes, signal, start[signal])})")
    lines += [
        "",
        "xcore vdda vddd vref 0 vinp vinn ibias clk rst_n pd",
        "+ clk_in rst_in pd_in cmp_in",
        "+ " + " ".join(SIGNALS[:6] + [f"dac{bit}" for bit in range(9, -1, -1)]) + " sar_core",
        "",
        "* top difference, for the bench only",
        "bdiff diff 0 v=v(xcore.topp)-v(xcore.topn)",
        ".save v(diff) v(strobe_l) v(xcore.topp) v(xcore.topn) " + " ".join(f"v(xcore.{net})" for net in gate_nets()),
        f".param tstop={rising(END) + 1:.4f}n",
        ".csparam tstop={tstop}",
        ".tran 50p {tstop}",
        "",
        "* top difference as the logic's strobe starts to rise, and once settled two cycles later",
        "* The comparator's kick cancellation moves the tops from the clock's first edge, so a reading taken",
        "* on the comparator clock would count part of the kick as residue.",
    ]
    names = ["first_p"] + [f"step{9 - step}" for step in range(10)]
    for index, (name, cycle) in enumerate(zip(names, strobes)):
        lines.append(f".meas tran vs_{name} find v(diff) when v(strobe_l)={{0.1*vdd}} rise={index + 1}")
        lines.append(f".meas tran vf_{name} find v(diff) at={rising(cycle + FINAL):.4f}n")
    lines += [
        "",
        "* top difference per LSB, from the settled codes 512 and 256 of frame N",
        ".meas tran volts_per_lsb param='(vf_step9-vf_step8)/256'",
        ".meas tran lsb_mv param='volts_per_lsb*1000'",
        "",
        "* residues in LSB of the converter; step9 is the first trial from -FS, step8 to step0 each",
        "* set a bit and clear the one above it",
    ]
    for name in names:
        lines.append(f".meas tran res_{name} param='(vs_{name}-vf_{name})/volts_per_lsb'")
    worst = f"abs(res_{names[0]})"
    for name in names[1:]:
        worst = f"max({worst},abs(res_{name}))"
    lines += [f".meas tran residue_lsb param='{worst}'", ""]
    lines += skew_measures() + [""] + floor_measures() + [""] + END_CHECK + [".end", ""]
    return "\n".join(lines)


def gates(bit, side, rising_plate):
    """The decode output that moves a plate of a bit, and whether it rises as the plate moves."""
    if bit >= 5:
        # the PMOS gate falls to raise a plate, the NMOS gate rises to lower it
        return (f"pg{side}{bit}", False) if rising_plate else (f"ng{side}{bit}", True)
    return f"g{side}{bit}", not rising_plate


def gate_nets():
    nets = []
    for bit in range(9, -1, -1):
        for side in "pn":
            for rising_plate in (True, False):
                net, _ = gates(bit, side, rising_plate)
                if net not in nets:
                    nets.append(net)
    return nets


def skew_measures():
    """Time from the cleared bit's gate edge to the set bit's, each side, at every step of frame N."""
    lines = ["* decode skew of each step: the set bit's gate edge after the cleared bit's, on both sides"]
    names = []
    for step, bit in enumerate(range(8, -1, -1), start=1):
        update = falling(SAMPLE_N + HOLD * step) - 1
        for side in "pn":
            # on P the cleared plate falls and the set plate rises; N takes the complement
            for role, rising_plate in (("clear", side == "n"), ("set", side == "p")):
                net, up = gates(bit + (role == "clear"), side, rising_plate)
                edge = "rise" if up else "fall"
                lines.append(f".meas tran t_{role}_{side}{bit} when v(xcore.{net})={{vdd/2}} {edge}=1 td={update:.4f}n")
            name = f"skew_{side}{bit}"
            lines.append(f".meas tran {name} param='(t_set_{side}{bit}-t_clear_{side}{bit})*1e9'")
            names.append(name)
    worst = f"abs({names[0]})"
    for name in names[1:]:
        worst = f"max({worst},abs({name}))"
    lines.append(f".meas tran gate_skew_ns param='{worst}'")
    return lines


def floor_measures():
    """The lowest that either top goes from each frame's sampling to its last reading."""
    spans = [(rising(SAMPLE_P), rising(SAMPLE_P + 1 + FINAL)), (rising(SAMPLE_N), rising(END))]
    lines = ["* lowest top over each frame's trials, which must stay above ground"]
    for index, (start, stop) in enumerate(spans):
        for side in "pn":
            lines.append(f".meas tran top{side}_min{index} min v(xcore.top{side}) from={start:.4f}n to={stop:.4f}n")
    lines.append(".meas tran top_min_v param='min(min(topp_min0,topn_min0),min(topp_min1,topn_min1))'")
    return lines


if __name__ == "__main__":
    text = deck()
    if "--check" in sys.argv:
        sys.exit(0 if DECK.read_text() == text else "benches/dac_settling.sp differs from its generator")
    DECK.write_text(text)
