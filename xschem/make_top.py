"""Writes the top level's xschem views from spice/truldi.sp: truldi.sch, truldi.sym and a symbol
for each block it places.

    python3 xschem/make_top.py

A leaf block's symbol takes its pins, in order and direction, from its schematic (xschem/NAME.sch),
which xschem netlists under it. A block written in SPICE (spice/NAME.sp) gets a symbol whose netlist
is that file (spice_sym_def), with its .subckt line's pin order. The schematic places every block of
spice/truldi.sp and names each pin's net with a label, as truldi.sp wires it; its symbols are found
from the project's root (./xschem/...), where the Makefile runs xschem. tests/test_top_schematic.py
checks that the files are this script's output and that xschem's netlist of truldi.sch wires the
blocks as truldi.sp does.
"""
from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "xschem"
TOP = ROOT / "spice" / "truldi.sp"
HEADER = "v {xschem version=3.4.5 file_version=1.2}"
NOTE = "written by xschem/make_top.py from spice/truldi.sp"
PIN_SYMBOLS = {"ipin": "in", "opin": "out", "iopin": "inout"}
# pins of the SPICE blocks that leave them; the rest enter, and supplies are both
OUTPUTS = {"aaf": {"ins"}, "resonator_in": {"i1"}, "resonator_out": {"v2"}, "truldi": {"out"}}
SUPPLIES = {"vdd", "vss"}
PITCH = 20


def subckt(text, name):
    """Ports and body lines of one .subckt in a SPICE text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", text, flags=re.M | re.S | re.I)
    if not m:
        raise SystemExit(f"make_top.py: no .subckt {name}")
    body = [ln.split() for ln in m.group(2).splitlines() if ln.strip() and not ln.startswith("*")]
    return m.group(1).split(), body


def leaf_pins(name):
    """(pin, direction) of a leaf's schematic, in the order of its pin instances."""
    pins = []
    for line in (HERE / f"{name}.sch").read_text().splitlines():
        m = re.match(r"^C \{devices/(ipin|opin|iopin)\.sym\} .*\blab=(\S+?)\}?$", line)
        if m:
            pins.append((m.group(2), PIN_SYMBOLS[m.group(1)]))
    if not pins:
        raise SystemExit(f"make_top.py: no pins in xschem/{name}.sch")
    return pins


def spice_pins(name, ports):
    return [(p, "inout" if p in SUPPLIES else "out" if p in OUTPUTS.get(name, ()) else "in")
            for p in ports]


def symbol(name, pins, extra=""):
    """A box with the entering pins on the left and the others on the right."""
    left = [p for p, d in pins if d == "in"]
    right = [p for p, d in pins if d != "in"]
    half = (max(len(left), len(right)) + 1) * PITCH // 2
    where = {p: (-100, -half + PITCH * (i + 1)) for i, p in enumerate(left)}
    where.update({p: (100, -half + PITCH * (i + 1)) for i, p in enumerate(right)})
    lines = [HEADER, "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"']
    if extra:
        lines.append(extra)
    lines += [f'description="{NOTE}"', "}", "V {}", "S {}", "E {}",
              f"L 4 -80 {-half} 80 {-half} {{}}", f"L 4 -80 {half} 80 {half} {{}}",
              f"L 4 -80 {-half} -80 {half} {{}}", f"L 4 80 {-half} 80 {half} {{}}"]
    for p, d in pins:
        x, y = where[p]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
    for p, _ in pins:
        x, y = where[p]
        if x < 0:
            lines += [f"L 7 -100 {y} -80 {y} {{}}", f"T {{{p}}} -75 {y - 6} 0 0 0.2 0.2 {{}}"]
        else:
            lines += [f"L 7 80 {y} 100 {y} {{}}", f"T {{{p}}} 75 {y - 6} 0 1 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} -70 {-half - 30} 0 0 0.3 0.3 {{}}",
              f"T {{@name}} -70 {half + 5} 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n", where


def views():
    """{file name: text} of every view this script writes."""
    ports, body = subckt(TOP.read_text(), "truldi")
    out = {}
    places = []
    column = 0
    for words in body:
        if words[0][0].lower() != "x":
            continue
        name, nets, cell = words[0], words[1:-1], words[-1]
        sch = HERE / f"{cell}.sch"
        if sch.is_file():
            pins, extra = leaf_pins(cell), ""
        else:
            cell_ports, _ = subckt((ROOT / "spice" / f"{cell}.sp").read_text(), cell)
            pins = spice_pins(cell, cell_ports)
            extra = f'spice_sym_def="tcleval(.include [file normalize ./spice/{cell}.sp])"'
        if len(pins) != len(nets):
            raise SystemExit(f"make_top.py: {name} has {len(nets)} nets, {cell} {len(pins)} pins")
        text, where = symbol(cell, pins, extra)
        out[f"{cell}.sym"] = text
        places.append((name, cell, nets, pins, where, column))
        column += 1

    lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Truldi top level: the blocks of spice/truldi.sp wired by their nets' labels ({NOTE})}}"
             " 0 -480 0 0 0.4 0.4 {}"]
    label = 0
    for name, cell, nets, pins, where, col in places:
        x0, y0 = 450 * col, 0
        lines.append(f"C {{./xschem/{cell}.sym}} {x0} {y0} 0 0 {{name={name}}}")
        for (pin, _), net in zip(pins, nets):
            px, py = where[pin]
            label += 1
            flip = 0 if px < 0 else 1
            lines.append(f"C {{lab_pin.sym}} {x0 + px} {y0 + py} 0 {flip} {{name=l{label} lab={net}}}")
    caps = [words for words in body if words[0][0].lower() == "c"]
    for k, (name, top, bottom, value) in enumerate(words[:4] for words in caps):
        x0, y = 450 * len(places) + 120 * k, 0
        lines.append(f"C {{capa.sym}} {x0} {y} 0 0 {{name={name} m=1 value={value}}}")
        for net, dy in ((top, -30), (bottom, 30)):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x0} {y + dy} 0 0 {{name=l{label} lab={net}}}")
    pin_kind = {p: ("opin" if p in OUTPUTS["truldi"] else "iopin" if p in SUPPLIES else "ipin") for p in ports}
    for i, p in enumerate(ports):
        lines.append(f"C {{{pin_kind[p]}.sym}} -400 {-360 + 40 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    out["truldi.sch"] = "\n".join(lines) + "\n"
    out["truldi.sym"], _ = symbol("truldi", [(p, PIN_SYMBOLS[pin_kind[p]]) for p in ports])
    return out


def main():
    for name, text in views().items():
        (HERE / name).write_text(text)
        print(f"wrote xschem/{name}")


if __name__ == "__main__":
    main()
