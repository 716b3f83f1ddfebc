import json
import math
import os

import pytest

from fastpole import runtimes

LIMITS = """
kind = "models"

[[spec]]
name = "gain"
figure = "gain.gain_1k"
min = -10.3

[[spec]]
name = "gain_mismatch"
figure = "gain.gain_1k"
min = -10.3
samples = 2

[[spec]]
name = "power"
figure = "power.power_uw"
max = 40
corners = ["tt"]
"""

CONFIG = """
include = "signoff/demo.limits.toml"

[[bench]]
name = "gain"
deck = "benches/gain.sp"
minutes = 5

[[bench]]
name = "power"
deck = "benches/power.sp"
minutes = 3

[[bench]]
name = "model"
command = "true"
minutes = 2

[[spec]]
name = "model_row"
figure = "model.recovery_us"
max = 450
"""

CLOSED = "\ncpu_seconds = 12.5\nNote: Simulation executed from .control section\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    out = tmp_path / "build" / "signoff" / "demo"
    (out / "spec").mkdir(parents=True)
    (out / "report.json").write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    return tmp_path / "signoff" / "demo.toml", out


def make_run(out, bench, run, text, seconds, log="run.log"):
    folder = out / "spec" / bench / run
    folder.mkdir(parents=True)
    path = folder / log
    path.write_text(text)
    born = runtimes.birth_time(path)
    os.utime(path, (born + seconds, born + seconds))
    return folder


def table(config, out):
    return {(bench, run): (seconds, status) for bench, run, seconds, _, status in runtimes.runtimes(config, out)}


# TIMES AND VALUES

def test_finished_runs_give_their_log_time(project):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED, 42)
    make_run(out, "gain", "tt_sample_1", "gain_1k = -9.9" + CLOSED, 7)
    rows = table(config, out)
    assert rows[("gain", "tt")][1] == "ok"
    assert rows[("gain", "tt")][0] == pytest.approx(42, abs=1)
    assert rows[("gain", "tt_sample_1")][0] == pytest.approx(7, abs=1)


def test_figure_in_post_log_counts(project):
    config, out = project
    folder = make_run(out, "gain", "slow_cold", "no figures here" + CLOSED, 5)
    (folder / "post.log").write_text("gain_1k = -9.9\n")
    assert table(config, out)[("gain", "slow_cold")][1] == "ok"


def test_missing_figure_is_marked(project):
    config, out = project
    make_run(out, "gain", "tt", "drop_10k_db = 0.04" + CLOSED, 3)
    seconds, status = table(config, out)[("gain", "tt")]
    assert status == "no value: gain_1k"


def test_corner_limited_row_needs_no_value_elsewhere(project):
    config, out = project
    make_run(out, "power", "fast_hot", "nothing" + CLOSED, 3)
    make_run(out, "power", "tt", "nothing" + CLOSED, 3)
    rows = table(config, out)
    assert rows[("power", "fast_hot")][1] == "ok"
    assert rows[("power", "tt")][1] == "no value: power_uw"


