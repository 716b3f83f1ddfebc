import argparse
import csv
import datetime
import json
import math
import os
import re
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from fastpole import measure, model, post  # noqa: E402

CHANNEL = "fastpole"
ARRAY = "scnet"
CONFIGS = {CHANNEL: "signoff/fastpole.toml", ARRAY: "signoff/scnet.toml"}
FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan)$")
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (not measured|measured|met|missed)(?: on the schematic)?: (.*)$")
EXTRACTED = "scnet, extracted by Magic"
PICTURE_SIZE = (6.0, 3.5)
PICTURE_DPI = 100
COMMAND_SOURCES = {"model": "model", "seq_bench": "RTL simulation (Icarus)",
                   "seq_flow": "routed layout (OpenROAD)"}
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red",
                  "fast_hot_low": "tab:orange", "typical_hot": "tab:purple"}


class DatasheetError(ValueError):
    """An input of the datasheet that is missing, truncated or cannot be read."""


# CONFIGURATION

@dataclass
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    path: Path
    corners: dict
    rows: list
    benches: dict


def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def load_config(project, relative, name):
    """Corners, rows and benches of a configuration and the file it includes."""
    path = project / relative
    parts = [read_toml(path)]
    if "include" in parts[0]:
        parts.insert(0, read_toml(project / parts[0]["include"]))
    corners, rows, benches = {}, [], {}
    for part in parts:
        corners |= {corner["name"]: corner for corner in part.get("corner", [])}
        benches |= {bench["name"]: bench for bench in part.get("bench", [])}
        for entry in part.get("spec", []):
            try:
                rows.append(Row(name=entry["name"], figure=entry["figure"], min=entry.get("min"),
                                max=entry.get("max"), unit=entry.get("unit", ""), about=entry.get("about", ""),
                                stretch=entry.get("stretch", False), corners=entry.get("corners", [])))
            except KeyError as error:
                raise DatasheetError(f"{path}: a [[spec]] row has no {error.args[0]}") from error
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corner or no [[spec]] row")
    return Config(name, path, corners, rows, benches)


# SIGN-OFF OUTPUT

@dataclass
class Run:
    config: Config
    folder: Path
    report: dict
    values: dict
    started: datetime.datetime


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from error
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    if not isinstance(spec, dict) or "items" not in spec or "notes" not in spec or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict or no spec check with items and notes")
    return report


def read_values(folder, config):
    """Every value of values.csv by row, as (value, where) pairs in file order."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: not the header row,where,value,unit,netlist")
    known = {row.name: row for row in config.rows}
    values = {}
    for place, line in enumerate(lines[1:], start=2):
        if len(line) != 5 or line[0] not in known:
            raise DatasheetError(f"{path}, line {place}: unparsed line {','.join(line)!r}")
        try:
            value = float(line[2])
        except ValueError as error:
            raise DatasheetError(f"{path}, line {place}: unparsed value {line[2]!r}") from error
        if not math.isfinite(value) or line[3] != known[line[0]].unit:
            raise DatasheetError(f"{path}, line {place}: value {line[2]!r} {line[3]!r} is not a finite "
                                 f"number in {known[line[0]].unit!r}")
        values.setdefault(line[0], []).append((value, line[1]))
    return values


def start_time(folder):
    """The oldest file of the run folder, since signoff empties the folder when a run starts."""
    times = [path.lstat().st_mtime for path in folder.rglob("*") if not path.is_symlink()]
    return datetime.datetime.fromtimestamp(min(times), datetime.timezone.utc)


def read_run(build, config):
    folder = build / "signoff" / config.name
    report = read_report(folder)
    return Run(config, folder, report, read_values(folder, config), start_time(folder))


def printed(path):
    """Figures of a post.log, or None when the run wrote none."""
    if not path.is_file():
        return None
    figures = {}
    for place, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}, line {place}: unparsed line {line.strip()!r}")
        figures[match[1]] = float(match[2])
    return figures


def run_folder(run, bench, corner):
    return run.folder / "spec" / bench / corner


# ROWS

def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        return f"{number(row.min)} to {number(row.max)}{unit}"
    if row.min is not None:
        return f"at least {number(row.min)}{unit}"
    if row.max is not None:
        return f"at most {number(row.max)}{unit}"
    return "no limit"


def margin(row, value):
    """Distance of value inside its nearest limit, negative outside."""
    sides = [value - row.min if row.min is not None else math.inf,
             row.max - value if row.max is not None else math.inf]
    return min(sides)


def worst(row, values):
    """The (value, where) pair closest to a limit or furthest outside one; the first on a tie."""
    if not values:
        raise DatasheetError(f"{row.name}: no value to pick from")
    return min(values, key=lambda pair: margin(row, pair[0]))


@dataclass
class Result:
    row: Row
    status: str              # met, unmet, measured (no limit) or not measured
    figure: float | None = None
    where: str = ""
    margin: float | None = None
    source: str = ""
    note: str = ""


def short_reason(text):
    """The first clause of a report's text, without the log path after it."""
    return re.sub(r"\s+", " ", text.split(";")[0]).strip()


