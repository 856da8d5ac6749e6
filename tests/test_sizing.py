"""The sizing study's pieces that need no kit and no ngspice (char/sizing.py): the variant CDL writer
changes only the W= it is given and refuses what the template cannot draw; the study table names only
devices of its cells; the worse-of-two helper; the report's tables from made-up results."""

import subprocess

import pytest

from char import sizing
from obtrace import cdl, rules
from obtrace.errors import InputError

CELLS = sizing.CELLS_DIR


def _cdl(cell):
    return CELLS / f"{cell}.cdl"


def test_variant_changes_only_the_named_widths(tmp_path):
    path = _cdl("ob_dlxtp_1")
    old = path.read_bytes().decode()
    devices = {d.name: d for d in cdl.parse(path).devices}
    # new widths other than the CDL's, whatever it holds now
    new_w = {"MMN2": 0.36 if devices["MMN2"].w != 0.36 else 0.42,
             "MMP2": 0.75 if devices["MMP2"].w != 0.75 else 0.64}
    new = sizing.variant_text(path, new_w, "input stage")
    changed = {devices[n].line: (f"W={sizing.fmt_w(devices[n].w)}", f"W={sizing.fmt_w(w)}") for n, w in new_w.items()}
    old_l, new_l = old.splitlines(keepends=True), new.splitlines(keepends=True)
    assert len(old_l) == len(new_l)
    for k, (a, b) in enumerate(zip(old_l, new_l), 1):
        if k in changed:
            was, now = changed[k]
            assert a.count(was) == 1 and b == a.replace(was, now), (k, a, b)
        else:
            assert a == b, k
    (tmp_path / "v.cdl").write_text(new)
    want = {**{n: d.w for n, d in devices.items()}, **new_w}
    assert {d.name: d.w for d in cdl.parse(tmp_path / "v.cdl").devices} == want
    assert sizing.variant_text(path, {}, "CDL") == old


def test_variant_keeps_every_other_byte(tmp_path):
    # CRLF endings, a W= in a comment and after '$', W= on a continuation line: all kept but the one W
    text = ("* W=9 in a comment stays\r\n"
            ".SUBCKT t A VGND VNB VPB VPWR Y\r\n"
            "MMN0 Y A VGND VNB nfet_01v8 L=0.15 $ W=7 after the dollar\r\n"
            "+ W=0.42\r\n"
            "MMP0 Y A VPWR VPB pfet_01v8_hvt W=0.64 L=0.15\r\n"
            ".ENDS\r\n")
    path = tmp_path / "t.cdl"
    path.write_bytes(text.encode())
    out = sizing.variant_text(path, {"MMN0": 0.5, "MMP0": 1.045}, "entry")
    assert out.encode() == text.replace("+ W=0.42", "+ W=0.50").replace("W=0.64", "W=1.045").encode()


def test_variant_refuses_an_unknown_device():
    path = _cdl("ob_dlclkp_1")
    with pytest.raises(InputError) as err:
        sizing.variant_text(path, {"MMN2": 0.42, "MMP42": 0.50}, "input stage (GATE buffer)")
    assert err.value.path == str(path) and err.value.line  # the .SUBCKT line
    assert path.read_text().splitlines()[err.value.line - 1].startswith(".SUBCKT ob_dlclkp_1")
    assert "study entry 'input stage (GATE buffer)'" in str(err.value) and "MMP42" in str(err.value)
    assert str(path) in str(err.value)


@pytest.mark.parametrize("dev, w, words", [
    ("MMN5", 0.35, "below 0.36"),  # spec T3: nfets under areaid.standardc
    ("MMP5", 0.40, "below 0.42"),
    ("MMN7", 0.75, "above 0.745"),  # the folding heights
    ("MMP7", 1.125, "above 1.12"),
    ("MMP3", 0.61, f"above {rules.pfet_split_width:g}"),  # a transmission gate's pfet
    ("MMN2", 0.422, "off the"),
])
def test_variant_refuses_a_width_off_the_limits(dev, w, words):
    path = _cdl("ob_dlxtp_1")
    line = {d.name: d.line for d in cdl.parse(path).devices}[dev]
    with pytest.raises(InputError) as err:
        sizing.variant_text(path, {dev: w}, "some entry")
    assert (err.value.path, err.value.line) == (str(path), line)
    assert words in str(err.value) and "study entry 'some entry'" in str(err.value)


def test_nfet_minimum_is_spec_t3():
    assert rules.gate_width_min_nfet_stdcell == 0.36
    path = _cdl("ob_dlxtp_1")
    sizing.variant_text(path, {"MMN2": 0.36}, "at the minimum")  # accepted


@pytest.mark.parametrize("cell", sorted(sizing.STUDY))
def test_every_study_device_is_in_the_cdl(cell):
    sub = cdl.parse(_cdl(cell))
    names = {d.name for d in sub.devices}
    for group, devices, alternatives in sizing.STUDY[cell]:
        assert set(devices) <= names, (cell, group, set(devices) - names)
        assert all(len(a) == len(devices) for a in alternatives), (cell, group)
    assert sizing.pass_gate_pfets(sub) == {"MMP3", "MMP6"}
    points = sizing.study_points(cell)  # every alternative within the limits
    assert points[0] == (sizing.CDL_ROW, {})
    assert len({n for n, _ in points}) == len(points)


def test_study_drops_an_alternative_equal_to_the_cdl(monkeypatch):
    monkeypatch.setitem(sizing.STUDY, "ob_dlxtp_1",
                        [("input gate", ("MMN3", "MMP3"), ((0.42, 0.50), (0.36, 0.42)))])
    assert [n for n, _ in sizing.study_points("ob_dlxtp_1")] == ["CDL", "input gate: MMN3 0.36 / MMP3 0.42"]


