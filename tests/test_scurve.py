import math
import sys
from pathlib import Path

import numpy as np
import pytest
from deck_runner import run_deck
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import scurve  # noqa: E402

LEVELS = np.array(scurve.LEVELS_MV)


def expected_counts(mu, sigma, totals=10000, levels=LEVELS):
    return np.round(totals * ndtr((levels - mu) / sigma)).astype(int), np.full(len(levels), totals)


# probit fit

@pytest.mark.parametrize("sigma", [0.3, 0.6])
def test_fit_recovers_a_known_curve(sigma):
    ones, totals = expected_counts(0.05, sigma)
    mu, fitted = scurve.fit_scurve(LEVELS, ones, totals)
    assert fitted == pytest.approx(sigma, rel=0.02)
    assert mu == pytest.approx(0.05, abs=0.01)


def test_fit_of_drawn_decisions_is_within_its_sampling_error():
    rng = np.random.default_rng(5)
    ones = rng.binomial(scurve.DECISIONS, ndtr((LEVELS + 0.1) / 0.35))
    mu, sigma = scurve.fit_scurve(LEVELS, ones, [scurve.DECISIONS] * len(LEVELS))
    assert sigma == pytest.approx(0.35, rel=0.15)
    assert mu == pytest.approx(-0.1, abs=0.05)


def test_fit_does_not_depend_on_the_order_of_the_levels():
    ones, totals = expected_counts(-0.02, 0.4)
    forward = scurve.fit_scurve(LEVELS, ones, totals)
    backward = scurve.fit_scurve(LEVELS[::-1], ones[::-1], totals[::-1])
    assert backward == pytest.approx(forward, rel=1e-6, abs=1e-9)


def test_fit_refuses_a_falling_curve():
    ones, totals = expected_counts(0.0, 0.3)
    with pytest.raises(ValueError, match="rise"):
        scurve.fit_scurve(LEVELS, ones[::-1], totals)


@pytest.mark.parametrize("levels, ones, totals", [
    ([0.0, 0.1, 0.2], [1, 2, 301], [300, 300, 300]),
    ([0.0, 0.1, 0.2], [1, -2, 3], [300, 300, 300]),
    ([0.0], [10], [300]),
    ([0.0, 0.1, 0.2], [0, 150, 300], [300, 300, 300]),
    ([0.0, 0.1, 0.2], [10, 200], [300, 300, 300]),
    ([0.0, float("nan"), 0.2], [10, 150, 290], [300, 300, 300]),
    ([0.0, 0.1, 0.2], [0, 0, 0], [300, 300, 300]),
    ([0.0, 0.1, 0.2], [300, 300, 300], [300, 300, 300]),
])
def test_fit_refuses_garbled_counts(levels, ones, totals):
    with pytest.raises(ValueError):
        scurve.fit_scurve(levels, ones, totals)


@pytest.mark.parametrize("levels, sigma", [((-0.6, 0.6), 0.37), ((-0.6, -0.2, 0.2, 0.6), 0.6)])
def test_fisher_error_of_sigma_matches_repeated_fits(levels, sigma):
    levels, decisions = np.array(levels), 300 // len(levels)
    rng = np.random.default_rng(11)
    fitted = []
    for _ in range(1500):
        ones = rng.binomial(decisions, ndtr(levels / sigma))
        if np.all((ones > 0) & (ones < decisions)):
            fitted.append(scurve.fit_scurve(levels, ones, [decisions] * len(levels))[1])
    predicted = scurve.sigma_error(levels, [decisions] * len(levels), 0.0, sigma)
    assert np.std(fitted) / sigma == pytest.approx(predicted, rel=0.15)
    assert 0.03 < predicted < 0.15


def test_fisher_error_falls_as_the_root_of_the_decisions():
    few = scurve.sigma_error([-0.6, 0.6], [100, 100], 0.0, 0.4)
    many = scurve.sigma_error([-0.6, 0.6], [400, 400], 0.0, 0.4)
    assert few == pytest.approx(2 * many, rel=1e-6)
    with pytest.raises(ValueError):
        scurve.sigma_error([-0.6, 0.6], [100, 100], 0.0, 0.0)


# options

def test_arguments_set_the_record_and_the_environment_overrides_them():
    levels, decisions, period, high = scurve.options(["--levels=-0.6,0.6", "--decisions=150", "--period=3.6e-9",
                                                      "--high=1.6e-9"], {})
    assert (levels, decisions, period, high) == ([-0.6, 0.6], 150, 3.6e-9, 1.6e-9)
    levels, decisions, _, _ = scurve.options(["--decisions=150"], {"SCURVE_DECISIONS": "40", "SCURVE_LEVELS": "0,1"})
    assert (levels, decisions) == ([0.0, 1.0], 40)
    assert scurve.options([], {})[:2] == (list(scurve.LEVELS_MV), scurve.DECISIONS)


