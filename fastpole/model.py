import argparse
import dataclasses
import math
import os
import resource
import sys
from pathlib import Path

# One BLAS thread: the matrices here are 8 by 8, and the cores belong to the simulator runs.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.linalg import expm  # noqa: E402

from fastpole import blocks, measure, post  # noqa: E402

# ELECTRODE AND PROTOCOL
R1 = 100e3
R2 = 100e3
CC = 1e-9
SLOW_CLOCK = 50e3
FAST_CLOCK = 5e6
LEAD = 100e-6
PULSE = 200e-6
TAIL = 600e-6
HORIZON = 3e-3
TOLERANCE = 10e-3
BASELINE_PERIODS = 2
READOUT_BEFORE = 5                      # readout periods simulated before the window opens
LEAD_MEAN = 10e-6                       # fast periods averaged just ahead of the pulse
RESIDUAL_AT = 450e-6                    # after the pulse, where the residue is printed
BAND = (100.0, 10e3)
TRACE = "model_protocol.txt"            # the protocol's period means, for the datasheet
ELECTRON = 1.602176634e-19


@dataclasses.dataclass(frozen=True)
class Parameters:
    vdd: float                          # V
    vdig: float                         # V, digital supply of the clock and gate drivers
    vref: float                         # V
    temp: float                         # C
    c1: float                           # F, in to x
    c2: float                           # F, x to out
    c_in: float                         # F, in node to ground besides C1
    c_x: float                          # F, amplifier input at x
    cs_slow: float                      # F, charge per cycle over x - out at 50 kHz
    cs_fast: float                      # F, the same at 5 MHz
    inject: float                       # C per cycle into x from the switches
    a0: float                           # V/V
    gbw: float                          # Hz
    clip_low: float                     # V
    clip_high: float                    # V
    ix: float                           # A into x at the operating point
    ix_clocked: float                   # A into x with the clock running, beyond the above
    ron: float                          # Ohm, stimulation PMOS
    ron_n: float                        # Ohm, stimulation NMOS
    polarity: int                       # 0 pulses in to vdd through the PMOS, 1 to ground through the NMOS
    leak: float                         # A into in from the pair in readout
    white: float                        # V^2/Hz, amplifier input noise
    flicker: float                      # V^2, amplifier input noise times f
    x_noise: float                      # A^2/Hz, current noise into x

    def cs(self, clock):
        return self.cs_slow if clock == SLOW_CLOCK else self.cs_fast


# PARAMETERS FROM THE BLOCK RUNS
# Each printed name, the field it sets and its scale. ratio_slow and ratio_fast set Cs from C2.
PRINTED = {
    "c1_pf": ("c1", 1e-12), "c2_pf": ("c2", 1e-12), "c_in_pf": ("c_in", 1e-12),
    "cin_pf": ("c_x", 1e-12), "cs_slow_ff": ("cs_slow", 1e-15), "cs_fast_ff": ("cs_fast", 1e-15),
    "inject_fc": ("inject", 1e-15),
    "gbw_mhz": ("gbw", 1e6), "clip_low_v": ("clip_low", 1.0),
    "clip_high_v": ("clip_high", 1.0), "ix_pa": ("ix", 1e-12),
    "ix_clocked_pa": ("ix_clocked", 1e-12), "ron_kohm": ("ron", 1e3),
    "ron_n_kohm": ("ron_n", 1e3), "leak_na": ("leak", 1e-9),
}
POLARITIES = (0, 1)


