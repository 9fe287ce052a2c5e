Design review
=============

The plan was reviewed before design work started, by reviewers who had no part in it and who were given only
the specification and the plan. Each finding below names the case that fails, how serious it is, the fix that the
architecture now carries, and the test or run that covers it. The second table holds the cases of a later review
of the plan, and the third the findings of a review of the first cut. The status column says what runs today. "Covered" means the named bench runs in CI and prints the
figure that the case needs. It does not mean that the figure meets its limit, because those that miss are listed
in ``signoff/pending``. Figures quoted here come from ``signoff run`` in the last run of
``.ci/run`` on a fresh clone, with the precursor and postcursor arrays extracted and every other block as its
schematic, unless a row names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR1
     - A strong-inversion bias at a 1.12 V rail needs 1.36 to 1.41 V, and a strong-inversion beta multiplier
       makes gm move as R^-1.32, about -11% and +13% before any other error.
     - serious
     - The bias point follows the rail window (about 110 mV of overdrive, gm/I near 12 S/A for each device).
       The reference's gm device sits at the same inversion level as the unit devices.
     - ``loop`` prints the rail at both code extremes and ``unit_gm`` prints each unit device's overdrive and
       gm/I, at all three corners. Covered.
   * - DR2
     - With en just before a clock edge the output common mode settles through the 100 ns coupling R C after
       the fast phase ends, at 225 to 290 ns.
     - serious
     - Charge, settle, hold and ready phases. The input bypass stays closed until the rail has settled and
       opens 20 ns before ready. Paths subtract by inversion count, so common-mode gain equals dc gain.
     - ``wake`` runs both en phases at maximum codes, and the re-toggle and one rise from rest at minimum codes, printing
       ``t_cm_settle_ns``, ``ready_margin_ns`` and the rail and input common-mode errors when the bypass opens.
       Covered.
   * - DR3
     - A thin-oxide bypass switch driven from the 1.08 V logic supply is off at slow_cold.
     - serious
     - charge and bypass are level-shifted to 3.3 V and the bypass switches are sg13_hv NMOS.
     - ``wake`` at slow_cold. Covered.
   * - DR4
     - A replica whose NMOS switch takes its gate from VREG does not conduct at start-up, and the mirror drives
       its node toward vdd33.
     - serious
     - The replica's switches are tied on and the charger sources current only up to the replica voltage.
     - ``wake`` prints ``rail_peak_v`` and ``replica_peak_v`` at every corner, the re-toggle record included.
       Covered and printed (1.38 V and 1.32 V at slow_cold), with no row bounding them yet.
   * - DR5
     - A reference that never starts settles in 0 ns, and a short record reports a long tail too early.
     - moderate
     - A settling figure counts only if the node moved 20 bands and drifts less than 0.1% over the last
       100 ns of a 600 ns record. Otherwise it is the record length.
     - ``tests/test_signals.py`` (flat node, 215 ns tail, drifting node). ``make startup-removed`` runs
       ``wake`` with the start-up disconnected at all three corners outside CI. reference_startup fails at each
       with the 600 ns record length.
   * - DR6
     - ready is a cycle count, so it rises after a dip of vdd33 while the rail is invalid.
     - moderate
     - The datasheet requires en to be asserted only while vdd33 is valid, and again after any dip.
     - The bench ``sequencer`` (``benches/sequencer_tb.sv`` around the lane model) checks that ready falls within
       one cycle of en and, after a 20 ns dip of en in each wake phase, rises only after a full count. Covered.
       The datasheet (``doc/datasheet.md``, Wake sequence) states the condition on en.
   * - DR7
     - The output common mode (VREG/2) leaves an NMOS-input StrongARM on 1.2 V in subthreshold.
     - moderate
     - The slicer is a complementary-input comparator on VREG, and the benches load the output with its input
       devices in reset.
     - ``postcursor_ac`` prints the load devices' overdrive and gate capacitance. Covered at every corner.
   * - DR8
     - The precursor output carries the whole postcursor input and its own loads, about 350 fF, a pole near
       1.6 GHz at slow_cold.
     - serious
     - Postcursor units are half width, and the real parasitic poles go into the code search.
     - ``precursor_ac``, loaded by the full postcursor, prints the fitted parasitic pole. Covered. On the
       extracted arrays the fit gives 3.26 GHz at tt and 2.90 GHz at slow_cold, just under the 3 GHz budget.
   * - DR9
     - A first-order stage's 1 dB code peaks 1.31 times lower than its strongest code, under 1.2 GHz at
       slow_cold.
     - serious
     - The weakest code already peaks by several dB, which narrows the spread of peak frequencies.
     - ``postcursor_ac`` prints every code's peaking and peak frequency at every corner. Covered.
   * - DR10
     - The reference paper's precursor coefficients make the precursor a net low-pass on this channel.
     - serious
     - Stage coefficients come from a code search of ideal transfer functions before sizing.
     - ``scripts/code_search.py``, whose result is in ``doc/code_search.txt``. Covered.
   * - DR11
     - The class-AB rise of the unit current under data takes 200 units at 10 uA over the power limit.
     - moderate
     - Active power is measured with data running.
     - ``power`` with PRBS data at maximum codes. Covered.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R2-1
     - The corner budget of unit gm (resistor -8.4 to +10%, the rest up to 4%) leaves about 1% to the
       +-15% limit at fast_hot, while mismatch sigma was budgeted at 4% and sampled only at typical.
     - serious
     - A row of the project's own configuration (``unit_gm_mismatch_extremes``) draws 20 mismatch samples at
       slow_cold and fast_hot. The unit_gm bench biases each group from eight diode units, as a stage input is
       biased. Reducing the mismatch to about 1% sigma needs larger unit, replica and amplifier devices and is
       not done in the first cut. The reference, mirrors, amplifier and replica were enlarged later.
     - ``unit_gm``, 20 samples at tt and 20 at each extreme. The first cut missed at the extremes (-18.4% and
       +25.2%), so the case held. After the shares were sized (DR14, DR20) the rows are met, -13.3 to +14.3% at
       the extremes.
   * - R2-2
     - PRBS data present while the input bypass is closed leaves a differential charge on the coupling
       capacitors when it opens, which decays through the 100 ns coupling R C after ready.
     - moderate
     - The bypass R C is about 5 to 9 ns instead of 2 ns, so the stored charge is an average over many bits,
       and it still settles the common mode within the settle phase.
     - ``link_prbs9`` and ``link_prbs7`` run data from time zero, through the whole wake, and measure the eye
       only after ready. They print ``baseline_frac``, the mean differential output over the measured bits as
       a share of full swing. Covered.

