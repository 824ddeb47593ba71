from pathlib import Path

import pytest
from deck_runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cdac_weights.sp"
UNIT = 100e-15

# ideal arrays, every plate straight on its top, in units
# The P side has a 16-unit plate 0.1 % large and an LSB array 0.2 % small, the N side is exact
# and carries more parasitic, so the two sides' steps differ.
SIDES = {
    "p": {"bits": [16.016, 8, 4, 2, 1], "lsb": [0.998 * u / 32 for u in (16, 8, 4, 2, 1)], "parasitic": 5},
    "n": {"bits": [16, 8, 4, 2, 1], "lsb": [u / 32 for u in (16, 8, 4, 2, 1)], "parasitic": 3},
}

PORTS = (
    "vref vss vcm ts topp topn p9 p8 p7 p6 p5 ps n9 n8 n7 n6 n5 ns "
    "pgp9 pgp8 pgp7 pgp6 pgp5 ngp9 ngp8 ngp7 ngp6 ngp5 gp4 gp3 gp2 gp1 gp0 "
    "pgn9 pgn8 pgn7 pgn6 pgn5 ngn9 ngn8 ngn7 ngn6 ngn5 gn4 gn3 gn2 gn1 gn0 glift hold"
)


def known_cdac(drop_top=None):
    lines = [".param vdd=1.2 vref=1.0", f".subckt cdac {PORTS}", ".model topswitch sw vt=0.6 vh=0.1 ron=100 roff=1e15"]
    for side, array in SIDES.items():
        top = f"top{side}"
        if side == drop_top:
            top = "elsewhere"
        lines.append(f"s{side} {top} vcm ts vss topswitch")
        lines.append(f"cpar{side} {top} vss {array['parasitic'] * UNIT}")
        gates = [f"pg{side}{bit}" for bit in range(9, 4, -1)] + [f"g{side}{bit}" for bit in range(4, -1, -1)]
        for gate, units in zip(gates, array["bits"] + array["lsb"]):
            lines.append(f"b{gate} plate_{gate} vss v=0.5*(1 - tanh(20*(v({gate}) - 0.6)))")
            lines.append(f"c{gate} {top} plate_{gate} {units * UNIT}")
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"


def expected():
    steps = {}
    for side, array in SIDES.items():
        plates = array["bits"] + array["lsb"]
        total = sum(plates) + array["parasitic"]
        steps[side] = [units / total for units in plates] + [sum(array["lsb"]) / total]
    lsb_weight = {side: 32 * steps[side][10] / steps[side][4] for side in steps}
    step = [steps["p"][k] + steps["n"][k] for k in range(10)]
    lsb = sum(step) / 1023
    weights = [s / lsb for s in step]
    unit_error = {
        side: 100 * (15 * steps[side][0] / (16 * sum(steps[side][1:5])) - 1) / 0.3594 for side in steps
    }
    return {
        "lsb_weight_error_lsb": max(abs(w - 31) for w in lsb_weight.values()),
        "lsb_array_weight_lsb": 32 * (steps["p"][10] + steps["n"][10]) / (steps["p"][4] + steps["n"][4]),
        "dnl_msb_lsb": weights[0] - sum(weights[1:]) - 1,
        "unit_error_p_pct": unit_error["p"],
        "unit_error_n_pct": unit_error["n"],
        **{f"w{9 - k}": weights[k] for k in range(10)},
    }


def run(tmp_path, known, bench_text=None):
    lines = (bench_text or BENCH.read_text()).splitlines(keepends=True)
    return run_deck(tmp_path, lines[0] + known + "".join(lines[1:]))


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    return run(tmp_path_factory.mktemp("cdac"), known_cdac())


def test_known_array_runs(known_run):
    code, figures = known_run
    assert code == 0


@pytest.mark.parametrize("name", sorted(expected()))
def test_figure_matches_the_known_array(known_run, name):
    _, figures = known_run
    want = expected()[name]
    assert figures[name] == pytest.approx(want, rel=1e-3, abs=2e-3)


def test_known_errors_are_large_enough_to_see():
    want = expected()
    assert want["lsb_weight_error_lsb"] == pytest.approx(0.062, rel=1e-3)
    assert want["dnl_msb_lsb"] > 0.2
    assert want["unit_error_p_pct"] == pytest.approx(0.1 / 0.3594, rel=1e-3)


def test_top_that_does_not_move_fails(tmp_path):
    code, figures = run(tmp_path, known_cdac(drop_top="n"))
    assert code != 0
    assert "lsb_weight_error_lsb" not in figures


def test_missing_top_node_fails(tmp_path):
    text = BENCH.read_text()
    assert "cw_topn topn 0 8f\n" in text
    code, figures = run(tmp_path, known_cdac(drop_top="n"), text.replace("cw_topn topn 0 8f\n", ""))
    assert code != 0
    assert "lsb_weight_error_lsb" not in figures
