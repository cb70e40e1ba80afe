Multiplier topology study
=========================

We chose the triode pair for the five-transistor multiplier, with an
amplifier holding each of the A2U's two summing nodes at the level of a
replica attenuator. Its schematic is ``schematics/a2u.spice``. It meets the
two-tone, swing and settle rows at the three corners of the specification.
It misses the window row at every condition of the study (1.1 V at tt, slow
and the slow and cold crossing, 0.9 V at fast, against 1.2 V). It meets
window4 at tt and at the slow and cold crossing and misses it at slow
(1.0 V) and fast (0.8 V). The quarter-square family cannot reach the window
at all inside the input range, which is why we chose the pair.

Every figure below comes from ``make study``, which runs
``python -m jamloom.study`` and ``python -m jamloom.analysis.gain`` on the
committed schematic, benches and plan. The study's fixed inputs are in
``tests/cases/study/``: the plan ``attempts.toml`` (conditions, gate limits
and the three attempts) and the netlist of attempt 2. Its benches are in
``benches/study/``.

The cell
--------

Each multiplier has five devices.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - role
   * - xfollow
     - 1/1
     - NMOS follower of the pixel input
   * - xupper, xlower
     - 0.3/3.5, 0.5/1.1
     - triode divider with both gates at vdd, from the follower onto the pair's source node
   * - xtrue, xcomp
     - 0.3/3, 0.3/3
     - triode pair, gates on k and kb, drains on the summing nodes sa and sb

From the pixel to the source node, the follower and divider attenuate by
about 0.085 V/V. At y = 0 the source node sits near 0.08 V. The pair's
current difference is 2 beta x (V_D - V_S). Its square terms and its body
effect cancel between the two devices because they share both source and drain.

The A2U shares 24 devices among its four multipliers.

- A replica attenuator with its input at vmid sets the reference level.
- Two five-transistor amplifiers (PMOS input pair on the 1 uA vbp bias) each
  drive a 2/0.5 um NMOS cascode. The cascode holds its summing node at the
  reference and passes the node's current up. A 0.3/1.2 um triode sink keeps
  each cascode conducting whatever the sign of the pair's current.
- A 2/1 um PMOS mirror subtracts the current of sa from that of sb at the output node.
- The load is a 0.3/0.9 um diode over a 0.3/6.5 um triode device with its
  gate at vdd. A 6/2 um PMOS on vbp feeds it 6 uA of standing current.
- The output switch onto the 1 pF column bus is a minimum transmission gate.

The output falls as x y rises (M is negative).

Gates and attempts
------------------

The study runs each family through the architecture's three gates on the
window grid and fit at tt, fast, slow and the slow and cold crossing (ss,
3.0 V, -40 C).

- Gate 1 is the core with ideal nodes, at most 1.5 % of full scale.
- Gate 2 is the core with its real follower, bias and summing nodes and the
  mirror, at most 2.5 %. Here the output node is held by an ideal source at the
  load's quiescent level, so the figure is the current's error.
- Gate 3 is the whole A2U against the window, window4, swing, twotone and
  settle rows. The settle bench finds the four-multiplier output range
  itself, from four more A2Us held at the corners of the fit square. A
  previous PE of the column then drives the bus to the far end before the
  unit's col closes. Both directions run, and the worse is reported.

.. list-table:: Attempts
   :header-rows: 1

   * - attempt
     - family
     - what changed
     - first gate missed
     - reason
   * - 1
     - quarter-square
     - four saturated 0.3/2 um devices on an ideal pixel follower and an ideal reference follower
     - gate 1, 42 to 49 % of full scale, window 0.2 V
     - The follower node must stay 0.1 V above vss at the lowest pixel, which limits the shift to 0.95 V. The squaring devices then cut off once x + y or y - x passes about 0.3 V.
   * - 2
     - triode pair
     - summing nodes on cascodes biased from one replica cascode, no amplifier on the node
     - gate 1 at the slow and cold crossing (1.66 %), gate 2 everywhere (5.7 to 11.4 %)
     - The two cascodes work at different drain levels, so the summing nodes sit 4 to 8.7 mV off the replica. That gives x feedthrough and 15.5 to 24.8 dB in the two-tone test.
   * - 3
     - triode pair
     - an amplifier holds each summing node at the replica level (chosen)
     - gate 1 at the slow and cold crossing (1.66 %), gate 2 everywhere (3.2 to 4.6 %)
     - The attenuator's compressive cubic term, -3 to -4.5 % of full scale in the divider alone, dominates. The core's own x^3 y term is second.

