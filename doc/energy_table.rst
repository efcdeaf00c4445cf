.. =============================================================================
.. energy_table.rst  Generated energy by pin, do not edit
.. =============================================================================
.. Written by doc/plots.py (make datasheet-plots) from the read run
.. build/signoff/wolra/spec/read/tt_rblown_5000.0 of revision b3cda12.

.. list-table:: Table 9. Mean quiet-word energy by pin, tt_rblown_5000.0
   :header-rows: 1
   :widths: 30 35 35

   * - Pin
     - Checkerboard (pJ)
     - Inverse (pJ)
   * - VDDD
     - 10.46
     - 10.56
   * - VDDS
     - 5.78
     - 5.88
   * - VDDA
     - 1.79
     - 1.79
   * - All three
     - 18.03
     - 18.22
