"""Figures held (issue 42): a committed report is what the landed code writes when run,
and every figure the README states is one a command of the landed code gives again.

Two checks; `make test` runs both once every lane has ended (steps `reports held` and
`readme figures`), `make figures` runs them on what is in the checkout.

* `evas figures --reports [--since FILE] [--base REV]`: every file under reports/ that
  git holds at REV (default HEAD) and that this run wrote (modified after FILE:
  build/steps/started in `make test`, touched by evas.steps as it begins) must read as
  committed: the same words, every number within half a unit of its last printed digit
  (1e-4 relative beside it, for a sixth digit that differs between machines). A picture
  (PNG) is compared by its pixels. A report the run did not write must stand in the
  index of reports/README.md with the command that writes it and the commit it was
  written at (`| path | command | commit |`); an index line naming a file that the run
  wrote, or no file at all, is a problem too. Without FILE (outside `make test`) only the
  index is held.

* `evas figures --readme [FILE ...]` (default README.md):
  - a marker `<!--fig KEY [KEY ...]-->` ties the numbers written just before it (the
    last n numbers between the previous marker or the line's start and the marker, n
    the count of keys, in order) to what a command wrote; each must agree to half a unit
    of its last printed digit (a count exactly). KEY is one of
        B.P@C                   measured, reports/spec_table.csv (the worked examples)
        SPEC/B.P@C              measured, reports/SPEC/spec_table.csv
        [SPEC/]count:pass|fail|rows[:BLOCK]   the table's status counts (of one block)
        pairs:B:agree|rows      reports/B/pairs.csv
        gaps:entries|figure|layout|not_built   specs/gaps.yaml's counts
        gaps:CELL.CHECK         the count a layout entry holds (the sign-off gate reads it)
        faults:NAME:B.P@C       the value reports/faults.md gives for that fault
        faults:caught|planted   its counts
        met:missed              rows of specs/met_rows.csv the table misses (evas met)
        deck:PATH:NAME          `ngspice -b PATH` prints `NAME = value` (a plain deck)
  - every other figure (a number with a unit of measure, a count of rows, passes or
    fails, a ratio N/M) must be a figure of the brief, the specs or the limits (a number
    of specs/*.yaml but the gaps list, specs/examples/*.yaml, evas/feasible.py's ranges,
    a kit deck's conditions in docs/kit/*.cir or the brief, in any SI scaling), or stand in a sentence that names the commit it was measured at (a short
    sha). Code spans and code blocks are commands, not figures.

exit 0: all held; 1: a problem (one line each, `figures: path[:line]: reason`); 2: bad
input (`figures: ...` naming an unreadable file, a marker that does not parse or a key
that names nothing; nothing is written)."""
from __future__ import annotations

import argparse
import io
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

STARTED = Path("build") / "steps" / "started"
REPORT_SLACK = 1e-4      # relative, beside half a unit of a report number's last digit
INDEX = Path("reports") / "README.md"

# a unit of measure after a number marks it as a figure (the lint's net)
UNITS = ("MHz", "kHz", "GHz", "Hz", "dBc", "dB", "nV", "uV", "mV", "V", "mm2", "um2", "%",
         "ps", "ns", "us", "ms", "min", "s", "nA", "uA", "mA", "MOhm", "kOhm", "Ohm", "fF",
         "pF", "nF", "LSB", "uW", "mW", "MS/s", "mm", "um", "C")
COUNT_WORDS = ("pass", "passed", "fail", "failed", "rows", "markers", "problems",
               "entries", "pairs", "errors", "candidates")

NUM = re.compile(r"(?<![\w.])([+-]?)(\d+(?:\.\d+)?)(?![\w]|\.\d)")
MARKER = re.compile(r"<!--\s*fig\b(.*?)-->", re.S)
SHA = re.compile(r"\b(?=[0-9a-f]*[0-9])(?=[0-9a-f]*[a-f])[0-9a-f]{7,40}\b")


class FiguresError(ValueError):
    """Bad input: `path: reason`."""


# ------------------------------------------------------------------ numbers and text

@dataclass(frozen=True)
class Num:
    text: str          # as written, sign included
    value: float
    decimals: int
    start: int         # offset in the text it was read from
    end: int


