.. FILL: written by amplegate.datasheet from the Liberty and LEF views

FILL
====

FILL carries the rails, NWell and pSD and holds no devices. Its kit counterpart is sg13g2_fill_1.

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
   * - FILL
     - 0.48
     - 5.04
     - 2.42
     - 1
   * - sg13g2_fill_1
     - —
     - —
     - 1.81
     - —

Leakage
-------

Leakage is the cell_leakage_power of each Liberty file.

.. list-table:: Leakage (pW)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C (pW)
     - slow_1p08V_125C (pW)
   * - FILL
     - 0
     - 0
   * - sg13g2_fill_1
     - 0
     - 0

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from FILL.lef, which ``make library`` writes. The kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
