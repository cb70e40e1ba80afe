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
     - 0.3/1
     - store switch, its length chosen with the capacitor (see Sizing)
   * - xhold
     - cap_cmim
     - 5.5 x 5.5
     - hold capacitor, 46.3 fF typical, 41.7 fF at bcs and 50.8 fF at wcs from the kit's model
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
     - 3.0 to 3.6 V and 0 V; vss also ties the substrate, the bottom plate and the hold shield
   * - vbp
     - input
     - follower current bias; the memory's benches take it from a 1/2 um PMOS diode fed with 1 uA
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

Sizing
------

The first memory held 112 fF behind a 0.3/2 um switch, and its droop read
0.07 mV against 10 mV. Droop did not size it, and the PE's MIM and area are
short (design review DR43), so we sized the capacitor and the switch length
together by what they set.

- The pedestal that the switch leaves when ``st`` falls, and its spread over
  the range, which the pix rows carry and the pattern row fits away only in
  part.
- Droop over 100 us and the hold over a 20 ms frame at sf_hot, the leakiest
  corner of the specification.
- kT/C, 0.30 mV at 46 fF and 27 C and 0.34 mV at 41.7 fF and 85 C, far under
  every other term.

``benches/am2/sizing.py`` rewrites the switch length and the plate in a copy
of the project and runs the holdstep, droop, framehold and frontend benches on
the schematic. Each variant below is one run of
``.venv/bin/python benches/am2/sizing.py L:WxH``, and ``make sizing`` runs
them all. The capacitance is the kit's
cmim model at typ. The spread is the 2.25 V step less the 1.05 V step.

.. list-table::
   :header-rows: 1

   * - switch L (um)
     - plate (um)
     - C (fF)
     - step at tt, 1.05 / 1.65 / 2.25 V (mV)
     - spread at slow / sf_hot (mV)
     - droop at sf_hot (mV)
     - frame at sf_hot (%)
     - pix_span at slow (V)
   * - 2
     - 15.4 x 4.8
     - 112
     - -17.0 / -15.1 / -10.9
     - 8.1 / 9.0
     - 0.075
     - 1.31
     - 0.8223
   * - 2
     - 5.7 x 5.7
     - 49.6
     - -27.5 / -28.0 / -22.8
     - 11.2 / 12.4
     - 0.176
     - 2.85
     - 0.8303
   * - 1.5
     - 5.7 x 5.7
     - 49.6
     - -18.6 / -20.2 / -17.9
     - 5.6 / 6.5
     - 0.188
     - 3.05
     - 0.8252
   * - 1
     - 5.7 x 5.7
     - 49.6
     - -11.5 / -13.4 / -13.4
     - 1.3 / 1.6
     - 0.196
     - 3.18
     - 0.8199
   * - 1 (chosen)
     - 5.5 x 5.5
     - 46.3
     - -11.9 / -14.1 / -14.2
     - 1.1 / 1.4
     - 0.210
     - 3.38
     - 0.8201
   * - 0.7
     - 5.5 x 5.5
     - 46.3
     - -8.2 / -10.2 / -11.3
     - -1.0 / -1.1
     - 0.228
     - 3.67
     - 0.8174
   * - 0.45
     - 5.5 x 5.5
     - 46.3
     - -5.4 / -7.3 / -8.8
     - -2.2 / -2.5
     - 1.101
     - 17.4
     - 0.8154

We read three things from the table.

- Leakage hardly follows the switch length down to 0.7 um. Droop at sf_hot
  moves from 0.176 to 0.228 mV between 2 and 0.7 um at the same capacitance
  class, so it is not the channel that leaks but the drain junction and
  the gate overlap, which do not shrink with length. Only at 0.45 um does the
  short channel open, and the frame hold jumps to 17 %.
- The pedestal follows the channel charge and the capacitance. At 46 fF a
  2 um switch would step by up to 28 mV and spread by 12 mV, twice what the
  112 fF memory did. A 1 um switch steps by as much as the first memory and
  spreads by less.
- pix_span moves with the spread, since the dark pixel is stored high and the
  full one low. At slow the 2 um switch would add 8 mV to the span, and the
  1 um switch leaves it where the first memory had it, 20 mV above the row.

