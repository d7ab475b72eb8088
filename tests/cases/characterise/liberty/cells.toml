# cells of the Liberty writer's tests

[[cell]]
name = "INV_8"
function = "INV"
drive = 8
kit = "none"

[[cell]]
name = "NAND2_4"
function = "NAND2"
drive = 4
kit = "none"

[[cell]]
name = "TAP"
role = "tap"
kit = "none"
