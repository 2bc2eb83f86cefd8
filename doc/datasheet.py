"""Datasheet tables and plots."""

import argparse
import csv
import math
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CONFIGS = ("signoff/wetwell.toml", "signoff/pump.toml")
CONFIG_NAMES = tuple(Path(path).stem for path in CONFIGS)
HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
TARGET_DEPTH = 0.60
NOMINAL_CODE = 13
TRIM_TEMPS = (0, 27, 70)
TRIM_LIMIT_MV = 25.0
PLOT_LIMIT_BYTES = 80_000
NO_FIGURE = "no figure in this run"

# A deck leaves run.log and its post script post.log, and a command bench leaves command.log.
LOGS = ("run.log", "post.log", "command.log")

RECORDS = {
    "trimtemp": ("trimtemp_model.csv", ["corner", "code", "temp_c", "depth_v", "error_mv"]),
    "ripple": ("ripple_model.csv",
               ["corner", "load_na", "duration_ms", "mean_depth_v", "ripple_mv", "period_us"]),
    "limit_cycle": ("limit_cycle_model.csv",
                    ["corner", "load_na", "duration_ms", "mean_depth_v", "ripple_mv", "period_us"]),
    "mismatch": ("mismatch_model.csv",
                 ["sample", "seed", "first_stop_v", "regulated_mean_v", "trimmed_code",
                  "error_0c_mv", "error_27c_mv", "error_70c_mv"]),
}

PLOTS = ("datasheet_startup.png", "datasheet_ripple.png", "datasheet_codetable.png",
         "datasheet_trimtemp.png")


class DatasheetError(RuntimeError):
    """An input that can't give the datasheet its figures."""


def say(text):
    print(f"datasheet: {text}", flush=True)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typical"


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    corners: list
    low: float = None
    high: float = None
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False
    drawn: list = field(default_factory=list)
    kind: str = "models"
    pending: str = ""
    setting: str = ""
    locked: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return "no limit"

    def within(self, value):
        return ((self.low is None or value >= self.low)
                and (self.high is None or value <= self.high))


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    run: "Run"
    place: str = ""
    bound: bool = False

    @property
    def corner(self):
        return self.place or self.where.replace(",", " ").split()[0]


@dataclass
class Run:
    folder: Path
    label: str
    values: list = field(default_factory=list)
    extracted: list = field(default_factory=list)
    schematic: list = field(default_factory=list)
    netlists: bool = False

    @property
    def spec(self):
        return self.folder / "spec"


# configuration

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from error


def drawn_cells(data):
    """Cells that a configuration simulates from their extracted layout."""
    library = data.get("library", {})
    if data.get("kind") == "analog" and "layout" in library:
        return list(library.get("cells", []))
    return [entry["name"] for entry in data.get("cell", []) if "layout" in entry]


def read_config(root, path):
    """Corners and rows of one configuration, with those of the files it includes."""
    data = load_toml(root / path)
    corners, rows = [], []
    for name in includes(data):
        more_corners, more_rows, _ = read_config(root, name)
        corners += more_corners
        rows += more_rows
    for entry in data.get("corner", []):
        passives = entry.get("cap", "typical")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                              float(entry["temp"]), passives))
    for entry in data.get("spec", []):
        rows.append(dict(entry, locked=Path(path).name.endswith(".limits.toml")))
    return corners, rows, data


def bench_settings(root, path):
    """What each bench of a configuration runs, from its deck's title line or its comment."""
    settings = {}
    data = load_toml(root / path)
    for entry in data.get("bench", []):
        if "deck" in entry and (root / entry["deck"]).is_file():
            title = (root / entry["deck"]).read_text().splitlines()[0].lstrip("* ")
            settings[entry["name"]] = title.split(": ", 1)[-1]
    lines = (root / path).read_text().splitlines()
    for index, line in enumerate(lines):
        match = re.fullmatch(r'name = "(\w+)"', line.strip())
        if (match and index >= 2 and lines[index - 1].strip() == "[[bench]]"
                and lines[index - 2].startswith("# ") and match.group(1) not in settings):
            settings[match.group(1)] = lines[index - 2][2:].strip()
    return settings


def includes(data):
    included = data.get("include", [])
    return [included] if isinstance(included, str) else included


def read_pending(path):
    """Reasons of the open items, by key, from the pending list."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found[key] = reason.strip()
    return found


def load_rows(root, configs=CONFIGS):
    """Every row of the configurations, each with the corners it holds at."""
    corners, rows = {}, []
    pending = read_pending(root / "signoff" / "pending")
    for path in configs:
        found_corners, entries, data = read_config(root, path)
        kind = data.get("kind") or next(
            (one.get("kind") for one in [load_toml(root / name) for name in includes(data)]
             if one.get("kind")), "models")
        drawn = drawn_cells(data)
        settings = bench_settings(root, path)
        config = Path(path).stem
        if not found_corners:
            raise DatasheetError(f"{path} names no corner")
        for corner in found_corners:
            corners.setdefault(corner.name, corner)
        names = [corner.name for corner in found_corners]
        for entry in entries:
            rows.append(Row(name=entry["name"], figure=entry["figure"],
                            unit=entry.get("unit", ""), about=entry.get("about", ""),
                            corners=entry.get("corners", names), low=entry.get("min"),
                            high=entry.get("max"), samples=entry.get("samples", 0),
                            statistic=entry.get("statistic", "worst"),
                            stretch=entry.get("stretch", False), drawn=drawn, kind=kind,
                            pending=pending.get(f"{config}:spec:{entry['name']}", ""),
                            setting=settings.get(entry["figure"].split(".")[0], ""),
                            locked=entry["locked"]))
    say(f"{len(rows)} rows and {len(corners)} corners from {', '.join(configs)}")
    return corners, rows


# run folders

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path, run):
    """The rows of one values.csv, which signoff leaves in a run's spec folder."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from error
    table = list(csv.reader(lines))
    if not table or table[0] != HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(HEADER)}")
    values = []
    for index, fields in enumerate(table[1:], start=2):
        where = f"{path}, line {index}"
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        row, place, text, unit, netlist = (part.strip() for part in fields)
        if not row or not place:
            raise DatasheetError(f"{where}: no row name or no place")
        values.append(Value(row, place, number(text, where), unit, netlist, run))
    return values


