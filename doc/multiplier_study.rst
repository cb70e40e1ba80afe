Multiplier topology study
=========================

We chose the triode pair for the five-transistor multiplier. Each of the
A2U's two summing nodes is held by its own amplifier and cascode, and a zero
phase nulls each amplifier against a replica attenuator, so that both the
difference of the nodes and their level against the pairs' source are
stored. Its schematic is ``schematics/a2u.spice``, attempt 7 of the study.
On the schematic it meets the offset row over 40 samples at tt and the
swing, two-tone and settle rows at every corner of ``signoff/pe.toml``. It
meets the window row at tt, fast and fs_cold and misses it at slow and
sf_hot (1.0 V), and it misses window4 at four corners (1.1 V) and our
pixel_offset row (13.3 mV against 10 mV).

Every figure of the attempts comes from ``make study``, which runs
``python -m jamloom.study``, ``python -m jamloom.analysis.gain`` and the
hold, step and pinned benches on the committed schematics, benches and plan.
The study's fixed inputs are in ``tests/cases/study/``: the plan
``attempts.toml`` (conditions, gate limits and the seven attempts) and the
netlists of attempts 2 to 6. Attempts 5 and 6 were drawn from attempt 7
before its 20 fF compensation capacitors and its last null-level step, and
attempt 7's figures are from the committed schematic. The figures of
attempts 4 to 6 were recorded while the window reader still refused any grid
point that moved by more than 100 uV; it now allows a twentieth of each
output's band. A rerun of attempt 4 with the present reader
(``python -m jamloom.study --attempt 4``) reads its window at fast as 1.2 V
and window4 as 1.0 V, where the recorded run refused the grid, and leaves
every other figure as recorded. Attempts 1 to 3 run the DC benches of
``benches/study/``, attempts 4 to 7 the transients of ``benches/a2u/``.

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

The first round's A2U (attempt 3) shared 24 devices among its four
multipliers: a replica attenuator, two five-transistor amplifiers driving
NMOS cascodes on the summing nodes, triode sinks, a PMOS mirror that takes
sa's current from sb's, and a diode over a triode device as the load with
6 uA of standing current from vbp. The chosen A2U keeps the multipliers and
that frame; its section below says what changed.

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
     - The attenuator's compressive cubic term, -3 to -4.5 % of full scale in the divider alone, dominates. The core's own x^3 y term is second. The output follows its amplifiers' offsets 18.5 times, so the offset row reads 318 mV.
   * - 4
     - triode pair
     - attempt 3 with a zero phase: each node nulled against the replica through an auxiliary pair, on attempt 3's sizes
     - whole A2U: offset 38.7 mV over 40 samples at tt, window 1.0 V at slow and at the slow and cold crossing, window4 1.0 V there
     - The zero holds the nodes within -0.34 to -0.07 mV of the replica, so most of the x-only term is gone, but the output path (sinks, mirror, load, standing source) is untouched and gives most of the offset. Its 6 uA standing current from vbp does not follow the load over corners, so the output sits high at slow and the window4 grid runs out of headroom. At fast the grid's far corner does not settle.
   * - 5
     - triode pair
     - as attempt 7 with no gate at vdd: the dividers, sinks and load's triode devices on a level stacked from vbp, lengths scaled by 0.64
     - whole A2U: swing 82 to 94 mV, window4 0.5 to 1.0 V, iq 81.6 to 199 uA
     - The stacked level moves with threshold and temperature, not with the supply, so the gain no longer tracks the pairs over corners and the currents rise where the level is high. The window reached 1.2 V at slow, the only attempt that did, and 1.1 V at tt and fast.
   * - 6
     - triode pair
     - as attempt 7 with the attenuators at a third of the current (dividers three times longer)
     - whole A2U: window 0.6 to 1.0 V, window4 0.2 to 0.9 V, two-tone 22.6 dB at slow
     - The source nodes are then no stiffer than the pairs that load them, and the pairs' conductance moves with the pixel through the body effect. iq falls to 37.6 to 91.2 uA, still far over 20 uA.
   * - 7
     - triode pair
     - zeroed nodes, the load's standing current from the difference of the two sinks, two replicas, an output path sized for offset, 20 fF on each amplifier's output (chosen)
     - gate 2 at fast, slow and the slow and cold crossing; whole A2U: window 1.0 V at slow and sf_hot, window4 1.1 V at four corners, pixel_offset 13.3 mV
     - Swing, two-tone and settle are met at the five corners of ``signoff/pe.toml`` and offset at tt. The window's wall at slow and sf_hot is the attenuator's cubic term with the dividers' gates at vdd = 3.0 V: the same netlist at 3.3 V reads 1.2 V there.

