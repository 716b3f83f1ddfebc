import datetime
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from fastpole import datasheet, measure

CASE = Path(__file__).parent / "cases" / "datasheet"
STAMP = datetime.datetime(2026, 12, 22, 23, 31, tzinfo=datetime.timezone.utc).timestamp()


def row(**limits):
    return datasheet.Row(name="row", figure="bench.figure", **limits)


# MARGIN AND WORST VALUE

def test_margin_of_each_kind_of_limit():
    two_sided = row(min=-10.3, max=-9.7)
    assert datasheet.margin(two_sided, -9.75) == pytest.approx(0.05)
    assert datasheet.margin(two_sided, -10.2) == pytest.approx(0.1)
    assert datasheet.margin(two_sided, -9.6) == pytest.approx(-0.1)
    assert datasheet.margin(row(min=40), 44.0) == pytest.approx(4.0)
    assert datasheet.margin(row(min=40), 38.0) == pytest.approx(-2.0)
    assert datasheet.margin(row(max=15), 12.0) == pytest.approx(3.0)
    assert datasheet.margin(row(max=15), 16.5) == pytest.approx(-1.5)


@pytest.mark.parametrize("limits, values, expected", [
    ({"min": 40}, [(45.0, "tt"), (44.0, "fast_hot")], (44.0, "fast_hot")),
    ({"max": 15}, [(12.0, "fast_hot"), (10.0, "tt")], (12.0, "fast_hot")),
    ({"min": -10.3, "max": -9.7}, [(-9.95, "tt"), (-9.75, "fast_hot")], (-9.75, "fast_hot")),
    ({"min": -10.3, "max": -9.7}, [(-10.25, "slow_cold"), (-9.8, "tt")], (-10.25, "slow_cold")),
    ({"min": -50, "max": 50}, [(0.2, "tt, 3sigma"), (-2.6, "tt, 3sigma")], (-2.6, "tt, 3sigma")),
])
def test_worst_value_in_both_orders(limits, values, expected):
    assert datasheet.worst(row(**limits), values) == expected
    assert datasheet.worst(row(**limits), values[::-1]) == expected


def test_worst_of_no_value_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(row(max=1), [])


def test_limit_and_number_text():
    assert datasheet.limit_text(row(min=-10.3, max=-9.7, unit="V/V")) == "-10.3 to -9.7 V/V"
    assert datasheet.limit_text(row(min=40, unit="dB")) == "at least 40 dB"
    assert datasheet.limit_text(row(max=0)) == "at most 0"
    assert datasheet.limit_text(row(min=1.6e-3, max=2.4e-3)) == "1.6e-3 to 2.4e-3"
    assert datasheet.number(2.10787e-3) == "2.108e-3"
    assert datasheet.number(-9.94317) == "-9.943"
    assert datasheet.number(62813.385) == "62,813"
    assert datasheet.number(1000.0) == "1000"
    assert datasheet.number(9.9996e-4) == "1e-3"
    assert datasheet.number(None) == ""


# PROTOCOL TRACE

READOUT_RISES = [20, 40, 60, 80, 100]
FAST_RISES = list(range(102, 141, 2))
LATER_RISES = [160, 180, 200, 220, 240, 260]
PULSE = (110.5, 120.5)
WINDOW = (100.5, 140.5)


def protocol_trace(folder, levels):
    """A clock whose rising edges start periods of constant output, in us; levels[k] holds from
    rise k to rise k + 1. The readout high time is 10 us and the fast one 1 us."""
    rises = READOUT_RISES + FAST_RISES + LATER_RISES
    falls = [rise + (10 if rise in READOUT_RISES[:-1] + LATER_RISES else 1) for rise in rises]
    steps = sorted({0.0, 270.0, *rises, *falls, *PULSE, *WINDOW})
    delta = 1e-6
    times = np.array(sorted({0.0, 270.0} | {edge + side for edge in steps[1:-1] for side in (-delta, delta)}))

    def high(t, spans):
        return any(start <= t < stop for start, stop in spans)

    lines = ["time v(out) v(ck) v(sp) v(sn) v(fast)"]
    for t in times:
        index = np.searchsorted(rises, t, side="right") - 1
        out = 0.6 if index < 0 else levels[min(index, len(levels) - 1)]
        ck = 1.2 if high(t, zip(rises, falls)) else 0.0
        sp = 0.0 if high(t, [PULSE]) else 1.2
        fast = 1.2 if high(t, [WINDOW]) else 0.0
        lines.append(f"{t * 1e-6:.15e} {out:.12e} {ck:.3e} {sp:.3e} 0 {fast:.3e}")
    (folder / "protocol.txt").write_text("\n".join(lines) + "\n")


