.. NOR3_2: written by amplegate.datasheet from the Liberty and LEF views

NOR3_2
======

NOR3_2 computes ``Y = !(A | B | C)``. It is drawn at drive 2 with a finger width Wf of 1.00 um. Its kit counterpart is sg13g2_nor3_2.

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
   * - NOR3_2
     - 4.32
     - 5.04
     - 21.77
     - 9
   * - sg13g2_nor3_2
     - —
     - —
     - 16.33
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
     - 7.91
     - 7.57
     - A
     - 5.76
     - 5.36
   * - B
     - input
     - 8.46
     - 8.13
     - B
     - 5.75
     - 5.37
   * - C
     - input
     - 8.10
     - 7.79
     - C
     - 5.57
     - 5.26
   * - Y
     - output
     - —
     - —
     - Y
     - —
     - —

Delay
-----

Each entry gives the delay and then the output transition in ps, for an input slew of 0.1 and 0.5 ns and loads of 1, 4 and 16 times the largest input capacitance of the kit counterpart sg13g2_nor3_2 at typ_1p20V_25C (5.76 fF). Only the timing groups without a when condition are shown, and the kit's rows are read from its own tables in the same way.

.. list-table:: Delay and output transition at typ_1p20V_25C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 5.76 fF
     - 0.1 ns, 23.04 fF
     - 0.1 ns, 92.16 fF
     - 0.5 ns, 5.76 fF
     - 0.5 ns, 23.04 fF
     - 0.5 ns, 92.16 fF
   * - A to Y rise
     - NOR3_2
     - 96.8 / 67.7
     - 156.7 / 145.3
     - 389.4 / 462.7
     - 149.3 / 112.8
     - 230.3 / 185.3
     - 479.9 / 479.3
   * - A to Y rise
     - sg13g2_nor3_2
     - 117.1 / 76.7
     - 195.3 / 179.8
     - 503.0 / 596.6
     - 166.7 / 114.2
     - 264.3 / 215.7
     - 608.1 / 617.4
   * - A to Y fall
     - NOR3_2
     - 56.9 / 33.9
     - 76.1 / 47.8
     - 134.1 / 115.4
     - 125.0 / 96.6
     - 173.7 / 125.0
     - 284.4 / 188.5
   * - A to Y fall
     - sg13g2_nor3_2
     - 64.9 / 40.2
     - 92.3 / 64.8
     - 183.4 / 161.2
     - 132.4 / 97.6
     - 188.6 / 135.8
     - 354.4 / 256.0
   * - B to Y rise
     - NOR3_2
     - 97.0 / 69.2
     - 156.9 / 145.5
     - 389.4 / 462.7
     - 160.7 / 126.6
     - 250.3 / 198.6
     - 504.5 / 483.2
   * - B to Y rise
     - sg13g2_nor3_2
     - 111.7 / 80.0
     - 190.8 / 181.9
     - 499.8 / 596.4
     - 164.0 / 130.8
     - 272.2 / 231.1
     - 634.4 / 625.6
   * - B to Y fall
     - NOR3_2
     - 55.1 / 32.4
     - 74.9 / 46.0
     - 132.6 / 112.9
     - 115.4 / 94.0
     - 167.0 / 123.2
     - 280.8 / 186.9
   * - B to Y fall
     - sg13g2_nor3_2
     - 61.3 / 37.0
     - 89.2 / 61.7
     - 180.9 / 158.1
     - 118.9 / 91.8
     - 177.9 / 131.1
     - 349.5 / 253.0
   * - C to Y rise
     - NOR3_2
     - 83.8 / 71.9
     - 143.0 / 146.0
     - 374.7 / 462.7
     - 155.5 / 134.5
     - 250.6 / 213.0
     - 505.9 / 489.8
   * - C to Y rise
     - sg13g2_nor3_2
     - 92.4 / 84.7
     - 173.1 / 184.7
     - 484.6 / 596.5
     - 150.8 / 136.0
     - 266.7 / 242.6
     - 643.3 / 639.9
   * - C to Y fall
     - NOR3_2
     - 49.1 / 31.0
     - 70.9 / 44.0
     - 128.9 / 109.7
     - 97.3 / 91.5
     - 154.9 / 121.5
     - 274.2 / 185.4
   * - C to Y fall
     - sg13g2_nor3_2
     - 52.1 / 33.2
     - 81.9 / 57.9
     - 176.7 / 154.1
     - 94.6 / 85.3
     - 159.9 / 125.9
     - 342.0 / 249.8

