"""Area of a schematic block estimated from its devices: each MOS with its source and drain
contacts, each MIM capacitor and resistor as drawn, then doubled for spacing and wiring."""

import argparse
import re
import sys
from pathlib import Path

CONTACTED_DIFFUSION_UM = 0.6
ROUTING_FACTOR = 2.0
SIZE = re.compile(r"\b(w|l|ng)=([0-9.]+)(u?)", re.I)


class AreaError(Exception):
    pass


def device_area_um2(line):
    words = line.split()
    kind = next((word for word in words[1:] if word in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh")), None)
    if kind is None:
        return None
    sizes = {name.lower(): float(value) for name, value, _ in SIZE.findall(line)}
    if "w" not in sizes or "l" not in sizes:
        raise AreaError(f"no w or l in: {line.strip()}")
    if kind.startswith("sg13_lv"):
        fingers = sizes.get("ng", 1)
        return sizes["w"] * (sizes["l"] + CONTACTED_DIFFUSION_UM * (fingers + 1) / fingers)
    return sizes["w"] * sizes["l"]


def block_area_um2(path):
    total = 0.0
    count = 0
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if re.match(r"\s*x\S*\s.*\bsoplar_\w+\s*$", line, re.I):
            raise AreaError(f"{path}: holds subcircuit instances, so its devices can't be summed line by line")
        area = device_area_um2(line)
        if area is not None:
            total += area
            count += 1
    if not count:
        raise AreaError(f"{path}: no kit device found")
    return total, ROUTING_FACTOR * total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in args.cells:
            devices, estimate = block_area_um2(path)
            print(f"{Path(path).stem}: devices {devices:.0f} um2, estimated {estimate:.0f} um2")
    except (OSError, AreaError) as error:
        print(f"area error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
