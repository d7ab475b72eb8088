.. BUF_8: written by amplegate.datasheet from the Liberty and LEF views

BUF_8
=====

BUF_8 computes ``X = A``. It is drawn at drive 8 with a finger width Wf of 1.00 um. Its kit counterpart is sg13g2_buf_8.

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
   * - BUF_8
     - 4.80
     - 5.04
     - 24.19
     - 10
   * - sg13g2_buf_8
     - —
     - —
     - 23.59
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
     - 8.11
     - 7.79
     - A
     - 8.57
     - 8.00
   * - X
     - output
     - —
     - —
     - X
     - —
     - —

Delay
-----

Each entry gives the delay and then the output transition in ps, for an input slew of 0.1 and 0.5 ns and loads of 1, 4 and 16 times the largest input capacitance of the kit counterpart sg13g2_buf_8 at typ_1p20V_25C (8.57 fF). Only the timing groups without a when condition are shown, and the kit's rows are read from its own tables in the same way.

.. list-table:: Delay and output transition at typ_1p20V_25C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 8.57 fF
     - 0.1 ns, 34.26 fF
     - 0.1 ns, 137.05 fF
     - 0.5 ns, 8.57 fF
     - 0.5 ns, 34.26 fF
     - 0.5 ns, 137.05 fF
   * - A to X rise
     - BUF_8
     - 85.5 / 18.4
     - 96.8 / 29.9
     - 134.5 / 79.9
     - 174.3 / 36.9
     - 189.8 / 46.2
     - 230.9 / 88.1
   * - A to X rise
     - sg13g2_buf_8
     - 97.8 / 22.0
     - 108.0 / 33.9
     - 148.9 / 81.7
     - 184.2 / 40.0
     - 196.0 / 50.3
     - 243.3 / 91.8
   * - A to X fall
     - BUF_8
     - 92.2 / 19.5
     - 103.1 / 28.3
     - 135.1 / 63.1
     - 179.6 / 38.4
     - 194.3 / 45.8
     - 231.3 / 74.8
   * - A to X fall
     - sg13g2_buf_8
     - 104.0 / 21.8
     - 113.2 / 30.9
     - 150.1 / 67.3
     - 190.7 / 40.2
     - 201.6 / 48.1
     - 245.2 / 79.9

.. list-table:: Delay and output transition at slow_1p08V_125C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 8.57 fF
     - 0.1 ns, 34.26 fF
     - 0.1 ns, 137.05 fF
     - 0.5 ns, 8.57 fF
     - 0.5 ns, 34.26 fF
     - 0.5 ns, 137.05 fF
   * - A to X rise
     - BUF_8
     - 114.8 / 26.8
     - 132.0 / 45.0
     - 190.9 / 123.0
     - 237.5 / 46.8
     - 258.9 / 61.1
     - 320.1 / 129.7
   * - A to X rise
     - sg13g2_buf_8
     - 133.9 / 31.0
     - 149.5 / 49.8
     - 212.2 / 124.9
     - 255.7 / 52.3
     - 273.1 / 68.9
     - 343.0 / 135.4
   * - A to X fall
     - BUF_8
     - 124.4 / 29.0
     - 141.3 / 43.4
     - 192.7 / 101.4
     - 247.5 / 48.6
     - 268.3 / 60.3
     - 323.7 / 110.8
   * - A to X fall
     - sg13g2_buf_8
     - 140.3 / 31.1
     - 154.9 / 46.3
     - 213.4 / 107.3
     - 265.3 / 50.7
     - 281.6 / 64.4
     - 346.5 / 119.2

Energy and leakage
------------------

Energy is the internal energy of one output transition at a 0.1 ns input slew and 34.26 fF, from the rise_power and fall_power tables. It leaves out the energy that charges the load, so it can be negative on an edge where the input's gate charge flows back into VDD. Because the two libraries split the energy between the edges differently, compare the sum of the rise and fall figures with the kit's.

.. list-table:: Energy per output transition (fJ)
   :header-rows: 1

   * - Arc
     - Cell
     - typ_1p20V_25C rise (fJ)
     - typ_1p20V_25C fall (fJ)
     - slow_1p08V_125C rise (fJ)
     - slow_1p08V_125C fall (fJ)
   * - A to X
     - BUF_8
     - 25.05
     - 37.23
     - 20.25
     - 29.74
   * - A to X
     - sg13g2_buf_8
     - 36.71
     - 35.63
     - 28.80
     - 27.95

Leakage is the cell_leakage_power of each Liberty file.

.. list-table:: Leakage (pW)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - BUF_8
     - 629
     - 3317
   * - sg13g2_buf_8
     - 693
     - 3371

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from BUF_8.lef, which ``make library`` writes. The kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
