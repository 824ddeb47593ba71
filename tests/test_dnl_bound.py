import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import dnl_bound  # noqa: E402
from model import sar_model as model  # noqa: E402

SCRIPT = ROOT / "benches" / "dnl_bound.py"
EDGES = np.cumsum([0, 16, 8, 4, 2, 1])


def weights_of(steps):
    step = [p + n for p, n in zip(*steps)]
    step += [units * step[4] / 32 for units in (16, 8, 4, 2, 1)]
    return [1023 * s / sum(step) for s in step]


def log_text(steps, weights=None):
    weights = weights_of(steps) if weights is None else weights
    lines = [f"w{bit} = {weight:.10e}" for bit, weight in zip(range(9, -1, -1), weights)]
    lines.append(f"dnl_msb_lsb = {weights[0] - sum(weights[1:]) - 1:.10e}")
    for side, side_steps in zip("pn", steps):
        lines += [f"step_{side}{bit}_mv = {step:.10e}" for bit, step in zip(range(9, 4, -1), side_steps)]
    return "\n".join(lines) + "\n"


def write_draws(folder, draws, weights=None):
    for index, steps in enumerate(draws):
        run = folder / f"tt_sample_{10001 + index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(log_text(steps, None if weights is None else weights[index]))
    return folder


def drawn_steps(rng, sigma, draws):
    units = 1 + sigma * rng.standard_normal((draws, 2, 31))
    return [[[25.0 * side[EDGES[k]:EDGES[k + 1]].sum() for k in range(5)] for side in draw] for draw in units]


PERFECT = [25.0 * units for units in (16, 8, 4, 2, 1)]
HEAVY_MSB = [25.0 * units for units in (16.16, 8, 4, 2, 1)]


def figures_of(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


@pytest.mark.parametrize("sigma", [0.001, 0.002])
def test_pooled_sigma_finds_the_drawn_sigma(tmp_path, sigma):
    draws = dnl_bound.read_draws(write_draws(tmp_path, drawn_steps(np.random.default_rng(7), sigma, 200)), 200)
    estimate, bound, freedom = dnl_bound.pooled_sigma(draws)
    assert freedom == 1600
    assert estimate == pytest.approx(sigma, rel=0.06)
    assert estimate < bound < 1.06 * estimate


def test_bound_is_one_sided_chi_square():
    # one heavy 16-unit plate on P, a perfect N: eight degrees of freedom, lower 5 % point 2.733
    draws = [{f"step_{side}{bit}_mv": steps[9 - bit] for side, steps in zip("pn", (HEAVY_MSB, PERFECT))
              for bit in range(9, 4, -1)}]
    squares, _ = model.unit_squares([HEAVY_MSB, PERFECT])
    estimate, bound, freedom = dnl_bound.pooled_sigma(draws)
    assert freedom == 8
    assert bound == pytest.approx(np.sqrt(squares / 2.733), rel=1e-3)
    assert estimate == pytest.approx(np.sqrt(squares / 8) / model.c4(9), rel=1e-9)


def test_a_worse_draw_raises_the_bound_whichever_comes_first(tmp_path):
    rng = np.random.default_rng(3)
    good, bad = drawn_steps(rng, 0.001, 1), drawn_steps(rng, 0.004, 1)
    first = dnl_bound.pooled_sigma(dnl_bound.read_draws(write_draws(tmp_path / "a", good + bad), 2))
    second = dnl_bound.pooled_sigma(dnl_bound.read_draws(write_draws(tmp_path / "b", bad + good), 2))
    alone = dnl_bound.pooled_sigma(dnl_bound.read_draws(write_draws(tmp_path / "c", good), 1))
    assert first == pytest.approx(second)
    assert first[1] > alone[1]


def test_script_prints_the_dnl_at_the_bound(tmp_path):
    draws = drawn_steps(np.random.default_rng(11), 0.001, 50)
    write_draws(tmp_path, draws, [model.nominal_weights(31.2)] * 50)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--draws", "50"],
                          capture_output=True, text=True, check=True)
    figures = figures_of(done.stdout)
    assert figures["draws"] == 50 and figures["degrees_of_freedom"] == 400
    weights = model.nominal_weights(31.2)
    bound = figures["unit_sigma_bound_pct"] / 100
    assert figures["array_dnl_lsb"] == pytest.approx(0.2, abs=0.002)
    assert figures["dnl_3sigma_bound_lsb"] == pytest.approx(model.dnl_3sigma(weights, bound), abs=2e-4)
    assert figures["dnl_3sigma_lsb"] == pytest.approx(
        model.dnl_3sigma(weights, figures["unit_sigma_pct"] / 100), abs=2e-4)
    assert figures["dnl_3sigma_bound_lsb"] > figures["dnl_3sigma_lsb"]
    # about 384 sigma at the MSB transition plus the LSB sub-array's 0.2 LSB
    assert figures["dnl_3sigma_bound_lsb"] == pytest.approx(0.2 + 383.7 * bound, abs=0.01)


