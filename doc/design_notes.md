# Design notes

Each entry is a design failure met while building the first cut, with its cause and the fix that was made. The
figures come from the schematic, from `signoff sim signoff/rodlink_eq.toml BENCH --corner CORNER` runs of the bench
that each entry names, or from plain ngspice runs of the same cells where an entry says so.

## Unit cell junction areas a million times too large
The bias loop showed a phase margin of 3 degrees and a unity gain near 1 MHz at every corner. The unit cell gave
ad and as as 0.3u (0.3 square micrometres written as metres, about 1e6 times the real area), so the 110 units on
VREG put about 10 nF on the rail and its pole fell near 60 kHz. The areas are now W times 0.3 um (0.09p to 0.3p).
With them the loop gives 63 degrees at typical.

## Half-width unit off by 17% at slow_cold
The half-width unit was the full unit at half the width, so its NMOS was 0.3 um wide against 0.6 um. The
narrow-width shift of the threshold made its gm 3% low at typical and 17% low at slow_cold. The unit now has two
fingers of each device (m = 2), and a half unit is one finger of exactly the same device, so the replica sets both.

## Load model that stopped scaling
A load written as one unit with wscale = 110 drew 1.6 uA per unit equivalent instead of 7 uA, because the wrong
junction areas above grew with the width. The bias benches now load the rail with banks of separate units.

## Slow reference and mirror
With L = 2 um devices the reference and its mirror node (about 2.5 pF driven by 3.7 uA) needed tens of ns, and
VREG reached its 1% band only after 290 ns. The reference now uses L = 1 um and mirrors four times its core current
to the regulator. That cost about 3 points of gm tracking at the corners.

## Loop break inside a cell
ngspice's probe element reaches only top-level instances, so the loop could not be broken inside the regulator. The
loop bench injects a current across the rppd gate resistor of the pass device instead, which equals a series
voltage J R, with R taken from an identical rppd in the bench. The method was checked on a known test loop.

## Sequencer outputs 1 ns late
The co-simulated sequencer's outputs came 1 ns after the clock edge on top of the bridge delays. d_cosim has its
own delay parameter, which defaults to 1 ns. It is now set to 20 ps, like the bridges.

## Level shifter too weak at low logic supply
In plain ngspice runs of the level shifter alone, the first version (4 um pull-downs, 0.5/0.6 um PMOS) failed at ss, -20 C and 3.6 V with the logic supply at
0.9 V, because the gate drive was close to the sg13_hv threshold (about 0.61 V there). The pull-downs are now
8 um and the cross-coupled PMOS 0.4/1 um, which switch down to 0.85 V.

## Sequencer build that loaded the ngspice plug-in
Compiling the sequencer with `-m ivlng` failed, because the compiler loaded a plug-in that only works inside
ngspice. The .vvp is now built without it, and ngspice's ivlng.so loads the plug-in at run time.

## Unknown sequencer outputs in a plain Icarus run
A testbench that declared en as 0 in its declaration gave no falling edge at time 0, so the outputs stayed unknown
until the first clock. en must be driven from an initial block, which the reset test will need.

## Eye figure inflated by the next bit's edge
The first version of the full-swing measurement averaged the last 4 UI of each run, shifted by the sampling
offset, so the window reached into the edge of the next bit. The swing came out low and eye_frac high (3.5 times
the channel's at typical with ideal stages). The level is now sampled at the last bit of each run, at the
sampling phase of the eye. With the corrected figure the first stage targets gave eye_ratio 1.58 at typical and
1.16 at slow_cold with ideal stages, so the targets were searched again (precursor load 8 units, flat path 4 plus
code a, low-pass pole 1.6 GHz; postcursor low-pass gain 0.5 to 0.9 of the flat gain). The new targets give 1.75
or more at every corner with ideal stages.

## Link stimulus at twice the stated amplitude
The first link stimulus put 100 mV on each side, which is 400 mVppd differential at the transmitter instead of
200 mVppd, and it sat near the 450 mVppd input compression point of fast_hot. The plot of the channel eye showed
it. The amplitude is now 50 mV a side, and a unit test checks 200 mVppd.

## Link and wake benches too slow for CI
In plain ngspice runs of the signoff deck cut to 30 ns, the first whole-circuit transient took 69 s of CPU for 30 ns of wake and would have taken an hour a corner.
Three causes were found and fixed. The arrays had one instance a unit (about 1,100 PSP devices), and each code
group is now one instance with m, so a mismatch run draws one sample a group. ngspice reduces trtol to 1 when
XSPICE devices are present, and the benches set xtrtol to 7, its value for analog circuits. The channel stimulus
was a PWL source, which sets a breakpoint at every one of its points, and ngspice then took four or five steps
between points. It is now a B source with pwl(TIME, ...), which sets none. The PRBS-9 link bench now takes about
5 minutes at tt and the wake bench (three records, 2.1 us) about 8 minutes a corner.

## Power figures missing
The power bench first computed its figures with par() in .meas lines, which ngspice turns into hidden B sources
whose nodes the .save line did not keep, so every measure failed. The figures are now computed in the control
section from plain measures of the supply current and voltage.

## Precursor output pole under its budget
The fitted parasitic pole of the precursor output, loaded by the whole postcursor, is 2.3 GHz at tt and 1.9 GHz at
slow_cold, against a budget of 3 GHz at slow_cold. Part of the shortfall is the gate-drain capacitance of the
disabled code units, which feeds the input to the output and looks like extra phase lag to a one-pole fit. The
link rows are met with it at every corner, so the stages were not resized in the first cut.

## Rail load modelled with unit banks
The loop and unit_gm benches first loaded the rail with banks of 110 and 200 self-biased units, written before the
arrays existed. They now load it with the whole signal chain (input_bias, precursor, postcursor and the slicer
input) at minimum and maximum codes. The phase margin moved from 61.9 to 64.2 degrees at its worst corner
(fast_hot).

## Unit gm mismatch over the limit
With 20 mismatch samples the unit gm error spanned -9.8 to +16.6% at tt, against +-15%, with a sigma near 5% and a
rail that spreads by 14 mV (sigma) between samples. Once the block benches drove their controls through the level
shifter, the samples were drawn anew and gave -8.2 to +13.5%, inside the limit by chance rather than by design, and
the samples at the corner extremes give -18.4 to +25.2%. Each group of the unit_gm bench is biased from eight diode
units, as a stage input is, and the rail is loaded by the whole signal chain. Two attempts were run at tt with
`signoff sim signoff/rodlink_eq.toml unit_gm --corner tt` on copies of the project, and neither is adopted yet.

| Attempt | Change | Rail sigma | gm error sigma | Other effect |
| --- | --- | --- | --- | --- |
| 1 | replica of 16 units, amplifier pair and load at four times the area | 14.1 mV | unchanged | phase margin at tt fell to 56.8 degrees |
| 2 | reference devices at four times the area (L = 2 um) | 9.8 mV | 4.7% | nominal unit gm moved by -7% |

Neither attempt isolated the units' own mismatch. The share runs below did, and they showed that the reference
core, the amplifier load and the eight-unit replica weighed more than the units.

## Eye figure that rewarded too much peaking
The first eye figure divided the inner eye by the levels settled at the end of 16-bit runs. A stage with too much
peaking settles below its own inner eye, so the figure exceeded 1 and grew with the peaking: at a = 0, b = 15 the
link bench printed eye_frac 1.34 while the PRBS-9 output at tt had a 10.5 mV inner eye inside a 90 mV outer swing.
Full swing is now the highest minus the lowest sample at the sampling phase over the measured record, so
eye_frac never exceeds 1 and overshoot lowers it. The channel alone gives 0.50 for PRBS-9. Under this figure the
first-cut stages reach 0.649 at their best codes (`make datasheet-codes` on the first-cut tt responses), so the
stage targets were searched again (`doc/code_search.txt`).

## Stage output poles traded against gain
With the searched gains (0.1 per code unit of a, postcursor flat gain 1 or more), yp could not reach 4 GHz at any
width. The flat-path and code units always load yp with their drains, and a disabled unit adds 1.35 fF against
1.36 fF enabled (plain ngspice op and ac of one unit at VREG = 1.13 V). The second low-pass stage, the wire and the
postcursor input come on top. At 0.1 per code unit the node has about 1.5 mS, which would leave about 5 fF for
the postcursor. Each node's gain was therefore traded for its pole. The figures below are the node admittance at
2 GHz from plain ngspice runs of the chain on the schematic at tt, with slow_cold in parentheses.

| Node | Diodes | Gain | Pole |
| --- | --- | --- | --- |
| yp | 12.5 | 0.073 per code unit | 3.29 (2.95) GHz |
| yp | 14.5, used | 0.063 | 3.64 (3.26) GHz |
| yp | 16.5 | 0.056 | 3.97 GHz |
| outp | 7 half | 1.39 | 3.60 (3.15) GHz |
| outp | 8 half, used | 1.23 | 3.94 (3.45) GHz |
| outp | 9 half | 1.11 | 4.27 GHz |

Gain times pole stays within about 8% in each set. Widening every unit at the same current density moves
neither, because every conductance and capacitance on the node scales alike. With the chosen loads the absolute
PRBS-9 eye at tt on the schematic is 23.1 mV, under the 40 mV row (link_prbs9 at tt, `signoff sim`).

## Postcursor code units on the output
In the first cut the code b units and 17 fixed half units drove outp from the low-pass node. Their drains loaded
outp at every code, and an estimate for flat gain 1 put the outp pole near 2.4 GHz. The code units now drive the
low-pass node from yp on top of 13 fixed half units. The 104 fF MIM capacitor absorbs their drains, and 3 half
units carry the low-pass node to outp. c still rises 2.2 times over the code. postcursor_ac on the schematic gives
an outp pole of 3.99 GHz at tt and 3.49 GHz at slow_cold.

## One-pole fit of the postcursor
The one-pole fit that precursor_ac uses gave 2.2 to 2.9 GHz and a flat gain of 1.4 to 1.6 on the postcursor
response. The dc gains at b = 0 and 15 give a flat gain of 1.23, and the outp admittance gives about 4 GHz. The
form does not describe this stage well, so postcursor_ac prints the pole from the outp admittance at 2.5 GHz.

## Slow_cold eye just under its row
With the precursor low-pass node at 24 units on 14 diodes, link_prbs7 at slow_cold gave eye_ratio 1.495 on the
schematic. At 28 units on 16.5 diodes the low-pass gain is the same but the node is faster. This gave 1.513 at
slow_cold, 1.548 at tt and 1.623 at fast_hot, for 13 more units a half. Active power went from 5.27 to 5.57 mW.

## Wire loads inside the stage netlists
LVS of the first drawn precursor stopped because the cparasitic wire loads inside the stage netlists are elements
that cannot be drawn. They were removed from both stages, and the extraction now carries the wiring.

## PCell implants and small vias
KLayout's DRC of the first drawn array found 569 pSD.b errors, because each PMOS PCell draws its own pSD 0.15 um
from the next tile's. One pSD strip now covers each PMOS slot along the row. A 2 by 1 via stack at the MIM
capacitor's ground tie left pads under the minimum area (M2.d to M4.d), so it is now 2 by 2, and a spine that
ended at its first via broke M3.c1, so spines now start 0.1 um below the first track.

## Extracted stages far slower than the schematic
Magic extracts one device for every finger, even where the fingers of a group are exactly parallel, so the first
extracted precursor held 1,182 devices and link_prbs7 at tt took 10 min 41 s against 1 min 28 s on the schematic.
`make extracted` now merges exactly parallel fingers into devices with m and drops dummies whose four terminals
share one net (`scripts/layout/merge_parallel.py`), and the configurations simulate that netlist. The precursor
went from 1,560 devices to 100, and precursor_ac at tt from 3 min 25 s to 28 s.

## Array wiring that halves the stage bandwidth
The first extraction put about 50 fF of wiring on each signal net of the arrays (xp, yp, the low-pass nodes and
outp), against 3 to 8 fF of estimated wire load in the schematic. Most of it came from track length (three rows of
about 46 um) and gate poly over the substrate, and side-by-side tracks at minimum pitch added coupling between xp
and lpp. Metal3 tracks over the inverter pairs at 1.4 um pitch and Metal4 spines took the coupling out, but the
total stayed near 50 fF.

## Extraction that re-merged its own output
Once the configurations named the merged netlist as their extraction, `signoff extract` checked and copied that
file instead of writing Magic's netlist, so `make extracted` re-merged the last merged netlist ("100 devices merged
into 100") and a clean build stopped with "there is no file build/merged/precursor.spice". The key now reads a
variable, and `make extracted` clears it with `-D merged=` to get Magic's own netlist.

## Unit tiles and wiring capacitance
With one finger in each 1.6 um tile, every signal net of the precursor array carried 83 to 91 fF of wiring. Each
tile on a net brought a drain or gate column, a via stack and a poly run, and the tracks ran the full width of
each row. Each tile now holds a whole unit, two fingers sharing the output diffusion, with half-unit tiles only
for a group's odd half. The gates are joined in Metal1 instead of poly, signal tracks alternate Metal3 and Metal4
at a 0.7 um pitch, and tracks and spines stop at their outermost tile. The precursor nets fell to 47 to 54 fF and
the postcursor nets to 20 to 30 fF, and the fitted precursor pole at tt rose from 2.17 to 2.74 GHz on the
extraction. Doubling the tile pitch as a test added only about 14 fF to a precursor net, so most of what is left
scales with the number of tiles on the net. Five or seven rows, Metal5 spines and other track pitches were each
worse. The first unit-tile layout failed LVS with 322 layout devices against 50, because only the left source
column had a via to its track and every right-hand finger's source floated, so both outer columns now get a via.

## Unit gm mismatch split by part
Each share of the unit gm spread is found by a run with mismatch in one part alone. The kit switches mismatch per
instance with the parameter mm_ok of its device subcircuits (in the `*_mod_mismatch.lib` files), and `signoff sim
... --samples 20` only selects the mismatch corner sections and one seed for each sample. `make mismatch-shares`
(`scripts/mismatch_shares.py`) lets signoff write the 20 sample decks of unit_gm, then reruns each deck with
mm_ok=0 on every kit device outside the part, and with a copy of gm_unit that has mm_ok=0 for every unit outside
it. It runs outside CI. A device that is switched off draws no random number, so a share run does not get the
same samples as the run with mismatch everywhere, and each sigma from 20 samples is uncertain by about 16%.

The shares at fast_hot (`python3 scripts/mismatch_shares.py --corner fast_hot --samples 20`, schematic) are
below. The first two columns were taken with the 128-unit replica fed 7.5 times Iref. The regulator now has 64
units fed 3.75 times Iref (see Replica halved for power), and the last two columns are a rerun on the committed
cells with the code dummies in place. The reference core, the mirrors, the replica and every part together were
rerun; the amplifier pair, the amplifier load and the measured group were not. The figure is the worst unit gm of both groups, with 16 separate
units in each group and eight diode units for the bias.

| Mismatch in | Devices | Sigma, full-width group (%) | Sigma, half-width group (%) | Rerun, full width (%) | Rerun, half width (%) | Budget (%) |
| --- | --- | --- | --- | --- | --- | --- |
| Reference core | cgm_ref XM1 to XM4, XR1 | 0.36 | 0.36 | 0.36 | 0.36 | 0.5 |
| Mirrors | cgm_ref XM5, XR5, rail_regulator XM1, XM2 | 0.45 | 0.45 | 0.46 | 0.46 | 0.5 |
| Amplifier pair | rail_regulator XM5, XM6 | 0.30 | 0.30 | not rerun | not rerun | 0.5 |
| Amplifier load | rail_regulator XM7, XM8 | 0.46 | 0.46 | not rerun | not rerun | 0.5 |
| Replica | replica_row units | 0.52 (128 units) | 0.52 | 0.66 (64 units) | 0.66 | about 0.5 |
| Measured group | unit_gm xfull, xhalf, xbias | 1.22 | 2.10 | not rerun | not rerun | the rest |
| Every part | | 1.08 | 1.73 | 1.49 | 1.54 | 1.2 |

## Reference and mirrors over the mismatch budget
With the first cut's sizes, 20 samples at fast_hot put 4.1% of sigma on the reference core (3.9% from XM1 and
XM2, 2.5% from the PMOS mirror), 1.2% on the mirrors, 0.7% on the amplifier pair, 2.1% on the amplifier load and
2.1% on the eight-unit replica. A 1 mV offset forced on each device showed why XM1 weighed most. The sink XM5
copied the gate voltage of XM1, so XM1's offset moved iref once through the core and once more through the sink.