def report_status(run, row, measured):
    """Status and note of a row as the report judged it."""
    spec = run.report["checks"]["spec"]
    if row.stretch:
        for note in spec["notes"]:
            match = STRETCH_NOTE.match(note)
            if match and match[1] == row.name:
                word = {"met": "met", "missed": "unmet", "measured": "measured"}.get(match[2], "not measured")
                return word, "" if measured else short_reason(match[3])
        raise DatasheetError(f"{run.folder / 'report.json'}: no note for the stretch row {row.name}")
    items = [item for item in spec["items"] if item.get("name") == row.name]
    if len(items) != 1 or items[0].get("status") not in ("pass", "fail", "error"):
        raise DatasheetError(f"{run.folder / 'report.json'}: no single judged item for the row {row.name}")
    item = items[0]
    if item["status"] == "pass":
        return "met", ""
    note = short_reason(item.get("text", ""))
    if item.get("pending"):
        note += f" (pending: {item['pending']})"
    if item.get("may_stand"):
        note += " (recorded as out of reach)"
    return ("unmet" if measured else "not measured"), note


def judge_row(run, row):
    values = run.values.get(row.name, [])
    status, note = report_status(run, row, bool(values))
    result = Result(row, status, source=source(run, row), note=note)
    if not values:
        if status == "met":
            raise DatasheetError(f"{run.folder}: the report passes {row.name}, but values.csv holds no value")
        return result
    if row.min is None and row.max is None:
        result.figure, result.where = values[0]
        return result
    result.figure, result.where = worst(row, values)
    result.margin = margin(row, result.figure)
    if (status == "met") != (result.margin >= 0) and not (status == "unmet" and note):
        raise DatasheetError(f"{run.folder}: the report calls {row.name} {status}, "
                             f"but its worst value {result.figure:g} is {result.margin:g} inside its limit")
    return result


def source(run, row):
    """What the row's figure was simulated on."""
    bench = run.config.benches.get(row.bench)
    if row.bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[row.bench]
    if bench is None:
        return "no bench"
    if "command" in bench:
        raise DatasheetError(f"{run.config.path}: no source is known for the command bench {row.bench}")
    folders = [path.parent for path in (run.folder / "spec" / row.bench).glob("*/cells.spice")]
    if not folders:
        return "transistors"
    extracted = {EXTRACTED in (folder / "cells.spice").read_text() for folder in folders}
    if len(extracted) > 1:
        raise DatasheetError(f"{run.folder / 'spec' / row.bench}: some runs have scnet extracted and some do not")
    extracted = extracted.pop()
    if run.config.name == ARRAY:
        if not extracted:
            raise DatasheetError(f"{run.folder / 'spec' / row.bench}: scnet is not extracted in its own configuration")
        return "scnet alone, extracted"
    return "transistors, scnet extracted" if extracted else "transistors, schematic"


# NUMBERS AND TABLES

def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e7:
        return str(int(value))
    if 1e-2 <= abs(value) < 1e4:
        return f"{value:.4g}"
    if 1e4 <= abs(value) < 1e7:
        return f"{value:,.0f}"
    exponent = math.floor(math.log10(abs(value)))
    mantissa = value / 10 ** exponent
    if round(abs(mantissa), 3) >= 10:
        mantissa, exponent = mantissa / 10, exponent + 1
    return f"{mantissa:.4g}e{exponent}"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell != "" else
                         f"   {'*' if index == 0 else ' '} -")
    return "\n".join(lines)


def result_cells(result):
    row = result.row
    unit = f" {row.unit}" if row.unit else ""
    status = result.status + (" (stretch)" if row.stretch else "")
    if result.figure is None:
        return [f"``{row.name}``", row.about, limit_text(row), "not measured", "", "", result.source, status]
    return [f"``{row.name}``", row.about, limit_text(row), f"{number(result.figure)}{unit}", result.where,
            f"{number(result.margin)}{unit}", result.source, status]


# PLOTS

def new_picture():
    figure, axes = plt.subplots(figsize=PICTURE_SIZE)
    axes.grid(True, which="both", linewidth=0.3, alpha=0.5)
    return figure, axes


def save_picture(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PICTURE_DPI, metadata={"Software": None})
    plt.close(figure)


