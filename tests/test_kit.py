"""A missing or unknown kit is reported as 'nokit'; a missing tool is named."""

import os

import pytest

from conftest import signoff


def env_without(*names, **extra):
    env = {k: v for k, v in os.environ.items() if k not in names}
    env.update(extra)
    return env


@pytest.mark.parametrize("env, why", [
    (env_without("PDK_ROOT"), "PDK_ROOT is not set"),
    (env_without(PDK="ihp-sg13g2"), "PDK=ihp-sg13g2 is not sky130A"),  # a kit here, not ours
    (env_without(PDK_ROOT="/nonexistent-kit"), "libs.tech not found"),
])
def test_missing_or_unknown_kit_is_nokit(spine_cells, tmp_path, env, why):
    r = signoff("lvs.py", "ob_inv_1", "--gds", spine_cells / "ob_inv_1.gds", "--cdl",
                "cells/ob_inv_1.cdl", "--run", tmp_path / "lvs", env=env)
    assert r.returncode == 3, r.stdout + r.stderr
    assert "nokit" in r.stdout + r.stderr and why in r.stdout + r.stderr


@pytest.mark.parametrize("tool, script, args", [
    ("magic", "drc.py", lambda d, t: [d / "ob_inv_1.gds", "ob_inv_1", "--run", t / "drc"]),
    ("netgen", "lvs.py", lambda d, t: ["ob_inv_1", "--gds", d / "ob_inv_1.gds", "--cdl",
                                        "cells/ob_inv_1.cdl", "--run", t / "lvs"]),
])
def test_missing_tool_is_named(spine_cells, tmp_path, tool, script, args):
    env = env_without(**{f"OBTRACE_{tool.upper()}": f"/nonexistent/{tool}"})
    r = signoff(script, *args(spine_cells, tmp_path), env=env)
    assert r.returncode == 2, r.stdout + r.stderr
    assert f"tool not found: {tool}" in r.stdout + r.stderr
