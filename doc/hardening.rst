Hardened latch and clock gate
=============================

eghv_dlhq_1 is a transparent-high D-latch for the 3.3 V domain. Q follows D while GATE is high and holds while GATE
is low, and its pins are those of the kit's sg13g2_dlhq_1, so a netlist can swap one for the other. The bit is kept
in four interlocked storage nodes instead of two, so that a particle that hits one node does not flip the cell.

Circuit
-------

.. figure:: hardening_latch.svg

   eghv_dlhq_1, drawn by ``doc/hardening_latch.py``. The switches are transmission gates, each with its NMOS on the
   first clock named and its PMOS on the second.

The storage core has four nodes, X1 to X4, in a ring. Each node is pulled up by a PMOS whose gate is the node before
it and pulled down by an NMOS whose gate is the node after it. The stored states are X1 = X3 = 0, X2 = X4 = 1 and
the opposite one. When one node is struck and flips, it turns on one device of each of its two neighbours, and each
neighbour is then held by its other device. The neighbours fight but keep their values, because the NMOS of every
node is stronger than its PMOS, and once the charge is gone the struck node is pulled back by the two nodes that were
never disturbed.

The latch is written on X1 and X3, the two nodes that hold the same value. D is buffered to DN, and two transmission
gates pass DN to X1 and to X3 while GATE is high. Forcing both X1 and X3 turns X2 and X4 over, and those then hold X1
and X3. Q is driven from X1 through an inverter, so Q = !DN = D.

Each transmission gate has its own clock pair. GN1 = !GATE and GP1 = !GN1 open the gate to X1, and a second pair,
GN2 and GP2, from its own inverters, opens the gate to X3. A single clock node therefore never opens a write path to
more than one storage node (design review H1). If one clock inverter wrote two nodes, a strike on it while the latch is
closed and D is opposite would write both. When the two nodes hold the same value that is a normal write, and when
they hold opposite values each holds off the other's restoring device, so the cell flips in one of its states
either way. A strike on GN1 or GP1 instead rewrites only X1, which the core restores like any single hit.

The devices are the kit's thick-oxide sg13_hv_nmos (L = 0.45 um) and sg13_hv_pmos (L = 0.40 um). The core devices are
the smallest that the template draws (W = 0.30 um), so that the write path (a 2 um PMOS and 1 um NMOS input inverter
and a transmission gate of 1 um PMOS and 0.6 um NMOS) overpowers them. The output inverter is the size of eghv_inv_1.

Charge-sharing pairs
--------------------

One particle track can deposit charge on two drains at once. Only drains of the same type collect charge of the same
sign, and a single track drives both nodes the same way, so the pairs that matter are two nodes that hold the same
value (design review H2). In this latch those are (X1, X3) and (X2, X4). Struck together, either pair is a write, and
the cell flips.

Critical charge
---------------

We found the pairs by simulation. ``errorguard/qcrit.py`` strikes a node with a double-exponential current pulse
(20 ps rise and 500 ps fall time constants, an ideal current source that drives the node away from its level) while
the latch is closed and D is opposite to the stored bit. It reads every node's level just before the pulse, judges a
flip from all four storage nodes 5 ns after it, and bisects the charge over ten geometric steps between 0.1 fC and
500 fC after simulating both ends. Where nothing flips at 500 fC the result is a bound, not a critical charge. A pair
of storage nodes that hold the same level is struck at once, with the same sign and the charge split equally, and it
is listed as charge-sharing when its total lies below both of its nodes' single figures (a bound counts as 500 fC).

The runner reads the nodes from the cell's netlist, so that it works on an extracted netlist with whatever names the
extraction gave. The clock nodes are the nets reached from the enable pin through inverters (GN1, GP1, GN2 and GP2
here). We then set GATE to its closed level, drop every device that a clock node at that level turns off, and look
for nets that drive one another, where a net drives every net that the channels of the devices it gates reach.
Supplies and ports are left out. The nets of that ring are the storage nodes (X1 to X4 here). A net reached only
through a channel, such as the middle of a clocked inverter's stack, drives no gate and stays out. A netlist with no
clock node, with no loop or with two loops is refused before any run, and the table gives each node's role next to
its name (for example ``storage, written, drives Q``).

