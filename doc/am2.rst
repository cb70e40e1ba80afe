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
1.05 to 2.25 V at pix. The follower's current source hangs under an enable
device, so only the selected memory draws current. A transmission gate puts
the follower output on pix, since neither device alone conducts over 1.05 to
2.25 V at 3.0 V.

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
     - follower current source, gate on vbp
   * - xenable
     - sg13_hv_pmos
     - 1/0.4
     - bias enable, gate on rdb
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
     - read select, true and complement; rdb low also turns on the follower current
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
(read PMOS, current source, enable) and the follower's own well tapped apart.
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

The cell measures 23.1 um by 8.8 um, 203.48 um2 from LVS in the sign-off run
of ``signoff/pe.toml``. DRC, LVS and extraction pass there, with 19.5 fF of
wiring capacitance.

Two such cells alone would take 68 % of the 600 um2 of the PE. The single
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
     - 0.0067
     - 0.043
     - 0.0031
     - 0.072
     - 0.0029
     - at most 10
   * - store_lag (mV)
     - 2.8e-7
     - 4.1e-7
     - 7.9e-7
     - 3.5e-7
     - 1.2e-6
     - at most 1

Droop at tt, fast and fs_cold is a few microvolts and of either sign from
case to case. At slow and sf_hot the leakage of the off store switch into a far side
at 0 V dominates, and the three low far-side cases lead.

The store level that gives a pix target moves with the follower's
gate-source voltage. The droop bench finds it by a DC sweep at each corner:
for 1.05 V at pix it is 0.254 V at tt and slow, 0.258 V at fast, 0.336 V at
sf_hot and 0.173 V at fs_cold. The follower alone moves pix by about 80 mV at
the skewed corners and by 4 mV at slow and fast.

Hand calculation
----------------

``tests/test_droop_hand.py`` runs the droop bench on the schematic at the slow
corner and, apart from it, the off store switch alone at its operating point
with the far side at 0 V and the hold node at the level for 2.25 V. The
switch leaks 55.8 fA, which over 100 us on 123.6 fF (the kit's cmim model at
wcs) gives 0.0451 mV. The bench reads 0.0442 mV for that case. The test
holds the ratio within 0.7 to 1.4, which catches a factor of two.

``tests/test_store_second.py`` reads the store lag of a 15 ns strobe, where it
is large, both with our measurement and with ngspice's own measure at the
same instant, and holds them within 2 %.

Crossings and mismatch
----------------------

``make crossings`` runs the droop bench outside CI on the extracted cell at
two crossings of the operating range, kept in ``benches/crossings/pe.toml``.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, VDD, temperature, cap
     - droop (mV)
   * - fast_hot
     - ff, 3.0 V, 85 C, bcs
     - 0.333 nominal; 0.300 to 0.520 over 40 mismatch samples, sigma 0.053
   * - slow_cold
     - ss, 3.0 V, -40 C, wcs
     - 0.0026

The fast and hot crossing is the design review's worst case for a saturated
pixel, which predicted 0.4 mV nominal and 0.7 mV at three sigma for a 2 um
switch. Its worst sample stays 19 times under the limit.

Not covered yet
---------------

- The front end that drives ``in`` is not built, so the store bench writes
  from a stiff source. The lag that a weak front end pull-down leaves is open
  as ``jamloom:review:store_drive``.
- The cell has no LEF view yet (``jamloom:view:lef``).
