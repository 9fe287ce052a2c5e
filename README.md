# rodlink_bias_equalizer

rodlink_bias_equalizer is a 5 Gb/s pseudo-differential continuous-time linear equalizer (CTLE) for one baseband
lane of a homodyne dielectric-waveguide receiver on IHP SG13G2. Its signal cells are sg13_lv inverter
transconductors, and they run from a rail (VREG) that a constant-gm loop regulates. A beta-multiplier reference
makes a current whose gm is set by an rppd resistor. A replica of the unit cell, held at its trip point, draws a
multiple of that current, and a two-stage error amplifier drives a PMOS pass device so that VREG follows the
replica's supply. Every unit on VREG then has the replica's gm, which tracks 1/R, so gm, poles and zeros hold over
process, supply and temperature with no trim and no off-chip bias. The lane powers down between bursts and wakes
from enable in under 200 ns.

```
            vdd33 (3.0 to 3.6 V)
   en ──► level shifter ──► cgm_ref ──iref──► rail_regulator ──► VREG (0.95 to 1.32 V)
   clk ─► wake_sequencer ─► charge, bypass ──► level shifters ─┘   (replica, amplifier, pass device, charger)
                          └► ready                             │ VREG powers every cell below
 inp/inn ──► input_bias ──► precursor ──► postcursor ──► outp/outn ──► slicer input
            (AC coupling,    (RHP zero,     (LHP zero,
             CM inverter)     code a)        code b)
```

## Results

The signal nodes at the stage outputs (yp and yn, outp and outn) are loaded by rppd resistors to a common-mode node
of their own stage, held by 12 diode-connected units and a MIM capacitor, while the low-pass nodes keep diode loads
with MIM capacitors. A resistor-loaded node's gain is n gm_u R_L, and the loop holds gm_u R_ref constant with R_ref
of the same rppd, so the gain holds over the corners as a ratio of like resistors. The precursor and postcursor
arrays are drawn and extracted (capacitance only), and every transistor figure below simulates them as extracted,
with every other block as its schematic. The model figures come from the real-number model with its parameters
fitted to those simulations at the same corner, and the sequencer figures from its RTL in Icarus and from the
OpenROAD flow. The figures were printed by the three `signoff run` commands of one run of `.ci/run` on a fresh
clone of commit 84aba8c on this machine, with an empty HOME (8 cores, 20 minutes 53 seconds of wall time, 135
minutes of CPU). The commits after it change comments, documents and the pending list's figures only.
The datasheet, `doc/datasheet.md`, holds the same run's table and curves. Corners are typical (tt, 3.3 V, 27 C),
slow_cold (ss, wcs passives, 3.0 V, -20 C) and fast_hot (ff, bcs passives, 3.6 V, 85 C). Each figure is the worst
over the corners that its row names.

The eye rows send PRBS data through the reference channel: 3 dB skin loss (square root of f) and 3 dB dielectric
loss (proportional to f) at 2.5 GHz, with a 1 ns linear-phase delay. eye_frac, its full swing (not the waveform's
peak to peak), the sampling phase that the link code takes, and eye_ratio are defined in the datasheet, section Eye
figures.