def relative(path, root):
    try:
        return str(path.resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def find_runs(folders, root):
    """Every run below the given folders that left spec/values.csv."""
    runs = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise DatasheetError(f"run folder {folder} is missing")
        found = sorted(folder.glob("spec/values.csv")) or sorted(folder.glob("*/spec/values.csv"))
        if not found:
            raise DatasheetError(f"no spec/values.csv under {folder}: run signoff first")

        # Keep only the whole runs where a folder holds them, because signoff sim leaves
        # its single-bench runs beside them (build/signoff/wetwell.sim.system) and those
        # would otherwise replace the whole run's values.
        whole = [path for path in found if path.parent.parent.name in CONFIG_NAMES]
        if whole and len(whole) < len(found):
            others = [relative(path.parent.parent, root) for path in found if path not in whole]
            say(f"left out of {folder}, beside its whole runs: {', '.join(others)}")
            found = whole
        for path in found:
            base = path.parent.parent
            run = Run(folder=base, label=relative(base, root))
            run.values = read_values(path, run)
            netlists = sorted((base / "netlists").glob("*.spice"))
            run.netlists = bool(netlists)
            run.schematic = [one.name.split(".")[0] for one in netlists
                             if one.name.endswith(".schematic.spice")]
            run.extracted = [one.name.split(".")[0] for one in netlists
                             if not one.name.endswith(".schematic.spice")]
            say(f"{len(run.values)} value{'s' * (len(run.values) != 1)} from {path}")
            runs.append(run)
    return runs


def read_figures(folder):
    """Every 'name = number' line of a bench run's logs."""
    found = {}
    lines = []
    for name in LOGS:
        if (folder / name).is_file():
            lines += (folder / name).read_text(errors="replace").splitlines()
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1)] = value
    return found


def lower_bounds(folder):
    """Figures that a bench printed as lower bounds, because the run ended before they came.

    The power-on measurement prints the run's length as the settle time of a well or a
    VREF that never settled, with a note that names it.
    """
    found = set()
    for name in LOGS:
        if not (folder / name).is_file():
            continue
        for line in (folder / name).read_text(errors="replace").splitlines():
            if not (line.startswith("note: ") and "lower bound" in line):
                continue
            if line.startswith("note: well "):
                found.add("settle_us")
            elif line.startswith("note: VREF "):
                found.add("ref_start_us")
    return found


def bench_folder(runs, bench, corner):
    """Folder of a bench's run at a corner, from the last run folder that holds one."""
    for run in reversed(runs):
        folder = run.spec / bench / corner
        if any((folder / name).is_file() for name in LOGS):
            return run, folder
    return None, None


def log_figures(runs, bench, corner):
    run, folder = bench_folder(runs, bench, corner)
    if folder is None:
        return None, {}
    return run, read_figures(folder)


def attach_sources(runs, rows):
    """Give a run folder that keeps no netlists the cells its configuration extracts."""
    by_name = {row.name: row for row in rows}
    for run in runs:
        if run.netlists:
            continue
        row = next((by_name[one.row] for one in run.values if one.row in by_name), None)
        if row is not None:
            run.extracted = list(row.drawn)
            run.schematic = [] if row.kind == "analog" else ["other cells"]


def bench_source(run, folder):
    """Netlists of one bench run, or of its run folder when the bench kept no cells.spice."""
    words = cells_source(folder / "cells.spice") if (folder / "cells.spice").is_file() else None
    return words or run_source(run)


def run_source(run):
    """Netlists of a simulated run folder: schematics, with the cells it extracted."""
    if run.extracted and not run.schematic:
        return "extracted layout"
    if not run.extracted:
        return "schematic"
    return f"schematic, {', '.join(run.extracted)} extracted"


def cells_source(path):
    """Netlists of one bench run, from the labels of the cells.spice that signoff wrote."""
    extracted, schematic = [], []
    for line in path.read_text(errors="replace").splitlines()[1:]:
        match = re.fullmatch(r"\* (\w+)(, extracted.*)?", line.strip())
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        return None
    if not schematic:
        return "extracted layout"
    if not extracted:
        return "schematic"
    return f"schematic, {', '.join(extracted)} extracted"