def test_array_dnl_is_the_mean_draw_not_one_draw():
    # bit 9 heavy by 0.4 LSB in one draw and light by 0.2 in the other: 0.1 LSB on average
    heavy, light = model.IDEAL_WEIGHTS.astype(float), model.IDEAL_WEIGHTS.astype(float)
    heavy[0] += 0.4
    light[0] -= 0.2
    figures = [dict(zip(dnl_bound.WEIGHTS, weights)) for weights in (heavy, light)]
    mean = dnl_bound.mean_weights(figures)
    assert mean[0] == pytest.approx(512.1)
    assert np.max(np.abs(model.array_dnl(mean))) == pytest.approx(0.1, abs=0.001)
    assert dnl_bound.mean_weights(figures[::-1]) == pytest.approx(mean)


def test_upper_sigma_of_a_known_pair():
    # two values: one degree of freedom, lower 5 % point 0.003932
    deviation, bound = dnl_bound.upper_sigma([0.1, 0.3])
    assert deviation == pytest.approx(np.sqrt(0.02))
    assert bound == pytest.approx(np.sqrt(0.02 / 0.003932), rel=1e-3)
    assert dnl_bound.upper_sigma([0.3, 0.1]) == pytest.approx((deviation, bound))
    with pytest.raises(ValueError):
        dnl_bound.upper_sigma([0.1])


def test_script_reads_the_msb_transition_directly(tmp_path):
    draws = drawn_steps(np.random.default_rng(5), 0.001, 2)
    weights = [model.IDEAL_WEIGHTS.astype(float) for _ in draws]
    weights[0][0] += 0.1
    weights[1][0] += 0.3
    write_draws(tmp_path, draws, weights)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--draws", "2"],
                          capture_output=True, text=True, check=True)
    figures = figures_of(done.stdout)
    assert figures["msb_dnl_mean_lsb"] == pytest.approx(0.2, abs=1e-4)
    assert figures["msb_dnl_sigma_lsb"] == pytest.approx(np.sqrt(0.02), abs=1e-4)
    assert figures["msb_dnl_3sigma_bound_lsb"] == pytest.approx(0.2 + 3 * np.sqrt(0.02 / 0.003932), rel=1e-3)


def test_a_missing_draw_fails(tmp_path):
    write_draws(tmp_path, drawn_steps(np.random.default_rng(1), 0.001, 3))
    with pytest.raises(ValueError, match="expected 4"):
        dnl_bound.read_draws(tmp_path, 4)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--draws", "4"], capture_output=True, text=True)
    assert done.returncode != 0 and "expected 4" in done.stderr
    assert done.stdout == ""


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        dnl_bound.read_draws(tmp_path, 1)
    with pytest.raises(ValueError):
        dnl_bound.read_draws(tmp_path, 0)
    with pytest.raises(ValueError):
        dnl_bound.pooled_sigma([])


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("step_n7_mv = ", "step_n7_mv = failed #"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("step_p5_mv")),
    lambda text: text.replace("w0 = ", "w0 = nan #"),
    lambda text: text.replace("dnl_msb_lsb = ", "dnl_msb_lsb = 1.2.3 #"),
    lambda text: "",
])
def test_a_garbled_draw_fails(tmp_path, garble):
    write_draws(tmp_path, drawn_steps(np.random.default_rng(2), 0.001, 2))
    log = tmp_path / "tt_sample_10002" / "run.log"
    log.write_text(garble(log.read_text()))
    with pytest.raises(ValueError, match="tt_sample_10002"):
        dnl_bound.read_draws(tmp_path, 2)
