"""Tank switch layout"""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

CELL = "spremo_tank_switch"
GRID = 0.005

# kit layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
MIM = (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
PIN_TYPE = 2
TEXT_TYPE = 25

# via size, space, lower and upper metal enclosure (via k joins metal k and k + 1)
VIA_RULE = {1: (0.19, 0.29, 0.06, 0.06), 2: (0.19, 0.29, 0.06, 0.06), 3: (0.19, 0.29, 0.06, 0.06),
            4: (0.19, 0.29, 0.06, 0.06), 5: (0.42, 0.48, 0.1, 0.42), 6: (0.9, 1.1, 0.5, 0.5)}
METAL_WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64, 7: 2.0}

# finger pitch of an l = 0.13 um device in the kit's PCell
FINGER_PITCH = 0.51


def snap(value):
    return round(value / GRID) * GRID


# Kit devices

def kit_cells(specs, folder):
    """Draw each device once with the kit's KLayout PCell, and read the result back into gdstk."""
    base = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
    import klayout.db as db
    sys.modules.setdefault("pya", db)
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = db.Layout()
    for name, (pcell, params) in specs.items():
        device = layout.create_cell(pcell, "SG13_dev", params)
        holder = layout.create_cell(name)
        holder.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        holder.flatten(True)
    path = Path(folder) / "devices.gds"
    options = db.SaveLayoutOptions()
    options.select_all_cells()
    layout.write(str(path), options)
    library = gdstk.read_gds(str(path))
    return {cell.name: cell for cell in library.cells if cell.name in specs}


