"""What each cell does, in one place: pins, function, timing arcs.  Everything the characteriser,
the Liberty writer and the Verilog writer know about a cell's behaviour comes from here.

A combinational arc is measured with one ramp up and one ramp down on `related` while every other
input sits at its `side` value.  Sequential cells (latches, clock gates) will add arcs of other
`kind`s (setup/hold, clocked) and a state description; only 'combinational' is implemented now, and
charlib.py stops with a clear error on any other kind.
"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    related: str  # input pin that switches
    pin: str  # output pin that responds
    sense: str  # 'positive_unate' | 'negative_unate'
    kind: str = "combinational"
    side: tuple = ()  # ((pin, 0|1), ...) for the inputs that do not switch


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)  # pin -> Liberty function
    arcs: tuple = ()
    pg_pins: tuple = ("VPWR", "VGND", "VPB", "VNB")
    sites: int = 1  # width in sites; used for area only until the cell's LEF exists
    physical_only: bool = False


CELLS = {
    "ob_inv_1": Cell(
        name="ob_inv_1",
        inputs=("A",),
        outputs={"Y": "!A"},
        arcs=(Arc(related="A", pin="Y", sense="negative_unate"),),
        sites=2,
    ),
    "ob_tapvpwrvgnd_1": Cell(name="ob_tapvpwrvgnd_1", pg_pins=("VPWR", "VGND"), physical_only=True),
    "ob_fill_1": Cell(name="ob_fill_1", physical_only=True),
}

# The order cells appear in the Liberty and Verilog files.
ORDER = ["ob_inv_1", "ob_tapvpwrvgnd_1", "ob_fill_1"]

PG_TYPE = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS_OF = {"VPWR": "VPB", "VGND": "VNB"}


def evaluate(function: str, values: dict) -> int:
    """Value of a Liberty function ('!' not, '&' or '*' and, '|' or '+' or, '^' xor) for 0/1 inputs."""
    expr = function.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    expr = expr.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    names = {k: bool(v) for k, v in values.items()}
    return int(bool(eval(expr, {"__builtins__": {}}, names)))  # names are our own pin names


def to_verilog(function: str) -> str:
    return function.replace("!", "~").replace("*", "&").replace("+", "|")