def noise_fit(frequency, density, low, high, c1):
    """White, 1/f and x-current parts of a noise density (V/rtHz) over low to high, fitted in
    relative terms. The current noise at x reaches the input through C1, so it falls as 1/f^2.
    Returns (white V^2/Hz, flicker V^2, current A^2/Hz, worst relative error of the fit)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 4 or not np.all(np.isfinite(density[band])) or np.any(density[band] <= 0):
        raise measure.MeasureError("noise fit: fewer than four good points in the band")
    f, power = frequency[band], density[band] ** 2
    shapes = np.column_stack((np.ones_like(f), 1 / f, 1 / (2 * math.pi * f * c1) ** 2))

    # Each column is scaled to 1 first, since the three differ by some 30 decades.
    rows = shapes / power[:, None]
    scale = np.max(np.abs(rows), axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, np.ones_like(f), rcond=None)
    white, flicker, current = solution / scale
    worst = float(np.max(np.abs(shapes @ (solution / scale) / power - 1)))
    return float(white), float(flicker), float(current), worst


def scnet_charges(figures):
    """Charge per cycle that the switches inject into x, and the network's DC leakage into x.
    The scnet run gives their sum at each clock, q + I / fck. The leakage is left out of the
    model's charge per cycle because the channel's DC current into x already holds it."""
    slow, fast = figures["inject_slow_fc"] * 1e-15, figures["inject_fast_fc"] * 1e-15
    leakage = (slow - fast) / (1 / SLOW_CLOCK - 1 / FAST_CLOCK)
    return fast - leakage / FAST_CLOCK, leakage


def from_blocks(figures, tables, corner):
    """Parameters from the block runs. The current into x with the clock running is the
    operating point's plus the part that makes the model's settled step between the clocks
    that of the step run."""
    inject, _ = scnet_charges(figures)
    white, flicker, current, _ = noise_fit(post.column(tables["channel"], "frequency"),
                                           post.column(tables["channel"], "inoise_spectrum"), *BAND,
                                           figures["c1_pf"] * 1e-12)
    parameters = Parameters(
        vdd=corner["vdd"], vdig=corner["vdig"], vref=corner["vref"], temp=corner["temp"],
        c1=figures["c1_pf"] * 1e-12, c2=figures["c2_pf"] * 1e-12,
        c_in=(figures["in_total_pf"] - figures["c1_pf"]) * 1e-12, c_x=figures["cin_pf"] * 1e-12,
        cs_slow=figures["cs_slow_ff"] * 1e-15, cs_fast=figures["cs_fast_ff"] * 1e-15,
        inject=inject,
        a0=10 ** (figures["a0_db"] / 20), gbw=figures["gbw_mhz"] * 1e6,
        clip_low=figures["clip_low_v"], clip_high=figures["clip_high_v"],
        ix=figures["ix_pa"] * 1e-12, ix_clocked=0.0,
        ron=figures["ron_kohm"] * 1e3, ron_n=figures["ron_n_kohm"] * 1e3,
        polarity=polarity(corner.get("polarity", 0)), leak=figures["leak_na"] * 1e-9,
        white=white, flicker=flicker, x_noise=current)
    return dataclasses.replace(parameters, ix_clocked=clocked_current(parameters, figures["step_mv"] * 1e-3))


def clocked_current(p, step):
    """Current into x, added to the operating point's, for which the model's step is step. The
    settled levels are linear in the current, so one trial gives the sensitivity."""
    trial = 1e-12
    base = baseline_step(dataclasses.replace(p, ix_clocked=0.0))
    moved = baseline_step(dataclasses.replace(p, ix_clocked=trial))
    if moved == base:
        raise measure.MeasureError("the model's step does not follow the current into x")
    return (step - base) / (moved - base) * trial


def polarity(value):
    """0 or 1, as the sequencer's polarity pin takes it."""
    if value not in POLARITIES:
        raise measure.MeasureError(f"polarity {value}: not 0 or 1")
    return int(value)


def override(parameters, setting):
    """Parameters with one printed value replaced, as NAME=VALUE in the printed unit."""
    name, _, text = setting.partition("=")
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"--set {setting}: not NAME=NUMBER") from None
    if name == "polarity":
        return dataclasses.replace(parameters, polarity=polarity(value))
    if name in ("ratio_slow", "ratio_fast"):
        field = "cs_slow" if name == "ratio_slow" else "cs_fast"
        return dataclasses.replace(parameters, **{field: value * 2 * math.pi * parameters.c2})
    if name == "a0_db":
        return dataclasses.replace(parameters, a0=10 ** (value / 20))
    if name not in PRINTED:
        raise measure.MeasureError(f"--set {setting}: no parameter {name}")
    field, scale = PRINTED[name]
    return dataclasses.replace(parameters, **{field: value * scale})