Signoff judges the latch through the bench ``qcrit_dlhq`` (``errorguard/benches/qcrit_dlhq.py``). It runs this
code once per corner on signoff's model header and extracted netlist, strikes every storage and clock node with
both stored bits, and strikes the pairs that ``[hardening.pairs]`` lists, again with both stored bits. It prints
the least figure of each kind (``storage_min_fc``, ``clock_min_fc`` and ``pair_min_fc``) and writes every strike to
``qcrit.csv`` in its run folder (``build/signoff/hvrows/spec/qcrit_dlhq/CORNER/``). Where the least figure is a
bound, the bench prints the bound's charge, 500 fC, and a note line that says so. Signoff takes that charge as the
figure and does not show the note, which stays in the run folder's ``command.log``, so the tables below mark every
bound.

``make study`` writes the tables below from signoff's report and the two strike tables, and simulates nothing
(``doc/study.py``). It refuses a report that is older than the files that signoff judged, or whose figures differ
from the least of the bench's own table.

.. include:: hardening_tables.rst

The extraction spells the nets in lower case, so the tables name X1 as x1 and GN1 as gn1.

No single strike flips our latch up to 500 fC, at either corner, on any storage node or on any of the four clock
nodes. Both same-value pairs flip it when struck together, each below its nodes' single figures, so the rule table
lists (X1, X3) and (X2, X4) under ``[hardening.pairs]``. The first study of these pairs, on commit 6623a99, struck
every pair of storage nodes at one level and found the same two.

The kit's latch
~~~~~~~~~~~~~~~

For comparison, we strike the kit's sg13g2_dlhq_1 with the same runner at the kit's own corners, 1.2 V at 25 C with
the tt models (``kit_tt``) and 1.08 V at 125 C with the ss models (``kit_ss``). ``make kit`` extracts the kit's
layout with ``signoff extract`` into ``build/kit/sg13g2_dlhq_1.spice``, which keeps the schematic's net names in
lower case, and ``make kit-qcrit`` runs::

    build/venv/bin/python -m errorguard.qcrit sg13g2_dlhq_1 --netlist build/kit/sg13g2_dlhq_1.spice

and writes ``build/qcrit/sg13g2_dlhq_1/qcrit.csv``. The runner finds two storage nodes, qint and qint_b, and two
clock nodes, gate_b and gate_bb. qint is written from D through a clocked inverter and held by a second one, and
qint_b drives Q. The two storage nodes always hold opposite values, so no pair is struck. On commit ec3140b the run
made 16 strikes with 176 ngspice runs, all simulated, in 45 s on four workers.

The least is 18.7 fC, for qint holding 1 at
``kit_ss``, where the feedback inverter's two 0.42 um PMOS in series have to restore it. A strike on gate_b also
pulls gate_bb high through its inverter (to 1.12 V in the 500 fC run at ``kit_ss``), which opens the input path,
so the clock nodes flip the kit's latch too, from 67 fC at ``kit_ss``. Our latch holds against every single strike
up to 500 fC at 3.3 V and 3.0 V. The two latches are compared as each is used and not at one supply, so the
difference is not the hardening's alone.

What the figures mean
~~~~~~~~~~~~~~~~~~~~~

A critical charge is the least charge that one node must collect, with this pulse shape, for the cell to lose its
bit. In the kit's latch a strike that leaves about 19 fC on qint at its slow corner is enough. In ours no single node
flips up to 500 fC, the end of the search, and the weak case is one track across the drains of both nodes of a
listed pair, which needs 120 fC in all at ss. The layout keeps those drains more than 10 um apart, so such a track
has to run nearly parallel to the surface through the cell.

For scale only: in silicon a particle with a linear energy transfer (LET) of 1 MeV cm2/mg leaves about 10.3 fC on
each um of its track. If a node collects charge from about 1 um of track, a common assumption for bulk CMOS, 19 fC
matches an LET near 2 MeV cm2/mg and 500 fC one near 50. The real collection depth depends on the well, the node's
area and the angle of the strike, so this is context and not a claim about the cells' upset rate, which needs device
simulation or beam tests.

