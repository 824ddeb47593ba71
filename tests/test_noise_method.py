import math
from pathlib import Path

import pytest
from deck_runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "noise.sp"
CIRCUIT = ROOT / "tests" / "cases" / "noise_known.sp"
KT = 1.380649e-23 * 300.15


def bench_arithmetic():
    """The bench's control lines from the comparator estimate to the total."""
    text = BENCH.read_text()
    start = text.index("* comparator\nnoise")
    end = text.index(".endc", start)
    return text[start:end]


def run(tmp_path, preamble, arithmetic):
    text = CIRCUIT.read_text() + ".temp 27\n.control\n" + preamble + arithmetic + ".endc\n.end\n"
    return run_deck(tmp_path, text, timeout=120)[1]


def preamble(window_ps):
    return f"op\nlet kt = {KT}\ntran 1p 10p\nlet window_ps = {window_ps}\n"


@pytest.mark.parametrize("window_ps", [100, 400])
def test_white_noise_over_the_window(tmp_path, window_ps):
    figures = run(tmp_path, preamble(window_ps), bench_arithmetic())
    density = 4 * KT * 1e3
    expected = 1e3 * math.sqrt(density / (2 * window_ps * 1e-12))
    assert figures["comparator_noise_mv"] == pytest.approx(expected, rel=0.03)


def test_sampled_ktc(tmp_path):
    figures = run(tmp_path, preamble(100), bench_arithmetic())
    assert figures["ktc_noise_mv"] == pytest.approx(1e3 * math.sqrt(KT / 1e-12), rel=0.03)


def test_total_refers_the_comparator_through_the_attenuation(tmp_path):
    figures = run(tmp_path, preamble(100), bench_arithmetic())
    expected = math.hypot(figures["comparator_noise_mv"] / 0.83, figures["ktc_noise_mv"])
    assert figures["input_noise_mv"] == pytest.approx(expected, rel=1e-3)
    assert figures["input_noise_mv"] > figures["comparator_noise_mv"]


def test_missing_window_gives_no_figure(tmp_path):
    figures = run(tmp_path, f"op\nlet kt = {KT}\ntran 1p 10p\n", bench_arithmetic())
    assert "comparator_noise_mv" not in figures
    assert "input_noise_mv" not in figures
