# Loop model

The loop model is an event-driven simulation of the whole PLL in which the logic is the RTL itself, compiled by Verilator from `rtl/` into `libbosun_logic_model.a`. Everything else is a few equations whose figures come from the block benches at one corner. You use it for the runs that are far too long for ngspice: cold start, phase step, jitter transfer, spurs and long locked runs.

## Equations

The DCO period at coarse code c, fine code F and kick codes (slow, fast) is

    T = T0(c) + (T255(c) - T0(c)) * F / 255 + u(c) * (slow - (255 - fast))

where T0 and T255 are the band's measured periods at fine 0 and 255 and u(c) is the weight of one kick code step, a quarter unit. Each kick half counts 0 to 255 steps, and the fast half is fully on at hold. The step is measured in the band of 1 GHz and scaled to the other bands by their fine range, because the kick and fine banks load the same ring nodes. When the parameter file gives each kick bit's own weight, the kick term is instead the sum of the weights of the slow bits that are set less those of the fast bits that are clear, scaled the same way.

Each kick line's edge also moves the next output edge at once, because the line's devices inject their channel and overlap charge into the ring node. The shift is g(φ) times the codes of the lines that rise less those that fall, over both halves, where φ is the DCO phase (0 to 1 of the period after an output edge) at which the code is applied. g is measured at 17 phases in the band of 1 GHz and interpolated around the period. At a low-gear flip both halves' bit 2 lines move the same way, so their shifts add, while a 12K boost's entry moves only the slow half's lines. The fine code is the number of thermometer segments times 16 plus the binary bits. A code change moves the next edge so that the phase already run up is kept. The DCO gives its first edge a start-up delay after `dco_en` is applied.

In lock the slow half also carries the integral's fraction as an offset of a few codes (Loop logic and its co-simulation, Filter), which the model prices like any other slow code: each bit at its own weight, and a change of the offset by one code, such as the carry from 7 to 8, shifts the next edge by one code's g. The run's record of kicks holds each decision's kick without that offset, which the model reads from the logic just before the REF fall that registers it.

Each divider counts DCO rising edges. Its output rises one rise delay after the edge that completes N counts and falls one fall delay after the edge that ends its high time, both measured at 1 GHz. The modulus is taken when a count completes. A divider restarts when its own `arm` was high at two successive DCO edges and REF has risen since the last REF fall: the capturing edge counts as the first, so the next output edge follows N - 1 DCO cycles later.

Each detector samples its divider's output level at REF's rising edge plus its switching point (feedback 50 % against REF 50 %, positive when the feedback is late), so a high level means early. The sampler passes slow when both are early, fast when both are late, and otherwise holds with `disagree`. The compare block is modelled as a comparison of both divider outputs at every DCO edge, held until it sees `clear` change, after which its flag is cleared for that cycle. The transistor block instead flags a difference that outlasts a short delay line, with no DCO clock, and the two agree because a divider upset always covers at least one DCO edge.

The logic picks the low-gear kick itself, as the RTL does: the entry of the kick table's group of the switched load, coarse × kick step + fine code in fine LSB, where the kick step is the band step that the logic measured, less its boundary's carry excess (`doc/cosim.md`, Kick table). A warm start writes the kick step back, as software does with the value it read after an earlier lock. The model takes it from the parameter file as the fine search would measure it: the difference of the fine codes of the target period in the two bands of the boundary next to the warm start's band whose lower band is even, which has no carry excess, rounded to whole LSB.

