# Finger-width grid of make grid
# A point with refused must be refused by the generator with a message that contains those words.

# Logic functions at drive 1, the lower end of the drive range, where a series stack of one finger
# leaves internal nodes in one shared column

[[cell]]
name = "INV_1_W040"
function = "INV"
drive = 1
wf = 0.40

[[cell]]
name = "INV_1_W080"
function = "INV"
drive = 1
wf = 0.80

[[cell]]
name = "INV_1_W120"
function = "INV"
drive = 1
wf = 1.20

[[cell]]
name = "NAND2_1_W040"
function = "NAND2"
drive = 1
wf = 0.40

[[cell]]
name = "NAND2_1_W080"
function = "NAND2"
drive = 1
wf = 0.80

[[cell]]
name = "NAND2_1_W120"
function = "NAND2"
drive = 1
wf = 1.20

[[cell]]
name = "NAND3_1_W040"
function = "NAND3"
drive = 1
wf = 0.40

[[cell]]
name = "NAND3_1_W080"
function = "NAND3"
drive = 1
wf = 0.80

[[cell]]
name = "NAND3_1_W120"
function = "NAND3"
drive = 1
wf = 1.20

[[cell]]
name = "NAND4_1_W040"
function = "NAND4"
drive = 1
wf = 0.40

[[cell]]
name = "NAND4_1_W080"
function = "NAND4"
drive = 1
wf = 0.80

[[cell]]
name = "NAND4_1_W120"
function = "NAND4"
drive = 1
wf = 1.20

[[cell]]
name = "NOR2_1_W040"
function = "NOR2"
drive = 1
wf = 0.40

[[cell]]
name = "NOR2_1_W080"
function = "NOR2"
drive = 1
wf = 0.80

[[cell]]
name = "NOR2_1_W120"
function = "NOR2"
drive = 1
wf = 1.20

[[cell]]
name = "NOR3_1_W040"
function = "NOR3"
drive = 1
wf = 0.40

[[cell]]
name = "NOR3_1_W080"
function = "NOR3"
drive = 1
wf = 0.80

[[cell]]
name = "NOR3_1_W120"
function = "NOR3"
drive = 1
wf = 1.20

[[cell]]
name = "NOR4_1_W040"
function = "NOR4"
drive = 1
wf = 0.40

[[cell]]
name = "NOR4_1_W080"
function = "NOR4"
drive = 1
wf = 0.80

[[cell]]
name = "NOR4_1_W120"
function = "NOR4"
drive = 1
wf = 1.20

[[cell]]
name = "AOI21_1_W040"
function = "AOI21"
drive = 1
wf = 0.40

[[cell]]
name = "AOI21_1_W080"
function = "AOI21"
drive = 1
wf = 0.80

[[cell]]
name = "AOI21_1_W120"
function = "AOI21"
drive = 1
wf = 1.20

[[cell]]
name = "AOI22_1_W040"
function = "AOI22"
drive = 1
wf = 0.40

[[cell]]
name = "AOI22_1_W080"
function = "AOI22"
drive = 1
wf = 0.80

[[cell]]
name = "AOI22_1_W120"
function = "AOI22"
drive = 1
wf = 1.20

[[cell]]
name = "AOI211_1_W040"
function = "AOI211"
drive = 1
wf = 0.40

[[cell]]
name = "AOI211_1_W080"
function = "AOI211"
drive = 1
wf = 0.80

[[cell]]
name = "AOI211_1_W120"
function = "AOI211"
drive = 1
wf = 1.20

[[cell]]
name = "OAI21_1_W040"
function = "OAI21"
drive = 1
wf = 0.40

[[cell]]
name = "OAI21_1_W080"
function = "OAI21"
drive = 1
wf = 0.80

[[cell]]
name = "OAI21_1_W120"
function = "OAI21"
drive = 1
wf = 1.20

[[cell]]
name = "OAI22_1_W040"
function = "OAI22"
drive = 1
wf = 0.40

[[cell]]
name = "OAI22_1_W080"
function = "OAI22"
drive = 1
wf = 0.80

[[cell]]
name = "OAI22_1_W120"
function = "OAI22"
drive = 1
wf = 1.20

[[cell]]
name = "BUF_1_W080"
function = "BUF"
drive = 1
wf = 0.80

# Logic functions at drive 2 over the Wf range, and at drive 8 at both ends of it

[[cell]]
name = "INV_2_W040"
function = "INV"
drive = 2
wf = 0.40

[[cell]]
name = "INV_2_W060"
function = "INV"
drive = 2
wf = 0.60

[[cell]]
name = "INV_2_W080"
function = "INV"
drive = 2
wf = 0.80

[[cell]]
name = "INV_2_W100"
function = "INV"
drive = 2
wf = 1.00