def source(value, row):
    """Netlist a value came from, in the words of the datasheet.

    The bench run's own cells.spice names the cells it simulated from their layout. A run
    folder that keeps its netlists tells it for the whole run, and otherwise the row's
    configuration does, because that is what signoff simulates.
    """
    bench = value.run.spec / row.bench
    for cells in [bench / value.corner / "cells.spice"] + sorted(
            bench.glob(f"{value.corner}_sample_*/cells.spice")):
        words = cells_source(cells) if cells.is_file() else None
        if words is not None:
            return words
    extracted = value.run.extracted if value.run.netlists else row.drawn
    drawn_only = (not value.run.schematic) if value.run.netlists else row.kind == "analog"
    if value.netlist in ("layout", "extracted") or (extracted and drawn_only):
        return "extracted layout"
    words = {"schematic": "schematic"}.get(value.netlist, value.netlist)
    if extracted:
        words += f", {', '.join(extracted)} extracted"
    return words


# figures of the rows

def merge(runs):
    """Values by row and place; a later run folder replaces an earlier one's value."""
    merged = {}
    for run in runs:
        for value in run.values:
            key = (value.row, value.where)
            if key in merged:
                say(f"{value.row} at {value.where}: {run.label} replaces "
                    f"{merged[key].run.label}")
            merged[key] = value
    table = {}
    for value in merged.values():
        table.setdefault(value.row, []).append(value)
    return table


def shown(value, unit):
    """A value of a row, marked where the bench printed it as a lower bound."""
    return ("beyond " if value.bound else "") + show(value.value, unit)


def show(value, unit):
    text = f"{value:.4g}"
    return f"{text} {unit}".strip()


def ordered(names, order):
    """Corner names in the order of the row's corners, others after them."""
    return sorted(names, key=lambda name: (order.index(name) if name in order else len(order),
                                           name))


@dataclass
class Summary:
    row: Row
    values: list

    def extreme(self, pick):
        best = pick(self.values, key=lambda one: one.value)
        return f"{shown(best, self.row.unit)} ({best.corner})"

    def minimum(self):
        return self.extreme(min) if self.values else NO_FIGURE

    def maximum(self):
        return self.extreme(max) if self.values else NO_FIGURE

    def typical(self):
        typical = sorted((one for one in self.values if one.corner == "tt"),
                         key=lambda one: one.value)
        if "tt" not in self.row.corners:
            return "not run at tt"
        if not typical:
            return "no tt figure" if self.values else NO_FIGURE
        if len(typical) == 1:
            return shown(typical[0], self.row.unit)
        return f"{shown(typical[0], '')} to {shown(typical[-1], self.row.unit)}"

    def missing(self):
        measured = {one.corner for one in self.values}
        return [corner for corner in self.row.corners if corner not in measured]

    def status(self):
        if not self.values:
            return NO_FIGURE

        # A lower bound is no measured figure, so it meets no row.
        failed = ordered({one.corner for one in self.values
                          if one.bound or not self.row.within(one.value)}, self.row.corners)
        missing = self.missing()
        passed = [corner for corner in self.row.corners
                  if corner not in failed and corner not in missing]
        parts = []
        if failed:
            parts.append(f"not met at {', '.join(failed)}")
        if missing:
            parts.append(f"no figure at {', '.join(missing)}")
        if passed:
            parts.append(f"met at {', '.join(passed)}" if parts else "met")
        text = ", ".join(parts)
        if self.row.stretch:
            text += " (stretch)"
        if self.row.pending:
            text += ", listed in signoff/pending"
        return text

    def conditions(self):
        text = f"{self.row.setting}, at " if self.row.setting else "at "
        text += ", ".join(self.row.corners)
        if self.row.samples:
            text += f", {self.row.statistic} of {self.row.samples} mismatch samples"
        return plain(text)

    def runs(self):
        labels = dict.fromkeys(one.run.label for one in self.values)
        if not labels:
            return "no run"
        return f"{self.row.bench} in " + ", ".join(f"``{label}``" for label in labels)

    def source(self):
        if not self.values:
            return "no run"
        return "; ".join(dict.fromkeys(source(one, self.row) for one in self.values))


def summarize(rows, runs, corners=()):
    table = merge(runs)
    known = {row.name for row in rows}
    for values in table.values():
        for value in values:
            words = value.where.replace(",", " ").split()
            value.place = next((word for word in words if word in corners), "")
    for row in rows:
        for value in table.get(row.name, []):
            folder = value.run.spec / row.bench / value.corner
            value.bound = folder.is_dir() and row.figure.split(".")[1] in lower_bounds(folder)
    for name in table:
        if name not in known:
            say(f"values of {name} belong to no row of the configurations and are left out")
    summaries = []
    for row in rows:

        # A single-bench run judges every row of its bench at the corner asked for, so
        # main_tt gets a value at ss too. Such a value is outside the row and is left out.
        values = [one for one in table.get(row.name, []) if one.corner in row.corners]
        outside = sorted({one.corner for one in table.get(row.name, [])} - set(row.corners))
        if outside:
            say(f"row {row.name} holds at {', '.join(row.corners)}: values at "
                f"{', '.join(outside)} are left out")
        summaries.append(Summary(row, values))
    for summary in summaries:
        say(f"row {summary.row.name}: {summary.status()}")
    return summaries


# records of the model

@dataclass
class Record:
    label: str
    rows: list
    comment: str = ""


