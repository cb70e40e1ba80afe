Matched primitives
==================

The primitives are the matched devices that the central cells are built
from. Each one is a command and a Python function, draws its devices as the
kit's SG13_dev PCells and writes its GDS together with a SPICE netlist
rendered by jinja2 from the same parameters. Our code draws only the wires,
vias, rings, shields and labels between the PCells.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - function
     - ports of the netlist
   * - ``jamloom pair``
     - ``prims.pair(dev, w, l, nf, pattern, dummies)``
     - da db ga gb s, and the bulk (vss for NMOS, vdd for PMOS)
   * - ``jamloom mirror``
     - ``prims.mirror(dev, ratio, centroid)``
     - d, then o1, o2 and so on for each output, s, bulk
   * - ``jamloom caparray``
     - ``prims.caparray(dev, units, centroid, shield)``
     - a b c, and vss with ``--shield``
   * - ``jamloom ring``
     - ``prims.ring_canvas(path, kind)``, or ``prims.guard_ring(canvas, kind)`` inside a generator
     - those of the ringed cell, and the ring's net where the cell has no port of that name

Each command writes into ``build/`` unless ``-o`` names the GDS file. The
netlist goes beside it with the suffix ``.spice``, and the top cell and the
subcircuit take the file's stem as their name. The command prints both paths
and the cell's size.

Bad input ends in one line on stderr and exit code 2, before anything is
drawn, so no file is written. The cases are an unknown device, a width or
length outside the kit's range, a pattern whose letters are not the devices
or whose centroids differ, a ratio that is not whole numbers of at least 1, a
unit count that cannot be centred, a ring kind other than ptap or ntap, and
a GDS to ring that does not exist, cannot be read or holds no cell.
``tests/test_cli.py`` runs each of them.

Pair
----

The fingers of A and B are separate one-finger PCells on one baseline, in the
order of the pattern, with dummies tied to the bulk at both ends and a bulk
tap at the right. Each finger's drain and source alternate sides, so that
neighbouring fingers share no diffusion. A Metal1 riser from every terminal
meets one Metal2 track per net above the row.

The generator refuses a pattern whose A and B centroids differ unless it is
asked for an unbalanced placement. That option exists so that the
broken_centroid fault can draw such a pair and let the centroid check catch
it.

Mirror
------

The ratio names the diode first, then each output. With ``--centroid`` every
count is doubled, one half of the fingers is spread evenly and the other half
mirrors it, so that 1:1:2 becomes CABCCBAC with A the diode. Every device
then has its centroid at the middle of the row. All gates sit on the diode's
drain d. A tap at each end keeps every finger within the latch-up distance of
one, which a single tap did not for the 1:1:2 PMOS mirror (rule LU.a).

Capacitor array
---------------

The units sit in one row. A centroid array repeats ABBA, so a unit count
that is not a multiple of four cannot be centred. The bottom plates are
joined by one Metal5 sheet as the common plate c. Half a leaves upwards and
half b downwards on TopMetal1 straps, so the straps never cross. The units
stand 2 um apart, so that their TopMetal1 keeps its 1.64 um spacing. With
``--shield`` a ptap ring on vss surrounds the array, and a Metal4 plane under
it is tied to the ring by via stacks along both side bars.

Ring
----

The ring command reads the single top cell of a GDS file, flattens it one
level into a new top cell so that its port labels stay on top, and draws the
ring from the kit's tap cells. Where the cell labels a Metal2 track of the
ring's net, the track is extended to the nearer free side bar and joined to
it by a via. The ring's netlist is the inner cell's, renamed.

Sign-off
--------

The four cells of ``signoff/prims.toml`` are made by the commands in the
Makefile (``make prims``). The pair, the mirror and the ringed pair are
extracted with wire resistance, since resistance in the shared source is
what unbalances them at DC.

