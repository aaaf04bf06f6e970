# Design failures

Each entry gives the symptom, its cause and the fix, in the order met.

## Measurements

- A test meant to catch an extra TIE edge put the edge exactly half a period from its neighbours, so no
  error was raised. The 0.5 T bound itself is legal. The test now inserts a glitch edge at 0.3 T.
- The symmetric TIE cases (sine, step, ramp) could not tell a true peak-to-peak from twice the largest
  deviation. An uneven case with one edge 32 ps late among 16 now does.

## Loop bring-up

- The first behavioural loop ran its DCO at 1.7 ns with the band register never written. The logic's
  two-stage reset synchroniser swallowed the first two REF falling edges, which carried the first writes.
  The bench now runs six short REF cycles, two for the synchroniser and four for the writes.
- The logic's outputs arrived 1 ns after each REF falling edge, the `d_cosim` default. The model's delay is
  now set to 400 ps, a sky130hd flop's clock-to-output.

## Logic and co-simulation

- Output bits 31 and above of a wide `d_cosim` port came out wrong (0x80_0000_0001 gave bit 39 low and
  bit 31 high). The shim shifts a 32-bit `int`. The outputs are split into two vectors of at most 32 bits,
  and the build checks the generated port order.
- `vlnggen` given `.sv` files wrote a hidden `.so` and `_obj_dir` and exited 0 when Verilator failed,
  because it names its output after the first `.v` file. The build renames the library and checks that it
  exists.
- The logic's outputs read 0 before the first REF falling edge. Verilator is two-state and sees no edge on
  an `rst_n` that is low from time 0, so the testbenches hold reset across a REF falling edge.
- Verilator rejected a port named `ref`, a SystemVerilog keyword. The RTL calls it `ref_clk`.
