"""What the block tests share (tests/test_block.py, tests/test_mixed.py): the SDC and the STA and
extraction scripts read back and compared with block/spec.toml by a parser of their own (not
block/spec.py's writer), and the SDC copies just past and just inside a reported gating slack."""

import re
from pathlib import Path

from block import flow, spec as block_spec
from obtrace import kit

REPO = Path(__file__).resolve().parent.parent
SPEC = REPO / "block" / "spec.toml"
PUSH = 0.01  # ns: how far past (or inside) a reported slack the copies of the SDC move the edge
TOL = 2e-4   # ns: the slack printed to 0.1 ps, OpenSTA's single precision far below


def figure(text, item):
    """The value of a report's figure row that starts with item."""
    m = re.search(rf"^\| {re.escape(item)}[^|]* \| (.*?) \|$", text, re.M)
    assert m, f"report has no row '{item}'"
    return m.group(1)


def _sdc_values(text):
    """{key: value} of the SDC, parsed command by command."""
    v, seen = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        seen.append(line.split()[0])
        if m := re.fullmatch(r"create_clock -name (\w+) -period (\S+) -waveform \{(\S+) (\S+)\}"
                             r"(?: \[get_ports (\w+)\])?", line):
            v[f"period {m[1]}"] = float(m[2])
            v[m[1]] = [float(m[3]), float(m[4])]
            v[f"port {m[1]}"] = m[5]
        elif m := re.fullmatch(r"set_clock_uncertainty -(setup|hold) (\S+) \[all_clocks\]", line):
            v[f"uncertainty_{m[1]}"] = float(m[2])
        elif m := re.fullmatch(r"set_input_transition (\S+) \[get_ports \{(phi[12](?: phi[12])*)\}\]", line):
            v["clock transition"], v["clock ports"] = float(m[1]), m[2]
        elif line == "set_propagated_clock [all_clocks]":
            v["propagated"] = True
        elif m := re.fullmatch(r"set_input_transition (\S+) \[get_ports \{([^}]*)\}\]", line):
            v["input_transition"], v["inputs transition"] = float(m[1]), m[2]
        elif m := re.fullmatch(r"set_input_delay -(max|min) (\S+) -clock (\w+) "
                               r"\[get_ports \{([^}]*)\}\]", line):
            v[f"input_delay_{m[1]}"], v[f"input_clock {m[1]}"] = float(m[2]), m[3]
            v[f"inputs {m[1]}"] = m[4]
        elif m := re.fullmatch(r"set_output_delay -(max|min) (\S+) -clock (\w+) \[all_outputs\]", line):
            v[f"output_delay_{m[1]}"], v[f"output_clock {m[1]}"] = float(m[2]), m[3]
        elif m := re.fullmatch(r"set_load (\S+) \[all_outputs\]", line):
            v["output_load"] = float(m[1])
        elif m := re.fullmatch(r"set_timing_derate -(early|late) (\S+)", line):
            v[f"derate {m[1]}"] = float(m[2])
        elif m := re.fullmatch(r"set_max_(transition|capacitance) (\S+) \[current_design\]", line):
            v[f"max_{m[1]}"] = float(m[2])
        else:
            v.setdefault("unknown", []).append(line)
    return v


# each design's ports, stated here rather than read from block/spec.py: the clocks with a port (the
# register file's phi2 is virtual) and the inputs the input clock launches
PORTS = {"bank": (("phi1", "phi2"), "we[*] wdata[*]"),
         "regfile": (("phi1",), "we waddr[*] wdata[*] raddr0[*] raddr1[*]")}


def sdc_mismatches(spec, text, design="bank"):
    """Differences between the spec and an SDC's text, as strings (empty: they agree)."""
    clk, io, der, lim = spec["clocks"], spec["io"], spec["derate"], spec["limits"]
    clocks, inputs = PORTS[design]
    want = {"period phi1": clk["period"], "period phi2": clk["period"], "phi1": clk["phi1"],
            "port phi1": "phi1" if "phi1" in clocks else None,
            "port phi2": "phi2" if "phi2" in clocks else None, "clock ports": " ".join(clocks),
            "inputs transition": inputs, "inputs max": inputs, "inputs min": inputs,
            "phi2": clk["phi2"], "uncertainty_setup": clk["uncertainty_setup"],
            "uncertainty_hold": clk["uncertainty_hold"], "clock transition": clk["transition"],
            "input_transition": io["input_transition"],
            "input_delay_max": io["input_delay_max"], "input_delay_min": io["input_delay_min"],
            "input_clock max": io["input_clock"], "input_clock min": io["input_clock"],
            "output_delay_max": io["output_delay_max"], "output_delay_min": io["output_delay_min"],
            "output_clock max": io["output_clock"], "output_clock min": io["output_clock"],
            "output_load": io["output_load"], "derate early": der["early"],
            "derate late": der["late"], "max_transition": lim["max_transition"],
            "max_capacitance": lim["max_capacitance"]}
    if clk["propagated"]:
        want["propagated"] = True
    got = _sdc_values(text)
    bad = [f"{k}: spec {w!r}, SDC {got.get(k)!r}" for k, w in want.items() if got.get(k) != w]
    bad += [f"SDC line not in the spec: {line}" for line in got.get("unknown", [])]
    bad += [f"SDC {k} not in the spec" for k in got if k not in want and k != "unknown"]
    bad += [f"SDC has no {k}" for k in want if k not in got and want[k] is not None]
    # the non-overlap the spec states is the gap between the phases the SDC draws
    if "phi1" in got and "phi2" in got and "period phi1" in got:
        (r1, f1), (r2, f2) = got["phi1"], got["phi2"]
        gaps = (r2 - f1, got["period phi1"] + r1 - f2)
        if any(abs(g - clk["non_overlap"]) > 1e-9 for g in gaps):
            bad.append(f"non-overlap {gaps} is not the spec's {clk['non_overlap']}")
    return bad


