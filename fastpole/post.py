import ast
import math
import operator
import os
import re
import sys
from pathlib import Path

import numpy as np

from fastpole import measure

DECK = "run.sp"
LOG = "run.log"

# SPICE NUMBERS AND PARAMETERS

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)
ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


def spice_value(text, known=None):
    """Value of a SPICE number (20u, 5meg) or of a braced expression of numbers and known names."""
    known = known or {}
    source = text.strip()
    if source[:1] in "{'" and source[-1:] in "}'":
        source = source[1:-1]
    python = NUMBER.sub(lambda m: repr(float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)),
                        source)
    try:
        tree = ast.parse(python.lower(), mode="eval")
    except SyntaxError as error:
        raise measure.MeasureError(f"unreadable value '{text}'") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise measure.MeasureError(f"'{text}' uses {node.id}, which is not defined before it")
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise measure.MeasureError(f"unreadable value '{text}'")

    try:
        result = float(value(tree))
    except ZeroDivisionError as error:
        raise measure.MeasureError(f"'{text}' divides by zero") from error
    if not math.isfinite(result):
        raise measure.MeasureError(f"'{text}' is not a finite number")
    return result


def deck_parameters(folder):
    """Top-level .param values of the deck in folder; a later definition replaces an earlier one."""
    path = Path(folder) / DECK
    if not path.is_file():
        raise measure.MeasureError(f"{DECK}: missing")
    statements = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip():
            statements.append(line.strip())
    params, depth = {}, 0
    for statement in statements:
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
        elif keyword == ".param" and depth == 0:
            body = statement[len(".param"):]
            pairs = ASSIGNMENT.findall(body)
            if not pairs or re.sub(ASSIGNMENT, "", body).strip():
                raise measure.MeasureError(f"{DECK}: unparsed line '{statement}'")
            for name, text in pairs:
                params[name.lower()] = spice_value(text, params)
    return params


def parameter(params, name):
    if name not in params:
        raise measure.MeasureError(f"{DECK}: no parameter {name}")
    return params[name]


