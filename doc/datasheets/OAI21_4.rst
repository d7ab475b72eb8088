.. OAI21_4: written by amplegate.datasheet from the Liberty and LEF views

OAI21_4
=======

OAI21_4 computes ``Y = !((A1 | A2) & B1)``. It is drawn at drive 4 with a finger width Wf of 1.00 um. Its kit counterpart is sg13g2_o21ai_1.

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
   * - OAI21_4
     - 5.28
     - 5.04
     - 26.61
     - 11
   * - sg13g2_o21ai_1
     - —
     - —
     - 9.07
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
   * - A1
     - input
     - 12.31
     - 11.80
     - A1
     - 3.37
     - 3.13
   * - A2
     - input
     - 12.50
     - 12.02
     - A2
     - 3.34
     - 3.14
   * - B1
     - input
     - 12.22
     - 11.72
     - B1
     - 3.21
     - 3.03
   * - Y
     - output
     - —
     - —
     - Y
     - —
     - —

Delay
-----

Each entry gives the delay and then the output transition in ps, for an input slew of 0.1 and 0.5 ns and loads of 1, 4 and 16 times the largest input capacitance of the kit counterpart sg13g2_o21ai_1 at typ_1p20V_25C (3.37 fF). Only the timing groups without a when condition are shown, and the kit's rows are read from its own tables in the same way.

.. list-table:: Delay and output transition at typ_1p20V_25C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 3.37 fF
     - 0.1 ns, 13.49 fF
     - 0.1 ns, 53.94 fF
     - 0.5 ns, 3.37 fF
     - 0.5 ns, 13.49 fF
     - 0.5 ns, 53.94 fF
   * - A1 to Y rise
     - OAI21_4
     - 65.9 / 37.4
     - 82.8 / 56.0
     - 143.6 / 134.7
     - 110.2 / 87.8
     - 144.2 / 110.8
     - 238.1 / 186.6
   * - A1 to Y rise
     - sg13g2_o21ai_1
     - 113.2 / 76.2
     - 186.0 / 170.2
     - 467.6 / 552.6
     - 183.7 / 125.8
     - 283.3 / 219.7
     - 608.9 / 583.2
   * - A1 to Y fall
     - OAI21_4
     - 60.1 / 36.9
     - 73.3 / 47.5
     - 116.3 / 95.5
     - 120.6 / 94.5
     - 150.2 / 115.1
     - 231.9 / 169.7
   * - A1 to Y fall
     - sg13g2_o21ai_1
     - 84.9 / 48.2
     - 131.9 / 102.3
     - 305.2 / 322.6
     - 143.7 / 96.9
     - 220.1 / 156.9
     - 450.9 / 373.1
   * - A2 to Y rise
     - OAI21_4
     - 59.7 / 44.5
     - 78.0 / 60.6
     - 139.4 / 135.6
     - 108.3 / 102.7
     - 146.9 / 130.6
     - 251.3 / 209.0
   * - A2 to Y rise
     - sg13g2_o21ai_1
     - 106.2 / 81.4
     - 180.6 / 173.0
     - 464.1 / 552.6
     - 188.4 / 140.0
     - 299.4 / 239.3
     - 643.8 / 599.7
   * - A2 to Y fall
     - OAI21_4
     - 52.4 / 34.3
     - 67.1 / 44.3
     - 110.8 / 90.7
     - 99.9 / 90.6
     - 133.3 / 111.6
     - 220.6 / 166.6
   * - A2 to Y fall
     - sg13g2_o21ai_1
     - 74.4 / 40.7
     - 122.7 / 94.0
     - 296.8 / 312.0
     - 118.3 / 87.9
     - 201.3 / 148.4
     - 440.7 / 363.8
   * - B1 to Y rise
     - OAI21_4
     - 56.0 / 41.2
     - 66.6 / 48.9
     - 98.3 / 83.5
     - 111.8 / 111.0
     - 137.3 / 126.4
     - 208.2 / 169.2
   * - B1 to Y rise
     - sg13g2_o21ai_1
     - 60.9 / 44.4
     - 105.3 / 87.8
     - 252.6 / 271.2
     - 113.9 / 97.6
     - 202.4 / 160.9
     - 437.9 / 352.9
   * - B1 to Y fall
     - OAI21_4
     - 67.2 / 30.4
     - 79.2 / 42.6
     - 121.7 / 93.8
     - 130.7 / 79.5
     - 156.7 / 95.7
     - 229.5 / 147.3
   * - B1 to Y fall
     - sg13g2_o21ai_1
     - 63.9 / 47.0
     - 115.7 / 98.7
     - 293.4 / 312.7
     - 108.2 / 97.9
     - 200.9 / 167.6
     - 461.7 / 390.6

