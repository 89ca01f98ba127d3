# restref_core layout

import math
import os
import re
import time
from collections import Counter, defaultdict

import pya

ROOT = os.getcwd()
SCHEMATIC = os.path.join(ROOT, "spice", "restref_core.sp")
TOP = "restref_core"
GDS = os.path.join(ROOT, "build", "layout", "restref_core.gds")
PNG = os.path.join(ROOT, "doc", "restref_core_layout.png")
LIBRARY = "SG13_dev"
STARTED = time.time()

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

# wiring grid, in nm
VIA = 190
PAD = 290
STUB = 290
TRACK = 280
TRACK_PITCH = 1000
BUS = 400
BUS_PITCH = 1200
CONT = 160
CONT_PITCH = 400

# bipolar arrays
NPN_ROW_GAP = 2000
NPN_SLOTS = [1600 + 650 * i for i in range(5)]

# leakage columns
LEAK_COLUMN_GAP = 1000
LEAK_WELL_MARGIN = 400
LEAK_LINES = [900, 1700, 2500]
LEAK_PITCH_Y = 12600

# MOS rows
MOS_GAP = 2500
BAND_MARGIN = 700

MOS_MODELS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}


def log(message):
    print(f"[{time.time() - STARTED:6.1f} s] {message}", flush=True)


# Schematic reading