def time_points(folder):
    """Accepted and rejected time points of the last transient, from the `rusage all` report."""
    path = Path(folder) / LOG
    if not path.is_file():
        raise measure.MeasureError(f"{LOG}: missing")
    text = path.read_text(errors="replace")
    counts = []
    for label in ("Accepted timepoints", "Rejected timepoints"):
        found = re.findall(rf"^\s*{label}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if not found:
            raise measure.MeasureError(f"{LOG}: no '{label}' line (rusage all)")
        counts.append(int(found[-1]))
    return tuple(counts)


# TABLES

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise measure.MeasureError(f"{path.name}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise measure.MeasureError(f"{path.name}: unparsed line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise measure.MeasureError(f"{path.name}: rows do not match the header")
    table = {name: rows[:, i] for i, name in enumerate(names)}
    if "time" in table:
        keep = np.concatenate(([True], np.diff(table["time"]) > 0))
        table = {name: column[keep] for name, column in table.items()}
    return table


def column(table, name, file="data"):
    if name not in table:
        raise measure.MeasureError(f"{file}: no column {name}")
    return table[name]


def env_float(name):
    value = os.environ.get(name)
    if value is None:
        raise measure.MeasureError(f"{name} is not set")
    return float(value)


def clock_edges(table, vdig):
    edges = measure.crossings(table["time"], column(table, "v(ck)"), vdig / 2)
    if edges.size < 3:
        raise measure.MeasureError("fewer than three clock edges")
    return edges


def emit(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}")
        return
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def whole_cycles(duration, frequency, name):
    cycles = duration * frequency
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise measure.MeasureError(f"{name}: the window holds {cycles:.4g} cycles, not a whole number")
    return int(round(cycles))


# DISTURBANCE LESS A QUIET RUN
# A run from .ic drifts towards its settled level with the 1.6 ms readout pole. Each tone is
# read from a run with the disturbance less the same run without it, which drifts the same way.

def tone_difference(run, quiet, name, frequency, start, cycles):
    t_run, t_quiet = run["time"], quiet["time"]
    return (measure.tone(t_run, column(run, name), frequency, start, cycles) -
            measure.tone(t_quiet, column(quiet, name), frequency, start, cycles))


def drift(table, start, stop, period):
    """Change of the output's mean over one clock period, from the start to the end of a window."""
    t, vout = table["time"], column(table, "v(out)")
    return (measure.mean_between(t, vout, stop - period, stop) -
            measure.mean_between(t, vout, start, start + period))


# FIGURES

def gain(folder):
    params = deck_parameters(folder)
    low, high = parameter(params, "f_low"), parameter(params, "f_high")
    start, cycles = parameter(params, "t_measure"), parameter(params, "cycles")
    window = cycles / low
    cycles_low = whole_cycles(window, low, "gain")
    cycles_high = whole_cycles(window, high, "gain")
    tones, quiet = read_table(folder / "gain.txt"), read_table(folder / "gain_quiet.txt")
    figures = []
    for frequency, count in ((low, cycles_low), (high, cycles_high)):
        out = tone_difference(tones, quiet, "v(out)", frequency, start, count)
        vin = tone_difference(tones, quiet, "v(in)", frequency, start, count)
        figures.append(measure.signed_gain(out, vin))
    emit("gain_1k", figures[0])
    emit("gain_10k", figures[1])
    emit("drop_10k_db", 20 * math.log10(abs(figures[1]) / abs(figures[0])))
    emit("drift_mv", drift(quiet, start, start + window, parameter(params, "t_clock")) * 1e3)


def pole(folder):
    params = deck_parameters(folder)
    table = read_table(folder / "pole.txt")
    starts, ends, means = measure.period_means(table["time"], column(table, "v(out)"),
                                               clock_edges(table, env_float("SIGNOFF_VDIG")))
    first = parameter(params, "t_step") + parameter(params, "t_skip")
    chosen = (starts >= first) & (ends <= first + parameter(params, "t_span"))
    if chosen.sum() < 5:
        raise measure.MeasureError("fewer than five clock periods in the fitting span")
    tau, final, step = measure.fit_decay(ends[chosen], means[chosen], parameter(params, "tau"))
    clock = (chosen.sum()) / (ends[chosen][-1] - starts[chosen][0])
    emit("tau_us", tau * 1e6)
    emit("clock_khz", clock / 1e3)
    emit("step_mv", step * 1e3)
    emit("ratio", measure.pole_ratio(tau, clock))


def pulse_starts(table, vdig):
    """Start of each stimulation pulse, with its device: 0 for sp (to VDD, sp low), 1 for sn
    (to ground, sn high). Also the ends of each device's pulses."""
    t = table["time"]
    starts, ends = [], []
    for device, (signal, active_high) in enumerate((("v(sp)", False), ("v(sn)", True))):
        level = column(table, signal)
        starts += [(float(begin), device) for begin in measure.crossings(t, level, vdig / 2, rising=active_high)]
        ends.append(measure.crossings(t, level, vdig / 2, rising=not active_high))
    return starts, ends


def pulse_start(table, vdig):
    """Start and device of the one stimulation pulse, which may run on past the end of the trace."""
    starts, _ = pulse_starts(table, vdig)
    if len(starts) != 1:
        raise measure.MeasureError(f"expected one stimulation pulse on sp or sn, found {len(starts)}")
    return starts[0]


def pulse_edges(table, vdig):
    """Start and end of the one stimulation pulse, and the device that gave it."""
    start, device = pulse_start(table, vdig)
    _, ends = pulse_starts(table, vdig)
    later = ends[device][ends[device] > start]
    if later.size == 0:
        raise measure.MeasureError("the stimulation pulse does not end")
    return start, float(later[0]), device


def recovery_fast(folder):
    params = deck_parameters(folder)
    vdig = env_float("SIGNOFF_VDIG")
    table = read_table(folder / "recovery.txt")
    t, vout = table["time"], column(table, "v(out)")
    start, end, _ = pulse_edges(table, vdig)
    edges = clock_edges(table, vdig)
    before = edges[edges <= start]
    before = before[before >= start - parameter(params, "t_baseline")]
    if before.size < 2:
        raise measure.MeasureError("no whole clock period before the pulse")
    baseline = measure.mean_between(t, vout, before[0], before[-1])
    later = edges[edges >= end + parameter(params, "t_read")]
    if later.size < 2:
        raise measure.MeasureError("the trace ends before the measuring period")
    error = measure.mean_between(t, vout, later[0], later[1]) - baseline
    emit("pulse_us", (end - start) * 1e6)
    emit("signed_error_mv", error * 1e3)
    emit("error_mv", abs(error) * 1e3)


def readout_mean(table, edges, last_edge, periods, readout):
    """Output mean over the last whole readout periods that end at or before last_edge."""
    chosen = edges[edges <= last_edge][-(periods + 1):]
    if chosen.size < periods + 1 or np.any(np.abs(np.diff(chosen) / readout - 1) > 0.1):
        raise measure.MeasureError("no whole readout periods where the baseline is read")
    return measure.mean_between(table["time"], table["v(out)"], chosen[0], chosen[-1])


def window_lead(table, params, vdig, start):
    """Window opening before the pulse at start, the readout baseline before that opening, and
    the fast clock's level over t_lead_mean before the pulse."""
    t, fast = table["time"], column(table, "v(fast)")
    column(table, "v(out)")
    opens = measure.crossings(t, fast, vdig / 2, rising=True)
    opens = opens[opens < start]
    if opens.size == 0:
        raise measure.MeasureError("no window opening before the pulse")
    edges = clock_edges(table, vdig)
    baseline = readout_mean(table, edges, opens[-1], int(parameter(params, "baseline_periods")),
                            parameter(params, "t_readout"))
    # The period that ends at the pulse edge is left out, since both come from one master edge.
    lead = edges[(edges >= start - parameter(params, "t_lead_mean")) & (edges <= start)][:-1]
    if lead.size < 2 or np.any(np.diff(lead) > parameter(params, "t_readout") / 2):
        raise measure.MeasureError("no fast clock periods before the pulse")
    return float(opens[-1]), baseline, measure.mean_between(t, table["v(out)"], lead[0], lead[-1])


def protocol_figures(folder, vdig):
    """Pulse and window times, baselines, the fast clock's level and period means of the
    protocol run."""
    params = deck_parameters(folder)
    horizon = parameter(params, "horizon")
    table = read_table(folder / "protocol.txt")
    t, vout, fast = table["time"], column(table, "v(out)"), column(table, "v(fast)")
    start, end, device = pulse_edges(table, vdig)
    opened, baseline, lead = window_lead(table, params, vdig, start)
    closes = measure.crossings(t, fast, vdig / 2, rising=False)
    closes = closes[closes > end]
    if closes.size == 0:
        raise measure.MeasureError("no window closing after the pulse")
    edges = clock_edges(table, vdig)
    _, ends, means = measure.period_means(t, vout, edges)
    after = readout_mean(table, edges, end + horizon, int(parameter(params, "baseline_periods")),
                         parameter(params, "t_readout"))
    return {"start": start, "end": end, "device": device, "open": opened, "close": float(closes[0]),
            "baseline": baseline, "after": after, "lead": lead,
            "ends": ends, "means": means, "table": table, "params": params}


def protocol(folder):
    vdig, vref = env_float("SIGNOFF_VDIG"), env_float("SIGNOFF_VREF")
    run = protocol_figures(folder, vdig)
    params, ends, means, end = run["params"], run["ends"], run["means"], run["end"]
    horizon = parameter(params, "horizon")
    recovery = measure.recovery_time(ends, means, run["baseline"], end, horizon,
                                     parameter(params, "tolerance"))
    late = (ends > run["close"]) & (ends <= end + horizon)
    if not np.any(late):
        raise measure.MeasureError("no readout period after the window closes")
    accepted, rejected = time_points(folder)
    emit("pulse_us", (end - run["start"]) * 1e6)
    emit("pulse_on_sn", run["device"])
    emit("lead_us", (run["start"] - run["open"]) * 1e6)
    emit("tail_us", (run["close"] - end) * 1e6)
    emit("baseline_mv", (run["baseline"] - vref) * 1e3)
    # The fast clock's level just before the pulse, against the readout baseline, is the
    # step that a DC current into x makes when the clock changes.
    emit("lead_step_mv", (run["lead"] - run["baseline"]) * 1e3)
    emit("baseline_after_mv", (run["after"] - vref) * 1e3)
    emit("late_peak_mv", float(np.max(np.abs(means[late] - run["baseline"]))) * 1e3)
    emit("accepted_points", accepted)
    emit("rejected_points", rejected)
    emit("recovery_us", recovery * 1e6)


def protocol_lead(folder):
    """The protocol's baseline and fast level from a run that stops once the pulse has begun."""
    vdig, vref = env_float("SIGNOFF_VDIG"), env_float("SIGNOFF_VREF")
    params = deck_parameters(folder)
    table = read_table(folder / "protocol.txt")
    start, device = pulse_start(table, vdig)
    opened, baseline, lead = window_lead(table, params, vdig, start)
    accepted, rejected = time_points(folder)
    emit("pulse_on_sn", device)
    emit("lead_us", (start - opened) * 1e6)
    emit("baseline_mv", (baseline - vref) * 1e3)
    emit("lead_step_mv", (lead - baseline) * 1e3)
    emit("accepted_points", accepted)
    emit("rejected_points", rejected)


def noise(folder):
    params = deck_parameters(folder)
    low, high = parameter(params, "f_low"), parameter(params, "f_high")
    table = read_table(folder / "noise.txt")
    frequency = column(table, "frequency")
    density = column(table, "inoise_spectrum")
    circuit = measure.integrated_noise(frequency, density, low, high)
    resistor = measure.sc_resistor_noise(env_float("SIGNOFF_TEMP"), parameter(params, "r_readout"),
                                         parameter(params, "c1"), low, high)
    emit("vin_circuit_uv", circuit * 1e6)
    emit("vin_sc_resistor_uv", resistor * 1e6)
    emit("vin_rms_uv", math.hypot(circuit, resistor) * 1e6)


def rejection_window(folder, prefix):
    """Deck parameters, ripple and read frequencies, and the measuring window of a rejection deck,
    which must hold whole cycles of both frequencies."""
    params = deck_parameters(folder)
    ripple, read = parameter(params, "f_ripple"), parameter(params, "f_read")
    start = parameter(params, "t_measure")
    window = parameter(params, "cycles") / read
    return (params, ripple, read, start, window, whole_cycles(window, read, prefix),
            whole_cycles(window, ripple, prefix))


def supply_rejection(folder, prefix, label):
    """Input-referred rejection of ripple on vdd and on vss at the deck's f_ripple.

    The output and the gain are read at f_read, which differs from f_ripple where ripple near
    the clock is folded into the band. Rejection is the ripple's amplitude over the output
    component at f_read, referred to the input by the gain at f_read.
    """
    params, ripple, read, start, window, cycles, ripple_cycles = rejection_window(folder, prefix)
    quiet = read_table(folder / f"{prefix}_quiet.txt")
    tone = read_table(folder / f"{prefix}_in.txt")
    signal = (tone_difference(tone, quiet, "v(out)", read, start, cycles) /
              tone_difference(tone, quiet, "v(in)", read, start, cycles))
    emit(f"gain_{label}", abs(signal))
    rejection = {}
    for rail in ("vdd", "vss"):
        file = f"{prefix}_{rail}.txt"
        run = read_table(folder / file)
        supply = measure.tone(run["time"], column(run, f"v({rail})", file), ripple, start, ripple_cycles)
        leak = tone_difference(run, quiet, "v(out)", read, start, cycles) / supply
        if leak == 0:
            raise measure.MeasureError(f"{file}: no output at {read:g} Hz")
        rejection[rail] = 20 * math.log10(abs(signal) / abs(leak))
        emit(f"psrr_{rail}_{label}_db", rejection[rail])
    emit("drift_mv", drift(quiet, start, start + window, parameter(params, "t_clock")) * 1e3)
    emit(f"psrr_{label}_db", min(rejection.values()))


def psrr(folder):
    supply_rejection(folder, "psrr", "1k")


def psrr_hf(folder):
    supply_rejection(folder, "psrr_hf", "1m")


def psrr_49k(folder):
    supply_rejection(folder, "psrr_49k", "49k")


def fast_rejection(folder, rail):
    """Rejection of ripple on one rail with the 5 MHz clock, read against a run with the tone alone.

    Both runs carry the bath tone, which gives the gain. The 10 kHz pole leaves no drift to
    cancel, so the tone is read from its own run.
    """
    prefix = f"psrr_fast_{rail}"
    params, ripple, read, start, window, cycles, ripple_cycles = rejection_window(folder, prefix)
    tone = read_table(folder / f"{prefix}_tone.txt")
    file = f"{prefix}_ripple.txt"
    run = read_table(folder / file)
    t = tone["time"]
    vin = measure.tone(t, column(tone, "v(in)"), read, start, cycles)
    signal = measure.tone(t, column(tone, "v(out)"), read, start, cycles) / vin
    supply = measure.tone(run["time"], column(run, f"v({rail})", file), ripple, start, ripple_cycles)
    leak = tone_difference(run, tone, "v(out)", read, start, cycles) / supply
    if leak == 0:
        raise measure.MeasureError(f"{file}: no output at {read:g} Hz")
    emit("gain_fast", abs(signal))
    emit(f"psrr_{rail}_fast_db", 20 * math.log10(abs(signal) / abs(leak)))
    emit("drift_mv", drift(tone, start, start + window, parameter(params, "t_clock")) * 1e3)


def psrr_fast_vdd(folder):
    fast_rejection(folder, "vdd")


def psrr_fast_vss(folder):
    fast_rejection(folder, "vss")


def offset(folder):
    params = deck_parameters(folder)
    vdig, vref = env_float("SIGNOFF_VDIG"), env_float("SIGNOFF_VREF")
    table = read_table(folder / "offset.txt")
    t, vout = table["time"], column(table, "v(out)")
    edges = clock_edges(table, vdig)
    switch, stop = parameter(params, "t_fast"), parameter(params, "t_stop")

    # Readout comes first, from the operating point with the readout resistor across C2. The
    # small rest of its settling is taken from a fit with the 100 Hz pole's time constant held.
    slow = edges[(edges >= parameter(params, "t_skip")) & (edges <= switch)]
    _, ends, means = measure.period_means(t, vout, slow)
    if means.size < 5:
        raise measure.MeasureError("fewer than five readout periods")
    emit("vos_slow_last_mv", (means[-1] - vref) * 1e3)
    emit("vos_slow_mv", (measure.settled_level(ends, means, parameter(params, "tau"))[0] - vref) * 1e3)

    # The 5 MHz clock then settles with its 10 kHz pole, fitted the same way.
    fast = edges[edges >= switch + parameter(params, "t_fast_skip")]
    if fast.size < 2 or np.any(np.diff(fast) > 1e-6):
        raise measure.MeasureError("no whole fast clock periods at the end of the run")
    _, ends, means = measure.period_means(t, vout, fast)
    if ends[-1] < stop - 1e-6:
        raise measure.MeasureError("the fast clock periods stop before the end of the run")
    emit("vos_fast_last_mv", (means[-1] - vref) * 1e3)
    emit("vos_fast_mv", (measure.settled_level(ends, means, parameter(params, "tau_fast"))[0] - vref) * 1e3)


FIGURES = {
    "gain": gain,
    "pole_slow": pole,
    "pole_fast": pole,
    "recovery_fast": recovery_fast,
    "protocol": protocol,
    "protocol_lead": protocol_lead,
    "noise": noise,
    "psrr": psrr,
    "psrr_hf": psrr_hf,
    "psrr_49k": psrr_49k,
    "psrr_fast_vdd": psrr_fast_vdd,
    "psrr_fast_vss": psrr_fast_vss,
    "offset": offset,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: python3 -m fastpole.post {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        FIGURES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
