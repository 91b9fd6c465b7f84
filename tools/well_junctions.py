"""The drawn n-wells on the TIA core's signal nodes as junctions to the substrate, for an ac run.

Reads the layout script's well lines (`well nd: area = 123.4 um2, perimeter = 56.7 um`) and writes a
SPICE include that hangs the kit's n-well-to-substrate junction (ddnwpsub, the outer junction of its
isolation box, the nearest model the kit has for a plain n-well) from each of those nodes to vss, in
both receivers of benches/ac.sp. The extraction rules leave these junctions out."""
import re
import sys

WELL = re.compile(r"^well (\w+): area = ([0-9.]+) um2, perimeter = ([0-9.]+) um$")
RECEIVERS = ("xh", "xl")
CORE = "xrx.xcore.xtia"
SUPPLY_WELLS = {"vdd", "vtia"}


class WellError(Exception):
    pass


def read_wells(lines):
    """{node: (area um2, perimeter um)} from the script's output; other lines are passed over, a line
    that starts like a well line but does not parse fails."""
    wells = {}
    for line in lines:
        line = line.strip()
        if not line.startswith("well "):
            continue
        match = WELL.match(line)
        if not match:
            raise WellError(f"unreadable well line: {line!r}")
        node, area, perimeter = match.group(1), float(match.group(2)), float(match.group(3))
        if area <= 0 or perimeter <= 0:
            raise WellError(f"well {node}: area and perimeter must be positive")
        if perimeter ** 2 < 16 * area * (1 - 1e-6):
            raise WellError(f"well {node}: a perimeter of {perimeter} um cannot enclose {area} um2")
        if node in wells:
            raise WellError(f"well {node} is listed twice")
        wells[node] = (area, perimeter)
    signal = {node: value for node, value in wells.items() if node not in SUPPLY_WELLS}
    if not signal:
        raise WellError("no well on a signal node in the layout script's output")
    return signal


def include_text(wells):
    out = ["* n-well junctions of the drawn TIA core's signal nodes (tools/well_junctions.py, generated)"]
    for receiver in RECEIVERS:
        for node, (area, perimeter) in sorted(wells.items()):
            out.append(f"xwell_{receiver}_{node} {receiver}.{CORE}.{node} 0 ddnwpsub "
                       f"ab={area:g}p pb={perimeter:g}u")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: well_junctions.py LAYOUT_LOG INCLUDE", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            wells = read_wells(handle)
    except (OSError, WellError) as err:
        print(f"well_junctions: {err}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(include_text(wells))
    for node, (area, perimeter) in sorted(wells.items()):
        print(f"well {node}: {area:g} um2, {perimeter:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