The core now runs at 32 times its current with K = 8 (XM1 160 um wide, XM2 1280 um), so its gate node's C over gm
stays put, and the PMOS mirror is 256 um wide. The sink is a copy of XM2 on a copy of XR1, which degenerates its
own offset, and XM1's offset reaches iref only through the core. XR1 is set so that the tt unit gm stays at
149.9 uS. The replica was then 128 units in eight rows of sixteen, fed 7.5 times Iref. It was later halved to
64 units fed 3.75 times Iref for power (see Replica halved for power).

| Attempt | Change | Core (%) | Mirrors (%) | Wake at slow_cold |
| --- | --- | --- | --- | --- |
| First cut | | 4.12 | 1.17 | reference 53.7 ns, rail 78.2 ns |
| 1 | core 32 times with K = 8, sink equal to XM1 | 0.78 | 0.57 | not run on the whole chip |
| 2 | source resistors under XM1, XM5, XM3 and XM4 | 0.45 | 0.49 | reference 185 ns, rail 140 ns |
| 3 | sink as a copy of XM2 on a copy of XR1, PMOS mirror doubled | 0.36 | 0.46 | reference 80 ns, rail at the 600 ns record length |
| 4 | as 3, with XM12 pulling the regulator's mirror gate down at start-up | 0.36 | 0.45 | reference 65 ns, rail 113 ns |

Attempt 2 was dropped, because the degeneration raised the core's loop gain near its operating point, so iref
crept to its final value and the start-up overshot to twice that value.

## Replica late for the charge phase
The 128-unit replica needs a 960 um mirror, so the regulator's mirror gate carries about 1,160 um2 of gate area,
which is held at vdd33 while en is low. At slow_cold it took about 30 ns after the reference started to slew
down, so the replica rose only at the end of the charge phase. The charger stops at the replica voltage, so it
could not lift VREG, and the first wake record never settled (t_rail_settle_ns at the 600 ns record length). XM12
in cgm_ref now pulls that gate down while the start-up node is high, and the replica is up about 40 ns after en.
VREG still sags for about 40 ns after the loop is released and settles at 113 ns at slow_cold, against 78 ns in
the first cut (wake bench, schematic). Every wake row is met, but the architecture's 100 ns rail budget is not.

## Error amplifier offset
The first cut's amplifier load (2 um by 1 um NMOS at gm/Id near 8 S/A) put 2.0% of sigma on the unit gm, because
1 mV of rail offset moves the unit gm by about 0.33%. The load is now 4 um by 4 um and strongly inverted, the pair
is 30 um by 2 um on three times the tail current, and the Miller capacitor is 18 um by 18 um, which holds the
unity gain at 20 MHz at tt.

