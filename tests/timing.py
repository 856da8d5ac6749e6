"""What each test cost: a pytest plugin (tests/conftest.py loads it) that writes one JSON line per test
to build/tests/durations/<worker>.jsonl, the worker being xdist's name for it ("main" without xdist).

Each line: the test's node id, its pytest durations (setup, call, teardown: the wall time pytest's
own reports carry) and its CPU time, the process's and its waited-for children's together (ngspice,
Magic, netgen, KLayout and OpenROAD run as children), in all and per phase.  A module- or
session-scoped fixture is paid in the setup of the first test that asks for it, so tests/budget.py
sums costs over a module and gives a test's own cell only what its call spent.  The folder is emptied
by the controller at the start of a session, so it holds one session."""

import json
import os
import resource
import shutil
import time
from pathlib import Path

import pytest

OUT = Path(__file__).resolve().parent.parent / "build" / "tests" / "durations"


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def worker_name(config):
    return getattr(config, "workerinput", {}).get("workerid", "main")


def pytest_configure(config):
    if not hasattr(config, "workerinput"):  # the controller (or a run without xdist)
        shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True, exist_ok=True)
    config._timing = {"path": OUT / f"{worker_name(config)}.jsonl", "tests": {}}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    rec = {"nodeid": item.nodeid, "worker": worker_name(item.config), "start": time.time(),
           "cpu": -_cpu(), "wall": {}, "cpu_phase": {}}
    item.config._timing["tests"][item.nodeid] = rec
    yield
    del item.config._timing["tests"][item.nodeid]  # its three phases are reported
    rec["cpu"] = round(rec["cpu"] + _cpu(), 3)
    rec["end"] = time.time()
    with open(item.config._timing["path"], "a") as f:
        f.write(json.dumps(rec) + "\n")


def _phase(item, when):
    rec = item.config._timing["tests"].get(item.nodeid)
    start = _cpu()
    yield
    if rec is not None:
        rec["cpu_phase"][when] = round(_cpu() - start, 3)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_setup(item):
    yield from _phase(item, "setup")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_call(item):
    yield from _phase(item, "call")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_teardown(item, nextitem):
    yield from _phase(item, "teardown")


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_makereport(item, call):
    rec = item.config._timing["tests"].get(item.nodeid)
    if rec is not None:
        rec["wall"][call.when] = round(call.duration, 3)
