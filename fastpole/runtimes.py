"""Wall time and outcome of each bench run of a sign-off, read from its run folders."""

import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CLOSING = "Simulation executed from .control section"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eEinfa]+)\s*$", re.MULTILINE)
CPU = re.compile(r"^cpu_seconds = ([0-9.]+)\s*$", re.MULTILINE)
TIMED_OUT = re.compile(r"had not finished after [0-9.]+ minutes[^;]*; see \S*?spec/(\w+)/")


class RuntimeTableError(ValueError):
    """A configuration or run folder that cannot give the table."""


# CONFIGURATION

def load_config(path):
    """Benches and rows of a configuration, with its included files."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeTableError(f"{path}: missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuntimeTableError(f"{path}: {error}") from error
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = list(config.get("spec", []))
    include = config.get("include")
    if include:
        included = Path(include)
        if not included.is_absolute():
            included = _root_of(path) / included
        extra_benches, extra_rows = load_config(included)
        benches |= extra_benches
        rows += extra_rows
    return benches, rows


def _root_of(config):
    """The project root: configurations live in signoff/ beneath it."""
    return config.resolve().parent.parent


def needed_figures(rows, bench, corner, sampled):
    """Figures that a run of bench at corner must print, for plain runs or mismatch samples."""
    names = set()
    for row in rows:
        owner, _, figure = row.get("figure", "").partition(".")
        if owner != bench or bool(row.get("samples")) != sampled:
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        names.add(figure)
    return names


# RUN FOLDERS

def birth_time(path):
    """Creation time of a file, where the file system keeps one; else its change time."""
    result = subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True)
    try:
        born = int(result.stdout.strip())
    except ValueError:
        born = 0
    return float(born) if result.returncode == 0 and born > 0 else path.stat().st_ctime


def printed_figures(texts):
    names = set()
    for text in texts:
        for name, value in FIGURE.findall(text):
            try:
                number = float(value)
            except ValueError:
                continue
            if math.isfinite(number):
                names.add(name)
    return names


def processor_seconds(texts):
    """The last cpu_seconds that a run printed, or nan."""
    found = [float(value) for text in texts for value in CPU.findall(text)]
    return found[-1] if found else math.nan


def run_outcome(folder, bench, rows, timed_out_benches):
    """(seconds, processor seconds, status) of one run folder. The log is created when the run
    takes its core."""
    corner, sampled = folder.name.split("_sample_")[0], "_sample_" in folder.name
    # A command's own files may hold a run.log of its own, so command.log decides.
    deck = not (folder / "command.log").is_file()
    log = folder / ("run.log" if deck else "command.log")
    if not log.is_file():
        return math.nan, math.nan, "not started"
    logs = [log] + [extra for extra in (folder / "post.log",) if extra.is_file()]
    texts = [path.read_text(errors="replace") for path in logs]
    start = birth_time(log)
    seconds = max(path.stat().st_mtime for path in logs) - start
    cpu = processor_seconds(texts[:1])
    missing = needed_figures(rows, bench["name"], corner, sampled) - printed_figures(texts)
    if not missing:
        return seconds, cpu, "ok" if math.isfinite(cpu) else "ok, but no cpu_seconds"

    # A killed run writes nothing more, so its log cannot give its time: the time-out stands in.
    if deck and CLOSING in texts[0]:
        return seconds, cpu, "no value: " + ", ".join(sorted(missing))
    if bench["name"] in timed_out_benches:
        return 60.0 * bench.get("minutes", math.nan), cpu, "time-out, no value"
    return seconds, cpu, "stopped, no value: " + ", ".join(sorted(missing))


def timed_out_benches(report):
    """Benches that the report names in a time-out."""
    path = Path(report)
    if not path.is_file():
        raise RuntimeTableError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise RuntimeTableError(f"{path}: not JSON ({error})") from error
    names = set()
    for item in data.get("checks", {}).get("spec", {}).get("items", []):
        names.update(TIMED_OUT.findall(item.get("text", "")))
    return names


def folders(parent, pattern):
    return sorted(path for path in Path(parent).glob(pattern) if path.is_dir())


def runtimes(config, out):
    """Rows of (bench, run, seconds, processor seconds, status) for every run folder of a
    sign-off's spec check and of its faults, whose runs are named FAULT/CORNER."""
    benches, rows = load_config(config)
    out = Path(out)
    folder = out / "spec"
    if not folder.is_dir():
        raise RuntimeTableError(f"no run folders under {folder}")
    stopped = timed_out_benches(out / "report.json")
    runs = [(run, run.name) for run in folders(folder, "*/*")]
    for fault in folders(out / "faults", "*"):
        runs += [(run, f"{fault.name}/{run.name}") for run in folders(fault / "run" / "spec", "*/*")]
    table = []
    for run, name in runs:
        bench = benches.get(run.parent.name)
        if bench is None:
            raise RuntimeTableError(f"{run}: no bench {run.parent.name} in {config}")
        table.append((bench["name"], name, *run_outcome(run, bench, rows, stopped)))
    if not table:
        raise RuntimeTableError(f"no run folders under {folder}")
    return table