Review of the first cut
-----------------------

The first whole-circuit cut was read as netlists and waveforms, and the eye figures were recomputed from the link
benches' own output waveforms. One reviewer then read the changed plan against the specification with short
numeric checks of ideal stages. The status column names the run that covers each case. Figures are quoted in
``README.md`` with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR12
     - Full swing from the settled levels of 16-bit runs rewards too much peaking. At a = 0, b = 15 the link
       bench printed eye_frac 1.34 while the output had a 10.5 mV inner eye inside a 90 mV outer swing.
     - serious
     - Full swing is the highest minus the lowest sample at the sampling phase over the measured record, so
       eye_frac never exceeds 1. The stage targets were searched again by that figure.
     - ``tests/test_link_wake.py`` (known ISI, an over-peaked waveform whose settled levels sit inside its eye,
       a short or broken record, the channel alone at 0.50), then ``link_prbs9`` and ``link_prbs7``. Covered.
   * - DR13
     - No row shows that the Nyquist gain holds over PVT, and no row bounds the level at the slicer.
     - serious
     - A ``nyquist`` bench prints the whole chain's gain at 2.5 GHz against its stated tt value, with the same
       chain on a fixed 1.2 V bench rail beside it. The link benches print the absolute eye in mV.
     - Project rows ``nyquist_gain_tracking`` (every corner) and ``link_absolute_eye`` (tt). Covered.
   * - DR14
     - The unit gm budget cannot close: the resistor alone takes -9.1 to +11.1%, and the first cut's sigma was
       about 5%.
     - serious
     - Each share of the spread is measured with mismatch in one part alone and sized to its budget, and the
       measured group holds 16 separately drawn units.
     - ``unit_gm`` with 20 samples at tt (locked row) and at slow_cold and fast_hot (project row), and the
       share runs of ``make mismatch-shares``.
   * - DR15
     - The precursor output pole was 2.3 GHz at tt and 1.9 GHz at slow_cold against a 3 GHz budget.
     - moderate
     - The stage targets include the real parasitic poles, and each node's gain and pole are budgeted
       together (DR18).
     - ``precursor_ac`` prints the fitted pole at every corner, on the extracted array.
   * - DR16
     - Every block was tried only at the three locked corners, while the sf and fs crossings and crossed
       passives are where gm tracking breaks.
     - moderate
     - Each block's shortest bench runs once at six crossed corners outside CI.
     - ``make crossed-corners``, whose printed result is ``doc/crossed_corners.txt``. The rail falls to
       0.938 V at ff with wcs passives, 3.6 V and 85 C, while ss with bcs passives at 3.0 V and -20 C gives
       1.313 V. Three mirror ratios each miss one end, so the case is listed in ``signoff/pending`` as out of
       reach by recentring. Run again with the resistor-loaded stages, the precursor range misses at ss with bcs
       passives, 3.0 V and -20 C (1.889 dB), also listed.
   * - DR17
     - With full swing over every time step, ideal stages that meet the peak window reach at most eye_ratio
       1.45 at slow_cold, and a 2 GHz postcursor pole puts the peak at 3.35 GHz at fast_hot.
     - serious
     - Full swing is the outer eye at the sampling phase. The code search is constrained by every binding
       row at all three gm/C factors, with the tt codes held at the other corners.
     - ``make code-search`` (``doc/code_search.txt``), then ``postcursor_ac`` at fast_hot and ``link_prbs7``
       at slow_cold with the tt codes.
   * - DR18
     - Widening every unit at a fixed current density cannot raise a stage output pole.
     - serious
     - Each node's gain and pole are budgeted together through the load conductance over the node capacitance,
       and the trade is recorded in the design notes.
     - ``precursor_ac``'s fitted pole at slow_cold: 1.93 GHz on the first cut (schematic, ``signoff sim``),
       2.90 GHz after the node budget on the extracted array (``signoff run`` in ``.ci/run``).
   * - DR19
     - A reference core enlarged 16 times at the same current puts about 2 pF on its gate node, and its 1%
       settling grows to about 300 ns.
     - serious
     - The core current scales with its area, so the node's C over gm stays put, and that current is counted
       in the power budget.
     - ``wake`` at slow_cold on the enlarged reference (``t_ref_settle_ns``).
   * - DR20
     - With the resistor at +10% at fast_hot and 3% of other systematic error, little is left for mismatch,
       and the amplifier's load was missing from the shares.
     - serious
     - Systematic error other than the resistor is budgeted at 1.5% at each extreme, sigma at 1.2% with
       0.5% shares for the reference core, mirrors, amplifier pair and amplifier load.
     - ``unit_gm`` at fast_hot with 20 samples, with mismatch in each part alone and then in all
       (``make mismatch-shares``, recorded in the design notes). Every unit gm row is met, while the sigma
       budget of 1.2% is missed by the units' own mismatch.
   * - DR21
     - Against a stated constant, the extracted tt run carries the layout's shift, and interleaved arrays may
       put 20 to 40 fF on the signal nets.
     - serious
     - One stated tt value for each netlist kind. Units are in common centroid within each half, and the
       wiring is budgeted with the parasitic poles.
     - ``nyquist`` in the models configuration on the extracted arrays, against their own tt value (met,
       -0.68 to +0.43 dB, where the fixed rail moves by -2.13 dB), and the per-net capacitances in the design
       notes. The wiring cost the chain its gain, so the absolute eye row is missed and listed.
   * - DR22
     - Codes typed in from a schematic search go stale once the arrays are extracted.
     - moderate
     - The datasheet codes come from the measured stage responses passed through the reference channel.
     - ``make datasheet-codes`` on the extracted tt responses (``doc/datasheet_codes.txt``), whose codes the
       link benches use.
   * - DR23
     - The bypass release leaves a differential offset that drifts through the measured record.
     - moderate
     - The link benches run data through the wake, and the eye about zero is a project row under the new full
       swing.
     - ``link_eye_at_threshold_prbs9`` and ``link_eye_at_threshold_prbs7``.