[[cell]]
name = "INV_2_W120"
function = "INV"
drive = 2
wf = 1.20

[[cell]]
name = "INV_8_W040"
function = "INV"
drive = 8
wf = 0.40

[[cell]]
name = "INV_8_W120"
function = "INV"
drive = 8
wf = 1.20

[[cell]]
name = "NAND2_2_W040"
function = "NAND2"
drive = 2
wf = 0.40

[[cell]]
name = "NAND2_2_W060"
function = "NAND2"
drive = 2
wf = 0.60

[[cell]]
name = "NAND2_2_W080"
function = "NAND2"
drive = 2
wf = 0.80

[[cell]]
name = "NAND2_2_W100"
function = "NAND2"
drive = 2
wf = 1.00

[[cell]]
name = "NAND2_2_W120"
function = "NAND2"
drive = 2
wf = 1.20

[[cell]]
name = "NAND2_8_W040"
function = "NAND2"
drive = 8
wf = 0.40

[[cell]]
name = "NAND2_8_W120"
function = "NAND2"
drive = 8
wf = 1.20

[[cell]]
name = "NAND3_2_W040"
function = "NAND3"
drive = 2
wf = 0.40

[[cell]]
name = "NAND3_2_W060"
function = "NAND3"
drive = 2
wf = 0.60

[[cell]]
name = "NAND3_2_W080"
function = "NAND3"
drive = 2
wf = 0.80

[[cell]]
name = "NAND3_2_W100"
function = "NAND3"
drive = 2
wf = 1.00

[[cell]]
name = "NAND3_2_W120"
function = "NAND3"
drive = 2
wf = 1.20

[[cell]]
name = "NAND3_8_W040"
function = "NAND3"
drive = 8
wf = 0.40

[[cell]]
name = "NAND3_8_W120"
function = "NAND3"
drive = 8
wf = 1.20

[[cell]]
name = "NAND4_2_W040"
function = "NAND4"
drive = 2
wf = 0.40

[[cell]]
name = "NAND4_2_W060"
function = "NAND4"
drive = 2
wf = 0.60

[[cell]]
name = "NAND4_2_W080"
function = "NAND4"
drive = 2
wf = 0.80

[[cell]]
name = "NAND4_2_W100"
function = "NAND4"
drive = 2
wf = 1.00

[[cell]]
name = "NAND4_2_W120"
function = "NAND4"
drive = 2
wf = 1.20

[[cell]]
name = "NAND4_8_W040"
function = "NAND4"
drive = 8
wf = 0.40

[[cell]]
name = "NAND4_8_W120"
function = "NAND4"
drive = 8
wf = 1.20

[[cell]]
name = "NOR2_2_W040"
function = "NOR2"
drive = 2
wf = 0.40

[[cell]]
name = "NOR2_2_W060"
function = "NOR2"
drive = 2
wf = 0.60

[[cell]]
name = "NOR2_2_W080"
function = "NOR2"
drive = 2
wf = 0.80

[[cell]]
name = "NOR2_2_W100"
function = "NOR2"
drive = 2
wf = 1.00

[[cell]]
name = "NOR2_2_W120"
function = "NOR2"
drive = 2
wf = 1.20

[[cell]]
name = "NOR2_8_W040"
function = "NOR2"
drive = 8
wf = 0.40

[[cell]]
name = "NOR2_8_W120"
function = "NOR2"
drive = 8
wf = 1.20

[[cell]]
name = "NOR3_2_W040"
function = "NOR3"
drive = 2
wf = 0.40

[[cell]]
name = "NOR3_2_W060"
function = "NOR3"
drive = 2
wf = 0.60

[[cell]]
name = "NOR3_2_W080"
function = "NOR3"
drive = 2
wf = 0.80

[[cell]]
name = "NOR3_2_W100"
function = "NOR3"
drive = 2
wf = 1.00

[[cell]]
name = "NOR3_2_W120"
function = "NOR3"
drive = 2
wf = 1.20

[[cell]]
name = "NOR3_8_W040"
function = "NOR3"
drive = 8
wf = 0.40

[[cell]]
name = "NOR3_8_W120"
function = "NOR3"
drive = 8
wf = 1.20

[[cell]]
name = "NOR4_2_W040"
function = "NOR4"
drive = 2
wf = 0.40

[[cell]]
name = "NOR4_2_W060"
function = "NOR4"
drive = 2
wf = 0.60

[[cell]]
name = "NOR4_2_W080"
function = "NOR4"
drive = 2
wf = 0.80

[[cell]]
name = "NOR4_2_W100"
function = "NOR4"
drive = 2
wf = 1.00

[[cell]]
name = "NOR4_2_W120"
function = "NOR4"
drive = 2
wf = 1.20

[[cell]]
name = "NOR4_8_W040"
function = "NOR4"
drive = 8
wf = 0.40

