import os
import shutil
import subprocess
import sys

import pytest

FLOW = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow")
sys.path.insert(0, FLOW)
import gates

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VERILOG = os.path.join(CASES, "gates_small.v")
SPEF = os.path.join(CASES, "gates_small_spef.txt")
WIRE_FF = {"a": 1.2, "clk": 4.2, "one": 0.7, "q0": 0.9, "q1": 2.4, "rst_n": 3.0,
           "u_core_n_0_": 1.6, "y": 2.5}


def variant(tmp_path, source, changes):
    with open(source) as handle:
        text = handle.read()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / os.path.basename(source)
    path.write_text(text)
    return str(path)


def run(tmp_path, verilog=VERILOG, spef=SPEF, extra=()):
    output = tmp_path / "out" / "gates_small.spice"
    code = gates.main([verilog, spef, str(output)] + list(extra))
    return code, output


def deck(output):
    elements = {}
    subckt = None
    for line in output.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            subckt = words[1:]
        elif words[0] != ".ends":
            elements[words[0]] = words[1:]
    return subckt, elements


def failure(tmp_path, capsys, fragment, **files):
    code, output = run(tmp_path, **files)
    assert code == 1
    assert fragment in capsys.readouterr().err
    assert not output.exists()
    assert not (output.parent / "cells.txt").exists()


# known answers

def test_pin_order_follows_the_kit(tmp_path):
    code, output = run(tmp_path)
    assert code == 0
    _, elements = deck(output)
    assert elements["xstate_0___DFF_PN0_"] == ["clk", "u_core_n_0_", "rst_n", "vss", "vss", "vdd", "vdd",
                                               "q0", "sky130_fd_sc_hd__dfrtp_1"]
    assert elements["x_10_"] == ["a", "vss", "vss", "vdd", "vdd", "u_core_n_0_", "sky130_fd_sc_hd__inv_1"]


def test_bus_bits_escaped_names_and_aliases(tmp_path):
    code, output = run(tmp_path)
    assert code == 0
    subckt, elements = deck(output)
    assert subckt == ["gates_small_gates", "a", "clk", "rst_n", "y", "y_copy", "q1", "q0", "vdd", "vss"]
    assert elements["x_12_"] == ["q0", "q1", "vss", "vss", "vdd", "vdd", "y", "sky130_fd_sc_hd__nand2_1"]
    assert elements["vtie0"] == ["y_copy", "y", "0"]
    assert "alias_n" not in output.read_text()


def test_wire_capacitance_known_answer(tmp_path):
    code, output = run(tmp_path)
    assert code == 0
    _, elements = deck(output)
    found = {words[0]: float(words[2].rstrip("f")) for name, words in elements.items() if name.startswith("cw")}
    assert all(words[1] == "vss" for name, words in elements.items() if name.startswith("cw"))
    assert found == pytest.approx(WIRE_FF, rel=1e-6)


def test_capacitance_unit(tmp_path):
    spef = variant(tmp_path, SPEF, [("*C_UNIT 1 PF", "*C_UNIT 1 FF")])
    code, output = run(tmp_path, spef=spef)
    assert code == 0
    _, elements = deck(output)
    assert float(elements["cw1"][2].rstrip("f")) == pytest.approx(WIRE_FF["clk"] / 1000, rel=1e-6)


def test_tap_dropped_decap_and_tie_kept(tmp_path):
    code, output = run(tmp_path)
    assert code == 0
    _, elements = deck(output)
    assert not [name for name in elements if "TAP" in name]
    assert elements["xDECAP_1"] == ["vss", "vss", "vdd", "vdd", "sky130_fd_sc_hd__decap_3"]
    assert elements["x_11_"] == ["vss", "vss", "vdd", "vdd", "one", "x_11__LO", "sky130_fd_sc_hd__conb_1"]
    assert elements["xstate_1___DFF_PN0_"][1] == "one"


def test_constant_becomes_a_supply(tmp_path):
    verilog = variant(tmp_path, VERILOG, [(".D(one),", ".D(1'b1),")])
    spef = variant(tmp_path, SPEF, [("*I *9:D I *D sky130_fd_sc_hd__dfrtp_1\n", "")])
    code, output = run(tmp_path, verilog=verilog, spef=spef)
    assert code == 0
    _, elements = deck(output)
    assert elements["xstate_1___DFF_PN0_"][1] == "vdd"


def test_port_order_argument(tmp_path):
    order = "vss q0 y rst_n a vdd clk y_copy q1"
    code, output = run(tmp_path, extra=["--ports", order, "--subckt", "logic_gates"])
    assert code == 0
    subckt, _ = deck(output)
    assert subckt == ["logic_gates"] + order.split()


def test_cell_list(tmp_path, capsys):
    code, output = run(tmp_path)
    assert code == 0
    used = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__dfrtp_1",
            "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert capsys.readouterr().out.split() == used
    assert (output.parent / "cells.txt").read_text().split() == used


def test_cell_entries(tmp_path):
    toml = tmp_path / "cells.toml"
    code, _ = run(tmp_path, extra=("--toml", str(toml)))
    assert code == 0
    text = toml.read_text()
    names = [line.split('"')[1] for line in text.splitlines() if line.startswith("name = ")]
    assert names == ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__dfrtp_1",
                     "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert text.count("[[cell]]") == 5
    assert text.count('parasitics = "c"') == 5 and text.count('schematic = ""') == 5


