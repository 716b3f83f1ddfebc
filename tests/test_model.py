import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from fastpole import blocks, measure, model
from test_step import write_run as write_step_run

CASES = Path(__file__).parent / "cases"

IDEAL = model.Parameters(
    vdd=1.2, vdig=1.2, vref=0.6, temp=27, c1=20e-12, c2=2e-12, c_in=0.0, c_x=0.0, cs_slow=25e-15,
    cs_fast=25e-15, inject=0.0, a0=1e9, gbw=1e12, clip_low=-10.0,
    clip_high=10.0, ix=0.0, ix_clocked=0.0, ron=1e3, ron_n=1e3, polarity=0, leak=0.0, white=0.0, flicker=0.0, x_noise=0.0)

# Close to the figures of the tt block runs
TYPICAL = dataclasses.replace(
    IDEAL, c1=20.07e-12, c2=2.006e-12, c_in=0.18e-12, c_x=0.38e-12, cs_slow=25.67e-15,
    cs_fast=25.64e-15, a0=49000.0, gbw=6.96e6, clip_low=0.0, clip_high=1.19, ix=1.14e-12,
    ron=618.0, ron_n=420.0, leak=0.05e-9, white=(45e-9) ** 2, flicker=(3.3e-6) ** 2, x_noise=2 * 1.6e-19 * 25e-12)

TIMING = {"t_step": 100e-6, "t_skip": 500e-6, "t_span": 1.7e-3, "t_stop": 2.32e-3, "step": 5e-3}


def decay_per_period(parameters, clock, periods=60, skip=20):
    """Output ratio from one period to the next after a charge packet on x."""
    channel = model.Channel(parameters)
    state = channel.settled(clock)
    state[model.X_CHARGE] += 1e-15
    outputs = []
    for _ in range(periods):
        state, _ = channel.period(state, clock, False)
        outputs.append(state[model.OUT])
    outputs = np.array(outputs)
    return float(np.mean(outputs[skip + 1:] / outputs[skip:-1]))


# CLOSED FORMS

def test_pole_closed_form():
    assert model.pole_closed_form(50e3, 25e-15, 2e-12) == pytest.approx(99.47, rel=1e-3)
    assert model.pole_closed_form(5e6, 25e-15, 2e-12) == pytest.approx(9947, rel=1e-3)


def test_gain_has_sign_and_loop_error():
    beta = 2e-12 / (20e-12 + 2e-12 + 0.4e-12)
    low_gain = dataclasses.replace(IDEAL, a0=1000.0, c_x=0.4e-12)
    assert model.feedback_factor(low_gain) == pytest.approx(beta)
    assert model.gain_midband(low_gain) == pytest.approx(-10 * (1 - 1 / (1000 * beta)), rel=2e-4)
    assert model.gain_midband(IDEAL) == pytest.approx(-10, rel=1e-6)


def test_gain_with_resistor_across_c2():
    # 800 MOhm across 2 pF puts the pole at 99.5 Hz, so 1 kHz sees 0.995 of -10 with a phase lead
    gain = model.gain_at(IDEAL, 1e3, 800e6)
    corner = 1 / (2 * math.pi * 800e6 * 2e-12)
    assert gain.real < 0
    assert abs(gain) == pytest.approx(10 / math.sqrt(1 + (corner / 1e3) ** 2), rel=1e-4)
    assert math.atan2(-gain.imag, -gain.real) == pytest.approx(math.atan(corner / 1e3), abs=1e-4)


def test_pole_rises_with_finite_bandwidth():
    fast = dataclasses.replace(IDEAL, a0=1e4, c_x=0.5e-12, gbw=1e12)
    assert model.pole_with_loop(fast, 5e6) == pytest.approx(9947, rel=2e-3)
    slow_loop = dataclasses.replace(fast, gbw=1e6)
    assert model.pole_with_loop(slow_loop, 5e6) == pytest.approx(11250, rel=1e-2)


# SWITCHED-CAPACITOR SIMULATION