def corner_value(run, row_name, corner):
    matches = [value for value, where in run.values.get(row_name, []) if where == corner]
    return matches[0] if matches else None


def bench_figures(run, bench, corner, row_name, names):
    """Printed figures of one run, or None where the run gave no value for its row. A run that the
    report holds a value for must have printed every name, and agree with the report."""
    found = printed(run_folder(run, bench, corner) / "post.log")
    reported = corner_value(run, row_name, corner)
    if found is None or not all(name in found for name in names):
        if reported is not None:
            raise DatasheetError(f"{run_folder(run, bench, corner) / 'post.log'}: missing, or lacks one of "
                                 f"{', '.join(names)}, while values.csv holds {row_name} at {corner}")
        return None
    return found


def agrees(run, row_name, corner, value):
    reported = corner_value(run, row_name, corner)
    if reported is not None and not math.isclose(value, reported, rel_tol=1e-5, abs_tol=1e-12):
        raise DatasheetError(f"{run.folder}: {row_name} at {corner} is {reported:g} in values.csv "
                             f"but {value:g} in its post.log")


@dataclass
class Curve:
    label: str
    times_us: np.ndarray      # period ends after the pulse's end
    offsets_mv: np.ndarray    # period means less the baseline


def protocol_run(folder, vdd):
    """The protocol trace as period means against the baseline, with its pulse and window times."""
    run = post.protocol_figures(folder, vdd)
    end = run["end"]
    return {"times_us": (run["ends"] - end) * 1e6, "offsets_mv": (run["means"] - run["baseline"]) * 1e3,
            "baseline": run["baseline"], "pulse_us": ((run["start"] - end) * 1e6, 0.0),
            "window_us": ((run["open"] - end) * 1e6, (run["close"] - end) * 1e6),
            "horizon_us": post.parameter(run["params"], "horizon") * 1e6,
            "tolerance_mv": post.parameter(run["params"], "tolerance") * 1e3}


def protocol_picture(run, corner, row, path):
    recovery = corner_value(run, row.name, corner)
    if recovery is None:
        return None
    setting = run.config.corners[corner]
    protocol = protocol_run(run_folder(run, "protocol", corner), float(setting["vdd"]))
    figures = bench_figures(run, "protocol", corner, row.name, ["recovery_us"])
    agrees(run, row.name, corner, figures["recovery_us"])
    curves = [Curve(source(run, row), protocol["times_us"], protocol["offsets_mv"])]
    model_recovery = corner_value(run, "recovery_protocol", corner)
    if model_recovery is not None:
        curves.append(Curve("model", *model_trace(run_folder(run, "model", corner) / model.TRACE)))
    tolerance = protocol["tolerance_mv"]

    figure, axes = new_picture()
    axes.axvspan(*protocol["window_us"], color="tab:gray", alpha=0.12, label="5 MHz window")
    axes.axvspan(*protocol["pulse_us"], color="tab:red", alpha=0.2, label="pulse")
    axes.axhspan(-tolerance, tolerance, color="tab:green", alpha=0.12, label=f"within {number(tolerance)} mV")
    for curve in curves:
        axes.plot(curve.times_us, curve.offsets_mv, linewidth=0.9, label=curve.label)
    axes.axvline(row.max, color="tab:red", linestyle="--", linewidth=0.8, label=f"limit {number(row.max)} us")
    axes.axvline(recovery, color="black", linestyle=":", linewidth=0.8, label=f"recovered {number(recovery)} us")
    axes.set_xlim(protocol["window_us"][0] - 100, protocol["horizon_us"])
    axes.set_ylim(-3 * tolerance, 3 * tolerance)
    axes.set_xlabel("time after the pulse ends (us)")
    axes.set_ylabel("period mean - baseline (mV)")
    axes.legend(loc="upper right", fontsize=7)
    save_picture(figure, path)
    return {"recovery": recovery, "baseline_mv": (protocol["baseline"] - setting["params"]["vref"]) * 1e3,
            "late_peak_mv": figures.get("late_peak_mv"), "model_recovery": model_recovery}