The figures of attempts 4 to 7 come from the zeroed benches of
``benches/a2u``; the whole-A2U figures are at tt, fast and slow, and the
window grid also at the slow and cold crossing. Gate 1 and 2 figures, in
percent of full scale over x, y = +/- 0.6 V:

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
   * - attempt 7, core with real nodes, nulls pinned
     - 2.36
     - 2.54
     - 4.83
     - 5.56
     - 2.5
   * - attempt 7, full-scale product current (nA)
     - 715
     - 1201
     - 479
     - 960
     - 450 to 1000 planned

The first round's A2U, attempt 3
--------------------------------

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

The zeroed A2U, attempt 7
-------------------------

The second round keeps the triode-pair multiplier of attempt 3 and its
attenuators, and changes what holds the summing nodes and what carries their
difference to the output. We wrote this section before the transient
benches were final and gave it, with the specification, to one reviewer who
had not taken part. The findings are DR25 to DR38 of ``doc/design_review.rst``,
and the text below is corrected where the reviewer's runs showed it wrong.

Zero phase
~~~~~~~~~~

``az`` is a new global line and a port of the A2U and the PE. While it is
high, every coefficient sits at vmid (x = 0). Each summing node has its own
amplifier (PMOS input pair 4/4 um on a 1 uA tail, NMOS mirror 1/8 um) that
drives the gate of an NMOS cascode, as in attempt 3. Three switches and an
auxiliary pair make it a null:

- ``xsense`` (gate azb) joins the amplifier's inverting input to its node
  outside the zero. ``xzero`` (gate az) joins the same input to the replica
  level during the zero, so both inputs of the main pair see the replica.
- ``xstore`` (gate az) ties the amplifier's output to a cap_cmim of
  10.5 x 10.5 um, about 0.17 pF, during the zero. The capacitor is the gate
  of one input of an auxiliary PMOS pair (0.3/2 um) on a tail of two
  0.3/8 um devices in series, about 50 nA or a twentieth of the main tail.
  The pair's other gate sits on the null level, an NMOS diode on a vbp copy.
  Its drains join the main pair's, so during the zero it nulls the
  amplifier's output current.
- When az falls, xstore opens first and the capacitor keeps the correction,
  then azb, from an inverter in the A2U, closes xsense. A dummy switch of
  half the store switch's gate area, on azb, takes back most of the channel
  charge. What is left reaches the node divided by about 14, the ratio of
  the two pairs' transconductances as the reviewer measured it from the hold.
- 20 fF of cap_cmim on each amplifier's output keeps node b's loop stable.
  Without it the reviewer found 22 degrees of phase margin at fast with four
  products, and the hold bench rang for 3 us after the release.

The zero nulls each node against the replica on its own, so both the
difference of the nodes (the offset row) and their level against the pairs'
source (the x-only term of DR20) are stored. It runs at power-up, after the
supply has settled, and once per frame while the photodiode integrates, for
10 us with the sequencer's 10 ns edges. At power-up the zero needs the full
10 us, and shorter zeros there fail. After a settled zero, a 5 us refresh
settles.