The figures hold for this pulse shape on the extracted netlist at each corner. Strikes while the latch is open, when
it follows D anyway, and multi-node strikes other than the listed pairs are not simulated.

Layout
------

.. figure:: eghv_dlhq_1.png

   eghv_dlhq_1 from ``make picture``: diffusion, poly, contacts, Metal1, Via1 and Metal2, the NWell and pSD.

The latch is drawn by the generator like every other cell, in three NMOS and three PMOS groups, each in its own ring.
The drains of X1 and X2 sit in the left groups, those of X3 and X4 in the right ones, and the clock and input
inverters and the output inverter fill the middle groups. ``make hardening`` measures X1 to X3 at 10.26 um and X2 to
X4 at 14.10 um, edge to edge, in both device rows, against the rule's 2.5 um. The generator writes a Metal1 text on
X1 to X4, which the check and the extracted netlist use.

The cell is 19.68 x 10.08 um (198.37 um2), 6.4 times the kit's sg13g2_dlhq_1 (8.16 x 3.78 um, 30.84 um2). Most of
that is the 3.3 V row and the rings: the kit's latch has 18 thin-oxide devices in a 3.78 um row without guard rings,
and ours has 24 thick-oxide devices. Its timing and power at tt and ss are in ``lib/eghv_tt.lib`` and
``lib/eghv_ss.lib``, and ``doc/characterisation.rst`` describes how they were found.

Clock gate
----------

eghv_lgcp_1 is the integrated clock gate of the 3.3 V domain, with the pins of the kit's sg13g2_lgcp_1. GCLK is CLK
gated by the enable that GATE held when CLK last rose, so GATE may change while CLK is high without cutting a GCLK
pulse short. The enable is kept in the same four-node interlocked core as in eghv_dlhq_1.

=====  =========  ========================================================
pin    direction  function
=====  =========  ========================================================
CLK    input      clock, with the enable latch transparent while it is low
GATE   input      enable, taken while CLK is low
GCLK   output     CLK and the latched enable
=====  =========  ========================================================

Circuit
~~~~~~~

GATE is inverted to DN, and two transmission gates write DN into X1 and X3 while CLK is low, each on its own clock
pair (CN1 and CP1, CN2 and CP2) from its own inverters of CLK, as in the latch. The core then holds X2 = X4 = the
latched enable. The output stage is GN = NAND(CLK, X2, X4) and GCLK = !GN.

We take both X2 and X4 into the NAND, so that one struck storage node can't pull GN low. With 0 latched, X2 and X4
hold the two lower NMOS of GN's stack off. A strike on X2 or X4 lifts only one of them, and a strike on X1 or X3
disturbs X2 or X4 through the core, again only one of them. GN stays high as long as the other is low, and the core
restores the struck node afterwards. A NAND of a single storage node would pass every transient of that node on to
GCLK, even one that the core recovers from.

Every device is thick oxide (sg13_hv_nmos at L = 0.45 um, sg13_hv_pmos at L = 0.40 um). The core devices are 0.30 um
wide and the write path is the latch's (a 2 um PMOS and 1 um NMOS input inverter, transmission gates of 1 um PMOS and
0.6 um NMOS). The NAND has 1 um devices except its CLK PMOS, which is 4 um, and the GCLK inverter has a 2 um PMOS and
a 2 um NMOS. Those two widths set the clock gate's clock figure, as the sizing runs below show.

The write through the core is slow. In a plain ngspice run of the extracted cell on commit 2aa2201, with CLK low and
GATE falling, X2 and X4 crossed half the supply 1.1 ns after GATE at tt and 2.2 ns after it at ss.

Pairs
~~~~~

As in the latch, X1 and X3 hold one value and X2 and X4 the other. The runner struck every pair of storage nodes at
one level, with 0 and 1 latched and the load holding either bit, on the extracted netlist of commit cd07ef3::

    build/venv/bin/python -m errorguard.qcrit eghv_lgcp_1

and both pairs came out charge-sharing in every state at both corners, the least being (X1, X3) with 0 latched at
134 fC at ss. The rule table lists (X1, X3) and (X2, X4) for eghv_lgcp_1 under ``[hardening.pairs]``, and
``make hardening`` measures X1 to X3 at 9.30 um (NMOS) and 10.26 um (PMOS) and X2 to X4 at 13.14 um and 14.10 um.
The run made 76 strikes with 302 ngspice runs in 247 s on four workers.

