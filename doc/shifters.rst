Level shifters
==============

The 3.3 V rows take their inputs from the 1.2 V core through level shifters. The first one, eghv_lsup_adapt_1, is
the self-adapting shifter of "A Power Gated Fast and Wide Range Level Shifter", Section II, redrawn for SG13G2. A
swings between VSS and VDDL, and X follows it between VSS and VDD.

======  =========  ====================================================
pin     direction  use
======  =========  ====================================================
A       input      data from the 1.2 V domain, 0 V to VDDL
X       output     A, 0 V to VDD
VDDL    inout      1.2 V supply of the input inverter and its NWell
VDD     inout      3.3 V supply
VSS     inout      ground
======  =========  ====================================================

How it works
------------

The input inverter (XMP1, XMN1) runs on VDDL and gives the complement AN, so that the main stage sees A and AN as
a differential pair. Each branch has a pull-down driven by one of them: XMN2 pulls NH low while A is high, XMN3
pulls NL low while AN is high. Above each pull-down sits a current limiter, XMP2 in the NH branch and XMP3 in the
NL branch, gated by the same input. When A rises, XMP2's gate rises to VDDL and its source-gate voltage drops by
that much, so it fights XMN2 less just when XMN2 has to pull NH down. XMP4 and XMP5 are the cross-coupled pair that
holds the state and pulls the other branch up.

The branches are not fed from VDD directly but from the virtual supplies NHH and NLL. Each has a diode-connected
PMOS (XMP6, XMP7) and a PMOS in parallel with it (XMP10, XMP11) whose gate is the branch's own output. While NH
is high, XMP10 is off and the NH branch hangs from the diode, a threshold below VDD, so the pull-up that XMN2 has to
beat on the next rising edge is weak. The NL branch, low at the time, has XMP11 on and full VDD behind it, so NL
rises quickly once XMN3 lets go. The branch that is about to fall is weakened and the branch that is about to rise
is strengthened, which is what lets a 1.2 V pull-down win against a 3.3 V pull-up. At rest the diodes carry no
current and NHH and NLL creep up to within tens of millivolts of VDD. The output inverter (XMP8, XMN8) turns NH
into X.

The paper splits its devices into low and high threshold. SG13G2 has one threshold for each device type, so the
split is by oxide instead. The input inverter never sees more than VDDL, so it is made of sg13_lv devices, which
switch well from a low VDDL. Every device with a terminal on NH, NL, NHH, NLL, X or VDD sees up to 3.3 V and is
sg13_hv. That includes the pull-downs, whose gates swing only to VDDL but whose drains reach VDD. The lv_stress_v
figure of the bench checks this for its 100 ps input ramp. Faster edges on A, such as the Liberty's 0.02 ns or a
strong kit buffer on VDDL, take it above 1.32 V at tt.

=======  ============  ================  ====================  ====================================
device   model         w / l (um)        fingers               role
=======  ============  ================  ====================  ====================================
XMP1     sg13_lv_pmos  0.50 / 0.13       1                     input inverter, on VDDL
XMN1     sg13_lv_nmos  0.50 / 0.13       1                     input inverter
XMN2     sg13_hv_nmos  3.60 / 0.45       3                     pulls NH low while A is high
XMN3     sg13_hv_nmos  3.60 / 0.45       3                     pulls NL low while AN is high
XMP2     sg13_hv_pmos  1.00 / 0.40       1                     current limiter of the NH branch
XMP3     sg13_hv_pmos  1.00 / 0.40       1                     current limiter of the NL branch
XMP4     sg13_hv_pmos  1.00 / 0.40       1                     cross-coupled pull-up of NH, gate NL
XMP5     sg13_hv_pmos  1.00 / 0.40       1                     cross-coupled pull-up of NL, gate NH
XMP6     sg13_hv_pmos  0.30 / 0.40       1                     diode from VDD to NHH
XMP7     sg13_hv_pmos  0.30 / 0.40       1                     diode from VDD to NLL
XMP10    sg13_hv_pmos  0.70 / 0.40       1                     NHH to VDD while NH is low
XMP11    sg13_hv_pmos  0.70 / 0.40       1                     NLL to VDD while NL is low
XMN8     sg13_hv_nmos  1.27 / 0.45       1                     output inverter
XMP8     sg13_hv_pmos  0.70 / 0.40       1                     output inverter
=======  ============  ================  ====================  ====================================

Sizing
------

