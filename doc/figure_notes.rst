.. =============================================================================
.. figure_notes.rst  Generated figure captions, do not edit
.. =============================================================================
.. Written by doc/plots.py (make datasheet-plots) from the runs in
.. build/signoff/wolra of revision b3cda12.

.. |read_run| replace:: run tt_rblown_5000.0 of ``signoff run signoff/wolra.toml`` in build/signoff/wolra of revision b3cda12, at tt with 5 kohm blown fuses, on the extracted wolra_col, wolra_refcol, wolra_sa, wolra_strobe, wolra_wldrv and the schematic wolra_bias, wolra_decap, wolra_predrv
.. |quiet_word| replace:: quiet word 0 of the checkerboard pattern, whose VDDD corner of 5.38 MHz is the highest of the run's 16 quiet words, reached by 15 of them
.. |bias_run| replace:: run tt of ``signoff run signoff/wolra.toml`` in build/signoff/wolra of revision b3cda12, at tt, on the schematic
.. |core_run| replace:: run tt_rblown_5000.0 of ``signoff run signoff/wolra_core.toml`` in build/signoff/wolra_core of revision b3cda12, at tt with 5 kohm blown fuses, on the extracted wolra_col, wolra_refcol, wolra_sa, wolra_strobe, wolra_wldrv
