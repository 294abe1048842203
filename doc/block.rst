Routed block
============

The block in ``block/`` is where the row cells meet OpenROAD. For now it holds four level shifters
(eghv_lsup_adapt_1) that take the block's 1.2 V inputs, 22 eghv_inv_1 in four chains behind them, with fan-outs
of 1, 2, 3 and 4 and outputs on all four sides, one hardened latch (eghv_dlhq_1) between two of the chains, and a
hardened clock gate (eghv_lgcp_1) on the other two whose gated clock opens two more latches. It will grow with each
cell until it is the shuttle's configuration shift register. signoff's routed check reads its final database and
GDS and passes only if the block uses every row cell as it is drawn now and is clean in the kit's DRC and LVS.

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
       ul0), east4 (Q of ul1)
   * - north
     - north0 (chain c, lsc in ROW_4)
     - north1 (end of b), north2 (branch of c), north3 (branch of d, fan-out 4), north4 (GCLK of the clock gate)
   * - south
     - south0 (chain d, lsd in ROW_0)
     - south1 (branch of c), south2 and south3 (branches of d), south4 (Q of ul2)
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

The clock gate
--------------

The clock gate ucg passes west1 to north4 while north0 is high, with north0 taken while west1 is low, as an
integrated clock gate does. Its gated clock opens two more latches, which show data from the two chains that the
gate does not use. Every storage cell and its nets:

=========  ===========  ===============================  ===============================  =================
instance   cell         data or clock                    enable                           output
=========  ===========  ===============================  ===============================  =================
ul0        eghv_dlhq_1  D from a2 (west0)                GATE from b1 (west1 inverted)    Q on east3
ucg        eghv_lgcp_1  CLK from b2 (west1)              GATE from c2 (north0)            GCLK on north4
ul1        eghv_dlhq_1  D from a3 (west0 inverted)       GATE from north4                 Q on east4
ul2        eghv_dlhq_1  D from d4 (south0 inverted)      GATE from north4                 Q on south4
=========  ===========  ===============================  ===============================  =================

Each of b2, c2, a3 and d4 already drove one inverter, so every earlier output keeps its path, and only the load on
those four nets grew. ul1 and ul2 are open while west1 is high and the gate is on, which is while ul0 is closed.

The cells now take 66 % of the core. With the first blocks' PLACE_DENSITY of 0.45, global placement raised its
target to 0.55 by itself and said so (GPL-0302), so ``block/config.mk`` sets 0.60.

The committed Liberty has no eghv_lgcp_1 yet, so the flow warns ``LEF master eghv_lgcp_1 has no liberty cell``
(ORD-2011) and its STA has no arc through ucg. It does not treat ucg as a clock gate, nor time anything through it.
We read the routed database with the flow's Liberty and SDC in OpenROAD (``read_db build/block/6_final.odb``,
``read_liberty build/platform/lib/eghv_tt.lib``, ``read_sdc block/block.sdc``) and ran these commands:

.. list-table::
   :header-rows: 1

   * - command
     - printed
   * - ``check_setup -verbose``
     - 3 unclocked register/latch pins (ul0/GATE, ul1/GATE, ul2/GATE) and 7 unconstrained endpoints (east3, east4,
       north4, south4, ul0/D, ul1/D, ul2/D)
   * - ``report_check_types -clock_gating_setup -clock_gating_hold -verbose``
     - No paths found.
   * - ``report_checks -through [get_pins ucg/GCLK]``
     - No paths found.

We also read a stand-in Liberty cell with made-up scalar figures, which is not committed, declared as
``clock_gating_integrated_cell : "latch_posedge"`` with the clock gate pin attributes, a CLK to GCLK arc, and setup
and hold arcs of GATE on the rising CLK. The same commands then showed a data path from west1 through CLK and GCLK to
north4 on vclk, ucg/GATE as one more unconstrained endpoint in place of north4, and still no clock gating check. The
reason is that only the virtual clock vclk exists and it reaches no pin, so no clock arrives at CLK. We expect the
real Liberty to leave this as it is while the block has no clock with a source. We add no clock tree, because the
library has no buffer.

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
row for each output, of one of three kinds:

==============================================================  ====================================================
row                                                             the output
==============================================================  ====================================================
``follows OUTPUT SOURCE same|inverted``                         shows the input SOURCE, or its inverse
``latches OUTPUT DATA same|inverted ENABLE same|inverted``      shows DATA, or its inverse, while ENABLE after its
                                                                own polarity is high, and holds while it is low
``gates OUTPUT CLOCK same|inverted ENABLE same|inverted``       shows CLOCK after its polarity while the ENABLE
                                                                that the gate took while CLOCK was low is high,
                                                                and is low otherwise
==============================================================  ====================================================

