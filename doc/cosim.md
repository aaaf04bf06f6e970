# Loop logic and its co-simulation

The loop logic (`rtl/bosun_logic.sv`) is clocked on the falling edge of REF. At each falling edge it takes the sampler's decision, updates the integral and the gear, and registers new codes for the DCO, so every output changes just after REF falls and stays put through the next sampling edge. A cycle with `slow` alone or `fast` alone is a passed decision, and `slow` means that the DCO is too fast. A cycle with neither or both is a hold.

In the RTL the REF input is named `ref_clk`, because `ref` is a SystemVerilog keyword.

## Filter

Each cycle the kick bank shows that cycle's decision only.

| Decision | `kick_slow` | `kick_fast` |
|---|---|---|
| slow (+1) | kick size | 63 |
| fast (−1) | 0 | 63 − kick size |
| hold | 0 | 63 |

The kick size is the gear's multiple of K, clipped to 63. K is the entry of KICK_TABLE selected by `coarse[5:4]`.

The integral has 8 integer and 8 fractional bits. A slow decision adds the gear's step and a fast one subtracts it, and the result saturates at 0x0000 and 0xFFFF. The integral is at a rail while it holds either value. While the loop is enabled, a first-order delta-sigma modulator adds the fraction into an 8-bit accumulator at every falling edge, and the fine code is the integer part plus the carry, clipped to 255. Over any 256 holds the fine code therefore averages the integral exactly. The fine code leaves as `fine_therm[i] = (code[7:4] > i)` and `fine_bin = code[3:0]`. While the loop is disabled the accumulator is cleared and the fine code is the integer part.

## Gears and lock

S is the STEP register, whose reset value 8 is 1/32 of a fine LSB.

| Gear | Kick | Integral step | Next gear |
|---|---|---|---|
| Acquisition 8K | 8K | 16 S | 4K after eight counted passes |
| Acquisition 4K | 4K | 4 S | 2K after eight counted passes |
| Acquisition 2K | 2K | 2 S | 1K after eight counted passes |
| Acquisition 1K | K | S | low gear after eight counted passes |
| Low gear | K | S | boost on a run of eight |
| Boost | 4K | S | low gear on the first passed decision of the other sign |

A run is the number of consecutive same-sign passed decisions, and holds neither extend nor break it. In acquisition a passed decision counts unless it makes a run of four or more, which clears the count instead. Lock is set after 32 cycles in low gear. Entering boost restarts that count, and cycles in boost do not add to it.

A passed decision that makes a run of 16, or a 16th consecutive cycle with the integral at a rail, is a loss of lock. It clears `lock`, returns the loop to acquisition at 8K, and sets the sticky flag in STATUS if lock was set.

A decision is handled in the gear in force at the start of its cycle, and a gear change applies from the next decision. The eighth counted pass is still kicked in the old gear, and the decision that ends a boost still gets the 4K kick.

While `mismatch` is high the gear, the run, the pass, lock and rail counts, and `lock` all hold. Decisions still kick and integrate in the held gear.

## Start and reset

Writing CONTROL with enable set while the loop is disabled starts the loop, and `dco_en` follows the enable bit. Without warm start the loop begins in acquisition at 8K with `lock` clear. With warm start it begins in low gear with `lock` set, from the coarse code and integral already held in BAND and INTEGRAL, so you write those two first while the loop is disabled. Clearing enable stops the loop and returns the kick to hold. The gear returns to 8K and `lock` clears at the following edge.

`rst_n` low resets every register at once. Its release is synchronised to REF, so the logic leaves reset at the second falling edge after `rst_n` rises, and writes at those two edges are ignored.

| Output | Value in reset |
|---|---|
| `dco_en`, `arm`, `clear`, `lock`, `cal_fail` | 0 |
| `coarse` | 32 |
| `fine_therm`, `fine_bin` | 0x00FF, 0 (fine code 128) |
| `kick_slow`, `kick_fast` | 0, 63 |
| `n` | 20 |

`arm`, `clear` and `cal_fail` are held low, and no logic reads RESYNC, `fb_a` or `fb_b`.

## Registers

A write (`reg_we`, `reg_addr`, `reg_wdata`) is captured at the falling edge of REF. `reg_rdata` follows `reg_addr` combinationally.

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] warm start, [6:2] N (drives `n`) | 0x0050 | read and write |
| 1 | STATUS | [0] lock, [1] sticky loss of lock, [2] `cal_fail`, [15:8] disagreement count | 0x0000 | read, and write 1 to bit 1 to clear the sticky flag or to bit 8 to clear the count |
| 2 | BAND | [5:0] coarse code | 0x0020 | read and write |
| 3 | INTEGRAL | [15:0] integral, 8.8 | 0x8000 | read and write, a write replaces that cycle's decision |
| 4 | KICK_TABLE | [3:0], [7:4], [11:8], [15:12] kick units K for `coarse[5:4]` = 0 to 3 | 0x1111 | read and write |
| 5 | STEP | [7:0] low-gear integral step S, 8.8 | 0x0008 | read and write |
| 6 | RESYNC | [3:0] resynchronisation threshold | 0x0008 | read and write |
| 7 to 15 | none | | 0x0000 | reads 0 |

