import os
import re

import pytest

import r7_trim_temp as r7

TRIM_LOG = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
13: condition met: stop  when time = 6e-06
trim_ready = 1
ready_us = 6
code_bit4 = 1
code_bit3 = 0
code_bit2 = 0
code_bit1 = 1
code_bit0 = 1
"""

MEAS_LOG = """\
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
code_seen = 19
cal_high = 0
Doing analysis at TEMP = 85.00225: condition met: stop  when time = 0.0002186
start_settled = 1
start_us = 41
vbat_start_v = 4.22
tld_start_v = 0.84469
tref_start_v = 0.844654
step: vbat 4.225 V, waited 27 us, full 0
settled = 1
vstop_v = 4.2244
"""

BITS = {4: 1, 3: 0, 2: 0, 1: 1, 0: 1}


def test_trim_bits_and_code():
    bits, ready_us = r7.read_trim(TRIM_LOG)
    assert bits == BITS
    assert r7.code_of(bits) == 19
    assert ready_us == 6


def test_trim_not_ready_fails():
    with pytest.raises(r7.BenchError, match="not ready"):
        r7.read_trim(TRIM_LOG.replace("trim_ready = 1", "trim_ready = 0"))


def test_trim_bit_missing_or_not_binary_fails():
    with pytest.raises(r7.BenchError):
        r7.read_trim(TRIM_LOG.replace("code_bit2 = 0\n", ""))
    with pytest.raises(r7.BenchError):
        r7.read_trim(TRIM_LOG.replace("code_bit2 = 0", "code_bit2 = 0.5"))


def test_trim_bit_printed_twice_fails():
    with pytest.raises(r7.BenchError):
        r7.read_trim(TRIM_LOG + "code_bit0 = 0\n")


def test_measurement_reads_threshold():
    assert r7.read_meas(MEAS_LOG, BITS)["vstop_v"] == pytest.approx(4.2244)


@pytest.mark.parametrize("change", [("code_seen = 19", "code_seen = 15"), ("cal_high = 0", "cal_high = 1"),
                                    ("start_settled = 1", "start_settled = 0"), ("settled = 1", "settled = 0")])
def test_measurement_with_another_code_or_unsettled_fails(change):
    with pytest.raises(r7.BenchError):
        r7.read_meas(MEAS_LOG.replace(*change), BITS)


def test_log_at_the_asked_temperature_passes():
    r7.check_log(TRIM_LOG, -40, "trim")
    # a line that ngspice's two streams broke up is not read as a temperature
    r7.check_log(MEAS_LOG, 85, "meas")


def test_log_at_another_temperature_fails():
    with pytest.raises(r7.BenchError, match="not at"):
        r7.check_log(TRIM_LOG, 85, "trim")
    with pytest.raises(r7.BenchError, match="not at"):
        r7.check_log(MEAS_LOG + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 85, "meas")
    with pytest.raises(r7.BenchError):
        r7.check_log("no analysis\n", 85, "meas")


def test_log_with_a_dead_cosimulation_fails():
    text = TRIM_LOG + "Instance: atrim   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.\n"
    with pytest.raises(r7.BenchError, match="mismatched"):
        r7.check_log(text, -40, "trim")


def test_decks_share_the_circuit_and_set_their_temperatures():
    trim = r7.trim_deck("h.spice", "n.spice", "-40")
    meas = r7.meas_deck("h.spice", "n.spice", "85", "-40", BITS)
    for deck in (trim, meas):
        assert f".include {r7.CIRCUIT}" in deck
        assert deck.index(".include h.spice") < deck.index(".include n.spice") < deck.index(f".include {r7.CIRCUIT}")
    assert re.search(r"(?m)^set temp = -40$", trim)
    assert re.search(r"(?m)^set temp = 85$", meas)
    assert "d_cosim" in trim and "d_cosim" not in meas


def test_measurement_deck_holds_the_trimmed_bits():
    meas = r7.meas_deck("h.spice", "n.spice", "85", "-40", BITS)
    held = dict(re.findall(r"(?m)^vh(\d) l\1 0 (\S+)$", meas))
    assert held == {"4": "{vdd}", "3": "0", "2": "0", "1": "{vdd}", "0": "{vdd}"}
    assert re.search(r"(?m)^vcal l_cal 0 0$", meas)
    assert "(19)" in meas


def test_trim_deck_reads_every_bit_of_the_logic():
    trim = r7.trim_deck("h.spice", "n.spice", "27")
    for bit in r7.BITS:
        assert f"let b{bit} = c{bit}[n] gt 0.9" in trim
        assert f'echo "code_bit{bit} = $&b{bit}"' in trim
    assert "[l_rdy l_cal l4 l3 l2 l1 l0] tolevels" in trim


def test_trim_deck_names_the_logic_in_lower_case():
    # ngspice lowers the case of d_cosim arguments, so an absolute path with capitals is not found
    trim = r7.trim_deck("h.spice", "n.spice", "27")
    arguments = re.search(r'sim_args=\["([^"]+)"\]', trim).group(1)
    assert arguments == arguments.lower() and not os.path.isabs(arguments)
