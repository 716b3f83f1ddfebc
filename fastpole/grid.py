"""Current into x over the grid of process, supply and temperature, from the noise bench."""

import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/fastpole.toml"
GRID_CONFIG = "grid.toml"

# ss, tt and ff run at the sign-off corner that carries them, with its passives. The skewed
# processes have no sign-off corner, so they get corners of their own with typical passives.
PROCESSES = (("ss", "slow_cold"), ("tt", "tt"), ("ff", "fast_hot"), ("sf", "skew_sf"),
             ("fs", "skew_fs"))
SKEW_CORNERS = {
    "skew_sf": {"process": "sf", "vdd": 1.2, "temp": 27},
    "skew_fs": {"process": "fs", "vdd": 1.2, "temp": 27},
}
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (0.0, 27.0, 70.0)

# ix_pa is read at the solver's defaults, ix_tight_pa at abstol 1e-16 A and vntol 1 nV.
SETUPS = (("ix_pa", "defaults"), ("ix_tight_pa", "abstol 1e-16 A, vntol 1 nV"))
LIMIT_PA = 2.0

FIGURE_LINE = re.compile(r"^noise (?P<corner>\w+) (?P<where>[^:]*): (?P<figures>.*)$")
TEMPERATURE = re.compile(r"(?:^| )temp=(?P<temp>[-+0-9.eE]+)(?: |$)")
PAIR = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


class GridError(ValueError):
    """A grid run that is missing, failed or printed no figure."""


def cores():
    """Simulations run side by side: 4 on the shared machine unless CORES says otherwise."""
    text = os.environ.get("CORES", "4")
    try:
        count = int(text)
    except ValueError:
        raise GridError(f"CORES={text}: not a whole number") from None
    if count < 1:
        raise GridError(f"CORES={text}: fewer than one")
    return count


# BUILD CONFIGURATION

def corner_lines(name, corner):
    """A [[corner]] table with vref at half the supply and the digital supply at it."""
    vdd = corner["vdd"]
    lines = ["[[corner]]", f'name = "{name}"']
    lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
    return lines + [f"params = {{vref = {vdd / 2:g}, vdig = {vdd:g}}}", ""]


def grid_config(extra=None):
    """A configuration that includes the channel's own and adds the skewed corners and extra."""
    lines = [f'include = "{CONFIG}"', ""]
    for name, corner in (SKEW_CORNERS | (extra or {})).items():
        lines += corner_lines(name, corner)
    return "\n".join(lines)


# READING RUNS

def read_points(text, corner):
    """Figures of the noise bench at each temperature of one signoff sim run, from its output."""
    points = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match["corner"] != corner:
            continue
        temperature = TEMPERATURE.search(match["where"])
        if not temperature:
            raise GridError(f"no temperature in '{line.strip()}'")
        figures = {}
        for item in match["figures"].split(", "):
            pair = PAIR.match(item.strip())
            if not pair:
                continue
            try:
                figures[pair["name"]] = float(pair["value"])
            except ValueError:
                continue
        points[float(temperature["temp"])] = figures
    return points


def grid_rows(process, corner, supply, text):
    points = read_points(text, corner)
    rows = []
    for temp in TEMPERATURES:
        if temp not in points:
            raise GridError(f"{corner} vdd={supply:g} temp={temp:g}: no figures were printed")
        row = {"process": process, "corner": corner, "vdd": supply, "temp": temp}
        for name, _ in SETUPS:
            if name not in points[temp]:
                raise GridError(f"{corner} vdd={supply:g} temp={temp:g}: no {name}")
            row[name] = points[temp][name]
        rows.append(row)
    return rows


# RANKING

def furthest(rows, name, count):
    """The count rows whose figure lies furthest from zero, furthest first."""
    if len(rows) < count:
        raise GridError(f"{len(rows)} grid points, fewer than {count}")
    return sorted(rows, key=lambda row: abs(row[name]), reverse=True)[:count]


def furthest_by_sign(rows, name, count):
    """Up to count rows of each sign whose figure lies furthest from zero: the positive ones,
    then the negative ones, each furthest first. A sign with fewer points gives what it has."""
    if not rows:
        raise GridError("no grid points")
    positive = [row for row in rows if row[name] > 0]
    negative = [row for row in rows if row[name] < 0]
    return (sorted(positive, key=lambda row: row[name], reverse=True)[:count]
            + sorted(negative, key=lambda row: row[name])[:count])