@pytest.mark.parametrize("clock", [50e3, 5e6])
def test_simulated_pole_is_one_minus_cs_over_c2(clock):
    assert decay_per_period(IDEAL, clock) == pytest.approx(1 - 25e-15 / 2e-12, abs=1e-6)
    pole = -math.log(decay_per_period(IDEAL, clock)) * clock / (2 * math.pi)
    assert pole == pytest.approx(model.pole_closed_form(clock, 25e-15, 2e-12), rel=1e-2)


def test_simulated_pole_follows_the_loop_at_5_mhz():
    slow_loop = dataclasses.replace(IDEAL, a0=1e4, c_x=0.5e-12, gbw=1e6)
    channel_pole = -math.log(decay_per_period(slow_loop, 5e6, periods=400, skip=100)) * 5e6 / (2 * math.pi)
    assert channel_pole == pytest.approx(model.pole_with_loop(slow_loop, 5e6), rel=3e-2)
    assert channel_pole > 1.1 * model.pole_closed_form(5e6, 25e-15, 2e-12)


def test_step_through_electrode_gives_minus_ten():
    channel = model.Channel(IDEAL)
    state = channel.settled(50e3)
    state[model.BATH] = 5e-3
    state, _ = channel.period(state, 50e3, False)
    assert state[model.OUT] == pytest.approx(-50e-3, rel=3e-2)


def test_simulated_gain_carries_the_loop_error():
    def first_period(parameters):
        channel = model.Channel(parameters)
        state = channel.settled(50e3)
        state[model.BATH] = 5e-3
        return channel.period(state, 50e3, False)[0][model.OUT]

    low_gain = dataclasses.replace(IDEAL, a0=200.0)
    expected = model.gain_midband(low_gain) / model.gain_midband(IDEAL)
    assert first_period(low_gain) / first_period(IDEAL) == pytest.approx(expected, rel=2e-3)
    assert expected < 0.96


def test_pair_drives_the_electrode_node():
    channel = model.Channel(dataclasses.replace(IDEAL, ron=20e3))
    state = channel.settled(50e3)
    for _ in range(100):
        state, _ = channel.period(state, 50e3, True)
    vin = channel.nodes(50e3, False)[0] @ state
    assert vin == pytest.approx(0.6 * 200e3 / 220e3, rel=1e-3)
    leaky = model.Channel(dataclasses.replace(IDEAL, leak=10e-9))
    assert leaky.nodes(50e3, False)[0] @ leaky.settled(50e3) == pytest.approx(10e-9 * 200e3, rel=1e-3)


def test_pair_to_ground_pulls_the_electrode_node_down():
    # polarity 1 drives in from vref towards vss through the NMOS alone
    pulled = dataclasses.replace(IDEAL, ron=5e3, ron_n=20e3, polarity=1)
    channel = model.Channel(pulled)
    state = channel.settled(50e3)
    for _ in range(100):
        state, _ = channel.period(state, 50e3, True)
    assert channel.nodes(50e3, False)[0] @ state == pytest.approx(-0.6 * 200e3 / 220e3, rel=1e-3)


def test_pulse_to_ground_turns_the_sign_of_the_residue():
    # With vref at mid-supply, equal on-resistances and no current into x, the two pulses are mirror images
    mirrored = dataclasses.replace(TYPICAL, ix=0.0, leak=0.0, ron_n=TYPICAL.ron, clip_low=0.0, clip_high=1.2)
    up = model.protocol(mirrored)
    down = model.protocol(dataclasses.replace(mirrored, polarity=1))
    assert abs(up["residual"]) > 2e-3
    assert down["residual"] == pytest.approx(-up["residual"], rel=1e-6)
    assert down["late_peak"] == pytest.approx(up["late_peak"], rel=1e-6)
    assert down["recovery"] == pytest.approx(up["recovery"], abs=1e-9)
    # A weaker NMOS leaves less residue behind
    weak = model.protocol(dataclasses.replace(mirrored, polarity=1, ron_n=4 * TYPICAL.ron))
    assert -up["residual"] < weak["residual"] < 0