Review of the landed design
---------------------------

The findings below came from reading the landed design (DR24 to DR31), from a review of the plan's change to
resistor-loaded stages (DR32 to DR38), and from the code-pair search run again on the landed responses (DR39).
The resistor-loaded stages were sized and drawn once but not kept at first (design notes, resistor-loaded stages
held back by the precursor output). They are built now, and the rows that waited on them name the runs that cover
them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR24
     - The chain's Nyquist gain is -20.9 dB, so the PRBS-9 eye at tt is 7.84 mV for 200 mVppd at the
       transmitter. yp carries about 175 fF against 20.5 diode loads.
     - serious
     - rppd loads to a common-mode node, node budgets before sizing, a flat output stage if the budgets cannot
       close.
     - ``nyquist``, ``link_absolute_eye`` and ``link_absolute_eye_prbs7``. Open: eleven resistor-loaded designs
       were sized with the extraction's wiring (two of them drawn and extracted), and none above 10 mV of eye met
       both eye_ratio at slow_cold with the tt codes and the peak frequency row at fast_hot. The stages stay diode-loaded and both eye rows are listed as missed.
   * - DR25
     - With mismatch the output offset had a sigma near 7 mV against a 7.84 mV eye, and no bench drew it.
     - serious
     - A project row holds the offset within +-20 mV over 20 samples at tt and at the corner extremes, and the
       datasheet states its sigma.
     - ``offset`` (``output_offset`` and ``output_offset_sigma``), 20 samples at each corner. Covered.
   * - DR26
     - The datasheet offered VREG as the slicer's supply, while no bench clocks a comparator on it.
     - moderate
     - The datasheet withdraws VREG as the slicer's supply and states what the slicer needs.
     - The datasheet's Output and slicer section. Done.
   * - DR27
     - The unit_gm row says extracted, but the bench measures schematic units biased as in the arrays.
     - moderate
     - State what the figure measures and why it equals the extracted units' gm.
     - The unit_gm deck, the project rows on the same figure and the datasheet's Unit transconductance section.
       Done.
   * - DR28
     - The peak rail and replica node during wake were printed but bounded by no row.
     - moderate
     - Project rows at 1.5 V or less at every corner.
     - ``wake_rail_peak`` and ``wake_replica_peak``. Covered.
   * - DR29
     - model_agreement compares the model with the responses it was fitted to.
     - moderate
     - The model bench also simulates the transistor chain's response to one isolated bit and prints the
       model's worst cursor error.
     - ``model_pulse_error``. Covered.
   * - DR30
     - The noise bench held a = 0, b = 15 as the datasheet codes.
     - moderate
     - The noise bench takes the codes from the shared include.
     - ``noise``. Done.
   * - DR31
     - Documents disagreed with the netlists (replica size, what code b sets, a low-pass gain).
     - moderate
     - Rerun the mismatch shares on the committed cells and correct the text.
     - ``make mismatch-shares`` and the changed design notes, datasheet and precursor comment.
   * - DR32
     - Without diode loads the minimum-code chain draws much less rail current, and the loop's phase margin
       falls at fast_hot.
     - serious
     - A dummy unit beside every code group, enabled while that group is disabled.
     - ``loop`` at both code extremes and every corner, with the pass-device current printed. Covered, and the
       dummies are in the top cell.
   * - DR33
     - The first node table asked yp for a gain of 1.0 at 4 GHz within 110 fF, which its units cannot give.
     - serious
     - yp budgeted at 150 fF with 50 fF of wiring and 23 to 26 flat units.
     - ``precursor_ac`` printing the yp pole, and ``make wiring``. The resistor-loaded arrays put 34.7 fF of wiring
       on yp in the precursor array and 32.1 fF in the postcursor array, and the output pole is 3.88 GHz at tt.
   * - DR34
     - The first node table's offset column gave an output sigma of 6.3 to 10.3 mV.
     - serious
     - A chain offset budget of 6 mV, with the output and low-pass units sized for it.
     - ``offset`` at three corners. ``output_offset_sigma`` is met on the resistor-loaded arrays (5.54 mV worst).
   * - DR35
     - A wake transient per mismatch sample would take CI past 30 minutes.
     - serious
     - One operating point per sample from node sets of a tt record, failing on the transient fallback.
     - The offset bench (``optran`` off, so a failed operating point fails the run) and the CI wall time.
   * - DR36
     - With four diodes the common-mode node's gain is larger than the differential gain.
     - moderate
     - Each stage's common-mode gain is printed and the wake bench's kick check stays.
     - ``wake`` prints the chain's common-mode gain (DR55 below). Covered.
   * - DR37
     - A low-pass pole at 1.3 to 1.6 GHz still passes about half of that path at Nyquist.
     - moderate
     - The Nyquist budget carries the term.
     - ``nyquist`` at tt on the resistor-loaded arrays. Covered.
   * - DR38
     - Short rppd loads drift against R_ref through their heads.
     - moderate
     - Node resistors at least 1 um wide.
     - Every node resistor is 2 um wide or more (yp's 4 um). Covered by ``unit_gm`` and ``nyquist``.
   * - DR39
     - The datasheet codes were stale: the search on the landed responses gives a = 5, b = 1.
     - moderate
     - The codes follow the search, and make test fails unless they come within 0.01 of its best.
     - ``scripts/check_datasheet_codes.py`` in ``make test``. The codes are now a = 5, b = 1. Covered.

Review of the level work
------------------------

The findings below came from the node model of the landed chain and the CI run time (DR40 to DR44, DR48 to DR50),
from a review of the plan's resistor-loaded composition (DR55 to DR62), and from a wake from rest at minimum codes
(DR63). The figures come from ``make test`` in
the integration tree at commit 908a717 (arrays extracted), with the Nyquist errors from the nyquist bench run again
after its tt references were restated (commit 5066a9a), and DR63's from the wake sweep in the design notes (Output
common mode late at minimum codes from rest).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR40
     - Diode loads on every node give 8 to 12 mV of eye, and resistors on every node lose eye_ratio or the peak
       window.
     - serious
     - Output nodes on rppd to each stage's common-mode node, low-pass nodes on diode units with MIM capacitors,
       sized from a node table (design notes, resistor-loaded output nodes).
     - ``nyquist`` at tt (-14.61 dB), ``link_prbs9`` at tt (14.85 mV) and ``link_prbs7`` at every corner (14.17 to
       16.68 mV), extracted. The 40 mV rows stay listed with three recorded attempts. The eye_ratio rows read
       1.557 on PRBS-9 at tt and 1.579 to 1.644 on PRBS-7 in the CI run of 4e3182f, after the eye search was
       made to refine its sampling phase between stimulus grid points; at the grid alone they seemed to fall
       under 1.5 at a 10 ps step (design notes, link eye_ratio at a finer time step). Open for the 40 mV rows.
   * - DR41
     - The wake bench's three records in one process are CI's critical path.
     - serious
     - One 600 ns record a run, chosen by the record parameter that the locked rows' at key sets.
     - The CI run's wall time (19 minutes 7 seconds for ``make test`` in the integration tree) and the CPU list in
       ``README.md``. Covered.
   * - DR42
     - The datasheet codes sit on a ridge of the tt code table, and eye_ratio at the other corners clears 1.5 by
       little.
     - moderate
     - The datasheet codes are the pair with the best worst-corner eye_frac over the three corners' measured stage
       responses.
     - ``scripts/check_datasheet_codes.py`` in ``make test`` (a = 3, b = 4, 0.0000 below the best). One step of
       either code loses 0.01 to 0.02 of worst-corner eye_frac. Covered; the adaptive codes are not built.
   * - DR43
     - output_offset_sigma missed while a composition that met it on the schematic was not taken.
     - moderate
     - The resistor-loaded output node carries 14 flat and 4 low-pass units a half.
     - ``offset`` with 20 samples a corner: sigma 5.28, 5.25 and 5.54 mV at tt, slow_cold and fast_hot, worst sample
       -9.42 to +9.96 mV. Met.
   * - DR44
     - The plan's pin table lost its outp row.
     - moderate
     - outp and outn are the equalized output near VREG/2.
     - None needed (the plan). The README's pin table states them.
   * - DR48
     - Running the wake records apart saves no CPU, and the added work takes CI past 30 minutes.
     - serious
     - CI budgeted in CPU minutes a bench, node sets of the corner's bias for every operating point, shorter fault
       runs, and the arrays' configurations beside the lane's.
     - ``make test`` took 123 CPU minutes and 19 minutes 7 seconds on 8 cores in the integration tree, against 176 to
       196 before. Covered.
   * - DR49
     - An interdigitated rppd carries every segment's heads, which LVS does not see.
     - moderate
     - The schematic carries the same segments.
     - Open. The reference and regulator are not drawn yet.
   * - DR50
     - The wake peak rows would check one record only.
     - moderate
     - Both rows get the record at key, and record 3's peaks count from its first rise.
     - ``wake_rail_peak`` and ``wake_replica_peak`` at records 1 to 3 (1.389 and 1.319 V worst, slow_cold). Covered.
   * - DR55
     - With 4 diode units on each common-mode node the chain's common-mode gain reaches -9 to -17, and record 3's
       output common mode misses 200 ns.
     - serious
     - 12 diode units and about 0.5 pF of MIM on each stage's common-mode node. The wake bench prints cm_gain.
     - ``wake`` at every corner and record: cm_gain -0.12 to -0.27 at maximum codes and -2.75 to -2.99 at minimum
       codes (slow_cold record 3 prints no figure, because its input common mode moves by under 0.1 mV), output
       common mode within 110 ns. Covered.
   * - DR56
     - The plan's eye was taken at codes chosen for the level, not at the datasheet codes.
     - serious
     - The budget is stated at the datasheet codes, 20 mV or more at the worst corner.
     - ``link_prbs9`` and ``link_prbs7`` at the datasheet codes: 14.17 mV worst, under that budget. Listed in
       ``signoff/pending``.
   * - DR57
     - A single factor between model and transistor peaks admitted transistor peaks over 2.5 GHz.
     - serious
     - The postcursor MIM was set on the extracted arrays, not on a model factor.
     - ``postcursor_ac`` at fast_hot on the extraction: strongest code at 2.38 GHz. Met.
   * - DR58
     - The model's precursor range missed 2 dB at fast_hot.
     - serious
     - A MIM capacitor on the precursor's low-pass node, set on the extracted arrays.
     - ``precursor_ac`` at every corner on the extraction: 2.41, 2.69 and 2.05 dB at tt, slow_cold and fast_hot. Met,
       with 0.05 dB of margin at fast_hot.
   * - DR59
     - A 5.95 mV sigma at tt reads about 6.3 mV at fast_hot.
     - moderate
     - Budget 5.7 mV at tt.
     - ``offset`` at every corner: 5.28 mV at tt, 5.54 mV at fast_hot. Met.
   * - DR60
     - A 1 um wide yp load drifts against R_ref through its heads.
     - moderate
     - yp's loads are 4 um wide, outp's 2 um.
     - ``unit_gm`` and ``nyquist`` at the corner extremes: Nyquist gain within -0.56 and +0.61 dB of its tt value.
       Covered.
   * - DR61
     - The node model scaled the resistor-loaded gains by the wrong factors at the corners.
     - moderate
     - None in the design. The sizing was judged on transistor responses.
     - None needed (the plan's model).
   * - DR62
     - The node model held the input network at 0.93 and left out the Miller load on yp.
     - moderate
     - None in the design. The code search puts the input network in front of the stages.
     - ``nyquist`` at tt. Covered.
   * - DR63
     - At minimum codes from rest at slow_cold, the input nodes trailed a still-falling rail when the bypass opened.
     - serious
     - The bypass opens at cycle 14.
     - ``wake`` record 4 at every corner: 137 ns at slow_cold. Met.
