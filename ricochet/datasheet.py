"""Datasheet of the macro"""

import argparse
import csv
import dataclasses
import datetime
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = {"ricochet": "signoff/ricochet.toml", "refcore": "signoff/refcore.toml"}
TEMPLATE = "doc/datasheet.in.md"
OUTPUT = "doc/datasheet.md"
PLOTS = "doc/plots"
PENDING = "signoff/pending"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SOURCES = {"model": "model", "logic": "RTL and model", "flow": "routed gate netlist"}


class DatasheetError(Exception):
    pass


@dataclasses.dataclass
class Row:
    config: str
    name: str
    figure: str
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    about: str = ""
    corners: list = ()

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def key(self):
        return f"{self.config}:{self.name}"

    def margin(self, value):
        """Distance inside the limits, negative outside, as signoff judges a row."""
        margins = [value - self.min] if self.min is not None else []
        margins += [self.max - value] if self.max is not None else []
        return min(margins, default=0.0)

    def limit_text(self):
        if self.min is not None and self.max is not None:
            if self.min == -self.max:
                return f"+-{number(self.max)} {self.unit}".strip()
            return f"{number(self.min)} to {number(self.max)} {self.unit}".strip()
        if self.min is not None:
            return f"at least {number(self.min)} {self.unit}".strip()
        if self.max is not None:
            return f"at most {number(self.max)} {self.unit}".strip()
        return "reported"

    def signoff_limits(self):
        """The limit as signoff writes it in table.md."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) or "no limit"


@dataclasses.dataclass
class Figure:
    row: Row
    values: list
    source: str
    folder: str

    @property
    def worst(self):
        return min(self.values, key=lambda pair: self.row.margin(pair[0]))

    @property
    def met(self):
        return self.row.margin(self.worst[0]) >= 0

    @property
    def corners(self):
        return sorted({where.split()[0] for _, where in self.values})

    def status(self):
        if self.row.min is None and self.row.max is None:
            return "reported"
        word = "met" if self.met else "not met"
        return f"{word} (stretch)" if self.row.stretch else word

    def where_text(self):
        if self.row.min is None and self.row.max is None and len(self.values) > 1:
            return f"{len(self.values)} runs at {', '.join(self.corners)}"
        return self.worst[1]

    def result_text(self):
        numbers = [value for value, _ in self.values]
        if self.row.min is None and self.row.max is None and len(numbers) > 1:
            return f"{number(min(numbers))} to {number(max(numbers))} {self.row.unit}".strip()
        return f"{number(self.worst[0])} {self.row.unit}".strip()


@dataclasses.dataclass
class Run:
    folder: str
    config: str
    command: str
    date: str
    verdict: str = ""


def number(value):
    return f"{value:.5g}"


def read_toml(path):
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(name):
    """Rows, corners and benches of one configuration, with its included limits first."""
    path = CONFIGS[name]
    settings = read_toml(path)
    parts = [read_toml(settings["include"]), settings] if "include" in settings else [settings]
    rows, corners, benches = [], [], {}
    for part in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        benches |= {bench["name"]: bench for bench in part.get("bench", [])}
        for entry in part.get("spec", []):
            if "figure" not in entry:
                raise DatasheetError(f"{path}: row {entry.get('name')} has no figure")
            rows.append(Row(name, entry["name"], entry["figure"], entry.get("unit", ""), entry.get("min"),
                            entry.get("max"), entry.get("stretch", False), entry.get("about", ""),
                            entry.get("corners") or []))
    for row in rows:
        row.corners = row.corners or list(corners)
    return rows, corners, benches


def read_values(path, rows):
    """Every (value, where) of each row in a values.csv, keyed by row name."""
    known = {row.name: row for row in rows}
    found = {}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for line_number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields where {len(VALUES_HEADER)} are expected")
        name, where, text, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{path}:{line_number}: row {name!r} is not in {CONFIGS[rows[0].config]}")
        if unit != known[name].unit:
            raise DatasheetError(f"{path}:{line_number}: unit {unit!r} where row {name} has {known[name].unit!r}")
        if not where.strip():
            raise DatasheetError(f"{path}:{line_number}: the value has no corner")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: {text} is not finite")
        if netlist not in ("configured", "layout", "schematic"):
            raise DatasheetError(f"{path}:{line_number}: netlist {netlist!r} is none of configured, layout, schematic")
        found.setdefault(name, []).append((value, where, netlist))
    return found


def split_table_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path, rows):
    """Worst, where and status of each row in a table.md, matched to the rows in their order."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    if len(lines) < 2 or split_table_line(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not that of signoff's spec table")
    found = {}
    position = 0
    for line_number, line in enumerate(lines[2:], 3):
        cells = split_table_line(line)
        if not cells or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{line_number}: not a row of {len(TABLE_HEADER)} cells")
        label, limits, worst, unit, where, _, _, status = cells

        # rows may share their about text, so each line takes the next row that fits
        while position < len(rows) and (rows[position].about or rows[position].name) != label:
            position += 1
        if position == len(rows):
            raise DatasheetError(f"{path}:{line_number}: {label!r} is no row of {CONFIGS[rows[0].config]}, or is out of order")
        row = rows[position]
        position += 1
        if limits != row.signoff_limits() or unit != row.unit:
            raise DatasheetError(f"{path}:{line_number}: limit {limits!r} {unit!r} where row {row.name} has {row.signoff_limits()!r} {row.unit!r}")
        found[row.name] = (worst, where, status)
    return found