def test_scnet_charges_split_into_injection_and_leakage():
    # 0.3 fC per cycle and 0.5 pA of leakage: 0.3 + 10 fC per cycle at 50 kHz, 0.3 + 0.1 at 5 MHz
    for inject, leakage in ((0.3e-15, 0.5e-12), (-0.3e-15, 0.5e-12), (0.3e-15, -0.5e-12)):
        figures = {"inject_slow_fc": (inject + leakage / 50e3) * 1e15,
                   "inject_fast_fc": (inject + leakage / 5e6) * 1e15}
        assert model.scnet_charges(figures) == pytest.approx((inject, leakage), rel=1e-9)


def test_current_into_x_sets_offset_and_step():
    leaky = dataclasses.replace(IDEAL, ix=2e-12)
    channel = model.Channel(leaky)
    assert channel.settled(50e3)[model.OUT] == pytest.approx(-2e-12 / (50e3 * 25e-15), rel=1e-3)
    step = 2e-12 * (1 / (50e3 * 25e-15) - 1 / (5e6 * 25e-15))
    assert model.baseline_step(leaky) == pytest.approx(step, rel=1e-3)
    assert model.baseline_step(dataclasses.replace(IDEAL, ix=-2e-12)) == pytest.approx(-step, rel=1e-3)


def test_injected_charge_gives_the_same_offset_at_both_clocks():
    injecting = dataclasses.replace(IDEAL, inject=0.5e-15)
    channel = model.Channel(injecting)
    for clock in (50e3, 5e6):
        assert channel.settled(clock)[model.OUT] == pytest.approx(-0.5e-15 / 25e-15, rel=1e-3)
    assert model.baseline_step(injecting) == pytest.approx(0, abs=1e-6)


def test_output_stops_at_its_clip_levels():
    clipped = dataclasses.replace(TYPICAL, clip_low=0.45, clip_high=0.75)
    channel = model.Channel(clipped)
    state = channel.settled(5e6)
    for _ in range(50):
        state, _ = channel.period(state, 5e6, True)
        assert 0.45 - 0.6 <= state[model.OUT] <= 0.75 - 0.6
    _, mean = channel.period(state, 5e6, True)
    assert mean == pytest.approx(0.45 - 0.6, abs=1e-9)


def test_protocol_recovers_later_with_a_low_fast_ratio():
    nominal = model.protocol(TYPICAL)
    low = model.protocol(model.override(TYPICAL, "ratio_fast=1.6e-3"))
    assert 300e-6 < nominal["recovery"] < 450e-6
    assert low["recovery"] > nominal["recovery"] + 20e-6
    assert 5e-3 < nominal["late_peak"] < 10e-3
    assert nominal["lead_step"] == pytest.approx(model.baseline_step(TYPICAL), abs=0.05e-3)


# MEASUREMENTS

def test_fitted_pole_of_an_exponential():
    period = 20e-6
    ends = np.arange(1, 117) * period
    tau = 1.59e-3
    means = 0.6 - 0.05 * np.exp(-(ends - 100e-6) / tau)
    ratio = model.fit_ratio(ends - period, ends, means, TIMING)
    assert ratio == pytest.approx(1 / (2 * math.pi * tau * 50e3), rel=1e-3)
    halved = model.fit_ratio(ends - period, ends, 0.6 - 0.05 * np.exp(-(ends - 100e-6) / (tau / 2)), TIMING)
    assert halved == pytest.approx(2 * ratio, rel=1e-3)


def test_transistor_pole_from_a_clocked_trace():
    t = np.arange(0, 2.32e-3, 0.25e-6)
    clock = np.where(np.mod(t - 10e-6, 20e-6) < 10e-6, 1.2, 0.0)
    tau = 1.55e-3
    out = np.where(t > 100e-6, 0.6 - 0.045 * np.exp(-(t - 100e-6) / tau), 0.6)
    ratio = model.transistor_pole_ratio({"time": t, "v(out)": out, "v(ck)": clock}, 1.2, TIMING)
    assert ratio == pytest.approx(1 / (2 * math.pi * tau * 50e3), rel=2e-3)


