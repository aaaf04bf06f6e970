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