The logic is evaluated at both REF edges and at every divider output edge. Its outputs reach the DCO, the dividers and the compare block one logic delay later (400 ps, a sky130hd flop's clock-to-output). Writes to its registers are applied one at a time at REF falling edges, from the fourth edge after reset.

Device noise enters as a Gaussian error on every DCO period and a Gaussian error on every detector's sampling instant, each with its own fixed seed. Both rms figures are read from the parameter file, where the noise runs write them from device noise. A run with noise fails when the file has no noise figures, because it never falls back on an assumed value.

## Parameter file

The block runs of `bench/model_lib.sh` write `model_parameters.txt` in the run folder of the model bench and of the loop bench. Every key must be present once, and a missing, repeated or garbled line stops the model.

| Line | Meaning |
|---|---|
| `corner = NAME` | corner of the block runs |
| `ref_period_s = 20e-9` | REF period |
| `logic_delay_s = S` | logic output delay |
| `start_delay_s = S` | DCO start-up after `dco_en` |
| `kick_unit_s = S` | weight of one kick code step (a quarter unit) in seconds a DCO period, in band `kick_band` |
| `kick_band = C` | band where the kick step was measured |
| `kick_bit slow\|fast B S` | weight of kick bit B of one half alone, in seconds a DCO period, in band `kick_band` (optional, all 16 or none) |
| `kick_glitch PHASE S` | output edge shift per code of kick lines that rise, in seconds, when they switch at that DCO phase (optional, two or more rows in rising phase) |
| `band C T0 T255` | periods at fine 0 and 255, all 64 bands |
| `divider_rise_delay_s`, `divider_fall_delay_s` | divider output delays after a DCO rising edge |
| `divider_high N H` | output high for H DCO cycles at modulus N, N = 10 to 20 |
| `switch_a_s`, `switch_b_s` | switching point of each loop, from a block run of both loops' dividers, splits and detectors behind the REF buffer |
| `dco_period_jitter_s` | white period jitter of the DCO, rms per period (optional, needed by every run with noise) |
| `detector_noise_s` | input-referred timing noise of a detector, rms per decision (optional, given with the other) |

## Runs

`build/cmake/model/bosun-model RUN PARAMETERS` prints its figures as `name = value` and its progress, with the figure and CPU time of every case, on standard error. Every run except `loop` covers N = 10 to 20 unless `--modulus N` names the moduli (the option can be repeated), and its figure is the worst over all its cases. A warm start takes the band that holds N × 50 MHz nearest its middle and writes back the kick step, so K per REF cycle (table entry × N × kick code step) differs from one modulus to the next, and the transfer run logs it. `--seeds K` sets the number of fixed noise seeds (3 by default, counted from `--seed S`), and `--seeds 0` leaves only the noiseless cases.

| Run | Case at each modulus | Figures |
|---|---|---|
| `step` | warm start, 300 cycles, then a 1 ns delay of the DCO, no noise | `step_recovery_us`: time until the phase error stays within 50 ps of its mean before the step |
| `transfer` | REF phase tones of 10, 20, 30 and 50 ps peak at 0.5 to 16.7 MHz, device noise, each seed | `bandwidth_mhz`: largest -3 dB point over the amplitudes, moduli and seeds |
| `locked` | 2100 locked cycles without noise, and with device noise for each seed | `dj_worst_window_ps` over every 16-cycle window and `spur_dbc` above 300 kHz offset, both without noise; `locked_rms_phase_ps` and `locked_boosts` with noise; `locked_losses` of all runs |
| `residual` | warm starts with the integral preset -0.5 to +0.5 LSB off, REF 300 ps behind the feedback, 50 cycles | `residual_lock_kept` of `residual_cases` |
| `strike` | divider A upset by -3, -1, +1 and +3 counts in lock, at four points of four successive REF cycles | `strike_resync_cycles` (upset to restart), `strike_phase_ps` (divider B against REF, from its mean over five cycles before), `strike_lock_losses` |
| `cold` | cold start from 16 power-up counts (each divider at 0, N/4, N/2 and 3N/4), 40 us, at each `--pair-offset PS` of loop B's switching point (repeatable, 0 by default), without noise and with device noise for each seed | `cold_lock_us`, the slowest; a run without lock counts as 40 us |
| `loop` | the loop bench's run at N = 20: warm start at the model's own codes for 1 GHz (or `--coarse` and `--integral`, 8.8) with the kick step `--kick-step` (8.8) written as the transistor deck writes it, or the reset step without it, REF `--lag` ps (300) behind the feedback, divider A moved `--shift` DCO periods (0, positive late) 5 ns into REF cycle `--strike-cycle` (20), REF cycles 0 to `--cycles` (50) | `settle_cycles` and `pp_phase_ps` as `bosun-meas settle` measures them, `lock_losses`; the phase error of every cycle on standard error |

The model bench runs `cold` with loop B's switching point offset by 0, ±10 and ±15 ps. The 10 ps case is the specification's limit for the pair offset, which bounds every pair bench result that passes, because the model bench cannot read the pair bench's own figure.

The logic bench (`tb/logic_bench.sh`) builds the model from the tree's own `rtl/` and closes the loops around it with `tests/cases/model/typical.txt`, so a change in the RTL always reaches it. It prints one line for each case and `failures = N`.

`make test-model` runs the model's tests: known answers for the DCO period, divider counts and restart, tone gain, bandwidth, recovery, worst window and spur, unequal worst cases in both orders, warm starts at N = 10 and 20, the kick step written back at a warm start and the entry of its load group, a larger entry for a larger step in the same band, the loop bench's run with divider A moved one count either way, which must read back as that shift, and parameter files that are missing, cut or garbled, or carry one noise figure without the other, which must fail. They also run `bosun-model` itself and record figures, which must lie in a sane range while the rows are judged by the model bench, and check the kick at two crossings against the specification's bandwidth and warm-start lock:

| Test | Run | Range |
|---|---|---|
| `model.run.transfer_n12` | `transfer` at N = 12 on `typical_assumed_noise.txt` | 2 to 8 MHz |
| `model.run.cold_ff_offset_15` | `cold` on `ff_m55C_1v89.txt`, pair offset 15 ps, no noise | 5 to 40 us |
| `model.run.cold_tt_n12_offset` | `cold` at N = 12 on `typical.txt`, pair offset 8.78 ps, no noise | 5 to 40 us |
| `model.run.cold_ss_n10_seeds` | `cold` at N = 10 on `ss_125C_1v71.txt`, pair offset 0, three noise seeds | 5 to 40 us (lock in every case) |
| `model.run.transfer_ss_125C_1v71_rc_low_n14`, `model.run.transfer_ss_m55C_1v71_n14` | `transfer` at N = 14 on the crossing file, ten noise seeds | 2 to 5 MHz |
| `model.run.residual_ss_125C_1v71_rc_low`, `model.run.residual_ss_m55C_1v71` | `residual` over every N on the crossing file | lock kept in all 121 cases |

A run with noise on `typical.txt`, which has no noise figures, must fail. `ff_m55C_1v89.txt`, `ss_125C_1v71.txt` and the crossing files `ss_125C_1v71_rc_low.txt` and `ss_m55C_1v71.txt` are copied from model bench runs by `tests/cases/model/make_corner.sh`. Each crossing file comes from `signoff sim bench/crossings.toml model --corner NAME` and carries the noise figures of its run. The ss file carries the noise figures of its run, which are estimates from simulated sensitivities and `.noise`. `typical_assumed_noise.txt` is written by `make_assumed_noise.sh` and carries assumed noise figures (0.5 ps rms a DCO period, 1 ps rms a decision), not measured ones. In `typical.txt` and both corner files, `kick_unit_s` is the whole-unit figure of the model bench run they were copied from divided by 4, and a comment in each file gives the earlier figure.
