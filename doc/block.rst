Divider-control block
=====================

The divider-control block divides the synthesiser's prescaled clock by N (2 to 31, from P) and gives the terminal count TC and the divided output MOD. It is the library's first real block. In this release its next-state logic is synthesised with the library's Liberty alone and placed in rows of AmplegateSite with TAP cells and a power grid. Routing, FILL and signoff's routed check come next, and then the registers as DFRQ_2 and the clocked block.

Function
--------

A loadable down-counter runs from N to 1. The first rising CLK edge after RESET_B is released loads P, and TC rises N edges later for one cycle. P is read at every reload, so a new N takes effect at the next period. MOD is high for the first ceil(N/2) cycles of each period, counted from its reload edge, and low for the rest. While RESET_B is low, TC is low and MOD is high, because MOD's register holds MOD inverted and INV_8 drives the port. P below 2 is outside the range and gives no defined period.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - CLK
     - input
     - 1
     - divided VCO clock
   * - RESET_B
     - input
     - 1
     - asynchronous reset, active low
   * - P
     - input
     - 5
     - division ratio N, read at each reload
   * - TC
     - output
     - 1
     - terminal count, one cycle in every N
   * - MOD
     - output
     - 1
     - divided output, high for ceil(N/2) of every N cycles

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Holds
   * - count
     - 5
     - the count, N down to 1
   * - last_b
     - 1
     - low in the cycle at count 1, so the next edge reloads P
   * - half
     - 5
     - floor(N/2) + 1, loaded with P
   * - tc
     - 1
     - TC, decoded from count 1 a cycle ahead
   * - mod_b
     - 1
     - MOD inverted, low from the reload until the count has passed half

Every register clears while RESET_B is low, so last_b starts low and the first edge reloads. block/divctl/divctl.v holds the registers and block/divctl/divctl_logic.v the next-state logic, with every register pin as a port. Steps 6 and 7 place and route the logic module alone.

Kept instances
--------------

The logic module instantiates one of every logic row cell where its function fits, each marked ``dont_touch``. The rest is left to synthesis.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Use
   * - u_tie
     - TIEHL
     - constant input of the count-2 decode
   * - u_dec1_nand, u_dec1_xnor
     - NAND2_4, OAI21_4
     - bit 1 of the count minus one (an XNOR)
   * - u_count0_mux
     - AOI22_2
     - bit 0 of the next count, P or the decrement
   * - u_upper_zero
     - NOR3_2
     - count bits 4 to 2 all low
   * - u_last_decode
     - NAND4_2
     - count 2, into last_b
   * - u_mod_next
     - AOI21_4
     - next mod_b from the match, MOD and the reload
   * - u_tc_drive
     - BUF_8
     - TC from its register
   * - u_mod_drive
     - INV_8
     - MOD from mod_b
   * - u_reset_fanout
     - BUF_8
     - the reset fan-out, kept non-inverting

Constraints
-----------

block/divctl/divctl_logic.sdc times the logic module against a virtual clock. The register stand-ins are those of the kit's sg13g2_dfrbpq_1 at slow_1p08V_125C.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Virtual clock vclk
     - 1.60 ns, uncertainty 0.03 ns
   * - Register outputs (\*_q)
     - input delay 0.45 ns
   * - P and RESET_B
     - input delay 0.20 ns
   * - Register inputs (\*_d)
     - output delay 0.25 ns
   * - TC and MOD
     - output delay 0.20 ns, load 20 fF

The driving cell of the inputs and the 5% derates come with routing in step 7.

Platform
--------

``make platform`` writes build/platform/amplegate/ for OpenROAD-flow-scripts from the committed views and the kit's technology LEF. Nothing of the flow is copied or edited. The platform refers to the flow's scripts and to the wire RC, extraction rules and layer map of the flow's ihp-sg13g2 platform, whose metal stack is the same.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - config.mk
     - site AmplegateSite, TIEHL as tie cell, BUF_8 as buffer and ABC driver, TAP and FILL left out of synthesis, Metal2 to Metal5 for routing
   * - lef/sg13g2_tech.lef, lef/amplegate.lef
     - the kit's technology LEF, and the site with every cell's LEF merged
   * - lib/
     - the typical and slow Liberty; the flow times at slow
   * - make_tracks.tcl
     - Metal1 horizontal at 0.42 um, Metal2 vertical at 0.48 um offset 0.24, Metal3 to TopMetal2 at the kit's pitches
   * - tapcell.tcl
     - a TAP at both ends of every row and evenly spaced TAPs between, so that no site lies more than 20 um from a TAP centre in its own row
   * - pdn.tcl
     - VDD and VSS on the 0.48 um Metal1 rails, strapped on TopMetal1 (1.64 um wide, 19.68 um pitch)