@pytest.mark.parametrize("arguments", [["--levels=0.5"], ["--decisions=0"], ["--high=6e-9"], ["--seed=3"],
                                       ["--levels="], ["--levels=0,x"], ["--period=2.5e-9", "--high=1.6e-9"]])
def test_bad_options_fail(arguments):
    with pytest.raises(ValueError):
        scurve.options(arguments, {})


# decisions read from a log

def decision_log(values):
    return "".join(f"decision {index} {value}\n" for index, value in enumerate(values))


def test_decisions_follow_the_latch_sign():
    log = "noise\n" + decision_log([1.3, -1.3, 1.2, 1.31])
    assert scurve.read_decisions(log, 4, 1.32).tolist() == [1, 0, 1, 1]


@pytest.mark.parametrize("log", [
    decision_log([1.3, -1.3, 1.2]),
    decision_log([1.3, -1.3, 0.1, 1.3]),
    decision_log([1.3, -1.3, 1.2, 1.3]).replace("decision 2 1.2", "decision 2 "),
    decision_log([1.3, -1.3, 1.2, 1.3]).replace("decision 2 1.2", "decision 2 x1.2"),
    decision_log([1.3, -1.3, 1.2, 1.3]) + "decision 1 1.3\n",
])
def test_missing_undecided_or_garbled_decisions_fail(log):
    with pytest.raises(ValueError):
        scurve.read_decisions(log, 4, 1.32)


# source sizes

def test_held_sequence_gives_the_density_over_an_integration_window():
    density, window = 4e-17, 440e-12
    sigma = scurve.source_sigma(density)
    steps = round(window / scurve.SAMPLE_TIME)
    rng = np.random.default_rng(2)
    means = rng.normal(0.0, sigma, (20000, steps)).mean(axis=1)
    assert means.std() == pytest.approx(math.sqrt(density / (2 * window)), rel=0.03)


@pytest.mark.parametrize("density, step", [(-1e-17, 1e-11), (float("nan"), 1e-11), (1e-17, 0.0)])
def test_bad_density_fails(density, step):
    with pytest.raises(ValueError):
        scurve.source_sigma(density, step)


def test_trrandom_holds_the_sized_density(tmp_path):
    """ngspice's seeded trrandom, averaged over a window, against the integrate-and-dump figure."""
    density, window, count = 4e-17, 400e-12, 150
    sigma = scurve.source_sigma(density)
    lines = [f"vn n 0 dc 0 trrandom(2 {scurve.SAMPLE_TIME:g} {scurve.SAMPLE_TIME / 3:g} {sigma:g} 0)",
             "rn n 0 1k", ".option seed=3", ".control", "setseed 3",
             f"tran {scurve.SAMPLE_TIME / 2:g} {count * window:g}"]
    for index in range(count):
        lines.append(f"meas tran w{index} avg v(n) from={index * window:g} to={(index + 1) * window:g}")
        lines.append(f"print w{index}")
    text = "trrandom sizing\n" + "\n".join(lines) + "\n.endc\n.end\n"
    code, figures = run_deck(tmp_path, text, timeout=120)
    assert code == 0
    means = np.array([figures[f"w{index}"] for index in range(count)])
    expected = math.sqrt(density / (2 * window))
    assert means.std() == pytest.approx(expected, rel=0.2)


# noisy copy of the comparator

COMPARATOR = (ROOT / "spice" / "comparator.spice").read_text()


def test_every_listed_device_gets_its_own_source():
    text = scurve.noisy_netlist(COMPARATOR)
    gated = set(scurve.GROUPS["pair"]) | set(scurve.GROUPS["latch"])
    for prefix, names in (("vsense_", gated), ("vrandom_", gated), ("bnoise_", gated),
                          ("vnoise_", set(scurve.GROUPS["reset"]))):
        body = text.split(".subckt comparator_latch_noisy")[0]
        assert {line.split()[0].removeprefix(prefix) for line in body.split("\n") if line.startswith(prefix)} == names
    assert "xrdp dp_xrdp clkb vss vss" in text
    assert "xinp dp_xinp inp tail vdda" in text
    assert "bnoise_xinp tail dp i=v(random_xinp)*sqrt(sqrt(i(vsense_xinp)^2 + (0.001*{iref_xinp})^2)/{iref_xinp})" in text
    assert "bnoise_xlnp vss latp i=" in text
    assert ".subckt comparator_noisy vdda vss inp inn clk outp outn" in text
    assert "comparator_input_noisy" in text.split(".subckt comparator_noisy")[1]
    latch = text.split(".subckt comparator_latch_noisy")[1]
    assert latch.count("bnoise_") == len(scurve.LATCH) and "xinp" not in latch and "xrdp" not in latch


