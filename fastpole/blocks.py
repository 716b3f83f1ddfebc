import math
import os
import re
import subprocess
from pathlib import Path

from fastpole import measure, post, step

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
COMPLETE = "block run complete"

# Figures that each block run must print, in the order the decks run them
FIGURES = {
    "ota": ("a0_db", "gbw_mhz", "cin_pf"),
    "stim": ("leak_na", "ron_kohm", "ron_n_kohm"),
    "scnet": ("c1_pf", "c2_pf", "in_total_pf", "cs_slow_ff", "cs_fast_ff", "inject_slow_fc",
              "inject_fast_fc"),
    "channel": ("ix_pa", "gain_1k_re", "gain_1k_im", "clip_low_v", "clip_high_v"),
    "pole": (),
}
TABLES = {"channel": "noise.txt", "pole": "pole.txt"}

# The baseline step comes from the step bench's own deck, run in a folder of its own under the
# name that the bench's post-processing reads.
STEP_DECK = ROOT / "benches" / "step.sp"
STEP_FOLDER = "step"
LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FAULT = re.compile(r"\berror\b|failed|timestep too small|aborted", re.IGNORECASE)
STOPPED = re.compile(r"timestep too small|aborted", re.IGNORECASE)


# RUNNING THE DECKS

def deck_text(name, header, netlist):
    """The block deck with the corner's header, the cells under test and the paths filled in."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise measure.MeasureError(f"{path.name}: missing")
    text = path.read_text()
    for key, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist),
                       ("$ROOT", ROOT), ("$PDK_ROOT", os.environ.get("PDK_ROOT", ""))):
        text = text.replace(key, str(value))
    return text


def run(name, folder, header, netlist):
    """One block run with ngspice in folder; returns the log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck_text(name, header, netlist))
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"{name}: ngspice exited with status {result.returncode}")
    return log


def run_all(folder, header, netlist):
    for name in FIGURES:
        run(name, folder, header, netlist)
    run_step(folder, header, netlist)


def run_step(folder, header, netlist):
    """The step bench's deck with the corner's header and the cells under test."""
    if not STEP_DECK.is_file():
        raise measure.MeasureError(f"{STEP_DECK.name}: missing")
    title, _, body = STEP_DECK.read_text().partition("\n")
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    for key, value in (("$ROOT", ROOT), ("$PDK_ROOT", os.environ.get("PDK_ROOT", ""))):
        text = text.replace(key, str(value))
    work = Path(folder) / STEP_FOLDER
    work.mkdir(exist_ok=True)
    (work / post.DECK).write_text(text)
    result = subprocess.run(["ngspice", "-b", post.DECK, "-o", post.LOG], cwd=work,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"step: ngspice exited with status {result.returncode}")


def check_log(path):
    """Lines of a block run's log, which must hold no error, failed measure or stopped transient."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path.name}: missing")
    lines = path.read_text(errors="replace").splitlines()
    for line in lines:
        # Convergence aids that fail and hand over to the next one are only warnings.
        quiet = line.lstrip().lower().startswith(("warning", "note"))
        if FAULT.search(line) and not (quiet and not STOPPED.search(line)):
            raise measure.MeasureError(f"{path.name}: {line.strip()}")
    return lines


def read_log(path, names):
    """Figures printed as 'name = number' by a block run that reached its end without an error."""
    path = Path(path)
    lines = check_log(path)
    if COMPLETE not in (line.strip() for line in lines):
        raise measure.MeasureError(f"{path.name}: the run stopped before its end")
    printed = {}
    for line in lines:
        match = LINE.match(line)
        if match:
            printed[match.group(1).lower()] = match.group(2)
    figures = {}
    for name in names:
        if name not in printed:
            raise measure.MeasureError(f"{path.name}: no figure {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise measure.MeasureError(f"{path.name}: {name} reads '{printed[name]}'") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{path.name}: {name} is not a finite number")
        figures[name] = value
    return figures


def read_corner(header):
    """Supply, reference and temperature from the corner's header."""
    header = Path(header)
    if not header.is_file():
        raise measure.MeasureError(f"{header.name}: missing")
    values = {}
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            values["temp"] = post.spice_value(words[1])
        elif words and words[0].lower() == ".param":
            for name, text in post.ASSIGNMENT.findall(line[len(".param"):]):
                values[name.lower()] = post.spice_value(text)
    for name in ("vdd", "vdig", "vref", "temp"):
        if name not in values:
            raise measure.MeasureError(f"{header.name}: no {name}")
    return values


def deck_parameters(name):
    """Top-level .param values of a block deck (its timing)."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise measure.MeasureError(f"{path.name}: missing")
    params = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for key, text in post.ASSIGNMENT.findall(line[len(".param"):]):
                params[key.lower()] = post.spice_value(text, params)
    return params


def read_all(folder, corner):
    """Every figure and table that the block runs left in folder."""
    folder = Path(folder)
    figures = {}
    for name, names in FIGURES.items():
        figures.update(read_log(folder / f"{name}.log", names))
    work = folder / STEP_FOLDER
    check_log(work / post.LOG)
    stepped = step.figures(work, corner["vdig"], corner["vref"])
    figures.update({"step_slow_mv": stepped["slow_mv"], "step_fast_mv": stepped["fast_mv"],
                    "step_mv": stepped["step_mv"]})
    tables = {name: post.read_table(folder / file) for name, file in TABLES.items()}
    return figures, tables
