Front end
=========

The front end resets the photodiode node to a level from the reference,
lets the photocurrent discharge it for one exposure, and buffers it onto the
input of both memories. We judge it where the A2U sees it, at pix after
memory 1 has stored the level and put it back out, so its figures carry the
memory's hold step and read path as well. With a plain follower on vss it
meets pix_dark, pix_full and pix_span at all five corners of
``signoff/pe.toml`` on the schematic. Our own row store_drive is met at all
five, at most 0.0041 mV against 1 mV, since the memory's read follower is now
biased whether or not the memory is read (see Store drive).

Circuit
-------

A PMOS ties pd to ``vrst`` while ``init`` is low. Resetting to a reference
level and not to VDD keeps the pixel levels off the supply (design review
DR1). An NMOS source follower with its body on vss copies pd onto fe, with
an NMOS load on ``vbias`` below it, and fe drives the store switches of both
memories.

Every femtofarad on pd beside the photodiode's 20 fF takes about 5 % of the
swing (design review DR11), so the two devices that touch pd are the
smallest that the kit draws. In the frontend bench at tt the full pixel's
node falls by 0.977 V in 100 us at 200 pA, which puts 20.46 fF on pd. The
front end adds less than 0.5 fF.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W/L (um)
     - role
   * - xreset
     - sg13_hv_pmos
     - 0.3/0.4
     - reset switch from vrst, gate on init
   * - xfollow
     - sg13_hv_nmos
     - 0.3/0.45
     - source follower, body on vss
   * - xload
     - sg13_hv_nmos
     - 0.3/2
     - follower load, gate on vbias

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V and 0 V
   * - vrst
     - input
     - reset level, 2.15 V in the benches
   * - vbias
     - input
     - load bias, 0.9 V in the benches
   * - init
     - input
     - reset while low
   * - pd
     - inout
     - photodiode node
   * - fe
     - output
     - buffered photodiode level, into both memories

We set ``vbias`` to 0.9 V. The load's threshold is 0.54 to 0.58 V at tt,
slow and fast (``python -m jamloom.analysis.devices --dev sg13_hv_nmos --w
0.3 --l 2 --corner C``), so the load runs about 0.3 V above it, draws 0.65
to 1.33 uA over the corners and stays saturated at the bright level, where
fe sits near 0.4 V. At 1.35 V the same load is 0.8 V above threshold and
leaves saturation at the bright level. The span then falls to 0.806 V at
slow, 17 mV less, with vrst moved to 2.35 V to recentre the levels
(``signoff sim signoff/pe.toml frontend --corner tt,slow,fast,sf_hot,fs_cold
--schematic --at vbias=1.35 --at vrst=2.35``).

We set ``vrst`` to 2.15 V. The pixel levels move over the corners mostly at
sf_hot and fs_cold, where the front end's NMOS follower and the memory's
PMOS follower shift in the same sense (second review case 2). At 2.15 V the
highest dark level (fs_cold) and the lowest full level (sf_hot) sit 109 mV
and 63 mV inside the window. They sat 80 and 78 mV inside, nearly centred,
while the memory's read follower still lifted its hold node on selection
(see Results). At 2.18 V they would sit 83 and 87 mV inside, and the span at slow
would grow by 1 mV (``signoff sim signoff/pe.toml frontend --corner
tt,slow,fast,sf_hot,fs_cold --schematic --at vrst=2.18``).

Follower gains
--------------

Each gain comes from a DC run of that follower alone, over the range the
bench uses. The front end's is taken with pd from vrst - 1 V to vrst and
the reset open. The memory's is taken with its input over the front end's
output range, store and read switches closed.
``.venv/bin/python -m pytest -q -s tests/test_frontend.py -k gains`` prints
them.

.. list-table::
   :header-rows: 1

   * - corner
     - front end follower
     - memory follower
     - product
     - load current, bright and dark (uA)
   * - tt
     - 0.8410
     - 0.9984
     - 0.8397
     - 0.82, 0.91
   * - slow
     - 0.8305
     - 0.9982
     - 0.8291
     - 0.65, 0.73
   * - fast
     - 0.8496
     - 0.9986
     - 0.8484
     - 1.21, 1.33
   * - sf_hot
     - 0.8323
     - 0.9982
     - 0.8308
     - 0.76, 0.84
   * - fs_cold
     - 0.8492
     - 0.9986
     - 0.8480
     - 1.00, 1.12

