"""evas validate|hand|size|check — command line."""
from __future__ import annotations

import argparse
import json
import math
import sys
import time


def _die(msg: str, code: int = 2):
    print(msg, file=sys.stderr)
    sys.exit(code)


def cmd_validate(a):
    """The spec as `evas size`, `evas check --spec` and `make signoff SPEC=` take it
    (load_user_spec: the fields, the name, the cascade's shape, then evas.feasible's range
    and physics): exit 0 with one line 'ok', or exit 2 with one line 'field: reason' where
    `evas size` would refuse it (issue 43: validate read the fields alone)."""
    if a.case:
        from . import rangecase
        sys.exit(rangecase.run(a.spec))
    s = load_user_spec(a.spec)
    print(f"{a.spec}: ok ({s.kind} '{s.name}')")


def cmd_hand(a):
    from . import analysis, spec
    try:
        s = spec.load(a.spec)
    except spec.SpecError as e:
        _die(str(e))
    h = analysis.hand(s)
    if a.json:
        # strict JSON: an open resistor (infinite R) or an undefined figure is null
        print(json.dumps(_json_safe(h), indent=1, allow_nan=False))
    else:
        _print_hand(h)


def _json_safe(x):
    if isinstance(x, dict):
        return {str(k): _json_safe(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_json_safe(v) for v in x]
    if isinstance(x, bool) or x is None or isinstance(x, (str, int)):
        return x
    try:
        v = float(x)
    except (TypeError, ValueError):
        return str(x)
    return v if math.isfinite(v) else None


RESERVED = {"mirror", "eccii", "biquad", "video4", "sh", "lib", "sim", "signoff", "faults", "yield"}


def load_user_spec(path: str):
    """A spec to size or check: valid, inside EVAS's sizing range and physics
    (evas.feasible), with a name usable as its report folder. Exits 2 with one line."""
    import re
    from . import active, feasible, spec, speclimits
    try:
        s = spec.load(path)
    except spec.SpecError as e:
        _die(str(e))
    if not re.fullmatch(r"[A-Za-z0-9][A-Za-z0-9_.-]{0,63}", s.name):
        _die(f"name: {s.name!r} is not a folder name (letters, digits, _ . -; at most 64)")
    worked = speclimits.is_worked_example(s)
    if not worked and (s.name in RESERVED or s.name in {p.stem for p in active.WORKED.values()}):
        _die(f"name: {s.name!r} is reserved for EVAS's own reports; name your spec otherwise")
    if s.kind == "cascade" and (len(s.sections) != 2 or s.sections[1].response == "lpnotch"
                                or any(x.response == "hp" for x in s.sections)):
        _die("sections: EVAS's cascade bench takes two sections, LP, LP-notch or BP, the "
             "LP-notch one first (its zero sets H); got "
             + " + ".join(x.response for x in s.sections))
    try:
        feasible.check(s)
    except spec.SpecError as e:
        _die(str(e))
    return s


def _print_hand(h):
    from .units import fmt
    print(f"hand analysis of {h['spec']} ({h['kind']})")
    if h["kind"] == "biquad":
        sec = h["section"]
        co = sec["coefficients"]
        print(f"  f0 = {fmt(co['f0'], 'Hz')}  Q = {co['Q']:.4g}  LP/BP/HP gains = "
              f"{co['lp_gain']:.3g}/{co['bp_gain']:.3g}/{co['hp_gain']:.3g}")
        for n, v in sec["R"].items():
            print(f"  {n} = {fmt(v, 'Ohm')}")
        for n, v in sec["C"].items():
            print(f"  {n} = {fmt(v, 'F')}")
    elif h["kind"] == "cascade":
        print(f"  H = {h['H']:.4g} ({h['H_source']}; printed {h['H_printed']})")
    else:
        print(f"  kT/C noise = {h['ktc_noise_uV']:.1f} uV rms, Ron <= {h['ron_max_ohm']:.0f} Ohm, "
              f"SFDR budget {h['sfdr_budget_db']:.1f} dB")


def cmd_check(a):
    if a.spec:
        return cmd_check_spec(a)
    if a.held_by_gaps:
        _die("held-by-gaps: goes with --spec; the worked examples' check holds every row against "
             "specs/gaps.yaml already")
    from . import check, gaps as gapslist, limits
    from .blocks import load_all
    try:
        limits.load()
    except limits.LimitsError as e:
        _die(f"specs/limits.yaml: {e}")
    try:
        gaps = gapslist.load()
    except gapslist.GapsError as e:
        _die(f"specs/gaps.yaml: {e}")
    load_all()
    if a.block and a.block not in limits.blocks():
        _die(f"block: unknown block {a.block!r} (one of {', '.join(limits.blocks())})")
    blocks = [a.block] if a.block else limits.blocks()
    path = None
    all_rows, times, done = [], {}, []
    try:
        for b in blocks:
            rows, t = check.run_block(b, a.form)
            all_rows += rows
            times[b] = t
            done.append(b)
    except BaseException as e:
        # interrupted (Ctrl-C, kill): the block being run and the ones not yet run get
        # failed rows, so no pass of an earlier run stays in the table for them
        why = f"check interrupted ({type(e).__name__}) before this block finished"
        for b in blocks:
            if b not in done:
                all_rows += check.crashed_rows(b, a.form, why)
        check.write(all_rows, blocks, path)
        raise
    path = check.write(all_rows, blocks, path)
    bad = check.failing(all_rows, gaps)
    held = check.gapped(all_rows, gaps)
    stale = gapslist.stale(gaps, all_rows, blocks)
    npass = sum(r["status"] == "pass" for r in all_rows)
    for r in bad:
        print(f"FAIL {r['block']}.{r['parameter']} @{r['corner']}: measured {r['measured'] or 'nothing'} "
              f"limit {r['limit']} (brief: {r['brief']})" + (f" -- {r['_note']}" if r.get("_note") else ""))
    for r in held:
        print(f"GAP  {r['block']}.{r['parameter']} @{r['corner']}: measured {r['measured'] or 'nothing'} "
              f"limit {r['limit']} (in specs/gaps.yaml)")
    for g, why in stale:
        print(f"STALE gap {g.key}: {why}")
    for b, t in times.items():
        print(f"time {b}: {t:.1f} s")
    print(f"spec table: {path}  ({npass} pass, {len(bad)} fail, {len(held)} in the gaps list, "
          f"{len(stale)} stale gap entries)")
    sys.exit(1 if bad or stale else 0)


def cmd_check_spec(a):
    """`evas check --spec SPEC`: the user's sized block, its own limits, its own table
    (reports/<spec name>/spec_table.csv); the worked examples' table is not touched."""
    from . import active, check, gaps as gapslist
    if a.block:
        _die("spec: --spec checks the spec's own block; --block goes with the worked examples")
    s = load_user_spec(a.spec)
    with active.use(a.spec):
        block = active.block_of(s)
        rows, t = check.run_block(block, a.form)
        path = check.write(rows, [block])
        bad = check.failures(rows)                  # every failing row, held or not
        held = [r for r in bad if r["_held"] is not None]
        for r in bad:
            print(f"FAIL {r['block']}.{r['parameter']} @{r['corner']}: measured {r['measured'] or 'nothing'} "
                  f"limit {r['limit']} (brief: {r['brief']})" + (f" -- {r['_note']}" if r.get("_note") else "")
                  + gapslist.held_mark(r["_held"]))
        for p, why in active.omitted(block):
            print(f"not applicable: {block}.{p} ({why})")
        print(f"time {block}: {t:.1f} s")
        print(f"spec table of {s.name}: {path}  ({len(rows) - len(bad)} pass, {len(bad)} fail"
              + (f", {len(held)} of them in specs/gaps.yaml" if held else "") + ")")
        if active.user_spec() is not None:
            from . import views
            print("datasheet:", views.datasheet(block, table=path, out=path.parent / "datasheet.md",
                                                figdir=path.parent, title=f"{block} sized for {s.name}"))
    if bad and a.held_by_gaps and len(held) == len(bad):
        print("--held-by-gaps: every failing row stands in specs/gaps.yaml, so this step passes")
        sys.exit(0)
    sys.exit(1 if bad else 0)


def cmd_size(a):
    from . import active, size
    s = load_user_spec(a.spec)
    with active.use(a.spec):
        sys.exit(size.size(s, a.spec, refine=not (a.first_cut or a.no_refine), accept=not a.first_cut,
                           held_by_gaps=a.held_by_gaps))


def cmd_signoff_spec(a):
    from . import signoff
    load_user_spec(a.spec)
    sys.exit(signoff.signoff_spec(a.spec))


def cmd_yield(a):
    from rich.progress import Progress
    from . import yieldmc
    from .blocks import IMPORT_ERRORS, load_all
    blocks = load_all()
    if a.block in IMPORT_ERRORS:
        _die(f"block: {IMPORT_ERRORS[a.block]}")
    if a.block not in blocks or not hasattr(__import__(f"evas.blocks.{a.block}", fromlist=["x"]), "mc_figures"):
        _die(f"block: no Monte Carlo for block {a.block!r}")
    if a.n <= 0:
        _die("N: must be a positive number of runs")
    if a.chunk <= 0:
        _die("chunk: must be a positive number of runs")
    before = 0 if a.fresh else yieldmc.saved(a.block, a.n)
    if before:
        print(f"resuming: {before} of {a.n} runs saved")
    try:
        with Progress() as pr:
            task = pr.add_task(f"MC {a.block} @1.08 V", total=a.n, completed=before)
            res = yieldmc.run(a.block, a.n, chunk=a.chunk, resume=not a.fresh,
                              progress=lambda k: pr.advance(task, k))
            pr.update(task, completed=a.n)
    except KeyboardInterrupt:
        print(f"\ninterrupted: {yieldmc.saved(a.block, a.n)} of {a.n} saved "
              f"(make yield BLOCK={a.block} N={a.n} resumes)", file=sys.stderr)
        sys.exit(130)
    md = yieldmc.report(res)
    print(f"yield {a.block}: {res['yield_pct']:.1f} % ({res['passed']}/{res['n']}), "
          f"95 % CI {res['ci95'][0]:.1f}-{res['ci95'][1]:.1f} %, limit >= {res['limit_pct']:g} % "
          f"({res['limit_source']}); {res['sim_failed']} runs failed to simulate  -> {md}")
    if res.get("void"):
        print(f"yield {a.block}: void: {res['void']}", file=sys.stderr)
        sys.exit(1)
    if not res["meets"]:
        print(f"yield {a.block}: below its limit", file=sys.stderr)
        sys.exit(1)


def cmd_met(a):
    from . import met
    sys.exit(met.run(a))


def cmd_limits(a):
    from . import heldlimits
    sys.exit(heldlimits.run(a))


def cmd_pairs(a):
    from . import pairs
    from .blocks import BLOCKS, load_all
    load_all()
    if a.block not in BLOCKS:
        _die(f"block: no block {a.block!r} (one of {', '.join(sorted(BLOCKS))})")
    got, problems = pairs.run(a.block)
    for p in got:
        print(f"{'ok ' if p.agrees() else 'BAD'} {p.parameter}@{p.corner}: {p.row:.6g} / {p.second:.6g} "
              f"{p.unit} (tol {p.tol:.3g}; {p.method})")
    left = pairs.unpaired(a.block, (p.parameter for p in got))
    print(f"pairs {a.block}: {len(got)} pairs, {len(problems)} disagree, {len(left)} rows without a pair "
          f"-> {pairs.pairs_path(a.block)}")
    for m in problems:
        print(m, file=sys.stderr)
    if problems:
        sys.exit(1)


HELP_HELD = ("exit 0 when every failing row stands in specs/gaps.yaml (CI's verdict, as `evas check` "
             "judges the worked examples); the table and the sizing still say fail")


def main(argv=None):
    p = argparse.ArgumentParser(prog="evas", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    v = sub.add_parser("validate", help="validate a YAML spec: its fields, then the range and "
                       "physics `evas size` holds it to (evas.feasible)")
    v.add_argument("spec", help="a spec YAML, or with --case the case's expected.csv")
    v.add_argument("--case", action="store_true",
                   help="SPEC is a case's expected.csv (file,evas_validate_exit,field_named): "
                   "run `evas validate` on each file beside it and hold exit code, one line "
                   "and field named (evas.rangecase)")
    v.set_defaults(fn=cmd_validate)
    h = sub.add_parser("hand", help="hand analysis of a spec")
    h.add_argument("spec")
    h.add_argument("--json", action="store_true")
    h.set_defaults(fn=cmd_hand)
    c = sub.add_parser("check", help="run benches and write reports/spec_table.csv")
    c.add_argument("--block")
    c.add_argument("--form", default="short", choices=["short", "full"])
    c.add_argument("--spec", help="check the block sized for this spec against its own limits "
                   "(reports/<spec name>/spec_table.csv)")
    c.add_argument("--held-by-gaps", action="store_true", help="with --spec: " + HELP_HELD)
    c.set_defaults(fn=cmd_check)
    s = sub.add_parser("size", help="size a block from its spec")
    s.add_argument("spec")
    s.add_argument("--first-cut", action="store_true", help="hand/gm-ID first cut only (not checked)")
    s.add_argument("--no-refine", action="store_true",
                   help="first cut held to the full spec table, no pymoo loop (the CI form)")
    s.add_argument("--held-by-gaps", action="store_true", help=HELP_HELD)
    s.set_defaults(fn=cmd_size)
    so = sub.add_parser("signoff", help="layout sign-off: draw|drc|lvs|pex|layout-check|all (evas.signoff)")
    so.add_argument("args", nargs=argparse.REMAINDER)
    so.set_defaults(fn=lambda a: sys.exit(__import__("evas.signoff", fromlist=["main"]).main(a.args)))
    ss = sub.add_parser("signoff-spec", help="layout sign-off of the section sized for SPEC (make signoff SPEC=...)")
    ss.add_argument("spec")
    ss.set_defaults(fn=cmd_signoff_spec)
    fa = sub.add_parser("faults", help="run the planted faults, write reports/faults.md (evas.faults)")
    fa.add_argument("args", nargs=argparse.REMAINDER)
    fa.set_defaults(fn=lambda a: sys.exit(__import__("evas.faults", fromlist=["main"]).main(a.args)))
    from . import drccase
    dr = sub.add_parser("drc", help="run the DRC gate on layouts with known answers: a case table "
                        "(--case) or the planted layer cases (--planted) (evas.drccase)",
                        description=drccase.__doc__.split("\n\n")[0])
    drccase.add_arguments(dr)
    dr.set_defaults(fn=lambda a: sys.exit(drccase.main(a)))
    from . import met
    me = sub.add_parser("met", help="hold reports/spec_table.csv against every row once met "
                        "(specs/met_rows.csv); --record appends the rows it newly passes (evas.met)",
                        description=met.DESCRIPTION)
    met.add_arguments(me)
    me.set_defaults(fn=cmd_met)
    from . import heldlimits
    li = sub.add_parser("limits", help="hold the spec table (and with --table a run's "
                        "spec_table.csv) against snapshots of the limits kept outside the "
                        "product (evas.heldlimits)", description=heldlimits.DESCRIPTION)
    heldlimits.add_arguments(li)
    li.set_defaults(fn=cmd_limits)
    from . import figures
    fg = sub.add_parser("figures", help="hold the committed reports against what this run wrote "
                        "and the README's figures against the files a run writes (evas.figures)",
                        description=figures.DESCRIPTION,
                        formatter_class=argparse.RawDescriptionHelpFormatter)
    figures.add_arguments(fg)
    fg.set_defaults(fn=lambda a: sys.exit(figures.run(a)))
    pr = sub.add_parser("pairs", help="second, independent measurement of every figure of BLOCK (evas.pairs)")
    pr.add_argument("--block", required=True)
    pr.set_defaults(fn=cmd_pairs)
    y = sub.add_parser("yield", help="Monte Carlo yield at the 1.08 V floor")
    y.add_argument("--block", default="biquad")
    y.add_argument("-n", type=int, default=1000)
    y.add_argument("--chunk", type=int, default=5, help="runs per ngspice process (saved as each finishes)")
    y.add_argument("--fresh", action="store_true", help="ignore saved runs")
    y.set_defaults(fn=cmd_yield)
    argv = sys.argv[1:] if argv is None else list(argv)
    # the commands that hand their arguments on (signoff, faults) take them whole, options
    # first too (argparse's REMAINDER drops a leading option: `evas faults --report F`)
    if argv[:1] == ["faults"]:
        sys.exit(__import__("evas.faults", fromlist=["main"]).main(argv[1:]))
    if argv[:1] == ["signoff"]:
        sys.exit(__import__("evas.signoff", fromlist=["main"]).main(argv[1:]))
    a = p.parse_args(argv)
    a.fn(a)


if __name__ == "__main__":
    main()