Critical charge
~~~~~~~~~~~~~~~

The runner treats a cell with a gated clock output as a clock gate. It finds the storage and clock nodes as in a
latch, with CLK as the enable, and takes the output stage as the input of the inverter that drives GCLK (GN) and
GCLK itself. We strike GCLK as well as GN, because the drains of the GCLK inverter lie in the cell and a hit there
pulses GCLK directly. N1 and N2, the nodes inside GN's NMOS stack, are not struck. With 0 latched N1 stands about
0.9 V below the supply behind the CLK NMOS and N2 floats near ground between two NMOS that are off (2.4 V and
-0.24 V in the state run at tt), so the runner can't read N1 as a rail. Charge taken from N1 reaches GN only through
the CLK NMOS, and X2's NMOS cuts N2 off from GN.

GCLK drives a loaded latch of the same library, the extracted eghv_dlhq_1 for ours and the kit's sg13g2_dlhq_1 at the
kit's supply for the kit's (design review H3), whose D is opposite to its Q. Each deck first writes the load through
one GCLK pulse with GATE at 1, then sets GATE to the bit to be latched while CLK is low, turns the load's D over and
closes the latch on CLK, giving every step 3.5 ns because of the slow write above. A run without a strike checks
that GCLK and the load's Q stand where the state needs them before any strike of that state is made. An upset is a
storage node of the clock gate on the other rail 5 ns after the pulse, or a change of the load's stored bit (read from
its own storage nodes). A strike is made in these states:

============================  ===================================  ==========================================
state                         load                                 struck
============================  ===================================  ==========================================
CLK high, 0 latched, GATE 1   holds 0 or 1, D opposite             storage, clock, GN, GCLK, pairs
CLK high, 1 latched, GATE 0   transparent, D at 0                  storage, clock, pairs
CLK low, GATE 1               holds 0 or 1, D opposite             GN, GCLK
============================  ===================================  ==========================================

With 1 latched and CLK high, GCLK is high, so a strike on the output stage can only shorten that pulse, which writes
nothing wrong, and the output stage is not struck there. With CLK low the storage nodes follow GATE, and the runner
refuses a storage strike then. The load's two bits are struck separately because a GCLK pulse does not write the
load equally well both ways. GN struck with CLK high writes a load holding 0 above 441 fC at tt and leaves one
holding 1 alone up to 500 fC.

Signoff judges the clock gate through the bench ``qcrit_lgcp`` (``errorguard/benches/qcrit_lgcp.py``), the latch's
bench with the clock gate's cell, its listed pairs and two figures: ``storage_min_fc``, the least storage strike, and
``clock_min_fc``, the least of the clock nodes and the output stage. Signoff hands a command bench the netlist of its
own cell only, so the bench reads the load from ``build/extracted/eghv_dlhq_1.spice`` and fails when that file is
missing. ``make study`` writes the tables below from the same report and from the kit's clock gate, which
``make kit-qcrit`` strikes with the same code, loaded by the kit's sg13g2_dlhq_1 at ``kit_tt`` and ``kit_ss``
(``build/qcrit/sg13g2_lgcp_1/qcrit.csv``).

.. include:: hardening_lgcp_tables.rst

No storage strike upsets our clock gate up to 500 fC at either corner, and no clock node either. The least is GN
struck with CLK high and 0 latched, where GN is held by the two 1 um PMOS of X2 and X4, at 441 fC at tt and 314 fC at
ss, against the specification's 100 fC. The kit's clock gate loses its enable from 19 fC on net1, its latch node
written from GATE, and pulses GCLK from 63 fC on net3, its NAND node, at ``kit_ss``. Its run on commit cd07ef3 made
40 strikes with 450 ngspice runs, which took 312 s on four workers when they were first simulated.

The tests compare the GCLK judge with the load alone. They record GCLK and the load's D in the runner's own decks at
both ends of its last bracket for GN struck with CLK high at tt, and drive the extracted eghv_dlhq_1 alone with those
waveforms in a plain deck, judged from Q. The pulse of the upper end (410 ps above half the supply) wrote the load
and that of the lower end (395 ps) did not, in both the runner and the plain deck.