def model_trace(path):
    """The model's period ends after the pulse's end and its period means less its baseline, in us and mV."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    if table.shape[1] != 2 or len(table) < 10 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: not two finite columns of rising times")
    return table[:, 0] * 1e6, table[:, 1] * 1e3


def pole_picture(run, path):
    """fL against fck on the left, and the same points as fL/fck on the right, where corners part."""
    benches = (("pole_slow", "pole_ratio_slow", "o"), ("pole_fast", "pole_ratio_fast", "s"))
    rows = {row.name: row for row in run.config.rows}
    low, high = rows["pole_ratio_fast"].min, rows["pole_ratio_fast"].max
    figure, (poles, ratios) = plt.subplots(1, 2, figsize=PICTURE_SIZE)
    clocks = np.geomspace(2e4, 1.2e7, 50)
    poles.fill_between(clocks, low * clocks, high * clocks, color="tab:green", alpha=0.15,
                       label=f"{number(low)} to {number(high)} fck")
    poles.plot(clocks, 2.0e-3 * clocks, color="black", linewidth=0.8, label="fL = 2.0e-3 fck")
    ratios.axhspan(low * 1e3, high * 1e3, color="tab:green", alpha=0.15)
    ratios.axhline(2.0, color="black", linewidth=0.8)

    missing = []
    for bench, row_name, marker in benches:
        for offset, corner in zip((0.8, 0.9, 1.1, 1.25), run.config.corners):
            figures = bench_figures(run, bench, corner, row_name, ["ratio", "clock_khz"])
            if figures is None:
                missing.append(f"{bench} at {corner}")
                continue
            agrees(run, row_name, corner, figures["ratio"])
            clock, ratio = figures["clock_khz"] * 1e3, figures["ratio"]
            style = {"marker": marker, "linestyle": "none", "color": CORNER_COLOURS.get(corner)}
            poles.plot(clock, ratio * clock, **style)
            ratios.plot(clock * offset, ratio * 1e3, label=f"{bench}, {corner}", **style)

    for axes in (poles, ratios):
        axes.set_xscale("log")
        axes.set_xlabel("clock fck (Hz)")
        axes.grid(True, which="both", linewidth=0.3, alpha=0.5)
    poles.set_yscale("log")
    poles.set_ylabel("pole fL (Hz)")
    poles.legend(loc="upper left", fontsize=7)
    ratios.set_xlim(1.5e4, 2e7)
    ratios.set_ylim(low * 1e3 - 0.1, high * 1e3 + 0.1)
    ratios.set_ylabel("fL/fck (1e-3)")
    ratios.legend(loc="lower center", fontsize=6, ncol=2)
    save_picture(figure, path)
    return missing


def noise_picture(run, path):
    row = next(row for row in run.config.rows if row.name == "noise_in")
    figure, axes = new_picture()
    missing, band = [], None
    typical = next(iter(run.config.corners))
    for corner, setting in run.config.corners.items():
        folder = run_folder(run, "noise", corner)
        figure_uv = corner_value(run, row.name, corner)
        if figure_uv is None and not (folder / "noise.txt").is_file():
            missing.append(f"noise at {corner}")
            continue
        table = post.read_table(folder / "noise.txt")
        frequency = post.column(table, "frequency", "noise.txt")
        density = post.column(table, "inoise_spectrum", "noise.txt")
        label = f"{corner}, {number(figure_uv)} uVrms" if figure_uv is not None else f"{corner}, no figure"
        axes.plot(frequency, density * 1e9, color=CORNER_COLOURS.get(corner), linewidth=1.0, label=label)
        params = post.deck_parameters(folder)
        band = (post.parameter(params, "f_low"), post.parameter(params, "f_high"))
        if corner == typical:
            # The switched-capacitor resistor is noiseless in .noise; its density is drawn as added.
            resistance = post.parameter(params, "r_readout")
            current = 4 * measure.BOLTZMANN * (float(setting["temp"]) + 273.15) / resistance
            resistor = np.sqrt(current) / (2 * math.pi * frequency * post.parameter(params, "c1"))
            axes.plot(frequency, resistor * 1e9, color="tab:gray", linestyle="--", linewidth=0.8,
                      label=f"{number(resistance / 1e6)} MOhm SC resistor, added ({corner})")
    if band is None:
        plt.close(figure)
        raise DatasheetError(f"{run.folder / 'spec' / 'noise'}: no noise spectrum at any corner")
    axes.axvspan(*band, color="tab:green", alpha=0.1, label=f"{number(band[0])} Hz to {number(band[1] / 1e3)} kHz")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_ylim(bottom=10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.legend(loc="upper right", fontsize=7)
    save_picture(figure, path)
    return missing, band


def psrr_picture(run, path):
    benches = (("psrr", "psrr_1k", "1k", 1e3), ("psrr_hf", "psrr_1m", "1m", 1e6))
    rows = {row.name: row for row in run.config.rows}
    figure, axes = new_picture()
    missing = []
    for bench, row_name, label, frequency in benches:
        limit = rows[row_name].min
        kind = "stretch" if rows[row_name].stretch else "limit"
        axes.plot([frequency / 2, frequency * 2], [limit, limit], color="black",
                  linestyle=":" if rows[row_name].stretch else "-", linewidth=1.0)
        axes.annotate(f"{kind} {number(limit)} dB", (frequency * 2, limit), fontsize=7,
                      xytext=(3, -3), textcoords="offset points")
        for offset, corner in zip((0.85, 0.95, 1.06, 1.18), run.config.corners):
            names = [f"psrr_vdd_{label}_db", f"psrr_vss_{label}_db"]
            figures = bench_figures(run, bench, corner, row_name, names)
            if figures is None:
                missing.append(f"{bench} at {corner}")
                continue
            agrees(run, row_name, corner, min(figures[name] for name in names))
            for name, marker, rail in zip(names, ("^", "v"), ("vdd", "vss")):
                axes.plot(frequency * offset, figures[name], marker=marker, linestyle="none",
                          color=CORNER_COLOURS.get(corner),
                          label=f"{rail}, {corner}" if bench == "psrr" else None)
    axes.set_xscale("log")
    axes.set_xlim(2e2, 5e6)
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("input-referred rejection (dB)")
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    save_picture(figure, path)
    return missing


# DOCUMENT

INTRODUCTION = """\
Eskar-Fastpole is one recording channel for an electrode of a CMOS microelectrode array for
cultured neurons, where the same electrode also stimulates. It is a switched-capacitor
high-pass preamplifier with a mid-band gain of -C1/C2 = -10 and a low pole that follows its
clock, fL = fck Cs/(2 pi C2). In readout the clock is 50 kHz and the pole sits at 100 Hz.
A fast-mode window around each stimulation pulse raises the clock to 5 MHz and the pole to
10 kHz, so the output forgets the pulse within 450 us of its end instead of tens of
milliseconds.

