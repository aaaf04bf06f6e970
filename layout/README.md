# DCO layout

The DCO is drawn by `layout/dco.py`, a gdstk script. The drawing holds the three-stage ring, its header and enable devices, and one row of coarse bit 3 on each ring node. A row is eight `cap_mim_m3_1` units of 2.5 um on one shared met3 bottom plate (26.16 x 2.78 um), with the eight switches and the plate-follower placed beside the plate rather than under it. The script reads every device size from `ip/dco.spice`, so a resize there is drawn on the next run. The top cell is `dco_ring_column`, and its schematic is `layout/dco_ring_column.spice`, which must carry the same sizes.

## Floorplan

The ring stages sit 31 um apart, with each NMOS and its PMOS sharing one drain bus. The rails and tracks above them run in this order, from the bottom up:

| Row | Layer | Contents |
|---|---|---|
| vss rail | met1 | NMOS sources and bodies |
| vring, vdd rails | met1 | PMOS sources and bodies, header |
| en_b line | met3 | Header and both holds |
| Return track | met4 | ring3, from stage 3 back to stage 1 |
| Ring tracks | met4 | One per ring node, along its row. ring3 rises to this level at stage 3. |
| Unit row | met3, capm | Shared bottom plate. A met4 stub from the track reaches each top plate's first two vias. |
| Switch row | li, met1 | Switches mirrored so that each drain drops onto the plate edge through one via stack, follower past the plate's end |
| coarse3 line | met2 | Over the switch channels, away from the plate edge |
| vss, vdd lines | met1 | Switch bodies and sources, follower body |

Note that the ring's via pads on the tracks must stay 1.34 um from capm (Magic's capm.11), which sets the gap between a track and its row. The row lines reach the supply rails past the last row.

## Building

gdstk is not part of the tools on this machine. Install it once for your user:

    pip install --user gdstk==1.0.2

Then draw, match and extract from the project's root:

    python3 layout/dco.py
    signoff extract layout/dco_ring_column.toml dco_ring_column

The GDS is written to `build/gds/dco_ring_column.gds` and the extracted netlist to `build/extracted/dco_ring_column.spice`. Check DRC in Magic's full rules and in the kit's KLayout deck with:

    signoff run layout/dco_ring_column.toml --only drc

Both must report no violation, and Netgen must match the circuits uniquely. Its report is `build/signoff/dco_ring_column/cells/dco_ring_column/netgen.out`, which the DRC run deletes, so run the extraction after it.

## Ports

| Port | Layer | Use |
|---|---|---|
| vdd, vss | met1 | Supplies. vss is the only ground that taps the substrate. |
| en | met1 | Enable, high to run |
| coarse3 | met2 | Coarse bit 3, high to switch the units in |
| ring1, ring2, ring3 | met4 | Ring nodes |
| bank1_3, bank2_3, bank3_3 | met3 | Bottom plate of each row, labelled so that the testbench can load them |

## Frequency testbench

`bench/dco_ring_column.sh` draws and extracts the cell, then runs `bench/dco_ring_column.sp` at tt_25C_1v80 and ss_125C_1v71 with the row off and on. It compares three circuits: the bare schematic, the schematic with the estimate in `bench/dco_ring_column_estimate.spice`, and the extraction. The estimate file copies the estimate lines of `ip/dco.spice` that fall on this circuit (CW and CR on each ring node, CP and CB on each bank node, CLC3 on the coarse line), scaled by the kit's `sw_fox_cap` as there, so copy them again whenever they change in `ip/dco.spice`.

At ss the script also extracts in Magic's high-C style (`layout/extract_high_c.py`), because signoff extracts at nominal C for every corner. Compare the ss estimate with the high-C extraction, since both use the high-C variant. The script prints each node's extracted capacitance before the runs, and each run is written to its own folder under `build/dco_ring_column/` (set `OUT` to keep runs apart), where you can open its `ring.sp` in ngspice.

Note that Magic counts the coupling from met4 to the met3 bottom plate through the MIM, as if capm did not shield it. The short stubs keep this and the plate's fringe to the ring track to about 0.25 fF a unit (0.34 fF in the high-C style). Magic also extracts about 15 % less drain junction on each ring node than the `ad` and `pd` figures of `ip/dco.spice`, so the extraction with its wiring capacitors removed runs 1 to 3 % faster than the bare schematic.