| Figure | Bench | Limit | Result | Where |
| --- | --- | --- | --- | --- |
| Unit gm error, 20 mismatch samples at tt | unit_gm | within +-15% | -4.9 to +4.2% | tt |
| Unit gm error at every corner, no mismatch (project row) | unit_gm | within +-15% | -7.2 to +10.6% | slow_cold, fast_hot |
| Unit gm error, 20 mismatch samples at the extremes (project row) | unit_gm | within +-15% | -12.9 to +14.0% | slow_cold, fast_hot |
| Postcursor peaking range across code b | postcursor_ac | 3 dB or more | 4.30 dB | fast_hot |
| Postcursor peak frequency, codes peaking 1 dB or more | postcursor_ac | 1.2 to 2.5 GHz | 1.34 to 2.38 GHz | slow_cold, fast_hot |
| Precursor \|H(2.5 GHz)\| range across code a | precursor_ac | 2 dB or more | 2.05 dB | fast_hot |
| Precursor dc gain, lowest over code a, positive while the zero is in the right half plane (project row) | precursor_ac | above 0 | 0.0149 | fast_hot |
| Rail settled to 1% from en, each of four records | wake | 200 ns or less | 114.2 ns | slow_cold, record 4 |
| Output common mode settled to 1% from en, each of four records | wake | 200 ns or less | 137.3 ns | slow_cold, record 4 |
| Reference current settled to 1% from zero | wake | 200 ns or less | 68.4 ns | slow_cold, record 3 |
| ready after en | wake | 200 ns or less | 180.1 ns | slow_cold, record 2 |
| ready after the later settling | wake | 0 ns or more | 33.0 ns | slow_cold, record 4 |
| Rail at the end of the wake record | wake | 0.95 to 1.32 V | 0.988 to 1.273 V | fast_hot, slow_cold |
| Peak rail and replica node during wake, each record from its first en rise (project rows) | wake | 1.5 V or less | 1.389 and 1.319 V | slow_cold |
| Bias-loop phase margin, both code extremes | loop | 55 degrees or more | 70.4 degrees | fast_hot |
| Regulated rail, both code extremes | loop | 0.95 to 1.32 V | 0.988 to 1.273 V | fast_hot, slow_cold |
| Active power, all codes at maximum, PRBS data | power | 9 mW or less | 8.58 mW | tt |
| Powered-down current | power | 2 uA or less | 0.2 nA | tt |
| PRBS-9 eye_frac, whole circuit from en | link_prbs9 | 0.40 or more | 0.771 | tt |
| PRBS-9 eye_ratio, whole circuit from en | link_prbs9 | 1.5 or more | 1.543 | tt |
| PRBS-7 eye_frac, whole circuit from en | link_prbs7 | 0.40 or more | 0.816 | slow_cold |
| PRBS-7 eye_ratio, whole circuit from en | link_prbs7 | 1.5 or more | 1.577 | slow_cold |
| Eye about a zero threshold over full swing, data running through the wake (project row) | link_prbs9, link_prbs7 | 0.40 or more | 0.727 | tt |
| Nyquist gain against its tt value, chip rail (project row) | nyquist | within +-1.5 dB | -0.56 to +0.61 dB | fast_hot, slow_cold |
| Absolute PRBS-9 eye for 200 mVppd at the transmitter (project row) | link_prbs9 | 40 mV or more | 15.14 mV, missed | tt |
| Absolute PRBS-7 eye for 200 mVppd at the transmitter (project row) | link_prbs7 | 40 mV or more | 14.17 mV, missed | fast_hot |
| Output offset, inputs at rest, 20 mismatch samples a corner (project row) | offset | within +-20 mV | -9.4 to +10.0 mV | fast_hot |
| Output offset sigma over the same samples (project row) | offset | 6 mV or less | 5.54 mV | fast_hot |
| Model eye_frac, best codes, PRBS-9 through the reference channel | model | 0.40 or more | 0.772 | slow_cold |
| Model eye_ratio, best codes | model | 1.5 or more | 1.544 | slow_cold |
| Model against extracted postcursor peaking, every code b | model | 0.5 dB or less | 0.005 dB | slow_cold |
| Model against the transistor chain, isolated bit, worst cursor over the main cursor (project row) | model | 0.1 or less | 0.046 | slow_cold |
| Sequencer bench failures (1,039 checks) | sequencer | 0 | 0 | RTL |
| Sequencer outputs unknown after reset | sequencer | 0 | 0 | RTL |
| Sequencer routing and antenna violations | sequencer_flow | 0 | 0 and 0 | OpenROAD flow |
| Sequencer setup and hold slack, 5% derate, slow corner | sequencer_flow | 0 ns or more | 4.20 and 0.31 ns | OpenROAD flow |
| Sequencer setup and hold slack, 5% derate, fast corner | sequencer_flow | 0 ns or more | 4.67 and 0.10 ns | OpenROAD flow |
| Precursor range, drawn array on its own (precursor configuration) | precursor_ac | 2 dB or more | 2.05 dB | fast_hot |
| Postcursor peaking range, drawn array on its own (postcursor configuration) | postcursor_ac | 3 dB or more | 4.30 dB | fast_hot |
| Input 1-dB compression (stretch) | compression | 400 mVppd or more | 328 mVppd, missed | slow_cold |
| Output noise, estimated from .noise (stretch) | noise | 1 mVrms or less | 0.60 mVrms | fast_hot |