def test_quiet_sources_are_pulses_of_zero_height():
    text = scurve.noisy_netlist(COMPARATOR, scurve.quiet_source)
    assert "vrandom_xlpp random_xlpp 0 dc 0 pulse(0 0 1n 1p 1p 1p 1)" in text
    assert "trrandom" not in text


@pytest.mark.parametrize("name", ["xrlp", "xinn", "xlnn"])
def test_a_comparator_without_a_listed_device_fails(name):
    garbled = COMPARATOR.replace(f"\n{name} ", f"\n{name}q ")
    with pytest.raises(ValueError, match=name):
        scurve.noisy_netlist(garbled)
    with pytest.raises(ValueError, match=name):
        scurve.device_models(garbled)


def test_a_new_pair_in_a_group_gets_its_sources(monkeypatch):
    extra = COMPARATOR.replace("* reset\n", "* reset\nxrtp tail2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 "
                                             "as=0.17p ad=0.17p ps=1.68u pd=1.68u\n"
                                             "xrtn tail3 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 "
                                             "as=0.17p ad=0.17p ps=1.68u pd=1.68u\n")
    cell, lead, pairs = scurve.SOURCES["reset"]
    monkeypatch.setitem(scurve.SOURCES, "reset", (cell, lead, pairs + (("xrtp", "xrtn"),)))
    monkeypatch.setitem(scurve.GROUPS, "reset", scurve.GROUPS["reset"] + ("xrtp", "xrtn"))
    text = scurve.noisy_netlist(extra)
    assert "vnoise_xrtp tail2_xrtp tail2 dc 0" in text
    assert scurve.reset_pairs(extra)["xrtp"] == ("tail2", "tail3")
    assert scurve.source_paths(extra)["xrtn"] == "v.xdut.vnoise_xrtn"


def test_source_paths_follow_the_subcircuits():
    paths = scurve.source_paths(COMPARATOR)
    assert paths["xinp"] == "v.xdut.xinput.vnoise_xinp"
    assert paths["xrdp"] == "v.xdut.vnoise_xrdp"
    assert scurve.source_paths(COMPARATOR, "vsense")["xlnn"] == "v.xdut.vsense_xlnn"


def test_models_and_reset_nodes_come_from_the_netlist():
    models = scurve.device_models(COMPARATOR)
    assert models["xinp"] == "nsg13_lv_pmos"
    assert models["xlpn"] == "nsg13_lv_pmos"
    assert models["xlnp"] == "nsg13_lv_nmos"
    assert models["xrln"] == "nsg13_lv_nmos"
    assert scurve.reset_pairs(COMPARATOR) == {"xrdp": ("dp", "dn"), "xrlp": ("latp", "latn")}


MODELS = scurve.device_models(COMPARATOR)


def sizing_logs():
    logs = {"pair": "i(v.xpair.vsense_xinp) = -2e-4\ni(v.xpair.vsense_xinn) = 3e-4\n"
                    "onoise_n.xpair.xinp.nsg13_lv_pmos = 3e-9\nonoise_n.xpair.xinn.nsg13_lv_pmos = 4e-9\n",
            "reset_xrdp": "frozen_mv = 0.5\n",
            "reset_xrlp": "frozen_mv = 0.9\n",
            "latch": ""}
    for index, name in enumerate(scurve.LATCH):
        model = MODELS[name]
        logs["latch"] += (f"i(v.xlatch.vsense_{name}) = {1e-5 * (index + 1)}\n"
                          f"onoise_n.xlatch.{name}.{model} = {2e-8 * (index + 1)}\n")
    return logs


def test_densities_are_each_channel_current_with_its_drain_current():
    found = scurve.densities(sizing_logs(), MODELS)
    # 3e-9 V over the 1 kohm sense is 3e-12 A/rtHz
    assert found["xinp"] == pytest.approx((9e-24, 2e-4))
    assert found["xinn"] == pytest.approx((16e-24, 3e-4))
    assert found["xlnn"] == pytest.approx(((8e-11) ** 2, 4e-5))
    assert set(found) == set(scurve.GROUPS["pair"]) | set(scurve.LATCH)


def test_frozen_noise_is_read_per_reset_pair():
    assert scurve.frozen_noise(sizing_logs()) == pytest.approx({"xrdp": 0.5e-3, "xrlp": 0.9e-3})


def test_densities_need_every_figure():
    logs = sizing_logs()
    logs["pair"] = logs["pair"].replace("xinn.nsg13", "xinx.nsg13")
    with pytest.raises(ValueError, match="xinn"):
        scurve.densities(logs, MODELS)
    logs = sizing_logs()
    logs["latch"] = logs["latch"].replace("vsense_xlpp) = 1e-05", "vsense_xlpp) = 0")
    with pytest.raises(ValueError, match="no current"):
        scurve.densities(logs, MODELS)
    logs = sizing_logs()
    logs["reset_xrdp"] = logs["reset_xrdp"].replace("frozen_mv = 0.5", "frozen_mv = nan")
    with pytest.raises(ValueError, match="frozen"):
        scurve.frozen_noise(logs)