SOURCE, DATA, CLOCK and ENABLE are inputs, except that a latch's ENABLE may be the OUTPUT of an earlier ``gates``
row, for a latch that the gated clock opens. The block's rows for its storage cells are:

.. code-block:: text

   latches east3 west0 same west1 inverted
   gates north4 west1 same north0 same
   latches east4 west0 inverted north4 same
   latches south4 south0 inverted north4 same

The bench keeps its own copy of each latch and of the gate, and prints the value that it expects of every output at
the end of every step. gatesim keeps their state from the input edges as well and stops if the two differ. An
output is expected unknown (x) until its latch or gate has taken a known value, and then gatesim's own copy must be
unknown too. east4 and south4 are unknown until the gated clock first opens their latches in step 19, and every
output must be expected at a known value in some step. gatesim also stops on a race, where the value kept depends
on which edge arrives first: a step that closes a latch while its data changes, or one that changes a gate's enable
as its clock rises. A gate's enable may change with the clock falling, because the gated clock is then low whatever
the gate takes.

The bench raises and lowers each 1.2 V input alone, then closes ul0, changes its data, opens it with the new value,
and does the same with the data falling. Next, all four inputs change together, which opens ul0 as its data rises,
and three fall back. The gate stays off through these 18 steps, so 18 more steps follow for it. They turn the gate
on, pass west1 to north4, and change the data of ul1 and ul2 while they are open and while they are closed. Then
west1 opens them again on the new values. north0 falls while west1 is high, so the gate passes that pulse to its end
and is off after it. The latches then hold through the next rise of west1, and north0 rising while west1 is high is
not taken either. The last rise of west1 opens the latches on falling data. That is 36 steps of 20 ns.

A run passes only if every output settles to its expected value after every step, changes at most once in a step
with one input edge, and never before the edge of one of its sources. An output that changes with none of its
sources moving fails. A latch output that changes while its latch stays closed fails, and so does a gate output
that changes while the enable that its gate holds is low. The sources of a gate output are its clock alone, and
those of a latch that the gate opens are its data and the gate's clock, because the gate's enable alone moves
neither.

gatesim also sums the specify delays along each path of the netlist, rounding each cell's delay to its model's
precision as Icarus does, and requires every arrival to agree with the sum within 1 ps, so a swapped rise and fall
or a doubled delay shows. These arrivals through the storage cells are summed:

- a data edge while a latch stays open, along the chain to D, the latch's D to Q delay and the cells after Q,
- an enable edge that opens a latch on a new value, along the chain to GATE, the latch's GATE to Q delay for the
  output edge that the data gives, and the cells after Q,
- a clock edge while the gate is on, along the chain to CLK, the gate's CLK to GCLK delay and the cells after GCLK,
- a clock rise that opens a latch through the gate, along the chain to CLK, the gate's CLK to GCLK rise, the cells
  from GCLK to the latch's GATE, and on as for an enable edge.

A step that moves both sources of a latch is judged but not summed, because Icarus takes the path of the pin that
changed last. The netlist must also agree with the table. D, GATE and CLK must come from the inputs of the row, and
the number of inverters must give the row's polarities. A gate output must reach its port without inversion, and
a latch whose ENABLE is a gate output must have its GATE on that gate's GCLK net.

A latch model must hold one ``always`` block that copies the data pin to a reg while the enable pin is high, that
reg on the output (``assign`` or ``buf``, or the output itself as the reg), ``(D => Q) = (rise, fall);`` and either
``(GATE => Q) = (rise, fall);`` or ``(posedge GATE => (Q +: D)) = (rise, fall);``. It may add setup and hold checks
on the falling GATE, either ``$setuphold(negedge GATE, D, setup, hold[, notifier]);`` or one such check for each
data edge (``posedge D`` and ``negedge D``), and an ``always @(notifier) IQ = 1'bx;`` block.

A clock gate model must hold one ``always`` block that copies the enable pin to a reg while the clock pin is low
(``if (!CLK) IQ = GATE;`` or ``~CLK``), the clock and that reg ANDed on the output (``assign GCLK = CLK & IQ;``, in
either order, or ``and (GCLK, CLK, IQ);``) and ``(CLK => GCLK) = (rise, fall);``. It may add setup and hold checks
of GATE on the rising CLK, in the same two forms as the latch's, and the notifier block. A model with a path from
GATE, or an edge path, is refused. Its GCLK can only move with CLK, and a GATE to GCLK delay would never be used.
The ``always`` block of either model may wait on its two input pins and the notifier, or on ``*``, with ``begin`` and
``end`` and ``<=`` allowed.

Anything else is refused, and the error quotes what could not be read. Icarus does not run timing checks and warns
about each one, so that warning is accepted from a model that has a ``$setuphold`` and from no other file. The
notifier therefore never changes in our runs, and the setup and hold values are read but not checked. A step that
would need them, because it moves a latch's data as it closes or a gate's enable as its clock rises, is refused
anyway. The models are ideal, so gatesim sees no glitch inside the gate, and their delays are mid-table values.

