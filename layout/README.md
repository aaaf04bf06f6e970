# DCO layout

The DCO is drawn by `layout/dco.py`, a gdstk script that reads every device size from `ip/dco.spice`, so a resize there is drawn on the next run. The top cell is `dco`, 122.8 x 115.8 um (14,221 um², the `dco.area_um2` figure of `signoff run signoff/dco.toml`). The three ring stages sit 32 um apart along the bottom of the coarse array, the output buffer past the third stage, and the fine and kick banks in four rows below the ring.

![DCO layout](../doc/plots/dco_layout.png)

## Floorplan

Each NMOS and its PMOS share one drain bus. The rails and tracks above the stages run in this order, from the bottom up:

| Row | Layer | Contents |
|---|---|---|
| vss rail | met1 | NMOS sources and bodies |
| vring, vdd rails | met1 | Ring PMOS sources, PMOS bodies, header and buffer sources |
| en_b line | met3 | Header and both holds |
| Return track | met4 | ring3, from stage 3 back to stage 1 |
| Ring tracks | met4 | One per ring node. ring3 rises to this level at stage 3. |
| Ten unit rows | met3, capm | Over each ring node, from the ring upward: bit 5 in four rows, bit 4 in two, then bits 3, 2, 1 and 0 |

A unit row holds up to eight `cap_mim_m3_1` units of 2.6 um on one met3 bottom plate, with each unit's switch mirrored above the plate so that its drain drops onto the plate edge through one via stack. A met4 stub from the row's own track reaches each top plate's first two vias, and a met4 spine at the left edge of each array joins the ten tracks to the ring. Each row carries its own coarse line (met2, over the switch channels) and vss and vdd lines (met1). The plates of one bit are joined by met3 at their right ends, and the bit's single plate-follower sits past the end of its lowest row.

Past the third array, six met3 straps join the coarse lines of each bit and carry the `coarse0` to `coarse5` ports. Two more straps bring the rows' vss and vdd lines down to the rails.

Below the vss rail, the kick bank takes two rows (every kick NMOS with the bit 0 and 1 inverters' NMOS, then the kick PMOS groups, each over its NMOS), and the fine bank two rows of PMOS. Each load has its source and drain strapped together at its right end, where its port is labelled. A met3 line runs over each row's gate pads, and a met3 lead joins the four lines to a met2 riser between stages 1 and 2, which takes them up to the ring1 track.

Note that the ring's via pads on the tracks must stay 1.34 um from capm (Magic's capm.11), which sets the gap between a track and its row.

## Building

`make all` draws `build/gds/dco.gds` (the make target `gds` alone draws it). gdstk comes from PyPI; `.ci/run` installs it for the user when it is missing, or you can install it yourself:

    pip install --user gdstk==1.0.2

Then check and extract from the project's root:

    signoff run signoff/dco.toml
    signoff extract signoff/dco.toml dco

The run checks DRC in Magic's full rules and in the kit's KLayout deck, matches the layout to `ip/dco.spice` in Netgen, and runs `bench/dco_high.sp` on the extraction at the three corners. The extracted netlist is written to `build/extracted/dco.spice`, and `make extracted` merges its parallel fingers and units into `build/extracted/dco_merged.spice` (`layout/merge_parallel.py`), the netlist that both configurations simulate. `layout/dco.toml` is the layout-only configuration that the Makefile extracts through, since `signoff/dco.toml` names the merged netlist. The plot above comes from `make layout-plot`, which runs `layout/plot.py` with `$PYTHON_EXE`.

At ss, `layout/extract_high_c.py` extracts in Magic's high-C style, because signoff extracts at nominal C at every corner.

## Ports

| Port | Layer | Use |
|---|---|---|
| vdd, vss | met1 | Supplies. vss is the only ground that taps the substrate. |
| en | met1 | Enable, high to run |
| coarse0 to coarse5 | met3 | Coarse bits, high to switch the units in |
| fine_therm0 to fine_therm14, fine_bin0 to fine_bin3 | met1 | Fine bank lines |
| kick_slow0 to kick_slow7, kick_fast0 to kick_fast7 | met1 | Kick bank lines |
| out | met1 | Buffered clock |

The ring nodes (ring1 to ring3, met4) and the bottom plates (bank1_0 to bank3_5, met3) carry labels without pins, so that the benches can probe them on the extraction.

## Extracted wiring

In the extraction of commit 7558344, ring1 carries 177 fF of wiring and coupling, against 58 and 63 fF on ring2 and ring3. The fine and kick gate lines add most of the difference: 64 fF to vss, 29 fF to vdd and 54 fF to the fine and kick lines, which are held by their drivers. The gate lines were then moved from met2 to minimum-width met3, which took 17 fF off ring1 (37 fF in Magic's high-C style). Note that Magic counts the coupling from met4 to the met3 bottom plate through the MIM, as if capm did not shield it. The short stubs keep this and the plate's fringe to the ring track to about 0.25 fF a unit.