The four planted faults are patches in `tests/faults/`, which `signoff run` applies to a copy of the project.
Each must make a passing check fail, and the postcursor fault has a second entry on the lane model.

| Fault | Configuration | Check that catches it | Figure with the fault (same run) |
| --- | --- | --- | --- |
| Replica units drawn at a 0.26 um channel | rodlink_eq | spec:unit_gm_corners | -42.0% at slow_cold |
| Postcursor P half takes its low-pass path from yn | rodlink_eq | spec:postcursor_peaking_range | 0 dB at every corner |
| The same postcursor fault, seen by the lane model | rodlink_eq | spec:model_eye_gain_typical | eye_ratio 1.304 at tt |
| One precursor flat-path unit drawn with its output on yn | precursor | lvs | caught |
| ready raised one cycle early (READY_START = 15) | rodlink_eq | spec:sequencer_bench | 26 failures |

The replica fault moves every unit's gm without mismatch, so it is aimed at the corner row of unit_gm, one run a
corner, rather than at the locked row's 20 samples at tt. The model's postcursor fault fails at tt already, so it is
aimed at a typical copy of the model_eye_gain row (model_eye_gain_typical), and the locked row still runs at every
corner. A deliberate run with the reference's start-up disconnected (`make startup-removed`, outside CI) makes
reference_startup fail in every record at every corner with the 600 ns record length (`doc/startup_removed.txt`,
run with the resistor-loaded stages).

