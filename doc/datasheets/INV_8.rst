.. INV_8: written by amplegate.datasheet from the Liberty and LEF views

INV_8
=====

INV_8 computes ``Y = !A``. It is drawn at drive 8 with a finger width Wf of 1.00 um. Its kit counterpart is sg13g2_inv_8.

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
   * - INV_8
     - 3.84
     - 5.04
     - 19.35
     - 8
   * - sg13g2_inv_8
     - —
     - —
     - 18.14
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
     - 24.05
     - 23.10
     - A
     - 22.45
     - 21.12
   * - Y
     - output
     - —
     - —
     - Y
     - —
     - —

Delay
-----

Each entry gives the delay and then the output transition in ps, for an input slew of 0.1 and 0.5 ns and loads of 1, 4 and 16 times the largest input capacitance of the kit counterpart sg13g2_inv_8 at typ_1p20V_25C (22.45 fF). Only the timing groups without a when condition are shown, and the kit's rows are read from its own tables in the same way.

.. list-table:: Delay and output transition at typ_1p20V_25C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 22.45 fF
     - 0.1 ns, 89.80 fF
     - 0.1 ns, 359.21 fF
     - 0.5 ns, 22.45 fF
     - 0.5 ns, 89.80 fF
     - 0.5 ns, 359.21 fF
   * - A to Y rise
     - INV_8
     - 48.4 / 34.8
     - 80.4 / 61.4
     - 176.7 / 189.6
     - 92.4 / 91.3
     - 167.2 / 139.7
     - 326.6 / 253.7
   * - A to Y rise
     - sg13g2_inv_8
     - 41.6 / 33.1
     - 77.2 / 64.8
     - 190.5 / 191.5
     - 72.2 / 76.7
     - 146.3 / 128.9
     - 352.7 / 283.9
   * - A to Y fall
     - INV_8
     - 45.8 / 29.2
     - 72.9 / 47.6
     - 148.2 / 136.0
     - 93.4 / 83.9
     - 161.1 / 122.3
     - 300.4 / 204.5
   * - A to Y fall
     - sg13g2_inv_8
     - 41.6 / 28.1
     - 73.4 / 53.4
     - 171.2 / 148.8
     - 76.9 / 69.2
     - 145.1 / 114.1
     - 333.5 / 244.6

.. list-table:: Delay and output transition at slow_1p08V_125C (ps)
   :header-rows: 1

   * - Arc
     - Cell
     - 0.1 ns, 22.45 fF
     - 0.1 ns, 89.80 fF
     - 0.1 ns, 359.21 fF
     - 0.5 ns, 22.45 fF
     - 0.5 ns, 89.80 fF
     - 0.5 ns, 359.21 fF
   * - A to Y rise
     - INV_8
     - 64.8 / 40.3
     - 106.2 / 84.4
     - 254.6 / 290.8
     - 134.0 / 112.8
     - 228.4 / 167.7
     - 427.6 / 332.8
   * - A to Y rise
     - sg13g2_inv_8
     - 58.5 / 42.7
     - 105.4 / 90.1
     - 266.9 / 289.1
     - 107.3 / 98.6
     - 202.7 / 161.7
     - 468.3 / 368.4
   * - A to Y fall
     - INV_8
     - 60.8 / 34.5
     - 96.1 / 66.2
     - 216.5 / 220.4
     - 130.8 / 103.9
     - 216.6 / 148.6
     - 391.5 / 268.2
   * - A to Y fall
     - sg13g2_inv_8
     - 57.4 / 37.3
     - 100.8 / 76.0
     - 244.3 / 233.8
     - 111.9 / 91.3
     - 201.4 / 148.2
     - 450.2 / 327.1

Energy and leakage
------------------

Energy is the internal energy of one output transition at a 0.1 ns input slew and 89.80 fF, from the rise_power and fall_power tables. It leaves out the energy that charges the load, so it can be negative on an edge where the input's gate charge flows back into VDD. Because the two libraries split the energy between the edges differently, compare the sum of the rise and fall figures with the kit's.

.. list-table:: Energy per output transition (fJ)
   :header-rows: 1

   * - Arc
     - Cell
     - typ_1p20V_25C rise (fJ)
     - typ_1p20V_25C fall (fJ)
     - slow_1p08V_125C rise (fJ)
     - slow_1p08V_125C fall (fJ)
   * - A to Y
     - INV_8
     - 27.82
     - -5.84
     - 22.09
     - -3.93
   * - A to Y
     - sg13g2_inv_8
     - 11.90
     - 10.40
     - 9.46
     - 8.42

Leakage is the cell_leakage_power of each Liberty file.

.. list-table:: Leakage (pW)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - INV_8
     - 472
     - 2488
   * - sg13g2_inv_8
     - 504
     - 2451

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from INV_8.lef, which ``make library`` writes. The kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
