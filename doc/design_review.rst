Design review
=============

The plan was read by three reviewers for ordinary operation, limits and mode changes, and budgets (R1 to R14), and a
second reading of the plan added three cases (S1 to S3). T1 came up when the row template was settled, C1 and C2
while the characteriser was built, B1 to B8 with the first routed block and B9 and B10 with the shifters in it, G1
to G9 from a seeded run of 165 mutated generator inputs through ``make cells``, and G10 from a second seeded run of
460 mutated inputs against the reworked reader, whose built layouts went through the kit's DRC. A third reading, of
the plan for the latch, its critical charge and the clock gate, gave H1 to H5, and a review of the landed work with
seeded probes of 300 inputs and 3,000 channels gave G11 to G16 and W1. A second seeded draw of channels gave W2, and
drawing the adaptive shifter gave I1, building the hardened latch gave L1 to L6, its critical charge bench and the kit comparison gave Q1 to Q3, and the clock gate gave K1 to K5. A settled-state re-simulation of the shifter's falling arc gave A1, and faster input edges on it gave A2. Each row says what fails, how bad it is, what we changed, and which test or
run covers it now. A part that is not built yet is named as such, and its row in ``signoff/pending`` keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The first stack put the rings 0.25 um from the device Activ, under pSD.j1 and pSD.i1 (0.40 um plus
       0.03 um), so every cell failed both rules along both rails.
     - serious
     - The outer rows are 0.43 um. ``errorguard/template.py`` computes the stack from the rule table and refuses a
       template that breaks pSD.j1, pSD.i1, NW.e1, NW.f1 or Gat.d. The height is 24 tracks (see T1).
     - ``tests/test_template.py`` (limit cases), signoff drc and abutment on eghv_inv_1 and eghv_tap
   * - R2
     - The flow buffers the 1.2 V ports with 3.3 V cells, which drive the shifters' thin-oxide gates to 3.3 V.
     - serious
     - DONT_BUFFER_PORTS, dont_touch on the port nets, and the shifter inputs check of the block test, which
       passes on the routed block with four shifters. The shift register is not built yet.
     - ``tests/test_blockcheck.py`` (``shifters_buffered``), ``make block``, ``plan:block:shift_register``
   * - R3
     - VDDL straps drawn before the last legalisation can miss a shifter that clock tree synthesis moved.
     - serious
     - ``block/shifters.tcl`` places the shifters FIRM in the floorplan step, ``block/platform/vddl.tcl`` draws
       VDDL after the fill, and the vddl wires check of the block test covers every shifter's VDDL pin.
     - ``tests/test_blockcheck.py`` (``shifters_off_track``), the fault ``vddl_wire_off_track``, signoff routed
   * - R4
     - Searches that never simulate the ends of their range print a bench setting as a figure.
     - serious
     - ``errorguard/characterise/search.py`` simulates both ends first, reports a bound where the cell works or
       fails at both, and says when it ran out of steps. Its first use is the inverter's lowest VDD. The latch's
       setup and hold searches and the critical charge runner ``errorguard/qcrit.py`` do the same, and the runner
       reports "no upset up to 500 fC" as a bound. The latch's signoff bench ``qcrit_dlhq`` prints the bound's
       charge with a note.
     - ``tests/test_search.py`` (stubs that never fail, always fail and fail at a known point),
       ``tests/test_supply.py`` (against a plain sweep), ``tests/test_latch.py``, ``tests/test_qcrit.py``,
       ``tests/test_qcrit_bench.py``, ``tests/test_qcrit_kit.py`` (against a plain sweep),
       ``plan:bench:critical_charge``
   * - R5
     - SLEEP taken from the 1.2 V domain releases the clamp as VDDL collapses.
     - serious
     - SLEEP is a 3.3 V port, and a transistor-level bench ramps VDDL with SLEEP high. Not built yet.
     - ``plan:bench:vddl_collapse``, ``plan:cell:eghv_lsup_sleep_1``
   * - R6
     - A hardening check that loops over the rings and pairs it finds passes when they are missing.
     - serious
     - ``make hardening`` starts from the gates, needs every group alone in a closed tie loop on its supply, and
       fails when fewer pairs are measured than listed, on an empty pair list and on a garbled entry. Its tests draw
       a group with no ring and rings with a one-step gap in an outer and in a shared side, and the fault
       ``ring_opened`` cuts the latch's first NMOS ring column.
     - ``tests/test_hardening.py``, ``tests/test_layout.py``, fault ``ring_opened``
   * - R7
     - The NH/NL feedback cut can't be planted through the recipe, and a router told to skip a net stops the build.
     - serious
     - The fault's build step, ``tests/faults/nh_feedback_cut.py``, removes the contact from NH to XMP10's gate in the
       built GDS of eghv_lsup_adapt_1, and lvs fails on it.
     - signoff faults (``nh_feedback_cut``)
   * - R8
     - Nothing checks the voltage across thin-oxide devices.
     - serious
     - ``levels = {A = [0, "vddl"]}`` on the shifters, the characteriser drives A the same way, and the
       ``lsup_adapt`` bench gives the largest voltage across any sg13_lv device, held to 1.32 V (1.27 V at tt). The
       protected and sleep shifters are not built yet.
     - signoff spec (``adapt_thin_oxide_stress``), ``tests/test_lsup.py`` (against VDDL at DC),
       ``hvrows:spec:prot_thin_oxide_stress`` and ``hvrows:spec:sleep_thin_oxide_stress``
   * - R9
     - Characterisation at the kit's grids takes CI past 60 minutes.
     - serious
     - 5 by 5 grids, a 10 ps step, windows scaled with slew and load, one thread a run on a pool sized from the
       CPUs. The inverter at two corners takes 54 runs, 2.4 s on 8 cores and 9.7 s on 2. The latch's
       arcs, 3 by 3 setup and hold tables (eight bisection steps after both ends) and leakage take 940 runs, 110 s
       on 8 cores and 6 min 25 s on 2 (doc/characterisation.rst). The clock gate adds 786 runs, 720 of them
       setup and hold trials, and the library's 1,726 took 7 min 5 s on four cores from an empty run cache.
     - signoff logic, liberty and arcs, ``tests/test_characterise.py``, README timings
   * - R10
     - A Metal2 jumper on the track next to VDDL comes 0.175 um from a VDDL wire (Mn.b).
     - minor
     - The rule table reserves the VDDL track and one free track on each side. The channel never reaches the
       band, and the generator refuses a cell with Metal2 in it.
     - ``tests/test_vddl_drc.py`` (the kit's deck with a VDDL wire over each cell), ``tests/test_layout.py``
   * - R11
     - ThickGateOx and NWell stopping at the cell edge fail TGO.a and NW.e1 in every single-cell DRC.
     - minor
     - ThickGateOx reaches 0.45 um and NWell 0.80 um past the edges, as rule-table entries. The shifter's
       ThickGateOx cut-outs keep TGO.b from the island's ring and TGO.c from the input NMOS's gate, and stay clear of
       what the neighbours' oxide reaches.
     - ``tests/test_template.py``, ``tests/test_island.py``, signoff drc and abutment
   * - R12
     - The benches run twice in CI, in the spec check and again for the study.
     - minor
     - Benches run only as ``[[bench]]`` entries, and ``make study`` reads signoff's report. It writes the critical
       charge tables from the report and the bench's own table, and refuses a report older than the files it
       judged. The shifters' table is not built yet.
     - ``tests/test_study.py``, ``make test``, ``plan:study:tables``
   * - R13
     - The kit comparison fed from 3.3 V raises the kit cells' critical charge about 2.8 times.
     - minor
     - Kit cells run through our own runner at 1.2 V and 1.08 V, the kit's latch and clock gate alike
       (``make kit-qcrit``). The tables compare each library at its own supply, and doc/hardening.rst says so.
     - ``tests/test_qcrit_kit.py``, ``tests/test_qcrit_gate.py``, ``make study``
   * - R14
     - The clock mux is not glitch-free, and S switching while GATE is high passes a runt.
     - minor
     - S changes only while GATE is low, stated in the block's document. S2 tightens this rule. Not built yet.
     - ``plan:block:clock_mux_rule``
   * - T1
     - With 22 tracks, the adaptive shifter's VDDL NWell island has no room for its own ntap1 ring 1.8 um (NW.b1)
       below the VDD NWell.
     - serious
     - The template was raised to 24 tracks before any other cell exists. The island sketch in
       ``doc/template.rst`` ends 0.01 um inside its limit. The latch, with three groups a half and 24 devices, fits
       the 24 tracks and the nine channel trunks, so the template stayed as it was (``make cells`` on the latch's
       first commit, 73127c5).
     - ``doc/template.rst`` (written from the rule table by ``doc/template_tables.py``), signoff drc and lvs on
       eghv_dlhq_1
   * - S1
     - A strike on the clock gate's output stage or on a latch's internal clock node opens the latch, and D
       overwrites the bit. The critical charge study only injects on storage nodes, so it misses this.
     - serious
     - The study also injects on every internal clock node and on the GCLK output stage, with D opposite to the
       stored bit. A GCLK pulse that can write a loaded eghv_dlhq_1 counts as an upset. The latch's four clock
       nodes were struck at both values and both corners on its extracted netlist, and none writes it up to
       500 fC (doc/hardening.rst, run on 6623a99), nor in the signoff bench ``qcrit_dlhq`` on 8222c00. The
       clock gate's bench ``qcrit_lgcp`` strikes its clock nodes, GN and GCLK and judges GCLK with a loaded
       eghv_dlhq_1. The two nodes inside the GN stack are not struck.
     - ``make study``, ``tests/test_qcrit.py``, ``tests/test_qcrit_gate.py``, ``tests/test_qcrit_judge.py``, signoff
       spec (``dlhq_clock_qcrit``, ``lgcp_clock_qcrit``), ``plan:bench:critical_charge_clock``
   * - S2
     - GATE falls while CLK is high and S changes right after. The clock gate's latch still holds 1, so GCLK follows
       the mux down and gives a runt, although the plan's rule is kept.
     - serious
     - S changes only after GATE has been low through one full low phase of the old clock. GATE rises again only
       with setup time to the new clock. Not built yet, and held only by reading the plan.
     - ``plan:block:clock_mux_rule``
   * - S3
     - The locked limits hold no ``[[spec]]`` row, so no bench figure can fail sign-off.
     - serious
     - The locked limits now hold rows with numbers for shifter delay, static current, thin-oxide stress, sleep
       clamp, VDDL collapse and critical charge. Each row whose cell or bench is not built yet is pending.
       Signoff only notes a stretch row that is not measured, so those four are listed under ``plan:spec:``. The
       adaptive shifter's rows pass at tt and ss, and its lowest VDDL (0.63 and 0.64 V) misses the 0.6 V stretch
       mark.
     - signoff spec (``adapt_*``), ``hvrows:spec:*`` and ``plan:spec:*`` rows in ``signoff/pending``
   * - C1
     - Bisection by repeated halving put a threshold that lies exactly one step above the floor one step too high,
       through rounding.
     - minor
     - Trial points are computed on the grid as floor plus k times the range over 2 to the number of steps.
     - ``tests/test_search.py`` (a threshold one step above the floor)
   * - C2
     - In ngspice 45 a ``.meas ... when`` that never triggers prints an error line, so "did not switch" can't be told
       apart from a broken run.
     - minor
     - The supply bench measures Y at each edge and its least or greatest value in each window, which can't fail in
       a finished run. Any error line or missing measure stops the search.
     - ``tests/test_supply.py`` (a missing include and an unknown model both raise)
   * - B1
     - The kit flow's track file puts Metal1 rows of tracks at 0.48 um and Metal2 columns at 0.42 um, the other way
       round from the technology LEF and our pin grid.
     - serious
     - ``errorguard/platform.py`` writes the track file from the rule table (y pitch 0.42 um, x pitch 0.48 um from
       0.24 um).
     - ``tests/test_platform.py``, signoff routed
   * - B2
     - The router ran Metal2 through the VDDL band. With the blockage in every cell's LEF it still did so in 10
       places, all in gaps that the flow fills only after detailed routing.
     - serious
     - A Metal2 blockage over the band in every row cell's LEF, and our own step fills the rows before global
       routing. ``make block`` fails if routed Metal2 lies in any row's band.
     - ``tests/test_blockcheck.py``, ``tests/test_layout.py`` (the blockage in built and committed LEF), the fault
       ``vddl_band_open``
   * - B3
     - ``tapcell -distance 40`` left one row with only its end caps, 43.2 um apart.
     - serious
     - Our own tap step places taps at both row ends and every 83 sites (39.84 um).
     - ``tests/test_tapcell.py`` (cores of 2 to 417 sites), ``tests/test_blockcheck.py`` (40.00 um passes, 40.01 um
       fails)
   * - B4
     - Empty gaps of 1 to 4 sites between cells fail Act.b, pSD.b, TGO.e or NW.b.
     - serious
     - eghv_tap is one site wide and fills every gap until the fill cells exist.
     - ``tests/test_gaps.py`` (gaps of 1 to 6 sites filled and 1 to 4 left empty), signoff drc, abutment and routed
   * - B5
     - The Liberty power template named its slew ``input_net_transition``. OpenSTA stops at ``report_power`` with
       STA-0226, and so does the flow's floorplan step.
     - serious
     - The power template names it ``input_transition_time``.
     - ``tests/test_characterise.py`` (both corners through OpenSTA, no error or warning)
   * - B6
     - repair_design and clock tree synthesis stop when the library has no buffer, and either could change the
       netlist.
     - minor
     - Our flow steps set dont_touch on every instance and net, skip repair_design, and skip the clock tree while
       no clock has a source. ``make block`` compares the routed netlist with the written one.
     - ``tests/test_blockcheck.py`` (removed, added, resized and rewired instances)
   * - B7
     - Activ covers 79.8 % of the routed block, over AFil.g1 (55 %), because the taps that fill the rows are mostly
       tie Activ.
     - minor
     - None yet. The fill cells hold no Activ. The figure is reported by ``make density``. The block with the clock
       gate (commit d957120) fills fewer sites with taps, and its Activ is 49.53 %, under the limit.
     - ``plan:cell:eghv_fill_1``
   * - B8
     - run_drc.py gives KLayout as many threads as the machine has CPUs unless ``--density_thr`` is set, even with
       ``--mp=1``. The gap and VDDL tests start their runs together, and KLayout crashed (exit 11) in 2 of 8 runs
       of those two files.
     - minor
     - The tests start every kit DRC run with ``--density_thr=1``. The crash did not recur in 5 runs. A crash
       still fails the test.
     - ``tests/test_gaps.py``, ``tests/test_vddl_drc.py``
   * - B9
     - The band check read the GDS alone, so the first block with VDDL wires failed it on all four of them.
     - serious
     - The check reads the VDDL special wires from the DEF and takes them out of the band before it reports. Metal2
       that sticks out of a VDDL wire by 1 nm, or a wire of another net, is still reported.
     - ``tests/test_blockcheck.py`` (wire exactly covered, 1 nm past three of its edges, odd width, other net)
   * - B10
     - Adding ``errorguard/gatesim.py`` made every cell build again, because the generator's prerequisites were all
       of ``errorguard/*.py``. The rebuild removed ``build/verilog``, and signoff's rebuilt check failed on it.
     - minor
     - The Makefile leaves the block's modules (platform, blockcheck, density, gatesim) out of the generator's
       prerequisites.
     - the ``make`` and signoff run on the issue's last commit
   * - G1
     - Every refused input ended in a Python traceback, and a refused cell left its views of an earlier build in place.
     - serious
     - One error type (``errorguard/errors.py``) names the file and the line or entry. ``errorguard/build.py`` prints
       it as one line, exits 1 and removes the cell's GDS, LEF, Verilog, extracted netlist and the Liberty.
     - ``tests/test_inputs.py`` (every case, over stale views; the command line)
   * - G2
     - ``l=0.45`` without a scale factor is 0.45 m in SPICE, and the generator drew a gate of 450,000 um. Forms such
       as ``1um`` and ``meg`` were refused.
     - serious
     - Numbers follow SPICE (scale factors, letters after them ignored), and lengths outside the rule table's range
       or the template's longest gate are refused, with a hint where the number lacks a scale factor.
     - ``l_metres``, ``width_metres``, ``suffix_*``, ``test_spice_numbers``
   * - G3
     - ``l=0.60u`` built with Cnt.f errors: the 0.48 um gate pitch holds gates up to 0.58 um.
     - serious
     - Longer gates are refused with the longest that the template holds. A gate of an odd number of grid steps is
       drawn with the odd step on its right.
     - ``l_longest``, ``l_over_longest``, ``l_060``, ``l_odd_step``; ``tests/test_input_drc.py`` (kit DRC clean)
   * - G4
     - A rule value off the 5 nm grid built, and the kit's DRC found hundreds of off-grid shapes.
     - serious
     - Every kit rule that is a length must lie on the grid.
     - ``rule_on_grid``, ``rule_1nm_off``, ``rule_off_grid``
   * - G5
     - A PMOS body on VSS or an NMOS body on VDD built the same layout.
     - serious
     - The body must be the supply of the ring that the device sits in.
     - ``pmos_body_vss``, ``nmos_body_vdd``
   * - G6
     - A port listed twice gave a LEF with the pin twice; ``m=``, ``nf=`` and a repeated ``w=`` were dropped.
     - serious
     - Duplicate ports, unknown and repeated parameters and ``m=`` other than 1 are refused.
     - ``port_twice``, ``m_1``, ``m_2``, ``nf_2``, ``w_twice``, ``as_ad``
   * - G7
     - A drain on a net that went nowhere built an inverter without its pull-down.
     - serious
     - Every net inside a cell must reach two devices, and every signal port one.
     - ``drain_nowhere``, ``net_one_device``, ``port_unconnected``
   * - G8
     - ``[hardening.pairs]`` was never read, so pairs of missing nets or cells built.
     - moderate
     - The build checks each pair against the cell's schematic before it draws anything.
     - ``pair_real``, ``pair_no_net``, ``pair_no_cell``, ``pair_supply``, ``pair_twice``
   * - G9
     - Upper-case models, blanks round ``=``, ``$`` and ``;`` comments and ``+`` lines were refused or misread, the
       line number after a ``+`` line was one off, ``access_points = 0`` and ``sites = True`` built, and ``"XMP:"``
       meant "not flipped".
     - minor
     - The reader follows SPICE's line rules and keeps each statement's first line; the rule table and recipe
       readers refuse the rest.
     - ``model_upper``, ``equals_spaced``, ``comments``, ``continuation``, ``continuation_line_number``,
       ``access_points_0``, ``sites_true``, ``flag_empty``
   * - G10
     - The second run found widths of an odd number of grid steps drawn with their contacts half a step off the
       grid (8 layouts with off-grid and CntB errors), odd-step rail, ring and ring pad widths drawn off the grid, and
       15 kit rule values changed on the grid that built DRC-dirty. A device defined twice lost one of its copies, a
       recipe that called exit ended without a message, ``sites = 100000`` ran on for minutes, a form feed in a
       comment or a byte order mark moved the reported line, and a site name with a blank or a tap cell that is no
       tie cell built.
     - serious
     - Contact columns are snapped to the grid. Centred widths must be whole 0.01 um, and each kit rule must equal
       the value in the kit's DRC rule table, or for M2.c1 in its maximal deck. Devices are unique, exit is refused,
       a cell may be at most 82 sites, only a line feed ends a line, and the site and tap cell are checked. A
       recipe that loops for ever still hung the build (see G11). A rerun of the probe at commit 311394a refused 338 inputs
       and built 120, all clean in the kit's DRC, and left that case and a recipe that raises KeyboardInterrupt.
     - ``w_odd_step``, ``w_odd_step_fingers`` (also kit DRC), ``rule_half_off_grid``, ``rule_not_kit``,
       ``endcap_not_kit``, ``device_twice``, ``recipe_exits``, ``sites_over_taps``, ``form_feed``,
       ``byte_order_mark``, ``site_name_blank``, ``tap_not_tie``, ``tests/test_template.py``
   * - H1
     - Two clock halves that each write one node of each value let one strike on a clock inverter write two storage
       nodes of opposite value, which then hold each other's restoring devices off.
     - serious
     - eghv_dlhq_1 writes X1 and X3, which hold the same value, each through a transmission gate on its own pair
       of clock inverters (GN1/GP1 and GN2/GP2), so no clock node opens a write path to two storage nodes. No clock
       strike writes it up to 500 fC at tt or ss (doc/hardening.rst), in the study and in the signoff bench
       ``qcrit_dlhq``.
     - ``make study``, signoff spec (``dlhq_clock_qcrit``)
   * - H2
     - Striking pairs of nodes away from their own levels lists neighbours of opposite value that no particle hits
       together, and the pair distance check then fails a clean latch.
     - serious
     - Pairs are struck with one sign on two nodes of one value and listed only when their joint critical charge
       lies under both single figures. The latch's study listed (X1, X3) and (X2, X4), least 120 fC at ss, and no
       single strike flips it up to 500 fC. ``make hardening`` measures them between drains of one type only
       (10.26 and 14.10 um). The signoff bench ``qcrit_dlhq`` strikes the listed pairs, least 119.6 fC at ss on
       8222c00.
     - ``make study``, signoff spec (``dlhq_pair_qcrit``), ``tests/test_qcrit_bench.py``,
       ``tests/test_hardening.py``, fault
       ``pair_distance``
   * - H3
     - The kit's clock gate judged with our 3.3 V latch never shows an upset, because its 1.2 V GCLK pulse never
       reaches that latch's threshold.
     - serious
     - Each clock gate is judged with a latch of its own library at its own supply: ours with the extracted
       eghv_dlhq_1, the kit's sg13g2_lgcp_1 with sg13g2_dlhq_1 at kit_tt and kit_ss (``make kit-qcrit``).
     - ``tests/test_qcrit_gate.py``, ``make study``
   * - H4
     - One ``.ci/run`` characterised the library five times (``make``, ``make test``, the swapped-edges fault and
       both copies of the VDDL band fault), which with the latch's and clock gate's setup and hold searches breaks
       the 60-minute budget on two cores.
     - serious
     - Make targets are the files they write, with their sources as prerequisites. Every ngspice run is kept in
       ``build/runs`` by the sha256 of its deck with the content of every file it includes, and the platform takes
       the committed Liberty, so ``make block`` never characterises. A CI run now simulates each figure once.
     - ``tests/test_runs.py``, ``tests/test_platform.py``, the run counts that ``make test`` prints
   * - H5
     - With CLK low and GATE at 1, a strike on the clock gate's NAND node pulses GCLK, and a check made with CLK high
       never sees it.
     - serious
     - The output stage (GN and GCLK) is struck in both clock phases. With its CLK PMOS of 4 um and GCLK NMOS of
       2 um, CLK low holds to 500 fC, and the least figure is GN with CLK high (doc/hardening.rst, sizing runs of
       ``doc/lgcp_sizing.py``).
     - ``tests/test_qcrit_gate.py``, signoff spec (``lgcp_clock_qcrit``)
   * - G11
     - A recipe ran as Python, so ``while True: pass`` hung the build, ``raise KeyboardInterrupt`` ended in a
       traceback, and ``import os; os._exit(0)`` exited 0 with no views and no message.
     - serious
     - Recipes are parsed with Python's ``ast`` module and never run. Only assignments of literal values are taken,
       each name once, and any other statement is refused with its line.
     - ``recipe_loops``, ``recipe_interrupt``, ``recipe_os_exit``, ``recipe_exits``, ``recipe_expression``,
       ``recipe_set_twice``, ``recipe_docstring``
   * - G12
     - ``rail_width = 0.22`` built both cells, each with four M1.c1 errors at the rail contacts on the cell edges.
     - minor
     - The rule table reader refuses a rail narrower than a contact with its Metal1 endcap enclosure above and below
       it (Cnt.a plus twice M1.c1, 0.26 um).
     - ``rail_narrowest`` (also kit DRC), ``rail_under_narrowest``, ``tests/test_template.py``
   * - G13
     - An NMOS with its source on its gate's net built, passed LVS and failed M1.b twice, at a 0.12 um notch between
       the gate pad and a Via1 pad of the same net one level above. The same notch came up in 84 of 280 placements, in a probe of
       buffers, NAND2, NOR2 and AOI21 cells with no diode at all.
     - serious
     - A diffusion column on the net of the gate beside it is joined to the gate pad in the terminal row and left out
       of the channel, and Metal1 fills the gap between two pads of one net on neighbouring levels of a column. The
       library cells draw the same as before.
     - ``nmos_source_on_gate``, ``pmos_source_on_gate``, ``diode_pair``, ``buffer_gate_notch``, ``aoi21_via_notch``
       (all also kit DRC)
   * - G14
     - A tap schematic with a signal port and no devices built, and LVS then failed on a port without a label.
     - minor
     - A signal port that reaches no device is refused in every cell, with or without devices.
     - ``tie_signal_port``
   * - G15
     - ``sites = 83`` in the tap's recipe built a 39.84 um tap, past the 82-site limit, and a tap recipe did not have
       to agree with the rule table's ``tap.sites``.
     - minor
     - The tap's recipe must give the table's ``tap.sites``, every tie cell is held to 82 sites, and the table
       reader refuses a ``tap.sites`` that leaves no room for a cell.
     - ``tap_sites_over_table``, ``tap_sites_under_table``, ``tap_sites_equal``, ``tie_widest``, ``tie_over_taps``
   * - G16
     - A PMOS with its source on its gate's net was refused with a message about the rule table's
       ``ring.contact_pitch``, a change to the schematic blamed on the table.
     - minor
     - The join of G13 routes it like the inverter. A ring gap that is still too wide names the recipe and the nets
       whose wires take the columns, and the table reader refuses a pitch under 0.72 um, which no cell could meet.
     - ``pmos_source_on_gate``, ``ring_contacts_far``, ``tests/test_build.py``
   * - G17
     - Two fingers of unequal width sharing a diffusion column, with gates longer than 0.52 um, left the wider
       finger's Activ 0.04 um from the narrower gate's endcap (Gat.d), in NMOS and PMOS rows. Found while the G13
       cases were run through the kit's DRC.
     - serious
     - Activ round a contact column spans only the height that both neighbours share, and Activ reaches Act.c
       (0.23 um, now in the rule table) past a long gate.
     - ``w_unequal_neighbours``, ``w_unequal_neighbours_pmos`` (both kit DRC)
   * - W1
     - The left-edge fill put a net with no constraint on a level that a constrained pair needed, so 33 of 3,000
       drawn channels that route with one trunk per net were refused.
     - minor
     - Where the fill fails, a search places the nets below-first, longest constraint chain first, and stops after
       20,000 level trials. A channel that the fill routes keeps its routing, so eghv_inv_1 and eghv_tap draw the
       same as before. ``Channel.blocked`` is marked as (level, column) pairs.
     - ``tests/test_route.py`` with ``tests/cases/route/`` (the three channels of the probe, the trial limit, 300
       seeded channels)
   * - W2
     - Seeded channels showed three router misses: a channel refused that routes once mirrored, a constraint loop
       that only a dogleg in a free column breaks, and Metal1 branches and via pads drawn on blocked positions.
     - minor
     - A channel still refused is searched again in its three mirror images; a looped net may dogleg at one free
       column; a branch hops a blocked position on a Metal2 jumper whose vias land on clear levels. eghv_inv_1 and
       eghv_tap draw the same.
     - ``tests/test_route.py`` with ``tests/cases/route/misses.toml`` and ``mirror.toml`` (seeded draws with and
       without blocks)
   * - I1
     - The shifter's island and its first wiring left the inner ptap1 ring with contacts 2.40 um apart, over
       ring.contact_pitch, because the wires of several nets crossed it side by side.
     - minor
     - Where the first routing leaves a gap over the pitch, the channel is routed again with a contact position on
       each ring side kept free every contact pitch, and with no via beside it on its column (a pad of the channel,
       which the router treats like another net's via), and that routing is taken if it closes the gaps.
     - ``make cells`` (eghv_lsup_adapt_1 routes on the second try), ``thin_nmos_last`` (kit DRC),
       ``tests/test_route.py`` (``test_no_via_beside_a_pad``), ``tests/test_island.py``, signoff drc
   * - L1
     - The PMOS ring columns between groups were p+ Activ under pSD with no ntap, so the latch's three PMOS groups
       shared one ntap loop round the half. DRC and LVS passed, and only the hardening check saw it.
     - serious
     - The generator cuts the PMOS half's pSD back from each ring column, so every column is ntap and each PMOS
       group sits in its own loop (f6e8f34).
     - ``make hardening``, ``tests/test_hardening.py``, signoff drc and lvs on every cell
   * - L2
     - Listing the latch's pairs in the rule table made every input case of ``tests/cases/inputs`` refused, because
       the pair check looked for eghv_dlhq_1 in the case's own folder only.
     - minor
     - A pair may name a cell of the case folder or of ``cells/``, as the tap does (371ae08).
     - ``tests/test_inputs.py``, ``pair_no_cell``
   * - L3
     - The held-state leakage of the latch came from a DC sweep that stops within ngspice's default abstol of 1 pA,
       as large as the leakage itself at tt: 0.9 pA holding 1 with D low, where an operating point gives 1.5 pA,
       and signoff's arcs check failed that state.
     - minor
     - The leakage deck sets abstol to 1 fA.
     - signoff arcs on eghv_dlhq_1 at tt and ss, ``tests/test_latch.py``
   * - L4
     - Icarus compiles the latch model's ``$setuphold`` to nothing and prints "Timing checks are not supported",
       and gate-level simulation failed on any compiler message.
     - minor
     - ``make gatesim`` compiles only the models of the netlist's cells and lets that one message through for a
       model that has a ``$setuphold``, and refuses a bench step that changes a latch's data as it closes. The
       setup and hold values are read there but not checked.
     - ``tests/test_gatesim.py``, ``make gatesim``
   * - L5
     - In the routed block the latch's GATE is driven by chain b, not by a clock, so OpenSTA reports ul0/GATE as an
       unclocked latch pin and does not time D, GATE or Q there.
     - minor
     - None yet. The latch's arcs and constraints are checked by signoff's logic, liberty and arcs on the cell, and
       the block's gate-level simulation refuses a step that changes D as GATE falls. The shift register, with a
       clocked latch, is not built yet.
     - ``doc/block.rst``, ``make gatesim``, ``plan:block:shift_register``
   * - L6
     - A narrower latch with the outer groups shared round the middle one (37 sites instead of 41) breaks the
       ring's 2 um contact pitch: a search of 576 group orders and flips found none that passes.
     - minor
     - None. The latch is 41 sites (19.68 um) with three groups a half; its area is 6.4 times the kit's
       sg13g2_dlhq_1.
     - ``make cells`` on 73127c5, ``doc/hardening.rst``
   * - Q1
     - Where no strike flips the latch up to 500 fC, the bench prints 500 as its figure with a note line, and signoff
       shows neither the note nor any other sign that the figure is a bound.
     - minor
     - The note stays in the bench's ``command.log``, and the tables that ``make study`` writes into
       doc/hardening.rst say "no upset up to 500 fC" for every bound, read from the bench's own table.
     - ``tests/test_qcrit_bench.py`` (bounds at both ends), ``tests/test_study.py``
   * - Q2
     - Magic's extraction spells the latch's nets in lower case (x1, gn1), while the rule table's pairs are X1 and
       X3, so the runner that reads its nodes from the netlist refused the listed pairs on signoff's extracted
       netlist.
     - minor
     - Pairs are matched to the found storage nodes without regard to case, and the table gives the netlist's
       spelling.
     - ``test_listed_pairs_on_the_extracted_netlist``, signoff spec (``dlhq_pair_qcrit``)
   * - Q3
     - Signoff starts the bench at tt and ss at once, and each sizes its pool from the CPUs, so twice as many
       ngspice runs go at once as there are cores.
     - minor
     - None. Each run is one thread with a fixed number of steps, so only the wall time moves (README run times).
     - README run times
   * - K1
     - With the clock gate's output stage in the middle group of each half, the storage nets X1 to X4 crossed the
       whole channel, and none of 200 seeded orders of that recipe routed in the nine trunks.
     - minor
     - The output stage (NAND of CLK, X2 and X4, and the GCLK inverter) is a group of its own at the left, which
       routed in 3 of 200 seeded orders; the narrowest, 56 sites, is drawn. The clock gate is 10.0 times the kit's
       sg13g2_lgcp_1.
     - ``make cells``, signoff drc, lvs and abutment on eghv_lgcp_1
   * - K2
     - The clock gate's setup of a rising GATE is about 1 ns at tt, set by GCLK arriving more than 10 % late: X2 and
       X4 rise slowly through the 0.3 um interlocked devices while they drive the 1 um gates of the NAND.
     - minor
     - None yet. The figure is in the Liberty tables and signoff's arcs check re-simulates it.
     - signoff arcs on eghv_lgcp_1, ``tests/test_clock_gate.py`` (setup against a plain sweep)
   * - K3
     - N1 and N2, the nodes inside the GN stack, are not struck: with 0 latched N1 stands at 2.4 V at tt behind the
       CLK NMOS, which the runner can't read as a rail.
     - minor
     - None yet.
     - ``plan:bench:critical_charge_clock``
   * - K4
     - Yosys's ``read_liberty`` without ``-lib`` stops at the clock gate's internal pin IQ (missing function), as it
       does on the kit's sg13g2_lgcp_1.
     - minor
     - The library is read with ``-lib``, which signoff's liberty check does too, and the latch's Yosys test uses
       ``-ignore_miss_func``.
     - signoff liberty, ``tests/test_clock_gate.py``, ``tests/test_latch.py``
   * - K5
     - The block's only clock is virtual and reaches no pin, so OpenSTA does not treat ucg as a clock gate and
       makes no clock gating check on it.
     - minor
     - None yet. The block adds no clock tree, because the library has no buffer; the gate-level simulation follows
       ucg and refuses a GATE change as CLK rises. The shift register's real clock is not built yet.
     - ``doc/block.rst``, ``make gatesim``, ``plan:block:shift_register``
   * - A1
     - eghv_lsup_adapt_1's cell_fall was up to 12 % fast against a settled-state fall, as NLL creeps for
       milliseconds after X rises.
     - serious
     - Each combinational edge gets its own run from the operating point.
     - signoff spec (bench ``lsup_settled``), ``tests/test_lsup_settled.py``
   * - A2
     - The shifter's thin-oxide stress stays under 1.32 V only for the bench's 100 ps ramp. At tt, a 0.02 ns edge
       or a strong kit buffer on A takes it above.
     - moderate
     - None in the circuit. doc/shifters.rst states the ramp with the claim.
     - ``lsup_adapt`` bench (100 ps ramp only)
