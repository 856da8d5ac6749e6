"""The kit's models as our sessions load them: the combined library's section of a corner, with its one
large file, continuous/models_fet.spice (2 MB, every transistor of the kit), cut down to the transistor
subcircuits the simulated netlist instantiates and those they call.

Every other file of the section is included from the kit as it is, in the kit's order, and the kept
subcircuits are the kit's lines unchanged, so a session computes what it would with the whole library;
it loads in 0.3 s instead of 5.5 s (a latch's RC extraction at tt, ngspice-45 on one core).  A device
the file does not define stops the session (ngspice: unknown subcircuit), never runs without it.  The
copy lies in the system's temporary folder (obtrace-models/), outside the repository, named after
what it was made from; the second bench (char/crosscheck.py) loads the kit's library whole."""

import functools
import hashlib
import os
import re
import tempfile
from pathlib import Path

from obtrace import kit
from obtrace.errors import InputError

FET_FILE = "continuous/models_fet.spice"  # relative to the combined library's folder
DEVICE = re.compile(r"\bsky130_fd_pr__\w+")
SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")
INCLUDE = re.compile(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$')


def folder() -> Path:
    return Path(tempfile.gettempdir()) / "obtrace-models"


def devices_of(netlist) -> set:
    """The kit device names a netlist mentions (a name it does not instantiate costs only its lines)."""
    return set(DEVICE.findall(Path(netlist).read_text()))


def subcircuits(text):
    """{name: lines} of the subcircuits of a model file, and the lines outside any of them."""
    subs, outside, name = {}, [], None
    for line in text.splitlines():
        m = SUBCKT.match(line)
        if m and name is None:
            name = m.group(1)
            subs[name] = [line]
        elif name is not None:
            subs[name].append(line)
            if ENDS.match(line):
                name = None
        else:
            outside.append(line)
    return subs, outside


def cut_fets(text, wanted) -> str:
    """models_fet.spice with only the subcircuits in `wanted` and those they instantiate; the
    lines outside subcircuits kept.  Names are compared as ngspice does, without case."""
    subs, outside = subcircuits(text)
    by_lower = {n.lower(): n for n in subs}
    keep, todo = set(), [w.lower() for w in wanted if w.lower() in by_lower]
    while todo:
        name = todo.pop()
        if name in keep:
            continue
        keep.add(name)
        for line in subs[by_lower[name]][1:]:
            words = line.split()
            if words and words[0][:1] in "Xx":
                todo += [w.lower() for w in words[1:] if w.lower() in by_lower]
    lines = list(outside)
    for name in subs:  # the file's order
        if name.lower() in keep:
            lines += subs[name]
    return "\n".join(lines) + "\n"


def section_includes(lib: Path, text: str, section: str) -> list:
    """The lines of `.lib section` ... `.endl section` of the combined library `lib` (its text)."""
    lines = text.splitlines()
    try:
        a = next(i for i, l in enumerate(lines) if l.split() == [".lib", section])
        b = next(i for i, l in enumerate(lines) if l.split() == [".endl", section] and i > a)
    except StopIteration:
        raise InputError(lib, 0, f"no section {section} (.lib {section} ... .endl {section})")
    return lines[a + 1:b]


def library_for(section: str, netlist) -> Path:
    """A library file holding `section` for the devices of `netlist`: write it once, return its path."""
    return _library(section, frozenset(devices_of(netlist)))


@functools.lru_cache(maxsize=None)
def _library(section, wanted):
    lib = kit.spice_lib()
    base = lib.parent
    fet = base / FET_FILE
    lib_text = lib.read_text()
    body = section_includes(lib, lib_text, section)
    if not any((m := INCLUDE.match(l)) and m.group(1) == FET_FILE for l in body):
        raise InputError(lib, 0, f"section {section} does not include {FET_FILE}")
    cut = cut_fets(fet.read_text(), wanted)
    key = hashlib.sha256("\0".join([str(lib), section, lib_text, cut]).encode()).hexdigest()[:16]
    out_dir = folder() / key
    out = out_dir / "sky130.lib.spice"
    if out.is_file():
        return out
    out_dir.mkdir(parents=True, exist_ok=True)
    lines = [f"* the kit's {lib.name} section {section}, {FET_FILE} cut to {', '.join(sorted(wanted))} "
             "(char/models.py)", f".lib {section}"]
    for line in body:
        m = INCLUDE.match(line)
        if m and m.group(1) == FET_FILE:
            lines.append(f'.include "{out_dir / "models_fet.spice"}"')
        elif m:
            lines.append(f'.include "{(base / m.group(1)).resolve()}"')
        else:
            lines.append(line)
    lines.append(f".endl {section}")
    for path, text in ((out_dir / "models_fet.spice", cut), (out, "\n".join(lines) + "\n")):
        tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")  # workers may write the same file
        tmp.write_text(text)
        os.replace(tmp, path)
    return out