def print_table(table, benches):
    """Prints the runs slowest first and the processor time of each bench; returns the total
    processor seconds and whether every finished run printed its own."""
    print(f"{'bench':16} {'run':32} {'seconds':>8} {'cpu':>8}  status")
    slowest_first = sorted(table, key=lambda row: -row[2] if math.isfinite(row[2]) else math.inf)
    for bench, run, seconds, cpu, status in slowest_first:
        print(f"{bench:16} {run:32} {seconds:8.0f} {cpu:8.0f}  {status}")

    print(f"\n{'bench':16} {'runs':>5} {'cpu':>8}")
    totals = {}
    for bench, _, _, cpu, _ in table:
        runs, known = totals.get(bench, (0, 0.0))
        totals[bench] = (runs + 1, known + (cpu if math.isfinite(cpu) else 0.0))
    for bench, (runs, cpu) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"{bench:16} {runs:5d} {cpu:8.0f}")
    unknown = sum(1 for row in table if not math.isfinite(row[3]))
    total = sum(cpu for _, cpu in totals.values())
    print(f"{'total':16} {len(table):5d} {total:8.0f}  ({total / 60:.1f} cpu minutes"
          + (f"; {unknown} runs printed no cpu_seconds and are not counted)" if unknown else ")"))

    # A run that takes more than half its bench's minutes can time out on a loaded machine.
    tight = [f"{bench} {run} ({cpu:.0f} s of {benches[bench].get('minutes', math.nan):g} minutes)"
             for bench, run, _, cpu, _ in table
             if math.isfinite(cpu) and cpu > 30.0 * benches[bench].get("minutes", math.inf)]
    if tight:
        print(f"runtimes: runs over half their minutes: {', '.join(tight)}", file=sys.stderr)
    finished_silent = [f"{bench} {run}" for bench, run, _, cpu, status in table
                       if status.startswith("ok") and not math.isfinite(cpu)]
    if finished_silent:
        print(f"runtimes: runs that finished without printing cpu_seconds: {', '.join(finished_silent)}",
              file=sys.stderr)
    return total, not finished_silent


def main(argv):
    pairs = argv[1:]
    if not pairs or len(pairs) % 2:
        print("usage: python3 -m fastpole.runtimes signoff/NAME.toml build/signoff/NAME [...]", file=sys.stderr)
        return 2
    status, grand, runs = 0, 0.0, 0
    for config, out in zip(pairs[::2], pairs[1::2]):
        if len(pairs) > 2:
            print(f"=== {config}")
        try:
            benches, _ = load_config(config)
            table = runtimes(config, out)
        except (RuntimeTableError, OSError) as error:
            print(f"runtimes: {error}", file=sys.stderr)
            status = 1
            continue
        total, complete = print_table(table, benches)
        grand += total
        runs += len(table)
        status = status if complete else 1
    if len(pairs) > 2:
        print(f"\n{'all':16} {runs:5d} {grand:8.0f}  ({grand / 60:.1f} cpu minutes over "
              f"{len(pairs) // 2} configurations)")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
