"""Baseline step between the readout and fast clocks, from the step bench's trace."""

import os
import sys
from pathlib import Path

import numpy as np

from fastpole import measure, post

READOUT_PERIOD = 20e-6
FAST_PERIOD = 200e-9


def whole_periods(edges, period, name):
    """Edges of consecutive whole periods of one clock; fails on a gap or a short period."""
    if edges.size < 6:
        raise measure.MeasureError(f"{name}: fewer than five whole periods")
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.01):
        raise measure.MeasureError(f"{name}: the clock periods are not all {period:g} s")
    return edges


def figures(folder, vdig, vref):
    params = post.deck_parameters(folder)
    table = post.read_table(Path(folder) / "step.txt")
    t, vout = table["time"], post.column(table, "v(out)")
    edges = post.clock_edges(table, vdig)
    switch = post.parameter(params, "t_fast")

    # READOUT LEVEL
    slow = whole_periods(edges[edges <= switch], READOUT_PERIOD, "readout")
    _, slow_ends, slow_means = measure.period_means(t, vout, slow)
    late = slow_ends >= post.parameter(params, "t_skip")
    slow_level, slow_residual = measure.settled_level(slow_ends[late], slow_means[late],
                                              post.parameter(params, "tau_slow"))

    # FAST LEVEL
    fast = edges[edges > switch]
    fast = whole_periods(fast[fast >= switch + post.parameter(params, "t_fast_skip")],
                         FAST_PERIOD, "fast")
    _, fast_ends, fast_means = measure.period_means(t, vout, fast)
    fast_level, fast_residual = measure.settled_level(fast_ends, fast_means,
                                              post.parameter(params, "tau_fast"))

    return {
        "start_mv": (np.mean(slow_means[:2]) - vref) * 1e3,
        "drift_uv": (slow_means[-1] - slow_means[late][0]) * 1e6,
        "slow_mv": (slow_level - vref) * 1e3,
        "fast_last_mv": (fast_means[-1] - vref) * 1e3,
        "fast_mv": (fast_level - vref) * 1e3,
        "fit_residual_uv": max(slow_residual, fast_residual) * 1e6,
        "step_mv": (fast_level - slow_level) * 1e3,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m fastpole.step", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder, post.env_float("SIGNOFF_VDIG"), post.env_float("SIGNOFF_VREF"))
        accepted, rejected = post.time_points(folder)
    except measure.MeasureError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        post.emit(name, float(value))
    post.emit("accepted_points", accepted)
    post.emit("rejected_points", rejected)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
