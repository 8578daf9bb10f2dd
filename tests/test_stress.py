import pytest

from apafrac import spice, stress

CELLS = """
.subckt leaf a b vdd vss
XMN b a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XR b vss vss rppd w=1u l=2u
.ends
.subckt pair in out vdd vss
xone in mid vdd vss leaf
xtwo mid out vdd vss leaf ; second stage
Cw mid vss 1f
.ends
"""


def test_flatten_names_nodes_as_ngspice_does():
    found = stress.flatten(CELLS, ["xtop in out vdd 0 pair"])
    assert found == [
        ("xtop.xone.xmn", "xtop.mid", "in", "0", "0"),
        ("xtop.xone.xmp", "xtop.mid", "in", "vdd", "vdd"),
        ("xtop.xtwo.xmn", "out", "xtop.mid", "0", "0"),
        ("xtop.xtwo.xmp", "out", "xtop.mid", "vdd", "vdd"),
    ]


def test_flatten_refuses_an_unknown_cell_and_a_wrong_port_count():
    with pytest.raises(stress.StressError, match="not in the netlist"):
        stress.flatten(CELLS, ["xtop in out vdd 0 nocell"])
    with pytest.raises(stress.StressError, match="ports"):
        stress.flatten(CELLS, ["xtop in out 0 pair"])
    with pytest.raises(stress.StressError, match="no thin-oxide"):
        stress.flatten(CELLS, [])


DEVICES = [("xa", "d1", "g1", "0", "0"), ("xb", "d2", "g2", "s2", "0")]


def test_worst_takes_the_largest_pair_in_both_orders():
    log = "stress_0 = 1.2 0.4 0.9\nstress_1 = 0.1 0.2 1.35\n"
    assert stress.worst(log, DEVICES) == (1.35, "xb", "ds")
    log = "stress_0 = 0.1 1.41 0.9\nstress_1 = 0.1 0.2 1.35\n"
    assert stress.worst(log, DEVICES) == (1.41, "xa", "gd")


def test_worst_fails_on_a_missing_garbled_or_repeated_line():
    with pytest.raises(stress.StressError, match="no stress line"):
        stress.worst("stress_0 = 1 1 1\n", DEVICES)
    with pytest.raises(stress.StressError, match="garbled"):
        stress.worst("stress_0 = 1 x 1\nstress_1 = 1 1 1\n", DEVICES)
    with pytest.raises(stress.StressError, match="twice"):
        stress.worst("stress_0 = 1 1 1\nstress_0 = 1 1 1\nstress_1 = 1 1 1\n", DEVICES)
    with pytest.raises(stress.StressError, match="non-finite"):
        stress.worst("stress_0 = 1 nan 1\nstress_1 = 1 1 1\n", DEVICES)


def test_a_deck_reports_a_known_overvoltage_and_its_window(tmp_path):
    # the gate of the first stage is driven to 1.40 V after 2 ns; before that it sits at 1.6 V,
    # which the window leaves out. The second stage's NMOS sees vdd from drain to source.
    instances = ["xtop in out vdd 0 pair"]
    devices = stress.flatten(CELLS, instances)
    deck = "\n".join([
        "stress check", spice.header("tt"), CELLS, instances[0],
        "vdd vdd 0 0.9",
        "vin in 0 pwl(0 1.6 1.9n 1.6 2n 1.4 5n 1.4)",
        ".tran 10p 5n",
        ".control", "run", *stress.control_lines(devices, start=2.5e-9), ".endc", ".end", ""])
    _, log = spice.run(deck, tmp_path, "stress")
    volts, name, pair = stress.worst(log, devices)
    assert volts == pytest.approx(1.40, abs=0.01)
    assert (name, pair) == ("xtop.xone.xmn", "gs")