def read_record(folder, kind):
    """Rows of one model record, or None when the record is not there yet."""
    name, columns = RECORDS[kind]
    path = folder / name
    if not path.is_file():
        say(f"record {path} is not there yet")
        return None
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line must be a '#' comment naming its generator")
    body = [line for line in lines[1:] if line.strip() and not line.startswith("#")]
    table = list(csv.reader(body))
    if not table or table[0] != columns:
        raise DatasheetError(f"{path}: the header must be {','.join(columns)}")
    rows = []
    for index, fields in enumerate(table[1:], start=1):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}: data row {index} has {len(fields)} fields")
        entry = {}
        for column, text in zip(columns, fields):
            entry[column] = text.strip() if column == "corner" else number(
                text, f"{path}, data row {index}")
        rows.append(entry)
    if not rows:
        raise DatasheetError(f"{path} holds no data row")
    say(f"{len(rows)} rows from {path}")
    return Record(label=str(path), rows=rows, comment=lines[0].lstrip("# ").strip())


def signed_error(entry):
    """Depth less 0.60 V in millivolts, because the record's error_mv may be a magnitude."""
    return 1e3 * (entry["depth_v"] - TARGET_DEPTH)


# reStructuredText

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lead = "   * - " if index == 0 else "     - "
            lines.append(lead + (str(cell) if str(cell) else " "))
    lines.append("")
    return lines


def plain(text):
    """Text with the characters that reStructuredText would read as markup escaped."""
    return re.sub(r"([\\*`|_])", r"\\\1", text)


def part(name, lines):
    """A part of the generated file that the datasheet includes by its markers."""
    return [f".. part {name}", ""] + lines + [f".. end of part {name}", ""]


def mv(value):
    return f"{value:+.1f}"


def runs_part(runs, records, recorded):
    rows = []
    for run in runs:
        benches = sorted(folder.name for folder in run.spec.iterdir() if folder.is_dir())
        rows.append([f"``{run.label}``", ", ".join(benches) or "none", str(len(run.values)),
                     run_source(run)])
    for kind, (name, _) in RECORDS.items():
        record = recorded[kind]
        if record is None:
            rows.append([f"``{records / name}``", "model record", "not there yet", "model"])
        else:
            rows.append([f"``{record.label}``", f"model record, {plain(record.comment)}",
                         f"{len(record.rows)} rows", "model"])
    return list_table(["Run", "Benches or record", "Values", "Netlists"], rows,
                      [30, 40, 10, 20])


def corners_part(corners):
    rows = [[name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.passives]
            for name, corner in corners.items()]
    return list_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], rows,
                      [12, 12, 12, 18, 16])


def figures_part(summaries, locked):
    rows = []
    for summary in summaries:
        row = summary.row
        if row.locked != locked:
            continue
        rows.append([f"``{row.name}``", plain(row.about), summary.minimum(), summary.typical(),
                     summary.maximum(), row.limit(), summary.status(), summary.conditions(),
                     summary.runs(), summary.source()])
    return list_table(["Row", "Figure", "Min", "Typical", "Max", "Limit", "Status",
                       "Conditions", "Run", "Source"], rows,
                      [10, 18, 8, 8, 8, 8, 12, 12, 8, 8])


def before_trim_part(corners, summaries, runs, records, mismatch):
    """Level at the nominal code over the corners, and its spread under mismatch."""
    lines = []
    rows = []
    for name in corners:
        run, figures = log_figures(runs, "system", name)
        _, trim = log_figures(runs, "trim", name)
        level = codetable_level(runs, name, NOMINAL_CODE)
        cells = [name]
        if "depth_v" in figures:
            depth = figures["depth_v"]
            settle = figures.get("settle_us")
            _, folder = bench_folder(runs, "system", name)
            beyond = "beyond " if "settle_us" in lower_bounds(folder) else ""
            unsettled = " (not settled)" if beyond else ""
            cells += [f"{depth:.3f}{unsettled}", mv(1e3 * (depth - TARGET_DEPTH)),
                      f"{beyond}{settle:.0f}" if settle is not None else "not printed"]
        else:
            cells += ["no system run", "", ""]
        if level is not None:
            cells += [f"{level:.3f}", mv(1e3 * (level - TARGET_DEPTH))]
        elif trim:
            cells += ["no regulated level in the trim run", ""]
        else:
            cells += ["no trim run", ""]
        places, sources = {}, {}
        for bench in ("system", "trim"):
            found, folder = bench_folder(runs, bench, name)
            if found is not None:
                places[f"{bench} in ``{found.label}``"] = None
                sources[bench_source(found, folder)] = None
        cells.append(", ".join(places) or "no run")
        cells.append("; ".join(sources))
        rows.append(cells)
    lines += list_table(["Corner", "Settled depth, system (V)", "Error (mV)", "Settle (us)",
                         "Regulated depth, code table (V)", "Error (mV)", "Run", "Source"],
                        rows, [8, 12, 9, 9, 14, 9, 21, 18])

    rows = []
    sigma = next((one for one in summaries if one.row.name == "sigma"), None)
    if sigma is not None and sigma.values:
        value = sigma.values[0]
        rows.append(["first pump stop without BOOST, code 13, tt", f"{1e3 * value.value:.1f}",
                     str(sigma.row.samples), f"mismatch in ``{value.run.label}``", source(value, sigma.row)])
    else:
        rows.append(["first pump stop without BOOST, code 13, tt", NO_FIGURE, "", "no run", ""])
    if mismatch is None:
        rows.append(["regulated mean, code 13, tt", "record is not there yet", "",
                     f"``{records / RECORDS['mismatch'][0]}``", "model"])
    else:
        for column, label in (("first_stop_v", "first pump stop, code 13, tt"),
                              ("regulated_mean_v", "regulated mean, code 13, tt")):
            levels = np.array([entry[column] for entry in mismatch.rows])
            spread = f"{1e3 * levels.std(ddof=1):.1f}" if len(levels) > 1 else "one sample"
            rows.append([label, spread, str(len(levels)), f"``{mismatch.label}``", "model"])
    lines += ["", ""] + list_table(["Level", "Sigma (mV)", "Samples", "Run", "Source"], rows,
                                   [30, 12, 10, 28, 20])
    return lines