The benches power up in 1 us, raise az from 2 us to 12 us, and read their
figures after the release. The node against the replica, from the iq bench
at 29 us (``signoff sim signoff/pe.toml iq --corner ... --schematic``):

.. list-table::
   :header-rows: 1

   * - node
     - tt
     - slow
     - fast
     - sf_hot
     - fs_cold
   * - sa against replica (mV)
     - -0.065
     - -0.122
     - -0.010
     - -0.105
     - -0.025
   * - sb against replica (mV)
     - -0.041
     - -0.122
     - +0.069
     - -0.105
     - +0.047

Every delta lies within the 0.25 mV of DR20 at every corner. Over 40
mismatch samples the reviewer found 1 node in 40 beyond 0.25 mV at tt and 4
at fast, from the amplifier's finite gain of about 430 against a 38 mV
spread of the output level that the null stores.

The store switch leaves -0.22 to -1.93 mV on the capacitor over the five
corners (step bench). ``tests/test_zeroed_hand.py`` holds it against the
channel and overlap charge by hand: the switch alone reads -9.89 mV in
simulation against -11.57 mV by hand, and the dummy takes back +8.95 mV
against +7.96 mV. Their sum is a small difference of the two and is held only
to its sign. The pinned bench holds each null at the value its zero settles
to, with no switch charge. Its node deltas are -0.20 to -0.16 mV, the
amplifier's finite gain alone, and the switch charge moves them by +0.04 to
+0.21 mV. The pinned grid reads the same window and window4 as the
transient grid at four corners, and 1.1 V against 1.2 V for the window at
fs_cold, where the charge's shift of the nodes helps. Over 20 ms at sf_hot the nodes move by
0.077 mV at most (hold bench, ``make study``), about 0.0004 mV per 100 us
frame.

Output path
~~~~~~~~~~~

- The load is a 1.7/6 um NMOS diode over two 0.92/10 um triode NMOS in
  series with their gates at vdd. The kit's PCells stop at 10 um of length,
  hence the stacks here and in the auxiliary tail.
- The load's standing current is the difference of the two triode sinks
  (2/4.53 um on sa, 1.4/7 um on sb). sa's cascode carries about 9.5 uA at
  tt, the PMOS mirror (3.6/5 um) copies it onto the output and sb's cascode
  takes its own 4.3 uA back, which leaves about 5 uA in the load at x = 0.
  The sinks and the load's triode devices are one kind of device on one
  gate, so the standing current follows the load over corners and the output
  at vmid sits at 1.85 to 2.01 V over the five corners. With 6 uA from vbp
  (attempt 4) it ran from 1.44 to 2.24 V.
- Cascode a is 4.4 um wide against 1.4 um for cascode b, so that both run
  near one current density and their amplifiers null at one output level.
- Two replica attenuators in parallel set the reference. The standing
  current is the difference of two sinks at the node level, so it moves with
  the replica level, by about 11 mV at the output per mV, and the replicas'
  mismatch is the largest share of the offset (below).

The output moves by 31.7 mV per mV of node a in simulation and 30.6 mV per
mV by hand, (4 g_pair + g_sink) / G_load with the pair's and sink's
conductances and the load's from ``jamloom.analysis.gain``
(``tests/test_a2u_hand.py``). That is more than the landed A2U's 18.5,
because the sinks' drains sit on the nodes.

Offset by device group
~~~~~~~~~~~~~~~~~~~~~~

