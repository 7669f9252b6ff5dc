"""Known answers of truldi.capread: capacitor values of the resonators from their netlists."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from truldi import capread, design
from truldi.design import UNITS

ROOT = Path(__file__).resolve().parents[1]
IN_SP = ROOT / "spice" / "resonator_in.sp"
OUT_SP = ROOT / "spice" / "resonator_out.sp"


def units_of(r):
    return r.units


def expected(res):
    kl, kc = design.RESONATORS[res]
    u = {("ck", k): UNITS.ck[k] for k in (kl, kc)}
    u.update({b: v for b, v in UNITS.branch.items() if b[0] in (kl, kc)})
    u[("cc", res)] = UNITS.cc[res]
    return u


def test_hand_written_levels_hold_the_design_counts():
    found = capread.read_filter(None, ROOT)
    assert units_of(found["resonator_in"][0]) == expected("in")
    assert units_of(found["resonator_out"][0]) == expected("out")
    assert found["resonator_in"][1].endswith("resonator_in.sp")
    # both resonators are drawn, so neither hand-written level carries wire loads
    assert found["resonator_in"][0].vg_ff == {1: 0.0, 2: 0.0}
    assert found["resonator_out"][0].vg_ff == {3: 0.0, 4: 0.0}


def flatten(text, extra=""):
    """resonator_out.sp as Magic's flat extraction writes it: a line a MIM unit, each tgate as an
    nfet and a pfet whose gates are the phase lines, dummies and the OTA's load on vss."""
    out = []
    n = 0
    for line in text.splitlines():
        m = re.match(r"^(x\w+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=(\d+) m=(\d+)", line)
        t = re.match(r"^x\w+ (\S+) (\S+) (p[12]) (p[12]b) vdd vss tgate", line)
        if m:
            for _ in range(int(m.group(5))):
                out.append(f"X{n} {m.group(2)} {m.group(3)} sky130_fd_pr__cap_mim_m3_1 l=3 w=3")
                n += 1
        elif t:
            a, b, en, enb = t.groups()
            out.append(f"X{n} {a} {en} {b} vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15 nf=2")
            out.append(f"X{n + 1} {b} {enb} {a} vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=8 l=0.35 nf=2")
            n += 2
        elif line.startswith(".ends"):
            out.append(f"X{n} vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3")
            out.append(f"X{n + 1} v2 vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22")
            out.append(f"X{n + 2} a_1# vgc a_2# vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.5 nf=12")
            out.extend(extra.strip().splitlines())
            out.append(line)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


PARASITICS = """
C0 vgc v2 0.1287p
C1 t34 b34 55.5f
C2 vgc t34 183.7f
C3 vgc vss 80.2f
C4 vgc tcc 187.4f
C5 vgl tcc 160.6f
C6 vgl vgc 34.8f
C7 vgl t43 204.5f
C8 vgl bol 8.3f
C9 vgl vss 103.1f
C10 tcc bcc 0.18716p
C11 b31 vss 12f
"""


def test_flat_extraction_reads_as_the_hand_written_level():
    """The flat form gives the same units; fringe between an array's plates adds to it; each
    virtual ground keeps its wiring to fixed nets and to nodes that do not follow it (Cc's top plate,
    the other virtual ground), not to its own inputs' top plates or its own buffer."""
    text = flatten(OUT_SP.read_text(), PARASITICS)
    r = capread.read_resonator("resonator_out", capread.subcircuits(text)["resonator_out"][1])
    assert r.units == expected("out")
    assert r.parallel_ff == pytest.approx({("ck", 3): 128.7, (3, 4): 55.5, ("cc", "out"): 187.16})
    assert r.vg_ff[3] == pytest.approx(80.2 + 187.4 + 34.8)
    assert r.vg_ff[4] == pytest.approx(160.6 + 34.8 + 103.1)


def test_values_in_ff():
    text = flatten(OUT_SP.read_text(), PARASITICS)
    r = capread.read_resonator("resonator_out", capread.subcircuits(text)["resonator_out"][1])
    assert r.value_ff(("ck", 3), 20.0) == pytest.approx(143 * 20.0 + 128.7)
    caps, vg = capread.filter_caps({"out": r}, 20.0)
    assert caps.ck[4] == pytest.approx(137 * 20.0)
    assert caps.branch[(3, 1)] == pytest.approx(60.0)
    assert caps.cc["out"] == pytest.approx(213 * 20.0 + 187.16)


