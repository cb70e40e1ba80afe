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
  settle rows. The bus is precharged to the far end of the four-multiplier
  output range for settle.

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
     - 0.66 / 0.42 / 1.11 us
     - at most 2 us
     - 1.34 / 1.58 / 0.89 us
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
schematic sizes, 271 um2. With two memories at the 203.48 um2 that LVS gives
for am2, the processing element comes to about 678 um2 before the front end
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

What stays open
---------------

- The window row misses by 0.1 V at tt, slow and the slow and cold crossing
  and by 0.3 V at fast, after three recorded attempts. The attenuator's cubic
  term is the wall, as in design review DR14. An attenuator that expands by
  1 to 2.5 % is the lever we have not found. The row stays in
  ``signoff/pending`` with these figures.
- window4 misses at fast and slow, where four products load the summing
  nodes and the load's residual grows.
- The study's gate 1 misses at the slow and cold crossing by 0.16 %. Gates
  2 and 3 are what the rows see.
- The mismatch offset (offset row), the skewed corners and the extracted A2U
  come with the A2U's rows in ``signoff/pe.toml``, which this study does not
  add.
