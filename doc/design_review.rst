Design review
=============

The plan of nerasdm was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner and recomputing its budgets. Each finding below was checked against the kit's models or the
loop equations and the plan was changed. The last column names the test or run that shows the fix. A second
review of the plan added cases 14 and 15. A later review of the first cut ran and read the decoder, the
measurements and the benches, and added cases 16 to 22. A review of the changed OTA and of the drawn core,
made on the extracted netlist, added cases 23 to 27, and a review of the counting logic, the model and their
benches added cases 28 to 31. A review of that landing, and a review of the plan for drawing the whole
macro, added cases 32 to 37, and a review of the plan for the counting logic's power added cases 38 to 42. A
review of the plan for a second channel added cases 43 and 44, and a review of the whole drawn macro added
cases 45 to 47. A review of the results tables added case 48. Figures in the failing cases are the reviews'
own calculations or runs, and the covering runs are named in the last column.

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
     - period_typical; model_period
   * - 2
     - The linearity run is too short at slow_cold, where a period reaches 33.5 us at the ends of
       full scale. The wake run of 80 us is short there too.
     - serious
     - Each linearity step lasts six periods of its own input at the slowest corner (1.62 ms in
       all), and settled pairs are chosen by edge time. Each wake run lasts 125 us with the release at
       2 us, 123 us after it.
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
     - decoder tests; logic bench (PD and reset in mid-word)
   * - 5
     - An output PMOS of another type or current density than the first-stage load gives 10.8 mV of
       systematic offset at the input.
     - serious
     - The output PMOS is of the load's type at the load's current density, the loads are 40 um2 or
       more, and the offset budget counts mean and 3 sigma together. The loads and the output PMOS
       were pfet_01v8_lvt in the first cut and are regular pfet_01v8 since the offset was cut to
       0.8% FS.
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
     - sndr
   * - 11
     - A stopped output gives no edge and no word, and the overlong first pulse after recovery is
       accepted.
     - moderate
     - At 1023 counts the counter emits a saturated word and restarts. The decoder drops the pair
       after a saturated word.
     - decoder tests; logic bench (stopped output)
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
     - lock check of both configurations
   * - 14
     - After the reader stalls, the capture register is overwritten and overrun is set, but the drop
       rules ignore overrun. A high word of +0.5b read before the stall then pairs with a low word
       of -0.5b read after it, and decodes to zero, an input that neither half-period had.
     - serious
     - A word with overrun set follows lost words. The decoder discards an unpaired word before it
       and never pairs across it. The counting logic must store overrun with the word that replaces
       a lost one.
     - decoder test with two lost words (words_overrun); logic bench (reader stalls)
   * - 15
     - The phase margin was planned at zero load current, but near full scale the capacitor and the
       divider take up to 1.5 uA from the output stage, which lowers the gm of the output PMOS and
       the second pole.
     - moderate
     - The loop bench loads Y with 0, +1.5 and -1.5 uA, scaled with R, and the row takes the lowest
       margin. At tt the margin is 99 degrees unloaded and 82 degrees with 1.5 uA pushed into Y.
     - integrator_phase_margin (loop bench at tt, 2026-12-20)
   * - 16
     - The decoder prints no sample and exits with status 0 for an empty edge file, a file with less
       than one whole pulse pair and a word file with a single word, so a cut-off capture passes as
       a clean one. A missing or unreadable file ends in a traceback, and an edge at an infinite time
       or a b of 0, NaN or below 0 is accepted. The bench measurement ends in a traceback on a
       waveform that is not text or has no time column.
     - moderate
     - Each case is refused with a one-line error and exit status 1, through DecodeError or
       MeasureError. A file that gives no pulse pair is refused, the edge time and b must be finite
       and b positive, and a waveform must be UTF-8 text whose first column is time.
     - decoder tests (test_file_without_a_pair_is_refused, test_command_fails_in_one_line,
       test_infinite_time_is_refused, test_reference_must_be_positive_and_finite); measurement tests
       (test_binary_waveform_fails, test_waveform_without_a_time_column_fails)
   * - 17
     - The first settled wake-up pulse was tested with an outlier before a good pulse only, so a
       forward scan that takes the first good pulse passed, and the path for a width still moving at
       the end never ran. The settle window of convert and offset was untested (a window of 0
       passed), and so was the time of a decoded word sample.
     - moderate
     - Tests for a good pulse before an outlier, for a moving width, for pairs on both sides of the
       window edge, for a window counted from the PD release and for the time of edge and word
       samples, each tight enough to catch a factor of 2, a swapped edge or a wrong sign.
     - test_wake_takes_the_pulse_after_a_late_outlier, test_wake_still_moving_at_the_end_fails,
       test_convert_window_starts_exactly_at_the_limit, test_word_sample_times_count_every_word_read
       and the other new measurement tests
   * - 18
     - convert and offset took pairs after a fixed 40 us, while wake_up allows 50 us, so a slower
       wake would average unsettled pairs into two rows. At ff, 1.98 V and 85 C with high resistors
       and capacitors the period at zero input is 27.4 us, and convert held only two settled pairs
       at -0.5b.
     - serious
     - Pairs must begin at least 50 us after the PD release, which the measurement finds in v(pd) of
       the waveform, and three are needed. convert runs 200 us at plus and minus 0.5b and 162 us at
       zero input, and offset 162 us, which holds three pairs at 27.4 us/(1 - (x/b)^2).
     - conversion_error, period_typical, duty_offset; convert bench at tt, slow_cold and fast_hot,
       2026-12-20 (three pairs at plus and minus 0.5b at slow_cold)
   * - 19
     - PD and EN came from ideal sources with no source impedance. The ramp bench left Y without the
       Ra/Rb divider, the startup bench loaded the bias outputs with 1 um devices where the mirror
       inputs are 4 um long, and the hysteresis bench used a 1000 um Rf where the integrator's is
       1026 um.
     - moderate
     - PD comes from sky130_fd_sc_hd__buf_1 on the logic supply, driven with 1 ns edges, and RDY of
       the bias block is the enable in the ramp and hysteresis benches. The benches instantiate the
       real next blocks: nerasdm_schmitt on Y in ramp, an OTA and a Schmitt trigger on each pair of
       bias outputs in startup, and nerasdm_integrator_network on Z and Y with its virtual ground at
       VCM in hysteresis.
     - ramp, hysteresis and startup benches at tt, slow_cold and fast_hot, 2026-12-20; every
       whole-converter bench
   * - 20
     - The powerdown bench held PD from time zero and never saw the state that a running loop
       leaves. After a burst at tt the five pin currents average 688 nA in the first 4 us after PD
       rises, 109 nA from 4 to 10 us and 22 nA from 20 to 40 us. No bench pulsed PD while the loop
       ran or dipped the supply with PD low.
     - moderate
     - powerdown enters PD at 40 us from a loop running at full-scale input and averages the pin
       currents from 20 to 40 us after PD rose. wake adds a 1 us PD pulse at 35 us while running at
       -0.5b, and startup a dip to 0.5 V for 20 us with PD low. Each bench takes the worst of its
       cases and prints each case's own figure.
     - powerdown_current, wake_up and bias_startup; powerdown, wake and startup benches at tt,
       slow_cold and fast_hot, 2026-12-20 (21.9, 21.1 and 33.6 nA after entry, the pulse case 12.4,
       15.8 and 9.7 us, the dip settled 0.61, 0.61 and 0.31 us after the supply returned)
   * - 21
     - The design notes placed every mirror device of the bias in the 7 um bin, though the detector
       and delay copies are 1 and 2 um wide, and gave the wake run as 125 us after release in one
       place and 120 us in another. Two rows of the block-bench table named no figure.
     - minor
     - The notes and the review now say which devices sit in the 7 um bin and that the wake run is
       125 us long with the release at 2 us, 123 us after it. The table names td_up_ns, td_dn_ns,
       ron_p_kohm and ron_n_kohm of the hysteresis bench.
     - none, documents only
   * - 22
     - The OUT load inverter of the whole-converter benches and the RDY load inverter of the startup
       bench were wired with their output on the supply pin and their ground pin open. The well was
       forward biased, the load supply drew 6.3 mA at tt, and OUT saw no real inverter input.
     - moderate
     - Both loads follow the kit's pin order, A VGND VNB VPB VPWR Y.
     - every whole-converter bench and the startup bench at tt, 2026-12-20
   * - 23
     - The ramp bench timed the integrator from the first time Y fell 50 mV below VCM. On the
       extracted core the switches' release kicks Y past that point for a few nanoseconds, so the
       bench gave an effective R C of 12.00, 21.06 and 9.76 us at tt, slow_cold and fast_hot, 28 to
       84% above the slope of the ramp itself (9.40, 11.47 and 7.60 us). The model is to take its
       R C from this bench.
     - serious
     - The bench times the ramp from -100 to -300 mV, starting 1 us after RDY.
     - ramp bench at tt, slow_cold and fast_hot, 2026-12-20 (the figures in the README);
       model_period
   * - 24
     - Rin and Rf were shortened until the extracted period read 20.2 us at tt, but Magic counts
       437 fF between the integrator's plates and 82 fF across the Miller capacitor where the MIM top
       plate shields the metal4 from the metal3. With those two removed the period was 19.33 us, 0.33
       us inside the limit, and the phase margin at ss, 1.62 V, 0 C with low passives fell from 63.7
       to 60.6 degrees with the real peak load.
     - moderate
     - Rin and Rf are 16 segments of 58.58 um, between the two netlists, and the nulling resistor is
       76 kOhm. The period at tt is 20.43 us on the extracted core and 19.55 us with the two
       capacitors removed, and the margin at ss with low passives is 65.1 degrees with the real load.
     - period_typical (signoff run signoff/nerasdm.toml, 2026-12-20); convert at tt with the two
       capacitors removed from the extracted netlist; loop bench in make crossings, 2026-12-20
   * - 25
     - The loop bench's load of 1.5 uA was sized for R = 1 MOhm. The real peak output current,
       0.9 V/Rin plus 0.9 V/(Ra + Rb), is 1.56 uA at tt and 1.92 uA at ss with low passives, where
       the margin was 62.7 degrees with it against 63.7 with the bench's load.
     - minor
     - The load resistor is 316 um of res_high_po, 1.6 uA at tt, and follows R across corners.
     - integrator_phase_margin; loop bench in make crossings, 2026-12-20
   * - 26
     - The documents contradicted the design: the README's results came from the schematic and
       described lvt loads, 1.0 MOhm and four 34 um capacitor units, the pending list still named the
       drawn core as not built, and case 5 named lvt for the output PMOS.
     - minor
     - The README's tables come from the extracted runs, the pending list holds only what is not
       built, and case 5 gives both load types.
     - none, documents only
   * - 27
     - The port table promised at most 1.2 uA from VREFP or VREFN while running. The peak is
       0.6 V/Rf plus 0.9 V/(Ra + Rb), from the kit's resistor values 1.24 uA at tt, 1.36 uA at
       fast_hot and 1.53 uA at ss with low passives. The mean stays below 0.8 uA.
     - minor
     - The port table gives the peak and the mean with the worst case.
     - none, a calculation from the resistor values
   * - 28
     - A reader stall across a saturated high loses the saturated word. The rest of that high, 477
       counts with overrun set, pairs with the next low, and the decoder gives 0.25 V at zero input.
     - moderate
     - A word that replaces a lost saturated word is marked partial, so its pair is dropped.
     - logic bench (the stall across a saturated high)
   * - 29
     - The convert bench never compared the counted words with the edges, and a run whose words at
       slow_cold were 4 counts short in every word with bit 2 set passed.
     - moderate
     - Each settled word pair must match its edge pair within one count a width, or the bench fails.
     - convert bench; tests of the word path
   * - 30
     - The datasheet named the signoff run as the source of word-decoded errors that came from a later
       run, and that signoff run was older than the tree.
     - minor
     - Every figure of the datasheet and the README comes from the runs of the final tree.
     - none, documents only
   * - 31
     - The model's r_in is Z's load, Rf with the Ra and Rb divider, but it also loads VIN, where only
       Rin is. The input moves by about 0.025% FS at 0.5b.
     - minor
     - The datasheet says so. No row is affected.
     - model_duty
   * - 32
     - ``make run``, the README's first command, stopped on a fresh clone with "there is no file
       build/layout/nerasdm_core.gds", because it ran the convert bench without drawing the layout
       that the configuration reads.
     - moderate
     - ``make run`` builds every view that it needs first, and CI runs it on its clean checkout
       before ``make test``.
     - CI (``.ci/run``)
   * - 33
     - The core's layout script assigned a metal2 track and a metal3 trunk to every net by a rule
       computed from the netlist, a router in all but name. It left a 182 by 388 um core, mostly
       empty, with 17 to 27 fF on each of the Schmitt trigger's inner nets and a comparator delay of
       about 210 ns at each threshold.
     - serious
     - Every block is drawn by a script of its own with every device group and wire at a written
       place. The Schmitt trigger's inner nets carry 3.2 to 4.8 fF, the delays are 97 and 78 ns at
       tt, the core is 23,501 um2 and the whole macro 32,469 um2.
     - comparator_delay_down, comparator_delay_up; the area goal of nerasdm_macro
   * - 34
     - The PD pin reaches only gates (the bias's enable, clamps, start-up NOR and resets), with no
       antenna diode.
     - moderate
     - The kit's diode sky130_fd_pr__diode_pw2nd_05v5 sits at the pin, in the schematic and in the
       drawing.
     - LVS of nerasdm_macro
   * - 35
     - Magic counted the MIM top plate's metal4 over the bottom plate's metal3 as 437 fF between X
       and Y and 82 fF across the Miller capacitor, and the period was centred between that netlist
       and one without it.
     - moderate
     - Each top plate is contacted along one edge, which leaves 40 fF and 4.4 fF in the extraction,
       and the period is centred on the one netlist.
     - period_typical; extraction of the integrator
   * - 36
     - After PD entry the supply current falls roughly as 1/t for tens of microseconds while the OTA's
       PMOS gates drift towards VDD, so the window figure does not give the settled current.
     - minor
     - The powerdown bench also prints i_settled_na, the five pins' current 180 to 200 us after
       entry.
     - powerdown bench
   * - 37
     - bias_startup measures settling against the block's own final value, so a bias current 14%
       high (one of the eight resistor segments left out of the drawing) passes it. The active
       current then moves from 9.5 to about 10.8 uA of 20 and the period by under 0.1 us.
     - serious
     - The bias's configuration holds ib_ua within 5% of its schematic value at each corner, and the
       missing segment is its planted fault. signoff's LVS, which compares a merged string's length,
       sees the slip as well.
     - bias_current_tt in the fault run of nerasdm_bias
   * - 38
     - The first budget of 10 uW for the counting logic lay below the plan's own floor: seven flops at
       20 MHz (5.7 uW), three gates (1.5 uW), the gated upper counter bits (3.6 uW), the 20 MHz clock
       net (2.6 uW) and one root buffer (3.4 uW) make about 17 uW.
     - serious
     - The budget is 16 uW at tt, from a table of sinks and their clock rates, and the clock tree is
       built of clkbuf_1 alone. The routed block draws 15.47 uW.
     - flow_power; the flow's table of sinks
   * - 39
     - Upper counter bits on a divider or on a gate that opens on the carry alone cannot restart at an
       emit. An edge at count 200 leaves the upper bits at 100, so the next width starts at 201 and a
       true 200 reads 400.
     - serious
     - The upper bits' gate opens on the carry out of the bits below, on an emit and on the first
       cycle of a PD clear, and reset clears them directly.
     - logic_bench (half its widths are even); flow_netlist_bench
   * - 40
     - valid and capture_full change when no word moves. Gated on move, ack no longer clears valid and
       the reader takes a word twice. Gated on emit, capture_full never clears and every word repeats.
     - serious
     - Each flop group has a gate and an enable of its own: capture on emit, capture_full on emit or
       move, the output register on move, valid on move or ack, fresh on emit or the first cycle of a
       PD clear.
     - logic_bench, with its reader stalls and ack in the cycle of arrival; the planted fault
       valid_gate_without_ack
   * - 41
     - The power figure would not reflect the bench's activity. The stock flow reads no waveform and
       has no tt corner, a waveform of the RTL annotates only the ports, and independent toggles put
       emit at 0.47 of the cycles instead of about 1 in 200, which adds about 5 uW that does not exist.
     - serious
     - The logic bench runs on the routed netlist with the kit's cell models. The flow's report adds a
       tt corner, reads the SPEF and that waveform, and stops unless every pin takes its activity from
       it (513 pins). The capture group's clock power is 0.07 uW, its gate and 14 flops.
     - flow_power; flow_netlist_bench
   * - 42
     - Generated clocks declared on the gates' outputs are timed as ideal after clock tree synthesis,
       so the buffer below a gate drops out of the hold check while the repair keeps only 0.1 ns of
       margin.
     - serious
     - No clock is declared on a gate's output. clk propagates through the kit's dlclkp cells, whose
       Liberty carries their checks, and the flow's report stops if any clock but clk is declared. Its
       log holds the hold paths into the capture register with the whole clock path through both
       gates.
     - flow_hold_slack; the flow bench's clock check
   * - 43
     - A channel held in PD in nerasdm2 draws its full current. With PD2 high and PD1 low the bias runs,
       the second channel's lines keep 0.5 uA flowing into core 2, and the OTA's power-down tie makes
       its output stage mirror the sink whenever its bias input carries current, about 5.8 uA more at tt
       and 8 uA at fast_hot, against a row of 0.2 uA.
     - serious
     - Each channel's two bias lines pass a 1 um PMOS switch that its PD opens, an NMOS clamp holds
       its OTA's bias input low in PD, and its EN rises one ready delay (a copy of the bias's own) after
       its lines close. With one channel in PD, nerasdm2 draws -0.0006 to 0.0176 uA more than nerasdm.
     - nerasdm2_idle_current at tt and fast_hot; nerasdm2_wake_up and nerasdm2_handover_wake; the
       planted fault line2_gated_by_pd
   * - 44
     - The run meant to show pulling or locking between the channels could not show it. Channels
       released by the same edge with mirrored netlists run in lockstep from the first edge, and a
       period difference left by extraction (under 0.1%) beats over more than 20 ms, against a run of
       0.3 ms.
     - serious
     - The pulling bench releases channel 2 a quarter and a half period after channel 1, at 0 and at
       +0.4b, prints the phase difference at the start and end of the run, and each channel's decoded
       shift from the one-channel macro simulated beside it. The phase moves by 0.0 to 8.2 degrees
       over a run, and each channel decodes within 0.079% FS of the one-channel macro.
     - nerasdm2_pulling at every corner
   * - 45
     - The comment on the Schmitt trigger's divider said that LVS merges each string and never compares
       resistor bodies. signoff's LVS compares a merged string's total length within 1%.
     - minor
     - The comment says so, and the schematic lists exactly the drawn rows.
     - lvs of nerasdm_core; the planted fault short_rb_string
   * - 46
     - nerasdm could not be powered where a user places it. VDD and VSS were 0.6 um metal3 stubs at one
       corner of the bottom edge, under the LEF's metal4 obstruction, and the bias took them over 0.4 um
       wires about 200 um long. In a small sky130hd floorplan with the platform's stock power grid,
       pdngen found both pins 99.1% blocked on metal4, and check_power_grid found VDD and VSS of the
       macro unconnected.
     - serious
     - VDD and VSS of nerasdm and nerasdm2 are metal4 stripes 1.6 um wide over the macro's height, with
       no metal5 in the macro, and 1 um wires feed the cores from metal2 bars joined to the stripes. The
       placement bench places each LEF under the stock grid and counts the supply nets left open.
     - placement_supply (0 open nets for nerasdm and nerasdm2)
   * - 47
     - The wake-up figure is timed to the rising edge of the first settled high pulse, so the first
       whole settled pair ends about one period later, which the results did not say.
     - minor
     - The README's and the datasheet's wake-up rows say it.
     - wake_up, nerasdm2_wake_up
   * - 48
     - The power-down window rows held for the benches' PD entry alone, other phases exceeding 200 nA
       at slow_cold, and model_duty's pairs were reversed.
     - minor
     - Each row names its entry, and the pairs are swapped.
     - powerdown and model benches
