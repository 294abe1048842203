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
from 0 V to VDD therefore lasts the table's transition divided by 0.6. Each input edge of a table point has a run of
its own, in which the input sits at its old level from time 0 and moves at 0.2 ns. The transient starts from the
operating point, so every edge starts from the settled state, as a cell delay should. The window after the edge is
1 ns plus twice the ramp plus 80 ns for each pF of load, which scales the simulated time with the slew and the load.
The output must be within 1 % of its rail at the end of the window, or the run fails. The transient runs with a
10 ps step.

A level shifter's input swings to its own supply. The recipe names it (``supply = {"A": "VDDL"}`` for
eghv_lsup_adapt_1), the deck ties VDDL to the corner's ``vddl`` parameter (1.2 V at tt, 1.08 V at ss) and drives A
from 0 V to VDDL, and every threshold of that pin is a share of its own swing, while X's are shares of VDD. The
shifter's window is 3 ns instead of 1 ns plus the slew and load terms, because its falling output creeps through its
last percent while NH rises from the diode-fed NHH, and with 1 ns X was still 39 mV up at ss at the fastest slew and
smallest load. The shifter is also why each edge starts from the operating point. After X rises, NLL hangs from the
diode XMP7 and creeps towards VDD for milliseconds, and the higher NLL stands, the harder XMP3 and XMP5 hold NL up
against XMN3 on the next fall. A fall 3 ns after the rise therefore came out 12 % faster at ss than one from the
settled state, at the fastest slew and lightest load. Pin capacitance is the input's charge over VDDL. Energy and leakage count every supply at its own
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

The latch
---------

eghv_dlhq_1 is transparent while GATE is high. Its recipe says so with ``latch = {"enable": "GATE", "data_in":
"D"}`` and ``function = {"Q": "IQ"}``, and its Liberty entry gets the kit's ``latch (IQ, IQN)`` group with
``enable : "GATE"`` and ``data_in : "D"``, and ``clock : true`` on GATE. The characteriser knows the latch only from
these two entries, so the device sizes may change without any change to the code.

=====================  =============================  ======================================================
timing group           type and sense                 how it is simulated
=====================  =============================  ======================================================
D to Q                 combinational, positive_unate  with GATE held high, D rising and then falling in
                                                      one run, 5 by 5
GATE to Q              rising_edge, non_unate         GATE closes on one level, D moves 1 ns later, GATE
                                                      opens 1 ns after that and Q follows D; then the same
                                                      towards the other level, both in one run, 5 by 5
D to GATE              setup_falling, hold_falling    a search at each point of a 3 by 3 table, for a
                                                      rising D (``rise_constraint``) and a falling one
                                                      (``fall_constraint``)
=====================  =============================  ======================================================

The arcs use the delay tables' grid and window, except that a latch's window is 4 ns instead of 1 ns plus the slew
and load terms. D writes the storage nodes through the transmission gates against the interlock's keepers, so a
falling Q takes 1.83 ns at ss at the fastest slew and lightest load. In the GATE deck, Q must also still be within
1 % of its old rail when GATE opens, which shows that the closed latch held while D moved.

The D to Q runs, and the clock gate's CLK to GCLK runs below, still take both edges in one run, the second one window
after the first. Neither cell has a node that creeps like the shifter's NLL. With each edge started from the
operating point instead, both cells gave the same delays within 0.2 ps at the fastest and middle table points of
both corners (a one-off script around ``tables.arc_deck``, not kept as a command).

The index of both constraint axes is 0.02, 0.25 and 2.5 ns, the ends and middle of the delay grid. index_1 is D's
transition and index_2 GATE's, and Q carries 1 fF. Setup and hold are measured between the middles of the two edges,
as signoff times them. In a trial GATE is high with D at its old level, so Q starts there, and GATE falls. For setup,
D's middle comes the setup time before GATE's middle, and for hold it comes the hold time after it.

* A setup trial captures when Q ends within 10 % of VDD of the new level, 2 ns after the later edge has ended, and
  Q's last crossing of its middle comes no more than 10 % later after D's middle than it does with D at the far end
  of the range. A late but correct Q therefore counts as a failure once it is 10 % late. The far end is the search's
  working end, simulated first, so it costs no extra run. In eghv_dlhq_1 the D to Q delay does not push out before
  the value is lost, so its setup is where the value is lost.
* A hold trial keeps the old level when Q never moves further than 10 % of VDD from it, from the start to the end.
  Signoff's arcs check allows a glitch of half the swing at the stated hold. Our tenth leaves that margin, and it is
  also the output level that signoff's logic check takes as a rail.

