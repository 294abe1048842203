Routed block
============

The block in ``block/`` is where the row cells meet OpenROAD. For now it holds four level shifters
(eghv_lsup_adapt_1) that take the block's 1.2 V inputs, 22 eghv_inv_1 in four chains behind them, with fan-outs
of 1, 2, 3 and 4 and outputs on all four sides, and one hardened latch (eghv_dlhq_1) between two of the chains. It
will grow with each cell until it is the shuttle's configuration shift register. signoff's routed check reads its final database and GDS and passes only if the block uses every row
cell as it is drawn now and is clean in the kit's DRC and LVS.

``make block`` builds it with OpenROAD-flow-scripts from ``$FLOW_HOME`` and writes ``build/block/6_final.odb``,
``6_final.gds``, ``6_final.def`` and ``6_final.v``. The netlist is read as written: synthesis is skipped
(SYNTH_NETLIST_FILES), ports are not buffered (DONT_BUFFER_PORTS = 1), and every instance and net is dont_touch. The
library has no buffer yet, and the resizer and clock tree synthesis stop without one, so our own steps skip them.
The block test at the end of ``make block`` reads the final netlist, DEF and GDS, and only a block that passes it is
copied to ``build/block``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - side
     - 1.2 V inputs
     - outputs
   * - west
     - west0 (chain a, shifter lsa in ROW_1), west1 (chain b, lsb in ROW_3)
     - west2 (branch of d)
   * - east
     -
     - east0 (end of a, fan-out 1), east1 (branch of b, fan-out 2), east2 (branch of c, fan-out 3), east3 (Q of
       the latch)
   * - north
     - north0 (chain c, lsc in ROW_4)
     - north1 (end of b), north2 (branch of c), north3 (branch of d, fan-out 4)
   * - south
     - south0 (chain d, lsd in ROW_0)
     - south1 (branch of c), south2 and south3 (branches of d)
   * - supplies
     - VDDL (Metal2, bottom edge)
     - VDD and VSS (Metal5 straps at the east and west edges)

The latch
---------

The latch ul0 takes its D from net a2 of chain a, which is west0 through lsa and two inverters, and its GATE from
net b1 of chain b, which is west1 through lsb and one inverter. It is open while west1 is low, and then east3 shows
west0. Its Q goes straight to east3. Both nets already drove one inverter each, so every existing output and its
path are as they were.

The block has no clock tree and only the virtual clock vclk of ``block/block.sdc``, so no clock reaches GATE.
For the flow, b1 is an ordinary signal net from ub0, kept with every other net by ``keep.tcl``. OpenSTA's
``check_setup`` reports ul0/GATE as an unclocked latch pin and ul0/D and east3 as unconstrained endpoints, so the
latch's setup and hold checks and the paths through it are not timed in the block. Only the gate-level simulation
below follows signals through it.

1.2 V inputs and VDDL
---------------------

A 1.2 V input may reach nothing but a shifter's A pin. A 3.3 V inverter in front of a shifter would read a 1.2 V high
as low, and it would drive the shifter's thin-oxide input to 3.3 V. The resizer would put such a buffer there if it
were allowed to, so port buffering stays off and the nets from the ports to the shifters are dont_touch with the
rest. ``eghv_lsup_adapt_1`` is also a dont_use cell, so no resizer step can choose it.

The shifters and their pins are placed in the floorplan step, right after the taps, by ``block/shifters.tcl``.
``VDDL_INPUTS`` in ``block/config.mk`` gives each 1.2 V port as ``PORT:SIDE:ROW``. Each shifter sits at the start of
its row, right of the first tap, with the row's orientation and status FIRM, so the detailed placement in clock
tree synthesis and global routing can't move it. The pin goes on the nearest track in line with the shifter's A pin
(Metal3 on the west side, Metal4 on the north and south sides).

VDDL is drawn after the last placement, when ``route.tcl`` has filled the rows, by ``block/platform/vddl.tcl``. In
every row that holds a VDDL pin a Metal2 wire runs along the reserved track (track 3, 1.115 um to 1.405 um above the
VSS edge, as wide as the pin) from a vertical Metal2 stripe 0.96 um wide at x 7.68 um, left of the core, to the right
end of the row's last VDDL pin. The stripe ends at the die's bottom edge, where a 0.96 um square is the block's VDDL
pin. pdngen can't draw these wires: ``add_pdn_stripe`` has no direction option, so a Metal2 stripe is vertical like
the layer, and ``-followpins`` lies on the row edges. The VDDL net is connected to the shifters' VDDL pins by
``add_global_connection`` in ``pdn.tcl``.