Output stage sizing
~~~~~~~~~~~~~~~~~~~

With CLK low and GATE at 1, X2 and X4 turn their PMOS off and GN is held high by the CLK PMOS alone (design review
H5), and with GCLK low a strike into GCLK is held off by the inverter's NMOS. ``python doc/lgcp_sizing.py`` strikes
GN and GCLK wherever GCLK is low on the schematic with one width changed, loaded by the extracted latch, and gives
the least over the load's two bits in fC. On commit cd07ef3 it made 338 ngspice runs, simulated in 7 min 21 s on
four workers:

====================  ===============  ==============  =================  ================  ===============  ==============  =================  ================
variant               tt GN, CLK high  tt GN, CLK low  tt GCLK, CLK high  tt GCLK, CLK low  ss GN, CLK high  ss GN, CLK low  ss GCLK, CLK high  ss GCLK, CLK low
====================  ===============  ==============  =================  ================  ===============  ==============  =================  ================
as drawn              416              > 500           > 500              > 500             299              > 500           > 500              > 500
CLK PMOS XMP8 1 um    413              218             > 500              > 500             296              155             > 500              > 500
CLK PMOS XMP8 2 um    413              403             > 500              > 500             296              306             > 500              > 500
GCLK NMOS XMN15 1 um  386              > 500           427                427               275              > 500           324                324
====================  ===============  ==============  =================  ================  ===============  ==============  =================  ================

A 1 um CLK PMOS leaves the CLK-low phase the weakest case, at 155 fC at ss. At 2 um it is level with the CLK-high
phase, where GN is held by the two 1 um enable PMOS in parallel, and at 4 um it holds beyond 500 fC, so that the
CLK-high phase alone sets the figure. A 1 um GCLK NMOS lets a strike into GCLK write the load from 324 fC at ss and
lowers the GN figure as well (275 fC against 299 fC), because the smaller NMOS fights GCLK's rise less and loads GN
less. At 2 um GCLK holds beyond 500 fC in both phases. The schematic lacks the extraction's wiring capacitance, so its
GN figures lie a few percent below the extracted ones (416 fC against 441 fC at tt).

The figures hold for this pulse shape and one loaded latch. A GCLK net with many loads is slower to pulse, so one
load is the harder case. Strikes on N1 and N2, strikes while the output stage shortens a GCLK pulse, and multi-node
strikes other than the listed pairs are not simulated.

Hardening check
---------------

Two layout rules carry the library's upset hardening, and the hardening check reads them back from each cell's GDS.
Every MOS group sits alone in its own closed guard ring, tied to the right supply, and the drains of each
charge-sharing pair of a hardened cell stay at least ``hardening.pair_distance`` (2.5 um) apart. The check is
``errorguard/hardening.py``. It reads the GDS with KLayout's database, together with the rule table and the cells'
schematics, and takes nothing else from the generator.

Groups and rings
~~~~~~~~~~~~~~~~

We start from the gates and not from the rings, so that a ring that was never drawn, or was drawn open, can't make
its group disappear from the check. A gate is GatPoly over device Activ, and the implants tell the kinds of Activ
apart:

=========  ===============================
Activ      where
=========  ===============================
NMOS       outside pSD and outside NWell
PMOS       inside pSD and inside NWell
ptap tie   inside pSD, outside NWell
ntap tie   inside NWell, outside pSD
=========  ===============================

Every Activ piece that holds a gate belongs to a MOS group. Pieces closer than ``ring.width`` plus twice Act.b
(0.78 um) are one group, because no ring side fits between them. In the latch, for example, the devices of one group
stand 0.66 um apart and the groups 1.14 um apart across their ring column.

A closed loop is a hole in the merged tie Activ of one implant, and Activ that touches only at a corner does not
close it. Each NMOS group must lie wholly inside a ptap loop and each PMOS group inside an ntap loop. The smallest such
loop round a group is its own ring, and no other group of the same kind may have the same one. The second condition
catches a gap in a ring column that two groups share, which leaves both of them inside one larger loop.

