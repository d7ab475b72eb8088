.. TAP: written by amplegate.datasheet from the Liberty and LEF views

TAP
===

TAP ties the NWell to VDD and the substrate to VSS. It has no kit counterpart.

Size
----

Sites are those of AmplegateSite, 0.48 um wide.

.. list-table:: Size
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Sites
   * - TAP
     - 0.96
     - 5.04
     - 4.84
     - 2

Source
------

The figures are read from amplegate_typ_1p20V_25C.lib and amplegate_slow_1p08V_125C.lib, which ``make liberty`` writes from the project's ngspice characterisation on the RC netlists that ``signoff extract`` writes. The size is read from TAP.lef, which ``make library`` writes.
