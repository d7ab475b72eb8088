.. TIEHL: written by amplegate.datasheet from the Liberty and LEF views

TIEHL
=====

TIEHL holds ``HI = 1`` and ``LO = 0``. It is drawn at drive 1 with a finger width Wf of 1.00 um. Its kit counterparts are sg13g2_tiehi and sg13g2_tielo.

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
   * - TIEHL
     - 1.92
     - 5.04
     - 9.68
     - 4
   * - sg13g2_tiehi
     - —
     - —
     - 7.26
     - —
   * - sg13g2_tielo
     - —
     - —
     - 7.26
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
   * - HI
     - output
     - —
     - —
     - L_HI (sg13g2_tiehi)
     - —
     - —
   * - LO
     - output
     - —
     - —
     - L_LO (sg13g2_tielo)
     - —
     - —

Leakage
-------

Leakage is the cell_leakage_power of each Liberty file.

.. list-table:: Leakage (pW)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - TIEHL
     - 60
     - 13
   * - sg13g2_tiehi
     - 58
     - 14
   * - sg13g2_tielo
     - 58
     - 13

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from TIEHL.lef, which ``make library`` writes. The kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
