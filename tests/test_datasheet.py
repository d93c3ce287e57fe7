import pathlib
import tomllib

from magpie import datasheet

ROOT = pathlib.Path(__file__).resolve().parents[1]

CONFIG = """
[[spec]]
name = "psrr_1k"
figure = "psrr_narrow.psrr_db"
min = -20
unit = "dB"

[[spec]]
name = "delay_wide"
figure = "model_delay.group_delay_wide_us"
max = 2000
unit = "us"
"""

VALUES = """row,where,value,unit,netlist
psrr_1k,tt,12.9,dB,schematic
psrr_1k,ss_cold,15.5,dB,schematic
psrr_1k,ff_hot,9.25,dB,schematic
delay_wide,tt,20.9,us,schematic
"""


def test_least_and_greatest_over_the_corners(tmp_path, capsys):
    (tmp_path / "datasheet.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(VALUES)
    assert datasheet.main(["--config", str(tmp_path / "datasheet.toml"), "--values", str(tmp_path / "values.csv")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["Row", "Figure", "Unit", "Least", "Greatest", "Where"]
    assert lines[1].split() == ["psrr_1k", "psrr_narrow.psrr_db", "dB", "9.25", "15.5", "ff_hot", "ss_cold", "tt"]
    assert lines[2].split() == ["delay_wide", "model_delay.group_delay_wide_us", "us", "20.9", "20.9", "tt"]


def test_a_row_without_values_fails(tmp_path, capsys):
    (tmp_path / "datasheet.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(VALUES.replace("delay_wide,tt,20.9,us,schematic\n", ""))
    assert datasheet.main(["--config", str(tmp_path / "datasheet.toml"), "--values", str(tmp_path / "values.csv")]) == 1
    assert "no values for delay_wide" in capsys.readouterr().err
    assert datasheet.main(["--config", str(tmp_path / "datasheet.toml"), "--values", str(tmp_path / "absent.csv")]) == 1


def test_every_row_names_a_bench_of_the_configuration():
    config = tomllib.loads((ROOT / "envelope/datasheet.toml").read_text())
    benches = {bench["name"] for bench in config["bench"]}
    assert {row["figure"].split(".")[0] for row in config["spec"]} == benches
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_cold", "ff_hot"]
