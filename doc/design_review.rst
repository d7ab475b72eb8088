Design review
=============

The architecture was reviewed before any design work by reviewers who had no part in it and had only the statement of work and the architecture. The table keeps each finding with its failing case, its severity, the fix now in the architecture or the reason for none, and the test or run that fails if the fault comes back. The library is at step 6 of the architecture's twelve steps, so where you see a later step named, the covering test arrives with that step and does not run yet.

Severities are those of the design review. The signoff run in CI is ``signoff run signoff/amplegate.toml``, which at step 5 runs every check of the eleven cells INV_8, NAND2_4, AOI21_4, OAI21_4, TAP, BUF_8, TIEHL, FILL, NAND4_2, NOR3_2 and AOI22_2, with the faults check and its two planted faults. In the CI run of commit d5598d9 (a fresh clone with an empty HOME, held to 2 cores) the drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec, rebuilt and faults checks passed, and the supply-current benches of TAP and FILL stood in for their logic and arcs. The logic cells are signed off on their own RC netlists from ``make extract``, which signoff reads through its ``extracted`` key because signoff's own RC extraction fails on a tapless well, and the Liberty files are characterised on the same netlists. The verdict was ``SIGNOFF OPEN`` with 13 checks passed and the routed check listed in signoff/pending. Horizontal Metal2 took OAI21_4 from two breaks and 31.45 um2 to none and 26.61 um2, and the solver laid out INV_8, NAND2_4, AOI21_4, BUF_8, NAND4_2, NOR3_2 and AOI22_2 again with their areas unchanged; their views were made again. The same run took the finger-width grid through drc, lvs and lef with its Wf 1.20 misses listed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-1
     - At Wf 1.20 the channel holds three Metal1 tracks, and a gate pad blocks vertical Metal1 beside it (0.045 from a strap against M1.b 0.18). AOI21_4 in three mirrored legs needs five nets across one cut (A1, A2, B1, Y and the pull-up node), and NAND4_2 and AOI22_2 need five or six.
     - blocks use cases 1 and 3
     - The default Wf is 1.00, which gives four channel tracks. A second finger pattern groups the fingers of each transistor under a poly comb. Metal2 is used inside cells, vertical on source and drain columns and horizontal where Metal1 runs out, and every piece is OBS in the LEF.
     - tests/test_template.py checks the four channel tracks at Wf 1.00. For every cell of library/cells.toml, test_nets_fit_the_tracks in tests/test_route.py checks that the nets crossing any cut are no more than the template's tracks at the cell's Wf. Horizontal Metal2 is one row over a channel track, taken only where another net's Metal1 takes the track and every Metal1 track is in use; OAI21_4 routes without a break over it. test_break_free_oai21_needs_its_metal2_row, test_cell_that_fits_in_metal1_takes_no_metal2 and test_metal2_never_takes_an_access_point in tests/test_route.py, and the enumeration cases OAI21_4 and OAI21_3_WF080, cover it. The signoff run in CI runs DRC, LVS and LEF of all eleven cells, OAI21_4 with its Metal2 row among them.
   * - DR-2
     - In the AOI21 pull-up the node between A1, A2 and B1 has odd degree, so every unbroken order ends on it and two mirrored legs share it, while a schematic of one line per leg keeps the legs apart. netgen counted 13 devices against 16 and reported "Netlists do not match", so the A1 and B1 swap fault could not turn a pass into a fail.
     - blocks use case 1
     - The schematic takes the kit's form, with one line per logical transistor, ng = Nf and one net per internal node. The layout joins every piece of each net.
     - tests/test_schematic.py checks the kit's form, one line per logical transistor with ng = Nf (in part). The signoff run in CI runs the LVS of AOI21_4 and OAI21_4 at Nf 3, and both pass. test_device_order_keeps_breaks_and_tracks in tests/test_route.py checks that the schematic's device lines, reversed, rotated or with alternate lines first, give the same breaks and tracks. The [[fault]] entry aoi21_swap_a1_b1 of signoff/amplegate.toml, applied by signoff's faults check to a copy built with ``make library``, lays AOI21_4 out with the gates of A1 and B1 swapped while the schematic stays as the function writes it, and lvs:AOI21_4 must catch it. In the CI run of commit 3f61e74 lvs:AOI21_4 caught it ("devices wired differently"). test_patch_says_it_is_a_test_bug_and_applies in tests/test_faults.py checks that the patch starts with "Deliberate test bug" and applies.
   * - DR-3
     - Pads of a split column on 2.10 and 2.52 are 0.30 tall, so they lie 0.12 apart against Gat.b 0.18, which the kit's DRC flags. TIEHL is one split column and DFRQ_2 needs several.
     - blocks use case 3
     - The pads of a split column lie at least two tracks apart (1.68 and 2.52), which needs Wf of 1.16 or less.
     - The placement model holds the two pads of a split column at least 0.84 apart, and the signoff run in CI runs DRC and LVS of TIEHL, a split column at Wf 1.00. test_tie_pads_lie_two_tracks_apart_at_every_accepted_width in tests/test_stages.py solves TIEHL at each of the 151 widths from 0.40 to 1.15 on the 5 nm grid and checks the pads, and test_tie_past_the_widest_width_is_refused checks that 1.155, 1.16, 1.165 and 1.20 stop the build with a message. Two misses are listed in signoff/pending. The generator stops at 1.15 and not 1.16, because the template's 1.68 track ends there. With two fingers (Wf below 0.74), TIEHL failed M1.d in the kit's DRC in a one-off run, on the Metal1 of a jumper on a one-contact strap. DRC of DFRQ_2 comes in step 8.
   * - DR-4
     - At a gate pitch of 0.31 a pad edge lies 0.095 from the neighbouring poly line in the channel, against Gat.b 0.18. The width objective would choose 0.31 inside the clocked inverters of DFRQ_2.
     - blocks use case 3
     - Gates with no contact between them are placed 0.48 apart when both pads lie on one track and 0.435 apart when the pads lie on different tracks.
     - In this release a contacted diffusion column lies between every two gates, and the signoff run in CI runs DRC of the series stacks of NAND2_4, AOI21_4 and OAI21_4 at that pitch. The placement model holds the Gat.b spacing as one of its named column spacings, and test_dropping_cnt_f_moves_the_columns in tests/test_route.py checks that the column positions come from those spacings (without Cnt.f the gate-to-contact distance falls below 0.11). The [[fault]] entry drop_gate_contact_spacing removes Cnt.f from the placer's spacings in a copy built with ``make library``. NAND2_4 then builds at the tightest columns, INV_8, AOI21_4 and OAI21_4 route only with their columns spread 3 steps, and drc must catch it. In the CI run of commit 3f61e74 drc caught it, and printed for AOI21_4 "56 of 'Min. Cont on Activ space to GatPoly = 0.11'". test_cnt_f_binds_in_the_placement_model in tests/test_faults.py builds NAND2_4 as it is and in a copy with the patch applied, and measures the least gate-to-contact distance on the GDS: 0.110 as built and 0.000 without Cnt.f. The signoff run in CI runs DRC of the four-gate series stack of NAND4_2, with a contacted column between every two gates. DRC of DFRQ_2 comes in step 8.
   * - DR-5
     - A cell at a row end failed NW.c and pSD.c. Its PMOS Activ lay 0.105 from the side edge where NWell and pSD stopped, against 0.31 and 0.18, and OpenROAD's tapcell put no TAP at the row ends.
     - blocks the routed block's DRC
     - NWell reaches 0.24 and pSD 0.08 past both side edges, as the kit's cells draw them, and TAP also serves as the end cap.
     - The overhangs are set in amplegate/template.py and drawn by amplegate/draw.py, and TAP is the end cap in the signoff run in CI, whose DRC places every cell between TAPs. ``make block`` puts a TAP at both ends of every row, and its tap test checks it on the placed DEF. The DRC of the routed block in signoff's routed check comes in step 7.
   * - DR-6
     - With tapcell's checkerboard at -distance 20, the first TAP of odd rows stood at 39.36 um and 20.64 um was left after the last one, which breaks the tap rule within a row.
     - degrades a result
     - A TAP is placed at both ends of every row and at a spacing that keeps every point within 20 um of a TAP in its own row, to keep LU.a and LU.b of the SG13G2 layout rules.
     - The platform's tapcell.tcl places the TAPs (doc/block.rst). The tap test of ``make block`` (amplegate/taps.py) reads the placed DEF, and tests/test_taps.py holds a cell 20.01 um from its TAP that fails and one at 20.00 um that passes. test_tapcell_keeps_every_site_within_the_distance in tests/test_block_flow.py runs tapcell.tcl on rows from 4.80 to 200.16 um wide. DRC of the routed block comes in step 7.
   * - DR-7
     - A via-1 on every contact row of a strap breaks V1.b, because contacts at a pitch of 0.34 leave 0.15 between vias of 0.19, against 0.22. A strap 0.16 wide cannot enclose a via (V1.c).
     - degrades use case 5
     - Via-1 is placed at a pitch of 0.41 or more, the strap is widened to 0.21 where a via lands, and the contacts are the same in both strap modes.
     - The via-1 pitch 0.41 and the strap width 0.21 are set in amplegate/template.py (``VIA_PITCH``, ``VIA_STRAP_WIDTH``). The router widens a strap to 0.21 where a Metal2 jumper or bridge lands its via-1, and the signoff run in CI runs DRC of INV_8, NAND2_4, AOI21_4 and OAI21_4 with those vias. The Metal1 plus Metal2 variant of each cell and its DRC come with the metal stack study in step 11. Until then the generator refuses ``--strap m1m2``.
   * - DR-8
     - At Wf 0.30 the only drain contact lies 0.13 from the VSS rail edge, against M1.b 0.18.
     - degrades a result
     - Wf is limited to 0.40 to 1.20. Below 0.74 a Via1 landing on a one-contact strap and a strap with no other piece of its net broke M1.d, and the landing broke M1.b to the VSS rail at 0.40 (DR-33).
     - tests/test_template.py refuses Wf 0.395 and 1.205. The wf grid stage of ``make check`` takes every function at Wf 0.40 to 1.20, and INV_1 and NAND2_2 at every 5 nm step, through drc, lvs and lef (see Row template, section Finger-width grid), with its misses listed in signoff/pending. A pin on the first channel track broke M1.b between the grid's points (DR-39).
   * - DR-9
     - The C V\ :sup:`2` check failed on correct cells. For BUF_8 the planned C left out the gate capacitance of the internal net (ratio 1.64), and for a lightly loaded inverter PSP reads cdd of about 0 for the off device (ratios 1.47 and 1.70).
     - blocks use case 4
     - C adds cjd and twice cgdol of every device on a switching net and cgg of every gate on an internal switching net. The check is made at the lightest and the heaviest load.
     - The energy cross-check test at both loads comes with the energy study in step 10.
   * - DR-10
     - A 7 by 7 grid took 5 to 8 s on kit RC netlists, so every side state over the full grid puts AOI33_1 at about 214 s a corner and the library past its budget. A 100 ps step is no way out, because it moves delays by up to 9.2%.
     - degrades the 60-minute CI
     - Side states are simulated at the four corners of the grid, and the full grid runs only for the slowest state and any within 5% of it. The transient step is 10 ps. DFRQ_2 constraints are bracketed from the kit's values (the design review gives 3 by 3 grids, the architecture 4 by 4 as in the kit's Liberty).
     - ``make liberty``, a stage of ``make check``, prints the characterisation time of each cell and corner, and signoff's arcs check simulates the tables again. In the CI run of commit 2af1f3c the side-state survey sent AOI21_4 and OAI21_4 to full grids for every state of B1, because on one edge every state lay within 5% of the slowest at some corner point. test_slowest_state_is_picked_in_either_order, test_state_within_five_percent_gets_a_full_grid and test_state_just_past_five_percent_gets_no_full_grid in tests/test_characterise.py check the choice. The constraints of DFRQ_2 come in step 9.
   * - DR-11
     - At the last step about 99 grids a corner at three corners take 22 minutes of characterisation on 2 cores before the block, the study and sign-off, which puts CI past 60 minutes.
     - blocks the 60-minute requirement
     - The pruning of DR-10, and the time of each stage printed by ``make check`` against the budget table of the architecture.
     - ``make check`` prints the time of each stage from step 1.
   * - DR-12
     - signoff times a block at a slow corner with maximum RC and at a fast corner with minimum RC. With the fast corner planned for the last step, the clocked block could not be signed off.
     - blocks use case 3
     - The fast corner comes with the clocked block, and the flow runs CORNERS = slow fast. The design review puts this in step 8, and the architecture's twelve steps put it in step 9.
     - signoff's corner and slack checks on the block come in step 9.
   * - DR-13
     - On a mock library plain abc used neither OAI21_4 nor NAND4_2, and the area script dropped AOI22_2, which fails signoff's routed check.
     - blocks use case 3
     - The RTL instantiates one of every logic cell where its function fits, marked dont_touch, and the flow stops after synthesis if a row cell is missing.
     - The cell census of ``make block`` (amplegate/block.py) stops the flow after synthesis with the names of any missing row cell, and runs again on the placed netlist. tests/test_block.py leaves out AOI22_2 and TIEHL in turn. signoff's routed check comes in step 7.
   * - DR-14
     - INV_8 on the reset fan-out inverts RESET_B and holds every register in reset. Without registers it has no load and is removed.
     - degrades a result
     - INV_8 drives MOD from its active-low internal signal, and the reset fan-out stays non-inverting.
     - INV_8 drives MOD from the register mod_b and BUF_8 the reset fan-out in block/divctl/divctl_logic.v. The functional test of ``make block`` simulates the synthesised and the placed netlist with reset asserted in every cycle of a period. The clocked block comes in step 9.
   * - DR-15
     - The first step needed ten of fourteen modules before its first clean sign-off run, and the block step held a platform, routing and timing at two corners. DFRQ_2 needs its own layout step before its arcs.
     - degrades the schedule
     - Twelve steps, with INV_8 and TAP first, the CP-SAT placer and router next and solver trust apart. The block is split into placement, then routing and timing, and the layout of DFRQ_2 comes before its arcs.
     - The twelve-step plan itself. Step 1 holds INV_8 and TAP only.
   * - DR-16
     - Two ngspice jobs on two cores with the kit's .spiceinit unchanged took 306 s for four grid points, against 1.7 s with ``set num_threads=1``. OMP_NUM_THREADS=1 changed nothing.
     - blocks the 60-minute CI
     - Each bench writes its own .spiceinit with ``set num_threads=1`` first, and ``make -j`` is given the core count.
     - tests/test_kit.py checks that the .spiceinit that ``amplegate.kit.spiceinit`` writes beside a deck sets one thread first, and test_spiceinit_sets_one_thread in tests/test_characterise.py checks the one that every characterisation run writes in its own folder. ``make liberty`` runs its jobs with ``make -j`` and the core count, and prints the characterisation time of each cell and corner.
   * - DR-17
     - A gate's own pad takes a channel track at its column. With mirrored legs every order of AOI21_4, OAI21_4, NAND4_2 and AOI22_2 has a column that four nets must pass, and a flip-flop of the kit's topology has at least seven nets across some gap.
     - blocks use cases 1 and 3
     - The model limits the nets that pass each column to the tracks left there. DFRQ_2 takes a narrow Wf (0.60 gives six tracks) with horizontal Metal2 where needed.
     - test_nets_fit_the_tracks of DR-1 also counts the tracks needed beside each gate pad (the pad's own and one for every other net passing its column) against the tracks at the cell's Wf. The model takes the cut density as a lower bound on its tracks, and the router reports it. The model now has horizontal Metal2 (one row a cell, see DR-1), which takes OAI21_4 from two breaks to none. DFRQ_2 at its own Wf comes in step 8.
   * - DR-18
     - CP-SAT with one worker on a 16-column flip-flop stayed FEASIBLE after 120 to 300 s (breaks alone reached OPTIMAL in 16.9 s, a 9-column latch in 2.3 s), so a build that demands OPTIMAL would fail.
     - blocks use case 3
     - Placement runs stage by stage in the order of the topology, and each stage must be OPTIMAL on its own. The cut-density lower bound is stated to the router.
     - test_every_cell_solves_to_optimal in tests/test_route.py solves every cell of library/cells.toml and requires OPTIMAL within the default conflict limit. test_small_conflict_limit_leaves_no_layout solves AOI21_4 with a limit of one conflict and checks that the build stops with a message naming the cell and the status and writes no GDS or LEF. test_empty_network_is_refused and test_garbled_network_is_refused check that a network the placer cannot read stops with a message. test_solver_matches_enumeration in tests/test_enumerate.py compares the solver's breaks, tracks and spread steps with an exhaustive enumeration without CP-SAT, for every logic cell of at most six transistors and the cases of tests/cases/enumeration.toml, and test_step_limit_is_a_failure checks that an enumeration that reaches its step limit fails and proves nothing. BUF_8 is placed stage by stage, each stage OPTIMAL, and then routed whole. test_stopped_stage_solve_names_the_stage_and_leaves_no_layout in tests/test_stages.py stops the first stage of BUF_8 at one conflict and checks that the message names the stage and that no layout or view is written. The enumeration searches BUF_8 whole, over every join of its stages' candidates. The stage-by-stage placement of DFRQ_2 comes in step 8.
   * - DR-19
     - A window of a factor 1.33 on the C V\ :sup:`2` check fails correct multi-stage cells even with junction and overlap terms (sg13g2_buf_8 1.45 to 1.53, sg13g2_dfrbpq_1 1.64), because clock nets switch twice per output transition.
     - blocks use case 4
     - C weights each net by its transitions per output transition, and the window is 0.75 to 1.5 (correct cells 0.80 to 1.05). A second check holds the slope of energy against load to V\ :sup:`2`/2 within 10% (kit cells 1.00 to 1.03).
     - The energy cross-check tests, with a patched case of doubled energy and one of per-cycle energy, come with the energy study in step 10.
   * - DR-20
     - The bar of 24 of 30 has little slack. On schematic netlists Nf 1 misses for INV_8, NAND2_4, AOI21_4, NOR3_2 and BUF_8, and INV_8 meets sg13g2_inv_8 at Nf 5 by only 0.9 ps.
     - degrades use case 4
     - The 30 points are fixed before any result, at the Nf of the drive formula and its neighbours, and every miss is listed.
     - The miss list of the sweep, printed by CI, comes with the energy study in step 10.
   * - DR-21
     - Group sign-off runs followed by a whole run repeat DRC, LVS, arcs, the block's DRC and both faults, which costs 6 to 9 minutes on 2 cores.
     - degrades the 60-minute CI
     - The early stages call signoff with ``--only drc,lvs,pex,logic`` on their cells, and one whole run comes at the end.
     - ``make check`` prints the time of each stage from step 1.
   * - DR-22
     - Sixteen row cells give 528 abutment junctions, past the 500 that signoff lays outside a release, so CI no longer lays every pair in every flip at the last step.
     - minor
     - No design change, because a release run lays all 528. The limit is written in signoff/pending with its reason.
     - signoff's abutment note, with the signoff/pending row from step 12.

Second review of the plan
-------------------------

A second reading of the architecture and the statement of work found four more cases, with nothing simulated. Each was checked with the shortest run that shows it, on the kit's own cells because the parts of the project that they concern are not built yet. ``make review`` runs the decks in benches/review/ on the kit's transistor netlists at typ_1p20V_25C (mos_tt, 1.20 V, 25 C), and the figures below are from its run of 2026-12-22. Each case is a row of signoff/pending, which states the rule that the part takes when it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 32 28

   * - No.
     - Failing case
     - Run and result
     - Status and rule
   * - SR-1
     - Setup and hold bisected on capture alone converge on the last data arrival that is still captured. There the latch is near metastable and Q comes far later than the clock-to-Q table, so a path with zero setup slack starts its successor late.
     - benches/review/setup_pushout.sp sweeps D against CLK on sg13g2_dfrbpq_1 with 5.68 fF on Q. Settled clock-to-Q is 179.6 ps (rise) and 173.2 ps (fall). The last capture is at 93.91 and 92.85 ps, with Q at 700.6 and 618.9 ps. Clock-to-Q grows 10% at 119 and 115 ps, which lies within 1 to 2 ps of the setup of the kit's typical Liberty at 60 ps slews (119.8 and 116.8 ps, read by interpolation).
     - Holds, not built yet. DFRQ_2 setup and hold in step 9 are bisected to a 10% growth of clock-to-Q over its settled value with Q correct.
   * - SR-2
     - Each arc keeps only its slowest side state, and the same table gives the minimum delay for hold at the fast corner. A faster state then breaks hold while the report shows slack.
     - benches/review/side_states.sp drives B1 with a 0.1 ns ramp and 4 times the largest pin capacitance as load. The B1 to Y rise of sg13g2_a21oi_2 takes 110.4, 119.7 and 89.1 ps with A1A2 at 01, 10 and 00, so the fastest state is 26% faster than the slowest. The B1 to Y fall of sg13g2_o21ai_1 takes 107.7, 97.3 and 81.2 ps with A1A2 at 10, 01 and 11. The opposite edges change by less than 1.1%. Each delay whose state the kit's typical Liberty holds lies within 6% of it, read at a 60 ps slew.
     - Built in step 4. An arc whose fastest and slowest side states differ by more than 5% at a corner point of the grid gets timing groups with ``when`` conditions and full grids for its fastest and slowest state of each edge, and the unconditioned table keeps the slowest. B1 of AOI21_4 and of OAI21_4 has such groups at both corners, and signoff's arcs check simulates each of them. Note that the kit's o21ai_1 table for B1 holds the 01 state only, which is neither its slowest nor its fastest.
   * - SR-3
     - The divider-control block has no CLK period, interface delays or TC and MOD loads, so any SDC closes and step 7, with the registers as ports, has nothing to close.
     - Nothing was simulated. The kit's slow_1p08V_125C Liberty gives sg13g2_dfrbpq_1 242 to 344 ps from CLK to Q at 1 to 23 fF (0.0186 ns clock slew). A 77 GHz VCO divided by 32 would give a period of 416 ps, so the period decides whether the block can close at all.
     - Fixed in the architecture, which states the period, the interface delays and the loads (DR-25 and DR-27 of the design review). block/divctl/divctl_logic.sdc holds them for the logic module from step 6, and the row sow:case:divctl_clock of signoff/pending stays until signoff's timing closes on them in step 9.
   * - SR-4
     - The energy sweep takes the Nf of the drive formula and its neighbours, so for OAI21_4 (Nf 3 at Wf 1.00) it never simulates Nf 1, which already holds more width than sg13g2_o21ai_1.
     - Nothing was simulated. The kit's netlists give o21ai_1 0.74 um NMOS and 1.12 um PMOS per input, against 1.00 and 1.50 um at Nf 1. The smallest Nf that reaches the kit counterpart's widths is 1 for OAI21_4, NAND4_2 and AOI22_2, 2 for NAND2_4, AOI21_4 and NOR3_2, and 6 for INV_8 and BUF_8.
     - Holds, not built yet. The 30 points of step 10 are centred on that smallest Nf and include the Nf below it where one exists, and they are fixed before any result.

Own extraction against signoff's
--------------------------------

After step 3 the own RC extraction was set beside ``signoff extract`` on the same layouts, and the two disagreed. The finding is DR-28 of the review. Its figures before the fix are those of the issue that reported it, and the figures after the fix are from the ``make check`` run named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-28
     - The own RC netlists held about twice the capacitance that ``signoff extract`` finds on the same layout (INV_8 9.27 fF of wiring against 4.13 fF in c mode, NAND2_4 10.50 against 4.93 fF). Magic's extresist gives every node of a resistor network a capacitor to the substrate that carries the node's share of the whole net, coupling included, and ext2spice writes these beside the lumped capacitors. The MOS lines also lacked ``pre_layout=0``, so the kit's models added their own layout capacitance and INV_8's input read 33.1 fF against 24.3 fF.
     - blocks use case 4
     - Magic writes a lumped netlist and the resistor network in one run. Each lumped capacitor is shared out over the nodes of its two nets with the node capacitors as weights only, so every net keeps exactly its lumped capacitance, and capacitors within one net are dropped. Every MOS line carries ``pre_layout=0``, and the extraction refuses a netlist with a MOS line that lacks it. The design is unchanged.
     - ``make calibration``, a stage of ``make check``, compares every net of the four logic cells (signoff in c mode) and of sg13g2_inv_8, sg13g2_nand2_2, sg13g2_a21oi_2 and sg13g2_o21ai_1 (signoff in rc mode) within 10% or 0.1 fF, with any miss listed in signoff/pending. ``make crosscheck`` simulates INV_8 on both netlists and holds its input capacitance and delays within 10%. tests/test_pex.py checks the sharing and the refusal of a MOS line without ``pre_layout=0`` or with ``pre_layout=1``. In the ``make check`` run of commit b0e8665 (a fresh clone with an empty HOME) all 52 nets agreed with a ratio of 1.000, INV_8's input capacitance was 23.69 fF on the own netlist against 23.70 fF on signoff's and its delays 57.7 and 65.0 ps against 57.0 and 64.3 ps, and signoff's pex check read 4.132, 4.93, 7.618 and 9.141 fF of wiring for INV_8, NAND2_4, AOI21_4 and OAI21_4, against 9.267, 10.5, 15 and 18.45 fF before the fix.

Characterisation
----------------

Building the characteriser of step 4 brought DR-30, whose figures are from one-off runs of the arc bench on AOI21_4 at typ_1p20V_25C, on the netlist that signoff checks. The figures of DR-41 are from the settled-edge check.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-30
     - With ``tran 10p`` alone the fastest output slews of AOI21_4 (B1 to Y with A1 high, 0.02 ns input slew, 1 to 6.2 fF) read 11.1 to 15.1 ps against 9.7 to 13.5 ps with a 1 ps step, and over the whole grid up to 2.05 ps and up to 16.7% off. signoff's arcs check allows 5% or 2 ps, so a grid point at the fast corner of the table could fail it. ngspice's largest internal step is the print step, and at 10 ps the 20% and 80% crossings of a 10 ps edge are interpolated across one or two points.
     - degrades use case 3
     - The transient keeps ``tran 10p`` and holds the largest internal step to a tenth of the input slew, from 1 to 10 ps. Over AOI21_4's 7 by 7 grid for that state the worst difference against a 1 ps step fell to 0.98 ps and 2.3%, in 11.4 s against 11.1 s (a 1 ps step took 62 s).
     - tests/test_characterise.py runs a small inverter at the grid's corner points. signoff's arcs check simulates the tables again in every CI run. The comparison with a 1 ps step was a one-off run and is not part of CI.
   * - DR-41
     - Rising edges through series PMOS, taken one window after the falling edge, read up to 10% fast (NOR3_2 A at slow, 90.7 against 101.0 ps).
     - degrades use case 3
     - Each edge starts from its operating point.
     - The settled-edge cases of ``make crosscheck``.

Finger-width range
------------------

The third review of the architecture and the finger-width grid brought these findings. The figures of DR-40 are from one-off runs on an 8-core machine, made while the grid was brought in, and from the grid run of commit 313b548. DR-40 was numbered DR-35 in earlier releases of this document, and the number now belongs to the review of CI time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-33
     - A one-contact strap at Wf 0.60 breaks M1.d. A Via1 on it leaves a Metal1 island of 0.21 by 0.29 (0.061 um2 against 0.09). At Wf 0.40 the same landing lies 0.15 from the VSS rail (M1.b), and the strap of an internal node with no other piece is 0.16 by 0.26.
     - blocks step 8's drc
     - A landing that would hold less than 0.09 um2 with its strap is 0.43 long and starts 0.18 from the rail. A column whose net has no other piece carries no contacts and no strap.
     - tests/test_template.py checks M1.d, the rail spacing and the track clearance of the landings at every Wf on the 5 nm grid. The wf grid stage runs TIE at Wf 0.40, 0.80 and 1.15 and every function at drive 1 with uncontacted internal nodes.
   * - DR-40
     - The wire length in the objective made wide cells slow to prove. NAND4 drive 2 at Wf 0.40 took 44 s with it and 5.5 s without it, and NAND4 drive 8 at Wf 0.40 stopped FEASIBLE at the conflict limit after 2,065 s. At Wf 1.20 solves took up to 185 s to end INFEASIBLE where no placement fits two tracks.
     - degrades the 60-minute CI
     - The objective keeps breaks, tracks, width and Metal2 pieces with vertical pins, and each trunk is cut back to the slots it needs when the layout is read out. A track bound drops every candidate whose nets must cross more tracks than the channel and the Metal2 row hold, before any model is built. The Metal2 row is tried only at the tightest column positions, so that spread steps stay in Metal1 alone (listed in signoff/pending).
     - The wf grid stage prints every build time, the five slowest and every build over 20 s, which are listed in signoff/pending. The enumeration stage still compares breaks, tracks and spread with the exhaustive enumeration, and tests/test_route.py checks the bound on hand rows and on NAND2 and NAND3 at Wf 1.20, with and without the Metal2 row. In the CI run of commit d5598d9 the wf grid stage took 570 s, and eleven builds took over 20 s, the slowest 121 s.

Finger widths between the grid's points
---------------------------------------

A review of the repair of finger widths between the grid's points brought these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-38
     - A list of Wf breakpoints checked against drawn cells can neither be computed nor fail. The PMOS width snaps to 5 nm, and four pad-track limits change nothing that is drawn.
     - would give a check that cannot fail
     - No breakpoint list. INV_1 and NAND2_2, which carry the geometry every cell shares, are built at every 5 nm step from 0.40 to 1.20.
     - The sweeps of tests/cases/wf_grid.toml in the wf grid stage, judged by ``signoff run signoff/wfgrid.toml --only drc,lvs,lef``.
   * - DR-39
     - A built cell that fails DRC could stand as a listed miss. A vertical pin on track 1.26 starts at 1.115 while the rail strap's top follows Wf, so INV_1 broke M1.b at every step from 0.675 to 0.735.
     - degrades use case 1
     - The pin-to-strap spacing is an entry of the channel's clearance table that the model keeps at every Wf. Where no placement keeps it, the build stops with a message that names the Wf and the rule.
     - test_pin_to_strap_entry_binds_the_model and test_drawn_pins_keep_m1_b_from_straps in tests/test_route.py, the INV_1 sweep, and six cells at Wf 0.70 in the wf grid stage.

CI time
-------

A review of the repair of CI time brought these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-35
     - Parallel cases alone cannot bring the enumeration under 4 minutes on 2 cores, because NOR3_2 alone took 240 s. The review's cut, one order of interchangeable inputs, gives no smaller search here, because the series stack fixes the order of the inputs and no two candidates are the same columns under another naming.
     - blocks the CI budget
     - Cases as parallel jobs, and the candidates of a group searched in turns of 5,000 steps that stop at the first one that routes, with options that must clash left out. NOR3_2 fell from 9.9 to 1.5 million steps (Row template, section Exhaustive enumeration).
     - The enumeration stage's wall and CPU seconds in ``make check``. tests/test_enumerate.py compares the walk in turns with a plain walk on five small cells.
   * - DR-36
     - signoff reads a cell's layout from build/gds and its schematic and LEF from the committed views/. A fault build that removed or rewrote views/cdl/AOI21_4.cdl would make lvs:AOI21_4 fail on a missing file whether the fault was planted or not.
     - would let a fault pass unplanted
     - Each fault names drc:AOI21_4 or lvs:AOI21_4 and builds with ``make library CELLS=AOI21_4``, which writes only build/gds/AOI21_4.gds among the files that signoff reads.
     - test_fault_build_remakes_only_its_items_layout in tests/test_faults.py, and signoff's faults check with its named items.
   * - DR-37
     - The two repairs together left no room for step 7 inside 30 minutes.
     - degrades the 60-minute CI
     - Stage budgets on 2 cores that add up to 25 minutes with the grid's new points counted, and ``make check`` prints each stage's time and the total.
     - The stage table of the README, from the 2-core CI run named there.

Divider-control block
---------------------

Two findings of the design review concern the block's logic, which step 6 builds. Its figures are from ``make block`` (doc/block.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-27
     - The first period, 0.80 ns, could not close with the kit's cells, and a TC decoded from the counter's outputs without a register missed its output budget.
     - blocks use case 3
     - The period is 1.60 ns. TC and MOD come from registers of their own, with the terminal count decoded a cycle ahead, and the register stand-ins are 0.45 and 0.25 ns.
     - block/divctl/divctl_logic.sdc. ``make block`` prints the setup slack estimate at slow after placement (doc/block.rst, Results). It is not a gate until signoff's block kind in step 9.
   * - DR-29
     - A counter that reset to 0 and reloaded only at a count of 1 loaded 31 whatever P was, so every N failed its first period.
     - degrades use case 3
     - The first CLK edge after reset loads P. The counter runs from N to 1, and MOD falls after the count floor(N/2) + 1, which a register of 5 bits loads with P. A one-off run that matched the decremented count against floor(P/2) instead left -0.058 ns of setup slack at slow after placement.
     - The functional test of ``make block`` runs the first period after reset for every N from 2 to 31 (cases first_period_n2 to first_period_n31), on the synthesised and the placed netlist. The planted faults divctl_wrong_n, divctl_double_tc and divctl_wrong_mod each fail it after synthesis (tests/test_block_flow.py).