def numbers(text: str) -> list[Num]:
    out = []
    for m in NUM.finditer(text):
        sign, body = m.group(1), m.group(2)
        s = m.start()
        if sign:                    # a sign only after a space, a bracket or a slash
            before = text[s - 1] if s > 0 else " "
            if not (before.isspace() or before in "(/[|"):
                sign, s = "", s + 1
        d = len(body.split(".")[1]) if "." in body else 0
        v = float(body) * (-1 if sign == "-" else 1)
        out.append(Num(sign + body, v, d, s, m.end()))
    return out


def agrees(written: Num, value: float, exact: bool = False, slack: float = 0.0) -> bool:
    """The written figure is `value` as printed: within half a unit of its last digit
    (plus `slack` relative: a report's sixth digit may differ between machines); a count
    exactly."""
    if value is None or not math.isfinite(value):
        return False
    if exact:
        return written.value == value
    half = 0.5 * 10 ** (-written.decimals)
    return abs(value - written.value) <= half * (1 + 1e-9) + slack * abs(value)


def _cmp_text(a: str, b: str) -> list[str]:
    """Differences between two texts that should read the same: words exact, numbers
    to half a unit of the committed one's last digit (1e-4 relative)."""
    al, bl = a.splitlines(), b.splitlines()
    out = []
    if len(al) != len(bl):
        out.append(f"{len(al)} lines committed, {len(bl)} written by this run")
    for i, (x, y) in enumerate(zip(al, bl), 1):
        if x == y:
            continue
        nx, ny = numbers(x), numbers(y)
        wx, wy = NUM.sub("#", x), NUM.sub("#", y)
        if wx != wy or len(nx) != len(ny):
            out.append(f"line {i}: committed {x.strip()[:160]!r}, this run {y.strip()[:160]!r}")
            continue
        for p, q in zip(nx, ny):
            if not agrees(p, q.value, slack=REPORT_SLACK):
                out.append(f"line {i}: committed {p.text}, this run {q.text} "
                           f"(in {x.strip()[:120]!r})")
        if len(out) > 20:
            out.append("... (more differences)")
            break
    return out


# ------------------------------------------------------------------ reports held

def _git(args, cwd: Path, binary=False):
    r = subprocess.run(["git", *args], cwd=cwd, capture_output=True)
    if r.returncode != 0:
        raise FiguresError(f"git {' '.join(args)}: {r.stderr.decode(errors='replace').strip()}")
    return r.stdout if binary else r.stdout.decode()


def read_index(root: Path) -> dict[str, tuple[str, str, int]]:
    """reports/README.md's index: path -> (command, commit, line). Lines of the form
    `| reports/... | command | commit |` (after the header row)."""
    f = root / INDEX
    if not f.is_file():
        return {}
    out = {}
    for n, line in enumerate(f.read_text(encoding="utf-8").splitlines(), 1):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 3 or not cells[0].strip("`").startswith("reports/"):
            continue
        p = cells[0].strip("`")
        if p in out:
            raise FiguresError(f"{INDEX}:{n}: {p} listed twice")
        if not SHA.fullmatch(cells[2].strip("`")):
            raise FiguresError(f"{INDEX}:{n}: {p}: the commit it was written at is not a short sha "
                               f"({cells[2]!r})")
        out[p] = (cells[1], cells[2].strip("`"), n)
    return out


def _png_pixels(data: bytes):
    import matplotlib.image as mpimg
    return mpimg.imread(io.BytesIO(data), format="png")


def hold_reports(root: Path = ROOT, base: str = "HEAD", since: Path | None = None) -> list[str]:
    """Problems of the committed reports against what this run wrote (see the module)."""
    root = Path(root)
    tracked = [p for p in _git(["ls-tree", "-r", "--name-only", base, "--", "reports"], root).split("\n") if p]
    index = read_index(root)
    t0 = None
    if since is not None:
        since = Path(since) if Path(since).is_absolute() else root / since
        if not since.is_file():
            raise FiguresError(f"{since}: no such file (the stamp evas.steps writes as a run begins)")
        t0 = since.stat().st_mtime
    probs = []
    for p in tracked:
        if p == str(INDEX):
            continue
        f = root / p
        if not f.exists():
            probs.append(f"{p}: committed, absent from the checkout")
            continue
        written = t0 is not None and f.stat().st_mtime >= t0
        if p in index:
            if written:
                probs.append(f"{p}: written by this run, yet {INDEX} lists it as not re-run "
                             f"(line {index[p][2]}): remove it from the index")
            continue
        if t0 is None:
            continue
        if not written:
            probs.append(f"{p}: committed, but this run did not write it and {INDEX} does not "
                         "list it (with the command that writes it and the commit it was written at)")
            continue
        old = _git(["show", f"{base}:{p}"], root, binary=True)
        new = f.read_bytes()
        if old == new:
            continue
        if p.endswith(".png"):
            try:
                a, b = _png_pixels(old), _png_pixels(new)
            except Exception as e:      # noqa: BLE001 - an unreadable picture is a problem
                probs.append(f"{p}: picture unreadable ({type(e).__name__}: {e})")
                continue
            if a.shape != b.shape or float(abs(a - b).max()) > 0.02:
                probs.append(f"{p}: the picture this run drew differs from the committed one")
            continue
        try:
            diffs = _cmp_text(old.decode("utf-8"), new.decode("utf-8"))
        except UnicodeDecodeError:
            diffs = ["binary file differs"]
        probs += [f"{p}: {d}" for d in diffs]
    for p, (_, _, n) in index.items():
        if p not in tracked:
            probs.append(f"{INDEX}:{n}: {p} is listed but not committed")
    return probs


