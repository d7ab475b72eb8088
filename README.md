# amplegate

amplegate is a Python generator of high-drive static CMOS cells for the IHP SG13G2 process, and the cell library that it builds. The cells serve the digital side of a 77 GHz radar synthesiser (divider control, phase-detector and lock logic), where they must switch with the least energy at 1.2 V.

Every transistor of a cell keeps one finger width Wf, and drive is set only by the finger count Nf. A cell is described by a function string, a drive and Wf. From these the generator writes the schematic in the kit's CDL form, places and routes the fingers, draws the layout with klayout.db, and derives the LEF and the Verilog model. Cells sit on their own 5.04 um row template with the site AmplegateSite, so they do not abut the kit's sg13g2_stdcell cells. The template is described in doc/template.rst.

## Cells

| Cell | Function | Drive | Wf (um) | Nf | Size (um) | Area (um2) | Kit counterpart | Kit area (um2) |
|---|---|---|---|---|---|---|---|---|
| INV_8 | Y = !A | 8 | 1.00 | 6 | 3.84 x 5.04 | 19.35 | sg13g2_inv_8 | 18.14 |
| NAND2_4 | Y = !(A & B) | 4 | 1.00 | 3 | 3.84 x 5.04 | 19.35 | sg13g2_nand2_2 | 10.89 |
| AOI21_4 | Y = !((A1 & A2) \| B1) | 4 | 1.00 | 3 | 5.28 x 5.04 | 26.61 | sg13g2_a21oi_2 | 14.52 |
| OAI21_4 | Y = !((A1 \| A2) & B1) | 4 | 1.00 | 3 | 5.28 x 5.04 | 26.61 | sg13g2_o21ai_1 | 9.07 |
| TAP | well and substrate ties, row end cap | | 1.00 | | 0.96 x 5.04 | 4.84 | none | |
| BUF_8 | X = A | 8 | 1.00 | 2 and 6 | 4.80 x 5.04 | 24.19 | sg13g2_buf_8 | 23.59 |
| TIEHL | HI = 1, LO = 0 | 1 | 1.00 | 1 | 1.92 x 5.04 | 9.68 | sg13g2_tiehi, sg13g2_tielo | 7.26 each |
| FILL | rails, NWell and pSD, no devices | | 1.00 | | 0.48 x 5.04 | 2.42 | sg13g2_fill_1 | 1.81 |
| NAND4_2 | Y = !(A & B & C & D) | 2 | 1.00 | 2 | 5.28 x 5.04 | 26.61 | sg13g2_nand4_1 | 10.89 |
| NOR3_2 | Y = !(A \| B \| C) | 2 | 1.00 | 2 | 4.32 x 5.04 | 21.77 | sg13g2_nor3_2 | 16.33 |
| AOI22_2 | Y = !((A1 & A2) \| (B1 & B2)) | 2 | 1.00 | 2 | 5.76 x 5.04 | 29.03 | sg13g2_a22oi_1 | 10.85 |

The areas are those that the signoff run of CI reports (CELL.area_um2). Kit areas are from the kit's typical Liberty. The cells are tapless, so you must place a TAP at both ends of every row and close enough that every transistor lies within 20 um of a TAP in its own row. TIEHL gives both constants in one cell, where the kit has two. FILL and TAP carry `dont_use` in the Liberty, and FILL is marked `is_filler_cell` as the kit marks its own fillers.

Each cell has a one-page datasheet in doc/datasheets/, generated from the Liberty and the LEF (see Datasheets).

## Tools you need

| Tool | Used for |
|---|---|
| Python 3.11 with klayout, ortools, numpy, jinja2 and pytest | the generator and its tests (installed into .venv by make) |
| `signoff` | the library's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs |
| Magic 8.3 | the RC extraction of the logic cells (`make extract`) and its calibration |
| ngspice 45 | the characterisation, the cross-checks and the review decks |
| the IHP SG13G2 kit under $PDK_ROOT | rules, DRC and LVS decks, device models |
| OpenROAD-flow-scripts at $FLOW_HOME, with OpenROAD and Yosys | the divider-control block (`make block`) |
| Icarus Verilog | the block's functional test |

