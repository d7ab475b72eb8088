# Cells of the enumeration test beside the library's own, written for it.
# Each names its function, drive and finger width, and the finger count that these give
# (for a cell of two stages, the count of the output stage).
# A case whose solver and enumerator disagree stays in with miss = "its reason", and
# solver and enumerator give the breaks, tracks and spread steps that each then finds.

[[case]]
name = "NAND3_1"
function = "NAND3"
drive = 1
wf = 1.00
fingers = 1

[[case]]
name = "NAND3_2"
function = "NAND3"
drive = 2
wf = 1.00
fingers = 2

[[case]]
name = "NAND3_3"
function = "NAND3"
drive = 3
wf = 1.00
fingers = 3

[[case]]
name = "NOR2_1"
function = "NOR2"
drive = 1
wf = 1.00
fingers = 1

[[case]]
name = "NOR2_2"
function = "NOR2"
drive = 2
wf = 1.00
fingers = 2

[[case]]
name = "NOR2_3"
function = "NOR2"
drive = 3
wf = 1.00
fingers = 3

[[case]]
name = "AOI21_1"
function = "AOI21"
drive = 1
wf = 1.00
fingers = 1

[[case]]
name = "AOI21_2"
function = "AOI21"
drive = 2
wf = 1.00
fingers = 2

[[case]]
name = "AOI21_3"
function = "AOI21"
drive = 3
wf = 1.00
fingers = 3

# one finger routes only with its columns spread
[[case]]
name = "INV_1"
function = "INV"
drive = 1
wf = 1.00
fingers = 1

[[case]]
name = "NAND2_1"
function = "NAND2"
drive = 1
wf = 1.00
fingers = 1

# two fingers, so two split columns
[[case]]
name = "TIEHL_WF060"
function = "TIE"
drive = 1
wf = 0.60
fingers = 2

# three channel tracks, the fewest that hold a split column
[[case]]
name = "TIEHL_WF110"
function = "TIE"
drive = 1
wf = 1.10
fingers = 1

# one input finger
[[case]]
name = "BUF_4_WF080"
function = "BUF"
drive = 4
wf = 0.80
fingers = 4

# two input fingers
[[case]]
name = "BUF_8_WF080"
function = "BUF"
drive = 8
wf = 0.80
fingers = 8

# one finger in each stage
[[case]]
name = "BUF_1"
function = "BUF"
drive = 1
wf = 1.00
fingers = 1

# one finger in each stage at the widest Wf, where the joined stages first needed spread steps
[[case]]
name = "BUF_1_WF120"
function = "BUF"
drive = 1
wf = 1.20
fingers = 1

[[case]]
name = "BUF_4_WF120"
function = "BUF"
drive = 4
wf = 1.20
fingers = 3

# three fingers at Wf 0.80, which route without a break only over a row of horizontal Metal2
[[case]]
name = "OAI21_3_WF080"
function = "OAI21"
drive = 3
wf = 0.80
fingers = 3

# three inputs in the two channel tracks of Wf 1.20 and one row of horizontal Metal2, where
# no placement gives every pin two access points
[[case]]
name = "NAND3_1_WF120"
function = "NAND3"
drive = 1
wf = 1.20
fingers = 1

# widths where a vertical pin on the first or last channel track keeps the pin-to-strap clearance
# from the rail straps (Wf 0.72) and from the other straps (Wf 1.10)
[[case]]
name = "INV_1_WF072"
function = "INV"
drive = 1
wf = 0.72
fingers = 2

[[case]]
name = "NOR2_1_WF072"
function = "NOR2"
drive = 1
wf = 0.72
fingers = 2

[[case]]
name = "NAND2_1_WF110"
function = "NAND2"
drive = 1
wf = 1.10
fingers = 1