def judged(deviation, period=0.2e-6):
    opening, start = 100e-6, 200e-6
    end, close = start + 200e-6, start + 800e-6
    ends = np.concatenate((np.arange(1, 6) * 20e-6, opening + np.arange(1, 16501) * period))
    ends = np.concatenate((ends, ends[-1] + np.arange(1, 123) * 20e-6))
    means = 0.6 + deviation(ends - end)
    return model.judge(ends, means, opening, start, end, close), end


def test_recovery_of_a_known_decay():
    # 40 mV decaying with 100 us crosses 10 mV at 100 us x ln 4 after the pulse ends
    for sign in (1, -1):
        run, _ = judged(lambda after: np.where(after > 0, sign * 40e-3 * np.exp(-after / 100e-6), 0.0))
        assert run["recovery"] == pytest.approx(100e-6 * math.log(4), abs=0.4e-6)
        assert run["residual"] == pytest.approx(sign * 40e-3 * math.exp(-4.5), rel=5e-3)
    slower, _ = judged(lambda after: np.where(after > 0, 40e-3 * np.exp(-after / 200e-6), 0.0))
    assert slower["recovery"] == pytest.approx(200e-6 * math.log(4), abs=0.4e-6)


def test_recovery_counts_from_the_end_of_the_pulse():
    # The decay starts at the pulse's start; measured from its end it has 200 us less to run
    run, _ = judged(lambda after: np.where(after > -200e-6, 80e-3 * np.exp(-(after + 200e-6) / 100e-6), 0.0))
    assert run["recovery"] == pytest.approx(100e-6 * math.log(8) - 200e-6, abs=0.4e-6)


def test_late_peak_takes_the_larger_excursion_either_way():
    def bumps(first, second):
        return lambda after: np.where((after > 700e-6) & (after < 760e-6), first, 0.0) + \
            np.where((after > 900e-6) & (after < 960e-6), second, 0.0)

    for first, second in ((12e-3, -7e-3), (-7e-3, 12e-3), (7e-3, -12e-3)):
        run, _ = judged(bumps(first, second))
        assert run["late_peak"] == pytest.approx(12e-3)
        peak_time = 700e-6 if abs(first) > abs(second) else 900e-6
        assert run["late_peak_time"] == pytest.approx(peak_time, abs=20e-6)
        later = 960e-6 if abs(second) > 10e-3 else 760e-6
        assert run["recovery"] == pytest.approx(later, abs=20e-6)


def test_baseline_is_the_readout_before_the_window():
    run, _ = judged(lambda after: np.where(after <= -300e-6, 2e-3, 0.0))
    assert run["baseline"] == pytest.approx(0.602)
    assert run["lead_step"] == pytest.approx(-2e-3)


def test_judging_fails_without_recovery_or_readout():
    with pytest.raises(measure.MeasureError):
        judged(lambda after: np.where(after > 0, 20e-3, 0.0))
    with pytest.raises(measure.MeasureError):
        model.judge([20e-6, 40e-6], [0.6, 0.6], 0.0, 100e-6, 300e-6, 900e-6)


# NOISE

def test_integrated_white_and_flicker_noise():
    assert model.integrated_noise(1e-16, 0.0, 100, 10e3) == pytest.approx(math.sqrt(1e-16 * 9900))
    assert model.integrated_noise(0.0, 1e-12, 100, 10e3) == pytest.approx(math.sqrt(1e-12 * math.log(100)))
    with pytest.raises(measure.MeasureError):
        model.integrated_noise(1e-16, 0.0, 10e3, 100)


