"""Cell LVS on gates just past their limits: one device width at netgen's width tolerance, and two
input labels swapped.  Each LVS run (signoff/lvs.py) has its own folder under the test's tmp_path.

How netgen compares a real-valued property (netgen base/netcmp.c, PropertyCheckMismatch(), the
PROP_DOUBLE case; the same in 1.5.215 and 1.5.223, and measured to hold in the 1.5.321 used here):
    pd = 2 * |v1 - v2| / (v1 + v2)      error if and only if  pd > tol   (strict: pd == tol passes)
so the difference is taken relative to the MEAN of the layout and CDL values, not to either one.
tol is the `property ... tolerance {w 0.01}` of the kit setup, which PropertyTolerance() (netgen.c)
stores unchanged.  Widths are compared after netgen's parallel merging ('parallel enable', '{w add}',
'{l critical}' in the kit setup): parallel devices with the same l merge into one record with M summed;
when the two sides end up with different M, w is multiplied by M (total width) before the compare, and
with equal counts the fingers are compared one by one.  ob_inv_1 has one finger per device, so the
compare below is device against device.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO, signoff
from obtrace import kit, rules

ENV = dict(os.environ, OMP_NUM_THREADS="1")
INV = REPO / "cells" / "ob_inv_1.cdl"
AOI = REPO / "tests" / "cases" / "ob_aoi21_case.cdl"
PROP_ERR = "Property errors were found."  # the line signoff/lvs.py (PROP_ERR) fails on


def _build(cdl: Path, out: Path) -> Path:
    r = subprocess.run([sys.executable, "-m", "obtrace.cli", "build", str(cdl), "--out", str(out)],
                       capture_output=True, text=True, env=ENV)
    assert r.returncode == 0, f"build of {cdl.name} failed:\n{r.stdout}{r.stderr}"
    return out / f"{cdl.stem}.gds"


def _lvs(cell, gds, cdl, run):
    return signoff("lvs.py", cell, "--gds", gds, "--cdl", cdl, "--run", run, env=ENV)


def kit_tolerance(model: str, prop: str) -> float:
    """The tolerance the kit netgen setup gives PROP of the device MODEL (one value for both circuits)."""
    setup = kit.netgen_setup()
    found = set()
    for block in re.split(r"^set devices \{\}", setup.read_text(), flags=re.M)[1:]:
        devices = {d for line in re.findall(r"^lappend devices\s+(.+)$", block, re.M) for d in line.split()}
        if model not in devices:
            continue
        for spec in re.findall(r"\btolerance((?:\s*\{\w+\s+[^{}\s]+\})+)", block):
            found |= {float(v) for k, v in re.findall(r"\{(\w+)\s+([^{}\s]+)\}", spec) if k == prop}
    assert len(found) == 1, f"{setup.name}: tolerance of {prop} for {model}: {sorted(found) or 'none'}"
    return found.pop()


def netgen_delta(layout: float, cdl: float) -> float:
    """netgen's measure of a property difference (module docstring); an error when above the tolerance."""
    return 2 * abs(layout - cdl) / (layout + cdl)


# The two other plausible readings of a 1 % tolerance; each case below is chosen so that at least one
# of them gives the opposite verdict to netgen's, so the cases pin netgen's rule down as well.
OTHER_RULES = {"|a-b| > tol*layout": lambda lay, sch, tol: abs(lay - sch) > tol * lay,
               "|a-b| > tol*CDL": lambda lay, sch, tol: abs(lay - sch) > tol * sch}


def width_at(layout: float, pd: float, side: str) -> float:
    """The CDL width whose netgen delta against `layout` is pd, on the given side, as cdl2spice prints it
    (6 significant digits, '%g')."""
    ratio = (2 + pd) / (2 - pd) if side == "wider" else (2 - pd) / (2 + pd)
    return float(f"{layout * ratio:.6g}")


def _cdl_devices(cdl: Path):
    """{device name: model} of the M lines of a one-cell CDL."""
    return {w[0]: w[5] for w in (s.split() for s in cdl.read_text().splitlines()) if w and w[0][0] in "Mm"}


def _with_width(src: Path, dst: Path, device: str, width: str):
    text, n = re.subn(rf"^({re.escape(device)}\s.*\sW=)(\S+)", lambda m: m.group(1) + width,
                      src.read_text(), flags=re.M)
    assert n == 1, f"no W= on {device} in {src.name}"
    dst.write_text(text)


@pytest.fixture(scope="module")
def inv(tmp_path_factory):
    """ob_inv_1 built from its CDL, its LVS passing, and {model: width} as Magic extracts them."""
    top = tmp_path_factory.mktemp("inv")
    gds = _build(INV, top / "cells")
    r = _lvs("ob_inv_1", gds, INV, top / "lvs")
    assert r.returncode == 0, r.stdout + r.stderr
    ext = (top / "lvs" / "ob_inv_1_ext.spice").read_text()
    widths = {m: float(w) for m, w in re.findall(r"^X\S*(?:\s+\S+){4}\s+(\S+)\s.*\bw=(\S+)", ext, re.M)}
    return gds, widths


