Design review
=============

This is our table of the findings of the design review of the plan, as listed
in the plan's review note (findings DR1 to DR10), with the run or test that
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
     - not built yet: the front end and its bench do not exist (``pe:spec:pix_dark``, ``pix_full``, ``pix_span`` pending)
   * - DR2
     - a plain diode on the summing node leaves a 4 % residual at a +/- 18 % current swing, and a mis-sized diode does not move the window
     - serious
     - a load that is linear over a large current swing, sized by the study; rows swing and window4
     - the multiplier study (``make study``, ``doc/multiplier_study.rst``): the chosen A2U's load is a diode over a 0.3/6.5 um triode device, with swing 102.6 to 119.0 mV and window4 0.8 to 1.2 V over tt, fast, slow and the slow and cold crossing. The A2U rows are not in ``signoff/pe.toml`` yet (``pe:spec:swing``, ``pe:spec:window4``), and the diode_load fault is not planted (``jamloom:fault:diode_load``)
   * - DR3
     - triode devices at 0.12 uA of full-scale product current need 36 to 54 um lengths and break the area row
     - serious
     - 0.45 to 1 uA of full-scale product current, area estimate before layout
     - the study's area estimate: the chosen pair is 0.3/3 um at 472 to 1185 nA of full-scale product current, the A2U's 44 devices take 271 um2 of PCell boxes, and the PE comes to about 678 um2 with two memories before the front end. ``pe:spec:area`` stays pending until the PE is laid out
   * - DR4
     - a drain-level offset of 5 mV in the triode pair gives 19.1 dB, not 25 dB, on the two-tone row
     - serious
     - drain level within 1.5 mV of a replica of the pixel follower, active virtual ground
     - the two-tone measurement reads 19.08 dB on the synthetic 5 mV record (``tests/test_spectrum.py``). In the study, attempt 3 holds the drains within 1.25 to 1.47 mV of the replica and reads 25.7 to 32.5 dB, while attempt 2 sat 4.0 to 8.7 mV off and read 15.5 to 24.8 dB. The row waits for the A2U benches in ``signoff/pe.toml`` (``pe:spec:twotone``)
   * - DR5
     - the triode core alone uses 2.3 to 6.2 % of full scale at the corners with short devices
     - major
     - the study gates each family on the core alone, then with real nodes, then as the A2U
     - the study's core grids at tt, fast, slow and the slow and cold crossing: the 0.3/3 um pair with ideal nodes uses 1.20 to 1.66 % of full scale, so gate 1 misses by 0.16 % at the slow and cold crossing only. With real nodes (gate 2) the attenuator takes it to 3.2 to 4.6 %, and the window row misses (``pe:spec:window``)
   * - DR6
     - the column bus starts at the previous PE's value, so settling is longer than from rest
     - major
     - settle row starts from the opposite end of the output range; 4.4 uS at the slow corner
     - not built yet: the settle bench (``pe:spec:settle``)
   * - DR7
     - a saturated pixel pulls the far side of a 0.3/0.45 um store switch to 0 V and the hold node droops 8.6 to 12.5 mV in 100 us
     - major
     - store switch drawn 2 um long, hold capacitance of at least 100 fF; the bench runs each held level against the lowest and the highest far-side level
     - the droop bench on the extracted am2 at every corner of ``signoff/pe.toml`` (row droop), and the hand calculation of the off-switch leakage in ``tests/test_droop_hand.py``. The 40-sample mismatch run of the saturated case at the fast and hot crossing is not run yet (``jamloom:corners:crossings``)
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
     - ``col`` becomes a row select, one line and one sequencer output per PE row of the tile; rows are pulsed in turn with ``rd`` and the coefficients held until the last row is read. Not built yet (``jamloom:review:col_select``)
   * - 2
     - sf and fs move the two followers of the pixel path in opposite senses and are never run
     - ``benches/review/pixel_skew.sp``, the memory's follower behind a front end stand-in sized for the probe (vrst 2.55 V), run by ``benches/review/corners.py``: pix moves about 95 mV from tt at sf and 85 C and at fs and -40 C, against 25 mV at ss and ff. With vrst at 2.55 V the dark pixel sat above 2.25 V at every corner; the same deck with vrst at 2.2 V put every corner inside. The droop bench alone shows the memory's follower moving pix by about 80 mV at the skewed corners (see the analog memory note). The case holds
     - sf_hot (sf, 3.0 V, 85 C) and fs_cold (fs, 3.6 V, -40 C) are corners of ``signoff/pe.toml``, so every binding row runs there; droop and store_lag are met at both. The front end must place the dark pixel inside the window at fs_cold. Still open for the front end (``jamloom:review:skewed_corners``)
   * - 3
     - no store strobe width and no earlier memory content are stated, so a bench that starts the hold node at 0 V passes while a weak front end pull-down leaves image lag
     - the store bench presets each hold node to the opposite end of its range and writes with one 1 us strobe from a stiff source: the memory's own lag is at most 1.3e-6 mV at all five corners, so the switch is not the limit. The front end, which sets the pull-down, is not built
     - the shortest store strobe is 1 us for the sequencer, the front end and every bench, and benches preset each hold node to the opposite end. The front end's pull-down must discharge the 112 fF hold capacitance over the 1.2 V store range well inside that strobe at every corner. Memory part met (row store_lag); the front end part is not built yet (``jamloom:review:store_drive``)
   * - 4
     - the 2 uA load cannot carry four full-scale products, and the study's third gate omits window4
     - ``benches/review/load_linearity.sp``, the plan's example load (0.3/0.9 um diode over 0.3/14 um in triode, drawn as two 0.3/7 um devices), tt and ss: at 2 uA the straight-line residual over +/- 1.76 uA is 3.55 % at tt and 3.95 % at ss, 85 C, 3.0 V; 4 uA gives 2.90 % at tt but leaves the triode region at ss. The conductance at 2 uA is 3.5 uS at tt and 2.3 uS at ss, under 4.4 uS. The plan's 139 mV at +/- 0.44 uA came out as 127 mV. The fit is computed in the probe's control script, which has no tests of its own. The case holds
     - the study gates window4 in its third step with the other A2U rows (``make study``). The chosen load carries 6 uA of standing current under a 0.3/0.9 um diode over a 0.3/6.5 um triode device, and four products give 410 mV at tt. window4 reads 1.2 V at tt and at the slow and cold crossing, and 1.0 V at slow and 0.8 V at fast, so the case stays open with those figures (``jamloom:review:load_headroom``, ``pe:spec:window4``)
   * - 5
     - a tile that stores nothing reads a flat line with zero residual and passes the pattern row, as do levels read back in reversed order
     - nothing to simulate: the tile and the pattern measurement do not exist. The case holds for a residual-only measurement
     - the pattern measurement fails unless the fitted slope is positive and within 20 % of the designed gain of the read path, and unless the eight written levels are distinct and span at least 80 % of the pixel range. Not written yet (``jamloom:review:pattern_slope``)
