"""Where the process kit and the flow live.  Only sky130A under $PDK_ROOT is accepted."""

import os
from pathlib import Path

from .errors import NoKit

KIT = "sky130A"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise NoKit(f"PDK={pdk} is not {KIT}")
    path = Path(root) / KIT
    if not (path / "libs.tech").is_dir():
        raise NoKit(f"$PDK_ROOT/{KIT}/libs.tech not found")
    return path


def kit_file(rel: str) -> Path:
    """A file of the kit, given relative to $PDK_ROOT/sky130A."""
    path = pdk_root() / rel
    if not path.exists():
        raise NoKit(f"$PDK_ROOT/{KIT}/{rel} not found")
    return path


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home).is_dir():
        raise NoKit("FLOW_HOME (OpenROAD-flow-scripts) is not set")
    return Path(home)


HS_PLATFORM = "platforms/sky130hs"  # under $FLOW_HOME: the kit's 3.33 um cells our rows share
HS_GDS = f"{HS_PLATFORM}/gds/sky130_fd_sc_hs.gds"
HS_LEF = f"{HS_PLATFORM}/lef/sky130_fd_sc_hs_merged.lef"


def hs_file(rel: str) -> Path:
    """A file of the flow's sky130_fd_sc_hs platform, given relative to $FLOW_HOME."""
    path = flow_home() / rel
    if not path.exists():
        raise NoKit(f"$FLOW_HOME/{rel} not found")
    return path


def magicrc() -> Path:
    return kit_file("libs.tech/magic/sky130A.magicrc")


def netgen_setup() -> Path:
    return kit_file("libs.tech/netgen/sky130A_setup.tcl")


def spice_lib() -> Path:
    # the combined library loads several times faster than libs.tech/ngspice's (kit-notes A.4)
    return kit_file("libs.tech/combined/sky130.lib.spice")
