.. index: written by amplegate.datasheet from the cell list

Cell datasheets
===============

You will find one page for each cell of the library, in the order of the cell list.

.. toctree::
   :maxdepth: 1

   INV_8
   NAND2_4
   AOI21_4
   OAI21_4
   TAP
   BUF_8
   TIEHL
   FILL
   NAND4_2
   NOR3_2
   AOI22_2
