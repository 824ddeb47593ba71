import re
import subprocess
import sys
from pathlib import Path

import pytest
from deck_runner import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import blocks  # noqa: E402

MARK = "* the transient must reach its stop time"
NAMED = {"convert.sp", "dc16_run.sp", "sine_run.sp", "wakeup.sp", "wakeup_sweep.sp", "first_trial.sp",
         "power.sp", "powerdown.sp", "dac_settling.sp", "alternate.sp"}

# A node whose current source turns against it above 0.5 V has no solution there, so the transient
# stops with 'Timestep too small' as the input ramp reaches 0.5 V at 5 ns, unless the ramp stays below.
TOY = """* toy transient
.param top={top} tstop=20n
.csparam tstop={{tstop}}
vin in 0 pwl(0 0 10n {{top}})
r1 in n 1k
b1 0 n i=(v(n) > 0.5) ? -1m : 0
.tran 10p {{tstop}}
.meas tran early find v(n) at=2n
"""


def whole_adc_decks():
    decks = {path.name for path in BENCHES.glob("*.sp") if "adc_fixture.inc" in path.read_text()}
    return sorted(decks | NAMED)


def check_lines(text):
    """The deck's control lines from its run up to the end of its stop-time check."""
    control = text.split(".control\n", 1)[1].split("\n")
    start = next(index for index, line in enumerate(control) if re.match(r"(run|tran)\b", line))
    mark = control.index(MARK)
    end = next(index for index in range(mark, len(control)) if control[index] == "end")
    return control[start:end + 1]


def test_every_whole_adc_deck_is_listed():
    assert NAMED <= set(whole_adc_decks())
    assert len(whole_adc_decks()) >= 10


@pytest.mark.parametrize("name", whole_adc_decks())
def test_the_check_follows_the_transient_and_reads_its_stop(name):
    text = (BENCHES / name).read_text()
    assert text.count(MARK) == 1
    lines = check_lines(text)
    assert [line for line in lines[1:] if line.strip()][0] == MARK

    # the check's tstop is the transient's stop
    csparam = re.search(r"(?m)^\.csparam\s+(?:.*\s)?tstop=(\S+)", text)
    assert csparam
    stop = re.search(r"(?m)^\.?tran\s+\S+\s+(\S+)", text)[1]
    assert stop in ("{tstop}", "$&tstop", csparam[1])


def toy_with_check(name, top):
    lines = check_lines((BENCHES / name).read_text())
    return TOY.format(top=top) + ".control\n" + "\n".join(lines) + '\necho "after_check = 1"\nquit 0\n.endc\n.end\n'


@pytest.mark.parametrize("name", whole_adc_decks())
def test_a_transient_that_stops_early_fails(tmp_path, name):
    code, figures = run_deck(tmp_path, toy_with_check(name, 1), timeout=60)
    assert code != 0
    assert "after_check" not in figures


@pytest.mark.parametrize("name", whole_adc_decks())
def test_a_transient_that_reaches_its_end_passes(tmp_path, name):
    code, figures = run_deck(tmp_path, toy_with_check(name, 0.4), timeout=60)
    assert code == 0
    assert figures["after_check"] == 1
    assert figures["early"] == pytest.approx(0.08, abs=1e-3)


@pytest.fixture
def toy_root(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    return tmp_path


@pytest.mark.parametrize("top", [1, 0.45])
def test_blocks_refuses_a_stopped_run(toy_root, top):
    # at 0.45 V the plain deck reaches its end, so only the second toy stops
    (toy_root / "benches" / "toy.sp").write_text(TOY.format(top=top) + ".end\n")
    if top < 0.5:
        log = blocks.run_deck("toy", toy_root, toy_root / "header.spice", toy_root / "netlist.spice")
        assert blocks.read_measures(log, ("early",))["early"] == pytest.approx(0.09, abs=1e-3)
    else:
        with pytest.raises(RuntimeError, match="ngspice"):
            blocks.run_deck("toy", toy_root, toy_root / "header.spice", toy_root / "netlist.spice")


def test_blocks_refuses_an_abort_that_exits_cleanly(toy_root):
    # a script that goes on after the stop and quits with 0 must still fail
    (toy_root / "benches" / "toy.sp").write_text(TOY.format(top=1) + ".control\nrun\nquit 0\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="early"):
        blocks.run_deck("toy", toy_root, toy_root / "header.spice", toy_root / "netlist.spice")


def test_kickback_stops_on_a_short_transient(tmp_path):
    from test_kickback_method import BENCH, KNOWN

    # a node with no solution above 0.5 V, reached 15 ns into each 18 ns trial
    stopper = "vramp ramp 0 pwl(0 0 30n 1)\nrstop ramp stuck 1k\nbstop 0 stuck i=(v(stuck) > 0.5) ? -1m : 0\n"
    known = KNOWN.format(kick="0.2m", shift="0.6m") + stopper
    deck = tmp_path / "known.sp"
    deck.write_text(BENCH.read_text().replace(".include $ROOT/benches/array_fixture.inc", known))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "error: the transient stopped at 1.5" in done.stdout
    assert "kick_code_mv" not in done.stdout