def test_timed_out_run_takes_the_time_out(project):
    config, out = project
    make_run(out, "gain", "tt", "Circuit: gain\n", 0)
    make_run(out, "gain", "tt_sample_2", "Circuit: gain\n", 0)
    make_run(out, "model", "tt", "", 0, log="command.log")
    items = [{"name": "gain", "text": "1 of 1 runs gave no value: at tt, ngspice had not finished after 5 "
              "minutes (patience); see build/signoff/demo/spec/gain/tt/run.log"},
             {"name": "model_row", "text": "at tt, the command of bench model had not finished after 2 "
              "minutes (patience); see build/signoff/demo/spec/model/tt/command.log"}]
    (out / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    rows = table(config, out)
    assert rows[("gain", "tt")] == (300.0, "time-out, no value")
    assert rows[("gain", "tt_sample_2")] == (300.0, "time-out, no value")
    assert rows[("model", "tt")] == (120.0, "time-out, no value")


def test_stopped_run_without_time_out_is_not_a_time_out(project):
    config, out = project
    make_run(out, "gain", "tt", "Circuit: gain\n", 4)
    seconds, status = table(config, out)[("gain", "tt")]
    assert status == "stopped, no value: gain_1k"
    assert seconds == pytest.approx(4, abs=1)


def test_slowest_run_prints_first_in_either_order(project, capsys):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED, 9)
    make_run(out, "gain", "slow_cold", "gain_1k = -9.94" + CLOSED, 90)
    make_run(out, "power", "tt", "power_uw = 18" + CLOSED, 30)
    assert runtimes.main(["runtimes", str(config), str(out)]) == 0
    lines = capsys.readouterr().out.split("\n\n")[0].splitlines()[1:]
    assert [line.split()[1] for line in lines] == ["slow_cold", "tt", "tt"]
    assert lines[1].split()[0] == "power"


def test_slowest_run_prints_first_other_order(project, capsys):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED, 90)
    make_run(out, "gain", "slow_cold", "gain_1k = -9.94" + CLOSED, 9)
    assert runtimes.main(["runtimes", str(config), str(out)]) == 0
    lines = capsys.readouterr().out.split("\n\n")[0].splitlines()[1:]
    assert [line.split()[1] for line in lines] == ["tt", "slow_cold"]


def test_processor_time_is_read_and_added_up(project, capsys):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94\ncpu_seconds = 30.0" + CLOSED.replace("12.5", "40.0"), 45)
    make_run(out, "power", "tt", "power_uw = 18\ncpu_seconds = 100.0" + CLOSED.replace("cpu_seconds = 12.5\n", ""),
             20)
    rows = {(bench, run): cpu for bench, run, _, cpu, _ in runtimes.runtimes(config, out)}
    assert rows[("gain", "tt")] == pytest.approx(40.0)
    assert rows[("power", "tt")] == pytest.approx(100.0)
    assert runtimes.main(["runtimes", str(config), str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    benches = [line.split()[0] for line in lines
               if line.split()[:1] in (["gain"], ["power"]) and len(line.split()) == 3]
    assert benches == ["power", "gain"]
    total = [line for line in lines if line.startswith("total")]
    assert total and total[0].split()[1:3] == ["2", "140"]


def test_command_log_is_read_beside_a_run_log_of_the_command(project):
    config, out = project
    folder = make_run(out, "model", "tt", "recovery_us = 415\ncpu_seconds = 163.9\n", 170, log="command.log")
    (folder / "run.log").write_text("a log the command wrote itself\n")
    rows = {(bench, run): (cpu, status) for bench, run, _, cpu, status in runtimes.runtimes(config, out)}
    assert rows[("model", "tt")] == (pytest.approx(163.9), "ok")


def test_fault_runs_are_listed_and_counted(project, capsys):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED.replace("12.5", "40.0"), 45)
    fault = out / "faults" / "slow_clock" / "run"
    make_run(fault, "gain", "fast_hot", "gain_1k = -3.1" + CLOSED.replace("12.5", "30.0"), 35)
    rows = {(bench, run): cpu for bench, run, _, cpu, _ in runtimes.runtimes(config, out)}
    assert rows == {("gain", "tt"): pytest.approx(40.0), ("gain", "slow_clock/fast_hot"): pytest.approx(30.0)}
    assert runtimes.main(["runtimes", str(config), str(out)]) == 0
    total = [line for line in capsys.readouterr().out.splitlines() if line.startswith("total")][0]
    assert total.split()[1:3] == ["2", "70"]


def test_finished_run_without_processor_time_fails(project, capsys):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED.replace("cpu_seconds = 12.5\n", ""), 5)
    seconds, status = table(config, out)[("gain", "tt")]
    assert status == "ok, but no cpu_seconds"
    assert runtimes.main(["runtimes", str(config), str(out)]) == 1


