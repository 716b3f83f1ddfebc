import pytest

from fastpole import grid

RUN = """\
noise slow_cold temp=0.0 vdd=1.08 vdig=1.08 vref=0.54: ix_pa=0.5625, in_shift_mv=0.0001, ix_tight_pa=0.5163, vin_rms_uv=9.9
noise slow_cold temp=27.0 vdd=1.08 vdig=1.08 vref=0.54: ix_pa=0.3688, ix_tight_pa=0.3511, vin_rms_uv=10.4
noise slow_cold temp=70.0 vdd=1.08 vdig=1.08 vref=0.54: ix_pa=-1.5962, ix_tight_pa=-1.6010, vin_rms_uv=11.3
row noise_in, met on the schematic: 11.259 uV (at most 15) at slow_cold temp=70.0 vdd=1.08; 3 values from 9.9 to 11.3
"""


def test_figures_are_read_at_each_temperature():
    rows = grid.grid_rows("ss", "slow_cold", 1.08, RUN)
    assert [row["temp"] for row in rows] == [0.0, 27.0, 70.0]
    assert rows[0]["ix_pa"] == pytest.approx(0.5625)
    assert rows[0]["ix_tight_pa"] == pytest.approx(0.5163)
    assert rows[2]["ix_pa"] == pytest.approx(-1.5962)
    assert all(row["process"] == "ss" and row["vdd"] == 1.08 for row in rows)


def test_lines_of_another_corner_are_not_taken():
    with pytest.raises(grid.GridError):
        grid.grid_rows("tt", "tt", 1.08, RUN)


def test_missing_temperature_fails():
    text = "\n".join(line for line in RUN.splitlines() if "temp=27.0" not in line)
    with pytest.raises(grid.GridError, match="temp=27"):
        grid.grid_rows("ss", "slow_cold", 1.08, text)


def test_garbled_or_missing_figure_fails():
    with pytest.raises(grid.GridError, match="ix_pa"):
        grid.grid_rows("ss", "slow_cold", 1.08, RUN.replace("ix_pa=0.3688", "ix_pa=0.36x8"))
    with pytest.raises(grid.GridError, match="ix_tight_pa"):
        grid.grid_rows("ss", "slow_cold", 1.08, RUN.replace("ix_tight_pa=-1.6010, ", ""))


def test_failed_run_fails():
    text = ("noise slow_cold temp=0.0 vdd=1.08: ngspice: Error: no such vector inoise_spectrum; "
            "see run.log\n")
    with pytest.raises(grid.GridError):
        grid.grid_rows("ss", "slow_cold", 1.08, text)


def test_worst_is_furthest_from_zero_in_either_order():
    low = {"ix_pa": -1.9}
    high = {"ix_pa": 1.7}
    assert grid.worst([low, high], "ix_pa") is low
    assert grid.worst([high, low], "ix_pa") is low
    assert grid.worst([{"ix_pa": 0.5}, {"ix_pa": 2.5}], "ix_pa")["ix_pa"] == 2.5
    with pytest.raises(grid.GridError):
        grid.worst([], "ix_pa")


def test_furthest_of_each_sign_in_either_order():
    values = [0.4, -2.2, 3.1, -0.1, 1.7, -6.0, 2.9, -3.9, 0.0]
    rows = [{"ix_pa": value} for value in values]
    for order in (rows, rows[::-1]):
        assert [row["ix_pa"] for row in grid.furthest_by_sign(order, "ix_pa", 3)] == \
            [3.1, 2.9, 1.7, -6.0, -3.9, -2.2]
    # The point at zero has no sign, and a sign with fewer points gives what it has
    assert [row["ix_pa"] for row in grid.furthest_by_sign(rows, "ix_pa", 1)] == [3.1, -6.0]
    assert [row["ix_pa"] for row in grid.furthest_by_sign(rows[:2], "ix_pa", 3)] == [0.4, -2.2]
    with pytest.raises(grid.GridError):
        grid.furthest_by_sign([], "ix_pa", 3)


