# ============================================================================
# test_device_voltage.py    terminal voltages on a made-up netlist
# ============================================================================

import numpy as np
import pytest

from device_voltage import mos_devices, parse_netlist, read_raw, worst_devices, worst_voltages

NETLIST = """* made-up cells
.subckt inner a b vdd vss w=1
XN b a vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15
XP b a vdd vdd sky130_fd_pr__pfet_01v8 w={2*w} l=0.15
XC b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends inner
.subckt outer in out vdd vss
Xone in mid vdd vss inner w=2
Xtwo mid out
+ vdd vss inner
.ends outer
"""
TOP = """title
Xdut in out vdd 0 outer
.control
tran 1n 10n
.endc
"""


def write_raw(path, vectors, points):
    names = list(vectors)
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(table.tobytes())


def test_devices_are_flattened_with_ngspice_names():
    devices = mos_devices(*parse_netlist([NETLIST, TOP]))
    assert ("xdut.xone.xn", "xdut.mid", "in", "0") in devices
    assert ("xdut.xtwo.xp", "out", "xdut.mid", "vdd") in devices
    assert len(devices) == 4


def test_worst_voltages_have_known_answers(tmp_path):
    time = np.linspace(0, 1, 5)
    vectors = {"time": time, "in": np.array([0, 1.8, 0, 0, 0]),
               "xdut.mid": np.array([1.8, 0, 1.8, 0, 1.8]),
               "out": np.array([0, 1.8, 0, 2.1, 0]), "vdd": np.full(5, 1.8)}
    path = tmp_path / "test.raw"
    write_raw(path, vectors, 5)
    devices = mos_devices(*parse_netlist([NETLIST, TOP]))
    worst = worst_voltages(devices, read_raw(path))
    assert worst["gs"][0] == pytest.approx(1.8)
    assert worst["gd"][0] == pytest.approx(2.1)
    assert worst["ds"][0] == pytest.approx(2.1)
    assert worst["ds"][1] == "xdut.xtwo.xn"


def test_worst_is_found_in_either_order(tmp_path):
    devices = [("first", "d1", "g", "0"), ("second", "d2", "g", "0")]
    for high, low, name in ((1.9, 1.2, "first"), (1.2, 1.9, "second")):
        vectors = {"time": np.arange(3.0), "g": np.zeros(3),
                   "d1": np.array([0, high, 0]), "d2": np.array([0, low, 0])}
        worst = worst_voltages(devices, vectors)
        assert worst["ds"] == (pytest.approx(1.9), name)


def test_worst_devices_are_listed_largest_first_in_either_order():
    devices = [("first", "d1", "g1", "0"), ("second", "d2", "g2", "0"), ("third", "d3", "g3", "0")]
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    for high, low in ((2.2, 1.3), (1.3, 2.2)):
        vectors = {"time": time, "g1": np.array([0, 0, -high, 0]), "d1": np.array([0, 0, -0.5, 0]),
                   "g2": np.array([0, 0.5, 0, 0]), "d2": np.array([0, low, 0, 0]),
                   "g3": np.array([0, 0, 0, 0.4]), "d3": np.array([0, 0, 0, 1.0])}
        listing = worst_devices(devices, vectors, count=2)
        assert len(listing) == 2
        names = ["first", "second"] if high > low else ["second", "first"]
        assert [entry[1] for entry in listing] == names
        assert listing[0][0] == pytest.approx(2.2)
        assert listing[1][0] == pytest.approx(1.3)
        peaks = {entry[1]: entry for entry in listing}
        assert peaks["first"][2] == "gs"
        assert peaks["first"][3] == pytest.approx(2e-9)
        assert peaks["second"][2] == "ds"
        assert peaks["second"][3] == pytest.approx(1e-9)


def test_worst_devices_skip_the_start_and_need_time():
    devices = [("only", "d", "g", "0")]
    vectors = {"time": np.arange(4.0), "g": np.zeros(4), "d": np.array([2.5, 0.3, 1.1, 0.2])}
    assert worst_devices(devices, vectors, 1)[0][0] == pytest.approx(1.1)
    assert worst_devices(devices, vectors, 1)[0][3] == pytest.approx(2.0)
    del vectors["time"]
    with pytest.raises(ValueError):
        worst_devices(devices, vectors)


def test_a_net_that_was_not_saved_fails():
    devices = [("only", "d", "g", "s")]
    with pytest.raises(ValueError):
        worst_voltages(devices, {"time": np.arange(2.0), "d": np.zeros(2), "g": np.zeros(2)})


def test_a_short_or_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, {"time": np.arange(4.0), "a": np.arange(4.0)}, 4)
    data = path.read_bytes()
    path.write_bytes(data[:-8])
    with pytest.raises(ValueError):
        read_raw(path)
    path.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        read_raw(path)


def test_a_netlist_without_devices_or_with_wrong_ports_fails():
    with pytest.raises(ValueError):
        mos_devices(*parse_netlist(["Xa 1 2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n"]))
    with pytest.raises(ValueError):
        mos_devices(*parse_netlist([NETLIST, "Xdut in out vdd outer\n"]))


def test_skipped_samples_do_not_count():
    devices = [("only", "d", "g", "0")]
    vectors = {"time": np.arange(4.0), "g": np.zeros(4), "d": np.array([2.5, 0.3, 1.1, 0.2])}
    assert worst_voltages(devices, vectors)["ds"][0] == pytest.approx(2.5)
    assert worst_voltages(devices, vectors, 1)["ds"][0] == pytest.approx(1.1)