# ------------------------------------------------------------------ sources of figures

class Sources:
    """What a run wrote, read once per file."""

    def __init__(self, root: Path = ROOT):
        self.root = Path(root)
        self._cache: dict = {}

    def _once(self, key, fn):
        if key not in self._cache:
            self._cache[key] = fn()
        return self._cache[key]

    def _csv(self, rel: str, columns) -> list[dict]:
        """The rows of a CSV a run wrote, read by the project's one CSV reader."""
        from .met import read_csv
        return self._once(rel, lambda: read_csv(self.root / rel, columns, FiguresError)[1])

    def table(self, spec: str | None) -> list[dict]:
        return self._csv(f"reports/{spec + '/' if spec else ''}spec_table.csv",
                         ("block", "parameter", "corner", "measured", "status"))

    def pairs(self, block: str) -> list[dict]:
        return self._csv(f"reports/{block}/pairs.csv", ("agree",))

    def faults(self) -> str:
        p = self.root / "reports" / "faults.md"

        def rd():
            if not p.is_file():
                raise FiguresError(f"{p.relative_to(self.root)}: no such file")
            return p.read_text(encoding="utf-8")
        return self._once("faults", rd)

    def gaps(self):
        def rd():
            from . import gaps
            return gaps.load_all(self.root / "specs" / "gaps.yaml", with_layout=True)
        return self._once("gaps", rd)

    def deck(self, path: str) -> dict[str, float]:
        p = self.root / path

        def run():
            if not p.is_file():
                raise FiguresError(f"{path}: no such deck")
            env = dict(os.environ, OMP_NUM_THREADS="1")
            r = subprocess.run(["ngspice", "-b", str(p)], cwd=p.parent, capture_output=True,
                               text=True, env=env, timeout=600)
            vals = {}
            for line in r.stdout.splitlines():
                m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
                if m:
                    try:
                        vals[m.group(1).lower()] = float(m.group(2))
                    except ValueError:
                        pass
            return vals
        return self._once(("deck", path), run)

    # one key -> (value, exact)
    def value(self, key: str) -> tuple[float | None, bool]:
        if key.startswith("deck:"):
            _, path, name = key.split(":", 2)
            v = self.deck(path).get(name.lower())
            if v is None:
                raise FiguresError(f"{key}: `ngspice -b {path}` printed no `{name} = value`")
            return v, False
        if key == "met:missed":
            from . import met
            rows = met.hold(met.load(self.root / "specs" / "met_rows.csv"),
                            met.load_table(self.root / "reports" / "spec_table.csv"))
            return float(len(rows)), True
        if key.startswith("gaps:"):
            figs, miss, lay = self.gaps()
            what = key[5:]
            if "." in what:                     # a layout entry's count: gaps:CELL.CHECK
                g = next((g for g in lay if g.key == what), None)
                if g is None:
                    raise FiguresError(f"{key}: no layout entry {what} in specs/gaps.yaml")
                return float(g.count), True
            n = {"figure": len(figs), "not_built": len(miss), "layout": len(lay),
                 "entries": len(figs) + len(miss) + len(lay)}.get(what)
            if n is None:
                raise FiguresError(f"{key}: gaps:entries|figure|layout|not_built|CELL.CHECK expected")
            return float(n), True
        if key.startswith("pairs:"):
            _, block, what = key.split(":", 2)
            rows = self.pairs(block)
            if what == "rows":
                return float(len(rows)), True
            if what == "agree":
                return float(sum(r.get("agree") == "yes" for r in rows)), True
            raise FiguresError(f"{key}: pairs:B:agree|rows expected")
        if key.startswith("faults:"):
            text = self.faults()
            rest = key[7:]
            if rest in ("caught", "planted"):
                lines = text.splitlines()
                head = next((ln for ln in lines if ln.startswith("| fault |")), None)
                if head is None:
                    raise FiguresError("reports/faults.md: no table of faults")
                cells = lambda ln: [c.strip() for c in re.split(r"(?<!\\)\|", ln.strip().strip("|"))]
                col = cells(head).index("result")
                rows = [cells(ln) for ln in lines
                        if ln.startswith("| ") and ln != head and not ln.startswith("|---")]
                rows = [r for r in rows if len(r) > col]
                if rest == "planted":
                    return float(len(rows)), True
                return float(sum(r[col] == "caught" for r in rows)), True
            name, _, row = rest.partition(":")
            b, c = row.rsplit("@", 1) if "@" in row else (row, "")
            line = next((ln for ln in text.splitlines() if ln.startswith(f"| {name} |")), None)
            if line is None:
                raise FiguresError(f"{key}: no fault {name} in reports/faults.md")
            m = re.search(re.escape(b) + r" @" + re.escape(c) + r": measured ([-+0-9.eE]+)", line)
            if not m:
                raise FiguresError(f"{key}: reports/faults.md gives no {b} @{c} for {name}")
            return float(m.group(1)), False
        spec, _, rest = key.rpartition("/")
        spec = spec or None
        rows = self.table(spec)
        if rest.startswith("count:"):
            what, _, block = rest[6:].partition(":")
            if block:
                rows = [r for r in rows if r["block"] == block]
                if not rows:
                    raise FiguresError(f"{key}: no row of block {block}")
            if what == "rows":
                return float(len(rows)), True
            if what in ("pass", "fail"):
                return float(sum(r["status"] == what for r in rows)), True
            raise FiguresError(f"{key}: count:pass|fail|rows[:BLOCK] expected")
        if "@" not in rest or "." not in rest:
            raise FiguresError(f"{key}: not a key (B.P@C, SPEC/B.P@C, count:..., pairs:..., "
                               "gaps:..., faults:..., deck:...)")
        bp, corner = rest.rsplit("@", 1)
        block, par = bp.split(".", 1)
        for r in rows:
            if r["block"] == block and r["parameter"] == par and r["corner"] == corner:
                try:
                    return float(r["measured"]), False
                except ValueError:
                    return None, False
        raise FiguresError(f"{key}: no row {block}.{par} at {corner} in "
                           f"reports/{spec + '/' if spec else ''}spec_table.csv")