# CLOSED FORMS

def feedback_factor(p):
    return p.c2 / (p.c1 + p.c2 + p.c_x)


def gain_midband(p):
    """-C1/C2 with the loop-gain error of a finite A0."""
    return -p.c1 / p.c2 / (1 + 1 / (p.a0 * feedback_factor(p)))


def open_loop(p, s):
    return p.a0 / (1 + s * p.a0 / (2 * math.pi * p.gbw))


def gain_at(p, frequency, resistance):
    """Gain from in to out with a resistor across C2 and S1 held on, as the channel block run."""
    s = 2j * math.pi * frequency
    across = p.c2 * s + 1 / resistance
    node = (p.c1 + p.c_x + p.cs_slow) * s + across
    return complex(-p.c1 * s / (node / open_loop(p, s) + across))


def pole_closed_form(clock, cs, c2):
    """fL = fck Cs / (2 pi C2)."""
    return clock * cs / (2 * math.pi * c2)


def pole_with_loop(p, clock):
    """Low root of (C2 s + G)(1 + 1/A) + (C1 + Cx) s / A = 0 with G = fck Cs and a one-pole A."""
    conductance = clock * p.cs(clock)
    tau = p.a0 / (2 * math.pi * p.gbw)
    others = p.c1 + p.c_x
    roots = np.roots([(p.c2 + others) * tau,
                      p.c2 * (p.a0 + 1) + conductance * tau + others,
                      conductance * (p.a0 + 1)])
    return float(np.min(np.abs(roots))) / (2 * math.pi)


def integrated_noise(white, flicker, low, high):
    """RMS of a density white + flicker / f (V^2/Hz) from low to high."""
    if not 0 < low < high or white < 0 or flicker < 0:
        raise measure.MeasureError("noise: band and densities must be positive")
    return math.sqrt(white * (high - low) + flicker * math.log(high / low))


def current_noise(current, c1, low, high):
    """RMS at the input of a current noise (A^2/Hz) into x, referred through C1."""
    if not 0 < low < high or current < 0 or c1 <= 0:
        raise measure.MeasureError("noise: band, density and C1 must be positive")
    return math.sqrt(current / (2 * math.pi * c1) ** 2 * (1 / low - 1 / high))


def electrode_noise(temp, low, high):
    """RMS of 4kT (R1 + R2 / (1 + (f / fe)^2)), the electrode's noise in series with the bath."""
    kt4 = 4 * measure.BOLTZMANN * (temp + 273.15)
    corner = 1 / (2 * math.pi * R2 * CC)
    return math.sqrt(kt4 * (R1 * (high - low) +
                            R2 * corner * (math.atan(high / corner) - math.atan(low / corner))))


def input_noise(p, low=BAND[0], high=BAND[1]):
    """Input-referred noise of the amplifier (white, 1/f and current into x), the electrode and
    the 50 kHz switched-capacitor resistor. Returns the total and the three parts."""
    amplifier = math.hypot(integrated_noise(p.white, p.flicker, low, high),
                           current_noise(p.x_noise, p.c1, low, high))
    electrode = electrode_noise(p.temp, low, high)
    resistor = measure.sc_resistor_noise(p.temp, 1 / (SLOW_CLOCK * p.cs_slow), p.c1, low, high)
    return math.sqrt(amplifier ** 2 + electrode ** 2 + resistor ** 2), amplifier, electrode, resistor


