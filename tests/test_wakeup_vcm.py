import math
from pathlib import Path

import pytest
from deck_runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "wakeup.sp"

TCLK = 15.625e-9
TEDGE = 39.0625e-9
TREL1 = TEDGE + 0.5e-9
TPD2 = TREL1 + 1.5e-6
TREL2 = TEDGE + math.ceil((TPD2 + 0.3e-6 - TEDGE) / TCLK) * TCLK - 0.5e-9
STOP = TREL2 + 1.05e-6
FIRST = 0.78e-6  # first flagged DRDY after a release
STEADY_VCM = 0.295


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def known(shifts, missing_sample=None):
    """DRDY, the top switches and vcm as the macro drives them after two releases, with vcm off its
    steady value by shifts[release] at each release's first flagged sample; missing_sample leaves
    that release's first sampling edge out."""
    drdy, ts, vcm = [(0, 0)], [(0, 1.2)], [(0, STEADY_VCM)]
    for release, start in enumerate((TREL1, TREL2)):
        end = TPD2 if release == 0 else STOP
        time = start + FIRST
        first = True
        while time < end:
            sample = time - 11 * TCLK
            drdy += [(time, 0), (time + 0.2e-9, 1.2), (time + TCLK, 1.2), (time + TCLK + 0.2e-9, 0)]
            if not (first and missing_sample == release):
                ts += [(sample, 1.2), (sample + 0.2e-9, 0), (time + TCLK / 2, 0), (time + TCLK / 2 + 0.2e-9, 1.2)]
            if first:
                level = STEADY_VCM + shifts[release]
                vcm += [(sample - 10e-9, STEADY_VCM), (sample - 9.9e-9, level), (sample + 10e-9, level),
                        (sample + 10.1e-9, STEADY_VCM)]
            first = False
            time += 16 * TCLK
    return f"""
.param vdd=1.2
vvdda vdda 0 {{vdd}}
vdrdy drdy 0 pwl({pwl(drdy)})
bcode code 0 v=997
xadc fake_adc
.subckt fake_adc
xcore fake_core
.ends fake_adc
.subckt fake_core
vts ts 0 pwl({pwl(ts)})
vvcm vcm 0 pwl({pwl(vcm)})
.ends fake_core
"""


def run(tmp_path, shifts, missing_sample=None):
    text = BENCH.read_text()
    text = text.replace(".include $ROOT/benches/adc_fixture.inc", known(shifts, missing_sample))
    lines = [line for line in text.splitlines() if not line.startswith(".ic ")]
    code, figures = run_deck(tmp_path, "\n".join(lines) + "\n", timeout=120)
    assert code == 0
    return figures


def test_known_shift_is_read(tmp_path):
    figures = run(tmp_path, (5e-3, -3e-3))
    assert figures["vcm_first_shift_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["flagged_bad_codes"] == 0
    assert figures["wakeup_us"] == pytest.approx(0.78, abs=0.01)


@pytest.mark.parametrize("shifts, worst", [((-3e-3, 5e-3), 5.0), ((2e-3, -6e-3), 6.0), ((-6e-3, 2e-3), 6.0)])
def test_larger_shift_either_way_and_order(tmp_path, shifts, worst):
    assert run(tmp_path, shifts)["vcm_first_shift_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("release", [0, 1])
def test_missing_sampling_edge_prints_no_figure(tmp_path, release):
    figures = run(tmp_path, (5e-3, -3e-3), missing_sample=release)
    assert "vcm_first_shift_mv" not in figures
