Design review
=============

This is our table of the findings of the design review of the plan, as listed
in the plan's review note (findings DR1 to DR15), with the run or test that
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
     - the frontend bench of ``signoff/pe.toml`` on the PE's schematic, with vrst at 2.15 V: pix_dark 1.94 to 2.14 V, pix_full 1.11 to 1.30 V and pix_span 0.822 to 0.841 V over the five corners, all met (``signoff run signoff/pe.toml``), and met at the four crossings of ``make crossings``. The rows stay pending until the PE is laid out (``doc/frontend.rst``)
   * - DR2
     - a plain diode on the summing node leaves a 4 % residual at a +/- 18 % current swing, and a mis-sized diode does not move the window
     - serious
     - a load that is linear over a large current swing, sized by the study; rows swing and window4
     - the multiplier study (``make study``, ``doc/multiplier_study.rst``): the chosen A2U's load is a diode over a 0.3/6.5 um triode device, with swing 102.6 to 113.2 mV and window4 0.8 to 1.2 V over the five corners of ``signoff/pe.toml`` on the schematic. swing is met there and window4 only at tt (``pe:spec:window4/schematic``). The diode_load fault is not planted (``jamloom:fault:diode_load``)
   * - DR3
     - triode devices at 0.12 uA of full-scale product current need 36 to 54 um lengths and break the area row
     - serious
     - 0.45 to 1 uA of full-scale product current, area estimate before layout
     - the study's area estimate: the chosen pair is 0.3/3 um at 472 to 1185 nA of full-scale product current, the A2U's 44 devices take 271 um2 of PCell boxes, and the PE comes to about 658 um2 with two memories before the front end. ``pe:spec:area`` stays pending until the PE is laid out
   * - DR4
     - a drain-level offset of 5 mV in the triode pair gives 19.1 dB, not 25 dB, on the two-tone row
     - serious
     - drain level within 1.5 mV of a replica of the pixel follower, active virtual ground
     - the two-tone measurement reads 19.08 dB on the synthetic 5 mV record (``tests/test_spectrum.py``). In the study, attempt 3 holds the drains within 1.25 to 1.47 mV of the replica and reads 25.7 to 32.5 dB, while attempt 2 sat 4.0 to 8.7 mV off and read 15.5 to 24.8 dB. In ``signoff/pe.toml`` the row is met on the schematic at all five corners, 25.15 to 33.5 dB, least at fs_cold (``pe:spec:twotone`` until the A2U is laid out)
   * - DR5
     - the triode core alone uses 2.3 to 6.2 % of full scale at the corners with short devices
     - major
     - the study gates each family on the core alone, then with real nodes, then as the A2U
     - the study's core grids at tt, fast, slow and the slow and cold crossing: the 0.3/3 um pair with ideal nodes uses 1.20 to 1.66 % of full scale, so gate 1 misses by 0.16 % at the slow and cold crossing only. With real nodes (gate 2) the attenuator takes it to 3.2 to 4.6 %, and the window row misses (``pe:spec:window``)
   * - DR6
     - the column bus starts at the previous PE's value, so settling is longer than from rest
     - major
     - settle row starts from the opposite end of the output range; 4.4 uS at the slow corner
     - the settle bench, which finds the output range itself and lets a previous PE drive the bus to its far end, both directions: 0.43 to 1.11 us over the five corners on the schematic (``signoff run signoff/pe.toml``). ``tests/test_a2u_hand.py`` holds it against tau ln(step / band) from the 6.41 uS output conductance at tt, 0.644 us against 0.664 us. Pending until the A2U is laid out (``pe:spec:settle``)
   * - DR7
     - a saturated pixel pulls the far side of a 0.3/0.45 um store switch to 0 V and the hold node droops 8.6 to 12.5 mV in 100 us
     - major
     - store switch drawn 2 um long, hold capacitance of at least 100 fF; the bench runs each held level against the lowest and the highest far-side level
     - the droop bench on the extracted am2 at every corner of ``signoff/pe.toml`` (row droop), and the hand calculation of the off-switch leakage in ``tests/test_droop_hand.py``. ``make crossings`` runs the droop bench at four crossings, and 40 mismatch samples at the fast and hot one give at most 0.49 mV (``doc/am2.rst``)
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
     - the front end keeps 0.47 fF of its own on pd. Its follower's gain is 0.831 to 0.850 over the five corners, so a plain follower with its body on vss serves. pix_span reads 0.822 V at slow, the worst corner, and 0.824 V at the slow_bcs crossing. ``tests/test_frontend.py`` holds the bench's span at tt against the photodiode swing times both followers' gains (``doc/frontend.rst``)
   * - DR12
     - no row sees the pedestal of the 2 um store switch, -17.8 to -10.8 mV at tt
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
     - attempts 2 and 3 of the study's attempt table. The chosen A2U reads 1.1 V at tt, slow and sf_hot and 0.9 V at fast and fs_cold in ``signoff/pe.toml`` on the schematic (``pe:spec:window/schematic``)
   * - DR15
     - a triode A2U with regulated virtual grounds needs about 40 devices and 29 to 71 uA, and the PE exceeds 600 um2
     - major
     - capacitors stacked over the A2U, few shared devices, the area estimate before layout
     - the study's area estimate, 271 um2 of PCell boxes for the A2U's 44 devices and about 658 um2 for the PE with two memories. iq reads 51.8 to 115.5 uA over the five corners on the schematic (stretch row, ``jamloom:stretch:iq``). The area rows wait for the PE layout (``pe:spec:area``)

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
     - the shortest store strobe is 1 us for the sequencer, the front end and every bench, and benches preset each hold node to the opposite end. The front end's pull-down must discharge the 112 fF hold capacitance over the 1.2 V store range well inside that strobe at every corner. Memory part met (row store_lag). Our row store_drive writes memory 1 from the front end with one 1 us strobe: at most 0.010 mV short over the five corners on the schematic. It first missed at sf_hot with 1.09 mV, because the unselected memory's follower floated and pulled the hold node through its gate. The follower is now always biased (``doc/am2.rst``). Met on the schematic
   * - 4
     - the 2 uA load cannot carry four full-scale products, and the study's third gate omits window4
     - ``benches/review/load_linearity.sp``, the plan's example load (0.3/0.9 um diode over 0.3/14 um in triode, drawn as two 0.3/7 um devices), tt and ss: at 2 uA the straight-line residual over +/- 1.76 uA is 3.55 % at tt and 3.95 % at ss, 85 C, 3.0 V; 4 uA gives 2.90 % at tt but leaves the triode region at ss. The conductance at 2 uA is 3.5 uS at tt and 2.3 uS at ss, under 4.4 uS. The plan's 139 mV at +/- 0.44 uA came out as 127 mV. The fit is computed in the probe's control script, which has no tests of its own. The case holds
     - the study gates window4 in its third step with the other A2U rows (``make study``). The chosen load carries 6 uA of standing current under a 0.3/0.9 um diode over a 0.3/6.5 um triode device, and four products give 410 mV at tt. window4 reads 1.2 V at tt and at the slow and cold crossing, and 1.0 V at slow and 0.8 V at fast, so the case stays open with those figures (``jamloom:review:load_headroom``, ``pe:spec:window4``)
   * - 5
     - a tile that stores nothing reads a flat line with zero residual and passes the pattern row, as do levels read back in reversed order
     - nothing to simulate: the tile and the pattern measurement do not exist. The case holds for a residual-only measurement
     - the pattern measurement fails unless the fitted slope is positive and within 20 % of the designed gain of the read path, and unless the eight written levels are distinct and span at least 80 % of the pixel range. Not written yet (``jamloom:review:pattern_slope``)
