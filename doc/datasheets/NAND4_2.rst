.. NAND4_2: written by amplegate.datasheet from the Liberty and LEF views

NAND4_2
=======

NAND4_2 computes ``Y = !(A & B & C & D)``. It is drawn at drive 2 with a finger width Wf of 1.00 um. Its kit counterpart is sg13g2_nand4_1.

Size
----

Sites are those of AmplegateSite, 0.48 um wide. The kit's area is that of its typ_1p20V_25C Liberty.

.. list-table:: Size
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Sites
   * - NAND4_2
     - 5.28
     - 5.04
     - 26.61
     - 11
   * - sg13g2_nand4_1
     - —
     - —
     - 10.89
     - —

Pins
----

Capacitance is the Liberty pin capacitance of each input. The kit's column gives the pin of the same name in the kit counterpart, and a dash stands where there is none.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - typ_1p20V_25C (fF)
     - slow_1p08V_125C (fF)
     - Kit pin
     - Kit typ_1p20V_25C (fF)
     - Kit slow_1p08V_125C (fF)
   * - A
     - input
     - 8.42
     - 8.10
     - A
     - 2.87
     - 2.71
   * - B
     - input
     - 8.33
     - 7.99
     - B
     - 3.01
     - 2.82
   * - C
     - input
     - 8.39
     - 8.05
     - C
     - 3.03
     - 2.84
   * - D
     - input
     - 8.35
     - 8.00
     - D
     - 3.00
     - 2.81
   * - Y
     - output
     - —
     - —
     - Y
     - —
     - —

Delay
-----

Each entry gives the delay and then the output transition in ps, for an input slew of 0.1 and 0.5 ns and loads of 1, 4 and 16 times the largest input capacitance of the kit counterpart sg13g2_nand4_1 at typ_1p20V_25C (3.03 fF). Only the timing groups without a when condition are shown, and the kit's rows are read from its own tables in the same way.

.. list-table:: Delay and output transition at typ_1p20V_25C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 3.03 fF
     - 0.1 ns, 12.12 fF
     - 0.1 ns, 48.47 fF
     - 0.5 ns, 3.03 fF
     - 0.5 ns, 12.12 fF
     - 0.5 ns, 48.47 fF
   * - A to Y rise
     - NAND4_2
     - 52.0 / 36.4
     - 66.8 / 46.1
     - 108.6 / 92.4
     - 95.9 / 100.3
     - 132.6 / 122.2
     - 227.4 / 178.5
   * - A to Y rise
     - sg13g2_nand4_1
     - 60.5 / 44.9
     - 94.0 / 77.3
     - 206.7 / 212.7
     - 107.1 / 106.3
     - 177.4 / 153.6
     - 375.4 / 302.8
   * - A to Y fall
     - NAND4_2
     - 78.2 / 60.2
     - 106.0 / 91.5
     - 212.5 / 228.1
     - 151.3 / 120.7
     - 200.2 / 158.4
     - 340.0 / 277.4
   * - A to Y fall
     - sg13g2_nand4_1
     - 101.0 / 83.4
     - 176.8 / 173.3
     - 468.3 / 543.4
     - 173.3 / 141.4
     - 281.2 / 236.8
     - 634.3 / 593.7
   * - B to Y rise
     - NAND4_2
     - 58.6 / 37.7
     - 71.9 / 48.1
     - 112.8 / 95.8
     - 114.1 / 102.9
     - 147.0 / 124.5
     - 236.2 / 180.2
   * - B to Y rise
     - sg13g2_nand4_1
     - 67.8 / 47.5
     - 99.9 / 80.3
     - 210.7 / 216.6
     - 124.9 / 110.3
     - 190.8 / 156.9
     - 381.5 / 305.7
   * - B to Y fall
     - NAND4_2
     - 92.9 / 57.0
     - 120.7 / 90.2
     - 227.3 / 228.1
     - 164.3 / 112.1
     - 211.0 / 146.2
     - 346.8 / 265.7
   * - B to Y fall
     - sg13g2_nand4_1
     - 114.6 / 80.0
     - 189.5 / 171.3
     - 479.9 / 543.6
     - 185.7 / 133.6
     - 288.9 / 224.6
     - 632.4 / 579.5
   * - C to Y rise
     - NAND4_2
     - 61.8 / 39.0
     - 74.6 / 49.8
     - 115.4 / 98.6
     - 125.4 / 104.9
     - 156.3 / 126.1
     - 242.2 / 181.4
   * - C to Y rise
     - sg13g2_nand4_1
     - 72.5 / 49.8
     - 104.0 / 82.9
     - 214.2 / 220.1
     - 138.1 / 113.9
     - 201.3 / 160.0
     - 386.9 / 308.3
   * - C to Y fall
     - NAND4_2
     - 99.4 / 55.3
     - 126.9 / 89.5
     - 233.4 / 228.0
     - 166.0 / 98.5
     - 207.5 / 132.2
     - 336.0 / 256.8
   * - C to Y fall
     - sg13g2_nand4_1
     - 122.2 / 77.3
     - 196.3 / 169.6
     - 485.7 / 543.8
     - 190.0 / 121.0
     - 285.4 / 211.8
     - 614.6 / 571.0
   * - D to Y rise
     - NAND4_2
     - 64.1 / 40.5
     - 76.5 / 51.8
     - 117.6 / 101.4
     - 134.6 / 107.1
     - 164.2 / 127.9
     - 247.6 / 182.7
   * - D to Y rise
     - sg13g2_nand4_1
     - 75.4 / 52.0
     - 106.7 / 85.4
     - 216.8 / 223.1
     - 147.9 / 117.2
     - 209.2 / 162.8
     - 391.4 / 310.5
   * - D to Y fall
     - NAND4_2
     - 103.7 / 54.5
     - 131.0 / 89.1
     - 237.3 / 228.0
     - 168.8 / 85.7
     - 206.0 / 120.2
     - 328.6 / 250.1
   * - D to Y fall
     - sg13g2_nand4_1
     - 126.0 / 75.5
     - 199.6 / 168.6
     - 488.4 / 543.6
     - 191.6 / 107.8
     - 280.8 / 200.5
     - 599.5 / 565.3