Gate 1 and 2 figures, in percent of full scale over x, y = +/- 0.6 V:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - fast
     - slow
     - slow and cold
     - limit
   * - attempt 1, core
     - 43.3
     - 41.8
     - 43.9
     - 48.8
     - 1.5
   * - attempts 2 and 3, core
     - 1.26
     - 1.30
     - 1.20
     - 1.66
     - 1.5
   * - attempt 2, core with real nodes
     - 9.25
     - 11.4
     - 7.15
     - 5.73
     - 2.5
   * - attempt 3, core with real nodes
     - 3.56
     - 4.58
     - 3.22
     - 3.31
     - 2.5
   * - attempt 3, drain level delta at y = 0 (mV)
     - 1.44
     - 1.44
     - 1.47
     - 1.25
     - 1.5 budget
   * - attempt 3, full-scale product current (nA)
     - 705
     - 1185
     - 472
     - 948
     - 450 to 1000 planned

The A2U, attempt 3
------------------

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - figure
     - limit
     - margin
   * - window
     - tt / fast / slow / slow and cold
     - 1.1 / 0.9 / 1.1 / 1.1 V
     - at least 1.2 V
     - -0.1 / -0.3 / -0.1 / -0.1 V
   * - window4
     - tt / fast / slow / slow and cold
     - 1.2 / 0.8 / 1.0 / 1.2 V
     - at least 1.2 V
     - 0 / -0.4 / -0.2 / 0 V
   * - swing
     - tt / fast / slow / slow and cold
     - 102.6 / 111.7 / 108.9 / 119.0 mV
     - at least 100 mV
     - +2.6 / +11.7 / +8.9 / +19.0 mV
   * - twotone
     - tt / fast / slow
     - 27.6 / 25.7 / 32.5 dB
     - at least 25 dB
     - +2.6 / +0.7 / +7.5 dB
   * - settle
     - tt / fast / slow
     - 0.66 / 0.43 / 1.11 us
     - at most 2 us
     - 1.34 / 1.57 / 0.89 us
   * - iq (stretch)
     - tt / fast / slow
     - 73.2 / 115 / 51.8 uA
     - at most 5 uA
     - missed, as the plan expected

We also print these load figures.

- One multiplier gives 102.6 mV of full scale at tt and four give 410 mV.
- The output conductance (product current over output full scale) is 6.87 uS
  at tt, 10.6 uS at fast and 4.33 uS at slow. That is just under the 4.4 uS
  target at slow, and settle still holds with 0.89 us to spare.
- The gain spread over the three corners is 1.09 times. The load's triode
  device tracks the pair's, so this is far smaller than the 2.3 times of the
  review's probe.

The area estimate sums the kit's PCell boxes of the 44 devices at their
schematic sizes, 271 um2. With two memories at the 193.6 um2 that LVS gives
for am2, the processing element comes to about 658 um2 before the front end
and wiring, against the 600 um2 row. The memories must therefore be stacked
over the A2U, as design review DR15 says.

Hand analysis of the gain
-------------------------

``jamloom.analysis.gain`` extracts square-law figures of each device of the
cell at its schematic size, using ``jamloom.analysis.devices`` (DC sweeps of
the kit models at each corner). From these it computes:

- the replica levels and the attenuation, from the follower's
  transconductance and body slope and the two triode resistances (mobility
  term included), with the pair's conductance loading the source node;
- the product current, 2 beta (1 + theta Vov)^-2 times the attenuation;
- the load's conductance, 1 / (1 / gm + (1 + body slope) R) for the diode
  over its triode device at the standing current;
- M as minus the product current over the load's conductance.

The DC sweep of the A2U (window bench) is the second opinion. The comparison
at tt is a test (``tests/test_gain.py``) with a 10 % band.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - hand
     - DC sweep
     - hand over sweep
   * - M (1/V)
     - tt / slow / fast
     - -0.278 / -0.282 / -0.296
     - -0.285 / -0.303 / -0.310
     - 0.97 / 0.93 / 0.95
   * - product current (uA/V2)
     - tt / slow / fast
     - 2.13 / 1.48 / 3.48
     - 1.96 / 1.31 / 3.29
     - 1.09 / 1.13 / 1.06
   * - output conductance (uS)
     - tt / slow / fast
     - 7.65 / 5.23 / 11.8
     - 6.87 / 4.33 / 10.6
     - 1.11 / 1.21 / 1.11

The hand analysis is high on both the product current and the load
conductance, and the two errors partly cancel in M. We have not traced the
load's error. A likely part is the output conductance of the standing source,
the mirror and the cascode, which the hand model leaves out.

Equation (2) of "An SIMD Programmable Vision Chip with High-Speed Focal Plane
Image Processing" (section 4) gives M = (k_r - 1)/(2 V_ThN + V_ThP) for the
reference's subthreshold cell, about 8.07/V there. With k_r taken as the
ratio of the saturation K of 1/1 um NMOS and PMOS devices, and their
thresholds, it gives 1.57/V at tt, 1.44/V at slow and 1.86/V at fast. Our
cell's M is 0.18, 0.20 and 0.16 times that. Equation (2) does not describe our cell.
It assumes a voltage-mode cell whose output is set by the ratio of an NMOS
and a PMOS, while ours is a current-mode pair. Our gain is set by the
attenuation (about 0.08), the pair's beta and the load's conductance, and no
threshold enters it to first order.

The A2U in sign-off
-------------------

