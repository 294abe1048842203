# hvrows

hvrows is an upset-hardened row library for the 3.3 V thick-oxide domain of IHP SG13G2. Detector chips keep their slow
control and configuration logic in that domain, fed from a 1.2 V core through level shifters. Every cell is generated
in Python with gdstk from our own device primitives (sg13_hv_nmos and sg13_hv_pmos in closed ptap1 and ntap1 guard
rings, and sg13_lv_nmos and sg13_lv_pmos for a shifter's input inverter) and wired by our own channel router. No kit
cell or PCell is used.

The cells built so far:

| cell | function | size (um) | notes |
|---|---|---|---|
| eghv_inv_1 | Y = !A | 2.40 x 10.08 | NMOS 1.0/0.45 um, PMOS 2.0/0.40 um |
| eghv_tap | well and substrate ties | 0.48 x 10.08 | also the row end cap and, for now, the filler |
| eghv_lsup_adapt_1 | X = A, A on VDDL (1.2 V) | 16.80 x 10.08 | self-adapting level shifter, [doc/shifters.rst](doc/shifters.rst) |
| eghv_dlhq_1 | Q = D while GATE is high | 19.68 x 10.08 | four-node interlocked latch, pins of sg13g2_dlhq_1, [doc/hardening.rst](doc/hardening.rst) |
| eghv_lgcp_1 | GCLK = CLK and GATE latched while CLK is low | 26.88 x 10.08 | integrated clock gate on a four-node interlocked latch, pins of sg13g2_lgcp_1, [doc/hardening.rst](doc/hardening.rst) |

Each cell has a GDS and LEF view, Liberty at the tt (3.3 V, 25 C) and ss (3.0 V, 125 C) corners in
`lib/eghv_tt.lib` and `lib/eghv_ss.lib`, and a Verilog model in `verilog/`. The Liberty tables come from ngspice on
the extracted layout, as [doc/characterisation.rst](doc/characterisation.rst) describes, together with a comparison
with the kit's sg13g2_inv_1.

Each row cell's LEF blocks Metal2 over the VDDL band and gives its pins' antenna areas. A routed block of four
level shifters on 1.2 V inputs, 22 inverters, three hardened latches and the hardened clock gate eghv_lgcp_1, whose
gated clock opens two of the latches, built with OpenROAD-flow-scripts on our own platform with VDDL on the reserved
track, is described in [doc/block.rst](doc/block.rst), together with its block test, gate-level simulation through
the latches and the clock gate, and density report.

The row template (24 tracks of 0.42 um, 10.08 um high, on a 0.48 um site) is described in
[doc/template.rst](doc/template.rst), and the design review with the cases it found in
[doc/design_review.rst](doc/design_review.rst). Everything that is not built or not met yet is listed in
`signoff/pending`.

## Set-up on a fresh machine

```
make        # builds every cell and view from source into build/ (GDS, LEF, extraction, Liberty, Verilog)
make test   # unit tests, the routed block, signoff run signoff/hvrows.toml whole, gate-level simulation, density,
            # hardening check, critical charge tables
```

Both need the tools of the `chip` machine image: Python 3.11 with venv, KLayout, Magic, Netgen, ngspice, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) and the IHP SG13G2 kit under `$PDK_ROOT`.
`make block` places and routes the block alone, with the committed Liberty, `make gatesim` simulates its routed
netlist, `make picture` draws it into `build/block/block.png`, and `make density` runs the kit's density and antenna
decks on it. `make picture` also draws eghv_dlhq_1 into `build/doc/eghv_dlhq_1.png`. `make hardening` checks the guard rings and pair distances in every cell's GDS, as
[doc/hardening.rst](doc/hardening.rst) describes. `make kit` extracts the kit's sg13g2_dlhq_1 and sg13g2_lgcp_1 into
`build/kit`, and `make kit-qcrit` finds their critical charge at the kit's own corners for the comparison in the same
document. `make study`, the last step of `make test`, writes that document's critical charge tables
(`doc/hardening_tables.rst` for the latch, `doc/hardening_lgcp_tables.rst` for the clock gate) from signoff's report
and the strike tables of its benches and of the kit's cells. The Makefile puts gdstk, klayout and pytest into a virtual environment under
`build/venv`. Its targets are the files they write, so make redoes only what a change touched, and every ngspice run
is kept in `build/runs` by a hash of its deck, netlist and models, so a run that nothing changed is read back and not
simulated again. `make test` ends with the number of ngspice runs it made and reused, signoff's fault copies
included. `.ci/run` installs the Debian packages it uses, runs both commands on a clean build folder (`build/runs`
too) and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which judges the built views against the kit's DRC and LVS, the LEF, the
models and the project's planted faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list. `make test` fails when signoff says
`FAIL` or `ERROR`.

