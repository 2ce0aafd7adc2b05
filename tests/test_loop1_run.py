# ============================================================================
# test_loop1_run.py    loop break in made-up first-integrator netlists
# ============================================================================

import pytest

from loop1_run import BROKEN, NetlistError, broken_copy

FLAT = """* ktm_integrator1, extracted
.subckt ktm_integrator1 csbp csbn v1p v1n vdd vss
X1 d1p sump tail vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=5 l=1 m=12 mult=12
X2 d1n sumn tail vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=5 l=1 m=12 mult=12
X3 vss ctl tail vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=6 l=1 m=20 mult=20
X4 ctl b1v crgp vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.15
X5 sump v1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 sump vss 2f
.ends ktm_integrator1
.subckt other a b
X9 a sump b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""

HIERARCHICAL = """.subckt ktm_integrator1 csbp csbn v1p v1n
+ vdd vss
XNET csbp csbn v1p v1n sump sumn ctl vbn ktm_integrator1_network
XOTA sump sumn v1p v1n ctl vbn refp ib1 ib2 vdd vss ktm_integrator1_ota
.ends ktm_integrator1
"""


def elements(copy):
    return {line.split()[0]: line.split() for line in copy.splitlines()[1:-1] if line.strip()}


def test_flat_netlist_gates_move_and_nets_stay():
    copy, cut = broken_copy(FLAT)
    lines = elements(copy)
    assert lines["X1"][1:5] == ["d1p", "gyp", "tail", "vss"]
    assert lines["X2"][1:5] == ["d1n", "gyn", "tail", "vss"]
    assert lines["X3"][1:5] == ["vss", "ctly", "tail", "vss"]
    # a switch with ctl on its drain keeps it, as do the wiring and the MIM
    assert lines["X4"][1:5] == ["ctl", "b1v", "crgp", "vss"]
    assert lines["X5"][1:3] == ["sump", "v1p"]
    assert lines["C1"][1:3] == ["sump", "vss"]
    assert cut == {"sump": 1, "sumn": 1, "ctl": 1}


def test_copy_brings_out_both_sides_of_each_cut():
    copy, _ = broken_copy(FLAT)
    head = copy.splitlines()[0].split()
    assert head[:2] == [".subckt", BROKEN]
    assert head[2:] == ["csbp", "csbn", "v1p", "v1n", "vdd", "vss", "sump", "gyp", "sumn", "gyn", "ctl", "ctly"]
    assert copy.splitlines()[-1] == f".ends {BROKEN}"
    assert "other" not in copy


def test_schematic_breaks_at_the_ota_ports():
    copy, cut = broken_copy(HIERARCHICAL)
    lines = elements(copy)
    assert lines["XOTA"][1:6] == ["gyp", "gyn", "v1p", "v1n", "ctly"]
    assert lines["XNET"][5:8] == ["sump", "sumn", "ctl"]
    assert copy.splitlines()[0].split()[2:8] == ["csbp", "csbn", "v1p", "v1n", "vdd", "vss"]
    assert cut == {"sump": 1, "sumn": 1, "ctl": 1}


@pytest.mark.parametrize("text", [
    FLAT.replace("X3 vss ctl tail", "X3 vss ctlz tail"),
    FLAT.replace(".subckt ktm_integrator1 ", ".subckt ktm_integrator9 "),
    FLAT.replace(".ends ktm_integrator1\n", ""),
    HIERARCHICAL.replace("XOTA sump sumn", "XOTA sumn sump"),
    "",
])
def test_netlist_without_the_break_fails(text):
    with pytest.raises(NetlistError):
        broken_copy(text)
