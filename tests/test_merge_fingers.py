# ============================================================================
# test_merge_fingers.py    parallel fingers of a made-up extracted netlist
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from merge_fingers import NetlistError, merge

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py"

NETLIST = """* cell, extracted by Magic
.subckt cell d g s b vdd
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=0.5
X1 s g d b sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=5 ps=50 w=4 l=0.5
X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=2 l=0.5
X3 d vdd s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=0.5
X4 d g s vdd sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=0.5
X5 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 d s 1.5f
.ends cell
"""


def instances(lines):
    result = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            result[fields[0]] = (fields[1:6], dict(item.split("=") for item in fields[6:]))
    return result


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def test_reversed_finger_joins_with_its_junctions_swapped():
    merged = instances(merge(NETLIST.splitlines(keepends=True)))
    nets, parameters = merged["X0"]
    assert nets == ["d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    assert "X1" not in merged
    assert parameters["m"] == "2" and parameters["mult"] == "2"
    # drain node: 1 from X0 and 5 from X1's source, shared by two copies
    assert float(parameters["ad"]) == pytest.approx(3.0)
    assert float(parameters["as"]) == pytest.approx(2.5)
    assert float(parameters["pd"]) == pytest.approx(30.0)
    assert float(parameters["ps"]) == pytest.approx(25.0)
    assert float(parameters["w"]) == 4


def test_other_width_gate_or_bulk_stays_apart():
    merged = instances(merge(NETLIST.splitlines(keepends=True)))
    for name in ("X2", "X3", "X4"):
        assert "m" not in merged[name][1]
    assert set(merged) == {"X0", "X2", "X3", "X4", "X5"}


def test_other_lines_kept_in_place():
    lines = merge(NETLIST.splitlines(keepends=True))
    text = "".join(lines)
    assert "X5 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n" in text
    assert "C0 d s 1.5f\n" in text
    assert lines[0] == "* cell, extracted by Magic\n"
    assert lines[-1] == ".ends cell\n"


def test_total_junction_kept():
    lines = NETLIST.splitlines(keepends=True)
    merged = instances(merge(lines))
    _, parameters = merged["X0"]
    total = 2 * (float(parameters["ad"]) + float(parameters["as"]))
    assert total == pytest.approx(1 + 2 + 3 + 5)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "X9 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=abc l=0.5\n",
    "X9 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 w=4 l=0.5\n",
    "X9 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=0.5 m=2\n",
    "X9 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 0.5\n",
])
def test_garbled_instance_fails(line):
    with pytest.raises(NetlistError):
        merge([line])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.spice", tmp_path / "out.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a b\nC0 a b 1f\n.ends cell\n")
    result = subprocess.run([sys.executable, SCRIPT, source, tmp_path / "out.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_script_writes_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, source, output], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "5 MOS instances written as 4" in result.stdout
    assert set(instances(output.read_text().splitlines())) == {"X0", "X2", "X3", "X4", "X5"}
