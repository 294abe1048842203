Hardening check
===============

Two layout rules carry the library's upset hardening, and the hardening check reads them back from each cell's GDS.
Every MOS group sits alone in its own closed guard ring, tied to the right supply, and the drains of each
charge-sharing pair of a hardened cell stay at least ``hardening.pair_distance`` (2.5 um) apart. The check is
``errorguard/hardening.py``. It reads the GDS with KLayout's database, together with the rule table and the cells'
schematics, and takes nothing else from the generator.

Groups and rings
----------------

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
-------------

``[hardening.pairs]`` in the rule table lists the pairs of each hardened cell by net name, and the generator writes a
Metal1 text on every net that a pair names. The drains of a net are the pieces of device Activ outside GatPoly on
that net, whatever the schematic calls them. We measure NMOS drains against NMOS drains and PMOS drains against PMOS
drains, edge to edge in the Euclidean metric, and keep the least distance over all pieces of each type. A distance
exactly at the rule passes. Drains of opposite type are not measured, because the template already keeps them
5.48 um apart.

Running it
----------

``make hardening`` checks every cell of the Makefile's CELLS and writes ``build/hardening/report.txt``. ``make test``
runs it too. A single cell is checked with::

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
--------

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
----------------------

The check does not look at the rings' contacts. A ring passes when its Activ is on the right net, even through a
single contact, so the contact pitch of at most 2 um (``ring.contact_pitch``) is not checked here. It does not check
ring width, implant enclosures or well spacing, which are the kit's DRC rules. It reads one cell at a time, so rings
that are shared with a neighbour in a placed row are not checked, and a cell counts as hardened only when the rule
table lists pairs for it. A group whose devices stand more than 0.78 um apart inside one ring is read as two groups
and fails as a shared ring, which errs on the side of a failure. Activ of a device kind that holds no gate (a stray
diffusion) is in no group, but it still counts as a drain when it is on a net of a pair.