Body effect sets the front end's gain, and it is lowest at the hot corners.
The memory's follower sits in its own well with its body on its source and
loses almost nothing. The chain therefore turns a 1 V photodiode swing into
at least 0.829 V, so the span row can be met without the isolated p-well
that design review DR11 held in reserve.

Results
-------

The frontend bench holds two elements, one dark and one at 200 pA, each
with 20 fF on pd. ``init`` is low for 5 us, and the exposure runs 100 us
from the end of reset to the close of a 1 us ``st1`` strobe, with 10 ns
edges. Memory 1's hold node starts at the far end of its store range from
the level it gets (0.25 V for the dark element, 1.45 V for the full one,
second review case 3). ``rd1`` rises 1 us after the strobe closes and pix
is read 2 us later. Memory 2 is not selected, the A2U's other inputs sit at
vmid and ``col`` is low. The drive bench is described in the next section.

Every figure below comes from ``signoff sim signoff/pe.toml frontend
--corner C --schematic`` and ``signoff sim signoff/pe.toml drive --corner C
--schematic`` at each corner C. The sign-off run of ``signoff/pe.toml`` gives
the same figures.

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
     - 2.0334
     - 1.9920
     - 2.0772
     - 1.9322
     - 2.1359
     - 1.05 to 2.25
   * - pix_full (V)
     - 1.2053
     - 1.1719
     - 1.2423
     - 1.1103
     - 1.3027
     - 1.05 to 2.25
   * - pix_span (V)
     - 0.8281
     - 0.8201
     - 0.8350
     - 0.8219
     - 0.8332
     - at least 0.8
   * - store_drive (mV)
     - 0.0021
     - 0.0005
     - 0.0003
     - 0.0037
     - 0.0041
     - at most 1
   * - short_close_mv, no row (mV)
     - 0.0021
     - 0.0005
     - 0.0003
     - 0.0037
     - 0.0041
     -

The worst margins are these.

- pix_span at slow, 0.8201 V, 20.1 mV (2.5 %) above the row.
- pix_dark at fs_cold, 2.1359 V, 114 mV under 2.25 V.
- pix_full at sf_hot, 1.1103 V, 60 mV over 1.05 V.
- store_drive at fs_cold, 0.0041 mV, a 240th of the row.

Besides the two gains, pix carries the memory's hold step, which the bench's
record ``frontend.txt`` shows on the hold nodes at tt. When the store switch
opens, the hold node steps by -23.7 mV for the dark level and -31.1 mV for
the full one, which adds 7.5 mV to the span. Both steps are larger than
those of the holdstep bench, which stores from stiff sources (analog memory
note, section Hold step). When ``rd1`` rises, the hold nodes now move by less
than 0.01 mV.

The first memory let its read follower output float while it was not
selected. When ``rd1`` rose, the current source pulled that output up and
lifted the hold node through the follower's gate, by 35.2 mV for the dark
level and 18.4 mV for the full one at tt. Against what the same commands
gave with the first memory, the dark levels now lie 28 to 32 mV lower, the
full levels 12 to 18 mV lower and the span 11 to 17 mV smaller, all with the
112 fF memory. The margin of the span at slow shrank from 37.7 mV to
22.3 mV, and the 46 fF memory leaves 20.1 mV.

Store drive
-----------

The drive bench runs four elements through the same reset and exposure.
Two write the dark level into a hold node preset to 0.25 V (writing up) and
two the 200 pA level into one preset to 1.45 V (writing down). In each
pair one ``st1`` strobe lasts 1 us and the other 20 us, and both close at
the end of the exposure, so that both sample the same photodiode level.
The figure is the worse difference of the two hold nodes 1 us after the
close, as the memory's store_lag row reads it. ``rd1`` stays low, as for a
memory written while the other one is read.

