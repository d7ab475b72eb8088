# The cells of the committed views, for the datasheet tests

[[cell]]
name = "INV_8"
function = "INV"
drive = 8
wf = 1.00
strap = "m1"
kit = "sg13g2_inv_8"

[[cell]]
name = "NAND2_4"
function = "NAND2"
drive = 4
wf = 1.00
strap = "m1"
kit = "sg13g2_nand2_2"

[[cell]]
name = "AOI21_4"
function = "AOI21"
drive = 4
wf = 1.00
strap = "m1"
kit = "sg13g2_a21oi_2"

[[cell]]
name = "OAI21_4"
function = "OAI21"
drive = 4
wf = 1.00
strap = "m1"
kit = "sg13g2_o21ai_1"

[[cell]]
name = "TAP"
role = "tap"
kit = "none"
