.. =============================================================================
.. open_items.rst  Generated list of open items, do not edit
.. =============================================================================
.. Written by doc/table.py (make datasheet-table) from signoff/pending.

Table 12 lists the items under the heading "Rows and goals missed".

.. list-table:: Table 12. Rows and goals missed
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - ``wolra:spec:model_agreement``
     - 38.6% at tt (model bench: model 7.63 MHz against 5.50 MHz on the VDDD pin of one quiet word, extracted driver and columns, schematic bias and precharge driver); unmet after three recorded attempts (eq 21 9.17 MHz, closed-form spectrum of the pulse 7.88 MHz, with the pull-up's gate charge 7.63 MHz), note "Model quiet corner against the transistors": the transistor spectrum stays within 0.7 dB of the -3 dB line from 5.5 to 7.6 MHz, and the transistor current cut to its word-line pulse alone (without about 110 fC drawn at the input edges) also gives 7.63 MHz
   * - ``wolra:goals:quiet_energy_all_pins_pj``
     - 18.22 pJ on the analog pins at tt (read bench, 5 kohm, extracted core leaves) plus 12.96 pJ for the sequencer (flow power analysis of one quiet walk, after the read error output was added) gives 31.18 pJ against 30 pJ (whole run of b3cda12); the sequencer's share rose from 12.15 pJ when ARM was kept up into the precharge half to end the quiet bounce; unmet after three recorded reworks of the quiet clocking (14.3, 12.3 and 12.0 pJ, note "Sequencer energy over its quiet-word budget", section 3) and the word line dropped at VALID (analog pins 20.0 to 18.1 pJ on the schematic, note "Word line held up after the latches fired"): the two prescaler stages on the 80 MHz clock, the step select and the phase bits alone take 7.4 of the 8 pJ budget
   * - ``wolra:faults:fuse_drain_side``
     - the fuse moved to the drain side of the select device, in the schematic and the layout of wolra_col together, lowers the held differential of the column bench at tt on the extracted leaves from 223.0 to 135.0 mV but reads every bit correctly, so column_typical does not fail and the planted fault is not caught (whole sign-off runs of d4ae992 and b3cda12); the source-side placement is not shown to matter by any row yet
   * - ``quiet_corner_stretch``
     - stretch row, printed: on the extracted core leaves the quiet supply corner is 5.12 to 5.50 MHz over the ten read runs of the five corners, every one above the 5 MHz stretch limit (worst ff_hot, 5 kohm)

Table 13 lists the items under the heading "Budgets of the architecture that are missed (no row judges them)".

.. list-table:: Table 13. Budgets of the architecture that are missed (no row judges them)
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - ``strobe_hold_delay``
     - HOLD follows the BLR crossing by 0.29 ns at ss_cold on the schematic (column bench) and up to 0.29 ns at the crossings (kick bench), against a budget of 0.15 ns; not measured again on the extracted leaves
   * - ``quiet_output_sizing``
     - the quiet pull-up and the quiet precharge device sit at about 6 and 5 ns of C/(K_p VDD) at tt with the first floorplan's loads, not 10 ns (the precharge device was widened from W=0.42 to W=0.6 for the precharge level), so that the word line is up within 150 ns and the bitlines recharge at ss_cold; on the extracted word line the model bench fits C_L = 597 fF and K_p = 63.7 uA/V2 for the quiet pull-up at tt, 5.2 ns (whole run of b3cda12); with the drawn bitline loads (about 138 fF against 190 fF) the precharge figure is lower still and was not recomputed
   * - ``bias_unit_current``
     - the beta multiplier's unit current is 0.75 uA at tt (0.58 to 0.99 uA over the corners, bias_startup bench), not the 1 uA of the plan, which keeps the static current within its 3 uA (2.60 uA at most)
   * - ``read_bench_time``
     - one read run on the extracted leaves takes about 27 minutes of CPU time on one core (ss_cold, 5 kohm and 10 Mohm runs, signoff sim: 3256 s of user time for the two) against the 7 minutes of the architecture's CPU budget; on the schematic a tt run took 7 min 9 s