The channel is built in IHP SG13G2 with sg13_lv devices and cap_cmim capacitors, for a
supply of 1.08 V to 1.32 V and 0 C to 70 C. C1 is 20 pF and C2 is 2 pF, made of 1 pF units in
a drawn common-centroid array. Cs is a small MIM capacitor whose effective value with its
switch and wiring parasitics is 25.1 fF, which puts fL/fck at 2.0e-3. The amplifier is a
two-stage Miller OTA with a large PMOS input pair and a folded first stage, biased by a
beta-multiplier reference with start-up. A two-phase non-overlapping clock generator drives
the transmission-gate switches S1 and S2. A SystemVerilog sequencer makes the
switched-capacitor clock from a 5 MHz master clock, drives the stimulation pair and times
the window.

::

   bath --[R2 || Cc]--R1-- in --+-- C1 -- x --+--------- C2 ---------+-- out --> 1 pF
                                |             +-- S1 --+-- S2 -------+
                   stim pair ---+             |        Cs            |
                                              |        |             |
                                              |       vref           |
                                   ota (-) ---+                      +--- ota out

   vref --10k-- ota (+)      bias --> ota      sequencer --> ck --> clkgen --> S1, S2
"""

PINS = """\
Pins
----

The channel is the subcircuit ``fastpole`` in netlist/fastpole.spice.

{channel}

The stimulation pair's gates are decoded from en, sp and sn by logic on the channel's own vdd
and vss. The PMOS conducts only while en is high with sp/sn = 0/0, and the NMOS only while en
is high with sp/sn = 1/1, so the two never conduct together, and a digital side that is
unpowered (every input at 0 V) or held in reset stimulates nothing. The driver's supply never
sets the gate voltage of the pair, which would turn supply ripple into input current through
the off-state leakage.

The sequencer is the module ``sequencer`` in rtl/sequencer.sv.

{sequencer}
"""

CHANNEL_PINS = [
    ("in", "analog inout", "Electrode node, amplifier input and stimulation output"),
    ("out", "analog out", "Preamplifier output, for a 1 pF sampling load"),
    ("vref", "analog in", "Mid-rail reference at vdd/2, carries no DC current"),
    ("ck", "digital in", "Switched-capacitor clock, 50 kHz in readout and 5 MHz in the window"),
    ("sp", "digital in", "Stimulation PMOS to vdd, active low"),
    ("sn", "digital in", "Stimulation NMOS to vss, active high"),
    ("en", "digital in", "Stimulation enable, active high; both devices stay off while it is low"),
    ("vdd", "supply", "1.08 V to 1.32 V"),
    ("vss", "supply", "Ground"),
]

SEQUENCER_PORTS = [
    ("clk", "in", "5 MHz master clock"),
    ("rst_n", "in", "Asynchronous reset, active low, released synchronously"),
    ("stim", "in", "A rising edge starts one stimulation sequence"),
    ("polarity", "in", "0 stimulates to vdd (sp low), 1 to ground (sn high)"),
    ("fast_hold", "in", "Holds the fast clock while high"),
    ("lead_us[9:0]", "in", "Window opening ahead of the pulse, in us"),
    ("pulse_us[9:0]", "in", "Pulse length, in us"),
    ("tail_us[9:0]", "in", "Window closing after the pulse ends, in us"),
    ("ck", "out", "Switched-capacitor clock to the channel"),
    ("sp, sn", "out", "Stimulation gates to the channel"),
    ("fast", "out", "High while the window is open"),
    ("busy", "out", "High while a sequence runs"),
    ("en", "out", "Stimulation enable, high from the start of a sequence until the window closes (one master cycle after the pulse when tail_us is 0)"),
]

OPERATION = """\
Operation
---------