| Attempt | Pair | Load | Tail | Miller | Pair (%) | Load (%) | Phase margin, worst (deg) | Rail wake, slow_cold (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| First cut | 10 um by 1 um | 2 um by 1 um | 1 | 12 um | 0.70 | 2.05 | 64.2 | 78.2 |
| 1 | 40 um by 1 um | 4 um by 4 um | 2 | 19 um | 0.37 | 0.30 | 60.3 | 137 |
| 2 | 20 um by 2 um | 4 um by 4 um | 2 | 15 um | 0.35 | 0.55 | 58.9 | 114 |
| 3 | 20 um by 2 um | 6 um by 6 um | 2 | 15 um | | | 53.1 | |
| 4 | 30 um by 2 um | 4 um by 4 um | 3 | 18 um | 0.30 | 0.46 | 60.8 | 113 |

A second stage at the load's 4 um length (tried in attempt 1) cut the phase margin to 42.6 degrees at fast_hot,
so XM9 stays at 1 um.

## Units' own mismatch over the budget
The measured group is the largest share, 1.22% (full width) and 2.10% (half width) in one draw, and 1.44% and
1.27% in another, while the other shares leave about 0.7% for it. A half unit is one finger (0.3 um by 0.13 um
NMOS), so the half-width group rests on 16 single fingers. The sigma of the unit gm figure is 1.5 to 1.7% at every
corner (20 samples, schematic), so the 1.2% budget is missed while every unit gm row is met. To reach about 0.7%
the unit needs about 5.4 times its gate area. At the same W/L and current that is 5.4 times the gate capacitance
at the same gm, which would pull the stage output poles from about 4 GHz toward 1 GHz. At the same L it is 5.4
times the current, which would put the active power about 16 mW over the limit (both estimated, not simulated).
The units are unchanged.

## Stage budgets redone for the array wiring
On the first extraction of the retargeted stages, the precursor output pole fell from 3.88 to 2.74 GHz at tt,
precursor_range at slow_cold fell to 1.41 dB, the postcursor peaks fell to 1.19 to 1.50 GHz at tt, and the PRBS-9
eye_ratio was 1.26 (`signoff sim` of precursor_ac, postcursor_ac and link_prbs9 on the extracted arrays). Most of
the wiring grows with the number of tiles on a net, and yp carries the wiring of both arrays. Each node's gain
was therefore traded for its pole again. More load diodes went on yp (20.5), outp (12 half units) and the
precursor low-pass node (19). The precursor low-pass drive went from 28 to 24 units and its second stage from 8
to 7.5, so the range holds at every corner, and the flat base went from 2.5 to 1.5, so the best code stays inside
the range. The postcursor low-pass base went from 13 to 10 half units, which lightens yp, and its MIM capacitor
from 8.33 to 6.6 um square, which restores the peak window beside the wiring. Every stage row now passes at all
three corners on the extraction. Codes a = 6.5 to 7.5 are no longer useful, because the precursor's dc gain
crosses zero near a = 7.

## Slow_cold PRBS-7 eye with the tt codes
link_prbs7 at slow_cold gives eye_ratio 1.49 against 1.5 on the extracted arrays. The tt codes sit on a steep
ridge of the code table, where one step of code a moves eye_frac by 0.05 to 0.08, and the slower slow_cold
response wants more b than the tt codes give. Three attempts were recorded with `signoff sim
signoff/rodlink_eq.toml link_prbs7 --corner slow_cold --samples 0` at the tt best codes of each design.

| Attempt | Change | tt codes | slow_cold eye_frac | slow_cold eye_ratio | Other effect |
| --- | --- | --- | --- | --- | --- |
| 1 | precursor rebudget, outp diodes 8 to 12 half units, MIM 6.6 um | a = 5, b = 1 | 0.752 | 1.452 | tt PRBS-9 eye_ratio 1.526 |
| 2 | postcursor low-pass base 13 to 10 half units (kept) | a = 5, b = 2 | 0.771 | 1.490 | tt PRBS-9 eye_ratio 1.578 |
| 3 | low-pass base 10 to 8 half units | a = 5.5, b = 5 | 0.776 | 1.498 | fast_hot about 1.34 by the response search, tt 0.826, so not kept |

The search over measured stage responses reads 0.05 to 0.11 higher in eye_frac than the transistor link, so a
design picked from that search alone is not reliable. These runs used the first-cut reference and regulator. With
the enlarged reference, the amplifier and the 64-unit replica merged, the same stages and codes give eye_ratio
1.591 at slow_cold in `signoff run` of `.ci/run` on a fresh clone, so the row is met there.

## Absolute eye after the rebudget
The eye at the slicer input is 7.8 mV at tt for 200 mVppd at the transmitter, against the project's 40 mV row
(link_prbs9 on the extracted arrays). Gain times pole on each node is nearly fixed, and the array wiring lowered
it. Holding eye_frac and eye_ratio took gain from every node, as the runs below show (`signoff sim
signoff/rodlink_eq.toml link_prbs9 --corner tt --samples 0`, each at the best codes of its design). Reaching
40 mV needs about five times the chain gain at the same poles, which this unit, its bias and the drawn wiring
cannot give without another gain stage.

| Change | Codes | Eye | eye_frac | eye_ratio |
| --- | --- | --- | --- | --- |
| First extraction of the retargeted stages | a = 6.5, b = 7 | 17.4 mV | 0.631 | 1.262 |
| Second low-pass stage 8 to 6.5 units, MIM 6.0 um | a = 5, b = 6 | 13.6 mV | 0.723 | 1.447 |
| yp diodes 17.5, low-pass diodes 19, outp diodes 10 half units | a = 4, b = 4 | 9.24 mV | 0.742 | 1.484 |
| Low-pass drive 24, second stage 7.5, flat base 1.5 | a = 5.5, b = 2 | 7.55 mV | 0.731 | 1.462 |
| yp diodes 20.5, outp 12 half units, MIM 6.6 um | a = 5, b = 1 | 7.50 mV | 0.763 | 1.526 |
| Postcursor low-pass base 10 half units (kept) | a = 5, b = 2 | 7.84 mV | 0.788 | 1.578 |

## Replica halved for power
With the rebudgeted stages and the 128-unit replica, the power bench at tt gave 9.48 mW against the 9 mW limit.
The replica now has 64 units on a mirror of 3.75 times Iref, which saves about 0.43 mA, and the power bench gave
8.05 mW with the lowest loop phase margin at 67.3 degrees (fast_hot). The replica's share of the unit gm sigma
grows from about 0.52% to about 0.74% by the area rule.

## Rail under its window at ff with slow passives
Each block's shortest bench was run once at six crossed corners outside CI (`make crossed-corners`, printed in
`doc/crossed_corners.txt`, extracted arrays). On the diode-loaded stages the unit gm stayed within -7.1 to +9.3%,
the stage rows and the Nyquist tracking held at every crossing (within -0.24 to +0.11 dB), and sf and fs moved the
unit gm by only +1.3 and -0.3%. The run was repeated with the resistor-loaded stages: the unit gm and the rail are
the same, the Nyquist tracking stays within -0.81 to +0.53 dB, the postcursor rows hold (peaks 1.34 to 2.38 GHz),
and the precursor range misses at one crossing (below). At ff with wcs passives, 3.6 V and 85 C the rail settles at 0.938 V, under the 0.95 V of rail_low and
wake_rail_final. The wcs resistor lowers the reference current, and the fast devices draw it at a lower rail. The
case is listed in `signoff/pending`.

The rail window cannot be recentred to hold both crossings. At ss with bcs passives, 3.0 V and -20 C the same run
gives 1.313 V, so the crossed corners already span 375 mV of a 370 mV window. The loop bench was rerun at both
crossings on copies with the regulator's reference mirror (XM2) changed, outside CI:

| Mirror ratio | ff, wcs, 3.6 V, 85 C | ss, bcs, 3.0 V, -20 C | Span |
| --- | --- | --- | --- |
| 3.5 (m = 56) | 0.925 V | 1.303 V | 377 mV |
| 3.75 (m = 60, as built) | 0.938 V | 1.313 V | 375 mV |
| 4.0 (m = 64) | 0.950 V (0.9497) | 1.323 V | 373 mV |

Every ratio misses one end, so the case stays listed as out of reach by recentring. Narrowing the span would need
a unit whose threshold sum moves less, which is an architecture change.

### Precursor range at ss with bcs passives
With the resistor-loaded stages the precursor's |H(2.5 GHz)| range is 1.889 dB at ss with bcs passives, 3.0 V and
-20 C, under the 2 dB of precursor_range; the other crossings give 2.109 (ff, bcs, 3.0 V, -20 C) to 2.839 dB, and
the sign-off corners 2.047 dB at fast_hot. The range is bounded by the low-pass pole (resistor-loaded stages on the
extracted arrays, below), and bcs passives raise that pole twice: the 20 fF MIM is smaller, and the loop sets a
higher unit gm against the lower rppd (+9.3% in the same run). A larger MIM would hold it, at the cost of eye at tt that the extracted
sizing table records for every femtofarad. The case is listed in `signoff/pending`; no attempt was made.

The diode-loaded stages read 3.16 to 3.86 dB at the same crossings (their run of `make crossed-corners`, in the
history of `doc/crossed_corners.txt`).

## Sequencer power grid wider than its core
At 25% core utilisation the OpenROAD flow stopped in its power grid step with PDN-0185, because the kit's
TopMetal2 straps (13.6 um offset and 40 um of strap width) did not fit in the 52.9 um core. The sequencer's
floorplan now uses 20% utilisation, which gives a core wide enough for the straps. It routes with no violation
after four router iterations.

## Lane model too slow in Icarus
The first lane model computed each code's bilinear coefficients inside the step and called one task per stage. At
24 us of CPU a 6.25 ps step, the 256 code pairs over the PRBS-9 record (about 5 million steps) would have taken
two minutes for the eye alone. Icarus starts a thread for every task call. The coefficients are now worked out
once when a code is loaded, and each stage steps in a function, which brought the step to about 10 us. The eye run
of the model bench takes about 2.5 minutes at each corner.

## Parameter loader stopped on a string case
A `case` statement on a `string` variable compiled in Icarus but stopped at run time with an operand width error.
The model's parameter loader compares the keyword with if and else instead.

## Stage fits with one zero
The simulated precursor has a notch near 5 GHz at code a = 0 and rises again above it, and both stages keep a
feed-through of about a quarter of their low-frequency gain at 20 GHz. A numerator of first order cannot follow
either. The model's numerator is of second order over the dominant and the parasitic pole, and the fits of the
tt model bench run follow every code within 0.12 dB and 0.6 degrees from 10 MHz to 10 GHz.

