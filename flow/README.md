# Loop logic through the stock flow

The loop logic (`bosun_logic`) is synthesised, placed and routed for sky130hd by the stock
OpenROAD flow (ORFS, in `$FLOW_HOME`), and the routed design is timed and its power taken by one
script, `flow/run.sh`. The script synthesises the files that `RTL_SOURCES` in `rtl/rtl.mk` lists,
so a change in `rtl/` reaches the flow without any edit here. The co-simulation wrapper
(`bosun_cosim.sv`) is not part of it. Yosys reads the SystemVerilog through its built-in
`read_slang` (`SYNTH_HDL_FRONTEND = slang`).

The flow's own configuration is `flow/config.mk` and its constraints are `flow/constraint.sdc`.
ORFS runs out of tree: its Makefile is called from the run folder with `DESIGN_CONFIG` and
`WORK_HOME` pointing there, so nothing is written under `$FLOW_HOME`.

## Running it

You run the flow from the project's root in either of two ways:

    make flow                                 # works in build/flow
    signoff sim signoff/bosun.toml flow       # the sign-off bench, in build/signoff/bosun.sim.flow

The script uses two threads. It first builds the logic bench with VCD tracing and dumps a locked
run, then runs ORFS to its final report, and last runs OpenROAD on the routed design. Its
progress goes to standard error and its figures to standard output. Every run starts from an
empty ORFS folder.

## Figures

| Figure | Meaning | Sign-off row |
|---|---|---|
| `setup_slack_ns` | worst setup slack after routing, slow and fast corners, 5 % derate | `logic_setup_slack` (≥ 0) |
| `hold_slack_ns` | worst hold slack after routing, slow and fast corners, 5 % derate | `logic_hold_slack` (≥ 0) |
| `route_violations` | violations left by detailed routing | `logic_route` (0) |
| `logic_power_mw` | total power at typical, 50 MHz, with the activity of a locked run | `power_logic`, and the goal `loop_logic_power_mw` with the analog power |
| `cell_count` | routed standard cells, without fill and well taps | |
| `core_area_um2` | core area | |
| `wall_minutes` | the script's own wall time | |

The script fails and prints no figure when a report or a figure is missing or can't be read, when
ORFS stops, when a register has no clock, or when the locked run loses lock.

## Constraints

| Ports | Constraint | Reason |
|---|---|---|
| `ref_clk` | clock of 20 ns (REF, 50 MHz) | every register but the edge counter's is clocked on its falling edge |
| `fb_a` | clock of 5 ns, asynchronous to REF | divider A's output clocks the band search's edge counter; the DCO's top band at ff over N = 10 (1.79 GHz / 10) is its fastest |
| `slow`, `fast`, `disagree`, `mismatch`, `fb_b` | 1 ns after REF's rising edge | the detectors decide after REF rises; `fb_b` is read by no register |
| `reg_we`, `reg_addr`, `reg_wdata` | 2 ns after REF's rising edge | the host drives the bus from its own flops on REF |
| `reg_rdata` | 2 ns before REF's next rising edge | the host reads it there |
| every other output (the codes) | valid 10 ns after REF's falling edge | the DCO and the dividers take new codes before REF rises |
| `rst_n` | false path | its release is timed through the reset synchroniser |

Every delay is derated by 5 % (0.95 early, 1.05 late), and both clocks carry 0.1 ns of
uncertainty. Inputs are driven by an `inv_2` and outputs load 20 fF. Note that the host's
integration must meet the register bus's 2 ns. With 4 ns the write path into INTEGRAL, through
the integral's load select and the thermometer decoder, missed setup at slow by 1.0 ns.

## Corners

| Corner | Liberty | Use |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60` | setup and hold, repaired by the flow |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | setup and hold, repaired by the flow |
| typical | `sky130_fd_sc_hd__tt_025C_1v80` | power |

The kit's Liberty has no view at 125 °C or at 1.71 V and 1.89 V, the specification's extremes.
The slow view lies below the supply range and the fast one above it, so each is the pessimistic
side for its checks. The flow repairs at both (`CORNERS = slow fast`) with a setup and a hold
margin of 0.1 ns. Every corner is timed on the OpenRCX extraction of the routed design.

## Power

The activity comes from the logic bench around the model, built with `-DBOSUN_LOGIC_TRACE=ON`.
With `--vcd FILE` the bench cold-starts the loop at N = 20 on the typical parameter set, checks
lock at 20 µs and then dumps every net of the logic over 2000 REF cycles (40 µs), failing if lock
falls during the dump:

    logic-bench tests/cases/model/typical.txt --vcd locked.vcd --cycles 2000

OpenSTA's `read_vcd -scope bosun_logic/bosun_logic` annotates the ports alone, because the
flattened netlist names no pin after the RTL's inner nets. `flow/register_activity.py` therefore
matches each register bit of the VCD to the flop that synthesis named after it
(`filter.fine_therm[8]$_DFF_NN0_`) and sets that flop's output activity and duty. This covers
344 of the 476 flops. The rest (the unpacked step array of the band mover, and flops renamed by
synthesis) and every gate get their activity from OpenSTA's propagation. Divider A's clock is
taken at 20 ns for power, its rate in lock. With the ports alone the power read 2.61 mW, and
with OpenSTA's default activity on every input it read 10.6 mW.

## Results

| Figure | Value |
|---|---|
| Setup slack, slow and fast | +0.050 ns (slow) |
| Hold slack, slow and fast | +0.107 ns (fast) |
| Routing violations | 0 |
| Logic power, typical, 50 MHz | 2.80 mW |
| Routed cells | 4876 |
| Core area | 92080 µm² |
| Wall time and CPU time, two threads | 12.1 minutes, 21.6 CPU-minutes |

These come from `signoff sim signoff/bosun.toml flow` on commit 39fa6ab with an empty `HOME`. The
slow corner has 0.58 ns of hold slack and the fast corner 3.6 ns of setup slack. Times on this
machine move with its load.

Detailed routing takes most of the time. At `PLACE_DENSITY = 0.60` it took 10.9 minutes, with
2998 violations after its first pass, and at 0.50 it took 6.6 minutes. Both ended with none.
With the register bus at 4 ns and a density of 0.60 the routed design missed setup at slow by
1.00 ns on the bus path and by 0.37 ns from `mismatch`, and with 2 ns and 0.50 its worst slack
was +0.05 ns. The slow corner's worst paths all end in the fine code's thermometer flops
(`filter.fine_therm`), from the decisions through the integral's update in half a cycle, and
from the band code through the kick table's adders in a whole cycle.