# ------------------------------------------------------------------ the README

def _blank(text: str, pattern: str) -> str:
    """The text with every match of pattern blanked (same length, newlines kept)."""
    return re.sub(pattern, lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)


def _given(root: Path) -> set[float]:
    """Numbers of the brief, the specs and the limits: figures a reader is given, not
    figures a run gives."""
    files = [p for p in sorted((root / "specs").glob("*.yaml")) if p.name != "gaps.yaml"]
    files += sorted((root / "specs" / "examples").glob("*.yaml"))
    files.append(root / "evas" / "feasible.py")
    files += sorted((root / "docs" / "kit").glob("*.cir"))      # the conditions of a kit deck
    brief = Path(os.environ.get("EVAS_BRIEF") or root.parent / "shared" / "references" / "brief.md")
    if brief.is_file():
        files.append(brief)
    vals: set[float] = set()
    num = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
    for f in files:
        for m in num.finditer(f.read_text(encoding="utf-8", errors="replace")):
            v = float(m.group(1))
            for s in (1, 1e3, 1e-3, 1e6, 1e-6, 1e9, 1e-9, 1e12, 1e-12, 100, 0.01):
                vals.add(float(f"{v * s:.9g}"))
    return vals


def _sentences(text: str):
    """(start, end) spans of sentences: split at '. ', '; ', a table cell and a blank line."""
    spans, s = [], 0
    for m in re.finditer(r"(?<=[.;!?])\s+(?=[A-Z(`*])|\n\s*\n|\||\n(?=[-*] )|\n(?=#)", text):
        spans.append((s, m.start()))
        s = m.end()
    spans.append((s, len(text)))
    return spans