``make study`` runs the offset bench over 40 samples with the kit's mismatch
on one device group at a time (``jamloom.study.offset_budget``), and
``tests/test_zeroed_hand.py`` holds their root sum of squares within 20 % of
the 40-sample figure on every device.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - sigma at the output (mV)
   * - replicas
     - xrfollow, xrupper, xrlower of both replicas
     - 10.48
   * - mirror
     - xmirrorin, xmirrorout
     - 6.49
   * - sinks
     - xsink of both nodes
     - 4.95
   * - amplifiers
     - xtail, xinput, xref, xnmirrorin, xnmirrorout
     - 4.23
   * - load
     - xdiode, xdegenerate, xdegenerateb
     - 2.67
   * - nulls
     - auxiliary pair and tail, the four switches, the capacitors
     - 0.93
   * - cascodes
     - xcascode of both nodes
     - 0.60
   * - logic and bias
     - null level, inverter, column switch
     - 0.12
   * - pairs, attenuators, bench reference
     - every multiplier's devices, the 8/16 um bias reference
     - under 0.02 each
   * - root sum of squares
     -
     - 14.24
   * - every device at once
     -
     - 13.63

The replicas, the mirror and the sinks stay over the 3.5 mV per group of
DR23. The replicas reach the output only through the sinks' difference, so a
standing current that does not depend on the node level would take that
share away; the one we tried, 6 uA from vbp in attempt 4, gave up the
output level's tracking and with it window4.

Bias and current
~~~~~~~~~~~~~~~~

The tails (1 uA each), the auxiliary tails and the null level are mirrored
from vbp, and ``tests/test_a2u_hand.py`` holds them against the 8/16 um
bench reference. The five attenuators (about 11 uA each at tt), the sinks
and the load keep triode devices with their gates at vdd, so iq reads 59.9
to 146.0 uA over the five corners. Attempts 5 and 6 show what the plan's
20 uA would cost: a level stacked from vbp in place of vdd broke the gain's
tracking, and attenuators at a third of the current lost the window.

Area
~~~~

The study's estimate sums the kit's PCell boxes at the schematic sizes:
708 um2 for 67 transistors, against 271 um2 for attempt 3's 44, and 320 um2
for the four capacitors, which go over the transistors. With two memories at
the 70.3 um2 of the analog memory note, the PE comes to about 849 um2 before
the front end and wiring, so this A2U misses the 600 um2 row. The study
prints the estimate with the memory's area from ``jamloom/study.py``. The
amplifiers (4/4 um inputs, 1/8 um mirrors) and the output path's matched
devices take most of it.

Hand analysis of the gain
-------------------------

``jamloom.analysis.gain`` extracts square-law figures of each device of the
cell at its schematic size, using ``jamloom.analysis.devices`` (DC sweeps of
the kit models at each corner). From these it computes:

- the replica levels and the attenuation, from the follower's
  transconductance and body slope and the two triode resistances (mobility
  term included), with the pair's conductance loading the source node;
- the product current, 2 beta (1 + theta Vov)^-2 times the attenuation;
- the load's standing current, the difference of the two triode sinks at
  the replica level;
- the load's conductance, 1 / (1 / gm + (1 + body slope) R) for the diode
  over its two triode devices in series at that current;
- M as minus the product current over the load's conductance.

The DC sweep of the A2U with its nulls pinned (``benches/a2u/pinned.sp``,
whose second grid holds the output for the product current) is the second
opinion. The
comparison at tt is a test (``tests/test_gain.py``) with a 10 % band.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - hand
     - DC sweep
     - hand over sweep
   * - M (1/V)
     - tt / slow / fast
     - -0.311 / -0.339 / -0.290
     - -0.335 / -0.346 / -0.335
     - 0.93 / 0.98 / 0.87
   * - product current (uA/V2)
     - tt / slow / fast
     - 2.13 / 1.48 / 3.48
     - 1.99 / 1.33 / 3.34
     - 1.07 / 1.11 / 1.04
   * - output conductance (uS)
     - tt / slow / fast
     - 6.83 / 4.36 / 12.0
     - 5.93 / 3.85 / 9.97
     - 1.15 / 1.13 / 1.21

The hand analysis is high on both the product current and the load
conductance, and the two errors partly cancel in M. We have not traced the
load's error. A likely part is the output conductance of the mirror and the
cascode, which the hand model leaves out.

