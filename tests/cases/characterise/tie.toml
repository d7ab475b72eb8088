# tie cell of the characteriser's tests

[[cell]]
name = "TIEHL"
function = "TIE"
drive = 1
wf = 1.00
strap = "m1"
kit = "none"