FIGURE = re.compile(
    r"(?<![\w.])[+-]?\d+(?:\.\d+)?(?:\s*(?:/|\.\.|-|x)\s*[+-]?\d+(?:\.\d+)?)*"
    r"(?:\s?(?:" + "|".join(re.escape(u) for u in sorted(UNITS, key=len, reverse=True)) + r")(?![\w/])"
    r"|\s(?:" + "|".join(COUNT_WORDS) + r")\b)"
    r"|(?<![\w./])\d+/\d+(?![\w/.])")


def hold_readme(path: Path, sources: Sources, root: Path = ROOT) -> list[str]:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise FiguresError(f"{path}: unreadable ({type(e).__name__}: {e})") from None
    rel = os.path.relpath(path, root) if Path(path).is_absolute() else str(path)
    probs = []
    # commands are not figures: code blocks and code spans blanked
    plain = _blank(text, r"```.*?```")
    plain = _blank(plain, r"`[^`\n]*`")
    lineno = lambda off: text.count("\n", 0, off) + 1        # noqa: E731
    covered: list[tuple[int, int]] = []
    prev = 0
    for m in MARKER.finditer(plain):
        keys = m.group(1).split()
        if not keys:
            raise FiguresError(f"{rel}:{lineno(m.start())}: a fig marker names no key")
        start = max(prev, plain.rfind("\n", 0, m.start()) + 1)
        seg = plain[start:m.start()]
        nums = numbers(_blank(seg, r"<!--.*?-->"))
        if len(nums) < len(keys):
            raise FiguresError(f"{rel}:{lineno(m.start())}: marker with {len(keys)} keys "
                               f"after {len(nums)} numbers")
        for n, k in zip(nums[-len(keys):], keys):
            v, exact = sources.value(k)
            covered.append((start + n.start, start + n.end))
            if not agrees(n, v, exact):
                got = "nothing measured" if v is None else f"{v:g}"
                probs.append(f"{rel}:{lineno(start + n.start)}: {n.text} written, {k} reads {got}")
        prev = m.end()
    # the lint: every other figure given, historical, or tied by a marker
    plain = _blank(plain, r"<!--.*?-->")
    given = _given(root)
    hist = [(a, b) for a, b in _sentences(plain) if SHA.search(plain[a:b])]
    for m in FIGURE.finditer(plain):
        a, b = m.start(), m.end()
        if any(x <= a and b <= y for x, y in hist):
            continue
        nums = [n for n in numbers(plain[a:b])]
        loose = []
        for n in nums:
            pos = a + n.start
            if any(x <= pos < y for x, y in covered):
                continue
            if float(f"{abs(n.value):.9g}") in given:
                continue
            loose.append(n.text)
        if loose:
            probs.append(f"{rel}:{lineno(a)}: {plain[a:b].strip()!r}: figure {', '.join(loose)} "
                         "is tied to no run (mark it <!--fig KEY-->, name the commit it was "
                         "measured at, or remove it)")
    return probs


# ------------------------------------------------------------------ command line

DESCRIPTION = __doc__


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--reports", action="store_true", help="hold the committed reports")
    p.add_argument("--since", help=f"the stamp a run touched as it began ({STARTED} in make test)")
    p.add_argument("--base", default="HEAD", help="the commit the reports are held to")
    p.add_argument("--readme", nargs="*", help="hold the figures of these files (default README.md)")


def run(a) -> int:
    root = ROOT
    do_reports = a.reports or a.readme is None
    do_readme = a.readme is not None or not a.reports
    probs: list[str] = []
    try:
        if do_reports:
            probs += hold_reports(root, a.base, a.since)
        if do_readme:
            src = Sources(root)
            for f in (a.readme or ["README.md"]):
                probs += hold_readme(root / f if not Path(f).is_absolute() else Path(f), src, root)
    except FiguresError as e:
        print(f"figures: {e}", file=sys.stderr)
        return 2
    for p in probs:
        print(f"figures: {p}")
    if probs:
        print(f"figures: {len(probs)} problem{'s' if len(probs) != 1 else ''}")
        return 1
    what = []
    if do_reports:
        what.append("every committed report " + ("as this run wrote it, or listed in " + str(INDEX)
                    if a.since else "in the index of " + str(INDEX) + " committed"))
    if do_readme:
        what.append("every figure of " + ", ".join(a.readme or ["README.md"]) + " tied to a run, the commit it was measured at, or the brief and specs")
    print("figures: " + "; ".join(what))
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="evas figures", description=DESCRIPTION,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    add_arguments(p)
    return run(p.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