Equation (2) of "An SIMD Programmable Vision Chip with High-Speed Focal Plane
Image Processing" (section 4) gives M = (k_r - 1)/(2 V_ThN + V_ThP) for the
reference's subthreshold cell, about 8.07/V there. With k_r taken as the
ratio of the saturation K of 1/1 um NMOS and PMOS devices, and their
thresholds, it gives 1.57/V at tt, 1.44/V at slow and 1.86/V at fast. Our
cell's M by hand is 0.20, 0.24 and 0.16 times that. Equation (2) does not describe our cell.
It assumes a voltage-mode cell whose output is set by the ratio of an NMOS
and a PMOS, while ours is a current-mode pair. Our gain is set by the
attenuation (about 0.08), the pair's beta and the load's conductance, and no
threshold enters it to first order.

The A2U in sign-off
-------------------

``signoff/pe.toml`` runs the benches of ``benches/a2u`` for the A2U rows,
with cell a2u held to its schematic until it is laid out. The window bench is
a transient grid of 1089 points, 1.5 us each inside the fit square and 4 us
outside, read by ``jamloom.analysis.zeroed``, which refuses a point that
still moves by a twentieth of its output's band. The figures below come from
``signoff run signoff/pe.toml`` at its five corners, and offset and
pixel_offset from 40 mismatch samples at tt in the same run. The whole run
took 98 s on eight cores.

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
     - 1.2
     - 1.0
     - 1.2
     - 1.0
     - 1.2
   * - window4 (V)
     - at least 1.2
     - 1.2
     - 1.1
     - 1.1
     - 1.1
     - 1.1
   * - swing (mV)
     - at least 100
     - 120.6
     - 124.6
     - 120.5
     - 122.5
     - 124.6
   * - twotone (dB)
     - at least 25
     - 41.1
     - 31.9
     - 42.2
     - 31.1
     - 41.0
   * - settle (us)
     - at most 2
     - 0.78
     - 1.24
     - 0.46
     - 1.17
     - 0.50
   * - offset, sigma (mV)
     - at most 15
     - 13.6
     -
     -
     -
     -
   * - pixel_offset, sigma (mV, ours)
     - at most 10
     - 13.3
     -
     -
     -
     -
   * - iq, stretch (uA)
     - at most 5
     - 88.4
     - 59.9
     - 146.0
     - 63.6
     - 134.6

swing, twotone and settle are met at all five corners (tt, slow, fast,
sf_hot and fs_cold) and offset at tt, the one corner where signoff runs its
40 samples. twotone has 6 dB to spare at sf_hot against the 1 dB we asked
for. window misses at slow and sf_hot, window4 at four corners, pixel_offset
at tt, and iq is far over both the stretch row and the plan's 20 uA.

The window's 1.2 V at fs_cold holds with vbp from the 8/16 um PMOS diode
that every A2U bench uses. With a 1/2 um diode it fails at fs_cold in a
reviewer's run of the PE, and our pinned grid already reads 1.1 V there, so
the figure has no margin.

The two-tone row holds on the nominal die, as the specification defines it.
On the 40 mismatch samples of the offset row the reviewer found 16 dies
below 25 dB at tt and 23 at sf_hot, mostly through the 2.5 kHz line that the
pixel-referred offset leaves (DR19), and on five dies through the 20 kHz
line from the pairs' own mismatch.

Hand calculations and second simulations that hold the benches, at tt
(``tests/test_a2u_hand.py``, ``tests/test_zeroed_hand.py``,
``tests/test_gain.py``):

- Settle. The output conductance with col closed and the nulls pinned is
  5.53 uS, so tau on 1 pF is 181 ns, and tau ln(step / band) gives 0.744 us
  against 0.778 us from the bench.
- iq. One operating point with the nulls pinned sums the drain currents of
  every device on vdd, 88.29 uA against the bench's 88.42 uA. The tails, the
  auxiliary tails and the null level follow their mirror ratios to the
  8/16 um reference within the test's band.
