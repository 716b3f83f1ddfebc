"""Current into x over the grid of process, supply and temperature, from the noise bench."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/fastpole.toml"

# Each process runs at the sign-off corner that carries it, with that corner's passives.
PROCESSES = (("ss", "slow_cold"), ("tt", "tt"), ("ff", "fast_hot"))
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (0.0, 27.0, 70.0)

# ix_pa is read at the solver's defaults, ix_tight_pa at abstol 1e-16 A and vntol 1 nV.
SETUPS = (("ix_pa", "defaults"), ("ix_tight_pa", "abstol 1e-16 A, vntol 1 nV"))
LIMIT_PA = 2.0
CORES = max(1, min(8, os.cpu_count() or 1))

FIGURE_LINE = re.compile(r"^noise (?P<corner>\w+) (?P<where>[^:]*): (?P<figures>.*)$")
TEMPERATURE = re.compile(r"(?:^| )temp=(?P<temp>[-+0-9.eE]+)(?: |$)")
PAIR = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


class GridError(ValueError):
    """A grid run that is missing, failed or printed no figure."""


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


def furthest(rows, name, count):
    """The count rows whose figure lies furthest from zero, furthest first."""
    if len(rows) < count:
        raise GridError(f"{len(rows)} grid points, fewer than {count}")
    return sorted(rows, key=lambda row: abs(row[name]), reverse=True)[:count]


def worst(rows, name):
    """The row whose figure lies furthest from zero."""
    return furthest(rows, name, 1)[0]


def outside(rows, name, limit=LIMIT_PA):
    return [row for row in rows if abs(row[name]) > limit]


def run_point(process, corner, supply, folder):
    command = ["signoff", "sim", CONFIG, "noise", "-j", str(CORES), "--corner", corner,
               "--samples", "0", "--at", f"vdd={supply:g}", "--at", f"vref={supply / 2:g}",
               "--at", f"vdig={supply:g}",
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in TEMPERATURES),
               "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder).parent / f"{corner}_{supply:g}.log").write_text(result.stdout + result.stderr)
    return grid_rows(process, corner, supply, result.stdout)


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
    expected = len(PROCESSES) * len(SUPPLIES) * len(TEMPERATURES)
    if len(rows) != expected:
        raise GridError(f"{path}: {len(rows)} points, not {expected}")
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m fastpole.grid OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    try:
        for process, corner in PROCESSES:
            for supply in SUPPLIES:
                rows += run_point(process, corner, supply, folder / f"{corner}_{supply:g}")
    except GridError as error:
        print(f"grid: {error}", file=sys.stderr)
        return 1
    write_csv(rows, folder / "grid.csv")
    for row in rows:
        print(f"{row['process']} vdd={row['vdd']:g} temp={row['temp']:g}: "
              + ", ".join(f"{name}={row[name]:.3f}" for name, _ in SETUPS))
    for name, label in SETUPS:
        far = worst(rows, name)
        print(f"{name} ({label}): {min(r[name] for r in rows):.3f} to {max(r[name] for r in rows):.3f} pA, "
              f"{len(outside(rows, name))} points outside {LIMIT_PA:g} pA, furthest at "
              f"{far['process']} vdd={far['vdd']:g} temp={far['temp']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