def known_levels():
    count = len(READOUT_RISES + FAST_RISES + LATER_RISES) - 1
    levels = 0.6 + 0.003 * np.sin(np.arange(count) * 1.7)
    levels[2], levels[3] = 0.604, 0.608  # the two readout periods before the window
    return levels


def test_protocol_curve_against_its_baseline(tmp_path):
    shutil.copy(CASE / "run/signoff/fastpole/spec/protocol/tt/run.sp", tmp_path)
    levels = known_levels()
    protocol_trace(tmp_path, levels)
    run = datasheet.protocol_run(tmp_path, 1.2)
    ends = np.array(READOUT_RISES + FAST_RISES + LATER_RISES)[1:]
    assert run["baseline"] == pytest.approx(0.606, abs=1e-7)
    assert run["times_us"] == pytest.approx(ends - PULSE[1], abs=1e-6)
    assert run["offsets_mv"] == pytest.approx((levels - 0.606) * 1e3, abs=1e-3)
    assert run["pulse_us"] == pytest.approx((PULSE[0] - PULSE[1], 0.0), abs=1e-6)
    assert run["window_us"] == pytest.approx((WINDOW[0] - PULSE[1], WINDOW[1] - PULSE[1]), abs=1e-6)
    assert run["tolerance_mv"] == pytest.approx(10.0)


def test_protocol_curve_fails_without_its_trace(tmp_path):
    shutil.copy(CASE / "run/signoff/fastpole/spec/protocol/tt/run.sp", tmp_path)
    with pytest.raises(measure.MeasureError):
        datasheet.protocol_run(tmp_path, 1.2)
    protocol_trace(tmp_path, known_levels())
    lines = (tmp_path / "protocol.txt").read_text().splitlines()
    (tmp_path / "protocol.txt").write_text("\n".join(lines[:100]) + "\n" + lines[100][:30] + "\n")
    with pytest.raises(measure.MeasureError):
        datasheet.protocol_run(tmp_path, 1.2)


# WHOLE DATASHEET

@pytest.fixture
def case(tmp_path):
    """The case's run and project folders, with the protocol trace written and every file dated."""
    shutil.copytree(CASE, tmp_path / "case")
    root = tmp_path / "case"
    protocol_trace(root / "run/signoff/fastpole/spec/protocol/tt", known_levels())
    for path in root.rglob("*"):
        os.utime(path, (STAMP, STAMP))
    return root


def generate(root, out):
    return datasheet.main([str(root / "run"), "--project", str(root / "project"), "--out", str(out)])


def table_rows(text):
    """Cells of the results table by row name."""
    lines = text.splitlines()
    rows = {}
    for index, line in enumerate(lines):
        if line.startswith("   * - ``"):
            cells = [line[len("   * - "):]] + [cell.strip()[2:].strip() for cell in lines[index + 1:index + 8]]
            rows[cells[0].strip("`")] = cells
    return rows


def test_datasheet_from_the_case(case, tmp_path, capsys):
    out = tmp_path / "doc"
    assert generate(case, out) == 0
    printed = capsys.readouterr().out
    assert f"generated {out / 'datasheet.rst'}" in printed
    text = (out / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by python3 -m fastpole.datasheet from the sign-off run started "
                           "2026-12-22 23:31 UTC")
    rows = table_rows(text)

    assert rows["gain_1k"][2:8] == ["-10.3 to -9.7 V/V", "-9.75 V/V", "fast_hot", "0.05 V/V",
                                    "transistors", "met"]
    assert rows["psrr_1k"][3:6] == ["44 dB", "tt", "4 dB"]
    assert rows["noise_in"][3:8] == ["12 uV", "fast_hot", "3 uV", "transistors, scnet extracted", "met"]
    assert rows["input_current"][3:6] == ["-1.5 pA", "tt", "0.5 pA"]
    assert rows["psrr_1k_mismatch"][3:5] == ["44.9 dB", "tt sample 2"]
    assert rows["recovery_fast"][3:6] == ["41 mV", "fast_hot", "-1 mV"]
    assert rows["recovery_fast"][7] == "unmet"
    assert rows["psrr_1m"][3:6] == ["29 dB", "fast_hot", "-1 dB"]
    assert rows["psrr_1m"][7] == "unmet (stretch)"
    assert rows["seq_failures"][6:8] == ["RTL simulation (Icarus)", "met"]
    assert rows["charge_pole_ratio"][3:8] == ["2e-3", "tt", "4e-4", "scnet alone, extracted", "met"]

    # Rows without a value are never shown as zero.
    assert rows["pole_ratio_slow"][3:6] == ["not measured", "", ""]
    assert rows["pole_ratio_slow"][7] == "not measured"
    assert rows["recovery_protocol"][3] == "not measured"
    assert rows["recovery_protocol"][6] == "model"
    words = " ".join(text.split())
    assert "there is no [[bench]] named model yet (pending: the model is not built yet)" in words
    assert list(rows)[:2] == ["gain_1k", "pole_ratio_slow"]

    assert "No value from pole_slow at fast_hot." in words
    assert "The output recovers 123.4 us after the pulse ends" in words
    assert "62,813 um2" in words
    for name in datasheet.PICTURES.values():
        picture = (out / name).read_bytes()
        assert picture[:8] == b"\x89PNG\r\n\x1a\n" and 5e3 < len(picture) < 1.5e5
        assert f".. figure:: {name}" in text