def test_noise_fit_returns_white_flicker_and_current():
    f = np.geomspace(10, 100e3, 81)
    current = 2 * 1.6e-19 * 50e-12
    density = np.sqrt(1.6e-15 + 1.2e-11 / f + current / (2 * math.pi * f * 20e-12) ** 2)
    white, flicker, fitted, worst = model.noise_fit(f, density, 100, 10e3, 20e-12)
    assert white == pytest.approx(1.6e-15, rel=1e-6)
    assert flicker == pytest.approx(1.2e-11, rel=1e-6)
    assert fitted == pytest.approx(current, rel=1e-6)
    assert worst < 1e-9
    white_only = model.noise_fit(f, np.full(f.size, 40e-9), 100, 10e3, 20e-12)
    assert white_only[:3] == pytest.approx([1.6e-15, 0, 0], abs=1e-24)
    with pytest.raises(measure.MeasureError):
        model.noise_fit(f, np.full(f.size, np.nan), 100, 10e3, 20e-12)


def test_current_noise_through_c1():
    # 4kT/R of 800 MOhm at 70 C reads 3.85 uV, as the resistor term does
    kt4 = 4 * measure.BOLTZMANN * 343.15
    assert model.current_noise(kt4 / 800e6, 20e-12, 100, 10e3) == pytest.approx(3.85e-6, rel=5e-3)
    assert model.current_noise(kt4 / 800e6, 20e-12, 100, 10e3) == \
        pytest.approx(measure.sc_resistor_noise(70, 800e6, 20e-12, 100, 10e3), rel=1e-9)


def test_electrode_noise_against_its_integral():
    kt4 = 4 * measure.BOLTZMANN * 300.15
    density = lambda f: kt4 * (100e3 + 100e3 / (1 + (2 * math.pi * f * 100e3 * 1e-9) ** 2))
    expected = math.sqrt(quad(density, 100, 10e3, limit=200)[0])
    assert model.electrode_noise(27, 100, 10e3) == pytest.approx(expected, rel=1e-6)
    # R1 alone would give 4.1 uV; R2 behind Cc adds 1.2 uV in quadrature
    assert 4.2e-6 < expected < 4.6e-6


def test_input_noise_adds_in_quadrature():
    total, amplifier, electrode, resistor = model.input_noise(TYPICAL)
    assert total == pytest.approx(math.sqrt(amplifier ** 2 + electrode ** 2 + resistor ** 2))
    voltage = model.integrated_noise(TYPICAL.white, TYPICAL.flicker, 100, 10e3)
    current = model.current_noise(TYPICAL.x_noise, TYPICAL.c1, 100, 10e3)
    assert amplifier == pytest.approx(math.hypot(voltage, current))
    readout = 1 / (50e3 * 25.67e-15)
    assert resistor == pytest.approx(measure.sc_resistor_noise(27, readout, 20.07e-12, 100, 10e3))


# PARAMETER READER

def test_block_log_is_read():
    figures = blocks.read_log(CASES / "model_scnet.log", blocks.FIGURES["scnet"])
    assert figures["c2_pf"] == pytest.approx(2.00648)
    assert figures["cs_slow_ff"] == pytest.approx(25.6732)
    assert figures["inject_fast_fc"] == pytest.approx(-0.000974)


@pytest.mark.parametrize("case", ["model_scnet_garbled.log", "model_scnet_truncated.log", "absent.log"])
def test_bad_block_logs_fail(case):
    with pytest.raises(measure.MeasureError):
        blocks.read_log(CASES / case, blocks.FIGURES["scnet"])


def test_block_log_with_an_error_fails(tmp_path):
    text = (CASES / "model_scnet.log").read_text()
    for line in ("Error: no such vector v(qa)", " meas tran qa_end find v(qa) at=3.2u failed!",
                 "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06"):
        (tmp_path / "scnet.log").write_text(line + "\n" + text)
        with pytest.raises(measure.MeasureError):
            blocks.read_log(tmp_path / "scnet.log", blocks.FIGURES["scnet"])