.. list-table::
   :header-rows: 1

   * - cell
     - command
     - area (LVS)
   * - pair_abba
     - ``jamloom pair --dev sg13_hv_nmos --w 2 --l 0.45 --nf 4 --pattern ABBA --dummies 1``
     - 68.4 um2
   * - mirror_112
     - ``jamloom mirror --dev sg13_hv_pmos --ratio 1:1:2 --centroid``
     - 149.0 um2
   * - caparray_4
     - ``jamloom caparray --dev cap_cmim --units 4 --centroid --shield``
     - 432.9 um2
   * - ring_pair
     - ``jamloom ring --kind ptap --around build/prims/pair_abba.gds``
     - 126.2 um2

The benches are in ``benches/prims/`` and their measurement in
``jamloom/analysis/match.py``.

* pair holds A as a diode at 10 uA, gives B the same gate and copies A's
  drain voltage onto B's drain. The figure is the difference of the two
  currents over their mean.
* mirror draws 10 uA out of the diode and holds both outputs at its voltage.
  The figure is the larger departure of an output from its ratio.
* caparray drives the common plate with 1 V of AC at 1 MHz and holds both
  halves at ground. The figure is the departure of the ratio of their
  capacitances from one.

Figures of ``signoff run signoff/prims.toml`` after extraction, which ended
in SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - pair_match
     - at most 0.5 %
     - 0.0032 %
     - 0.0027 %
     - 0.0040 %
   * - mirror_ratio
     - at most 1 %
     - 0.0126 %
     - 0.0112 %
     - 0.0146 %
   * - cap_ratio
     - at most 1 %
     - 0.109 %
     - 0.099 %
     - 0.121 %

On the schematic every figure reads 0. The capacitor array's error comes
from its wiring, which couples a little more of half a (1.83 fF) than of half
b (1.74 fF) to the common plate. ring_pair is measured by no bench, since no
row names it. It is held to DRC, LVS and extraction and to the shields check.

Each measurement is compared once with a second simulation on a schematic
netlist at tt (``tests/test_match.py``):

.. list-table::
   :header-rows: 1

   * - case
     - expected
     - measured
   * - pair with B's fingers 1 % wider
     - 0.995 % from the width ratio
     - 1.066 %
   * - mirror with three fingers of o2 instead of four
     - 25 %
     - 25.0 %
   * - capacitance of half a
     - 76.6 fF from the cmim area and edge constants
     - 76.6 fF
   * - one unit of half a 10 % larger in area
     - 4.95 %
     - 4.95 %

Own layout checks
-----------------

Extraction sees neither a missing guard ring nor an off-centre pattern, so
two checks of our own read the GDS. ``make layout-checks`` runs them on the
four primitives and on am2.

* ``jamloom.checks.shields`` reads the table of the package,
  ``jamloom/prims/layout.toml`` or ``jamloom/blocks/layout.toml``. It fails
  where a listed ring is absent, open or carries no label of its net through
  metal, where a listed plane is absent, short of what it must lie under or
  off its net, where a closed ring is not listed, and where a cell has no
  entry.
* ``jamloom.checks.centroid`` finds each device of a matched group by the
  nets on its source and drain, through the layout's own connectivity, and
  fails where the area-weighted centroids of the drawn gates of a group
  differ by more than the 0.005 um grid. For the capacitor array the devices
  are the MIM plates, told apart by their top plate.

Two faults of ``signoff/prims.toml`` plant what these checks are for. Each
patches the Makefile, so the layout is still drawn and still matches its
netlist.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - no_ring
     - ring_pair drawn by the pair command alone
     - shields: ptap ring on vss is absent
   * - broken_centroid
     - pair_abba drawn as AABB with the unbalanced option
     - centroid: da and db differ by 3.46 um, two finger pitches

Known weaknesses:

* The ring command labels the ring with its net. Where the ringed cell has
  no track of that net, the label is all that ties the ring, and the shields
  check counts it as tied.
* The shields check reads "under" in plan view only. It does not check that
  the plane's layer lies below the other in the stack.

Generation time
---------------

``benches/speed.py`` runs each example command five times as a user would,
interpreter start and kit library load included, and prints the median. It
runs the memory's layout generation the same way, and in every round a bare
KLayout run of ``benches/one_pcell.py`` that places one nmosHV, to which each
median is given as a ratio. The README gives its figures. It is a benchmark,
not a test with a time limit, and any failed run stops it with one line.