def extracted(folder, bench):
    """Whether the runs of a bench simulated an extracted cell, from the cells that signoff wrote for them."""
    bench_folder = os.path.join(folder, "spec", bench)
    names = sorted(os.listdir(bench_folder)) if os.path.isdir(bench_folder) else []
    if not names:
        raise DatasheetError(f"{bench_folder}: no run folders")
    result = set()
    for name in names:
        path = os.path.join(bench_folder, name, "cells.spice")
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            result.add(bool(re.search(r"(?m)^\* \S+, extracted by ", handle.read())))
    if not result:
        raise DatasheetError(f"{bench_folder}: no run has its cells.spice")
    if len(result) > 1:
        raise DatasheetError(f"{bench_folder}: some runs used an extracted cell and some did not")
    return result.pop()


def source_of(row, netlists, folder):
    if row.bench in SOURCES:
        return SOURCES[row.bench]
    if "layout" in netlists or extracted(folder, row.bench):
        return "extracted layout"
    return "schematic"


def read_figures(folder, rows):
    """Figures of every row that a signoff out folder holds, checked between values.csv and table.md."""
    spec = os.path.join(folder, "spec")
    values = read_values(os.path.join(spec, "values.csv"), rows)
    table = read_table(os.path.join(spec, "table.md"), rows)
    figures = {}
    for row in rows:
        if row.name not in values:
            if row.name in table and table[row.name][0]:
                raise DatasheetError(f"{spec}: table.md gives row {row.name} a figure that values.csv lacks")
            continue
        if row.name not in table:
            raise DatasheetError(f"{spec}: values.csv holds row {row.name} and table.md does not")
        figure = Figure(row, [(value, where) for value, where, _ in values[row.name]],
                        source_of(row, {netlist for _, _, netlist in values[row.name]}, folder), folder)

        # the two files of one run must agree
        worst, where, status = table[row.name]
        if worst != number(figure.worst[0]) or where != figure.worst[1]:
            raise DatasheetError(f"{spec}: row {row.name} is {worst} at {where} in table.md and "
                                 f"{number(figure.worst[0])} at {figure.worst[1]} in values.csv")
        expected = "measured" if row.min is None and row.max is None else "met" if figure.met else "missed"
        if status.split()[0] != expected:
            raise DatasheetError(f"{spec}: row {row.name} is {status!r} in table.md where its values give {expected!r}")
        figures[row.name] = figure
    return figures


def describe_run(folder, config):
    """The command and date of the run that filled an out folder."""
    report = os.path.join(folder, "report.json")
    values = os.path.join(folder, "spec", "values.csv")
    if os.path.isfile(report):
        try:
            with open(report) as handle:
                data = json.load(handle)
            name, verdict = data["name"], data["verdict"]
        except (ValueError, KeyError, TypeError):
            raise DatasheetError(f"{report}: not a signoff report") from None
        if name != config:
            raise DatasheetError(f"{report}: a run of {name}, where {CONFIGS[config]} is expected")
        return Run(folder, config, f"signoff run {CONFIGS[config]}", stamp(report), f"SIGNOFF {verdict}")

    # a signoff sim folder keeps no command, so the one who ran it may leave it in command.txt
    if not os.path.isfile(values):
        raise DatasheetError(f"{folder}: neither report.json nor spec/values.csv, so it is no signoff out folder")
    command_file = os.path.join(folder, "command.txt")
    if os.path.isfile(command_file):
        with open(command_file) as handle:
            command = handle.read().strip()
        if not command.startswith("signoff sim "):
            raise DatasheetError(f"{command_file}: {command!r} is not a signoff sim command")
    else:
        command = "signoff sim (command not recorded)"
    return Run(folder, config, command, stamp(values), "not a sign-off")


