import sys
from pathlib import Path

import numpy as np
import pytest

import tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import datasheet_values  # noqa: E402
from waveforms import MeasureError  # noqa: E402


# the committed documents

def test_datasheet_is_the_render_of_the_committed_values():
    values = datasheet_values.Values(ROOT / "doc" / "datasheet_values.csv")
    expected = datasheet.render_datasheet(values, datasheet.TEMPLATE.read_text())
    assert (ROOT / "doc" / "datasheet.md").read_text() == expected


def test_readme_results_are_the_render_of_the_committed_values():
    values = datasheet_values.Values(ROOT / "doc" / "datasheet_values.csv")
    readme = (ROOT / "README.md").read_text()
    assert readme == datasheet.render_readme(values, readme)


# gathering

def test_figure_lines():
    text = "noise\nline_db_1k = 47.5\n  trip_v =1.5e+00 \nnote = fast\nx = 1 at= 2\niq_ua = -3.25E-1\n"
    assert datasheet_values.figure_lines(text) == [("line_db_1k", 47.5), ("trip_v", 1.5), ("iq_ua", -0.325)]


def test_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwake,tt vcol=0.5,1.25,us,schematic\nipd,ff_hot,0.042,uA,x\n")
    assert datasheet_values.read_rows(path) == [("wake", "tt vcol=0.5", 1.25, "us"), ("ipd", "ff_hot", 0.042, "uA")]


@pytest.mark.parametrize("text", ["row,where,value,unit\nwake,tt,fast,us\n", "name,value\nwake,1\n",
                                  "row,where,value,unit\n"])
