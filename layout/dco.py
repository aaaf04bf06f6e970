#!/usr/bin/env python3
# DCO layout

import argparse
import math
import pathlib

import gdstk

# SKY130 layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# Device rules (um)
CONTACT = 0.17
CONTACT_TO_GATE = 0.055
DIFF_END = 0.06
GATE_EXTENSION = 0.13
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
PLATE_ENCLOSURE = 0.14
CAPM_SPACING = 0.84
# Keep the ring's via pads 1.34 um from capm, as Magic requires of unrelated met3 (capm.11)
PLATE_CLEARANCE = 1.25

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "ip" / "dco.spice"


def read_sizes(path):
    """w, l and m of every instance line in a SPICE file, by instance name."""
    sizes = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if "w" in values and "l" in values:
            sizes[fields[0]] = (float(values["w"]), float(values["l"]), int(values.get("m", 1)))
    return sizes


# Device sizes of the DCO schematic
SIZES = read_sizes(SCHEMATIC)
UNIT, _, ROW_UNITS = SIZES["XC1_3"]
UNIT_PITCH = UNIT + CAPM_SPACING
PLATE_WIDTH = (ROW_UNITS - 1) * UNIT_PITCH + UNIT + 2 * PLATE_ENCLOSURE
PLATE_HEIGHT = UNIT + 2 * PLATE_ENCLOSURE
SWITCH_WIDTH = SIZES["XS1_3"][0]
FOLLOWER_WIDTH = SIZES["XT1_3"][0]

# Floorplan
# The inverters share one drain bus row, and the rails and tracks above follow the PMOS row.
# The return track is kept 1.5 um below the ring tracks. At 0.5 um it coupled 3.6 fF to each.
STAGE_PITCH = 32.0
ARRAY_OFFSET = 1.3
SPINE = (0.3, 0.8)
PMOS_ROW = SIZES["XRN1"][0] + SIZES["XRP1"][0] + 1.4
VSS_RAIL = (-1.35, -0.3)
VRING_RAIL = (PMOS_ROW + 0.3, PMOS_ROW + 0.6)
VDD_RAIL = (PMOS_ROW + 0.85, PMOS_ROW + 1.35)
ENABLE_LINE = (PMOS_ROW + 1.8, PMOS_ROW + 2.1)
RETURN_TRACK = (PMOS_ROW + 2.6, PMOS_ROW + 3.1)
RING_TRACK = (PMOS_ROW + 4.6, PMOS_ROW + 5.1)

# Unit rows above each ring track, switches and follower above the plate, drains down
PLATE_ROW = RING_TRACK[1] + PLATE_CLEARANCE
SWITCH_ROW = PLATE_ROW + PLATE_HEIGHT + SWITCH_WIDTH + 1.1
FOLLOWER_ROW = SWITCH_ROW - SWITCH_WIDTH + FOLLOWER_WIDTH
DRAIN_VIAS = PLATE_ROW + PLATE_HEIGHT + 0.25
COARSE_LINE = (SWITCH_ROW - 0.45, SWITCH_ROW - 0.15)
VSS_LINE = (SWITCH_ROW + 1.35, SWITCH_ROW + 1.75)
VDD_LINE = (SWITCH_ROW + 2.05, SWITCH_ROW + 2.45)
ROW_PITCH = 9.0

# Rows of each bank from the ring upward, as (bit, row of that bit)
ROWS = [(5, 0), (5, 1), (5, 2), (5, 3), (4, 0), (4, 1), (3, 0), (2, 0), (1, 0), (0, 0)]

# Vertical straps past the third array
STRAP_X = 2 * STAGE_PITCH + 32.0
STRAP_PITCH = 1.0
VSS_STRAP = STRAP_X + 6.5
VDD_STRAP = STRAP_X + 7.7

# Output buffer past the third stage
BUFFER_X = 2 * STAGE_PITCH + 6.0
BUFFER_GAP = 3.0


# Fine and kick banks, below the ring
# The kick NMOS row is mirrored, so its taps face the region's top edge and its drains meet the kick
# PMOS drains on one met1 track. Each PMOS row has its own well, 1.27 um from the next.
BANK_LEFT = -17.3
BANK_GAP = 0.7
KICK_NMOS_ROW = -4.0
KICK_PMOS_ROW = KICK_NMOS_ROW - 2.5
FINE_ROWS = (KICK_PMOS_ROW - 3.6, KICK_PMOS_ROW - 7.2)
KICK_DRAIN_TRACK = (KICK_PMOS_ROW + 1.1, KICK_PMOS_ROW + 1.4)
KICK_LINE_TRACK = KICK_PMOS_ROW + 0.25
LEAD_TOP = -2.5
RING1_LEAD_X = 15.0
VSS_LEAD_X = -5.0
VDD_LEAD_X = -18.5


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def pin(cell, layer, text, x0, y0, x1, y1):
    rect(cell, PIN[layer], x0, y0, x1, y1)
    label(cell, layer, text, (x0 + x1) / 2, (y0 + y1) / 2)


