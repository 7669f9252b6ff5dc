"""The texts of junction_small.ext and junction_small.spice, a small flat extraction in Magic's
formats, which tests/test_junctions.py and tests/test_ports.py take from texts(); neither file is
committed.

    python3 tests/cases/make_junction_case.py DIR     writes both into DIR, to look at

The cell is an amplifier's tail: a pair of two lvt fingers from a to t, one lvt dummy whose source,
drain and gate are all t, two current-source fingers from t to vss, and one pfet from a to vdd, with
p taps on vss and n taps on vdd. Sizes are in Magic's units of 5 nm: every finger is 2 um wide
(400), each diffusion region 0.29 um long, so a whole region is 23200 units^2 and 916 units round,
and a region shared by two fingers gives each half. The dummy's line lists one side only, as Magic
writes it, and the .spice is what ext2spice's merge makes of it: one line a parallel group with M,
and the dummy given the tail's whole diffusion.
"""
from pathlib import Path

CLASSES = 24
WHOLE = "23200,916"
HALF = "11600,458"


def node_line(keyword, name, n_area=(0, 0), p_area=(0, 0)):
    values = [0] * (2 * CLASSES)
    values[8:10] = n_area
    values[10:12] = p_area
    return f'{keyword} "{name}" 0 0 0 0 m1 ' + " ".join(str(v) for v in values)


def device(model, l, bulk, gate, first, second):
    return (f'device msubckt {model} 0 0 1 1 l={l} w=400 "{bulk}" "{gate}" {l} 0 '
            f'"{first[0]}" {first[1]} {first[2]} "{second[0]}" {second[1]} {second[2]}')


LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

EXT = [
    "timestamp 0",
    "version 8.3",
    "tech sky130A",
    "style ngspice()",
    "scale 1000 1 500000",
    "resistclasses " + " ".join(["1000"] * CLASSES),
    "parameters sky130_fd_pr__nfet_01v8 l=l w=w a1=as p1=ps a2=ad p2=pd",
    'port "a" 1 0 0 1 1 m1',
    'port "vss" 2 0 0 1 1 m1',
    'port "vdd" 3 0 0 1 1 m1',
    node_line("substrate", "vss", (46400, 1832), (40000, 800)),
    node_line("node", "t", (92800, 3664)),
    node_line("node", "a", (23200, 916), (23200, 916)),
    node_line("node", "vdd", (30000, 700), (23200, 916)),
    node_line("node", "inp", ),
    node_line("node", "bn"),
    'equiv "t" "xota.tail"',
    'cap "a" "t" 1500',
    device(LVT, 100, "vss", "t", ("xota.tail", 0, 0), ("t", 800, HALF)),
    device(LVT, 100, "vss", "inp", ("t", 400, HALF), ("a", 400, HALF)),
    device(LVT, 100, "vss", "inp", ("a", 400, HALF), ("xota.tail", 400, WHOLE)),
    device(NFET, 200, "vss", "bn", ("vss", 400, WHOLE), ("t", 400, HALF)),
    device(NFET, 200, "vss", "bn", ("t", 400, HALF), ("vss", 400, WHOLE)),
    device(PFET, 200, "vdd", "bn", ("a", 400, WHOLE), ("vdd", 400, WHOLE)),
]

SPICE = """* NGSPICE file created from junction_small.ext - technology: sky130A
* (written by tests/cases/make_junction_case.py, as ext2spice writes it)

.subckt junction_small vdd a vss inp bn
X0 a inp t vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5 M=2
X1 t t t vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=2.32 ps=18.32 w=2 l=0.5
X2 t bn vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1 M=2
X3 a bn vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
C0 a t 1.5f
.ends
"""


def texts():
    return {"junction_small.ext": "\n".join(EXT) + "\n", "junction_small.spice": SPICE}


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 tests/cases/make_junction_case.py DIR")
    for name, text in texts().items():
        (Path(argv[0]) / name).write_text(text)


if __name__ == "__main__":
    import sys
    main(sys.argv[1:])
