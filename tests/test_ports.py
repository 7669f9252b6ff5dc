"""Known answers of layout/ports.py, which readies Magic's flat netlist for simulation."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ports", ROOT / "layout" / "ports.py")
ports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ports)

FLAT = """* NGSPICE file created from resonator_out_flat.ext
.subckt resonator_out_flat b a c
X1 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.5 M=12
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=171.10001 ps=1.22176k w=6 l=1 M=8
X3 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 a g c vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
.ends
"""


def run(tmp_path, capsys, flat=FLAT, sch=".subckt cell a b c\n.ends\n"):
    (tmp_path / "flat.spice").write_text(flat)
    (tmp_path / "cell.sp").write_text(sch)
    ports.main(str(tmp_path / "flat.spice"), str(tmp_path / "cell.sp"), "cell")
    return capsys.readouterr().out


def test_fingers_become_the_whole_device(tmp_path, capsys):
    out = run(tmp_path, capsys).splitlines()
    assert ".subckt cell a b c" in out and ".ends cell" in out
    x1 = [ln for ln in out if ln.startswith("X1 ")][0]
    assert "w=84 " in x1 and x1.endswith("nf=12") and "ad=12.18 " in x1 and "M=" not in x1
    x2 = [ln for ln in out if ln.startswith("X2 ")][0]
    assert "ps=9774.08 " in x2 and "w=48 " in x2          # 1.22176k x 8
    assert [ln for ln in out if ln.startswith("X4 ")][0].endswith("w=2 l=1")   # one finger stays
    assert [ln for ln in out if ln.startswith("X3 ")][0].endswith("l=3 w=3")


def test_port_sets_must_agree(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, capsys, sch=".subckt cell a b d\n.ends\n")
    with pytest.raises(SystemExit):
        run(tmp_path, capsys, flat=FLAT.replace(".subckt resonator_out_flat b a c\n", ""))


def test_garbled_merged_device_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, capsys, flat=FLAT.replace("w=7 l=0.5 M=12", "w=7x l=0.5 M=12"))


def test_parasitics_sorted_whatever_magic_order(tmp_path, capsys):
    caps = ["C0 b a 2.5f", "C1 a c 0.1f", "C2 a b 0.3f"]
    one = FLAT.replace(".ends\n", "\n".join(caps) + "\n.ends\n")
    other = FLAT.replace(".ends\n", "\n".join(caps[::-1]) + "\n.ends\n")
    out = run(tmp_path, capsys, flat=one)
    assert out == run(tmp_path, capsys, flat=other)
    lines = out.splitlines()
    assert lines[-4:-1] == ["C0 a b 0.3f", "C1 a b 2.5f", "C2 a c 0.1f"]
    assert [ln for ln in lines if ln.startswith("X3 ")][0].endswith("l=3 w=3")
