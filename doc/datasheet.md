# rodlink_bias_equalizer datasheet

rodlink_bias_equalizer is a 5 Gb/s pseudo-differential continuous-time linear equalizer for one baseband lane of
a homodyne dielectric-waveguide receiver, in IHP SG13G2. It has a precursor stage with a right-half-plane zero set
by code a and a postcursor stage with a left-half-plane zero set by code b. Every signal cell is an sg13_lv
inverter transconductor on one regulated rail, VREG. A constant-gm loop sets VREG so that a replica unit cell draws
a reference current whose gm tracks an rppd resistor, so the unit gm, the poles and the zeros hold over process,
supply and temperature with no trim and no off-chip bias. The lane powers down while en is low and wakes from en
within 200 ns.

## Block diagram

```
            vdd33 (3.0 to 3.6 V)
   en ──► level shifter ──► cgm_ref ──iref──► rail_regulator ──► VREG (0.95 to 1.32 V)
   clk ─► wake_sequencer ─► charge, bypass ──► level shifters ─┘   (replica, amplifier, pass device, charger)
                          └► ready                             │ VREG powers every cell below
 inp/inn ──► input_bias ──► precursor ──► postcursor ──► outp/outn ──► slicer input
            (AC coupling,    (RHP zero,     (LHP zero,
             CM inverter)     code a)        code b)
```

The top-level subcircuit is `rodlink_eq` in `cells/rodlink_eq.sp`. The slicer is not part of the IP.

## Pins

| Pin | Level | Meaning |
| --- | --- | --- |
| inp, inn | AC-coupled | Baseband input from the homodyne mixer |
| outp, outn | about VREG/2 | Output to the slicer input, inverting (see Output and slicer) |
| vreg | VREG | The regulated rail of the signal cells. Do not use it as the slicer's supply (see Output and slicer) |
| a0, a1 | vddl logic | Code a binary bits, 0.5 and 1 unit |
| at0, at1, at2 | vddl logic | Code a thermometer bits, 2 units each |
| b0, b1 | vddl logic | Code b binary bits, 1 and 2 units |
| bt0, bt1, bt2 | vddl logic | Code b thermometer bits, 4 units each |
| en | vddl logic | Enable, active high and asynchronous |
| clk | vddl logic | 100 MHz clock for the wake sequencer |
| ready | vddl logic | High once the lane has woken (see Wake sequence) |
| vdd33 | supply | 3.3 V supply |
| vddl | supply | 1.2 V logic supply |
| vss | supply | Ground |

## Eye figures