def swept_error(by_temp, temp):
    """Model error at a temperature, or at the swept temperatures either side of it."""
    if temp in by_temp:
        return mv(by_temp[temp])
    below = [one for one in by_temp if one < temp]
    above = [one for one in by_temp if one > temp]
    if not below or not above:
        return "not in the record"
    low, high = max(below), min(above)
    return f"not swept ({mv(by_temp[low])} at {low} C, {mv(by_temp[high])} at {high} C)"


def after_trim_part(corners, runs, records, trimtemp, mismatch):
    """Error of the trimmed level at 0, 27 and 70 C, transistors and model."""
    rows = []
    for name in corners:
        run, folder = bench_folder(runs, "trimtemp", name)
        if run is None:
            continue
        figures = read_figures(folder)
        cells = [name]
        code = figures.get("trimmed_code")
        cells.append(f"{code:.0f}" if code is not None else "not printed")
        for temp in TRIM_TEMPS:
            depth = figures.get(f"depth_{temp}c_v")
            cells.append(mv(1e3 * (depth - TARGET_DEPTH)) if depth is not None else NO_FIGURE)
        error = figures.get("error_mv")
        cells.append(f"{error:.1f}" if error is not None else NO_FIGURE)
        cells += [f"trimtemp in ``{run.label}``", bench_source(run, folder)]
        rows.append(cells)
    if not rows:
        rows.append(["tt, ss, ff", "", NO_FIGURE, "", "", "", "no trimtemp run", ""])
    if trimtemp is None:
        rows.append(["tt, ss, ff", "", "record is not there yet", "", "", "",
                     f"``{records / RECORDS['trimtemp'][0]}``", "model"])
    else:
        for name in dict.fromkeys(entry["corner"] for entry in trimtemp.rows):
            entries = [entry for entry in trimtemp.rows if entry["corner"] == name]
            by_temp = {round(entry["temp_c"]): signed_error(entry) for entry in entries}
            cells = [name, f"{entries[0]['code']:.0f}"]
            cells += [swept_error(by_temp, temp) for temp in TRIM_TEMPS]
            worst = max(abs(entry["error_mv"]) for entry in entries)
            low = min(entry["temp_c"] for entry in entries)
            high = max(entry["temp_c"] for entry in entries)
            cells.append(f"{worst:.1f} over {low:g} to {high:g} C")
            cells += [f"``{trimtemp.label}``", "model"]
            rows.append(cells)
    lines = list_table(["Corner", "Code", "0 C (mV)", "27 C (mV)", "70 C (mV)", "Largest (mV)",
                        "Run", "Source"], rows, [8, 7, 10, 12, 10, 12, 23, 18])

    rows = []
    if mismatch is None:
        lines += ["", f"The model's record ``{records / RECORDS['mismatch'][0]}`` of the "
                  "mismatch samples is not there yet, so no error after trim is shown for "
                  "them.", ""]
        return lines
    codes = [entry["trimmed_code"] for entry in mismatch.rows]
    lines += ["", f"Model record ``{mismatch.label}``: {len(codes)} mismatch samples at tt, "
              f"each trimmed at 27 C, to codes {min(codes):.0f} to {max(codes):.0f}. The record "
              "gives the size of each error without its sign.", ""]
    for temp in TRIM_TEMPS:
        sizes = np.abs(np.array([entry[f"error_{temp}c_mv"] for entry in mismatch.rows]))
        rows.append([f"{temp} C", f"{sizes.mean():.1f}", f"{sizes.max():.1f}",
                     f"{sum(sizes > TRIM_LIMIT_MV)} of {len(sizes)}"])
    lines += list_table(["Temperature", "Mean size (mV)", "Largest size (mV)",
                         f"Beyond {TRIM_LIMIT_MV:g} mV"], rows, [16, 18, 18, 16])
    return lines


def ramp_runs(folder):
    """Power-on runs of make ramps, one out-folder for each corner and ramp time."""
    found = []
    if not folder.is_dir():
        return found
    for out in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, _, ramp = out.name.partition("-")
        for bench in sorted((out / "spec" / "ramp").glob(f"{corner}*")):
            if bench.is_dir():
                found.append((corner, ramp, out, bench))
    order = ("tt", "ss", "ff", "sf", "fs")
    return sorted(found, key=lambda entry: (seconds(entry[1]), ordered_index(entry[0], order)))


def ordered_index(name, order):
    return (order.index(name), name) if name in order else (len(order), name)


def seconds(text):
    try:
        return float(text)
    except ValueError:
        return math.inf


def ramp_time(text):
    value = seconds(text)
    if not math.isfinite(value):
        return text
    return f"{value * 1e3:g} ms" if value >= 1e-3 else f"{value * 1e6:g} us"