def damage(root, relative, change):
    path = root / relative
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))


@pytest.mark.parametrize("relative, change", [
    ("run/signoff/fastpole/report.json", None),
    ("run/signoff/fastpole/report.json", lambda text: text[: len(text) // 2]),
    ("run/signoff/scnet/report.json", None),
    ("run/signoff/fastpole/spec/values.csv", None),
    ("run/signoff/fastpole/spec/values.csv", lambda text: text[: text.index("noise_in,tt") + 12]),
    ("run/signoff/fastpole/spec/values.csv", lambda text: text.replace("44.9,dB", "4x.9,dB")),
    ("run/signoff/fastpole/spec/values.csv", lambda text: text.replace("row,where", "name,where")),
    ("run/signoff/fastpole/spec/values.csv", lambda text: text + "unknown_row,tt,1,,schematic\n"),
    ("run/signoff/fastpole/spec/protocol/tt/protocol.txt", None),
    ("run/signoff/fastpole/spec/protocol/tt/post.log", None),
    ("run/signoff/fastpole/spec/psrr/tt/post.log", lambda text: text.replace("psrr_vss_1k_db = 44", "psrr_vss_1k_db = 4 4")),
    ("run/signoff/fastpole/spec/psrr/tt/post.log", lambda text: text.replace("psrr_vss_1k_db = 44", "psrr_vss_1k_db = 48")),
    ("run/signoff/fastpole/spec/pole_fast/fast_hot/post.log", None),
    ("run/signoff/fastpole/spec/noise/tt/noise.txt", lambda text: text.replace("8.0e-07", "nonsense")),
    ("run/signoff/fastpole/spec/noise/fast_hot/noise.txt", None),
    ("project/signoff/fastpole.limits.toml", lambda text: text.replace("[[spec]]", "[[spec]", 1)),
])
def test_missing_or_garbled_input_fails(case, tmp_path, capsys, relative, change):
    damage(case, relative, change)
    assert generate(case, tmp_path / "doc") == 1
    assert capsys.readouterr().err.startswith("datasheet: ")
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


@pytest.mark.parametrize("old, new", [
    ('{"name": "noise_in", "status": "pass", "text": "12 uV (at most 15) at fast_hot; 2 values from 10 to 12"},', ""),
    ("stretch row psrr_1m, missed", "stretch row psrr_other, missed"),
    ('"name": "recovery_fast", "status": "fail"', '"name": "recovery_fast", "status": "pass"'),
    ('"name": "pole_ratio_slow", "status": "error"', '"name": "pole_ratio_slow", "status": "pass"'),
])
def test_report_that_disagrees_with_the_values_fails(case, tmp_path, old, new):
    damage(case, "run/signoff/fastpole/report.json", lambda text: text.replace(old, new))
    assert generate(case, tmp_path / "doc") == 1


def test_source_needs_one_kind_of_netlist(case):
    config = datasheet.load_config(case / "project", "signoff/fastpole.toml", "fastpole")
    run = datasheet.read_run(case / "run", config)
    rows = {one.name: one for one in config.rows}
    assert datasheet.source(run, rows["pole_ratio_fast"]) == "transistors, scnet extracted"
    (case / "run/signoff/fastpole/spec/pole_fast/fast_hot/cells.spice").write_text("* scnet\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source(run, rows["pole_ratio_fast"])


def test_model_trace_in_us_and_mv(tmp_path):
    path = tmp_path / "model_protocol.txt"
    path.write_text("time_after_pulse offset\n" + "".join(f"{k * 20e-6:.6e} {k * 1e-3:.6e}\n" for k in range(12)))
    times, offsets = datasheet.model_trace(path)
    assert times[3] == pytest.approx(60.0)
    assert offsets[3] == pytest.approx(3.0)


@pytest.mark.parametrize("text", [None, "", "time_after_pulse offset\n1e-5 2e-3\n",
                                  "time_after_pulse offset\n" + "1e-5 x\n" * 12,
                                  "time_after_pulse offset\n" + "".join(f"{-k * 1e-5} 0\n" for k in range(12))])
def test_model_trace_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "model_protocol.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_trace(path)
