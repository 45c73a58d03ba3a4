"""Corner, model header, cell netlist and run folder of a command bench, from signoff or for a local run."""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# supply and temperature of the locked corners, for runs outside signoff
CORNERS = {"tt": (1.8, 25.0), "ss": (1.71, 125.0), "ff": (1.89, -40.0)}


@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float


def corner_setup(corner="tt", bench="lane"):
    """signoff's header, netlist and folder where it set them, else the kit's header and every lane leaf."""
    os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "tools" / "spiceinit"))
    corner = os.environ.get("SIGNOFF_CORNER") or corner
    if corner not in CORNERS and not os.environ.get("SIGNOFF_VDD"):
        raise ValueError(f"no corner {corner}")
    vdd, temp = CORNERS.get(corner, (None, None))
    vdd = float(os.environ.get("SIGNOFF_VDD") or vdd)
    temp = float(os.environ.get("SIGNOFF_TEMP") or temp)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench / corner)
    folder.mkdir(parents=True, exist_ok=True)

    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = ROOT / "build" / "hdr" / f"{corner}.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(subprocess.run([str(ROOT / "tools" / "header"), corner], check=True,
                                         capture_output=True, text=True).stdout)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {path}\n" for path in sorted((ROOT / "lane").glob("*.sp"))
                                   if path.name != "rx_lane.sp"))
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FileNotFoundError(f"missing {path}")
    return Setup(Path(header), Path(netlist), folder, corner, vdd, temp)