We chose a 1 um switch and a 5.5 x 5.5 um plate. Its capacitance stays inside
the plan's 40 to 60 fF at all three capacitor corners, and its frame hold of
3.4 % on the schematic lies under the reference chip's 4 %. A plate of
5.7 um would gain 0.2 % of frame hold for 3 um2 more of MIM. A store switch
of 0.7 um would lower the step by 3 mV and cost 0.3 % of frame hold and
3 mV of the span at slow.

Layout
------

``jamloom/blocks/memory.py`` reads the device list and every size from
``schematics/am2.spice`` and places the devices in two rows on either side of
one channel of Metal2 tracks.

- The lower row holds the store path: the follower's own n-well with its tap
  on ``out``, the follower, the substrate tie and the store switch.
- The upper row holds the read path: the read transmission gate and the
  current source in the vdd well, with its tap. It is drawn in a cell of its
  own and placed mirrored, so its terminals face the channel.
- Tracks are packed by left edge in three groups, the nets of the lower row
  alone first, the shared net ``out`` next, the upper row's nets last. A
  riser from one row then never passes a track of a net from the other, and
  the generator refuses a placement where two risers would still meet.
- Each port leaves the bottom edge on Metal3 and is labelled there, so two
  memories and the front end can abut on that edge in the PE. A port with a
  single terminal (``in``, ``st``, ``rd``, ``rdb``, ``vbp``) drops straight
  from beside it. ``rdb`` and ``vbp`` would cross the hold track on the way,
  so they first run left in Metal2 above the channel, to columns clear of it.
- The plate sits over both rows from the cell's left edge. Its top plate comes
  down through TopVia1 onto a Metal5 island to the right of the bottom plate,
  and a via stack takes it to the hold track.
- Planes on vss in Metal3 and Metal4 lie over the hold track, so neither the
  PE's block wiring in Metal3 nor its global lines in Metal4 can pass over it.
  The Metal3 plane is part of the vss port's column, one Via3 ties the Metal4
  plane to it, and a row of three Via4 ties the bottom plate to the Metal4
  plane. No other port's column crosses the planes, which the generator
  checks.

The cell has no guard ring of its own. A 0.45 um ptap in the store row ties
the substrate, and the PE's ring is to close round both memories and the front
end. ``jamloom/blocks/layout.toml`` lists three planes, the bottom plate on vss
under the MIM and the Metal3 and Metal4 planes over the Metal2 of ``hold``,
which the layout names with a text label only, so LVS still sees it as an
inner net. ``make layout-checks`` holds all three. A slot through either
shield or the loss of the Metal4 one fails the check, as
``tests/test_checks.py`` shows.

The devices, taps and capacitor are the kit's PCells. Besides wires, vias,
the shield and labels, our code draws the poly landing of each gate contact
and one n-well, pSD and ThickGateOx over each run of like devices, because
the kit's spacing rules for these layers are wider than the gaps between the
PCells' own shapes. The two n-wells, on ``out`` and on vdd, lie 2.14 um apart
across the channel, more than the kit's 1.8 um between wells of different
nets.

Inside the rows the active areas sit closer than in the primitives: 0.45 um
between like devices and 0.5 um beside a tap. Each gap keeps the Metal1 space
between a via pad and the neighbouring riser, and the tap's gap keeps the
PMOS run's pSD off the ntap's contacts. The upper row is moved left to start
where the lower one does. A first draw with the primitives' gaps measured
9.93 um by 7.78 um, 77.3 um2.

