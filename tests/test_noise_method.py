import math
import sys
from pathlib import Path

import numpy as np
import pytest
from deck_runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402

BENCH = ROOT / "benches" / "noise.sp"
CIRCUIT = ROOT / "tests" / "cases" / "noise_known.sp"
KT = 1.380649e-23 * 300.15


# sampled kT/C, from the bench's own control lines

def test_sampled_ktc_of_a_known_capacitor(tmp_path):
    text = BENCH.read_text()
    start = text.index("* sampled kT/C\nnoise")
    control = text[start:text.index(".endc", start)]
    deck = CIRCUIT.read_text() + f".temp 27\n.control\nop\nlet kt = {KT}\n" + control + ".endc\n.end\n"
    code, figures = run_deck(tmp_path, deck, timeout=120)
    assert code == 0
    assert figures["ktc_noise_mv"] == pytest.approx(1e3 * math.sqrt(KT / 1e-12), rel=0.03)
    assert figures["atten"] == pytest.approx(0.83)


# weighting of white sources by the response

def test_effective_window_of_flat_and_ramp_responses():
    taus = np.linspace(0.0, 300e-12, 3001)
    assert noise.effective_window(taus, np.full(len(taus), 7.0)) == pytest.approx(300e-12, rel=1e-6)
    # (T^2/2)^2 / (T^3/3) = 3T/4, whichever way the ramp runs
    assert noise.effective_window(taus, taus) == pytest.approx(225e-12, rel=1e-4)
    assert noise.effective_window(taus, -taus[::-1]) == pytest.approx(225e-12, rel=1e-4)


def test_a_response_that_peaks_early_narrows_the_window():
    taus = np.linspace(0.0, 400e-12, 401)
    peaked = np.where(taus < 240e-12, 1.0, 0.0)
    assert noise.effective_window(taus, peaked) == pytest.approx(240e-12, rel=0.01)


def channel_case(window=400e-12, on=1.0, response=3e12, charge=2e-18):
    """A pair of devices whose channels the decision weights by a flat response over the window,
    with their current switched off after the fraction 'on' of it."""
    taus = np.linspace(0.0, window, 9)
    times = np.linspace(0.0, window, 4001)
    scale = np.where(times <= on * window, 1.0, 0.0)
    return taus, np.full(len(taus), response * charge), charge, times, (scale, scale)


@pytest.mark.parametrize("on", [1.0, 0.5])
def test_flat_channel_response_gives_the_integrate_and_dump_noise(on):
    """Two channels of current density I^2 each, integrated on the drains over the time they conduct,
    against a signal gm v on each: the input sees (I/gm)^2 over the conducting time."""
    current_density, gm = 4e-17 * 2e-3 ** 2, 2e-3
    taus, changes, charge, times, scales = channel_case(on=on)
    variance, inside, half = noise.injected_variance(taus, changes, charge, times, scales,
                                                     (current_density, current_density))
    gain = np.trapezoid(gm * scales[0][(times >= 0) & (times <= 400e-12)] * half, inside)
    assert gain == pytest.approx(gm * 3e12 / 2 * 400e-12 * on, rel=2e-3)
    assert math.sqrt(variance) / gain == pytest.approx(math.sqrt(4e-17 / (on * 400e-12)), rel=2e-3)
    assert noise.effective_window(inside, scales[0][(times >= 0) & (times <= 400e-12)] * half) == pytest.approx(
        on * 400e-12, rel=2e-3)


def test_each_device_adds_its_own_density():
    taus, changes, charge, times, scales = channel_case()
    both, _, _ = noise.injected_variance(taus, changes, charge, times, scales, (1e-17, 1e-17))
    one, _, _ = noise.injected_variance(taus, changes, charge, times, scales, (2e-17, 0.0))
    other, _, _ = noise.injected_variance(taus, changes, charge, times, scales, (0.0, 2e-17))
    assert one == pytest.approx(both) and other == pytest.approx(both)
    doubled, _, _ = noise.injected_variance(taus, 2 * changes, charge, times, scales, (1e-17, 1e-17))
    assert doubled == pytest.approx(4 * both)
    negative, _, _ = noise.injected_variance(taus, -changes, charge, times, scales, (1e-17, 1e-17))
    assert negative == pytest.approx(both)


def test_response_between_pulses_is_drawn_straight():
    taus = np.array([0.0, 100e-12, 200e-12])
    times = np.linspace(0.0, 200e-12, 2001)
    scales = (np.ones(len(times)), np.ones(len(times)))
    variance, _, _ = noise.injected_variance(taus, [0.0, 1.0, 0.0], 1.0, times, scales, (2.0, 2.0))
    # a triangle of height 1/2 over 200 ps: integral of its square is (1/4)(200 ps)/3
    assert variance == pytest.approx(2 * 0.25 * 200e-12 / 3, rel=1e-3)