# SWITCHED-CAPACITOR CHANNEL
# The state holds the voltage on Cc, the charges on the in and x nodes, the output, the voltage
# held on Cs, the output's integral, the bath and a constant. Node voltages follow from the
# charges, so every switch event and every clip conserves charge on in and x.
CC_VOLTAGE, IN_CHARGE, X_CHARGE, OUT, CS_VOLTAGE, AREA, BATH, ONE = range(8)
SIZE = 8


def unit(index):
    row = np.zeros(SIZE)
    row[index] = 1.0
    return row


class Channel:
    def __init__(self, parameters, substeps=8):
        self.p = parameters
        self.substeps = substeps
        self.low = parameters.clip_low - parameters.vref
        self.high = parameters.clip_high - parameters.vref
        self.cache = {}

    def nodes(self, clock, phase1):
        """Rows that give v(in) and v(x) from the state."""
        key = ("nodes", clock, phase1)
        if key not in self.cache:
            self.cache[key] = self.node_rows(clock, phase1)
        return self.cache[key]

    def node_rows(self, clock, phase1):
        p = self.p
        c_x = p.c_x + (p.cs(clock) if phase1 else 0.0)
        capacitance = np.array([[p.c_in + p.c1, -p.c1], [-p.c1, p.c1 + p.c2 + c_x]])
        charges = np.array([unit(IN_CHARGE), unit(X_CHARGE) + p.c2 * unit(OUT)])
        return np.linalg.solve(capacitance, charges)

    def generator(self, clock, phase1, stimulating):
        p = self.p
        vin, vx = self.nodes(clock, phase1)
        electrode = unit(BATH) + unit(CC_VOLTAGE)
        if stimulating and p.polarity:
            pair = (-p.vref * unit(ONE) - vin) / p.ron_n
        elif stimulating:
            pair = ((p.vdd - p.vref) * unit(ONE) - vin) / p.ron
        else:
            pair = p.leak * unit(ONE)
        rate = np.zeros((SIZE, SIZE))
        rate[CC_VOLTAGE] = ((vin - electrode) / R1 - unit(CC_VOLTAGE) / R2) / CC
        rate[IN_CHARGE] = (electrode - vin) / R1 + pair
        rate[X_CHARGE] = (p.ix + p.ix_clocked) * unit(ONE)
        rate[OUT] = (-p.a0 * vx - unit(OUT)) / (p.a0 / (2 * math.pi * p.gbw))
        rate[AREA] = unit(OUT)
        return rate

    def step(self, clock, phase1, stimulating, clipped=False):
        key = (clock, phase1, stimulating, clipped)
        if key not in self.cache:
            rate = self.generator(clock, phase1, stimulating)
            if clipped:
                rate[OUT] = 0.0
            self.cache[key] = expm(rate * 0.5 / clock / self.substeps)
        return self.cache[key]

    def clipped(self, state, clock, phase1):
        """True while the output sits at a clip level and the amplifier drives it further."""
        drive = -self.p.a0 * (self.nodes(clock, phase1)[1] @ state) - state[OUT]
        return (state[OUT] <= self.low and drive < 0) or (state[OUT] >= self.high and drive > 0)

    def join(self, clock):
        """S1 closes: Cs and the switches' charge join x."""
        event = np.eye(SIZE)
        event[X_CHARGE, CS_VOLTAGE] += self.p.cs(clock)
        event[X_CHARGE, ONE] += self.p.inject
        return event

    def leave(self, clock):
        """S1 opens: Cs leaves x holding v(x)."""
        return np.eye(SIZE) - self.p.cs(clock) * np.outer(unit(X_CHARGE), self.nodes(clock, True)[1])

    @staticmethod
    def track():
        """S2 opens: Cs holds the output."""
        event = np.eye(SIZE)
        event[CS_VOLTAGE] = unit(OUT)
        return event

    def period(self, state, clock, stimulating):
        """One clock period, phase 1 then phase 2, with the output clipped; returns the state and
        the period's mean output. A clipped output is held at its level for a whole substep, and
        the substep in which it reaches the level is run unclipped and then clamped."""
        state = state.copy()
        state[AREA] = 0.0
        state = self.join(clock) @ state
        for phase1 in (True, False):
            if not phase1:
                state = self.leave(clock) @ state
            for _ in range(self.substeps):
                clipped = self.clipped(state, clock, phase1)
                state = self.step(clock, phase1, stimulating, clipped) @ state
                state[OUT] = min(max(state[OUT], self.low), self.high)
        state = self.track() @ state
        return state, state[AREA] * clock

    def period_map(self, clock):
        """The unclipped readout period as one affine map."""
        first = np.linalg.matrix_power(self.step(clock, True, False), self.substeps)
        second = np.linalg.matrix_power(self.step(clock, False, False), self.substeps)
        return self.track() @ second @ self.leave(clock) @ first @ self.join(clock)

    def settled(self, clock):
        """The state that repeats itself period after period, with the bath at vref."""
        moving = [CC_VOLTAGE, IN_CHARGE, X_CHARGE, OUT, CS_VOLTAGE]
        matrix = self.period_map(clock)
        inner = matrix[np.ix_(moving, moving)]
        state = np.zeros(SIZE)
        state[ONE] = 1.0
        state[moving] = np.linalg.solve(np.eye(len(moving)) - inner, matrix[moving, ONE])
        return state


