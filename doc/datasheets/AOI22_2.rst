.. AOI22_2: written by amplegate.datasheet from the Liberty and LEF views

AOI22_2
=======

AOI22_2 computes ``Y = !((A1 & A2) | (B1 & B2))``. It is drawn at drive 2 with a finger width Wf of 1.00 um. Its kit counterpart is sg13g2_a22oi_1.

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
   * - AOI22_2
     - 5.76
     - 5.04
     - 29.03
     - 12
   * - sg13g2_a22oi_1
     - —
     - —
     - 10.85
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
     - 8.10
     - 7.77
     - A1
     - 3.10
     - 2.92
   * - A2
     - input
     - 7.87
     - 7.53
     - A2
     - 3.10
     - 2.88
   * - B1
     - input
     - 8.49
     - 8.16
     - B1
     - 3.04
     - 2.85
   * - B2
     - input
     - 8.25
     - 7.92
     - B2
     - 3.02
     - 2.86
   * - Y
     - output
     - —
     - —
     - Y
     - —
     - —

Delay
-----

Each entry gives the delay and then the output transition in ps, for an input slew of 0.1 and 0.5 ns and loads of 1, 4 and 16 times the largest input capacitance of the kit counterpart sg13g2_a22oi_1 at typ_1p20V_25C (3.10 fF). Only the timing groups without a when condition are shown, and the kit's rows are read from its own tables in the same way.

.. list-table:: Delay and output transition at typ_1p20V_25C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 3.10 fF
     - 0.1 ns, 12.41 fF
     - 0.1 ns, 49.66 fF
     - 0.5 ns, 3.10 fF
     - 0.5 ns, 12.41 fF
     - 0.5 ns, 49.66 fF
   * - A1 to Y rise
     - AOI22_2
     - 82.1 / 48.2
     - 104.7 / 74.5
     - 188.3 / 186.1
     - 144.1 / 100.8
     - 183.4 / 129.1
     - 297.8 / 229.1
   * - A1 to Y rise
     - sg13g2_a22oi_1
     - 95.7 / 58.3
     - 152.7 / 130.7
     - 372.3 / 426.8
     - 151.7 / 107.4
     - 237.0 / 181.6
     - 509.7 / 464.8
   * - A1 to Y fall
     - AOI22_2
     - 70.5 / 51.6
     - 86.6 / 66.6
     - 144.0 / 134.7
     - 146.8 / 123.7
     - 180.9 / 144.0
     - 278.0 / 205.6
   * - A1 to Y fall
     - sg13g2_a22oi_1
     - 87.0 / 58.4
     - 131.2 / 105.7
     - 291.8 / 301.1
     - 164.1 / 119.3
     - 239.2 / 178.1
     - 470.6 / 378.6
   * - A2 to Y rise
     - AOI22_2
     - 91.4 / 54.4
     - 113.7 / 81.5
     - 197.1 / 194.1
     - 162.7 / 105.3
     - 199.0 / 134.1
     - 309.3 / 235.1
   * - A2 to Y rise
     - sg13g2_a22oi_1
     - 104.9 / 64.7
     - 161.0 / 137.4
     - 378.6 / 434.3
     - 170.7 / 113.7
     - 252.0 / 187.7
     - 518.3 / 470.8
   * - A2 to Y fall
     - AOI22_2
     - 74.8 / 46.8
     - 90.4 / 63.6
     - 147.8 / 134.1
     - 150.5 / 104.6
     - 181.2 / 122.7
     - 269.8 / 185.0
   * - A2 to Y fall
     - sg13g2_a22oi_1
     - 89.1 / 53.1
     - 131.8 / 101.8
     - 290.5 / 300.3
     - 166.2 / 104.2
     - 234.1 / 157.9
     - 447.9 / 353.5
   * - B1 to Y rise
     - AOI22_2
     - 74.5 / 52.3
     - 96.7 / 77.0
     - 179.8 / 186.6
     - 142.1 / 116.1
     - 186.1 / 150.3
     - 310.3 / 249.4
   * - B1 to Y rise
     - sg13g2_a22oi_1
     - 101.5 / 77.6
     - 158.9 / 149.0
     - 378.9 / 444.3
     - 179.2 / 140.2
     - 268.2 / 218.7
     - 551.0 / 501.7
   * - B1 to Y fall
     - AOI22_2
     - 57.7 / 47.4
     - 75.9 / 61.1
     - 133.8 / 127.1
     - 111.7 / 120.9
     - 153.1 / 141.0
     - 261.2 / 202.2
   * - B1 to Y fall
     - sg13g2_a22oi_1
     - 75.7 / 53.1
     - 119.5 / 100.4
     - 279.7 / 296.2
     - 133.8 / 110.9
     - 208.8 / 161.2
     - 434.1 / 351.3
   * - B2 to Y rise
     - AOI22_2
     - 83.3 / 57.4
     - 105.4 / 83.1
     - 188.1 / 194.3
     - 162.7 / 122.2
     - 203.3 / 155.4
     - 321.6 / 254.3
   * - B2 to Y rise
     - sg13g2_a22oi_1
     - 90.7 / 71.0
     - 149.2 / 141.3
     - 370.1 / 434.4
     - 157.1 / 131.5
     - 250.4 / 210.8
     - 540.1 / 493.1
   * - B2 to Y fall
     - AOI22_2
     - 62.9 / 40.6
     - 79.4 / 56.9
     - 137.0 / 126.5
     - 118.8 / 101.7
     - 155.9 / 119.2
     - 253.1 / 180.6
   * - B2 to Y fall
     - sg13g2_a22oi_1
     - 70.9 / 60.3
     - 117.3 / 105.5
     - 280.6 / 296.9
     - 127.3 / 128.1
     - 210.6 / 183.3
     - 455.6 / 377.4