## Postcursor fault not seen by the model's eye_frac
With the postcursor's low-pass path wired to the other half (tests/faults/postcursor_lowpass_other_half.patch,
run by the model bench at tt on a patched copy), the model's best eye_frac is 0.581 at a = 5, b = 15. That is above
the 0.40 of model_eye, because the channel alone already gives 0.50. The eye ratio falls to 1.163 against 1.5, so
the model's fault entry names model_eye_gain, the row that the slip fails. The design is unchanged.

## Settling figure against a reference that never starts
A reference without its start-up holds a constant leakage current, which a settling figure measured against its own
final value would pass. `make startup-removed` applies a deliberate fault to copies of the project, which puts the
drains of the start-up devices XM8 and XM12 on nodes of their own, and runs `signoff sim signoff/rodlink_eq.toml
wake --corner CORNER --samples 0` at tt, slow_cold and fast_hot on the extracted arrays. The reference current
stays at the sink's leakage in all three records (10 pA at tt, 23 fA at slow_cold and 2.2 nA at fast_hot). Without
the fault the same bench at tt settles to 115 uA in 59.3 ns. When en rises the leakage moves by only 1 to 2% of its
final value, short of the 20 bands that a settling figure needs, so t_ref_settle_ns is the 600 ns record length and
reference_startup fails at every corner. With that condition taken out of the measurement, the same records give
about 40 ns at tt and slow_cold, which passes, and only the drift limit (0.10 to 0.11% against 0.1%) catches
fast_hot.

| Corner | t_ref_settle_ns | t_rail_settle_ns | t_cm_settle_ns | t_ready_ns | rail_final_v | reference_startup |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 600.07 | 600.07 | 600.07 | 180.05 | -0.0021 to 0.0078 | missed |
| slow_cold | 600.07 | 599.99 | 600.07 | 180.11 | -0.0021 to -0.0016 | missed |
| fast_hot | 600.07 | 600.07 | 600.07 | 180.02 | 0.018 to 0.043 | missed |

The rail stays under 0.06 V, so wake_rail, wake_output_cm, wake_rail_final and wake_ready_after_settle fail too.
ready still rises 180 ns after en, because the wake is counted (DR6 of the design review).

## Model bench on the critical path of CI
The first CI run with the lane model took 32 minutes 48 seconds, over the 30 minutes that CI aims at. Its fault
step ran the model bench at every corner on the postcursor fault, two corners at a time, and each run took about
eight minutes: a 3.5-minute wake record, two minutes of fits that wandered along a valley where the flat faulty
response leaves the poles free, and a 2.75-minute eye run in one Icarus process. The fits now stop after a fixed
count of 2,400 search steps, run while the wake record is still simulating, and the eye run is split by code a over
four Icarus runs. The tt model bench then took 3 minutes 45 seconds with the same figures. The lead replayed before
each code pair was then cut from 64 to 16 bits and the impulse records from 2^15 to 2^14 steps, which moved the tt
eye_frac from 0.8101 to 0.8107 and the peaking error from 0.0026 to 0.0023 dB.

The second CI run stopped in its fault step, because the two postcursor faults redrew the arrays at the same time
and the kit's PCell library writes and removes a file of a fixed name in the temporary folder. Each layout build now
has a temporary folder of its own under build/. The benches are also listed longest first in
`signoff/rodlink_eq.toml`.

The third CI run passed but took 30 minutes 9 seconds, with 175 minutes of CPU for the same work that had taken
135 minutes the run before, and the fault step waited on the third corner of the model fault. The model bench's
wake record now runs at reltol 1e-3, which took it from 188 to 105 s in a plain ngspice run at tt and moved the
wake-up time from 66.2 to 66.8 ns; at fast_hot the model bench printed 63.66 ns against 63.67 ns before. The wake
rows stay with the wake bench at the configuration's tolerance.

## Resistor-loaded stages held back by the precursor output
The stages were redrawn with rppd loads to a common-mode node held by four diode units and MIM decoupling, a MIM
capacitor on each low-pass node, and the flat paths scaled up. The array script drew them with zero DRC errors and
an LVS match, and the extraction of the first composition gave about 40 fF of wiring on yp in the precursor array
and 30 fF in the postcursor array, 43 fF on xp, 32 fF on the precursor low-pass node and 20 fF on outp. The cells
were then sized on their schematics with those wire loads added as cparasitic elements, and each design was judged
by the code-pair search over its measured stage responses (`signoff sim signoff/rodlink_eq.toml precursor_ac` and
`postcursor_ac --schematic --samples 0`, then the search of `scripts/rodlink/codes.py` with the input network
included and the eye in mV for 200 mVppd at the transmitter). The corner columns hold the tt codes on PRBS-7. The last two rows ran on the drawn and extracted arrays of that
composition (`make layout extracted`, then the same benches without `--schematic`), with 34 fF of wiring on yp in
the precursor array and 41 fF in the postcursor array. On the landed stages the same search reads 1.527 at
slow_cold where the transistor link gives 1.578, so it is a little pessimistic there.

| Design | tt eye_frac | tt eye | slow_cold eye_ratio | fast_hot eye_ratio | Note |
| --- | --- | --- | --- | --- | --- |
| Flat 4.5 + code a in 1.5-unit steps, low-pass 8 and 12.5 units, yp load 2 um x 2 um | 0.672 | 30.9 mV | not run | not run | yp carried 223 fF, pole 1.8 GHz |
| Flat 13 + code a in 2-unit steps, low-pass 12 and 24 units, postcursor flat 12 | 0.852 | 26.3 mV | not run | not run | |
| As above with postcursor flat 20 | 0.803 | 35.6 mV | not run | not run | |
| Flat 16, low-pass 17 and 14, postcursor flat 20 | 0.764 | 39.0 mV | 1.23 | 1.42 | yp pole 2.7 GHz, outp 3.2 GHz at tt |
| Flat 20, low-pass 17 and 17 | 0.753 | 42.7 mV | not run | not run | |
| Flat 16 with yp and outp loads lowered for the poles | 0.795 | 26.2 mV | 1.37 | 1.55 | fast_hot peak at 2.67 GHz |
| Loads of the same conductance as the landed diode loads | 0.847 | 7.4 mV | 1.54 | 1.77 | best b at the end of its range |
| As above, yp and outp loads 1.25 times | 0.834 | 10.0 mV | 1.40 | 1.53 | |
| As above with every unit count doubled, poles held | 0.831 | 17.8 mV | 1.40 | 1.69 | |
| Doubled, yp load lowered, drawn and extracted, low-pass MIM 10.3 um | 0.863 | 12.9 mV | 1.54 | 1.61 | fast_hot peak at 2.67 GHz, over the 2.5 GHz row |
| As above, low-pass MIM 11.3 um | 0.851 | 13.1 mV | 1.49 | 1.58 | fast_hot peak still at 2.52 GHz |

The gain times pole of yp is the limit. At the datasheet code it carries about 210 fF (70 fF of array wiring, the
postcursor input of about 30 units with its Miller capacitance, and the drains of every code unit, enabled or not),
so 16 to 20 flat units give about 2 GHz. Every design with the yp pole under about 3 GHz at tt lost eye_ratio at
slow_cold with the tt codes, even where its own best codes at slow_cold did better, because the code table is a
narrow ridge. The 9 mW power limit leaves room for about 30 more units. The stages therefore stay diode-loaded as
landed, the absolute eye rows stay open, and the resistor-loaded composition is not committed. A lighter unit
(less drain and gate per unit of gm) or less wiring on yp is the next step.

## Datasheet codes stale on the landed stages
The code-pair search over the extracted tt stage responses (`make datasheet-codes`, doc/datasheet_codes.txt) gives
a = 5, b = 1 at eye_frac 0.830, against 0.79 for the committed a = 5, b = 2, which were found before the stage ac
decks took the other stage's held code from the shared include. `make test` now runs the same search on the tt
responses of its own sign-off run and fails unless the committed codes come within 0.01 of its best.

## Rail load that followed the codes
With resistor loads in place of diode loads, the chain's current from VREG follows the codes, and the rail pole
follows the current. On the draft resistor-loaded stages the loop bench (schematic) drew 0.720 mA at minimum codes
against 1.127 mA at maximum codes at tt, and the phase margin at minimum codes fell to 59.2 degrees at tt, 61.7 at
slow_cold and 56.7 at fast_hot, 3 to 4 degrees from the 55-degree row (68.0, 70.3 and 65.7 at maximum codes).
`cells/code_dummies.sp` now holds a diode-connected dummy beside every code group of both stages, of the same
wscale and enabled exactly while that group is disabled, on a node of its own. The load is then the same at both
code extremes to within 0.01%, and it costs nothing at the maximum codes of the power row. On the landed
diode-loaded stages the loop bench on the extracted arrays gives 69.4 degrees or more at both code extremes and
every corner, and the power bench 8.05 mW at maximum codes.

| Corner | Pass device current, both extremes | Phase margin, maximum and minimum codes | Unity gain | Rail |
| --- | --- | --- | --- | --- |
| tt | 1.127 mA | 67.9 and 67.7 degrees | 19.6 MHz | 1.134 V |
| slow_cold | 0.863 mA | 70.3 and 69.9 degrees | 16.5 MHz | 1.273 V |
| fast_hot | 1.512 mA | 65.6 and 65.4 degrees | 22.5 MHz | 0.988 V |

A unit test checks that every code group has a dummy of its name, code and wscale, so a resized stage must resize
its dummies too.

## Idle dummies that stopped the operating point
The first dummies were bare diode-connected units. While a dummy is disabled, its node floats between off switches,
and at slow_cold with every code at maximum (every dummy idle) gmin and source stepping both failed, so ngspice took
a transient operating point and the loop bench ran for over 4 minutes instead of 20 s. Each idle dummy's node is now held
at vss by an NMOS switch gated by the code, and the same operating point converges by dynamic gmin stepping.