In readout the sequencer divides the master clock by 100, so ck runs at 50 kHz with a 50%
duty cycle, and holds sp high and sn low. The electrode is then read through C1 with the
100 Hz pole.

With en high the stimulation pair is set by sp and sn as below. With en low both devices are
off whatever sp and sn do.

{codes}

The sequencer never issues the code 0/1, and it holds en low while rst_n is low and after
reset. Its flip-flops come up in an unknown state, so rst_n must be held low while the digital
supply comes up, since en, sp and sn could otherwise hold a stimulating code until the first
reset.

Fast-mode window
~~~~~~~~~~~~~~~~

A rising edge on stim, taken through a synchroniser, starts one sequence. The lengths are
read from the pins in whole microseconds, counted from 1 us ticks of a divide-by-5
prescaler that restarts with each phase, so each phase lasts an exact number of master
cycles.

{timing}

A phase of length zero is skipped. A stim edge while busy is high is ignored. While
fast_hold is high the window stays open without a pulse.

The clock switch is glitch-free. Its gates change on the falling edge of clk, so no high or
low time on ck is shorter than half a master period (100 ns).

After reset the window stays open for tail_us, so the amplifier settles within
microseconds at power-up. busy stays low in this power-up window, and a stim edge during it
starts its sequence at once, with the window kept open.
"""

STIMULATION_CODES = [
    ("1", "0", "Readout, both devices off"),
    ("0", "0", "Electrode driven to vdd"),
    ("1", "1", "Electrode driven to ground"),
    ("0", "1", "Both devices off; the interlock keeps them from shorting vdd to vss"),
]

WINDOW_TIMING = [
    ("Window opens, ck follows clk", "after the stim edge", ""),
    ("Pulse starts", "lead_us after the window opens", "100 us"),
    ("Pulse ends", "pulse_us after it starts", "200 us"),
    ("Window closes, ck returns to clk/100", "tail_us after the pulse ends", "600 us"),
]

CONDITIONS = """\
Test conditions
---------------

Every bench drives the channel through the electrode model, R1 = R2 = 100 kOhm and
Cc = 1 nF, whose bath is tied to the bench's mid-rail source. The vref pin is fed from the
same source through 10 kOhm, and out is loaded by 1 pF. Clocks and gate levels reach the
channel through the kit's sg13g2_buf_2 cell or a resistor, with real edges. The protocol and
recovery_fast benches run the sequencer inside the transient through d_cosim, and the
other benches clock ck from a pulse source. Mismatch rows run 10 fixed seeds at tt.