The block test
--------------

``python -m errorguard.blockcheck`` runs at the end of ``make block`` and prints one line for each check. A missing
or unreadable file, or a line that it can't parse, is an ERROR, and ``make block`` then fails as it does on a FAIL.

=================  ==================================================================================================
check              fails when
=================  ==================================================================================================
tap spacing        a row does not start and end with a tap, or two taps are more than 40 um apart
vddl band          Metal2 other than the VDDL special wires lies in the band of any row, N or FS
netlist kept       the routed netlist gained, lost, resized or rewired an instance
shifter inputs     a 1.2 V port reaches any pin but a shifter's A, or a shifter's A is not on a 1.2 V port
vddl wires         a shifter's VDDL pin, placed from the LEF, is not wholly inside the VDDL Metal2 wires of the DEF
=================  ==================================================================================================

``tests/test_blockcheck.py`` runs the checks on small cases in ``tests/cases/block/``. ``shifters_good`` passes,
``shifters_buffered.v`` puts eghv_inv_1 u1 between west1 and lsb, and ``shifters_off_track.def.txt`` moves lsa's
VDDL wire up by one track. Both fail, with messages that name the instance, its cell and the net. The planted fault
``vddl_wire_off_track`` draws every row wire one track up in ``vddl.tcl``, and signoff requires ``make block`` to
print ``vddl wires: FAIL``.

Gate-level simulation
---------------------

``make gatesim`` runs the routed netlist in Icarus Verilog with the committed models in ``verilog/``, whose specify
blocks hold the tt Liberty delays, and ``-gspecify``. ``errorguard/gatesim.py`` reads every line of the run and
judges it against a table that the testbench ``block/block_tb.v`` prints before its first step. The table has a
row for each output, of one of two kinds:

============================================================  ======================================================
row                                                           the output
============================================================  ======================================================
``follows OUTPUT SOURCE same|inverted``                       shows the input SOURCE, or its inverse
``latches OUTPUT DATA same|inverted ENABLE same|inverted``    shows DATA, or its inverse, while ENABLE after its
                                                              own polarity is high, and holds while it is low
============================================================  ======================================================

The block's latch row is ``latches east3 west0 same west1 inverted``. The bench keeps its own copy of the latch and
prints the value that it expects of every output at the end of every step. gatesim keeps the latch's state from
the input edges as well and stops if the two differ. It also stops on a step that closes a latch while its data
changes, because the value kept then depends on which edge reaches the latch first, and on a value expected before
the latch has ever been open.

The bench raises and lowers each 1.2 V input alone, then closes the latch, changes its data, opens it with the new
value, and does the same with the data falling. It ends with all four inputs changing together, which opens the
latch as its data rises, and three falling back. That is 18 steps of 20 ns. A run passes only if every output
settles to its expected value after every step, changes at most once in a step with one input edge, and never
before the edge of one of its sources. An output that changes with none of its sources moving fails, and so does a
latch output that changes while its latch stays closed.

gatesim also sums the specify delays along each path of the netlist, rounding each cell's delay to its model's
precision as Icarus does, and requires every arrival to agree with the sum within 1 ps, so a swapped rise and fall
or a doubled delay shows. Through the latch, two kinds of arrival are summed:

- a data edge while the latch stays open, along the chain to D, the latch's D to Q delay and the cells after Q,
- an enable edge that opens the latch on a new value, along the chain to GATE, the latch's GATE to Q delay for the
  output edge that the data gives, and the cells after Q.

A step that moves both sources of a latch is judged but not summed, because Icarus takes the path of the pin that
changed last. The netlist must also agree with the table: D and GATE must come from the inputs of the row, and the
number of inverters must give the row's polarities.