def test_current_scale_follows_the_root_of_the_current():
    assert scurve.current_scale(2e-4, 2e-4) == pytest.approx(1.0, rel=1e-5)
    assert scurve.current_scale(-8e-4, 2e-4) == pytest.approx(2.0, rel=1e-5)
    assert scurve.current_scale(0.0, 2e-4) == pytest.approx(math.sqrt(scurve.CURRENT_FLOOR))


def held_at(wave, time):
    values = [float(value) for value in wave.removeprefix("pwl(").removesuffix(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    return float(np.interp(time, times, levels))


def test_held_values_give_each_pair_its_frozen_difference():
    values = scurve.held_values({"xrdp": 4e-4, "xrlp": 9e-4}, 20000, np.random.default_rng(3))
    assert set(values) == set(scurve.GROUPS["reset"])
    assert np.std(values["xrdp"] - values["xrdn"]) == pytest.approx(4e-4, rel=0.03)
    assert np.std(values["xrlp"] - values["xrln"]) == pytest.approx(9e-4, rel=0.03)
    assert np.std(values["xrln"]) == pytest.approx(9e-4 / math.sqrt(2), rel=0.03)
    assert abs(np.corrcoef(values["xrlp"], values["xrln"])[0, 1]) < 0.03


def test_held_source_holds_each_value_through_its_strobe():
    period, high = 5e-9, 3e-9
    wave = scurve.held_source([1e-4, -2e-4, 3e-4], period, high)
    for index, value in enumerate([1e-4, -2e-4, 3e-4]):
        rise = scurve.START + index * period
        # from before the clock rises, while the switch holds the node, to the clock's fall
        for time in (rise - 0.5e-9, rise + high / 2, rise + high + 0.2e-9):
            assert held_at(wave, time) == pytest.approx(value)
    # each change sits in the middle of a reset
    assert held_at(wave, scurve.START + period - 1e-9 - 1e-12) == pytest.approx(1e-4)
    assert held_at(wave, scurve.START + period - 1e-9 + scurve.HELD_EDGE + 1e-12) == pytest.approx(-2e-4)


@pytest.mark.parametrize("values, high", [([], 3e-9), ([1e-4, float("nan")], 3e-9), ([1e-4], 6e-9)])
def test_bad_held_inputs_fail(values, high):
    with pytest.raises(ValueError):
        scurve.held_source(values, 5e-9, high)


def test_bad_frozen_noise_fails():
    with pytest.raises(ValueError):
        scurve.held_values({"xrdp": -1e-4, "xrlp": 9e-4}, 10, np.random.default_rng(1))
    with pytest.raises(KeyError):
        scurve.held_values({"xrdp": 1e-4}, 10, np.random.default_rng(1))


def test_held_waveforms_drive_the_reset_sources_alone():
    text = scurve.noisy_netlist(COMPARATOR, held=lambda name: f"pwl(0 0 1n {name[-1]})")
    lines = {line.split()[0]: line for line in text.split("\n") if line.strip()}
    assert lines["vnoise_xrdp"] == "vnoise_xrdp dp_xrdp dp dc 0 pwl(0 0 1n p)"
    assert lines["vnoise_xrln"] == "vnoise_xrln latn_xrln latn dc 0 pwl(0 0 1n n)"
    assert "trrandom" in lines["vrandom_xinp"]
    assert "pulse" in scurve.noisy_netlist(COMPARATOR).split("vnoise_xrdp")[1].split("\n")[0]


def test_level_deck_carries_the_sources_and_its_noisy_comparator():
    deck = scurve.level_deck("h", "n", 0.5, 7, {"xinp": (1e-9, 2e-4)}, 2.5e-9, 1.6e-9, 3, "noisy_level2.spice")
    assert ".param sigma_xinp=1e-09 iref_xinp=0.0002" in deck
    assert ".include noisy_level2.spice" in deck
    assert "tran 5e-12 9.5e-09" in deck


def test_source_groups_pick_their_devices():
    names = {"xinp": 1, "xinn": 1, "xrdp": 1, "xlpp": 1}
    assert scurve.chosen_sources("", names) == set(names)
    assert scurve.chosen_sources("pair", names) == {"xinp", "xinn"}
    assert scurve.chosen_sources("none", names) == set()
    assert scurve.chosen_sources("reset,latch", names) == set(scurve.GROUPS["reset"]) | set(scurve.LATCH)
    with pytest.raises(ValueError, match="tail"):
        scurve.chosen_sources("pair,tail", names)
