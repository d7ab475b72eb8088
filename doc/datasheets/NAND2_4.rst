.. NAND2_4: written by amplegate.datasheet from the Liberty and LEF views

NAND2_4
=======

NAND2_4 computes ``Y = !(A & B)``. It is drawn at drive 4 with a finger width Wf of 1.00 um. Its kit counterpart is sg13g2_nand2_2.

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
   * - NAND2_4
     - 3.84
     - 5.04
     - 19.35
     - 8
   * - sg13g2_nand2_2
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
     - 13.07
     - 12.59
     - A
     - 5.59
     - 5.27
   * - B
     - input
     - 11.68
     - 11.19
     - B
     - 5.71
     - 5.34
   * - Y
     - output
     - —
     - —
     - Y
     - —
     - —

Delay
-----

Each entry gives the delay and then the output transition in ps, for an input slew of 0.1 and 0.5 ns and loads of 1, 4 and 16 times the largest input capacitance of the kit counterpart sg13g2_nand2_2 at typ_1p20V_25C (5.71 fF). Only the timing groups without a when condition are shown, and the kit's rows are read from its own tables in the same way.

.. list-table:: Delay and output transition at typ_1p20V_25C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 5.71 fF
     - 0.1 ns, 22.85 fF
     - 0.1 ns, 91.41 fF
     - 0.5 ns, 5.71 fF
     - 0.5 ns, 22.85 fF
     - 0.5 ns, 91.41 fF
   * - A to Y rise
     - NAND2_4
     - 45.7 / 32.8
     - 65.0 / 45.9
     - 117.9 / 104.8
     - 83.9 / 88.3
     - 130.6 / 117.9
     - 245.7 / 188.9
   * - A to Y rise
     - sg13g2_nand2_2
     - 48.8 / 37.9
     - 83.0 / 69.1
     - 194.7 / 196.9
     - 84.6 / 88.3
     - 156.4 / 137.8
     - 358.5 / 288.9
   * - A to Y fall
     - NAND2_4
     - 53.1 / 34.8
     - 75.6 / 52.2
     - 146.2 / 134.7
     - 103.7 / 89.2
     - 153.5 / 121.8
     - 280.4 / 204.4
   * - A to Y fall
     - sg13g2_nand2_2
     - 61.8 / 44.3
     - 107.5 / 89.4
     - 267.6 / 275.0
     - 111.5 / 92.7
     - 193.7 / 154.2
     - 439.5 / 356.3
   * - B to Y rise
     - NAND2_4
     - 51.7 / 34.2
     - 69.1 / 47.6
     - 120.7 / 107.8
     - 101.0 / 90.7
     - 143.1 / 119.9
     - 252.1 / 190.3
   * - B to Y rise
     - sg13g2_nand2_2
     - 58.1 / 40.7
     - 90.2 / 72.2
     - 198.7 / 201.0
     - 106.5 / 92.5
     - 172.9 / 141.3
     - 365.1 / 291.9
   * - B to Y fall
     - NAND2_4
     - 57.6 / 28.1
     - 78.0 / 48.0
     - 148.1 / 134.1
     - 108.9 / 77.4
     - 154.1 / 104.2
     - 269.5 / 184.7
   * - B to Y fall
     - sg13g2_nand2_2
     - 69.6 / 38.1
     - 112.1 / 84.6
     - 267.5 / 273.9
     - 119.8 / 83.8
     - 194.1 / 137.5
     - 419.7 / 329.8

.. list-table:: Delay and output transition at slow_1p08V_125C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 5.71 fF
     - 0.1 ns, 22.85 fF
     - 0.1 ns, 91.41 fF
     - 0.5 ns, 5.71 fF
     - 0.5 ns, 22.85 fF
     - 0.5 ns, 91.41 fF
   * - A to Y rise
     - NAND2_4
     - 62.0 / 37.8
     - 85.6 / 58.3
     - 162.8 / 158.3
     - 125.1 / 108.5
     - 184.8 / 142.2
     - 324.1 / 226.5
   * - A to Y rise
     - sg13g2_nand2_2
     - 67.5 / 48.0
     - 113.1 / 95.7
     - 273.8 / 298.0
     - 128.1 / 113.4
     - 219.2 / 172.9
     - 476.5 / 375.8
   * - A to Y fall
     - NAND2_4
     - 71.7 / 43.1
     - 102.3 / 74.2
     - 215.2 / 216.8
     - 143.8 / 112.7
     - 208.7 / 152.5
     - 369.8 / 266.9
   * - A to Y fall
     - sg13g2_nand2_2
     - 87.0 / 61.6
     - 154.5 / 136.2
     - 406.4 / 446.9
     - 160.1 / 122.6
     - 270.1 / 207.0
     - 608.6 / 510.4
   * - B to Y rise
     - NAND2_4
     - 68.3 / 39.5
     - 90.2 / 61.6
     - 167.0 / 163.0
     - 145.6 / 110.6
     - 199.1 / 143.8
     - 331.0 / 228.8
   * - B to Y rise
     - sg13g2_nand2_2
     - 78.4 / 51.2
     - 121.8 / 100.0
     - 279.7 / 304.0
     - 156.4 / 116.9
     - 239.6 / 176.7
     - 484.6 / 380.4
   * - B to Y fall
     - NAND2_4
     - 79.3 / 37.2
     - 109.0 / 71.7
     - 221.4 / 216.7
     - 159.3 / 91.9
     - 216.8 / 128.4
     - 367.1 / 251.1
   * - B to Y fall
     - sg13g2_nand2_2
     - 99.6 / 54.9
     - 164.5 / 131.9
     - 412.7 / 446.9
     - 181.0 / 104.0
     - 280.4 / 184.7
     - 597.6 / 489.5

Energy and leakage
------------------

Energy is the internal energy of one output transition at a 0.1 ns input slew and 22.85 fF, from the rise_power and fall_power tables. It leaves out the energy that charges the load, so it can be negative on an edge where the input's gate charge flows back into VDD. Because the two libraries split the energy between the edges differently, compare the sum of the rise and fall figures with the kit's.

.. list-table:: Energy per output transition (fJ)
   :header-rows: 1

   * - Arc
     - Cell
     - typ_1p20V_25C rise (fJ)
     - typ_1p20V_25C fall (fJ)
     - slow_1p08V_125C rise (fJ)
     - slow_1p08V_125C fall (fJ)
   * - A to Y
     - NAND2_4
     - 17.47
     - -1.38
     - 13.94
     - -0.57
   * - A to Y
     - sg13g2_nand2_2
     - 3.13
     - 4.55
     - 2.50
     - 3.74
   * - B to Y
     - NAND2_4
     - 23.80
     - -0.96
     - 18.87
     - -0.16
   * - B to Y
     - sg13g2_nand2_2
     - 3.72
     - 7.71
     - 3.13
     - 6.19

Leakage is the cell_leakage_power of each Liberty file.

.. list-table:: Leakage (pW)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - NAND2_4
     - 302
     - 1279
   * - sg13g2_nand2_2
     - 161
     - 627

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from NAND2_4.lef, which ``make library`` writes. The kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