Setup runs from D the ramp half-widths plus 0.5 ns after GATE's middle, where the closed latch no longer sees it, to
the half-widths plus 2.5 ns ahead of it, the longest way from D to the storage nodes that we allow for. Hold runs
over the same span mirrored. Each search takes 8 steps, so its resolution is the range over 256, 12 ps at the
fastest slews and 44 ps at the slowest. A search whose ends agree stops the build with the table point, the bound
and the range, so a cell slower than the range is never written with a bound as its figure. Each point is 10 runs,
one after the other, and each search is one task on the worker pool, started before the single runs because it takes
longest. These are the middle points (0.25 ns on D and on GATE, 15 fF on Q for the delays), as OpenSTA's
``report_dcalc`` reads them from ``lib/``.

======  ============  ============  ===========  ===========  ============  ============  =========  =========
corner  setup D rise  setup D fall  hold D rise  hold D fall  D to Q rise   D to Q fall   GATE to Q  GATE to Q
                                                                                          Q rise     Q fall
======  ============  ============  ===========  ===========  ============  ============  =========  =========
tt      0.311 ns      0.865 ns      -0.117 ns    -0.506 ns    0.525 ns      1.058 ns      0.593 ns   0.960 ns
ss      0.491 ns      1.779 ns      -0.162 ns    -1.210 ns    0.742 ns      2.089 ns      0.867 ns   1.938 ns
======  ============  ============  ===========  ===========  ============  ============  =========  =========

A falling D needs the longer setup, because it has to drive X1 and X3 high through the transmission gates against
the keepers. Its negative hold is the same effect seen from the other side. A falling D reaches the storage nodes so
late that it may move half a nanosecond before GATE at tt, and 1.2 ns at ss, without being stored.

``tests/test_latch.py`` compares the setup at tt and the fastest slews with a plain row of trials in one ngspice
run, 5 ps apart around the search's figure and judged by Q's end alone. The row's deck is written by hand
(``tests/cases/latch/setup_sweep.sp``) and shares no code with the search. The figures of the two D edges are 500 ps
apart, and a setup taken against GATE rising would lie nowhere near either, so the comparison would catch a swapped
edge.

======  ================================  =========================================
D edge  search (8 steps of 12.0 ps)       row of trials, 5 ps apart
======  ================================  =========================================
rise    0.317 ns (fails at 0.305 ns)      last stored at 0.317 ns, lost at 0.312 ns
fall    0.820 ns (fails at 0.808 ns)      last stored at 0.810 ns, lost at 0.805 ns
======  ================================  =========================================

The search's figures are the tt setup tables' first entries in ``lib/eghv_tt.lib``, and the rows are those that
``python -m pytest tests/test_latch.py -k plain_sweep`` leaves in ``build/char/tests/``.

The latch has six leakage states, like the kit's sg13g2_dlhq_1, and each ``when`` names the stored Q. With GATE high,
Q equals D and an operating point gives the state. With GATE low, D and Q are each either level, and an operating
point may land in either stored state. These four come from a DC sweep that opens at D equal to the stored level,
closes GATE and then moves D, each point starting from the one before, so that the latch keeps its state. Every
sweep point stops iterating within abstol, and the default of 1 pA is as large as the leakage at tt. With it, the
sweep gave 3.02 pW for holding 1 with D low, where signoff's arcs check, which sets every node of the state before
an operating point, found 4.86 pW. The leakage sweeps therefore run with ``abstol=1e-15``, which gives 4.86 pW. The
output's level at the end of the sweep must be the stored one.

D's pin capacitance comes from the D to Q runs, as for any input. GATE's comes from the GATE runs at the middle
point, its rise capacitance from the two opening edges and its fall capacitance from the two closing edges, each the
larger of the two. The GATE to Q energy is that of the opening edge's window, and the energy of a GATE edge that does
not move Q has no table in the Liberty.

The Verilog model holds the state in a ``reg`` written while GATE is high. Its specify block has ``(D => Q)`` and
``(posedge GATE => (Q +: D))`` with the middle of each table at tt, and a ``$setuphold`` on GATE falling for each D
edge with the middle of the setup and hold tables. A violation sets the state to x in a simulator that checks timing.
Icarus Verilog reads the checks, warns that it does not support them, and ignores them. The gate-level simulation
accepts that warning from a model that has a ``$setuphold`` only, follows the latch itself and refuses a bench step
that changes D as GATE falls (doc/block.rst). Signoff's liberty and
arcs checks pass without a ``min_pulse_width`` on GATE, which is therefore not characterised.

The characterisation of the library before and after the latch was timed on this machine (eight cores), with an
empty ``build/runs`` unless the row says otherwise. After is commit 82b7f8d, with ``time make lib`` after ``rm -rf
build/runs build/char build/lib build/verilog``, and with ``taskset -c 0,1`` in front of ``make`` for two workers.
Before is commit 73127c5, where ``make lib`` stops at the latch's first D to Q run, because its recipe still said
``Q = D`` and the deck held GATE low. Its row is ``python -m errorguard.characterise eghv_inv_1 eghv_tap
eghv_lsup_adapt_1`` on a copy of that commit with the same extracted netlists.

