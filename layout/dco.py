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

# Unit capacitor
UNIT = 2.15
PLATE_ENCLOSURE = 0.14
PLATE = UNIT + 2 * PLATE_ENCLOSURE
# Separate plates need capm 1.34 um from the next plate (capm.11); a shared plate needs only capm.2a
UNIT_PITCH = {False: 3.65, True: 3.0}
COLUMNS = 8
ROWS = 8

# Floorplan
# The return track is kept 1.5 um below the ring tracks. At 0.5 um it coupled 3.6 fF to each.
STAGE_PITCH = 31.0
ARRAY_OFFSET = 0.5
PMOS_ROW = 5.4
VSS_RAIL = (-1.35, -0.3)
VRING_RAIL = (5.7, 6.0)
VDD_RAIL = (6.25, 6.75)
ENABLE_LINE = (7.2, 7.5)
RETURN_TRACK = (8.0, 8.5)
RING_TRACK = (10.0, 10.5)
VSS_BUS = (11.0, 11.4)
COARSE_BUS = (11.7, 12.0)
VDD_BUS = (12.3, 12.7)
FOLLOWER_ROW = 14.4
UNIT_ROW = 16.3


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
    middle = (start + stop) / 2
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


def unit_column(top, x, y, track, switch, follower, vss_x, coarse_x, bank, shared):
    """One column of ROWS units with their switches and plate-follower, plate (0, 0) at (x, y)."""
    pitch = UNIT_PITCH[shared]
    strap = (x + PLATE - 0.5, x + PLATE)
    strap_x = x + PLATE - 0.25
    top_row = y + (ROWS - 1) * pitch

    # Run the ring node over the top plates
    rect(top, MET4, x + PLATE / 2 - 0.5, track[0], x + PLATE / 2 + 0.5, top_row + PLATE)

    # Join the bank node with a strap, or draw one plate under the column
    if shared:
        rect(top, MET3, x, y - 0.75, x + PLATE, top_row + pitch - 0.35)
    else:
        rect(top, MET3, strap[0], y - 0.65, strap[1], top_row + pitch - 0.35)
    pin(top, MET3, bank, strap[0], top_row + PLATE - 1.0, strap[1], top_row + PLATE - 0.5)

    for row in range(ROWS):
        base = y + row * pitch

        # Draw the unit and its top-plate vias
        rect(top, MET3, x, base, x + PLATE, base + PLATE)
        rect(top, CAPM, x + PLATE_ENCLOSURE, base + PLATE_ENCLOSURE,
             x + PLATE - PLATE_ENCLOSURE, base + PLATE - PLATE_ENCLOSURE)
        for dx in (-0.2, 0.2):
            for dy in (-0.2, 0.2):
                square(top, VIA3, x + PLATE / 2 + dx, base + PLATE / 2 + dy, 0.2)

        # Place its switch under the plate
        device = switch.place(top, x + 1.0, base + 1.4)
        rect(top, MET1, vss_x - 0.16, base + 0.05, x + 1.0, base + 1.1)
        via_stack(top, vss_x, base + 0.575, 1, 2)
        via_stack(top, coarse_x, device.gate[1], 1, 2)
        rect(top, MET1, device.right - 0.3, device.drain_y - 0.15, strap[1] - 0.08, device.drain_y + 0.15)
        via_stack(top, strap_x, device.drain_y, 1, 2)
        gap = base + PLATE + (pitch - PLATE) / 2
        rect(top, MET2, strap[0], device.drain_y - 0.16, strap[1], gap + 0.2)
        via_stack(top, strap_x, gap, 2, 3)

    # Place the plate-follower below the column
    device = follower.place(top, x + 1.0, y - (UNIT_ROW - FOLLOWER_ROW))
    via_stack(top, coarse_x, device.gate[1], 1, 2)
    rect(top, MET1, device.right - 0.3, device.drain_y - 0.15, strap[1] - 0.08, device.drain_y + 0.15)
    via_stack(top, strap_x, device.drain_y, 1, 2)
    rect(top, MET2, strap[0], device.drain_y - 0.16, strap[1], y - 0.3)
    via_stack(top, strap_x, y - 0.5, 2, 3)
    rect(top, MET1, x + 1.0, device.source_y - 0.15, x + PLATE / 2 + 0.16, device.source_y + 0.15)
    via_stack(top, x + PLATE / 2, device.source_y, 1, 4)
    body = device.span(*follower.body_bus)
    rect(top, MET1, x + 1.0, VDD_BUS[0], device.right, body[1])

    # Drop the column lines to the buses
    rect(top, MET2, vss_x - 0.16, VSS_BUS[0], vss_x + 0.16, top_row + 1.2)
    rect(top, MET2, coarse_x - 0.15, COARSE_BUS[0], coarse_x + 0.15, top_row + 2.4)
    via_stack(top, vss_x, sum(VSS_BUS) / 2, 1, 2)
    via_stack(top, coarse_x, sum(COARSE_BUS) / 2, 1, 2)