[[cell]]
name = "NOR4_8_W120"
function = "NOR4"
drive = 8
wf = 1.20

[[cell]]
name = "AOI21_2_W040"
function = "AOI21"
drive = 2
wf = 0.40

[[cell]]
name = "AOI21_2_W060"
function = "AOI21"
drive = 2
wf = 0.60

[[cell]]
name = "AOI21_2_W080"
function = "AOI21"
drive = 2
wf = 0.80

[[cell]]
name = "AOI21_2_W100"
function = "AOI21"
drive = 2
wf = 1.00

[[cell]]
name = "AOI21_2_W120"
function = "AOI21"
drive = 2
wf = 1.20

[[cell]]
name = "AOI21_8_W040"
function = "AOI21"
drive = 8
wf = 0.40

[[cell]]
name = "AOI21_8_W120"
function = "AOI21"
drive = 8
wf = 1.20

[[cell]]
name = "AOI22_2_W040"
function = "AOI22"
drive = 2
wf = 0.40

[[cell]]
name = "AOI22_2_W060"
function = "AOI22"
drive = 2
wf = 0.60

[[cell]]
name = "AOI22_2_W080"
function = "AOI22"
drive = 2
wf = 0.80

[[cell]]
name = "AOI22_2_W100"
function = "AOI22"
drive = 2
wf = 1.00

[[cell]]
name = "AOI22_2_W120"
function = "AOI22"
drive = 2
wf = 1.20

[[cell]]
name = "AOI22_8_W040"
function = "AOI22"
drive = 8
wf = 0.40

[[cell]]
name = "AOI22_8_W120"
function = "AOI22"
drive = 8
wf = 1.20

[[cell]]
name = "AOI211_2_W040"
function = "AOI211"
drive = 2
wf = 0.40

[[cell]]
name = "AOI211_2_W060"
function = "AOI211"
drive = 2
wf = 0.60

[[cell]]
name = "AOI211_2_W080"
function = "AOI211"
drive = 2
wf = 0.80

[[cell]]
name = "AOI211_2_W100"
function = "AOI211"
drive = 2
wf = 1.00

[[cell]]
name = "AOI211_2_W120"
function = "AOI211"
drive = 2
wf = 1.20

[[cell]]
name = "AOI211_8_W040"
function = "AOI211"
drive = 8
wf = 0.40

[[cell]]
name = "AOI211_8_W120"
function = "AOI211"
drive = 8
wf = 1.20

[[cell]]
name = "OAI21_2_W040"
function = "OAI21"
drive = 2
wf = 0.40

[[cell]]
name = "OAI21_2_W060"
function = "OAI21"
drive = 2
wf = 0.60

[[cell]]
name = "OAI21_2_W080"
function = "OAI21"
drive = 2
wf = 0.80

[[cell]]
name = "OAI21_2_W100"
function = "OAI21"
drive = 2
wf = 1.00

[[cell]]
name = "OAI21_2_W120"
function = "OAI21"
drive = 2
wf = 1.20

[[cell]]
name = "OAI21_8_W040"
function = "OAI21"
drive = 8
wf = 0.40

[[cell]]
name = "OAI21_8_W120"
function = "OAI21"
drive = 8
wf = 1.20

[[cell]]
name = "OAI22_2_W040"
function = "OAI22"
drive = 2
wf = 0.40

[[cell]]
name = "OAI22_2_W060"
function = "OAI22"
drive = 2
wf = 0.60

[[cell]]
name = "OAI22_2_W080"
function = "OAI22"
drive = 2
wf = 0.80

[[cell]]
name = "OAI22_2_W100"
function = "OAI22"
drive = 2
wf = 1.00

[[cell]]
name = "OAI22_2_W120"
function = "OAI22"
drive = 2
wf = 1.20

[[cell]]
name = "OAI22_8_W040"
function = "OAI22"
drive = 8
wf = 0.40

[[cell]]
name = "OAI22_8_W120"
function = "OAI22"
drive = 8
wf = 1.20

# Both sides of each Wf where a Via1 landing changes its length (Row template, Via1 on a strap)

[[cell]]
name = "NAND3_2_W0475"
function = "NAND3"
drive = 2
wf = 0.475

[[cell]]
name = "NAND3_2_W048"
function = "NAND3"
drive = 2
wf = 0.48

[[cell]]
name = "NAND3_2_W0735"
function = "NAND3"
drive = 2
wf = 0.735

[[cell]]
name = "NAND3_2_W074"
function = "NAND3"
drive = 2
wf = 0.74

[[cell]]
name = "NOR3_2_W0475"
function = "NOR3"
drive = 2
wf = 0.475

[[cell]]
name = "NOR3_2_W048"
function = "NOR3"
drive = 2
wf = 0.48

