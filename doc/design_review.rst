Design review
=============

The plan of nerasdm was reviewed before any circuit was drawn, by working concrete cases through it at
the worst corner and recomputing its budgets. Each finding below was checked against the kit's models or
the loop equations and the plan was changed. The last column names the test or run that shows the fix.
A second review of the plan added the two cases at the end of the table. Figures in the failing
cases are the reviews' own calculations, and the covering runs are named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The period leaves out the OTA bandwidth and the loop delays. With a 2 MHz OTA and 100 ns per
       threshold the period is 21 us at tt, and a model built from 4 R C Ra/Rb alone is 5% off.
     - serious
     - R C is sized for 20 us with the loop terms included. The model will take an effective kappa
       from the ramp bench and a delay per edge from the hysteresis bench.
     - period_typical; model_period (pending)
   * - 2
     - The linearity run is too short at slow_cold, where a period reaches 33.5 us at the ends of
       full scale. The wake run of 80 us is short there too.
     - serious
     - Each linearity step lasts six periods of its own input at the slowest corner (1.62 ms in
       all), and settled pairs are chosen by edge time. Wake runs 120 us per release.
     - duty_linearity, wake_up at slow_cold
   * - 3
     - A start-up that sees a stopped bias during all of PD keeps injecting about 0.3 uA into the
       PD clamps, over the 200 nA limit at fast_hot.
     - serious
     - PD turns the start-up off, and it injects only while the bias is below its running level.
     - powerdown_current, bias_startup; planted fault in the start-up
   * - 4
     - The counting logic reports partial widths after PD or reset as good words, which decode to
       errors of up to 0.67b on every burst.
     - serious
     - The counter discards the running count at reset and PD, and marks the next word partial.
       The decoder drops every pair that holds a partial word.
     - decoder tests; logic bench (pending)
   * - 5
     - An output PMOS of another type or current density than the first-stage load gives 10.8 mV of
       systematic offset at the input.
     - serious
     - The output PMOS is pfet_01v8_lvt at the load's current density, the loads are 40 um2 or more,
       and the offset budget counts mean and 3 sigma together.
     - duty_offset, conversion_error at zero input
   * - 6
     - Rin stays tied to VCM in PD, so a full-scale input draws 341 nA at fast_hot.
     - moderate
     - Rin meets the virtual ground through a switch that opens in PD, and Rf has an equal dummy
       switch in series. The PD figure counts VDD, VIN, VCM, VREFP and VREFN.
     - powerdown_current at full-scale input
   * - 7
     - At +0.5b the first threshold comes before the bias and OTA settle, so the first pulse misses
       2% and wake-up becomes about 38 us.
     - moderate
     - The bias-ready output releases the integrator short, Z and the comparator together.
     - wake_up at every corner and input
   * - 8
     - The VREFP gate conducts through its PMOS and the VREFN gate through its NMOS, so unequal
       on-resistances shift b+ against b- by 4 mV.
     - moderate
     - The on-resistances are matched within 1 kOhm at slow_cold.
     - hysteresis bench (ron_p_kohm, ron_n_kohm); duty_offset
   * - 9
     - The Tian-probe bench has no DC operating point, since nothing returns Y to the virtual ground
       with C open.
     - moderate
     - 10 MOhm across C in the loop bench only. The bench prints Y less VCM at the operating point
       and voids its run when that is over 50 mV.
     - integrator_phase_margin
   * - 10
     - Counting at 50 ns gives 44.7 dB at tt and 42.5 dB at fast_hot when SNDR is taken over the
       whole pair-rate band.
     - moderate
     - The spectrum bench low-passes and resamples at 2 kS/s and takes SNDR over 0 to 1 kHz.
     - sndr (pending)
   * - 11
     - A stopped output gives no edge and no word, and the overlong first pulse after recovery is
       accepted.
     - moderate
     - At 1023 counts the counter emits a saturated word and restarts. The decoder drops the pair
       after a saturated word.
     - decoder tests; logic bench (pending)
   * - 12
     - The phase-margin budget sat at slow_cold, but the MIM Miller capacitor is 11% low at
       fast_hot, where a 65 degree slow corner lands at 61 to 63 degrees.
     - moderate
     - The 65 degree budget is set at fast_hot.
     - integrator_phase_margin at fast_hot
   * - 13
     - The drawn core's configuration of kind analog can't include the locked limits file, whose
       kind is models.
     - moderate
     - The extracted core runs every row in the models configuration, and its analog configuration
       gets its own locked limits file with one row.
     - lock check (pending until the core is drawn)
   * - 14
     - After the reader stalls, the capture register is overwritten and overrun is set, but the drop
       rules ignore overrun. A high word of +0.5b read before the stall then pairs with a low word
       of -0.5b read after it, and decodes to zero, an input that neither half-period had.
     - serious
     - A word with overrun set follows lost words. The decoder discards an unpaired word before it
       and never pairs across it. The counting logic must store overrun with the word that replaces
       a lost one.
     - decoder test with two lost words (words_overrun); logic bench (pending)
   * - 15
     - The phase margin was planned at zero load current, but near full scale the capacitor and the
       divider take up to 1.5 uA from the output stage, which lowers the gm of the output PMOS and
       the second pole.
     - moderate
     - The loop bench loads Y with 0, +1.5 and -1.5 uA, scaled with R, and the row takes the lowest
       margin. At tt the margin is 99 degrees unloaded and 82 degrees with 1.5 uA pushed into Y.
     - integrator_phase_margin (loop bench at tt, 2026-12-20)
