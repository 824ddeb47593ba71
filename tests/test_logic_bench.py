import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

GOOD = """\
fail: nothing, this line is only noise
conversions = 395
checks = 140263
failures = 0
logic_tb.sv:414: $finish called at 207164992 (1ps)
"""
NAMES = ("conversions", "checks", "failures")


def run_bench(tmp_path, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return done.returncode, figures


def test_known_output_is_read():
    assert logic.read_results(GOOD, NAMES) == {"conversions": 395, "checks": 140263, "failures": 0}


def test_reset_names_are_not_confused_with_checks():
    text = "reset_checks = 252\nunknown_outputs = 3\n"
    assert logic.read_results(text, ("reset_checks", "unknown_outputs")) == {"reset_checks": 252,
                                                                              "unknown_outputs": 3}
    with pytest.raises(ValueError, match="no 'checks"):
        logic.read_results(text, ("checks",))


def test_missing_line_fails():
    with pytest.raises(ValueError, match="no 'failures"):
        logic.read_results(GOOD.replace("failures = 0\n", ""), NAMES)


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = ", "failures = 2.5", "failures =7"])
def test_garbled_number_fails(line):
    with pytest.raises(ValueError, match="garbled"):
        logic.read_results(GOOD.replace("failures = 0", line), NAMES)


def test_duplicated_line_fails():
    with pytest.raises(ValueError, match="printed 2 times"):
        logic.read_results(GOOD + "failures = 0\n", NAMES)


@pytest.mark.parametrize("name", ["checks", "reset_checks"])
def test_zero_checks_fail(name):
    values = {"checks": 10, "reset_checks": 10, "failures": 0, "unknown_outputs": 0}
    assert logic.judge(dict(values)) == values
    values[name] = 0
    with pytest.raises(ValueError, match="checked nothing"):
        logic.judge(values)


def test_real_rtl_passes(tmp_path):
    code, figures = run_bench(tmp_path)
    assert code == 0
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    assert figures["checks"] > 10000 and figures["reset_checks"] > 100 and figures["conversions"] > 300


def test_planted_bit_index_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar_logic.sv", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_bit_index.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    code, figures = run_bench(tmp_path, "--rtl", str(copy / "rtl" / "sar_logic.sv"))
    assert code == 0
    assert figures["failures"] > 100


def test_broken_rtl_fails(tmp_path):
    broken = tmp_path / "sar_logic.sv"
    broken.write_text((ROOT / "rtl" / "sar_logic.sv").read_text().replace("endmodule", ""))
    code, figures = run_bench(tmp_path, "--rtl", str(broken))
    assert code != 0 and not figures



@pytest.mark.parametrize("changes", [
    # the first frame converts instead of only tracking
    ((" || !warm[0];", ";"), ("cycle == SampleCycle && warm[0]", "cycle == SampleCycle")),
    # DRDY and DOUT already after the converting warm-up frame
    (("frame && warm[1]", "frame && warm[0]"),),
])
def test_changed_warm_up_fails(tmp_path, changes):
    source = (ROOT / "rtl" / "sar_logic.sv").read_text()
    mutant = source
    for old, new in changes:
        assert old in mutant
        mutant = mutant.replace(old, new)
    (tmp_path / "sar_logic.sv").write_text(mutant)
    code, figures = run_bench(tmp_path, "--rtl", str(tmp_path / "sar_logic.sv"))
    assert code == 0
    assert figures["failures"] > 100