The cell measures 9.03 um by 7.78 um, 70.3 um2 from LVS in the sign-off run
of ``signoff/pe.toml``, against our row am2_area of 80 um2. DRC, LVS and
extraction pass there, with 13.4 fF of wiring capacitance. The first cell
took 193.6 um2. The plan's goal of 60 um2 is printed as the stretch row
am2_area_goal and stays open. The read row sets the width (two switches, the
current source and the vdd well's 1 um tap in a row) and the 2 um follower
most of the height. By our estimate from the PCells' sizes, drawing the
follower as two 1 um fingers would take about 1 um off the height and add about 1.3 um to the store row, which would bring
the cell near 61 um2; the row code places single fingers only.

Results
-------

Each figure comes from ``signoff run signoff/pe.toml`` on the extracted
netlist. The droop row is the specification's; store_lag and am2_area are our
own rows.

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
     - 0.00828
     - 0.103
     - 0.00847
     - 0.196
     - 0.00720
     - at most 10
   * - store_lag (mV)
     - 4.4e-5
     - 7.7e-6
     - 7.6e-6
     - 2.2e-6
     - 5.2e-5
     - at most 1

Droop at tt, fast and fs_cold is a few microvolts. At slow and sf_hot the
leakage of the off store switch into a far side at 0 V dominates. Against the
first memory, droop at sf_hot rose from 0.071 to 0.196 mV, a little more than
the ratio of the capacitors, 2.4.

The store level that gives a pix target moves with the follower's
gate-source voltage. The droop bench finds it by a DC sweep at each corner:
for 1.05 V at pix it is 0.250 V at tt, 0.248 V at slow, 0.256 V at fast,
0.333 V at sf_hot and 0.170 V at fs_cold.

The pix rows of the PE on its schematic, with this memory, from the same run:

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - slow
     - fast
     - sf_hot
     - fs_cold
     - limit
   * - pix_dark (V)
     - 2.033
     - 1.992
     - 2.077
     - 1.932
     - 2.136
     - 1.05 to 2.25
   * - pix_full (V)
     - 1.205
     - 1.172
     - 1.242
     - 1.110
     - 1.303
     - 1.05 to 2.25
   * - pix_span (V)
     - 0.8281
     - 0.8201
     - 0.8350
     - 0.8219
     - 0.8332
     - at least 0.8

Hand calculation
----------------

``tests/test_droop_hand.py`` runs the droop bench on the schematic at the slow
corner and, apart from it, the off store switch alone at its operating point
with the far side at 0 V and the hold node at the level for 2.25 V, and holds
the bench against the leakage current over 100 us on the hold capacitance at
wcs within 0.7 to 1.4, which catches a factor of two.

``tests/test_store_second.py`` reads the store lag of a 6 ns strobe, where it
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
after. No row reads these figures. They come from
``signoff sim signoff/pe.toml holdstep --corner tt,slow,fast,sf_hot,fs_cold``
on the extracted cell, and with ``--schematic`` at tt. The hand figures come
from ``tests/test_holdstep.py``.

.. list-table::
   :header-rows: 1

   * - case
     - 1.05 V (mV)
     - 1.65 V (mV)
     - 2.25 V (mV)
     - spread (mV)
   * - tt
     - -12.42
     - -14.79
     - -15.15
     - -2.74
   * - slow
     - -12.30
     - -13.71
     - -11.65
     - 0.65
   * - fast
     - -10.72
     - -13.62
     - -15.91
     - -5.19
   * - sf_hot
     - -13.28
     - -14.67
     - -12.32
     - 0.96
   * - fs_cold
     - -10.03
     - -12.35
     - -14.42
     - -4.39
   * - tt, schematic
     - -11.94
     - -14.05
     - -14.22
     - -2.29
   * - tt, hand, half split
     - -35.43
     - -26.33
     - -17.46
     - 17.97
   * - tt, hand, with return
     - -11.93
     - -13.40
     - -13.73
     - -1.80

Over the 1.2 V range the spread is a gain error of at most 0.43 % (fast).

For the hand figures, the channel of the 0.3/1 um switch holds
W L Cox (V_GS - V_T) with its gate at vdd, and the overlap adds W C_ov times
the full swing of ``st``. The test's runs on the kit models at tt give Cox
3.74 fF/um2, W C_ov 0.10 to 0.11 fF, V_T 0.74, 0.87 and 0.99 V at the three
stored levels, 46.8 fF on the hold node and a follower gain of 0.998. Splitting
the channel charge evenly between the two ends gives the half split, an upper
bound. A 10 ns fall is slow for this switch, which conducts for much of it and
returns most of its charge to the stiff far side. Integrating that return over
a linear fall (the switch-induced error model of Sheu and Hu) gives the second
hand row, within 5 % of the schematic bench. The return grows with the
overdrive, so the step no longer shrinks as the level rises, as it did with the
2 um switch. The test holds the bench under the half split and within 10 % of
the figure with return, and the bench and the hand figure must order the three
levels alike.

The extracted cell steps 0.5 to 0.9 mV more than the schematic at tt. Its
wiring adds 0.08 fF from ``st`` to the hold node, about 5.6 mV of the
strobe's swing over the node, most of which the switch's own return takes
back.

The step matters to the rows that store through the memory.

- The front end's pix rows store with the sequencer's strobe edge, so they
  carry the step. From stiff sources the three levels land 10 to 16 mV below
  what the memory tracked. The span changes by the spread between its two levels, at most
  5.2 mV against 0.8 V, and at slow, where the span is least, by 0.7 mV.
- The pattern row fits a line through the eight written and read pairs, which
  takes up the common step and its linear spread alike. What remains is the
  bow of the step across the range, the 1.65 V step against the line through
  the outer two, 0.1 to 1.9 mV at the five corners against the 36 mV limit.

Frame hold
----------

The reference chip keeps a pixel for 20 ms on about 40 fF with an error under
4 % ("An SIMD Programmable Vision Chip with High-Speed Focal Plane Image
Processing", section 4.2), and we print the same figure. The ``framehold`` bench is the droop bench run to 20.01 ms with
the same six cases, and ``python -m jamloom.analysis.droop frame`` gives the
largest change at pix from 1 us after the switch opens to 20 ms, in percent of
the 1.2 V range. It sets ngspice's gmin to 1e-15 S and says so in the deck. A
run at the default gmin of 1e-12 S gave the same figures at slow and sf_hot to
five digits, so the drift is the devices' and not the simulator's. No row reads
it. From ``signoff sim signoff/pe.toml framehold --corner
tt,slow,fast,sf_hot,fs_cold`` on the extracted cell:

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - slow
     - fast
     - sf_hot
     - fs_cold
   * - frame hold (%)
     - 0.10
     - 1.76
     - 0.17
     - 3.16
     - 0.11
   * - frame hold (mV)
     - 1.2
     - 21.1
     - 2.0
     - 37.9
     - 1.3

At sf_hot the memory loses 3.2 % of the range in a frame, under the
reference chip's 4 %. The first memory lost 1.31 % there on the schematic.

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
     - 1.010 nominal; 0.851 to 1.995 over 40 mismatch samples, sigma 0.261
   * - slow_cold
     - ss, 3.0 V, -40 C, wcs
     - 0.0075
   * - slow_bcs
     - ss, 3.0 V, 85 C, bcs
     - 0.122
   * - fast_wcs
     - ff, 3.6 V, -40 C, wcs
     - 0.0083

The fast and hot crossing is the design review's worst case for a saturated
pixel. Its worst sample stays 5 times under the limit. The first memory
read 0.331 mV there, and its worst sample 0.491 mV.

At slow_bcs the same leakage as at slow lands on the smaller capacitor, 41.7
against 50.8 fF, which scales the 0.103 mV of slow to 0.125 mV, close to the
0.122 mV the crossing reads. fast_wcs stays at a few microvolts, as fast does.

The frame hold does not hold up at the fast and hot crossing. ``signoff sim
benches/crossings/pe.toml framehold --corner fast_hot`` reads 16.6 % of the
range (200 mV) on the extracted cell. On the schematic at that crossing, one
run each in a copy of the project whose schematic had the store switch and
plate rewritten, the 46 fF memory loses 17.9 % with a 1 um switch, 15.5 % with 1.5 um
and 13.9 % with 2 um, and the first memory's 112 fF with 2 um lost 5.8 %. Most of
the leakage there does not follow the switch length, and the loss follows
the capacitance alone, so 4 % at that crossing would take about 160 fF with a
2 um switch, three times the plan's hold capacitance. The item stays listed as
``jamloom:memory:frame_hold_fast_hot``.

Not covered yet
---------------

- The memory's own benches write from a stiff source. The front end now
  exists and writes the memory in the PE, and how far one 1 us strobe from it
  leaves the hold node is its row store_drive, met at every corner (front end
  note, section Store drive).
- The cell has no LEF view yet (``jamloom:view:lef``).
- The PE's ring, which the memory relies on for its guard, is not drawn yet.
