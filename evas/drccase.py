"""DRC cases: layouts with known answers, run through the product's DRC gate.

`evas drc --case EXPECTED.csv` (the layout of ../shared/cases/c-drc-m1/, issue 58): the
columns `file,cell,rule,violations`. For each (file, cell) of the table the gate
(evas.signoff.drc: the kit's full deck with antenna, no density, counts read from its
report database) runs once and is held to the table:

* the deck ran whole (every category of the full deck, both readers of the database agree);
* the rules it names are exactly the table's rules with a count above 0, each with that
  count (a rule listed with 0 must not be named);
* it fails when the table names a violation, and passes when the file's only line has an
  empty rule and 0 violations (a layout that must be clean).

`evas drc --planted`: the same judge on layouts this module draws from the kit's own
published rule tables (planted()): for every drawn layer of the kit's front end and
metal stack (NWell, pSD, Activ, GatPoly, Cont, Metal1..Metal5, Via1..Via4, TopVia1,
TopMetal1, TopVia2, TopMetal2, MIM) one structure per rule kind (min width, min space;
a cut's exact size, one cut under and one over), each drawn at the rule's value in
`at.gds` (must be clean) and one grid (5 nm) past it in `past.gds` (must name that rule
with the count the kit's deck gives: _past()). A reader of the report database that
drops or miscounts one layer's rules, or a deck run that checks less, fails it.

Prints one line per layout and a summary; exit 0 when every layout answers as expected,
1 when one does not, 2 (one line `field: reason`, nothing written) when the case itself
is malformed. The runs go to --out (default build/drc_case/<case folder>).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

COLUMNS = ("file", "cell", "rule", "violations")
GRID = 0.005                      # the kit's drawing grid (um): one step past a rule
OUT = ROOT / "build" / "drc_case"


class CaseError(Exception):
    """A malformed case: str(e) is one line `field: reason`."""


# ---------------------------------------------------------------- the case table
@dataclass
class Layout:
    path: Path
    cell: str
    want: dict[str, int]          # rule -> violations (0: must not be named)
    clean: bool                   # the file's line says: no violation at all

    @property
    def fails(self) -> bool:
        return any(v > 0 for v in self.want.values())


def _cells(path: Path) -> set[str]:
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise CaseError(f"file: {path.name} is not a layout KLayout reads ({str(e).splitlines()[0]})") from None
    return {c.name for c in ly.each_cell()}


def read_case(expected, full: frozenset[str] | None = None) -> list[Layout]:
    """The layouts of a case table, each with the rules it must name. CaseError on a
    table that is malformed; `full` (default: the kit's full deck) names the rules."""
    from .met import read_csv
    expected = Path(expected)
    try:
        _, rows = read_csv(expected, COLUMNS, error=CaseError)
    except CaseError as e:
        raise CaseError(f"case: {e}") from None
    if not rows:
        raise CaseError(f"case: {expected}: no lines after the header")
    out: dict[tuple[str, str], Layout] = {}
    cells: dict[str, set[str]] = {}
    for n, r in enumerate(rows, 2):
        name, cell, rule, count = (r[c].strip() for c in COLUMNS)
        if not name or "/" in name or name in (".", ".."):
            raise CaseError(f"file: line {n}: {name!r} is not a file name beside the case")
        path = (expected.parent / name).resolve()
        if not path.is_file():
            raise CaseError(f"file: line {n}: {name}: no such file beside the case")
        if name not in cells:
            cells[name] = _cells(path)
        if not cell:
            raise CaseError(f"cell: line {n}: empty")
        if cell not in cells[name]:
            raise CaseError(f"cell: line {n}: {cell} is not a cell of {name} "
                            f"(has {', '.join(sorted(cells[name])[:8]) or 'none'})")
        if not re.fullmatch(r"\d+", count):
            raise CaseError(f"violations: line {n}: {count!r} is not a whole number of violations")
        k = int(count)
        lay = out.setdefault((name, cell), Layout(path, cell, {}, False))
        if not rule:
            if k != 0:
                raise CaseError(f"rule: line {n}: empty, with {k} violations (an empty rule says the layout is clean: 0)")
            if lay.want or lay.clean:
                raise CaseError(f"rule: line {n}: {name} {cell} is said clean and also has other lines")
            lay.clean = True
            continue
        if lay.clean:
            raise CaseError(f"rule: line {n}: {name} {cell} is said clean on an earlier line")
        if rule in lay.want:
            raise CaseError(f"rule: line {n}: {rule} twice for {name} {cell}")
        lay.want[rule] = k
    full = _full() if full is None else full
    for lay in out.values():
        unknown = sorted(set(lay.want) - full)
        if unknown:
            raise CaseError(f"rule: {unknown[0]} is no rule category of the kit's full deck "
                            f"({len(full)} categories)")
    return list(out.values())


def _full() -> frozenset[str]:
    from . import signoff
    try:
        return signoff.drc_full_deck()
    except (RuntimeError, OSError) as e:
        raise CaseError(f"rule: the kit's full deck could not be listed ({e})") from None


def judge(lay: Layout, r) -> str | None:
    """None when the gate's result `r` (signoff.DRCResult) answers the layout's line(s)."""
    if r.lyrdb is None or not r.whole:
        return "the deck did not run whole: " + r.summary(timed=False)
    got = {k: v for k, v in r.errors.items() if v}
    want = {k: v for k, v in lay.want.items() if v}
    if got != want:
        miss = [f"{k}:{v} (named {got.get(k, 0)})" for k, v in sorted(want.items()) if got.get(k, 0) != v]
        extra = [f"{k}:{v}" for k, v in sorted(got.items()) if k not in want]
        return "; ".join(x for x in (("expected " + ", ".join(miss)) if miss else "",
                                      ("also named " + ", ".join(extra[:8])) if extra else "") if x)
    if r.ok == lay.fails:
        return f"the gate says {'PASS' if r.ok else 'FAIL'}, expected {'FAIL' if lay.fails else 'PASS'}"
    return None


def gate(lays: list[Layout], out: Path):
    """Each layout through the DRC gate (its own run folder under `out`), judged:
    yields (layout, DRCResult, why or None)."""
    from . import signoff
    for lay in lays:
        tag = re.sub(r"[^\w.-]", "_", f"{lay.path.stem}_{lay.cell}")
        r = signoff.drc(lay.path, lay.cell, Path(out) / tag)
        yield lay, r, judge(lay, r)


def run(expected, out=None, full=None) -> int:
    """Run every layout of a case table through the DRC gate; print one line each."""
    expected = Path(expected)
    try:
        lays = read_case(expected, full)
    except CaseError as e:
        print(str(e), file=sys.stderr)
        return 2
    out = Path(out) if out else OUT / expected.resolve().parent.name
    bad, rows = 0, []
    for lay, r, why in gate(lays, out):
        line = r.summary(timed=False)
        rows.append({"file": lay.path.name, "cell": lay.cell, "ok": why is None, "why": why or "",
                     "errors": r.errors, "summary": line})
        if why is None:
            print(f"ok   {lay.path.name} {lay.cell}: {line}")
        else:
            bad += 1
            print(f"FAIL {lay.path.name} {lay.cell}: {why}")
    (out / "result.json").write_text(json.dumps({"case": str(expected), "layouts": rows}, indent=1))
    print(f"{expected}: {len(lays) - bad} of {len(lays)} layouts answered as expected")
    return 1 if bad else 0


# ---------------------------------------------------------------- planted layer cases
KIT_DOCS = ("main_rules.md", "extra_rules.md")


def kit_rules() -> dict[str, float]:
    """Rule name -> value (um) from the kit's published rule tables (drc/docs/*.md)."""
    from . import signoff
    rules: dict[str, float] = {}
    for doc in KIT_DOCS:
        for ln in (signoff.kit_tech() / "drc" / "docs" / doc).read_text().splitlines():
            m = re.match(r"^\|\s*([\w.]+)\s*\|[^|]*\|\s*([0-9.]+)\s*\|?\s*$", ln)
            if m:
                rules.setdefault(m.group(1), float(m.group(2)))
    return rules


# cut -> (layer below, layer above, enclosure drawn around it on both, um)
CUTS = {"Cont": ("GatPoly", "Metal1", 0.12), "Via1": ("Metal1", "Metal2", 0.1),
        "Via2": ("Metal2", "Metal3", 0.1), "Via3": ("Metal3", "Metal4", 0.1),
        "Via4": ("Metal4", "Metal5", 0.1), "TopVia1": ("Metal5", "TopMetal1", 0.5),
        "TopVia2": ("TopMetal1", "TopMetal2", 0.6)}
# rule prefix of each layer in the kit's deck
PREFIX = {"NWell": "NW", "pSD": "pSD", "Activ": "Act", "GatPoly": "Gat", "Cont": "Cnt", "Metal1": "M1",
          "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5", "Via1": "V1", "Via2": "V2", "Via3": "V3",
          "Via4": "V4", "TopVia1": "TV1", "TopMetal1": "TM1", "TopVia2": "TV2", "TopMetal2": "TM2",
          "MIM": "MIM"}


@dataclass(frozen=True)
class Planted:
    layer: str
    kind: str                     # "width", "space" (min rules); "size-", "size+" (a cut's exact size)
    rule: str                     # the kit category it is drawn against, e.g. "M1.b"
    value: float                  # the rule's value (um)
    width: float = 0.0            # the layer's min width (a space structure's cuts are drawn at it)
    past: tuple = ()              # (rule, count): what the kit's deck names one grid past

    @property
    def step(self) -> float:
        """How the past drawing moves from the rule's value: one grid narrower, closer or
        smaller; a size+ cut one grid larger."""
        return GRID if self.kind == "size+" else -GRID


def _past(layer: str, kind: str, rule: str) -> tuple:
    """What the kit's deck names for a structure one grid past its rule (read from the
    deck's source and measured on past.gds): one item, except
    * a via or top via off its size: two, the same cut (V*.a, TV*.a join the deck's
      without_bbox_min and without_bbox_max checks, and both hold it);
    * a Cont larger than 0.16: the deck takes a Cont that is not the 0.16 square for a
      ContBar, so Cnt.a names it and so do CntB.a (ContBar width) and CntB.a1 (length)."""
    if kind.startswith("size") and layer != "Cont":
        return ((rule, 2),)
    if kind == "size+" and layer == "Cont":
        return ((rule, 1), ("CntB.a", 1), ("CntB.a1", 1))
    return ((rule, 1),)


def planted(rules: dict[str, float] | None = None) -> list[Planted]:
    """One structure per layer and rule kind, with the kit's value of its rule."""
    rules = kit_rules() if rules is None else rules
    out = []
    for layer, pre in PREFIX.items():
        a, b = rules[f"{pre}.a"], rules[f"{pre}.b"]
        kinds = [("size-", a, f"{pre}.a"), ("size+", a, f"{pre}.a")] if layer in CUTS else [("width", a, f"{pre}.a")]
        for kind, v, rule in kinds + [("space", b, f"{pre}.b")]:
            out.append(Planted(layer, kind, rule, v, a, _past(layer, kind, rule)))
    return out


def _draw(cell, p: Planted, x: float, y: float, step: float) -> None:
    """Structure `p` at (x, y); `step` moves the drawn figure from the rule's value (0 at
    the value, p.step one grid past it). Everything else it draws keeps every other rule
    of the deck (widths, enclosures, areas, wide-line spaces, latch-up) with margin; the
    layers are evas.layout.kit's (the kit deck's layers_def.drc numbers)."""
    from .layout import kit

    def box(layer, x1, y1, x2, y2):
        kit.box(cell, layer, x1, y1, x2, y2)

    v = p.value
    if p.layer == "MIM":
        _mim(box, p, x, y, step)
        return
    if p.layer in CUTS:
        below, above, enc = CUTS[p.layer]
        if p.kind.startswith("size"):
            s = v + step
            cuts = [(x, y, x + s, y + s)]
        else:
            a = p.width
            cuts = [(x, y, x + a, y + a), (x + a + v + step, y, x + 2 * a + v + step, y + a)]
        x1, y1 = min(c[0] for c in cuts), min(c[1] for c in cuts)
        x2, y2 = max(c[2] for c in cuts), max(c[3] for c in cuts)
        for lay in (below, above):
            wmin = _pad_min(lay)
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            hw, hh = max((x2 - x1) / 2 + enc, wmin / 2), max((y2 - y1) / 2 + enc, wmin / 2)
            box(lay, _g(cx - hw), _g(cy - hh), _g(cx + hw), _g(cy + hh))
        for c in cuts:
            box(p.layer, *c)
        return
    length = max(2.0, 3 * v)
    if p.kind == "width":
        box(p.layer, x, y, x + v + step, y + length)
        right = x + v + step
    else:
        w = _space_width(p.layer)
        box(p.layer, x, y, x + w, y + length)
        box(p.layer, x + w + v + step, y, x + 2 * w + v + step, y + length)
        right = x + 2 * w + v + step
        if p.layer == "NWell":         # a notch: NW.b is the space within one net (NW.b1 between nets)
            box(p.layer, x, y - w, right, y)
    if p.layer == "Activ":             # p+ (a substrate tie): no latch-up distance to keep
        box("pSD", x - 0.3, y - 0.3, right + 0.3, y + length + 0.3)


def _g(v: float) -> float:
    """v on the kit's 5 nm grid."""
    return round(round(v / GRID) * GRID, 4)


def _pad_min(layer: str) -> float:
    """Width a pad of `layer` is drawn at least (its own min width and area with margin)."""
    return {"TopMetal1": 2.0, "TopMetal2": 2.5, "GatPoly": 0.4, "Metal1": 0.4}.get(layer, 0.45)


def _space_width(layer: str) -> float:
    """Width of the two lines of a space structure: wide enough for the layer's width and
    area rules, narrow enough that no wide-line space rule (M1.e, Mn.e ...) applies."""
    return {"NWell": 1.0, "pSD": 0.5, "Activ": 0.3, "GatPoly": 0.3, "Metal1": 0.25, "TopMetal1": 2.0,
            "TopMetal2": 2.5}.get(layer, 0.3)


def _mim(box, p: Planted, x: float, y: float, step: float) -> None:
    """MIM on a Metal5 plate (MIM.c 0.6), each MIM contacted by a TopVia1 (MIM.h; MIM.d
    0.36) under a TopMetal1 pad (TV1.d 0.42, TM1.a 1.64). width: a 3 um square with an
    arm of the rule's width; space: two 3 um squares, their vias on the far sides."""
    sq = 3.0
    tv, tm = 0.42, 2.0

    def mim(x0, y0, via_x):
        box("MIM", x0, y0, x0 + sq, y0 + sq)
        vy = y0 + sq / 2 - tv / 2
        box("TopVia1", via_x, vy, via_x + tv, vy + tv)
        c = via_x + tv / 2
        box("TopMetal1", c - tm / 2, y0 + sq / 2 - tm / 2, c + tm / 2, y0 + sq / 2 + tm / 2)

    if p.kind == "width":
        w = p.value + step
        mim(x, y, x + sq / 2 - tv / 2)
        ay = y + sq / 2 - w / 2
        box("MIM", x + sq, _g(ay), x + sq + 2.0, _g(ay) + w)
        right = x + sq + 2.0
    else:
        g = p.value + step
        mim(x, y, x + 1.0)
        mim(x + sq + g, y, x + sq + g + sq - 1.0 - tv)
        right = x + 2 * sq + g
    box("Metal5", x - 0.8, y - 0.8, right + 0.8, y + sq + 0.8)


PITCH = 12.0
PLANTED_FILES = (("at", False), ("past", True))


def draw_planted(out) -> Path:
    """Write the planted layouts and their case table into `out` (created fresh):
    at.gds (each structure at its rule's value: clean), past.gds (each one grid past:
    the rules and counts of its `past`, summed per rule). Returns the table,
    out/expected.csv."""
    from . import signoff
    from .layout import kit
    out = signoff._fresh(out)
    ps = planted()
    lines = ["file,cell,rule,violations"]
    for tag, past in PLANTED_FILES:
        name = f"drc_{tag}"
        ly, top = kit.new_layout(name)
        cols = 6
        want: dict[str, int] = {}
        for i, p in enumerate(ps):
            x, y = (i % cols) * PITCH, (i // cols) * PITCH
            _draw(top, p, x, y, p.step if past else 0.0)
            for rule, k in (p.past if past else ()):
                want[rule] = want.get(rule, 0) + k
        kit.write(ly, str(out / f"{tag}.gds"))
        if not want:
            lines.append(f"{tag}.gds,{name},,0")
        lines += [f"{tag}.gds,{name},{rule},{k}" for rule, k in want.items()]
    (out / "expected.csv").write_text("\n".join(lines) + "\n")
    return out / "expected.csv"


# ---------------------------------------------------------------- CLI
def add_arguments(p: argparse.ArgumentParser) -> None:
    g = p.add_mutually_exclusive_group(required=True)
    g.add_argument("--case", metavar="EXPECTED.csv",
                   help="a case table (file,cell,rule,violations) beside its layouts")
    g.add_argument("--planted", action="store_true",
                   help="draw the planted layer cases (width, space, cut size of every layer) and run them")
    p.add_argument("--out", help="run folder (default build/drc_case/<case folder>)")


def main(a) -> int:
    if a.planted:
        out = Path(a.out) if a.out else OUT / "planted"
        table = draw_planted(out / "layouts")
        return run(table, out / "runs")
    return run(a.case, a.out)