# (which side of netgen's limit, factor on the tolerance).  netgen's limit is pd = tol; the other rules'
# limits sit at pd = 2 tol / (2 +- tol), i.e. tol * (1 -+ tol/2).  The targets tol * (1 +- tol/4) are
# halfway between: 0.25 % of the tolerance away from netgen's limit (1.35e-5 um on the 0.54 um nfet,
# 2.8e-5 um on the 1.12 um pfet), far above double rounding (1e-16) and cdl2spice's 6-digit print
# (<= 5e-6 um here, and checked on the printed value below), yet close enough that one of the other
# rules would give the opposite verdict.  The CDL widths are off the 0.005 um grid: the generator's CDL
# parser would refuse them, but lvs.py reads the CDL through cdl2spice.py, which takes any number.
LIMIT = {"past": lambda tol: tol * (1 + tol / 4), "inside": lambda tol: tol * (1 - tol / 4)}
CASES = [(dev, side, where) for dev in ("MMN0", "MMP0") for side in ("wider", "narrower")
         for where in ("past", "inside")]


@pytest.mark.parametrize("device,side,where", CASES, ids=["-".join(c) for c in CASES])
def test_width_at_the_netgen_tolerance(inv, tmp_path, device, side, where):
    gds, widths = inv
    model = _cdl_devices(INV)[device]
    full = rules.kit_prefix + model
    tol = kit_tolerance(full, "w")
    layout = widths[full]
    cdl_w = width_at(layout, LIMIT[where](tol), side)
    pd = netgen_delta(layout, cdl_w)
    fails = pd > tol
    assert fails == (where == "past"), (layout, cdl_w, pd, tol)
    assert any(rule(layout, cdl_w, tol) != fails for rule in OTHER_RULES.values()), (layout, cdl_w, tol)
    assert (cdl_w > layout) == (side == "wider")
    assert cdl_w != round(cdl_w / rules.grid) * rules.grid  # off-grid: accepted by cdl2spice

    cdl = tmp_path / "ob_inv_1.cdl"
    _with_width(INV, cdl, device, f"{cdl_w:g}")
    r = _lvs("ob_inv_1", gds, cdl, tmp_path / "lvs")
    out = (tmp_path / "lvs" / "lvs.out").read_text()
    said = [s.strip() for s in out.splitlines() if re.match(r"\s*w circuit1:", s)]
    print(f"{device} ({model}) layout w={layout:g}, CDL w={cdl_w:g}: netgen delta {100 * pd:.4f} % "
          f"vs tolerance {100 * tol:g} % -> {'FAIL' if r.returncode else 'PASS'}; netgen: {said}")
    if where == "past":
        assert r.returncode == 1, r.stdout + r.stderr
        assert PROP_ERR in out, out
        assert "Final result: Circuits match uniquely." in out  # only the property is wrong
        assert re.search(rf"^\s*w circuit1: {layout:g}\s+circuit2: {cdl_w:g}\s", out, re.M), out
        assert "property errors" in r.stdout, r.stdout
    else:
        assert r.returncode == 0, r.stdout + r.stderr
        assert PROP_ERR not in out, out


def test_inverter_with_input_and_output_labels_swapped_fails_lvs(inv, tmp_path):
    gds, _ = inv
    bad = tmp_path / "ob_inv_1.gds"
    r = signoff("relabel.py", gds, bad, "A", "Y", env=ENV)
    assert r.returncode == 0, r.stderr
    r = _lvs("ob_inv_1", bad, INV, tmp_path / "lvs")
    assert r.returncode == 1, r.stdout + r.stderr
    assert re.search(r"^\s*pin [AY] <->", r.stdout, re.M), r.stdout


def test_aoi21_with_a1_and_b1_labels_swapped_fails_lvs(tmp_path):
    # Y = !((A1&A2)|B1).  A1 and B1 are not interchangeable: swapping them gives !((B1&A2)|A1), another
    # function (A1=1, A2=0, B1=0 gives 1 against 0), and in the circuit A1 drives one nfet of the
    # series pair and a pfet of the parallel pair while B1 drives the lone nfet and the series pfet.  No
    # automorphism of the device graph maps one onto the other, so netgen cannot pair the net labelled
    # A1 in the swapped layout with the CDL's A1 and must fail the pin match.  (A1 and A2 are logically
    # symmetric, and netgen matches a swap wherever it is a graph automorphism: exchanging their
    # parallel pfets is one.  But the kit setup permutes only source and drain of a MOS, not devices in
    # series, so which of the two nfets touches Y tells A1 from A2: on hand-written netlists an A1/A2
    # swap also failed pin matching.  That swap is not tested here.)
    gds = _build(AOI, tmp_path / "cells")
    good = _lvs("ob_aoi21_case", gds, AOI, tmp_path / "good")
    assert good.returncode == 0, good.stdout + good.stderr
    bad = tmp_path / "swapped" / "ob_aoi21_case.gds"
    bad.parent.mkdir()
    r = signoff("relabel.py", gds, bad, "A1", "B1", env=ENV)
    assert r.returncode == 0, r.stderr
    r = _lvs("ob_aoi21_case", bad, AOI, tmp_path / "bad")
    assert r.returncode == 1, r.stdout + r.stderr
    assert re.search(r"^\s*pin (A1|B1) <->", r.stdout, re.M), r.stdout
