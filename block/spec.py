"""The register bank's spec (block/spec.toml) and the files written from it.

    load()                      -> Spec, checked (phases inside the period, the non-overlap as stated)
    sdc(spec, phi2_shift=0.0, input_min_shift=0.0)
                                -> the SDC text; the shifts make the copies just past and just inside
                                   a reported slack: phi2_shift moves phi2 later (the phase from
                                   phi2's rise, which launches the inputs, to phi1's rise, which
                                   captures them at the clock gates, shortened), input_min_shift adds
                                   to the inputs' min delay (< 0: the hold margin shortened)
    sta_script(...)             -> one corner's OpenSTA script: its Liberty, the netlist, the SDC and,
                                   after route, its SPEF, then block/sta_checks.tcl
    rcx_script(...)             -> one corner's OpenRCX extraction with its rules

Two designs share the spec: the register bank (`bank`, block/regbank.sv, section [design]) and the
register file of our latches and gates with hs logic (`regfile`, block/regfile.sv, section [regfile]).
Paths in the spec are relative to the repo (our Liberty), to $PDK_ROOT/sky130A (RC rules) or to
$FLOW_HOME (the hs Liberty).
"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from obtrace import kit
from obtrace.errors import InputError

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
SPEC = HERE / "spec.toml"
CHECKS_TCL = HERE / "sta_checks.tcl"
EPS = 1e-9


@dataclass(frozen=True)
class Design:
    name: str
    section: str      # of the spec: top, words, bits
    rtl: str          # under block/
    clock_ports: tuple  # the clocks that are ports; the others are virtual
    data_inputs: str  # the inputs launched by the input clock, as get_ports takes them


DESIGNS = {
    "bank": Design("bank", "design", "regbank.sv", ("phi1", "phi2"), "we[*] wdata[*]"),
    "regfile": Design("regfile", "regfile", "regfile.sv", ("phi1",),
                      "we waddr[*] wdata[*] raddr0[*] raddr1[*]"),
}


@dataclass(frozen=True)
class Corner:
    name: str
    liberty: str    # repo-relative
    rcx_rules: str  # relative to $PDK_ROOT/sky130A
    hs_liberty: str = ""  # relative to $FLOW_HOME; "" where the hs platform has none

    def liberty_path(self) -> Path:
        return REPO / self.liberty

    def rules_path(self) -> Path:
        return kit.kit_file(self.rcx_rules)

    def hs_liberty_path(self):
        return kit.hs_file(self.hs_liberty) if self.hs_liberty else None


@dataclass(frozen=True)
class Spec:
    raw: dict
    path: Path

    def __getitem__(self, key):
        return self.raw[key]

    def size(self, design: Design) -> tuple:
        sec = self.raw[design.section]
        return sec["top"], sec["words"], sec["bits"]

    def gates(self, design: Design) -> int:
        """The clock gates the design's netlist holds, each with its own gating checks."""
        return self.raw[design.section]["gates"]

    @property
    def corners(self) -> list:
        return [Corner(c["name"], c["liberty"], c["rcx_rules"], c.get("hs_liberty", ""))
                for c in self.raw["corner"]]

    def corner(self, name) -> Corner:
        for c in self.corners:
            if c.name == name:
                return c
        raise KeyError(name)


REQUIRED = {
    "design": {"top": str, "words": int, "bits": int, "gates": int},
    "regfile": {"top": str, "words": int, "bits": int, "gates": int},
    "floorplan": {"utilization": (int, float), "aspect_ratio": (int, float),
                  "core_margin": (int, float), "place_density": (int, float)},
    "clocks": {"period": (int, float), "phi1": list, "phi2": list, "non_overlap": (int, float),
               "uncertainty_setup": (int, float), "uncertainty_hold": (int, float),
               "transition": (int, float), "propagated": bool},
    "io": {"input_clock": str, "input_delay_max": (int, float), "input_delay_min": (int, float),
           "input_transition": (int, float), "output_clock": str,
           "output_delay_max": (int, float), "output_delay_min": (int, float),
           "output_load": (int, float)},
    "derate": {"early": (int, float), "late": (int, float)},
    "limits": {"max_transition": (int, float), "max_capacitance": (int, float)},
}