## Output offset over its budget
On the draft resistor-loaded stages (schematic, datasheet codes, 20 mismatch samples a corner) the offset bench gave
a sigma of 11.6 mV at tt, 10.8 mV at slow_cold and 12.3 mV at fast_hot, with worst samples of -23.5, -22.1 and
-24.4 mV. On the landed diode-loaded stages with the arrays extracted, `signoff run signoff/rodlink_eq.toml` gave
worst samples within -7.9 to +17.1 mV over the three corners, inside the +-20 mV row, and a sigma of 6.4 to
7.0 mV against the 6 mV chain budget. The output nodes carry 6 driving units a half, so outp alone contributes
about 0.8 sigma_u. Three attempts on the postcursor's output node were run with the offset bench on the schematic
at fast_hot, the worst corner (`signoff sim signoff/rodlink_eq.toml offset --corner fast_hot --schematic`, 20
samples). The flat units, the output diodes and the low-pass second stage were scaled together, so the output
node's gain stays the same.

| Attempt | Output node, units a half (flat, diodes, low-pass) | Sigma | Worst sample | Cost |
| --- | --- | --- | --- | --- |
| Landed | 6, 6, 1.5 | 7.27 mV | +18.9 mV | |
| 1.5 times | 9, 9, 2.5 | 6.09 mV | +15.3 mV | |
| 2 times | 12, 12, 3 | 5.43 mV | +13.3 mV | power 8.66 mW at tt against 8.05 mW (power bench, schematic), and 12 more gates on yp and yn |

The 2 times design meets the budget, but it loads the precursor output with six more flat units a half, where
the eye_ratio rows hold only 0.06 to 0.08 above their 1.5 limit, and it leaves 0.34 mW under the power limit. It
was not taken into the extracted arrays, so the sigma row stays listed in `signoff/pending`.

## Offset figure from a stuck output
The offset bench first printed its figure whenever the rail ran, so a chain whose outputs both sat at a rail
would have given a small offset and met the row. It now prints the figure only while the output common mode lies
between a quarter and three quarters of the rail. With both outputs tied to vss through 1 ohm in a copy of the
deck, `signoff sim signoff/rodlink_eq.toml offset --corner tt --samples 0` printed no figure and exited 1, and the
unchanged deck at slow_cold gave the same 20 samples as before (-7.9 to +12.7 mV, sigma 6.38 mV).

## Resistor-loaded output nodes
yp, yn, outp and outn are now loaded by rppd resistors to a common-mode node of their own stage, and the low-pass
nodes keep diode loads with MIM capacitors. Each common-mode node is held by 12 diode-connected units and about
0.5 pF of MIM. The composition below was first sized on the schematic with the array wiring added as cparasitic
elements in a copy of the cells that is not committed, and judged by the stage benches at tt, slow_cold and
fast_hot and the worst-corner code-pair search over their responses (`make datasheet-codes`). Its two low-pass
MIM capacitors and the postcursor's base were then set on the drawn arrays (below, on the extracted arrays).

| Node | Driven by, each half | Load | Notes |
| --- | --- | --- | --- |
| precursor low-pass node | 32 units from xp | 16 diode units, 20 fF MIM | gain about 1.75 |
| yp, yn | 9.5 flat units plus code a (0 to 7.5), 10.5 low-pass units | 160 ohm rppd, 4 um wide | 18.4 flat units of low-pass gain against 17 at a = 7.5 |
| postcursor low-pass node | 3 units plus code b (0 to 7.5) from yp | 5 diode units, 150 fF MIM | |
| outp, outn | 14 flat units, 4 low-pass units | 550 ohm rppd, 2 um wide | |
| common-mode nodes | | 12 diode units, 0.5 pF MIM each | |

### Unit and wiring figures
The unit was measured on the chip rail at its trip point (16 units in parallel, ac at 1 GHz, schematic). The
drain figures are given twice: with the schematic's junction areas, and with the areas of the drawn unit tile, in
which both fingers share the output diffusion (0.057 and 0.095 um2 of drain against 0.09 and 0.15 um2 a finger).

| Figure, a unit | tt | slow_cold |
| --- | --- | --- |
| Rail | 1.134 V | 1.273 V |
| gm | 148.4 uS | 137.8 uS |
| Output conductance | 6.6 uS | 5.4 uS |
| Diode-connected unit, conductance | 156.4 uS | 144.3 uS |
| Gate, output at ac ground | 2.18 fF | 2.16 fF |
| Gate to drain | 0.49 fF | 0.56 fF |
| Drain, schematic areas | 1.93 fF | 1.85 fF |
| Drain, drawn tile areas | 1.74 fF | 1.65 fF |
| Disabled unit, gate and drain (tile areas) | 1.65 and 1.15 fF | 1.62 and 1.15 fF |

The landed extraction (`build/merged/*.spice`) carries 47.8 fF on xp, 51.7 fF on yp and 53.5 fF on the low-pass
node of the precursor array, and 27.1 fF on yp, 26.4 fF on the low-pass node and 21.2 fF on outp of the postcursor
array. Each drawn tile holds one whole unit, or one half unit, so these are 1.33 to 1.51 fF for every tile on the net,
and 1.05 fF on the precursor's low-pass node. The sizing copy used 1.4 fF a tile (1.05 fF on the precursor's
low-pass node) and 2 fF for every resistor or MIM end on a net.

### Node table
The table is computed from the unit figures above (tile junction areas) at the datasheet codes a = 2.5 and b = 1.
Each node's capacitance holds the drains, gates and Miller capacitance of its units, its MIM capacitor and its
wiring. The offset column is the node's share of the output offset sigma for sigma_u = 8 mV a unit, taking the
node's own units (drivers and diodes) and its dc gain to the output. Both halves together give 4.4 mV at tt and
4.5 mV at slow_cold.

| Node | Corner | Driving gm | Load | Capacitance (wiring) | Pole | Gain | Offset share |
| --- | --- | --- | --- | --- | --- | --- | --- |
| precursor low-pass node | tt | 4.75 mS | 2.72 mS | 205 fF (84 fF) | 2.11 GHz | 1.75 | 0.60 mV |
| | slow_cold | 4.41 mS | 2.49 mS | 210 fF (92 fF) | 1.89 GHz | 1.78 | 0.63 mV |
| yp | tt | 3.34 mS | 6.40 mS | 191 fF (90 fF) | 5.34 GHz | 0.28 flat, 0.15 dc | 0.72 mV |
| | slow_cold | 3.10 mS | 5.88 mS | 198 fF (99 fF) | 4.73 GHz | 0.28 flat, 0.16 dc | 0.74 mV |
| postcursor low-pass node | tt | 0.67 mS | 0.81 mS | 190 fF (32 fF) | 0.68 GHz | 0.82 | 1.38 mV |
| | slow_cold | 0.62 mS | 0.75 mS | 205 fF (35 fF) | 0.58 GHz | 0.83 | 1.42 mV |
| outp | tt | 2.67 mS | 1.94 mS | 72 fF (28 fF) | 4.29 GHz | 1.07 flat, 0.82 dc | 2.60 mV |
| | slow_cold | 2.48 mS | 1.77 mS | 73 fF (31 fF) | 3.86 GHz | 1.09 flat, 0.83 dc | 2.64 mV |

The node model reads the stage responses within about 5% up to 2.5 GHz, but it reads them low above that, so its
poles are lower bounds. The eye was judged on the transistor responses only.

### Estimating the extraction on the schematic
The same search on the landed cells gives a worst-corner eye_frac of 0.673 on the schematic with the estimated
wiring, 0.719 with the drawn tile's junction areas in the sizing copy of gm_unit as well, and 0.793 on the
extracted arrays. The PRBS-7 link at slow_cold gives eye_ratio 1.400 on the second basis and 1.578 on the
extracted arrays. The schematic estimate is therefore pessimistic, and a design was taken as good when it did at
least as well as the landed cells on the same basis. The designs below marked "tile areas" used the second basis.

### Sized designs
Every figure comes from `signoff sim` of precursor_ac and postcursor_ac at the three corners on the sizing copy
(`--schematic --samples 0`), then `python3 scripts/datasheet_codes.py` on that run. The eye_frac is the best
worst-corner figure on PRBS-9, the eye is the lowest over the corners at those codes, the range is the lowest
precursor |H(2.5 GHz)| range, the peaks are the lowest at slow_cold and the highest at fast_hot, and the dc gain is
the lowest precursor dc gain over code a and the corners.