The flow's own tapcell command staggers odd rows and leaves their ends too far from a TAP, so tapcell.tcl places the TAPs itself. The flow's global_connect skips ``dont_touch`` instances, so pdn.tcl lifts ``dont_touch`` while the supplies connect and sets it again.

Building the block
------------------

Run:

    make block

It makes the platform, then runs each stage and prints its time.

.. list-table::
   :header-rows: 1

   * - Stage
     - What it does
   * - synthesis
     - the flow's Yosys synthesis with the library's slow Liberty alone
   * - cell census
     - stops with the missing names if any logic row cell is absent, or if a cell outside the library is used
   * - functional test
     - the synthesised netlist against the reference model
   * - floorplan
     - core at 40% utilisation, tracks, TAPs and the power grid
   * - placement
     - the flow's global placement, resizing and detailed placement
   * - placement report
     - ``check_placement``, every supply pin on a supply net, the setup slack estimate at slow, and the placed DEF and netlist
   * - placed census and functional test
     - the same checks on the placed netlist
   * - tap test
     - every row starts and ends with a TAP, and no cell's centre lies more than 20 um from a TAP centre in its own row

The ports stand for register pins, so the flow adds no port buffers (``DONT_BUFFER_PORTS``). The slack estimate is printed and is not a gate until signoff's block kind judges timing.

Functional test
---------------

``python -m amplegate.divctl check --netlist FILE`` simulates divctl.v with the given logic netlist and the cells' Verilog models in Icarus Verilog, and compares TC and MOD with a reference model in Python twice in every cycle. Any mismatch, a compile error, an unknown line from the simulator or a run that ends early fails it.

.. list-table::
   :header-rows: 1

   * - Cases
     - Count
   * - every N from 2 to 31 for its first period after reset
     - 30
   * - every N for three periods
     - 30
   * - every change of N to another, made in the middle of a period
     - 870
   * - reset asserted in the middle of a period, released with a new N
     - 30
   * - reset asserted in every cycle of a period, for N of 2, 7 and 31
     - 40
   * - N of 31, through every count
     - 1

The three planted faults in tests/faults/ change a copy of divctl_logic.v, which tests/test_block_flow.py synthesises again before it runs the check. Each must fail it.

.. list-table::
   :header-rows: 1

   * - Patch
     - Fault
   * - divctl_wrong_n.patch
     - last_b decodes count 3, so every period is one cycle short
   * - divctl_double_tc.patch
     - TC decodes count 2 as well as count 1
   * - divctl_wrong_mod.patch
     - half loses its + 1, so MOD falls a cycle late

Results
-------

The figures are from ``make block`` in the CI run of commit e5e29e6 (a fresh clone with an empty HOME, held to 2 cores). Synthesis mapped the logic to 79 cells. Placement removed the two buffers that synthesis had put after the inputs last_b_q and P[1], and added one BUF_8 that drives a net of fanout 4, and the platform added 39 TAPs.

.. list-table::
   :header-rows: 1

   * - Cell
     - After synthesis
     - After placement
   * - INV_8
     - 23
     - 23
   * - NAND2_4
     - 18
     - 18
   * - AOI21_4
     - 11
     - 11
   * - OAI21_4
     - 6
     - 6
   * - BUF_8
     - 4
     - 3
   * - TIEHL
     - 1
     - 1
   * - NAND4_2
     - 3
     - 3
   * - NOR3_2
     - 9
     - 9
   * - AOI22_2
     - 4
     - 4
   * - TAP
     -
     - 39
   * - all
     - 79
     - 117

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Core
     - 65.76 x 65.52 um (4,308.6 um2), 13 rows of 137 sites
   * - Die
     - 75.64 x 75.64 um
   * - Cell area
     - 1,744.2 um2 after synthesis, 1,908.7 um2 placed with the TAPs
   * - Utilisation
     - 40.5% after synthesis, 44.3% placed
   * - TAPs
     - 3 in every row, the worst cell centre 16.32 um from its nearest TAP
   * - Setup slack estimate at slow after placement
     - +0.241 ns, from count_q[0] through NOR3_2, BUF_8, INV_8, NOR3_2, NOR3_2 and AOI21_4 to count_d[4], in the CI run of commit 2975b1f, whose Liberty takes every edge from its operating point
   * - Functional test
     - 1,001 cases and 68,930 cycles, passed on the synthesised and on the placed netlist
   * - Planted faults
     - 3 of 3 failed the functional test after synthesis

.. list-table::
   :header-rows: 1

   * - Stage of make block
     - Time on 2 cores (s)
   * - synthesis
     - 4
   * - cell census
     - 1
   * - functional test
     - 1
   * - floorplan
     - 5
   * - placement
     - 7
   * - placement report, placed census and functional test, tap test
     - 2

The whole ``make block`` took 20 s, and tests/test_block_flow.py, with the three planted faults synthesised again, another 20 s.
