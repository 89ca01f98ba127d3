#!/usr/bin/env python3
"""restref n-well areas by net"""

import argparse
import pathlib
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "psd": (14, 0),
    "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "thickox": (44, 0),
    "via3": (49, 0), "metal4": (50, 0),
}
LABELS = (50, 25)
CONDUCTORS = ["cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"]

# schematic node of each core port in the testbenches, where xdut is the reference
PORT_NODES = {"vss": "0", "vdd": "vdd", "vref": "vref", "pg": "xdut.pg", "fasth": "xdut.fasth", "fastl": "xdut.fastl",
              "g1": "xdut.xcore.g1"}
STACK_PATH = "xdut.xcore.xstack"
HEADER = ["* restref n-well junctions",
          "* A stand-in for the well-to-substrate junctions of the drawn core, for schematic simulation only. LVS never sees it.",
          "* Each well net gets one kit ddnwpsub with the drawn area and perimeter (scripts/well_areas.py).",
          "* Nodes are named through the testbench instance xdut, and VDD and VREF by their testbench nets.",
          ""]


class WellError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def extract(path):
    """Wells, leakage units and net names of a GDS: {net: {"area", "perimeter", "wells", "units", "dummies", "gates"}}."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"{path}: not a readable layout ({error})") from error
    if len(layout.top_cells()) != 1:
        raise WellError(f"{path}: {len(layout.top_cells())} top cells, where one is needed")
    top = layout.top_cell()
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extraction.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    labels = extraction.make_text_layer(layout.layer(*LABELS), "labels")
    if layers["nwell"].is_empty():
        raise WellError(f"{path}: no NWell in cell {top.name}")

    # split active at the gates
    activ, poly, nwell = layers["activ"], layers["poly"], layers["nwell"]
    gate = activ & poly & nwell & layers["psd"]
    diffusion = activ - poly
    pdiff = diffusion & layers["psd"]
    ntap = (diffusion & nwell) - layers["psd"]
    ndiff = diffusion - layers["psd"] - nwell
    thin_gate = gate - layers["thickox"]
    thick_gate = gate & layers["thickox"]
    for name, region in (("pdiff", pdiff), ("ntap", ntap), ("ndiff", ndiff), ("thin_gate", thin_gate), ("thick_gate", thick_gate)):
        extraction.register(region, name)

    # extract the PMOS devices, thin and thick oxide apart
    extraction.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS_LV"), {"SD": pdiff, "G": thin_gate, "P": poly, "W": nwell})
    extraction.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS_HV"), {"SD": pdiff, "G": thick_gate, "P": poly, "W": nwell})

    # connect wells through their taps up to the labelled Metal4
    for region in (nwell, ntap, pdiff, ndiff, poly, *(layers[name] for name in CONDUCTORS)):
        extraction.connect(region)
    extraction.connect(nwell, ntap)
    for region in (ntap, pdiff, ndiff, poly):
        extraction.connect(region, layers["cont"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extraction.connect(layers[lower], layers[upper])
    extraction.connect(layers["metal4"], labels)
    extraction.extract_netlist()
    circuit = extraction.netlist().circuit_by_name(top.name)

    # gather each well net
    groups = {}
    for net in circuit.each_net():
        region = extraction.shapes_of_net(net, nwell, True).merged()
        if region.is_empty():
            continue
        groups[net.cluster_id] = {"net": net, "area": region.area() * layout.dbu ** 2,
                                  "perimeter": region.perimeter() * layout.dbu, "wells": region.count(),
                                  "units": 0.0, "dummies": 0.0, "gates": set()}

    # sort the thin-oxide devices, flattened into the top cell, that tie source, drain and well into units and shorted dummies
    extraction.netlist().flatten()
    circuit = extraction.netlist().circuit_by_name(top.name)
    for device in circuit.each_device():
        if device.device_class().name != "PMOS_LV":
            continue
        nets = {terminal: device.net_for_terminal(terminal) for terminal in ("S", "G", "D", "B")}
        if any(net is None for net in nets.values()) or len({nets[key].cluster_id for key in "SDB"}) != 1:
            continue
        group = groups[nets["B"].cluster_id]
        width = device.parameter("W")
        if nets["G"].cluster_id == nets["B"].cluster_id:
            group["dummies"] += width
        else:
            group["units"] += width
            group["gates"].add(nets["G"].cluster_id)
    return name_groups(groups)


def name_groups(groups):
    """Key the wells by net name, naming the unlabelled stack wells down from vref."""
    named = {key: group["net"].name for key, group in groups.items() if group["net"].name}
    labelled = {name: key for key, name in named.items()}
    if "vref" not in labelled:
        raise WellError("no well sits on the labelled net vref, so the stack wells cannot be named")
    edges = {key: group["gates"] for key, group in groups.items()}
    named.update(chain_names(edges, labelled["vref"], set(named)))
    unnamed = [key for key in groups if key not in named]
    if unnamed:
        raise WellError(f"{len(unnamed)} wells sit on nets that are neither labelled nor on the stack")
    return {named[key]: {field: value for field, value in group.items() if field not in ("net", "gates")}
            for key, group in groups.items()}


def chain_names(edges, top, known):
    """Name the stack wells: the unit in well s(k) has its gate on s(k+1), and the last one on top (vref)."""
    found, gate = [], top
    while True:
        below = [well for well, gates in edges.items() if gate in gates and well not in known and well not in found]
        if not below:
            break
        if len(below) > 1:
            raise WellError(f"{len(below)} unlabelled wells hold a unit gated from the same net")
        found.append(below[0])
        gate = below[0]
    return {well: f"s{len(found) - 1 - index}" for index, well in enumerate(found)}


def spice_node(net):
    if net in PORT_NODES:
        return PORT_NODES[net]
    if net.startswith("s") and net[1:].isdigit():
        return f"{STACK_PATH}.{net}"
    raise WellError(f"net {net} has no schematic node")


def diode_lines(groups):
    """One kit ddnwpsub for each well net, area and perimeter in metres."""
    lines = []
    for net in sorted(groups, key=order):
        group = groups[net]
        if group["area"] <= 0 or group["perimeter"] <= 0:
            raise WellError(f"well on {net}: area {group['area']} and perimeter {group['perimeter']} must be positive")
        lines.append(f"xdw_{net} {spice_node(net)} 0 ddnwpsub ab={group['area']:.2f}e-12 pb={group['perimeter']:.2f}e-6")
    return lines


def order(net):
    if net.startswith("s") and net[1:].isdigit():
        return (1, int(net[1:]), net)
    return (0, 0, net)


def table(groups):
    rows = ["net      wells  area um2   perimeter um  unit width um  dummy width um  area um2 per um"]
    for net in sorted(groups, key=order):
        group = groups[net]
        share = f"{group['area'] / group['units']:.4f}" if group["units"] else "-"
        rows.append(f"{net:8} {group['wells']:5d}  {group['area']:10.1f}  {group['perimeter']:12.1f}  "
                    f"{group['units']:13.1f}  {group['dummies']:14.1f}  {share:>15}")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--spice", type=pathlib.Path, help="write the diode lines here")
    arguments = parser.parse_args()
    try:
        progress(f"well_areas: extracting {arguments.gds}")
        groups = extract(arguments.gds)
        progress(f"well_areas: {sum(group['wells'] for group in groups.values())} wells on {len(groups)} nets")
        print(table(groups))
        if arguments.spice:
            lines = diode_lines(groups)
            arguments.spice.write_text("\n".join(HEADER + lines) + "\n")
            progress(f"well_areas: wrote {len(lines)} diodes to {arguments.spice}")
    except WellError as error:
        print(f"well_areas failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
