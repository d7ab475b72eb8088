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
     - 8.21
     - 7.85
     - A
     - 5.76
     - 5.36
   * - B
     - input
     - 8.54
     - 8.20
     - B
     - 5.75
     - 5.37
   * - C
     - input
     - 8.50
     - 8.18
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
     - 107.3 / 68.2
     - 165.8 / 146.7
     - 396.6 / 463.7
     - 164.6 / 107.3
     - 242.4 / 182.3
     - 488.9 / 478.8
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
     - 58.0 / 33.9
     - 77.0 / 48.0
     - 135.2 / 116.5
     - 127.8 / 97.8
     - 175.9 / 125.9
     - 286.0 / 189.5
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
     - 102.8 / 69.5
     - 161.8 / 147.0
     - 392.8 / 463.7
     - 167.6 / 124.4
     - 255.1 / 197.1
     - 507.2 / 483.2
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
     - 56.0 / 32.2
     - 75.5 / 46.0
     - 133.4 / 113.8
     - 117.8 / 95.1
     - 168.7 / 124.1
     - 282.0 / 187.8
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
     - 86.2 / 73.4
     - 145.2 / 147.7
     - 376.3 / 463.7
     - 159.2 / 137.0
     - 253.4 / 214.6
     - 507.7 / 490.6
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
     - 50.3 / 30.5
     - 71.7 / 43.8
     - 129.5 / 110.1
     - 99.5 / 92.4
     - 156.4 / 121.9
     - 275.1 / 185.6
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
     - 155.8 / 103.6
     - 247.1 / 225.9
     - 608.7 / 715.5
     - 246.1 / 136.9
     - 352.1 / 250.2
     - 720.7 / 720.9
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
     - 74.9 / 41.4
     - 101.1 / 67.9
     - 195.4 / 188.5
     - 176.1 / 116.7
     - 235.8 / 149.9
     - 371.2 / 240.0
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
     - 147.7 / 104.1
     - 239.5 / 225.9
     - 601.5 / 715.5
     - 243.0 / 154.6
     - 357.4 / 261.5
     - 728.9 / 722.4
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
     - 73.1 / 38.8
     - 99.2 / 64.4
     - 192.3 / 184.2
     - 165.0 / 114.2
     - 228.0 / 148.0
     - 366.6 / 237.4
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
     - 119.8 / 105.0
     - 211.7 / 225.9
     - 574.4 / 715.5
     - 218.5 / 176.8
     - 340.5 / 279.5
     - 711.5 / 725.8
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
     - 66.6 / 36.3
     - 93.7 / 60.1
     - 186.0 / 178.2
     - 143.3 / 112.0
     - 213.7 / 146.3
     - 358.3 / 234.0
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
     - 23.07
     - 2.06
     - 18.22
     - 2.23
   * - A to Y
     - sg13g2_nor3_2
     - 14.14
     - 4.57
     - 11.01
     - 4.08
   * - B to Y
     - NOR3_2
     - 19.39
     - 0.83
     - 15.57
     - 1.11
   * - B to Y
     - sg13g2_nor3_2
     - 10.35
     - 4.15
     - 8.26
     - 3.62
   * - C to Y
     - NOR3_2
     - 15.39
     - -1.46
     - 12.54
     - -0.92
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