[[cell]]
name = "NOR3_2_W0735"
function = "NOR3"
drive = 2
wf = 0.735

[[cell]]
name = "NOR3_2_W074"
function = "NOR3"
drive = 2
wf = 0.74

# Cells that a sweep between the grid's widths found dirty at Wf 0.70, where a pin on the first
# channel track came within M1.b of a rail strap

[[cell]]
name = "NOR2_1_W070"
function = "NOR2"
drive = 1
wf = 0.70

[[cell]]
name = "OAI21_2_W070"
function = "OAI21"
drive = 2
wf = 0.70

[[cell]]
name = "AOI22_2_W070"
function = "AOI22"
drive = 2
wf = 0.70

[[cell]]
name = "BUF_1_W070"
function = "BUF"
drive = 1
wf = 0.70

[[cell]]
name = "BUF_2_W070"
function = "BUF"
drive = 2
wf = 0.70

[[cell]]
name = "BUF_4_W070"
function = "BUF"
drive = 4
wf = 0.70

# AOI22 at drive 1 between the grid's widths, where the same sweep had no answer within 120 s

[[cell]]
name = "AOI22_1_W085"
function = "AOI22"
drive = 1
wf = 0.85

[[cell]]
name = "AOI22_1_W090"
function = "AOI22"
drive = 1
wf = 0.90

[[cell]]
name = "AOI22_1_W095"
function = "AOI22"
drive = 1
wf = 0.95

[[cell]]
name = "AOI22_1_W100"
function = "AOI22"
drive = 1
wf = 1.00

[[cell]]
name = "AOI22_1_W105"
function = "AOI22"
drive = 1
wf = 1.05

# Three- and four-input cells at the widest Wf with three channel tracks

[[cell]]
name = "NAND3_2_W110"
function = "NAND3"
drive = 2
wf = 1.10

[[cell]]
name = "NAND3_2_W115"
function = "NAND3"
drive = 2
wf = 1.15

[[cell]]
name = "OAI21_2_W110"
function = "OAI21"
drive = 2
wf = 1.10

[[cell]]
name = "OAI21_2_W115"
function = "OAI21"
drive = 2
wf = 1.15

[[cell]]
name = "AOI22_2_W110"
function = "AOI22"
drive = 2
wf = 1.10

[[cell]]
name = "AOI22_2_W115"
function = "AOI22"
drive = 2
wf = 1.15

# TIE, which is refused above Wf 1.15 um

[[cell]]
name = "TIE_1_W040"
function = "TIE"
drive = 1
wf = 0.40

[[cell]]
name = "TIE_1_W080"
function = "TIE"
drive = 1
wf = 0.80

[[cell]]
name = "TIE_1_W115"
function = "TIE"
drive = 1
wf = 1.15

[[cell]]
name = "TIE_1_W120"
function = "TIE"
drive = 1
wf = 1.20
refused = "use a Wf of 1.15 um or less"

# BUF, placed stage by stage

[[cell]]
name = "BUF_2_W040"
function = "BUF"
drive = 2
wf = 0.40

[[cell]]
name = "BUF_2_W080"
function = "BUF"
drive = 2
wf = 0.80

[[cell]]
name = "BUF_2_W120"
function = "BUF"
drive = 2
wf = 1.20

[[cell]]
name = "BUF_8_W040"
function = "BUF"
drive = 8
wf = 0.40

[[cell]]
name = "BUF_8_W080"
function = "BUF"
drive = 8
wf = 0.80

[[cell]]
name = "BUF_8_W120"
function = "BUF"
drive = 8
wf = 1.20

# Largest drives that a TAP on each side ties at Wf 1.00 um, and one drive past each

[[cell]]
name = "INV_101_W100"
function = "INV"
drive = 101
wf = 1.00

[[cell]]
name = "INV_102_W100"
function = "INV"
drive = 102
wf = 1.00
refused = "the largest drive of INV at this Wf is 101"

[[cell]]
name = "AOI21_33_W100"
function = "AOI21"
drive = 33
wf = 1.00

[[cell]]
name = "AOI21_34_W100"
function = "AOI21"
drive = 34
wf = 1.00
refused = "the largest drive of AOI21 at this Wf is 33"

# DFRQ, which has no schematic yet

[[cell]]
name = "DFRQ_2_W100"
function = "DFRQ"
drive = 2
wf = 1.00
refused = "has no schematic in this release"

# Every 5 nm step of Wf for the two cells that carry the geometry every cell shares: rails, straps,
# contact rows, gate pads and pins on each channel track. A step that is also a point above is
# built once, as that point.

[[sweep]]
function = "INV"
drive = 1
from = 0.40
to = 1.20

[[sweep]]
function = "NAND2"
drive = 2
from = 0.40
to = 1.20