def test_netlist_takes_precedence_over_the_hand_written_level(tmp_path):
    path = tmp_path / "cells.spice"
    text = OUT_SP.read_text().replace("mult=3 m=3\nxs31_a", "mult=6 m=6\nxs31_a")
    path.write_text(flatten(text) + ".subckt ota inp inn out vbn vbp vcn vcp vdd vss\n.ends\n")
    found = capread.read_filter(path, ROOT)
    assert found["resonator_out"][1] == str(path)
    assert found["resonator_out"][0].units[(3, 1)] == 6
    assert found["resonator_in"][0].units[(1, 3)] == 6


def test_doubled_couplings_are_read():
    """The fault's netlists (tests/faults/couplings_doubled.patch) read 12 and 6 units."""
    fin = IN_SP.read_text().replace("W=3 L=3 mult=6 m=6", "W=3 L=3 mult=12 m=12")
    fout = OUT_SP.read_text().replace("mult=3 m=3\nxs31_a", "mult=6 m=6\nxs31_a")
    rin = capread.read_resonator("resonator_in", capread.subcircuits(fin)["resonator_in"][1])
    rout = capread.read_resonator("resonator_out", capread.subcircuits(fout)["resonator_out"][1])
    assert rin.units[(1, 3)] == 12 and rout.units[(3, 1)] == 6
    assert rout.units[(3, 3)] == 4


@pytest.mark.parametrize("edits,why", [
    # the load termination wired non-inverting (its bottom-plate switches' phases swapped)
    ([("xs33_c b33 v2 p1 p1b", "xs33_c b33 v2 p2 p2b"), ("xs33_d b33 agnd p2 p2b", "xs33_d b33 agnd p1 p1b")],
     "against the design's sign"),
    # a bottom plate on its source and on agnd in the same phase
    ([("xs33_c b33 v2 p1 p1b", "xs33_c b33 v2 p2 p2b")], "opposite phases"),
    # a top plate that rests on agnd instead of its buffer
    ([("xs31_b t31 boc p2 p2b", "xs31_b t31 agnd p2 p2b")], "does not rest on the buffer"),
    # a capacitor left out
    ([("xc31 t31 b31 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 mult=3 m=3", "")], "missing"),
    # a MIM that is not the unit
    ([("xc34 t34 b34 sky130_fd_pr__cap_mim_m3_1 W=3 L=3", "xc34 t34 b34 sky130_fd_pr__cap_mim_m3_1 W=4 L=3")],
     "not the unit"),
    # Cc's bottom plate to agnd in both phases: no longer the compensation
    ([("xscc_d bcc boc p2 p2b", "xscc_d bcc agnd p2 p2b"), ("xscc_d2 bcc boc p2 p2b", "xscc_d2 bcc agnd p2 p2b")],
     "transfer phase"),
])
def test_miswired_resonator_fails(edits, why):
    bad = OUT_SP.read_text()
    for old, new in edits:
        assert old in bad
        bad = bad.replace(old, new)
    with pytest.raises(capread.NetlistError, match=why):
        capread.read_resonator("resonator_out", capread.subcircuits(bad)["resonator_out"][1])


@pytest.mark.parametrize("text,why", [
    (".subckt resonator_out a b\nxc1 a b sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=2\n", "no .ends"),
    (".subckt resonator_out a b\nC1 vgc vss abc\n.ends\n", "not a number"),
    (".subckt resonator_out a b\n.ends\n", "no MIM"),
    (".subckt resonator_out a b\nxc1 a b sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1.5\n.ends\n", "count"),
    (".ends\n", "no .subckt"),
])
def test_garbled_netlist_fails(text, why):
    with pytest.raises(capread.NetlistError, match=why):
        subs = capread.subcircuits(text)
        capread.read_resonator("resonator_out", subs["resonator_out"][1])


def test_missing_level_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "resonator_in.sp").write_text(IN_SP.read_text())
    with pytest.raises(FileNotFoundError):
        capread.read_filter(None, tmp_path)


@pytest.mark.parametrize("text,value", [("9.71823f", 9.71823e-15), ("0.18368p", 0.18368e-12),
                                        ("60f", 60e-15), ("1.5", 1.5), ("2e-15", 2e-15),
                                        ("1meg", 1e6), ("3.3u", 3.3e-6)])
def test_number(text, value):
    assert capread.number(text) == pytest.approx(value, rel=1e-12)
