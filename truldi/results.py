"""Results table of the datasheet from a whole `signoff run` (its generator, doc/datasheet.md).

    python3 -m truldi.results build/signoff/truldi/spec/values.csv "RUN TEXT" [--project]

Reads signoff's values.csv (row, where, value, unit, netlist) and the locked limits
(signoff/truldi.limits.toml); prints one markdown line per row of the specification: its limit, its
figure at each corner (the worst printed there, against the limit), the statistics over mismatch
samples where the row has samples, the source of the figures (schematic, extracted layout or
model, from SOURCE when signoff/truldi.toml simulates the whole core from its layout) and the run.
With --project the rows are the project's own, those that signoff/truldi.toml adds.
A row with no figure in the file reads "not measured". A file without the header, or a value that
is not a number, is an error (exit 1).
"""
from __future__ import annotations

import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# What each row's bench simulates. signoff labels a figure "schematic" whenever any cell of the run
# is a netlist. Every whole-filter run simulates the core's flat extraction (the top cell truldi,
# drawn with every block in it); the amplifiers' own benches simulate the leaf schematics.
CORE = "truldi"
FILTER = "the whole core extracted from its layout"
SOURCE = {**{r: FILTER for r in ("fc_fast", "fc_slow", "fc_fast_mismatch", "fc_slow_mismatch",
                                  "bw_fast", "gain_fast", "offset", "power_fast", "power_slow",
                                  "function_tt", "function")},
          "rejection": "model, the extracted core's capacitors",
          "thd": "model, the extracted core's capacitors",
          "model_agreement": "model against the transistors (the whole core extracted)",
          "ota_stability": "schematic", "buffer_stability": "schematic",
          "bias_startup": "the drawn bias extracted (signoff's extraction)",
          "dynamic_range": "estimate: .noise of the leaves (the bias extracted) plus sampled kT/C",
          "aaf_alias": "the drawn prefilter extracted, with the drawn bias and clkgen",
          "aaf_gain": "the drawn prefilter extracted, with the drawn bias and clkgen",
          "aaf_current": "the drawn prefilter extracted",
          "aaf_stability": "schematic sections of the prefilter",
          "aaf_model_agreement": "model against the drawn prefilter",
          "aaf_noise": "estimate: .noise of the prefilter (the bias extracted), folded"}
ROOT = Path(__file__).resolve().parents[1]


class ResultsError(Exception):
    pass


def limits(path=ROOT / "signoff" / "truldi.limits.toml"):
    return tomllib.loads(Path(path).read_text())["spec"]


def project_rows(config=ROOT / "signoff" / "truldi.toml"):
    """The project's own rows, which the configuration adds to the locked file's."""
    return tomllib.loads(Path(config).read_text()).get("spec", [])


def read_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as fh:
            rows = list(csv.reader(fh))
    except OSError as exc:
        raise ResultsError(str(exc)) from exc
    if not rows or rows[0][:5] != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"{path}: not a signoff values.csv (header {rows[0] if rows else 'missing'})")
    out = {}
    for r in rows[1:]:
        if len(r) < 5:
            raise ResultsError(f"{path}: short line {r}")
        try:
            v = float(r[2])
        except ValueError as exc:
            raise ResultsError(f"{path}: value {r[2]!r} of {r[0]} is not a number") from exc
        out.setdefault(r[0], []).append((r[1], v, r[3], r[4]))
    return out


def worst(spec, vals):
    """The value furthest beyond (or nearest to) the row's limits."""
    lo, hi = spec.get("min", -math.inf), spec.get("max", math.inf)

    def margin(v):
        return min(v - lo, hi - v)
    return min(vals, key=margin)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f">= {spec['min']:g}" if "min" in spec else f"<= {spec['max']:g}"


def fmt(v):
    return f"{v:.3g}" if abs(v) < 1000 else f"{v:.0f}"


def drawn(config=ROOT / "signoff" / "truldi.toml"):
    """True when the configuration simulates the whole core (the top cell) from its layout."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    return any(c.get("name") == CORE and c.get("layout") and c.get("extracted") for c in cells)


def table(values, specs, run, extracted=True):
    """The markdown table. With extracted=False (the core not drawn in the configuration)
    no row is said to come from the extracted layout, and signoff's own label stands."""
    head = "| row | limit | unit | " + " | ".join(CORNERS) + " | mismatch (tt) | source | run |"
    lines = [head, "|" + "---|" * (len(CORNERS) + 6)]
    for s in specs:
        got = values.get(s["name"], [])
        cells = []
        for c in CORNERS:
            vs = [v for w, v, _, _ in got if w == c or (w.startswith(c + " ") and "sample" not in w)]
            cells.append(fmt(worst(s, vs)) if vs else ("" if s.get("corners") and c not in s["corners"] else "-"))
        samp = [v for w, v, _, _ in got if " sample " in f" {w} "]
        stat = [(w, v) for w, v, _, _ in got if "sigma of" in w]
        if stat:
            vals = [v for _, v in stat]
            mm = f"{stat[0][0].split(', ', 1)[-1]}, mean -+ 3 sigma: {fmt(min(vals))} to {fmt(max(vals))}"
        elif samp:
            m = sum(samp) / len(samp)
            sd = math.sqrt(sum((v - m) ** 2 for v in samp) / (len(samp) - 1)) if len(samp) > 1 else 0.0
            mm = f"{len(samp)} samples: mean {fmt(m)}, sigma {fmt(sd)}, {fmt(min(samp))} to {fmt(max(samp))}"
        else:
            mm = ""
        known = SOURCE.get(s["name"], "")
        if not got:
            src = ["not measured"]
        elif known and (extracted or "extracted" not in known):
            src = [known]
        else:
            src = sorted({n for _, _, _, n in got})
        tag = " (stretch)" if s.get("stretch") else ""
        lines.append(f"| {s['name']}{tag} | {limit_text(s)} | {s.get('unit', '')} | " + " | ".join(cells)
                     + f" | {mm} | {', '.join(src)} | {run if got else ''} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    project = "--project" in argv
    argv = [a for a in argv if a != "--project"]
    if len(argv) != 2:
        print("usage: python3 -m truldi.results VALUES_CSV RUN_TEXT [--project]")
        return 1
    try:
        specs = project_rows() if project else limits()
        sys.stdout.write(table(read_values(argv[0]), specs, argv[1], drawn()))
    except ResultsError as exc:
        print(f"results error: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
