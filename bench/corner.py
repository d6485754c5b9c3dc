#!/usr/bin/env python3
"""Model header, standard cells and ngspice start-up file of one corner for the plain decks: corner.py tt|ss|ff FOLDER"""

import os
import pathlib
import sys

CORNERS = {
    "tt": ("tt", "nom", "typical", 27, 1.8),
    "ss": ("ss", "high", "high", 125, 1.71),
    "ff": ("ff", "low", "low", -40, 1.89),
}
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def header(name):
    process, passives, rescap, temperature, vdd = CORNERS[name]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    lines = [f"* corner {name}"]
    lines += [f".param {param}=0" for param in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {param}=1" for param in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {kit}/continuous/parameters_fet_{process}.spice",
              f".include {kit}/continuous/parameters_res_{passives}.spice",
              f".include {kit}/continuous/parameters_cap_{passives}.spice"]
    lines += [f".include {kit}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {temperature}",
              f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def standard_cells():
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return f"* sky130_fd_sc_hd standard cells\n.include {library}\n"


def prepare(name, folder):
    """Write corner.spice, standard_cells.spice and .spiceinit into folder and return the header's path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "corner.spice"
    path.write_text(header(name))
    (folder / "standard_cells.spice").write_text(standard_cells())
    return path


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CORNERS:
        sys.exit(__doc__)
    prepare(sys.argv[1], sys.argv[2])
