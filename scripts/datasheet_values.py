"""The figures of one signoff run, gathered into one table for the datasheet and the README."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro_figures  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasureError  # noqa: E402

FIELDS = ("source", "bench", "run", "name", "value", "unit")
CONFIGS = ("menbias", "menbias_buffer")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")
LOGS = ("run.log", "post.log", "command.log")
CHARGE_WINDOW_S = 3e-6
SLEEP_GAPS_S = (5e-6, 1e-4, 1e-2)


def figure_lines(text):
    """Every "name = number" line of a bench's log, in order."""
    return [(match.group(1), float(match.group(2))) for line in text.splitlines()
            if (match := FIGURE_LINE.fullmatch(line))]


def read_rows(path):
    """The rows of a signoff values.csv: name, where, value and unit."""
    try:
        with open(path, newline="") as source:
            reader = csv.DictReader(source)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise MeasureError(f"{path}: not a table of row, where, value and unit")
            rows = []
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: row {record['row']} has value {record['value']!r}") from None
                rows.append((record["row"], record["where"], value, record["unit"] or ""))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path}: no row")
    return rows


def run_folders(spec):
    """Each run folder of a spec folder, as (bench, run, folder)."""
    return [(bench.name, run.name, run) for bench in sorted(Path(spec).iterdir()) if bench.is_dir()
            for run in sorted(bench.iterdir()) if run.is_dir()]


def bench_figures(source, spec):
    records = []
    for bench, run, folder in run_folders(spec):
        for log in LOGS:
            path = folder / log
            if path.exists():
                records += [(source, bench, run, name, value, "")
                            for name, value in figure_lines(path.read_text(errors="replace"))]
    return records


def wake_derived(table):
    """en to ref_ok in us, vref's peak in V and the supply charge of the first 3 us in nC, per wake."""
    time = waveforms.column(table, "time")
    logic_high = float(np.max(waveforms.column(table, "v(en)")))
    ref_ok = waveforms.column(table, "v(xdut.ref_ok)")
    vref = waveforms.column(table, "v(xdut.xanalog.vref)")
    supply = -(waveforms.column(table, "i(vdda)") + waveforms.column(table, "i(vddd)"))
    figures = []
    for enable, end in macro_figures.wake_windows(table):
        inside = (time >= enable) & (time <= end)
        if time[inside][-1] < enable + CHARGE_WINDOW_S:
            raise MeasureError(f"the wake at {enable * 1e6:.3f} us is shorter than {CHARGE_WINDOW_S * 1e6:g} us")
        first = (time >= enable) & (time <= enable + CHARGE_WINDOW_S)
        charge = waveforms.time_average(time[first], supply[first]) * (time[first][-1] - time[first][0])
        ok = waveforms.rising_crossing(time[inside], ref_ok[inside], 0.5 * logic_high)
        figures += [("en_to_ref_ok_us", (ok - enable) * 1e6), ("vref_peak_v", float(np.max(vref[inside]))),
                    ("wake_charge_nc", charge * 1e9)]
    return figures


def step_undershoot_mv(table):
    """How far the line falls below its new level after the falling input step, in mV."""
    time = waveforms.column(table, "time")
    line = waveforms.column(table, "v(line)")
    source = waveforms.column(table, "v(src)")
    low, high = float(np.min(source)), float(np.max(source))
    if high - low <= 0:
        raise MeasureError("the step source does not step")
    _, falls = waveforms.crossings(time, source, 0.5 * (low + high))
    if not falls:
        raise MeasureError("the step source never falls")
    after = time >= falls[0]
    settled = waveforms.final_value(time[after], line[after])
    return max(0.0, (settled - float(np.min(line[after]))) * 1e3)


def sleep_figures(table):
    """The average current when sleeping through each of a few gaps, awake, and the model's wake charge."""
    gap, sleep, awake = macro_figures.sleep_curves(table)
    figures = [("awake_ua", float(awake[0]))]
    for at in SLEEP_GAPS_S:
        found = np.nonzero(np.isclose(gap, at, rtol=1e-3))[0]
        if not found.size:
            raise MeasureError(f"no gap of {at:g} s in the sleep curve")
        figures.append((f"sleep_{at:g}s_ua", float(sleep[found[0]])))
    shortest = int(np.argmin(gap))
    figures.append(("wake_charge_nc", float(sleep[shortest] * gap[shortest] * 1e3)))
    return figures