def run_schedule(channel, state, schedule):
    """Runs (clock, periods, stimulating) segments; returns period ends and means from t = 0."""
    ends, means, time = [], [], 0.0
    for clock, periods, stimulating in schedule:
        for _ in range(periods):
            state, mean = channel.period(state, clock, stimulating)
            time += 1 / clock
            ends.append(time)
            means.append(mean)
    return np.array(ends), np.array(means), state


def periods_in(duration, clock):
    count = duration * clock
    if abs(count - round(count)) > 1e-6:
        raise measure.MeasureError(f"{duration} s is not a whole number of {clock} Hz periods")
    return int(round(count))


# PROTOCOL
# Settled readout, the window at 5 MHz with the pulse inside it, then readout to the horizon.

def protocol(p, substeps=8):
    channel = Channel(p, substeps)
    opening = READOUT_BEFORE / SLOW_CLOCK
    start = opening + LEAD
    end = start + PULSE
    close = end + TAIL
    after = periods_in(HORIZON - TAIL, SLOW_CLOCK) + 2
    schedule = [(SLOW_CLOCK, READOUT_BEFORE, False),
                (FAST_CLOCK, periods_in(LEAD, FAST_CLOCK), False),
                (FAST_CLOCK, periods_in(PULSE, FAST_CLOCK), True),
                (FAST_CLOCK, periods_in(TAIL, FAST_CLOCK), False),
                (SLOW_CLOCK, after, False)]
    ends, means, _ = run_schedule(channel, channel.settled(SLOW_CLOCK), schedule)
    return {**judge(ends, means, opening, start, end, close), "end": end}


def judge(ends, means, opening, start, end, close):
    """Baseline over the last readout periods before the window, recovery after the pulse's end
    to the horizon, the largest excursion after the window closes and the fast level before the pulse."""
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    margin = 1e-12
    before = means[ends <= opening + margin]
    if before.size < BASELINE_PERIODS:
        raise measure.MeasureError("fewer readout periods before the window than the baseline needs")
    baseline = float(np.mean(before[-BASELINE_PERIODS:]))
    recovery = measure.recovery_time(ends, means, baseline, end, HORIZON, TOLERANCE)
    late = (ends > close + margin) & (ends <= end + HORIZON + margin)
    lead = (ends > start - LEAD_MEAN + margin) & (ends <= start + margin)
    if not np.any(late) or not np.any(lead):
        raise measure.MeasureError("no periods after the window or before the pulse")
    peak = np.argmax(np.abs(means[late] - baseline))
    residual = np.nonzero(ends >= end + RESIDUAL_AT - margin)[0][0]
    return {"recovery": recovery, "baseline": baseline, "ends": ends, "means": means,
            "residual": float(means[residual] - baseline),
            "late_peak": float(np.abs(means[late][peak] - baseline)),
            "late_peak_time": float(ends[late][peak] - end),
            "lead_step": float(np.mean(means[lead]) - baseline)}