@pytest.mark.parametrize("change", [
    dict(charge=0.0), dict(densities=(1e-17, -1e-17)), dict(densities=(1e-17,)),
    dict(times=np.linspace(1e-9, 2e-9, 50)), dict(changes=[1.0, float("nan")] + [1.0] * 7),
    dict(taus=np.linspace(0.0, 400e-12, 9)[::-1]), dict(scales=(np.ones(4001), np.full(4001, np.nan)))])
def test_garbled_channel_inputs_fail(change):
    taus, changes, charge, times, scales = channel_case()
    arguments = dict(taus=taus, changes=changes, charge=charge, times=times, scales=scales,
                     densities=(1e-17, 1e-17))
    arguments.update(change)
    if "times" in change:
        arguments["scales"] = (np.ones(50), np.ones(50))
    with pytest.raises(ValueError):
        noise.injected_variance(**arguments)


def test_channels_run_from_source_to_drain_through_the_subcircuits():
    found = noise.channels((ROOT / "spice" / "comparator.spice").read_text())
    assert found["xinp"] == ("xdut.xinput.xinp", "xdut.xinput.tail", "xdut.dp")
    assert found["xinn"] == ("xdut.xinput.xinn", "xdut.xinput.tail", "xdut.dn")
    assert found["xlpp"] == ("xdut.xlpp", "xdut.dn", "xdut.latp")
    assert found["xlnn"] == ("xdut.xlnn", "0", "xdut.latn")
    assert set(found) == {"xinp", "xinn", "xlpp", "xlpn", "xlnp", "xlnn"}


def test_groups_add_their_pairs_in_power():
    terms = {"xinp": 3e-4, "xrdp": 1e-4, "xrlp": 2e-4, "xlpp": 0.0, "xlnp": 4e-4}
    groups = noise.grouped(terms)
    assert groups["pair"] == pytest.approx(3e-4)
    assert groups["reset"] == pytest.approx(math.sqrt(5) * 1e-4)
    assert groups["latch"] == pytest.approx(4e-4)


def test_a_missing_term_fails():
    with pytest.raises(KeyError):
        noise.grouped({"xinp": 3e-4, "xrdp": 1e-4, "xlpp": 0.0, "xlnp": 4e-4})


# responses read back

def regenerating(offset, vin, gain=40.0, rate=1 / 50e-12, start=1e-9, times=None):
    """Latch difference of an ideal regenerative comparator: gain times the net input, growing
    exponentially from start."""
    times = np.linspace(0.0, 2e-9, 2001) if times is None else times
    return times, gain * (vin - offset) * np.exp(np.clip(times - start, 0, None) * rate)


def test_observation_time_is_where_the_runs_part_by_the_level():
    plus, minus = regenerating(0.0, 1e-4), regenerating(0.0, -1e-4)
    expected = 1e-9 + 50e-12 * math.log(noise.DECISION_LEVEL / (40 * 1e-4))
    assert noise.observation_time(plus, minus) == pytest.approx(expected, abs=2e-12)
    assert noise.observation_time(minus, plus) == pytest.approx(expected, abs=2e-12)


def test_a_latch_that_never_parts_fails():
    flat_run = (np.linspace(0.0, 2e-9, 100), np.zeros(100))
    with pytest.raises(ValueError, match="regenerate"):
        noise.observation_time(flat_run, flat_run)


def test_balance_accepts_a_balanced_base_and_reads_the_gain():
    base, plus, minus = (regenerating(0.0, vin) for vin in (0.0, 1e-4, -1e-4))
    balanced, decision, gain = noise.balance(0.0, base, plus, minus, after=0.0)
    assert balanced is None
    assert gain == pytest.approx(40 * math.exp((decision - 1e-9) / 50e-12), rel=1e-3)


@pytest.mark.parametrize("offset", [2e-3, -3e-3])
def test_balance_moves_the_input_onto_the_offset(offset):
    base, plus, minus = (regenerating(offset, vin) for vin in (0.0, 1e-4, -1e-4))
    balanced, _, _ = noise.balance(0.0, base, plus, minus, after=0.0)
    assert balanced == pytest.approx(offset, rel=1e-3)


