# Long-finger leakage units

import pya

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
}

# ties and well, in nm
CONT = 160
CONT_PITCH = 340
GATE_CONT_PITCH = 400
TIE_GAP = 220
TIE_WIDTH = 300
TIE_ENCLOSURE = 240
WELL_ENCLOSURE = 310
TIE_REACH = 19000  # 1 um inside LU.a

# gate lines, in nm
VIA = 190
PAD = 290
RAIL_RISE = 1400
RAIL_PITCH = 700
RAIL_LENGTH = 600


def box(cell, layer, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.Box(int(min(left, right)), int(min(bottom, top)), int(max(left, right)), int(max(bottom, top))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def spread(low, high, pitch):
    count = max(1, (high - low - CONT) // pitch + 1)
    start = (low + high) // 2 - (count - 1) * pitch // 2
    return [start + index * pitch for index in range(count)]


def shapes(cell, layer):
    layout = cell.layout()
    found = set()
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not iterator.at_end():
        shape = iterator.shape().bbox().transformed(iterator.trans())
        found.add((shape.left, shape.bottom, shape.right, shape.top))
        iterator.next()
    return sorted(found)


def nwell_area(cell):
    """Merged n-well area of a cell, in um2."""
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged()
    return region.area() * layout.dbu ** 2


def draw_tie(cell, x, y, finger):
    box(cell, "Activ", x, y, x + TIE_WIDTH, y + finger)
    centre = x + TIE_WIDTH // 2
    for row in spread(y, y + finger, CONT_PITCH):
        square(cell, "Cont", centre, row, CONT)
    box(cell, "Metal1", centre - CONT // 2, y - 600, centre + CONT // 2, y + finger)
    return centre


class LeakageUnit:
    """sg13_lv_pmos with source, drain and well on one net, drawn in a few long fingers.

    The fingers run upwards from y = 0. A poly bar above them joins the gates, and a Metal1 bar
    below them joins the source and drain strips. With ties, an n+ tie runs beside each outer strip
    for the whole finger, so that no P+ active is further than half the unit from a tie (LU.a).
    """

    def __init__(self, layout, width, length, fingers, ties=True):
        device = layout.create_cell("pmos", LIBRARY, {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": fingers})
        if device is None:
            raise RuntimeError(f"{LIBRARY} has no PCell pmos")
        self.cell = layout.create_cell(f"leakage_w{width}_l{length}_ng{fingers}" + ("" if ties else "_bare"))
        self.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        active = max(shapes(device, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.active, self.finger = active[2], active[3]
        strips = sorted({(b[0], b[2]) for b in shapes(device, "Metal1") if b[1] == 0 and b[3] == self.finger})
        gates = sorted({(b[0], b[2]) for b in shapes(device, "GatPoly")})
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"pmos w={width} l={length} ng={fingers}: {len(strips)} strips and {len(gates)} gates")
        self.fingers, self.pitch = fingers, (strips[1][0] - strips[0][0]) * fingers
        cell, finger = self.cell, self.finger

        # strap the gates above the fingers
        # A single gate is too narrow to enclose a contact, so its bar is widened to 0.5 um.
        middle = (gates[0][0] + gates[-1][1]) // 2
        left, right = min(gates[0][0], middle - 250), max(gates[-1][1], middle + 250)
        box(cell, "GatPoly", left, finger + 180, right, finger + 600)
        box(cell, "Metal1", left, finger + 310, right, finger + 570)
        for x in spread(left + 70, right - 70, GATE_CONT_PITCH):
            square(cell, "Cont", x, finger + 440, CONT)
        self.gate_pin = (middle, finger + 440)

        # strap the source and drain strips below
        for low, high in strips:
            box(cell, "Metal1", low, -300, high, 0)
        bar = [strips[0][0], strips[-1][1]]

        # run a tie beside each outer strip
        if ties:
            centres = [draw_tie(cell, x, 0, finger) for x in (-TIE_GAP - TIE_WIDTH, self.active + TIE_GAP)]
            bar = [centres[0] - CONT // 2, centres[1] + CONT // 2]
        box(cell, "Metal1", bar[0], -600, bar[1], -300)
        self.body_pin = ((bar[0] + bar[1]) // 2, -450)

        # draw the well over the fingers and ties
        edge = TIE_GAP + TIE_WIDTH + TIE_ENCLOSURE if ties else WELL_ENCLOSURE
        self.well = pya.Box(-edge, -WELL_ENCLOSURE, self.active + edge, finger + WELL_ENCLOSURE)
        box(cell, "NWell", self.well.left, self.well.bottom, self.well.right, self.well.top)


def draw_row(layout, top, width, length, fingers, gates, origin=(0, 0)):
    """Units side by side in one well, sharing their outer strips, with ties no further apart than LU.a allows.

    gates: the gate net of each unit from left to right. Each gate bar goes up on a Metal2 stub to a
    Metal3 rail of its net above the row. Returns the rails' pins and the well and body pin as "body",
    all in top's coordinates.
    """
    unit = LeakageUnit(layout, width, length, fingers, ties=False)
    finger, pitch = unit.finger, unit.pitch
    per_group = max(1, (2 * (TIE_REACH - TIE_GAP) - unit.active) // pitch + 1)
    nets = list(dict.fromkeys(gates))
    rails = {net: finger + RAIL_RISE + RAIL_PITCH * order for order, net in enumerate(nets)}
    ox, oy = origin
    x, ties, ends = 0, [], {}

    # place the units in groups between ties and take each gate bar up to its rail
    for index, net in enumerate(gates):
        if index % per_group == 0:
            ties.append(draw_tie(top, ox + x - TIE_GAP - TIE_WIDTH, oy, finger))
        top.insert(pya.CellInstArray(unit.cell.cell_index(), pya.Trans(ox + x, oy)))
        gate_x, gate_y = ox + x + unit.gate_pin[0], oy + unit.gate_pin[1]
        rail = oy + rails[net]
        square(top, "Via1", gate_x, gate_y, VIA)
        box(top, "Metal2", gate_x - PAD // 2, gate_y - PAD // 2, gate_x + PAD // 2, rail + PAD // 2)
        square(top, "Via2", gate_x, rail, VIA)
        low, high = ends.get(net, (gate_x, gate_x))
        ends[net] = (min(low, gate_x), max(high, gate_x))
        last = index == len(gates) - 1 or (index + 1) % per_group == 0
        x += unit.active + 2 * TIE_GAP + TIE_WIDTH if last else pitch
    ties.append(draw_tie(top, ox + x - TIE_GAP - TIE_WIDTH, oy, finger))

    # run the rails and join the strips to the ties
    pins = {}
    for net, (low, high) in ends.items():
        y = oy + rails[net]
        reach = max(PAD // 2, (RAIL_LENGTH - (high - low)) // 2)
        box(top, "Metal3", low - reach, y - PAD // 2, high + reach, y + PAD // 2)
        pins[net] = ((low + high) // 2, y)
    box(top, "Metal1", ties[0] - CONT // 2, oy - 600, ties[-1] + CONT // 2, oy - 300)
    pins["body"] = ((ties[0] + ties[-1]) // 2, oy - 450)

    # draw one well over the whole row
    edge = TIE_WIDTH // 2 + TIE_ENCLOSURE
    box(top, "NWell", ties[0] - edge, oy - WELL_ENCLOSURE, ties[-1] + edge, oy + finger + WELL_ENCLOSURE)
    return pins
