"""Known answers of layout/ports.py, which readies Magic's flat netlist for simulation, on the small
extraction of tests/cases/make_junction_case.py."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("ports", ROOT / "layout" / "ports.py")
ports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ports)

_gen = importlib.util.spec_from_file_location("make_junction_case", CASES / "make_junction_case.py")
_case = importlib.util.module_from_spec(_gen)
_gen.loader.exec_module(_case)
EXT = _case.texts()["junction_small.ext"]
FLAT = _case.texts()["junction_small.spice"]
SCHEMATIC = ".subckt cell a bn inp vdd vss\n.ends\n"


def run(tmp_path, capsys, flat=FLAT, sch=SCHEMATIC, ext=EXT):
    (tmp_path / "flat.spice").write_text(flat)
    if ext is not None:
        (tmp_path / "flat.ext").write_text(ext)
    (tmp_path / "cell.sp").write_text(sch)
    ports.main(str(tmp_path / "flat.spice"), str(tmp_path / "cell.sp"), "cell")
    return capsys.readouterr().out


def line(out, name):
    return [ln for ln in out.splitlines() if ln.startswith(name + " ")][0]


def test_fingers_become_the_whole_device(tmp_path, capsys):
    out = run(tmp_path, capsys)
    assert ".subckt cell a bn inp vdd vss" in out.splitlines() and ".ends cell" in out.splitlines()
    assert line(out, "X0") == "X0 a inp t vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.87 ps=6.87 w=4 l=0.5 nf=2"
    assert line(out, "X2") == "X2 t bn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=1 nf=2"
    assert line(out, "X3") == "X3 a bn vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1"


def test_dummy_gets_its_sides_not_the_whole_node(tmp_path, capsys):
    # ext2spice gives the dummy the tail's whole 2.32 um2; its own sides are 0.29 listed and 0.58 left out
    out = run(tmp_path, capsys)
    assert line(out, "X1") == "X1 t t t vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.435 as=0.435 ps=3.435 w=2 l=0.5"


def test_drain_and_source_follow_the_line(tmp_path, capsys):
    flipped = FLAT.replace("X0 a inp t vss", "X0 t inp a vss")
    assert line(run(tmp_path, capsys, flat=flipped), "X0").startswith(
        "X0 t inp a vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.87 as=0.58 ps=4.58 ")


def test_port_sets_must_agree(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, capsys, sch=".subckt cell a bn inp vdd vx\n.ends\n")
    with pytest.raises(SystemExit):
        run(tmp_path, capsys, flat=FLAT.replace(".subckt junction_small vdd a vss inp bn\n", ""))


@pytest.mark.parametrize("flat, ext", [
    (FLAT.replace("w=2 l=0.5 M=2", "w=2x l=0.5 M=2"), EXT),            # garbled width
    (FLAT.replace("w=2 l=0.5 M=2", "w=2 l=0.5 M=3"), EXT),             # a finger more than extracted
    (FLAT.replace("X3 a bn vdd vdd", "X3 a bn nowhere vdd"), EXT),     # a node not extracted
    (FLAT, EXT.replace("scale 1000 1 500000\n", "")),                  # extraction without its scale
    (FLAT, None),                                                      # no extraction beside the netlist
])
def test_unreadable_or_disagreeing_input_fails(tmp_path, capsys, flat, ext):
    with pytest.raises(SystemExit):
        run(tmp_path, capsys, flat=flat, ext=ext)


def test_parasitics_sorted_whatever_magic_order(tmp_path, capsys):
    caps = ["C0 bn a 2.5f", "C1 a vdd 0.1f", "C2 a bn 0.3f"]
    one = FLAT.replace("C0 a t 1.5f\n", "\n".join(caps) + "\n")
    other = FLAT.replace("C0 a t 1.5f\n", "\n".join(caps[::-1]) + "\n")
    out = run(tmp_path, capsys, flat=one)
    assert out == run(tmp_path, capsys, flat=other)
    assert out.splitlines()[-4:-1] == ["C0 a bn 0.3f", "C1 a bn 2.5f", "C2 a vdd 0.1f"]
