"""Sizing: first cut from the hand equations (and the ECCII's gm/ID sizing), refinement in
simulation, then the full spec table of the sized block as the acceptance test.

`evas size SPEC` works for the spec it is given (evas.active): the bench runners design
from it, its limits are computed from its own numbers (evas.speclimits) and everything is
written to reports/<spec name>/:
  sizing.yaml / sizing.md   element values and the geometry the netlist draws (phase-lead
                            RC1/RC2/CP4 included), bias, device tables, acceptance result
  <block>.spice             the rendered block netlist (fixed sizes)
  spec_table.csv / .md      the spec's own table (the worked examples write
                            reports/spec_table.csv, which no other spec touches)
  bode.png (biquad)         the sized section over the corners

A sizing is `accepted` only when every row of its table passes. Otherwise it is written
with `status: failed` and every row of the table that does not pass, whether or not
specs/gaps.yaml names it (such a row is marked held there: the list may keep CI's verdict,
`--held-by-gaps`, never a user's sizing); it never looks like a valid one."""
from __future__ import annotations

import math
import time
from pathlib import Path

import yaml

from . import active, analysis, gaps as gapslist
from .units import fmt


def _elements_table(elements: dict) -> tuple[dict, dict, dict, dict]:
    """(R_ohm, C_F, rppd geometry, cmim geometry) of the elements the netlist holds."""
    R, C, rg, cg = {}, {}, {}, {}
    for n, g in elements.items():
        geo = {"w_um": round(g["w"] * 1e6, 3), "l_um": round(g["l_num"] * 1e6, 3)}
        if n.startswith("R"):
            R[n], rg[n] = float(g["value"]), geo
        else:
            C[n], cg[n] = float(g["value"]), geo
    return R, C, rg, cg


def _device_rows(sizing: dict) -> list[dict]:
    """A device table: one row per device role with w, l (um), ng, m."""
    rows = []
    for name, v in sizing.items():
        if isinstance(v, dict):
            rows.append({"device": name, **{k: float(v[k]) if isinstance(v[k], (int, float)) else v[k]
                                              for k in ("w", "l", "ng", "m") if k in v}})
    return rows


def first_cut(spec) -> dict:
    """Element values from the hand equations, as the netlist holds them."""
    h = analysis.hand(spec)
    out = {"spec": spec.name, "kind": spec.kind, "stage": "first_cut", "status": "not checked"}
    if spec.kind == "biquad":
        from .blocks import biquad, eccii
        d = biquad.design(spec, use_refined=False)
        out.update(_biquad_fields(d))
        out["k"] = h["section"]["k"]
        out["eccii"] = _device_rows(eccii.SIZING)
    elif spec.kind == "cascade":
        from .blocks import eccii, video4
        d = video4.design(spec)
        out["H"] = float(d["H"])
        out["sections"] = []
        for i, s in enumerate(d["sections"], 1):
            R, C, rg, cg = _elements_table(s["elements"])
            out["sections"].append({"section": i, "response": s["response"], "fp_Hz": s["fp"],
                                    "qp": s["qp"], "fz_Hz": s["fz"], "R_ohm": R, "C_F": C,
                                    "rppd": rg, "cmim": cg})
        if d.get("lag"):
            R, C, rg, cg = _elements_table(d["lag"] and {k: d["lag"][k] for k in ("RM", "CM")})
            out["lag"] = {"R_ohm": R, "C_F": C, "rppd": rg, "cmim": cg, "f_Hz": d["lag"]["f"]}
        out["bias"] = {"IA_A": d["ia"]}
        out["eccii"] = _device_rows(eccii.SIZING)
    else:
        from .blocks import sh
        r = sh.size_sh(spec)
        out["sh"] = [{"parameter": k, "value": float(v) if isinstance(v, (int, float)) else v}
                     for k, v in r["sz"].items()]
        out["derivation"] = {k: float(v) if isinstance(v, (int, float)) else v for k, v in r["why"].items()}
        out.update({k: h[k] for k in ("ktc_noise_uV", "ron_max_ohm", "ron_design_ohm", "sfdr_budget_db")})
    return out


def _biquad_fields(d: dict) -> dict:
    R, C, rg, cg = _elements_table(d["elements"])
    ia = float(d["ia"])
    return {"R_ohm": R, "C_F": C, "rppd": rg, "cmim": cg,
            "bias": {"IA_A": ia, "IB_A": {k: ia * float(k) for k in ("0.5", "1", "2")}}}