def via_stack(cell, x, y, low, high):
    """Stack vias at (x, y) from metal `low` (1 to 3) up to metal `high` (2 to 4)."""
    pads = {1: (MET1, 0.32), 2: (MET2, 0.37), 3: (MET3, 0.5), 4: (MET4, 0.5)}
    cuts = {1: (VIA1, 0.15), 2: (VIA2, 0.2), 3: (VIA3, 0.2)}
    for level in range(low, high + 1):
        layer, size = pads[level]
        square(cell, layer, x, y, size)
    for level in range(low, high):
        layer, size = cuts[level]
        square(cell, layer, x, y, size)


def contact_row(start, stop, size, pitch):
    """Centres of as many cuts of `size` at `pitch` as fit between start and stop."""
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-9)) + 1)
    span = (count - 1) * pitch
    # Snap the middle to the 5 nm grid. A device whose width is an odd number of 5 nm steps (one
    # finger at L = 0.195 um) would otherwise get tap cuts 2.5 nm off the grid.
    middle = round((start + stop) / 2 / 0.005) * 0.005
    return [middle - span / 2 + index * pitch for index in range(count)]


class Mos:
    """A multi-finger MOS, sources down to a bus over its body tap, drains up to a bus."""

    def __init__(self, name, kind, width, length, fingers, tied=False):
        self.cell = gdstk.Cell(name)
        self.width = width
        self.length = length
        self.fingers = fingers
        pitch = length + CONTACT + 2 * CONTACT_TO_GATE
        end = DIFF_END + CONTACT + CONTACT_TO_GATE
        self.diff_width = 2 * end + fingers * length + (fingers - 1) * (CONTACT + 2 * CONTACT_TO_GATE)
        cell = self.cell
        w = width

        # Draw diffusion and implants
        rect(cell, DIFF, 0, 0, self.diff_width, w)
        source_implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
        rect(cell, source_implant, -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE,
             self.diff_width + IMPLANT_ENCLOSURE, w + IMPLANT_ENCLOSURE)

        # Draw the gates and their bar
        bar = (w + 0.15, w + 0.48)
        for index in range(fingers):
            x = end + index * pitch
            rect(cell, POLY, x, -GATE_EXTENSION, x + length, bar[0])
        rect(cell, POLY, -0.53, bar[0], end + (fingers - 1) * pitch + length, bar[1])

        # Contact the gate bar
        rect(cell, LICON, -0.45, w + 0.23, -0.28, w + 0.40)
        rect(cell, NPC, -0.55, w + 0.13, -0.18, w + 0.50)
        rect(cell, LI, -0.53, w + 0.23, -0.20, w + 0.40)
        rect(cell, MCON, -0.45, w + 0.23, -0.28, w + 0.40)
        rect(cell, MET1, -0.545, w + 0.14, -0.195, w + 0.49)
        self.gate = (-0.37, w + 0.315)

        # Strap sources down and drains up
        licons = contact_row(DIFF_END, w - DIFF_END, CONTACT, 2 * CONTACT)
        li_bottom = licons[0] - CONTACT / 2 - 0.08
        li_top = licons[-1] + CONTACT / 2 + 0.08
        mcons = contact_row(li_bottom, li_top, CONTACT, 0.36)
        self.drain_bus = (w + 0.55, w + 0.85)
        self.source_bus = (-0.6, -0.3)
        for strip in range(fingers + 1):
            x = DIFF_END + strip * pitch
            for y in licons:
                rect(cell, LICON, x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
            rect(cell, LI, x, li_bottom, x + CONTACT, li_top)
            for y in mcons:
                rect(cell, MCON, x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
            low = mcons[0] - CONTACT / 2 - 0.06
            high = mcons[-1] + CONTACT / 2 + 0.06
            if strip % 2:
                rect(cell, MET1, x - 0.03, low, x + CONTACT + 0.03, self.drain_bus[1])
            else:
                rect(cell, MET1, x - 0.03, self.source_bus[0], x + CONTACT + 0.03, high)
        last_drain = DIFF_END + (fingers if fingers % 2 else fingers - 1) * pitch
        self.drain_span = (DIFF_END + pitch - 0.03, last_drain + CONTACT + 0.03)
        rect(cell, MET1, self.drain_span[0], self.drain_bus[0], self.drain_span[1], self.drain_bus[1])
        last_source = DIFF_END + (fingers if fingers % 2 == 0 else fingers - 1) * pitch
        rect(cell, MET1, DIFF_END - 0.03, self.source_bus[0], last_source + CONTACT + 0.03, self.source_bus[1])

        # Tap the body under the source bus
        rect(cell, TAP, 0, -1.3, self.diff_width, -0.89)
        rect(cell, tap_implant, -IMPLANT_ENCLOSURE, -1.3 - IMPLANT_ENCLOSURE,
             self.diff_width + IMPLANT_ENCLOSURE, -0.89 + IMPLANT_ENCLOSURE)
        tap_licons = contact_row(0.12, self.diff_width - 0.12, CONTACT, 2 * CONTACT)
        for x in tap_licons:
            rect(cell, LICON, x - CONTACT / 2, -1.18, x + CONTACT / 2, -1.01)
        rect(cell, LI, tap_licons[0] - CONTACT / 2 - 0.08, -1.18, tap_licons[-1] + CONTACT / 2 + 0.08, -1.01)
        for x in contact_row(tap_licons[0] - CONTACT / 2, tap_licons[-1] + CONTACT / 2, CONTACT, 0.36):
            rect(cell, MCON, x - CONTACT / 2, -1.18, x + CONTACT / 2, -1.01)
        self.body_bus = (-1.35, -0.85)
        rect(cell, MET1, 0, self.body_bus[0], self.diff_width, self.body_bus[1])
        if tied:
            rect(cell, MET1, 0, self.body_bus[0], self.diff_width, self.source_bus[1])

        if kind == "p":
            rect(cell, NWELL, -WELL_ENCLOSURE, -1.3 - WELL_ENCLOSURE,
                 self.diff_width + WELL_ENCLOSURE, w + WELL_ENCLOSURE)

    def place(self, top, x, y, mirror=False):
        top.add(gdstk.Reference(self.cell, (x, y), x_reflection=mirror))
        sign = -1 if mirror else 1
        return Placed(self, x, y, sign)


class Placed:
    """Pin positions of a placed Mos in top-cell coordinates."""

    def __init__(self, mos, x, y, sign):
        self.mos, self.x, self.y, self.sign = mos, x, y, sign

    def at(self, local_x, local_y):
        return self.x + local_x, self.y + self.sign * local_y

    def span(self, low, high):
        a, b = self.y + self.sign * low, self.y + self.sign * high
        return min(a, b), max(a, b)

    @property
    def gate(self):
        return self.at(*self.mos.gate)

    @property
    def drain_y(self):
        return sum(self.span(*self.mos.drain_bus)) / 2

    @property
    def drain_x(self):
        return self.x + self.mos.drain_span[1] - 0.16

    @property
    def source_y(self):
        return sum(self.span(*self.mos.source_bus)) / 2

    @property
    def right(self):
        return self.x + self.mos.diff_width


def gate_line(top, device, dy):
    """Take a switch gate up to its row's coarse line over the channels."""
    x, y = device.gate
    line_y = sum(COARSE_LINE) / 2 + dy
    rect(top, MET1, x - 0.175, y, x + 0.175, line_y)
    via_stack(top, x, line_y, 1, 2)


def unit_row(top, x, dy, units, switch, follower):
    """A row of units on one bottom plate with their switches, and the bit's follower if given.

    Returns the right end that the row's ring track must reach and the x of its last drain via.
    """
    plate_row = PLATE_ROW + dy
    plate_top = plate_row + PLATE_HEIGHT
    plate_width = (units - 1) * UNIT_PITCH + UNIT + 2 * PLATE_ENCLOSURE

    # Draw the shared bottom plate
    rect(top, MET3, x, plate_row, x + plate_width, plate_top)

    for index in range(units):
        left = x + PLATE_ENCLOSURE + index * UNIT_PITCH
        middle = left + UNIT / 2

        # Draw the unit
        rect(top, CAPM, left, plate_row + PLATE_ENCLOSURE, left + UNIT, plate_top - PLATE_ENCLOSURE)

        # Contact the top plate at its edge next to the ring track
        # A stub that reaches only the first vias keeps met4 off the rest of the unit, where Magic
        # counts it against the bottom plate as if capm were not between them.
        via_y = plate_row + 2 * PLATE_ENCLOSURE + 0.1
        for dx in (-0.2, 0.2):
            square(top, VIA3, middle + dx, via_y, 0.2)
        rect(top, MET4, middle - 0.365, RING_TRACK[0] + dy, middle + 0.365, via_y + 0.165)

        # Place its switch beside the plate, drain down onto the plate edge
        device = switch.place(top, middle - switch.diff_width / 2, SWITCH_ROW + dy, mirror=True)
        drain_x = device.drain_x
        via_stack(top, drain_x, DRAIN_VIAS + dy, 1, 3)
        gate_line(top, device, dy)

    track_right = middle + 0.365
    if follower is None:
        return track_right, drain_x

    # Place the plate-follower past the end of the plate
    follower_x = x + plate_width + 1.0
    device = follower.place(top, follower_x, FOLLOWER_ROW + dy, mirror=True)
    gate_line(top, device, dy)
    via_stack(top, device.drain_x, DRAIN_VIAS + dy, 1, 3)
    rect(top, MET3, x + plate_width - 0.5, plate_top, device.drain_x + 0.25, plate_top + 0.5)

    # Tie its source to the ring track
    source_x = follower_x + DIFF_END + CONTACT / 2
    via_stack(top, source_x, device.source_y, 1, 4)
    rect(top, MET4, source_x - 0.25, RING_TRACK[0] + dy, source_x + 0.25, device.source_y + 0.25)

    # Bridge its body over the vss line to vdd
    body_x = follower_x + follower.diff_width - 0.22
    body_y = sum(device.span(*follower.body_bus)) / 2
    via_stack(top, body_x, body_y, 1, 2)
    rect(top, MET2, body_x - 0.16, body_y, body_x + 0.16, sum(VDD_LINE) / 2 + dy)
    via_stack(top, body_x, sum(VDD_LINE) / 2 + dy, 1, 2)

    return source_x + 0.25, drain_x


def coarse_banks(top, switch, follower):
    """Ten unit rows over each ring node, joined by a met4 spine; returns each bottom track's right end."""
    rights = []
    for node in range(3):
        x = node * STAGE_PITCH + ARRAY_OFFSET
        top_dy = (len(ROWS) - 1) * ROW_PITCH
        rect(top, MET4, node * STAGE_PITCH + SPINE[0], RING_TRACK[0],
             node * STAGE_PITCH + SPINE[1], RING_TRACK[1] + top_dy)
        last_drain = {}
        for row, (bit, part) in enumerate(ROWS):
            dy = row * ROW_PITCH
            units = min(8, 2 ** bit)
            right, drain_x = unit_row(top, x, dy, units, switch, follower if part == 0 else None)
            if row == 0:
                rights.append(right)
            else:
                rect(top, MET4, node * STAGE_PITCH + SPINE[0], RING_TRACK[0] + dy, right, RING_TRACK[1] + dy)

            # Join the plates of one bit at their right ends
            plate_width = (units - 1) * UNIT_PITCH + UNIT + 2 * PLATE_ENCLOSURE
            if part == 0:
                label(top, MET3, f"bank{node + 1}_{bit}", x + 0.55, PLATE_ROW + dy + 1.35)
            else:
                below = DRAIN_VIAS + last_drain[bit][1] - 0.25
                rect(top, MET3, drain_x - 0.25, below, x + plate_width, PLATE_ROW + dy + 0.5)
            last_drain[bit] = (drain_x, dy)
    return rights


def row_lines(top):
    """Each row's coarse, vss and vdd lines, and the straps that join them past the third array."""
    line_left = ARRAY_OFFSET - 0.3
    coarse_ys = {}
    for row, (bit, _) in enumerate(ROWS):
        dy = row * ROW_PITCH
        strap_x = STRAP_X + bit * STRAP_PITCH
        coarse_y = sum(COARSE_LINE) / 2 + dy
        rect(top, MET2, line_left, COARSE_LINE[0] + dy, strap_x + 0.25, COARSE_LINE[1] + dy)
        via_stack(top, strap_x, coarse_y, 2, 3)
        coarse_ys.setdefault(bit, []).append(coarse_y)
        rect(top, MET1, line_left, VSS_LINE[0] + dy, VSS_STRAP + 0.3, VSS_LINE[1] + dy)
        via_stack(top, VSS_STRAP, sum(VSS_LINE) / 2 + dy, 1, 3)
        rect(top, MET1, line_left, VDD_LINE[0] + dy, VDD_STRAP + 0.3, VDD_LINE[1] + dy)
        via_stack(top, VDD_STRAP, sum(VDD_LINE) / 2 + dy, 1, 3)

    # Label each coarse port on its strap
    for bit, ys in coarse_ys.items():
        strap_x = STRAP_X + bit * STRAP_PITCH
        rect(top, MET3, strap_x - 0.25, min(ys) - 0.25, strap_x + 0.25, max(ys) + 0.25)
        pin(top, MET3, f"coarse{bit}", strap_x - 0.25, min(ys) - 0.25, strap_x + 0.25, max(ys) + 0.25)

    # Run the supply straps down to the rails
    top_dy = (len(ROWS) - 1) * ROW_PITCH
    for x, rail, line in ((VSS_STRAP, VSS_RAIL, VSS_LINE), (VDD_STRAP, VDD_RAIL, VDD_LINE)):
        via_stack(top, x, sum(rail) / 2, 1, 3)
        rect(top, MET3, x - 0.25, sum(rail) / 2 - 0.25, x + 0.25, sum(line) / 2 + top_dy + 0.25)


def output_buffer(top, first_n, first_p, second_n, second_p, ring2_at):
    """Two inverters from ring2 to out past the third stage."""
    x = BUFFER_X
    stages = []
    for nmos_cell, pmos_cell in ((first_n, first_p), (second_n, second_p)):
        nmos = nmos_cell.place(top, x, 0)
        pmos = pmos_cell.place(top, x, PMOS_ROW, mirror=True)
        rect(top, MET1, x - 0.545, nmos.gate[1] - 0.175, x - 0.195, pmos.gate[1] + 0.175)
        stages.append((nmos, pmos))
        x += BUFFER_GAP

    # Bring ring2 across on met3 at the drain level
    (first_nmos, first_pmos), (second_nmos, second_pmos) = stages
    ring2_x, ring2_y = ring2_at
    via_stack(top, ring2_x, ring2_y, 2, 3)
    gate_x = first_nmos.gate[0]
    rect(top, MET3, ring2_x - 0.25, ring2_y - 0.25, gate_x + 0.25, ring2_y + 0.25)
    rect(top, MET1, gate_x - 0.175, first_pmos.gate[1], gate_x + 0.175, ring2_y + 0.25)
    via_stack(top, gate_x, ring2_y, 1, 3)

    # Join the first drains to the second gates
    drain_left = first_nmos.x + first_n.drain_span[0]
    buf_y = (first_nmos.drain_y + first_pmos.drain_y) / 2
    rect(top, MET1, drain_left, first_nmos.drain_y - 0.15, first_nmos.x + first_n.drain_span[1], first_pmos.drain_y + 0.15)
    rect(top, MET1, drain_left, buf_y - 0.15, second_nmos.gate[0], buf_y + 0.15)

    # Join the second drains to out
    out_left = second_nmos.x + second_n.drain_span[0]
    rect(top, MET1, out_left, second_nmos.drain_y - 0.15, out_left + 0.23, second_pmos.drain_y + 0.15)
    pin(top, MET1, "out", out_left, second_nmos.drain_y + 0.15, out_left + 0.23, second_pmos.drain_y - 0.15)
    return second_pmos.right


def build():
    library = gdstk.Library("dco", unit=1e-6, precision=5e-9)
    top = library.new_cell("dco")

    ring_n = Mos("dco_ring_nmos", "n", *SIZES["XRN1"], tied=True)
    ring_p = Mos("dco_ring_pmos", "p", *SIZES["XRP1"])
    header = Mos("dco_header", "p", *SIZES["XHDR"], tied=True)
    enable_p = Mos("dco_enable_pmos", "p", *SIZES["XENP"], tied=True)
    enable_n = Mos("dco_enable_nmos", "n", *SIZES["XENN"], tied=True)
    hold = Mos("dco_hold_nmos", "n", *SIZES["XDIS"], tied=True)
    switch = Mos("dco_unit_switch", "n", *SIZES["XS1_3"][:2], 1, tied=True)
    follower = Mos("dco_plate_follower", "p", *SIZES["XT1_3"])
    first_n = Mos("dco_buffer1_nmos", "n", *SIZES["XB1N"], tied=True)
    first_p = Mos("dco_buffer1_pmos", "p", *SIZES["XB1P"], tied=True)
    second_n = Mos("dco_buffer2_nmos", "n", *SIZES["XB2N"], tied=True)
    second_p = Mos("dco_buffer2_pmos", "p", *SIZES["XB2P"], tied=True)
    for mos in (ring_n, ring_p, header, enable_p, enable_n, hold, switch, follower,
                first_n, first_p, second_n, second_p):
        library.add(mos.cell)

    # Draw the coarse banks and their lines
    rights = coarse_banks(top, switch, follower)
    row_lines(top)
    ring_right = 2 * STAGE_PITCH + ring_p.diff_width

    # Lay the supply rails
    enable_x = -6.0
    header_x = enable_x - 2.27 - header.diff_width
    rect(top, MET1, -6.2, VSS_RAIL[0], VSS_STRAP + 0.3, VSS_RAIL[1])
    rect(top, MET1, -4.2, VRING_RAIL[0], ring_right, VRING_RAIL[1])
    rect(top, MET1, header_x, VDD_RAIL[0], VDD_STRAP + 0.3, VDD_RAIL[1])

    # Place the ring stages
    stages = []
    for index in range(3):
        x = index * STAGE_PITCH
        nmos = ring_n.place(top, x, 0)
        pmos = ring_p.place(top, x, PMOS_ROW, mirror=True)
        rect(top, MET1, x - 0.545, nmos.gate[1] - 0.175, x - 0.195, pmos.gate[1] + 0.175)
        stages.append((nmos, pmos))

    # Place the enable inverter
    enable_nmos = enable_n.place(top, enable_x, 0)
    enable_pmos = enable_p.place(top, enable_x, PMOS_ROW, mirror=True)
    rect(top, MET1, enable_x - 0.545, enable_nmos.gate[1] - 0.175, enable_x - 0.195, enable_pmos.gate[1] + 0.175)
    enable_b_x = enable_x + enable_n.drain_span[0]
    rect(top, MET1, enable_b_x, enable_nmos.drain_y - 0.15, enable_b_x + 0.3, enable_pmos.drain_y + 0.15)
    pin(top, MET1, "en", enable_x - 0.545, enable_nmos.gate[1] + 0.5, enable_x - 0.195, enable_nmos.gate[1] + 1.0)

    # Place the header and tie its drain to vring
    head = header.place(top, header_x, PMOS_ROW, mirror=True)
    drop_x = head.right - 0.3
    rect(top, MET1, drop_x - 0.16, head.drain_y - 0.15, head.right, head.drain_y + 0.15)
    via_stack(top, drop_x, head.drain_y, 1, 3)
    rect(top, MET3, drop_x - 0.25, head.drain_y, drop_x + 0.25, sum(VRING_RAIL) / 2)
    rect(top, MET3, drop_x - 0.25, sum(VRING_RAIL) / 2 - 0.25, -3.95, sum(VRING_RAIL) / 2 + 0.25)
    via_stack(top, -3.95, sum(VRING_RAIL) / 2, 1, 3)

    # Place the vring discharge device
    drain = hold.place(top, -3.0, 0)
    drain_x = drain.drain_x
    via_stack(top, drain_x, drain.drain_y, 1, 2)
    rect(top, MET2, drain_x - 0.16, drain.drain_y, drain_x + 0.16, sum(VRING_RAIL) / 2)
    via_stack(top, drain_x, sum(VRING_RAIL) / 2, 1, 2)

    # Place the ring2 hold beside stage 2
    keep_x = STAGE_PITCH + ring_p.diff_width + 1.5
    keep = hold.place(top, keep_x, 0)
    stage2_drain = stages[1][0].drain_y
    rect(top, MET1, keep.drain_x - 0.15, keep.drain_y - 0.15, keep.drain_x + 0.15, stage2_drain + 0.15)
    rect(top, MET1, STAGE_PITCH + ring_p.diff_width - 0.5, stage2_drain - 0.15, keep.drain_x + 0.15, stage2_drain + 0.15)

    # Route en_b to the header and both holds
    rect(top, MET3, head.gate[0] - 0.25, ENABLE_LINE[0], keep.gate[0] + 0.25, ENABLE_LINE[1])
    line_y = sum(ENABLE_LINE) / 2
    for x, y in (head.gate, drain.gate, keep.gate, (enable_b_x + 0.15, enable_nmos.drain_y + 1.2)):
        via_stack(top, x, y, 1, 2)
        rect(top, MET2, x - 0.16, y, x + 0.16, line_y)
        via_stack(top, x, line_y, 2, 3)

    # Route the ring
    # ring3 returns to stage 1 on its own track and rises to the ring track level over its row.
    return_x = 2 * STAGE_PITCH + ring_p.drain_span[1] - 0.3
    tracks = {0: RING_TRACK, 1: RING_TRACK, 2: RETURN_TRACK}
    spans = {
        0: (SPINE[0], STAGE_PITCH - 0.12),
        1: (STAGE_PITCH + SPINE[0], 2 * STAGE_PITCH - 0.12),
        2: (-0.62, return_x + 0.25),
    }
    for index in range(3):
        track = tracks[index]
        rect(top, MET4, spans[index][0], track[0], spans[index][1], track[1])
        nmos, _ = stages[index]
        out_x = nmos.x + ring_p.drain_span[1] - 0.3
        via_stack(top, out_x, nmos.drain_y, 1, 2)
        rect(top, MET2, out_x - 0.16, nmos.drain_y, out_x + 0.16, sum(track) / 2)
        via_stack(top, out_x, sum(track) / 2, 2, 4)
        next_nmos, _ = stages[(index + 1) % 3]
        in_x = next_nmos.gate[0]
        in_y = next_nmos.drain_y
        via_stack(top, in_x, in_y, 1, 2)
        rect(top, MET2, in_x - 0.16, in_y, in_x + 0.16, sum(track) / 2)
        via_stack(top, in_x, sum(track) / 2, 2, 4)
    rect(top, MET4, return_x - 0.25, RETURN_TRACK[0], return_x + 0.25, RING_TRACK[1])
    rect(top, MET4, 2 * STAGE_PITCH + SPINE[0], RING_TRACK[0], rights[2], RING_TRACK[1])
    for index, right in ((1, spans[0][1]), (2, spans[1][1]), (3, rights[2])):
        label(top, MET4, f"ring{index}", right - 1.0, sum(RING_TRACK) / 2)

    # Draw the fine and kick banks below the ring and bring up ring1 and the supplies
    fine_and_kick_banks(top, library)
    rect(top, MET2, RING1_LEAD_X - 0.2, LEAD_TOP, RING1_LEAD_X + 0.2, sum(RING_TRACK) / 2)
    via_stack(top, RING1_LEAD_X, sum(RING_TRACK) / 2, 2, 4)
    rect(top, MET2, VSS_LEAD_X - 0.2, LEAD_TOP, VSS_LEAD_X + 0.2, sum(VSS_RAIL) / 2)
    via_stack(top, VSS_LEAD_X, sum(VSS_RAIL) / 2, 1, 2)
    rect(top, MET2, VDD_LEAD_X - 0.2, LEAD_TOP, VDD_LEAD_X + 0.2, sum(VDD_RAIL) / 2)
    rect(top, MET1, VDD_LEAD_X - 0.3, VDD_RAIL[0], header_x, VDD_RAIL[1])
    via_stack(top, VDD_LEAD_X, sum(VDD_RAIL) / 2, 1, 2)

    # Buffer ring2 to out from stage 3's input
    output_buffer(top, first_n, first_p, second_n, second_p, (stages[2][0].gate[0], stages[2][0].drain_y))

    pin(top, MET1, "vss", -5.5, VSS_RAIL[0], -4.5, VSS_RAIL[1])
    pin(top, MET1, "vdd", header_x + 1.0, VDD_RAIL[0], header_x + 2.0, VDD_RAIL[1])

    return library


def strap(top, device):
    """Join a load's source and drain buses at its right end; returns the strap."""
    mos = device.mos
    right = device.right - 0.03
    source = device.span(*mos.source_bus)
    drain = device.span(*mos.drain_bus)
    rect(top, MET1, device.x + DIFF_END - 0.03, source[0], right, source[1])
    rect(top, MET1, device.x + mos.drain_span[0], drain[0], right, drain[1])
    low, high = min(source[0], drain[0]), max(source[1], drain[1])
    rect(top, MET1, right - 0.2, low, right, high)
    return right - 0.2, low, right, high


def ring_line(top, gates):
    """Run a narrow met3 line over a row's gate pads, with a via stack on each."""
    xs = [x for x, _ in gates]
    y = gates[0][1]
    for x in xs:
        via_stack(top, x, y, 1, 3)
    rect(top, MET3, min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)


def fine_and_kick_banks(top, library):
    cells = {}

    def device(kind, name, tied=False):
        width, length, fingers = SIZES[name]
        key = (kind, width, length, fingers, tied)
        if key not in cells:
            cell_name = f"dco_bank_{kind}mos_{width * 1000:.0f}_{length * 1000:.0f}_{fingers}"
            cells[key] = Mos(cell_name + ("_tied" if tied else ""), kind, width, length, fingers, tied=tied)
            library.add(cells[key].cell)
        return cells[key]

    # Keep the inverters at the row ends, clear of the PMOS ring1 line
    halves = (
        ("kick_slow", "XKS", (0, 1, 2, 3, 4, 5, 6, 7)),
        ("kick_fast", "XKF", (2, 3, 4, 5, 6, 7, 0, 1)),
    )
    nmos_gates, pmos_gates = [], []
    x = BANK_LEFT
    for half, prefix, bits in halves:
        for bit in bits:
            line = f"{half}{bit}"
            if bit < 2:
                # Place the inverter, the load on line_b and the load on the line
                inverter = device("n", f"{prefix}IN{bit}", tied=True).place(top, x, KICK_NMOS_ROW, mirror=True)
                device("p", f"{prefix}IP{bit}", tied=True).place(top, x, KICK_PMOS_ROW)
                copy = device("n", f"{prefix}M{bit}").place(top, inverter.right + BANK_GAP, KICK_NMOS_ROW, mirror=True)
                strap(top, copy)
                load = device("n", f"{prefix}N{bit}").place(top, copy.right + BANK_GAP, KICK_NMOS_ROW, mirror=True)
                load_strap = strap(top, load)
                pin(top, MET1, line, *load_strap)
                nmos_gates += [copy.gate, load.gate]

                # Join the inverter drains to line_b
                rect(top, MET1, x + inverter.mos.drain_span[0], KICK_DRAIN_TRACK[0],
                     copy.right - 0.03, KICK_DRAIN_TRACK[1])

                # Take the line to the inverter gates
                # It crosses in met2 over the empty PMOS row, because the drain track blocks met1.
                gate_x, gate_y = inverter.gate
                rect(top, MET1, gate_x - 0.175, KICK_LINE_TRACK - 0.16, gate_x + 0.175, gate_y)
                via_stack(top, gate_x, KICK_LINE_TRACK, 1, 2)
                drop_x = load.right - 0.19
                rect(top, MET1, drop_x - 0.16, KICK_LINE_TRACK - 0.16, load.right - 0.03, load_strap[1])
                via_stack(top, drop_x, KICK_LINE_TRACK, 1, 2)
                rect(top, MET2, gate_x, KICK_LINE_TRACK - 0.15, drop_x, KICK_LINE_TRACK + 0.15)
                x = load.right + 1.0
            else:
                # Place the PMOS groups over the NMOS
                column = x
                groups = [f"{prefix}P7A", f"{prefix}P7B", f"{prefix}P7C"] if bit == 7 else [f"{prefix}P{bit}"]
                for name in groups:
                    load = device("p", name).place(top, x, KICK_PMOS_ROW)
                    load_strap = strap(top, load)
                    pmos_gates.append(load.gate)
                    x = load.right + BANK_GAP
                nmos = device("n", f"{prefix}N{bit}").place(top, column, KICK_NMOS_ROW, mirror=True)
                strap(top, nmos)
                pin(top, MET1, line, *load_strap)
                nmos_gates.append(nmos.gate)

                # Join the column's drains
                right = max(load.right, nmos.right)
                rect(top, MET1, column + nmos.mos.drain_span[0], KICK_DRAIN_TRACK[0],
                     right - 0.03, KICK_DRAIN_TRACK[1])
                x = right + BANK_GAP

    # Lay the kick gate lines, rails and well
    kick_right = x - BANK_GAP
    ring_line(top, nmos_gates)
    ring_line(top, pmos_gates)
    rect(top, MET1, BANK_LEFT, KICK_NMOS_ROW + 0.85, kick_right, KICK_NMOS_ROW + 1.35)
    rect(top, MET1, VDD_LEAD_X - 0.16, KICK_PMOS_ROW - 1.35, kick_right, KICK_PMOS_ROW - 0.85)
    rect(top, NWELL, BANK_LEFT - WELL_ENCLOSURE, KICK_PMOS_ROW - 1.3 - WELL_ENCLOSURE,
         kick_right + WELL_ENCLOSURE, KICK_PMOS_ROW + SIZES["XKSP2"][0] + WELL_ENCLOSURE)

    # Place the fine loads
    names = [f"XFT{index}" for index in range(15)] + [f"XFB{index}" for index in range(4)]
    lines = [f"fine_therm{index}" for index in range(15)] + [f"fine_bin{index}" for index in range(4)]
    for row_y, members in ((FINE_ROWS[0], range(0, 8)), (FINE_ROWS[1], range(8, 19))):
        x = BANK_LEFT
        gates = []
        for index in members:
            load = device("p", names[index]).place(top, x, row_y)
            pin(top, MET1, lines[index], *strap(top, load))
            gates.append(load.gate)
            x = load.right + BANK_GAP

        # Lay the row's gate line, rail and well
        row_right = x - BANK_GAP
        ring_line(top, gates)
        rect(top, MET1, VDD_LEAD_X - 0.16, row_y - 1.35, row_right, row_y - 0.85)
        rect(top, NWELL, BANK_LEFT - WELL_ENCLOSURE, row_y - 1.3 - WELL_ENCLOSURE,
             row_right + WELL_ENCLOSURE, row_y + load.mos.width + WELL_ENCLOSURE)

    # Bring out vdd and vss
    for row_y in (KICK_PMOS_ROW,) + FINE_ROWS:
        via_stack(top, VDD_LEAD_X, row_y - 1.1, 1, 2)
    rect(top, MET2, VDD_LEAD_X - 0.2, FINE_ROWS[1] - 1.285, VDD_LEAD_X + 0.2, LEAD_TOP)
    via_stack(top, VSS_LEAD_X, KICK_NMOS_ROW + 1.1, 1, 2)
    rect(top, MET2, VSS_LEAD_X - 0.2, KICK_NMOS_ROW + 0.915, VSS_LEAD_X + 0.2, LEAD_TOP)

    # Join the four gate lines on the ring1 lead
    # The lines and the lead are met3 at minimum width. In met2 they put 17 fF more on ring1, and 37 fF
    # more in the high-C extraction.
    lowest_line = gates[0][1]
    rect(top, MET3, RING1_LEAD_X - 0.15, lowest_line - 0.25, RING1_LEAD_X + 0.15, LEAD_TOP - 0.3)
    via_stack(top, RING1_LEAD_X, LEAD_TOP - 0.3, 2, 3)
    rect(top, MET2, RING1_LEAD_X - 0.2, LEAD_TOP - 0.55, RING1_LEAD_X + 0.2, LEAD_TOP)


def main():
    parser = argparse.ArgumentParser(description="Write the DCO's GDS")
    parser.add_argument("--out", default="build/gds/dco.gds")
    args = parser.parse_args()
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    print(f"dco: drawing {path} with the sizes of {SCHEMATIC.name}")
    library = build()
    library.write_gds(str(path))
    top = library["dco"]
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"dco: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
