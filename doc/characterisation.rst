Characterisation
================

The timing and power views of every logic cell come from ngspice runs on the netlist that Magic extracts from the
cell's GDS. ``make lib`` first runs ``signoff extract``, which writes ``build/extracted/NAME.spice`` with the
schematic's port order and the wiring capacitance, and then ``python -m errorguard.characterise``, which simulates
that netlist at every corner of ``signoff/hvrows.limits.toml`` and writes ``build/lib/eghv_CORNER.lib`` and
``build/verilog/NAME.v``. We characterise the same netlist that signoff simulates when it checks the arcs, because
a second extraction of the same layout can differ from it by more than the 5 % that the arcs check allows.

The decks load the kit's models the way signoff's own header does: the ``mos_tt`` or ``mos_ss`` sections of
``cornerMOSlv.lib`` and ``cornerMOShv.lib``, the typical resistor, capacitor and HBT sections, the diode section of
the process corner, seed 1, and the PSP OSDI model. Every run has its own folder under ``build/char/CORNER/CELL/``
with its deck, its ``.spiceinit`` (``set num_threads=1``, and the OSDI files) and its log, and ngspice also runs with
``OMP_NUM_THREADS=1``. The runs are spread over a pool with one worker for each CPU that the process may use, which is
what ``nproc`` prints, so ``taskset -c 0,1`` gives two workers. An ngspice error, a non-zero exit, a missing or
unreadable measure, or an output that has not settled stops the build with the run's folder named.

Every run that succeeds is kept in ``build/runs/`` under the sha256 of its deck, in which each included file stands
for the digest of its content and of the files that it includes in turn (the kit's model files among them), together
with the ``.spiceinit``, the OSDI files and the ngspice program. A run whose key is kept is read from there and not
simulated again. A rebuild after a change to the Liberty writer therefore simulates nothing, and neither does a copy
of the project with its build folder, which is what signoff makes for each planted fault. An entry is read only when
its stored checksum matches its text and every measure in it parses, and a truncated or garbled entry is simulated
again. The characteriser prints how many runs it simulated and how many it reused, and ``make test`` prints the same
for every ngspice run of ours during the tests and signoff's fault copies. ``.ci/run`` empties ``build/runs/`` first,
so every CI run simulates every figure at least once.

Corners
-------

========  =======  ======  =====  ============================
corner    process  VDD     temp   operating conditions
========  =======  ======  =====  ============================
tt        tt       3.3 V   25 C   ``tt_3p30V_25C``
ss        ss       3.0 V   125 C  ``ss_3p00V_125C``
========  =======  ======  =====  ============================

Tables
------

Every delay, transition and energy table is 5 by 5. The first index is the input transition and the second the load
on the output. The points are spaced by about a factor of three, so that linear interpolation between them stays
close to the simulated curve.

======================  ==========================================
index                   values
======================  ==========================================
input transition (ns)   0.02, 0.07, 0.25, 0.8, 2.5
output load (pF)        0.001, 0.004, 0.015, 0.05, 0.2
======================  ==========================================

The input is a straight ramp. Transitions are measured from 20 % to 80 % of VDD and delays from 50 % to 50 %, as in
the kit's own Liberty, and the Liberty header states these thresholds with ``slew_derate_from_library : 1``. A ramp
from 0 V to VDD therefore lasts the table's transition divided by 0.6. One run holds both input edges of one table
point: the input rises, and after a window it falls again. Each window is 1 ns plus twice the ramp plus 80 ns for each
pF of load, which scales the simulated time with the slew and the load. The output must be within 1 % of its rail at
the end of each window, or the run fails. The transient runs with a 10 ps step.

A level shifter's input swings to its own supply. The recipe names it (``supply = {"A": "VDDL"}`` for
eghv_lsup_adapt_1), the deck ties VDDL to the corner's ``vddl`` parameter (1.2 V at tt, 1.08 V at ss) and drives A
from 0 V to VDDL, and every threshold of that pin is a share of its own swing, while X's are shares of VDD. The
shifter's window is 3 ns instead of 1 ns plus the slew and load terms, because its falling output creeps through its
last percent while NH rises from the diode-fed NHH, and with 1 ns X was still 39 mV up at ss at the fastest slew and
smallest load. Pin capacitance is the input's charge over VDDL. Energy and leakage count every supply at its own
level, and Liberty gives the leakage of VDD and VDDL as separate groups.

Where other inputs can hold a cell in several states that let the pin move the output, every such state is
simulated, and each table entry is the slowest of them. The timing sense comes from the cell's function, which the
recipe (``cells/NAME.py``) states in Liberty syntax, for example ``function = {"Y": "!A"}``. The function is never
taken from the layout or the extracted netlist, so that signoff's logic check holds the transistors to it.

The other figures come from the same runs or from DC operating points.

