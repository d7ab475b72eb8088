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
     - 8.36
     - 8.02
     - A1
     - 3.10
     - 2.92
   * - A2
     - input
     - 8.07
     - 7.72
     - A2
     - 3.10
     - 2.88
   * - B1
     - input
     - 8.52
     - 8.20
     - B1
     - 3.04
     - 2.85
   * - B2
     - input
     - 8.31
     - 7.98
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
     - 89.3 / 46.1
     - 111.1 / 73.4
     - 194.0 / 186.0
     - 155.8 / 94.1
     - 193.2 / 123.9
     - 305.1 / 226.2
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
     - 72.7 / 50.9
     - 88.6 / 66.2
     - 146.0 / 134.9
     - 151.5 / 122.0
     - 184.9 / 142.8
     - 280.9 / 204.8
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
     - 97.3 / 52.0
     - 118.9 / 80.1
     - 201.6 / 193.2
     - 171.2 / 99.3
     - 206.3 / 129.2
     - 314.8 / 231.9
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
     - 76.3 / 46.1
     - 91.9 / 63.0
     - 149.3 / 134.0
     - 154.2 / 102.2
     - 184.3 / 120.9
     - 272.0 / 184.1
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
     - 74.3 / 52.5
     - 96.5 / 77.5
     - 179.7 / 187.4
     - 141.6 / 116.4
     - 185.7 / 150.7
     - 310.0 / 250.0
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
     - 57.3 / 46.1
     - 75.6 / 59.7
     - 133.5 / 125.9
     - 111.2 / 119.0
     - 152.6 / 139.5
     - 260.8 / 201.0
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
     - 81.5 / 56.5
     - 103.5 / 82.4
     - 186.3 / 193.5
     - 158.9 / 120.7
     - 200.0 / 154.3
     - 319.3 / 253.8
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
     - 61.6 / 38.8
     - 78.4 / 55.1
     - 136.1 / 124.9
     - 116.6 / 98.3
     - 154.0 / 116.7
     - 251.8 / 178.9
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
     - 124.7 / 67.1
     - 158.0 / 110.8
     - 287.5 / 286.6
     - 228.3 / 110.7
     - 275.7 / 152.2
     - 424.2 / 309.0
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
     - 97.4 / 70.2
     - 122.1 / 98.7
     - 215.4 / 217.0
     - 206.2 / 149.9
     - 249.0 / 175.7
     - 370.9 / 266.3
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
     - 136.3 / 76.4
     - 169.7 / 120.7
     - 299.3 / 297.4
     - 246.8 / 117.8
     - 291.8 / 159.4
     - 437.4 / 318.1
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
     - 106.0 / 67.3
     - 130.6 / 97.2
     - 223.7 / 216.4
     - 217.0 / 123.2
     - 255.4 / 149.7
     - 370.8 / 249.4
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
     - 99.5 / 70.6
     - 133.2 / 113.3
     - 263.3 / 288.4
     - 196.9 / 144.2
     - 253.5 / 186.0
     - 412.5 / 327.6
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
     - 76.7 / 59.3
     - 101.8 / 85.5
     - 194.1 / 201.7
     - 155.1 / 148.0
     - 208.6 / 172.9
     - 344.8 / 258.9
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
     - 110.0 / 77.7
     - 143.5 / 121.4
     - 273.4 / 297.4
     - 217.9 / 148.2
     - 270.5 / 189.5
     - 424.6 / 333.8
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
     - 85.0 / 53.5
     - 109.6 / 82.6
     - 201.7 / 201.0
     - 170.4 / 117.8
     - 217.5 / 143.7
     - 343.9 / 239.7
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
     - 26.23
     - 3.85
     - 20.78
     - 3.88
   * - A1 to Y
     - sg13g2_a22oi_1
     - 4.59
     - 4.49
     - 3.68
     - 3.85
   * - A2 to Y
     - AOI22_2
     - 30.63
     - 4.11
     - 24.26
     - 4.10
   * - A2 to Y
     - sg13g2_a22oi_1
     - 4.73
     - 6.08
     - 3.81
     - 5.02
   * - B1 to Y
     - AOI22_2
     - 20.13
     - -0.60
     - 16.18
     - -0.11
   * - B1 to Y
     - sg13g2_a22oi_1
     - 2.87
     - 5.89
     - 2.48
     - 4.63
   * - B2 to Y
     - AOI22_2
     - 24.04
     - -0.50
     - 19.28
     - 0.03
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
