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
     - 8.10
     - 7.78
     - A
     - 2.87
     - 2.71
   * - B
     - input
     - 8.86
     - 8.53
     - B
     - 3.01
     - 2.82
   * - C
     - input
     - 8.38
     - 8.04
     - C
     - 3.03
     - 2.84
   * - D
     - input
     - 8.34
     - 7.99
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
     - 51.7 / 37.3
     - 66.5 / 46.6
     - 108.4 / 92.5
     - 95.7 / 100.6
     - 132.5 / 122.5
     - 227.2 / 178.6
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
     - 77.7 / 60.6
     - 105.4 / 91.6
     - 211.9 / 228.3
     - 151.0 / 120.9
     - 199.9 / 158.5
     - 339.6 / 277.4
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
     - 58.8 / 38.1
     - 72.2 / 48.4
     - 113.2 / 95.8
     - 114.4 / 103.0
     - 147.4 / 124.5
     - 236.6 / 180.0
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
     - 93.8 / 57.3
     - 121.6 / 90.3
     - 228.4 / 228.2
     - 165.0 / 112.3
     - 211.7 / 146.3
     - 347.7 / 265.9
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
     - 61.8 / 39.6
     - 74.6 / 50.3
     - 115.5 / 98.8
     - 125.6 / 105.2
     - 156.6 / 126.2
     - 242.3 / 181.5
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
     - 99.8 / 55.6
     - 127.2 / 89.7
     - 233.7 / 228.2
     - 166.4 / 98.7
     - 208.0 / 132.3
     - 336.3 / 256.9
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
     - 64.1 / 41.0
     - 76.5 / 52.4
     - 117.7 / 101.5
     - 134.9 / 107.4
     - 164.4 / 128.0
     - 247.7 / 182.7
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
     - 104.1 / 54.8
     - 131.3 / 89.3
     - 237.6 / 228.1
     - 169.3 / 86.0
     - 206.4 / 120.3
     - 329.0 / 250.2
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
     - 69.3 / 43.3
     - 87.1 / 59.6
     - 148.2 / 138.6
     - 143.4 / 121.6
     - 189.4 / 146.3
     - 303.2 / 212.0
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
     - 108.1 / 88.8
     - 152.0 / 143.9
     - 325.2 / 367.9
     - 205.2 / 157.7
     - 269.6 / 207.2
     - 461.9 / 395.1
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
     - 77.4 / 45.5
     - 94.4 / 63.1
     - 155.6 / 144.1
     - 166.3 / 123.0
     - 207.2 / 147.4
     - 314.0 / 213.8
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
     - 135.8 / 88.1
     - 179.9 / 143.5
     - 353.0 / 367.8
     - 235.1 / 141.0
     - 296.1 / 189.5
     - 486.5 / 386.6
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
     - 80.2 / 48.2
     - 97.2 / 66.4
     - 158.9 / 148.5
     - 178.5 / 124.8
     - 217.0 / 148.7
     - 319.9 / 215.9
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
     - 146.6 / 87.4
     - 190.5 / 143.3
     - 363.3 / 367.9
     - 243.3 / 125.1
     - 298.9 / 176.0
     - 484.3 / 381.8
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
     - 82.3 / 50.7
     - 99.5 / 70.0
     - 162.2 / 152.9
     - 188.6 / 126.6
     - 225.5 / 150.3
     - 325.5 / 217.7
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
     - 153.9 / 87.1
     - 197.6 / 143.3
     - 370.2 / 367.9
     - 251.0 / 112.9
     - 302.6 / 166.1
     - 484.4 / 378.3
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
     - 14.96
     - 1.59
     - 11.89
     - 1.85
   * - A to Y
     - sg13g2_nand4_1
     - 1.86
     - 4.29
     - 1.52
     - 3.59
   * - B to Y
     - NAND4_2
     - 19.39
     - 1.64
     - 15.39
     - 1.97
   * - B to Y
     - sg13g2_nand4_1
     - 2.01
     - 6.01
     - 1.69
     - 4.90
   * - C to Y
     - NAND4_2
     - 22.22
     - 1.73
     - 17.45
     - 2.01
   * - C to Y
     - sg13g2_nand4_1
     - 2.23
     - 7.51
     - 1.90
     - 6.02
   * - D to Y
     - NAND4_2
     - 25.17
     - 1.88
     - 19.57
     - 2.15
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
