from pathlib import Path

import pytest
from deck_runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset.sp"

# An ideal comparator that decides while the clock is high, with a known input offset, and
# plain stand-ins for the kit cells that the bench loads it with.
KNOWN = """
.param vdd=1.2 shift={shift}
.subckt comparator vdda vss inp inn clk outp outn ibias
rbias ibias vss 1meg
bclock on vss v=0.5*(1 + tanh(50*(v(clk) - 0.6)))
bsign up vss v=0.5*(1 + tanh(1e6*(v(inp) - v(inn) - shift)))
bp outp vss v=1.2*v(on)*v(up)
bn outn vss v=1.2*v(on)*(1 - v(up))
.ends comparator
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {{1.5e-3*w*l}}
.ends cap_cmim
.subckt sg13g2_buf_1 x a vdd vss
ca a vss 2f
rx x vss 1meg
.ends sg13g2_buf_1
"""


def run(tmp_path, shift, known=KNOWN):
    lines = BENCH.read_text().replace(".include $ROOT/benches/bias_fixture.inc", "").splitlines(keepends=True)
    return run_deck(tmp_path, lines[0] + known.format(shift=shift) + "".join(lines[1:]))


@pytest.mark.parametrize("shift_mv", [3.71, -11.33])
def test_finds_the_known_offset_with_its_sign(tmp_path, shift_mv):
    code, figures = run(tmp_path, f"{shift_mv}m")
    assert code == 0
    assert figures["resolution_mv"] < 0.1
    assert figures["offset_mv"] == pytest.approx(shift_mv, abs=figures["resolution_mv"])
    assert figures["offset_abs_mv"] == pytest.approx(abs(shift_mv), abs=figures["resolution_mv"])


def test_missing_decision_fails(tmp_path):
    code, figures = run(tmp_path, "2m", known=KNOWN.replace("bn outn vss", "bn open vss"))
    assert code != 0
    assert "offset_mv" not in figures
