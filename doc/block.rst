Routed block
============

The block in ``block/`` is where the row cells meet OpenROAD. For now it holds 22 eghv_inv_1 in four chains, with
fan-outs of 1, 2, 3 and 4, and ports on all four sides. It will grow with each cell until it is the shuttle's
configuration shift register. signoff's routed check reads its final database and GDS and passes only if the block
uses every row cell as it is drawn now and is clean in the kit's DRC and LVS.

``make block`` builds it with OpenROAD-flow-scripts from ``$FLOW_HOME`` and writes ``build/block/6_final.odb``,
``6_final.gds``, ``6_final.def`` and ``6_final.v``. The netlist is read as written: synthesis is skipped
(SYNTH_NETLIST_FILES), ports are not buffered (DONT_BUFFER_PORTS = 1), and every instance and net is dont_touch. The
library has no buffer yet, and the resizer and clock tree synthesis stop without one, so our own steps skip them. A
check at the end of ``make block`` fails if the routed netlist gained, lost, resized or rewired any instance.

Ports
-----

.. list-table::
   :header-rows: 1

   * - side
     - inputs
     - outputs
   * - west
     - west0 (chain a), west1 (chain b)
     - west2 (branch of d)
   * - east
     -
     - east0 (end of a, fan-out 1), east1 (branch of b, fan-out 2), east2 (branch of c, fan-out 3)
   * - north
     - north0 (chain c)
     - north1 (end of b), north2 (branch of c), north3 (branch of d, fan-out 4)
   * - south
     - south0 (chain d)
     - south1 (branch of c), south2 and south3 (branches of d)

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
pdn.tcl            Metal1 rails, Metal4 and Metal5 straps of 1.84 um on a 20.16 um pitch, pins on Metal5
route.tcl          fills every gap with eghv_tap before global routing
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
any routed Metal2 lies in the band of any row, N or FS. The planted fault ``vddl_band_open`` removes the blockage
from the LEF writer, and ``make block`` then reports 14 pieces of Metal2 in the bands of all five rows.

Figures
-------

From ``make block`` and ``make density`` on commit 24c0b97 (OR_SEED = 1).

==================================  ==========================================
die                                 81.60 x 70.56 um (5,757.7 um2)
core                                62.40 x 50.40 um, 5 rows of 130 sites
inverters                           22, 532.2 um2 (16.9 % of the core)
taps                                15 from the tap step, 525 as fill
routed wire length                  440 um, 102 vias (detailed route)
antenna violations                  0 after global and detailed routing
longest path (tt, estimated RC)     0.40 ns, west0 to east0
signoff routed                      pass: kit DRC clean, LVS matches
tap spacing                         widest 12.48 um between taps, limit 40 um
VDDL band                           no routed Metal2
==================================  ==========================================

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
     - 79.81 %
     - min 35 %
     - pass
   * - AFil.g1
     - 79.81 %
     - max 55 %
     - fail
   * - GFil.g
     - 1.20 %
     - min 15 %
     - fail
   * - M1.j
     - 31.31 %
     - min 35 %
     - fail
   * - M1.k
     - 31.31 %
     - max 60 %
     - pass
   * - M2.j
     - 0.75 %
     - min 35 %
     - fail
   * - M3.j
     - 1.79 %
     - min 35 %
     - fail
   * - M4.j
     - 16.44 %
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