- The output's sensitivity to one summing node, 31.7 mV per mV with a 1 mV
  probe against 30.6 mV per mV by hand.
- The x-only term from a 1 mV drain level in both nodes, 1.92 % of full
  scale, against 1.67 delta / k_f by hand, 2.15 %.
- The store switch's and the dummy's charge against channel and overlap
  charge by hand (above).
- The offset budget's root sum of squares, 14.24 mV, against 13.63 mV from
  40 samples on every device.
- A bench that reads the null from an operating point finds 0.042 V where
  the zero leaves 0.772 V, and the offset bench's reader refuses such a
  record.
- The diode_load fault. The load's diode at a quarter of its width takes the
  window at tt from 1.2 V to 0.3 V (pinned grid, 0.7 V at fast), but signoff
  cannot count the catch while spec:window already fails at slow and
  sf_hot, so the test stands in and the [[fault]] entry waits for the row
  (``jamloom:fault:diode_load``).

Crossings
---------

``make crossings`` runs the window, two-tone and settle benches at the four
crossings of ``benches/crossings/pe.toml`` on the schematic.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, VDD, temperature
     - window
     - window4
     - swing
     - twotone
     - settle
   * - slow_cold
     - ss, 3.0 V, -40 C
     - 1.0 V
     - 0.9 V
     - 141.4 mV
     - 31.5 dB
     - 0.74 us
   * - fast_hot
     - ff, 3.0 V, 85 C
     - 1.0 V
     - 1.0 V
     - 115.6 mV
     - 29.0 dB
     - 1.00 us
   * - slow_bcs
     - ss, 3.0 V, 85 C, passives bcs
     - 1.0 V
     - 1.1 V
     - 124.6 mV
     - 31.8 dB
     - 1.24 us
   * - fast_wcs
     - ff, 3.6 V, -40 C, passives wcs
     - 1.2 V
     - 1.1 V
     - 120.5 mV
     - 42.2 dB
     - 0.46 us

The swing at the fast and hot crossing, 98.3 mV in the first round, now
reads 115.6 mV. At 3.0 V every crossing loses the window, and window4 falls
to 0.9 V at the slow and cold crossing, where the PMOS mirror's output
leaves saturation at the high end of the four-product range (the reviewer's
headroom sweep, DR29). The passives corners change nothing, since the A2U's
only passives are its MIM capacitors.

What stays open
---------------

- The window row misses by 0.2 V at slow and sf_hot and at three
  crossings, after seven recorded attempts. The attenuator's cubic term at
  vdd = 3.0 V is the wall; attempt 5, with the dividers on a level that does
  not fall with the supply, reached 1.2 V at slow but lost the swing and
  window4.
- window4 misses by 0.1 V at four corners and by 0.3 V at the slow and cold
  crossing, from the load's curvature and the mirror's headroom at 3.0 V.
- pixel_offset misses, 13.3 mV against 10 mV. Each node is nulled to the
  replica level, not to each multiplier's own attenuator, and the
  attenuators are still 0.3/3.5 and 0.5/1.1 um where DR19 asked for four to
  five times the gate area.
- iq is 59.9 to 146.0 uA, against the plan's 20 uA and the 5 uA stretch row.
  The attenuators' dividers, the sinks and the load have their gates at vdd.
- offset fails at the fast and hot crossing (ff, 3.0 V, 85 C) in a
  reviewer's run of our offset bench. signoff runs offset at tt only and
  ``make crossings`` does not run it, so no run of ours covers the crossing.
- The A2U's transistor boxes are 708 um2, against 271 um2 for the landed
  A2U, and the PE estimate is about 849 um2 against the 600 um2 row.
- The reviewer's findings on mismatched dies (two-tone, residue of the zero
  beyond 0.25 mV on 1 to 4 nodes in 40), headroom and noise are listed with
  their state in ``doc/design_review.rst``.
- The A2U is not laid out, so no row has been run after extraction.