.. list-table:: Delay and output transition at slow_1p08V_125C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 3.10 fF
     - 0.1 ns, 12.41 fF
     - 0.1 ns, 49.66 fF
     - 0.5 ns, 3.10 fF
     - 0.5 ns, 12.41 fF
     - 0.5 ns, 49.66 fF
   * - A1 to Y rise
     - AOI22_2
     - 114.9 / 68.2
     - 149.2 / 111.3
     - 280.1 / 286.7
     - 210.6 / 119.6
     - 261.3 / 159.3
     - 414.0 / 311.9
   * - A1 to Y rise
     - sg13g2_a22oi_1
     - 136.2 / 83.9
     - 223.0 / 198.6
     - 564.2 / 661.1
     - 230.5 / 131.8
     - 343.2 / 242.5
     - 727.0 / 682.3
   * - A1 to Y fall
     - AOI22_2
     - 94.2 / 70.7
     - 118.9 / 98.7
     - 211.9 / 216.6
     - 199.9 / 152.3
     - 243.7 / 177.7
     - 367.0 / 267.1
   * - A1 to Y fall
     - sg13g2_a22oi_1
     - 121.2 / 83.1
     - 189.0 / 163.1
     - 448.0 / 492.3
     - 229.8 / 152.5
     - 331.3 / 237.3
     - 655.2 / 549.7
   * - A2 to Y rise
     - AOI22_2
     - 128.1 / 78.2
     - 162.5 / 122.2
     - 293.4 / 298.7
     - 233.3 / 126.0
     - 280.7 / 166.1
     - 429.5 / 321.7
   * - A2 to Y rise
     - sg13g2_a22oi_1
     - 148.5 / 93.1
     - 234.4 / 208.4
     - 574.1 / 671.3
     - 252.6 / 139.7
     - 361.5 / 251.0
     - 738.6 / 691.6
   * - A2 to Y fall
     - AOI22_2
     - 103.8 / 67.8
     - 128.3 / 97.6
     - 221.2 / 216.4
     - 212.4 / 125.9
     - 251.5 / 151.7
     - 367.8 / 250.3
   * - A2 to Y fall
     - sg13g2_a22oi_1
     - 127.0 / 78.7
     - 194.0 / 160.4
     - 452.2 / 492.3
     - 239.3 / 131.5
     - 332.6 / 214.2
     - 641.1 / 531.1
   * - B1 to Y rise
     - AOI22_2
     - 99.8 / 69.9
     - 133.5 / 112.3
     - 263.5 / 287.2
     - 197.6 / 143.6
     - 254.1 / 185.3
     - 412.9 / 326.6
   * - B1 to Y rise
     - sg13g2_a22oi_1
     - 139.2 / 107.4
     - 226.4 / 222.1
     - 568.5 / 685.1
     - 249.2 / 176.0
     - 366.7 / 287.1
     - 758.2 / 718.0
   * - B1 to Y fall
     - AOI22_2
     - 77.2 / 61.3
     - 102.3 / 87.4
     - 194.6 / 203.6
     - 155.9 / 150.4
     - 209.3 / 174.9
     - 345.3 / 260.6
   * - B1 to Y fall
     - sg13g2_a22oi_1
     - 108.0 / 76.9
     - 175.4 / 156.8
     - 433.6 / 485.3
     - 198.7 / 139.3
     - 299.7 / 217.5
     - 620.2 / 526.2
   * - B2 to Y rise
     - AOI22_2
     - 112.7 / 79.0
     - 146.3 / 122.7
     - 276.2 / 298.7
     - 222.8 / 149.5
     - 274.7 / 190.3
     - 427.8 / 334.7
   * - B2 to Y rise
     - sg13g2_a22oi_1
     - 125.2 / 98.1
     - 213.1 / 211.5
     - 555.7 / 671.5
     - 222.7 / 167.7
     - 345.2 / 277.8
     - 743.8 / 705.4
   * - B2 to Y fall
     - AOI22_2
     - 86.6 / 56.1
     - 111.1 / 85.3
     - 203.2 / 203.6
     - 173.6 / 121.6
     - 220.2 / 146.7
     - 345.7 / 242.1
   * - B2 to Y fall
     - sg13g2_a22oi_1
     - 99.1 / 84.0
     - 168.4 / 161.0
     - 428.7 / 485.2
     - 183.1 / 165.4
     - 294.1 / 244.2
     - 633.1 / 546.0

