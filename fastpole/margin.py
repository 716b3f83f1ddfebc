"""Recovery margin of the model at the sign-off corners, and the model with the current into x at
the mismatch samples' mean plus and minus 3 sigma at the corner with the least margin."""

import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

LIMITS = "signoff/fastpole.limits.toml"
MISMATCH_ROW = "input_current_mismatch"
RECOVERY_LIMIT_US = 450.0
PEAK_LIMIT_MV = 10.0
POLARITIES = (0, 1)
FIGURES = ("recovery_us", "late_peak_mv", "residual_450_mv", "ix_pa")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>\w+) sample (?P<index>\d+)$")


class MarginError(ValueError):
    """A run folder, model run or sample that cannot give the margin."""


def corners(limits=LIMITS):
    """The sign-off corners, in the locked file's order."""
    path = Path(limits)
    if not path.is_file():
        raise MarginError(f"{path}: missing")
    names = [corner["name"] for corner in tomllib.loads(path.read_text()).get("corner", [])]
    if not names:
        raise MarginError(f"{path}: no corner")
    return names


# MODEL RUNS

def figures(text):
    printed = dict(match.groups() for match in map(PRINTED.match, text.splitlines()) if match)
    found = {}
    for name in FIGURES:
        try:
            found[name] = float(printed[name])
        except (KeyError, ValueError):
            raise MarginError(f"the model printed no {name}") from None
        if not math.isfinite(found[name]):
            raise MarginError(f"the model printed {name} = {printed[name]}")
    return found


def model(folder, *settings):
    """The model on the block runs in folder, with --set for each NAME=VALUE."""
    folder = Path(folder)
    if not (folder / "header.spice").is_file():
        raise MarginError(f"{folder}: no block runs of the model bench")
    command = [sys.executable, "-m", "fastpole.model", "--reuse", str(folder)]
    for setting in settings:
        command += ["--set", setting]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MarginError(f"{folder}: {result.stderr.strip() or 'the model failed'}")
    return figures(result.stdout)


def margin(run):
    """The smaller of the recovery and late-peak margins, each as a share of its limit. Recovery
    moves out to about 900 us once the late peak passes 10 mV, so the peak is margin too."""
    return min((RECOVERY_LIMIT_US - run["recovery_us"]) / RECOVERY_LIMIT_US,
               (PEAK_LIMIT_MV - run["late_peak_mv"]) / PEAK_LIMIT_MV)


def least_margin(runs):
    """The corner whose run, of either polarity, has the least margin; runs maps (corner,
    polarity) to figures."""
    if not runs:
        raise MarginError("no model runs")
    return min(runs, key=lambda key: margin(runs[key]))[0]


# MISMATCH SAMPLES

def samples(values, row=MISMATCH_ROW):
    """The row's mismatch samples in values.csv, by corner."""
    path = Path(values)
    if not path.is_file():
        raise MarginError(f"{path}: missing")
    found = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") != row:
                continue
            where = SAMPLE.match(line.get("where") or "")
            if not where:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MarginError(f"{path}: {row} at {line['where']} reads {line['value']!r}") from None
            if not math.isfinite(value):
                raise MarginError(f"{path}: {row} at {line['where']} is {line['value']}")
            found.setdefault(where["corner"], []).append(value)
    if not found:
        raise MarginError(f"{path}: no samples of {row}")
    return found


def spread(values):
    """Mean and sample standard deviation; fewer than two samples give no sigma."""
    if len(values) < 2:
        raise MarginError(f"{len(values)} samples, fewer than two")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


# REPORT

def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out)


def run_folder(folder):
    """The folder that holds spec/: a signoff output folder, or a build folder above one."""
    folder = Path(folder)
    for candidate in (folder, folder / "signoff" / "fastpole"):
        if (candidate / "spec").is_dir():
            return candidate
    raise MarginError(f"{folder}: no spec folder of a signoff run")


def report(folder, limits=LIMITS):
    """The text that main prints: both tables and the chosen corner."""
    folder = run_folder(folder)
    names = corners(limits)
    runs = {(corner, polarity): model(folder / "spec" / "model" / corner, f"polarity={polarity}")
            for corner in names for polarity in POLARITIES}
    chosen = least_margin(runs)
    lines = [[corner, f"{runs[(corner, 0)]['ix_pa']:.2f}"]
             + [f"{runs[(corner, polarity)]['recovery_us']:.1f} / {runs[(corner, polarity)]['late_peak_mv']:.2f}"
                for polarity in POLARITIES]
             + [f"{min(margin(runs[(corner, polarity)]) for polarity in POLARITIES) * 100:.1f}"]
             for corner in names]
    parts = [f"Model at the sign-off corners, from the block runs in {folder}:", "",
             table(["Corner", "ix_pa (pA)", "Polarity 0: recovery (us) / late peak (mV)",
                    "Polarity 1: recovery (us) / late peak (mV)", "Least margin (%)"], lines), "",
             f"least_margin_corner = {chosen}", ""]

    by_corner = samples(folder / "spec" / "values.csv")
    if chosen not in by_corner:
        raise MarginError(f"the {MISMATCH_ROW} samples ran at {', '.join(sorted(by_corner))}, "
                          f"not at {chosen}, the corner with the least margin")
    mean, sigma = spread(by_corner[chosen])
    forced = [("mean - 3 sigma", mean - 3 * sigma), ("mean", mean), ("mean + 3 sigma", mean + 3 * sigma)]
    lines = []
    for label, current in forced:
        cells = [label, f"{current:.2f}"]
        for polarity in POLARITIES:
            run = model(folder / "spec" / "model" / chosen, f"polarity={polarity}", f"ix_pa={current:.6g}")
            cells.append(f"{run['recovery_us']:.1f} / {run['late_peak_mv']:.2f}")
        lines.append(cells)
    parts += [f"{len(by_corner[chosen])} samples of {MISMATCH_ROW} at {chosen}: mean {mean:.3f} pA, "
              f"sigma {sigma:.3f} pA, from {min(by_corner[chosen]):.2f} to {max(by_corner[chosen]):.2f} pA.", "",
              table(["Current into x", "ix_pa (pA)", "Polarity 0: recovery (us) / late peak (mV)",
                     "Polarity 1: recovery (us) / late peak (mV)"], lines), ""]
    return "\n".join(parts)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m fastpole.margin RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(report(argv[1]))
    except MarginError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