.. list-table:: Delay and output transition at slow_1p08V_125C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 3.03 fF
     - 0.1 ns, 12.12 fF
     - 0.1 ns, 48.47 fF
     - 0.5 ns, 3.03 fF
     - 0.5 ns, 12.12 fF
     - 0.5 ns, 48.47 fF
   * - A to Y rise
     - NAND4_2
     - 69.7 / 42.7
     - 87.4 / 59.1
     - 148.6 / 138.6
     - 143.7 / 121.3
     - 189.7 / 146.1
     - 303.5 / 211.8
   * - A to Y rise
     - sg13g2_nand4_1
     - 82.6 / 57.4
     - 127.7 / 108.1
     - 292.5 / 324.0
     - 162.0 / 133.6
     - 248.8 / 191.7
     - 499.3 / 397.6
   * - A to Y fall
     - NAND4_2
     - 109.0 / 88.6
     - 153.0 / 143.7
     - 326.3 / 367.6
     - 205.8 / 157.6
     - 270.3 / 207.0
     - 462.7 / 394.9
   * - A to Y fall
     - sg13g2_nand4_1
     - 147.3 / 126.7
     - 269.0 / 278.5
     - 747.6 / 894.4
     - 244.8 / 192.9
     - 397.5 / 339.1
     - 925.0 / 921.9
   * - B to Y rise
     - NAND4_2
     - 76.9 / 45.2
     - 93.8 / 63.0
     - 155.0 / 144.1
     - 165.5 / 123.1
     - 206.5 / 147.5
     - 313.4 / 214.0
   * - B to Y rise
     - sg13g2_nand4_1
     - 91.1 / 60.6
     - 135.1 / 112.3
     - 298.6 / 329.6
     - 183.5 / 135.7
     - 265.0 / 194.4
     - 506.9 / 401.9
   * - B to Y fall
     - NAND4_2
     - 134.4 / 87.8
     - 178.3 / 143.3
     - 351.1 / 367.6
     - 233.9 / 140.7
     - 294.8 / 189.3
     - 485.0 / 386.4
   * - B to Y fall
     - sg13g2_nand4_1
     - 170.7 / 124.0
     - 291.6 / 277.0
     - 768.5 / 894.0
     - 272.0 / 178.9
     - 419.3 / 324.6
     - 939.7 / 913.2
   * - C to Y rise
     - NAND4_2
     - 80.1 / 47.6
     - 97.1 / 66.2
     - 158.8 / 148.3
     - 178.2 / 124.6
     - 216.7 / 148.7
     - 319.7 / 215.8
   * - C to Y rise
     - sg13g2_nand4_1
     - 96.3 / 64.0
     - 140.0 / 116.2
     - 303.7 / 334.7
     - 198.4 / 138.3
     - 276.8 / 197.3
     - 513.4 / 405.6
   * - C to Y fall
     - NAND4_2
     - 146.1 / 87.2
     - 190.0 / 143.1
     - 362.8 / 367.6
     - 242.6 / 124.9
     - 298.3 / 175.9
     - 483.8 / 381.7
   * - C to Y fall
     - sg13g2_nand4_1
     - 183.8 / 122.0
     - 304.5 / 275.7
     - 781.1 / 894.4
     - 283.4 / 163.5
     - 423.1 / 311.8
     - 931.4 / 908.5
   * - D to Y rise
     - NAND4_2
     - 82.2 / 50.3
     - 99.5 / 69.6
     - 162.1 / 152.8
     - 188.3 / 126.4
     - 225.2 / 150.2
     - 325.4 / 217.6
   * - D to Y rise
     - sg13g2_nand4_1
     - 99.3 / 67.2
     - 143.2 / 119.9
     - 307.7 / 339.3
     - 209.2 / 140.4
     - 285.5 / 200.0
     - 518.6 / 409.2
   * - D to Y fall
     - NAND4_2
     - 153.4 / 86.9
     - 197.2 / 143.1
     - 369.7 / 367.6
     - 250.4 / 112.7
     - 302.1 / 166.0
     - 483.9 / 378.2
   * - D to Y fall
     - sg13g2_nand4_1
     - 190.8 / 120.8
     - 311.3 / 275.1
     - 787.6 / 893.9
     - 289.4 / 150.6
     - 423.8 / 301.6
     - 924.0 / 906.2