def baseline_step(p):
    """Settled output at 5 MHz less that at 50 kHz."""
    channel = Channel(p)
    return float(channel.settled(FAST_CLOCK)[OUT] - channel.settled(SLOW_CLOCK)[OUT])


# POLE AT THE 50 KHZ CLOCK
# The model runs the bath step of the transistor block run, and both are fitted alike.

def fit_ratio(starts, ends, means, timing):
    first = timing["t_step"] + timing["t_skip"]
    chosen = (starts >= first - 1e-12) & (ends <= first + timing["t_span"] + 1e-12)
    if chosen.sum() < 5:
        raise measure.MeasureError("fewer than five clock periods in the fitting span")
    tau, _, _ = measure.fit_decay(ends[chosen], means[chosen], 1 / (2 * math.pi * 100.0))
    clock = chosen.sum() / (ends[chosen][-1] - starts[chosen][0])
    return measure.pole_ratio(tau, clock)


def model_pole_ratio(p, timing, substeps=8):
    channel = Channel(p, substeps)
    state = np.zeros(SIZE)
    state[ONE] = 1.0
    before = periods_in(timing["t_step"], SLOW_CLOCK)
    ends, means, state = run_schedule(channel, state, [(SLOW_CLOCK, before, False)])
    state[BATH] = timing["step"]
    later, later_means, _ = run_schedule(
        channel, state, [(SLOW_CLOCK, periods_in(timing["t_stop"] - timing["t_step"], SLOW_CLOCK), False)])
    ends = np.concatenate((ends, later + timing["t_step"]))
    means = np.concatenate((means, later_means))
    return fit_ratio(ends - 1 / SLOW_CLOCK, ends, means, timing)


def transistor_pole_ratio(table, vdig, timing):
    edges = post.clock_edges(table, vdig)
    starts, ends, means = measure.period_means(table["time"], post.column(table, "v(out)"), edges)
    return fit_ratio(starts, ends, means, timing)


# FIGURES

def write_trace(run, path):
    """Period ends after the pulse's end and period means less the baseline, in seconds and volts."""
    table = np.column_stack((run["ends"] - run["end"], run["means"] - run["baseline"]))
    np.savetxt(path, table, fmt="%.9e", header="time_after_pulse offset", comments="")


