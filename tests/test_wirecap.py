import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

NETLIST = """* cell, extracted by Magic
.subckt cell sum v1 plate vss
X1 sum v1 sky130_fd_pr__cap_mim_m3_1 l=6.95 w=6.95
Cw0 sum v1 4.0e-15
Cw1 sum vss 2.5e-15
Cw2 plate sum 1.0e-15
.ends
"""


def run(tmp_path, *nets):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    command = [sys.executable, "-m", "magpie.wirecap", str(path)]
    for net in nets:
        command += ["--net", net]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_each_share_of_a_net(tmp_path):
    result = run(tmp_path, "sum=8")
    assert result.returncode == 0
    assert "| sum | 8 | 7.5 | 2.5 | 4.0 | 1.0 |" in result.stdout


def test_a_net_with_no_wiring_is_refused(tmp_path):
    result = run(tmp_path, "inn=0")
    assert result.returncode == 1
    assert "no wiring capacitance on inn" in result.stderr
