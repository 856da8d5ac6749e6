"""The kit's models cut to a netlist's transistors (char/models.py): the cut keeps exactly the wanted
subcircuits and those they call; a session on the cut library computes what it computes on the kit's
whole library (a latch's D->Q delays, both edges, and a supply current, equal to the last printed digit);
the cut library loads several times faster; a section or an include the kit does not hold is refused
naming the file.  Needs the kit: without it, 'nokit'."""

import re
import subprocess
import time
from pathlib import Path

import pytest

from conftest import REPO, fresh_run
from char import models, netlists, spice
from obtrace import kit
from obtrace.errors import InputError

RUN = REPO / "build" / "tests" / "char_models"

FETS = """* a model file
.param outside=1
.subckt  Dev_A d g s b
Xinner d g s b dev_c
.ends
.subckt dev_b d g s b
.model m nmos
.ends dev_b
.subckt dev_c d g s b
.ends
"""


def test_cut_keeps_the_wanted_subcircuits_and_those_they_call():
    cut = models.cut_fets(FETS, {"dev_a"})
    assert re.findall(r"(?m)^\.subckt\s+(\S+)", cut) == ["Dev_A", "dev_c"]  # the file's order, any case
    assert ".param outside=1" in cut and "Xinner d g s b dev_c" in cut
    assert re.findall(r"(?m)^\.subckt\s+(\S+)", models.cut_fets(FETS, {"dev_b"})) == ["dev_b"]
    assert re.findall(r"(?m)^\.subckt\s+(\S+)", models.cut_fets(FETS, set())) == []


def test_devices_of_a_netlist(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                   "X1 a b a b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    assert models.devices_of(net) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}


@pytest.fixture(scope="module")
def latch():
    """ob_dlxtp_1's RC extraction and the cut library of its tt section."""
    run = fresh_run(RUN)
    net = netlists.pex_netlist("ob_dlxtp_1", "RC", run)
    return run, net, models.library_for("tt", net)


def test_cut_library_defines_every_device_and_drops_the_others(latch):
    _, net, lib = latch
    fets = (lib.parent / "models_fet.spice").read_text()
    kept = {n.lower() for n in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", fets)}
    kit_fets = kit.spice_lib().parent.joinpath(models.FET_FILE).read_text()
    every = {n.lower() for n in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", kit_fets)}
    used = {d.lower() for d in models.devices_of(net)}
    assert used & every <= kept and kept <= every, (used, kept)
    assert "sky130_fd_pr__nfet_20v0" in every and "sky130_fd_pr__nfet_20v0" not in kept
    # every subcircuit kept is the kit's text, line for line
    subs = models.subcircuits(kit_fets)[0]
    cut = models.subcircuits(fets)[0]
    assert all(cut[n] == subs[n] for n in cut)
    assert models.library_for("tt", net) == lib  # made once


def _deck(lib, net):
    return [f'.lib "{lib}" tt', ".temp 25", f'.include "{net}"',
            "Xdut n_d n_en 0 vpwr n_q vpb 0 ob_dlxtp_1", "Vvpwr vpwr 0 1.8", "Vvpb vpb 0 1.8",
            "Vd n_d 0 pulse(0 1.8 1n 20p 20p 2n 4n)", "Ven n_en 0 1.8", "Cq n_q 0 5f",
            ".control", "set num_threads=1", "tran 1p 6n",
            "meas tran tr when v(n_q)=0.9 rise=1", "meas tran tf when v(n_q)=0.9 fall=1",
            "meas tran iq avg i(vvpwr) from=0 to=6n",
            "echo RES tr $&tr", "echo RES tf $&tf", "echo RES iq $&iq", "quit", ".endc"]


def test_session_on_the_cut_library_computes_what_the_whole_one_does(latch):
    """The same deck on the kit's library and on the cut one: the same numbers, to every digit
    ngspice prints; the cut one loads in a fraction of the time."""
    run, net, lib = latch
    got, took = {}, {}
    for name, path in (("whole", kit.spice_lib()), ("cut", lib)):
        t0 = time.monotonic()
        got[name] = spice.run_deck(run / name, f"{name}.sp", _deck(path, net))
        took[name] = time.monotonic() - t0
    assert got["cut"] == got["whole"], got
    assert set(got["cut"]) == {"tr", "tf", "iq"} and got["cut"]["tr"][0] > 1e-9  # D rose at 1 ns
    assert took["cut"] < took["whole"] / 2, took


def test_header_loads_the_cut_library(latch):
    _, net, lib = latch
    assert spice.header("tt_025C_1v80", net)[0] == f'.lib "{lib}" tt'


def test_unknown_section_or_missing_include_is_refused(tmp_path, monkeypatch):
    lib = tmp_path / "sky130.lib.spice"
    lib.write_text(".lib tt\n.include continuous/parameters_fet_tt.spice\n.endl tt\n")
    monkeypatch.setattr(kit, "spice_lib", lambda: lib)
    net = tmp_path / "n.spice"
    net.write_text("X0 a b a b sky130_fd_pr__nfet_01v8\n")
    models._library.cache_clear()
    with pytest.raises(InputError, match=f"{re.escape(str(lib))}.*does not include {models.FET_FILE}"):
        models.library_for("tt", net)
    with pytest.raises(InputError, match=f"{re.escape(str(lib))}.*no section ss"):
        models.library_for("ss", net)
    models._library.cache_clear()