def ramps_part(folder, root):
    found = ramp_runs(folder)
    if not found:
        say(f"no ramp run in {folder}")
        return [f"No run of ``make ramps`` is in ``{relative(folder, root)}``, so no power-on "
                "figures at the ends of the ramp range are shown.", ""]
    rows = []
    for corner, ramp, out, bench in found:
        figures = read_figures(bench)
        cells = [ramp_time(ramp), corner]
        if "ramp_well_max_v" not in figures:
            cells += ["no figure: the run printed none (see its run.log)", "", "", "", ""]
        else:
            cells.append(f"{figures['ramp_well_max_v']:.3f}")
            for name, form in (("refok_us", "{:.1f}"), ("refok_error_pct", "{:.1f}"),
                               ("depth_v", "{:.3f}"), ("settle_us", "{:.0f}")):
                text = form.format(figures[name]) if name in figures else "not printed"
                if name in figures and name in lower_bounds(bench):
                    text = f"beyond {text}"
                cells.append(text)
        cells += [f"``{relative(out, root)}``",
                  cells_source(bench / "cells.spice") if (bench / "cells.spice").is_file()
                  else "not kept"]
        rows.append(cells)
    lines = list_table(["Ramp", "Corner", "Highest well voltage during the ramp (V)",
                        "REF_OK after VDD at 90% (us)", "VREF error when REF_OK rises (%)",
                        "Depth in the settled window (V)", "Settle (us)", "Run", "Source"],
                       rows, [7, 7, 13, 11, 11, 10, 9, 18, 14])
    early = [f"{ramp_time(ramp)} at {corner}" for corner, ramp, _, bench in found
             if read_figures(bench).get("refok_us", 0) < 0]
    if early:
        lines += [f"REF_OK rose before VDD reached 90% in these runs ({', '.join(early)}), "
                  "so their REF_OK times are negative.", ""]
    return lines


def records_part(records, ripple, limit_cycle):
    rows = []
    for kind, label, record in (("ripple", "ripple", ripple),
                                ("limit_cycle", "limit cycle", limit_cycle)):
        if record is None:
            rows.append([label, f"record ``{records / RECORDS[kind][0]}`` is not there yet",
                         "", "", "", "", "", ""])
            continue
        for entry in record.rows:
            rows.append([label, entry["corner"], f"{entry['load_na']:g}",
                         f"{entry['duration_ms']:g}", f"{entry['mean_depth_v']:.3f}",
                         f"{entry['ripple_mv']:.1f}", f"{entry['period_us']:.0f}",
                         f"``{record.label}``"])
    return list_table(["Record", "Corner", "Added load (nA)", "Length (ms)", "Mean depth (V)",
                       "Ripple (mV)", "Period (us)", "Run"], rows, [12, 8, 12, 10, 12, 10, 10, 26])


def codetable_part(corners, runs):
    tables = {name: codetable_levels(runs, name) for name in corners}
    tables = {name: table for name, table in tables.items() if table is not None}
    if not tables:
        return ["No trim run is in these folders, so the code table is not shown.", ""]
    columns = []
    for name, (trips, levels) in tables.items():
        columns.append((name, trips if levels is None else levels, levels is None))
    half = 16
    rows = []
    for code in range(half):
        cells = []
        for shown in (code, code + half):
            cells.append(str(shown))
            cells += [f"{values[shown]:.3f}" + " (trip)" * trip_only
                      for _, values, trip_only in columns]
        rows.append(cells)
    header = (["Code"] + [f"{name} (V)" for name, _, _ in columns]) * 2
    lines = list_table(header, rows)
    trip_only = [name for name, _, trip in columns if trip]
    if trip_only:
        lines += [f"The trim run at {', '.join(trip_only)} printed no offset from trip to "
                  "regulated mean, so that column gives the trip depth of each code alone "
                  "(marked trip).", ""]
    return lines


# code tables of the trim bench

def codetable_file(runs, corner):
    """codetable.csv of the trim bench's last search round at a corner."""
    _, folder = bench_folder(runs, "trim", corner)
    if folder is None:
        return None
    rounds = []
    for path in folder.glob("codetable_*/codetable.csv"):
        match = re.fullmatch(r"codetable_(\d+)", path.parent.name)
        if match:
            rounds.append((int(match.group(1)), path))
    return max(rounds)[1] if rounds else None


def read_codetable(path):
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "code,vref_v,trip_depth_v":
        raise DatasheetError(f"{path}: the first line must be code,vref_v,trip_depth_v")
    trips = {}
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3:
            raise DatasheetError(f"{path}, line {index}: {len(fields)} fields, expected 3")
        trips[int(number(fields[0], f"{path}, line {index}"))] = number(
            fields[2], f"{path}, line {index}")
    if sorted(trips) != list(range(32)):
        raise DatasheetError(f"{path} does not hold codes 0 to 31 once each")
    return np.array([trips[code] for code in range(32)])


def codetable_levels(runs, corner):
    """Trip depth of every code and, where the run printed its offset, the regulated level."""
    path = codetable_file(runs, corner)
    if path is None:
        return None
    trips = read_codetable(path)
    _, figures = log_figures(runs, "trim", corner)
    offset = figures.get("offset_mv")
    return trips, None if offset is None else trips + 1e-3 * offset