def stamp(path):
    moment = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def gather(folders, config, rows, not_run):
    """Figures of a configuration from its run folders; a row without one fails unless named as not run."""
    figures, runs = {}, []
    for folder in folders:
        if not os.path.isdir(folder):
            raise DatasheetError(f"{folder}: no such folder")
        run = describe_run(folder, config)
        found = read_figures(folder, rows)
        for name, figure in found.items():
            if name in figures:
                raise DatasheetError(f"row {config}:{name} has figures in both {figures[name].folder} and {folder}")
            figures[name] = figure
        runs.append((run, sorted({figure.row.bench for figure in found.values()})))
    for row in rows:
        if row.key in not_run and row.name in figures:
            raise DatasheetError(f"row {row.key} is named as not run, but {figures[row.name].folder} holds its figure")
    missing = [row.key for row in rows if row.name not in figures and row.key not in not_run]
    if missing:
        raise DatasheetError(f"no figure for {', '.join(missing)} in {', '.join(folders)}; "
                             "run their benches, or name them with --not-run CONFIG:ROW=REASON")
    return figures, runs


def read_pending(path=PENDING):
    """Reasons of the pending rows that name a check (NAME:CHECK:ITEM), keyed by that name."""
    rows = {}
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            fields = line.split(None, 1)
            if ":" in fields[0]:
                if len(fields) < 2:
                    raise DatasheetError(f"{path}: {fields[0]} has no reason")
                rows[fields[0]] = fields[1].strip()
    return rows


def read_ports(path="README.md"):
    """The port table of the README, as its lines."""
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read()
    section = re.search(r"(?ms)^## Ports\n(.*?)(?=^## )", text)
    table = [line for line in (section.group(1) if section else "").splitlines() if line.startswith("|")]
    if len(table) < 3 or not table[0].startswith("| Port |"):
        raise DatasheetError(f"{path}: no port table under '## Ports'")
    return "\n".join(table)


def parse_not_run(items):
    not_run = {}
    for item in items:
        key, _, reason = item.partition("=")
        if not reason.strip() or key.count(":") != 1:
            raise DatasheetError(f"--not-run {item!r}: write CONFIG:ROW=REASON, for example ricochet:dynamic_range=...")
        not_run[key] = reason.strip()
    return not_run


def spec_table(rows, figures, not_run):
    lines = ["| Row | Limit | Result | Where | Status | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        if row.key in not_run:
            lines.append(f"| {row.name} | {row.limit_text()} | not run | | not run: {not_run[row.key]} | |")
            continue
        figure = figures[row.name]
        lines.append(f"| {row.name} | {row.limit_text()} | {figure.result_text()} | {figure.where_text()} | "
                     f"{figure.status()} | {figure.source} |")
    return "\n".join(lines)


def other_corners(rows, figures):
    """Rows that the run measured at other corners than their own, grouped by the corners run and set."""
    groups = {}
    for row in rows:
        if row.name in figures and set(figures[row.name].corners) != set(row.corners):
            groups.setdefault((tuple(figures[row.name].corners), tuple(row.corners)), []).append(row.name)
    return [f"run at {words(run)} where the specification sets {words(wanted)}: {', '.join(names)}"
            for (run, wanted), names in groups.items()]


def words(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


@dataclasses.dataclass
class Plot:
    name: str
    row: str
    caption: str = ""


def run_folder(figures, row_name):
    """The run folder of a row's worst figure, as signoff names it."""
    figure = figures[row_name]
    bench = os.path.join(figure.folder, "spec", figure.row.bench)
    folder = os.path.join(bench, re.sub(r"[^\w.+-]", "_", figure.worst[1]))
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no run folder for the worst figure of {figure.row.name}")
    return folder


def log_figure(path, name):
    """One 'name = number' line of a run log."""
    try:
        with open(path) as handle:
            found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", handle.read())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines '{name} = number' where one is expected")
    try:
        return float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} = {found[0]} is not a number") from None


