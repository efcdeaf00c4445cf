.. =============================================================================
.. figure_notes.rst  Generated figure captions, do not edit
.. =============================================================================
.. Written by doc/plots.py (make datasheet-plots) from the runs in
.. build/signoff/wolra of revision ef3955c.

.. |read_run| replace:: run tt_rblown_5000.0 of ``signoff run signoff/wolra.toml`` in build/signoff/wolra of revision ef3955c, at tt with 5 kohm blown fuses, on the extracted wolra_col, wolra_refcol, wolra_sa, wolra_strobe, wolra_wldrv and the schematic wolra_bias, wolra_damp, wolra_decap, wolra_predrv
.. |quiet_word| replace:: quiet word 1 of the checkerboard pattern, whose VDDD corner of 5.38 MHz is the highest of the run's 16 quiet words, reached by 14 of them
.. |bias_run| replace:: run tt of ``signoff run signoff/wolra.toml`` in build/signoff/wolra of revision ef3955c, at tt, on the schematic
.. |core_run| replace:: run tt_rblown_5000.0 of ``signoff run signoff/wolra_core.toml`` in build/signoff/wolra_core of revision ef3955c, at tt with 5 kohm blown fuses, on the extracted wolra_col, wolra_refcol, wolra_sa, wolra_strobe, wolra_wldrv