Energy and leakage
------------------

Energy is the internal energy of one output transition at a 0.1 ns input slew and 12.41 fF, from the rise_power and fall_power tables. It leaves out the energy that charges the load, so it can be negative on an edge where the input's gate charge flows back into VDD. Because the two libraries split the energy between the edges differently, compare the sum of the rise and fall figures with the kit's.

.. list-table:: Energy per output transition (fJ)
   :header-rows: 1

   * - Arc
     - Cell
     - typ_1p20V_25C rise (fJ)
     - typ_1p20V_25C fall (fJ)
     - slow_1p08V_125C rise (fJ)
     - slow_1p08V_125C fall (fJ)
   * - A1 to Y
     - AOI22_2
     - 22.85
     - 2.32
     - 18.03
     - 2.46
   * - A1 to Y
     - sg13g2_a22oi_1
     - 4.59
     - 4.49
     - 3.68
     - 3.85
   * - A2 to Y
     - AOI22_2
     - 26.92
     - 2.37
     - 21.11
     - 2.56
   * - A2 to Y
     - sg13g2_a22oi_1
     - 4.73
     - 6.08
     - 3.81
     - 5.02
   * - B1 to Y
     - AOI22_2
     - 18.08
     - 0.51
     - 14.43
     - 0.79
   * - B1 to Y
     - sg13g2_a22oi_1
     - 2.87
     - 5.89
     - 2.48
     - 4.63
   * - B2 to Y
     - AOI22_2
     - 21.90
     - 0.62
     - 17.35
     - 0.94
   * - B2 to Y
     - sg13g2_a22oi_1
     - 2.69
     - 4.30
     - 2.30
     - 3.43

Leakage is the cell_leakage_power of each Liberty file.

.. list-table:: Leakage (pW)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - AOI22_2
     - 345
     - 1515
   * - sg13g2_a22oi_1
     - 139
     - 563

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from AOI22_2.lef, which ``make library`` writes. The kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