.. list-table:: Delay and output transition at slow_1p08V_125C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 5.76 fF
     - 0.1 ns, 23.04 fF
     - 0.1 ns, 92.16 fF
     - 0.5 ns, 5.76 fF
     - 0.5 ns, 23.04 fF
     - 0.5 ns, 92.16 fF
   * - A to Y rise
     - NOR3_2
     - 140.8 / 100.8
     - 234.4 / 222.8
     - 599.0 / 713.2
     - 222.8 / 142.4
     - 334.6 / 251.9
     - 707.7 / 719.6
   * - A to Y rise
     - sg13g2_nor3_2
     - 170.2 / 113.6
     - 291.7 / 275.0
     - 773.2 / 922.6
     - 254.5 / 147.9
     - 392.6 / 304.0
     - 901.2 / 932.2
   * - A to Y fall
     - NOR3_2
     - 73.6 / 40.9
     - 99.9 / 66.7
     - 193.7 / 186.5
     - 172.5 / 115.2
     - 233.1 / 148.8
     - 369.2 / 238.7
   * - A to Y fall
     - sg13g2_nor3_2
     - 86.9 / 53.1
     - 125.9 / 92.7
     - 264.5 / 255.7
     - 186.5 / 119.2
     - 259.3 / 171.6
     - 478.6 / 344.7
   * - B to Y rise
     - NOR3_2
     - 139.0 / 101.2
     - 232.1 / 222.8
     - 596.2 / 713.2
     - 230.2 / 158.2
     - 348.9 / 262.1
     - 723.4 / 720.8
   * - B to Y rise
     - sg13g2_nor3_2
     - 161.7 / 115.7
     - 283.5 / 276.5
     - 765.3 / 922.7
     - 245.5 / 166.4
     - 393.3 / 318.6
     - 917.0 / 936.0
   * - B to Y fall
     - NOR3_2
     - 72.0 / 38.4
     - 98.3 / 63.6
     - 191.1 / 182.6
     - 162.1 / 112.6
     - 226.0 / 146.8
     - 365.2 / 236.2
   * - B to Y fall
     - sg13g2_nor3_2
     - 82.9 / 48.6
     - 122.0 / 88.1
     - 260.3 / 250.6
     - 170.9 / 114.2
     - 247.0 / 166.8
     - 471.9 / 340.4
   * - C to Y rise
     - NOR3_2
     - 115.8 / 101.8
     - 207.8 / 222.8
     - 571.2 / 713.2
     - 212.8 / 173.6
     - 336.3 / 276.9
     - 708.4 / 723.7
   * - C to Y rise
     - sg13g2_nor3_2
     - 131.4 / 119.9
     - 254.7 / 278.6
     - 739.0 / 922.4
     - 213.4 / 182.6
     - 370.7 / 334.3
     - 908.4 / 942.7
   * - C to Y fall
     - NOR3_2
     - 65.2 / 36.2
     - 92.5 / 59.7
     - 184.9 / 177.3
     - 140.1 / 111.0
     - 211.7 / 145.7
     - 357.0 / 233.6
   * - C to Y fall
     - sg13g2_nor3_2
     - 71.5 / 43.9
     - 112.5 / 82.9
     - 253.6 / 243.9
     - 141.2 / 109.3
     - 224.8 / 161.8
     - 462.6 / 335.0

Energy and leakage
------------------

Energy is the internal energy of one output transition at a 0.1 ns input slew and 23.04 fF, from the rise_power and fall_power tables. It leaves out the energy that charges the load, so it can be negative on an edge where the input's gate charge flows back into VDD. Because the two libraries split the energy between the edges differently, compare the sum of the rise and fall figures with the kit's.

.. list-table:: Energy per output transition (fJ)
   :header-rows: 1

   * - Arc
     - Cell
     - typ_1p20V_25C rise (fJ)
     - typ_1p20V_25C fall (fJ)
     - slow_1p08V_125C rise (fJ)
     - slow_1p08V_125C fall (fJ)
   * - A to Y
     - NOR3_2
     - 20.76
     - 0.60
     - 16.47
     - 0.94
   * - A to Y
     - sg13g2_nor3_2
     - 14.14
     - 4.57
     - 11.01
     - 4.08
   * - B to Y
     - NOR3_2
     - 18.09
     - 0.04
     - 14.52
     - 0.42
   * - B to Y
     - sg13g2_nor3_2
     - 10.35
     - 4.15
     - 8.26
     - 3.62
   * - C to Y
     - NOR3_2
     - 14.30
     - -1.18
     - 11.58
     - -0.72
   * - C to Y
     - sg13g2_nor3_2
     - 6.22
     - 3.24
     - 5.08
     - 2.64

Leakage is the cell_leakage_power of each Liberty file.

.. list-table:: Leakage (pW)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - NOR3_2
     - 232
     - 1185
   * - sg13g2_nor3_2
     - 186
     - 936

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from NOR3_2.lef, which ``make library`` writes. The kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