def report(p, figures, tables, trace=None):
    timing = blocks.deck_parameters("pole")
    run = protocol(p)
    if trace is not None:
        write_trace(run, trace)
    noise, amplifier, electrode, resistor = input_noise(p)
    *_, noise_fit_error = noise_fit(post.column(tables["channel"], "frequency"),
                                    post.column(tables["channel"], "inoise_spectrum"), *BAND, p.c1)
    block_gain = complex(figures["gain_1k_re"], figures["gain_1k_im"])
    model_gain = gain_at(p, 1e3, blocks.deck_parameters("channel")["r_readout"])
    ratio_model = model_pole_ratio(p, timing)
    ratio_transistor = transistor_pole_ratio(tables["pole"], p.vdig, timing)

    figures_printed = [
        # Parameters taken
        ("c1_pf", p.c1 * 1e12), ("c2_pf", p.c2 * 1e12), ("c_in_pf", p.c_in * 1e12),
        ("cin_pf", p.c_x * 1e12), ("cs_slow_ff", p.cs_slow * 1e15), ("cs_fast_ff", p.cs_fast * 1e15),
        ("inject_fc", p.inject * 1e15), ("scnet_leak_pa", scnet_charges(figures)[1] * 1e12),
        ("a0_db", 20 * math.log10(p.a0)), ("gbw_mhz", p.gbw / 1e6),
        ("clip_low_v", p.clip_low), ("clip_high_v", p.clip_high), ("ix_pa", p.ix * 1e12),
        ("ix_clocked_pa", p.ix_clocked * 1e12), ("step_transistor_mv", figures["step_mv"]),
        ("step_op_mv", baseline_step(dataclasses.replace(p, ix_clocked=0.0)) * 1e3),
        ("ron_kohm", p.ron / 1e3), ("ron_n_kohm", p.ron_n / 1e3), ("leak_na", p.leak * 1e9),
        ("white_nv", math.sqrt(p.white) * 1e9), ("flicker_1hz_nv", math.sqrt(p.flicker) * 1e9),
        ("x_noise_shot_pa", p.x_noise / (2 * ELECTRON) * 1e12),
        ("noise_fit_error_pct", noise_fit_error * 100),

        # Gain and pole
        ("gain", gain_midband(p)),
        ("gain_1k_block", measure.signed_gain(block_gain, 1.0)),
        ("gain_1k_model", measure.signed_gain(model_gain, 1.0)),
        ("gain_error_pct", abs(abs(model_gain) / abs(block_gain) - 1) * 100),
        ("ratio_slow_closed", pole_closed_form(SLOW_CLOCK, p.cs_slow, p.c2) / SLOW_CLOCK),
        ("ratio_fast_closed", pole_closed_form(FAST_CLOCK, p.cs_fast, p.c2) / FAST_CLOCK),
        ("ratio_fast_loop", pole_with_loop(p, FAST_CLOCK) / FAST_CLOCK),
        ("ratio_slow_model", ratio_model), ("ratio_slow_transistor", ratio_transistor),
        ("fl_model_hz", ratio_model * SLOW_CLOCK), ("fl_transistor_hz", ratio_transistor * SLOW_CLOCK),
        ("fl_error_pct", abs(ratio_model / ratio_transistor - 1) * 100),

        # Noise, 100 Hz to 10 kHz
        ("noise_amplifier_uv", amplifier * 1e6), ("noise_electrode_uv", electrode * 1e6),
        ("noise_sc_resistor_uv", resistor * 1e6), ("noise_uv", noise * 1e6),

        # Protocol
        ("polarity", p.polarity),
        ("baseline_mv", run["baseline"] * 1e3), ("baseline_step_mv", baseline_step(p) * 1e3),
        ("lead_step_mv", run["lead_step"] * 1e3), ("residual_450_mv", run["residual"] * 1e3),
        ("late_peak_mv", run["late_peak"] * 1e3), ("late_peak_us", run["late_peak_time"] * 1e6),
        ("recovery_us", run["recovery"] * 1e6),
    ]
    for name, value in figures_printed:
        post.emit(name, value)


def processor_seconds():
    """Processor time of this process and of the block runs it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF),
                             resource.getrusage(resource.RUSAGE_CHILDREN)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fastpole.model")
    parser.add_argument("--reuse", metavar="FOLDER",
                        help="read the block runs already in FOLDER instead of running them")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace a parameter, in its printed unit (ratio_slow and ratio_fast set Cs, "
                             "polarity=1 pulses to ground)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.reuse:
            folder = Path(arguments.reuse)
            corner = blocks.read_corner(folder / "header.spice")
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            header = Path(os.environ.get("SIGNOFF_HEADER", ""))
            netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
            for path in (header, netlist):
                if not path.is_file():
                    raise measure.MeasureError(f"'{path}' is not a file (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
            corner = blocks.read_corner(header)
            if (folder / "header.spice").resolve() != header.resolve():
                (folder / "header.spice").write_text(header.read_text())
            blocks.run_all(folder, header, netlist)
        figures, tables = blocks.read_all(folder, corner)
        parameters = from_blocks(figures, tables, corner)
        for setting in arguments.set:
            parameters = override(parameters, setting)
        report(parameters, figures, tables, None if arguments.reuse else folder / TRACE)
        if not arguments.reuse:
            post.emit("cpu_seconds", processor_seconds())
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