def _md(d: dict, outdir: Path | None = None) -> str:
    lines = [f"# Sizing of `{d['spec']}` ({d['kind']})", "",
             f"- stage: {d['stage']}", f"- status: **{d['status']}**"]
    if d.get("table"):
        lines.append(f"- spec table: {d['table']}")
    lines.append("")
    if d.get("failing"):
        lines += ["## Failing rows", ""] + [f"- {r}" for r in d["failing"]] + [""]

    def elems(x):
        out = ["| element | value | drawn geometry |", "|---|---|---|"]
        for n, v in x["R_ohm"].items():
            g = x["rppd"][n]
            out.append(f"| {n} | {fmt(v, 'Ohm')} | rppd w={g['w_um']:g}u l={g['l_um']:g}u |")
        for n, v in x["C_F"].items():
            g = x["cmim"][n]
            out.append(f"| {n} | {fmt(v, 'F')} | cap_cmim w={g['w_um']:g}u l={g['l_um']:g}u |")
        return out

    if "R_ohm" in d:
        lines += ["## Elements (as the netlist holds them)", ""] + elems(d) + [""]
        if "k" in d:
            lines += ["| conveyor gain | value |", "|---|---|"] + [f"| {k} | {v:g} |" for k, v in d["k"].items()] + [""]
    for s in d.get("sections", []):
        fz = f", fz {fmt(s['fz_Hz'], 'Hz')}" if s.get("fz_Hz") else ""
        lines += [f"## Section {s['section']} ({s['response']}: fp {fmt(s['fp_Hz'], 'Hz')}, "
                  f"Qp {s['qp']:g}{fz})", ""] + elems(s) + [""]
    if d.get("lag"):
        lines += [f"## Inter-section lag (pole {fmt(d['lag']['f_Hz'], 'Hz')})", ""] + elems(d["lag"]) + [""]
    if "bias" in d:
        b = d["bias"]
        lines += ["## Bias", "", f"- IA = {fmt(b['IA_A'], 'A')} per conveyor"]
        if "IB_A" in b:
            lines += [f"- IB = {fmt(v, 'A')} for k = {k}" for k, v in b["IB_A"].items()]
        lines.append("")
    if "refined" in d:
        r = d["refined"]
        lines += ["## Refinement", "", "| figure | value |", "|---|---|"]
        lines += [f"| {k} | {v:.5g} |" if isinstance(v, float) else f"| {k} | {v} |" for k, v in r.items()]
        lines.append("")
    if d.get("gain_over_first_cut"):
        lines += ["## Gain over the first cut", ""] + [f"- {x}" for x in d["gain_over_first_cut"]] + [""]
    if d.get("acceptance"):
        lines += ["## Acceptance (full spec table of the sized block)", ""] + [f"- {a}" for a in d["acceptance"]] + [""]
    if d.get("eccii"):
        lines += ["## ECCII device sizes (each conveyor)", "", "| device | w (um) | l (um) | ng | m |",
                  "|---|---|---|---|---|"]
        lines += [f"| {r['device']} | {r.get('w', '')} | {r.get('l', '')} | {r.get('ng', '')} | {r.get('m', '')} |"
                  for r in d["eccii"]]
        lines.append("")
    if d.get("sh"):
        lines += ["## S/H device sizes", "", "| parameter | value |", "|---|---|"]
        lines += [f"| {r['parameter']} | {r['value']:.4g} |" if isinstance(r["value"], float)
                  else f"| {r['parameter']} | {r['value']} |" for r in d["sh"]]
        lines.append("")
        lines += ["## Derivation", "", "| figure | value |", "|---|---|"]
        lines += [f"| {k} | {v:.4g} |" if isinstance(v, float) else f"| {k} | {v} |"
                  for k, v in d["derivation"].items()]
        lines.append("")
    for k in ("H", "ktc_noise_uV", "ron_max_ohm", "sfdr_budget_db"):
        if k in d:
            lines.append(f"- {k}: {d[k]:.4g}")
    if outdir is not None and (outdir / "bode.png").exists():
        lines += ["", "![Bode over the corners](bode.png)"]
    return "\n".join(lines) + "\n"


MAX_CHECKS = 3     # refinement candidates held to the full spec table, best first


class _Out:
    def __init__(self, spec):
        self.dir = active.reports_base() / spec.name
        self.dir.mkdir(parents=True, exist_ok=True)
        self.yml, self.md = self.dir / "sizing.yaml", self.dir / "sizing.md"

    def write(self, d: dict) -> None:
        """Both files replaced whole (a reader never sees half a sizing)."""
        from .check import write_atomic
        write_atomic(self.yml, yaml.safe_dump(_plain(d), sort_keys=False))
        write_atomic(self.md, _md(d, self.dir))


