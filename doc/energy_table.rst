.. =============================================================================
.. energy_table.rst  Generated energy by pin, do not edit
.. =============================================================================
.. Written by doc/plots.py (make datasheet-plots) from the read run
.. build/signoff/wolra/spec/read/tt_rblown_5000.0 of revision ef3955c.

.. list-table:: Table 9. Mean quiet-word energy by pin, tt_rblown_5000.0
   :header-rows: 1
   :widths: 30 35 35

   * - Pin
     - Checkerboard (pJ)
     - Inverse (pJ)
   * - VDDD
     - 10.54
     - 10.57
   * - VDDS
     - 5.86
     - 5.89
   * - VDDA
     - 1.79
     - 1.79
   * - All three
     - 18.20
     - 18.25
