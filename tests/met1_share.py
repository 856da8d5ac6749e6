"""In-cell met1 against spec T2's aim: met1 only where li1 is blocked, at most 15 % of the area between
the rails (obtrace.widths.met1_share reads it from a GDS).  The cells and cases above the aim today
are each named in the tests/unmet.toml row "in-cell met1 at most 15 %" and held as expected failures
(strict: one that comes under the aim fails until it leaves this list and the row)."""

import pytest

AIM = 0.15

MET1_NOT_MET = {
    # test cases
    "ob_dff_case", "ob_dlclkn_case", "ob_dlclkp4_case", "ob_dlrbp_case", "ob_mux2_case", "ob_sdlclkp_case",
    "ob_sdff_case",
    # the sequential cases checked by their benches (tests/cases/sim) and the generated corpus
    "ob_dlrtn_case", "ob_muxlat_case", "ob_dfrtp_case", "ob_dfsbp_case", "ob_dfbbp_case", "ob_sdlxtp_case",
    "ob_gen07_case", "ob_gen10_case", "ob_gen11_case", "ob_gen12_case", "ob_gen13_case", "ob_gen14_case",
    "ob_gen15_case", "ob_gen19_case",
}


def met1_verdict(share):
    """True where the share is within the aim."""
    return share <= AIM + 1e-9


def params(names):
    """pytest parameters of `names`, those above the aim marked as strict expected failures."""
    return [pytest.param(n, marks=pytest.mark.xfail(
        strict=True, reason="tests/unmet.toml: in-cell met1 at most 15 %")) if n in MET1_NOT_MET else n
        for n in names]