| Design | Codes | eye_frac | slow_cold eye_ratio | Eye | Precursor range | Postcursor peaks | Precursor dc gain |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Budgeted start: low-pass 26 on 17.5 with 60 fF, second stage 18.5, flat 13, 200 ohm; postcursor base 1 on 5 with 130 fF, second stage 5, 690 ohm | a = 1.5, b = 6 | 0.540 | 1.08 | 27.6 mV | 2.39 dB | 1.06 to 1.89 GHz | +0.091 |
| Precursor MIM 6 fF, postcursor MIM 100 fF | a = 2.5, b = 7 | 0.616 | 1.23 | 28.2 mV | 1.82 dB | 1.12 to 2.12 GHz | +0.091 |
| Second stage 16, flat 10, 160 ohm and 550 ohm | a = 3.5, b = 8 | 0.697 | 1.39 | 17.3 mV | 1.66 dB | 1.19 to 2.38 GHz | +0.070 |
| Second stage 14, no precursor MIM | a = 2, b = 10 | 0.723 | 1.45 | 13.6 mV | 2.36 dB | 1.19 to 2.38 GHz | +0.011 |
| Postcursor base 4, 110 fF, second stage 4 | a = 3, b = 2 | 0.703 | 1.41 | 13.4 mV | 2.36 dB | 1.26 to 2.38 GHz | +0.011 |
| Postcursor base 5 on 4.5 with 65 fF, second stage 3.5 | a = 2, b = 4 | 0.744 | 1.49 | 14.5 mV | 2.36 dB | 1.50 to 2.67 GHz | +0.011 |
| As above with 100 fF | a = 3, b = 1 | 0.695 | 1.39 | 13.5 mV | 2.36 dB | 1.34 to 2.38 GHz | +0.011 |
| As above with base 3.5 | a = 2.5, b = 0 | 0.704 | 1.41 | 14.6 mV | 2.36 dB | 1.19 to 2.38 GHz | +0.011 |
| 100 fF, 130 ohm and 450 ohm | a = 2, b = 3 | 0.731 | 1.46 | 10.3 mV | 2.37 dB | 1.50 to 2.67 GHz | +0.009 |
| Second stage 8, flat 2.5, 210 ohm | a = 4.5, b = 4 | 0.716 | 1.43 | 11.2 mV | 1.93 dB | 1.26 to 2.38 GHz | +0.008 |
| Base 5 on 4.5 with 80 fF | a = 2, b = 6 | 0.725 | 1.45 | 13.7 mV | 2.36 dB | 1.41 to 2.52 GHz | +0.011 |
| Landed postcursor behind the resistor-loaded precursor | a = 2.5, b = 6 | 0.725 | 1.45 | 10.4 mV | 2.36 dB | 1.19 to 2.12 GHz | +0.011 |
| Landed cells | a = 4.5, b = 7 | 0.673 | 1.35 | 8.1 mV | 2.67 dB | 1.19 to 2.12 GHz | -0.031 |
| Landed cells, tile areas | a = 5, b = 6 | 0.719 | 1.44 | 6.7 mV | 2.67 dB | 1.26 to 2.24 GHz | -0.031 |
| Landed cells, extracted arrays | a = 5, b = 4 | 0.793 | 1.60 | 7.0 mV | 3.01 dB | 1.41 to 2.38 GHz | -0.031 |
| Base 4 on 5 with 110 fF, tile areas | a = 3, b = 3 | 0.760 | 1.52 | 13.3 mV | 1.79 dB | 1.34 to 2.52 GHz | +0.011 |
| Precursor MIM 30 fF, postcursor 130 fF, tile areas | a = 3, b = 0 | 0.688 | 1.38 | 13.8 mV | 2.43 dB | 1.26 to 2.38 GHz | +0.011 |
| Precursor MIM 30 fF, postcursor 110 fF, tile areas | a = 2, b = 7 | 0.706 | 1.41 | 13.9 mV | 2.43 dB | 1.34 to 2.52 GHz | +0.011 |
| Low-pass 32 on 16 with 10 fF, second stage 10.5, tile areas | a = 2.5, b = 5 | 0.737 | 1.47 | 12.8 mV | 2.36 dB | 1.34 to 2.52 GHz | +0.003 |
| As above, second stage 11, postcursor 125 fF | a = 2.5, b = 0 | 0.722 | 1.44 | 15.7 mV | 2.00 dB | 1.34 to 2.38 GHz | +0.023 |
| Second stage 10.5, flat 9.5, postcursor 125 fF (committed) | a = 2.5, b = 0 | 0.727 | 1.46 | 14.9 mV | 2.12 dB | 1.34 to 2.38 GHz | +0.015 |

Three things set the composition. The precursor range at fast_hot is bounded by the low-pass pole: with the zero
kept in the right half plane at a = 7.5, the range can be at most sqrt(1 + (f / p)^2) at f = 2.5 GHz, so 2 dB
needs the low-pass pole at about 3.2 GHz or lower at fast_hot. The budgeted 60 fF MIM put it near 1.7 GHz at tt,
where the precursor boosts the band under 1.5 GHz too much and the eye fell to 0.54. A higher low-pass gain on
fewer second-stage units lowers the pole without a MIM capacitor and takes load off yp. The postcursor's peaks
move by about 1.4 times between slow_cold and fast_hot and by about 1.26 times over code b, so the 1.2 to 2.5 GHz
window leaves little room, and every MIM step that held the fast_hot peak cost slow_cold eye. A base that peaks by
about 1.5 dB at b = 0 keeps the codes' peaks together (DR9). Finally, the worst-corner codes
sit at low b, where slow_cold wants the least postcursor peaking.

### Whole chain on the schematic
Each figure comes from `signoff sim BENCH --corner C --schematic --samples 0` on a copy of the configuration whose
library points at the sizing copy of the cells.

| Attempt | Design | Codes | Figures |
| --- | --- | --- | --- |
| 1 | Postcursor base 4, 110 fF, schematic areas | a = 3, b = 2 | link_prbs7 at slow_cold: eye_frac 0.682, eye_ratio 1.318, eye 14.4 mV (with 100 mVppd at the transmitter, 0.687 and 1.327, so the loss is not compression). Power 8.57 mW, Nyquist gain -14.72 dB at tt |
| 2 | Committed, tile areas | a = 2.5, b = 1 | link_prbs7 at slow_cold: eye_frac 0.725, eye_ratio 1.401, eye 16.4 mV. At fast_hot: 0.810, 1.565, 15.2 mV. Power 8.62 mW, Nyquist gain -15.13 dB at tt, loop phase margin 73.3, 75.1 and 71.4 degrees at tt, slow_cold and fast_hot. Output offset at tt over 20 samples: sigma 6.36 mV, worst -13.9 mV, after `make offset-nodesets` |
| Reference | Landed cells, tile areas | a = 5, b = 1 | link_prbs7 at slow_cold: eye_frac 0.725, eye_ratio 1.400, eye 8.1 mV, against 1.578 on the extracted arrays |

The committed design misses link_gain_prbs7 at slow_cold on the schematic estimate by the same amount as the landed
cells do on the same basis, at twice their eye in mV. Whether it holds is decided on the drawn arrays. The search's
best pair is a = 2.5, b = 0 at 0.727, and a = 2.5, b = 1 (0.724) is taken so that code b sits inside its range.
The output offset sigma misses its 6 mV row at tt, where the node model reads 4.4 mV, so a unit's offset or another
contribution is larger than the model assumes. The outp node carries the largest share.