A latch model must hold one ``always`` block that copies the data pin to a reg while the enable pin is high, that
reg on the output (``assign`` or ``buf``, or the output itself as the reg), ``(D => Q) = (rise, fall);`` and either
``(GATE => Q) = (rise, fall);`` or ``(posedge GATE => (Q +: D)) = (rise, fall);``. It may add setup and hold checks
on the falling GATE, either ``$setuphold(negedge GATE, D, setup, hold[, notifier]);`` or one such check for each
data edge (``posedge D`` and ``negedge D``), and an ``always @(notifier) IQ = 1'bx;`` block. Anything else is
refused, and the error quotes what could not be read. Icarus does not run timing checks and warns about each one,
so that warning is accepted from a model that has a ``$setuphold`` and from no other file. The notifier therefore
never changes in our runs, and the setup and hold values are read but not checked. A step that moves a latch's
data as it closes is refused anyway.

The tests in ``tests/test_gatesim.py`` write the latch's committed model with made-up delays and setup and hold
values in place of its own, so that their figures do not move with each characterisation.

Platform
--------

The platform is ours. ``errorguard/platform.py`` writes ``build/platform`` at run time: it copies the kit's
technology LEF and KLayout technology files (with the layer map given by its full path, because the flow reads the
technology file from its results folder), joins our site and cell LEFs into one file, copies the sources of
``block/platform/`` and writes two files from ``rules/template.toml``. It also copies the committed Liberty files
from ``lib/``, not the ones in ``build/lib``, so that ``make block`` never waits for characterisation. signoff's
rebuilt check holds the committed files equal to the ones just built.

=================  ========================================================================================
file               contents
=================  ========================================================================================
make_tracks.tcl    Metal1 to Metal5 on a 0.42 um y pitch from 0 and a 0.48 um x pitch from 0.24, the
                   template's track and pin grid (the kit flow's own track file has them the other way round)
rules.mk           site, row height, tap cell and spacing, rail width and VDDL band, for the Tcl steps
config.mk          the flow's variables: our LEF, Liberty (tt) and GDS, fill with eghv_tap, no repair
tapcell.tcl        taps at both ends of every row and every 83 sites (39.84 um) between them
pdn.tcl            Metal1 rails, Metal4 and Metal5 straps of 1.84 um on a 20.16 um pitch, pins on Metal5, and
                   VDDL joined to every VDDL pin
route.tcl          fills every gap with eghv_tap before global routing, then sources vddl.tcl
vddl.tcl           the VDDL row wires, stripe and pin
keep.tcl, cts.tcl  dont_touch on every instance and net; no repair_design, and no clock tree while no clock
                   has a source
setRC.tcl          wire RC taken from the technology LEF's Metal3 and Metal4
=================  ========================================================================================

We place the taps ourselves because ``tapcell -distance 40`` left one row with only its two end caps, 43.2 um
apart. Our step steps by the largest whole number of sites that stays within the rule table's 40 um, so no core
width can break it. ``tests/test_tapcell.py`` runs the step on cores of 2 to 417 sites.

Rows without gaps
-----------------

An empty gap between two cells fails the kit's DRC: one site breaks Act.b and pSD.b (the rings), two and three
sites break TGO.e, and four sites NW.b. The tap is now one site wide. It is clean alone and abutted in signoff's drc
and abutment checks, so it can fill any gap, and the flow uses it as its only filler until the fill cells exist.
``tests/test_gaps.py`` runs the kit's DRC on rows with every gap from 1 to 6 sites filled with taps (clean) and on
the same rows with gaps of 1 to 4 sites left empty (each row fails).

The fill goes in before global routing, not after detailed routing as the flow normally does it. In the first run
with fill after routing, the router ran Metal2 through the VDDL band in 10 places, all in gaps that had no cell
and so no blockage yet.

The VDDL band
-------------

Every row cell's LEF carries a Metal2 blockage from 0.74 um to 1.78 um above its VSS edge, across its whole width,
so it flips with the cell. Metal2 is vertical in the kit's technology LEF, so a Metal2 wire can't cross a row, and
the router climbs to Metal4 instead. The check at the end of ``make block`` reads the final GDS and DEF and fails if
any routed Metal2 other than the VDDL special wires of the DEF lies in the band of any row, N or FS. The planted
fault ``vddl_band_open`` removes the blockage from the LEF writer, and ``make block`` then reports 14 pieces of Metal2
in the bands of all five rows.

Figures
-------

From ``make block``, ``make gatesim``, ``make density`` and signoff's routed check in ``make test`` on commit
65bdd79 (OR_SEED = 1), on eight cores. The block without the latch (commit 80a721e) gave the same DEF on eight
cores and on two.

