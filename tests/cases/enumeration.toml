# Cells of the enumeration test beside the library's own, written for it.
# Each names its function, drive and finger width, and the finger count that these give.
# A case whose solver and enumerator disagree stays in with miss = "its reason".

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
