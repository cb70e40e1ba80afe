# jamloom

jamloom draws matched layout primitives for the IHP SG13G2 3.3 V devices
(sg13_hv_nmos, sg13_hv_pmos, cap_cmim) and builds from them the processing
element of a SIMD vision chip. Each element holds a photodiode front end, two
track-and-hold analog memories ([AM]2) and an analog arithmetic unit of four
five-transistor multipliers on one shared load. Four elements form a 2x2 tile,
mirrored about both axes, which is the block that is signed off whole.

## What is built

| cell | what it is | state |
| --- | --- | --- |
| pair_abba, mirror_112, caparray_4, ring_pair | the matched primitives, each made by its command | drawn, DRC, LVS and extraction clean, every row of `signoff/prims.toml` met at tt, slow and fast, see `doc/prims.rst` |
| am2 | analog memory: 1 um store switch, 46 fF hold capacitor on cap_cmim over the devices, PMOS read follower in its own well with a current source that stays on, transmission-gate read switch onto pix | drawn in two rows, 70.3 um2 with its ports on the bottom edge; DRC, LVS and extraction clean, droop, store_lag and our row am2_area met at all five corners of `signoff/pe.toml`, see `doc/am2.rst` |
| a2u | four triode-pair multipliers on two summing nodes, each held by an amplifier that a zero phase (`az`) nulls against a replica level, a mirror and a linear load, chosen by the multiplier study | schematic only (`schematics/a2u.spice`); on the schematic swing, twotone and settle are met at all five corners and offset at tt over 40 samples, window (1.0 V at slow and sf_hot), window4 (1.1 V at four corners) and our pixel_offset are missed (`signoff run signoff/pe.toml`), see `doc/multiplier_study.rst` |
| frontend | reset PMOS to vrst, NMOS follower and NMOS load on vbias | schematic only (`schematics/frontend.spice`), see `doc/frontend.rst` |
| pe | front end, two am2, the a2u and the select inverters, sharing one vbp, which comes from an 8/16 um PMOS diode fed with 1 uA | schematic only (`schematics/pe.spice`); pix_dark, pix_full, pix_span and our store_drive met at all five corners on the schematic, with vbp from the 1/2 um diode of the front end's and memory's benches |
| tile | four PEs mirrored about both axes | not built, see signoff/pending |

The memory's schematic is `schematics/am2.spice`, written as a SPICE
subcircuit. The layout generator `jamloom/blocks/memory.py` reads the device
list and every size from it and places the devices from its own placement
description, so schematic and layout cannot disagree on a size. Devices are
the kit's SG13_dev PCells. Our code draws wires, vias, rings, shields and labels, and
the gate contacts, wells and implants that join neighbouring PCells. The
memory is described in `doc/am2.rst`, and the design review with the runs
that cover each finding in `doc/design_review.rst`.

Open items of the whole brief stand in `signoff/pending`, one row each.

## Set-up and the two commands

On a fresh machine with the tools below, from the project's root:

    make signoff     # builds every layout and signs off every configuration in signoff/
    make test        # the Python tests

Both create the virtual environment `.venv` with the package and its
dependencies first. `make check` runs the tests, the sign-off and our own
layout checks and then prints `signoff/pending`; `.ci/run` does the same on
CI after installing the system packages it needs.

## Primitives

After `make venv` the command `jamloom` is in `.venv/bin`. Each primitive
command writes a GDS and its SPICE netlist into `build/` unless `-o` names the
GDS file, and prints what it wrote.

    jamloom pair --dev sg13_hv_nmos --w 2 --l 0.45 --nf 4 --pattern ABBA --dummies 1 -o build/pair.gds
    jamloom mirror --dev sg13_hv_pmos --ratio 1:1:2 --centroid
    jamloom caparray --dev cap_cmim --units 4 --centroid --shield
    jamloom ring --kind ptap --around build/pair.gds

Bad input ends in one line and exit code 2, and writes no file. `make prims`
builds the four signed-off cells into `build/prims/`, and
`make layout-checks` runs the shields and centroid checks on them and on
am2. The primitives, their figures and the checks are described in
`doc/prims.rst`.