def read_wave(path, names):
    """Columns of a wrdata file with its names line, keyed by vector name."""
    from ricochet import wrdata

    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; the bench must be run with its wrdata line")
    try:
        header, data = wrdata.read(path, names=True)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    return {name: data[:, header.index(name)] for name in header}


def label(figure, corner_folder=None):
    """Bench, corner, source and date of a plot's run, for its title."""
    where = figure.worst[1] if corner_folder is None else corner_folder
    values = os.path.join(figure.folder, "spec", "values.csv")
    return f"{figure.row.bench} bench, {where}, {figure.source}, run of {stamp(values)[:10]}"


def new_axes(pyplot, title, subtitle):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.set_title(f"{title}\n{subtitle}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.tick_params(labelsize=8)
    return figure, axes


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"datasheet: wrote {shown_path(path)}")


def tc_runs(folder):
    """Capacitors, temperature sweeps and the per-code table of a tc run."""
    from benches import tc

    try:
        with open(os.path.join(folder, "tc.log")) as handle:
            caps = tc.read_caps(handle.read())
        sweeps = [tc.read_sweep(os.path.join(folder, f"run{run}.txt"), tc.TEMP_POINTS) for run in range(tc.COARSE)]
        table = np.loadtxt(os.path.join(folder, "tc_codes.txt"), skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    if table.shape != (tc.CODES, 5) or not np.array_equal(table[:, 0], np.arange(tc.CODES)):
        raise DatasheetError(f"{folder}/tc_codes.txt: not a row for each of the {tc.CODES} codes")
    return caps, sweeps, table


def plot_tc(pyplot, figures, folder):
    """V_REF over temperature for three codes, and the TC of every code."""
    from benches import tc
    from ricochet.measure import vref

    figure = figures["tc_low"]
    run = os.path.join(figure.folder, "spec", "tc", "tt")
    if not os.path.isdir(run):
        raise DatasheetError(f"{run}: no tc run at tt")
    caps, sweeps, table = tc_runs(run)
    lowest, highest = int(np.argmin(table[:, 3])), int(np.argmax(table[:, 3]))

    # V_REF of the lowest, mid and highest TC codes
    plot, axes = new_axes(pyplot, "V_REF over temperature", label(figure, "tt"))
    for code in (highest, tc.MID_CODE, lowest):
        coarse, fine = tc.runs_for_code(code)
        data = tc.code_columns(sweeps[coarse], sweeps[fine])
        levels = vref(data[:, 1], data[:, 2], data[:, 3], data[:, 4], *caps)
        axes.plot(data[:, 0], 1e3 * levels, marker="o", markersize=3,
                  label=f"code {code} (TRIMC {coarse}, TRIMF {code % tc.FINE}), {table[code, 3]:.4f} %/C")
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("V_REF (mV)", fontsize=8)
    axes.legend(fontsize=7)
    save(pyplot, plot, os.path.join(folder, "vref_temperature.png"))

    # TC against code with the trim range
    plot, axes = new_axes(pyplot, "TC of V_REF against trim code", label(figure, "tt"))
    axes.plot(table[:, 0], table[:, 3], marker=".", markersize=4, linewidth=0.8)
    for bar in (tc.TC_LOW, tc.TC_HIGH):
        axes.axhline(bar, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code = 8 TRIMC + TRIMF", fontsize=8)
    axes.set_ylabel("TC (%/C)", fontsize=8)
    save(pyplot, plot, os.path.join(folder, "tc_code.png"))


def falls(time, wave, path, name):
    """The instants at which a logic waveform falls through its middle."""
    half = (wave.max() + wave.min()) / 2
    falling = np.flatnonzero((wave[:-1] > half) & (wave[1:] <= half))
    if falling.size == 0:
        raise DatasheetError(f"{path}: {name} never falls")
    return time[falling]


def plot_dacstep(pyplot, figures, folder):
    """Error of each sampled node after the step with the worst figure, in the worst run and trim case."""
    figure = figures["dac_step"]
    run = run_folder(figures, "dac_step")

    # the deck runs the mid code at V_S = 0, then codes 0 and 127 at +50 mV, and names the worst step of each
    log = os.path.join(run, "run.log")
    cases = [(log_figure(log, f"err_uv_run{index}"), index, name, case) for index, (name, case) in
             enumerate([("dacstep_mid.txt", "mid code, V_S = 0"), ("dacstep_low.txt", "code 0, V_S = +50 mV"),
                        ("dacstep_top.txt", "code 127, V_S = +50 mV")])]
    _, index, name, case = max(cases)
    step = int(log_figure(log, f"step_run{index}"))
    path = os.path.join(run, name)
    nodes = ["v(vbeh)", "v(vbel)", "v(vctp)", "v(vctn)"]
    wave = read_wave(path, ["time", "v(dacb)", "v(dac)", *nodes])
    time = wave["time"]

    # each step is timed from its first driver edge, dacb falling on a rising step and dac on a falling one,
    # and judged against the level 50 ns before the next step or the end of the run, as the bench does
    rising, falling = falls(time, wave["v(dacb)"], path, "dacb"), falls(time, wave["v(dac)"], path, "dac")
    edges = np.sort(np.concatenate([rising, falling]))
    if not 0 <= step < edges.size:
        raise DatasheetError(f"{path}: step {step} of the log is not among its {edges.size} steps")
    start = edges[step]
    settled = (edges[step + 1] if step + 1 < edges.size else time[-1]) - 50e-9
    direction = "rising" if np.isin(start, rising) else "falling"

    plot, axes = new_axes(pyplot, f"Reference nodes after {direction} step {step}, {case}", label(figure))
    window = (time >= start) & (time <= start + 150e-9)
    for node in nodes:
        final = np.interp(settled, time, wave[node])
        error = np.abs(wave[node][window] - final) * 1e6
        line, = axes.semilogy(1e9 * (time[window] - start), np.maximum(error, 1e-3), linewidth=0.8,
                              label=node[2:-1].upper())
        judged = (time >= start + 40e-9) & (time <= settled)
        if not judged.any():
            raise DatasheetError(f"{path}: no samples from 40 ns after step {step} to its settled level")
        excursion = np.abs(wave[node][judged] - final) * 1e6
        widest = np.argmax(excursion)
        if time[judged][widest] <= start + 150e-9:
            axes.plot([1e9 * (time[judged][widest] - start)], [max(excursion[widest], 1e-3)],
                      marker="o", markersize=4, color=line.get_color())
    axes.axvline(40, color="grey", linestyle="--", linewidth=0.8)
    if figure.row.max is not None:
        axes.axhline(figure.row.max, color="red", linestyle=":", linewidth=0.8, label="limit")
    axes.set_xlabel("time after the edge (ns)", fontsize=8)
    axes.set_ylabel("|error| (uV)", fontsize=8)
    axes.set_ylim(bottom=0.1)
    axes.legend(fontsize=7)
    save(pyplot, plot, os.path.join(folder, "dacstep.png"))


def plot_wake(pyplot, figures, folder):
    """V_REF after the power-down release, at the slowest run."""
    figure = figures["wake"]
    run = run_folder(figures, "wake")
    wave = read_wave(os.path.join(run, "wake.txt"), ["time", "v(pd)", "vref"])
    time, pd, level = wave["time"], wave["v(pd)"], wave["vref"]
    half = (pd.max() + pd.min()) / 2
    falling = np.flatnonzero((pd[:-1] > half) & (pd[1:] <= half))
    if falling.size == 0:
        raise DatasheetError(f"{run}/wake.txt: pd never falls")
    release = time[falling[0]]
    final = log_figure(os.path.join(run, "run.log"), "vref_final_mv")
    settled = log_figure(os.path.join(run, "run.log"), "t_wake_us")

    plot, axes = new_axes(pyplot, "V_REF after power-down release", label(figure))
    axes.plot(1e6 * (time - release), 1e3 * level, linewidth=0.9)
    for side in (-1, 1):
        axes.axhline(final * (1 + side * 1e-3), color="grey", linestyle="--", linewidth=0.6)
    axes.axvline(settled, color="red", linestyle=":", linewidth=0.8, label=f"within 0.1 % at {settled:.3g} us")
    axes.set_xlim(-0.2, max(3.0, 3 * settled))
    axes.set_ylim(0, 1.3 * final)
    axes.set_xlabel("time after pd falls (us)", fontsize=8)
    axes.set_ylabel("V_REF (mV)", fontsize=8)
    axes.legend(fontsize=7)
    save(pyplot, plot, os.path.join(folder, "wake.png"))


def plot_spectrum(pyplot, figures, folder):
    """Input-referred spectrum of the model's zero-input bitstream."""
    from ricochet import model, spectrum

    figure = figures["dynamic_range"]
    run = run_folder(figures, "dynamic_range")
    try:
        bits = model.read_bits(os.path.join(run, "noise.txt"))
    except (OSError, ValueError) as error:
        raise DatasheetError(str(error)) from None
    v_ref = 1e-3 * log_figure(os.path.join(run, "command.log"), "v_ref_mv")
    try:
        noise, dr_db = spectrum.dynamic_range(bits, model.MODULATOR_HZ, v_ref)
    except ValueError as error:
        raise DatasheetError(f"{run}/noise.txt: {error}") from None

    # one-sided density through a Hann window, as spectrum.inband_noise takes it
    data = v_ref * (2.0 * bits - 1)
    window = np.hanning(data.size + 1)[:-1]
    psd = 2 * np.abs(np.fft.rfft((data - data.mean()) * window)) ** 2 / (model.MODULATOR_HZ * np.sum(window**2))
    frequency = np.fft.rfftfreq(data.size, 1 / model.MODULATOR_HZ)

    plot, axes = new_axes(pyplot, f"Bitstream spectrum at zero input, {bits.size} bits", label(figure))
    axes.loglog(frequency[1:], 1e9 * np.sqrt(psd[1:]), linewidth=0.4)
    axes.axvspan(frequency[1], spectrum.BAND, color="orange", alpha=0.15,
                 label=f"0 to 10 kHz: {1e6 * noise:.3g} uV rms, {dr_db:.1f} dB range")
    axes.axvline(spectrum.BAND, color="orange", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("input-referred density (nV/rtHz)", fontsize=8)
    axes.legend(fontsize=7, loc="upper left")
    save(pyplot, plot, os.path.join(folder, "spectrum.png"))


PLOTS_DRAWN = [
    ("vref_temperature", "tc_low", plot_tc,
     "V_REF from 2 (VBEH - VBEL) + (C_C VCTP + C_F VCTN) / C_IN over temperature, for the lowest and highest TC codes and the mid code."),
    ("tc_code", "tc_low", None,
     "TC of V_REF (line fit from -40 to 125 C over V_REF at 25 C) against the code, with the trim range of 0.36 to 0.42 %/C."),
    ("dacstep", "dac_step", plot_dacstep,
     "Error of each node that the cdac samples after the DAC step with the worst figure, in the run and trim case where it was found, against the node's level 50 ns before the next step (or before the end of the run after the last one). The step follows a train of steps one modulator cycle apart. The dots mark the largest error from 40 ns after the edge until the level is taken, which the row judges."),
    ("wake", "wake", plot_wake,
     "V_REF after pd falls in the slowest run, with the 0.1 % band around its final value."),
    ("spectrum", "dynamic_range", plot_spectrum,
     "Spectrum of the zero-input bitstream read as +-V_REF at the input, with the 10 kHz signal band shaded."),
]


def draw(figures, not_run, folder, document):
    """Every plot, or the reason why it was not drawn, as Markdown keyed by plot name."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    os.makedirs(folder, exist_ok=True)
    shown = {}
    for name, row, function, caption in PLOTS_DRAWN:
        key = f"ricochet:{row}"
        if key in not_run:
            shown[name] = f"The {name.replace('_', ' ')} plot is not drawn, because row {row} was not run ({not_run[key]})."
            continue
        if function:
            function(pyplot, figures, folder)
        figure = figures[row]
        path = os.path.relpath(os.path.join(folder, f"{name}.png"), os.path.dirname(os.path.abspath(document)))
        shown[name] = f"![{name}]({path})\n\n*{caption} Run: {label(figure)}, in {figure.folder}.*"
    return shown


def unmet_table(configs, pending):
    """Rows on the pending list and rows that this run did not meet, with their figures."""
    lines = ["| Row | Limit | Result in this run | Reason |", "|---|---|---|---|"]
    listed = set()
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec":
            lines.append(f"| {key} | | | {reason} |")
            continue
        config, _, name = parts
        if config not in configs:
            raise DatasheetError(f"{PENDING}: {key} names no configuration of {', '.join(configs)}")
        rows, figures, not_run = configs[config]
        row = next((row for row in rows if row.name == name), None)
        if row is None:
            raise DatasheetError(f"{PENDING}: {key} names no row of {CONFIGS[config]}")
        listed.add(row.key)
        if row.key in not_run:
            result = f"not run: {not_run[row.key]}"
        else:
            figure = figures[name]
            result = f"{figure.result_text()} at {figure.worst[1]}, {figure.status()}"
        lines.append(f"| {name} | {row.limit_text()} | {result} | {reason} |")
    for config, (rows, figures, not_run) in configs.items():
        for row in rows:
            figure = figures.get(row.name)
            if row.key in listed or not figure or figure.met or row.stretch:
                continue
            lines.append(f"| {row.name} | {row.limit_text()} | {figure.result_text()} at {figure.worst[1]}, not met | "
                         f"not in {PENDING} |")
    return "\n".join(lines)


def runs_list(runs):
    lines = []
    for run, benches in runs:
        lines.append(f"- {CONFIGS[run.config]}: `{run.command}` in {run.folder}, {run.verdict}, "
                     f"dated {run.date}, benches {', '.join(benches) or 'none'}")
    return "\n".join(lines)


def fill(template, values):
    """Replace every {{name}} of the template; an unknown or unused name fails."""
    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    if unknown := used - set(values):
        raise DatasheetError(f"{TEMPLATE}: no value for {', '.join(sorted(unknown))}")
    if unused := set(values) - used:
        raise DatasheetError(f"{TEMPLATE}: no place for {', '.join(sorted(unused))}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: values[match.group(1)], template)


def shown_path(path):
    """A path relative to the project's root where it lies inside it."""
    full = os.path.abspath(path)
    return os.path.relpath(full, ROOT) if full.startswith(ROOT + os.sep) else path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ricochet.datasheet",
                                     description="Write doc/datasheet.md and its plots from signoff out folders.")
    parser.add_argument("--run", action="append", required=True, metavar="FOLDER",
                        help="out folder of signoff/ricochet.toml (signoff run, or signoff sim --out with its command "
                             "in FOLDER/command.txt); may be repeated")
    parser.add_argument("--refcore", action="append", required=True, metavar="FOLDER",
                        help="out folder of signoff/refcore.toml; may be repeated")
    parser.add_argument("--not-run", action="append", default=[], metavar="CONFIG:ROW=REASON",
                        help="a row that the folders do not hold, printed as not run with the reason")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--plots", default=PLOTS)
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    folders = {"ricochet": [shown_path(path) for path in args.run], "refcore": [shown_path(path) for path in args.refcore]}

    try:
        not_run = parse_not_run(args.not_run)
        configs, runs = {}, []
        for config, paths in folders.items():
            rows, _, _ = load_config(config)
            print(f"datasheet: reading {len(rows)} rows of {CONFIGS[config]} from {', '.join(paths)}")
            mine = {key: reason for key, reason in not_run.items() if key.startswith(config + ":")}
            figures, found = gather(paths, config, rows, mine)
            configs[config] = (rows, figures, mine)
            runs += found
        if unknown := set(not_run) - {row.key for rows, _, _ in configs.values() for row in rows}:
            raise DatasheetError(f"--not-run names no row {', '.join(sorted(unknown))}")

        # plots from the macro's runs
        rows, figures, mine = configs["ricochet"]
        shown = draw(figures, mine, args.plots, args.output)

        notes = [note for rows, figures, _ in configs.values() for note in other_corners(rows, figures)]
        command = " ".join(["python3 -m ricochet.datasheet"] + [f"--run {path}" for path in folders["ricochet"]]
                           + [f"--refcore {path}" for path in folders["refcore"]]
                           + [f"--not-run '{item}'" for item in args.not_run])
        values = {
            "generated": (f"<!-- Generated by ricochet/datasheet.py, which make datasheet runs; this copy by {command}. "
                          f"Edit {TEMPLATE} or ricochet/datasheet.py, not this file. -->"),
            "runs": runs_list(runs),
            "ports": read_ports(),
            "spec_ricochet": spec_table(*configs["ricochet"]),
            "spec_refcore": spec_table(*configs["refcore"]),
            "other_corners": ("Some rows were not run at the corners that the specification sets, so their "
                              "figure is the worst over the corners that were run.\n\n"
                              + "\n".join(f"- {note[0].upper()}{note[1:]}." for note in notes)) if notes else
                             "Every row was run at all of its corners.",
            "unmet": unmet_table(configs, read_pending()),
        } | {f"plot_{name}": text for name, text in shown.items()}
        with open(os.path.join(ROOT, TEMPLATE)) as handle:
            text = fill(handle.read(), values)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {args.output} from {len(runs)} run folders")
    return 0


if __name__ == "__main__":
    sys.exit(main())