class Drawing:
    """The top cell and the few primitives the cell is drawn from."""

    def __init__(self, devices):
        self.cell = gdstk.Cell(CELL)
        self.devices = devices

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y, rotation=0.0, x_reflection=False):
        self.cell.add(gdstk.Reference(self.devices[name], (snap(x), snap(y)), rotation=rotation,
                                      x_reflection=x_reflection))

    def vias(self, level, x0, y0, x1, y1):
        """Fill the overlap of two metals with vias, keeping each enclosure."""
        size, space, low, high = VIA_RULE[level]
        margin = max(low, high)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * pitch)
                y = snap(bottom + row * pitch)
                self.box(VIA[level], x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal on every level from low to high over one rectangle, with vias between them."""
        for level in range(low, high + 1):
            self.box(METAL[level], x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def wire(self, level, x0, y0, x1, y1, width):
        """A straight wire between two points on one level."""
        half = width / 2
        if abs(x1 - x0) >= abs(y1 - y0):
            self.box(METAL[level], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            self.box(METAL[level], x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)

    def port(self, name, level, x0, y0, x1, y1):
        layer, _ = METAL[level]
        self.box(METAL[level], x0, y0, x1, y1)
        self.box((layer, PIN_TYPE), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer,
                                  texttype=TEXT_TYPE))


# Transistors

class Fet:
    """A kit MOSFET of l = 0.13 um placed with its active area's lower left corner at (x, y)."""

    def __init__(self, drawing, name, fingers, finger_width, x, y):
        self.drawing = drawing
        self.fingers = fingers
        self.height = finger_width
        self.x = x
        self.y = y
        drawing.place(name, x, y)

    def strip(self, index):
        """Centre of source or drain strip index, counted from the left."""
        return self.x + 0.15 + index * FINGER_PITCH

    @property
    def width(self):
        return self.fingers * FINGER_PITCH + 0.3

    def comb(self, even_y, odd_y, even_extent=None, odd_extent=None):
        """Join the even strips by one Metal2 bar and the odd strips by another, both over the device.

        Each bar is 0.4 um high, centred on the given height above the active area's bottom edge, and
        may run on past the device to the given x.
        """
        drawing = self.drawing
        for index in range(self.fingers + 1):
            centre = self.strip(index)
            level = even_y if index % 2 == 0 else odd_y
            y = self.y + level
            drawing.box(METAL[1], centre - 0.125, y - 0.175, centre + 0.125, y + 0.175)
            drawing.box(VIA[1], centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
        for parity, level, extent in ((0, even_y, even_extent), (1, odd_y, odd_extent)):
            strips = [self.strip(index) for index in range(parity, self.fingers + 1, 2)]
            left, right = min(strips) - 0.2, max(strips) + 0.2
            if extent is not None:
                left, right = min(left, extent), max(right, extent)
            y = self.y + level
            drawing.box(METAL[2], left, y - 0.2, right, y + 0.2)

    def gate_bar(self, below=True):
        """A poly bar across the finger ends with one contact a finger, and its Metal1 strap.

        Returns the strap's rectangle.
        """
        drawing = self.drawing
        first = self.x + 0.34
        last = self.x + 0.47 + (self.fingers - 1) * FINGER_PITCH
        if below:
            poly = (self.y - 0.48, self.y - 0.18)
            contact = (self.y - 0.41, self.y - 0.25)
            strap = (self.y - 0.46, self.y - 0.20)
        else:
            top = self.y + self.height
            poly = (top + 0.18, top + 0.48)
            contact = (top + 0.25, top + 0.41)
            strap = (top + 0.20, top + 0.46)
        drawing.box(GATPOLY, first - 0.085, poly[0], last + 0.085, poly[1])
        for finger in range(self.fingers):
            centre = first + 0.065 + finger * FINGER_PITCH
            drawing.box(CONT, centre - 0.08, contact[0], centre + 0.08, contact[1])
        drawing.box(METAL[1], first - 0.065, strap[0], last + 0.065, strap[1])
        return (first - 0.065, strap[0], last + 0.065, strap[1])


# Floor plan
# Tank A lies left of x = 0 and tank B is its mirror image. Each tank's capacitors stand in one column
# between its two TopMetal2 buses, p outside and n inside, so that no stub crosses the other bus and
# both sides of a tank see stubs of the same kind.
P_BUS = (-80.0, -72.0)
N_BUS = (-32.0, -24.0)
CAP_EDGE = -70.0          # outer edge of every tank capacitor
STUB_WIDTH = 6.0

# centre spines on Metal4, one a net, with the drivers' outputs under their own spine
DRIVERS = ["band2a", "band1a", "band0a", "mode1", "mode2", "mode3", "band0b", "band1b", "band2b"]
DRIVER_PITCH = 2.0
DRIVER_LEFT = -9.0
DRIVER_OUTPUT = {"band2a": "bandoff2", "band1a": "bandoff1", "band0a": "bandoff0", "mode1": "gate_damp_even",
                 "mode2": "modebuf", "mode3": "gate_damp_odd", "band0b": "gate_band0", "band1b": "gate_band1",
                 "band2b": "gate_band2"}
SPINE_WIDTH = 0.5
SPINES = {net: DRIVER_LEFT + DRIVER_PITCH * index + 0.7
          for index, net in enumerate(DRIVER_OUTPUT[name] for name in DRIVERS) if net != "modebuf"}
SPINES["dampbias"] = -11.3
SPINES["vss"] = 11.3

# device sizes, as in the schematic
BANK_SIDE = [6.73, 9.52, 13.47]          # cap_cmim per side, bits 0 to 2
BANK_UNITS = [1, 2, 4]                   # 24 um, 12-finger switch units in parallel
DAMP_SIDE = 36.5
COUPLE_SIZE = (10.2, 16.7)               # half of each coupling capacitor
RESISTOR_LENGTH = 38.0
HOLD_CAP = (82.0, 41.0)                  # each half of the dampbias reservoir
HOLD_ROWS = 10                           # gate rail reservoir devices, one a row
HOLD_WIDTH = 104.1                       # active width of one reservoir device
DAMP_HOLD_WIDTH = 52.2                   # active width of one damping gate hold


# mode drivers, whose PMOS sit above the bank drivers' well in their own well on the gate rail
MODE_DRIVERS = ("mode1", "mode2", "mode3")
WIDE_DRIVERS = ("mode1", "mode3")        # two fingers each, on the damping gates
MODE_PMOS_Y = 13.1


def device_specs():
    def fet(kind, width, fingers):
        return (kind, {"l": 0.13e-6, "w": width * 1e-6, "ng": fingers})

    def cap(side):
        return ("cmim", {"w": side * 1e-6, "l": side * 1e-6})

    def resistor(length, bends=0):
        return ("rppd", {"w": 0.5e-6, "l": length * 1e-6, "b": bends})

    specs = {
        "damp_switch_odd": fet("nmos", 100, 50),
        "damp_switch_even": fet("nmos", 130, 65),
        "bank_unit": fet("nmos", 24, 12),
        "driver_n": fet("nmos", 2, 1),
        "driver_p": fet("pmos", 4, 1),
        "wide_driver_n": fet("nmos", 4, 2),
        "wide_driver_p": fet("pmos", 8, 2),
        "damp_cap": cap(DAMP_SIDE),
        "couple_cap": ("cmim", {"w": COUPLE_SIZE[0] * 1e-6, "l": COUPLE_SIZE[1] * 1e-6}),
        "hold_cap": ("cmim", {"w": HOLD_CAP[0] * 1e-6, "l": HOLD_CAP[1] * 1e-6}),
        "bias_resistor": resistor(RESISTOR_LENGTH),
        "ladder_top": resistor(21.0),
        "ladder_bottom": resistor(17.0),
        "damp_filter": resistor(63.5, 9),
        "gate_filter": resistor(48.0, 79),
        "gate_hold": ("nmosHV", {"l": 10e-6, "w": 125e-6, "ng": 10}),
        "gate_bypass": fet("pmos", 2, 1),
        "tie_damp_switch_odd": ("ptap1", {"w": 25.8e-6, "l": 0.78e-6}),
        "tie_damp_switch_even": ("ptap1", {"w": 33.45e-6, "l": 0.78e-6}),
        "tie_unit": ("ptap1", {"w": 6.42e-6, "l": 0.78e-6}),
        "tie_driver": ("ptap1", {"w": 18.0e-6, "l": 0.78e-6}),
        "well_band_left": ("ntap1", {"w": 4.6e-6, "l": 1.0e-6}),
        "well_band_right": ("ntap1", {"w": 6.4e-6, "l": 1.0e-6}),
        "well_mode": ("ntap1", {"w": 6.3e-6, "l": 1.0e-6}),
        "tie_hold": ("ptap1", {"w": HOLD_WIDTH * 1e-6, "l": 0.78e-6}),
        "damp_hold": ("nmosHV", {"l": 10e-6, "w": 50e-6, "ng": 5}),
        "tie_damp_hold": ("ptap1", {"w": DAMP_HOLD_WIDTH * 1e-6, "l": 0.78e-6}),
        "well_bypass": ("ntap1", {"w": 2.0e-6, "l": 1.0e-6}),
        "damp_bypass": fet("nmos", 4, 1),
        "en_inv_p": fet("pmos", 2, 1),
        "en_inv_n": fet("nmos", 1, 1),
        "tie_en_inv": ("ptap1", {"w": 2.0e-6, "l": 0.78e-6}),
    }
    for bit, side in enumerate(BANK_SIDE):
        specs[f"bank_cap{bit}"] = cap(side)
    return specs


def mirror(x0, x1, side):
    """The interval x0..x1 of tank A, or its image for tank B (side -1 is A, +1 is B)."""
    return (x0, x1) if side < 0 else (-x1, -x0)


class Switch:
    """The tank switch, drawn row by row from the bottom."""

    def __init__(self, drawing):
        self.d = drawing

    # Tank capacitors

    def cap(self, name, side, x_outer, y, size, height=None):
        """A capacitor whose outer edge is x_outer for tank A; returns its MIM rectangle."""
        x0, x1 = mirror(x_outer, x_outer + size, side)
        self.d.place(name, x0, y)
        return (x0, y, x1, y + (size if height is None else height))

    def top_stub(self, node, rectangle, centre_y, width=STUB_WIDTH):
        """Join a capacitor's top plate to its tank bus by a TopMetal2 stub from the plate's near side."""
        x0, y0, x1, y1 = rectangle
        side = -1 if node[0] == "a" else 1
        half = min(width, y1 - y0 - 1.0) / 2
        outer = node[1] == "p"
        if side < 0:
            plate = (x0 + 0.3, x0 + 5.0) if outer else (x1 - 5.0, x1 - 0.3)
        else:
            plate = (x1 - 5.0, x1 - 0.3) if outer else (x0 + 0.3, x0 + 5.0)
        self.d.vias(6, plate[0], centre_y - half, plate[1], centre_y + half)
        bus = mirror(*(P_BUS if outer else N_BUS), side)
        middle = (bus[0] + bus[1]) / 2
        self.d.box(METAL[7], min(middle, *plate), centre_y - half, max(middle, *plate), centre_y + half)

    def bottom_riser(self, x, y):
        """From a Metal5 plate extension at (x, y) up to a 2 um TopMetal2 pad."""
        self.d.box(METAL[5], x - 1.2, y - 1.2, x + 1.2, y + 1.2)
        self.d.box(METAL[6], x - 1.2, y - 1.2, x + 1.2, y + 1.2)
        self.d.vias(5, x - 1.2, y - 1.2, x + 1.2, y + 1.2)
        self.d.box(METAL[7], x - 1.2, y - 1.2, x + 1.2, y + 1.2)
        self.d.vias(6, x - 1.2, y - 1.2, x + 1.2, y + 1.2)

    # Damping branches

    def damping_row(self, y, node_a, node_b, gate, fingers):
        """One branch across the cell: capacitor, bias resistor, switch at the centre, and the mirror."""
        d = self.d
        switch_y = y + 38.2
        plate_top = y + 37.7
        half = (fingers * FINGER_PITCH + 0.3) / 2
        riser_x = (-half - 2.5, -half - 1.1)
        resistor_x = -half - 7.6

        # capacitors, their stubs and their Metal5 tabs to the switch ends
        for side, node in ((-1, node_a), (1, node_b)):
            rectangle = self.cap("damp_cap", side, CAP_EDGE, y + 0.6, DAMP_SIDE)
            self.top_stub(node, rectangle, y + 0.6 + DAMP_SIDE / 2)
            tab = mirror(CAP_EDGE + DAMP_SIDE - 0.5, riser_x[1], side)
            d.box(METAL[5], tab[0], y + 31.0, tab[1], plate_top)
            riser = mirror(*riser_x, side)
            level = 1.5 if side < 0 else 0.5
            d.box(METAL[5], riser[0], y + 31.0, riser[1], switch_y + level + 0.4)
            d.stack(2, 5, riser[0], switch_y + level - 0.4, riser[1], switch_y + level + 0.4)

        # switch with its node combs, gate and substrate tie
        name = "damp_switch_odd" if gate == "gate_damp_odd" else "damp_switch_even"
        switch = Fet(d, name, fingers, 2.0, -half, switch_y)
        reach = -resistor_x + 0.05
        switch.comb(1.5, 0.5, even_extent=-reach, odd_extent=reach)
        switch.gate_bar(below=True)
        spine = SPINES[gate]
        d.stack(1, 4, spine - 0.3, switch_y - 0.8, spine + 0.3, switch_y - 0.2)
        d.place(f"tie_{name}", -half, switch_y + 2.5)
        vss = SPINES["vss"]
        d.stack(1, 4, vss - 0.3, switch_y + 2.59, vss + 0.3, switch_y + 3.19)

        # bias resistors from each switch node down to the dampbias line
        for side in (-1, 1):
            x = resistor_x - 0.25 if side < 0 else -resistor_x - 0.25
            d.place("bias_resistor", x, y + 1.3)
            centre = x + 0.25
            top = y + 1.3 + RESISTOR_LENGTH + 0.28
            d.box(METAL[2], centre - 0.2, top - 0.2, centre + 0.2, top + 0.2)
            d.vias(1, centre - 0.2, top - 0.2, centre + 0.2, top + 0.2)
            if side > 0:
                d.box(METAL[2], centre - 0.2, switch_y + 0.3, centre + 0.2, top + 0.2)
            bottom = y + 1.3 - 0.28
            d.stack(1, 3, centre - 0.2, bottom - 0.2, centre + 0.2, bottom + 0.2)
        d.box(METAL[3], resistor_x - 0.2, y + 0.82, -resistor_x + 0.2, y + 1.22)
        bias = SPINES["dampbias"]
        d.stack(3, 4, bias - 0.25, y + 0.82, bias + 0.25, y + 1.22)
        return y + 42.5

    # Bank

    def bank_row(self, y, bit):
        side_length = BANK_SIDE[bit]
        units = BANK_UNITS[bit]
        d = self.d
        unit_pitch = 4.5
        band_height = max(units * unit_pitch + 1.0, 10.0)
        plate = side_length + 1.2
        band_y = y + plate + 1.0
        cp_y = band_y + band_height + 1.0 + 0.6
        unit_left = CAP_EDGE + 2.0
        resistor_right = -12.5
        resistor_left = resistor_right - RESISTOR_LENGTH

        for side in (-1, 1):
            def span(x0, x1):
                return mirror(x0, x1, side)

            node_p, node_n = ("ap", "an") if side < 0 else ("bp", "bn")
            cn = self.cap(f"bank_cap{bit}", side, CAP_EDGE, y + 0.6, side_length)
            cp = self.cap(f"bank_cap{bit}", side, CAP_EDGE, cp_y, side_length)
            self.top_stub(node_n, cn, y + 0.6 + side_length / 2)
            self.top_stub(node_p, cp, cp_y + side_length / 2)
            cn_top = y + 0.6 + side_length + 0.6
            cp_bottom = cp_y - 0.6

            # Metal5 tabs from each plate to its resistor heads
            tab = span(CAP_EDGE + side_length - 0.5, resistor_left + 0.2)
            d.box(METAL[5], tab[0], cn_top - 1.5, tab[1], cn_top)
            d.box(METAL[5], tab[0], cp_bottom, tab[1], cp_bottom + 1.5)

            # switch units between the plates
            strips = []
            for unit in range(units):
                unit_y = band_y + 1.0 + unit * unit_pitch
                x0, x1 = span(unit_left, unit_left + 6.42)
                fet = Fet(d, "bank_unit", 12, 2.0, x0, unit_y)
                if side < 0:
                    fet.comb(1.5, 0.5, even_extent=CAP_EDGE, odd_extent=CAP_EDGE + 10.2)
                else:
                    fet.comb(0.5, 1.5, even_extent=-CAP_EDGE, odd_extent=-CAP_EDGE - 10.2)
                strap = fet.gate_bar(below=True)
                gate = span(CAP_EDGE + 10.8, CAP_EDGE + 11.4)
                d.box(METAL[1], min(strap[0], gate[0]), strap[1], max(strap[2], gate[1]), strap[3])
                d.stack(1, 3, gate[0], unit_y - 0.6, gate[1], unit_y - 0.06)
                strips.append(unit_y)
                d.place("tie_unit", x0, unit_y + 2.5)
                link = span(unit_left - 1.2, unit_left + 0.3)
                d.box(METAL[1], link[0], unit_y + 2.59, link[1], unit_y + 3.19)

                # unit nodes up to the plates' Metal5
                even = 1.5 if side < 0 else 0.5
                odd = 0.5 if side < 0 else 1.5
                p_riser = span(CAP_EDGE, CAP_EDGE + 1.2)
                n_riser = span(CAP_EDGE + 9.0, CAP_EDGE + 10.2)
                d.stack(2, 5, p_riser[0], unit_y + even - 0.4, p_riser[1], unit_y + even + 0.4)
                d.stack(2, 5, n_riser[0], unit_y + odd - 0.4, n_riser[1], unit_y + odd + 0.4)

            top_unit = strips[-1]
            p_riser = span(CAP_EDGE, CAP_EDGE + 1.2)
            n_riser = span(CAP_EDGE + 9.0, CAP_EDGE + 10.2)
            d.box(METAL[5], p_riser[0], strips[0] + 0.6, p_riser[1], cp_bottom + 0.5)
            d.box(METAL[5], n_riser[0], cn_top - 1.5, n_riser[1], top_unit + 1.4)
            gate = span(CAP_EDGE + 10.8, CAP_EDGE + 11.4)
            d.box(METAL[3], gate[0], strips[0] - 0.6, gate[1], top_unit - 0.06)

            # unit ties joined on Metal1 and taken to vss
            tie = span(unit_left - 1.2, unit_left - 0.6)
            d.box(METAL[1], tie[0], strips[0] + 2.59, tie[1], top_unit + 3.19)

            # bias resistors: bankn to bandoff and vss at the bottom, bankp at the top
            rows = [band_y + 1.6, band_y + (3.6 if units > 1 else 4.8), cp_bottom - 4.0, cp_bottom - 2.0]
            nets = [("n", "vss"), ("n", f"bandoff{bit}"), ("p", f"bandoff{bit}"), ("p", "vss")]
            for row_y, (plate_net, far) in zip(rows, nets):
                if side < 0:
                    d.place("bias_resistor", resistor_right, row_y, rotation=1.5707963267948966)
                else:
                    d.place("bias_resistor", -resistor_right, row_y + 0.5, rotation=-1.5707963267948966)
                centre_y = row_y + 0.25
                near = span(resistor_left - 0.53, resistor_left - 0.03)
                d.stack(1, 5, near[0], centre_y - 0.25, near[1], centre_y + 0.25)
                tab = span(resistor_left - 0.6, resistor_left + 0.2)
                if plate_net == "n":
                    d.box(METAL[5], tab[0], cn_top - 1.5, tab[1], centre_y + 0.25)
                else:
                    d.box(METAL[5], tab[0], centre_y - 0.25, tab[1], cp_bottom + 1.5)
                head = span(resistor_right + 0.03, resistor_right + 0.53)
                d.stack(1, 3, head[0], centre_y - 0.25, head[1], centre_y + 0.25)
                spine = SPINES[far]
                d.box(METAL[3], min(head[0], spine - 0.25), centre_y - 0.2, max(head[1], spine + 0.25),
                      centre_y + 0.2)
                d.stack(3, 4, spine - 0.25, centre_y - 0.2, spine + 0.25, centre_y + 0.2)

            # gate line to its spine, and the ties' vss line
            gate_spine = SPINES[f"gate_band{bit}"]
            line_y = strips[0] - 0.33
            d.box(METAL[3], min(gate[0], gate_spine), line_y - 0.2, max(gate[1], gate_spine), line_y + 0.2)
            d.stack(3, 4, gate_spine - 0.25, line_y - 0.2, gate_spine + 0.25, line_y + 0.2)
            tie_y = top_unit + 2.89
            d.stack(1, 3, tie[0], tie_y - 0.3, tie[1], tie_y + 0.3)
            vss = SPINES["vss"]
            d.box(METAL[3], min(tie[0], vss), tie_y - 0.2, max(tie[1], vss), tie_y + 0.2)
            d.stack(3, 4, vss - 0.25, tie_y - 0.2, vss + 0.25, tie_y + 0.2)
        return cp_y + side_length + 0.6 + 1.4

    # Coupling capacitors

    def couple_row(self, y, first, second):
        """Two halves of one coupling capacitor, each with its top plate on the other tank.

        Each half's bottom plate rises to a TopMetal1 strap that runs across the cell, under the n buses,
        to the far tank's bus.
        """
        d = self.d
        width, height = COUPLE_SIZE
        base = y + 0.6
        for side, top_node, bottom_node, strap_y in ((-1, first, second, base + 2.0),
                                                     (1, second, first, base + height - 2.0)):
            rectangle = self.cap("couple_cap", side, CAP_EDGE, base, width, height)
            self.top_stub(top_node, rectangle, base + height / 2, width=3.0)
            x = abs(CAP_EDGE + width + 3.2)
            tab = mirror(CAP_EDGE + width - 0.5, CAP_EDGE + width + 4.4, side)
            d.box(METAL[5], tab[0], strap_y - 1.2, tab[1], strap_y + 1.2)
            self.bottom_riser(side * x, strap_y)

            # strap on TopMetal1, up to TopMetal2 short of the far half's plate or into the far n bus
            far = -side
            if bottom_node[1] == "p":
                end = far * (x - 3.0)
                d.box(METAL[6], min(side * x, end), strap_y - 1.2, max(side * x, end), strap_y + 1.2)
                joint = sorted((end, end - far * 3.0))
                d.vias(6, joint[0], strap_y - 1.2, joint[1], strap_y + 1.2)
                bus = mirror(*P_BUS, far)
                middle = (bus[0] + bus[1]) / 2
                d.box(METAL[7], min(joint[0], middle), strap_y - 1.2, max(joint[1], middle), strap_y + 1.2)
            else:
                bus = mirror(*N_BUS, far)
                d.box(METAL[6], min(side * x, *bus), strap_y - 1.2, max(side * x, *bus), strap_y + 1.2)
                d.vias(6, bus[0], strap_y - 1.2, bus[1], strap_y + 1.2)
        return y + height + 1.2 + 1.4

    # Gate drivers and the damping bias

    def drivers(self, y):
        """Nine inverters under their spines, the bias ladder and the damping bias filter.

        The inverters' inputs and the links between them run on Metal3 tracks below the row. The bank
        drivers' PMOS share one well on vdd10, and the mode drivers' PMOS sit above it in their own well
        on the gate rail, which their poly gates and drains reach through a gap between the bank well's ties.
        """
        d = self.d
        nmos_y, pmos_y = y + 2.0, y + 5.0
        mode_y = y + MODE_PMOS_Y
        left = DRIVER_LEFT
        d.place("tie_driver", left, y + 0.8)
        d.place("well_band_left", left, y + 9.7)
        d.place("well_band_right", left + 11.6, y + 9.7)
        d.box(NWELL, left - 0.6, pmos_y - 0.31, left + 18.6, y + 10.94)
        d.box(METAL[1], left - 0.8, y + 9.73, left + 0.3, y + 10.67)
        d.box(METAL[1], left + 17.7, y + 0.89, SPINES["vss"] + 0.3, y + 1.49)
        d.stack(1, 4, SPINES["vss"] - 0.3, y + 0.89, SPINES["vss"] + 0.3, y + 1.49)

        # join the bank well's two ties across the mode drivers' gap
        d.stack(1, 3, left + 3.7, y + 9.95, left + 4.3, y + 10.45)
        d.stack(1, 3, left + 11.9, y + 9.95, left + 12.5, y + 10.45)
        d.box(METAL[3], left + 3.7, y + 10.0, left + 12.5, y + 10.4)

        # draw the mode drivers' well with its tie above them, and take the gate rail down from the tie
        mode_left = left + 2.0 * DRIVERS.index(MODE_DRIVERS[0])
        d.place("well_mode", mode_left - 0.3, mode_y + 4.7)
        d.box(NWELL, mode_left - 0.6, mode_y - 0.31, mode_left + 6.3, mode_y + 5.94)
        d.stack(1, 2, mode_left + 5.45, mode_y + 5.0, mode_left + 5.85, mode_y + 5.4)
        d.box(METAL[2], mode_left + 5.45, mode_y + 1.7, mode_left + 5.85, mode_y + 5.4)
        d.stack(2, 3, mode_left + 5.45, mode_y + 1.7, mode_left + 5.85, mode_y + 2.1)
        self.rail_tap = (mode_left + 5.45, mode_y + 1.7)
        self.bias_joint = y + 3.0
        self.vss_foot = y + 1.0

        tracks = {"bandoff2": y - 0.4, "bandoff1": y - 1.2, "bandoff0": y - 2.0, "modebuf": y - 2.8,
                  "mode_even": y - 3.6}
        inputs = {"band2a": "band2", "band1a": "band1", "band0a": "band0", "mode1": "mode_even",
                  "mode2": "mode_even", "mode3": "modebuf", "band0b": "bandoff0", "band1b": "bandoff1",
                  "band2b": "bandoff2"}
        edge = y - 5.6
        ends = {}
        for index, name in enumerate(DRIVERS):
            x = left + index * DRIVER_PITCH
            pmos_base = mode_y if name in MODE_DRIVERS else pmos_y
            wide = name in WIDE_DRIVERS
            d.place("wide_driver_n" if wide else "driver_n", x, nmos_y)
            d.place("wide_driver_p" if wide else "driver_p", x, pmos_base)
            gates = [x + 0.34 + finger * FINGER_PITCH for finger in range(2 if wide else 1)]

            # shared gate with its contact in the gap
            for gate in gates:
                d.box(GATPOLY, gate, nmos_y + 2.0, gate + 0.13, pmos_base)
            d.box(GATPOLY, x - 0.3, nmos_y + 2.35, gates[-1] + 0.13, nmos_y + 2.65)
            d.box(CONT, x - 0.2, nmos_y + 2.42, x - 0.04, nmos_y + 2.58)
            d.box(METAL[1], x - 0.32, nmos_y + 2.35, x + 0.03, nmos_y + 2.65)
            d.box(VIA[1], x - 0.215, nmos_y + 2.405, x - 0.025, nmos_y + 2.595)
            d.box(METAL[2], x - 0.28, nmos_y + 2.3, x + 0.04, nmos_y + 2.7)

            # sources to the rails, drains joined on Metal2
            for source_x in ([x + 0.07, x + 0.07 + 2 * FINGER_PITCH] if wide else [x + 0.07]):
                d.box(METAL[1], source_x, y + 1.4, source_x + 0.16, nmos_y)
                d.box(METAL[1], source_x, pmos_base + 4.0, source_x + 0.16, pmos_base + 4.8)
            for drain_y in (nmos_y + 1.0, pmos_base + 2.0):
                d.box(METAL[1], x + 0.535, drain_y - 0.175, x + 0.785, drain_y + 0.175)
                d.box(VIA[1], x + 0.565, drain_y - 0.095, x + 0.755, drain_y + 0.095)
            net = DRIVER_OUTPUT[name]
            top = max(y + 8.2, pmos_base + 2.2) if net in SPINES else pmos_base + 2.2
            bottom = tracks[net] - 0.2 if net in tracks else nmos_y + 0.8
            d.box(METAL[2], x + 0.51, bottom, x + 0.81, top)
            if net in SPINES:
                d.stack(2, 4, x + 0.41, y + 7.6, x + 0.91, y + 8.2)
            if net in tracks:
                d.box(VIA[2], x + 0.565, tracks[net] - 0.095, x + 0.755, tracks[net] + 0.095)
                ends.setdefault(net, []).append(x + 0.66)

            # input down to its track or to the cell's edge
            source = inputs[name]
            if source in tracks:
                d.box(METAL[2], x - 0.28, tracks[source] - 0.2, x + 0.04, nmos_y + 2.7)
                d.box(VIA[2], x - 0.215, tracks[source] - 0.095, x - 0.025, tracks[source] + 0.095)
                ends.setdefault(source, []).append(x - 0.12)
            else:
                d.box(METAL[2], x - 0.28, edge, x + 0.04, nmos_y + 2.7)
                self.d.port(source, 2, x - 0.28, edge, x + 0.04, edge + 0.6)
        for net, xs in ends.items():
            d.box(METAL[3], min(xs) - 0.2, tracks[net] - 0.15, max(xs) + 0.2, tracks[net] + 0.15)
        mode_x = ends["mode_even"][0]
        d.box(METAL[2], mode_x - 0.16, edge, mode_x + 0.16, tracks["mode_even"] + 0.15)
        d.port("mode_even", 2, mode_x - 0.16, edge, mode_x + 0.16, edge + 0.6)

        # bias ladder beside the drivers, its tap taken down to Metal3 for the filter
        d.place("ladder_top", -16.75, y + 1.0)
        d.place("ladder_bottom", -14.75, y + 1.0)
        foot = y + 1.0 - 0.28
        d.box(METAL[1], -16.73, foot - 0.15, -14.27, foot + 0.15)
        d.stack(1, 3, -14.7, foot - 0.2, -14.3, foot + 0.2)
        self.ladder_tap = (-14.5, foot)

        # vdd10 from the ladder's top down to the well tie
        head = y + 1.0 + 21.0 + 0.28
        d.stack(1, 2, -16.7, head - 0.2, -16.3, head + 0.2)
        d.box(METAL[2], -16.7, y + 10.0, -16.3, head + 0.2)
        d.box(METAL[2], -16.7, y + 10.0, left + 0.3, y + 10.4)
        d.box(VIA[1], left - 0.1, y + 10.105, left + 0.09, y + 10.295)
        d.port("vdd10", 2, -16.7, head - 0.8, -16.3, head + 0.2)

        # vss from the ladder's other head to the vss spine
        vss_y = y + 1.0 + 17.0 + 0.28
        d.stack(1, 3, -14.7, vss_y - 0.2, -14.3, vss_y + 0.2)
        d.box(METAL[3], -21.5, vss_y - 0.2, SPINES["vss"] + 0.25, vss_y + 0.2)
        d.stack(3, 4, SPINES["vss"] - 0.25, vss_y - 0.2, SPINES["vss"] + 0.25, vss_y + 0.2)
        d.port("vss", 3, -21.5, vss_y - 0.2, -20.5, vss_y + 0.2)
        return y + 26.5

    # Damping bias filter

    def damping_filter(self, y):
        """The bent filter resistor, lying along the driver row on its right.

        Its tap end meets the ladder by a Metal3 line under the drivers' tracks, and its far end joins the
        dampbias spine above the drivers.
        """
        d = self.d
        x = 14.5
        top = y + 9.0
        d.place("damp_filter", x, top, rotation=-math.pi / 2)

        # run the tap end under the tracks to the ladder's foot
        tap_x, tap_y = x - 0.33, top - 6.37
        line_y = y - 4.4
        d.stack(1, 3, tap_x - 0.2, tap_y - 0.2, tap_x + 0.2, tap_y + 0.2)
        d.box(METAL[3], tap_x - 0.2, line_y - 0.2, tap_x + 0.2, tap_y + 0.2)
        ladder_x, ladder_y = self.ladder_tap
        d.box(METAL[3], ladder_x - 0.2, line_y - 0.2, tap_x + 0.2, line_y + 0.2)
        d.box(METAL[3], ladder_x - 0.2, line_y - 0.2, ladder_x + 0.2, ladder_y + 0.2)

        # take the filtered end over the drivers to the dampbias spine
        bias_x, bias_y = x - 0.28, top - 0.25
        line_y = y + 12.0
        d.stack(1, 3, bias_x - 0.2, bias_y - 0.2, bias_x + 0.2, bias_y + 0.2)
        d.box(METAL[3], bias_x - 0.2, bias_y - 0.2, bias_x + 0.2, line_y + 0.2)
        self.filter_ends = ((tap_x, tap_y), (bias_x, bias_y))
        spine = SPINES["dampbias"]
        d.box(METAL[3], spine - 0.25, line_y - 0.2, bias_x + 0.2, line_y + 0.2)
        d.stack(3, 4, spine - 0.25, line_y - 0.2, spine + 0.25, line_y + 0.2)

    # Gate rail

    def gate_rail(self, top):
        """The gate rail's reservoir, filter and bypass below the drivers, and the dampbias reservoir.

        Ten thick-oxide MOS capacitors stand in one column of rows under a single ThickGateOx shape, in
        pairs that share a substrate tie between them and a gate bar inside each pair. The filter resistor
        and the bypass sit to their right. The two halves of the dampbias reservoir lie over the rows,
        with their Metal5 plates on vss and their top plates taken up to the dampbias spine on TopMetal2.
        """
        d = self.d
        left = -79.2
        right = left + HOLD_WIDTH
        tie, gap, gate_gap, row = 0.78, 0.45, 0.9, 12.5
        pair = 2 * row + gate_gap + 2 * gap + tie
        pairs = HOLD_ROWS // 2
        bottom = top - tie - pairs * pair
        d.box(THICK_OXIDE, left - 0.45, bottom - 0.45, right + 0.45, top + 0.45)

        # place the substrate ties and join them at the left
        ties = [bottom + index * pair for index in range(pairs + 1)]
        for tie_y in ties:
            d.place("tie_hold", left, tie_y)
            d.box(METAL[1], left - 0.7, tie_y + 0.09, left + 0.5, tie_y + 0.69)
        d.box(METAL[1], left - 0.7, ties[0] + 0.09, left - 0.25, ties[-1] + 0.69)
        self.rail_tie = ties[-1]

        # place the rows in pairs, each pair's gates on one bar between them
        rail = right + 0.9
        for tie_y in ties[:-1]:
            lower = tie_y + tie + gap
            upper = lower + row + gate_gap
            d.place("gate_hold", left, lower)
            d.place("gate_hold", left, upper)
            for finger in range(11):
                strip = left + 0.07 + finger * 10.38
                d.box(METAL[1], strip, tie_y + 0.3, strip + 0.16, lower)
                d.box(METAL[1], strip, upper + row, strip + 0.16, upper + row + gap + 0.3)
            bar = lower + row
            d.box(GATPOLY, left + 0.34, bar + 0.18, right - 0.34, bar + gate_gap - 0.18)
            middle = bar + gate_gap / 2
            for finger in range(10):
                start = left + 0.34 + finger * 10.38
                for step in range(10):
                    x = start + 0.42 + step * 1.0
                    d.box(CONT, x, middle - 0.08, x + 0.16, middle + 0.08)
            d.box(METAL[1], left + 0.3, middle - 0.15, rail, middle + 0.15)
            d.box(VIA[1], rail - 0.395, middle - 0.095, rail - 0.205, middle + 0.095)
        first_bar = ties[0] + tie + gap + row + gate_gap / 2
        self.rail_strip = left + 0.07 + 10 * 10.38     # the rows' last vss strip, at their right edge

        # place the filter resistor right of the rows, its rail end on the gate bars' Metal2 line
        filter_x, filter_y = right + 3.1, top - 1.7
        d.place("gate_filter", filter_x, filter_y, rotation=-math.pi / 2)
        rail_y = filter_y - 0.25
        d.stack(1, 2, filter_x - 0.48, rail_y - 0.2, filter_x - 0.08, rail_y + 0.2)
        d.box(METAL[2], rail - 0.6, rail_y - 0.2, filter_x - 0.08, rail_y + 0.2)
        d.box(METAL[2], rail - 0.6, first_bar - 0.3, rail, rail_y + 0.2)

        # take the gate rail up to the mode drivers' well
        tap_x, tap_y = self.rail_tap
        d.stack(2, 4, rail - 0.6, rail_y - 0.2, rail, rail_y + 0.4)
        d.box(METAL[4], rail - 0.55, rail_y - 0.2, rail - 0.05, tap_y + 0.4)
        d.stack(3, 4, rail - 0.6, tap_y, rail, tap_y + 0.4)
        d.box(METAL[3], tap_x, tap_y, rail, tap_y + 0.4)

        # place the bypass under the filter, in its own well on vdd12
        supply_x, supply_y = filter_x - 0.48, filter_y - 53.97
        x, y = right + 5.1, supply_y - 5.8
        self.rail_bypass = (x, y)
        d.place("gate_bypass", x, y)
        d.place("well_bypass", x - 0.6, y + 2.7)
        d.box(NWELL, x - 0.9, y - 0.35, x + 1.7, y + 3.94)
        d.box(METAL[1], x + 0.07, y + 2.0, x + 0.23, y + 2.8)
        d.stack(1, 2, supply_x - 0.2, supply_y - 0.2, supply_x + 0.2, supply_y + 0.2)
        d.box(METAL[2], supply_x - 0.2, y + 2.9, supply_x + 0.2, supply_y + 0.2)
        d.stack(1, 2, x - 0.5, y + 2.9, x - 0.1, y + 3.3)
        d.box(METAL[2], supply_x - 0.2, y + 2.9, x - 0.1, y + 3.3)
        d.port("vdd12", 2, supply_x - 0.2, y + 3.9, supply_x + 0.2, y + 4.9)
        d.box(METAL[1], x + 0.535, y + 0.825, x + 0.785, y + 1.175)
        d.box(VIA[1], x + 0.565, y + 0.905, x + 0.755, y + 1.095)
        d.box(METAL[2], rail - 0.6, y + 0.8, x + 0.81, y + 1.2)

        # contact its gate below and take it down to the enable port
        d.box(GATPOLY, x + 0.255, y - 0.5, x + 0.555, y - 0.18)
        d.box(CONT, x + 0.325, y - 0.43, x + 0.485, y - 0.27)
        d.box(METAL[1], x + 0.2, y - 0.5, x + 0.6, y - 0.2)
        d.box(VIA[1], x + 0.305, y - 0.445, x + 0.495, y - 0.255)
        d.box(METAL[2], x + 0.2, y - 1.6, x + 0.6, y - 0.2)
        d.port("en", 2, x + 0.2, y - 1.6, x + 0.6, y - 1.0)

        # lay the dampbias reservoir over the rows, its Metal5 plates tied down to the substrate ties
        cap_x, cap_y = -76.0, top - 1.7 - 83.2
        for half in range(2):
            d.place("hold_cap", cap_x, cap_y + half * 42.2)
        for tie_y in ties:
            if cap_y < tie_y and tie_y + tie < cap_y + 83.2:
                for x in (-70.0, -45.0, -25.0, -2.0):
                    d.stack(1, 5, x, tie_y + 0.09, x + 2.0, tie_y + 0.69)
        spine, joint = SPINES["dampbias"], self.bias_joint
        d.box(METAL[7], spine - 1.5, cap_y + 1.0, spine + 1.5, joint + 1.0)
        for half in range(2):
            plate = cap_y + half * 42.2
            d.vias(6, spine - 1.5, plate + 1.5, spine + 1.5, plate + 39.5)
        d.stack(4, 7, spine - 1.0, joint - 1.0, spine + 1.0, joint + 1.0)

        # join the rows' vss to the foot of the vss spine
        vss = SPINES["vss"]
        d.stack(1, 4, vss - 0.3, ties[-1] + 0.09, vss + 0.3, ties[-1] + 0.69)
        d.box(METAL[4], vss - 0.25, ties[-1] + 0.09, vss + 0.25, self.vss_foot)

    # Damping bias bypass

    def damping_bypass(self):
        """The start-up bypass across the damping bias filter, and the inverter of en that drives it.

        The bypass stands just left of the filter's two ends, between the vss spine and the filter, with
        one strip joined to each end on Metal2. The inverter sits right of the gate rail's bypass, its PMOS
        in that device's well on vdd12 and its gate on the same en bar, and its NMOS source on a tie that
        joins the reservoir's last vss strip. en_b runs up to the bypass's gate on Metal3 over the
        reservoir's right-hand end.
        """
        d = self.d
        (tap_x, tap_y), (bias_x, bias_y) = self.filter_ends
        riser_x = 20.0          # en_b's Metal3 riser, clear of the vss spine, the filter and the gate rail

        # the bypass, its left strip up to the filter's dampbias end and its right strip to the tap end
        x, y = tap_x - 2.37, tap_y + 0.97
        d.place("damp_bypass", x, y)
        left, right = x + 0.15, x + 0.66
        d.box(METAL[1], left - 0.08, y + 4.0, left + 0.08, bias_y)
        d.box(METAL[1], left - 0.125, bias_y - 0.175, left + 0.125, bias_y + 0.175)
        d.box(VIA[1], left - 0.095, bias_y - 0.095, left + 0.095, bias_y + 0.095)
        d.box(METAL[2], left - 0.2, bias_y - 0.2, bias_x + 0.2, bias_y + 0.2)
        strap_y = y + 0.4
        d.box(METAL[1], right - 0.125, strap_y - 0.175, right + 0.125, strap_y + 0.175)
        d.box(VIA[1], right - 0.095, strap_y - 0.095, right + 0.095, strap_y + 0.095)
        d.box(METAL[2], right - 0.2, strap_y - 0.2, tap_x + 0.2, strap_y + 0.2)
        d.box(METAL[2], tap_x - 0.2, tap_y - 0.2, tap_x + 0.2, strap_y + 0.2)

        # contact its gate below and run en_b under the filter's tap end to the riser
        line_y = y - 1.9
        d.box(GATPOLY, x + 0.255, y - 0.5, x + 0.555, y - 0.18)
        d.box(CONT, x + 0.325, y - 0.43, x + 0.485, y - 0.27)
        d.box(METAL[1], x + 0.2, y - 0.5, x + 0.6, y - 0.2)
        d.box(VIA[1], x + 0.305, y - 0.445, x + 0.495, y - 0.255)
        d.box(METAL[2], x + 0.2, line_y - 0.2, x + 0.6, y - 0.2)
        d.box(METAL[2], x + 0.2, line_y - 0.2, riser_x + 0.2, line_y + 0.2)
        d.box(VIA[2], riser_x - 0.095, line_y - 0.095, riser_x + 0.095, line_y + 0.095)

        # the inverter right of the gate rail's bypass, its PMOS in the same well and its gate on en
        bypass_x, bypass_y = self.rail_bypass
        x, y = bypass_x + 2.0, bypass_y
        nmos_y = y - 1.9
        d.place("en_inv_p", x, y)
        d.place("en_inv_n", x, nmos_y)
        d.box(NWELL, bypass_x + 1.5, y - 0.35, x + 1.4, y + 3.94)
        d.box(GATPOLY, x + 0.34, nmos_y + 1.0, x + 0.47, y)
        d.box(GATPOLY, x + 0.255, y - 0.5, x + 0.555, y - 0.18)
        d.box(CONT, x + 0.325, y - 0.43, x + 0.485, y - 0.27)
        d.box(METAL[1], bypass_x + 0.2, y - 0.5, x + 0.6, y - 0.2)

        # PMOS source up to the well tie, which is on vdd12
        d.box(METAL[1], x + 0.07, y + 2.0, x + 0.23, y + 3.15)
        d.box(METAL[1], bypass_x + 1.2, y + 2.75, x + 0.23, y + 3.15)

        # NMOS source down to its substrate tie, and the tie along to the reservoir's last vss strip
        tie_y = nmos_y - 1.5
        d.place("tie_en_inv", x - 0.4, tie_y)
        d.box(METAL[1], x + 0.07, tie_y + 0.69, x + 0.23, nmos_y)
        d.box(METAL[1], self.rail_strip, tie_y + 0.09, x, tie_y + 0.69)

        # drains joined on Metal2, and en_b on Metal3 over to the riser and up to the bypass's gate
        for drain_y in (nmos_y + 0.5, y + 1.0):
            d.box(METAL[1], x + 0.535, drain_y - 0.175, x + 0.785, drain_y + 0.175)
            d.box(VIA[1], x + 0.565, drain_y - 0.095, x + 0.755, drain_y + 0.095)
        d.box(METAL[2], x + 0.51, nmos_y + 0.3, x + 0.81, y + 1.2)
        d.box(VIA[2], x + 0.565, nmos_y + 0.405, x + 0.755, nmos_y + 0.595)
        d.box(METAL[3], riser_x - 0.2, nmos_y + 0.3, x + 0.81, nmos_y + 0.7)
        d.box(METAL[3], riser_x - 0.2, nmos_y + 0.3, riser_x + 0.2, line_y + 0.2)

    # Damping gate holds

    def damping_holds(self):
        """The two damping gates' thick-oxide MOS capacitors, left of the drivers.

        They stand in two rows under one ThickGateOx shape, with their gate bars facing each other and a
        substrate tie outside each row. Each gate runs on Metal5 to its spine just above the driver's
        output, and the ties join the gate rail reservoir's ties at the left edge.
        """
        d = self.d
        left = -79.2
        right = left + DAMP_HOLD_WIDTH
        tie, gap, row, split = 0.78, 0.45, 10.0, 2.0
        odd_top = 8.0
        odd_bottom = odd_top - row
        even_bottom = odd_top + split
        even_top = even_bottom + row
        ties = (odd_bottom - gap - tie, even_top + gap)
        d.box(THICK_OXIDE, left - 0.45, ties[0] - 0.45, right + 0.45, ties[1] + tie + 0.45)

        # place the rows and their ties, and join the ties to the reservoir's
        d.place("damp_hold", left, odd_bottom)
        d.place("damp_hold", left, even_bottom)
        for tie_y in ties:
            d.place("tie_damp_hold", left, tie_y)
            d.box(METAL[1], left - 0.7, tie_y + 0.09, left + 0.5, tie_y + 0.69)
        d.box(METAL[1], left - 0.7, self.rail_tie + 0.09, left - 0.25, ties[1] + 0.69)
        for finger in range(6):
            strip = left + 0.07 + finger * 10.38
            d.box(METAL[1], strip, ties[0] + 0.3, strip + 0.16, odd_bottom)
            d.box(METAL[1], strip, even_top, strip + 0.16, ties[1] + 0.3)

        # contact the gate bars between the rows and take each over to its spine on Metal5
        for gate, middle in (("gate_damp_odd", odd_top + 0.45), ("gate_damp_even", even_bottom - 0.45)):
            d.box(GATPOLY, left + 0.34, middle - 0.27, right - 0.34, middle + 0.27)
            for finger in range(5):
                start = left + 0.34 + finger * 10.38
                for step in range(10):
                    x = start + 0.42 + step * 1.0
                    d.box(CONT, x, middle - 0.08, x + 0.16, middle + 0.08)
            d.box(METAL[1], left + 0.3, middle - 0.15, right + 1.5, middle + 0.15)
            d.stack(1, 5, right + 0.9, middle - 0.3, right + 1.5, middle + 0.3)
            spine = SPINES[gate]
            d.box(METAL[5], right + 0.9, middle - 0.2, spine + 0.25, middle + 0.2)
            d.stack(4, 5, spine - 0.25, middle - 0.2, spine + 0.25, middle + 0.2)


def draw(folder):
    devices = kit_cells(device_specs(), folder)
    drawing = Drawing(devices)
    switch = Switch(drawing)

    bottom = switch.drivers(0.0)
    switch.damping_filter(0.0)
    switch.gate_rail(-6.5)
    switch.damping_bypass()
    switch.damping_holds()
    y = bottom
    for bit in range(3):
        y = switch.bank_row(y, bit)
    y = switch.couple_row(y, "ap", "bp")
    y = switch.couple_row(y, "an", "bn")
    branches = [("ap", "bp", "gate_damp_odd", 50), ("an", "bn", "gate_damp_odd", 50),
                ("ap", "bn", "gate_damp_even", 65), ("an", "bp", "gate_damp_even", 65)]
    for node_a, node_b, gate, fingers in branches:
        y = switch.damping_row(y, node_a, node_b, gate, fingers)
    top = y

    # spines from the drivers to the top row
    for net, x in SPINES.items():
        start = 0.5 if net == "vss" else (0.5 if net == "dampbias" else 7.6)
        drawing.box(METAL[4], x - SPINE_WIDTH / 2, start, x + SPINE_WIDTH / 2, top - 1.0)

    # tank buses and their ports
    for side in (-1, 1):
        p_node, n_node = ("ap", "an") if side < 0 else ("bp", "bn")
        p_bus = mirror(*P_BUS, side)
        n_bus = mirror(*N_BUS, side)
        drawing.box(METAL[7], p_bus[0], bottom, p_bus[1], top - 1.0)
        drawing.box(METAL[7], n_bus[0], bottom, n_bus[1], top - 1.0)
        middle = (bottom + top) / 2
        drawing.port(p_node, 7, p_bus[0], middle - 3.0, p_bus[1], middle + 3.0)
        drawing.port(n_node, 7, n_bus[0], middle - 3.0, n_bus[1], middle + 3.0)
    return drawing


def main():
    parser = argparse.ArgumentParser(description="Draw the tank switch")
    parser.add_argument("--out", default="build/gds/spremo_tank_switch.gds")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        print("layout: drawing the kit devices", flush=True)
        drawing = draw(folder)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    library.write_gds(str(out))
    x0, y0 = drawing.cell.bounding_box()[0]
    x1, y1 = drawing.cell.bounding_box()[1]
    print(f"layout: wrote {out}, {x1 - x0:.1f} um by {y1 - y0:.1f} um", flush=True)


if __name__ == "__main__":
    main()