def test_library_parse(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt cell_a A B\n+ VGND VPWR Y\nX0 Y A VGND VGND nfet\n.ends\n"
                       "* comment\n.subckt cell_b VGND VPWR\n.ends\n")
    cells = gates.read_library(str(library))
    assert cells["cell_a"] == {"pins": ["A", "B", "VGND", "VPWR", "Y"], "devices": 1}
    assert cells["cell_b"] == {"pins": ["VGND", "VPWR"], "devices": 0}
    library.write_text(".subckt cell_a A VGND\nX0 A VGND nfet\n")
    with pytest.raises(gates.GatesError):
        gates.read_library(str(library))


# missing and garbled input

def test_missing_netlist(tmp_path, capsys):
    failure(tmp_path, capsys, "cannot read the netlist", verilog=str(tmp_path / "absent.v"))


def test_missing_spef(tmp_path, capsys):
    failure(tmp_path, capsys, "cannot read the SPEF", spef=str(tmp_path / "absent.spef"))


def test_missing_library(tmp_path, capsys):
    code, output = run(tmp_path, extra=["--library", str(tmp_path / "nokit.spice")])
    assert code == 1
    assert "cannot read the cell library" in capsys.readouterr().err
    assert not output.exists()


def test_empty_spef(tmp_path, capsys):
    empty = tmp_path / "empty.spef"
    empty.write_text("")
    failure(tmp_path, capsys, "not a SPEF file", spef=str(empty))


# one edit of the netlist, and the message that it must give
@pytest.mark.parametrize("edits, fragment", [
    ([("    .A(a));", "    .A(a);")], "gates_small.v:19: expected"),
    ([("sky130_fd_sc_hd__inv_1 _10_", "sky130_fd_sc_hd__nokit_1 _10_")], "is not in the kit library"),
    ([("    .A(a));", "    .Z(a));")], "has no pin Z"),
    ([(" wire alias_n;\n", "")], "alias_n is not declared"),
])
def test_broken_netlist(tmp_path, capsys, edits, fragment):
    failure(tmp_path, capsys, fragment, verilog=variant(tmp_path, VERILOG, edits))


# one edit of the SPEF, and the message that it must give
@pytest.mark.parametrize("edits, fragment", [
    ([("2 *7:A 0.0005", "2 *7:A 0.0o05")], "malformed capacitor"),
    ([("*D_NET *1 0.0012", "*D_NET *1 0.0024")], "add up to"),
    ([("*5 one", "*5 spare")], "net spare of the SPEF is not in the netlist"),
    ([("*I *9:D I *D sky130_fd_sc_hd__dfrtp_1\n", "")], "pin D of state[1]$_DFF_PN0_ on one is missing from the SPEF"),
    ([("*I *11:A I", "*I *11:X I"), ("*I *11:B I", "*I *11:A I"), ("*I *11:X I", "*I *11:B I")], "in the SPEF but on"),
    ([("y_copy O\nq[0] O", "q[0] O")], "port y_copy is missing from the SPEF"),
])
def test_broken_spef(tmp_path, capsys, edits, fragment):
    failure(tmp_path, capsys, fragment, spef=variant(tmp_path, SPEF, edits))


def test_names_that_fold_together(tmp_path, capsys):
    verilog = variant(tmp_path, VERILOG, [(" wire one;", " wire Q0;"), (".D(one)", ".D(Q0)"), (".HI(one)", ".HI(Q0)")])
    spef = variant(tmp_path, SPEF, [("*5 one", "*5 Q0")])
    failure(tmp_path, capsys, "both become node", verilog=verilog, spef=spef)


@pytest.mark.parametrize("order, fragment", [
    ("a clk rst_n y y_copy q1 vdd vss", "lacks: q0"),
    ("a clk rst_n y y_copy q1 q0 q2 vdd vss", "no port for q2"),
    ("a clk rst_n y y_copy q1 q0 vdd", "lacks vss"),
])
def test_wrong_port_list(tmp_path, capsys, order, fragment):
    code, output = run(tmp_path, extra=["--ports", order])
    assert code == 1
    assert fragment in capsys.readouterr().err
    assert not output.exists()


def test_failure_keeps_the_old_netlist(tmp_path):
    output = tmp_path / "out" / "gates_small.spice"
    output.parent.mkdir()
    output.write_text("old\n")
    spef = variant(tmp_path, SPEF, [("*D_NET *1 0.0012", "*D_NET *1 0.0024")])
    result = subprocess.run([sys.executable, os.path.join(FLOW, "gates.py"), VERILOG, spef, str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert output.read_text() == "old\n"


# the converted netlist on the kit's transistors

def test_runs_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    pdk = os.environ["PDK_ROOT"]
    code, output = run(tmp_path)
    assert code == 0
    # a rises between the two clock edges, so q0 is loaded high at 20 ns and low at 60 ns
    (tmp_path / "deck.sp").write_text(f"""gates_small on kit cells
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {output}
.option method=gear
vdd vdd 0 1.8
vss vss 0 0
va a 0 pwl(0 0 35n 0 36n 1.8)
vclk clk 0 pulse(0 1.8 20n 1n 1n 19n 40n)
vrst rst_n 0 pwl(0 0 5n 0 6n 1.8)
x1 a clk rst_n y y_copy q1 q0 vdd vss gates_small_gates
.control
set num_threads=1
tran 0.1n 70n
meas tran q0_early find v(q0) at=15n
meas tran q0_first find v(q0) at=50n
meas tran y_first find v(y_copy) at=50n
meas tran q0_second find v(q0) at=70n
meas tran y_second find v(y_copy) at=70n
meas tran q1_end find v(q1) at=70n
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(tmp_path / "deck.sp")], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    expected = {"q0_early": 0.0, "q0_first": 1.8, "y_first": 0.0, "q0_second": 0.0, "y_second": 1.8,
                "q1_end": 1.8}
    assert set(expected) <= set(found), result.stdout[-2000:]
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.1), name
