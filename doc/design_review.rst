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
     - not built yet: the multiplier study and the A2U benches (``jamloom:study:topology``, ``pe:spec:swing``, ``pe:spec:window4``, ``jamloom:fault:diode_load``)
   * - DR3
     - triode devices at 0.12 uA of full-scale product current need 36 to 54 um lengths and break the area row
     - serious
     - 0.45 to 1 uA of full-scale product current, area estimate before layout
     - not built yet: the study's area estimate and ``pe:spec:area``
   * - DR4
     - a drain-level offset of 5 mV in the triode pair gives 19.1 dB, not 25 dB, on the two-tone row
     - serious
     - drain level within 1.5 mV of a replica of the pixel follower, active virtual ground
     - not built yet: the two-tone measurement and its 5 mV unit case (``pe:spec:twotone``)
   * - DR5
     - the triode core alone uses 2.3 to 6.2 % of full scale at the corners with short devices
     - major
     - the study gates each family on the core alone, then with real nodes, then as the A2U
     - not built yet: the study (``jamloom:study:topology``)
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
     - partly built: ``prims.pair`` refuses an off-centroid pattern unless asked for an unbalanced placement (``tests/test_prims.py``). The shields and centroid checks and both faults are not built yet (``jamloom:check:*``, ``jamloom:fault:no_ring``, ``jamloom:fault:broken_centroid``)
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
