.. =============================================================================
.. open_items.rst  Generated list of open items, do not edit
.. =============================================================================
.. Written by doc/table.py (make datasheet-table) from signoff/pending.

Table 12 lists the items under the heading "Parts of the specification not built yet".

.. list-table:: Table 12. Parts of the specification not built yet
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - ``wolra:spec:model_agreement``
     - the real-number SystemVerilog model and its fit come in the third step
   * - ``wolra:spec:sequencer_bench``
     - the self-checking sequencer bench around the model comes in the third step
   * - ``wolra:spec:sequencer_reset``
     - the Icarus reset test of the sequencer comes in the third step
   * - ``logic_fault``
     - the planted logic fault comes with the sequencer bench in the third step
   * - ``model_fault``
     - the circuit fault that must move a model figure comes with the model in the third step
   * - ``unread_word_report``
     - a word whose VALID never comes is not reported yet; the error output comes with the sequencer bench in the third step
   * - ``source_line_return``
     - ground-current shaping is not built; when it is, the source line stays at VSS through a low resistance until HOLD and is released only after it, because a starved return removes the difference between fuses

Table 13 lists the items under the heading "Rows and goals missed".

.. list-table:: Table 13. Rows and goals missed
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - ``wolra:goals:quiet_energy_all_pins_pj``
     - 18.1 pJ on the analog pins at tt (read bench, 5 kohm, extracted core leaves) plus 12.95 pJ for the sequencer (flow power analysis of one quiet walk) gives 31.05 pJ against 30 pJ; the sequencer's share rose from 12.15 pJ when ARM was kept up into the precharge half to end the quiet bounce; unmet after three recorded reworks of the quiet clocking (14.3, 12.3 and 12.0 pJ, note "Sequencer energy over its quiet-word budget", section 3) and the word line dropped at VALID (analog pins 20.0 to 18.1 pJ on the schematic, note "Word line held up after the latches fired"): the two prescaler stages on the 80 MHz clock, the step select and the phase bits alone take 7.4 of the 8 pJ budget
   * - ``wolra:faults:fuse_drain_side``
     - the fuse moved to the drain side of the select device, in the schematic and the layout of wolra_col together, lowers the held differential of the column bench at tt on the extracted leaves from 223.0 to 135.0 mV but reads every bit correctly, so column_typical does not fail and the planted fault is not caught (whole sign-off run of d4ae992); the source-side placement is not shown to matter by any row yet
   * - ``quiet_corner_stretch``
     - stretch row, printed: on the extracted core leaves the quiet supply corner is 5.12 to 5.50 MHz over the ten read runs of the five corners, every one above the 5 MHz stretch limit (worst ff_hot, 5 kohm)

Table 14 lists the items under the heading "Budgets of the architecture that are missed (no row judges them)".

.. list-table:: Table 14. Budgets of the architecture that are missed (no row judges them)
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - ``strobe_hold_delay``
     - HOLD follows the BLR crossing by 0.29 ns at ss_cold on the schematic (column bench) and up to 0.29 ns at the crossings (kick bench), against a budget of 0.15 ns; not measured again on the extracted leaves
   * - ``quiet_output_sizing``
     - the quiet pull-up and the quiet precharge device sit at about 6 and 5 ns of C/(K_p VDD) at tt with the first floorplan's loads, not 10 ns (the precharge device was widened from W=0.42 to W=0.6 for the precharge level), so that the word line is up within 150 ns and the bitlines recharge at ss_cold; with the drawn loads (about 138 fF a bitline against 190 fF) the figure is lower still and was not recomputed
   * - ``bias_unit_current``
     - the beta multiplier's unit current is 0.75 uA at tt (0.58 to 0.99 uA over the corners, bias_startup bench), not the 1 uA of the plan, which keeps the static current within its 3 uA (2.60 uA at most)
   * - ``read_bench_time``
     - one read run on the extracted leaves takes about 27 minutes of CPU time on one core (ss_cold, 5 kohm and 10 Mohm runs, signoff sim: 3256 s of user time for the two) against the 7 minutes of the architecture's CPU budget; on the schematic a tt run took 7 min 9 s
