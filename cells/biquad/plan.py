"""Placement plan and LVS schematic of the biquad section, from the netlist EVAS renders.

Pure Python (no KLayout): run with the project venv. It
  1. renders build/lib/<tag>/eccii.lib and biquad.lib with evas.blocks.biquad.write_libs
     (fixed numeric sizes), so the layout follows whatever the ECCII designer changed;
  2. parses the X lines (device, nets, model, w, l, ng, m);
  3. finds the matched groups of each ECCII (current mirrors: same model, L, gate and
     supply source; differential pairs / translinear sets: same model, L and
     non-supply source) and cuts them into equal units in a common-centroid pattern
     with dummies;
  4. packs units into rows (NMOS and PMOS rows, each later drawn in its own guard ring);
  5. writes the plan (JSON, read by cells/biquad/layout.py under klayout -zz) and, beside
     it, the CDL it was made from (biquad.cdl, biquad_top.cdl) including the dummies and
     the MIM split. The worked section's LVS schematic is the committed
     cells/biquad/biquad.cdl: a draw never rewrites it (`make views` copies a plan's CDL
     there), so a netlist that differs from the drawing fails LVS.

CLI:  .venv/bin/python cells/biquad/plan.py --json build/signoff/biquad/plan.json
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from functools import reduce
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from evas.layout.cc import cc_pattern  # noqa: E402

SUPPLIES = ("vdd", "vss")
ROW_WMAX = 100.0          # µm, widest device row
GAP = 0.8                 # µm, Activ-to-Activ gap between units in a row
MIM_AMAX = 5600.0         # µm², MIM.g is 5625
TAG = "layout_biquad"


def _num(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    v = float(m.group(1))
    suf = m.group(2).lower()
    return v * {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6, "p": 1e-6}.get(suf, 1.0)


def parse_lib(text: str) -> dict:
    """{subckt: {ports: [...], devs: [{name, nets, model, w, l, ng, m}]}} (w, l in µm)."""
    out, cur = {}, None
    for ln in text.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            cur = {"ports": t[2:], "devs": []}
            out[t[1]] = cur
        elif k.startswith(".ends"):
            cur = None
        elif cur is not None and k.startswith("x"):
            pos = [x for x in t[1:] if "=" not in x]
            par = dict(x.split("=", 1) for x in t[1:] if "=" in x)
            model = pos[-1]
            d = {"name": t[0][1:], "nets": pos[:-1], "model": model}
            for p in ("w", "l"):
                if p in par:
                    d[p] = _num(par[p])
            d["ng"] = int(par.get("ng", 1))
            d["m"] = int(par.get("m", 1))
            if "b" in par:
                d["b"] = par["b"]
            if model == "rppd":            # drawn length on the 10 nm grid of the PCell
                d["l"] = round(d["l"], 2)
            cur["devs"].append(d)
    return out


def render(tag: str = TAG) -> tuple[Path, Path]:
    from evas.blocks import biquad
    d = biquad.design()
    return biquad.write_libs(d, tag, fixed=True)


def is_mos(d):
    return d["model"].startswith("sg13_") and "mos" in d["model"]


def kind(d):
    return "pmos" if "pmos" in d["model"] else "nmos"


def groups_of(devs: list[dict]) -> list[list[dict]]:
    """Matched groups: mirrors (model, L, gate, supply source) and pairs (model, L,
    non-supply source); at least two devices."""
    by = {}
    for d in devs:
        if not is_mos(d):
            continue
        dn, g, s, b = d["nets"]
        key = (d["model"], d["l"], s, g) if s in SUPPLIES else (d["model"], d["l"], s)
        by.setdefault(key, []).append(d)
    return [v for v in by.values() if len(v) >= 2]


LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"


def unitize(group: list[dict]) -> tuple[dict, float, int, list[str]] | None:
    """Cut a group into equal units: (counts per letter, unit w, unit ng, letters)."""
    wf = {round(d["w"] / d["ng"], 6) for d in group}
    if len(wf) != 1:
        return None
    wf = wf.pop()
    F = [d["ng"] * d["m"] for d in group]
    u = reduce(math.gcd, F)
    counts = [f // u for f in F]
    if sum(c % 2 for c in counts) > 1:
        if u % 2 == 0:
            u //= 2
            counts = [f // u for f in F]
        elif u == 1 and wf / 2 >= 0.3:        # split each finger in two (same total W)
            return ({LETTERS[i]: 2 * f for i, f in enumerate(F)}, wf / 2, 1,
                    [LETTERS[i] for i in range(len(group))])
        else:
            return None
    letters = [LETTERS[i] for i in range(len(group))]
    return dict(zip(letters, counts)), wf * u, u, letters


def unit_width(w_unit: float, l: float, ng: int) -> float:
    """Approximate Activ width of an SG13 MOS PCell (µm) for row packing."""
    return 2 * 0.30 + ng * l + (ng - 1) * 0.38 + 0.08


def plan_cell(name: str, sub: dict) -> dict:
    """Rows of units for one ECCII subckt."""
    devs = sub["devs"]
    groups = groups_of(devs)
    grouped = set()
    blocks = []             # each block: list of units, plus meta
    gi = 0
    for grp in groups:
        cut = unitize(grp)
        if cut is None:
            continue
        counts, wu, ngu, letters = cut
        gi += 1
        gname = "g" + "_".join(d["name"] for d in grp)
        k = kind(grp[0])
        bulk = "vdd" if k == "pmos" else "vss"
        total = sum(counts.values())
        est = total * (unit_width(wu, grp[0]["l"], ngu) + GAP)
        rows = 2 if est > ROW_WMAX and all(c % 2 == 0 for c in counts.values()) else 1
        if rows == 2:
            # two rows, point-symmetric: row 1 is row 0 reversed, so every device's
            # centroid is the array centre whatever its (even) count
            from evas.layout.cc import _interleave
            s = _interleave({k: c // 2 for k, c in counts.items()})
            pats = ["D" + s + "D", "D" + s[::-1] + "D"]
        else:
            pats = cc_pattern(counts, rows=1)
        dev_of = dict(zip(letters, grp))
        for r, pat in enumerate(pats):
            units = []
            for ch in pat:
                if ch == "D":
                    nets = [bulk, bulk, bulk]
                    units.append(dict(model=grp[0]["model"], w=round(wu / ngu, 4), l=grp[0]["l"], ng=1, nets=nets,
                                      group=gname, role="D", dev="dummy"))
                else:
                    d = dev_of[ch]
                    units.append(dict(model=d["model"], w=wu, l=d["l"], ng=ngu, nets=d["nets"][:3],
                                      group=gname, role=ch, dev=d["name"]))
            blocks.append(dict(kind=k, units=units, solo=rows == 2, group=gname,
                               pattern=pats, devices={ch: dev_of[ch]["name"] for ch in letters}))
        grouped.update(d["name"] for d in grp)
    for d in devs:
        if not is_mos(d) or d["name"] in grouped:
            continue
        u = dict(model=d["model"], w=d["w"] * d["m"], l=d["l"], ng=d["ng"] * d["m"], nets=d["nets"][:3],
                 group=None, role=None, dev=d["name"])
        blocks.append(dict(kind=kind(d), units=[u], solo=False, group=None))
    caps = [d for d in devs if d["model"] == "cap_cmim"]
    return dict(name=name, ports=sub["ports"], rows=pack_rows(blocks, ROW_WMAX), caps=caps)


def pack_rows(blocks: list, wmax: float) -> list:
    """Blocks into rows, NMOS rows then PMOS rows: solo blocks alone (kept together per
    group), the others first-fit, widest unit first, rows at most wmax wide."""
    rows = []
    for k in ("nmos", "pmos"):
        kb = [b for b in blocks if b["kind"] == k]
        for b in [b for b in kb if b["solo"]]:
            rows.append(dict(kind=k, blocks=[b]))
        rest = sorted([b for b in kb if not b["solo"]],
                      key=lambda b: -max(u["w"] / u["ng"] for u in b["units"]))
        open_rows = []
        for b in rest:
            bw = sum(unit_width(u["w"], u["l"], u["ng"]) + GAP for u in b["units"])
            cur = next((r for r in open_rows if r["width"] + bw <= wmax), None)
            if cur is None:
                cur = dict(kind=k, blocks=[], width=0.0)
                open_rows.append(cur)
                rows.append(cur)
            cur["blocks"].append(b)
            cur["width"] += bw
    return rows


def split_cap(d: dict) -> list[dict]:
    """A MIM above MIM.g (max area) drawn as n equal parallel plates along l."""
    n = max(1, math.ceil(d["w"] * d["l"] / MIM_AMAX))
    return [dict(d, w=round(d["w"], 2), l=round(d["l"] / n, 2), name=f"{d['name']}_{i}" if n > 1 else d["name"]) for i in range(n)]


def dummies_of(cell: dict) -> dict:
    """(model, w, l) -> number of dummy units."""
    out = {}
    for r in cell["rows"]:
        for b in r["blocks"]:
            for u in b["units"]:
                if u["role"] == "D":
                    k = (u["model"], u["w"], u["l"])
                    out[k] = out.get(k, 0) + 1
    return out


def _f(x):
    return f"{x:.6g}u"


def probe_ports(bq: dict) -> list[str]:
    """Section pins followed by every other net of the section (probe pins)."""
    out = list(bq["ports"])
    for d in bq["devs"]:
        for n in d["nets"]:
            if n not in out:
                out.append(n)
    return out


def _write_whole(path: Path, text: str) -> Path:
    """Write a schematic whole or not at all: plans drawn side by side all write the
    same text, and an LVS beside them reads it; an unchanged file is left alone."""
    if not path.exists() or path.read_text() != text:
        tmp = path.with_name(f".{path.name}.{os.getpid()}")
        tmp.write_text(text)
        os.replace(tmp, path)
    return path


def write_cdl(lib: dict, plans: dict, path: Path) -> Path:
    lines = ["* EVAS biquad section: schematic netlist for LVS, generated by cells/biquad/plan.py",
             "* from the netlist rendered by evas.blocks.biquad.write_libs (fixed sizes).",
             "* Dummy units drawn at the ends of each common-centroid row are listed as MDUM*",
             "* (all terminals on the bulk net); MIM capacitors above MIM.g (5625 um2) are",
             "* drawn as parallel plates of equal w and split l."]
    for name in ("eccii_p", "eccii_n"):
        sub = lib[name]
        lines.append(f".SUBCKT {name} {' '.join(sub['ports'])}")
        lines.append("*.PININFO " + " ".join(f"{p}:B" for p in sub["ports"]))
        for d in sub["devs"]:
            if is_mos(d):
                dn, g, s, b = d["nets"]
                lines.append(f"M{d['name']} {dn} {g} {s} {b} {d['model']} w={_f(d['w'])} l={_f(d['l'])} "
                             f"ng={d['ng']} m={d['m']}")
            elif d["model"] == "cap_cmim":
                for c in split_cap(d):
                    lines.append(f"C{c['name']} {c['nets'][0]} {c['nets'][1]} cap_cmim w={_f(c['w'])} l={_f(c['l'])} m=1")
        for i, ((model, w, l), n) in enumerate(sorted(dummies_of(plans[name]).items())):
            b = "vdd" if "pmos" in model else "vss"
            lines.append(f"MDUM{i} {b} {b} {b} {b} {model} w={_f(w)} l={_f(l)} ng=1 m={n}")
        lines.append(".ENDS")
    bq = lib["biquad"]
    ports = probe_ports(bq)
    lines.append("* Ports: the section pins, then its internal nodes (n1..n3, x2..x8), which the")
    lines.append("* layout labels as probe pins so extracted netlists name them like the schematic.")
    lines.append(f".SUBCKT biquad {' '.join(ports)}")
    lines.append("*.PININFO " + " ".join(f"{p}:B" for p in ports))
    for d in bq["devs"]:
        if d["model"] in ("eccii_p", "eccii_n"):
            lines.append(f"X{d['name']} {' '.join(d['nets'])} {d['model']}")
        elif d["model"] == "rppd":
            a, bn, sub = d["nets"]
            lines.append(f"R{d['name']} {a} {bn} {sub} rppd w={_f(d['w'])} l={_f(d['l'])} b=0 m=1")
        elif d["model"] == "cap_cmim":
            for c in split_cap(d):
                lines.append(f"C{c['name']} {c['nets'][0]} {c['nets'][1]} cap_cmim w={_f(c['w'])} l={_f(c['l'])} m=1")
    lines.append(".ENDS")
    return _write_whole(path, "\n".join(lines) + "\n")


def default_cdl(json_path: Path) -> Path:
    """Where the plan writes the netlist it was made from: beside its plan.json for the
    worked section (the LVS schematic is the committed cells/biquad/biquad.cdl, which a
    draw never rewrites: `make views` copies a plan's netlist there), the build folder for
    a user's sized section (EVAS_SPEC), whose LVS reads the plan's own."""
    from evas import active
    from evas.blocks import biquad
    if active.user_spec() is None:
        return Path(json_path).parent / "biquad.cdl"
    return biquad.cdl_path()


def make(json_path: Path, cdl_path: Path | None = None, tag: str = TAG) -> dict:
    from evas import active
    json_path = Path(json_path)
    json_path.parent.mkdir(parents=True, exist_ok=True)
    cdl_path = cdl_path or default_cdl(json_path)
    Path(cdl_path).parent.mkdir(parents=True, exist_ok=True)
    # the libraries in a folder of this process's own (the plan names them): layouts drawn
    # side by side (`make faults` plants its four layout faults two or four at a time) each
    # render them, and in one shared folder a plan met another's half-written bias.lib
    # (KeyError 'biasgen' at 88e3af5) or its top.lib with the buffer still in
    e, b, bl, tl = render_all(f"{tag}{active.build_tag()}_{os.getpid()}")
    lib = parse_lib(e.read_text())
    for f in (b, bl, tl):
        lib.update(parse_lib(f.read_text()))
    plans = {n: plan_cell(n, lib[n]) for n in ("eccii_p", "eccii_n")}
    write_cdl(lib, plans, Path(cdl_path))
    bq = lib["biquad"]
    top = dict(ports=bq["ports"], probes=[n for n in probe_ports(bq) if n not in bq["ports"]], insts=[d for d in bq["devs"] if d["model"].startswith("eccii")],
               res=[d for d in bq["devs"] if d["model"] == "rppd"],
               caps=[c for d in bq["devs"] if d["model"] == "cap_cmim" for c in split_cap(d)])
    for p in plans.values():
        p["caps"] = [c for d in p["caps"] for c in split_cap(d)]
    blk = {"biasgen": plan_bias("biasgen", lib["biasgen"]), "idac": plan_idac(lib["idac"])}
    # the block's own devices (the buffer-bias diode XVB): drawn as a small cell that the
    # generator flattens into biquad_top
    tmos = [d for d in lib["biquad_top"]["devs"] if is_mos(d)]
    loose = {}
    for d in tmos:
        ports = []
        for n in d["nets"][:3]:
            if n not in ports:
                ports.append(n)
        loose[d["name"]] = plan_bias("loose_" + d["name"], {"ports": ports, "devs": [d]})
    top_cdl = Path(cdl_path).with_name("biquad_top.cdl")
    write_top_cdl(lib, blk, Path(cdl_path), top_cdl)
    for n in blk:
        write_cell_cdl(lib, blk, n, json_path.parent / f"{n}.cdl")
    bt = lib["biquad_top"]
    block = dict(ports=bt["ports"], insts=[d for d in bt["devs"] if not is_mos(d)],
                 mos=[d for d in bt["devs"] if is_mos(d)], cdl=str(top_cdl))
    block["loose"] = loose
    out = dict(cells=plans, top=top, libs=[str(e), str(b), str(bl), str(tl)], block_cells=blk, block=block)
    json_path.write_text(json.dumps(out, indent=1))
    return out


# ---------------------------------------------------------------------- block (biquad_top)
# The bias tree (biasgen) is planned like a conveyor (matched groups cut into units), with
# long groups folded into several point-symmetric rows; each idac is a tile array: one
# column per unit pair (PMOS source unit under its cascode unit), binary weights as unit
# counts, rows interleaved symmetrically about the array centre, dummy source units at
# every row end and a dummy row at the top and bottom; the bit switches in two rows below.
TOP_ROW_WMAX = 160.0      # µm, widest row of the bias tree
UNIT_WMAX = 24.0          # µm, widest unit of a folded group (fingers per unit capped)
DAC_COLS = 16             # unit columns per DAC row (plus a dummy at each end)


def render_all(tag: str = TAG):
    """eccii, core, bias and top libraries of the worked design. The top is the block
    WITHOUT its common-mode buffer (vcmbuf is not drawn yet: the drawn block has the
    buffer's bias leg into a diode, XVB, and takes vcm as a pin), so LVS compares like
    with like; the checker's block has the buffer (cells/biquad/README.md)."""
    from pathlib import Path as _P
    from evas.blocks import biquad, biquad_bias
    d = biquad.design()
    libs = biquad.write_all_libs(d, tag, fixed=True)
    top = biquad_bias.write_top_libs(d, _P(libs[0]).parent, vcm_buffer=False)[1]
    return libs[:3] + (top,)


def _fold(counts: dict, ncols: int) -> list[str]:
    """A group of units as rows (+ a dummy at each end): the symmetric 1-D pattern padded
    with dummies in its middle to whole rows and cut into rows; unit j and unit n-1-j sit
    point-symmetric about the array centre (an odd total takes odd rows and columns so its
    middle unit is the centre slot)."""
    from evas.layout.cc import row_pattern
    s = row_pattern(counts)
    n = len(s)
    nrows = math.ceil(n / ncols)
    if n % 2 and nrows % 2 == 0:
        nrows += 1
    cols = math.ceil(n / nrows)
    if n % 2 and cols % 2 == 0:
        cols += 1
    if (nrows * cols - n) % 2:
        cols += 1
    pad = nrows * cols - n
    h = n // 2
    s = s[:h] + "D" * (pad // 2) + s[h:n - h] + "D" * (pad // 2) + s[n - h:]
    assert len(s) == nrows * cols and s == s[::-1]
    return ["D" + s[r * cols:(r + 1) * cols] + "D" for r in range(nrows)]


def unitize_capped(group: list[dict], wmax: float = UNIT_WMAX):
    """unitize() with the unit's finger count capped so a unit is at most wmax wide."""
    cut = unitize(group)
    if cut is None:
        return None
    counts, wu, ngu, letters = cut
    l = group[0]["l"]
    wf = wu / ngu
    for k in range(ngu, 0, -1):
        if ngu % k or unit_width(wf * k, l, k) > wmax:
            continue
        f = ngu // k
        c2 = {a: c * f for a, c in counts.items()}
        if sum(c % 2 for c in c2.values()) <= 1:
            return c2, wf * k, k, letters
    return cut


def plan_bias(name: str, sub: dict) -> dict:
    """Rows of units for the bias tree: as plan_cell, with long groups folded into
    point-symmetric rows of at most TOP_ROW_WMAX."""
    devs = sub["devs"]
    blocks, grouped = [], set()
    for grp in groups_of(devs):
        cut = unitize_capped(grp)
        if cut is None:
            continue
        counts, wu, ngu, letters = cut
        gname = "g" + "_".join(d["name"] for d in grp)
        k = kind(grp[0])
        bulk = "vdd" if k == "pmos" else "vss"
        uw = unit_width(wu, grp[0]["l"], ngu) + GAP
        ncols = max(2, int(TOP_ROW_WMAX // uw) - 2)
        total = sum(counts.values())
        pats = _fold(counts, ncols) if total > ncols else cc_pattern(counts, rows=1)
        dev_of = dict(zip(letters, grp))
        for pat in pats:
            units = []
            for ch in pat:
                if ch == "D":
                    units.append(dict(model=grp[0]["model"], w=round(wu / ngu, 4), l=grp[0]["l"], ng=1,
                                      nets=[bulk] * 3, group=gname, role="D", dev="dummy"))
                else:
                    d = dev_of[ch]
                    units.append(dict(model=d["model"], w=wu, l=d["l"], ng=ngu, nets=d["nets"][:3],
                                      group=gname, role=ch, dev=d["name"]))
            blocks.append(dict(kind=k, units=units, solo=True, group=gname, pattern=pats,
                               devices={ch: dev_of[ch]["name"] for ch in letters}))
        grouped.update(d["name"] for d in grp)
    for d in devs:
        if not is_mos(d) or d["name"] in grouped:
            continue
        # an ungrouped device of many fingers is drawn as units of at most UNIT_WMAX
        nf = d["ng"] * d["m"]
        wf = d["w"] / d["ng"]
        k = nf
        while k > 1 and (nf % k or unit_width(wf * k, d["l"], k) > UNIT_WMAX):
            k -= 1
        n = nf // k
        units = [dict(model=d["model"], w=round(wf * k, 4), l=d["l"], ng=k, nets=d["nets"][:3],
                      group=None, role=None, dev=d["name"]) for _ in range(n)]
        bw = sum(unit_width(u["w"], u["l"], u["ng"]) + GAP for u in units)
        per = max(1, int(len(units) * TOP_ROW_WMAX // bw)) if bw > TOP_ROW_WMAX else len(units)
        for i in range(0, len(units), per):
            blocks.append(dict(kind=kind(d), units=units[i:i + per], solo=bw > TOP_ROW_WMAX, group=None))
    return dict(name=name, ports=sub["ports"], rows=pack_rows(blocks, TOP_ROW_WMAX), caps=[])


def dac_pattern(nb: int, cols: int = DAC_COLS) -> list[list[int]]:
    """Rows of bit numbers (-1: dummy) of a binary DAC of nb bits in a cols-wide array:
    the big bits fill whole rows spread symmetrically about the middle, the rest share
    the two middle rows; every bit's units sit mirror- (or point-) symmetric."""
    from evas.layout.cc import _interleave
    total = 2 ** nb
    nrows = total // cols
    full = {b: 2 ** b // cols for b in range(nb) if 2 ** b >= 2 * cols}    # rows per big bit
    rest = [b for b in range(nb) if b not in full]
    pairs = {b: n // 2 for b, n in full.items()}
    assert sum(full.values()) == nrows - 2, (full, nrows)
    letters = {chr(ord("a") + i): b for i, b in enumerate(sorted(pairs))}
    seq = _interleave({k: pairs[b] for k, b in letters.items()})
    half = [[letters[ch]] * cols for ch in seq]            # outer .. inner
    # the two middle rows: each bit b of `rest` has 2^b units, half in each row (the odd
    # one of bit 0 in row A, a dummy in its place in row B)
    mid = [[], []]
    for b in sorted(rest, reverse=True):
        n = 2 ** b
        for r in (0, 1):
            mid[r] += [b] * (n // 2)
    mid[0] += [0] if 1 in [2 ** b for b in rest] else []
    mid[1] += [-1]
    # symmetric rows: centre slots get the odd units
    def sym(units):
        from collections import Counter
        c = Counter(units)
        odd = [k for k, v in c.items() if v % 2]
        halfs = []
        for k, v in sorted(c.items(), key=lambda kv: -kv[1]):
            halfs += [k] * (v // 2)
        # spread the half
        keys = {chr(ord("A") + i): k for i, k in enumerate(sorted(set(halfs), key=str))}
        inv = {v: k for k, v in keys.items()}
        hs = _interleave({inv[k]: halfs.count(k) for k in set(halfs)})
        h = [keys[ch] for ch in hs]
        return h + odd + h[::-1]
    rowA, rowB = sym(mid[0]), sym(mid[1])
    # point symmetry of the two odd centre slots: B is A's odd pair swapped
    body = half + [rowA, rowB[::-1]] + half[::-1]
    assert len(body) == nrows and all(len(r) == cols for r in body), [len(r) for r in body]
    return body


def plan_idac(sub: dict) -> dict:
    devs = {d["name"]: d for d in sub["devs"]}
    nb = sum(1 for n in devs if n.startswith("MS"))
    ms, mc = devs["MS0"], devs["MC0"]
    sw_n = [dict(model=devs[f"MWN{i}"]["model"], w=devs[f"MWN{i}"]["w"], l=devs[f"MWN{i}"]["l"], ng=1,
                 nets=devs[f"MWN{i}"]["nets"][:3], group=None, role=None, dev=f"MWN{i}") for i in range(nb)]
    sw_p = [dict(model=devs[f"MWP{i}"]["model"], w=devs[f"MWP{i}"]["w"], l=devs[f"MWP{i}"]["l"], ng=1,
                 nets=devs[f"MWP{i}"]["nets"][:3], group=None, role=None, dev=f"MWP{i}") for i in range(nb)]
    rows = [dict(kind="nmos", blocks=[dict(kind="nmos", units=sw_n, solo=False, group=None)]),
            dict(kind="pmos", blocks=[dict(kind="pmos", units=sw_p, solo=False, group=None)])]
    pat = dac_pattern(nb)
    arr = dict(pattern=pat, src=dict(model=ms["model"], w=ms["w"], l=ms["l"]),
               cas=dict(model=mc["model"], w=mc["w"], l=mc["l"]),
               s=[devs[f"MS{i}"]["nets"][0] for i in range(nb)],
               g=[devs[f"MC{i}"]["nets"][1] for i in range(nb)],
               out=mc["nets"][0], vbp=ms["nets"][1], vdd=ms["nets"][2],
               ndummy=2 * len(pat) + 2 * (len(pat[0]) + 2),
               nspare=sum(1 for r in pat for b in r if b < 0))
    return dict(name="idac", ports=sub["ports"], rows=rows, caps=[], array=arr)


def _subckt_lines(name: str, sub: dict, plan: dict | None) -> list[str]:
    lines = [f".SUBCKT {name} {' '.join(sub['ports'])}",
             "*.PININFO " + " ".join(f"{p}:B" for p in sub["ports"])]
    for d in sub["devs"]:
        if is_mos(d):
            dn, g, s, b = d["nets"]
            lines.append(f"M{d['name']} {dn} {g} {s} {b} {d['model']} w={_f(d['w'])} l={_f(d['l'])} "
                         f"ng={d['ng']} m={d['m']}")
        elif d["model"] in ("eccii_p", "eccii_n", "biasgen", "idac", "biquad"):
            lines.append(f"X{d['name']} {' '.join(d['nets'])} {d['model']}")
        else:
            raise ValueError(f"{name}: no CDL card for {d['model']}")
    if plan is not None:
        dm = dummies_of(plan)
        if plan.get("array"):
            a = plan["array"]
            k = (a["src"]["model"], a["src"]["w"], a["src"]["l"])
            dm[k] = dm.get(k, 0) + a["ndummy"]
        for i, ((model, w, l), n) in enumerate(sorted(dm.items())):
            b = "vdd" if "pmos" in model else "vss"
            lines.append(f"MDUM{i} {b} {b} {b} {b} {model} w={_f(w)} l={_f(l)} ng=1 m={n}")
        a = plan.get("array")
        if a and a["nspare"]:
            # the array's spare slot(s) inside a row: gate on the row's vbp bus, S/D on vdd
            s_ = a["src"]
            lines.append(f"MSPARE {a['vdd']} {a['vbp']} {a['vdd']} {a['vdd']} {s_['model']} w={_f(s_['w'])} "
                         f"l={_f(s_['l'])} ng=1 m={a['nspare']}")
    lines.append(".ENDS")
    return lines


def write_top_cdl(lib: dict, plans: dict, core_cdl: Path, path: Path) -> Path:
    """biquad_top.cdl: the core's CDL (conveyors, biquad with probe pins) + biasgen, idac,
    biquad_top (the core instance takes the section pins only: its probe pins stay open)."""
    lines = core_cdl.read_text().splitlines()
    lines += ["* bias tree and coded DACs (bias.subckt.j2); dummy units as MDUM*"]
    lines += _subckt_lines("biasgen", lib["biasgen"], plans["biasgen"])
    lines += _subckt_lines("idac", lib["idac"], plans["idac"])
    top = lib["biquad_top"]
    bq = lib["biquad"]
    probes = [n for n in probe_ports(bq) if n not in bq["ports"]]
    lines += [f".SUBCKT biquad_top {' '.join(top['ports'])}",
              "*.PININFO " + " ".join(f"{p}:B" for p in top["ports"])]
    for d in top["devs"]:
        if d["model"] == "biquad":
            nets = list(d["nets"]) + [f"core_{p}" for p in probes]
            lines.append(f"X{d['name']} {' '.join(nets)} biquad")
        elif is_mos(d):
            dn, g, s, b = d["nets"]
            lines.append(f"M{d['name']} {dn} {g} {s} {b} {d['model']} w={_f(d['w'])} l={_f(d['l'])} "
                         f"ng={d['ng']} m={d['m']}")
        else:
            lines.append(f"X{d['name']} {' '.join(d['nets'])} {d['model']}")
    lines.append(".ENDS")
    return _write_whole(path, "\n".join(lines) + "\n")


def write_cell_cdl(lib: dict, plans: dict, name: str, path: Path) -> Path:
    path.write_text("\n".join(["* EVAS " + name + " alone (cells/biquad/plan.py)"] +
                              _subckt_lines(name, lib[name], plans[name])) + "\n")
    return path


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--json", required=True)
    ap.add_argument("--cdl", default=None, help="default beside --json (the build folder with EVAS_SPEC)")
    a = ap.parse_args()
    p = make(Path(a.json), Path(a.cdl) if a.cdl else None)
    for n, c in p["cells"].items():
        print(n, "rows", len(c["rows"]), [(r["kind"], sum(len(b["units"]) for b in r["blocks"])) for r in c["rows"]])
