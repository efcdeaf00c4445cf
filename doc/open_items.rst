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
     - 18.25 pJ on the analog pins at tt (read bench, 5 kohm, extracted core leaves, with wolra_damp) plus 12.96 pJ for the sequencer (flow power analysis of one quiet walk, after the read error output was added) gives 31.21 pJ against 30 pJ (whole run of ef3955c; 31.18 pJ in that of b3cda12, before wolra_damp); the sequencer's share rose from 12.15 pJ when ARM was kept up into the precharge half to end the quiet bounce; unmet after three recorded reworks of the quiet clocking (14.3, 12.3 and 12.0 pJ, note "Sequencer energy over its quiet-word budget", section 3) and the word line dropped at VALID (analog pins 20.0 to 18.1 pJ on the schematic, note "Word line held up after the latches fired"): the two prescaler stages on the 80 MHz clock, the step select and the phase bits alone take 7.4 of the 8 pJ budget
   * - ``wolra:faults:fuse_drain_side``
     - the fuse moved to the drain side of the select device, in the schematic and the layout of wolra_col together, lowers the held differential of the column bench at tt on the extracted leaves from 223.0 to 135.0 mV (223.6 to 135.3 mV in the whole run of ef3955c) but reads every bit correctly, so column_typical does not fail and the planted fault is not caught (whole sign-off runs of d4ae992, b3cda12 and ef3955c); the source-side placement is not shown to matter by any row yet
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
     - one read run on the extracted leaves, both patterns, takes 21 to 25 minutes with eight runs at once on eight cores (whole CI run of ef3955c, with wolra_damp: 227 minutes for the ten runs), against the 7 minutes of the architecture's CPU budget; before wolra_damp the first pattern alone took about 37 minutes, and nine of the ten runs reached the bench's 60-minute time-out in their second pattern (whole CI run of e400528 on the same machine)
   * - ``ci_time``
     - the whole CI run of ef3955c on a clean clone took 4734 s of wall time and 563 CPU minutes on 8 cores: within the 120 minutes of a landing on this machine, but over the 60 minutes that a landing may take on 8 cores, the 30-minute aim and the 160 CPU-minute aim; over 200 CPU minutes, it is a risk to every landing, and on a machine of two cores it would take about 280 minutes and could not land. The ten read runs (227 CPU minutes) and the 45 column bench runs (222) are 80% of it; the cost a time point of the extracted leaves is 1.7 times the schematic's (README, section 3)

Table 14 lists the items under the heading "Faults of the review of the built specification (WOLRA design review) not built yet".

.. list-table:: Table 14. Faults of the review of the built specification (WOLRA design review) not built yet
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - ``T11``
     - quiet mode quiet on every pin: wolra_damp now damps the ring of VDDD against the package (note "The drivers' supply rang the package after every edge"), but the row quiet_hf is not built, and the edges are not shaped yet: the read bench at tt with 5 kohm fuses (signoff sim, extracted leaves, with wolra_damp) prints 57.1% of the VDDD pin's switching energy above 10 MHz, 20.8% of VDDS's and 63.6% of VSS's
   * - ``T12``
     - the dummy taps of wolra_col are still referenced to VDDD, so the bitline collapse still draws its charge through the VDDD pin
   * - ``T13``
     - the model bench's transistor word is still the driver's word with WL_EN held for 150 ns, not the product's own quiet word (model_agreement above)
   * - ``T14``
     - DA and DB of wolra_sa are not yet symmetric by construction, and latch_mc still holds both inputs at VDD/2
   * - ``T15``
     - the energy budget of 27 pJ at tt is not built; the main figure stands as the goal quiet_energy_all_pins_pj above
   * - ``T16``
     - CI time: the profile is in the README, section 3, and wolra_damp and the column bench's charge tolerance took the whole run from 11005 s and 1350 CPU minutes (e400528) to 4734 s and 563 CPU minutes (ef3955c) on the same machine; the aims are still missed (ci_time)
   * - ``T17``
     - QUIET still changes on the clock edge that turns the precharge off before the first quiet word
   * - ``T18``
     - VDDS is still behind the single series element of wolra_decap, not two stages
   * - ``T19``
     - the allowance a bench is not yet written as a budget that adds up to the 30-minute aim (see read_bench_time and ci_time)
   * - ``T20``
     - the driver's fit word stays the source of quiet_word_line and of the fit; it becomes a test only once the model bench takes the product's word (T13)
   * - ``T21``
     - the mode change is not yet judged in a window of its own
   * - ``T22``
     - the latch offset budget of 12 mV at each held common mode, the differential of at least 8 sigma and the row latch_offset_systematic are not built
