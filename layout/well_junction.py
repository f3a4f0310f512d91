# ============================================================================
#  well_junction.py      isolated p-well junction added to the extraction
# ============================================================================
"""Magic extracts an isolated p-well over deep n-well as an area term only,
with no sidewall and no fall with reverse bias. The rest of the kit's
junction is added as one capacitor from each island's net to the net of the
n-well around it, at the reverse bias that the block's own operating point
puts across it."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

REVERSE_BIAS = 0.9            # V, by default VDD less the core's follower sources
DIODE        = "sky130_fd_pr__model__parasitic__diode_pw2dn"
DIODE_CARD   = f"libs.tech/ngspice/parasitics/{DIODE}.model.spice"
CORNER_CARD  = "libs.tech/ngspice/corners/tt/nonfet.spice"
MAGIC_TECH   = "libs.tech/magic/sky130A.tech"

# ---------------------------------------------------------------- layers
DNWELL = (64, 18)
NWELL  = (64, 20)
TAP    = (65, 44)
LICON  = (66, 44)

# Conductor, its label, the cut up to the next conductor and the layer where
# that cut lands on something else: a via3 on a MIM's top plate reaches the
# plate, not metal3.
STACK = (((67, 20), (67, 5), (67, 44), None),
         ((68, 20), (68, 5), (68, 44), None),
         ((69, 20), (69, 5), (69, 44), None),
         ((70, 20), (70, 5), (70, 44), (89, 44)),
         ((71, 20), (71, 5), None,     None))


class JunctionError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Kit numbers
# ----------------------------------------------------------------------------

def _read(path):
    if not path.is_file():
        raise JunctionError(f"{path} is missing")
    return path.read_text()


def _card_values(text):
    """Parameter expressions of '+ name = value' lines, quotes removed."""
    values = {}
    for name, value in re.findall(r"^\+\s*(\w+)\s*=\s*('[^']*'|\S+)", text, re.M):
        values[name.lower()] = value.strip("'")
    return values


def _evaluate(expression, names):
    """A product and quotient of numbers and named values."""
    tokens = re.split(r"\s*([*/])\s*", expression.strip())
    result, operator = 1.0, "*"
    for index, token in enumerate(tokens):
        if index % 2:
            operator = token
            continue
        if token.lower() in names:
            value = names[token.lower()]
        else:
            try:
                value = float(token)
            except ValueError:
                raise JunctionError(f"cannot evaluate '{expression}' at '{token}'") from None
        result = result * value if operator == "*" else result / value
    return result


def kit_junction(kit):
    """Area and sidewall coefficients of the kit's p-well to deep n-well
    junction (F/um2, V, exponent and F/um, V, exponent), and Magic's own
    area term for the same overlap (F/um2). The netlist serves every corner
    with one value, so the junction is taken at tt."""
    kit = Path(kit)
    model = _read(kit / DIODE_CARD)
    found = re.search(rf"^\.model\s+{DIODE}\s+d\b(.*?)(?=^\s*\.|\Z)", model, re.M | re.S | re.I)
    if not found:
        raise JunctionError(f"{kit / DIODE_CARD} holds no .model {DIODE}")
    card = _card_values(found[1])
    corner = {name: _evaluate(value, {}) for name, value in _card_values(_read(kit / CORNER_CARD)).items()
              if name.startswith(DIODE)}

    # the card scales cj and cjsw to one um2 and one um of junction
    wanted = ("cj", "pb", "mj", "cjsw", "php", "mjsw")
    missing = [name for name in wanted if name not in card]
    if missing:
        raise JunctionError(f"{kit / DIODE_CARD} gives no {', '.join(missing)}")
    junction = {name: _evaluate(card[name], corner) for name in wanted}

    # Magic's overlap of p-well on deep n-well, in aF/um2, the first style's
    tech = _read(kit / MAGIC_TECH)
    overlap = re.search(r"^\s*defaultoverlap\s+pwell\s+\S+\s+dnwell\s+\S+\s+([0-9.eE+-]+)", tech, re.M)
    if not overlap:
        raise JunctionError(f"{kit / MAGIC_TECH} gives no overlap of pwell on dnwell")
    return junction, float(overlap[1]) * 1e-18


def missing_capacitance(area, perimeter, junction, extracted, bias=REVERSE_BIAS):
    """Kit junction at the reverse bias, less the extracted area term."""
    bottom = junction["cj"] * area / (1 + bias / junction["pb"]) ** junction["mj"]
    side = junction["cjsw"] * perimeter / (1 + bias / junction["php"]) ** junction["mjsw"]
    return bottom + side - extracted * area


# ----------------------------------------------------------------------------
#  Islands in the layout
# ----------------------------------------------------------------------------

def islands(gds):
    """Area (um2) and perimeter (um) of the isolated p-well islands on each
    net, and the net of the n-well around them, traced from the islands'
    taps up the metal stack to the labels."""
    gds = Path(gds)
    if not gds.is_file():
        raise JunctionError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise JunctionError(f"cannot read {gds}: {error}") from error
    if len(layout.top_cells()) != 1:
        raise JunctionError(f"{gds} holds {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()
    top.flatten(True)
    unit = layout.dbu

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    dnwell = l2n.make_layer(layout.layer(*DNWELL), "dnwell")
    nwell = l2n.make_layer(layout.layer(*NWELL), "nwell")
    tap = l2n.make_layer(layout.layer(*TAP), "tap")
    licon = l2n.make_layer(layout.layer(*LICON), "licon")
    pwell = dnwell - nwell
    ring = dnwell & nwell
    l2n.register(pwell, "pwell")
    l2n.register(ring, "ring")
    if pwell.is_empty():
        raise JunctionError(f"{gds} has no p-well island inside deep n-well")

    # wells to their taps, taps up through the stack
    for layer in (pwell, ring, tap, licon):
        l2n.connect(layer)
    l2n.connect(pwell, tap)
    l2n.connect(ring, tap)
    l2n.connect(tap, licon)
    below = licon
    for level, (metal, label, cut, elsewhere) in enumerate(STACK):
        conductor = l2n.make_layer(layout.layer(*metal), f"metal{level}")
        texts = l2n.make_text_layer(layout.layer(*label), f"label{level}")
        l2n.connect(conductor)
        l2n.connect(conductor, texts)
        l2n.connect(below, conductor)
        if cut:
            below = l2n.make_layer(layout.layer(*cut), f"cut{level}")
            if elsewhere:
                below = below - l2n.make_layer(layout.layer(*elsewhere), f"under{level}")
                l2n.register(below, f"cut{level}_here")
            l2n.connect(below)
            l2n.connect(conductor, below)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    found, rings = {}, set()
    for net in circuit.each_net():
        wells = l2n.shapes_of_net(net, pwell, True).merged()
        if not l2n.shapes_of_net(net, ring, True).is_empty():
            rings.add(net.name)
        if wells.is_empty():
            continue
        if not net.name:
            raise JunctionError(f"{wells.count()} p-well island(s) at {wells.bbox()} reach no label")
        area = wells.area() * unit * unit
        perimeter = wells.perimeter() * unit
        count, total_area, total_perimeter = found.get(net.name, (0, 0.0, 0.0))
        found[net.name] = (count + wells.count(), total_area + area, total_perimeter + perimeter)
    if len(rings) != 1 or None in rings or "" in rings:
        raise JunctionError(f"the n-well around the islands is on nets {sorted(map(str, rings))}, not one labelled net")
    return found, rings.pop()


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

def append(netlist_text, capacitors, ring, bias=REVERSE_BIAS):
    """Capacitor lines ahead of the netlist's single .ends, on the nets as
    the netlist spells them."""
    lines = netlist_text.splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or len(ends) != 1:
        raise JunctionError("the netlist must hold exactly one subcircuit")
    nets = {}
    for line in lines[header[0]:ends[0]]:
        if line.startswith("*"):
            continue
        for word in line.split()[1:]:
            if "=" not in word:
                nets.setdefault(word.lower(), word)

    def spelled(name):
        if name.lower() not in nets:
            raise JunctionError(f"net {name} of the layout is not in the netlist")
        return nets[name.lower()]

    added = [f"* isolated p-well junction at {bias:g} V of reverse bias beyond Magic's area term,"
             " generated by layout/well_junction.py"]
    for number, (net, farad) in enumerate(sorted(capacitors.items()), start=1):
        added.append(f"CWELL{number} {spelled(net)} {spelled(ring)} {farad:.4g}")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Add the isolated p-well junction to an extraction.")
    parser.add_argument("gds")
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="netlist written with the junction")
    parser.add_argument("--kit", default=Path(os.environ.get("PDK_ROOT", "")) / "sky130A",
                        help="kit folder (default $PDK_ROOT/sky130A)")
    parser.add_argument("--bias", type=float, default=REVERSE_BIAS,
                        help=f"reverse bias in V, VDD less the islands' DC level (default {REVERSE_BIAS}, the core's)")
    options = parser.parse_args(arguments)
    if not options.bias > 0:
        sys.exit(f"well_junction: the reverse bias must be positive, not {options.bias} V")
    try:
        junction, extracted = kit_junction(options.kit)
        found, ring = islands(options.gds)
        capacitors = {}
        for net, (_, area, perimeter) in found.items():
            if net == ring:
                raise JunctionError(f"a p-well island is tied to its own n-well ring, {ring}")
            capacitors[net] = missing_capacitance(area, perimeter, junction, extracted, options.bias)
            if capacitors[net] <= 0:
                raise JunctionError(f"the extraction already holds the junction of {net}")
        text = append(_read(Path(options.source)), capacitors, ring, options.bias)
    except JunctionError as error:
        sys.exit(f"well_junction: {error}")
    Path(options.target).write_text(text)
    for net, (count, area, perimeter) in sorted(found.items()):
        print(f"well_junction: {net} on {count} island(s) of {area:.1f} um2 and {perimeter:.1f} um in all, "
              f"{capacitors[net] * 1e15:.1f} fF to {ring}")


if __name__ == "__main__":
    main()