=====================  ======================================================================================
figure                 how it is made
=====================  ======================================================================================
pin capacitance        charge drawn from the input source over each edge at the middle table point
                       (0.25 ns, 15 fF), divided by VDD; ``capacitance`` is the mean of rise and fall
leakage                an operating point for each input state, current from VDD times VDD;
                       ``cell_leakage_power`` is the mean of the states
internal energy        charge from VDD over the edge's window times VDD, less the mean leakage over the window,
                       and less the load's C VDD² on the edge where the output rises
=====================  ======================================================================================

The internal energy of the falling output is negative at fast input edges. The rising input pushes charge back into
VDD through the PMOS gate-to-source capacitance and the wiring between A and VDD, and the same charge is drawn again
on the other edge. Only the sum of the two edges means anything on its own, and that sum is what signoff compares
with ngspice.

The Verilog model of each cell is its function with a ``specify`` block. Each delay is the middle entry (0.25 ns,
15 fF) of the cell's ``cell_rise`` and ``cell_fall`` tables at tt, written by the same command, so no delay is typed.

The tap has no logic. Its Liberty entry gives its area and supply pins and is marked ``dont_use`` and
``dont_touch``, and its Verilog model is an empty module. In signoff the bench ``benches/tap.sp`` stands in for the
logic and arcs checks. It prints the DC current from VDD to VSS through the extracted tap, which the row
``tap_rail_current`` holds to 1 pA because the tap holds no device, and the capacitance between the rails.

Searches
--------

Every search for a threshold (setup and hold times, the lowest working supply, critical charge) goes through
``errorguard/characterise/search.py``. It simulates both ends of its range first. Where the cell works at both ends,
or fails at both, the result is a bound such as "works down to the floor, 0.300 V", and never a figure. Otherwise it
bisects a fixed number of times, on the grid of the range divided by 2 to the number of steps, and reports the working
end of the last interval together with the interval. A result whose interval is still wider than a resolution asked
for says that it ran out of steps. Ends that contradict the side that should work stop the search with an error.

The first use is the lowest VDD at which eghv_inv_1 still switches. The bench drives A with a 0.1 ns ramp from 0 V to
VDD and back, with 10 fF on Y, and Y must cross from below 10 % to above 90 % of VDD, and back, within 20 ns of each
input edge. The search runs from a floor of 0.30 V to the corner's VDD in 8 steps.
``python -m errorguard.characterise.supply tt ss --sweep`` gave these figures.

======  ==============================  ====  ===========================================
corner  lowest VDD                      runs  plain sweep, 257 points in one ngspice run
======  ==============================  ====  ===========================================
tt      0.628 V (between 0.616 and      10    first switching at 0.628 V
        0.628 V)
ss      0.627 V (between 0.616 and      10    first switching at 0.627 V
        0.627 V)
======  ==============================  ====  ===========================================

The sweep steps VDD by the search's resolution inside one ngspice control loop and judges each point itself, so it
shares no code with the search but the deck. ``tests/test_supply.py`` holds the two to one step at tt. The figure
depends on the 20 ns window. At 0.616 V and tt, Y falls only to 0.109 V within the window, just above the 10 % line.
The two corners come out almost equal, because at this supply the higher temperature of ss makes up for its slower
process. The same search at 3.0 V with one of the two changed at a time (a one-off script around
``supply.switches``, not kept as a command) gave 0.701 V for the ss process at 25 C and 0.543 V for the tt process at
125 C.

eghv_inv_1 beside sg13g2_inv_1
------------------------------

Both cells at their own typical corner, read from the Liberty files and interpolated at one table point (input
transition 0.1 ns, load 10 fF). Ours is ``lib/eghv_tt.lib`` as committed with this page, the kit's is
``sg13g2_stdcell_typ_1p20V_25C.lib``. The table was written by ``python -m errorguard.characterise.compare``.

==================================== ============ ============
figure                               eghv_inv_1   sg13g2_inv_1
==================================== ============ ============
supply (V)                           3.30         1.20
area (um2)                           24.19        5.44
delay, Y rising (ps)                 87           76
delay, Y falling (ps)                75           72
internal energy, rise plus fall (fJ) 56.1         3.2
input capacitance (fF)               6.85         2.87
leakage, mean of states (pW)         0.637        63
==================================== ============ ============

Our inverter is 4.4 times the kit's area, because every device sits in its own closed guard ring and the row is
10.08 um high against the kit's 3.78 um. The delays at this point are within 15 % of the kit's. The input
capacitance is 2.4 times the kit's and the internal energy 18 times. The square of the supply ratio accounts for a
factor of 7.6 of that, and the larger thick-oxide gates and drains for the rest. Leakage at 25 C is about a hundred
times lower than the kit's. At ss (125 C), ``python -m errorguard.characterise.compare --ours lib/eghv_ss.lib`` gives
72 pW of leakage and delays of 118 ps rising and 103 ps falling at the same point.