Every device starts at the shortest gate of its model. The island holds a PMOS of at most 0.51 um, so the input
PMOS is 0.50 um, and the input NMOS matches it. The rest was sized with the ``lsup_adapt`` bench (below) on the
schematic, one group of devices at a time from a first sizing with 0.70 um pull-ups and a 1.00 um output
inverter, and then on the layout. The tables are the output of ``python doc/shifter_sizing.py``, run on the tree of
the commit that added this page. Delays are at 10 fF, lowest VDDL is where X still follows A within 20 ns.

The pull-downs set how low VDDL may go, because a pull-down with a gate at VDDL has to beat a thick-oxide PMOS with
its full gate drive. Three fingers of 1.20 um (the NMOS band holds 1.27 um a finger) bring the lowest VDDL to
0.60 V on the schematic and the rising delay at ss under half a nanosecond:

===========  ==========  ==========  ================  ==========  ==========  ================
size (um)    tt rise ns  tt fall ns  tt lowest VDDL V  ss rise ns  ss fall ns  ss lowest VDDL V
===========  ==========  ==========  ================  ==========  ==========  ================
w=1.20 ng=1  0.51        0.68        0.659             1.09        1.21        0.678
w=2.40 ng=2  0.30        0.63        0.623             0.57        1.06        0.629
w=3.60 ng=3  0.25        0.65        0.602             0.45        1.08        0.605
===========  ==========  ==========  ================  ==========  ==========  ================

On the schematic the pull-up chain hardly matters between 0.5 and 1.0 um, and neither does the output inverter:

=========  ==========  ==========  ================  ==========  ==========  ================
size (um)  tt rise ns  tt fall ns  tt lowest VDDL V  ss rise ns  ss fall ns  ss lowest VDDL V
=========  ==========  ==========  ================  ==========  ==========  ================
w=0.50     0.24        0.68        0.602             0.43        1.12        0.605
w=0.70     0.25        0.65        0.602             0.45        1.08        0.605
w=1.00     0.26        0.66        0.609             0.48        1.09        0.611
=========  ==========  ==========  ================  ==========  ==========  ================

===============  ==========  ==========  ================  ==========  ==========  ================
XMN8 and XMP8    tt rise ns  tt fall ns  tt lowest VDDL V  ss rise ns  ss fall ns  ss lowest VDDL V
===============  ==========  ==========  ================  ==========  ==========  ================
w=1.00 and 1.00  0.25        0.65        0.602             0.45        1.08        0.605
w=1.27 and 0.70  0.29        0.61        0.609             0.52        1.02        0.611
===============  ==========  ==========  ================  ==========  ==========  ================

The layout changed that. The cell is 16.8 um long, and NH, AN and NL each carry 6 to 8 fF of wiring. The falling
edge of X waits for NH to rise through two PMOS in series from NHH, and with the first sizing it took 1.71 ns at ss,
near the 2.0 ns limit. Widening the pull-up chain to 1.00 um and skewing the output inverter towards a lower
threshold (XMN8 1.27 um, XMP8 0.70 um) brings it to 1.56 ns with the same lowest VDDL:

=========  ==========  ==========  ================  ==========  ==========  ================
extracted  tt rise ns  tt fall ns  tt lowest VDDL V  ss rise ns  ss fall ns  ss lowest VDDL V
=========  ==========  ==========  ================  ==========  ==========  ================
first      0.33        1.00        0.630             0.63        1.71        0.641
final      0.39        0.90        0.630             0.75        1.56        0.641
=========  ==========  ==========  ================  ==========  ==========  ================

Layout
------

The cell is 35 sites (16.80 x 10.08 um). The input PMOS sits in a VDDL NWell island at the left of the NMOS half,
inside its own closed ntap1 ring, whose bottom side carries VDDL up to the Metal2 pin through three vias. The island
is cut out of ThickGateOx, 0.27 um (TGO.b) clear of its ring, and a ptap1 column on the site boundary at 5.28 um
closes the NMOS group's ring beside it. The input NMOS is the first device of the NMOS group, one empty column away
from the thick-oxide pull-downs, in a cut-out of its own that keeps 0.34 um (TGO.c) from its gate. The PMOS row
holds all nine thick-oxide PMOS in one ntap1 ring. The island's stack is in doc/template.rst, where it fits with
0.01 um to spare, so the row height stays at 24 tracks.

VDDL runs on Metal2 along the reserved track across the whole cell, so abutted shifters share it and the block's
strap lands on it. The LEF gives it as a POWER pin on Metal2 and keeps the free tracks on both sides of it blocked.
signoff's drc, abutment, lvs, pex, lef and original checks pass on the cell.

