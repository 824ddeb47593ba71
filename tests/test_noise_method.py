import math
from pathlib import Path

import pytest
from deck_runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "noise.sp"
CIRCUIT = ROOT / "tests" / "cases" / "noise_known.sp"
KT = 1.380649e-23 * 300.15
DRAIN_RESET_MV = 1e3 * math.sqrt(2 * KT / 40e-15)
LATCH_RESET_MV = 1e3 * math.sqrt(2 * KT / 10e-15)


def bench_arithmetic():
    """The bench's control lines from the comparator's pair to the total.

    The second window run, which measures the gains, needs the whole comparator, so the known
    circuit's preamble gives the gains and this takes them in its place."""
    text = BENCH.read_text()
    start = text.index("* comparator input pair\nnoise")
    end = text.index(".endc", start)
    second = text.index("* the same window with -0.5 mV at the input", start)
    total = text.index("* comparator total and the latch's share", second)
    gains = "let drain_gain = tran1.drain_gain\nlet latch_gain = tran1.latch_gain\n"
    return text[start:second] + gains + text[total:end]


def run(tmp_path, preamble, arithmetic=None):
    text = (CIRCUIT.read_text() + ".temp 27\n.control\n" + preamble + (arithmetic or bench_arithmetic())
            + ".endc\n.end\n")
    return run_deck(tmp_path, text, timeout=120)[1]


def preamble(window_ps=100, drain_gain=4, latch_gain=8):
    return (f"op\nlet kt = {KT}\ntran 1p 10p\nlet window_ps = {window_ps}\n"
            f"let drain_gain = {drain_gain}\nlet latch_gain = {latch_gain}\n")


@pytest.mark.parametrize("window_ps", [100, 400])
def test_white_noise_over_the_window(tmp_path, window_ps):
    figures = run(tmp_path, preamble(window_ps))
    density = 4 * KT * 1e3
    expected = 1e3 * math.sqrt(density / (2 * window_ps * 1e-12))
    assert figures["pair_noise_mv"] == pytest.approx(expected, rel=0.03)


def test_sampled_ktc(tmp_path):
    figures = run(tmp_path, preamble())
    assert figures["ktc_noise_mv"] == pytest.approx(1e3 * math.sqrt(KT / 1e-12), rel=0.03)


def test_reset_ktc_of_the_drains_and_the_latch(tmp_path):
    figures = run(tmp_path, preamble(drain_gain=1, latch_gain=1))
    assert figures["integration_reset_mv"] == pytest.approx(DRAIN_RESET_MV, rel=0.03)
    assert figures["latch_noise_mv"] == pytest.approx(math.sqrt(2) * LATCH_RESET_MV, rel=0.03)


@pytest.mark.parametrize("drain_gain, latch_gain", [(2, 8), (8, 2)])
def test_each_reset_is_referred_through_its_own_gain(tmp_path, drain_gain, latch_gain):
    figures = run(tmp_path, preamble(drain_gain=drain_gain, latch_gain=latch_gain))
    integration = DRAIN_RESET_MV / drain_gain
    latch = math.sqrt(2) * LATCH_RESET_MV / latch_gain
    assert figures["integration_reset_mv"] == pytest.approx(integration, rel=0.03)
    assert figures["latch_noise_mv"] == pytest.approx(latch, rel=0.03)
    total = math.sqrt(figures["pair_noise_mv"] ** 2 + integration ** 2 + latch ** 2)
    assert figures["comparator_noise_mv"] == pytest.approx(total, rel=0.03)
    assert figures["latch_share"] == pytest.approx(latch ** 2 / total ** 2, rel=0.05)
    assert figures["reset_share"] == pytest.approx(integration ** 2 / total ** 2, rel=0.05)


def test_total_refers_the_comparator_through_the_attenuation(tmp_path):
    figures = run(tmp_path, preamble())
    expected = math.hypot(figures["comparator_noise_mv"] / 0.83, figures["ktc_noise_mv"])
    assert figures["input_noise_mv"] == pytest.approx(expected, rel=1e-3)
    assert figures["comparator_noise_mv"] > figures["pair_noise_mv"]


@pytest.mark.parametrize("missing", ["window_ps", "drain_gain", "latch_gain"])
def test_a_missing_window_or_gain_gives_no_figure(tmp_path, missing):
    lines = [line for line in preamble().split("\n") if not line.startswith(f"let {missing} ")]
    figures = run(tmp_path, "\n".join(lines))
    assert "comparator_noise_mv" not in figures
    assert "input_noise_mv" not in figures