def build(shared):
    library = gdstk.Library("dco", unit=1e-6, precision=5e-9)
    top = library.new_cell("dco_ring_column")

    ring_n = Mos("dco_ring_nmos", "n", 2.0, 0.3, 4, tied=True)
    ring_p = Mos("dco_ring_pmos", "p", 2.0, 0.15, 8)
    header = Mos("dco_header", "p", 5.0, 0.15, 8, tied=True)
    enable_p = Mos("dco_enable_pmos", "p", 1.0, 0.15, 1, tied=True)
    enable_n = Mos("dco_enable_nmos", "n", 0.5, 0.15, 1, tied=True)
    hold = Mos("dco_hold_nmos", "n", 0.42, 0.15, 1, tied=True)
    switch = Mos("dco_unit_switch", "n", 0.44, 0.15, 1, tied=True)
    follower = Mos("dco_plate_follower", "p", 0.42, 0.15, 1)
    for mos in (ring_n, ring_p, header, enable_p, enable_n, hold, switch, follower):
        library.add(mos.cell)

    ring_right = 2 * STAGE_PITCH + ring_p.diff_width
    array_right = 2 * STAGE_PITCH + ARRAY_OFFSET + COLUMNS * UNIT_PITCH[shared]
    supply_x = ring_right + 2.6

    # Lay the supply rails
    rect(top, MET1, -6.2, VSS_RAIL[0], supply_x + 0.3, VSS_RAIL[1])
    rect(top, MET1, -4.2, VRING_RAIL[0], ring_right, VRING_RAIL[1])
    rect(top, MET1, -12.0, VDD_RAIL[0], supply_x + 1.3, VDD_RAIL[1])

    # Place the ring stages
    stages = []
    for index in range(3):
        x = index * STAGE_PITCH
        nmos = ring_n.place(top, x, 0)
        pmos = ring_p.place(top, x, PMOS_ROW, mirror=True)
        rect(top, MET1, x - 0.545, nmos.gate[1] - 0.175, x - 0.195, pmos.gate[1] + 0.175)
        stages.append((nmos, pmos))

    # Place the enable inverter
    enable_x = -6.0
    enable_nmos = enable_n.place(top, enable_x, 0)
    enable_pmos = enable_p.place(top, enable_x, PMOS_ROW, mirror=True)
    rect(top, MET1, enable_x - 0.545, enable_nmos.gate[1] - 0.175, enable_x - 0.195, enable_pmos.gate[1] + 0.175)
    enable_b_x = enable_x + enable_n.drain_span[0]
    rect(top, MET1, enable_b_x, enable_nmos.drain_y - 0.15, enable_b_x + 0.3, enable_pmos.drain_y + 0.15)
    pin(top, MET1, "en", enable_x - 0.545, enable_nmos.gate[1] + 0.5, enable_x - 0.195, enable_nmos.gate[1] + 1.0)

    # Place the header and tie its drain to vring
    header_x = -12.0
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
    tracks = {0: RING_TRACK, 1: RING_TRACK, 2: RETURN_TRACK}
    spans = {
        0: (ARRAY_OFFSET, STAGE_PITCH - 0.12),
        1: (STAGE_PITCH + ARRAY_OFFSET, 2 * STAGE_PITCH - 0.12),
        2: (-0.62, array_right),
    }
    for index in range(3):
        track = tracks[index]
        rect(top, MET4, spans[index][0], track[0], spans[index][1], track[1])
        pin(top, MET4, f"ring{index + 1}", spans[index][1] - 1.5, track[0], spans[index][1] - 0.5, track[1])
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

    # Lay the column buses
    rect(top, MET1, ARRAY_OFFSET - 0.3, VSS_BUS[0], array_right, VSS_BUS[1])
    rect(top, MET1, ARRAY_OFFSET - 0.3, COARSE_BUS[0], array_right, COARSE_BUS[1])
    rect(top, MET1, ARRAY_OFFSET - 0.3, VDD_BUS[0], array_right, VDD_BUS[1])
    pin(top, MET1, "coarse3", array_right - 1.5, COARSE_BUS[0], array_right - 0.5, COARSE_BUS[1])
    for x, rail, bus in ((supply_x, VSS_RAIL, VSS_BUS), (supply_x + 1.0, VDD_RAIL, VDD_BUS)):
        via_stack(top, x, sum(rail) / 2, 1, 2)
        rect(top, MET2, x - 0.16, sum(rail) / 2, x + 0.16, sum(bus) / 2)
        via_stack(top, x, sum(bus) / 2, 1, 2)
    pin(top, MET1, "vss", -5.5, VSS_RAIL[0], -4.5, VSS_RAIL[1])
    pin(top, MET1, "vdd", -11.0, VDD_RAIL[0], -10.0, VDD_RAIL[1])

    # Draw one column of coarse units per ring node
    for index in range(3):
        x = index * STAGE_PITCH + ARRAY_OFFSET
        unit_column(top, x, UNIT_ROW, tracks[index], switch, follower, x + 0.1, x + 0.65,
                    f"bank{index + 1}_3", shared)

    return library


def main():
    parser = argparse.ArgumentParser(description="Write the DCO's GDS")
    parser.add_argument("--out", default="build/gds/dco_ring_column.gds")
    parser.add_argument("--shared-plate", action="store_true", help="one bottom plate for each column")
    args = parser.parse_args()
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    print(f"dco: drawing {path}")
    library = build(args.shared_plate)
    library.write_gds(str(path))
    top = library["dco_ring_column"]
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"dco: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