def worst(rows, name):
    """The row whose figure lies furthest from zero."""
    return furthest(rows, name, 1)[0]


def outside(rows, name, limit=LIMIT_PA):
    return [row for row in rows if abs(row[name]) > limit]


# RUNNING

def point_settings(point):
    """signoff sim's settings for a grid point: its corner, supply, reference and temperature."""
    vdd = point["vdd"]
    settings = ["--corner", point["corner"], "--at", f"vdd={vdd:g}", "--at", f"vref={vdd / 2:g}",
                "--at", f"vdig={vdd:g}"]
    temp = point["temp"]
    if isinstance(temp, (tuple, list)):
        return settings + ["--at", "temp=" + ",".join(f"{value:g}" for value in temp)]
    return settings + ["--at", f"temp={temp:g}"]


def run_point(config, process, corner, supply, folder):
    """The noise bench at one process and supply, at every temperature, on one core."""
    point = {"corner": corner, "vdd": supply, "temp": TEMPERATURES}
    command = ["signoff", "sim", str(config), "noise", "-j", "1", "--samples", "0",
               *point_settings(point), "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder).parent / f"{corner}_{supply:g}.log").write_text(result.stdout + result.stderr)
    return grid_rows(process, corner, supply, result.stdout)


def run(folder, config):
    """Every point of the grid, CORES runs at a time; returns the rows in grid order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(process, corner, supply) for process, corner in PROCESSES for supply in SUPPLIES]
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        futures = [pool.submit(run_point, config, process, corner, supply,
                               folder / f"{corner}_{supply:g}")
                   for process, corner, supply in jobs]
        rows, errors = [], []
        for future in futures:
            try:
                rows += future.result()
            except GridError as error:
                errors.append(str(error))
    if errors:
        raise GridError("; ".join(errors))
    return rows


def write_csv(rows, path):
    names = ["process", "corner", "vdd", "temp"] + [name for name, _ in SETUPS]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise GridError(f"{path}: missing")
    rows = []
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                row = {"process": line["process"], "corner": line["corner"],
                       "vdd": float(line["vdd"]), "temp": float(line["temp"])}
                for name, _ in SETUPS:
                    row[name] = float(line[name])
            except (KeyError, TypeError, ValueError) as error:
                raise GridError(f"{path}: unparsed line {line}") from error
            rows.append(row)
    expected = {(process, supply, temp) for process, _ in PROCESSES for supply in SUPPLIES
                for temp in TEMPERATURES}
    found = [(row["process"], row["vdd"], row["temp"]) for row in rows]
    if len(found) != len(expected) or set(found) != expected:
        missing = sorted(expected - set(found))
        raise GridError(f"{path}: {len(rows)} points, not the {len(expected)} of the grid"
                        + (f" (first missing: {missing[0]})" if missing else ""))
    return rows


def summary(rows):
    """One line per set-up: the ends, the points outside the limit and the furthest of each sign."""
    lines = []
    for name, label in SETUPS:
        ends = furthest_by_sign(rows, name, 1)
        where = ", ".join(f"{row[name]:+.2f} pA at {row['process']} vdd={row['vdd']:g} "
                          f"temp={row['temp']:g}" for row in ends)
        lines.append(f"{name} ({label}): {min(r[name] for r in rows):.3f} to "
                     f"{max(r[name] for r in rows):.3f} pA, {len(outside(rows, name))} points "
                     f"outside {LIMIT_PA:g} pA, furthest {where}")
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m fastpole.grid OUTPUT_FOLDER [CONFIG]", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    if len(argv) == 3:
        config = Path(argv[2])
    else:
        config = folder / GRID_CONFIG
        config.write_text(grid_config())
    try:
        rows = run(folder, config)
    except GridError as error:
        print(f"grid: {error}", file=sys.stderr)
        return 1
    write_csv(rows, folder / "grid.csv")
    for row in rows:
        print(f"{row['process']} vdd={row['vdd']:g} temp={row['temp']:g}: "
              + ", ".join(f"{name}={row[name]:.3f}" for name, _ in SETUPS))
    for line in summary(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
