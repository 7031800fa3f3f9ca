#!/usr/bin/env python3
"""Write an ngspice model header for one corner, for block benches run outside signoff."""
import os
import sys

CORNERS = {
    "tt": ("tt", "nom", "nom", 1.8, 27),
    "ss_cold": ("ss", "high", "high", 1.71, -40),
    "ss_hot": ("ss", "high", "high", 1.71, 85),
    "ff_cold": ("ff", "low", "low", 1.89, -40),
}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def main():
    name = sys.argv[1]
    if name not in CORNERS:
        sys.exit(f"unknown corner {name}")
    process, res, cap, vdd, temp = CORNERS[name]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {kit}/continuous/{part}.spice")
    lines.append(f".include {kit}/corners/{process}.spice")
    lines.append(f".include {kit}/corners/{process}/specialized_cells.spice")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines.append(f".include {kit}/rescap/{rescap}.spice")
    lines.append(f".include {kit}/rescap/{rescap}__lin.spice")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