def load(path: Path = SPEC) -> Spec:
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise InputError(path, None, f"not TOML: {err}") from None
    for section, keys in REQUIRED.items():
        if section not in raw:
            raise InputError(path, None, f"no [{section}]")
        for key, kind in keys.items():
            if key not in raw[section]:
                raise InputError(path, None, f"[{section}] has no {key}")
            if not isinstance(raw[section][key], kind) or isinstance(raw[section][key], bool) != (kind is bool):
                raise InputError(path, None, f"[{section}] {key} = {raw[section][key]!r} is not a {kind}")
    corners = raw.get("corner", [])
    if not corners or any(not {"name", "liberty", "rcx_rules"} <= set(c) <= {"name", "liberty", "rcx_rules", "hs_liberty"}
                          for c in corners):
        raise InputError(path, None, "each [[corner]] needs name, liberty and rcx_rules (and may have "
                                     "hs_liberty), and there must be one")
    clk = raw["clocks"]
    t = clk["period"]
    (r1, f1), (r2, f2) = clk["phi1"], clk["phi2"]
    if not 0 <= r1 < f1 < r2 < f2 <= t:
        raise InputError(path, None, f"phases phi1 {clk['phi1']} and phi2 {clk['phi2']} are not "
                                     f"two pulses in that order within the period {t}")
    gaps = (r2 - f1, t + r1 - f2)
    if any(abs(g - clk["non_overlap"]) > EPS for g in gaps):
        raise InputError(path, None, f"non_overlap {clk['non_overlap']} is not the gaps between the "
                                     f"phases, {gaps[0]:g} and {gaps[1]:g}")
    io = raw["io"]
    for key in ("input_clock", "output_clock"):
        if io[key] not in ("phi1", "phi2"):
            raise InputError(path, None, f"[io] {key} = {io[key]!r} is not phi1 or phi2")
    return Spec(raw, path)


def _num(x) -> str:
    return f"{x:g}"


def sdc(spec: Spec, phi2_shift: float = 0.0, input_min_shift: float = 0.0,
        design: Design = DESIGNS["bank"]) -> str:
    clk, io, der, lim = spec["clocks"], spec["io"], spec["derate"], spec["limits"]
    top = spec.size(design)[0]
    phi2 = [e + phi2_shift for e in clk["phi2"]]
    in_min = io["input_delay_min"] + input_min_shift
    note = (f"# a copy: phi2 moved {phi2_shift:+.4f} ns, the inputs' min delay {input_min_shift:+.4f} ns"
            if phi2_shift or input_min_shift else "")
    def port(name):
        return f" [get_ports {name}]" if name in design.clock_ports else ""
    lines = [
        f"# {top}: written by block/spec.py from block/spec.toml (times ns, loads pF)",
        note,
        f"create_clock -name phi1 -period {_num(clk['period'])} "
        f"-waveform {{{_num(clk['phi1'][0])} {_num(clk['phi1'][1])}}}{port('phi1')}",
        f"create_clock -name phi2 -period {_num(clk['period'])} "
        f"-waveform {{{phi2[0]:.6g} {phi2[1]:.6g}}}{port('phi2')}",
        f"set_clock_uncertainty -setup {_num(clk['uncertainty_setup'])} [all_clocks]",
        f"set_clock_uncertainty -hold {_num(clk['uncertainty_hold'])} [all_clocks]",
        f"set_input_transition {_num(clk['transition'])} [get_ports {{{' '.join(design.clock_ports)}}}]",
    ]
    if clk["propagated"]:
        lines.append("set_propagated_clock [all_clocks]")
    data_in = f"[get_ports {{{design.data_inputs}}}]"
    lines += [
        f"set_input_transition {_num(io['input_transition'])} {data_in}",
        f"set_input_delay -max {_num(io['input_delay_max'])} -clock {io['input_clock']} {data_in}",
        f"set_input_delay -min {in_min:.6g} -clock {io['input_clock']} {data_in}",
        f"set_output_delay -max {_num(io['output_delay_max'])} -clock {io['output_clock']} [all_outputs]",
        f"set_output_delay -min {_num(io['output_delay_min'])} -clock {io['output_clock']} [all_outputs]",
        f"set_load {_num(io['output_load'])} [all_outputs]",
        f"set_timing_derate -early {_num(der['early'])}",
        f"set_timing_derate -late {_num(der['late'])}",
        f"set_max_transition {_num(lim['max_transition'])} [current_design]",
        f"set_max_capacitance {_num(lim['max_capacitance'])} [current_design]",
    ]
    return "\n".join(line for line in lines if line) + "\n"


def sta_script(spec: Spec, corner: Corner, netlist: Path, sdc_path: Path, spef: Path = None,
               design: Design = DESIGNS["bank"], hs: bool = False) -> str:
    """With hs, the corner's hs Liberty is read before ours (the register file's logic)."""
    top = spec.size(design)[0]
    stage = "after route, with the corner's extracted parasitics" if spef else "before layout"
    libs = ([corner.hs_liberty_path()] if hs else []) + [corner.liberty_path()]
    lines = [f"# OpenSTA, {top} at {corner.name}, {stage}: written by block/spec.py"]
    lines += [f"read_liberty {lib}" for lib in libs]
    lines += [f"read_verilog {netlist}",
              f"link_design {top}",
              f"read_sdc {sdc_path}"]
    if spef:
        lines.append(f"read_spef {spef}")
    lines.append(f"source {CHECKS_TCL}")
    return "\n".join(lines) + "\n"


def rcx_script(spec: Spec, corner: Corner, odb: Path, spef: Path, top: str) -> str:
    return "\n".join([
        f"# OpenRCX, {top} at {corner.name}: written by block/spec.py",
        f"read_db {odb}",
        "define_process_corner -ext_model_index 0 X",
        f"extract_parasitics -ext_model_file {corner.rules_path()}",
        f"write_spef {spef}",
        "exit"]) + "\n"