def test_bad_rows(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        datasheet_values.read_rows(path)


def test_missing_rows(tmp_path):
    with pytest.raises(MeasureError):
        datasheet_values.read_rows(tmp_path / "values.csv")


def test_wake_derived():
    table = tables.wake_table([1.0e-6] * 8, 1.1e-6, 2.0e-6)
    table["v(xdut.xanalog.vref)"] = np.where(table["time"] > 0.7e-6, 1.0, 0.0) + np.where(
        (table["time"] > 0.7e-6) & (table["time"] < 0.9e-6), 0.4, 0.0)
    figures = dict(datasheet_values.wake_derived(table))
    assert figures["en_to_ref_ok_us"] == pytest.approx(0.3, abs=2e-3)
    assert figures["vref_peak_v"] == pytest.approx(1.4)
    assert figures["wake_charge_nc"] == pytest.approx(0.453, rel=1e-3)


def test_wake_derived_short_wake():
    table = tables.wake_table([1.0e-6] * 8, 1.1e-6, 2.0e-6, stop=3e-6)
    with pytest.raises(MeasureError):
        datasheet_values.wake_derived(table)


def step_table(dip):
    time = np.arange(0, 4e-6, 1e-9)
    source = np.where((time >= 1e-6) & (time < 2e-6), 1.1, 0.9)
    line = source + np.where(time >= 2e-6, -dip * np.exp(-(time - 2e-6) / 50e-9) * (time - 2e-6) / 50e-9, 0.0)
    return {"time": time, "v(src)": source, "v(line)": line}


@pytest.mark.parametrize("dip", [0.02, 0.04])
def test_step_undershoot(dip):
    # peak of x exp(-x) is 1/e
    assert datasheet_values.step_undershoot_mv(step_table(dip)) == pytest.approx(1e3 * dip / np.e, rel=1e-3)


def test_step_undershoot_no_step():
    table = step_table(0.02)
    table["v(src)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(MeasureError):
        datasheet_values.step_undershoot_mv(table)


def test_sleep_figures():
    gap = np.array([5e-6, 1e-5, 1e-4, 1e-3, 1e-2])
    table = {"gap_s": gap, "sleep_ua": 0.05 + 0.44e-9 / gap * 1e6, "awake_ua": np.full_like(gap, 170.0)}
    figures = dict(datasheet_values.sleep_figures(table))
    assert figures["awake_ua"] == pytest.approx(170.0)
    assert figures["sleep_0.0001s_ua"] == pytest.approx(4.45)
    assert figures["sleep_0.01s_ua"] == pytest.approx(0.094)
    assert figures["wake_charge_nc"] == pytest.approx(0.44, rel=1e-3)


def test_sleep_figures_missing_gap():
    gap = np.array([5e-6, 1e-5])
    table = {"gap_s": gap, "sleep_ua": np.ones(2), "awake_ua": np.ones(2)}
    with pytest.raises(MeasureError):
        datasheet_values.sleep_figures(table)


# selecting and writing

def values_file(tmp_path, lines, commit=True):
    path = tmp_path / "values.csv"
    head = ["source,bench,run,name,value,unit"] + (["meta,,,commit,abc1234def,"] if commit else [])
    path.write_text("\n".join(head + lines) + "\n")
    return datasheet_values.Values(path)


def test_select_by_corner(tmp_path):
    values = values_file(tmp_path, ["row,menbias,tt vcol=0.5,wake,1.2,us", "row,menbias,ss_cold vcol=0.5,wake,1.4,us",
                                    "row,menbias,tt vcol=1.5,wake,1.3,us", "figure,supply,ff_hot_edge_1e-06,m,8,",
                                    "figure,supply,ff_hot_edge_1e-08,m,30,"])
    assert values.row("wake", "tt") == [1.2, 1.3]
    assert values.row("wake") == [1.2, 1.4, 1.3]
    assert values.figure("supply", "m", run="edge_1e-08") == [30.0]
    assert values.commit == "abc1234def"
    with pytest.raises(MeasureError):
        values.row("wake", "ff_hot")


def test_values_without_commit(tmp_path):
    with pytest.raises(MeasureError):
        values_file(tmp_path, ["row,menbias,tt,wake,1.2,us"], commit=False)


def test_values_garbled(tmp_path):
    values = values_file(tmp_path, ["row,menbias,tt,wake,slow,us"])
    with pytest.raises(MeasureError):
        values.row("wake")


@pytest.mark.parametrize("order", [(1.4, 1.2), (1.2, 1.4)])
def test_characteristic_either_order(tmp_path, order):
    values = values_file(tmp_path, [f"row,menbias,ss_cold,wake,{order[0]},us", f"row,menbias,ff_hot,wake,{order[1]},us",
                                    "row,menbias,tt,wake,1.3,us"])
    assert datasheet.characteristic(values, "wake", 2) == ("1.20", "1.30", "1.40")


@pytest.mark.parametrize("order", [(9.0, 3.0), (3.0, 9.0)])
def test_worst_either_order(tmp_path, order):
    values = values_file(tmp_path, [f"row,menbias,tt,a,{order[0]},x", f"row,menbias,ff_hot,a,{order[1]},x"])
    assert datasheet.worst_text(values, "menbias", {"name": "a", "max": 10}) == (
        "9", "tt" if order[0] == 9.0 else "ff_hot")
    assert datasheet.worst_text(values, "menbias", {"name": "a", "min": 1}) == (
        "3", "ff_hot" if order[0] == 9.0 else "tt")


def test_write_and_read(tmp_path):
    path = tmp_path / "values.csv"
    datasheet_values.write([("meta", "", "", "commit", "abc", ""), ("row", "menbias", "tt", "iq", 168.61234, "uA")], path)
    values = datasheet_values.Values(path)
    assert values.row("iq") == [168.612]


def test_template_field_missing(tmp_path):
    values = values_file(tmp_path, [])
    with pytest.raises(MeasureError):
        "{nothing}".format_map(datasheet.Numbers({}))
    with pytest.raises(MeasureError):
        datasheet.numbers(values)


def test_readme_without_results_section(tmp_path):
    values = values_file(tmp_path, [])
    with pytest.raises(MeasureError):
        datasheet.render_readme(values, "# menbias\n")