``signoff/pe.toml`` runs the study's own decks for the A2U rows, with cell
a2u held to its schematic until it is laid out. The figures below come from
``signoff run signoff/pe.toml`` at its five corners, and the offset from 40
mismatch samples at tt in the same run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - sf_hot
     - fs_cold
   * - window (V)
     - at least 1.2
     - 1.1
     - 1.1
     - 0.9
     - 1.1
     - 0.9
   * - window4 (V)
     - at least 1.2
     - 1.2
     - 1.0
     - 0.8
     - 1.0
     - 0.8
   * - swing (mV)
     - at least 100
     - 102.6
     - 108.9
     - 111.7
     - 105.8
     - 113.2
   * - twotone (dB)
     - at least 25
     - 27.6
     - 32.5
     - 25.7
     - 33.5
     - 25.15
   * - settle (us)
     - at most 2
     - 0.66
     - 1.11
     - 0.43
     - 1.03
     - 0.45
   * - offset, sigma (mV)
     - at most 15
     - 318
     -
     -
     -
     -
   * - iq, stretch (uA)
     - at most 5
     - 73.2
     - 51.8
     - 115.5
     - 54.6
     - 107.4

swing, twotone and settle are met at every corner. twotone has 0.15 dB to
spare at fs_cold. window and window4 miss as the study found, and the
skewed corners add nothing worse than fast.

The offset row misses by a factor of 20. Each summing node is held at the
replica level by its own amplifier, and an input offset of that amplifier
sets the drain of every triode pair on the node off its source by the same
amount. The pairs then carry a current of 4 beta (V_GS - V_T) times that
offset, about 34 uS per node at tt, while the product itself is set by only
0.085 V/V of the pixel swing. Meeting 15 mV needs the difference of the two
amplifiers' offsets under about 2.8 mV. Their 1/1 um input pairs and 1/2 um
mirrors give several millivolts each. Runs of 20 seeds at tt, with mismatch
on one group of devices at a time, put the spread at 178 mV from the input
pairs alone, 228 mV from the amplifiers' NMOS mirrors alone, 17.5 mV from the
2/1 PMOS mirror, 12.8 mV from the load and 11.8 mV from the sinks, with the
attenuators and pairs near nothing. These were scratch runs outside the
repository. Sizing alone cannot close a factor of 20 in the amplifiers,
since that needs 400 times their area. An offset cancellation of the two
virtual grounds is the lever, and it is not designed yet.

Two hand calculations in ``tests/test_a2u_hand.py`` hold the bench figures
at tt.

- Settle. A 1 Hz AC run gives an output conductance of 6.41 uS with col
  closed, so tau on 1 pF is 156 ns. The step is about 62 % of the output
  range, so the output enters the 1 % band after tau ln(step / band), about
  4.1 tau, or 0.644 us. The bench reads 0.664 us. The test holds the ratio
  within 0.6 to 1.6 and checks that the step does not slew.
- iq. One operating point sums the drain currents of the ten devices on
  vdd, 73.07 uA, against the bench's 73.15 uA. The tails follow their 1:1
  mirror of the 1 uA reference and the standing source its 6:1 ratio within
  the test's band.

``make crossings`` runs the window bench at the four crossings of
``benches/crossings/pe.toml`` on the schematic.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, VDD, temperature
     - window
     - swing
     - window4
   * - slow_cold
     - ss, 3.0 V, -40 C
     - 1.1 V
     - 119.0 mV
     - 1.2 V
   * - fast_hot
     - ff, 3.0 V, 85 C
     - 1.1 V
     - 98.3 mV
     - 1.1 V
   * - slow_bcs
     - ss, 3.0 V, 85 C, passives bcs
     - 1.1 V
     - 108.9 mV
     - 1.0 V
   * - fast_wcs
     - ff, 3.6 V, -40 C, passives wcs
     - 0.9 V
     - 111.7 mV
     - 0.8 V

The A2U holds no passive device, so the passives crossings repeat slow and
fast. At the fast and hot crossing the swing falls 1.7 mV short of 100 mV.
It is listed in ``signoff/pending`` (``jamloom:corners:crossings``) rather
than added as a corner, since the gain can only rise by a higher load
resistance, which costs window4 and the conductance that settle needs at
slow.

What stays open
---------------

- The window row misses by 0.1 V at tt, slow, sf_hot and the slow and cold
  crossing, and by 0.3 V at fast and fs_cold, after three recorded attempts.
  The attenuator's cubic term is the wall, as in design review DR14. An
  attenuator that expands by 1 to 2.5 % is the lever we have not found. The
  row stays in ``signoff/pending`` with these figures.
- window4 misses at every corner but tt, where four products load the
  summing nodes and the load's residual grows.
- The offset row misses by a factor of 20, as above.
- The swing row misses by 1.7 mV at the fast and hot crossing.
- The study's gate 1 misses at the slow and cold crossing by 0.16 %. Gates
  2 and 3 are what the rows see.
- The A2U is not laid out, so no row has been run after extraction.
