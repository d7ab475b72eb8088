# Kit cells extracted both ways in the calibration of the own RC extraction.
# They tie their own wells, so signoff extracts them with resistance; the library's
# logic cells are added from library/cells.toml and extracted by signoff in c mode.
kit = ["sg13g2_inv_8", "sg13g2_nand2_2", "sg13g2_a21oi_2", "sg13g2_o21ai_1"]
