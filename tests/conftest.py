import os
import shutil

import pytest

# the kit comes from the machine (PDK_ROOT, as the Makefile passes it); without it every
# test that needs the kit would fail on a path, so the run stops here with one line
if not os.environ.get("PDK_ROOT"):
    raise pytest.UsageError("PDK_ROOT is not set: run the tests through `make test` or set it "
                            "to the folder that holds ihp-sg13g2")
os.environ["PDK"] = "ihp-sg13g2"

# Tools the tests need on PATH. A missing tool is a test FAILURE with this message, never
# a skip (tests/test_tools.py checks all of them at once).
TOOLS = {
    "ngspice": "ngspice 45 (every spice-marked test)",
    "openvaf": "OpenVAF (the Verilog-A view: cells/eccii/eccii.va -> build/va/eccii.osdi)",
    "xschem": "xschem (the schematic views netlisted against the templates)",
    "magic": "Magic (the LEF views)",
    "klayout": "KLayout (layout drawing, DRC, LVS, PEX)",
}

# Why a test can be deselected, by marker (printed in the summary of every run). `make
# test` deselects nothing: its summary reads `deselected: 0`.
DESELECT_REASONS = {
    "spice": "needs ngspice and the IHP kit",
}


def require(tool: str) -> str:
    """Path of a required tool, or a failed test naming what is missing."""
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"required tool '{tool}' is not on PATH: {TOOLS.get(tool, tool)} must be "
                    f"installed for this test (it is not skipped)", pytrace=False)
    return path


# ------------------------------------------------------------------ nothing is skipped
@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A skipped or xfailed test is reported as FAILED: nothing may be skipped or xfailed
    (missing tools fail through require())."""
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped:
        why = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        if hasattr(rep, "wasxfail"):
            why = f"xfail ({rep.wasxfail})"
            del rep.wasxfail
        rep.outcome = "failed"
        rep.longrepr = f"skipped or xfailed tests are not allowed in EVAS: {why}"
    elif rep.passed and hasattr(rep, "wasxfail"):      # xpass
        del rep.wasxfail
        rep.outcome = "failed"
        rep.longrepr = "xfail markers are not allowed in EVAS (this test passed under xfail)"


@pytest.hookimpl(hookwrapper=True)
def pytest_make_collect_report(collector):
    """A module that skips itself at import (pytest.skip(allow_module_level=True),
    importorskip) is a collection error, not a skip."""
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped:
        why = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"skipped modules are not allowed in EVAS: {why}"


# ------------------------------------------------------------------ deselection summary
_DESELECTED: dict[str, str] = {}       # nodeid -> reason


def _reason(item, config) -> str:
    expr = config.getoption("markexpr", "") or ""
    kexpr = config.getoption("keyword", "") or ""
    marks = [m.name for m in item.iter_markers()]
    for m in marks:
        if m in DESELECT_REASONS and m in expr:
            return f"marker '{m}': {DESELECT_REASONS[m]}"
    if expr:
        return f"-m '{expr}'"
    if kexpr:
        return f"-k '{kexpr}'"
    return "deselected by a plugin or option"


def pytest_deselected(items):
    for it in items:
        _DESELECTED[it.nodeid] = _reason(it, it.config)


def pytest_sessionfinish(session):
    # an xdist worker hands its list to the controller (pytest_testnodedown below)
    if hasattr(session.config, "workeroutput"):
        session.config.workeroutput["evas_deselected"] = dict(_DESELECTED)


class _XdistDeselected:
    @pytest.hookimpl
    def pytest_testnodedown(self, node, error):
        _DESELECTED.update(getattr(node, "workeroutput", {}).get("evas_deselected", {}))


def pytest_configure(config):
    if config.pluginmanager.hasplugin("xdist") and not hasattr(config, "workeroutput"):
        config.pluginmanager.register(_XdistDeselected(), "evas-xdist-deselected")


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    by: dict[str, int] = {}
    for why in _DESELECTED.values():
        by[why] = by.get(why, 0) + 1
    detail = "; ".join(f"{why}: {n}" for why, n in sorted(by.items()))
    terminalreporter.write_line(f"deselected: {len(_DESELECTED)}" + (f" ({detail})" if detail else ""))


def run_validate(tmp_path, capsys, data):
    """(exit code, stdout, stderr) of `evas validate` run in process on a spec dict written
    to tmp_path/spec.yaml; asserts that nothing else was written there."""
    import yaml
    from evas import cli
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(data))
    before = sorted(tmp_path.rglob("*"))
    try:
        cli.main(["validate", str(f)])
        code = 0
    except SystemExit as e:
        code = e.code
    assert sorted(tmp_path.rglob("*")) == before, "evas validate wrote a file"
    out = capsys.readouterr()
    return code, out.out, out.err


def fourier_text(mags, vector: str = "i(vzp)", f: float = 1e6, grid: int = 200,
                 phase_step: float = 0.0) -> str:
    """An ngspice `fourier` table as ngspice 45 prints it, of harmonic magnitudes `mags`
    (index 0 the DC term) at multiples of f, phase phase_step x the index: the input of
    the second benches' fourier readers (tests/test_pairs_*.py)."""
    import math
    rows = "\n".join(f" {i}       {i * f:<17g} {m:<17.11g} {phase_step * i:<17g} {m / mags[1]:<17.11g} 0"
                     for i, m in enumerate(mags))
    thd = 100 * math.sqrt(sum(m * m for m in mags[2:])) / mags[1]
    return (f"\nFourier analysis for {vector}:\n"
            f"  No. Harmonics: {len(mags)}, THD: {thd:.6g} %, Gridsize: {grid}, Interpolation Degree: 1\n\n"
            "Harmonic Frequency         Magnitude         Phase             Norm. Mag         Norm. Phase\n"
            "-------- ---------         ---------         -----             ---------         -----------\n"
            f"{rows}\n\n")


def pair_gate(block: str, frac: dict):
    """(tol, agrees, inside_outside) of a block's pairs (evas.pairs), its FRAC table:
    tol(param, row); agrees(param, row, second, corner); inside_outside(param, row, measure,
    corner): measure(truth) -> the value the method reads from synthetic data whose true
    figure is `truth` agrees with the row at row +- 0.9 tol and not at +- 1.1 tol."""
    from evas import pairs

    def tol(param, row):
        return pairs.tolerance(block, param, row, frac[param])

    def agrees(param, row, second, corner="tt"):
        return pairs.Pair(block, param, corner, row, second, tol(param, row)).agrees()

    def inside_outside(param, row, measure, corner="tt"):
        t = tol(param, row)
        for s in (1, -1):
            assert agrees(param, row, measure(row + s * 0.9 * t), corner), (param, s, "inside")
            assert not agrees(param, row, measure(row + s * 1.1 * t), corner), (param, s, "outside")
    return tol, agrees, inside_outside