==================================  ================================================================================
die                                 81.60 x 70.56 um (5,757.7 um2)
core                                62.40 x 50.40 um, 5 rows of 130 sites
level shifters                      4, 677.4 um2 (21.5 % of the core), at the start of ROW_0, ROW_1, ROW_3, ROW_4
inverters                           22, 532.2 um2 (16.9 % of the core)
latch                               1, 198.4 um2 (6.3 % of the core), in ROW_2
taps                                15 from the tap step, 344 as fill
VDDL                                4 row wires of 19.20 x 0.29 um, a stripe of 0.96 x 51.81 um, pin on Metal2
routed wire length                  523 um, 130 vias (detailed route), 0 violations
antenna violations                  0 after global and detailed routing
longest path (tt, estimated RC)     1.24 ns, south0 to north3 (the latch is not timed, see above)
gate-level simulation               pass, 18 steps, slowest 2.279 ns (west0 to east3 through the latch)
signoff routed                      pass: kit DRC clean, LVS 124 devices match
tap spacing                         widest 24.48 um between taps, limit 40 um
VDDL band                           no routed Metal2 apart from the VDDL wires
shifter inputs, VDDL wires          pass, 4 ports and 4 shifters
==================================  ================================================================================

The gate-level simulation's delays are the models' mid-table values, so they differ from the flow's timing report,
which takes the Liberty tables at the real loads and slews. Its 1.083 ns from west0 rising to east0 is the sum of
the five cells' rise and fall delays (529 + 124 + 153 + 124 + 153 ps), and the run agrees with such a sum on each
of its 55 arrivals.

.. figure:: block.png
   :width: 600

   The routed block from ``make picture`` (poly and Metal1 to Metal5). The shifters sit at the left end of four
   rows, and the VDDL stripe runs up the left margin from its pin at the bottom edge.

The flow's repair_antennas runs after global routing and after detailed routing. The library has no antenna diode
yet, so it could only have reported a violation, and there was none. The LEF pins give the gate and diffusion areas
(ANTENNAGATEAREA 1.25 um2 on A and ANTENNADIFFAREA 1.265 um2 on Y of eghv_inv_1), computed from the drawn gates and
drains.

Density and antennas
--------------------

``make density`` runs the kit's density and antenna decks (``run_drc.py --density_only`` and ``--antenna_only``) on
the merged GDS and writes ``build/density/block_density.txt`` and a JSON copy. The deck takes the union of the
prBoundary shapes as the chip area. In this block that is the core (3,144.96 um2), because every row is filled.

.. list-table::
   :header-rows: 1

   * - rule
     - measured
     - limit
     - result
   * - AFil.g
     - 62.56 %
     - min 35 %
     - pass
   * - AFil.g1
     - 62.56 %
     - max 55 %
     - fail
   * - GFil.g
     - 2.96 %
     - min 15 %
     - fail
   * - M1.j
     - 29.05 %
     - min 35 %
     - fail
   * - M1.k
     - 29.05 %
     - max 60 %
     - pass
   * - M2.j
     - 4.19 %
     - min 35 %
     - fail
   * - M3.j
     - 2.08 %
     - min 35 %
     - fail
   * - M4.j
     - 16.63 %
     - min 35 %
     - fail
   * - M5.j
     - 23.87 %
     - min 35 %
     - fail
   * - M2.k to M5.k
     - as M2.j to M5.j
     - max 60 %
     - pass
   * - TM1.c, TM2.c
     - 0 %
     - min 25 %
     - fail
   * - TM1.d, TM2.d
     - 0 %
     - max 70 %
     - pass
   * - LBE.i
     - 0 %
     - max 20 %
     - pass

The 12 window rules (AFil.g2, AFil.g3, M1Fil.h to M5Fil.h, M1Fil.k to M5Fil.k) and the 7 slit rules (Slt.i) are
reported as not checked. The deck only takes 800 um windows that lie inside the chip, and it only looks at metal
plates that already hold a slit. All 31 antenna rules are clean.

The Activ density is too high because the taps that fill the rows are mostly tie Activ. The fill cells, which hold
no Activ, will bring it down. The minimum densities need metal and poly fill, which a block this small can't show.
Every missed rule is listed in ``signoff/pending`` with its figure.