.. list-table:: Delay and output transition at slow_1p08V_125C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 3.37 fF
     - 0.1 ns, 13.49 fF
     - 0.1 ns, 53.94 fF
     - 0.5 ns, 3.37 fF
     - 0.5 ns, 13.49 fF
     - 0.5 ns, 53.94 fF
   * - A1 to Y rise
     - OAI21_4
     - 92.1 / 50.9
     - 116.7 / 81.3
     - 210.4 / 206.9
     - 167.0 / 104.1
     - 210.2 / 135.7
     - 332.9 / 246.1
   * - A1 to Y rise
     - sg13g2_o21ai_1
     - 157.6 / 108.5
     - 267.6 / 254.3
     - 699.5 / 840.2
     - 257.2 / 156.9
     - 392.1 / 296.6
     - 858.0 / 855.4
   * - A1 to Y fall
     - OAI21_4
     - 79.8 / 47.0
     - 98.3 / 66.0
     - 166.0 / 150.3
     - 166.3 / 117.3
     - 204.7 / 142.4
     - 308.5 / 214.3
   * - A1 to Y fall
     - sg13g2_o21ai_1
     - 122.8 / 71.7
     - 196.7 / 163.0
     - 481.2 / 534.1
     - 215.1 / 122.4
     - 320.1 / 215.7
     - 657.0 / 570.2
   * - A2 to Y rise
     - OAI21_4
     - 80.9 / 56.3
     - 106.1 / 83.5
     - 200.2 / 207.1
     - 154.3 / 129.6
     - 204.8 / 163.3
     - 338.3 / 266.4
   * - A2 to Y rise
     - sg13g2_o21ai_1
     - 144.5 / 112.4
     - 255.7 / 256.4
     - 689.0 / 840.2
     - 252.3 / 177.6
     - 398.9 / 317.0
     - 879.2 / 863.9
   * - A2 to Y fall
     - OAI21_4
     - 70.7 / 42.5
     - 89.7 / 60.1
     - 157.3 / 142.5
     - 141.0 / 113.3
     - 184.3 / 139.0
     - 295.0 / 210.4
   * - A2 to Y fall
     - sg13g2_o21ai_1
     - 108.2 / 60.3
     - 183.2 / 150.3
     - 467.9 / 518.6
     - 183.9 / 111.4
     - 296.1 / 204.1
     - 642.2 / 555.8
   * - B1 to Y rise
     - OAI21_4
     - 73.1 / 47.1
     - 86.2 / 61.0
     - 132.5 / 121.2
     - 158.8 / 133.3
     - 191.3 / 150.7
     - 278.1 / 201.3
   * - B1 to Y rise
     - sg13g2_o21ai_1
     - 81.7 / 56.9
     - 141.5 / 123.6
     - 357.3 / 408.9
     - 158.9 / 124.7
     - 269.9 / 202.3
     - 572.1 / 470.2
   * - B1 to Y fall
     - OAI21_4
     - 92.1 / 42.1
     - 110.2 / 63.3
     - 177.9 / 149.7
     - 188.1 / 92.8
     - 220.9 / 115.7
     - 315.0 / 191.6
   * - B1 to Y fall
     - sg13g2_o21ai_1
     - 91.3 / 67.1
     - 168.7 / 154.1
     - 455.7 / 518.6
     - 160.2 / 130.8
     - 285.2 / 228.5
     - 652.1 / 576.0

Energy and leakage
------------------

Energy is the internal energy of one output transition at a 0.1 ns input slew and 13.49 fF, from the rise_power and fall_power tables. It leaves out the energy that charges the load, so it can be negative on an edge where the input's gate charge flows back into VDD. Because the two libraries split the energy between the edges differently, compare the sum of the rise and fall figures with the kit's.

.. list-table:: Energy per output transition (fJ)
   :header-rows: 1

   * - Arc
     - Cell
     - typ_1p20V_25C rise (fJ)
     - typ_1p20V_25C fall (fJ)
     - slow_1p08V_125C rise (fJ)
     - slow_1p08V_125C fall (fJ)
   * - A1 to Y
     - OAI21_4
     - 25.98
     - 0.76
     - 20.63
     - 1.35
   * - A1 to Y
     - sg13g2_o21ai_1
     - 4.98
     - 4.60
     - 4.02
     - 3.73
   * - A2 to Y
     - OAI21_4
     - 19.68
     - -0.50
     - 15.75
     - 0.13
   * - A2 to Y
     - sg13g2_o21ai_1
     - 2.60
     - 4.46
     - 2.24
     - 3.55
   * - B1 to Y
     - OAI21_4
     - 35.10
     - 1.07
     - 27.79
     - 1.68
   * - B1 to Y
     - sg13g2_o21ai_1
     - 1.81
     - 2.43
     - 1.48
     - 2.01

Leakage is the cell_leakage_power of each Liberty file.

.. list-table:: Leakage (pW)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - OAI21_4
     - 393
     - 1776
   * - sg13g2_o21ai_1
     - 127
     - 493

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from OAI21_4.lef, which ``make library`` writes. The kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