def test_summary_gives_the_ends_and_the_furthest_of_each_sign():
    rows = [{"process": process, "vdd": 1.32, "temp": 70.0, "ix_pa": value, "ix_tight_pa": -value}
            for process, value in (("ss", 1.6), ("sf", -6.0), ("fs", 3.95), ("tt", 0.1))]
    defaults, tight = grid.summary(rows)
    assert defaults.startswith("ix_pa (defaults): -6.000 to 3.950 pA, 2 points outside 2 pA")
    assert "+3.95 pA at fs" in defaults and "-6.00 pA at sf" in defaults
    assert "+6.00 pA at sf" in tight and "-3.95 pA at fs" in tight


def test_points_outside_the_limit_on_both_sides():
    rows = [{"ix_pa": value} for value in (-2.1, -1.9, 0.0, 1.99, 2.01)]
    assert [row["ix_pa"] for row in grid.outside(rows, "ix_pa")] == [-2.1, 2.01]


def test_skewed_corners_take_typical_passives_and_half_the_supply():
    text = grid.grid_config({"ss_high": {"process": "ss", "vdd": 1.32, "temp": 0, "res": "wcs"}})
    assert text.startswith('include = "signoff/fastpole.toml"')
    for name, process in (("skew_sf", "sf"), ("skew_fs", "fs")):
        block = text[text.index(f'name = "{name}"'):]
        block = block[:block.index("[[corner]]") if "[[corner]]" in block else None]
        assert f'process = "{process}"' in block and "res" not in block
        assert "params = {vref = 0.6, vdig = 1.2}" in block
    assert "params = {vref = 0.66, vdig = 1.32}" in text and 'res = "wcs"' in text
    assert [process for process, _ in grid.PROCESSES] == ["ss", "tt", "ff", "sf", "fs"]


def test_point_settings_sweep_temperature_or_hold_one():
    point = {"corner": "skew_sf", "vdd": 1.08, "temp": 70.0}
    assert grid.point_settings(point) == ["--corner", "skew_sf", "--at", "vdd=1.08", "--at", "vref=0.54",
                                          "--at", "vdig=1.08", "--at", "temp=70"]
    assert grid.point_settings(point | {"temp": (0.0, 27.0, 70.0)})[-1] == "temp=0,27,70"


def test_cores_default_to_four_and_follow_the_setting(monkeypatch):
    monkeypatch.delenv("CORES", raising=False)
    assert grid.cores() == 4
    monkeypatch.setenv("CORES", "8")
    assert grid.cores() == 8
    for bad in ("0", "four"):
        monkeypatch.setenv("CORES", bad)
        with pytest.raises(grid.GridError):
            grid.cores()


def test_csv_round_trip_and_bad_files(tmp_path):
    rows = []
    for process, corner in grid.PROCESSES:
        for supply in grid.SUPPLIES:
            for temp in grid.TEMPERATURES:
                rows.append({"process": process, "corner": corner, "vdd": supply, "temp": temp,
                             "ix_pa": supply - temp / 100, "ix_tight_pa": -temp / 100})
    grid.write_csv(rows, tmp_path / "grid.csv")
    assert grid.read_csv(tmp_path / "grid.csv") == rows
    with pytest.raises(grid.GridError):
        grid.read_csv(tmp_path / "absent.csv")
    (tmp_path / "short.csv").write_text((tmp_path / "grid.csv").read_text().splitlines(True)[0] +
                                        "".join((tmp_path / "grid.csv").read_text().splitlines(True)[1:5]))
    with pytest.raises(grid.GridError):
        grid.read_csv(tmp_path / "short.csv")
    (tmp_path / "bad.csv").write_text((tmp_path / "grid.csv").read_text().replace("0.0,", "zero,", 1))
    with pytest.raises(grid.GridError):
        grid.read_csv(tmp_path / "bad.csv")
    # A point given twice in place of another is a missing point
    lines = (tmp_path / "grid.csv").read_text().splitlines(True)
    (tmp_path / "twice.csv").write_text("".join(lines[:-1] + [lines[-2]]))
    with pytest.raises(grid.GridError, match="fs"):
        grid.read_csv(tmp_path / "twice.csv")
