Design review
=============

This is our table of the findings of the design review of the plan, as listed
in the plan's review note (findings DR1 to DR24), with the run or test that
covers each one here. A finding whose part is not built yet says so, and its
item stands in ``signoff/pending``. The second review of the plan follows in
its own table.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR1
     - pix follows VDD at 0.86 V per volt and a dark or bright pixel leaves vmid +/- 0.6 V at the fast and slow corners
     - serious
     - reset to ``vrst`` from the vmid reference, front-end load at a small overdrive; rows pix_dark, pix_full, pix_span
     - the frontend bench of ``signoff/pe.toml`` on the PE's schematic, with vrst at 2.15 V: pix_dark 1.93 to 2.14 V, pix_full 1.11 to 1.30 V and pix_span 0.820 to 0.835 V over the five corners with the 46 fF memory, all met (``signoff run signoff/pe.toml``). The four crossings of ``make crossings`` met them with the 112 fF memory and have not been run with this one. The rows stay pending until the PE is laid out (``doc/frontend.rst``)
   * - DR2
     - a plain diode on the summing node leaves a 4 % residual at a +/- 18 % current swing, and a mis-sized diode does not move the window
     - serious
     - a load that is linear over a large current swing, sized by the study; rows swing and window4
     - the multiplier study (``make study``, ``doc/multiplier_study.rst``): the chosen A2U's load is a 1.7/6 um diode over two 0.92/10 um triode devices, with swing 120.5 to 124.6 mV and window4 1.1 to 1.2 V over the five corners of ``signoff/pe.toml`` on the schematic. swing is met there and window4 only at tt (``pe:spec:window4/schematic``). The diode_load patch (the diode at a quarter of its width) takes the window at tt from 1.2 V to 0.3 V in ``tests/test_zeroed_hand.py``; signoff cannot count it while the window row fails at slow (``jamloom:fault:diode_load``)
   * - DR3
     - triode devices at 0.12 uA of full-scale product current need 36 to 54 um lengths and break the area row
     - serious
     - 0.45 to 1 uA of full-scale product current, area estimate before layout
     - the study's area estimate: the chosen pair is 0.3/3 um at 479 to 1201 nA of full-scale product current. The zeroed A2U's 67 transistors take 708 um2 of PCell boxes and its four capacitors 320 um2 over them, and the PE comes to about 849 um2 with two memories before the front end, so this A2U misses the 600 um2 row (``jamloom:budget:area``, ``pe:spec:area``)
   * - DR4
     - a drain-level offset of 5 mV in the triode pair gives 19.1 dB, not 25 dB, on the two-tone row
     - serious
     - drain level within 1.5 mV of a replica of the pixel follower, active virtual ground
     - the two-tone measurement reads 19.08 dB on the synthetic 5 mV record (``tests/test_spectrum.py``). In the study, attempt 3 holds the drains within 1.25 to 1.47 mV of the replica and reads 25.7 to 32.5 dB, while attempt 2 sat 4.0 to 8.7 mV off and read 15.5 to 24.8 dB. The zeroed A2U holds the drains within -0.12 to +0.07 mV of the replica after the zero and reads 31.1 to 42.2 dB at the five corners of ``signoff/pe.toml`` on the schematic, least at sf_hot (``pe:spec:twotone`` until the A2U is laid out)
   * - DR5
     - the triode core alone uses 2.3 to 6.2 % of full scale at the corners with short devices
     - major
     - the study gates each family on the core alone, then with real nodes, then as the A2U
     - the study's core grids at tt, fast, slow and the slow and cold crossing: the 0.3/3 um pair with ideal nodes uses 1.20 to 1.66 % of full scale, so gate 1 misses by 0.16 % at the slow and cold crossing only. With real nodes (gate 2) the attenuator takes it to 3.2 to 4.6 % in attempt 3 and 2.4 to 5.6 % in the chosen attempt 7, and the window row misses at slow and sf_hot (``pe:spec:window``)
   * - DR6
     - the column bus starts at the previous PE's value, so settling is longer than from rest
     - major
     - settle row starts from the opposite end of the output range; 4.4 uS at the slow corner
     - the settle bench, which runs the zero, finds the output range itself and lets a previous PE drive the bus to its far end, both directions: 0.46 to 1.24 us over the five corners on the schematic (``signoff run signoff/pe.toml``). ``tests/test_a2u_hand.py`` holds it against tau ln(step / band) from the 5.53 uS output conductance at tt, 0.744 us against 0.778 us. Pending until the A2U is laid out (``pe:spec:settle``)
   * - DR7
     - a saturated pixel pulls the far side of a 0.3/0.45 um store switch to 0 V and the hold node droops 8.6 to 12.5 mV in 100 us
     - major
     - the first memory drew the store switch 2 um long on 112 fF. The redrawn memory has a 1 um switch on 46 fF, since the leakage hardly follows the length down to 0.7 um (DR43, ``doc/am2.rst``, Sizing); the bench runs each held level against the lowest and the highest far-side level
     - the droop bench on the extracted am2 at every corner of ``signoff/pe.toml`` (row droop), and the hand calculation of the off-switch leakage in ``tests/test_droop_hand.py``. ``make crossings`` runs the droop bench at four crossings, and 40 mismatch samples at the fast and hot one give at most 2.00 mV (``doc/am2.rst``)
   * - DR8
     - a dropped ring call takes its promise with it, and a refused unbalanced pattern crashes the build instead of failing the check
     - major
     - a committed table of required rings and shields; the unbalanced option of the pair generator, so the broken pattern is drawn and then fails the check
     - built. The rings, planes and matched groups of each cell stand in ``jamloom/prims/layout.toml`` and ``jamloom/blocks/layout.toml``, apart from the GDS. ``tests/test_checks.py`` holds the three shields cases (a ring_pair drawn with no ring call, a gap cut through one bar, a table without the ring_pair entry) and the AABB and BBAA pairs drawn with the unbalanced option, which fail the centroid check. In ``signoff run signoff/prims.toml`` the faults no_ring and broken_centroid each build and then fail ``make layout-checks``
   * - DR9
     - V_h1 needs nine pixels, so a 2x2 tile with ideal edge inputs reads 5.6 % on a uniform patch
     - major
     - the sobel bench runs a 3x3 array from ``pe_tile(3, 3)``
     - not built yet (``jamloom:cosim:sobel``)
   * - DR10
     - the tile fails the kit's density rules without fill
     - major
     - our own fill generator with keep-out around hold and summing nodes
     - not built yet (``jamloom:fill:tile``)
   * - DR11
     - the span row has about 4 % of margin at tt, and every femtofarad on pd costs about 5 % of the swing
     - major
     - minimum devices on pd, the follower's gain measured at every corner first
     - the front end keeps 0.47 fF of its own on pd. Its follower's gain is 0.831 to 0.850 over the five corners, so a plain follower with its body on vss serves. pix_span reads 0.820 V at slow with the 46 fF memory, the worst corner; with the 112 fF memory it read 0.822 V there and 0.824 V at the slow_bcs crossing. ``tests/test_frontend.py`` holds the bench's span at tt against the photodiode swing times both followers' gains (``doc/frontend.rst``)
   * - DR12
     - no row sees the pedestal of the 2 um store switch, -17.8 to -10.8 mV at tt (the redrawn memory's 1 um switch on 46 fF steps by -10.1 to -16.2 mV over the five corners)
     - major
     - benches that store through the memory use the sequencer's 10 ns edges; the memory note gives the step at each corner beside a hand calculation
     - the holdstep bench on the extracted am2 at the five corners, and the hand calculation from channel and overlap charge with the return to the far side in ``tests/test_holdstep.py`` (``doc/am2.rst``). The frontend and drive benches store with 10 ns edges. The pattern bench is not built (``pe:spec:pattern``)
   * - DR13
     - the quarter-square cell reaches a window of only 0.2 to 0.4 V
     - major
     - none inside the input range; the family counts as one recorded attempt
     - attempt 1 of the study's attempt table (``doc/multiplier_study.rst``), which missed gate 1 with 42 to 49 % of full scale
   * - DR14
     - the triode pair's body effect and its attenuator's cubic term hold the window at 1.0 to 1.1 V
     - major
     - the study spends its attempts where the error comes from; a row out of reach stays printed with its best figure
     - attempts 2 to 7 of the study's attempt table. The chosen A2U reads 1.2 V at tt, fast and fs_cold and 1.0 V at slow and sf_hot in ``signoff/pe.toml`` on the schematic (``pe:spec:window/schematic``)
   * - DR15
     - a triode A2U with regulated virtual grounds needs about 40 devices and 29 to 71 uA, and the PE exceeds 600 um2
     - major
     - capacitors stacked over the A2U, few shared devices, the area estimate before layout
     - the study's area estimate, 708 um2 of PCell boxes for the zeroed A2U's 67 transistors and about 849 um2 for the PE with two memories, over the 600 um2 row (``pe:spec:area``). iq reads 59.9 to 146.0 uA over the five corners on the schematic (stretch row, ``jamloom:stretch:iq``)

   * - DR16
     - the landed A2U's output follows its summing-node difference 18.5 times, and its amplifiers' 12.4 mV of offset read 318 mV
     - serious
     - a zero phase that nulls each node, output-path devices sized for offset, the bench's bias reference drawn large
     - the chosen A2U (study attempt 7): offset sigma 13.6 mV over 40 samples at tt against 15 mV (``signoff run signoff/pe.toml``, met on the schematic, ``pe:spec:offset`` until the A2U is laid out). The bench's reference is an 8/16 um PMOS. ``tests/test_a2u_hand.py`` holds the output's sensitivity to one node, 31.7 mV per mV in simulation with a 1 mV probe against 30.6 mV per mV by hand from the pairs' and sink's conductances over the load's
   * - DR17
     - an auto-zero's injection lifts both nodes together and breaks the window; no row sees the pixel-referred offset
     - serious
     - the null reaches each node through an auxiliary pair of a twenty-seventh of the main pair's transconductance, with a dummy switch; own row pixel_offset
     - the step bench (``signoff sim signoff/pe.toml step``): the store switch leaves -0.22 to -1.93 mV on the 0.17 pF capacitor, and ``tests/test_zeroed_hand.py`` holds the switch's and the dummy's parts against the channel and overlap charge by hand within 17 %. Node against replica after the zero: -0.12 to +0.07 mV at the five corners (iq bench). pixel_offset is a row of ``signoff/pe.toml``: 13.3 mV over 40 samples against 10 mV, missed (``pe:spec:pixel_offset/schematic``)
   * - DR18
     - the A2U's current follows supply and corner, most of it in dividers gated at vdd
     - major
     - every current from vbp through mirrors, no gate at vdd
     - not met. The tails, the auxiliary tails and the null level are mirrored from vbp (``tests/test_a2u_hand.py``), but the attenuators, sinks and load keep triode devices gated at vdd. Study attempt 5 moved them to a level stacked from vbp and lost the window; attempt 6 cut the attenuators to a third of the current and lost it too. iq reads 59.9 to 146.1 uA (``jamloom:stretch:iq``, ``jamloom:budget:iq``)
   * - DR19
     - a zero at x = 0 cannot reach the common node level
     - serious
     - each node nulled against the replica on its own
     - built: during the zero both inputs of each amplifier see the replica level and its own null is stored, so difference and common level are both held. Node against replica after the zero, iq bench: -0.12 to +0.07 mV at the five corners. The two-tone run on the samples with the largest pixel offset is not run
   * - DR20
     - the drain-level budget of 1.5 mV uses up the window
     - serious
     - the node within 0.25 mV of the pairs' source level at every corner, the delta printed
     - the iq bench prints delta_a_mv and delta_b_mv at the five corners: -0.12 to +0.07 mV. ``tests/test_a2u_hand.py`` holds the x-only term at x = 0.6 V against 1.67 delta / k_f with a 1 mV probe in both amplifiers. window reads 1.2 V at tt, fast and fs_cold and 1.0 V at slow and sf_hot, where the attenuator's error remains (``pe:spec:window/schematic``)
   * - DR21
     - DC benches cannot hold a zeroed A2U
     - serious
     - window, window4, swing, offset, pixel_offset and iq as transients from power-up with the zero first, and a DC grid beside them
     - the benches of ``benches/a2u`` and ``jamloom.analysis.zeroed``, which refuses a record without a time column or without one zero from power-up (``tests/test_zeroed.py``). ``tests/test_a2u_hand.py`` reads the null from an operating point, 0.042 V against 0.772 V after the zero, and shows the offset bench's reader refusing that record. The DC grid beside the transient holds the nulls at the values their zero settles to (``benches/a2u/pinned.sp``), because the A2U does not compute while az is high
   * - DR22
     - zero capacitors of 0.5 pF do not fit over the PE
     - serious
     - 0.17 pF each, an auxiliary input that divides the injection, every capacitor in the area estimate
     - two 10.5 x 10.5 um cap_cmim of about 0.17 pF and two of 20 fF, 320 um2 of boxes in the study's area estimate beside 708 um2 of transistor boxes (``make study``). The transistor boxes are far over the landed 271 um2 (``jamloom:budget:area``)
   * - DR23
     - the offset budget does not close at 5 mV per output-path group
     - major
     - 0.35 mV of node difference and 3.5 mV per output-path group
     - the study's budget by device group (``make study``, and ``tests/test_zeroed_hand.py`` holding its root sum of squares within 20 % of the 40-sample figure): replicas 10.5 mV, mirror 6.5 mV, sinks 5.0 mV, amplifiers 4.2 mV, load 2.7 mV, the rest under 1 mV, 14.2 mV together against 13.6 mV for all devices. The replicas' share comes through the sinks, whose difference is the load's standing current and moves with the replica level. Two groups stay over 3.5 mV
   * - DR24
     - the current floor of about 9 uA leaves out window4
     - major
     - the floor derived from window4 too; 20 uA budget at every corner
     - window4 reads 1.2 V at tt and 1.1 V at the other four corners with the load's standing current from the sinks' difference, 3.2 to 8.8 uA over the grid at tt. The A2U draws 59.9 to 146.1 uA, so the budget is not met (``jamloom:budget:iq``)

Second review
-------------

A second review of the plan raised five cases by reading, without
simulation. We ran the shortest simulation that could show each one where
the part exists, and put the rule into our description of the part where it
does not. Each case that held stays open in ``signoff/pending`` until its part
is built and meets it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - case
     - failing case
     - what we ran and found
     - rule adopted, and state
   * - 1
     - ``col`` is one global line, so every PE of a column drives the shared bus at once and two outputs average out
     - nothing to simulate: no tile or sequencer exists. The case holds on the plan as written, since the bus is shared by the column
     - ``col`` becomes a row select, one line and one sequencer output per PE row of the tile; rows are pulsed in turn with ``rd`` and the coefficients held until the last row is read. ``schematics/pe.spice`` takes ``col`` as its row select and makes ``colb`` inside. The tile and the sequencer are not built (``jamloom:review:col_select``)
   * - 2
     - sf and fs move the two followers of the pixel path in opposite senses and are never run
     - ``benches/review/pixel_skew.sp``, the memory's follower behind a front end stand-in sized for the probe (vrst 2.55 V), run by ``benches/review/corners.py``: pix moves about 95 mV from tt at sf and 85 C and at fs and -40 C, against 25 mV at ss and ff. With vrst at 2.55 V the dark pixel sat above 2.25 V at every corner; the same deck with vrst at 2.2 V put every corner inside. The droop bench alone shows the memory's follower moving pix by about 80 mV at the skewed corners (see the analog memory note). The case holds
     - sf_hot (sf, 3.0 V, 85 C) and fs_cold (fs, 3.6 V, -40 C) are corners of ``signoff/pe.toml``, so every binding row runs there; droop and store_lag are met at both. The front end, with vrst at 2.15 V, puts the dark pixel at 2.14 V at fs_cold and the full pixel at 1.11 V at sf_hot on the schematic, both inside (frontend bench, ``signoff run signoff/pe.toml``). Met on the schematic
   * - 3
     - no store strobe width and no earlier memory content are stated, so a bench that starts the hold node at 0 V passes while a weak front end pull-down leaves image lag
     - the store bench presets each hold node to the opposite end of its range and writes with one 1 us strobe from a stiff source: the memory's own lag is at most 1.3e-6 mV at all five corners, so the switch is not the limit. The front end, which sets the pull-down, is not built
     - the shortest store strobe is 1 us for the sequencer, the front end and every bench, and benches preset each hold node to the opposite end. The front end's pull-down must discharge the hold capacitance, now 46 fF, over the 1.2 V store range well inside that strobe at every corner. Memory part met (row store_lag). Our row store_drive writes memory 1 from the front end with one 1 us strobe: at most 0.010 mV short over the five corners on the schematic. It first missed at sf_hot with 1.09 mV, because the unselected memory's follower floated and pulled the hold node through its gate. The follower is now always biased (``doc/am2.rst``). Met on the schematic
   * - 4
     - the 2 uA load cannot carry four full-scale products, and the study's third gate omits window4
     - ``benches/review/load_linearity.sp``, the plan's example load (0.3/0.9 um diode over 0.3/14 um in triode, drawn as two 0.3/7 um devices), tt and ss: at 2 uA the straight-line residual over +/- 1.76 uA is 3.55 % at tt and 3.95 % at ss, 85 C, 3.0 V; 4 uA gives 2.90 % at tt but leaves the triode region at ss. The conductance at 2 uA is 3.5 uS at tt and 2.3 uS at ss, under 4.4 uS. The plan's 139 mV at +/- 0.44 uA came out as 127 mV. The fit is computed in the probe's control script, which has no tests of its own. The case holds
     - the study gates window4 in its third step with the other A2U rows (``make study``). The chosen load's standing current is the difference of the two sinks, about 5 uA at tt, which follows the load over corners; four products give 484 mV at tt. window4 reads 1.2 V at tt and 1.1 V at the other four corners, and 0.9 V at the slow and cold crossing, so the case stays open with those figures (``jamloom:review:load_headroom``, ``pe:spec:window4``)
   * - 5
     - a tile that stores nothing reads a flat line with zero residual and passes the pattern row, as do levels read back in reversed order
     - nothing to simulate: the tile and the pattern measurement do not exist. The case holds for a residual-only measurement
     - the pattern measurement fails unless the fitted slope is positive and within 20 % of the designed gain of the read path, and unless the eight written levels are distinct and span at least 80 % of the pixel range. Not written yet (``jamloom:review:pattern_slope``)

Review of the zeroed A2U
------------------------

One reviewer who had no part in the second round read the section on the
zeroed A2U in ``doc/multiplier_study.rst`` with the specification, and tried
to break it by simulation on a copy of the project: the project's benches at
corners, crossings and 40 mismatch samples, and decks of the reviewer's own
for headroom, loop gain, start-up, the zero's timing, hold and noise. It
read the schematic as it stood before the 20 fF on each amplifier's output.
Nothing here eases a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - what we did
     - state
   * - DR25
     - two-tone on mismatched dies: 16 of the 40 samples below 25 dB at tt and 23 at sf_hot, worst 19.2 and 16.9 dB, mostly through the 2.5 kHz line of the pixel-referred offset, on five dies through the 20 kHz line of the pairs' mismatch
     - serious
     - nothing in this round. The row is defined on the nominal die, where it reads 31.1 to 42.2 dB
     - open with DR19 and pixel_offset (``jamloom:review:twotone_mismatch``, ``pe:spec:pixel_offset/schematic``); the 20 kHz line needs larger pair devices
   * - DR26
     - pixel_offset 13.2 mV at tt and 13.1 mV at fast against 10 mV; each node against multiplier 1's own source level has 0.93 mV sigma
     - serious
     - none: the attenuators are still the landed sizes
     - open (``pe:spec:pixel_offset/schematic``)
   * - DR27
     - area: 705 um2 of transistor boxes and a PE of about 1090 um2 against the 600 um2 row
     - serious
     - the study's estimate now counts the capacitors apart and the transistors in full
     - open (``jamloom:budget:area``, ``pe:spec:area``)
   * - DR28
     - window 0.9 to 1.0 V and window4 0.5 to 0.9 V at 3.0 V and -40 C in ff, sf and ss
     - serious
     - ``make crossings`` now runs window, two-tone and settle at its four crossings; the figures are in ``doc/multiplier_study.rst``
     - open (``pe:spec:window/schematic``, ``jamloom:corners:crossings``)
   * - DR29
     - the PMOS mirror's output leaves saturation inside the window4 square at 3.0 V (Vds - Vdsat down to -0.16 V), and at the grid's far corner amplifier b's output falls to 0.32 V with node b 2.4 to 8.3 mV off
     - major
     - none yet: a lower output level and more margin on sink b are the fix the reviewer gives
     - open with window4 (``jamloom:review:grid_edge``, ``jamloom:review:load_headroom``)
   * - DR30
     - node b's loop has 22 to 26 degrees of phase margin at tt and fast with four products, and a step rings with 63 % overshoot
     - major
     - 20 fF of cap_cmim on each amplifier's output, the reviewer's probe, which gave at least 55.8 degrees for loop b. The hold bench's ringing after the release is gone, and the nodes settle within 0.5 us
     - drawn on the schematic; the phase margin itself was not run again here (``jamloom:review:phase_margin``)
   * - DR31
     - the zero's residue follows the amplifier's offset: over 40 samples 1 node in 40 beyond 0.25 mV at tt and 4 at fast, and a 12 mV input offset leaves the null unsettled
     - major
     - none: more amplifier gain, for example a cascoded mirror, is the fix
     - open (``jamloom:review:zero_residue``); the nominal residue is -0.12 to +0.07 mV at the five corners
   * - DR32
     - iq 60 to 146 uA against the plan's 20 uA, with gates at vdd
     - major
     - study attempts 5 and 6 recorded what a vbp level and lower currents cost
     - open (``jamloom:budget:iq``, ``jamloom:stretch:iq``)
   * - DR33
     - the output moves 31.5 mV per mV of node a and -19.2 mV per mV of node b, more than the landed 18.5
     - minor
     - ``tests/test_a2u_hand.py`` holds node a's figure against a hand calculation
     - accepted: the offset row is met, 13.6 mV
   * - DR34
     - the residue depends on az's edge: -0.19 to -0.22 mV at slow with 1 ns and 0.5 ns edges, and the store step changes sign
     - minor
     - the benches keep the sequencer's 10 ns edges
     - open until the sequencer is written (``jamloom:review:az_edge``)
   * - DR35
     - the hold bench's 1 us and 5 us steps read -0.93 mV just after the release, where 100 ns steps read -0.04 mV
     - minor
     - the hold bench runs at 100 ns; it reads 0.077 mV over 20 ms at sf_hot
     - fixed
   * - DR36
     - 4.5 mV rms of output noise from 100 Hz to 1 GHz, about 4 % of one product's full scale; no row covers it
     - minor
     - none
     - open (``jamloom:review:noise``)
   * - DR37
     - at power-up a zero shorter than 10 us fails, and a zero during a 100 us supply ramp stores nonsense. After a settled zero, a 5 us refresh settles
     - minor
     - the zero runs for 10 us, after the supply has settled, in every bench and in the note
     - rule for the sequencer (``jamloom:review:az_edge``)
   * - DR38
     - the section's text did not match the circuit: the auxiliary tail carries 46 to 56 nA, a twentieth of the main tail, the store-to-node division is about 14, and the transistor boxes are 705 um2
     - minor
     - the section is corrected
     - fixed
   * - DR43
     - the PE's MIM no longer fits over a smaller A2U, and droop reads 0.07 mV at 112 fF, about 140 times under its limit
     - major
     - hold capacitors of 40 to 60 fF sized by the pedestal, kT/C and the pix rows; the memory's part is built, the A2U's part belongs to its third round
     - the memory: ``make sizing`` chose a 1 um switch on a 5.5 um plate, 46.3 fF typical and 41.7 to 50.8 fF over the capacitor corners; the redrawn am2 measures 70.3 um2 from LVS against our row am2_area of 80 um2, and droop (at most 0.196 mV), store_lag and the pix rows hold at every corner (``signoff run signoff/pe.toml``, ``doc/am2.rst``). The A2U's zero stores and the PE's MIM sum are open with the A2U
   * - DR52
     - the notes claimed offset at every corner, though it fails at the fast and hot crossing, named no PE vbp diode, overstated the zero's margin and gave no area estimate
     - minor
     - notes and pending rows corrected
     - open (``pe:spec:offset``, ``pe:spec:area``)

The reviewer found these held: the switch order at the release (an extra
5 to 20 ns on azb moves the residue by under 6 uV), start-up with 1, 20 and
100 us ramps, az high at power-up and the stored node forced to 0, 1.5 or
3 V, the null loop's stability, the hold over a frame at 85 C, settle at the
crossings, the offset row at tt and fast, and the headroom of the
amplifiers, auxiliary pairs, tails and null level inside +/- 0.6 V. The
reviewer did not run mismatch at corners other than tt, fast and sf_hot,
stability with mismatch or extracted parasitics, the PE with its memories
driving pix, noise by device, or supply rejection.
