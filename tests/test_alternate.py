from pathlib import Path

import pytest
from deck_runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "alternate.sp"

# In place of the converter, DRDY falls once a frame from 301 ns and the code changes 100 ns ahead
# of each fall, so the k-th fall reads the k-th code of the list.
KNOWN = """
.param vdd=1.2 vref=1.0
vdrdy drdy 0 pulse(0 {{vdd}} 200n 1n 1n 100n 250n)
vcode code 0 pwl(0 0 {steps})
"""


def run(tmp_path, codes):
    steps = " ".join(f"{199 + 250 * k}n {([0] + codes)[k]} {200 + 250 * k}n {code}" for k, code in enumerate(codes))
    text = BENCH.read_text().replace(".include $ROOT/benches/adc_fixture.inc", KNOWN.format(steps=steps))
    return run_deck(tmp_path, text, timeout=60)


def test_steady_alternation_reads_no_shift(tmp_path):
    code, figures = run(tmp_path, [25, 997, 25, 997, 997, 25, 25])
    assert code == 0
    assert [figures[f"code{k}"] for k in range(1, 8)] == [25, 997, 25, 997, 997, 25, 25]
    assert figures["alternate_shift_lsb"] == 0
    assert figures["alternate_code_error_lsb"] == pytest.approx(0.4)


@pytest.mark.parametrize("codes, positive, negative", [
    ([26, 995, 25, 997, 997, 25, 25], 2, 1),
    ([25, 997, 25, 998, 997, 28, 25], 1, 3),
])
def test_the_worst_side_is_taken(tmp_path, codes, positive, negative):
    code, figures = run(tmp_path, codes)
    assert code == 0
    assert figures["shift_positive"] == positive
    assert figures["shift_negative"] == negative
    assert figures["alternate_shift_lsb"] == max(positive, negative)


def test_codes_off_the_transfer_show_in_the_error(tmp_path):
    # -0.95 FS sits at 25.1 on the transfer, so a repeated code of 22 reads 2.6 LSB off
    code, figures = run(tmp_path, [22, 997, 22, 997, 997, 22, 22])
    assert code == 0
    assert figures["alternate_shift_lsb"] == 0
    assert figures["alternate_code_error_lsb"] == pytest.approx(2.6)


def test_a_missing_frame_leaves_no_figure(tmp_path):
    # the seventh DRDY falls after the stop time
    text = BENCH.read_text().replace(".include $ROOT/benches/adc_fixture.inc", KNOWN.format(steps="1n 25")
                                     .replace("pulse(0 {vdd} 200n", "pulse(0 {vdd} 700n"))
    code, figures = run_deck(tmp_path, text, timeout=60)
    assert "code7" not in figures
    assert "alternate_shift_lsb" not in figures