Energy and leakage
------------------

Energy is the internal energy of one output transition at a 0.1 ns input slew and 12.12 fF, from the rise_power and fall_power tables. It leaves out the energy that charges the load, so it can be negative on an edge where the input's gate charge flows back into VDD. Because the two libraries split the energy between the edges differently, compare the sum of the rise and fall figures with the kit's.

.. list-table:: Energy per output transition (fJ)
   :header-rows: 1

   * - Arc
     - Cell
     - typ_1p20V_25C rise (fJ)
     - typ_1p20V_25C fall (fJ)
     - slow_1p08V_125C rise (fJ)
     - slow_1p08V_125C fall (fJ)
   * - A to Y
     - NAND4_2
     - 15.04
     - 1.55
     - 11.99
     - 1.84
   * - A to Y
     - sg13g2_nand4_1
     - 1.86
     - 4.29
     - 1.52
     - 3.59
   * - B to Y
     - NAND4_2
     - 20.35
     - 1.78
     - 16.25
     - 2.08
   * - B to Y
     - sg13g2_nand4_1
     - 2.01
     - 6.01
     - 1.69
     - 4.90
   * - C to Y
     - NAND4_2
     - 24.57
     - 1.77
     - 19.56
     - 2.06
   * - C to Y
     - sg13g2_nand4_1
     - 2.23
     - 7.51
     - 1.90
     - 6.02
   * - D to Y
     - NAND4_2
     - 29.03
     - 1.91
     - 23.08
     - 2.18
   * - D to Y
     - sg13g2_nand4_1
     - 2.45
     - 8.95
     - 2.11
     - 7.08

Leakage is the cell_leakage_power of each Liberty file.

.. list-table:: Leakage (pW)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - NAND4_2
     - 222
     - 491
   * - sg13g2_nand4_1
     - 92
     - 184

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from NAND4_2.lef, which ``make library`` writes. The kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