`signoff` is a tool that the project needs and does not contain. Its last line is its verdict, and only `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending, `SIGNOFF FAIL` and `SIGNOFF ERROR` mean that the run failed.

The statement of work names z3-solver or ortools for the solver, and ortools (CP-SAT) is used.

## Use

`make library` and `make check` are the only set-up that you type. Every make target that runs Python first makes the virtual environment .venv from pyproject.toml (with Python 3.11 where the machine has it), and makes it again when pyproject.toml changes. The `amplegate` command below is .venv/bin/amplegate.

Build one cell from a function string:

    amplegate build INV --drive 8 --wf 1.00

The layout goes to build/one/gds and the views to build/one/views. The function string is INV, BUF, NAND2 to NAND4, NOR2 to NOR4, an AND-OR-INVERT or OR-AND-INVERT term structure such as AOI21 or OAI22, TIE or DFRQ. Wf must lie from 0.40 to 1.20 um on the 5 nm grid, and every spacing between pins and straps that changes with Wf is kept by the model at every step (Row template, section Pins and straps). From Wf 1.10 some three- and four-input cells cannot reach two access points on every pin and stop with a message, and above 1.15 only INV and BUF build (Row template, section Finger width). Outside that range, and for any string that is not one of these forms, the generator stops with a message that names the value. The cells are tapless, so a drive whose cell would be wider than a TAP on each side can tie (38.88 um, from LU.a) is refused with a message that names the largest drive of that function and Wf (101 for INV and 33 for AOI21 at Wf 1.00).

The placer and router solve each one-stage cell as one CP-SAT model, with one worker, a fixed seed and a limit on conflicts, so that a build does not depend on the speed of the machine. A net routes in Metal1 on a channel track, and where another net's Metal1 takes that track it can run over it in horizontal Metal2 on the same row: one row a cell, only once every Metal1 track is in use and only at the tightest column positions, counted as one more track. OAI21_4 uses it and routes without a break. `make library` prints `(1 of horizontal Metal2)` after the tracks of such a cell. A placement whose nets must cross more tracks than the Wf and the Metal2 row give is dropped before any model is built, and a cell with no placement left stops at once with a message that gives the tracks it needs. If the solver ends with any status other than OPTIMAL, the build of that cell stops with a message that names the cell and the status, and no layout is written. If no placement of any break count routes at the tightest column positions, the diffusion columns are spread in steps of 0.04 um, up to 8 steps, and every break count is tried again. `make library` prints `columns spread N steps` for a cell that needs it, and no cell of the library does. The model and its settings are described in doc/template.rst.

A cell of more than one stage, such as BUF, is placed stage by stage in the order of its topology. Each stage is solved on its own and must end OPTIMAL, and a stage that does not stops the build with a message that names the stage (for example `BUF_8 stage 1 of 2 (A_B from A)`). The stages are then put side by side, sharing a rail column where their ends allow, and the router joins them in one more solve that must also end OPTIMAL. TIE is one NMOS and one PMOS with gates of their own in one split column. Its NMOS gate pad lies at least two Metal1 tracks (0.84 um) below its PMOS gate pad, so TIE is refused above Wf 1.15 um, the widest whose channel tracks hold two such pads. DFRQ has no schematic in this release and stops with a message.

Build the library:

    make library

This builds every cell of library/cells.toml into build/gds and build/views. `make library CELLS=AOI21_4` builds only the cells named and leaves the others' files as they are. A cell's earlier GDS, CDL, LEF and Verilog are deleted before it is built, so no old layout outlives a failed build. A cell that fails is named (`  CELL failed: ...`) and the others still build. At the end the build stops with `N of M cells failed and have no layout: ...`, and make fails. The committed views in views/ are refreshed from such a build by `make views`, and sign-off compares the two.

Run the tests:

    make check

`make check` is the test command, and CI runs it through .ci/run, which first checks that the tools are installed. It runs the unit tests, builds the library, builds and places the divider-control block with its planted faults, extracts the logic cells with their resistance, calibrates that extraction against signoff's, characterises the logic cells at both corners into Liberty, cross-checks INV_8 and the settled-edge cases in ngspice, and runs `signoff run signoff/amplegate.toml` whole. The unit tests run over every core with pytest-xdist, and each library cell's routing tests stay in one worker so that the cell is solved once. The stage ends with pytest's ten slowest tests. `make check` prints the time of each stage and the total and, at its end, signoff/pending.

`make check` also compares the solver's least breaks, tracks and spread steps with those of an exhaustive enumeration of the same placement and routing model without CP-SAT, for every logic cell of at most six transistors and the cases of tests/cases/enumeration.toml. It writes a table of both answers to build/enumeration.md and prints it. The enumeration is described in Row template, section Exhaustive enumeration.

`make check` also runs `make grid`, which builds the finger-width grid of tests/cases/wf_grid.toml in parallel, one run folder a cell under build/grid/run/. The costliest points, by an estimate from the schematic, start first with a build job each, and cheap points share a job. The grid holds every logic function at drives 1, 2 and 8 over Wf 0.40 to 1.20, TIE, BUF, the largest drives of INV and AOI21 and the points that the generator must refuse, and it sweeps INV_1 and NAND2_2 over every 5 nm step of Wf, several cells to a build job. The built cells are judged by `signoff run signoff/wfgrid.toml --only drc,lvs,lef`, each placed between TAP cells, and the stage then prints the grid and the sweeps by Wf as clean, dirty, without a layout and refused. It also prints the build time of every cell, the five slowest and every build over 20 s. Row template, section Finger-width grid, gives its results.

signoff's faults check, part of the whole run, plants two faults from tests/faults/, each in a copy of the project. Both are caught on AOI21_4, so each copy remakes only that cell's layout with `make library CELLS=AOI21_4`, and signoff runs only the named item on it: AOI21_4 laid out with the gates of A1 and B1 swapped, which lvs:AOI21_4 must catch, and the Cnt.f spacing dropped from the placer's column spacings, which drc:AOI21_4 must catch. The schematic and LEF that these items read are the committed ones in views/, which the build leaves alone (tests/test_faults.py). In the CI run of commit 1b7fdfd both were caught, by lvs:AOI21_4 and by drc:AOI21_4/Cnt.f.

Build the divider-control block:

    make block

This writes the flow platform build/platform/amplegate/ from the committed views (`make platform`), then synthesises the block's next-state logic with the library's Liberty alone, checks that every logic row cell is used, runs the functional test, and places the logic in rows of AmplegateSite with TAP cells and a power grid. It prints each stage's time and the setup slack estimate at slow_1p08V_125C after placement. OpenROAD-flow-scripts must be at $FLOW_HOME. The block, its platform and its checks are described in doc/block.rst.

The decks in benches/review/ simulate the kit's own cells for the cases of the design review (doc/design_review.rst). Run them with:

    make review

Each deck runs in its own folder under build/review/, and the run prints its result lines.

## Open items

signoff/pending lists everything of the statement of work that is not built or not met yet, one row each with its reason. Rows under `amplegate` are signoff's own items. Rows under `sow` are cells, studies and views still to come.

## RC extraction

Every logic cell is signed off on its own RC netlist, which `make extract` writes to build/pex/CELL/CELL.spice and signoff reads through the `extracted` key. signoff checks that the netlist matches the schematic and holds at least half of Magic's capacitance, and `signoff extract signoff/amplegate.toml` writes the same netlist, in the schematic's port order, to build/extracted/ for characterisation.

The extraction is Magic's, with no capacitance threshold (`cthresh 0`). Magic writes two netlists of the cell in one run:

- the lumped netlist, with the coupling capacitors between nets and each net's capacitor to the substrate;
- the resistor network of every net (`extresist tolerance 10`), in which each node also gets a capacitor to the substrate that carries its share of the whole net's capacitance.

ext2spice keeps the lumped capacitors beside the node capacitors, which counts every net about twice (INV_8 held 9.27 fF of wiring against 4.13 fF). The node capacitors are therefore used only as weights. Each lumped capacitor is shared out over the nodes of its two nets by those weights, so that every node keeps its share and every net keeps exactly its lumped capacitance. A capacitor to the substrate stays on the substrate's own node. Capacitors within one net, such as VSS metal over the substrate, are dropped.

The cells are tapless, so Magic leaves the NWell as a net of its own. `make extract` ties it to VDD and the substrate to VSS, as a TAP does in the row, and stops with a message if any PMOS body is then not on VDD or any NMOS body not on VSS, or if the well touches anything but transistor bodies. Every MOS line is written with `pre_layout=0`, as signoff's own extraction writes it, because the kit's models otherwise add their own estimate of layout capacitance on top of the extracted capacitors. The extraction refuses a netlist in which any MOS line lacks `pre_layout=0`, and names the device.

signoff's own RC extraction (`parasitics = "rc"` with no `extracted` key) fails on a tapless cell. It leaves the NWell as a piece of VDD that no resistor joins, and prints for INV_8:

    error INV_8: the resistance extraction of INV_8 failed (parasitics = "c" in its [[cell]] does without): Magic changed the circuit: 5 nets in the layout, 4 in the schematic, in the layout, port VDD lacks 1 sg13_lv_pmos body and 1 more

TAP ties its own wells, so signoff extracts it itself.

### Calibration

`make calibration` extracts the same layouts both ways and compares the total capacitance of every net. The library's logic cells are extracted by signoff in c mode, and the kit cells of tests/cases/calibration.toml (sg13g2_inv_8, sg13g2_nand2_2, sg13g2_a21oi_2 and sg13g2_o21ai_1, read from the kit) in rc mode, since they tie their own wells. The throw-away configuration is build/calibration/calibration.toml, and the table goes to build/calibration/calibration.md. Ports are paired by name and internal nets by the transistors that touch them. A net agrees when the two totals lie within 0.1 fF of each other, or the larger within 10% of the smaller. A net that misses stays in as a row `sow:calibration:CELL/NET` of signoff/pending. An unlisted miss, a listed net that now agrees, a missing netlist or an unparsed line fails the stage.

In the `make check` run of commit b0e8665 all 52 nets agreed exactly (26 nets of the library's cells and 26 of the kit's), because both extractions take their capacitors from the same Magic extraction.

### Cross-check

`make crosscheck` simulates INV_8 in ngspice on the own RC netlist and on signoff's c-mode netlist of the same layout, and requires the input capacitance and the delay at one load to agree within 10%. The table goes to build/crosscheck.md. The bench is benches/crosscheck.sp.j2, at typ_1p20V_25C with a 0.1 ns input ramp and 89.8 fF on Y.

| Figure | Own RC netlist | signoff, c mode | Ratio |
|---|---|---|---|
| Input capacitance, mean of both edges (fF) | 24.02 | 24.03 | 1.000 |
| Delay A to Y, Y falling (ps) | 57.83 | 57.07 | 1.013 |
| Delay A to Y, Y rising (ps) | 65.13 | 64.42 | 1.011 |

The figures are from the CI run of commit d5598d9 (a fresh clone with an empty HOME, held to 2 cores). In one-off runs of the same bench, the own netlist as the previous release wrote it (no `pre_layout=0`, every net counted twice) read 33.1 fF at the input, and signoff's netlist with `pre_layout=0` taken off read 32.5 fF, so most of that excess came from the models' own layout capacitance.

## Characterisation

The logic cells are characterised in ngspice on the netlists that `signoff extract signoff/amplegate.toml` writes to build/extracted/, which are the own RC netlists of `make extract` in the schematic's port order. signoff's logic and arcs checks simulate the same netlists. The figures in this section are from the CI run of commit 2975b1f (a fresh clone with an empty HOME, held to 2 cores with `taskset -c 0,1`), in which signoff's liberty and arcs checks passed at both corners. Run it with:

    make liberty

This writes the two Liberty files into build/views/lib/ and the Verilog models with their specify blocks into build/views/verilog/. `make views` copies both into views/, and signoff's rebuilt check compares the committed files with a fresh build.

| Corner | Models | VDD | Temperature | Liberty |
|---|---|---|---|---|
| typ_1p20V_25C | cornerMOSlv.lib mos_tt | 1.20 V | 25 C | views/lib/amplegate_typ_1p20V_25C.lib |
| slow_1p08V_125C | cornerMOSlv.lib mos_ss | 1.08 V | 125 C | views/lib/amplegate_slow_1p08V_125C.lib |

The corners are read from signoff/amplegate.limits.toml. Every ngspice process runs one cell, one corner and one arc in one side state, and sweeps its points inside a `.control` loop with `alterparam`, so the models load once. It runs in its own folder under build/characterise/ with the kit's .spiceinit, written there with `set num_threads=1` first. `make liberty` writes one make target for each cell, corner and input pin, and one for each cell's leakage, and runs them with `make -j` and the core count (`CORES`, by default `nproc`).

### Benches

benches/arc.sp.j2 simulates each output edge of a grid point as the first edge after the operating point of its starting input state, so that the inner nodes of a series stack have settled, as they have in a block where an input holds for a clock or longer. The input is one straight ramp and the side inputs are held. Each edge has two transients: an edge run, which ends once the output has settled on its rail, and a decay run to 200 us, in which the inner nodes of the stack reach their new levels by sub-threshold current.

| Figure | Measured as |
|---|---|
| Delay | input 50% to output 50% |
| Slew | output 20% to 80% (slew_derate_from_library 1) |
| Input slew | 20% to 80% of the ramp, so the ramp lasts slew / 0.6 |
| Rise and fall energy | VDD supply energy from the input edge to the end of the decay run, less the settled leakage of the starting state up to the input's midpoint and of the new state after it, less C_load V^2 on the rising edge |
| Pin capacitance | input charge over the swing, divided by VDD, at the middle grid point |
| Leakage | power from VDD and from the inputs in every input state, from an operating point (benches/leakage.sp.j2) |

The edge runs use `tran 10p` with the largest internal step at a tenth of the input slew (1 to 10 ps). Where an output transition spans fewer than ten such steps, that edge runs again with a step of its transition divided by 12.5. The arc stops with a message if an edge would need a step under 0.25 ps or still spans fewer than ten steps after its third run, or if the output has not settled on its rail at the end of an edge run. The decay runs have no step limit. Breakpoints that start 10 ps after the input edge and double in spacing hold their steps to the decay. The settled leakage currents are those of the operating points. At the end of each decay run, the difference between the VDD current and the settled current of the new state, taken over the length of the decay run and times VDD, must be under 0.05 fJ, or the arc stops with a message.

The tables are 7 slews by 7 loads:

| Index | Points |
|---|---|
| Input slew (ns) | 0.02, 0.04, 0.08, 0.17, 0.35, 0.73, 1.5 |
| Load | 1 fF to 60 fF times the drive in equal ratios (1, 2.49, 6.2, 15.5, 38.6, 96.3 and 240 fF at drive 4) |

### Side states

Every side state that lets an input switch the output is simulated at the four corner points of the grid. The full grid then runs for the slowest state at any corner point and edge and for every state within 5% of it, and the unconditioned table takes the largest value of those states at each point. Where the fastest and the slowest state of an edge differ by more than 5% at a corner point, both also get a timing group with a `when` condition and an `sdf_cond`, so a hold check can see the fast case. AOI21_4 and OAI21_4 have such groups for B1 at both corners, and AOI22_2 for all four inputs.

An ngspice error, a failed measure, a missing or doubled point, an unsettled output or a delay of zero or less stops that arc with a message, and no result file is written, so the Liberty writer refuses to run. A grid point outside the table's range is refused.

### Verilog delays

Each Verilog model carries a specify block with one `(A => Y) = (rise, fall);` line per input, taken from the unconditioned tables of the typical Liberty at its middle entry (0.17 ns input slew and the middle load, 21.9 fF for INV_8 and BUF_8, 15.5 fF for the drive 4 cells and 11.0 fF for the drive 2 cells), in ns to 1 ps. TIEHL has no input, so its model has no specify block, and TAP and FILL have empty modules.

TIEHL is characterised for leakage only, with both outputs checked on their rails. BUF_8 is positive unate, and its arc is measured on the output of its second stage.

### Checks of the figures

signoff's liberty and arcs checks read both files and simulate again delays, slews, pin capacitance, three leakage states and the sum of rise and fall energy. The rest is checked by `make crosscheck`, which simulates INV_8 at the specify point with benches/crosscheck.sp.j2, a second bench, and writes build/crosscheck-figures.md:

| Figure | View | Second simulation | Limit |
|---|---|---|---|
| Verilog specify, Y rising (ps) | 61.00 | 61.22 | 2% |
| Verilog specify, Y falling (ps) | 59.00 | 58.94 | 2% |
| Liberty rise_power (fJ) | 28.63 | 28.58 | 5% or 0.5 fJ |
| Liberty fall_power (fJ) | -5.55 | -5.53 | 5% or 0.5 fJ |
| Summary delay at 0.1 ns and 89.8 fF, Y rising (ps) | 80.36 | 82.38 | 5% |
| Summary delay at 0.1 ns and 89.8 fF, Y falling (ps) | 72.94 | 75.13 | 5% |

The fall energy is negative because the gate charge that the input delivers flows partly into VDD. The summary rows check the comparison below, which reads the tables between grid points.

`make crosscheck` also runs the settled-edge check (`python -m amplegate.settled`). It simulates each Liberty entry of tests/cases/settled_edges.toml again with benches/settled.sp.j2, a third bench, as the first edge after the operating point of its input state with a 0.25 ps step, and holds the Liberty to 5% or 2 ps of it. The cases are rising outputs through series PMOS of NOR3_2, AOI21_4, AOI22_2 and OAI21_4 at both corners, and INV_8 falling. One more case takes the rise plus fall internal energy of NOR3_2 A at slow_1p08V_125C, 0.17 ns and 1 fF from benches/settled_energy.sp.j2, with one 300 ns run for each edge at a fixed 10 ps step and no breakpoints, less the same leakage and load terms, and holds the Liberty to 5% or 0.5 fJ of it. A case listed in signoff/pending as `settled:NAME` may miss, and a listed case that agrees fails the check. The table goes to build/settled-edges.md. In the CI run of commit 2975b1f the ten timing cases agreed, the largest error being 0.3% (AOI21_4 A1 rise transition at typ, 0.17 ns and 1 fF). The energy case was added after it, and a run of the check on the Liberty of that commit gave 19.86 fJ against 19.89 fJ in the Liberty. On the Liberty of the earlier bench it gives 19.86 fJ against 17.12 fJ, a miss of 13.8%.

### Beside the kit

`make liberty` also writes build/kit-comparison.md, which reads each logic cell and its kit counterpart from the two typical Liberty files at a 0.1 ns input slew and a load of four times the counterpart's largest input capacitance. The delay is the slowest arc and edge, and the energy is the internal energy per output transition, without the load's.

| Cell | Area (um2) | Load (fF) | Worst delay (ps) | Input capacitance (fF) | Leakage (pW) | Energy per transition (fJ) |
|---|---|---|---|---|---|---|
| INV_8 | 19.35 | 89.8 | 80.4 (A rise) | 24.05 | 472 | 10.99 |
| sg13g2_inv_8 | 18.14 | 89.8 | 77.2 (A rise) | 22.45 | 504 | 11.15 |
| NAND2_4 | 19.35 | 22.9 | 78.0 (B fall) | 13.07 | 302 | 9.73 |
| sg13g2_nand2_2 | 10.89 | 22.9 | 112.1 (B fall) | 5.71 | 161 | 4.78 |
| AOI21_4 | 26.61 | 24.3 | 107.5 (A2 rise) | 12.64 | 432 | 13.98 |
| sg13g2_a21oi_2 | 14.52 | 24.3 | 151.0 (A2 rise) | 6.08 | 229 | 6.72 |
| OAI21_4 | 26.61 | 13.5 | 82.8 (A1 rise) | 12.50 | 393 | 13.68 |
| sg13g2_o21ai_1 | 9.07 | 13.5 | 186.0 (A1 rise) | 3.37 | 127 | 3.48 |
| BUF_8 | 24.19 | 34.3 | 103.1 (A fall) | 8.11 | 629 | 31.14 |
| sg13g2_buf_8 | 23.59 | 34.3 | 113.2 (A fall) | 8.57 | 693 | 36.17 |
| NAND4_2 | 26.61 | 12.1 | 131.0 (D fall) | 8.42 | 222 | 12.00 |
| sg13g2_nand4_1 | 10.89 | 12.1 | 199.6 (D fall) | 3.03 | 92 | 4.41 |
| NOR3_2 | 21.77 | 23.0 | 165.8 (A rise) | 8.54 | 232 | 9.88 |
| sg13g2_nor3_2 | 16.33 | 23.0 | 195.3 (A rise) | 5.76 | 186 | 7.11 |
| AOI22_2 | 29.03 | 12.4 | 118.9 (A2 rise) | 8.52 | 345 | 13.49 |
| sg13g2_a22oi_1 | 10.85 | 12.4 | 161.0 (A2 rise) | 3.10 | 139 | 4.31 |

TIEHL has no input and is left out of the table. Its leakage is 60 pW at typical, against 58 pW for each of sg13g2_tiehi and sg13g2_tielo.

The drive 4 cells, and the drive 2 cells beside counterparts of drive 1, are faster than their counterparts at this load and spend 2.0 to 3.9 times their energy, since the drive formula gives them about twice the width or more. NOR3_2, beside a counterpart of the same drive, is 15% faster and spends 39% more energy. BUF_8 is 9% faster than sg13g2_buf_8 and spends 14% less energy. The energy study of a later step sweeps Nf to find the least energy that still meets the counterpart's delay.

### Time

`make liberty` prints the characterisation time of each cell and corner, summed over its ngspice runs on one core. A run is the survey or the full grid of one side state, and the edges that it runs again at a finer step count in its time.

| Cell | Corner | ngspice runs | Time on one core (s) |
|---|---|---|---|
| AOI21_4 | slow_1p08V_125C | 9 | 102.2 |
| AOI21_4 | typ_1p20V_25C | 9 | 129.6 |
| AOI22_2 | slow_1p08V_125C | 25 | 250.3 |
| AOI22_2 | typ_1p20V_25C | 25 | 287.2 |
| BUF_8 | slow_1p08V_125C | 2 | 24.3 |
| BUF_8 | typ_1p20V_25C | 2 | 18.8 |
| INV_8 | slow_1p08V_125C | 2 | 14.5 |
| INV_8 | typ_1p20V_25C | 2 | 12.8 |
| NAND2_4 | slow_1p08V_125C | 3 | 21.4 |
| NAND2_4 | typ_1p20V_25C | 3 | 41.9 |
| NAND4_2 | slow_1p08V_125C | 5 | 80.5 |
| NAND4_2 | typ_1p20V_25C | 5 | 71.6 |
| NOR3_2 | slow_1p08V_125C | 4 | 40.4 |
| NOR3_2 | typ_1p20V_25C | 4 | 37.5 |
| OAI21_4 | slow_1p08V_125C | 9 | 117.9 |
| OAI21_4 | typ_1p20V_25C | 9 | 121.3 |
| TIEHL | slow_1p08V_125C | 1 | 0.1 |
| TIEHL | typ_1p20V_25C | 1 | 0.1 |

Each logic cell also has one leakage run a corner, which the count includes, and TIEHL has only that. In the CI run of commit 2975b1f (a fresh clone with an empty HOME, held to 2 cores with `taskset -c 0,1`), which gave these times, the ngspice runs took 1,372 s on one core, and the whole stage took 726 s on 2 cores, Liberty, Verilog, comparison and datasheets included. AOI22_2 takes 39% of the ngspice time (538 of 1,372 s), because each of its inputs has three side states and most of them get a full grid, as the slowest, within 5% of it, or the fastest of a conditioned group (see Side states).

In the same run the stages took:

| Stage | Time on 2 cores (s) | Budget on 2 cores (s) |
|---|---|---|
| unit tests | 76 | 80 |
| enumeration | 175 | 240 |
| library build | 17 | 20 |
| block | 24 | 45 with block faults |
| block faults | 16 | |
| wf grid | 615 | 540 |
| rc extraction | 5 | 15 with calibration and cross-check |
| calibration | 9 | |
| characterisation | 726 | 440 |
| cross-check | 8 | |
| signoff run | 73 | 120 |
| total | 1744 | |

The whole .ci/run, with the installation of the virtual environment, took 29 min 26 s. In the CI run of commit b6b7eb7, whose settled-edge check also has its energy case, the cross-check stage took 19 s, the characterisation 782 s and the whole .ci/run 29 min 54 s. The wf grid, characterisation, and extraction with calibration and cross-check stages are over their budgets, and signoff/pending gives the reasons. The enumeration used 229.9 CPU s over its cases and 109.9 CPU s in the enumerator's unit tests. The faults check of the signoff run took 32 s.

## Datasheets

Every cell has a one-page datasheet in doc/datasheets/CELL.rst, with doc/datasheets/index.rst listing them. `make liberty` writes them into build/doc/datasheets/ with amplegate/datasheet.py, `make views` copies them into doc/datasheets/, and signoff's rebuilt check compares the committed pages with a fresh build. A datasheet gives:

| Part | Read from |
|---|---|
| Function, drive and Wf | the Liberty output functions and library/cells.toml |
| Width, height, area and sites | the cell's LEF (its area must equal the Liberty's) |
| Pin capacitance at both corners | the Liberty |
| Delay and output slew of every unconditioned arc and edge, at input slews of 0.1 and 0.5 ns and loads of 1, 4 and 16 times the kit counterpart's largest input capacitance, at both corners | the Liberty tables, read between grid points by bilinear interpolation |
| Internal energy per transition at 0.1 ns and the fanout-of-four load, and leakage, at both corners | the Liberty |
| The kit counterpart's figures beside each of these | the kit's Liberty of the same corner |

A missing, empty or garbled Liberty, a cell missing from it, a missing LEF or a point outside a table stops the writer with a message, and the page of that cell is not written. tests/test_datasheet.py compares one delay with a bilinear interpolation of the four table entries around it and the area with the LEF outline.

## Layout of the repository

| Path | Contents |
|---|---|
| amplegate/ | the generator |
| library/cells.toml | the library's cells: function, drive, Wf, strap and kit counterpart |
| views/ | committed CDL, LEF, Verilog and Liberty, written by the generator and the characteriser |
| benches/ | ngspice benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests |
| tests/cases/ | test inputs that the project writes, such as the cases of the enumeration test |
| block/ | the divider-control block's RTL, SDC and flow configuration, and the flow's report script |
| tests/faults/ | the fault patches of signoff's faults check and of the block's functional test |
| doc/ | the template, the block, the design review table and the datasheets |
