import itertools

import pytest

from magpie import envelope

CONFIG = """\
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85

[[spec]]
name = "gain_narrow"
figure = "tone_narrow.gain_db"
min = -0.5
max = 0.5
unit = "dB"

[[spec]]
name = "thd_narrow"
figure = "tone_narrow.thd_pct"
max = 0.5
unit = "%"
"""

POINTS = list(itertools.product(["0.8", "1.2"], ["0.45", "0.55"], ["8e-07", "1.2e-06"]))


def write_case(tmp_path, gain=0.1, skip=None):
    (tmp_path / "envelope.toml").write_text(CONFIG)
    lines = ["row,where,value,unit,netlist"]
    for corner in ("ss_cold", "ff_hot"):
        for clock, duty, iref in POINTS:
            where = f"{corner} clock={clock} duty={duty} iref={iref}"
            if where != skip:
                lines.append(f"gain_narrow,{where},{gain},dB,schematic")
            lines.append(f"thd_narrow,{where},0.02,%,schematic")
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    return ["--config", str(tmp_path / "envelope.toml"), "--values", str(tmp_path / "values.csv"),
            "--out", str(tmp_path / "envelope.rst")]


def test_parse_where():
    assert envelope.parse_where("ff_hot clock=1.2 duty=0.45 iref=8e-07") == ("ff_hot", (1.2, 0.45, 8e-7))
    with pytest.raises(ValueError, match="iref"):
        envelope.parse_where("ff_hot clock=1.2 duty=0.45")


def test_every_point_met(tmp_path):
    assert envelope.main(write_case(tmp_path)) == 0
    text = (tmp_path / "envelope.rst").read_text()
    assert "Every row is met at every point" in text
    assert text.count("   * - ss_cold\n") == 8


def test_a_missed_row_is_named(tmp_path):
    assert envelope.main(write_case(tmp_path, gain=0.7)) == 1
    assert "Missed: gain_narrow at ss_cold, gain_narrow at ff_hot." in (tmp_path / "envelope.rst").read_text()


def test_a_point_not_run_is_a_miss(tmp_path):
    args = write_case(tmp_path, skip="ff_hot clock=0.8 duty=0.55 iref=1.2e-06")
    assert envelope.main(args) == 1
    text = (tmp_path / "envelope.rst").read_text()
    assert "7 of 8 run" in text
    assert "not run" in text


def test_revision_counts_every_change_but_the_file_written(tmp_path, monkeypatch):
    import subprocess

    from magpie.crossings import revision_of

    def git(*args):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *args],
                       cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "table.rst").write_text("old\n")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git("add", "-A")
    git("commit", "-q", "-m", "start")
    monkeypatch.chdir(tmp_path)

    (tmp_path / "doc" / "table.rst").write_text("new\n")
    assert not revision_of("doc/table.rst").endswith("-dirty")
    (tmp_path / "deck.sp").write_text("* changed deck\n")
    assert revision_of("doc/table.rst").endswith("-dirty")