## Resistor-loaded stages on the extracted arrays
The arrays of the schematic sizing were drawn and extracted (`make layout extracted`), and both stage benches were
run at the three corners with the worst-corner search over their responses (`signoff sim signoff/rodlink_eq.toml
precursor_ac postcursor_ac --corner tt,slow_cold,fast_hot --samples 0 -j 3`, then `python3
scripts/datasheet_codes.py` on that run). The extraction put less wiring on the signal nets than the sizing copy
(1.18 fF a unit on xp, 0.95 on the precursor's low-pass node, 1.26 on yp and 1.18 on outp, from `make wiring`), so
the stages came out faster than on the schematic. Two rows failed: the precursor range at fast_hot (1.83 dB) and
the postcursor's strongest code at fast_hot (2.67 GHz). The peak frequency is read on the bench's log grid, whose
points near the limit are 2.24, 2.38, 2.52 and 2.67 GHz.

| Design | Precursor range, lowest | Postcursor peaks | Codes | Worst-corner eye_frac | Eye, lowest |
| --- | --- | --- | --- | --- | --- |
| Schematic sizing: precursor MIM 10 fF, postcursor base 4 with 125 fF | 1.83 dB at fast_hot | 1.59 to 2.67 GHz | a = 3.5, b = 2 | 0.785 | 13.0 mV |
| Precursor MIM 20 fF, postcursor 156 fF | 2.05 dB | 1.50 to 2.52 GHz | a = 3, b = 2 | 0.762 | 14.2 mV |
| Precursor MIM 23 fF, postcursor 175 fF | 2.13 dB | 1.42 to 2.38 GHz | a = 3, b = 0 (end of range) | 0.744 | 12.1 mV |
| Precursor MIM 20 fF, postcursor 195 fF | 2.05 dB | 1.34 to 2.24 GHz | a = 3, b = 0 (end of range) | 0.733 | 15.5 mV |
| Postcursor base 3, 156 fF (committed) | 2.05 dB | 1.34 to 2.38 GHz | a = 3, b = 4 | 0.765 | 14.2 mV |
| Postcursor base 3, 138 fF | 2.05 dB | 1.42 to 2.52 GHz | a = 3, b = 4 | 0.775 | 14.2 mV |

A larger postcursor MIM lowers every code's peak, but with the base of 4 units even b = 0 then peaks too much for
slow_cold, and the search went to the end of code b's range. A base of 3 units lowers the weakest code's peaking to
about 1.3 dB and takes the strongest code's drive down with it, so the fast_hot peak moves to 2.38 GHz at 156 fF
while the codes stay inside their ranges. Mixing the stages of two runs in the search showed that the precursor MIM
step (10 to 20 fF) cost 0.006 of worst-corner eye_frac and the postcursor step most of the rest. The precursor range
at fast_hot is held at 2.05 dB, close to its 2 dB row, because every further femtofarad on its low-pass node costs
eye at tt.

The committed design then ran whole in `make test` on the integration tree (the run whose figures the README
quotes). Every locked row is met at every corner on the extracted arrays. The output offset sigma is 5.28, 5.25 and
5.54 mV at tt, slow_cold and fast_hot, under its 6 mV row and the 5.7 mV tt budget, where the schematic attempt had
read 6.36 mV at tt: the extracted run has its own operating point and node sets, and the node model's 4.4 mV
remains the lower bound. The absolute eye is 14.8 mV on PRBS-9 at tt and 14.2 to 16.7 mV on PRBS-7, about twice the
diode-loaded chain's and short of the plan's 20 mV. Three attempts of the split are recorded: the first schematic
sizing (14.4 mV at slow_cold), the committed schematic sizing (15.2 to 16.4 mV) and the extracted one above. The
precursor range at fast_hot, the postcursor peak window and the eye_ratio rows (1.531 at tt and fast_hot) hold the
gain, so the 40 mV rows stay open.

The postcursor's planted fault stopped applying, because its patch quoted the diode-loaded netlist's lines, and a
fault whose patch does not apply is not a catch. The patch was written again against the new netlist, with the same
slip (the P half's low-pass drive and code b units on yn).

## Link eye_ratio at a finer time step
The link benches take their largest step at 20 ps (`tran 20p 316n` and `tran 20p 238n`), and the channel stimulus
holds a point every 12.5 ps. Copies of the two decks at a 10 ps largest step (`tran 20p 316n 0 10p` and
`tran 20p 238n 0 10p`, configurations of their own in build/, extracted arrays, datasheet codes) first read
eye_ratio 1.429 on PRBS-9 at tt (1.454 at 5 ps) and 1.466, 1.477 and 1.630 on PRBS-7 at tt, slow_cold and
fast_hot, against 1.531 to 1.58 at 20 ps, so the 10 ps figures missed link_gain_prbs9 and link_gain_prbs7.

### Cause: the phase grid of the eye search
The eye search tried sampling phases on the stimulus grid only, every 6.25 ps. At the best phase the inner eye is
flat within about 0.1 mV over +-5 ps, but the full swing at that phase is set by a few samples that lie on steep
edges (about 0.35 mV/ps on the PRBS-7 record at tt), so where the waveform's delay fell between grid points
decided the full swing. The whole chain's small-signal response (an ac run from 1 MHz to 100 GHz at the
datasheet codes on the extracted arrays, passed through the reference channel in Python) shows it without any
time step: shifted by -4, -2, 0, +2 and +4 ps it gave PRBS-7 eye_frac 0.836, 0.819, 0.786, 0.834 and 0.822 on the
grid. Every time-step difference above was this grid effect: 20, 10 and 5 ps moved the waveform's delay by a
picosecond or two.

The search now refines the phase every 0.2 ps within one grid step of the best grid phase
(`signals.best_eye`). The shifted responses then all read 0.835, and a unit test holds an over-peaked record's
eye_frac within 0.004 over delays of 0 to 4.6 ps (the grid search spreads it over 0.05), and finds a half-sine
eye's centre between grid points. The same saved waveforms, measured again:

| Bench, corner | Run | eye_frac, grid search | eye_frac, refined | eye_ratio, refined | Full swing, refined |
| --- | --- | --- | --- | --- | --- |
| PRBS-9, tt | 20 ps, reltol 1e-3 (CI run of 66cff90) | 0.765 | 0.778 | 1.557 | 19.08 mV |
| PRBS-9, tt | 20 ps, reltol 1e-4 | 0.714 | 0.776 | 1.552 | 18.97 mV |
| PRBS-9, tt | 10 ps, reltol 1e-3 | 0.714 | 0.776 | 1.553 | 18.96 mV |
| PRBS-9, tt | 5 ps, reltol 1e-3 | 0.727 | 0.775 | 1.550 | 18.95 mV |
| PRBS-7, tt | 20 ps, reltol 1e-4 | 0.759 | 0.837 | 1.618 | 18.24 mV |
| PRBS-7, tt | 10 ps, reltol 1e-4 | 0.772 | 0.834 | 1.612 | 18.26 mV |
| PRBS-7, tt | 10 ps, reltol 1e-4, gear | 0.759 | 0.838 | 1.620 | 18.22 mV |
| PRBS-7, slow_cold | 10 ps, reltol 1e-3 | 0.765 | 0.805 | 1.555 | 20.40 mV |
| PRBS-7, fast_hot | 10 ps, reltol 1e-3 | 0.844 | 0.861 | 1.662 | 16.45 mV |

The channel alone reads 0.4998 on PRBS-9 and 0.5176 on PRBS-7 with the refined search, as before. The refined
figures agree within 0.007 of eye_ratio over the steps, methods and tolerances. The small-signal response gives
1.635, 1.535 and 1.711 on PRBS-9 and 1.611, 1.519 and 1.673 on PRBS-7 at tt, slow_cold and fast_hot, so slow_cold
holds the least margin, about 3.5% on PRBS-7 and 2.3% on PRBS-9 small-signal. The 5 ps and 2.5 ps copies of the
PRBS-7 deck stopped with 'timestep too small' at 27 ns, on a clock edge, with trapezoidal and gear integration
alike, so 5 ps is not usable for these decks.

The link decks keep the 20 ps step and now set reltol to 1e-4: at 1e-3 the PRBS-9 full swing read 0.12 mV above
the figure that 5 and 10 ps agree on, and the 1e-4 copies took 8.4 and 11 minutes against 8.5 and 11.4 in CI.

In the CI run of 4e3182f (fresh clone, empty HOME) the link rows read eye_ratio 1.557 on PRBS-9 at tt and 1.579,
1.633 and 1.644 on PRBS-7 at slow_cold, tt and fast_hot, and the model's best-code eye_ratio 1.544 to 1.723. The
datasheet-code search and the sizing tables earlier in these notes were taken with the grid search, so their
eye_frac figures are not comparable with the refined ones; the refined search was run again only for the
datasheet codes (below).

### Other causes ruled out or left
- Amplitude: PRBS-7 at tt with the transmitter at 0.5 and 0.75 of 200 mVppd (20 ps, reltol 1e-4) reads refined
  eye_frac 0.838 and 0.839 against 0.837, so compression of the chain costs under 0.003 of eye_frac here. A dc
  sweep of a differential input on the chain at tt shows its low-frequency gain falling to 0.97 at +-60 mV and
  0.94 at +-90 mV.
- Bypass release: with data running, the release leaves a differential offset that decays with the 128 ns
  coupling R C (DR23). On PRBS-9 at tt the output carries -2.8 mV at 130 ns, -1.6 mV at 200 ns and -0.7 mV at
  300 ns against the small-signal waveform, a drift of about 0.77 mV through the measured period. A copy of
  input_bias with rhigh coupling resistors of about 670 kohm (R C about 1 us) raised the PRBS-9 eye_ratio at tt
  to 1.619 (refined), left PRBS-7 at tt and slow_cold at 1.615 and 1.549, and lowered the PRBS-9 eye about the
  zero threshold from 0.60 to 0.50 of full swing (grid search), because the release offset then stays through
  the record. It was not taken: slow_cold PRBS-7 is the binding figure and did not move, and the wake rows were
  not run with it.
- Re-balances tried before the cause was found, each on the stage responses of the three corners with the
  worst-corner code search (the loop of `make datasheet-codes` on copies of the cells, layout drawn and extracted,
  grid search, outside CI): the outp loads at about 450 and 400 ohm gave worst-corner eye_frac 0.761 and 0.756
  against 0.764, with the strongest postcursor code peaking at 2.67 and 2.82 GHz at fast_hot, over the 2.5 GHz row;
  the precursor's low-pass node at unity gain (16 units on 16 diodes, to linearise it, with 18.5 or 20 second-stage
  units) gave 0.752 to 0.758, with the precursor's dc gain negative at a = 7.5 for 18.5 units and the range at
  fast_hot 1.80 dB without its MIM. None was taken.
- Datasheet codes: with the refined search the worst-corner search's best pair is a = 3, b = 1 at 0.776, and the
  committed a = 3, b = 4 reads 0.769, inside make test's 0.01. Code a = 3 with b = 0 to 5 lies within 0.011 of the
  best. b = 4 is kept because it sits inside code b's range and because the postcursor's gain at 10 MHz is 10%
  higher at b = 1 (0.870 against 0.790 at tt), which would raise the output offset sigma (5.54 mV at fast_hot
  against 6 mV) by up to that much. b = 1 was not simulated on the whole chain.

## Wake records run apart
The wake rows are judged at each record, so the wake bench runs one 600 ns record a run, chosen by the record
parameter, and the runs of a corner sweep share the cores. The three records once ran in one 2112 ns transient
with en low for 100 ns between them, so records 2 and 3 started with the input coupling and rail decoupling
capacitors partly charged from the record before. Each record now starts from rest, as record 1 always did. The
table gives the figures of the one transient and of the runs apart (`signoff sim signoff/rodlink_eq.toml wake
--corner tt,slow_cold,fast_hot --samples 0 -j 3`, extracted arrays).

| Corner, record | t_rail_settle_ns | t_cm_settle_ns | ready_margin_ns | rail_peak_v | replica_peak_v |
| --- | --- | --- | --- | --- | --- |
| tt, 1 | 66.16 and 66.16 | 66.15 and 66.15 | 104.1 and 104.1 | 1.139 and 1.139 | 1.177 and 1.177 |
| tt, 2 | 77.97 and 72.07 | 77.84 and 71.95 | 102.1 and 108.0 | 1.135 and 1.135 | 1.180 and 1.177 |
| tt, 3 | 70.05 and 70.04 | 67.67 and 67.65 | 100.2 and 100.2 | 1.137 and 1.138 | 1.180 and 1.180 |
| slow_cold, 1 | 105.8 and 105.8 | 105.5 and 105.5 | 64.55 and 64.55 | 1.376 and 1.376 | 1.318 and 1.318 |
| slow_cold, 2 | 81.89 and 101.6 | 81.82 and 101.4 | 98.21 and 78.51 | 1.274 and 1.353 | 1.319 and 1.318 |
| slow_cold, 3 | 73.41 and 74.27 | 70.26 and 70.80 | 96.89 and 96.04 | 1.276 and 1.367 | 1.319 and 1.319 |
| fast_hot, 1 | 63.67 and 63.67 | 63.55 and 63.55 | 106.6 and 106.6 | 0.989 and 0.989 | 1.023 and 1.023 |
| fast_hot, 2 | 71.27 and 70.00 | 71.08 and 69.80 | 108.7 and 110.0 | 0.988 and 0.988 | 1.022 and 1.023 |
| fast_hot, 3 | 64.56 and 64.56 | 62.94 and 62.93 | 105.7 and 105.7 | 0.989 and 0.989 | 1.022 and 1.023 |

Each cell gives the one transient first. Record 1 is the same run in both. At slow_cold, record 2 from rest settles
20 ns later than after the 100 ns off, and record 3's peaks now count from its first rise, which starts from rest
too, so its rail peak reads 1.367 V against 1.276 V from the second rise alone. Every row is met. t_ref_settle_ns,
t_ready_ns and rail_final_v are unchanged to the printed digits.

## Common-mode gain of the chain
The wake bench prints the chain's common-mode gain as `cm_gain`, at maximum codes in records 1 and 2 and at minimum
codes in record 3. The bypass release kicks the input common mode (the mean of xp and xn) by about 1 mV, and it
decays through the bias resistors over about 120 ns. The chain follows within a few ns, so the output common mode
moves by the chain's dc common-mode gain times the input's deviation. The figure is the least-squares ratio of the
output common-mode deviation to the input common-mode deviation, both from their means over the last 20 ns, from
40 ns after the bypass opens to the end of the record. The rail recovers from the release in about 20 ns and moves
the output common mode by about half its own deviation, so the fit starts later. On the records of the one
transient, a fit with the rail as a second input moved the ratio by 0.0007 or less at maximum codes and by 3% or
less at minimum codes, but the rail's own weight came out unstable at fast_hot record 3 (0.36 to -19 as the start
moved from 10 to 100 ns), where the rail only follows the input, so the plain ratio is printed. No figure is printed when the input common mode moves by less than 0.1 mV over the fit, because a
microvolt of rail or solver residual would then move the ratio by 0.01.