===================  ====================================  ===========================================
                     before (73127c5), without the latch   after (82b7f8d)
===================  ====================================  ===========================================
ngspice runs         108                                   940, of which 720 are setup and hold trials
eight workers        17.7 s                                110 s (``make lib`` 1 min 50 s)
two workers          36.4 s, and 28.7 s in a second run    385 s (``make lib`` 6 min 25 s)
every run read back  3.8 s on two workers, 4.3 s on eight  27.6 s on two workers, 44.4 s on eight
===================  ====================================  ===========================================

Reading a run back costs about 30 ms, most of it in the run's key, which walks the kit's model files that every
deck includes. With nine times the runs, reading back now takes half a minute, on two workers less than on eight.
Both rebuilds wrote exactly the committed Liberty and Verilog views.

The clock gate
--------------

eghv_lgcp_1 passes CLK to GCLK in every high phase that follows a low phase in which GATE was high. Its latch is
transparent while CLK is low, so GATE may change freely during the high phase and GCLK never shows a partial pulse
as long as GATE meets its setup and hold. The recipe says so with ``clock_gate = {"clock": "CLK", "enable":
"GATE"}`` and ``function = {"GCLK": "CLK & IQ"}``. The Liberty entry has the shape of the kit's sg13g2_lgcp_1:
``clock_gating_integrated_cell : "latch_posedge"``, a ``statetable`` on CLK and GATE whose internal node IQ follows
GATE while CLK is low and holds while it is high, a ``pin (IQ)`` of direction ``internal``, and the flags
``clock_gate_clock_pin`` on CLK (with ``clock : true``), ``clock_gate_enable_pin`` on GATE and
``clock_gate_out_pin`` on GCLK, whose ``state_function`` is ``CLK & IQ``. The kit names the node ``int_GATE``.

=====================  ==============================  =====================================================
timing group           type and sense                  how it is simulated
=====================  ==============================  =====================================================
CLK to GCLK            combinational, positive_unate   with GATE held high, CLK rising and then falling
                                                       in one run, 5 by 5
GATE to CLK            setup_rising, hold_rising       a search at each point of a 3 by 3 table, for a
                                                       rising GATE (``rise_constraint``) and a falling one
                                                       (``fall_constraint``)
=====================  ==============================  =====================================================

The CLK to GCLK arc uses the delay tables' grid and the plain 1 ns window. The constraint tables have the latch's
index, 0.02, 0.25 and 2.5 ns, with GATE's transition as index_1 and CLK's as index_2, and GCLK carries 1 fF. In a
trial CLK is low with GATE at its old level, GATE moves, and CLK rises and stays high until the end of the run,
2 ns after the later edge. For setup GATE's middle comes the setup time before CLK's rising middle, and for hold it
comes the hold time after it. Each trial is judged on GCLK over the whole run.

* Where the level that should win is high (setup of a rising GATE, hold of a falling one), the trial passes when
  GCLK pulses. It must end within 10 % of VDD of VDD, and its last rise through the middle may come no more than
  10 % later after CLK's middle than with GATE at the far end of the range, which is the search's working end and
  is simulated first. A pulse that is cut short or comes twice therefore fails, and so does one that is late.
* Where that level is low (setup of a falling GATE, hold of a rising one), the trial passes when GCLK never rises
  more than 10 % of VDD above VSS.

The ranges, the eight steps and the refusal of a bound are those of the latch. A rising GATE's setup is set by the
10 % push-out and not by the lost pulse. X2 and X4 are pulled up through the 0.3 um keepers and drive the 1 um gates
of the NAND, so their last few hundred millivolts take about a nanosecond, and GCLK rises later while they settle.
At tt and the fastest slews, GCLK's rise came 242 ps after CLK with GATE 2.5 ns ahead, and 26 ps later than that
with GATE 1.0 ns ahead (``build/char/tt/eghv_lgcp_1/setup_rise_00``), so the setup is 1.024 ns. Both holds are
negative, because a GATE edge that reaches the latch less than that time before CLK rises is never stored.

These are the middle points (0.25 ns on GATE and on CLK, 15 fF on GCLK for the delays), as OpenSTA's
``report_dcalc`` reads them from ``lib/`` of commit 834b396.

======  ===============  ===============  ==============  ==============  ============  ============
corner  setup GATE rise  setup GATE fall  hold GATE rise  hold GATE fall  CLK to GCLK   CLK to GCLK
                                                                          rise          fall
