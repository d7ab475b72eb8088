.. AOI21_4: written by amplegate.datasheet from the Liberty and LEF views

AOI21_4
=======

AOI21_4 computes ``Y = !((A1 & A2) | B1)``. It is drawn at drive 4 with a finger width Wf of 1.00 um. Its kit counterpart is sg13g2_a21oi_2.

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
   * - AOI21_4
     - 5.28
     - 5.04
     - 26.61
     - 11
   * - sg13g2_a21oi_2
     - —
     - —
     - 14.52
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
     - 12.19
     - 11.68
     - A1
     - 5.81
     - 5.43
   * - A2
     - input
     - 11.55
     - 11.02
     - A2
     - 6.08
     - 5.64
   * - B1
     - input
     - 12.64
     - 12.16
     - B1
     - 5.64
     - 5.32
   * - Y
     - output
     - —
     - —
     - Y
     - —
     - —

Delay
-----

Each entry gives the delay and then the output transition in ps, for an input slew of 0.1 and 0.5 ns and loads of 1, 4 and 16 times the largest input capacitance of the kit counterpart sg13g2_a21oi_2 at typ_1p20V_25C (6.08 fF). Only the timing groups without a when condition are shown, and the kit's rows are read from its own tables in the same way.

.. list-table:: Delay and output transition at typ_1p20V_25C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 6.08 fF
     - 0.1 ns, 24.32 fF
     - 0.1 ns, 97.29 fF
     - 0.5 ns, 6.08 fF
     - 0.5 ns, 24.32 fF
     - 0.5 ns, 97.29 fF
   * - A1 to Y rise
     - AOI21_4
     - 72.0 / 37.7
     - 100.6 / 72.3
     - 208.3 / 217.7
     - 120.2 / 87.9
     - 173.8 / 126.5
     - 321.5 / 257.4
   * - A1 to Y rise
     - sg13g2_a21oi_2
     - 83.9 / 51.0
     - 141.3 / 122.1
     - 359.1 / 413.3
     - 128.3 / 97.3
     - 217.5 / 172.3
     - 494.8 / 452.7
   * - A1 to Y fall
     - AOI21_4
     - 63.5 / 38.5
     - 85.1 / 58.5
     - 159.9 / 149.1
     - 129.3 / 98.1
     - 175.7 / 130.0
     - 300.7 / 214.9
   * - A1 to Y fall
     - sg13g2_a21oi_2
     - 77.0 / 51.3
     - 121.9 / 98.0
     - 281.7 / 289.0
     - 143.6 / 105.7
     - 221.9 / 166.9
     - 457.9 / 368.4
   * - A2 to Y rise
     - AOI21_4
     - 79.2 / 42.7
     - 107.5 / 78.1
     - 214.9 / 224.6
     - 137.1 / 92.2
     - 186.7 / 130.8
     - 329.9 / 262.7
   * - A2 to Y rise
     - sg13g2_a21oi_2
     - 94.9 / 57.8
     - 151.0 / 129.3
     - 366.4 / 421.2
     - 151.7 / 104.1
     - 235.6 / 178.9
     - 504.4 / 459.5
   * - A2 to Y fall
     - AOI21_4
     - 66.2 / 33.5
     - 87.1 / 55.6
     - 161.7 / 148.9
     - 132.1 / 83.7
     - 174.0 / 111.1
     - 288.5 / 196.1
   * - A2 to Y fall
     - sg13g2_a21oi_2
     - 81.4 / 45.9
     - 124.1 / 93.9
     - 281.1 / 288.4
     - 148.9 / 93.7
     - 219.5 / 147.9
     - 436.8 / 342.6
   * - B1 to Y rise
     - AOI21_4
     - 70.0 / 48.5
     - 99.0 / 81.0
     - 206.9 / 224.6
     - 132.9 / 108.4
     - 189.5 / 152.8
     - 344.6 / 281.0
   * - B1 to Y rise
     - sg13g2_a21oi_2
     - 83.1 / 64.1
     - 141.7 / 133.4
     - 360.7 / 420.9
     - 143.5 / 116.9
     - 238.6 / 198.6
     - 530.2 / 481.9
   * - B1 to Y fall
     - AOI21_4
     - 44.2 / 32.9
     - 61.6 / 41.9
     - 106.7 / 84.4
     - 87.0 / 99.6
     - 131.6 / 118.9
     - 238.6 / 169.9
   * - B1 to Y fall
     - sg13g2_a21oi_2
     - 49.0 / 41.3
     - 81.4 / 65.8
     - 181.3 / 164.9
     - 90.9 / 105.1
     - 160.9 / 142.4
     - 349.4 / 261.8

