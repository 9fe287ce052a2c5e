# Design notes

Each entry is a design failure met while building the first cut, with its cause and the fix that was made.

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
The first level shifter (4 um pull-downs, 0.5/0.6 um PMOS) failed at ss, -20 C and 3.6 V with the logic supply at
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
