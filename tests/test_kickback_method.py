from pathlib import Path

import pytest
from deck_runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "kickback.sp"

# Two 6 pF tops held near the decision common mode, and an ideal comparator that decides while its
# clock is high with a known offset. Once the strobe rises, a known kick lifts its P input at code
# 1023 (P drivers' gates low) and lowers it at code 0.
KNOWN = """
.param vdd=1.2
vdda vdda 0 {{vdd}}
vcm cm 0 0.43
rtopp topp cm 1g
rtopn topn cm 1g
ctopp topp 0 6p
ctopn topn 0 6p
bkick kicked 0 v=v(topp) + {kick}*(1 - 2*v(pgp)/1.2)*0.5*(1 + tanh(50*(v(cclk) - 0.6)))
xcmp vdda 0 kicked topn cclk outp outn comparator
.subckt comparator vdda vss inp inn clk outp outn
bclock on vss v=0.5*(1 + tanh(50*(v(clk) - 0.6)))
bsign up vss v=0.5*(1 + tanh(1e6*(v(inp) - v(inn) - {shift})))
blatp latp vss v=1.2*v(on)*v(up)
blatn latn vss v=1.2*v(on)*(1 - v(up))
routp outp vss 1meg
routn outn vss 1meg
.ends comparator
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {{1.5e-3*w*l}}
.ends cap_cmim
"""


def run(tmp_path, kick, shift="0.6m", known=KNOWN):
    text = BENCH.read_text().replace(".include $ROOT/benches/array_fixture.inc",
                                     known.format(kick=kick, shift=shift))
    return run_deck(tmp_path, text, timeout=120)


@pytest.mark.parametrize("kick_mv", [0.37, -1.13])
def test_finds_the_known_kick_with_its_sign(tmp_path, kick_mv):
    code, figures = run(tmp_path, f"{kick_mv}m")
    assert code == 0
    assert figures["resolution_mv"] < 0.02
    assert figures["kick_code_mv"] == pytest.approx(kick_mv, abs=figures["resolution_mv"])
    assert figures["flip_high_mv"] == pytest.approx(0.6 - kick_mv, abs=figures["resolution_mv"])
    assert figures["flip_low_mv"] == pytest.approx(0.6 + kick_mv, abs=figures["resolution_mv"])


def test_an_offset_alone_is_no_kick(tmp_path):
    code, figures = run(tmp_path, "0", shift="-2.3m")
    assert code == 0
    assert figures["flip_high_mv"] == pytest.approx(-2.3, abs=0.02)
    assert figures["kick_code_mv"] == pytest.approx(0.0, abs=0.02)


def test_an_undecided_latch_fails(tmp_path):
    code, figures = run(tmp_path, "0.2m", known=KNOWN.replace("blatn latn vss v=1.2*v(on)*(1 - v(up))",
                                                             "blatn latn vss v=1.2*v(on)*v(up)"))
    assert code != 0
    assert "kick_code_mv" not in figures


def test_a_flip_point_outside_the_trial_range_fails(tmp_path):
    code, figures = run(tmp_path, "0", shift="30m")
    assert code != 0
    assert "kick_code_mv" not in figures