@pytest.mark.parametrize("late", [3e-4, -2e-3])
def test_balance_steps_on_an_offset_that_appears_late(late):
    """A latch offset that only shows once the latch regenerates leaves the early responses balanced,
    so the step must come from the decision time."""
    def run(vin):
        times, values = regenerating(0.0, vin)
        return times, values + 40 * late * np.exp(np.clip(times - 1.02e-9, 0, None) / 50e-12) * (times > 1.02e-9)

    vin = 0.0
    assert abs(noise.value_at(run(0.0), 1.08e-9)) > noise.DECISION_LEVEL
    for _ in range(noise.BALANCE_TRIES):
        balanced, decision, gain = noise.balance(vin, run(vin), run(vin + 1e-4), run(vin - 1e-4), after=0.0)
        if balanced is None:
            break
        vin = balanced
    assert balanced is None
    assert abs(noise.value_at(run(vin), decision)) <= noise.DECISION_LEVEL


def test_read_response_reads_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    times = np.linspace(0.0, 1e-9, 20)
    np.savetxt(path, np.column_stack([times, 2 * times, times, 3 * times, times, -times]))
    response = noise.read_response(path)
    assert noise.value_at(response, 0.5e-9) == pytest.approx(1e-9)
    with pytest.raises(ValueError, match="outside"):
        noise.value_at(response, 2e-9)
    _, difference, first, second = noise.read_response(path, columns=3)
    assert first[-1] == pytest.approx(3e-9) and second[-1] == pytest.approx(-1e-9)
    with pytest.raises(ValueError):
        noise.read_response(path, columns=4)


@pytest.mark.parametrize("content", ["", "0 1\n1e-12 2\n", "0 x\n" * 20, "0 nan\n" * 20])
def test_missing_short_or_garbled_responses_fail(tmp_path, content):
    path = tmp_path / "run.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        noise.read_response(path)
    with pytest.raises(ValueError):
        noise.read_response(tmp_path / "absent.txt")


# deck

def test_pulses_are_set_back_and_the_input_restored():
    deck = noise.response_deck("h.spice", "n.spice", [
        ("a", [noise.pulse("iinject_xinp", 1e-3, 1e-9)], ["@n.xdut.xinput.xinp.nsg13_lv_pmos[gm]"]),
        ("b", noise.input_alters(2e-4), [])], stop=3e-9, vin=1e-4,
        injections={"xinp": ("xdut.xinput.tail", "xdut.dp")})
    lines = deck.split("\n")
    first = lines.index("wrdata run_a.txt difference @n.xdut.xinput.xinp.nsg13_lv_pmos[gm]")
    assert lines[first + 1] == "alter @iinject_xinp[pulse] = [ 0 0 1n 1p 1p 1p 1 ]"
    second = lines.index("wrdata run_b.txt difference")
    assert lines[second + 1:second + 3] == noise.input_alters(1e-4)
    assert "vinp srcp 0 0.43005" in deck and "vinn srcn 0 0.42995" in deck
    assert ".ic v(outp)=0 v(outn)={vdd}" in deck
    assert "iinject_xinp xdut.xinput.tail xdut.dp dc 0 pulse(0 0 1n 1p 1p 1p 1)" in deck
    assert "save v(xdut.latp) v(xdut.latn) @n.xdut.xinput.xinp.nsg13_lv_pmos[gm]" in deck


def test_pulse_is_centred_on_its_time_with_the_asked_area():
    line = noise.pulse("v.x.vnoise_a", 2e-3, 1e-9)
    fields = line.split("[ ")[1].split(" ]")[0].split()
    low, high, delay, rise, fall, width = map(float, fields[:6])
    assert high == pytest.approx(2e-3)
    assert delay == pytest.approx(1e-9)
    assert high * (width + (rise + fall) / 2) == pytest.approx(2e-3 * (noise.PULSE_WIDTH + noise.PULSE_EDGE))


def railed(offset, vin, rail=0.6):
    """A regenerating comparator whose difference clips at the rails, as a draw far off balance does."""
    times, values = regenerating(offset, vin)
    return times, np.clip(values, -rail, rail)


@pytest.mark.parametrize("offset", [8e-3, -6e-3])
def test_balance_steps_from_the_linear_part_when_every_run_rails_the_same_way(offset):
    base, plus, minus = (railed(offset, vin) for vin in (0.0, 1e-4, -1e-4))
    with pytest.raises(ValueError):
        noise.observation_time(plus, minus)
    balanced, decision, gain = noise.balance(0.0, base, plus, minus, after=0.0)
    assert decision is None and gain is None
    assert balanced == pytest.approx(offset, rel=1e-2)


def test_balance_fails_when_the_runs_never_part():
    base = plus = minus = railed(0.0, 0.0, rail=0.0)
    with pytest.raises(ValueError):
        noise.balance(0.0, base, plus, minus, after=0.0)