Every eye figure is taken from PRBS data at 5 Gb/s sent through the reference channel (Operating conditions), over
one measured PRBS period that follows the record's lead periods, with the output's inversion taken out. eye_frac is
the inner vertical eye (the lowest sample of a one minus the highest sample of a zero over the measured period)
divided by the full swing (the highest minus the lowest sample at the same phase over the measured period and the
runs of 16 ones and 16 zeros after it, not the waveform's peak to peak), at the sampling phase that the link code
takes: the phase of the widest inner eye, searched every 6.25 ps (32 steps a unit interval) over delays of 0 to 12
unit intervals after each bit is sent and then every 0.2 ps within one 6.25 ps step either side of the best step,
the earliest where two openings are equal. eye_ratio is the equalized eye_frac over the channel output's, taken by
the same rule, which the link benches print as 0.4998 on PRBS-9 and 0.5176 on PRBS-7 (computed from the channel
stimulus alone, so the same in every run). The rule takes the widest inner eye however small its lead over the
phases beside it, so where the inner eye is nearly flat over several phases while the full swing changes, eye_frac
is that of the phase taken (Output and slicer gives such a case at 440 mVppd). The absolute eye rows give the same
inner eye in mV, and the zero-threshold rows twice the smaller margin of the lowest one above zero and the highest
zero below zero, at the same phase, over the same full swing.

## Codes

Code a sets the precursor's flat path in 0.5-unit steps from 0 to 7.5, and code b sets the drive of the
postcursor's low-pass path in 1-unit steps from 0 to 15 (one code unit is a half-width gm unit). The two low bits
of each code are binary and the high bits are thermometer-coded, so the pins add up as follows:

- a = 0.5 a0 + a1 + 2 (at0 + at1 + at2)
- b = b0 + 2 b1 + 4 (bt0 + bt1 + bt2)

The datasheet codes are a = 3 and b = 4 (a1 and at0 high, bt0 high, every other code pin low). They are the pair
with the best worst-corner eye_frac that `make datasheet-codes` finds by passing the extracted stage responses of
tt, slow_cold and fast_hot, each behind the input network, through the reference channel (result in
`doc/datasheet_codes.txt`), and every link run at every corner uses them unchanged. One step of either code from
them loses 0.02 or less of that eye_frac. Codes a above 6 close the eye on the reference channel, because the
precursor's flat path then nearly cancels its low-pass path at low frequencies. The precursor's dc gain stays
positive at every code a and corner, so its zero stays in the right half plane. Every testbench holds the codes
static, and a code change while data runs has not been simulated.

## Operating conditions

| Quantity | Range |
| --- | --- |
| vdd33 | 3.0 to 3.6 V |
| vddl | 1.2 V +-10% (1.08 to 1.32 V), supplied from outside the IP |
| Temperature | -20 to 85 C |
| clk | 100 MHz |
| Reference channel | 3 dB skin loss (square root of f) and 3 dB dielectric loss (proportional to f) at 2.5 GHz, 6 dB in all, with a 1 ns linear-phase delay |
| Input amplitude in the testbenches | 200 mVppd at the transmitter, NRZ with 20 ps linear edges, through the reference channel |

The sign-off corners are tt (3.3 V, 27 C, vddl 1.2 V), slow_cold (ss, wcs passives, 3.0 V, -20 C, vddl 1.08 V) and
fast_hot (ff, bcs passives, 3.6 V, 85 C, vddl 1.32 V).

## Wake sequence

While en is low the reference, the error amplifier and the replica carry no current and VREG is pulled to ground.
When en rises, its level-shifted copy enables the reference, which starts from zero current. The wake sequencer
synchronizes en in two flip-flops (10 to 30 ns after en) and then counts cycles of clk.

| Phase | Cycles after the synchronizer | What happens |
| --- | --- | --- |
| charge | 0 to 4 | The charger brings VREG near the replica voltage and the input bias resistors are bypassed |
| settle | 4 to 14 | The loop is released and settles VREG. The bypass stays on, so the input nodes follow the bias inverter until VREG has settled |
| hold | 14 to 16 | The bypass opens and the output common mode settles |
| ready | 16 on | ready is raised, 170 to 190 ns after en |

Lowering en clears the sequencer and powers the lane down within one cycle. ready is a cycle count and does not
watch the supply, so you may assert en only while vdd33 is within its range, and you must lower en and assert it
again after any dip of vdd33. Data may already run at the input while the lane wakes, and the link testbenches run
PRBS data from before en.

## Output and slicer

The output is inverting, so outp falls when inp rises. Every testbench and figure in this datasheet uses polarity
-1. A one at the transmitter leaves outp below outn, so your slicer must decide on outn minus outp, or you swap
outp and outn at its input.

The output common mode is about VREG/2, from 0.51 V at fast_hot to 0.64 V at slow_cold. A slicer with only an
NMOS input pair would sit in subthreshold at that level, so the slicer must be a complementary-input clocked
comparator whose input pairs work over that common-mode range. Supply it from its own 1.2 V rail, not from the
vreg pin. A comparator deciding at 5 GHz takes tens of fC from the rail at every decision, which the 20 MHz bias
loop cannot follow, and no testbench has clocked a comparator on VREG, so neither the ripple it would put on the
signal cells nor its current is in any figure here. The testbenches load the outputs with the input devices of
such a comparator in its reset phase (`benches/slicer_load.inc`), whose tails are off and which therefore draws no
current from the vreg node that its reset switches are tied to. Each output drives the gates of one sg13_lv NMOS of 2 um by 0.13 um and one sg13_lv
PMOS of 3 um by 0.13 um, whose pairs have their clocked tails off and their drains held by the reset switches.
The figures hold for that load. A larger load lowers the postcursor's output pole.

The output nodes are loaded by rppd resistors to a common-mode node held by diode-connected units, so their gain is
a unit count times gm_u R_L, and the regulated rail holds gm_u R_L as a ratio of like resistors. In the CI run of
the characteristics table (extracted arrays, other blocks schematic), at the datasheet codes the chain's gain at 2.5
GHz is -14.61 dB at tt and stays within -0.56 to +0.61 dB of that at the other corners. For 200 mVppd at the
transmitter, through the reference channel, the vertical eye at the slicer input is 15.1 mV on PRBS-9 at tt and 14.2
to 16.6 mV on PRBS-7 over the corners. For 440 mVppd at the transmitter the PRBS-9 eye at tt is 29.4 mV (`make
link-440`, result in `doc/link_440.txt`). Read from that run's waveform, over the phases where the inner eye is
within 0.07 mV of that, the full swing falls from 58.7 to 41.6 mV, so eye_frac reads 0.50 to 0.70 with the phase
taken, against 0.771 at 200 mVppd, as the stages begin to compress. Your slicer must resolve that eye beyond its own
offset after calibration and the output noise (0.60 mVrms, estimated from .noise).

The chain is dc-coupled from the input bias node to the slicer input, so the mismatch of every unit reaches the
output as a differential offset. Over 20 mismatch samples at each corner, with the inputs at rest and the datasheet
codes, the offset stays within -9.4 to +10.0 mV and its standard deviation is 5.25 to 5.54 mV (offset testbench,
`output_offset` and `output_offset_sigma` in the table below). That is comparable with the eye, so your slicer must
have an offset calibration that absorbs at least +-20 mV at its input.

## Unit transconductance

The nominal unit gm is 149.9 uS, the small-signal gm of one full-width unit on the regulated rail at tt on the
schematic. Every unit gm row is judged against it, and a half-width postcursor unit against half of it. The
schematic run `signoff sim signoff/rodlink_eq.toml unit_gm --corner tt --samples 0 --schematic` printed 149.99 uS
for a full-width unit (`gm_full_us`), 0.06% above the stated value, at a unit current of 6.79 uA.

The unit gm rows are measured by the unit_gm testbench on two groups of 16 schematic gm_unit instances, one of
full-width and one of half-width units. They sit on the chip's own rail, which the whole chain loads at maximum
codes, and each group is biased at its trip point by diode-connected units, as a unit in the arrays is. The figure
is their small-signal gm at 1 kHz. The specification's row and the table below call it extracted, but no unit of
the drawn arrays is measured. The figure still equals the gm of the extracted units, because the arrays are
extracted with capacitance only, and capacitance leaves a unit's dc gm unchanged.

## Electrical characteristics

Each result is the worst over the corners that its row ran at: the lowest value for a row with a lower limit, the
highest for a row with an upper limit, and both ends for a row with both. The source says which netlists made the
figure. "Extracted arrays, other blocks schematic" means that the precursor and postcursor arrays were simulated
from their extracted layout (capacitance only) and every other block from its schematic. Rows marked as project
rows are the project's own additions to the specification's rows. Stretch rows gate nothing.

<!-- characteristics: written by make datasheet from a sign-off run; do not edit -->
The table holds the figures of the CI run of 2026-12-21 (.ci/run on a fresh clone of commit 84aba8c with an empty HOME, 20 minutes 53 seconds on 8 cores), read from `build/signoff/rodlink_eq/spec`.

| Characteristic | Limit | Result | Worst corner | Source | Status |
|---|---|---|---|---|---|
| worst unit gm of both stage arrays against the nominal unit gm, extracted, no trim (`unit_gm.gm_error_pct`) | -15 to 15 % | -4.93 to 4.213 % | tt | extracted arrays, other blocks schematic | met |
| peaking range across code b, extracted (`postcursor_ac.peaking_range_db`) | 3 dB or more | 4.295 dB | fast_hot | extracted arrays, other blocks schematic | met |
| lowest peak frequency over the codes b that peak by 1 dB or more, extracted (`postcursor_ac.f_peak_min_ghz`) | 1.2 GHz or more | 1.336 GHz | slow_cold | extracted arrays, other blocks schematic | met |
| highest peak frequency over the codes b that peak by 1 dB or more, extracted (`postcursor_ac.f_peak_max_ghz`) | 2.5 GHz or less | 2.375 GHz | fast_hot | extracted arrays, other blocks schematic | met |
| range of \|H(2.5 GHz)\| across code a, extracted (`precursor_ac.h25_range_db`) | 2 dB or more | 2.047 dB | fast_hot | extracted arrays, other blocks schematic | met |
| enable to rail within 1% of its final value, transistors (`wake.t_rail_settle_ns`) | 200 ns or less | 114.2 ns | slow_cold | extracted arrays, other blocks schematic | met |
| enable to output common mode within 1% of its final value, transistors (`wake.t_cm_settle_ns`) | 200 ns or less | 137.3 ns | slow_cold | extracted arrays, other blocks schematic | met |
| rail at the end of the wake record, transistors (`wake.rail_final_v`) | 0.95 to 1.32 V | 0.9876 to 1.273 V | fast_hot and slow_cold | extracted arrays, other blocks schematic | met |
| enable to reference current within 1% of its final value, from zero current, transistors (`wake.t_ref_settle_ns`) | 200 ns or less | 68.35 ns | slow_cold | extracted arrays, other blocks schematic | met |
| enable to ready, transistors with the sequencer running (`wake.t_ready_ns`) | 200 ns or less | 180.1 ns | slow_cold | extracted arrays, other blocks schematic | met |
| ready minus the later of the rail and output common mode settling times (`wake.ready_margin_ns`) | 0 ns or more | 32.97 ns | slow_cold | extracted arrays, other blocks schematic | met |
| lowest bias-loop phase margin over both code extremes and every loop mode, schematic (`loop.pm_min_deg`) | 55 deg or more | 70.4 deg | fast_hot | extracted arrays, other blocks schematic | met |
| lowest regulated rail over both code extremes (`loop.rail_min_v`) | 0.95 V or more | 0.9876 V | fast_hot | extracted arrays, other blocks schematic | met |
| highest regulated rail over both code extremes (`loop.rail_max_v`) | 1.32 V or less | 1.273 V | slow_cold | extracted arrays, other blocks schematic | met |
| mean 3.3 V supply power with PRBS data running and every code at maximum, from a transient (`power.p_active_mw`) | 9 mW or less | 8.584 mW | tt | extracted arrays, other blocks schematic | met |
| 3.3 V supply current with enable low, from a transient (`power.i_down_ua`) | 2 uA or less | 0.0002057 uA | tt | extracted arrays, other blocks schematic | met |
| vertical eye over full swing, whole circuit from enable, datasheet codes (`link_prbs9.eye_frac`) | 0.4 or more | 0.7711 | tt | extracted arrays, other blocks schematic | met |
| equalized over unequalized normalised eye, whole circuit, datasheet codes (`link_prbs9.eye_ratio`) | 1.5 or more | 1.543 | tt | extracted arrays, other blocks schematic | met |
| vertical eye over full swing, whole circuit from enable, datasheet codes (`link_prbs7.eye_frac`) | 0.4 or more | 0.8161 | slow_cold | extracted arrays, other blocks schematic | met |
| equalized over unequalized normalised eye, whole circuit, datasheet codes (`link_prbs7.eye_ratio`) | 1.5 or more | 1.577 | slow_cold | extracted arrays, other blocks schematic | met |
| vertical eye over full swing on the model, best codes, parameters from this corner's block simulations (`model.eye_frac`) | 0.4 or more | 0.7715 | slow_cold | model | met |
| equalized over unequalized normalised eye on the model, best codes (`model.eye_ratio`) | 1.5 or more | 1.544 | slow_cold | model | met |
| worst postcursor peaking difference between the model and the extracted transistors over code b (`model.peaking_error_db`) | 0.5 dB or less | 0.004556 dB | slow_cold | model | met |
| self-checking bench around the model (`sequencer.failures`) | 0 | 0 | tt | RTL | met |
| outputs unknown after reset in Icarus (`sequencer.unknown_outputs`) | 0 | 0 | tt | RTL | met |
| routing violations of the stock OpenROAD flow (`sequencer_flow.route_drc_violations`) | 0 | 0 | tt | OpenROAD flow | met |
| antenna violations after routing (`sequencer_flow.antenna_violations`) | 0 | 0 | tt | OpenROAD flow | met |
| setup slack at the slow corner with the derate (`sequencer_flow.setup_slack_slow_ns`) | 0 ns or more | 4.198 ns | tt | OpenROAD flow | met |
| hold slack at the slow corner with the derate (`sequencer_flow.hold_slack_slow_ns`) | 0 ns or more | 0.3089 ns | tt | OpenROAD flow | met |
| setup slack at the fast corner with the derate (`sequencer_flow.setup_slack_fast_ns`) | 0 ns or more | 4.671 ns | tt | OpenROAD flow | met |
| hold slack at the fast corner with the derate (`sequencer_flow.hold_slack_fast_ns`) | 0 ns or more | 0.0989 ns | tt | OpenROAD flow | met |
| on-chip variation derate applied to the timing above (`sequencer_flow.derate_pct`) | 5 % or more | 5 % | tt | OpenROAD flow | met |
| input 1-dB compression point, differential peak to peak (`compression.p1db_in_mvppd`) | 400 mVppd or more, stretch | 328.2 mVppd | slow_cold | extracted arrays, other blocks schematic | missed |
| integrated output noise, estimated from .noise (`noise.out_noise_mvrms`) | 1 mVrms or less, stretch | 0.5994 mVrms | fast_hot | extracted arrays, other blocks schematic | met |
| worst gm of a full-width and a half-width group of schematic gm_unit instances on the chip rail, biased at the trip point as in the arrays, against the nominal unit gm at every corner, no mismatch, no trim. The arrays are extracted with capacitance only, so their units have the same dc gm (`unit_gm.gm_error_pct`, project row) | -15 to 15 % | -7.246 to 10.55 % | slow_cold and fast_hot | extracted arrays, other blocks schematic | met |
| worst gm of a full-width and a half-width group of schematic gm_unit instances on the chip rail, biased at the trip point as in the arrays, against the nominal unit gm, 20 mismatch samples at each corner extreme. The arrays are extracted with capacitance only, so their units have the same dc gm (`unit_gm.gm_error_pct`, project row) | -15 to 15 % | -12.92 to 14.04 % | slow_cold and fast_hot | extracted arrays, other blocks schematic | met |
| eye about a slicer threshold at zero over full swing, PRBS data running from before enable (`link_prbs9.eye_at_zero_frac`, project row) | 0.4 or more | 0.7272 | tt | extracted arrays, other blocks schematic | met |
| eye about a slicer threshold at zero over full swing, PRBS data running from before enable (`link_prbs7.eye_at_zero_frac`, project row) | 0.4 or more | 0.7538 | slow_cold | extracted arrays, other blocks schematic | met |
| Nyquist gain of the whole chain at the datasheet codes against its tt value, chip rail (`nyquist.nyquist_error_db`, project row) | -1.5 to 1.5 dB | -0.558 to 0.6065 dB | fast_hot and slow_cold | extracted arrays, other blocks schematic | met |
| vertical eye at the slicer input for 200 mVppd at the transmitter, datasheet codes (`link_prbs9.eye_mv`, project row) | 40 mV or more | 15.14 mV | tt | extracted arrays, other blocks schematic | missed |
| vertical eye at the slicer input for 200 mVppd at the transmitter on PRBS-7, datasheet codes, every corner (`link_prbs7.eye_mv`, project row) | 40 mV or more | 14.17 mV | fast_hot | extracted arrays, other blocks schematic | missed |
| equalized over unequalized normalised eye on the model, best codes, at typical (`model.eye_ratio`, project row) | 1.5 or more | 1.633 | tt | model | met |
| worst cursor difference from -2 to +8 UI between the model and the transistor chain (arrays extracted) for one isolated bit through the reference channel at the datasheet codes, over the transistors' main cursor (`model.pulse_error`, project row) | 0.1 or less | 0.04597 | slow_cold | model | met |
| differential output voltage with the inputs at rest, datasheet codes, 20 mismatch samples at each corner (`offset.output_offset_mv`, project row) | -20 to 20 mV | -9.424 to 9.956 mV | fast_hot | extracted arrays, other blocks schematic | met |
| standard deviation of the output offset over the same 20 mismatch samples, which the datasheet states (`offset.output_offset_mv`, project row) | 6 mV or less | 5.538 mV | fast_hot | extracted arrays, other blocks schematic | met |
| lowest dc gain of the precursor over code a, the real part of (yp - yn)/(xp - xn) at 10 MHz. It is positive while the low-pass path G_lp outweighs the flat path G_f(a), which keeps the zero in the right half plane, and turns negative at any code a where the flat path takes over (`precursor_ac.dc_gain_min`, project row) | 0 or more | 0.01494 | fast_hot | extracted arrays, other blocks schematic | met |
| highest rail voltage from the first en rise in each of the four wake records, transistors (`wake.rail_peak_v`, project row) | 1.5 V or less | 1.389 V | slow_cold | extracted arrays, other blocks schematic | met |
| highest replica node voltage from the first en rise in each of the four wake records, transistors (`wake.replica_peak_v`, project row) | 1.5 V or less | 1.319 V | slow_cold | extracted arrays, other blocks schematic | met |
<!-- end of characteristics -->

## Curves

The curves are drawn by `make datasheet` from the same run folders as the table above.

The stage responses at tt cover every code, with the datasheet code drawn in black. Each response is the stage's
own V(out)/V(in), with the precursor loaded by the postcursor and the postcursor loaded by the slicer input.

![Precursor and postcursor responses at tt](datasheet_stages.png)

The eye is the whole circuit from en with PRBS-9 data through the reference channel at tt and the datasheet codes.
The left plot is the channel output that the equalizer receives, and the right plot the slicer input with polarity
-1, each folded over the measured bits at the sampling phase that Eye figures states.

![PRBS-9 eye at tt](datasheet_eye.png)

The wake plot shows the first 300 ns of the first of the four wake records at tt (maximum codes, en just before a
clock edge), with the reference current starting from zero.

![Wake from en at tt](datasheet_wake.png)

The Nyquist plot compares the chain's gain at 2.5 GHz on the regulated rail with the same chain on a fixed 1.2 V
rail, at every corner. The right plot shows each gain's change from its own tt value, against the +-1.5 dB of the
Nyquist tracking row.

![Nyquist gain at every corner](datasheet_nyquist.png)

## Layout

Both stage arrays are drawn in common centroid within each half, with dummy units on every edge and the stage's
MIM capacitors beside the array. The pictures are written by `make layout-pictures`.

![Precursor array](layout_precursor.png)

![Postcursor array](layout_postcursor.png)

## Real-number model

`model/rodlink_eq_model.sv` is a SystemVerilog real-number model of the whole lane. It has the IP's signal, code,
en, clk and ready pins, with `inp`, `inn`, `outp` and `outn` as reals, and no supply pins. It carries the input
network, the precursor transfer function for every code a and the postcursor transfer function for every code b,
each as

H(s) = (n0 + n1 s + n2 s^2) / ((1 + s/wd) (1 + s/wp))

with wd the dominant pole and wp the parasitic pole. It steps them as bilinear difference equations every 6.25 ps
(1/32 of a unit interval). It holds both outputs at zero and ready low until the wake-up time has passed since en
rose, and it contains the RTL wake sequencer, so compile it with `rtl/wake_sequencer.sv`. The fits cover 10 MHz to
10 GHz, so below 10 MHz the model's input network does not follow the AC coupling, and above 10 GHz the stages
keep the fitted feed-through.

The model reads its parameters at time zero from the file that you name with `+rodlink_parameters=FILE`. The file
holds words and numbers separated by white space:

| Entry | Fields |
| --- | --- |
| `wake_ns` | wake-up time in ns, the later of the rail and output common-mode settling times of a wake from rest at minimum codes |
| `out_cm_v` | output common mode in V |
| `input 0` | n0, n1, n2, dominant pole in Hz, parasitic pole in Hz |
| `precursor K` | the same five fields for code index K of code a (K = 2a, 0 to 15) |
| `postcursor K` | the same five fields for code b = K (0 to 15) |

Every code of both stages must be present, and wake_ns and out_cm_v must be positive. A missing file, an unknown
word or a short line stops the simulation with a fatal error.

The parameters are fitted per corner by the model bench, `scripts/model_bench.py`, which signoff runs as the
command bench `model`. It simulates both stages over their codes and one wake record at the corner (minimum codes, from rest), fits the
transfer functions, writes `model_parameters.txt` into its run folder, and runs the model over PRBS-9 through the
reference channel for every pair of codes. The model rows in the table show its best eye and its postcursor peaking
against the extracted transistors.

The postcursor peaking compares the model with the very responses that it was fitted to, so the model bench also
checks the model against the whole transistor chain. It simulates the chain at the corner, from the input pins
through 50 ohm a side to the slicer input, on the chip's own rail with en held high and the datasheet codes. The
input is one 1 bit on a background of 0 bits, 200 mVppd at the transmitter through the reference channel, and the
same run with the background alone is subtracted from it. The model runs on the same bit at the same codes. Each
pulse is sampled every unit interval from its own main cursor (its largest value), which aligns the two and takes
out the model's own latency. The figure `model.pulse_error` is the largest difference over the cursors from -2 to
+8 UI, divided by the transistors' main cursor.

At the datasheet codes the model and the transistors agree closely. In the model bench of the same CI run at tt,
the isolated bit's main cursor is -20.94 mV on the transistors and -21.75 mV on the model, and the worst cursor
differs by 3.9% of the main cursor (4.6% at slow_cold).

## Known limitations

- The absolute eye at the slicer input is below the project's 40 mV row at every corner (14.2 to 16.6 mV in the
  table's CI run). The precursor range at fast_hot, the postcursor's peak window and the eye ratio rows bound the
  gain of the present composition. The slicer must resolve the eye that the table states.
- At ff with wcs passives, 3.6 V and 85 C, a crossed corner outside the three sign-off corners, the regulated rail
  settled at 0.938 V, slightly under 0.95 V, while ss with bcs passives at 3.0 V and -20 C gave 1.313 V
  (`make crossed-corners`, result in `doc/crossed_corners.txt`, present stages). The crossed corners span more
  than the rail window, so recentring the rail cannot hold both. At ss with bcs passives, 3.0 V and -20 C the
  precursor's range at 2.5 GHz is 1.89 dB, under the 2 dB that the three sign-off corners hold.
- The codes are set on pins. There is no adaptive search for codes a and b from slicer errors.