eghv_lgcp_1 has no committed model yet, so ``make gatesim`` stops with ``Unknown module type: eghv_lgcp_1`` until
its characterisation lands. The run in the figures below took the committed models with the stand-in of
``tests/cases/gatesim/eghv_lgcp_1.v`` beside them. The stand-in has made-up CLK to GCLK delays of 0.30 ns rising and
0.25 ns falling and made-up setup and hold values.

The tests in ``tests/test_gatesim.py`` write the latch's committed model with made-up delays and setup and hold
values in place of its own, and the clock gate's stand-in, so that their figures do not move with each
characterisation. The run with the committed models alone is kept as a strict expected failure until the clock
gate's model is committed.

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

From ``make block``, ``make density`` and ``signoff run signoff/hvrows.toml --only routed`` on commit d957120
(OR_SEED = 1), on six cores, and from ``python -m errorguard.gatesim`` on its routed netlist with the stand-in clock
gate model described above. signoff read a copy of ``build/lef/eghv_lgcp_1.lef`` in ``lef/``, which is not
committed yet. The flow gave the same DEF again on six cores and with NUM_CORES = 2 on two. The longest path and the
gate-level simulation moved when the shifter's falling arc was characterised from the settled state, and their rows
come from ``make block`` and ``make gatesim`` on the tree of the commit that made that change, with the committed
clock gate model.

==================================  ================================================================================
die                                 81.60 x 70.56 um (5,757.7 um2)
core                                62.40 x 50.40 um, 5 rows of 130 sites
level shifters                      4, 677.4 um2 (21.5 % of the core), at the start of ROW_0, ROW_1, ROW_3, ROW_4
inverters                           22, 532.2 um2 (16.9 % of the core)
latches                             3, 595.1 um2 (18.9 % of the core), ul0 in ROW_2, ul1 in ROW_1, ul2 in ROW_0
clock gate                          1, 271.0 um2 (8.6 % of the core), in ROW_2
taps                                15 from the tap step, 206 as fill
VDDL                                4 row wires of 19.20 x 0.29 um, a stripe of 0.96 x 51.81 um, pin on Metal2
routed wire length                  815 um, 162 vias (detailed route), 0 violations
antenna violations                  0 after global and detailed routing
longest path (tt, estimated RC)     1.52 ns, west1 falling through lsb and ucg to north4 (the latches are not
                                    timed, see above)
gate-level simulation               pass, 36 steps, 134 output changes, slowest 2.344 ns (west0 to east3 through
                                    ul0)
signoff routed                      pass: kit DRC clean, LVS 202 devices match
tap spacing                         widest 27.36 um between taps, limit 40 um
VDDL band                           no routed Metal2 apart from the VDDL wires
shifter inputs, VDDL wires          pass, 4 ports and 4 shifters
==================================  ================================================================================

The gate-level simulation's delays are the models' mid-table values, so they differ from the flow's timing report,
which takes the Liberty tables at the real loads and slews. Its 1.083 ns from west0 rising to east0 is the sum of
the five cells' rise and fall delays (529 + 124 + 153 + 124 + 153 ps), and the run agrees with such a sum on each
of its 121 arrivals. Among them, north4 rises 1.106 ns after west1 (529 + 124 + 153 ps to CLK and the stand-in's
300 ps), and east4 and south4 follow 593 ps later through the committed latch model.

.. figure:: block.png
   :width: 600

   The routed block from ``make picture`` (poly and Metal1 to Metal5), on commit d957120. The shifters sit at the
   left end of four rows, and the VDDL stripe runs up the left margin from its pin at the bottom edge.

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
     - 49.53 %
     - min 35 %
     - pass
   * - AFil.g1
     - 49.53 %
     - max 55 %
     - pass
   * - GFil.g
     - 4.39 %
     - min 15 %
     - fail
   * - M1.j
     - 27.99 %
     - min 35 %
     - fail
   * - M1.k
     - 27.99 %
     - max 60 %
     - pass
   * - M2.j
     - 6.11 %
     - min 35 %
     - fail
   * - M3.j
     - 2.91 %
     - min 35 %
     - fail
   * - M4.j
     - 17.44 %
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

The taps that fill the rows are mostly tie Activ. With 344 of them as fill, Activ covered 62.56 % of the block of
commit 65bdd79, over AFil.g1. With the clock gate and two more latches, 206 fill the rows, and Activ is under the
maximum, though a block with more empty sites would exceed it again until fill cells without Activ exist. The
minimum densities need metal and poly fill, which a block this small can't show. Every missed rule is listed in
``signoff/pending`` with its figure.
