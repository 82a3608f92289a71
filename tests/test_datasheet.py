import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import datasheet

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def case(name):
    return os.path.join(CASES, name)


def demo_run(folder, values="datasheet_values.csv"):
    spec = folder / "datasheet_demo" / "spec"
    (spec / "pump_pm" / "tt").mkdir(parents=True)
    shutil.copy(case(values), spec / "values.csv")
    shutil.copy(case("datasheet_table.md"), spec / "table.md")
    shutil.copy(case("whole_spm.txt"), spec / "pump_pm" / "tt" / "whole.txt")
    shutil.copy(case("whole_pm_post.log"), spec / "pump_pm" / "tt" / "post.log")
    return folder


def demo_crossings(folder, log="whole_x13_post.log"):
    place = folder / "spec" / "x_voc13_b275" / "tt"
    place.mkdir(parents=True)
    shutil.copy(case(log), place / "post.log")
    return folder


def test_values_known_answer():
    values = datasheet.read_values(case("datasheet_values.csv"), CORNERS)
    assert [value for _, value, _, _ in values["pm_current"]["ss_cold"]] == [422.1]
    assert set(values["pm_current"]) == set(CORNERS)
    assert [where for where, _, _, _ in values["charge_stop_mismatch"]["tt"]] == [
        "tt sample 1", "tt sample 2", "tt sample 3"]
    text = datasheet.figure_text(values["charge_stop_mismatch"]["tt"], samples=3)
    assert text == "4.204 to 4.235 (3 samples)"


def test_values_garbled_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.read_values(case("datasheet_garbled.csv"), CORNERS)
    for text in ("row,where,value\npm_current,tt,1\n", "row,where,value,unit,netlist\n",
                 "row,where,value,unit,netlist\npm_current,slow,1,uA,configured\n",
                 "row,where,value,unit,netlist\npm_current,tt,nan,uA,configured\n"):
        path = tmp_path / "values.csv"
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_values(str(path), CORNERS)


def test_values_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(str(tmp_path / "values.csv"), CORNERS)


def test_config_and_pending():
    config = datasheet.read_config(case("datasheet_demo.toml"))
    pending = datasheet.read_pending(case("datasheet_pending"))
    by_name = {row["name"]: row for row in config["rows"]}
    assert by_name["charge_stop_mismatch"]["corners"] == ["tt"]
    assert by_name["controller_current"]["corners"] == ["tt"]
    assert datasheet.is_pending(pending, "datasheet_demo", "controller_current")
    assert not datasheet.is_pending(pending, "datasheet_demo", "pm_current")
    assert not datasheet.is_pending(pending, "other", "controller_current")


def test_row_table(tmp_path):
    run = demo_run(tmp_path)
    config = datasheet.read_config(case("datasheet_demo.toml"))
    pending = datasheet.read_pending(case("datasheet_pending"))
    corners, rows = datasheet.row_table(config, str(run), pending, False)
    assert corners == CORNERS
    rows = {row[0]: row for row in rows}
    assert rows["pm_current"][2:7] == ["at least 300", "uA", "418.1", "422.1", "413.9"]
    assert rows["pm_current"][7:] == ["schematic, extracted rcp_cell", "met"]
    assert rows["controller_current"][4:7] == ["14.6", "", ""]
    assert rows["controller_current"][8].startswith("not met, pending")
    assert rows["charge_stop_mismatch"][7] == "schematic"
    assert rows["efficiency"][4] == "no figure"
    assert rows["efficiency"][7].startswith("model")


def test_row_table_without_its_row_fails(tmp_path):
    run = demo_run(tmp_path)
    table = run / "datasheet_demo" / "spec" / "table.md"
    table.write_text("".join(line for line in open(case("datasheet_table.md")) if "mismatch" not in line))
    config = datasheet.read_config(case("datasheet_demo.toml"))
    with pytest.raises(datasheet.DatasheetError, match="charge_stop_mismatch"):
        datasheet.row_table(config, str(run), [], False)
    rows = dict((row[0], row) for row in datasheet.row_table(config, str(run), [], True)[1])
    assert rows["charge_stop_mismatch"][-1] == "not in this run"


def test_records_known_answer():
    records = datasheet.read_records(case("records_small.txt"))
    assert len(records) == 12
    assert records[1]["mode_gain"] == 5 and records[1]["ratio"] == pytest.approx(0.32)
    assert records[-1]["ibat_ua"] == pytest.approx(420.3)


def test_records_failed_or_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="failed"):
        datasheet.read_records(case("records_failed.txt"))
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_records(str(tmp_path / "records.txt"))
    path = tmp_path / "records.txt"
    path.write_text(open(case("records_small.txt")).read().replace(" 5 61.4 ", " 4 61.4 "))
    with pytest.raises(datasheet.DatasheetError, match="no mode"):
        datasheet.read_records(str(path))