======  ===============  ===============  ==============  ==============  ============  ============
tt      0.985 ns         0.955 ns         -0.386 ns       -0.760 ns       0.368 ns      0.150 ns
ss      1.614 ns         1.958 ns         -0.581 ns       -1.449 ns       0.531 ns      0.213 ns
======  ===============  ===============  ==============  ==============  ============  ============

``tests/test_clock_gate.py`` compares the setup at tt and the fastest slews with a plain row of trials in one
ngspice run, 5 ps apart around the search's figure. The row's deck (``tests/cases/clock_gate/setup_sweep.sp``) is
written by hand and shares no code with the search. It judges each trial by the same rules, with its own reference
trial 3 ns ahead. The two GATE edges lie 120 ps apart here, and a setup taken against CLK falling would find no
pulse to judge, so the comparison would catch a swapped edge.

=========  ============================  =============================================
GATE edge  search (8 steps of 12.0 ps)   row of trials, 5 ps apart
=========  ============================  =============================================
rise       1.024 ns (fails at 1.012 ns)  last passing at 1.019 ns, failing at 1.014 ns
fall       0.904 ns (fails at 0.892 ns)  last passing at 0.894 ns, failing at 0.889 ns
=========  ============================  =============================================

The search's figures are the tt setup tables' first entries, and the rows are those that ``python -m pytest
tests/test_clock_gate.py -k plain_sweep`` leaves in ``build/char/tests/``.

The clock gate has six leakage states, and each ``when`` names GCLK, which is the stored enable while CLK is high.
With CLK low an operating point gives the state. With CLK high, GATE and the stored level are each either value,
and a DC sweep raises CLK on GATE equal to the stored level and then moves GATE, as the latch's sweeps do, with
``abstol=1e-15``. GCLK's level at the end of the sweep must be the stored one.

CLK's pin capacitance comes from the CLK to GCLK runs. GATE's comes from two runs at the middle transition, one with
CLK held low and one with it held high, each the larger of the two for each edge, and GCLK must not move by more
than 10 % of VDD in either. The CLK to GCLK energy is that of the arc's runs, as for any other arc. A CLK edge
while the clock is gated and a GATE edge have no energy table.

============================  ===========  ===========
figure                        tt           ss
============================  ===========  ===========
CLK capacitance               27.4 fF      26.9 fF
GATE capacitance              8.51 fF      8.28 fF
leakage, mean of six states   5.70 pW      634 pW
energy, CLK rise plus fall    0.822 pJ     0.631 pJ
============================  ===========  ===========

The energy is the sum of the two edges' tables at the middle point, and the leakage the ``cell_leakage_power``.
CLK's capacitance is about twice that of the latch's GATE, because CLK drives both clock pairs and the NAND's 4 um
PMOS.

The Verilog model holds IQ in a ``reg`` written while CLK is low, with ``assign GCLK = CLK & IQ``. Its specify
block has ``(CLK => GCLK)`` with the middle of the two tables at tt, and a ``$setuphold`` on CLK rising for each
GATE edge with the middle of the setup and hold tables. The gate-level simulation of the block recognises the
model by that ``assign`` and refuses an instance of it, since the block holds none. Yosys builds no logic from a
``statetable``, and its ``read_liberty`` without ``-lib`` stops at the internal pin, as it does at the kit's
sg13g2_lgcp_1. ``-lib`` reads the cell with its three ports, and the latch's Yosys test leaves cells without a
function out.

Signoff's logic, liberty and arcs checks read the clock gate as it stands (``signoff run signoff/hvrows.toml --only
logic,liberty,arcs -v`` on commit 834b396). The logic check stepped GCLK through 20 steps against both the Liberty
and the Verilog model at tt and ss. The arcs check simulated the setup and hold of both GATE edges at one table
point of each corner and found the cell working at 105 % of each figure and disturbed at 70 %, for example the tt
setup of a rising GATE, 1094 ps at slews of 20 ps on CLK and 250 ps on GATE, working at 1149 ps and disturbed at
766 ps.

The clock gate nearly doubles the library's ngspice runs. The after column is ``time make lib`` on commit 834b396
after ``rm -rf build/char build/lib build/verilog``, with ``build/runs`` emptied for the first row, on four cores
(``taskset -c 2-5``, so four workers). The before row is the first ``make`` of commit 671bc88 with the runs of main
in ``build/runs``. Both rebuilds of 834b396 wrote exactly the committed Liberty and Verilog views.

===================  =================================  ==============================================
                     before (671bc88), without the      after (834b396)
                     clock gate
===================  =================================  ==============================================
ngspice runs         940                                1726, of which the clock gate's are 786, and
                                                        720 of those are setup and hold trials
four workers         not run                            425 s (``make lib`` 7 min 5 s)
every run read back  28.3 s on four workers             53.8 s on four workers
===================  =================================  ==============================================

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