| Corner | Record 1 | Record 2 | Record 3 |
| --- | --- | --- | --- |
| tt | 0.00934 | 0.00936 | -0.218 |
| slow_cold | 0.00832 | 0.00795 | -0.234 |
| fast_hot | 0.0116 | 0.0117 | -0.212 |

The diode-loaded stages give a small gain at maximum codes, where the precursor's low-pass path nearly cancels its
flat path at dc, and -0.21 to -0.23 at minimum codes. At slow_cold record 2 the input deviation over the fit is only
0.12 mV, because the input's own settling from rest cancels most of the kick, and the ratio still agrees with record
1 within 0.0004.

On the resistor-loaded stages (the `make test` run of the integration tree) the figure is -0.196, -0.263 and
-0.119 at maximum codes at tt, slow_cold and fast_hot, and -2.99 and -2.75 at minimum codes at tt and fast_hot. At
slow_cold, record 3 printed no figure, because the input common mode moved by under 0.1 mV over the fit. How long
the output common mode takes at minimum codes from rest is the next section.

## Output common mode late at minimum codes from rest
At slow_cold with every code pin low and en raised once from rest, the output common mode left its 1% band long
after 200 ns. No record ran that case: records 1 and 2 run at maximum codes, where the chain's common-mode gain is
-0.12 to -0.27, and record 3 drops en for only 20 ns, so the coupling capacitors keep their charge. Record 4 of the
wake bench now runs it at every corner.

Run with the bypass opening at cycle 11 (`signoff sim signoff/rodlink_eq.toml wake --corner slow_cold --at
record=4 --samples 0`, extracted arrays, other blocks schematic): t_cm_settle_ns read the 600 ns record length,
because the output common mode still drifted by more than 0.1% over the last 100 ns, so wake_output_cm and
wake_ready_after_settle missed. A copy of the same deck run to 1000 ns read 363 ns, with ready 193 ns before it.
The rail (114 ns) and the reference (68 ns) settled in time.

Cause: at slow_cold the reference starts about 28 ns after en, and the charge phase ends with VREG at 0.79 V, so the
loop slews it to 1.385 V (8.8% over its final 1.273 V) at about 90 ns after en. Three nanoseconds before the bypass
opened, 121 ns after en, VREG was still 7.7 mV high and falling at 1 mV/ns. The bias inverter follows the rail, and
the input nodes trail the bias through the switches (about 3.7 kohm and 1.5 pF), so they sat 12.1 mV above their
final value, 5.6 mV of it lag. Once the switches opened they kept about 8 mV, which decays through the 80 kohm bias
resistors with a time constant of 144 to 161 ns at slow_cold. The chain's common-mode gain of -3.2 put the output
common mode 3.9% low.

Fix: the sequencer holds the bypass until cycle 14 (BYPASS_END = 14), so it opens about 150 ns after en, 20 ns
before ready, with VREG within 0.21 mV of its final value and falling at 0.03 mV/ns. Two sequencer-only attempts
were run on the same slow_cold record 4 deck: opening at cycle 13 left the input common mode up to 0.75 mV off its
final value from 40 ns after the release (t_cm_settle_ns 136.9, ready margin 33.4 ns), and cycle 14 left under
0.1 mV (137.3 ns, 33.0 ns). The later release moves the coupling capacitors' differential charge from the data
during the bypass closer to the measured bits: PRBS-9 at tt read eye_ratio 1.548 and 1.543 for cycles 13 and 14,
and PRBS-7 at slow_cold 1.568 and 1.577, against 1.557 and 1.579 with cycle 11 (same decks and codes).

The twelve records with the fix (`signoff sim signoff/rodlink_eq.toml wake --corner tt,slow_cold,fast_hot --samples
0 -j 8`, extracted arrays, other blocks schematic), settling times in ns:

| Corner | Record | t_rail_settle_ns | t_cm_settle_ns | t_ready_ns | ready_margin_ns | cm_gain |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1 | 77.60 | 79.70 | 170.25 | 90.54 | -0.196 |
| tt | 2 | 64.75 | 78.12 | 180.05 | 101.93 | -0.196 |
| tt | 3 | 70.46 | 93.76 | 170.25 | 76.49 | -2.99 |
| tt | 4 | 80.43 | 86.38 | 170.25 | 83.87 | -3.03 |
| slow_cold | 1 | 112.45 | 109.85 | 170.31 | 57.86 | -0.268 |
| slow_cold | 2 | 108.84 | 106.67 | 180.11 | 71.27 | -0.268 |
| slow_cold | 3 | 89.36 | 101.89 | 170.31 | 68.41 | -3.30 |
| slow_cold | 4 | 114.17 | 137.34 | 170.31 | 32.97 | not printed |
| fast_hot | 1 | 62.75 | 61.13 | 170.22 | 107.47 | -0.119 |
| fast_hot | 2 | 68.99 | 67.73 | 180.02 | 111.03 | -0.119 |
| fast_hot | 3 | 65.10 | 83.76 | 170.22 | 86.46 | -2.73 |
| fast_hot | 4 | 62.75 | 82.34 | 170.22 | 87.88 | -2.77 |

slow_cold record 4 prints no cm_gain because its input common mode moves by under 0.1 mV over the fit. The
switches' own charge still steps the input common mode by about -0.9 mV at tt and -1.2 mV at fast_hot when they
open, which at minimum codes moves the output common mode by up to +0.46% and +0.64% 3 to 4 ns after the release,
inside the 1% band but over the half band that the plan gives the step at fast_hot. Records 3 and 4 show the same
step, and the switches gave about the same step when they opened at cycle 11 (previous section). The model's wake
record runs at minimum codes from rest too, the longest of the single-rise records at every corner. The CI run of
84aba8c printed the same twelve records' figures.

Outside CI with the fix, `make crossed-corners` met every wake row in all four records at the six crossed corners
except wake_rail_final at ff with wcs passives, 3.6 V and 85 C, whose rail was low before the change too; the
closest case is record 4 at ss with wcs passives, 3.0 V and 85 C (t_cm_settle_ns 147.8, ready margin 22.5 ns).
`make startup-removed` fails reference_startup in all twelve records.

## CI time
CI used 176 to 196 CPU minutes against about 170 for its 25 minutes on 8 cores. Every bench was timed at the corners
and samples of its rows (the CI CPU time document lists them), and the cuts below were made without moving a limit
or dropping a row's corner, sample or record. Each before and after pair comes from `signoff sim
signoff/rodlink_eq.toml BENCH -j 3` under `/usr/bin/time` on the same extracted arrays.

Most operating points spent 3 to 4 s in dynamic gmin stepping, because the beta-multiplier reference and the
regulator loop do not converge from zero, and every `ac` recomputes its own operating point. The stage decks ran 18
of them, unit_gm two in each of its 63 runs. `make bias-nodesets` now runs one operating point of the bias at each
corner (benches/bias_record.sp) and writes node sets for the reference and regulator nets that pick the corner's
value by its vdd. The tt values alone did not help at slow_cold, where each operating point still fell back to gmin
stepping, while the corner's own values converged at once. Node sets only seed the solution, and every figure came
out the same to the printed digits.

| Bench | CPU before | CPU after | Figures |
| --- | --- | --- | --- |
| unit_gm (63 runs) | 14.5 min | 6.9 min | every value within 2.5e-5 of its printed value; 12 of 20 fast_hot samples still fall back to gmin stepping |
| precursor_ac | 3.1 min | 1.3 min | the same |
| postcursor_ac | 3.2 min | 1.2 min | the same, and every response within 3.3e-11 |
| loop | 1.9 min | 0.9 min | the same |
| nyquist | 0.9 min | 0.5 min | the same |
| noise | 0.6 min | 0.4 min | the same |
| offset (bias node sets of the corner after the tt ones) | 7.5 min | 7.0 min | the same; no slow_cold sample falls back to gmin stepping, against all 20 before |
| model (its stage and pulse decks) | 22.3 min | 18.3 min | the same |

The compression bench took its largest step at its 5 ps print step. At 10 ps the fast_hot p1db moved from 854.12 to
854.02 mVppd and the gains by 0.005 dB or less, at 58% of the CPU time (8.3 to 4.8 minutes with the node sets). At
20 ps the input amplitude read 0.2% low, because the Fourier sums then interpolate across 40 points a period, so
10 ps was kept.

The replica fault was aimed at the locked unit_gm row, which draws 20 mismatch samples at tt, while the replica at
twice the channel length moves every unit's gm without mismatch. It now fails unit_gm_corners, one run a corner
(-42.0% at slow_cold on a patched copy, 0.4 CPU minutes against 3.4). The model's postcursor fault reran the model
bench at every corner, about 6 CPU minutes each, and the slip already fails at tt (eye_ratio 1.163 against 1.5). A
typical copy of model_eye_gain now carries it, and a patched copy missed that row at 1.163.

Four cuts were tried and not kept.

| Attempt | CPU | Figures | Kept |
| --- | --- | --- | --- |
| KLU in place of Sparse 1.3, link_prbs7 at tt | 376 s against 370 s | | no, the device models take the time |
| link_prbs7 at tt with a 40 ps largest step against 20 ps | 282 s against 370 s | eye_frac 0.781 against 0.835, full swing 10.62 against 9.90 mV | no |
| wake record 1 at tt with a 2 ns largest step against 0.5 ns | 203 s against 215 s, run side by side | 13% fewer steps, settling times within 0.06 ns | no, the clock edges set the cost |
| power with a 0.4 ns largest step against 0.1 ns | 388 s against 392 s, run side by side | p_active_mw 8.05300 against 8.05311 | no |

The link figures moving by 0.05 of eye_frac between 20 and 40 ps means that the 20 ps step itself is worth a check
against 10 ps.