def test_ratio_known_answer():
    rows = datasheet.read_ratio(case("ratio_small.txt"))
    assert len(rows) == 20
    assert datasheet.panels(rows) == [(1.0, 4.2), (0.25, 2.75)]
    forced = [row for row in rows if row["forced"] == 2 and row["isc_ma"] == 1.0]
    assert [row["ibat_ua"] for row in forced] == [0.0, 301.7, 420.3]
    chosen = [row for row in rows if row["forced"] == 0 and row["vbat_v"] == 2.75]
    assert [int(row["mode_gain"]) for row in chosen] == [5, 2]
    assert chosen[0]["ratio"] == pytest.approx(0.378)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("isc_ma vbat_v", "isc vbat_v"), "header"),
    (lambda text: text + "1 4.2 1.68 0.320 3 5 70.3 331.2 1.01 50.1\n", "forced"),
    (lambda text: text.replace("1 4.2 2.94 0.560 0 3 181.5", "1 4.2 2.94 0.660 0 3 181.5"), "Voc / Vbat"),
    (lambda text: text.replace("1 4.2 2.94 0.560 0 3 181.5", "1 4.2 2.94 0.560 0 4 181.5"), "gain 4"),
    (lambda text: text.replace("1 4.2 2.94 0.560 0 3 181.5", "1 4.2 2.94 0.560 0 3 nan"), "not finite"),
    (lambda text: text.replace("1 4.2 2.94 0.560 0 3 181.5", "1 4.2 2.94 0.560 0 3 18x1.5"), "unparsed"),
    (lambda text: text.replace("1 4.2 2.94 0.560 0 3 181.5 776 1.76 70.2", "1 4.2 2.94 0.560 0 failed: vvp exited with 1"), "failed"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("0.25 2.75 1.3 0.378 3 ")
                            and not line.startswith("0.25 2.75 2.5 0.727 3 ")) + "\n", "gain 3 forced"),
])
def test_ratio_garbled_fails(tmp_path, change, message):
    path = tmp_path / "ratio.txt"
    path.write_text(change(open(case("ratio_small.txt")).read()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_ratio(str(path))


def test_whole_points(tmp_path):
    run = demo_run(tmp_path / "run")
    config = datasheet.read_config(case("datasheet_demo.toml"))
    points = datasheet.whole_points(config, str(run), str(tmp_path / "absent"))
    assert [point["bench"] for point in points] == ["pump_pm"]
    assert points[0]["ratio"] == pytest.approx(0.8 * 3.94 / 4.2)
    assert (points[0]["isc_ma"], points[0]["vbat_v"], points[0]["ibat_ua"], points[0]["eff_pct"]) == (1.0, 4.2, 418.1, 76.02)

    # a crossing that was run joins, on its own deck's conditions
    crossings = demo_crossings(tmp_path / "crossings")
    points = datasheet.whole_points(config, str(run), str(crossings))
    crossing = points[-1]
    assert crossing["bench"] == "x_voc13_b275" and crossing["mode_gain"] == 5
    assert (crossing["isc_ma"], crossing["voc_v"], crossing["vbat_v"]) == (0.25, 1.3, 2.75)


def test_whole_points_garbled_or_missing_fails(tmp_path):
    run = demo_run(tmp_path / "run")
    config = datasheet.read_config(case("datasheet_demo.toml"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.whole_points(config, str(run), str(demo_crossings(tmp_path / "crossings", "whole_garbled_post.log")))
    (run / "datasheet_demo" / "spec" / "pump_pm" / "tt" / "post.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.whole_points(config, str(run), str(tmp_path / "absent"))
    assert datasheet.whole_points(config, str(run), str(tmp_path / "absent"), partial=True) == []


def test_ratio_plot_point_off_its_panels_fails(tmp_path):
    rows = datasheet.read_ratio(case("ratio_small.txt"))
    point = {"bench": "x", "isc_ma": 0.5, "vbat_v": 4.2, "voc_v": 2.94, "ratio": 0.56, "mode_gain": 3,
             "ibat_ua": 133.8, "eff_pct": 70.0}
    with pytest.raises(datasheet.DatasheetError, match="no panel"):
        datasheet.plot_ratio(str(tmp_path / "ratio.png"), rows, [point], "test")


def test_generator_writes_rows_and_plots(tmp_path):
    pytest.importorskip("matplotlib")
    run = demo_run(tmp_path / "run")
    out = tmp_path / "doc"
    status = datasheet.main(["datasheet.py", str(run), "--records", case("records_small.txt"),
                             "--ratio", case("ratio_small.txt"), "--crossings", str(demo_crossings(tmp_path / "crossings")),
                             "--config", case("datasheet_demo.toml"), "--pending", case("datasheet_pending"),
                             "--out", str(out)])
    assert status == 0
    rows = (out / "datasheet_rows.rst").read_text()
    assert rows.startswith(f".. generated by doc/datasheet.py from {run}")
    assert "4.204 to 4.235 (3 samples)" in rows
    for name in ("datasheet_sequence.png", "datasheet_ratio.png", "datasheet_modes.png"):
        assert (out / name).stat().st_size > 1000


def test_generator_without_records_fails(tmp_path, capsys):
    run = demo_run(tmp_path / "run")
    status = datasheet.main(["datasheet.py", str(run), "--records", str(tmp_path / "absent.txt"),
                             "--ratio", case("ratio_small.txt"), "--config", case("datasheet_demo.toml"),
                             "--out", str(tmp_path / "doc")])
    assert status == 1
    assert "absent.txt" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_generator_without_ratio_table_fails(tmp_path, capsys):
    run = demo_run(tmp_path / "run")
    status = datasheet.main(["datasheet.py", str(run), "--records", case("records_small.txt"),
                             "--ratio", str(tmp_path / "absent.txt"), "--config", case("datasheet_demo.toml"),
                             "--out", str(tmp_path / "doc")])
    assert status == 1
    assert "absent.txt" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_efficiency_only_where_the_pump_charges():
    assert datasheet.pumping_efficiency({"ibat_ua": 400.0, "eff_pct": 76.5}) == 76.5
    for row in ({"ibat_ua": 0.02, "eff_pct": 80000.0}, {"ibat_ua": -1.0, "eff_pct": 50.0},
                {"ibat_ua": 10.0, "eff_pct": -5.0}):
        assert math.isnan(datasheet.pumping_efficiency(row))
