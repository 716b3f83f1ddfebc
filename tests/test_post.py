import math
from pathlib import Path

import numpy as np
import pytest

from fastpole import measure, post

CASES = Path(__file__).parent / "cases"


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def deck(folder, text):
    (folder / "run.sp").write_text("Eskar-Fastpole test deck\n" + text + "\n.end\n")


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def square(t, period, start=0.0, high=1.2):
    phase = np.mod(t - start, period)
    return np.where((t >= start) & (phase < period / 2), high, 0.0)


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDIG", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "0.6")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


# FILES

def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.read_table(tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError):
        post.read_table(CASES / "garbled_wrdata.txt")
    with pytest.raises(measure.MeasureError):
        post.read_table(CASES / "short_row_wrdata.txt")


def test_main_reports_failure_for_missing_data(tmp_path, monkeypatch, corner):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in post.FIGURES:
        assert post.main(["post", bench]) == 1
    assert post.main(["post", "nobench"]) == 2


# DECK PARAMETERS

def test_deck_parameters_follow_spice_rules(tmp_path):
    deck(tmp_path, """.param t_stop=3.41m f_ripple=1k r_readout=800Meg
.param t_measure = 1.5m
+ cycles=2 window={cycles/f_ripple}
.subckt inner a b t_stop=1
.param hidden=7
.ends inner
.param f_ripple=2k tiny=25f""")
    params = post.deck_parameters(tmp_path)
    assert params["t_stop"] == pytest.approx(3.41e-3)
    assert params["r_readout"] == pytest.approx(800e6)
    assert params["t_measure"] == pytest.approx(1.5e-3)
    assert params["window"] == pytest.approx(2e-3)
    assert params["f_ripple"] == pytest.approx(2e3)
    assert params["tiny"] == pytest.approx(25e-15)
    assert "hidden" not in params


def test_deck_parameters_missing_or_garbled_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.deck_parameters(tmp_path)
    deck(tmp_path, ".param t_skip=100u")
    with pytest.raises(measure.MeasureError):
        post.parameter(post.deck_parameters(tmp_path), "t_step")
    for line in (".param t_skip=1x0u", ".param t_skip={t_step*2}", ".param t_skip=", ".param 5"):
        deck(tmp_path, line)
        with pytest.raises(measure.MeasureError):
            post.deck_parameters(tmp_path)


def test_pole_fails_without_its_parameter(tmp_path, corner):
    t = np.arange(0, 100e-6, 10e-9)
    write(tmp_path / "pole.txt", {"time": t, "v(out)": np.full(t.size, 0.6),
                                  "v(ck)": square(t, 200e-9)})
    deck(tmp_path, ".param t_step=20u t_skip=12u tau=16u")
    with pytest.raises(measure.MeasureError, match="t_span"):
        post.pole(tmp_path)


# GAIN

def gain_files(tmp_path, ramp):
    t = np.linspace(0, 4.01e-3, 80201)
    settle = 0.6 - ramp * t
    vin = 1e-3 * np.cos(2 * math.pi * 1e3 * t) + 1e-3 * np.cos(2 * math.pi * 10e3 * t)
    vout = -10 * 1e-3 * np.cos(2 * math.pi * 1e3 * t) - 5 * 1e-3 * np.cos(2 * math.pi * 10e3 * t)
    write(tmp_path / "gain.txt", {"time": t, "v(in)": 0.6 + vin, "v(out)": settle + vout})
    write(tmp_path / "gain_quiet.txt", {"time": t, "v(in)": np.full(t.size, 0.6), "v(out)": settle})
    deck(tmp_path, ".param f_low=1k f_high=10k t_measure=2m cycles=2 t_clock=20u")


