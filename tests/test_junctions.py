"""Known answers of layout/junctions.py, which checks each node's junction total in the simulated
netlist against Magic's extraction, on the small case of tests/cases/make_junction_case.py."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("junctions", ROOT / "layout" / "junctions.py")
junctions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(junctions)

_gen = importlib.util.spec_from_file_location("make_junction_case", CASES / "make_junction_case.py")
_case = importlib.util.module_from_spec(_gen)
_gen.loader.exec_module(_case)
EXT = _case.texts()["junction_small.ext"]
FLAT = _case.texts()["junction_small.spice"]
# what layout/ports.py writes for the case (tests/test_ports.py)
GOOD = """.subckt junction_small a bn inp vdd vss
X0 a inp t vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.87 ps=6.87 w=4 l=0.5 nf=2
X1 t t t vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.435 as=0.435 ps=3.435 w=2 l=0.5
X2 t bn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=1 nf=2
X3 a bn vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
C0 a t 1.5f
.ends junction_small
"""


def check(tmp_path, capsys, netlist=GOOD, ext=EXT):
    (tmp_path / "x.ext").write_text(ext)
    (tmp_path / "x.spice").write_text(netlist)
    rc = junctions.main([str(tmp_path / "x.ext"), str(tmp_path / "x.spice")])
    return rc, capsys.readouterr().out


def test_known_tail_totals(tmp_path, capsys):
    (tmp_path / "case.ext").write_text(EXT)
    ext = junctions.read_ext(tmp_path / "case.ext")
    assert ext.unit == pytest.approx(0.005)
    assert ext.node("xota.tail") == "t"
    assert ext.diffusion[("t", "n")] == pytest.approx([2.32, 18.32])
    assert ext.diffusion[("vss", "p")] == pytest.approx([1.0, 4.0])       # taps
    rc, out = check(tmp_path, capsys)
    assert rc == 0, out
    assert "10 totals, 0 differ" in out
    assert "vss                      p taps" in out


def test_merged_netlist_of_ext2spice_fails_with_both_figures(tmp_path, capsys):
    rc, out = check(tmp_path, capsys, netlist=FLAT)
    assert rc == 1
    assert "junctions: t (n diffusion): netlist 3.7700 um2 29.770 um, extraction 2.3200 um2 18.320 um" in out


@pytest.mark.parametrize("value, total", [("0.87", "2.7550"), ("0.2175", "2.1025")])
def test_tail_too_large_or_too_small_fails(tmp_path, capsys, value, total):
    rc, out = check(tmp_path, capsys, netlist=GOOD.replace("ad=0.435 pd=3.435", f"ad={value} pd=3.435"))
    assert rc == 1
    assert f"junctions: t (n diffusion): netlist {total} um2 18.320 um, extraction 2.3200 um2 18.320 um" in out


def test_perimeter_alone_too_small_fails(tmp_path, capsys):
    rc, out = check(tmp_path, capsys, netlist=GOOD.replace("as=1.16 ps=9.16", "as=1.16 ps=4.58"))
    assert rc == 1
    assert "junctions: vss (n diffusion): netlist 1.1600 um2 4.580 um, extraction 1.1600 um2 9.160 um" in out


def test_area_moved_between_models_fails(tmp_path, capsys):
    # the node total stays 2.32 um2, but the current source's 0.58 moves to the pair
    moved = GOOD.replace("as=0.87 ps=6.87", "as=1.16 ps=6.87").replace(
        "X2 t bn vss vss sky130_fd_pr__nfet_01v8 ad=0.58", "X2 t bn vss vss sky130_fd_pr__nfet_01v8 ad=0.29")
    rc, out = check(tmp_path, capsys, netlist=moved)
    assert rc == 1
    assert "junctions: t (sky130_fd_pr__nfet_01v8): netlist 0.2900 um2 4.580 um, extraction 0.5800 um2" in out
    assert "junctions: t (n diffusion)" not in out


def test_order_of_lines_and_sides_does_not_matter(tmp_path, capsys):
    swapped = GOOD.replace("X0 a inp t vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.87 ps=6.87",
                           "X0 t inp a vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.87 as=0.58 ps=4.58")
    lines = swapped.splitlines()
    reordered = "\n".join([lines[0], *lines[1:5][::-1], *lines[5:]]) + "\n"
    ext = EXT.splitlines()
    rc, out = check(tmp_path, capsys, netlist=reordered, ext="\n".join(ext[:10] + ext[10:][::-1]) + "\n")
    assert rc == 0, out


def test_m_multiplies(tmp_path, capsys):
    halved = GOOD.replace("ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=1 nf=2", "ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1 m=2")
    rc, out = check(tmp_path, capsys, netlist=halved)
    assert rc == 0, out


@pytest.mark.parametrize("case", ["no_ext", "no_netlist", "empty_ext", "garbled_node", "unknown_node",
                                  "no_ad", "hierarchical", "no_transistor", "unknown_model"])
def test_missing_or_garbled_input_fails(tmp_path, capsys, case):
    ext, netlist = EXT, GOOD
    if case == "empty_ext":
        ext = ""
    elif case == "garbled_node":
        ext = EXT.replace('node "t" 0 0 0 0 m1 0 0 0 0 0 0 0 0 92800', 'node "t" 0 0 0 0 m1 0 0 0 0 0 0 0 0 9x800')
    elif case == "unknown_node":
        netlist = GOOD.replace("X3 a bn vdd vdd", "X3 a bn vdd2 vdd")
    elif case == "no_ad":
        netlist = GOOD.replace("ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1", "pd=4.58 as=0.58 ps=4.58 w=2 l=1")
    elif case == "hierarchical":
        ext = EXT + 'use ota ota_0 1 0 0 0 1 0\n'
    elif case == "no_transistor":
        netlist = ".subckt junction_small a\nC0 a t 1f\n.ends\n"
    elif case == "unknown_model":
        netlist = GOOD.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_g5v0d10v5 ")
    (tmp_path / "x.ext").write_text(ext)
    (tmp_path / "x.spice").write_text(netlist)
    paths = [str(tmp_path / "x.ext"), str(tmp_path / "x.spice")]
    if case == "no_ext":
        paths[0] = str(tmp_path / "missing.ext")
    if case == "no_netlist":
        paths[1] = str(tmp_path / "missing.spice")
    assert junctions.main(paths) == 1
    assert "junctions: " in capsys.readouterr().out


def test_command_line(tmp_path):
    (tmp_path / "x.spice").write_text(GOOD)
    (tmp_path / "case.ext").write_text(EXT)
    (tmp_path / "flat.spice").write_text(FLAT)
    ok = subprocess.run([sys.executable, str(ROOT / "layout" / "junctions.py"), str(tmp_path / "case.ext"),
                         str(tmp_path / "x.spice")], capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout
    bad = subprocess.run([sys.executable, str(ROOT / "layout" / "junctions.py"), str(tmp_path / "case.ext"),
                          str(tmp_path / "flat.spice")], capture_output=True, text=True)
    assert bad.returncode == 1
    assert subprocess.run([sys.executable, str(ROOT / "layout" / "junctions.py")], capture_output=True).returncode == 2
