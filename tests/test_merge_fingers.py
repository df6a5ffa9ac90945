"""Finger merge of the extracted ring against a netlist with a known answer"""

import subprocess
import sys
from pathlib import Path

import pytest

from merge_fingers import MergeError, main, merge

PORTS = ["g", "a", "b", "c", "vss"]
NFET = "sky130_fd_pr__nfet_01v8"

FINGERS = {
    "X0": f"X0 a g b vss {NFET} ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.15",
    "X1": f"X1 a g b vss {NFET} ad=0.25 pd=2.1 as=0.5 ps=4.2 w=2 l=0.15",
    "X2": f"X2 b g a vss {NFET} ad=0.7 pd=5.1 as=0.1 ps=1.1 w=2 l=0.15",
    "X3": f"X3 a g c vss {NFET} ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15",
    "X4": f"X4 a g b vss {NFET} ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.3",
    "X6": f"X6 a g b vss {NFET} ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.15",
}
OTHERS = [
    "X5 a c sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5",
    "C0 a b 1.5f",
    "C1 b vss 0.2f $ **FLOATING",
]


def netlist(order, others=OTHERS, ends=".ends"):
    lines = ["* NGSPICE file created from cell.ext - technology: sky130A", "", ".subckt cell"]
    lines += [FINGERS[name] for name in order] + others + [ends]
    return "\n".join(lines) + "\n"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}


# merged fingers
def test_fingers_in_parallel_average_at_each_node():
    # node a gets 0.3 + 0.25 + 0.1 = 0.65 um2 over three fingers, node b 0.6 + 0.5 + 0.7 = 1.8
    text, counts = merge(netlist(["X0", "X1", "X2", "X3", "X4"]), PORTS)
    found = devices(text)
    assert found["X0"] == (f"X0 a g b vss {NFET} ad=0.216666667 pd=1.833333333 as=0.6 ps=4.633333333 "
                           "w=2 l=0.15 mult=3 m=3")
    assert "X1" not in found and "X2" not in found
    assert counts == {"fingers": 5, "transistors": 3, "kept": 1, "capacitors": 2}


def test_swapped_finger_first_keeps_its_orientation():
    found = devices(merge(netlist(["X2", "X0", "X1"]), PORTS)[0])
    assert found["X2"] == (f"X2 b g a vss {NFET} ad=0.6 pd=4.633333333 as=0.216666667 ps=1.833333333 "
                           "w=2 l=0.15 mult=3 m=3")
    assert set(found) == {"X2", "X5", "C0", "C1"}


def test_other_nodes_lengths_and_widths_stay_apart():
    found = devices(merge(netlist(["X0", "X3", "X4", "X6"]), PORTS)[0])
    for name in ("X0", "X3", "X4", "X6"):
        assert found[name] == FINGERS[name] + " mult=1 m=1"


def test_capacitors_are_kept_and_ports_follow_the_schematic():
    text = merge(netlist(["X0"]), PORTS)[0]
    lines = text.splitlines()
    assert lines[1] == ".subckt cell g a b c vss"
    assert lines[-1] == ".ends cell"
    found = devices(text)
    assert found["X5"] == OTHERS[0]
    assert found["C0"] == "C0 a b 1.5f"
    assert found["C1"] == "C1 b vss 0.2f"


def test_wiring_capacitors_come_out_in_one_order():
    shuffled = ["C7 vss b 0.2f", "C3 b a 1.5f", OTHERS[0], "C9 a b 0"]
    lines = merge(netlist(["X0"], others=shuffled), PORTS)[0].splitlines()
    assert lines[-4:] == ["C0 a b 0", "C1 a b 1.5f", "C2 b vss 0.2f", ".ends cell"]


def test_continuation_lines_are_joined():
    text = netlist(["X1"]).replace(" w=2", "\n+ w=2")
    assert devices(merge(text, PORTS)[0])["X1"] == FINGERS["X1"] + " mult=1 m=1"


# garbled input
@pytest.mark.parametrize("text", [
    netlist(["X0"], ends=""),
    netlist(["X0"]).replace(".subckt cell", ""),
    netlist([]),
    netlist(["X0"]).replace("w=2", "w=two"),
    netlist(["X0"]).replace(" ad=0.3", ""),
    netlist(["X0"]).replace("ps=4.6", "ps=4.6 m=2"),
    netlist(["X0"]).replace("ps=4.6", "ps=4.6 nf=2"),
    netlist(["X0"], others=["X9 a b sky130_fd_pr__res_high_po_0p35 l=3"]),
    netlist(["X0"], others=["C0 a b"]),
    netlist(["X0"], others=["R0 a b 12"]),
    netlist(["X0"]).replace(".subckt cell", ".subckt cell a b"),
    netlist(["X0"]) + "X7 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n",
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MergeError):
        merge(text, PORTS)


def test_port_on_no_device_fails():
    with pytest.raises(MergeError):
        merge(netlist(["X0"]), PORTS + ["kick"])


def test_missing_files_fail(tmp_path):
    extracted = tmp_path / "cell.spice"
    schematic = tmp_path / "schematic.spice"
    extracted.write_text(netlist(["X0", "X3"]))
    with pytest.raises(MergeError):
        main(extracted, schematic, tmp_path / "out.spice")
    schematic.write_text(".subckt other g a b c vss\n.ends\n")
    with pytest.raises(MergeError):
        main(extracted, schematic, tmp_path / "out.spice")
    with pytest.raises(MergeError):
        main(tmp_path / "absent.spice", schematic, tmp_path / "out.spice")


def test_command_writes_the_merge_and_fails_on_a_missing_input(tmp_path):
    script = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
    extracted = tmp_path / "cell.spice"
    schematic = tmp_path / "schematic.spice"
    out = tmp_path / "out.spice"
    extracted.write_text(netlist(["X0", "X1", "X2"]))
    schematic.write_text(".subckt cell g a b\n+ c vss\nX0 a g b vss nfet W=9\n.ends\n")
    done = subprocess.run([sys.executable, str(script), extracted, schematic, out],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text().splitlines()[1] == ".subckt cell g a b c vss"
    failed = subprocess.run([sys.executable, str(script), tmp_path / "absent.spice", schematic, out],
                            capture_output=True, text=True)
    assert failed.returncode != 0
    assert "absent.spice" in failed.stderr
