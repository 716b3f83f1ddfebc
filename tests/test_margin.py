import math

import pytest

from fastpole import margin
from test_model import write_block_runs

LIMITS = """\
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "fast_hot"
process = "ff"
"""


def run(recovery, peak):
    return {"recovery_us": recovery, "late_peak_mv": peak}


def test_margin_is_the_smaller_share_of_either_limit():
    assert margin.margin(run(405.0, 8.0)) == pytest.approx(0.1)
    assert margin.margin(run(360.0, 9.5)) == pytest.approx(0.05)
    assert margin.margin(run(900.0, 10.2)) == pytest.approx(-1.0)


def test_least_margin_corner_in_either_order_and_either_polarity():
    runs = {("tt", 0): run(415.0, 8.8), ("tt", 1): run(405.4, 8.0),
            ("fast_hot", 0): run(416.8, 9.1), ("fast_hot", 1): run(400.0, 7.9)}
    assert margin.least_margin(runs) == "fast_hot"
    assert margin.least_margin(dict(reversed(list(runs.items())))) == "fast_hot"
    runs[("tt", 1)] = run(440.0, 9.7)
    assert margin.least_margin(runs) == "tt"
    with pytest.raises(margin.MarginError):
        margin.least_margin({})


def test_spread_of_known_samples():
    mean, sigma = margin.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(margin.MarginError):
        margin.spread([1.0])


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


def test_samples_are_read_by_corner(tmp_path):
    write_values(tmp_path / "values.csv", [
        "input_current,tt,0.08,pA,schematic",
        "input_current_mismatch,fast_hot sample 1,-1.13,pA,schematic",
        "input_current_mismatch,fast_hot sample 2,0.20,pA,schematic",
        "input_current_mismatch,tt sample 1,0.5,pA,schematic"])
    assert margin.samples(tmp_path / "values.csv") == {"fast_hot": [-1.13, 0.2], "tt": [0.5]}


def test_missing_or_garbled_samples_fail(tmp_path):
    with pytest.raises(margin.MarginError):
        margin.samples(tmp_path / "absent.csv")
    write_values(tmp_path / "values.csv", ["input_current,tt,0.08,pA,schematic"])
    with pytest.raises(margin.MarginError):
        margin.samples(tmp_path / "values.csv")
    for bad in ("0.2x", "nan"):
        write_values(tmp_path / "values.csv", [f"input_current_mismatch,tt sample 1,{bad},pA,schematic"])
        with pytest.raises(margin.MarginError):
            margin.samples(tmp_path / "values.csv")


def test_figures_need_every_name():
    text = "ix_pa = 0.1\nresidual_450_mv = 7.2\nlate_peak_mv = 8.8\nrecovery_us = 415\n"
    assert margin.figures(text)["recovery_us"] == 415.0
    with pytest.raises(margin.MarginError):
        margin.figures(text.replace("late_peak_mv", "peak"))
    with pytest.raises(margin.MarginError):
        margin.figures(text.replace("415", "inf"))


def make_run(tmp_path, hot_step, sample_corner="fast_hot", typical_step=0.3):
    # The step run sets the model's current into x with the clock running
    for corner, step_mv in (("tt", typical_step), ("fast_hot", hot_step)):
        folder = tmp_path / "spec" / "model" / corner
        folder.parent.mkdir(parents=True, exist_ok=True)
        write_block_runs(folder, step_mv=step_mv)
    write_values(tmp_path / "spec" / "values.csv",
                 [f"input_current_mismatch,{sample_corner} sample {index},{value},pA,schematic"
                  for index, value in enumerate((-0.6, 0.0, 0.6), start=1)])
    (tmp_path / "limits.toml").write_text(LIMITS)


def test_report_picks_the_corner_with_more_current_and_forces_its_spread(tmp_path):
    make_run(tmp_path, hot_step=1.2)
    text = margin.report(tmp_path, tmp_path / "limits.toml")
    assert "least_margin_corner = fast_hot" in text
    assert "3 samples of input_current_mismatch at fast_hot: mean 0.000 pA, sigma 0.600 pA" in text
    forced = text[text.index("mean - 3 sigma"):].splitlines()
    assert forced[1].strip() == "- -1.80" and forced[9].strip() == "- 1.80"
    recovery = [float(line.split("- ")[1].split(" / ")[0]) for line in forced if " / " in line]
    # More current into x lifts the late peak with the pulse to VDD and lowers it to ground
    assert recovery[0] < recovery[2] < recovery[4]
    assert recovery[1] > recovery[3] > recovery[5]
    make_run(tmp_path, hot_step=0.3, sample_corner="tt", typical_step=1.2)
    assert "least_margin_corner = tt" in margin.report(tmp_path, tmp_path / "limits.toml")


def test_samples_at_another_corner_fail(tmp_path, capsys):
    make_run(tmp_path, hot_step=1.2, sample_corner="tt")
    with pytest.raises(margin.MarginError, match="not at fast_hot"):
        margin.report(tmp_path, tmp_path / "limits.toml")
    assert margin.main(["margin", str(tmp_path / "nothing")]) == 1
    assert "margin:" in capsys.readouterr().err


def test_run_folder_is_found_under_a_build_folder(tmp_path):
    (tmp_path / "signoff" / "fastpole" / "spec").mkdir(parents=True)
    assert margin.run_folder(tmp_path) == tmp_path / "signoff" / "fastpole"
    assert margin.run_folder(tmp_path / "signoff" / "fastpole") == tmp_path / "signoff" / "fastpole"
    with pytest.raises(margin.MarginError):
        margin.run_folder(tmp_path / "signoff")