def test_corner_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* fast_hot\n.option seed=1\n.temp 70\n.param vdd=1.32\n.param vref=0.66\n"
                      ".param vdig=1.32\n")
    assert blocks.read_corner(header) == {"temp": 70.0, "vdd": 1.32, "vref": 0.66, "vdig": 1.32}
    header.write_text("* fast_hot\n.temp 70\n.param vdd=1.32\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_corner(header)


def test_override_of_a_parameter():
    forced = model.override(TYPICAL, "ratio_fast=1.9e-3")
    assert model.pole_closed_form(5e6, forced.cs_fast, forced.c2) / 5e6 == pytest.approx(1.9e-3)
    assert forced.cs_slow == TYPICAL.cs_slow
    assert model.override(TYPICAL, "ix_pa=-2").ix == pytest.approx(-2e-12)
    assert model.override(TYPICAL, "polarity=1").polarity == 1
    assert model.override(TYPICAL, "ron_n_kohm=0.5").ron_n == pytest.approx(500.0)
    for bad in ("ix_pa", "nothing=1", "ix_pa=two", "polarity=2", "polarity=0.5"):
        with pytest.raises(measure.MeasureError):
            model.override(TYPICAL, bad)


# WHOLE COMMAND ON WRITTEN BLOCK RUNS

def write_block_runs(folder, tau=1.56e-3, step_mv=0.5):
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(".temp 27\n.param vdd=1.2\n.param vref=0.6\n.param vdig=1.2\n")
    values = {"a0_db": 93.8, "gbw_mhz": 6.96, "cin_pf": 0.38, "leak_na": 0.05, "ron_kohm": 0.62,
              "ron_n_kohm": 0.45,
              "c1_pf": 20.07, "c2_pf": 2.006, "in_total_pf": 20.25, "cs_slow_ff": 25.67,
              "cs_fast_ff": 25.64, "inject_slow_fc": 0.0, "inject_fast_fc": 0.0, "ix_pa": 1.14,
              "gain_1k_re": -9.905, "gain_1k_im": -0.966, "clip_low_v": 0.0, "clip_high_v": 1.19}
    for name, names in blocks.FIGURES.items():
        lines = [f"{key} = {values[key]}" for key in names] + [blocks.COMPLETE]
        (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
    f = np.geomspace(10, 100e3, 81)
    noise = np.column_stack((f, np.sqrt(2e-15 + 1.1e-11 / f + 8e-30 / (2 * math.pi * f * 20.07e-12) ** 2)))
    np.savetxt(folder / "noise.txt", noise, header="frequency inoise_spectrum", comments="")
    t = np.arange(0, 2.32e-3, 0.25e-6)
    clock = np.where(np.mod(t - 10e-6, 20e-6) < 10e-6, 1.2, 0.0)
    out = np.where(t > 100e-6, 0.6 - 0.045 * np.exp(-(t - 100e-6) / tau), 0.6)
    np.savetxt(folder / "pole.txt", np.column_stack((t, out, clock)), header="time v(out) v(ck)",
               comments="")
    (folder / "step").mkdir(exist_ok=True)
    write_step_run(folder / "step", slow_mv=-1.2, fast_mv=-1.2 + step_mv)
    (folder / "step" / "run.log").write_text("Accepted timepoints = 9609\nRejected timepoints = 1914\n")


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.strip().splitlines())}


