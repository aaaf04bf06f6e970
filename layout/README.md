# DCO layout

The DCO is drawn by `layout/dco.py`, a gdstk script. The drawing now holds the three-stage ring, its header and enable devices, and one column of coarse bit 3 on each ring node. That column has eight `cap_mim_m3_1` units of 2.15 um with their switches and plate-follower. The ring tracks and the column buses run the full width of three 8 x 8 arrays, as they will once every unit is drawn. The top cell is `dco_ring_column`, and its schematic is `layout/dco_ring_column.spice`.

## Building

gdstk is not part of the tools on this machine. Install it once for your user:

    pip install --user gdstk==1.0.2

Then draw, match and extract from the project's root:

    python3 layout/dco.py
    signoff extract layout/dco_ring_column.toml dco_ring_column

The GDS is written to `build/gds/dco_ring_column.gds` and the extracted netlist to `build/extracted/dco_ring_column.spice`. With `--shared-plate` the script draws one bottom plate under each column instead of a plate for each unit. Give that drawing its own folder with `--out build/gds/shared/dco_ring_column.gds`, and extract it with `-D gds=build/gds/shared --to build/extracted/shared`.

## Ports

| Port | Layer | Use |
|---|---|---|
| vdd, vss | met1 | Supplies. vss is the only ground that taps the substrate. |
| en | met1 | Enable, high to run |
| coarse3 | met1 | Coarse bit 3, high to switch the units in |
| ring1, ring2, ring3 | met4 | Ring nodes |
| bank1_3, bank2_3, bank3_3 | met3 | Bottom plates of each column, labelled so that the testbench can load them |

## Frequency testbench

`bench/dco_ring_column.sh` draws and extracts the cell, then runs `bench/dco_ring_column.sp` at tt_25C_1v80 and ss_125C_1v71 with the column off and on. It compares three circuits: the bare schematic, the schematic with the estimate in `bench/dco_ring_column_estimate.spice`, and the extraction. The estimate is one plate per unit (0.4715 fF typical, 0.5568 fF high-C) on each bank node and 15 fF on each ring node. At ss the script also extracts in Magic's high-C style (`layout/extract_high_c.py`), because signoff extracts at nominal C for every corner. Each run is written to its own folder under `build/dco_ring_column/`, and you can open its `ring.sp` in ngspice.

Note that Magic counts the coupling from the met4 top-plate strap to the met3 bottom plate through the MIM, as if capm did not shield it. This adds 0.2 to 0.5 fF a unit in parallel with the kit's MIM model, depending on how much of the unit the strap covers.