Generation time, median of five runs of `benches/speed.py` pinned to one
core, interpreter start and kit library load included. The am2 row runs the
command of the Makefile's rule for `build/gds/am2.gds`. We give each time as
a ratio to a bare KLayout run, `klayout -zz -r benches/one_pcell.py`, which
loads the kit's SG13_dev library as our generators do, places one nmosHV and
writes it. The bench runs this baseline in every round among the others, so
machine load falls on it as well.

| command | median | ratio to klayout one_pcell.py |
| --- | --- | --- |
| klayout one_pcell.py | 3.83 s | 1.00 |
| jamloom pair | 1.06 s | 0.28 |
| jamloom mirror | 0.83 s | 0.22 |
| jamloom caparray | 1.15 s | 0.30 |
| jamloom ring | 1.09 s | 0.29 |
| klayout build.py cell=am2 | 3.80 s | 0.99 |

The figures are from one run of
`taskset -c 3 .venv/bin/python benches/speed.py --runs 5` on the shielded
two-row am2 of commit bb6361e, with no other job of ours running. Most of the
baseline is KLayout's own start, so am2 comes out close to it and the
primitives, which start the package's interpreter instead, well below it.
Earlier runs gave 1.06 for the single-row am2 and 1.02 for the first two-row
draw, each on a busy machine. A change to the memory's layout needs a new run.

## Characterising a cell

`jamloom cell` runs `signoff sim` on every bench of a cell's rows in
`signoff/pe.toml`, at one corner or all of them, and shows signoff's output
and its table. It judges nothing itself. A cell that is not laid out yet is
simulated on its schematic.

    jamloom cell a2u --corner all --mc 40 --signoff

`--mc N` adds the offset bench over N mismatch samples at tt, and
`--signoff` ends with `signoff run signoff/pe.toml` and exits with its
status. Each run keeps its folder under `build/signoff/pe.cell.CELL/`.

signoff prints nothing until a bench's last run ends, so while it runs we
print a line each time it begins another run, such as
`offset at tt, 40 mismatch samples: 7 of 40 samples started, 1:52 so far`,
and at least one a minute. Each table names its rows as `signoff/pe.toml`
does, and each row's description follows the table.

## Sizing the memory

`make sizing` runs `benches/am2/sizing.py` outside CI. It copies the project,
rewrites the store switch's length and the hold plate of `schematics/am2.spice`
for each variant, and runs the holdstep, droop, framehold and frontend benches
on the schematic. The table and the choice are in `doc/am2.rst`, section
Sizing.

## The multiplier study

`make study` runs the topology study outside CI: the seven recorded attempts
of `tests/cases/study/attempts.toml` through the study's gates at tt, fast,
slow and the slow and cold crossing, then the hand analysis of the gain, the
hold bench at sf_hot and the step and pinned benches at the five corners.
Attempts 1 to 3 run the DC benches of `benches/study/`. Attempts 4 to 7 have
a zero phase, so they run the transients of `benches/a2u/`, which power up
and run the zero before any figure, and 40 mismatch samples of the offset
bench each; the chosen attempt also prints its offset by device group. The
measurements (window grid and fit, the zeroed benches' plateaus, two-tone
spectrum, settling, device parameters, gain) are in `jamloom/analysis/`, and
the results in `doc/multiplier_study.rst`.

`benches/a2u/window.sp` is written by `benches/a2u/grid.py`; run it again
after a change of the grid's timing.

## From Python

The generators run from the package's own interpreter and under
`klayout -zz -r` alike. Both find the kit's SG13_dev library from
`$PDK_ROOT`, so KLAYOUT_PATH need not be set.

    from jamloom import blocks, prims
    prims.pair("sg13_hv_nmos", 2, 0.45, 4, "ABBA", 1, out="build/pair.gds")
    blocks.am2(out="build/am2.gds")

Without the kit under `$PDK_ROOT` every generator stops with one line naming
PDK_ROOT and writes nothing.

## Tools

| tool | used for |
| --- | --- |
| signoff | the project's sign-off: DRC, LVS, extraction and every bench at every corner |
| KLayout with the kit's SG13_dev PCells, and psutil in its Python | drawing, `klayout -zz -r` |
| ngspice 45 with the kit's OSDI models | benches |
| Magic and Netgen | extraction and LVS, run by signoff |
| Python 3.11 | numpy, scipy, gdstk, jinja2, pytest, klayout, psutil |
| ihp-sg13g2 under `$PDK_ROOT` | models, PCells and decks |

Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means every failing item is on the pending list, which is
not a sign-off either.