def _netlist(spec, outdir: Path) -> None:
    """The rendered block netlist (fixed sizes) beside the sizing."""
    try:
        if spec.kind == "biquad":
            from .blocks import biquad
            d = biquad.design(spec)
            e, b = biquad.write_libs(d, "size" + active.build_tag(), fixed=True)
            (outdir / "biquad.spice").write_text(
                f"* EVAS: section sized for {spec.name} (biquad subckt), conveyors below\n"
                + b.read_text() + "\n" + e.read_text())
        elif spec.kind == "sh":
            from .blocks import sh
            txt = sh.render_subckt(sh.size_sh(spec)["sz"])
            (outdir / "sh.spice").write_text(f"* EVAS: S/H sized for {spec.name}\n" + txt)
        elif spec.kind == "cascade":
            from .blocks import video4
            d = video4.design(spec)
            libs = video4.write_libs(d, "size" + active.build_tag())
            (outdir / "cascade.spice").write_text(
                f"* EVAS: cascade sized for {spec.name} (section lengths are bench parameters)\n"
                + "\n".join(p.read_text() for p in libs[1:]))
    except Exception as e:          # noqa: BLE001 - a missing netlist is said, not hidden
        (outdir / "NETLIST_FAILED.txt").write_text(f"{type(e).__name__}: {e}\n")


def _datasheet(spec, outdir: Path) -> None:
    """reports/<spec>/datasheet.md from the spec's own table and figures (a user's spec)."""
    if active.user_spec() is None:
        return
    from . import views
    block = active.block_of(spec)
    views.datasheet(block, table=outdir / "spec_table.csv", out=outdir / "datasheet.md",
                    figdir=outdir, title=f"{block} sized for {spec.name}")


def _accept(spec, d: dict, i: int, n: int) -> tuple[str, list[dict]]:
    """Run the block's full short-form table for the sizing just written and return its
    count line ("P pass, F fail ...", each row by its own status) and every row that does
    not pass, each with `_held`: the specs/gaps.yaml entry that names
    it (for a user's spec only entries marked `specs: all`), else None. A held row fails
    the sizing all the same; the list only says it is known."""
    from . import check
    block = active.block_of(spec)
    t0 = time.time()
    print(f"candidate {i}/{n} ({d['stage']}): full spec table of {block} ...", flush=True)
    rows, _ = check.run_block(block, "short")
    path = check.write(rows, [block])
    bad = check.failures(rows)
    for r in bad:
        print(f"FAIL {r['parameter']} @{r['corner']}: {r['measured']} (limit {r['limit']}, brief {r['brief']})"
              + (f" -- {r['_note']}" if r.get("_note") else "") + gapslist.held_mark(r["_held"]), flush=True)
    nheld = sum(r["_held"] is not None for r in bad)
    counts = (f"{len(rows) - len(bad)} pass, {len(bad)} fail"
              + (f" ({nheld} of them in specs/gaps.yaml)" if nheld else ""))
    print(f"candidate {i}/{n}: {counts} in {time.time() - t0:.0f} s -> {path}", flush=True)
    return counts, bad


def _circuit_figures(bad: list[dict]) -> bool:
    """Every failing row stands in specs/gaps.yaml as a figure of EVAS's circuit for every
    spec (`specs: all`): no other candidate of the same circuit passes the whole table."""
    return bool(bad) and all(r["_held"] is not None and r["_held"].specs == "all" for r in bad)


