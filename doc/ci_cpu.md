# CI CPU time

CI runs on 8 cores and is budgeted at 25 minutes of wall time, about 170 CPU minutes for the whole of `.ci/run`.
The table gives the CPU time of every bench of `signoff/rodlink_eq.toml` at the corners and samples that its rows
run, and of every fault, before and after the cuts described in the design notes (CI time). Each figure is the user
and system time of one `signoff sim signoff/rodlink_eq.toml BENCH -j 3` under `/usr/bin/time`, with the arrays
extracted, on the diode-loaded stages that came before the resistor-loaded ones (the README lists the benches' time in the last CI run). The machine was shared with other simulations, and repeat runs of an unchanged bench differed by up to
15% (power gave 6.1 and 7.0 minutes), so compare differences of more than that.

| Bench | Runs | CPU minutes before | CPU minutes after |
| --- | --- | --- | --- |
| wake | 3 records at each of tt, slow_cold and fast_hot | 33.8 (one 2112 ns transient a corner) | 34.7 (nine runs of 600 ns) |
| model | tt, slow_cold, fast_hot | 22.3 | 18.3 |
| link_prbs7 | tt, slow_cold, fast_hot | 19.2 | 19.2 (unchanged) |
| unit_gm | tt with 20 samples, each corner, 20 samples at slow_cold and fast_hot | 14.5 | 6.9 |
| link_prbs9 | tt | 9.0 | 9.0 (unchanged) |
| compression | tt, slow_cold, fast_hot | 8.3 | 4.8 |
| offset | 20 samples at each of tt, slow_cold and fast_hot | 7.5 | 7.0 |
| power | tt | 6.1 | 6.1 (unchanged) |
| postcursor_ac | tt, slow_cold, fast_hot | 3.2 | 1.2 |
| precursor_ac | tt, slow_cold, fast_hot | 3.1 | 1.3 |
| sequencer_flow | once | 2.1 | 2.1 (unchanged) |
| loop | tt, slow_cold, fast_hot | 1.9 | 0.9 |
| nyquist | tt, slow_cold, fast_hot | 0.9 | 0.5 |
| noise | tt, slow_cold, fast_hot | 0.6 | 0.4 |
| sequencer | once | 0.1 | 0.1 (unchanged) |
| Benches | | 132.6 | 112.5 |

| Fault | Runs before | Runs after | CPU minutes before | CPU minutes after |
| --- | --- | --- | --- | --- |
| postcursor_lowpass_other_half_model | model at every corner, and `make extracted` | model at tt | 22.5 | 5.2 |
| postcursor_lowpass_other_half | postcursor_ac at every corner, and `make extracted` | the same | 3.4 | 1.6 |
| replica_long_channel | unit_gm at tt with 20 samples | unit_gm at every corner | 3.4 | 0.4 |
| sequencer_ready_early | sequencer | the same | 0.1 | 0.1 |
| Faults | | | 29.4 | 7.3 |

Benches and faults together take 119.8 CPU minutes against 162.0 before. The wake bench costs the same CPU
apart, but its longest run is now one 600 ns record of about 4 minutes against about 11 for the one transient.
`make extracted` of a patched copy takes 0.2 CPU minutes. The analog configurations `signoff/precursor.toml` and
`signoff/postcursor.toml` run the same stage decks at the three corners, so their simulations fall by the same 1.9
and 2.0 CPU minutes.