def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def read_lines(path):
    lines = []
    for raw in open(path).read().split("\n"):
        line = re.split(r"\s;|\s\$\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
            continue
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            lines += read_lines(os.path.join(os.path.dirname(path), name))
            continue
        lines.append(line.strip())
    return lines


def read_subcircuits(path):
    subcircuits, current = {}, None
    for line in read_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = {"ports": words[2:], "elements": []}
            subcircuits[words[1].lower()] = current
        elif key == ".ends":
            current = None
        elif current is not None and key[0] == "x":
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current["elements"].append({"name": words[0], "nodes": plain[:-1], "model": plain[-1], "params": params})
    return subcircuits


def flatten(path, top):
    subcircuits = read_subcircuits(path)
    devices, claimed = [], {}

    def net_name(scope, local):
        if claimed.setdefault(local, scope) == scope:
            return local
        return f"{scope}.{local}"

    def walk(name, mapping, scope):
        for element in subcircuits[name]["elements"]:
            model = element["model"]
            nodes = [mapping.get(node) or net_name(scope, node) for node in element["nodes"]]
            if model.lower() in subcircuits:
                inner = subcircuits[model.lower()]
                walk(model.lower(), dict(zip(inner["ports"], nodes)), f"{scope}.{element['name']}".strip("."))
                continue
            count = int(spice_value(element["params"].pop("m", "1")))
            for index in range(count):
                suffix = f"[{index}]" if count > 1 else ""
                devices.append({"name": f"{scope}.{element['name']}{suffix}".strip("."), "model": model,
                                "nodes": nodes, "params": dict(element["params"])})

    ports = subcircuits[top]["ports"]
    for port in ports:
        claimed[port] = ""
    walk(top, {port: port for port in ports}, "")
    return ports, devices


# Drawing helpers

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.indexes = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        if right < left:
            left, right = right, left
        if top < bottom:
            bottom, top = top, bottom
        self.cell.shapes(self.indexes[layer]).insert(pya.Box(int(left), int(bottom), int(right), int(top)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half + size % 2, y + half + size % 2)

    def via(self, lower, cut, upper, x, y, lower_pad=PAD, upper_pad=PAD):
        self.square(lower, x, y, lower_pad)
        self.square(cut, x, y, VIA)
        self.square(upper, x, y, upper_pad)

    def text(self, layer, label, x, y):
        self.cell.shapes(self.indexes[layer]).insert(pya.Text(label, pya.Trans(int(x), int(y))))

    def contacts(self, left, right, y):
        count = max(1, (right - left - CONT) // CONT_PITCH + 1)
        start = (left + right) // 2 - ((count - 1) * CONT_PITCH) // 2
        for index in range(count):
            self.square("Cont", start + index * CONT_PITCH, y, CONT)


class Pcells:
    """Each variant is made once, one PCell call at a time."""

    def __init__(self, layout):
        self.layout, self.made = layout, {}

    def get(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"{LIBRARY} has no PCell {name}")
            self.made[key] = cell
        return self.made[key]


def raw_boxes(cell, layer):
    layout = cell.layout()
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return sorted(set((box.left, box.bottom, box.right, box.top) for box in found))


# Bipolar unit

class NpnUnit:
    """npn13G2 with its ring tied to the substrate and landing pads for C, B and E."""

    def __init__(self, layout, pcells, nx, shorted=False):
        self.nx = nx
        device = pcells.get("npn13G2", {"Nx": nx})
        self.cell = layout.create_cell(f"npn13g2_unit_nx{nx}" + ("_shorted" if shorted else ""))
        self.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        canvas = Canvas(layout, self.cell)
        box = device.bbox()
        self.left, self.right, self.bottom, self.top = box.left, box.right, box.bottom, box.top
        metal1 = raw_boxes(device, "Metal1")
        collector = max((b for b in metal1 if b[1] > 900), key=lambda b: b[2] - b[0])
        base = max((b for b in metal1 if b[3] < -900), key=lambda b: b[2] - b[0])
        emitter = max(raw_boxes(device, "Metal2"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        ring = [b for b in raw_boxes(device, "Activ") if b[1] < -2000]

        # land the collector and base on Metal2
        middle = (collector[0] + collector[2]) // 2 // 10 * 10
        collector_y = (collector[1] + collector[3]) // 2
        base_y = (base[1] + base[3]) // 2
        canvas.square("Via1", middle, collector_y, VIA)
        canvas.box("Metal2", middle - PAD // 2, collector_y - VIA // 2 - 5, middle + PAD // 2, collector_y + VIA // 2 + 50)
        canvas.square("Via1", middle, base_y, VIA)
        canvas.box("Metal2", middle - PAD // 2, base_y - VIA // 2 - 50, middle + PAD // 2, base_y + VIA // 2 + 5)

        # bring the emitter out beside its plate
        tab_x = emitter[2] + 580
        canvas.box("Metal2", emitter[2] - 100, -200, tab_x + STUB // 2, 200)

        # tie the ring to the substrate
        # The PCell leaves its p+ ring without contacts. Contacted on every unit, the ring
        # keeps each collector within reach of a tie (LU.b) without ptap rows in the array.
        ring_bottom = -3130 if not ring else min(b[1] for b in ring)
        tie_y = ring_bottom + 250
        canvas.contacts(self.left + 400, self.right - 400, tie_y)
        canvas.box("Metal1", self.left, tie_y - 130, self.right, tie_y + 130)
        self.tie_y = tie_y

        self.pins = {"c": (middle, collector_y + VIA // 2 + 50, +1), "b": (middle, base_y - VIA // 2 - 50, -1),
                     "e": (tab_x, 0, 0)}

        # join all three terminals of a dummy at the emitter tab, so that it needs one track
        if shorted:
            canvas.box("Metal2", middle - PAD // 2, collector_y - VIA // 2 - 5, tab_x + STUB // 2, collector_y + VIA // 2 + 50)
            canvas.box("Metal2", middle - PAD // 2, base_y - VIA // 2 - 50, tab_x + STUB // 2, base_y + VIA // 2 + 5)
            canvas.box("Metal2", tab_x - STUB // 2, base_y - VIA // 2 - 50, tab_x + STUB // 2, collector_y + VIA // 2 + 50)
            self.pins = {"e": (tab_x, 0, 0)}
        self.width = self.right - self.left
        self.height = self.top - self.bottom


# MOS wrapper

class MosUnit:
    """A kit MOS PCell with its fingers strapped, a body tap below and landing pads for every terminal.

    shared: source, drain and body on one net (a leakage unit), with the gate strapped along its whole length.
    """

    def __init__(self, layout, pcells, model, w, l, ng, shared=False):
        kind = MOS_MODELS[model]
        self.model, self.kind, self.shared = model, kind, shared
        self.pmos = kind.startswith("pmos")
        self.thick = kind.endswith("HV")
        device = pcells.get(kind, {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "ng": ng})
        self.cell = layout.create_cell(f"{kind}_w{w}_l{l}_ng{ng}" + ("_shared" if shared else ""))
        self.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        canvas = Canvas(layout, self.cell)
        active = max(raw_boxes(device, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        width, finger = active[2], active[3]
        strips = sorted({(b[0], b[2]) for b in raw_boxes(device, "Metal1") if b[1] == 0 and b[3] == finger})
        gates = sorted({(b[0], b[2]) for b in raw_boxes(device, "GatPoly")})
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{kind} w={w} l={l} ng={ng}: {len(strips)} strips and {len(gates)} fingers")
        sources, drains = strips[0::2], strips[1::2]
        self.finger, self.active = finger, width

        # strap the gates above the fingers
        poly_bottom, poly_top = finger + 180, finger + 600 if shared else finger + 480
        if shared:
            canvas.box("GatPoly", gates[0][0], poly_bottom, gates[-1][1], poly_top)
            canvas.box("Metal1", gates[0][0], finger + 310, gates[-1][1], finger + 570)
            canvas.contacts(gates[0][0] + 200, gates[-1][1] - 200, finger + 440)
            self.gate_bar = (gates[-1][1], finger + 310, finger + 570)
        else:
            pad_left, pad_right = -900, -540
            canvas.box("GatPoly", pad_left, poly_bottom, gates[-1][1], poly_top)
            canvas.box("GatPoly", pad_left, poly_bottom, pad_right, poly_bottom + 360)
            canvas.square("Cont", (pad_left + pad_right) // 2, poly_bottom + 180, CONT)
            canvas.square("Metal1", (pad_left + pad_right) // 2, poly_bottom + 180, PAD + 10)
            canvas.square("Via1", (pad_left + pad_right) // 2, poly_bottom + 180, VIA)
            canvas.square("Metal2", (pad_left + pad_right) // 2, poly_bottom + 180, PAD)
            self.gate_pin = ((pad_left + pad_right) // 2, poly_bottom + 180, +1)

        # strap the drains above the gate strap
        if not shared:
            drain_bottom = finger + 700
            for left, right in drains:
                canvas.box("Metal1", left, finger, right, drain_bottom + 300)
            low, high = drains[0][0], drains[-1][1]
            middle = (low + high) // 2
            low, high = min(low, middle - 300), max(high, middle + 300)
            canvas.box("Metal1", low, drain_bottom, high, drain_bottom + 300)
            canvas.square("Via1", middle, drain_bottom + 150, VIA)
            canvas.square("Metal2", middle, drain_bottom + 150, PAD)
            self.drain_pin = (middle, drain_bottom + 150, +1)
            self.top = drain_bottom + 300
        else:
            self.top = poly_top

        # strap the sources below
        source_strips = strips if shared else sources
        for left, right in source_strips:
            canvas.box("Metal1", left, -300, right, 0)
        low, high = source_strips[0][0], source_strips[-1][1]
        if not shared:
            low, high = min(low, -150), max(high, low + 600)
        canvas.box("Metal1", low, -600, high, -300)

        # tap the body below the sources
        tap_low, tap_high = -1500, -1100
        canvas.box("Activ", 0, tap_low, width, tap_high)
        canvas.contacts(200, width - 200, (tap_low + tap_high) // 2)
        if shared:
            canvas.box("Metal1", 0, tap_low + 70, width, -300)
        else:
            canvas.box("Metal1", 0, tap_low + 70, width, tap_high - 70)
        if not self.pmos:
            canvas.box("pSD", -30, tap_low - 30, width + 30, tap_high + 30)

        # draw the well and thick oxide
        box = self.cell.bbox()
        margin = 620 if self.thick else 400
        if self.pmos:
            well = pya.Box(min(box.left, -margin), tap_low - margin, max(box.right, width + margin), max(box.top, finger + 310))
            if self.thick:
                well = pya.Box(well.left, well.bottom, well.right, max(well.top, finger + 620))
            canvas.box("NWell", well.left, well.bottom, well.right, well.top)
            self.well = well
        else:
            self.well = None
        if self.thick:
            box = self.cell.bbox()
            canvas.box("ThickGateOx", box.left - 300, box.bottom - 300, box.right + 300, box.top + 300)

        # land the source and body on Metal2
        if not shared:
            source_x = (low + high) // 2 if high - low < 2000 else low + 450
            tap_x = max(width - 450, source_x + 900)
            if tap_x + 150 > width:
                canvas.box("Metal1", width - 200, tap_low + 70, tap_x + 150, tap_high - 70)
            canvas.square("Via1", source_x, -450, VIA)
            canvas.square("Metal2", source_x, -450, PAD)
            canvas.square("Via1", tap_x, -1300, VIA)
            canvas.square("Metal2", tap_x, -1300, PAD)
            self.source_pin = (source_x, -450, -1)
            self.tap_pin = (tap_x, -1300, -1)

        box = self.cell.bbox()
        self.left, self.right, self.bottom, self.top = box.left, box.right, box.bottom, box.top
        self.width, self.height = box.width(), box.height()


# Tracks and buses

class Band:
    """Horizontal Metal3 tracks, one a net, fed by Metal2 stubs from pins."""

    def __init__(self, slots):
        self.slots, self.tracks, self.pins = list(slots), {}, []

    def free(self):
        return len(self.slots) - len(self.tracks)

    def track(self, net):
        if net not in self.tracks:
            if not self.free():
                raise RuntimeError(f"no track left for {net}: {sorted(self.tracks)}")
            self.tracks[net] = self.slots[len(self.tracks)]
        return self.tracks[net]

    def add(self, net, x, y):
        self.track(net)
        self.pins.append((net, int(x), int(y)))


def pick_band(net, upper, lower):
    if net in upper.tracks:
        return upper
    if net in lower.tracks:
        return lower
    return upper if upper.free() >= lower.free() else lower


class Router:
    def __init__(self, canvas):
        self.canvas, self.bands = canvas, []

    def band(self, slots):
        self.bands.append(Band(slots))
        return self.bands[-1]

    def nets(self):
        return {net for band in self.bands for net in band.tracks}

    def finish(self, left, order):
        canvas = self.canvas
        nets = sorted(self.nets(), key=lambda net: (order.index(net) if net in order else len(order), natural(net)))
        bus_x = {net: left + BUS // 2 + index * BUS_PITCH for index, net in enumerate(nets)}
        reach = defaultdict(list)

        # drop each pin onto its track
        for band in self.bands:
            ends = defaultdict(int)
            for net, x, y in band.pins:
                track = band.tracks[net]
                canvas.box("Metal2", x - STUB // 2, min(y, track - STUB // 2), x + STUB // 2, max(y, track + STUB // 2))
                canvas.square("Via2", x, track, VIA)
                ends[net] = max(ends[net], x)
            for net, track in band.tracks.items():
                canvas.box("Metal3", bus_x[net] - 200, track - TRACK // 2, ends[net] + 200, track + TRACK // 2)
                canvas.square("Via3", bus_x[net], track, VIA)
                reach[net].append(track)

        # run one bus a net down the channel
        for net in nets:
            low, high = min(reach[net]), max(reach[net])
            canvas.box("Metal4", bus_x[net] - BUS // 2, low - 300, bus_x[net] + BUS // 2, high + 300)
        return bus_x, reach


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


# Common-centroid grids

def orbits(rows, columns):
    centre_row, centre_column = rows // 2, columns // 2
    found = {}
    for row in range(rows):
        for column in range(columns):
            key = (abs(row - centre_row), abs(column - centre_column))
            found.setdefault(key, set()).add((row, column))
    return [sorted(members) for members in found.values()]


def spread(candidates, count, bounds=None):
    """Whole orbits adding up to count, each as far as it can be from those already chosen.

    With bounds (first row, first column, last row, last column), the edge counts as half a neighbour,
    so that a sparse group keeps off the dummies as far as it keeps off itself.
    """
    chosen, picked = [], []
    pool = sorted(candidates, key=lambda orbit: (-len(orbit), orbit))
    while sum(len(orbit) for orbit in chosen) < count and pool:
        need = count - sum(len(orbit) for orbit in chosen)
        fitting = [orbit for orbit in pool if len(orbit) <= need] or pool

        def score(orbit):
            far = 10 ** 6
            if picked:
                far = min((r - pr) ** 2 + (c - pc) ** 2 for r, c in orbit for pr, pc in picked)
            own = min(((r1 - r2) ** 2 + (c1 - c2) ** 2 for r1, c1 in orbit for r2, c2 in orbit if (r1, c1) != (r2, c2)), default=far)
            edge, centre = far, 0
            if bounds:
                first_row, first_column, last_row, last_column = bounds
                edge = min(4 * min(r - first_row + 1, last_row - r + 1, c - first_column + 1, last_column - c + 1) ** 2 for r, c in orbit)
                centre = abs(2 * orbit[0][0] - first_row - last_row) + abs(2 * orbit[0][1] - first_column - last_column)
            return (-len(orbit), -min(far, own, edge), centre, orbit)

        best = min(fitting, key=score)
        pool.remove(best)
        chosen.append(best)
        picked += best
    cells = [cell for orbit in chosen for cell in orbit]
    return cells[:count], pool


def edge_rows(candidates, count, rows, columns):
    """Whole orbits adding up to count, from the top and bottom rows inwards and from the middle outwards."""
    pool = sorted(candidates, key=lambda orbit: (-abs(orbit[0][0] - rows // 2), abs(orbit[0][1] - columns // 2), orbit))
    chosen, need = [], count
    for orbit in list(pool):
        if need <= 0:
            break
        if len(orbit) <= need:
            chosen.append(orbit)
            pool.remove(orbit)
            need -= len(orbit)
    return [cell for orbit in chosen for cell in orbit], pool


def array_size(core, dummies, pitch_x, pitch_y, limit):
    best = None
    for rings in range(0 if not dummies else 1, 6):
        for core_rows in range(1, 61, 2):
            for core_columns in range(1, 61, 2):
                if core_rows * core_columns < core:
                    continue
                rows, columns = core_rows + 2 * rings, core_columns + 2 * rings
                if rows * columns - core_rows * core_columns < dummies:
                    continue
                if columns * pitch_x > limit and columns > 1:
                    continue
                cost = (rows * columns, abs(math.log((columns * pitch_x) / (rows * pitch_y))))
                if best is None or cost < best[0]:
                    best = (cost, rows, columns, rings)
    return best[1:]


def centroid_map(groups, dummy_groups, pitch_x, pitch_y, filler, limit):
    """Grid of net triples: dummies in the outer rings, an odd group at the centre, small groups spread about it."""
    core = sum(len(members) for members in groups.values())
    dummies = sum(len(members) for members in dummy_groups.values())
    rows, columns, rings = array_size(core, dummies, pitch_x, pitch_y, limit)
    grid = {}
    core_rows, core_columns = rows - 2 * rings, columns - 2 * rings

    # spread the core groups
    core_orbits = [[(r + rings, c + rings) for r, c in orbit] for orbit in orbits(core_rows, core_columns)]
    ordered = sorted(groups.items(), key=lambda item: len(item[1]))
    largest = ordered.pop() if ordered else (None, [])
    free = core_orbits
    for key, members in ordered:
        cells, free = spread(free, len(members), (rings, rings, rows - rings - 1, columns - rings - 1))
        for cell, member in zip(cells, members):
            grid[cell] = member
    spare = sum(len(orbit) for orbit in free) - len(largest[1])
    if spare > 0:
        far = sorted(free, key=lambda orbit: -max(abs(r - rows // 2) + abs(c - columns // 2) for r, c in orbit))
        for orbit in far:
            if spare <= 0:
                break
            if len(orbit) <= spare:
                free.remove(orbit)
                for cell in orbit:
                    grid[cell] = filler
                spare -= len(orbit)
    remaining = sorted(cell for orbit in free for cell in orbit)
    for cell, member in zip(remaining, largest[1]):
        grid[cell] = member
    for cell in remaining[len(largest[1]):]:
        grid[cell] = filler

    # fill the dummy rings
    def depth(cell):
        return min(cell[0], cell[1], rows - 1 - cell[0], columns - 1 - cell[1])

    free = [orbit for orbit in orbits(rows, columns) if all(depth(cell) < rings for cell in orbit)]
    ordered = sorted(dummy_groups.items(), key=lambda item: len(item[1]))
    for index, (key, members) in enumerate(ordered):
        if index == len(ordered) - 1:
            cells = sorted((cell for orbit in free for cell in orbit), key=lambda cell: (depth(cell), cell))
            for cell, member in zip(cells, members):
                grid[cell] = member
            for cell in cells[len(members):]:
                grid[cell] = filler
        else:
            cells, free = edge_rows(free, len(members), rows, columns)
            for cell, member in zip(cells, members):
                grid[cell] = member
    for row in range(rows):
        for column in range(columns):
            grid.setdefault((row, column), filler)
    return rows, columns, grid


def draw_npn_array(canvas, router, units, grid, rows, columns, x0, y0, substrate):
    unit, shorted = units
    pitch_x, pitch_y = unit.width, unit.height + NPN_ROW_GAP
    for row in range(rows):
        centre_y = y0 + row * pitch_y - unit.bottom
        upper = router.band([centre_y + slot for slot in NPN_SLOTS])
        lower = router.band([centre_y - slot for slot in NPN_SLOTS])
        lower.track(substrate)
        either = []
        for column in range(columns):
            nets = grid[(row, column)]
            drawn = shorted if len(set(nets)) == 1 else unit
            centre_x = x0 + column * pitch_x - unit.left
            canvas.cell.insert(pya.CellInstArray(drawn.cell.cell_index(), pya.Trans(centre_x, centre_y)))
            for terminal, net in zip("cbe", nets):
                if terminal in drawn.pins:
                    x, y, direction = drawn.pins[terminal]
                    place = (net, centre_x + x, centre_y + y)
                    if direction > 0:
                        upper.add(*place)
                    elif direction < 0:
                        lower.add(*place)
                    else:
                        either.append(place)
        for net, x, y in either:
            pick_band(net, upper, lower).add(net, x, y)

        # join the ring ties to the substrate track
        tie_y = centre_y + unit.tie_y
        canvas.box("Metal1", x0 - 2000, tie_y - 130, x0, tie_y + 130)
        canvas.via("Metal1", "Via1", "Metal2", x0 - 1500, tie_y)
        lower.add(substrate, x0 - 1500, tie_y)
    return columns * pitch_x, rows * pitch_y - NPN_ROW_GAP


# Leakage units

def draw_leakage(canvas, router, unit, columns, x0, y0):
    """columns: (well net, [gate net, or None for a dummy, from the bottom up]) for each column."""
    column_pitch = unit.active + LEAK_LINES[-1] + STUB // 2 + LEAK_COLUMN_GAP - unit.left
    height = max(len(stack) for _, stack in columns) * LEAK_PITCH_Y
    top_slots = [y0 + height + BAND_MARGIN + 2000 + index * TRACK_PITCH for index in range(60)]
    bottom_slots = [y0 - BAND_MARGIN - 2000 - index * TRACK_PITCH for index in range(60)]
    top, bottom = router.band(top_slots), router.band(bottom_slots)
    bar_right, bar_bottom, bar_top = unit.gate_bar
    gate_y = (bar_bottom + bar_top) // 2
    wells = []
    for index, (well, stack) in enumerate(columns):
        origin_x = x0 + index * column_pitch - unit.left
        well_x = origin_x + unit.active + LEAK_LINES[0]
        gate_nets = [net for net in dict.fromkeys(stack) if net is not None]
        if len(gate_nets) >= len(LEAK_LINES):
            raise RuntimeError(f"the column on {well} has {len(gate_nets)} gate nets, and room for {len(LEAK_LINES) - 1}")
        lines = {net: origin_x + unit.active + LEAK_LINES[1 + order] for order, net in enumerate(gate_nets)}
        lowest = {}

        # place the units and strap each bar out to its line beside the column
        for level, gate in enumerate(stack):
            origin_y = y0 + level * LEAK_PITCH_Y - unit.bottom
            canvas.cell.insert(pya.CellInstArray(unit.cell.cell_index(), pya.Trans(origin_x, origin_y)))
            line = lines[gate] if gate is not None else well_x
            canvas.box("Metal1", origin_x + bar_right - 200, origin_y + bar_bottom, line + PAD // 2, origin_y + bar_top)
            canvas.square("Via1", line, origin_y + gate_y, VIA)
            canvas.box("Metal1", origin_x + unit.active - 200, origin_y - 600, well_x + PAD // 2, origin_y - 300)
            canvas.square("Via1", well_x, origin_y - 450, VIA)
            if gate is not None:
                lowest.setdefault(gate, origin_y + gate_y)

        # run the gate lines up and the well line down
        top_y = y0 + len(stack) * LEAK_PITCH_Y
        for net, line in lines.items():
            canvas.box("Metal2", line - STUB // 2, lowest[net] - 150, line + STUB // 2, top_y)
            top.add(net, line, top_y)
        last_gate = y0 + (len(stack) - 1) * LEAK_PITCH_Y - unit.bottom + gate_y
        canvas.box("Metal2", well_x - STUB // 2, y0, well_x + STUB // 2, last_gate + 150)
        bottom.add(well, well_x, y0)
        wells.append((well, origin_x + unit.well.left, origin_x + unit.well.right))

    # merge the wells of neighbouring columns on one net
    runs = []
    for well, left, right in wells:
        if runs and runs[-1][0] == well:
            runs[-1][2] = right
        else:
            runs.append([well, left, right])
    for well, left, right in runs:
        canvas.box("NWell", left, y0 - unit.bottom + unit.well.bottom, right,
                   y0 + (height // LEAK_PITCH_Y - 1) * LEAK_PITCH_Y - unit.bottom + unit.well.top)
    return len(columns) * column_pitch, height


# MOS rows

def draw_mos_row(canvas, router, entries, x0, y0):
    """entries: (unit, device). Returns the row's height, bands included."""
    lower_count = len({device["nodes"][i] for _, device in entries for i in (2, 3)})
    upper_count = len({device["nodes"][i] for _, device in entries for i in (0, 1)})
    depth = max(-unit.bottom for unit, _ in entries)
    height = max(unit.top for unit, _ in entries)
    base = y0 + BAND_MARGIN + lower_count * TRACK_PITCH + depth
    lower = router.band([base - depth - BAND_MARGIN - index * TRACK_PITCH for index in range(lower_count)])
    upper = router.band([base + height + BAND_MARGIN + index * TRACK_PITCH for index in range(upper_count)])
    x = x0
    for unit, device in entries:
        origin_x = x - unit.left
        canvas.cell.insert(pya.CellInstArray(unit.cell.cell_index(), pya.Trans(origin_x, base)))
        drain, gate, source, body = device["nodes"]
        for net, (px, py, _), band in ((gate, unit.gate_pin, upper), (drain, unit.drain_pin, upper),
                                        (source, unit.source_pin, lower), (body, unit.tap_pin, lower)):
            band.add(net, origin_x + px, base + py)
        x += unit.width + MOS_GAP
    top = base + height + BAND_MARGIN + upper_count * TRACK_PITCH
    return x - x0 - MOS_GAP, top - y0


def chains(devices, everything):
    """Series chains of like devices, joined at nets that only their drains and sources touch."""
    touches = Counter(node for device in everything for node in device["nodes"])
    sd_touches = Counter(node for device in everything for index in (0, 2) for node in [device["nodes"][index]])
    inner = {net for net, count in sd_touches.items() if count == 2 and touches[net] == 2}
    parent = {device["name"]: device["name"] for device in devices}

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    by_net = defaultdict(list)
    for device in devices:
        for index in (0, 2):
            if device["nodes"][index] in inner:
                by_net[device["nodes"][index]].append(device["name"])
    for names in by_net.values():
        for name in names[1:]:
            parent[root(name)] = root(names[0])
    groups = defaultdict(list)
    for device in devices:
        groups[root(device["name"])].append(device)
    return list(groups.values())


# Whole cell

def leakage_columns(units, substrate):
    by_well = defaultdict(list)
    for device in units:
        by_well[device["nodes"][3]].append(device)
    centre_well = substrate if substrate in by_well else max(by_well, key=lambda net: len(by_well[net]))
    stacks = sorted((net for net in by_well if net != centre_well), key=natural)

    def columns_of(well):
        by_gate = defaultdict(list)
        for device in by_well[well]:
            by_gate[device["nodes"][1]].append(device)
        gates = sorted(by_gate, key=lambda net: (len(by_gate[net]), natural(net)))
        unit_gate, bank = gates[0], [net for net in gates[1:] for _ in by_gate[net]]
        count = len(by_gate[unit_gate])
        columns = []
        for index in range(count):
            share = bank[index::count]
            half = len(share) // 2
            columns.append((well, [None] + share[:half] + [unit_gate] + share[half:] + [None]))
        return columns

    left = [column for net in reversed(stacks[0::2]) for column in columns_of(net)]
    right = [column for net in stacks[1::2] for column in columns_of(net)]
    return left + columns_of(centre_well) + right


def build(ports, devices):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    pcells = Pcells(layout)
    router = Router(canvas)
    substrate = "vss" if "vss" in ports else ports[1]

    npns = [device for device in devices if device["model"].lower() == "npn13g2"]
    leaks = [device for device in devices if device["model"] == "sg13_lv_pmos"
             and device["nodes"][0] == device["nodes"][2] == device["nodes"][3]]
    others = [device for device in devices if device not in npns and device not in leaks]
    log(f"{len(devices)} devices: {len(npns)} npn13G2, {len(leaks)} leakage units, {len(others)} MOS")

    channel = (len({node for device in devices for node in device["nodes"]}) + 2) * BUS_PITCH
    leak_unit, columns = None, []
    if leaks:
        sample = leaks[0]
        leak_unit = MosUnit(layout, pcells, sample["model"], round(spice_value(sample["params"]["w"]) * 1e9),
                            round(spice_value(sample["params"]["l"]) * 1e9), int(sample["params"].get("ng", "1")), shared=True)
        columns = leakage_columns(leaks, substrate)
    leak_width = len(columns) * (leak_unit.active + LEAK_LINES[-1] + STUB // 2 + LEAK_COLUMN_GAP - leak_unit.left) if leaks else 0
    limit = max(leak_width, 150000)
    blocks = []

    # plan the bipolar arrays, banks first
    for nx in sorted({int(spice_value(device["params"].get("nx", "1"))) for device in npns}, reverse=True):
        members = [device for device in npns if int(spice_value(device["params"].get("nx", "1"))) == nx]
        unit = NpnUnit(layout, pcells, nx), NpnUnit(layout, pcells, nx, shorted=True)
        groups, dummy_groups = defaultdict(list), defaultdict(list)
        for device in members:
            nets = tuple(device["nodes"][:3])
            (dummy_groups if len(set(nets)) == 1 else groups)[nets].append(nets)
        rows, count, grid = centroid_map(groups, dummy_groups, unit[0].width, unit[0].height + NPN_ROW_GAP, (substrate,) * 3, limit)
        fill = sum(1 for nets in grid.values() if nets == (substrate,) * 3)
        log(f"npn13G2 Nx={nx}: {rows} x {count} grid, {fill} shorted dummies")
        blocks.append(("npn", (unit, grid, rows, count)))

    # plan the leakage columns
    if leaks:
        log(f"leakage units: {len(columns)} columns of {max(len(stack) for _, stack in columns)}")
        blocks.append(("leakage", (leak_unit, columns)))

    # plan the MOS rows, matched chains first
    units = {}
    for device in others:
        key = (device["model"], round(spice_value(device["params"]["w"]) * 1e9), round(spice_value(device["params"]["l"]) * 1e9),
               int(device["params"].get("ng", "1")))
        if key not in units:
            units[key] = MosUnit(layout, pcells, *key)
        device["unit"] = units[key]
    rows = []
    by_kind = defaultdict(list)
    for device in others:
        by_kind[(device["model"], device["params"].get("w"), device["params"].get("l"), device["params"].get("ng"))].append(device)
    placed = set()
    for members in by_kind.values():
        found = chains(members, devices)
        if len(found) == 2 and len(found[0]) == len(found[1]) > 1:
            first, second = found
            pattern = [first, second, second, first]
            sequence = [pattern[index % 4] for index in range(2 * len(first))]
            taken = {id(first): iter(first), id(second): iter(second)}
            ordered = [next(taken[id(chain)]) for chain in sequence]
            rows += [ordered[:len(first)], ordered[len(first):]]
            placed |= {device["name"] for device in members}
    rest = [device for device in others if device["name"] not in placed]
    rest.sort(key=lambda device: (-device["unit"].height, natural(device["name"])))
    current, width = [], 0
    for device in rest:
        if current and width + device["unit"].width > limit:
            rows.append(current)
            current, width = [], 0
        current.append(device)
        width += device["unit"].width + MOS_GAP
    if current:
        rows.append(current)
    blocks += [("mos", row) for row in rows]
    log(f"MOS: {len(others)} devices in {len(rows)} rows")

    # stack the blocks beside the channel
    x0, y = channel + 5000, 0
    for kind, plan in blocks:
        if kind == "npn":
            unit, grid, rows, count = plan
            y += 2000
            height = draw_npn_array(canvas, router, unit, grid, rows, count, x0, y, substrate)[1]
            y += height + 2000
        elif kind == "leakage":
            unit, columns = plan
            top_band = len({net for _, stack in columns for net in stack if net}) * TRACK_PITCH
            bottom_band = len({well for well, _ in columns}) * TRACK_PITCH
            y += bottom_band + BAND_MARGIN + 4000
            height = draw_leakage(canvas, router, unit, columns, x0, y)[1]
            y += height + top_band + BAND_MARGIN + 4000
        else:
            y += draw_mos_row(canvas, router, [(device["unit"], device) for device in plan], x0, y)[1] + 2000

    # route the channel and label the ports
    bus_x, reach = router.finish(0, ports)
    for port in ports:
        if port not in bus_x:
            raise RuntimeError(f"port {port} reaches no device")
        middle = (min(reach[port]) + max(reach[port])) // 2
        canvas.text("Metal4.text", port, bus_x[port], middle)
        canvas.box("Metal4.pin", bus_x[port] - BUS // 2, middle - 100, bus_x[port] + BUS // 2, middle + 100)
    return layout, top


def write_png(path_gds, path_png):
    view = pya.LayoutView()
    view.load_layout(path_gds, True)
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path_png, 900, 900)


def main():
    log(f"reading {os.path.relpath(SCHEMATIC, ROOT)}")
    ports, devices = flatten(SCHEMATIC, TOP)
    layout, top = build(ports, devices)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    top.write(GDS, options)
    box = top.dbbox()
    log(f"wrote {os.path.relpath(GDS, ROOT)}: {box.width():.1f} x {box.height():.1f} um")
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    write_png(GDS, PNG)
    log(f"wrote {os.path.relpath(PNG, ROOT)}")


if __name__ == "__main__":
    main()