def collect(commit, signoff_dir, extra_dir, extra_commit=None):
    """Rows and printed figures of the run, derived figures from its waveforms, and the extra sweeps."""
    records = [("meta", "", "", "generator", "scripts/datasheet.py collect", ""), ("meta", "", "", "commit", commit, ""),
               ("meta", "", "", "extra_commit", extra_commit or commit, "")]
    for config in CONFIGS:
        spec = Path(signoff_dir) / config / "spec"
        records += [("row", config, where, name, value, unit)
                    for name, where, value, unit in read_rows(spec / "values.csv")]
        records += bench_figures("figure", spec)

    spec = Path(signoff_dir) / "menbias" / "spec"
    for run in ("tt", "ss_cold", "ff_hot"):
        wake = waveforms.read_table(spec / "wake" / f"{run}_vcol_1.5" / "wake.dat")
        records += [("derived", "wake", f"{run}_vcol_1.5", name, value, "") for name, value in wake_derived(wake)]
        step = waveforms.read_table(spec / "step" / run / "step.dat")
        records.append(("derived", "step", run, "undershoot_mv", step_undershoot_mv(step), ""))

    for bench in sorted(Path(extra_dir).iterdir()):
        if bench.is_dir() and (bench / "spec").is_dir():
            records += bench_figures("extra", bench / "spec")
    sleep = waveforms.read_table(Path(extra_dir) / "sleep.dat")
    records += [("derived", "sleep", "tt", name, value, "") for name, value in sleep_figures(sleep)]
    return records


def write(records, path):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(FIELDS)
        for record in records:
            value = record[4]
            writer.writerow(record[:4] + (value if isinstance(value, str) else f"{value:.6g}",) + record[5:])


class Values:
    """The gathered table, with the selections that the datasheet makes."""

    def __init__(self, path):
        try:
            with open(path, newline="") as source:
                reader = csv.DictReader(source)
                if tuple(reader.fieldnames or ()) != FIELDS:
                    raise MeasureError(f"{path}: the columns are not {', '.join(FIELDS)}")
                self.records = list(reader)
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
        commits = [record["value"] for record in self.records if record["source"] == "meta"
                   and record["name"] == "commit"]
        if len(commits) != 1:
            raise MeasureError(f"{path}: {len(commits)} commits named, not one")
        self.commit = commits[0]
        extra = [record["value"] for record in self.records if record["source"] == "meta"
                 and record["name"] == "extra_commit"]
        self.extra_commit = extra[0] if extra else self.commit

    def select(self, source, bench, name, run=None, corner=None):
        values = []
        for record in self.records:
            if (record["source"], record["bench"], record["name"]) != (source, bench, name):
                continue
            where = record["run"]
            if corner is not None and not (where == corner or (where.startswith(corner)
                                                                and where[len(corner)] in "_ ,")):
                continue
            if run is not None and run not in where:
                continue
            try:
                values.append(float(record["value"]))
            except ValueError:
                raise MeasureError(f"{source} {bench}.{name} at {where} has value {record['value']!r}") from None
        if not values:
            place = " ".join(part for part in (corner, run) if part)
            raise MeasureError(f"no {source} {bench}.{name}" + (f" at {place}" if place else ""))
        return values

    def row(self, name, corner=None, config="menbias", run=None):
        return self.select("row", config, name, run, corner)

    def row_places(self, name, config="menbias"):
        return [(record["run"], float(record["value"])) for record in self.records
                if (record["source"], record["bench"], record["name"]) == ("row", config, name)]

    def figure(self, bench, name, corner=None, run=None):
        return self.select("figure", bench, name, run, corner)

    def extra(self, bench, name, corner=None, run=None):
        return self.select("extra", bench, name, run, corner)

    def derived(self, bench, name, corner=None):
        return self.select("derived", bench, name, None, corner)
