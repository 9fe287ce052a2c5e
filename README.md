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

Every figure below is from the schematic (no layout is drawn yet), as printed by `signoff run
signoff/rodlink_eq.toml` in a run of `.ci/run` on a fresh clone on this machine (8 cores, 6 minutes 18 seconds of wall time,
47 minutes of CPU). Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, -20 C) and fast_hot
(ff, bcs passives, 3.6 V, 85 C). Each figure is the worst over the corners and records that its bench runs.

| Figure | Bench | Limit | Result | Where |
| --- | --- | --- | --- | --- |
| Unit gm error, 20 mismatch samples at tt | unit_gm | within +-15% | -8.2 to +13.5% | tt |
| Unit gm error at every corner, no mismatch (project row) | unit_gm | within +-15% | -10.0 to +13.0% | slow_cold, fast_hot |
| Unit gm error, 20 mismatch samples at the extremes (project row) | unit_gm | within +-15% | -18.4 to +25.2%, missed | fast_hot |
| Postcursor peaking range across code b | postcursor_ac | 3 dB or more | 10.3 dB | fast_hot |
| Postcursor peak frequency, codes peaking 1 dB or more | postcursor_ac | 1.2 to 2.5 GHz | 1.34 to 2.24 GHz | slow_cold, fast_hot |
| Precursor \|H(2.5 GHz)\| range across code a | precursor_ac | 2 dB or more | 2.99 dB | fast_hot |
| Rail settled to 1% from en | wake | 200 ns or less | 78.2 ns | slow_cold |
| Output common mode settled to 1% from en | wake | 200 ns or less | 77.9 ns | slow_cold |
| Reference current settled to 1% from zero | wake | 200 ns or less | 53.7 ns | slow_cold |
| ready after en | wake | 200 ns or less | 180.1 ns | slow_cold |
| ready after the later settling | wake | 0 ns or more | 92.1 ns | slow_cold |
| Rail at the end of the wake record | wake | 0.95 to 1.32 V | 0.995 to 1.266 V | fast_hot, slow_cold |
| Bias-loop phase margin, both code extremes | loop | 55 degrees or more | 64.2 degrees | fast_hot |
| Regulated rail, both code extremes | loop | 0.95 to 1.32 V | 0.995 to 1.266 V | fast_hot, slow_cold |
| Active power, all codes at maximum, PRBS data | power | 9 mW or less | 4.07 mW | tt |
| Powered-down current | power | 2 uA or less | 51 pA | tt |
| PRBS-9 eye_frac, whole circuit from en | link_prbs9 | 0.40 or more | 1.34 | tt |
| PRBS-9 eye_ratio, whole circuit from en | link_prbs9 | 1.5 or more | 2.00 | tt |
| PRBS-7 eye_frac, whole circuit from en | link_prbs7 | 0.40 or more | 1.18 | fast_hot |
| PRBS-7 eye_ratio, whole circuit from en | link_prbs7 | 1.5 or more | 1.74 | fast_hot |
| Eye about a zero threshold over full swing, data running through the wake (project row) | link_prbs9, link_prbs7 | 0.40 or more | 0.96 | tt |
| Input 1-dB compression (stretch) | compression | 400 mVppd or more | 450 mVppd | fast_hot |
| Output noise, estimated from .noise (stretch) | noise | 1 mVrms or less | 0.96 mVrms | fast_hot |

Two planted faults are patches in `tests/faults/`, which `signoff run` applies to a copy of the project. Each must
make a passing row fail.

| Fault | Row that catches it | Figure with the fault (same run) |
| --- | --- | --- |
| Replica units drawn at a 0.26 um channel | unit_gm | -29.2% at tt |
| Postcursor P half takes its low-pass path from yn | postcursor_peaking_range | 0 dB at every corner |

The unit gm row at tt is met with little margin. Its sigma is about 5%, so a change of the netlist that redraws
the mismatch samples can move its worst sample over the limit (one earlier netlist gave +16.6%), and the samples at
the corner extremes miss. The model rows, the sequencer's logic rows and the layouts are not built yet. They are listed in
`signoff/pending`, which CI prints, with every other open item.

The link benches use the datasheet codes a = 0 and b = 15, which give the largest eye_frac of the code search
(`doc/code_search.txt`) and of the transistor stages. eye_frac is the inner eye over the levels settled at the end
of 16-bit runs, and the strongest code b leaves the postcursor about a tenth of its high-frequency gain at dc. The
absolute opening is therefore small. With 200 mVppd at the transmitter, the PRBS-9 eye at tt is 10.5 mV on a full
swing of 7.8 mV, and the smallest PRBS-7 eye over the corners is 7.6 mV (link_prbs7 post logs of the same run).
The slicer that follows must resolve that.

![PRBS-9 eye at tt](doc/eye_prbs9_tt.png)

The plot is written by `scripts/plot_eye.py` from the link_prbs9 run at tt of the same CI run (schematic).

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
