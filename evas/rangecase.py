"""`evas validate --case EXPECTED.csv`: a case of specs with known answers at the range.

EXPECTED.csv has the columns `file,evas_validate_exit,field_named` (the layout of
../shared/cases/c-range/, issue 43). For each line, `evas validate FILE` (FILE beside the
CSV) runs as its own process, as a user types it, and is held to:

* its exit code equal to `evas_validate_exit` (0 accepted, 2 refused);
* one line of reply in all (stdout and stderr together);
* when refused: the line starts `FIELD:` for one of the fields `field_named` names
  ("section.f0 or tuning.f0_min"; an empty column names none and any field goes);
* nothing written beside the specs.

Prints one line per file and a summary; exit 0 when every file answers as expected, 1
when one does not, 2 (one line `case: reason`) when the case itself is malformed.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from . import ROOT
from .met import read_csv

COLUMNS = ("file", "evas_validate_exit", "field_named")


class CaseError(Exception):
    pass


def _cases(expected: Path) -> list[tuple[Path, int, list[str]]]:
    _, rows = read_csv(expected, COLUMNS, error=CaseError)
    if not rows:
        raise CaseError(f"{expected}: no lines after the header")
    out, seen = [], set()
    for n, r in enumerate(rows, 2):
        name = r["file"].strip()
        if not name or "/" in name or name in (".", ".."):
            raise CaseError(f"{expected}: line {n}: file {name!r} is not a file name beside the case")
        if name in seen:
            raise CaseError(f"{expected}: line {n}: {name} twice")
        seen.add(name)
        path = (expected.parent / name).resolve()   # the runs below start in ROOT
        if not path.is_file():
            raise CaseError(f"{expected}: line {n}: {name}: no such file beside the case")
        code = r["evas_validate_exit"].strip()
        if code not in ("0", "2"):
            raise CaseError(f"{expected}: line {n}: evas_validate_exit {code!r} is not 0 or 2")
        fields = [f.strip() for f in r["field_named"].split(" or ") if f.strip()]
        if code == "0" and fields:
            raise CaseError(f"{expected}: line {n}: an accepted spec names no field ({r['field_named']!r})")
        out.append((path, int(code), fields))
    return out


def _listing(folder: Path) -> list[tuple[str, int, int]]:
    return sorted((str(p.relative_to(folder)), p.stat().st_size, p.stat().st_mtime_ns)
                  for p in folder.rglob("*"))


def judge(code: int, out: str, err: str, want: int, fields: list[str]) -> str | None:
    """None when one `evas validate` answered as the case expects, else why not."""
    lines = [ln for ln in (out + err).splitlines() if ln.strip()]
    if code != want:
        return f"exit {code}, expected {want}" + (f": {lines[0]}" if lines else "")
    if len(lines) != 1:
        return f"{len(lines)} lines of reply, expected one"
    if want == 2:
        if out.strip():
            return "a refusal on stdout, expected stderr"
        if fields and not any(lines[0].startswith(f + ":") for f in fields):
            return f"names another field, expected {' or '.join(fields)}: {lines[0]}"
        if ":" not in lines[0]:
            return f"not 'field: reason': {lines[0]}"
    return None


def run(expected) -> int:
    expected = Path(expected)
    try:
        cases = _cases(expected)
    except CaseError as e:
        print(f"case: {e}", file=sys.stderr)
        return 2
    before = _listing(expected.parent)
    bad = 0                                     # files that did not answer as expected
    for path, want, fields in cases:
        p = subprocess.run([sys.executable, "-m", "evas.cli", "validate", str(path)],
                           capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
        why = judge(p.returncode, p.stdout, p.stderr, want, fields)
        reply = (p.stdout + p.stderr).strip().splitlines()
        if why is None:
            print(f"ok   {path.name}: exit {p.returncode}: {reply[0]}")
        else:
            bad += 1
            print(f"FAIL {path.name}: {why}")
    wrote = _listing(expected.parent) != before
    if wrote:
        print(f"FAIL {expected.parent}: evas validate wrote beside the specs")
    print(f"{expected}: {len(cases) - bad} of {len(cases)} files answered as expected")
    return 1 if bad or wrote else 0
