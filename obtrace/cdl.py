"""Read a hand-written CDL netlist: one .SUBCKT of M lines (nfet_01v8, pfet_01v8_hvt).

Every complaint names the file and line.  Accepted device line:
    M<name> <drain> <gate> <source> <bulk> <model> W=<um> L=<um> [m=1] [key=value ...]
A device-less cell says what it is in a comment line: '* obtrace-cell: tap' or '* obtrace-cell: fill'.
"""

from dataclasses import dataclass, field
from pathlib import Path

from . import rules
from .errors import InputError

MODELS = {rules.nfet_model: "N", rules.pfet_model: "P"}
# parameters a kit CDL line may carry that do not change the drawn device
IGNORED_PARAMS = {"mult", "sa", "sb", "sd", "topography", "area", "perim", "nf"}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    line: int

    @property
    def kind(self) -> str:
        """'N' or 'P'."""
        return MODELS[self.model]


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    path: str = ""
    role: str = "logic"  # 'logic', or 'tap' / 'fill' for the device-less physical cells


def _number(text, path, lineno, key):
    t = text.lower()
    per_um = 1
    if t.endswith("u"):
        t = t[:-1]
    elif t.endswith("n"):
        t, per_um = t[:-1], rules.nm_per_um
    try:
        return round(float(t) / per_um, 6)
    except ValueError:
        raise InputError(path, lineno, f"{key}={text} is not a number in micrometres") from None


ROLE_TAG = "obtrace-cell:"
ROLES = ("tap", "fill")


def _role(path):
    for lineno, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.lstrip("* ").strip()
        if raw.lstrip().startswith("*") and text.startswith(ROLE_TAG):
            role = text[len(ROLE_TAG):].strip()
            if role not in ROLES:
                raise InputError(path, lineno, f"unknown cell role '{role}' (known: {', '.join(ROLES)})")
            return role
    return "logic"


def _logical_lines(path):
    """Yield (first line number, text) with '+' continuations joined and comments dropped."""
    pending, start = None, 0
    for lineno, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if pending is None:
                raise InputError(path, lineno, "continuation line '+' with nothing to continue")
            pending += " " + text.lstrip()[1:]
            continue
        if pending is not None:
            yield start, pending
        pending, start = text.strip(), lineno
    if pending is not None:
        yield start, pending


def parse(path) -> Subckt:
    path = Path(path)
    if not path.is_file():
        raise InputError(path, None, "no such CDL file")
    sub = None
    ended = False
    for lineno, text in _logical_lines(path):
        words = text.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if sub is not None:
                raise InputError(path, lineno, "only one .SUBCKT per cell file")
            if len(words) < 2:
                raise InputError(path, lineno, ".SUBCKT without a name")
            sub = Subckt(words[1], words[2:], path=str(path))
        elif head == ".ENDS":
            if sub is None:
                raise InputError(path, lineno, ".ENDS before .SUBCKT")
            ended = True
        elif head.startswith("M"):
            if sub is None or ended:
                raise InputError(path, lineno, "device outside .SUBCKT ... .ENDS")
            sub.devices.append(_device(words, path, lineno))
        else:
            raise InputError(path, lineno, f"cannot read '{words[0]}': expected .SUBCKT, M..., .ENDS")
    if sub is None:
        raise InputError(path, None, "no .SUBCKT found")
    if not ended:
        raise InputError(path, None, f".SUBCKT {sub.name} has no .ENDS")
    sub.role = _role(path)
    if sub.role == "logic" and not sub.devices:
        raise InputError(path, None, f"{sub.name} has no devices and no '* {ROLE_TAG} tap|fill' line")
    if sub.role != "logic" and sub.devices:
        raise InputError(path, sub.devices[0].line, f"a {sub.role} cell has no devices")
    _check_nets(sub)
    return sub


def _device(words, path, lineno) -> Device:
    positional = [w for w in words if "=" not in w]
    params = {}
    for w in words:
        if "=" in w:
            key, _, value = w.partition("=")
            params[key.lower()] = value
    if len(positional) != 6:
        raise InputError(path, lineno,
                         f"device line needs 'M<name> d g s b model', found {len(positional)} fields")
    name, d, g, s, b, model = positional
    if model.startswith(rules.kit_prefix):
        model = model[len(rules.kit_prefix):]
    if model not in MODELS:
        raise InputError(path, lineno,
                         f"unknown device model '{model}' (known: {', '.join(sorted(MODELS))})")
    for key in ("w", "l"):
        if key not in params:
            raise InputError(path, lineno, f"{name} has no {key.upper()}=")
    unknown = set(params) - {"w", "l", "m"} - IGNORED_PARAMS
    if unknown:
        raise InputError(path, lineno, f"unknown parameter(s) {', '.join(sorted(unknown))}")
    if "m" in params and params["m"] not in ("1",):
        raise InputError(path, lineno, "m>1 is not drawn: write the fingers as separate devices")
    w = _number(params["w"], path, lineno, "W")
    l = _number(params["l"], path, lineno, "L")
    kind = MODELS[model]
    w_min = rules.gate_width_min_nfet_stdcell if kind == "N" else rules.gate_width_min
    if w < w_min - 1e-9:
        rule = "difftap.2 inside areaid.standardc" if kind == "N" else "difftap.2"
        raise InputError(path, lineno, f"{name} W={w} is below {w_min} ({rule})")
    if abs(l - rules.gate_length) > 1e-9:
        raise InputError(path, lineno, f"{name} L={l}: the template draws L={rules.gate_length} only")
    if abs(rules.snap(w) - w) > 1e-9:
        raise InputError(path, lineno, f"{name} W={w} is off the {rules.grid} um grid")
    return Device(name, d, g, s, b, model, w, l, lineno)


def _check_nets(sub: Subckt):
    power = {"VPWR", "VGND", "VPB", "VNB"}
    for dev in sub.devices:
        bulk_ok = "VNB" if dev.kind == "N" else "VPB"
        if dev.bulk != bulk_ok:
            raise InputError(sub.path, dev.line,
                             f"{dev.name} bulk is {dev.bulk}; the template ties it to {bulk_ok}")
    used = {n for d in sub.devices for n in (d.drain, d.gate, d.source)}
    for pin in sub.pins:
        if pin not in used and pin not in power:
            raise InputError(sub.path, None, f"pin {pin} connects to no device")
