"""The top level's xschem views (xschem/make_top.py): the committed files are the script's output,
and xschem's netlist of xschem/truldi.sch wires the blocks as spice/truldi.sp does."""
import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_top", ROOT / "xschem" / "make_top.py")
make_top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_top)


def elements(text):
    """Ports and {element: (nets, kind or value)} of the truldi subcircuit in a SPICE text."""
    ports, body = make_top.subckt(text, "truldi")
    found = {}
    for words in body:
        name = words[0].lower()
        if name[0] == "x":
            found[name] = (tuple(words[1:-1]), words[-1])
        elif name[0] == "c":
            extra = [w for w in words[4:] if w.lower() != "m=1"]
            assert not extra, f"{name}: {extra}"
            found[name] = (tuple(words[1:3]), words[3].lower())
        else:
            raise AssertionError(f"element {words[0]} not read")
    return ports, found


def differences(one, other):
    (ports_a, a), (ports_b, b) = elements(one), elements(other)
    out = [] if ports_a == ports_b else [f"ports {ports_a} against {ports_b}"]
    for name in sorted(set(a) | set(b)):
        if a.get(name) != b.get(name):
            out.append(f"{name}: {a.get(name)} against {b.get(name)}")
    return out


def test_committed_views_are_the_script_output():
    for name, text in make_top.views().items():
        assert (ROOT / "xschem" / name).read_text() == text, name


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("xschem")
    pdk = os.environ.get("PDK_ROOT", "")
    rc_file = Path(pdk) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    assert pdk and rc_file.is_file(), f"PDK_ROOT ({pdk or 'empty or unset'}) holds no xschemrc"
    Path(os.environ.get("HOME", "/tmp"), ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-b", "--rcfile", str(rc_file), "--tcl",
                    "set undo_type memory; set top_is_subckt 1", "-o", str(out), "xschem/truldi.sch"],
                   cwd=ROOT, capture_output=True, text=True, timeout=120)
    path = out / "truldi.spice"
    assert path.is_file() and path.stat().st_size > 0, "xschem wrote no netlist of truldi.sch"
    return path.read_text()


def test_xschem_netlist_wires_the_blocks_as_truldi_sp(netlist):
    assert differences(netlist, (ROOT / "spice" / "truldi.sp").read_text()) == []
    ports, found = elements(netlist)
    assert ports == ["in", "out", "clk", "range", "agnd", "vdd", "vss"]
    assert found["xrin"] == (("ins", "out", "i1", "agnd", "p1", "p1b", "p2", "p2b", "vbn", "vbp", "vcn",
                              "vcp", "vdd", "vss"), "resonator_in")
    assert found["xbias"] == (("range", "vbn", "vbp", "vcn", "vcp", "vdd", "vss"), "bias")
    assert not any(name.startswith("c") for name in found)


def test_netlist_takes_the_resonators_from_their_spice_files(netlist):
    for cell in ("resonator_in", "resonator_out"):
        assert f".include {ROOT / 'spice' / cell}.sp" in netlist
    for cell in ("clkgen", "bias"):
        assert f".subckt {cell} " in netlist


def test_a_swapped_or_missing_connection_is_found(netlist):
    reference = (ROOT / "spice" / "truldi.sp").read_text()
    swapped = netlist.replace("xrout i1 out agnd", "xrout out i1 agnd")
    assert differences(swapped, reference) == [
        "xrout: (('out', 'i1', 'agnd', 'p1', 'p1b', 'p2', 'p2b', 'vbn', 'vbp', 'vcn', 'vcp', 'vdd', 'vss'), "
        "'resonator_out') against (('i1', 'out', 'agnd', 'p1', 'p1b', 'p2', 'p2b', 'vbn', 'vbp', 'vcn', 'vcp', "
        "'vdd', 'vss'), 'resonator_out')"]
    assert len(differences(reference, swapped)) == 1
    missing = "\n".join(ln for ln in netlist.splitlines() if not ln.lower().startswith("xbias "))
    assert differences(missing, reference) == [
        "xbias: None against (('range', 'vbn', 'vbp', 'vcn', 'vcp', 'vdd', 'vss'), 'bias')"]


def test_garbled_netlist_fails():
    with pytest.raises(SystemExit):
        elements(".subckt other a\n.ends\n")
    with pytest.raises(AssertionError):
        elements(".subckt truldi a b\nr1 a b 1k\n.ends\n")
