"""What each cell does, in one place: pins, function, timing arcs.  Everything the characteriser,
the Liberty writer and the Verilog writer know about a cell's behaviour comes from here.

A combinational arc is measured with one ramp up and one ramp down on `related` while every other
input sits at its `side` value.  A latch (cell.latch set) is characterised by char/latchchar.py from
its Latch description: D->Q while transparent (combinational, positive_unate), enable->Q at the
opening edge (rising_edge / falling_edge, non_unate), D setup and hold against the closing edge, the
enable's min_pulse_width, input and internal power and leakage per state.  A clock gate (cell.clock_gate
set) is characterised by char/gatechar.py from its ClockGate description: CLK->GCLK (combinational,
positive_unate, the gate enabled), the enable's setup and hold against the clock edge that closes its
latch, the clock's min_pulse_width high and low, power and leakage per state.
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
class Latch:
    data: str  # data input, Liberty data_in
    enable: str  # enable pin (a clock: 'clock : true')
    active: int  # 1: transparent while the enable is high (Liberty enable "GATE"); 0: while low ("!GATE_N")

    @property
    def opening(self):  # the enable edge that makes the latch transparent
        return "rise" if self.active else "fall"

    @property
    def closing(self):  # the enable edge that captures D: setup and hold are measured against it
        return "fall" if self.active else "rise"

    @property
    def enable_function(self):
        return self.enable if self.active else f"!{self.enable}"


@dataclass(frozen=True)
class ClockGate:
    """An integrated clock gate: out = clock & latched enable (latch_posedge: the enable latch is
    transparent while the clock is low, so it holds while the clock is high)."""
    clock: str  # clock_gate_clock_pin
    enable: str  # clock_gate_enable_pin
    out: str  # clock_gate_out_pin
    state: str  # the latched enable: the Liberty internal pin (and the CDL net of that name)
    kind: str = "latch_posedge"  # clock_gating_integrated_cell

    @property
    def closing(self):  # the clock edge that closes the enable latch: setup and hold against it
        return "rise"

    @property
    def statetable(self):
        """(inputs, state, table): the latch in Liberty's statetable form; while the clock is high
        the state holds (N), while it is low it follows the enable."""
        return (f"{self.clock} {self.enable}", self.state, "L L : - : L, L H : - : H, H - : - : N")

    @property
    def function(self):
        return f"{self.clock} & {self.state}"


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)  # pin -> Liberty function
    arcs: tuple = ()
    pg_pins: tuple = ("VPWR", "VGND", "VPB", "VNB")
    sites: int = 1  # width in sites; used for area only until the cell's LEF exists
    physical_only: bool = False
    latch: Latch = None  # set for a latch: its state IQ / IQ_N, Q = IQ
    clock_gate: ClockGate = None  # set for an integrated clock gate


CELLS = {
    "ob_inv_1": Cell(
        name="ob_inv_1",
        inputs=("A",),
        outputs={"Y": "!A"},
        arcs=(Arc(related="A", pin="Y", sense="negative_unate"),),
        sites=2,
    ),
    "ob_dlxtp_1": Cell(
        name="ob_dlxtp_1",
        inputs=("D", "GATE"),
        outputs={"Q": "IQ"},
        latch=Latch(data="D", enable="GATE", active=1),
        sites=13,
    ),
    "ob_dlxtn_1": Cell(
        name="ob_dlxtn_1",
        inputs=("D", "GATE_N"),
        outputs={"Q": "IQ"},
        latch=Latch(data="D", enable="GATE_N", active=0),
        sites=13,
    ),
    "ob_dlclkp_1": Cell(
        name="ob_dlclkp_1",
        inputs=("CLK", "GATE"),
        outputs={"GCLK": "CLK & M"},
        clock_gate=ClockGate(clock="CLK", enable="GATE", out="GCLK", state="M"),
        sites=13,
    ),
    "ob_tapvpwrvgnd_1": Cell(name="ob_tapvpwrvgnd_1", pg_pins=("VPWR", "VGND"), physical_only=True),
    "ob_fill_1": Cell(name="ob_fill_1", physical_only=True),
}

# The order cells appear in the Liberty and Verilog files.
ORDER = ["ob_inv_1", "ob_dlxtp_1", "ob_dlxtn_1", "ob_dlclkp_1", "ob_tapvpwrvgnd_1", "ob_fill_1"]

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
