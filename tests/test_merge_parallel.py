import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import merge_parallel

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FINGERS = os.path.join(CASES, "merge_fingers.spice")
SCHEMATIC = os.path.join(CASES, "merge_schematic.spice")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def merged_case():
    netlist = merge_parallel.parse(read_case("merge_fingers.spice"))
    return merge_parallel.merge_mosfets(netlist["devices"]), netlist


def total(device, name):
    return device["params"][name] * device["count"]


def test_fingers_known_answer():
    devices, _ = merged_case()
    switch = [device for device in devices if device["model"] == "sky130_fd_pr__nfet_g5v0d10v5"]
    assert len(switch) == 1
    assert switch[0]["nodes"] == ["out", "g", "in", "vss"]
    assert switch[0]["count"] == 3
    assert switch[0]["params"]["w"] == pytest.approx(5)
    # the middle finger is turned round, so its source area lies on out
    assert total(switch[0], "ad") == pytest.approx(1.45 + 0.9 + 0.725)
    assert total(switch[0], "pd") == pytest.approx(10.58 + 7.8 + 5.29)
    assert total(switch[0], "as") == pytest.approx(0.725 + 0.3 + 1.45)
    assert total(switch[0], "ps") == pytest.approx(5.29 + 2.6 + 10.58)


def test_single_device_and_mim_pass_unchanged():
    devices, netlist = merged_case()
    assert len(devices) == 3
    logic = [device for device in devices if device["model"] == "sky130_fd_pr__nfet_01v8"][0]
    assert logic["count"] == 1
    assert logic["params"]["w"] == pytest.approx(1)
    assert logic["params"]["ad"] == pytest.approx(0.29)
    mim = [device for device in devices if device["model"] == "sky130_fd_pr__cap_mim_m3_1"][0]
    assert mim["nodes"] == ["out", "vss"]
    assert mim["params"] == {"l": 30, "w": 30}


def test_capacitors_summed_zero_and_self_dropped():
    _, netlist = merged_case()
    capacitors = merge_parallel.merge_capacitors(netlist["capacitors"])
    values = {(first, second): value for first, second, value in capacitors}
    assert values == {("g", "out"): pytest.approx(0.75e-15), ("in", "vss"): pytest.approx(1.2e-12)}


def test_written_netlist_reads_back(tmp_path):
    output = tmp_path / "pair.spice"
    assert merge_parallel.main([FINGERS, SCHEMATIC, str(output)]) == 0
    text = output.read_text()
    assert " m=3 mult=3" in text
    written = merge_parallel.parse(text)
    assert written["cell"] == "pair"
    assert written["ports"] == ["in", "out", "g", "vss"]
    switch = [device for device in written["devices"] if device["model"] == "sky130_fd_pr__nfet_g5v0d10v5"][0]
    assert switch["count"] == 3
    assert total(switch, "ad") == pytest.approx(3.075)
    assert total(switch, "as") == pytest.approx(2.475)
    assert sum(value for _, _, value in written["capacitors"]) == pytest.approx(1.20075e-12)

    # a second pass leaves the netlist as it is
    again = tmp_path / "again.spice"
    assert merge_parallel.main([str(output), SCHEMATIC, str(again)]) == 0
    assert again.read_text() == text


def test_schematic_agrees_by_name():
    devices, _ = merged_case()
    schematic = merge_parallel.parse(read_case("merge_schematic.spice"))
    assert merge_parallel.differences(devices, schematic["devices"]) == []


def test_schematic_width_doubled_is_reported():
    devices, _ = merged_case()
    schematic = merge_parallel.parse(read_case("merge_schematic.spice").replace("w=15", "w=30"))
    found = merge_parallel.differences(devices, schematic["devices"])
    assert len(found) == 1
    assert "gate g" in found[0] and "15 extracted, 30 in the schematic" in found[0]


def test_gate_and_drain_swapped_is_reported():
    devices, _ = merged_case()
    schematic = merge_parallel.parse(read_case("merge_schematic.spice").replace("xm1 out g in", "xm1 g out in"))
    assert len(merge_parallel.differences(devices, schematic["devices"])) == 2


def test_garbled_case_fails(tmp_path):
    output = tmp_path / "pair.spice"
    with pytest.raises(merge_parallel.NetlistError, match="3 nodes"):
        merge_parallel.parse(read_case("merge_garbled.spice"))
    assert merge_parallel.main([os.path.join(CASES, "merge_garbled.spice"), SCHEMATIC, str(output)]) == 1
    assert not output.exists()


def test_missing_input_fails(tmp_path):
    output = tmp_path / "pair.spice"
    assert merge_parallel.main([str(tmp_path / "absent.spice"), SCHEMATIC, str(output)]) == 1
    assert merge_parallel.main([FINGERS, str(tmp_path / "absent.spice"), str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("text, message", [
    ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=x pd=1 as=1 ps=1", "not a number"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15", "has no ad, pd, as, ps"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=1 as=1 ps=1 m=2 mult=3", "one whole number"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=1 as=1 ps=1 m=1.5", "one whole number"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1 pd=1 as=1 ps=1 nf=2", "has nf"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=1 as=1 ps=1 w", "bad parameter"),
    ("X0 a sky130_fd_pr__cap_mim_m3_1 w=30 l=30", "no nodes and model"),
    ("R0 a b 10", "cannot read"),
    ("+ w=1", "continuation"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=1 as=1 ps=1\nC0 a b", "two nodes and a value"),
    ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=1 as=1 ps=1\nC0 a b 2q", "not a number"),
    ("* only a comment\nC0 a b 1f\n", "no device"),
    ("", "no device"),
])
def test_bad_lines_fail(text, message):
    with pytest.raises(merge_parallel.NetlistError, match=message):
        merge_parallel.parse(text)


def test_port_on_no_net_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(read_case("merge_schematic.spice").replace(".subckt pair in out g vss",
                                                                   ".subckt pair in out g vss vdd"))
    output = tmp_path / "pair.spice"
    assert merge_parallel.main([FINGERS, str(schematic), str(output)]) == 1
    assert not output.exists()


def test_schematic_without_subckt_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("xm2 vss g in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n")
    output = tmp_path / "pair.spice"
    assert merge_parallel.main([FINGERS, str(schematic), str(output)]) == 1
    assert not output.exists()


def test_si_suffixes():
    assert merge_parallel.number("0.95677p") == pytest.approx(0.95677e-12)
    assert merge_parallel.number("6.246e-17") == pytest.approx(6.246e-17)
    assert merge_parallel.number("12a") == pytest.approx(12e-18)