def script_mismatches(spec, run, top="regbank", hs=False):
    """Each corner's Liberty (with hs, the corner's hs Liberty first) and SPEF in the STA scripts,
    and the RC rules that wrote the SPEF.  With hs, a corner without an hs Liberty has no STA script."""
    bad = []
    pdk = kit.pdk_root()
    for c in spec["corner"]:
        want_libs = [(REPO / c["liberty"]).resolve()]
        if hs:
            want_libs = ([(kit.flow_home() / c["hs_liberty"]).resolve()] if c["hs_liberty"] else []) + want_libs
        spef = run / f"{top}_{c['name']}.spef"
        for stage in ("pre", "post"):
            path = run / f"sta_{stage}" / f"sta_{c['name']}.tcl"
            if hs and not c["hs_liberty"]:
                if path.exists():
                    bad.append(f"{path.name} ({stage}): timed without an hs Liberty")
                continue
            if not path.exists():
                bad.append(f"{path.name} ({stage}): no STA script")
                continue
            text = path.read_text()
            libs = re.findall(r"^read_liberty (\S+)$", text, re.M)
            spefs = re.findall(r"^read_spef (\S+)$", text, re.M)
            sdcs = re.findall(r"^read_sdc (\S+)$", text, re.M)
            if [Path(p).resolve() for p in libs] != want_libs:
                bad.append(f"{path.name} ({stage}): Liberty {libs}, spec {[str(x) for x in want_libs]}")
            if sdcs != [str(run / f"{top}.sdc")]:
                bad.append(f"{path.name} ({stage}): SDC {sdcs}")
            want_spef = [str(spef)] if stage == "post" else []
            if spefs != want_spef:
                bad.append(f"{path.name} ({stage}): SPEF {spefs}, expected {want_spef}")
        rcx = (run / f"rcx_{c['name']}.tcl").read_text()
        rules = re.findall(r"^extract_parasitics -ext_model_file (\S+)$", rcx, re.M)
        if [Path(r).resolve() for r in rules] != [(pdk / c["rcx_rules"]).resolve()]:
            bad.append(f"rcx_{c['name']}.tcl: rules {rules}, spec {c['rcx_rules']}")
        if re.findall(r"^write_spef (\S+)$", rcx, re.M) != [str(spef)]:
            bad.append(f"rcx_{c['name']}.tcl does not write {spef.name}")
    return bad


def gating(checks, check, gates):
    vals = [s for k, n, c, s, _ in checks if k == "gating" and c == check]
    assert len(vals) == gates, vals
    return min(vals)


def just_past_gating(tmp_path, run, corner, check, design="bank", hs=False):
    """Before layout: the worst gating slack S at this corner; an SDC with phi2 moved S + PUSH later
    (the phase from the inputs' launch to the gates' capture shortened) makes the setup check fail by
    PUSH, S - PUSH later passes by PUSH; for hold, the inputs' min delay cut by S +/- PUSH."""
    sp = block_spec.load(SPEC)
    c = sp.corner(corner)
    des = block_spec.DESIGNS[design]
    top, gates = sp.size(des)[0], sp.gates(des)
    slack = gating(flow.parse_sta((run / "sta_pre" / f"sta_{corner}.log").read_text()), check, gates)
    assert slack > PUSH
    steps = flow.Steps(tmp_path)
    for sign, name in ((1, "past"), (-1, "inside")):
        move = slack + sign * PUSH
        sdc = tmp_path / f"{name}.sdc"
        sdc.write_text(block_spec.sdc(sp, phi2_shift=move, design=des) if check == "setup"
                       else block_spec.sdc(sp, input_min_shift=-move, design=des))
        checks, _, log = flow.run_sta(steps, sp, c, run / f"{top}_syn.v", sdc, tmp_path / name,
                                      design=des, hs=hs)
        got = gating(checks, check, gates)
        assert abs(got + sign * PUSH) < TOL, (name, slack, got)
        why = flow.timing_ok(checks, gates, limits=False,
                             latches=[n for k, n, ch, _, _ in checks if k == "latch" and ch == "setup"])
        assert any(w.startswith("gating") and check in w for w in why) == (sign == 1), why
        status = "VIOLATED" if sign == 1 else "MET"
        assert re.search(rf"clock gating-check end-point.*?slack \({status}\)", log, re.S), name