def test_command_on_block_runs(tmp_path, capsys):
    write_block_runs(tmp_path)
    assert model.main(["--reuse", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["ratio_slow_transistor"] == pytest.approx(1 / (2 * math.pi * 1.56e-3 * 50e3), rel=2e-3)
    assert figures["fl_error_pct"] == pytest.approx(
        abs(figures["ratio_slow_model"] / figures["ratio_slow_transistor"] - 1) * 100, rel=1e-3)
    assert figures["gain_error_pct"] < 0.1
    assert figures["x_noise_shot_pa"] == pytest.approx(8e-30 / (2 * 1.602e-19) * 1e12, rel=1e-3)
    assert figures["noise_fit_error_pct"] < 1e-6
    assert 300 < figures["recovery_us"] < 450

    assert model.main(["--reuse", str(tmp_path), "--set", "ratio_fast=1.6e-3"]) == 0
    assert printed(capsys.readouterr().out)["recovery_us"] > figures["recovery_us"] + 20


def test_command_pulses_to_ground_on_request(tmp_path, capsys):
    write_block_runs(tmp_path)
    assert model.main(["--reuse", str(tmp_path)]) == 0
    up = printed(capsys.readouterr().out)
    assert model.main(["--reuse", str(tmp_path), "--set", "polarity=1"]) == 0
    down = printed(capsys.readouterr().out)
    assert (up["polarity"], down["polarity"]) == (0, 1)
    assert down["ron_n_kohm"] == pytest.approx(0.45)
    assert up["residual_450_mv"] > 1 and down["residual_450_mv"] < -1
    assert down["baseline_step_mv"] == pytest.approx(up["baseline_step_mv"])
    assert model.main(["--reuse", str(tmp_path), "--set", "polarity=-1"]) == 1
    assert "polarity" in capsys.readouterr().err


def test_command_takes_the_polarity_of_the_header(tmp_path, capsys):
    write_block_runs(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(header.read_text() + ".param polarity=1\n")
    assert model.main(["--reuse", str(tmp_path)]) == 0
    assert printed(capsys.readouterr().out)["polarity"] == 1


@pytest.mark.parametrize("step_mv", [0.5, -1.5])
def test_model_takes_the_step_of_the_step_run(tmp_path, capsys, step_mv):
    write_block_runs(tmp_path, step_mv=step_mv)
    assert model.main(["--reuse", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["step_transistor_mv"] == pytest.approx(step_mv, abs=3e-3)
    assert figures["baseline_step_mv"] == pytest.approx(step_mv, abs=3e-3)
    # 1.14 pA at the operating point raises the fast level over the readout one by about 0.9 mV,
    # and the clocked part makes up the rest at about 0.78 mV per pA.
    assert figures["step_op_mv"] == pytest.approx(1.14 * 0.78, rel=0.05)
    assert figures["ix_clocked_pa"] == pytest.approx((step_mv - figures["step_op_mv"]) / 0.78, rel=0.05)


def test_command_fails_without_its_step_run(tmp_path, capsys):
    write_block_runs(tmp_path)
    (tmp_path / "step" / "step.txt").unlink()
    assert model.main(["--reuse", str(tmp_path)]) == 1
    write_block_runs(tmp_path)
    (tmp_path / "step" / "run.log").write_text("Error: no such vector v(out)\n")
    assert model.main(["--reuse", str(tmp_path)]) == 1
    assert "model:" in capsys.readouterr().err


def test_command_fails_on_missing_or_broken_runs(tmp_path, capsys):
    write_block_runs(tmp_path)
    (tmp_path / "stim.log").unlink()
    assert model.main(["--reuse", str(tmp_path)]) == 1
    write_block_runs(tmp_path)
    (tmp_path / "pole.txt").write_text("time v(out) v(ck)\n0 0.6 0\n1e-6 0.6\n")
    assert model.main(["--reuse", str(tmp_path)]) == 1
    assert "model:" in capsys.readouterr().err


def test_trace_is_taken_from_the_pulse_end_and_the_baseline(tmp_path):
    run = {"ends": np.array([1.0, 2.0, 3.0]), "means": np.array([0.1, 0.4, 0.2]), "end": 1.5, "baseline": 0.1}
    model.write_trace(run, tmp_path / "trace.txt")
    table = np.loadtxt(tmp_path / "trace.txt", skiprows=1)
    assert table[:, 0] == pytest.approx([-0.5, 0.5, 1.5])
    assert table[:, 1] == pytest.approx([0.0, 0.3, 0.1])


def test_protocol_trace_stays_within_tolerance_from_its_recovery(tmp_path):
    run = model.protocol(TYPICAL)
    model.write_trace(run, tmp_path / "trace.txt")
    times, offsets = np.loadtxt(tmp_path / "trace.txt", skiprows=1).T
    held = (times >= run["recovery"]) & (times <= model.HORIZON)
    assert np.all(np.abs(offsets[held]) <= model.TOLERANCE)
    assert np.any(np.abs(offsets[(times > 0) & (times < run["recovery"])]) > model.TOLERANCE)