## Layout

| folder | contents |
|---|---|
| rules/ | `template.toml`, the one rule table |
| errorguard/ | the generator: template reader, primitives, placement, channel router, GDS and LEF writers |
| cells/ | `NAME.spice` (schematic) and `NAME.py` (recipe) for every cell |
| errorguard/characterise/ | the characteriser: ngspice runs, tables, the latch's and the clock gate's arcs and searches, the bounded search, the kit comparison |
| errorguard/platform.py, blockcheck.py, gatesim.py, density.py | the platform writer, the block test, the gate-level simulation and the density report |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views, equal to the ones that `make` builds |
| benches/ | ngspice decks that signoff runs as benches |
| errorguard/qcrit.py | critical charge of a latch's or a clock gate's storage nodes, clock nodes, output stage and same-level pairs, all read from its netlist (`build/venv/bin/python -m errorguard.qcrit eghv_lgcp_1`), a clock gate judged also from a loaded latch, with a CSV table in `build/qcrit/CELL/`; the kit's sg13g2_dlhq_1 and sg13g2_lgcp_1 at the kit's corners kit_tt and kit_ss |
| errorguard/benches/ | benches that signoff runs as commands (`lsup_adapt`, `lsup_settled` for the shifter's falling Liberty arc against a fall from the settled state, and `qcrit_dlhq` and `qcrit_lgcp` for the critical charge of the latch and the clock gate), and the comparison with the kit's level shifter |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, `tests/cases/`, `tests/fixtures/` and the planted faults in `tests/faults/` |
| block/ | the block's netlist, testbench, SDC, pin sides, shifter placement and flow configuration; `block/platform/` holds our platform's sources, VDDL wires included |
| doc/ | the template page and its generator, the shifters and their sizing runs, the critical charge tables of our and the kit's latch and clock gate and their generator (`doc/study.py`, `make study`), the clock gate's output stage sizing runs (`doc/lgcp_sizing.py`), the block, the design review |

After a change that moves a view, `make commit-views` copies the rebuilt LEF, Liberty and Verilog files and
`doc/template.rst` over the committed ones.

## Generator input

The library's cells are listed once, in `[library] cells` of `signoff/hvrows.toml`. Signoff judges that list, and
the Makefile, the generator, the characteriser and the hardening check read it through `python3 -m
errorguard.library`, which stops the build with one line when the list is missing or garbled. A new cell is
therefore its schematic, its recipe and one name in that list.

`make cells` runs `python -m errorguard.build`, which reads the rule table `rules/template.toml` and, for each cell,
its schematic `cells/NAME.spice` and its recipe `cells/NAME.py` (`--rules` and `--folder` name others). It accepts:

- **Schematic.** One `.subckt NAME PORTS` ... `.ends [NAME]`, after an optional title line and before an optional
  `.end`. A `*.PININFO` line gives each port once with a direction (`I`, `O` or `B`), and the ports include VDD and
  VSS. Each device is an X line, `XNAME D G S B MODEL w=... l=... [ng=...] [m=1]`, with the model sg13_hv_nmos,
  sg13_hv_pmos, sg13_lv_nmos or sg13_lv_pmos. A shifter has one more inout port, its VDDL.
- **SPICE's rules.** Names and keywords in any case, but one spelling for each name. Numbers with the scale factors
  t, g, meg, k, mil, m, u, n, p and f, and letters after them ignored, so `1um` is 1 um and `450n` is 0.45 um. A number
  without a scale factor is in metres. Blanks are allowed round `=`. A `+` line continues the statement before it, and
  comment lines may lie between. Comments are `*` lines, and the rest of a line from `;`, or from `$` or `//` after a
  blank. An error names the line where its statement starts.
- **Sizes.** l runs from the rule table's `min_length` (0.45 um NMOS, 0.40 um PMOS, 0.13 um thin oxide) to 0.58 um,
  the longest gate
  that the 0.48 um gate pitch holds (Cnt.f). w/ng runs from `min_width` (0.30 um) to the device band (1.27 um NMOS,
  2.11 um PMOS), and a wider device takes more gates with `ng=`. Both lie on the kit's 0.005 um grid. ng and m are
  SPICE numbers that must be whole.
- **Thin oxide.** An sg13_lv_nmos sits in the NMOS row in its own ThickGateOx cut-out, TGO.c clear of its gate, one
  column apart from thick-oxide neighbours, and at most 1.09 um wide, so that the cut-out stays TGO.a clear of the
  VSS ring. Every sg13_lv_pmos goes in the recipe's `island`, at most 0.51 um wide: a VDDL NWell island at the left
  of the NMOS half with its own ntap1 ring, tied to the cell's VDDL port, and its own cut-out. VDDL is then a Metal2
  pin on the VDDL track across the whole cell.
- **Connections.** An NMOS body is on VSS and a PMOS body on VDD, the ring that the device sits in; an island PMOS's
  body is on VDDL. No gate is on a
  supply, no VDD on an NMOS diffusion and no VSS on a PMOS one. Every net inside the cell reaches two devices, and
  every signal port reaches a device, so a cell without devices has only VDD and VSS. A gate may share its net with
  a source or drain beside it (a diode), and the two are joined in the terminal row.
- **Recipe.** Python that sets only `nmos` and `pmos` (lists of device names, each optionally with `:flip`, or lists
  of such lists, one for each ring of the half, left to right), `island` (the thin-oxide PMOS of a VDDL island),
  `ties` (True or False), `sites`, `function` (output port to a Liberty expression of input ports), `supply`
  (input port to the supply port that it swings to, such as `{"A": "VDDL"}`), `latch` and `clock_gate`. A latch
  that is transparent while its enable is high names its two input ports, `latch = {"enable": "GATE", "data_in":
  "D"}`, and each of its outputs is then the stored state `IQ` or its inverse `IQN`, as in the kit's Liberty, so
  eghv_dlhq_1 has `function = {"Q": "IQ"}`. An integrated clock gate, whose latch takes the enable while the clock
  is low, names its clock and enable, `clock_gate = {"clock": "CLK", "enable": "GATE"}`, and each output is the
  clock and the stored enable, so eghv_lgcp_1 has `function = {"GCLK": "CLK & IQ"}` (any spelling of that
  function is taken, `IQ * CLK` too). Neither has another input or a pin on another supply, a cell is not both,
  and `IQ` in a recipe with neither is refused. Groups of a half are parted by a tie
  column on a site boundary, which closes both rings. Every device is
  placed exactly once. A cell is no narrower than its devices need and no wider than 82 sites, the widest cell that
  fits between two taps 40 um apart. The tap cell's `sites` equal the rule table's `tap.sites`. The recipe is parsed and never run: it may hold comments, a docstring and
  assignments of literal values, each name once, and any other statement (an import, a call, a loop, a raise) or an
  expression as a value is refused.
- **Rule table.** Every entry present and no other. Lengths on the 0.005 um grid, and the rail, ring and ring pad
  widths, which are drawn centred, in whole 0.01 um. Each kit rule equals the kit's own value in the table of its DRC
  deck (`sg13g2_tech_default.json`, where Metal2 takes the Mn rules). M2.c1, which that table lacks, is read from the
  end of its description in the kit's maximal deck.
  `pins.access_points` and `tap.sites` at least 1, and `tap.sites` at most 82. `row.rail_width` at least 0.26 um, a
  rail contact with the Metal1 endcap enclosure above and below it (Cnt.a plus twice M1.c1), and
  `ring.contact_pitch` at least 0.72 um, the distance from the cell edge to the first column that can take a ring
  contact. `site.name` and `tap.cell` are names of letters, digits and
  underscores, and `tap.cell` is a tie cell of the cell folder or `cells/`. The stack checks of [doc/template.rst](doc/template.rst), and the
  smallest device of each model drawable. `hardening.pairs` names cells that have a schematic, each pair two different
  signal nets of that cell, and no pair twice.

Anything else is refused: other parameters (`nf=`, `as=`, ...), a parameter given twice, `m=` other than 1,
expressions, other dot commands and M lines. A refusal is one line on standard error, `CELL: FILE:LINE: what` or
`error: FILE: ENTRY: what`, and the exit status is 1. The cell's GDS, LEF, Verilog and extracted netlist from an
earlier build are removed, and so is the library's Liberty. A refused rule table removes the views of every cell asked
for and the site LEF.

Each of these cases is an input folder in `tests/cases/inputs/`, run by `tests/test_inputs.py`. The largest, the
odd-sized and the narrowest ones that build, the gates on diffusion nets, the pads on neighbouring levels, the
neighbours of unequal widths and the groups and thin-oxide cases that build are also run through the kit's DRC
(`tests/test_input_drc.py`).

| topic | cases |
|---|---|
| numbers | `l_metres`, `width_metres`, `suffix_n_um`, `suffix_meg_mil`, `number_garbled`, `size_tiny`, `micron`, `counts_as_numbers`, `ng_fraction`, `ng_huge`, `ng_infinite`, `value_missing` |
| lengths | `l_shortest`, `l_longest`, `l_over_longest`, `l_060`, `l_odd_step`, `l_off_grid` |
| widths | `w_narrowest`, `w_under_narrowest`, `w_widest`, `w_over_band`, `w_per_gate_off_grid`, `w_odd_step`, `w_odd_step_fingers`, `w_unequal_neighbours`, `w_unequal_neighbours_pmos` |
| rule values | `tap_not_tie`, `tap_missing`, `site_name_blank`, `rule_on_grid`, `rule_1nm_off`, `rule_off_grid`, `access_points_0`, `access_points_1`, `rule_half_off_grid`, `rail_half_off_grid`, `rail_half_on_grid`, `metal2_not_kit`, `rule_not_kit`, `endcap_not_kit`, `stack_entry`, `rail_narrowest`, `rail_under_narrowest` |
| body and supplies | `pmos_body_vss`, `nmos_body_vdd`, `no_vss_port`, `supply_lower` |
| ports and nets | `port_twice`, `port_unconnected`, `drain_nowhere`, `net_one_device`, `case_two_spellings`, `name_differs`, `device_twice`, `pininfo_extra`, `tie_signal_port` |
| parameters | `m_1`, `m_2`, `nf_2`, `w_twice`, `as_ad` |
| SPICE lines | `model_upper`, `equals_spaced`, `comments`, `comment_hides_size`, `continuation`, `continuation_line_number`, `param_card`, `m_card`, `byte_order_mark`, `form_feed`, `crlf` |
| recipes | `sites_true`, `sites_too_few`, `sites_more`, `flag_empty`, `flag_unknown`, `recipe_not_python`, `recipe_unknown_device`, `function_of_output`, `recipe_exits`, `recipe_name_blank`, `recipe_wrong_row`, `sites_widest`, `sites_over_taps`, `recipe_loops`, `recipe_interrupt`, `recipe_os_exit`, `recipe_expression`, `recipe_set_twice`, `recipe_docstring`, `tap_sites_over_table`, `tap_sites_under_table`, `tap_sites_equal`, `tie_widest`, `tie_over_taps`, `ring_contacts_far` |
| gates on diffusion nets | `nmos_source_on_gate`, `pmos_source_on_gate`, `diode_pair` |
| pads on neighbouring levels | `buffer_gate_notch`, `aoi21_via_notch` |
| groups and thin oxide | `groups_two_rings`, `thin_nmos_between`, `thin_nmos_last`, `lv_device` |
| hardening pairs | `pair_real`, `pair_no_net`, `pair_no_cell`, `pair_supply`, `pair_twice` |
| latches | `latch_list`, `latch_key_unknown`, `latch_empty`, `latch_pin_blank`, `latch_no_pin`, `latch_output_pin`, `latch_same_pin`, `latch_function_of_data`, `latch_extra_input`, `state_without_latch` |
| clock gates | `clock_gate_list`, `clock_gate_key_unknown`, `clock_gate_empty`, `clock_gate_pin_blank`, `clock_gate_no_pin`, `clock_gate_output_pin`, `clock_gate_same_pin`, `clock_gate_and_latch`, `clock_gate_function_of_clock`, `clock_gate_function_of_enable`, `clock_gate_function_inverse`, `clock_gate_supply`, `clock_gate_extra_input`, `clock_gate_written_reversed` |

## Run times

Wall times of `.ci/run` on clean clones with an empty HOME, limited to two cores with `taskset -c 0,1`. Before is
commit a81f1cb and after is commit 990928f. The two commits after it move the router's level-order channels
into a case file and join two copies of the run cache's include reader, and `.ci/run` on 580f9a1 took 5 min 10 s
on all eight cores.

| | before (a81f1cb) | after (990928f) |
|---|---|---|
| whole `.ci/run`, including the virtual environment | 10 min 31 s | 6 min 44 s |
| characterisations of the library, 54 ngspice runs each | 5 | 1, and the `swapped_edges` copy reads its 54 runs back |
| pytest | 265 s, 443 tests | 183 s, 509 tests |
| signoff's three planted faults | 176 s | 61 s |
| ngspice runs during `make test` | not counted | 86, of which 30 simulated and 56 reused |

With the latch and its critical charge bench, `.ci/run` on a clean clone of 1ef35ae, with an empty HOME and the
bare PATH of a fresh machine (`/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin`), took 18 min 39 s
on cores 0 and 1 (`taskset -c 0,1`), while other jobs ran on the machine. pytest took 273 s for 996 tests, and
`make test` counted 1,456 ngspice runs and simulated 478 of them, among them all 164 of the bench `qcrit_dlhq`
(87 s at tt and 85 s at ss, side by side) and 162 of the kit's latch's 176; the rest were read back from the runs
that `make` had just made. The same script on 4a61b18,
before the bench, took 8 min 9 s on all eight cores.

With the clock gate as well, `.ci/run` on a clean clone of c204e83, the same way on cores 0 and 1, took 37 min 28 s,
with other jobs on the other cores. `make` characterised the library in 544 s (1,726 runs, all simulated), and
pytest took 356 s for 1,193 tests. In signoff's run the logic, spec and arcs checks, which run side by side, ended
after 554 s, 575 s and 584 s, with the bench `qcrit_lgcp` taking 414 s at tt and 425 s at ss (151 runs each), and
its faults took 187 s. The kit's clock gate took 414 s (450 runs) for `make study`. `make test` counted 3,033
ngspice runs and simulated 1,249. That is within the hour that CI may take on two cores (design review H4), but the
clock gate's searches and strikes doubled the time.

Before, `make`, the `lib` prerequisite of `make test`, the `swapped_edges` copy and both copies of `vddl_band_open`
each characterised the library again. The before run shared the machine with other jobs on the other six cores. A
second run of a81f1cb on cores 2 and 3 took 9 min 55 s, beside a run of commit f1ef34c on cores 0 and 1 that took
11 min 0 s, because its pytest ran the kit's DRC on 13 input cases one run at a time (438 s). From 990928f on they
are one layout in one run.

The latch's critical charge bench `qcrit_dlhq` makes 82 ngspice runs at each corner, 164 in all. Two runs have no
strike, each of the 16 single strikes takes 2 runs because none flips the latch at 500 fC, and each of the 4 pair
strikes takes 12. On commit 8222c00, with those runs removed from `build/runs`,
`taskset -c 0,1 signoff run signoff/hvrows.toml --only spec` took 2 min 11 s. Signoff starts both corners at once
and each corner's bench sizes its pool from the cores it is given, so four ngspice runs went at once on the two
cores. The same command on four cores (`taskset -c 0-3`) took 65 s, and 43 s in a run of the same decks just before
that commit. Other jobs shared the machine during these runs (load average 4 to 7.5). We did not run it on all eight
cores, where the two corners would start sixteen runs at once. With every run in `build/runs` it takes 6 s.

The clock gate's bench `qcrit_lgcp` makes 151 ngspice runs at each corner, 302 in all. Five runs have no strike, one
for each state, and of the 32 single strikes and 6 pair strikes, the GN strike with CLK high and the load holding 0
and the six pairs take 12 runs each and the rest 2. Each run simulates 15.6 ns of the clock gate and its load, about
3.5 s of one core. On commit cd07ef3, with none of its runs in `build/runs`,
`taskset -c 4-5 signoff run signoff/hvrows.toml --only spec` took 6 min 55 s, the bench 390 s at tt and 411 s at ss
with two workers each, while other jobs shared the machine. With every run in `build/runs` it took 9 s.

`make block` on a clean clone of 80a721e, after `make`, took 1 min 12 s on this machine's eight cores and 1 min
20 s on two (`taskset -c 0,1`, so that the flow's NUM_CORES was 2). Both runs wrote the same DEF.

Most of the pytest time is the kit's DRC and one ngspice comparison. In a rerun of the tests of 990928f on the
build of f1ef34c (two cores, 131 s), the VDDL wire took 43 s, the filled gaps 34 s, the input cases 28 s and the
density count 9 s. The comparison of the lowest-VDD search with its plain sweep took 0.3 s there, because its runs
were in `build/runs` already. In CI they are not, and it took about 50 s in earlier runs.

The clock gate eghv_lgcp_1 brings the library's characterisation from 940 to 1726 ngspice runs, 786 of them its
own and 720 of those its setup and hold trials. On commit 834b396, `make lib` took 7 min 5 s on four cores
(`taskset -c 2-5`) with an empty `build/runs` and 54 s with every run read back, against 28 s read back before the
clock gate, as [doc/characterisation.rst](doc/characterisation.rst) lists. `tests/test_clock_gate.py` took 19 s on
the same cores, most of it the two rows of trials that it simulates beside the setup search, whose runs it reads
back from the characterisation.

Since each edge of a combinational arc has its own run (commit b29845b), the library's characterisation makes 1,826
ngspice runs, 100 more than before, each simulating about half the time of the run that it replaced. The bench
`lsup_settled` makes 25 runs at each corner. On the extracted netlist of that commit's layout, with none of its runs
kept, it took 14 s at ss on eight cores (`python -m errorguard.benches.lsup_settled`, with signoff's settings set by
hand).

The critical charge runner's ngspice tests (`tests/test_qcrit_kit.py`, 71 runs on the extracted kit latch and ours)
took 44 s on two cores with an empty `build/runs`, on commit ec3140b. The clock gate's judge test
(`tests/test_qcrit_judge.py`, one bisection of 13 runs, two recorded runs and two runs of the load alone) took 52 s
of the 56 s of `tests/test_qcrit_gate.py` and `tests/test_qcrit_judge.py` on two cores with an empty `build/runs`, on
commit 481780b, because the bisection's runs follow one another.