def size(spec, spec_path: str, refine: bool = True, accept: bool = True,
         held_by_gaps: bool = False) -> int:
    """First cut, refinement (biquad: pymoo over batched ngspice), then the full spec table
    of the sized block as the acceptance test. Candidates are tried best first, up to
    MAX_CHECKS, the first cut last; the first whose every row passes is the sizing
    (`accepted`, exit 0). When none does, the sizing is `failed` (exit 1) and lists every
    row of its table that does not pass: the first candidate whose failing rows all stand
    in specs/gaps.yaml as figures of EVAS's circuit (`specs: all`: the rest would fail them
    too, so they are not run), else the last one tried. `held_by_gaps` (CI's steps) turns
    only the exit code to 0, and only when every failing row stands in the gaps list, as
    `evas check` judges the worked examples; the sizing stays `failed`."""
    out = _Out(spec)
    d = first_cut(spec)
    if out.yml.exists():
        out.yml.unlink()      # refine from the first cut, never from an earlier refinement
    if not accept:
        d["status"] = "first cut only (not checked: run without --first-cut to accept it)"
        out.write(d)
        _netlist(spec, out.dir)
        print(f"sizing written to {out.yml} and {out.md}")
        return 0
    tries = [d]
    ref = {}
    if spec.kind == "biquad" and not refine:
        d["stage"] = "first cut (refinement not run: --no-refine)"
    elif spec.kind == "biquad":
        from . import optimize
        ref = optimize.refine(spec, d)
        ranked = ref.pop("ranked", [])
        tries = [optimize.apply(d, c) for c in ranked[:MAX_CHECKS - 1]] + [dict(d, stage="first_cut")]
    else:
        d["stage"] = ("first cut (the simulation refinement is built for the biquad; this kind is "
                      "sized from its hand equations and accepted on its full table)")
    log: list[str] = []
    for i, cand in enumerate(tries, 1):
        cand = dict(cand, status="checking", acceptance=list(log))
        if ref.get("pareto"):
            cand["pareto"] = ref["pareto"]
        out.write(cand)                       # biquad.design() reads the refinement from it
        if spec.kind == "biquad":
            from .blocks import biquad
            cand.update(_biquad_fields(biquad.design(spec)))
            out.write(cand)
        cand["table"], bad = _accept(spec, cand, i, len(tries))
        if "refined" in cand:
            cand["gain_over_first_cut"] = _gain(cand, ref.get("first_cut_estimate", {}))
        if not bad:
            cand["status"] = "accepted"
            cand["acceptance"] = log + [f"candidate {i}: every row of the table passes"]
            if "refined" not in cand and len(tries) > 1:
                cand["gain_over_first_cut"] = ["none: every refined candidate failed a row the loop "
                                               "does not score (see acceptance); the first cut is the sizing"]
            out.write(cand)
            _netlist(spec, out.dir)
            _datasheet(spec, out.dir)
            print(f"sizing accepted: {out.yml}")
            return 0
        log.append(f"candidate {i} ({_cand_text(cand)}): {cand['table']}: " + ", ".join(
            f"{r['parameter']}@{r['corner']} {r['measured']} vs {r['limit']}" for r in bad))
        last_bad, last = bad, cand
        if _circuit_figures(bad) and i < len(tries):
            rest = f"candidate {len(tries)}" if i + 1 == len(tries) else f"candidates {i + 1}..{len(tries)}"
            log.append(f"{rest} not held to the table: every row candidate {i} "
                       "fails stands in specs/gaps.yaml as a figure of EVAS's circuit for every spec "
                       "(`specs: all`), so no other candidate of this circuit passes the whole table; "
                       f"candidate {i} is the sizing written")
            break
    last["status"] = "failed"
    last["acceptance"] = log
    last["failing"] = [f"{r['parameter']} @{r['corner']}: {r['measured']} (limit {r['limit']})"
                       + (f" -- {r['_note']}" if r.get("_note") else "") + gapslist.held_mark(r["_held"])
                       for r in last_bad]
    out.write(last)
    _netlist(spec, out.dir)
    _datasheet(spec, out.dir)
    nheld = sum(r["_held"] is not None for r in last_bad)
    print(f"sizing FAILED: {len(last_bad)} rows of its table fail ({nheld} of them in specs/gaps.yaml); "
          f"{out.yml} is marked failed with every failing row", flush=True)
    if held_by_gaps and nheld == len(last_bad):
        print("--held-by-gaps: every failing row stands in specs/gaps.yaml (printed in full by make "
              "test), so this step passes; the sizing stays failed")
        return 0
    return 1


def _gain(cand: dict, first: dict) -> list[str]:
    """What the refinement gained over the first cut, both as the loop measured them
    (same corners, same small MC): supply current at tt, area estimate, worst margin."""
    r = cand.get("refined", {})
    out = []
    for key, what, unit, fmt_ in (("supply_current_uA", "supply current at tt", "uA", "{:.1f}"),
                                  ("area_mm2", "area estimate", "mm2", "{:.4f}"),
                                  ("worst_margin_pct", "worst constraint margin", "%", "{:+.1f}"),
                                  ("yield_small_mc_pct", "small-MC yield", "%", "{:.0f}")):
        if key in r and key in first:
            a, b = first[key], r[key]
            out.append(f"{what}: first cut {fmt_.format(a)} {unit} -> refined {fmt_.format(b)} {unit}")
    if "supply_current_uA" in r and "supply_current_uA" in first and r["supply_current_uA"] >= first["supply_current_uA"]:
        out.append("the refinement did not lower the current: the first cut is at the loop's optimum "
                   "within its bounds (IA 0.6-1.5x, R and C 0.6-1.6x) or the cheaper candidates "
                   "fail a constraint")
    return out


def _cand_text(c: dict) -> str:
    r = c.get("refined")
    return "first cut" if not r else f"IA {r['ia'] * 1e6:.2f} uA, R x{r['r_scale']:.4f}, C x{r['c_scale']:.4f}"


def _plain(x):
    if isinstance(x, dict):
        return {str(k): _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    if isinstance(x, float) and math.isinf(x):
        return "open"
    if hasattr(x, "item") and not isinstance(x, (str, bytes)):
        try:
            return x.item()
        except (TypeError, ValueError):
            pass
    return x
