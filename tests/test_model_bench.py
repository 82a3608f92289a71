import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import bench
import extract
import records


def test_parallel_deck_as_before():
    deck = bench.pump_deck("header.spice", "cells.spice", 2, 0.95)
    assert ".param isc=0.001 voc=3.94 vbat_v=4.2" in deck
    assert "xpump vsa vbat_ip phase park on on on on on off off off on on on on rst_n vdd 0 rcp_pump" in deck
    assert "pulse(0 {vdd} 3e-06 1n 1n 99n 200n)" in deck and "{vdd} 2.9e-06 {vdd} 2.901e-06 0)" in deck
    assert "meas tran ibat avg i(vbatoc) from=4.6e-06 to=6.6e-06" in deck and ".ic" not in deck


def test_serial_deck_at_the_row_with_its_chain_started():
    deck = bench.pump_deck("header.spice", "cells.spice", 5, 0.95)
    isc, voc, vbat = extract.deck_conditions(os.path.join(bench.ROOT, "bench", "pump_sm.sp"))
    assert f".param isc={isc} voc={voc} vbat_v={vbat}" in deck
    assert "park on off off off on on on on off off off on rst_n" in deck
    # vsa 0.18 V above |Vtp|, each of the four cells adding a quarter of vbat - vsa
    assert ".ic v(vsa)=1.130 v(xpump.vout0)=1.897 v(xpump.vout1)=2.665 v(xpump.vout2)=3.433" in deck
    assert "pulse(0 {vdd} 1.5e-06 " in deck and "from=1.2e-05 to=1.4e-05" in deck


def test_serial_parallel_deck():
    deck = bench.pump_deck("header.spice", "cells.spice", 3, 0.95)
    assert ".param isc=0.0005 voc=2.94 vbat_v=4.2" in deck
    assert "park on off on off on on off on off on off on rst_n" in deck and ".ic" not in deck


def test_crossing_figure_from_its_run_or_the_record(tmp_path):
    place = tmp_path / "spec" / "x_voc13_b42" / "tt"
    place.mkdir(parents=True)
    (place / "post.log").write_text("mode_gain = 5\nibat_ua = 36.1\n")
    assert records.transistor_figure("x_voc13_b42", "tt", str(tmp_path)) == (36.1, str(place / "post.log"))
    assert records.transistor_figure("x_voc13_b275", "tt", str(tmp_path)) == (37.9, "doc/design_review.rst")
    assert records.transistor_figure("x_voc13_b275", "ss_cold", str(tmp_path))[0] == 24.0
    assert records.transistor_figure("x_voc13_b275", "ff_hot", str(tmp_path)) == (None, "no run")
    (place / "post.log").write_text("ibat_ua = 3x6.1\n")
    with pytest.raises(extract.ExtractError):
        records.transistor_figure("x_voc13_b42", "tt", str(tmp_path))
