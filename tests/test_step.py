import numpy as np
import pytest

from fastpole import measure, step

VDIG, VREF = 1.2, 0.6
DECK = """Step bench stand-in
.param t_skip=20u t_fast=200u t_fast_skip=2u t_stop=230u r_readout=800Meg
.param tau_slow=1.56m tau_fast=15.5u
.end
"""


def clock(t, period, start):
    phase = ((t - start) / period) % 1.0
    return np.where(phase < 0.5, VDIG, 0.0)


def write_run(folder, slow_mv, fast_mv, slow_start_mv=None, fast_start_mv=None,
              fast_period=200e-9, tau_fast=15.5e-6):
    """A readout trace settling to slow_mv with the slow pole, then a fast one settling to fast_mv."""
    slow_start_mv = slow_mv + 0.05 if slow_start_mv is None else slow_start_mv
    fast_start_mv = slow_mv if fast_start_mv is None else fast_start_mv
    t_slow = np.linspace(0, 200e-6, 40001)[:-1]
    t_fast = np.linspace(200e-6, 230e-6, 30001)
    out_slow = VREF + 1e-3 * (slow_mv + (slow_start_mv - slow_mv) * np.exp(-t_slow / 1.56e-3))
    out_fast = VREF + 1e-3 * (fast_mv + (fast_start_mv - fast_mv) * np.exp(-(t_fast - 200e-6) / tau_fast))
    t = np.concatenate((t_slow, t_fast))
    ck = np.concatenate((clock(t_slow, 20e-6, 10e-6), clock(t_fast, fast_period, 200e-6 + fast_period / 2)))
    data = np.column_stack((t, np.concatenate((out_slow, out_fast)), t, ck))
    (folder / "run.sp").write_text(DECK)
    with open(folder / "step.txt", "w") as handle:
        handle.write("time v(out) time v(ck)\n")
        np.savetxt(handle, data)


def test_step_is_fast_level_less_slow_level(tmp_path):
    write_run(tmp_path, slow_mv=-1.25, fast_mv=0.02)
    values = step.figures(tmp_path, VDIG, VREF)
    assert values["slow_mv"] == pytest.approx(-1.25, abs=2e-3)
    assert values["fast_mv"] == pytest.approx(0.02, abs=2e-3)
    assert values["step_mv"] == pytest.approx(1.27, abs=3e-3)


def test_step_keeps_its_sign(tmp_path):
    write_run(tmp_path, slow_mv=0.8, fast_mv=-0.4)
    assert step.figures(tmp_path, VDIG, VREF)["step_mv"] == pytest.approx(-1.2, abs=3e-3)


def test_settling_is_taken_out_of_both_levels(tmp_path):
    # The readout drifts by 40 uV in the window, the fast clock starts 3 mV away.
    write_run(tmp_path, slow_mv=-4.0, fast_mv=0.0, slow_start_mv=-3.6, fast_start_mv=-3.0)
    values = step.figures(tmp_path, VDIG, VREF)
    assert values["start_mv"] == pytest.approx(-3.6, abs=0.01)
    assert values["fast_last_mv"] < -0.3
    assert values["step_mv"] == pytest.approx(4.0, abs=0.01)


def test_settled_level_of_a_known_decay():
    ends = np.arange(10) * 20e-6
    means = 2.0 + 0.5 * np.exp(-ends / 1e-3)
    final, residual = measure.settled_level(ends, means, 1e-3)
    assert final == pytest.approx(2.0, abs=1e-9)
    assert residual < 1e-12
    # A time constant twice too long leaves a residue and moves the level.
    wrong, _ = measure.settled_level(ends, means, 2e-3)
    assert abs(wrong - 2.0) > 0.2


def test_wrong_fast_period_fails(tmp_path):
    write_run(tmp_path, slow_mv=-1.0, fast_mv=0.0, fast_period=400e-9)
    with pytest.raises(measure.MeasureError, match="fast"):
        step.figures(tmp_path, VDIG, VREF)


def test_missing_or_garbled_trace_fails(tmp_path):
    write_run(tmp_path, slow_mv=-1.0, fast_mv=0.0)
    text = (tmp_path / "step.txt").read_text().splitlines()
    text[5000] = "0.1 garbled 0.1 1.2"
    (tmp_path / "step.txt").write_text("\n".join(text))
    with pytest.raises(measure.MeasureError):
        step.figures(tmp_path, VDIG, VREF)
    (tmp_path / "step.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        step.figures(tmp_path, VDIG, VREF)


def test_too_few_periods_fail():
    with pytest.raises(measure.MeasureError):
        measure.settled_level(np.arange(3.0), np.arange(3.0), 1.0)
    with pytest.raises(measure.MeasureError):
        measure.settled_level(np.arange(6.0), np.arange(6.0), 0.0)