def test_gain_sign_and_drop_under_drift(tmp_path, capsys):
    gain_files(tmp_path, ramp=2.0)
    post.gain(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["gain_1k"] == pytest.approx(-10, rel=1e-3)
    assert got["drop_10k_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert got["drift_mv"] == pytest.approx(-2.0 * 1.98e-3 * 1e3, rel=1e-3)


def test_gain_needs_its_quiet_run(tmp_path):
    gain_files(tmp_path, ramp=0.0)
    (tmp_path / "gain_quiet.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.gain(tmp_path)


# POLE

def test_pole_ratio_from_decay(tmp_path, capsys, corner):
    period = 200e-9
    t = np.arange(0, 100e-6, period / 20)
    tau = 1 / (2 * math.pi * 2.0e-3 * 5e6)
    out = np.where(t > 20e-6, 0.6 - 0.05 * np.exp(-(t - 20e-6) / tau), 0.6)
    write(tmp_path / "pole.txt", {"time": t, "v(out)": out, "v(ck)": square(t, period)})
    deck(tmp_path, ".param t_step=20u t_skip=12u t_span=64u tau=16u")
    post.pole(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["clock_khz"] == pytest.approx(5000, rel=1e-3)
    assert got["ratio"] == pytest.approx(2.0e-3, rel=0.01)


# RECOVERY

PROTOCOL_DECK = """.param vdig=1.2
.param t_stim=0.7m t_stop=4.05m
.param t_readout=20u baseline_periods=2 horizon=3m tolerance=10m t_lead_mean=10u"""
RUSAGE = "Accepted timepoints = 212345\nRejected timepoints = 6789\n"


def protocol_trace(tmp_path, residue, late_bump=0.0, step=0.0, cathodic=False):
    """Readout, a window from 0.7 ms, pulse 0.8 to 1.0 ms on sp (or on sn when cathodic),
    window close at 1.6 ms. The fast clock's level is step above the readout one."""
    t = np.arange(0, 4.05e-3, 50e-9)
    fast = (t >= 0.7e-3) & (t < 1.6e-3)
    ck = np.where(fast, square(t, 200e-9), square(t, 20e-6))
    pulse = (t >= 0.8e-3) & (t < 1.0e-3)
    sp = np.where(pulse & (not cathodic), 0.0, 1.2)
    sn = np.where(pulse & cathodic, 1.2, 0.0)
    after = np.clip(t - 1.0e-3, 0, None)
    out = 0.595 + np.where(t >= 1.0e-3, residue * np.exp(-after / 100e-6), 0.0)
    out += np.where((t > 1.7e-3) & (t < 1.8e-3), late_bump, 0.0)
    out += np.where((t >= 0.8e-3) & (t < 1.0e-3), 0.3, 0.0)
    out += np.where(fast, -step * (1 - np.exp(-(t - 0.7e-3) / 16e-6)), 0.0)
    out += np.where(t >= 1.6e-3, -step * np.exp(-(t - 1.6e-3) / 1.6e-3), 0.0)
    write(tmp_path / "protocol.txt", {"time": t, "v(out)": out, "v(ck)": ck, "v(sp)": sp,
                                      "v(sn)": sn, "v(fast)": np.where(fast, 1.2, 0.0)})
    deck(tmp_path, PROTOCOL_DECK)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 600\n" + RUSAGE)


def test_protocol_recovery_time(tmp_path, capsys, corner):
    protocol_trace(tmp_path, -0.1)
    post.protocol(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["pulse_us"] == pytest.approx(200, abs=0.1)
    assert got["lead_us"] == pytest.approx(100, abs=0.1)
    assert got["tail_us"] == pytest.approx(600, abs=0.1)
    assert got["baseline_mv"] == pytest.approx(-5.0, abs=1e-3)
    assert got["recovery_us"] == pytest.approx(100 * math.log(10), abs=1.0)
    assert got["accepted_points"] == 212345
    assert got["rejected_points"] == 6789


@pytest.mark.parametrize("cathodic", [False, True])
def test_protocol_finds_the_pulse_on_either_device(tmp_path, capsys, corner, cathodic):
    protocol_trace(tmp_path, -0.1, cathodic=cathodic)
    post.protocol(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["pulse_on_sn"] == int(cathodic)
    assert got["pulse_us"] == pytest.approx(200, abs=0.1)
    assert got["recovery_us"] == pytest.approx(100 * math.log(10), abs=1.0)


def test_protocol_fails_with_a_pulse_on_both_devices(tmp_path, corner):
    protocol_trace(tmp_path, -0.1)
    table = post.read_table(tmp_path / "protocol.txt")
    table["v(sn)"] = np.where((table["time"] >= 2e-3) & (table["time"] < 2.1e-3), 1.2, 0.0)
    write(tmp_path / "protocol.txt", table)
    with pytest.raises(measure.MeasureError, match="found 2"):
        post.protocol(tmp_path)
    del table["v(sn)"]
    write(tmp_path / "protocol.txt", table)
    with pytest.raises(measure.MeasureError, match="v\\(sn\\)"):
        post.protocol(tmp_path)


def test_protocol_counts_the_late_excursion(tmp_path, capsys, corner):
    protocol_trace(tmp_path, 0.1, late_bump=-0.012)
    post.protocol(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["recovery_us"] == pytest.approx(800, abs=21)
    assert got["late_peak_mv"] == pytest.approx(12, abs=0.5)


def test_protocol_reports_the_baseline_step(tmp_path, capsys, corner):
    protocol_trace(tmp_path, 0.0, step=-0.009)
    post.protocol(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["lead_step_mv"] == pytest.approx(9.0, abs=0.05)
    assert got["late_peak_mv"] == pytest.approx(9.0, abs=0.1)
    remaining = 9 * math.exp(-(3.0e-3 - 0.6e-3 - 20e-6) / 1.6e-3)
    assert got["baseline_after_mv"] - got["baseline_mv"] == pytest.approx(remaining, abs=0.1)
    assert got["recovery_us"] < 1.0


def test_protocol_fails_without_rusage(tmp_path, corner):
    protocol_trace(tmp_path, -0.1)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 600\n")
    with pytest.raises(measure.MeasureError, match="rusage"):
        post.protocol(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        post.protocol(tmp_path)


def cut_at(tmp_path, stop):
    table = post.read_table(tmp_path / "protocol.txt")
    keep = table["time"] <= stop
    write(tmp_path / "protocol.txt", {name: values[keep] for name, values in table.items()})


@pytest.mark.parametrize("step", [0.0012, -0.0007])
@pytest.mark.parametrize("cathodic", [False, True])
def test_protocol_lead_reads_the_step_from_a_cut_run(tmp_path, capsys, corner, step, cathodic):
    protocol_trace(tmp_path, 0.0, step=step, cathodic=cathodic)
    cut_at(tmp_path, 0.81e-3)
    post.protocol_lead(tmp_path)
    got = figures(capsys.readouterr().out)
    # The fast level settles with 16 us from 0.7 ms, so the 10 us before the pulse hold
    # step * (1 - 0.0019) on average.
    assert got["lead_step_mv"] == pytest.approx(-step * 1e3, rel=0.01)
    assert got["baseline_mv"] == pytest.approx(-5.0, abs=1e-3)
    assert got["lead_us"] == pytest.approx(100, abs=0.1)
    assert got["pulse_on_sn"] == int(cathodic)
    assert got["accepted_points"] == 212345


def test_protocol_lead_agrees_with_the_whole_run(tmp_path, capsys, corner):
    protocol_trace(tmp_path, -0.1, step=0.002)
    post.protocol(tmp_path)
    whole = figures(capsys.readouterr().out)
    cut_at(tmp_path, 0.85e-3)
    post.protocol_lead(tmp_path)
    cut = figures(capsys.readouterr().out)
    assert cut["lead_step_mv"] == pytest.approx(whole["lead_step_mv"], abs=1e-9)
    assert cut["baseline_mv"] == pytest.approx(whole["baseline_mv"], abs=1e-9)


def test_protocol_lead_fails_without_its_inputs(tmp_path, corner):
    protocol_trace(tmp_path, 0.0, step=0.001)
    cut_at(tmp_path, 0.79e-3)
    with pytest.raises(measure.MeasureError, match="found 0"):
        post.protocol_lead(tmp_path)
    protocol_trace(tmp_path, 0.0, step=0.001)
    table = post.read_table(tmp_path / "protocol.txt")
    table["v(fast)"] = np.zeros_like(table["time"])
    write(tmp_path / "protocol.txt", table)
    with pytest.raises(measure.MeasureError, match="window opening"):
        post.protocol_lead(tmp_path)
    del table["v(fast)"]
    write(tmp_path / "protocol.txt", table)
    with pytest.raises(measure.MeasureError, match="v\\(fast\\)"):
        post.protocol_lead(tmp_path)
    protocol_trace(tmp_path, 0.0, step=0.001)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 60\n")
    with pytest.raises(measure.MeasureError, match="rusage"):
        post.protocol_lead(tmp_path)
    (tmp_path / "protocol.txt").write_text("time v(out)\n0 0.6\n1e-6 x\n2e-6 0.6\n")
    with pytest.raises(measure.MeasureError):
        post.protocol_lead(tmp_path)


def test_recovery_fast_error_is_absolute(tmp_path, capsys, corner):
    period = 200e-9
    t = np.arange(0, 160e-6, 20e-9)
    sp = np.where((t >= 45e-6) & (t < 50e-6), 0.0, 1.2)
    deck(tmp_path, ".param t_baseline=10u t_read=100u")
    for sign in (1, -1):
        out = 0.6 + np.where(t >= 50e-6, sign * 0.3 * np.exp(-(t - 50e-6) / 50e-6), 0.0)
        write(tmp_path / "recovery.txt", {"time": t, "v(out)": out, "v(ck)": square(t, period),
                                          "v(sp)": sp, "v(sn)": np.zeros(t.size)})
        post.recovery_fast(tmp_path)
        got = figures(capsys.readouterr().out)
        assert got["pulse_us"] == pytest.approx(5, abs=0.05)
        assert got["error_mv"] == pytest.approx(300 * math.exp(-2), rel=0.01)
        assert math.copysign(1, got["signed_error_mv"]) == sign


# SUPPLY REJECTION

def psrr_files(tmp_path, vdd_gain, vss_gain, ramp=1.8):
    """Every run shares the quiet run's settling ramp and clock ripple."""
    t = np.arange(0, 2.51e-3, 0.5e-6)
    common = 0.6 - ramp * t + 2e-3 * square(t, 20e-6)
    tone = 1e-3 * np.cos(2 * math.pi * 1e3 * t)
    ripple = 5e-3 * np.sin(2 * math.pi * 1e3 * t)
    write(tmp_path / "psrr_quiet.txt", {"time": t, "v(in)": np.full(t.size, 0.6), "v(out)": common})
    write(tmp_path / "psrr_in.txt", {"time": t, "v(in)": 0.6 + tone, "v(out)": common - 10 * tone})
    for rail, gain in (("vdd", vdd_gain), ("vss", vss_gain)):
        supply = (1.2 if rail == "vdd" else 0.0) + ripple
        write(tmp_path / f"psrr_{rail}.txt", {"time": t, "v(in)": np.full(t.size, 0.6),
                                               "v(out)": common + gain * ripple, f"v({rail})": supply})
    deck(tmp_path, ".param f_ripple=1k f_read={f_ripple} t_measure=1.5m cycles=1 t_clock=20u")


@pytest.mark.parametrize("vdd_gain, vss_gain", [(0.01, 0.1), (0.1, 0.01)])
def test_psrr_takes_the_worse_supply(tmp_path, capsys, vdd_gain, vss_gain):
    psrr_files(tmp_path, vdd_gain, vss_gain)
    post.psrr(tmp_path)
    got = figures(capsys.readouterr().out)
    worse = "vdd" if vdd_gain > vss_gain else "vss"
    better = "vss" if worse == "vdd" else "vdd"
    assert got["gain_1k"] == pytest.approx(10.0, rel=1e-4)
    assert got["psrr_1k_db"] == pytest.approx(40.0, abs=0.05)
    assert got[f"psrr_{worse}_1k_db"] == pytest.approx(40.0, abs=0.05)
    assert got[f"psrr_{better}_1k_db"] == pytest.approx(60.0, abs=0.05)
    assert got["drift_mv"] == pytest.approx(-1.8 * 0.98, rel=1e-3)


def test_psrr_needs_whole_cycles_and_its_quiet_run(tmp_path):
    psrr_files(tmp_path, 0.01, 0.1)
    deck(tmp_path, ".param f_ripple=1k f_read=1k t_measure=1.5m cycles=1.5 t_clock=20u")
    with pytest.raises(measure.MeasureError, match="whole"):
        post.psrr(tmp_path)
    deck(tmp_path, ".param f_ripple=1k t_measure=1.5m cycles=1 t_clock=20u")
    with pytest.raises(measure.MeasureError, match="f_read"):
        post.psrr(tmp_path)
    psrr_files(tmp_path, 0.01, 0.1)
    (tmp_path / "psrr_quiet.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.psrr(tmp_path)


def alias_files(tmp_path, vdd_fold, vss_fold, ripple_frequency=49e3):
    """Ripple at 49 kHz whose folded part lands at 1 kHz, beside a larger part left at 49 kHz."""
    t = np.arange(0, 1.41e-3, 0.1e-6)
    common = 0.6 - 0.3 * t + 2e-3 * square(t, 20e-6)
    tone = 1e-3 * np.sin(2 * math.pi * 1e3 * t)
    ripple = 5e-3 * np.sin(2 * math.pi * ripple_frequency * t)
    write(tmp_path / "psrr_49k_quiet.txt", {"time": t, "v(in)": np.full(t.size, 0.6), "v(out)": common})
    write(tmp_path / "psrr_49k_in.txt", {"time": t, "v(in)": 0.6 + tone, "v(out)": common - 10 * tone})
    for rail, fold in (("vdd", vdd_fold), ("vss", vss_fold)):
        folded = fold * 5e-3 * np.sin(2 * math.pi * 1e3 * t + 1.0)
        write(tmp_path / f"psrr_49k_{rail}.txt",
              {"time": t, "v(in)": np.full(t.size, 0.6), "v(out)": common + 0.2 * ripple + folded,
               f"v({rail})": (1.2 if rail == "vdd" else 0.0) + ripple})
    deck(tmp_path, f".param f_ripple={ripple_frequency:g} f_read=1k t_measure=0.4m cycles=1 t_clock=20u")


@pytest.mark.parametrize("vdd_fold, vss_fold", [(0.001, 0.1), (0.1, 0.001)])
def test_psrr_49k_reads_the_folded_tone(tmp_path, capsys, vdd_fold, vss_fold):
    alias_files(tmp_path, vdd_fold, vss_fold)
    post.psrr_49k(tmp_path)
    got = figures(capsys.readouterr().out)
    worse = "vdd" if vdd_fold > vss_fold else "vss"
    better = "vss" if worse == "vdd" else "vdd"
    assert got["gain_49k"] == pytest.approx(10.0, rel=1e-4)
    assert got["psrr_49k_db"] == pytest.approx(40.0, abs=0.05)
    assert got[f"psrr_{worse}_49k_db"] == pytest.approx(40.0, abs=0.05)
    assert got[f"psrr_{better}_49k_db"] == pytest.approx(80.0, abs=0.05)


def test_psrr_49k_needs_whole_ripple_cycles(tmp_path):
    alias_files(tmp_path, 0.001, 0.1, ripple_frequency=49.5e3)
    with pytest.raises(measure.MeasureError, match="whole"):
        post.psrr_49k(tmp_path)


def fast_files(tmp_path, rail, leak, ripple_frequency=1e3):
    """Tone run and tone-plus-ripple run with 5 MHz clock ripple and a gain of 1 at 1 kHz."""
    t = np.arange(0, 1.11e-3, 20e-9)
    clock = 2e-3 * square(t, 200e-9)
    tone = 1e-3 * np.sin(2 * math.pi * 1e3 * t)
    out = 0.6 + clock - 1.0 * np.cos(2 * math.pi * 1e3 * t) * 1e-3
    ripple = 5e-3 * np.sin(2 * math.pi * ripple_frequency * t)
    prefix = f"psrr_fast_{rail}"
    write(tmp_path / f"{prefix}_tone.txt", {"time": t, "v(in)": 0.6 + tone, "v(out)": out})
    write(tmp_path / f"{prefix}_ripple.txt",
          {"time": t, "v(in)": 0.6 + tone, "v(out)": out + leak * ripple,
           f"v({rail})": (1.2 if rail == "vdd" else 0.0) + ripple})
    deck(tmp_path, f".param f_ripple={ripple_frequency:g} f_read=1k t_measure=0.1m cycles=1 t_clock=200n")


@pytest.mark.parametrize("rail, leak, expected", [("vdd", 0.01, 40.0), ("vss", 0.001, 60.0)])
def test_fast_rejection_reads_the_tone_from_its_own_run(tmp_path, capsys, rail, leak, expected):
    fast_files(tmp_path, rail, leak)
    getattr(post, f"psrr_fast_{rail}")(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["gain_fast"] == pytest.approx(1.0, rel=1e-3)
    assert got[f"psrr_{rail}_fast_db"] == pytest.approx(expected, abs=0.05)


def test_fast_rejection_needs_both_runs_and_whole_cycles(tmp_path):
    fast_files(tmp_path, "vss", 0.001)
    (tmp_path / "psrr_fast_vss_tone.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.psrr_fast_vss(tmp_path)
    fast_files(tmp_path, "vss", 0.001, ripple_frequency=1.5e3)
    with pytest.raises(measure.MeasureError, match="whole"):
        post.psrr_fast_vss(tmp_path)
    fast_files(tmp_path, "vss", 0.001)
    (tmp_path / "psrr_fast_vss_ripple.txt").rename(tmp_path / "psrr_fast_vdd_ripple.txt")
    (tmp_path / "psrr_fast_vss_tone.txt").rename(tmp_path / "psrr_fast_vdd_tone.txt")
    with pytest.raises(measure.MeasureError, match="no column v\\(vdd\\)"):
        post.psrr_fast_vdd(tmp_path)


@pytest.mark.parametrize("vdd_gain, vss_gain", [(0.02, 0.2), (0.2, 0.02)])
def test_psrr_hf_removes_the_clock_harmonic(tmp_path, capsys, vdd_gain, vss_gain):
    t = np.arange(0, 81e-6, 5e-9)
    # the 20th harmonic of the 50 kHz clock lies on the 1 MHz tone
    common = 0.6 - 5.0 * t + 1e-3 * np.cos(2 * math.pi * 1e6 * t + 0.3)
    tone = 1e-3 * np.sin(2 * math.pi * 1e6 * t)
    ripple = 5e-3 * np.sin(2 * math.pi * 1e6 * t)
    write(tmp_path / "psrr_hf_quiet.txt", {"time": t, "v(in)": np.full(t.size, 0.6), "v(out)": common})
    write(tmp_path / "psrr_hf_in.txt", {"time": t, "v(in)": 0.6 + tone, "v(out)": common + 2 * tone})
    for rail, gain in (("vdd", vdd_gain), ("vss", vss_gain)):
        write(tmp_path / f"psrr_hf_{rail}.txt", {"time": t, "v(in)": np.full(t.size, 0.6),
                                                 "v(out)": common + gain * ripple,
                                                 f"v({rail})": ripple})
    deck(tmp_path, ".param f_ripple=1meg f_read=1meg t_measure=40u cycles=40 t_clock=20u")
    post.psrr_hf(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["gain_1m"] == pytest.approx(2.0, rel=1e-3)
    assert got["psrr_1m_db"] == pytest.approx(20.0, abs=0.05)
    assert max(got["psrr_vdd_1m_db"], got["psrr_vss_1m_db"]) == pytest.approx(40.0, abs=0.05)


# OFFSET

OFFSET_DECK = ".param t_skip=40u t_fast=220u t_stop=280u t_fast_skip=10u tau=1.6m tau_fast=16u"


def offset_trace(tmp_path, slow_level, fast_level, stop=280e-6):
    """Readout settling from 0.5 mV above slow_level, then the fast clock from 7 mV above
    fast_level, each with its own pole."""
    t = np.arange(0, stop, 20e-9)
    slow = t < 220e-6
    ck = np.where(slow, square(t, 20e-6, start=10e-6), square(t, 200e-9, start=220.1e-6))
    out = np.where(slow, 0.6 + slow_level + 0.5e-3 * np.exp(-t / 1.6e-3),
                   0.6 + fast_level + 7e-3 * np.exp(-(t - 220e-6) / 16e-6))
    write(tmp_path / "offset.txt", {"time": t, "v(out)": out, "v(ck)": ck})
    deck(tmp_path, OFFSET_DECK)


@pytest.mark.parametrize("slow_level, fast_level", [(-9e-3, 2e-3), (2e-3, -9e-3)])
def test_offset_at_both_clocks(tmp_path, capsys, corner, slow_level, fast_level):
    offset_trace(tmp_path, slow_level, fast_level)
    post.offset(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["vos_slow_mv"] == pytest.approx(slow_level * 1e3, abs=0.01)
    assert got["vos_fast_mv"] == pytest.approx(fast_level * 1e3, abs=0.01)
    # The last period alone still carries 2.4% of the fast clock's settling.
    assert abs(got["vos_fast_last_mv"] - fast_level * 1e3) > 0.1


def test_offset_fails_without_fast_periods_to_the_end(tmp_path, corner):
    offset_trace(tmp_path, -9e-3, 2e-3, stop=225e-6)
    with pytest.raises(measure.MeasureError):
        post.offset(tmp_path)
    offset_trace(tmp_path, -9e-3, 2e-3)
    table = post.read_table(tmp_path / "offset.txt")
    table["v(ck)"] = np.where(table["time"] > 260e-6, 0.0, table["v(ck)"])
    write(tmp_path / "offset.txt", table)
    with pytest.raises(measure.MeasureError, match="stop before the end"):
        post.offset(tmp_path)


# NOISE

def test_noise_adds_the_resistor_term(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    f = np.geomspace(10, 100e3, 101)
    write(tmp_path / "noise.txt", {"frequency": f, "inoise_spectrum": np.full(f.size, 100e-9)})
    deck(tmp_path, ".param f_low=100 f_high=10k r_readout=800Meg c1=20p")
    post.noise(tmp_path)
    got = figures(capsys.readouterr().out)
    circuit = 100e-9 * math.sqrt(9900) * 1e6
    assert got["vin_circuit_uv"] == pytest.approx(circuit, rel=1e-3)
    assert got["vin_rms_uv"] == pytest.approx(math.hypot(circuit, 3.85), rel=2e-3)


# PLOT

def test_protocol_plot_is_written(tmp_path):
    from fastpole import plot
    protocol_trace(tmp_path, -0.1)
    picture = tmp_path / "protocol.png"
    plot.protocol_plot(tmp_path, picture)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    (tmp_path / "protocol.txt").unlink()
    with pytest.raises(measure.MeasureError):
        plot.protocol_plot(tmp_path, picture)
