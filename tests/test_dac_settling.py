import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_settling  # noqa: E402


def test_committed_deck_is_the_generators():
    assert dac_settling.DECK.read_text() == dac_settling.deck()


def changes_of(signal):
    changes, _ = dac_settling.events()
    return sorted((time, level) for time, name, level in changes if name == signal)


def code_at(time):
    """The trial code that the sources hold at a time, from the generator's events."""
    changes, _ = dac_settling.events()
    code = 0
    for bit in range(10):
        level = 0
        for when, name, new in sorted(changes):
            if name == f"dac{bit}" and when <= time:
                level = new
        code |= level << bit
    return code


def test_each_trial_clears_the_bit_above():
    _, strobes = dac_settling.events()
    codes = [code_at(dac_settling.rising(cycle)) for cycle in strobes[1:]]
    assert codes == [512, 256, 128, 64, 32, 16, 8, 4, 2, 1]


def test_strobe_half_a_cycle_after_each_code():
    _, strobes = dac_settling.events()
    rises = [time for time, level in changes_of("strobe_l") if level == 1]
    assert len(rises) == len(strobes) == 11
    for cycle, rise in zip(strobes, rises):
        update = dac_settling.falling(cycle - 1) + dac_settling.DELAY
        assert rise - update == pytest.approx(dac_settling.PERIOD / 2)


def test_top_switches_open_before_the_first_trial():
    samples = changes_of("sample_l")
    first_code = min(time for time, level in changes_of("dac9") if level == 1)
    openings = [time for time, level in samples if level == 0]
    assert openings and openings[0] < first_code


def test_residue_is_measured_before_its_settled_reading():
    text = dac_settling.deck()
    finals = [float(value) for value in re.findall(r"vf_\w+ find v\(diff\) at=([0-9.]+)n", text)]
    _, strobes = dac_settling.events()
    assert len(finals) == len(strobes)
    for cycle, final in zip(strobes, finals):
        assert final == pytest.approx(dac_settling.rising(cycle + dac_settling.FINAL))


def test_pwl_edges_have_their_length():
    text = dac_settling.pwl([(10.0, "lift", 1)], "lift", 0)
    assert text == "0.0000n {0*vdd} 9.9750n {0*vdd} 10.0250n {1*vdd}"


@pytest.mark.parametrize("bit, side, rising_plate, expected", [
    (9, "p", True, ("pgp9", False)),   # PMOS gate falls to raise an MSB plate
    (9, "p", False, ("ngp9", True)),   # NMOS gate rises to lower it
    (4, "p", True, ("gp4", False)),    # inverter input falls to raise an LSB plate
    (4, "n", False, ("gn4", True)),
    (5, "n", True, ("pgn5", False)),
])
def test_gate_that_moves_each_plate(bit, side, rising_plate, expected):
    assert dac_settling.gates(bit, side, rising_plate) == expected


def test_skew_pairs_the_cleared_and_set_bits():
    text = "\n".join(dac_settling.skew_measures())
    # step setting bit 4 clears bit 5: on P bit 5's plate falls and bit 4's rises
    assert re.search(r"t_clear_p4 when v\(xcore\.ngp5\)=\{vdd/2\} rise=1", text)
    assert re.search(r"t_set_p4 when v\(xcore\.gp4\)=\{vdd/2\} fall=1", text)
    assert re.search(r"t_clear_n4 when v\(xcore\.pgn5\)=\{vdd/2\} fall=1", text)
    assert re.search(r"t_set_n4 when v\(xcore\.gn4\)=\{vdd/2\} rise=1", text)
    assert text.count("param='(t_set_") == 18
