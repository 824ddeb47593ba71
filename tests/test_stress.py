import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stress  # noqa: E402

NETLIST = """
.subckt bootstrap vdda vss vin trk s16
xsw s16 gate vin vss sg13_lv_nmos w=1u l=0.13u
xup gate trk vdda vdda sg13_lv_pmos w=1u l=0.13u
xboost gate vin cap_cmim w=10u l=10u
.ends bootstrap
"""

DECK = """
xbsp vdda 0 vinp trk p9 bootstrap
xr0 vdda 0 a0 trkr b0 bootstrap
"""


def write(path, rows, names=("time", "v(vdda)", "v(trk)", "v(vinp)", "v(p9)", "v(xbsp.gate)")):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_devices_and_their_terminals():
    ports, found = stress.devices(NETLIST)
    assert ports == ["vdda", "vss", "vin", "trk", "s16"]
    assert found[0] == ("xsw", "nmos", {"d": "s16", "g": "gate", "s": "vin", "b": "vss"})
    assert found[1][1] == "pmos"
    assert found[2] == ("xboost", "cap", {"t": "gate", "b": "vin"})


def test_only_named_instances_are_mapped():
    assert set(stress.instances(DECK)) == {"xbsp", "xr0"}


def test_known_pair_voltages(tmp_path):
    # gate boosted to 2.2 V over an input of 1.0 V and a plate at 0.9 V, bulk at ground
    rows = [(0, 1.2, 0, 1.0, 0.5, 0.0), (1e-9, 1.2, 1.2, 1.0, 0.9, 2.2)]
    table = stress.stress([write(tmp_path / "stress_1.txt", rows)], NETLIST, DECK, names=("xbsp",))
    switch = table[("xbsp", "xsw")]
    assert switch["gs"] == pytest.approx(1.2)
    assert switch["gd"] == pytest.approx(1.3)
    assert switch["gb"] == pytest.approx(2.2)
    assert switch["ds"] == pytest.approx(0.5)
    # inverted at the peak, so the oxide sees gate to channel, not gate to bulk
    assert switch["ox"] == pytest.approx(1.3)
    assert table[("xbsp", "xboost")]["tb"] == pytest.approx(1.2)
    assert stress.summary(table)["gate_bulk_v"] == pytest.approx(2.2)


def test_off_device_oxide_is_gate_to_bulk():
    gate, source, drain, bulk = [0.2], [1.0], [1.0], None
    assert stress.oxide(gate, source, drain, bulk, "nmos") == pytest.approx(0.2)
    # a PMOS with its gate 1 V below its source is on
    assert stress.oxide([0.0], [1.0], [0.8], [1.0], "pmos") == pytest.approx(1.0)


def test_worst_is_kept_over_files_in_both_orders(tmp_path):
    low = write(tmp_path / "stress_a.txt", [(0, 1.2, 0, 0.0, 0.0, 1.0), (1e-9, 1.2, 0, 0.0, 0.0, 1.1)])
    high = write(tmp_path / "stress_b.txt", [(0, 1.2, 0, 0.0, 0.0, 1.5), (1e-9, 1.2, 0, 0.0, 0.0, 1.4)])
    for files in ([low, high], [high, low]):
        table = stress.stress(files, NETLIST, DECK, names=("xbsp",))
        assert table[("xbsp", "xsw")]["gs"] == pytest.approx(1.5)


def test_missing_waveform_fails(tmp_path):
    path = write(tmp_path / "stress_1.txt", [(0, 1.2, 0, 1.0, 0.5)], names=("time", "v(vdda)", "v(trk)", "v(vinp)", "v(p9)"))
    with pytest.raises(ValueError, match="xbsp.gate"):
        stress.stress([path], NETLIST, DECK, names=("xbsp",))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "stress_1.txt"
    path.write_text("time v(vdda)\n0 1.2\n1e-9\n")
    with pytest.raises(ValueError):
        stress.read_waves(path)
    path.write_text("")
    with pytest.raises(ValueError):
        stress.read_waves(path)


def test_no_bootstrap_instance_fails(tmp_path):
    path = write(tmp_path / "stress_1.txt", [(0, 1.2, 0, 1.0, 0.5, 0.0)])
    with pytest.raises(ValueError):
        stress.stress([path], NETLIST, "xother a b c other\n")


def test_two_grounded_terminals_are_zero():
    assert stress.worst(None, None) == 0.0
    assert stress.worst([0.5, -0.7], None) == pytest.approx(0.7)
