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
     - 12.14
     - 11.63
     - A1
     - 3.37
     - 3.13
   * - A2
     - input
     - 12.49
     - 12.00
     - A2
     - 3.34
     - 3.14
   * - B1
     - input
     - 12.21
     - 11.71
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
     - 63.3 / 39.2
     - 80.6 / 57.0
     - 141.9 / 134.9
     - 107.3 / 90.9
     - 141.6 / 113.2
     - 236.2 / 188.0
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
     - 59.9 / 37.5
     - 73.2 / 48.1
     - 116.3 / 95.6
     - 120.6 / 94.7
     - 150.2 / 115.2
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
     - 59.7 / 44.9
     - 78.0 / 61.0
     - 139.4 / 135.6
     - 108.3 / 102.8
     - 146.8 / 130.7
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
     - 52.2 / 35.1
     - 67.0 / 44.8
     - 110.7 / 90.9
     - 99.8 / 90.8
     - 133.2 / 111.7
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
     - 55.8 / 39.6
     - 66.4 / 47.4
     - 98.3 / 81.9
     - 111.7 / 106.0
     - 137.3 / 122.3
     - 208.2 / 166.7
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
     - 67.1 / 30.9
     - 79.2 / 43.1
     - 121.7 / 94.0
     - 130.7 / 79.8
     - 156.7 / 96.0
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
     - 88.8 / 52.3
     - 113.8 / 81.8
     - 208.2 / 206.9
     - 160.9 / 109.3
     - 205.5 / 139.4
     - 329.9 / 247.7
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
     - 79.7 / 47.5
     - 98.2 / 66.3
     - 166.0 / 150.3
     - 166.3 / 117.4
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
     - 80.9 / 56.6
     - 106.1 / 83.6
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
     - 70.6 / 43.0
     - 89.6 / 60.3
     - 157.3 / 142.5
     - 141.0 / 113.4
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
     - 73.1 / 45.8
     - 86.1 / 59.0
     - 132.5 / 118.7
     - 158.8 / 127.7
     - 191.3 / 146.4
     - 278.1 / 198.6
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
     - 92.1 / 42.4
     - 110.2 / 63.5
     - 177.9 / 149.7
     - 188.0 / 92.9
     - 220.9 / 115.8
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
     - 24.95
     - 0.14
     - 19.86
     - 0.80
   * - A1 to Y
     - sg13g2_o21ai_1
     - 4.98
     - 4.60
     - 4.02
     - 3.73
   * - A2 to Y
     - OAI21_4
     - 19.65
     - -0.48
     - 15.74
     - 0.16
   * - A2 to Y
     - sg13g2_o21ai_1
     - 2.60
     - 4.46
     - 2.24
     - 3.55
   * - B1 to Y
     - OAI21_4
     - 31.52
     - 0.40
     - 24.70
     - 1.10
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
