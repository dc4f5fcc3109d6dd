#!/usr/bin/env python3
# ==============================================================================
# header.py                Kit header for block benches run outside signoff
# ==============================================================================
"""Write the model header of one corner for a block bench.

signoff writes its own header for every [[bench]]; this one serves the block
benches of the Makefile, which have no rows and are run while designing.
"""

import argparse
import os
import sys

CORNERS = {
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical", 27.0, 1.80),
    "ss": ("ss", "high", "high", "res_high__cap_high", 125.0, 1.71),
    "ff": ("ff", "low", "low", "res_low__cap_low", -40.0, 1.89),
}


PASSIVES = {"typical": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
            "low": ("low", "res_low__cap_low")}


def header(corner, temp=None, vdd=None, seed=1, mismatch=False, passives=None):
    if corner not in CORNERS:
        raise SystemExit(f"header.py: unknown corner '{corner}'")
    process, res, cap, rescap, temp0, vdd0 = CORNERS[corner]
    if passives is not None:
        if passives not in PASSIVES:
            raise SystemExit(f"header.py: unknown passives corner '{passives}'")
        res, rescap = PASSIVES[passives]
        cap = res
    temp = temp0 if temp is None else temp
    vdd = vdd0 if vdd is None else vdd
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "combined")
    if not os.path.isdir(kit):
        raise SystemExit(f"header.py: kit models not found at {kit}")
    switch = 1 if mismatch else 0
    lines = [
        f"* {corner} temp={temp:g} vdd={vdd:g} passives={res}",
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--passives", choices=sorted(PASSIVES),
                        help="resistor and capacitor corner, by default the transistors'")
    parser.add_argument("-o", "--output", default="-")
    args = parser.parse_args(argv)
    text = header(args.corner, args.temp, args.vdd, args.seed, passives=args.passives)
    if args.output == "-":
        sys.stdout.write(text)
    else:
        with open(args.output, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
