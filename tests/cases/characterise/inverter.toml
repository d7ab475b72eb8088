# cells of the characteriser's tests

[[cell]]
name = "INV_2"
function = "INV"
drive = 2
wf = 1.00
strap = "m1"
kit = "none"
