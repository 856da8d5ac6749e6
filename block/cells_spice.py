"""Our cells' SPICE for LVS, from the hand CDL: M lines become X calls to sky130_fd_pr__ models.

    python block/cells_spice.py OUT.spice cells/ob_inv_1.cdl cells/ob_tapvpwrvgnd_1.cdl ...

Magic extracts X ... sky130_fd_pr__nfet_01v8 ...; the kit's netgen setup does not equate that with a
bare nfet_01v8 M line (kit-notes A.3), so the CDL is rewritten, device by device, nothing else.
"""
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
from obtrace import rules  # noqa: E402 (model names)
from obtrace.errors import InputError, ObtraceError  # noqa: E402

# the 1.8 V MOS models of the kit; ours are rules.nfet_model and rules.pfet_model
MOS = re.compile(r"(special_)?[np]fet_01v8(_lvt|_hvt)?$")


def convert(path: Path) -> str:
    lines, out = [], []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((n, raw))
    for n, line in lines:
        words = line.split()
        if words and words[0][0] in "Mm":
            if len(words) < 6 or not MOS.match(words[5]):
                raise InputError(path, n, "MOS line needs 4 nodes and a 1.8 V sky130 MOS model "
                                          f"such as {rules.nfet_model}")
            params = " ".join(re.sub(r"^([WwLl])=", lambda m: m.group(1).lower() + "=", w)
                              for w in words[6:])
            out.append(f"X{words[0]} {' '.join(words[1:5])} {rules.kit_prefix}{words[5]} {params}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    text = "* our cells for LVS, made by block/cells_spice.py from the hand CDL\n"
    text += "".join(convert(Path(p)) for p in argv[2:])
    Path(argv[1]).write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ObtraceError as err:
        print(err, file=sys.stderr)
        sys.exit(err.exit_code)