def test_worst_is_the_larger_in_either_order():
    assert sizing.worst({"rise": 0.1, "fall": 0.3}) == 0.3
    assert sizing.worst({"rise": 0.3, "fall": 0.1}) == 0.3
    assert sizing.worst({"rise": -0.2, "fall": -0.05}) == -0.05


def _t(s, h, d):
    return {"setup": {"rise": s[0], "fall": s[1]}, "hold": {"rise": h[0], "fall": h[1]},
            "delay": {"rise": d[0], "fall": d[1]}}


def test_report_tables():
    corners = [("tt_025C_1v80", "tt"), ("ss_125C_1v60", "ss125")]
    hd = {"name": "sky130_fd_sc_hd__dlxtp_1", "kind": "hd", "sites": "12 hd", "status": "ok", "error": "",
          "timing": {"tt_025C_1v80": _t((0.1912, 0.0427), (-0.1799, -0.0327), (0.3873, 0.2995)),
                     "ss_125C_1v60": _t((0.3262, 0.105), (-0.303, -0.082), (0.5936, 0.4524))}}
    ours = {"name": "CDL", "kind": "cdl", "sites": "12", "status": "ok", "error": "",
            "timing": {"tt_025C_1v80": _t((0.0217, 0.2078), (0.0269, -0.144), (0.225, 0.3564)),
                       "ss_125C_1v60": _t((0.063, 0.3), (-0.0007, -0.2566), (0.3457, 0.6))}}
    bad = {"name": "output inverter: MMN7 0.745 / MMP7 1.12", "kind": "alt", "sites": None,
           "status": "does not build", "error": "ob_dlxtp_1: cannot route: Q", "timing": {}}
    text = sizing.report({"ob_dlxtp_1": {"hd": "sky130_fd_sc_hd__dlxtp_1", "arc": "D -> Q",
                                         "constraint": "D against GATE", "points": [hd, ours, bad]}}, corners)
    lines = text.splitlines()
    head = "| point | sites | setup rise | setup fall | hold rise | hold fall | delay rise | delay fall |"
    k = lines.index("### ob_dlxtp_1 tt_025C_1v80 (tt)")
    assert lines[k + 2:k + 7] == [
        head, "|---|---|---|---|---|---|---|---|",
        "| sky130_fd_sc_hd__dlxtp_1 | 12 hd | 191.2 | 42.7 | -179.9 | -32.7 | 387.3 | 299.5 |",
        "| CDL | 12 | 21.7 | 207.8 | 26.9 | -144.0 | 225.0 | 356.4 |",
        "| output inverter: MMN7 0.745 / MMP7 1.12 | - | does not build: ob_dlxtp_1: cannot route: Q "
        "| - | - | - | - | - |"]
    k = lines.index("### ob_dlxtp_1 summary")
    assert lines[k + 4:k + 9] == [
        "| point | sites | worst setup tt / ss125 | worst delay tt / ss125 |", "|---|---|---|---|",
        "| sky130_fd_sc_hd__dlxtp_1 | 12 hd | 191.2 / 326.2 | 387.3 / 593.6 |",
        # over hd: setup at tt only (300.0 < 326.2), delay at ss125 only (600.0 > 593.6; 356.4 < 387.3)
        "| CDL | 12 | 207.8* / 300.0 | 356.4 / 600.0* |",
        "| output inverter: MMN7 0.745 / MMP7 1.12 | - | - / - | - / - |"]
    assert "0.15 ns" in lines[2] and "5 fF" in lines[2] and "tt_025C_1v80 (tt)" in lines[2]
    assert "/tmp" not in text


def test_first_error_line():
    msg = "t.cdl:3: MMN0 W=0.3 is below 0.36"
    assert sizing.first_error(f"obtrace: error: {msg}\nmore\n") == msg
    assert sizing.first_error("Traceback (most recent call last):\n  File x\nKeyError: 'Q'\n") == "KeyError: 'Q'"


def test_a_build_that_fails_is_a_row(tmp_path, monkeypatch):
    def failed_build(argv, cwd=None, log=None, check=True, env=None):
        assert argv[1:4] == ["-m", "obtrace.cli", "build"] and not check
        return subprocess.CompletedProcess(argv, 2, "", f"obtrace: error: {cwd}/x.cdl:5: cannot route Q\nmore\n")

    monkeypatch.setattr(sizing, "run", failed_build)
    point_dir = tmp_path / "p"
    point = sizing.run_point(("ob_dlxtp_1", "input gate: MMN3 0.36 / MMP3 0.42", {"MMN3": 0.36, "MMP3": 0.42},
                              None, [], point_dir))
    assert point["status"] == "does not build" and point["error"] == "<point>/x.cdl:5: cannot route Q"
    assert "W=0.36" in (point_dir / "ob_dlxtp_1.cdl").read_text()


def test_a_point_that_cannot_be_measured_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "run", lambda argv, **kw: subprocess.CompletedProcess(argv, 0, "", ""))
    point = sizing.run_point(("ob_dlxtp_1", "CDL", {}, None, [], tmp_path / "p"))  # no LEF written
    assert point["status"] == "fails" and "ob_dlxtp_1.lef" in point["error"] and str(tmp_path) not in point["error"]
    assert sizing.failed({"ob_dlxtp_1": {"points": [point]}})
    ok_alt = {"name": "a", "kind": "alt", "status": "does not build", "error": "x"}
    assert not sizing.failed({"ob_dlxtp_1": {"points": [ok_alt]}})
    assert sizing.failed({"ob_dlxtp_1": {"points": [dict(ok_alt, kind="cdl")]}})
