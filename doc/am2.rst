Analog memory am2
=================

The memory stores one pixel level on a capacitor and reads it back through a
follower onto pix. Each processing element holds two of them, so that one
can be written while the other is read and processed.

Circuit
-------

An NMOS store switch tracks the front end output while ``st`` is high and
holds it on the top plate of a cap_cmim when ``st`` falls. The bottom plate
lies on vss in Metal5 and shields the hold node from the wiring below. A PMOS
source follower in its own n-well, body on source, lifts the hold level by
one gate-source voltage, about 0.8 V, so a hold range of 0.25 to 1.45 V gives
1.05 to 2.25 V at pix. The follower's current source runs straight from
vdd, so the follower stays biased while its memory is not read, at a cost of
about 1 uA per memory. A transmission gate puts the follower output on pix,
since neither device alone conducts over 1.05 to 2.25 V at 3.0 V.

The first cell hung the current source under an enable PMOS with its gate on
``rdb``, so that only the selected memory drew current. While the memory was
not read, the follower output floated and coupled into the hold node through
the follower's gate. On the schematic this moved the hold node by 35.2 mV at
tt when the memory was selected again (``signoff sim signoff/pe.toml frontend
--corner tt --schematic``), and it left the front end's store_drive row at
1.09 mV against 1 mV at sf_hot (``signoff sim signoff/pe.toml drive --corner
sf_hot --schematic``). We removed the enable device. The front end note,
section Store drive, gives the figures before and after.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W/L (um)
     - role
   * - xstore
     - sg13_hv_nmos
     - 0.3/2
     - store switch, long for low leakage (design review DR7)
   * - xhold
     - cap_cmim
     - 15.4 x 4.8
     - hold capacitor, 112 fF typical and 101 fF at bcs from the kit's model
   * - xfollow
     - sg13_hv_pmos
     - 2/1
     - read follower in its own well
   * - xsource
     - sg13_hv_pmos
     - 1/2
     - follower current source from vdd, gate on vbp
   * - xreadn, xreadp
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.3/0.45, 0.3/0.4
     - read transmission gate

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V and 0 V; vss also ties the ring and the bottom plate
   * - vbp
     - input
     - follower current bias; the benches take it from a 1/2 um PMOS diode fed with 1 uA
   * - st
     - input
     - store strobe, high to track
   * - rd, rdb
     - input
     - read select, true and complement, for the read transmission gate
   * - in
     - input
     - far side of the store switch, the front end output
   * - pix
     - output
     - buffered hold level

Layout
------

``jamloom/blocks/memory.py`` reads the device list and every size from
``schematics/am2.spice``. It places the devices in one row on a common
baseline in the order of its placement description, with the vdd well
(read PMOS and current source) and the follower's own well tapped apart.
A channel of Metal2 tracks above the row carries the nets, packed by left
edge, with Metal1 risers from each terminal. The capacitor sits over the row
with its top plate brought down through TopVia1 beside the bottom plate, and
a ptap ring tied to vss closes the cell. Every port is labelled on its Metal2
track.

The devices, taps and capacitor are the kit's PCells. Besides wires, vias,
the ring and labels, our code draws the poly landing of each gate contact and
one n-well, pSD and ThickGateOx over each run of like devices, because the
kit's spacing rules for these layers are wider than the gaps between the
PCells' own shapes.

The cell measures 22.0 um by 8.8 um, 193.6 um2 from LVS in the sign-off run
of ``signoff/pe.toml``. DRC, LVS and extraction pass there, with 16.6 fF of
wiring capacitance. Without the enable device the cell is 9.9 um2 smaller and
carries 2.9 fF less wiring than the first one.

Two such cells alone would take 65 % of the 600 um2 of the PE. The single
row with its channel is longer than the capacitor needs, so the PE layout
has to share the guard ring and the wells between the memories and stack
the capacitors over the A2U, or the memory has to be redrawn in two rows.
The area row stays open with the PE (``pe:spec:area``).

Results
-------