Nets come from KLayout's netlist extraction through Cont, Metal1, Via1 and Metal2, named by the texts on Metal1 and
Metal2 (8/25 and 10/25). A ring's net is the net of its Activ. An NMOS ring must be on VSS and a ring round
thick-oxide PMOS on VDD. A ring round thin-oxide PMOS (gates outside ThickGateOx) must be on the cell's island supply,
which is the one inout port of its schematic besides VDD and VSS (VDDL in a shifter).

Pair distance
~~~~~~~~~~~~~

``[hardening.pairs]`` in the rule table lists the pairs of each hardened cell by net name, and the generator writes a
Metal1 text on every net that a pair names. The drains of a net are the pieces of device Activ outside GatPoly on
that net, whatever the schematic calls them. We measure NMOS drains against NMOS drains and PMOS drains against PMOS
drains, edge to edge in the Euclidean metric, and keep the least distance over all pieces of each type. A distance
exactly at the rule passes. Drains of opposite type are not measured, because the template already keeps them
5.48 um apart.

Running it
~~~~~~~~~~

``make hardening`` checks every cell of the library's list (``[library] cells`` in ``signoff/hvrows.toml``) and
writes ``build/hardening/report.txt``. ``make test`` runs it too. A single cell is checked with::

    build/venv/bin/python -m errorguard.hardening eghv_dlhq_1

and ``--gds``, ``--rules`` and ``--folder`` name another GDS folder, rule table or cell folder. The check prints one
line a cell with what it found, and after it one line for each failure. For the latch it reads, shortened
here::

    eghv_dlhq_1: 6 groups (NMOS x 0.57 to 4.71 um in ptap on VSS, ... PMOS x 14.97 to 19.11 um in ntap on VDD);
    pairs X1/X3 NMOS 10.260 um PMOS 10.260 um, X2/X4 NMOS 14.100 um PMOS 14.100 um: pass

A failure of any cell makes the exit status 1, and the report is then removed, so that make never takes a failed
run for a current one. The planted faults ``ring_opened`` and ``pair_distance`` in ``tests/faults/`` damage the
built latch, and signoff's faults check expects this command to fail on each of them.

Messages
~~~~~~~~

================================================  ==============================================================
message                                           cause
================================================  ==============================================================
``ring open: ... lies in no closed ptap loop``    a group without a ring, or with a gap in its own ring
``ring open: ... share one ptap loop``            two groups of one kind in one ring, such as a gap in a
                                                  shared ring column
``ring tied to VDD, not VSS: ...``                a ring on the wrong net, or on no named net
``gate over tie Activ at ...``                    GatPoly across tie Activ, which is in no group
``no gate in ..., but ... has N devices``         a cell whose schematic has devices and whose GDS has no gate
``pair distance: X1 and X3 NMOS drains are ...``  a pair closer than the rule
``pair distance: X1 and X3 are one net``          both names on one net
``pair X1/X3: no drains of a common type``        the two nets have no drains of one kind to measure
``N of M listed pairs found``                     some listed pairs were not measured, for the reasons above
``no label: X5 of pair X1/X5 ...``                a net that a pair names has no text in the GDS
``no pair listed for CELL in hardening.pairs``    a cell listed with an empty list of pairs
``no GDS``, ``cannot read``, ``no cell``          a missing or unreadable GDS, or one without the cell
``error: rules/template.toml: ...``               the rule table or a pair entry is refused
================================================  ==============================================================

What it does not check
~~~~~~~~~~~~~~~~~~~~~~

The check does not look at the rings' contacts. A ring passes when its Activ is on the right net, even through a
single contact, so the contact pitch of at most 2 um (``ring.contact_pitch``) is not checked here. It does not check
ring width, implant enclosures or well spacing, which are the kit's DRC rules. It reads one cell at a time, so rings
that are shared with a neighbour in a placed row are not checked, and a cell counts as hardened only when the rule
table lists pairs for it. A group whose devices stand more than 0.78 um apart inside one ring is read as two groups
and fails as a shared ring, which errs on the side of a failure. Activ of a device kind that holds no gate (a stray
diffusion) is in no group, but it still counts as a drain when it is on a net of a pair.