def codetable_level(runs, corner, code):
    table = codetable_levels(runs, corner)
    if table is None or table[1] is None:
        return None
    return float(table[1][code])


# plots

def read_wrdata(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise DatasheetError(f"{path}: {data.shape[1]} columns and {data.shape[0]} points, "
                             f"expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def figure(rows=1, height=3.0):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    plot, axes = pyplot.subplots(rows, 1, figsize=(6.4, height), dpi=100, squeeze=False)
    return pyplot, plot, list(axes[:, 0])


def save(pyplot, plot, path):
    plot.tight_layout()
    for dpi in (100, 80, 64):
        plot.savefig(path, dpi=dpi, metadata={
            "Description": "generated by make datasheet (doc/datasheet.py); do not edit"})
        size = path.stat().st_size
        if size <= PLOT_LIMIT_BYTES:
            break
    pyplot.close(plot)
    say(f"drew {path.name} ({size // 1000} kB at {dpi} dpi)")
    if size > PLOT_LIMIT_BYTES:
        say(f"warning: {path.name} is larger than {PLOT_LIMIT_BYTES // 1000} kB")


def thin(time, *waves, points=4000):
    """Every n-th point, so that a plot of a long run stays small."""
    step = max(1, len(time) // points)
    return [time[::step]] + [wave[::step] for wave in waves]


def plot_startup(runs, path):
    found = []
    for corner in ("tt", "ss"):
        run, folder = bench_folder(runs, "system", corner)
        if folder is not None and (folder / "system.txt").is_file():
            found.append((corner, run, folder / "system.txt"))
    if not found:
        say("no system run with system.txt at tt or ss: start-up plot not made")
        return None
    pyplot, plot, panels = figure(len(found), 2.6 * len(found))
    for index, ((corner, run, data), axes) in enumerate(zip(found, panels)):
        time, (well, vdd, vref, ref_ok, *_) = read_wrdata(data, 7)
        time, well, vdd, vref, ref_ok = thin(time, well, vdd, vref, ref_ok)
        axes.plot(1e6 * time, -well, label="depth -V(VWELL)", color="tab:blue")
        axes.plot(1e6 * time, vref, label="VREF", color="tab:orange")
        axes.plot(1e6 * time, ref_ok, label="REF_OK", color="tab:green", linewidth=0.8)
        axes.plot(1e6 * time, vdd, label="VDD", color="0.6", linewidth=0.8, linestyle="--")
        axes.axhspan(0.57, 0.63, color="tab:blue", alpha=0.1)
        axes.set_ylabel("V")
        axes.set_title(f"{corner}: system bench, {run.label}", fontsize=9)
        axes.grid(alpha=0.3)
        if index == 0:
            axes.legend(fontsize=7, loc="center right")
    axes.set_xlabel("time (us)")
    save(pyplot, plot, path)
    return [(corner, run.label, bench_source(run, data.parent)) for corner, run, data in found]


def plot_ripple(runs, path):
    found = []
    for corner in ("tt", "ss", "ff"):
        run, folder = bench_folder(runs, "ripple", corner)
        if folder is not None and (folder / "ripple.txt").is_file():
            found.append((corner, run, folder / "ripple.txt"))
    if not found:
        say("no ripple run with ripple.txt: ripple plot not made")
        return None
    pyplot, plot, (axes,) = figure()
    for corner, run, data in found:
        time, (well, *_) = read_wrdata(data, 4)
        time, well = thin(time, well)
        axes.plot(1e6 * time, 1e3 * -well, label=corner, linewidth=0.9)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("depth -V(VWELL) (mV)")
    axes.set_title("ripple bench, 50 nA added, code 13", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(pyplot, plot, path)
    return [(corner, run.label, bench_source(run, data.parent)) for corner, run, data in found]


def plot_codetable(corners, runs, path):
    tables = {name: codetable_levels(runs, name) for name in corners}
    tables = {name: table for name, table in tables.items() if table is not None}
    if not tables:
        say("no trim run with codetable.csv: code table plot not made")
        return None
    pyplot, plot, (axes,) = figure()
    codes = np.arange(32)
    for name, (trips, levels) in tables.items():
        if levels is not None:
            axes.plot(codes, levels, marker=".", label=f"{name}, regulated")
        else:
            axes.plot(codes, trips, marker=".", linestyle=":", label=f"{name}, trip only")
    axes.axhspan(0.45, 0.75, color="0.5", alpha=0.1)
    axes.set_xlabel("TRIM[4:0]")
    axes.set_ylabel("depth -V(VWELL) (V)")
    axes.set_title("trim bench code table", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(pyplot, plot, path)
    made = []
    for name in tables:
        run, folder = bench_folder(runs, "trim", name)
        made.append((name, run.label, bench_source(run, folder)))
    return made


def plot_trimtemp(runs, record, path):
    benches = []
    for name in ("tt", "ss", "ff"):
        run, folder = bench_folder(runs, "trimtemp", name)
        if folder is None:
            continue
        figures = read_figures(folder)
        points = [(temp, figures.get(f"depth_{temp}c_v")) for temp in TRIM_TEMPS]
        points = [(temp, 1e3 * (depth - TARGET_DEPTH)) for temp, depth in points
                  if depth is not None]
        if points:
            benches.append((name, run, folder, figures.get("trimmed_code"), points))
    if not benches and record is None:
        say("no trimtemp run and no trimtemp_model.csv: trimmed error plot not made")
        return None

    # transistor runs as markers, the model's sweep as lines
    pyplot, plot, (axes,) = figure()
    colors = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
    for name, run, _, code, points in benches:
        code_text = f", code {code:.0f}" if code is not None else ""
        axes.plot([temp for temp, _ in points], [error for _, error in points], marker="o",
                  linestyle="none", color=colors.get(name), label=f"{name}{code_text}, trimtemp")
    if record is not None:
        for name in dict.fromkeys(entry["corner"] for entry in record.rows):
            entries = sorted((entry for entry in record.rows if entry["corner"] == name),
                             key=lambda entry: entry["temp_c"])
            axes.plot([entry["temp_c"] for entry in entries],
                      [signed_error(entry) for entry in entries], color=colors.get(name),
                      label=f"{name}, code {entries[0]['code']:.0f}, model")
    for bound in (-TRIM_LIMIT_MV, TRIM_LIMIT_MV):
        axes.axhline(bound, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("depth less 0.60 V (mV)")
    axes.set_title("code trimmed at 27 C", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(pyplot, plot, path)
    made = [(name, run.label, bench_source(run, folder)) for name, run, folder, _, _ in benches]
    if record is not None:
        corners = ", ".join(dict.fromkeys(entry["corner"] for entry in record.rows))
        made.append((corners, record.label, "model"))
    return made


def figure_lines(name, made, caption):
    if made is None:
        return [f"The plot {name} was not made: {caption[1]}", ""]
    places = ", ".join(f"{corner} from ``{label}``" for corner, label, _ in made)
    sources = " and ".join(dict.fromkeys(words for _, _, words in made))
    return [f".. figure:: {name}", "   :width: 90%", "",
            f"   {caption[0]} ({places}). Source: {sources}.", ""]


# the generated file

def generate(folders, root, doc, records, ramps="build/ramps"):
    root, doc, records, ramps = Path(root), Path(doc), Path(records), Path(ramps)
    corners, rows = load_rows(root)
    runs = find_runs(folders, root)
    attach_sources(runs, rows)
    summaries = summarize(rows, runs, corners)
    recorded = {kind: read_record(records, kind) for kind in RECORDS}
    main = list(corners)

    # Draw the plots apart and move them into doc/ only once the tables are made too, so a
    # garbled input leaves the last datasheet as it was.
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        startup = plot_startup(runs, scratch / PLOTS[0])
        ripple = plot_ripple(runs, scratch / PLOTS[1])
        codetable = plot_codetable(main, runs, scratch / PLOTS[2])
        trimtemp = plot_trimtemp(runs, recorded["trimtemp"], scratch / PLOTS[3])

        # tables
        labels = " ".join(relative(Path(folder), root) for folder in folders)
        lines = [f'.. generated by make datasheet RUNS="{labels}" '
                 f'RAMPS="{relative(ramps, root)}" (doc/datasheet.py); do not edit', ""]
        lines += part("runs", runs_part(runs, records, recorded))
        lines += part("corners", corners_part(corners))
        lines += part("figures", figures_part(summaries, locked=True))
        lines += part("project figures", figures_part(summaries, locked=False))
        lines += part("startup", figure_lines(PLOTS[0], startup, (
            "Well depth, VREF, REF_OK and VDD from power-on at code 13",
            "no system run at tt or ss is in these folders.")))
        lines += part("ripple", figure_lines(PLOTS[1], ripple, (
            "Well depth in regulation at code 13 with 50 nA added",
            "no ripple run is in these folders.")))
        lines += part("codetable", figure_lines(PLOTS[2], codetable, (
            "Regulated depth of every code, the trip depth plus the run's offset",
            "no trim run is in these folders.")) + codetable_part(main, runs))
        lines += part("before", before_trim_part(main, summaries, runs, records,
                                                  recorded["mismatch"]))
        lines += part("after", after_trim_part(("tt", "ss", "ff"), runs, records,
                                               recorded["trimtemp"], recorded["mismatch"])
                      + figure_lines(PLOTS[3], trimtemp, (
                          "Error of the mean well level from -0.60 V with the code trimmed at "
                          "27 C, trimtemp bench as markers and the model as lines",
                          "no trimtemp run is in these folders and the record "
                          f"{records / RECORDS['trimtemp'][0]} is not there yet.")))
        lines += part("records", records_part(records, recorded["ripple"],
                                              recorded["limit_cycle"]))
        lines += part("ramps", ramps_part(ramps, root))

        # replace the datasheet's files
        doc.mkdir(parents=True, exist_ok=True)
        for name in PLOTS:
            (doc / name).unlink(missing_ok=True)
            if (scratch / name).is_file():
                shutil.move(scratch / name, doc / name)
    out = doc / "datasheet_tables.rst"
    out.write_text("\n".join(lines).rstrip() + "\n")
    say(f"wrote {out}")
    return summaries


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", default=["build/signoff"],
                        help="run folders that hold spec/values.csv, or folders of such runs")
    parser.add_argument("--root", default=".", help="project root with signoff/")
    parser.add_argument("--doc", default="doc", help="folder for the tables and plots")
    parser.add_argument("--records", default="doc/records", help="folder of the model's records")
    parser.add_argument("--ramps", default="build/ramps", help="folder of the runs of make ramps")
    args = parser.parse_args(argv)
    try:
        generate(args.folders, args.root, args.doc, args.records, args.ramps)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