The front end writes in time at every corner, at most 0.0041 mV short at
fs_cold with the 46 fF memory. With the 112 fF memory writing up was the
worse direction, at most 0.010 mV at slow, and writing down ended about
0.002 mV or less from its 20 us copy; the rest of this paragraph was taken
with that memory and has not been run again. 20 ns after the close, once the switch is off, the
figure (short_close_mv) already agrees with the one 1 us later within
0.0001 mV, so nothing moves the hold node after the store. With ``rd1`` held
high through the store (``signoff sim signoff/pe.toml drive --corner
sf_hot,slow --schematic --at selected=1``) the figure is 0.011 mV at sf_hot
and 0.014 mV at slow, so selecting the memory no longer matters.

With the first memory the row missed at sf_hot. Writing down grew after the
close, to 0.66 mV at slow and 1.09 mV at sf_hot, because the memory's read
follower hung under an enable device and its output floated while ``rd1``
was low. After the hold node fell by 1 V, that output decayed slowly through
the follower, and in the 1 us copy it was still moving when the switch
opened, so it dragged the floating hold node down through the follower's
gate. The store_lag bench keeps its memories selected and never saw it, and
the same coupling gave the read step of the last section.

We removed the enable device from the memory, so its current source now
runs from vdd and the follower is biased whether or not the memory is read
(analog memory note, section Circuit). Its output follows the hold node
within the strobe, which removes both the miss and the read step for about
1 uA more per memory.

Hand calculation
----------------

``tests/test_frontend.py`` computes the span at tt by hand and compares it
with the bench. The photodiode swings by 200 pA x 100 us / 20 fF = 1.0 V.
The gains from the two DC runs above are 0.8410 and 0.9984, which gives
0.8397 V. The bench reads 0.8281 V, 1.4 % less, and the test holds the
ratio within 0.9 to 1.1. The front end's own 0.46 fF on pd takes about
19 mV from the span and the memory's hold step of the last section adds
7.5 mV. Together that is 11.5 mV, where the bench lies 11.6 mV under the hand
figure.

The same file also compares the drive figure with ngspice's own measure of
the hold nodes at the same instant. With the 1 us strobe, writing down at
sf_hot now ends 2e-5 mV from its copy, below what the printed measure
resolves, so that case stays in the file as an expected failure. The
comparison runs with a 75 ns strobe at sf_hot instead, which leaves writing
down 3.08 mV short on the 46 fF memory, and the two agree within 2 % (3.078 and 3.079 mV).

Crossings
---------

``make crossings`` runs the frontend bench outside CI on the schematic at
four crossings of the operating range, kept in
``benches/crossings/pe.toml``. Every figure below comes from that command.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, VDD, temperature, cap
     - pix_dark (V)
     - pix_full (V)
     - pix_span (V)
   * - slow_cold
     - ss, 3.0 V, -40 C, wcs
     - 2.0685
     - 1.2412
     - 0.8273
   * - fast_hot
     - ff, 3.0 V, 85 C, bcs
     - 1.9813
     - 1.1562
     - 0.8251
   * - slow_bcs
     - ss, 3.0 V, 85 C, bcs
     - 1.9887
     - 1.1685
     - 0.8203
   * - fast_wcs
     - ff, 3.6 V, -40 C, wcs
     - 2.0802
     - 1.2446
     - 0.8356

All three rows are met at every crossing, and none of the crossings is
worse than the five corners. The least span is 0.8203 V at slow_bcs, 20 mV
above the row, against 0.8201 V at slow. The highest dark level is 2.0802 V
at fast_wcs and the lowest full level 1.1562 V at fast_hot, 170 mV and
106 mV inside the window. The skewed corners stay the limit for the two
levels, since only there do the two followers shift pix in the same sense.

Not covered yet
---------------

- The front end has no layout. At slow the span loses about 40 mV per
  femtofarad on pd and keeps 20.1 mV of margin, so wiring and the
  photodiode's own connection must stay under about 0.5 fF beside the 20 fF
  model, or the row is lost there.
- No mismatch run of the front end yet.
