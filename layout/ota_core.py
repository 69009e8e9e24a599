import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL_PURPOSE, PIN_PURPOSE = 5, 16

# Every length is in nm, on the 5 nm grid.
COLUMN = 360            # source and drain strip between gates
BAR_GAP = 200           # diffusion edge to the gate bar
BAR = 330               # gate bar height
ENDCAP = 150
BUS = 400               # met2 bus width
BUS_PITCH = 800
STRIP = 260             # met1 on a source or drain strip
RING = 500              # tap ring width
RING_METAL = 400


class Layout:
    def __init__(self):
        self.shapes = {name: [] for name in LAYERS}
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.shapes[layer].append(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fill a box with square cuts, centred, as many as fit."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        nx = max(1, (x1 - x0 + space) // pitch)
        ny = max(1, (y1 - y0 + space) // pitch)
        left = snap((x0 + x1 - (nx * pitch - space)) / 2)
        bottom = snap((y0 + y1 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)
        return bottom, bottom + ny * pitch - space

    def via(self, x, y):
        self.rect("via", x - 75, y - 75, x + 75, y + 75)

    def via2(self, x, y):
        self.rect("via2", x - 100, y - 100, x + 100, y + 100)

    def pin(self, layer, name, x0, y0, x1, y1):
        layer_number = LAYERS[layer][0]
        self.shapes.setdefault(f"{layer}.pin", []).append(
            gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer_number, datatype=PIN_PURPOSE))
        self.labels.append(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                                       layer=layer_number, texttype=LABEL_PURPOSE))

    def cell(self, name):
        cell = gdstk.Cell(name)
        for layer, polygons in self.shapes.items():
            if layer.endswith(".pin"):
                cell.add(*polygons)
                continue
            number, datatype = LAYERS[layer]
            cell.add(*gdstk.boolean(polygons, [], "or", layer=number, datatype=datatype))
        cell.add(*self.labels)
        return cell


def snap(value):
    return int(round(value / 5)) * 5


# DEVICE ROW

class Row:
    """One diffusion strip of two-finger units sharing their drains, a dummy gate at each end.

    units lists (gate, drain) per unit; every unit has its sources on `source`. side is +1
    when the gate bars sit above the diffusion and -1 when below.
    """

    def __init__(self, layout, units, source, x0, y0, width, length, side):
        self.layout, self.units, self.source = layout, units, source
        self.width, self.length, self.side = width, length, side
        self.fingers = 2 * len(units) + 2
        self.pitch = length + COLUMN
        self.x0, self.x1 = x0, x0 + self.fingers * length + (self.fingers + 1) * COLUMN
        self.y0, self.y1 = y0, y0 + width
        self.gate_edge = self.y1 if side > 0 else self.y0
        self.far_edge = self.y0 if side > 0 else self.y1

    def column_x(self, index):
        return self.x0 + index * self.pitch + COLUMN // 2

    def finger_x(self, index):
        return self.x0 + COLUMN + index * self.pitch

    def columns(self):
        """(x, net, kind) of every strip, kind 'source' or 'drain'."""
        strips = [(self.column_x(0), self.source, "source")]
        for unit, (_, drain) in enumerate(self.units):
            strips.append((self.column_x(2 * unit + 1), self.source, "source"))
            strips.append((self.column_x(2 * unit + 2), drain, "drain"))
        strips.append((self.column_x(self.fingers - 1), self.source, "source"))
        strips.append((self.column_x(self.fingers), self.source, "source"))
        return strips

    def bar_y(self, offset):
        return self.gate_edge + self.side * offset

    def draw(self):
        layout, side = self.layout, self.side
        layout.rect("diff", self.x0, self.y0, self.x1, self.y1)

        # strips: contacts, li and met1 over the diffusion
        self.strip_ends = {}
        for x, _, _ in self.columns():
            bottom, top = layout.cuts("licon", x - 85, self.y0 + 100, x + 85, self.y1 - 100, 170, 170)
            layout.rect("li", x - 85, bottom - 80, x + 85, top + 80)
            low, high = layout.cuts("mcon", x - 85, bottom - 80, x + 85, top + 80, 170, 190)
            self.strip_ends[x] = (low - 60, high + 60)
            layout.rect("met1", x - STRIP // 2, low - 60, x + STRIP // 2, high + 60)

        # fingers, with a bar joining the two of each unit and one at each dummy
        far = self.far_edge - side * ENDCAP
        bar_near, bar_far = self.bar_y(BAR_GAP), self.bar_y(BAR_GAP + BAR)
        for finger in range(self.fingers):
            x = self.finger_x(finger)
            layout.rect("poly", x, far, x + self.length, bar_far)
        bars = [(self.x0, self.finger_x(0) + self.length, self.column_x(0), self.source)]
        for unit, (gate, _) in enumerate(self.units):
            left = self.finger_x(2 * unit + 1)
            bars.append((left, left + 2 * self.length + COLUMN, self.column_x(2 * unit + 2), gate))
        last = self.fingers - 1
        bars.append((self.finger_x(last), self.x1, self.column_x(self.fingers), self.source))
        self.gate_taps = []
        for left, right, x, net in bars:
            layout.rect("poly", left, bar_near, right, bar_far)
            layout.cuts("licon", left + 80, self.bar_y(BAR_GAP + 80), right - 80, self.bar_y(BAR_GAP + 250), 170, 170)
            layout.rect("li", left, self.bar_y(BAR_GAP + 80), right, self.bar_y(BAR_GAP + 250))
            layout.rect("mcon", x - 85, self.bar_y(BAR_GAP + 80), x + 85, self.bar_y(BAR_GAP + 250))
            self.gate_taps.append((x, net))
        layout.rect("npc", self.x0 - 200, self.bar_y(BAR_GAP - 20), self.x1 + 200, self.bar_y(BAR_GAP + BAR + 20))

    def route(self, buses, source_ends):
        """Run every strip to its bus (a via there) and every source strip to the given rails.

        buses maps a net to the y of its met2 bus; source_ends lists y values that the
        source strips reach on met1.
        """
        layout = self.layout
        for x, net, kind in self.columns():
            low, high = self.strip_ends[x]
            if kind == "drain":
                y = buses[net]
                end = y - self.side * 160
                layout.rect("met1", x - STRIP // 2, end, x + STRIP // 2, low if self.side > 0 else high)
                layout.via(x, y)
            else:
                for y in source_ends:
                    layout.rect("met1", x - STRIP // 2, y, x + STRIP // 2, low if y < low else high)

        # gate stubs from the bar towards the gate buses; dummy bars sit on their source strip
        start = self.bar_y(BAR_GAP + 20)
        for x, net in self.gate_taps:
            if net == self.source:
                continue
            y = buses[net]
            layout.rect("met1", x - STRIP // 2, start, x + STRIP // 2, y + self.side * 160)
            layout.via(x, y)


# GUARD RINGS

def frame(layout, layer, x0, y0, x1, y1, inner_x0, inner_y0, inner_x1, inner_y1):
    layout.rect(layer, x0, y0, x1, inner_y0)
    layout.rect(layer, x0, inner_y1, x1, y1)
    layout.rect(layer, x0, inner_y0, inner_x0, inner_y1)
    layout.rect(layer, inner_x1, inner_y0, x1, inner_y1)


def ring(layout, x0, y0, x1, y1, implant):
    """Tap ring whose inner edge is the box given, contacted all round on li and met1."""
    outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    frame(layout, "tap", *outer, x0, y0, x1, y1)
    frame(layout, implant, outer[0] - 125, outer[1] - 125, outer[2] + 125, outer[3] + 125,
          x0 + 125, y0 + 125, x1 - 125, y1 - 125)
    for layer, inset in (("met1", (RING - RING_METAL) // 2), ("li", 85)):
        frame(layout, layer, outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset,
              x0 - inset, y0 - inset, x1 + inset, y1 + inset)

    # contacts along the straight parts only, so that none is cut at a corner
    half = RING // 2
    straight = [
        (x0 + 300, outer[1] + half, x1 - 300, outer[1] + half), (x0 + 300, outer[3] - half, x1 - 300, outer[3] - half),
        (outer[0] + half, y0 + 300, outer[0] + half, y1 - 300), (outer[2] - half, y0 + 300, outer[2] - half, y1 - 300),
    ]
    for sx0, sy0, sx1, sy1 in straight:
        layout.cuts("licon", sx0 - 85, sy0 - 85, sx1 + 85, sy1 + 85, 170, 330)
        layout.cuts("mcon", sx0 - 85, sy0 - 85, sx1 + 85, sy1 + 85, 170, 330)
    return outer


def bus(layout, x0, x1, y):
    layout.rect("met2", x0, y - BUS // 2, x1, y + BUS // 2)


# FLOORPLAN

# Input quad: A = XM1A, B = XM2A, C = XM1B, D = XM2B, two units each per row. Both rows are
# palindromes, so every device has its centroid at the middle, and VGP and VGN units alternate.
QUAD = {"A": ("VGP", "FNP"), "B": ("VGN", "FNN"), "C": ("VGP", "G4"), "D": ("VGN", "G3")}
QUAD_TOP = "ABCDDCBA"
QUAD_BOTTOM = "CDABBADC"

# Mirrors: a = XM3A1-3, b = XM3B, c = XM4A1-3, d = XM4B. The three a units average to the b
# position and the three c units to the d position.
MIRRORS = {"a": ("G3", "S3A"), "b": ("G3", "S3B"), "c": ("G4", "S4A"), "d": ("G4", "S4B")}
MIRROR_ROW = "acabdcca"

P_WIDTH, P_LENGTH = 6115, 500      # eight fingers make the schematic's 48.94 um within 0.1 %
N_WIDTH, N_LENGTH = 5035, 1000     # two fingers make 10.07 um


def build():
    layout = Layout()

    # INPUT QUAD
    # The bottom row is shifted by one finger pitch, so that its drains pass between those of
    # the top row on the way to the shared buses.
    drain_buses = {"FNP": 1200, "G4": 400, "G3": -400, "FNN": -1200}
    row_gap = 1800
    length = 18 * P_LENGTH + 19 * COLUMN
    shift = (P_LENGTH + COLUMN) // 2
    top = Row(layout, [QUAD[u] for u in QUAD_TOP], "CS", -length // 2 - shift, row_gap, P_WIDTH, P_LENGTH, +1)
    bottom = Row(layout, [QUAD[u] for u in QUAD_BOTTOM], "CS", -length // 2 + shift, -row_gap - P_WIDTH,
                 P_WIDTH, P_LENGTH, -1)
    gate_bus = 1000
    edge = max(abs(top.x0), top.x1, abs(bottom.x0), bottom.x1)
    side_x = edge + 700
    inner_y = top.y1 + gate_bus + BUS_PITCH + BUS // 2 + 400
    inner_x = side_x + 150 + 550

    # The input buses swap places between the rows, so that VGP and VGN carry the same wiring.
    near, far = top.y1 + gate_bus, top.y1 + gate_bus + BUS_PITCH
    gate_buses = {"VGP": (near, -far), "VGN": (far, -near)}
    for row, sign, index in ((top, 1, 0), (bottom, -1, 1)):
        row.draw()
        buses = dict(drain_buses, **{net: ys[index] for net, ys in gate_buses.items()})
        row.route(buses, [sign * (inner_y + RING // 2)])
        for net in gate_buses:
            bus(layout, -side_x - 200, side_x + 200, buses[net])
    for y in drain_buses.values():
        bus(layout, -inner_x + 200, inner_x - 200, y)

    # inputs joined top to bottom at the sides
    for (high, low), x in zip(gate_buses.values(), (-side_x, side_x)):
        layout.rect("met1", x - 150, low - 160, x + 150, high + 160)
        layout.via(x, high)
        layout.via(x, low)

    layout.rect("psdm", min(top.x0, bottom.x0) - 125, bottom.y0 - 125, max(top.x1, bottom.x1) + 125, top.y1 + 125)
    n_ring = ring(layout, -inner_x, -inner_y, inner_x, inner_y, "nsdm")
    layout.rect("nwell", n_ring[0] - 180, n_ring[1] - 180, n_ring[2] + 180, n_ring[3] + 180)

    # MIRRORS
    n_length = 18 * N_LENGTH + 19 * COLUMN
    p_ring_top = n_ring[1] - 180 - 400
    n_inner_top = p_ring_top - RING
    gate_y = {"G3": n_inner_top - 400 - BUS // 2, "G4": n_inner_top - 400 - BUS // 2 - BUS_PITCH}
    row_top = gate_y["G4"] - gate_bus
    mirror = Row(layout, [MIRRORS[u] for u in MIRROR_ROW], "VSSA", -n_length // 2, row_top - N_WIDTH,
                 N_WIDTH, N_LENGTH, +1)
    mirror.draw()
    n_drains = {net: mirror.y0 - 600 - BUS_PITCH * index for index, net in enumerate(("S3A", "S3B", "S4A", "S4B"))}
    n_inner_x = n_length // 2 + 600
    n_inner_bottom = n_drains["S4B"] - BUS // 2 - 600
    mirror.route(dict(gate_y, **n_drains), [n_inner_top + RING // 2, n_inner_bottom - RING // 2])
    for net, y in list(gate_y.items()) + list(n_drains.items()):
        bus(layout, -n_inner_x + 200, n_inner_x - 200, y)
    layout.rect("nsdm", mirror.x0 - 125, mirror.y0 - 125, mirror.x1 + 125, mirror.y1 + 125)
    p_ring = ring(layout, -n_inner_x, n_inner_bottom, n_inner_x, n_inner_top, "psdm")

    # mirror gates fed from the quad's drain buses on met3
    for net, x in (("G3", -3000), ("G4", 3000)):
        high, low = drain_buses[net], gate_y[net]
        layout.rect("met3", x - 200, low - 200, x + 200, high + 200)
        layout.via2(x, high)
        layout.via2(x, low)

    # PORTS
    for net, y in drain_buses.items():
        layout.pin("met2", net, -inner_x + 300, y - 150, -inner_x + 700, y + 150)
    for net, (y, _) in gate_buses.items():
        layout.pin("met2", net, -side_x - 100, y - 150, -side_x + 300, y + 150)
    for net, y in n_drains.items():
        layout.pin("met2", net, -n_inner_x + 300, y - 150, -n_inner_x + 700, y + 150)
    layout.pin("met1", "CS", -200, n_ring[3] - 450, 200, n_ring[3] - 50)
    layout.pin("met1", "VSSA", -200, p_ring[1] + 50, 200, p_ring[1] + 450)
    return layout.cell("ota_core")


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("ota_core", unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(output)


if __name__ == "__main__":
    main()