Both arrays pass the kit's DRC with no error and match their schematics in LVS (`signoff run
signoff/precursor.toml` and `signoff/postcursor.toml` end in SIGNOFF PASS). The whole equalizer ends in SIGNOFF
OPEN, because the two absolute eye rows are missed. They, the rail and the precursor range at two crossed corners
outside CI and the input compression stretch row are the items in `signoff/pending`, which CI prints, each with
its best figure and the attempts recorded in `doc/design_notes.md`.

Why the eye search refines its phase every 0.2 ps, and why the link decks run at a relative tolerance of 1e-4, is in
the design notes (Link eye_ratio at a finer time step).

### Level at the slicer

The chain's Nyquist gain is -14.61 dB at tt, against -20.85 dB for the diode-loaded stages that came before. The
regulated rail holds it within -0.56 to +0.61 dB of that value, while the same chain on a fixed 1.2 V bench rail
moves by -6.67 dB at slow_cold and +2.69 dB at fast_hot (nyquist bench, same run). The eye at the slicer input is 15.14 mV on PRBS-9 at tt and 14.17 to 16.65 mV on
PRBS-7 over the corners for 200 mVppd at the transmitter, about twice the 7.96 mV of the diode-loaded stages, and
still short of the 40 mV of the project rows. The precursor range at fast_hot (2.05 dB), the postcursor's peak
window and the eye_ratio rows (1.543 on PRBS-9 at tt, 1.577 on PRBS-7 at slow_cold) are what bound the gain of the present composition. At
440 mVppd at the transmitter, the amplitude at which the published 22FDX equalizer was measured (A 10-Gbps
Continuous-Time Linear Equalizer for mm-Wave Dielectric Waveguide Communication, Section IV), the PRBS-9 eye at tt
is 29.4 mV inside a full swing of 58.7 mV at the phase of the widest inner eye, eye_frac 0.50 (`make link-440`,
outside CI, result in `doc/link_440.txt`). Read from the same run's waveform, the inner eye stays within 0.07 mV of
that over the next 25 ps of phase, where the full swing falls to 41.6 mV (eye_frac 0.70, against 0.771 at
200 mVppd), so the search's choice between nearly equal inner eyes sets eye_frac at this amplitude.

With mismatch, the output offset stays within -9.4 to +10.0 mV over 20 samples at each corner, with a sigma of
5.25 to 5.54 mV. The chain is dc-coupled from the input bias to the slicer, so the slicer's offset calibration must
absorb it. The common-mode gain of the chain, printed by the wake bench at the bypass release, is -0.12 to -0.27
at maximum codes and -2.73 to -3.30 at minimum codes. Dummy units beside the code groups, enabled while each group
is disabled, hold the rail's load current at its maximum-code value at both code extremes (within 0.002%).

The datasheet codes are a = 3 and b = 4. `make datasheet-codes` passes the extracted stage responses of tt,
slow_cold and fast_hot, each behind the input network, through the reference channel for every pair
(`doc/datasheet_codes.txt`). Its best worst-corner pair is a = 3, b = 1 at eye_frac 0.776; a = 3 with b = 0 to 5
lies within 0.011 of it, and b = 4 reads 0.769. b = 4 is kept because it sits inside code b's range and because the
postcursor's low-frequency gain is 10% higher at b = 1, which would raise the output offset sigma (5.54 mV at
fast_hot against 6 mV); b = 1 was not run on the whole chain. Every link run at every corner uses a = 3, b = 4
unchanged, and `make test` checks that they come within 0.01 of the same search on the run's own responses.

Each block's shortest bench was also run once at six crossed corners outside CI (`make crossed-corners`, result in
`doc/crossed_corners.txt`, resistor-loaded stages, extracted arrays). At ff with wcs passives, 3.6 V and 85 C the
rail was 0.938 V, under the 0.95 V of rail_low, and at ss with bcs passives, 3.0 V and -20 C the precursor range was
1.889 dB, under its 2 dB. Both cases are listed in `signoff/pending`. wake_rail_final misses with the rail at the
first crossing, and every other row held at every crossing.

![PRBS-9 eye at tt](doc/eye_prbs9_tt.png)

The plot is written by `scripts/plot_eye.py` from the link_prbs9 run at tt of the same CI run (extracted arrays).
The output is inverting, so it is plotted with the polarity that the pins table states.

![Precursor array](doc/layout_precursor.png)

![Postcursor array](doc/layout_postcursor.png)

The array pictures are written by `make layout-pictures` from the layout that `make layout` draws.

### CI time

CI is budgeted at 25 minutes of wall time on 8 cores, about 170 CPU minutes. The run above took 20 minutes 53
seconds and 135 CPU minutes for the whole of `.ci/run`, of which `signoff run` spent 942 s on the rows and 194 s on
the faults. The wake bench's fourth record adds three runs, 11.3 of its 47.4 minutes in that run. The wake records
run apart (one 600 ns record a run, chosen by the record parameter), the benches that build the bias start from
node sets of their corner (`make bias-nodesets`), the compression bench takes a 10 ps largest step, and two faults
aim at rows that run once a corner, as the design notes record (CI time). Repeat runs of one bench differ by up to
15%, and whole runs of `.ci/run` on this machine differ by 10 to 25% in every bench. Two later runs of the same
decks on fresh clones took 22 minutes 23 seconds and 144 CPU minutes (475ed7d) and 25 minutes 7 seconds and 152 CPU
minutes (10ca656, `signoff run` 1138 s on the rows and 252 s on the faults, the wake bench 52.2 minutes), so on the
slowest machine seen here CI ran 7 seconds over its 25 minutes. The table gives each
bench's runs in the CI run above and the sum of their times from the deck's start to its last output. Every run of
a deck is one single-threaded ngspice process, so that time is its CPU time. The model bench runs several processes
at once, so its figure is less than its CPU time (18.3 CPU minutes on the diode-loaded stages, `doc/ci_cpu.md`,
which also lists each bench before and after the cuts).

| Bench | Runs | Corners | Minutes |
| --- | --- | --- | --- |
| wake | 12 (4 records a corner) | tt, slow_cold, fast_hot | 47.4 |
| link_prbs7 | 3 | tt, slow_cold, fast_hot | 22.5 |
| unit_gm | 63 (20 samples at each corner, and each corner without mismatch) | tt, slow_cold, fast_hot | 10.2 |
| link_prbs9 | 1 | tt | 10.0 |
| model | 3 | tt, slow_cold, fast_hot | 9.3 |
| power | 1 | tt | 7.9 |
| offset | 60 (20 samples a corner) | tt, slow_cold, fast_hot | 5.4 |
| compression | 3 | tt, slow_cold, fast_hot | 4.6 |
| sequencer_flow | 1 | none | 1.9 |
| postcursor_ac | 3 | tt, slow_cold, fast_hot | 1.2 |
| precursor_ac | 3 | tt, slow_cold, fast_hot | 1.2 |
| loop | 3 | tt, slow_cold, fast_hot | 0.7 |
| nyquist | 3 | tt, slow_cold, fast_hot | 0.3 |
| noise | 3 | tt, slow_cold, fast_hot | 0.3 |
| sequencer | 1 | none | 0.1 |
| Faults, four entries on copies of the project | | | 3.2 (wall time) |

## Set-up and use

On a fresh machine with the tools of this project's machine image (ngspice, Icarus Verilog, Yosys, OpenROAD,
KLayout and signoff on the path, the IHP SG13G2 kit under `$PDK_ROOT` and the OpenROAD flow scripts under
`$FLOW_HOME`), two commands do all the set-up and run the work:

| Command | What it does |
| --- | --- |
| `make setup link` | Installs the Python packages, builds the sequencer and the channel stimulus, runs the whole circuit through the reference channel at the typical corner (PRBS-9, from enable, sequencer co-simulated) and writes `build/plots/eye_prbs9.png`. The plot is written even when a row is missed, and the command then exits with the status of the simulation |
| `make setup test` | Installs the Python packages, builds everything (the sequencer, the stimulus, both arrays and their extraction), runs the unit tests of the measurement code, runs `signoff run` on `signoff/rodlink_eq.toml`, `signoff/precursor.toml` and `signoff/postcursor.toml`, checks that the datasheet codes come within 0.01 of the best worst-corner eye_frac that the code-pair search finds on that run's tt, slow_cold and fast_hot stage responses (`scripts/check_datasheet_codes.py`), and prints `signoff/pending` |

`.ci/run` calls `make setup test`. The project needs `signoff`, the project's sign-off tool. Its last line is
the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, a row each with its reason and best figure.

To work on one bench at one corner, use `signoff sim signoff/rodlink_eq.toml BENCH --corner tt --samples 0`.
The models configuration simulates the extracted arrays, so run `make extracted` after you change a stage
netlist. `make sequencer` runs the sequencer's self-checking bench and its reset test in Icarus, in
`build/sequencer`, and prints the figures of the bench sequencer. `make sequencer-flow` runs the sequencer through the stock OpenROAD flow in `build/sequencer_flow` and
prints the figures of the bench sequencer_flow (routing and antenna violations, and the derated slacks at the slow
and fast corners). Runs that take too long for CI are make targets whose printed results are committed:

| Command | What it does | Result |
| --- | --- | --- |
| `make code-search` | Searches stage targets with ideal transfer functions on the reference channel, constrained by the binding rows at three gm/C factors | `doc/code_search.txt` |
| `make datasheet-codes` | Runs both stage benches at tt, slow_cold and fast_hot and passes each corner's measured responses, behind its input network, through the reference channel for all 256 code pairs, then picks the pair with the best worst-corner eye_frac | `doc/datasheet_codes.txt` |
| `make crossed-corners` | Runs each block's shortest bench at six crossed corners | `doc/crossed_corners.txt` |
| `make mismatch-shares` | Splits the unit gm mismatch by part, 20 samples at fast_hot | printed, and recorded in `doc/design_notes.md` |
| `make offset-nodesets` | Runs the chip at tt on the schematic from en to its settled state at the datasheet codes and writes the node sets from which every sample of the offset bench starts its operating point | `benches/offset_nodesets.inc` |
| `make startup-removed` | Runs the wake bench at tt, slow_cold and fast_hot on copies of the project with the reference start-up disconnected, and fails unless reference_startup fails at each | `doc/startup_removed.txt` |
| `make link-440` | Runs link_prbs9 at tt with 440 mVppd at the transmitter and writes its eye figures | `doc/link_440.txt` |
| `make bias-nodesets` | Runs one operating point of the bias at each corner and writes the node sets from which the benches that build the bias start their operating points | `benches/bias_nodesets.inc`, `benches/loop_nodesets.inc` |
| `make wiring` | Prints the extracted wiring of every signal net of both arrays, in total and for each unit and drawn tile on the net | printed |
| `make layout-pictures` | Draws the array pictures | `doc/layout_*.png` |
| `make datasheet` | Writes the electrical characteristics table and the curves of the datasheet from the run folders of the last whole `signoff run` (`build/signoff/rodlink_eq/spec`) | `doc/datasheet.md`, `doc/datasheet_*.png` |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | One hand-written SPICE subcircuit a block. `rodlink_eq.sp` is the top level and `wake_control.sp` the co-simulated logic with its level shifters |
| `rtl/` | The wake sequencer in SystemVerilog |
| `flow/` | The sequencer's OpenROAD flow configuration, constraints and routed timing script |
| `benches/` | Plain ngspice decks, one a bench, with shared includes, and the sequencer's SystemVerilog testbenches |
| `scripts/` | The code search, the datasheet code search and its check against a sign-off run, the channel stimulus, the figures that the benches' post scripts print, the eye plot, the crossed-corner and mismatch-share runs, the sequencer's bench and flow runs, the datasheet's table and curves, the table of the start-up-removed run, and in `scripts/layout/` the array drawing script and the merge of the extracted fingers |
| `tests/` | Unit tests of the measurement code (`tests/cases/` for inputs written here, `tests/faults/` for planted faults) |
| `signoff/` | The sign-off configurations (the whole equalizer of kind models, and the two drawn arrays of kind analog), the copies of the locked limits and the pending list |
| `doc/` | The design review table, the design notes, the printed results of the make targets above and the plots |

## Pins

| Pin | Level | Meaning |
| --- | --- | --- |
| inp, inn | AC-coupled | Baseband input from the homodyne mixer |
| outp, outn | about VREG/2 | Output to the slicer input. The output is inverting: outp falls when inp rises |
| vreg | VREG | The regulated rail of the signal cells, not for the slicer's supply |
| a0, a1 | vddl logic | Code a binary bits, 0.5 and 1 unit |
| at0, at1, at2 | vddl logic | Code a thermometer bits, 2 units each (a = 0 to 7.5) |
| b0, b1 | vddl logic | Code b binary bits, 1 and 2 units |
| bt0, bt1, bt2 | vddl logic | Code b thermometer bits, 4 units each (b = 0 to 15) |
| en | vddl logic | Enable, asynchronous. Assert it only while vdd33 is within its range, and again after any dip |
| clk | vddl logic | 100 MHz clock |
| ready | vddl logic | High from a fixed count after en (170 to 190 ns) |
| vdd33, vddl, vss | supplies | 3.0 to 3.6 V supply, 1.2 V logic supply, ground |

The slicer is not part of the IP. The benches load the output with the input devices of a complementary-input
clocked comparator in its reset phase (`benches/slicer_load.inc`). The slicer needs its own supply, as the
datasheet states.
