"""Tables of bench figures from the output of `signoff sim` (generator of the tables in doc/).

    python3 -m truldi.runs LOG [LOG ...] --benches B1,B2 [--figures F1,F2] [--corners C1,C2]

`signoff sim` prints one line per run, `BENCH CORNER: name=value, name=value, ...`, or
`BENCH CORNER PARAM=VALUE: ...` for a run of a sweep; a figure printed more than once in a run reads
`name=low..high`. Every such line of the named benches is read, and one markdown table per bench is
printed: a line per figure, a column per corner (`CORNER PARAM=VALUE` for a sweep), in the order
given (default: the order met); a range is shown as `low to high`. A bench line whose pairs do not
parse, a named bench with no line, or a named figure or corner missing from a bench is an error
(exit 1): the table never shows a blank where a run was expected.
"""
from __future__ import annotations

import argparse
import re
import sys

NUMBER = r"[-+]?(?:(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|nan|inf)"
LINE = re.compile(r"^(?P<bench>[A-Za-z0-9_]+) (?P<corner>[A-Za-z0-9_]+(?: [A-Za-z0-9_]+=[^ :]+)*): "
                  r"(?P<pairs>.*)$")
PAIR = re.compile(rf"^(?P<name>[A-Za-z0-9_]+)=(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?$")


class RunsError(Exception):
    pass


def read(paths, benches):
    """{bench: {corner: {figure: value}}} from the logs, for the named benches."""
    out = {b: {} for b in benches}
    for path in paths:
        try:
            text = open(path, encoding="utf-8").read()
        except OSError as exc:
            raise RunsError(str(exc)) from exc
        for k, line in enumerate(text.splitlines(), start=1):
            m = LINE.match(line.strip())
            if not m or m["bench"] not in out:
                continue
            figs = {}
            for pair in m["pairs"].split(", "):
                p = PAIR.match(pair.strip())
                if not p:
                    raise RunsError(f"{path}:{k}: cannot read {pair!r}")
                low = float(p["low"])
                figs[p["name"]] = (low, float(p["high"])) if p["high"] else low
            out[m["bench"]].setdefault(m["corner"], {}).update(figs)
    for b, runs in out.items():
        if not runs:
            raise RunsError(f"no run of {b} in {', '.join(paths)}")
    return out


def table(runs, figures=None, corners=None):
    corners = corners or list(runs)
    names = figures or list(dict.fromkeys(n for c in corners if c in runs for n in runs[c]))
    lines = ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for n in names:
        cells = []
        for c in corners:
            if c not in runs:
                raise RunsError(f"no run at {c}")
            if n not in runs[c]:
                raise RunsError(f"{n} missing at {c}")
            v = runs[c][n]
            cells.append(f"{v[0]:.4g} to {v[1]:.4g}" if isinstance(v, tuple) else f"{v:.4g}")
        lines.append(f"| {n} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m truldi.runs", description=__doc__.split("\n")[0])
    p.add_argument("logs", nargs="+")
    p.add_argument("--benches", required=True)
    p.add_argument("--figures")
    p.add_argument("--corners")
    a = p.parse_args(argv)
    benches = a.benches.split(",")
    try:
        runs = read(a.logs, benches)
        parts = []
        for b in benches:
            parts.append(f"**{b}**\n\n" + table(runs[b], a.figures and a.figures.split(","),
                                                  a.corners and a.corners.split(",")))
    except RunsError as exc:
        print(f"truldi.runs: {exc}", file=sys.stderr)
        return 1
    print("\n\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