Liberty marks the cell as a level shifter (``is_level_shifter``, ``level_shifter_type : LH``), with VDDL as a
second ``pg_pin`` and ``related_power_pin : VDDL`` on A, and the characteriser drives A from 0 V to VDDL, as
signoff's ``levels = {A = [0, "vddl"]}`` does. Leakage is given for VDD and VDDL apart.

The falling edge depends on how long A rested high (doc/characterisation.rst), and the Liberty gives the fall from
the settled state. The bench ``lsup_settled`` (``errorguard/benches/lsup_settled.py``) holds it there at each
corner. It starts a falling edge of A from the operating point at each of the 25 table points, reads the table at
the same point through OpenSTA's ``report_dcalc``, and prints the worst error of ``cell_fall`` and of
``fall_transition``, taken over the larger of ngspice's value and 40 ps so that 5 % of it is never less than 2 ps.
The rows ``adapt_liberty_cell_fall`` and
``adapt_liberty_fall_transition`` hold both under 5 %. In signoff's spec check on the tree of the commit that made
the Liberty settled, the worst errors were 0.09 % (tt) and 0.05 % (ss) for ``cell_fall``, and 0.28 % and 0.14 %
for ``fall_transition``. The Liberty of commit 683e743, whose fall followed the rise by 3 ns in one run, gave
9.3 % and 12.0 % for ``cell_fall`` with the table on the fast side (``signoff sim signoff/hvrows.toml lsup_settled``).

Figures beside the kit's level shifter
--------------------------------------

The ``lsup_adapt`` bench (``errorguard/benches/lsup.py``) runs as a signoff bench on the extracted netlist at both
corners. A ramps over 100 ps (10 to 90 %), each edge starting from the operating point, with 10 fF on X. Static
currents come from operating points with A held, and the bench fails unless X sits at the intended rail. The stress
figure is the largest voltage between any two terminals of any sg13_lv device during both edges. The lowest VDDL
is searched between a 0.30 V floor and the corner's VDDL, both ends first, then seven bisection steps.

The same code runs on the kit's sg13g2_LevelUp from its I/O library. signoff extract does not serve I/O cells, so
the kit's cell is simulated from the SPICE netlist of its I/O library, with no parasitics, while ours is extracted.
The figures below come from ``python -m errorguard.benches.lsup --compare build/study/lsup_compare.csv`` on the tree
of the commit that added this page, and signoff's spec check gave the same figures for our cell.

=======================  ====================  ====================  ==============  ==============
figure                   eghv_lsup_adapt_1 tt  eghv_lsup_adapt_1 ss  LevelUp tt      LevelUp ss
=======================  ====================  ====================  ==============  ==============
netlist                  extracted             extracted             schematic       schematic
delay rise (ns)          0.39                  0.75                  0.56            1.34
delay fall (ns)          0.90                  1.56                  0.64            1.26
VDD, X low (pA)          1.4                   118                   1.2             92
VDD, X high (pA)         1.0                   89                    0.6             41
VDDL, worse state (pA)   23                    189                   170             1761
thin-oxide stress (V)    1.27                  1.17                  1.23            1.13
lowest VDDL (V)          0.630                 0.641                 0.919           0.915
area (um2)               169.3                 169.3                 95.2            95.2
=======================  ====================  ====================  ==============  ==============

Our cell meets every locked limit at both corners: delays under 2.0 ns, static currents under 1 nA and the thin-
oxide stress under 1.32 V with the bench's 100 ps input ramp. It rises faster than the kit's cell and falls slower. Part of the difference is the
wiring, which the kit's schematic netlist leaves out: on our schematic the falling edge takes 0.61 ns at tt and
1.02 ns at ss (sizing tables). It works 0.27 to 0.29 V lower in VDDL and draws about a seventh of the kit's VDDL
current at tt and a ninth at ss, since its input inverter is 0.5 um wide where the kit's is 2.75 and 4.75 um. The lowest VDDL stays above the 0.6 V stretch mark at
both corners, and that row stays open in signoff/pending with these figures. The kit's area is the bounding box of
all its layers, because its I/O GDS draws no cell boundary.

At tt the stress figure is 1.27 V, 48 mV under the limit, although VDDL is 1.2 V. AN dips about 72 mV below VSS
while A falls, through the gate-drain and wiring capacitance between A and AN, and XMN1 then sees VDDL plus that
dip from gate to drain.

Planted fault
-------------

``tests/faults/nh_feedback_cut.py`` is the build step of the ``nh_feedback_cut`` fault. It removes the contact that
joins NH to the gate of XMP10 in the built GDS, which leaves the parallel pull-up's gate floating, and signoff's
lvs must fail on it. It finds the contact from the recipe and the template, not from fixed coordinates, so it
follows the cell when the placement changes.