def test_stopped_run_is_listed_as_uncounted(project, capsys):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED, 5)
    make_run(out, "gain", "slow_cold", "Circuit: gain\n", 4)
    assert runtimes.main(["runtimes", str(config), str(out)]) == 0
    total = [line for line in capsys.readouterr().out.splitlines() if line.startswith("total")][0]
    assert "1 runs printed no cpu_seconds" in total


# BROKEN INPUT

def test_missing_report_fails(project):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED, 1)
    (out / "report.json").unlink()
    assert runtimes.main(["runtimes", str(config), str(out)]) == 1


def test_garbled_report_fails(project):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED, 1)
    (out / "report.json").write_text("{not json")
    assert runtimes.main(["runtimes", str(config), str(out)]) == 1


def test_missing_or_garbled_config_fails(project, tmp_path):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED, 1)
    assert runtimes.main(["runtimes", str(tmp_path / "absent.toml"), str(out)]) == 1
    config.write_text("include = [unclosed")
    assert runtimes.main(["runtimes", str(config), str(out)]) == 1


def test_unknown_bench_or_empty_folder_fails(project):
    config, out = project
    assert runtimes.main(["runtimes", str(config), str(out)]) == 1
    make_run(out, "nobench", "tt", "x = 1" + CLOSED, 1)
    assert runtimes.main(["runtimes", str(config), str(out)]) == 1


def test_not_a_number_is_no_value(project):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = nan" + CLOSED, 1)
    seconds, status = table(config, out)[("gain", "tt")]
    assert status == "no value: gain_1k"
    assert math.isfinite(seconds)


# SEVERAL CONFIGURATIONS

def second_project(tmp_path):
    (tmp_path / "signoff" / "other.toml").write_text(
        '[[bench]]\nname = "charge"\ndeck = "benches/charge.sp"\nminutes = 4\n\n'
        '[[spec]]\nname = "ratio"\nfigure = "charge.ratio"\nmax = 1\n')
    out = tmp_path / "build" / "signoff" / "other"
    (out / "spec").mkdir(parents=True)
    (out / "report.json").write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    return tmp_path / "signoff" / "other.toml", out


def test_configurations_add_up_to_the_whole_run(project, tmp_path, capsys):
    config, out = project
    other, other_out = second_project(tmp_path)
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED.replace("12.5", "40.0"), 45)
    make_run(other_out, "charge", "tt", "ratio = 0.002" + CLOSED.replace("12.5", "80.0"), 85)
    assert runtimes.main(["runtimes", str(config), str(out), str(other), str(other_out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    totals = [line.split()[1:3] for line in lines if line.startswith("total")]
    assert totals == [["1", "40"], ["1", "80"]]
    whole = [line for line in lines if line.startswith("all")]
    assert whole and whole[0].split()[1:3] == ["2", "120"]
    assert "2.0 cpu minutes" in whole[0]


def test_one_broken_configuration_fails_the_whole_run(project, tmp_path, capsys):
    config, out = project
    other, other_out = second_project(tmp_path)
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED, 45)
    (other_out / "report.json").unlink()
    assert runtimes.main(["runtimes", str(other), str(other_out), str(config), str(out)]) == 1
    assert runtimes.main(["runtimes", str(config), str(out), str(other)]) == 2


def test_run_over_half_its_minutes_is_named(project, capsys):
    config, out = project
    make_run(out, "gain", "tt", "gain_1k = -9.94" + CLOSED.replace("12.5", "160.0"), 170)
    make_run(out, "gain", "slow_cold", "gain_1k = -9.94" + CLOSED.replace("12.5", "140.0"), 150)
    assert runtimes.main(["runtimes", str(config), str(out)]) == 0
    warning = capsys.readouterr().err
    assert "gain tt (160 s of 5 minutes)" in warning
    assert "slow_cold" not in warning