.. list-table:: Delay and output transition at slow_1p08V_125C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 6.08 fF
     - 0.1 ns, 24.32 fF
     - 0.1 ns, 97.29 fF
     - 0.5 ns, 6.08 fF
     - 0.5 ns, 24.32 fF
     - 0.5 ns, 97.29 fF
   * - A1 to Y rise
     - AOI21_4
     - 99.9 / 52.1
     - 143.1 / 108.1
     - 311.1 / 336.3
     - 181.9 / 102.7
     - 249.6 / 156.5
     - 446.3 / 357.3
   * - A1 to Y rise
     - sg13g2_a21oi_2
     - 119.5 / 71.9
     - 206.0 / 184.0
     - 542.8 / 638.7
     - 198.6 / 119.3
     - 316.0 / 228.9
     - 703.7 / 661.0
   * - A1 to Y fall
     - AOI21_4
     - 84.0 / 50.0
     - 116.4 / 86.2
     - 237.5 / 240.8
     - 177.5 / 120.9
     - 237.1 / 160.3
     - 396.5 / 283.4
   * - A1 to Y fall
     - sg13g2_a21oi_2
     - 107.0 / 72.1
     - 174.8 / 150.0
     - 430.4 / 471.9
     - 202.0 / 134.5
     - 307.5 / 221.0
     - 636.1 / 531.6
   * - A2 to Y rise
     - AOI21_4
     - 110.0 / 60.1
     - 153.1 / 116.9
     - 321.0 / 346.2
     - 201.7 / 108.6
     - 265.1 / 162.4
     - 457.6 / 365.8
   * - A2 to Y rise
     - sg13g2_a21oi_2
     - 133.6 / 81.9
     - 219.0 / 195.1
     - 554.0 / 649.5
     - 226.5 / 127.4
     - 338.1 / 238.0
     - 716.8 / 671.6
   * - A2 to Y fall
     - AOI21_4
     - 90.7 / 46.8
     - 122.8 / 84.9
     - 243.7 / 240.8
     - 188.3 / 99.5
     - 241.8 / 137.2
     - 393.0 / 270.1
   * - A2 to Y fall
     - sg13g2_a21oi_2
     - 115.5 / 66.9
     - 181.9 / 146.8
     - 436.0 / 471.7
     - 216.8 / 116.0
     - 312.9 / 199.1
     - 623.6 / 512.1
   * - B1 to Y rise
     - AOI21_4
     - 93.1 / 63.3
     - 136.9 / 117.9
     - 305.8 / 346.2
     - 183.8 / 135.4
     - 257.0 / 189.7
     - 458.8 / 376.8
   * - B1 to Y rise
     - sg13g2_a21oi_2
     - 114.5 / 87.5
     - 201.8 / 198.0
     - 539.8 / 649.7
     - 202.3 / 150.4
     - 327.5 / 261.9
     - 727.8 / 685.7
   * - B1 to Y fall
     - AOI21_4
     - 59.1 / 37.0
     - 80.5 / 53.3
     - 147.7 / 133.7
     - 124.4 / 121.6
     - 181.1 / 143.5
     - 312.2 / 205.2
   * - B1 to Y fall
     - sg13g2_a21oi_2
     - 67.1 / 51.9
     - 111.8 / 92.3
     - 260.9 / 261.8
     - 133.4 / 133.7
     - 224.1 / 182.7
     - 471.8 / 353.3

Energy and leakage
------------------

Energy is the internal energy of one output transition at a 0.1 ns input slew and 24.32 fF, from the rise_power and fall_power tables. It leaves out the energy that charges the load, so it can be negative on an edge where the input's gate charge flows back into VDD. Because the two libraries split the energy between the edges differently, compare the sum of the rise and fall figures with the kit's.

.. list-table:: Energy per output transition (fJ)
   :header-rows: 1

   * - Arc
     - Cell
     - typ_1p20V_25C rise (fJ)
     - typ_1p20V_25C fall (fJ)
     - slow_1p08V_125C rise (fJ)
     - slow_1p08V_125C fall (fJ)
   * - A1 to Y
     - AOI21_4
     - 26.41
     - 1.16
     - 20.95
     - 1.68
   * - A1 to Y
     - sg13g2_a21oi_2
     - 8.77
     - 5.24
     - 6.93
     - 4.53
   * - A2 to Y
     - AOI21_4
     - 32.31
     - 1.50
     - 25.53
     - 1.97
   * - A2 to Y
     - sg13g2_a21oi_2
     - 9.19
     - 8.61
     - 7.37
     - 7.09
   * - B1 to Y
     - AOI21_4
     - 24.92
     - -2.45
     - 19.91
     - -1.55
   * - B1 to Y
     - sg13g2_a21oi_2
     - 4.59
     - 3.03
     - 3.68
     - 2.48

Leakage is the cell_leakage_power of each Liberty file.

.. list-table:: Leakage (pW)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - AOI21_4
     - 432
     - 1775
   * - sg13g2_a21oi_2
     - 229
     - 878

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from AOI21_4.lef, which ``make library`` writes. The kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