{corners}
"""

SOURCES = {
    "transistors, scnet extracted": "ngspice on the whole channel, with scnet from its extracted layout and the "
                                    "other cells from their schematics, since only scnet is drawn",
    "transistors, schematic": "ngspice on transistors from the schematics, for a bench that holds no scnet",
    "transistors": "ngspice on transistors, where no run of the bench was found",
    "scnet alone, extracted": "ngspice on the extracted scnet cell alone",
    "model": "the Python model, with its parameters from block runs at the same corner",
    "RTL simulation (Icarus)": "the self-checking sequencer testbench in Icarus Verilog",
    "routed layout (OpenROAD)": "the sequencer through the kit's stock OpenROAD flow",
    "no bench": "no bench measures the row yet",
}


def channel_pins():
    return list_table(["Pin", "Direction", "Description"], CHANNEL_PINS, [12, 18, 70])


def corners_table(config):
    rows = []
    for corner in config.corners.values():
        passives = ", ".join(f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner) or "typical"
        rows.append([corner["name"], corner["process"], f"{number(corner['vdd'])} V", f"{number(corner['temp'])} C",
                     f"{number(corner.get('params', {}).get('vref'))} V", passives])
    return list_table(["Corner", "Process", "vdd", "Temperature", "vref", "Passives"], rows, [16, 12, 12, 16, 12, 16])


def paragraph(text, indent="", first=None):
    return textwrap.fill(text, width=96, initial_indent=indent if first is None else first,
                         subsequent_indent=indent, break_long_words=False, break_on_hyphens=False)


def bullet(text):
    return paragraph(text, "  ", "- ")


def figure_block(picture, caption):
    return f".. figure:: {picture}\n   :width: 600px\n\n{paragraph(caption, '   ')}\n"


def run_label(run):
    return f"the sign-off run of {run.started:%Y-%m-%d}"


def curves_section(run, out, names):
    parts = ["Curves", "------", ""]
    rows = {row.name: row for row in run.config.rows}
    label = run_label(run)

    def made_on(row_name):
        return source(run, rows[row_name]).replace("transistors, scnet", "transistors with scnet")

    protocol_row = rows["protocol_typical"]
    corner = protocol_row.corners[0] if protocol_row.corners else "tt"
    shown = protocol_picture(run, corner, protocol_row, out / names["protocol"])
    if shown is None:
        parts.append(paragraph(f"The protocol bench gave no value at {corner} in {label}, so its recovery "
                               f"is not drawn.") + "\n")
    else:
        caption = (f"Recovery after the 200 us pulse to vdd with its window, as the output's mean over each "
                   f"clock period less the readout baseline. Protocol bench at {corner} in {label}, "
                   f"{made_on(protocol_row.name)} and the sequencer in d_cosim. The output recovers "
                   f"{number(shown['recovery'])} us after the pulse ends")
        caption += (f", against a baseline {number(shown['baseline_mv'])} mV from vref read over the last "
                    f"readout periods before the window opens")
        if shown["late_peak_mv"] is not None:
            caption += (f", and after the window closes its period mean peaks again at "
                        f"{number(shown['late_peak_mv'])} mV from the baseline")
        caption += "."
        if shown["model_recovery"] is None:
            caption += f" The model bench gave no value at {corner}, so the model's curve is not drawn."
        else:
            caption += (f" The model's curve, from the model bench at {corner} in the same run with its "
                        f"parameters from that corner's block runs, recovers {number(shown['model_recovery'])} us "
                        f"after the pulse ends.")
        parts.append(figure_block(names["protocol"], caption))

    missing = pole_picture(run, out / names["pole"])
    caption = (f"Pole against clock, fL = ratio x fck from the exponential fit of the pole_slow (50 kHz) and "
               f"pole_fast (5 MHz) benches in {label}, {made_on('pole_ratio_fast')}.")
    if missing:
        caption += f" No value from {', '.join(missing)}."
    parts.append(figure_block(names["pole"], caption))

    missing, band = noise_picture(run, out / names["noise"])
    caption = (f"Input-referred noise density from .noise with the switches held in phase 1 and the "
               f"electrode model attached, noise bench in {label}, {made_on('noise_in')}. "
               f"ngspice has no periodic noise analysis, so the 800 MOhm switched-capacitor resistor is "
               f"noiseless in .noise and its 4kT/R is added analytically to each integrated figure "
               f"({number(band[0])} Hz to {number(band[1] / 1e3)} kHz) in the legend.")
    if missing:
        caption += f" No spectrum from {', '.join(missing)}."
    parts.append(figure_block(names["noise"], caption))

    missing = psrr_picture(run, out / names["psrr"])
    caption = (f"Input-referred supply rejection of ripple on vdd and on vss at the 50 kHz clock, psrr bench "
               f"at 1 kHz and psrr_hf bench at 1 MHz in {label}, {made_on('psrr_1k')}. "
               f"Each point is one run, and points of one frequency are spread sideways by corner. "
               f"Nothing is measured between the two frequencies.")
    if missing:
        caption += f" No value from {', '.join(missing)}."
    parts.append(figure_block(names["psrr"], caption))
    return "\n".join(parts)


def array_section(array_run):
    report = array_run.report
    figures = report.get("figures", {})
    checks = report["checks"]
    facts = []
    for check in ("drc", "lvs"):
        items = checks.get(check, {}).get("items", [])
        if not items:
            raise DatasheetError(f"{array_run.folder / 'report.json'}: no {check} item")
        facts.append(f"{check.upper()} {items[0]['status']} ({short_reason(items[0]['text'])})")
    if "scnet.area_um2" not in figures or "scnet.wiring_fF" not in figures:
        raise DatasheetError(f"{array_run.folder / 'report.json'}: no scnet area or wiring figure")
    text = (f"scnet is drawn by layout/scnet.tcl in Magic as one common-centroid array of 22 cap_cmim units of "
            f"1 pF, 20 for C1 and 2 for C2 with their top plates on x, in a ring of dummy units, with S1, S2 "
            f"and Cs beside it. In {run_label(array_run)} ({CONFIGS[ARRAY]}) the cell measured "
            f"{number(figures['scnet.area_um2'])} um2 with {number(figures['scnet.wiring_fF'])} fF of "
            f"extracted wiring, and gave {facts[0]} and {facts[1]}.")
    caption = "The drawn scnet, from the GDS that layout/scnet.tcl writes (make layout_png)."
    return "\n".join(["Drawn array", "-----------", "", paragraph(text), "", figure_block("scnet_layout.png", caption)])


def document(channel, array, out, names):
    results = [judge_row(channel, row) for row in channel.config.rows]
    results += [judge_row(array, row) for row in array.config.rows]
    when = f"{channel.started:%Y-%m-%d %H:%M} UTC"
    version = channel.report.get("version", "unknown")
    header = (f".. Generated by python3 -m fastpole.datasheet from the sign-off run started {when} "
              f"(signoff {version}, {CONFIGS[CHANNEL]} and {CONFIGS[ARRAY]}); do not edit.\n")
    parts = [header, "Eskar-Fastpole datasheet", "========================", "", INTRODUCTION]
    parts.append(PINS.format(
        channel=channel_pins(),
        sequencer=list_table(["Port", "Direction", "Description"], SEQUENCER_PORTS, [18, 12, 70])))
    parts.append(OPERATION.format(
        codes=list_table(["sp", "sn", "Electrode"], STIMULATION_CODES, [8, 8, 84]),
        timing=list_table(["Event", "Time", "In the protocol bench"], WINDOW_TIMING, [40, 36, 24])))
    parts.append(CONDITIONS.format(corners=corners_table(channel.config)))

    verdicts = (f"{CONFIGS[CHANNEL]} gave {channel.report['verdict']} and {CONFIGS[ARRAY]} gave "
                f"{array.report['verdict']}")
    used = list(dict.fromkeys(result.source for result in results))
    parts += ["Results", "-------", "",
              paragraph(f"Every row below is a row of the specification or of the project's configuration, as "
                        f"{run_label(channel)} measured it ({verdicts}). The figure is the worst value over the "
                        f"row's corners or samples, and the margin is its distance inside the nearer limit, "
                        f"negative where the row is unmet. Stretch rows are printed and gate nothing. The "
                        f"sources are as follows."), ""]
    parts += [bullet(f"{name}: {SOURCES[name]}.") for name in used]
    parts.append("")
    parts.append(list_table(["Row", "Description", "Limit", "Figure", "Worst at", "Margin", "Source", "Status"],
                            [result_cells(result) for result in results], [12, 30, 11, 9, 10, 8, 10, 10]))
    parts.append("")
    grouped = {}
    for result in results:
        if result.note:
            grouped.setdefault(result.note, []).append(f"``{result.row.name}``")
    if grouped:
        parts += ["The report gives these reasons for rows without a figure or unmet:", ""]
        parts += [bullet(f"{', '.join(names)}: {note}.") for note, names in grouped.items()]
        parts.append("")
    parts.append(curves_section(channel, out, names))
    parts.append(array_section(array))
    return "\n".join(parts).rstrip() + "\n"


PICTURES = {"protocol": "datasheet_protocol.png", "pole": "datasheet_pole.png",
            "noise": "datasheet_noise.png", "psrr": "datasheet_psrr.png"}


def generate(build, project, out):
    configs = {name: load_config(project, path, name) for name, path in CONFIGS.items()}
    channel = read_run(build, configs[CHANNEL])
    array = read_run(build, configs[ARRAY])
    # Both configurations belong to one CI run, which is named by its first start.
    channel.started = array.started = min(channel.started, array.started)

    # Everything is drawn in a scratch folder first, so a failed run leaves no plot of another run.
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out) as scratch:
        scratch = Path(scratch)
        (scratch / "datasheet.rst").write_text(document(channel, array, scratch, PICTURES))
        written = []
        for name in ["datasheet.rst", *PICTURES.values()]:
            if (scratch / name).is_file():
                os.replace(scratch / name, out / name)
                written.append(out / name)
            else:
                (out / name).unlink(missing_ok=True)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fastpole.datasheet",
                                     description="Write the datasheet and its plots from a sign-off build folder.")
    parser.add_argument("build", type=Path, help="build folder of a sign-off run, holding signoff/NAME/")
    parser.add_argument("--project", type=Path, default=Path("."), help="project root with signoff/*.toml")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for datasheet.rst and its plots")
    arguments = parser.parse_args(argv)
    try:
        written = generate(arguments.build, arguments.project, arguments.out)
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"datasheet: generated {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
