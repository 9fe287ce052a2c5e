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

RESULTS_TABLE

## Set-up and use

On a fresh machine with the tools of this project's machine image (ngspice, Icarus Verilog and signoff on the
path, the IHP SG13G2 kit under `$PDK_ROOT`), two commands do all the set-up and run the work:

| Command | What it does |
| --- | --- |
| `make setup link` | Installs the Python packages, builds the sequencer and the channel stimulus, runs the whole circuit through the reference channel at the typical corner (PRBS-9, from enable, sequencer co-simulated) and writes `build/plots/eye_prbs9.png` |
| `make setup test` | Installs the Python packages, builds everything, runs the unit tests of the measurement code, runs `signoff run` on `signoff/rodlink_eq.toml` and prints `signoff/pending` |

`.ci/run` calls `make setup test`. The project needs `signoff`, the project's sign-off tool. Its last line is
the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, a row each with its reason and best figure.

To work on one bench at one corner, use `signoff sim signoff/rodlink_eq.toml BENCH --corner tt --samples 0`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | One hand-written SPICE subcircuit a block. `rodlink_eq.sp` is the top level and `wake_control.sp` the co-simulated logic with its level shifters |
| `rtl/` | The wake sequencer in SystemVerilog |
| `benches/` | Plain ngspice decks, one a bench, with shared includes |
| `scripts/` | The code search, the channel stimulus, the figures that the benches' post scripts print, and the eye plot |
| `tests/` | Unit tests of the measurement code (`tests/cases/` for inputs written here, `tests/faults/` for planted faults) |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | The design review table, the design notes and the code search result |

## Pins

| Pin | Level | Meaning |
| --- | --- | --- |
| inp, inn | AC-coupled | Baseband input from the homodyne mixer |
| outp, outn | about VREG/2 | Output to the slicer input. The output is inverting: outp falls when inp rises |
| vreg | VREG | The regulated rail, for the slicer's supply |
| a0, a1 | vddl logic | Code a binary bits, 0.5 and 1 unit |
| at0, at1, at2 | vddl logic | Code a thermometer bits, 2 units each (a = 0 to 7.5) |
| b0, b1 | vddl logic | Code b binary bits, 1 and 2 units |
| bt0, bt1, bt2 | vddl logic | Code b thermometer bits, 4 units each (b = 0 to 15) |
| en | vddl logic | Enable, asynchronous. Assert it only while vdd33 is within its range, and again after any dip |
| clk | vddl logic | 100 MHz clock |
| ready | vddl logic | High from a fixed count after en (170 to 190 ns) |
| vdd33, vddl, vss | supplies | 3.0 to 3.6 V supply, 1.2 V logic supply, ground |

The slicer is not part of the IP. The benches load the output with the input devices of a complementary-input
clocked comparator on VREG in its reset phase (`benches/slicer_load.inc`).