The disagreement count adds one for each cycle with `disagree` high while the loop is enabled, and saturates at 255.

## Co-simulation

In ngspice the logic runs inside `d_cosim` as the Verilator model of `rtl/bosun_cosim.sv`, which has one input vector and two output vectors. The outputs are split at 32 bits because the d_cosim shim reads each output bit with a 32-bit shift, so bits 31 and up of a wider port come out wrong. Verilator keeps the declared order of ports of the same width class, and `make cosim` checks the order in the generated header.

d_cosim takes each vector's pins most significant bit first, in the order `digital_in`, then `digital_out_low`, then `digital_out_high`. The position column below is the index in the d_cosim input or output pin list.

| Signal | Vector bits | d_cosim position |
|---|---|---|
| `ref` | `digital_in[0]` | input 28 |
| `rst_n` | `digital_in[1]` | input 27 |
| `slow` | `digital_in[2]` | input 26 |
| `fast` | `digital_in[3]` | input 25 |
| `disagree` | `digital_in[4]` | input 24 |
| `mismatch` | `digital_in[5]` | input 23 |
| `fb_a` | `digital_in[6]` | input 22 |
| `fb_b` | `digital_in[7]` | input 21 |
| `reg_we` | `digital_in[8]` | input 20 |
| `reg_addr[3:0]` | `digital_in[12:9]` | inputs 16 to 19, `reg_addr3` first |
| `reg_wdata[15:0]` | `digital_in[28:13]` | inputs 0 to 15, `reg_wdata15` first |
| `dco_en` | `digital_out_low[0]` | output 31 |
| `coarse[5:0]` | `digital_out_low[6:1]` | outputs 25 to 30, `coarse5` first |
| `fine_therm[14:0]` | `digital_out_low[21:7]` | outputs 10 to 24, `fine_therm14` first |
| `fine_bin[3:0]` | `digital_out_low[25:22]` | outputs 6 to 9, `fine_bin3` first |
| `kick_slow[5:0]` | `digital_out_low[31:26]` | outputs 0 to 5, `kick_slow5` first |
| `kick_fast[5:0]` | `digital_out_high[5:0]` | outputs 57 to 62, `kick_fast5` first |
| `n[4:0]` | `digital_out_high[10:6]` | outputs 52 to 56, `n4` first |
| `arm` | `digital_out_high[11]` | output 51 |
| `clear` | `digital_out_high[12]` | output 50 |
| `lock` | `digital_out_high[13]` | output 49 |
| `cal_fail` | `digital_out_high[14]` | output 48 |
| `reg_rdata[15:0]` | `digital_out_high[30:15]` | outputs 32 to 47, `reg_rdata15` first |

`tb/cosim_smoke.sh` writes a complete deck and is the reference for the syntax. Its elements, with the pin lists shortened, are:

```
aref [ref] [d_ref] ref_adc
.model ref_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
astimulus [d_rst_n d_slow ... d_reg_wdata15] stimulus
.model stimulus d_source input_file="inputs.txt"
alogic [d_reg_wdata15 ... d_rst_n d_ref] [d_kick_slow5 ... d_dco_en d_reg_rdata15 ... d_kick_fast0] logic
.model logic d_cosim simulation="/absolute/path/build/cosim/bosun_cosim.so"
aout [d_dco_en d_coarse0 ...] [dco_en coarse0 ...] out_dac
.model out_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=100p t_fall=100p
```

Each row of the d_source file is a time and one state per pin, for example `92ns 1s 0s 0s ...`.

Note the following when you write a deck:
- Verilator is two-state and starts with every register at 0, and an `rst_n` that is low from time 0 is no edge. The reset therefore takes effect at the first falling edge of REF, and the outputs are 0 until then.
- A warm start needs reset at the first falling edge, `rst_n` released before the second, writes to BAND, INTEGRAL and CONTROL at the fourth, fifth and sixth, and the loop acts from the seventh.
- The shim keeps the previous outputs in a static table, so load the library in one d_cosim instance per ngspice process.

## Building and testing

| Target | Action |
|---|---|
| `make cosim` | builds `build/cosim/bosun_cosim.so` with ngspice's `vlnggen` and Verilator `-Wall` |
| `make lint-rtl` | lints the RTL with Verilator `-Wall` |
| `make test-rtl` | lints, runs `tb/pi_tb.sv` in Verilator and in Icarus, and runs `tb/cosim_smoke.sh` |

`tb/pi_tb.sv` checks the outputs cycle by cycle against the rules above, with the co-simulation wrapper running beside the core and compared at every edge. `tb/cosim_smoke.sh` resets the library in ngspice, makes a warm start through the register port, applies a few decisions, and checks the codes, kick, lock and read-back through the dac bridges. Both print a final `N passed, N failed` line and exit non-zero on any failure.