Each figure comes from ``make signoff`` (``signoff run signoff/pe.toml``) on
the extracted netlist. The droop row is the specification's; store_lag is our
own row for the second review's case 3.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - slow
     - fast
     - sf_hot
     - fs_cold
     - limit
   * - droop (mV)
     - 0.00571
     - 0.0418
     - 0.00339
     - 0.0709
     - 0.00344
     - at most 10
   * - store_lag (mV)
     - 4.0e-7
     - 1.0e-7
     - 9.7e-6
     - 2.6e-7
     - 3.8e-6
     - at most 1

Droop at tt, fast and fs_cold is a few microvolts and of either sign from
case to case. At slow and sf_hot the leakage of the off store switch into a far side
at 0 V dominates, and the three low far-side cases lead.

The store level that gives a pix target moves with the follower's
gate-source voltage. The droop bench finds it by a DC sweep at each corner:
for 1.05 V at pix it is 0.250 V at tt, 0.248 V at slow, 0.256 V at fast,
0.333 V at sf_hot and 0.170 V at fs_cold in the same sign-off run. The
follower alone moves pix by about 80 mV at the skewed corners and by 2 to
6 mV at slow and fast.

Hand calculation
----------------

``tests/test_droop_hand.py`` runs the droop bench on the schematic at the slow
corner and, apart from it, the off store switch alone at its operating point
with the far side at 0 V and the hold node at the level for 2.25 V. The
switch leaks 55.7 fA, which over 100 us on 123.6 fF (the kit's cmim model at
wcs) gives 0.0451 mV. The bench reads 0.0441 mV for that case. The test
holds the ratio within 0.7 to 1.4, which catches a factor of two.

``tests/test_store_second.py`` reads the store lag of a 15 ns strobe, where it
is large, both with our measurement and with ngspice's own measure at the
same instant, and holds them within 2 %.

Hold step
---------

When ``st`` falls, the store switch empties its channel and couples the
strobe's swing through its gate overlap, so the hold node, and pix behind it,
steps down (design review DR12). The ``holdstep`` bench stores the levels for
1.05, 1.65 and 2.25 V at pix, found by the droop bench's DC sweep, from stiff
sources that stay at those levels, and drops ``st`` in 10 ns as the sequencer
does. We take pix 100 ns before the strobe passes half its swing and 1 us
after. pix settles within 50 ns at every corner and droops by less than a
microvolt in that microsecond, so both points lie on flat ground. No row reads
these figures. They come from
``signoff sim signoff/pe.toml holdstep --corner C`` at each corner on the
extracted cell, and with ``--schematic`` at tt. The hand figures come from
``tests/test_holdstep.py``.

.. list-table::
   :header-rows: 1

   * - case
     - 1.05 V (mV)
     - 1.65 V (mV)
     - 2.25 V (mV)
     - spread (mV)
   * - tt
     - -17.55
     - -15.83
     - -11.77
     - 5.78
   * - slow
     - -15.70
     - -12.69
     - -8.00
     - 7.69
   * - fast
     - -17.51
     - -17.71
     - -15.66
     - 1.85
   * - sf_hot
     - -16.75
     - -13.48
     - -8.25
     - 8.50
   * - fs_cold
     - -16.45
     - -16.51
     - -14.53
     - 1.92
   * - tt, schematic
     - -16.99
     - -15.13
     - -10.85
     - 6.15
   * - tt, hand, half split
     - -26.77
     - -19.17
     - -11.76
     - 15.02
   * - tt, hand, with return
     - -16.79
     - -15.16
     - -10.99
     - 5.80

The spread is the 2.25 V step less the 1.05 V step. Over the 1.2 V range it
is a gain error of 0.48 % at tt and at most 0.71 % (sf_hot). The extracted tt
figures differ from those quoted in design review DR12 by 0.3 to 1.6 mV, most
at 1.65 V. Removing the enable device and rebuilding the layout moved no
step by more than 0.05 mV, since the bench reads the memories throughout.

For the hand figures, the channel of the 0.3/2 um switch holds
W L Cox (V_GS - V_T) with its gate at vdd, and the overlap adds W C_ov times
the full swing of ``st``. We split the channel charge evenly between the two
ends, which is what a symmetric channel does on an edge that is fast against
its own time constant. The charge lands on the whole hold node and reaches pix
through the follower. The small runs of the test on the kit models at tt give:

- Cox 3.81 fF/um2 and W C_ov 0.10 to 0.11 fF, from the switch's gate
  capacitance on and off,
- V_T 0.72, 0.86 and 0.98 V at the three stored levels as body bias,
- 113.0 to 113.1 fF on the hold node, of which 112.5 fF is the cmim, and a
  follower gain of 0.998.

The bench lies under the half split, most at 1.05 V, where it reaches only
63 % of it. A 10 ns fall is not fast for this switch. At 1.05 V it starts at
about 17 kOhm and 1.9 ns on the hold node, and its gate needs 7 ns to reach
threshold, so much of the charge returns to the stiff far side while the
switch still conducts. Integrating that return over a linear fall (the
switch-induced error model of Sheu and Hu) gives the second hand row, within
1.5 % of the bench. The test holds the bench between 0.55 and 1 of the half
split and within 10 % of the figure with return, both negative, and the step
shrinking as the level rises. Taking the whole channel charge would give
-50.3, -35.2 and -20.6 mV.

The same return explains the corners. Where the overdrive is large, the step
is set by the fall rate rather than by the channel charge, so at fast and
fs_cold, with a strong switch and 3.6 V on the strobe, 1.05 and 1.65 V step
alike and the spread shrinks to 1.9 mV. The weak switch at slow and sf_hot
returns less, and the spread grows to 8.5 mV. The extracted cell steps 0.6 to
0.9 mV more than the schematic. Its wiring adds 5.8 fF from the hold node to
quiet nets, but 0.10 fF runs from ``st`` along the channel and couples about
2.9 mV of the swing at tt.

The step matters to the rows that store through the memory.

- The front end's pix rows (``pix_dark``, ``pix_full`` and ``pix_span``)
  store with the sequencer's strobe edge (design review DR12), so they carry
  the step. Both pix levels land 8 to 18 mV below what the memory tracked. A
  level near 1.05 V loses up to 17.5 mV of its margin to the lower limit, and
  one near 2.25 V gains 8 to 16 mV on the upper limit. The span changes by
  the spread between its two levels, at most 8.5 mV against 0.8 V.
- The pattern row fits a line through the eight written and read pairs, which
  takes up the common step and its linear spread alike. What remains is the
  bow of the step across the range. The 1.65 V step lies 0.8 to 1.2 mV off
  the line through the outer two at every corner, which leaves at most about
  0.8 mV of residual against the 36 mV limit.

Crossings and mismatch
----------------------

``make crossings`` runs the droop bench outside CI on the extracted cell at
four crossings of the operating range, kept in ``benches/crossings/pe.toml``.
The first two pair the process with the other end of supply and temperature.
The last two keep the locked slow and fast corners and swap their capacitor
and resistor corners, so that the passives work against the transistors.
Every figure below comes from that command.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, VDD, temperature, cap
     - droop (mV)
   * - fast_hot
     - ff, 3.0 V, 85 C, bcs
     - 0.331 nominal; 0.272 to 0.491 over 40 mismatch samples, sigma 0.0484
   * - slow_cold
     - ss, 3.0 V, -40 C, wcs
     - 0.0027
   * - slow_bcs
     - ss, 3.0 V, 85 C, bcs
     - 0.0515
   * - fast_wcs
     - ff, 3.6 V, -40 C, wcs
     - 0.0036

The fast and hot crossing is the design review's worst case for a saturated
pixel, which predicted 0.4 mV nominal and 0.7 mV at three sigma for a 2 um
switch. Its worst sample stays 20 times under the limit.

At slow_bcs the same leakage as at slow lands on the smaller capacitor. The
kit's cmim model gives 101 fF at bcs against 123.6 fF at wcs, which scales the
0.0418 mV of slow to 0.051 mV, close to the 0.0515 mV the crossing reads.
fast_wcs stays at a few microvolts, as fast does.

Not covered yet
---------------

- The memory's own benches write from a stiff source. The front end now
  exists and writes the memory in the PE, and how far one 1 us strobe from it
  leaves the hold node is its row store_drive, met at every corner (front end
  note, section Store drive).
- The cell has no LEF view yet (``jamloom:view:lef``).
