import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402


def case(name):
    return str(CASES / name)


def test_setup_worse():
    report = figures.load_metrics(case("report_setup_worse.json"))
    assert figures.worst_slack(report) == pytest.approx(-0.25, abs=1e-9)


def test_hold_worse():
    report = figures.load_metrics(case("report_hold_worse.json"))
    assert figures.worst_slack(report) == pytest.approx(0.125, abs=1e-9)


@pytest.mark.parametrize("name", ["report_no_hold.json", "report_text_slack.json",
                                  "report_cut.json", "report_missing.json"])
def test_bad_report(name):
    with pytest.raises(figures.FigureError):
        figures.worst_slack(figures.load_metrics(case(name)))


def test_route_violations():
    route = figures.load_metrics(case("route.json"))
    assert figures.route_violations(route) == 5


@pytest.mark.parametrize("name", ["route_no_antenna.json", "route_negative.json"])
def test_bad_route(name):
    with pytest.raises(figures.FigureError):
        figures.route_violations(figures.load_metrics(case(name)))


def test_unrouted():
    assert figures.unrouted_nets(Path(case("final.log")).read_text()) == 4


@pytest.mark.parametrize("name", ["final_no_count.log", "final_garbled.log", "final_twice.log"])
def test_bad_unrouted(name):
    with pytest.raises(figures.FigureError):
        figures.unrouted_nets(Path(case(name)).read_text())


def test_pin_markers():
    assert figures.pin_markers(case("pin_label.lyrdb")) == 4


def test_pin_markers_clean():
    assert figures.pin_markers(case("pin_label_clean.lyrdb")) == 0


@pytest.mark.parametrize("name", ["pin_label_cut.lyrdb", "pin_label_other_cell.lyrdb",
                                  "pin_label_no_items.lyrdb", "pin_label_bad_multiplicity.lyrdb",
                                  "pin_label_missing.lyrdb", "final.log", "route.json"])
def test_bad_pin_report(name):
    with pytest.raises(figures.FigureError):
        figures.pin_markers(case(name))


def run(*names):
    command = [sys.executable, str(ROOT / "flow" / "figures.py"), *(case(name) for name in names)]
    return subprocess.run(command, capture_output=True, text=True)


def test_printed_figures():
    result = run("report_setup_worse.json", "route.json", "final.log", "pin_label.lyrdb")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["slack_ns"]) == pytest.approx(-0.25, abs=1e-4)
    assert float(lines["setup_slack_ns"]) == pytest.approx(-0.25, abs=1e-4)
    assert float(lines["hold_slack_ns"]) == pytest.approx(0.5, abs=1e-4)
    assert lines["pin_markers"] == "4"
    assert lines["violations"] == "13"


def test_printed_clean_pins():
    result = run("report_hold_worse.json", "route.json", "final.log", "pin_label_clean.lyrdb")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["slack_ns"]) == pytest.approx(0.125, abs=1e-4)
    assert float(lines["hold_slack_ns"]) == pytest.approx(0.125, abs=1e-4)
    assert float(lines["setup_slack_ns"]) > float(lines["hold_slack_ns"])
    assert lines["pin_markers"] == "0"
    assert lines["violations"] == "9"


@pytest.mark.parametrize("names", [
    ("report_no_hold.json", "route.json", "final.log", "pin_label.lyrdb"),
    ("report_hold_worse.json", "route_no_antenna.json", "final.log", "pin_label.lyrdb"),
    ("report_hold_worse.json", "route.json", "final_no_count.log", "pin_label.lyrdb"),
    ("report_hold_worse.json", "route.json", "final_missing.log", "pin_label.lyrdb"),
    ("report_hold_worse.json", "route.json", "final.log", "pin_label_cut.lyrdb"),
    ("report_hold_worse.json", "route.json", "final.log", "pin_label_missing.lyrdb"),
    ("report_hold_worse.json", "route.json", "final.log"),
])
def test_printed_nothing_on_bad_input(names):
    result = run(*names)
    assert result.returncode != 0
    assert result.stdout == ""
