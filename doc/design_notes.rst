Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix that is now
in the circuit or bench. The figures come from the block's own bench (startup for the bias, loop,
ramp and offset for the OTA and integrator, hysteresis for the Schmitt trigger and driver, and for the
bench entries the wake or powerdown bench that each names) at the corner named, run on the version
that failed, on 2026-12-20. The settled-pair entry quotes the review of the first cut instead.

Bias
----

Output ratio of 1.58 instead of 2
   The 4 um core devices and the 8 um outputs fell in different width bins of the kit's model.
   The devices of the reference core and the four outputs now sit in the bin of 7 um and wider.
   The detector and delay copies are 1 and 2 um wide and lie in other bins, so their currents are
   only loosely ratioed. The detector only has to decide when the injector stops, and the RDY delay
   that the copy sets is measured by the startup bench.

No model for a 30 um injector
   ngspice reported 'could not find a valid modelname', because nfet_01v8 has no bin longer than
   20 um at w = 0.42 um. The injector is 12 um long.

Power-down current of 119 nA at fast_hot
   Minimum-length logic gates leak 18 to 64 nA each at ff and 85 C. Every logic and switch device
   of the bias is 1 um long, which leaves 0.36 nA.

RDY before the current had settled at fast_hot
   A strong injector overshot to five times the final current, and the ready delay integrated the
   overshoot. The delay node is now held in reset while the injector conducts, the injector is
   longer, and the mirror lengths were halved to cut their gate capacitance.

Ringing read as a settling error
   Trapezoidal integration rang on the start-up bench's sense sources and read as a 5% current
   error for the whole window. The bench uses Gear integration.

RDY held through a supply dip
   In the startup bench's dip to 0.5 V with PD low, RDY stays at the supply, because the ready delay
   keeps 0.67 V and the first inverter cannot switch at 0.5 V. When the supply returns, RDY follows
   it up to about 1.27 V for 0.6 us while the bias current is still zero, until the start-up
   injector fires, resets the delay and drops RDY. RDY then rises again 2.5 us later on a
   settled bias (startup bench at tt, 2026-12-20). No change was made: below about 1.2 V nothing in
   the core works, and the core is held again before the loop can start. A supply monitor of the
   chip is the proper guard, and a second channel sharing the bias should be checked against it.

Output current 5% higher once split into drawn units
   The single 16/2 output PMOS fell in another model bin than the 8/2 diode and carried 1.88 times
   the branch current, not 2. Drawn as two 8/2 units a side, each output copies the diode exactly,
   and with the ratio device as eight 8/2 units ib_ua rose from 0.506 to 0.532 uA at tt, from 0.417
   to 0.434 uA at slow_cold and from 0.674 to 0.712 uA at fast_hot (startup bench on the schematic,
   2026-12-21). The bias's current rows are set about the new values.

No start-up after the supply ramp without wire loads
   With the 5 fF wire load gone from the detector node, the drawn bias stayed at 1 to 3 pA after the
   startup bench's 100 us supply ramp, on the schematic and on the extraction. At zero current the
   detector node settles at 0.86 V at tt between the leakage of its two copies, so the NOR never
   fires the injector; the load had held it low, and the drawn wiring gives only 3 fF. A 2 by 2 um
   MIM capacitor (about 8 fF) on the node restores the start. The ramp needs at least 2.5 fF at tt,
   and 3 and 4 um capacitors slowed the recovery from the supply dip at slow_cold to 7.35 us, so 2 um
   is kept. The start still relies on that charge through the ramp, so a much slower ramp than the
   bench's is not covered.

OTA and integrator
------------------

Mirror ratios off by 20%
   Single wide mirror devices against a 2 um diode gave 1.76 and 3.74 uA, through the diode's
   narrow-width effect. Every mirror is now built of 2 um units.

Phase margin of 30 degrees at tt
   The nulling resistor of 11 kOhm was below 1/gm of the output PMOS, so the zero stayed in the
   right half-plane, and 4 um loads put a mirror pole near 6 MHz. The loads are 14/3, the nulling
   resistor 65 kOhm and the Miller capacitor 1.25 pF.

Phase margin of 24 degrees at slow_cold with a larger nulling resistor
   With gm1 Rz above 1 the loop gain flattened above 0 dB past the zero and the crossover jumped to
   10 MHz. The nulling resistor is kept below 1/gm of the input pair.

Jump of 0.49 V on Y at release
   With the output PMOS gate pulled to VDD in PD and the bias already on, the output sink pulled Y
   down for 0.5 us when EN rose, which would trip the comparator early. In PD the gate is now tied
   to the load diode, so the output PMOS mirrors the load current (zero with the bias off, equal to
   the sink with it on).

Duty offset of -1.49 to 1.63% FS at tt
   The OTA's input offset counts twice in the duty, and weighting each device's threshold mismatch
   by its gm puts 1.5 mV of the 1.6 mV input sigma in the lvt loads. They match about three times
   worse per root area than the input pair and ran at gm/Id 15, weighted by gm_load/gm_pair = 0.64.
   The loads are now pfet_01v8 of 6/7 at gm/Id 11 (weight 0.44) and the pair is 32/3, which gave
   -0.58 to 0.72% FS on the schematic, before the core was drawn.

Phase margin of -2 degrees at fast_hot with 4/16 lvt loads
   Long lvt loads cut their weight to 0.24, but the output PMOS, built of the same units, then had
   a 1.4 pF gate and an fT near 2 MHz, so the second pole sat below the crossover. Regular Vt
   matches about twice as well per root area, so a weight of 0.44 is enough, and its 6/7 unit is
   about three times faster.

Phase margin of -32 degrees with twice the first-stage current
   At 1.5 uA a side the same 3 uA output stage needs only two load units, and its gm fell to half
   that of the input pair. No nulling resistor under 1/gm of the pair then makes a left-half-plane
   zero. The first stage stays at 0.75 uA a side.

Phase margin of 25 degrees at fast_hot with split-length loads
   With the Miller capacitor taken to the midpoint of the split output-side load and no nulling
   resistor, the crossover stayed near 4.5 MHz at tt for capacitors of 0.8 to 1.8 pF, so the
   capacitor did not set the dominant pole. The Miller capacitor with its nulling resistor is kept.

Phase margin of 62 degrees with four output units
   With the 6/7 loads the output stage of four units at 3 uA gave 61.5 degrees at fast_hot, short
   of the 65 degrees kept for the layout's parasitics. It is now six units at 4.5 uA with a
   nine-unit sink, which adds 1.5 uA to the active current.

Phase margin of 64 degrees at slow transistors with low passives
   At ss, 1.62 V and 0 C with low resistors and capacitors (make crossings), the low resistors
   raise the bias current and the low capacitors shrink the Miller capacitor, so the loop crosses
   over near 2 MHz with slow transistors. The Miller capacitor grew from 29 to 30 um square, which
   gives 67.4 degrees there and 73.8 at fast_hot.

Schmitt trigger and driver
--------------------------

Comparator delay of 371 and 847 ns
   The first cut, a mirror-loaded pair with a PMOS gain stage, had to slew 0.9 V onto 130 fF with
   0.25 uA. Diode loads with a cross-coupled pair at two thirds of their size, mirrored to one
   small output node, give 75 to 111 ns.

Power-down current of 224 nA at fast_hot
   Minimum-length pfet_01v8 logic and pfet_01v8_lvt mirrors leak several nA each at ff and 85 C.
   Logic PMOS are 0.35 um long, and a header cuts the lvt output mirrors from VDD in PD, which
   leaves 1.2 nA.

Dead time of 0.3 ns at fast_hot
   Measured at the switches' real turn-off levels, the break-before-make margin was thin. A
   long-channel inverter pair in each feedback path gives 1.6 ns or more.

Layout
------

The entries below were met while the core was drawn with ``layout/nerasdm_core.tcl``. The DRC and LVS
figures come from ``signoff run signoff/nerasdm_core.toml --only drc,lvs,pex`` and the periods from
``signoff sim signoff/nerasdm.toml convert --corner tt``, each run on the failing version on 2026-12-20.

MIM units of 34 um
   The kit's capacitor generator stops at 30 um a side. The integrating capacitor is now eight 24 um
   units (9.36 pF, as the four 34 um units gave) in a 4 by 2 array, and the Miller capacitor fits one
   unit.

LVS width mismatch on the split pair and loads
   The pair and loads were drawn as halves of the schematic's single devices, and LVS reported W=8
   against W=16. Parallel devices merge into a multiplier, never into a wider device, so a device
   drawn in units must be written in units. The schematic now lists every unit of the pair, the
   loads and the two halves of the output PMOS as an instance of its own, which also gives each unit
   its own mismatch draw.

Resistors extracted as res_generic_po
   LVS found three generic poly resistors and too few res_high_po. Magic writes the resistor implant
   of a generated cell only the first time that it writes the cell in a session, so the block written
   second lost it. The script now writes the core alone, and make writes each block from its saved
   view in a fresh session.

Divider shorted at S
   Ra and Rb meet at S, so a walk along the connections made one chain of 24 segments and put the
   jumpers of both strings on one metal2 track, where they overlapped. Each string now has a track of
   its own, and a resistor row names its strings by their end nets and segment count.

Via enclosure errors at every stub
   A 0.26 um square via1 gave the 0.055 um enclosure on all sides but not the 0.085 um that one
   direction needs (met2.5, via.5a). Stub vias are 0.26 by 0.32 um, and the vias on the resistor pads
   0.32 um square.

P-diffusion over 15 um from a tap
   Magic's full rules flagged the 14 um fingers of the first output PMOS (LU.3). Every device row
   now has a tap stripe below and above it.

Wide metal spacing at long gates
   A gate stub as wide as the contact of a 4 um gate made metal1 over 3 um wide, which needs 0.28 um
   to its neighbours. Gate stubs are at most 0.26 um wide.

Block pins in the trunk area
   The pins of a placed block were shifted by the core's row origin and not by the block's own
   lower left, so they landed on the core's trunks. A block now records its bounds when it is drawn.

Capacitor array off its place
   The generator drew the 4 by 2 MIM array 81 um left of the box. Every generated device is now moved
   to its place after it is drawn.

Extracted period of 21.8 us at tt
   The schematic gave 20.0 us and the first extracted core 21.8 us, over the 21 us limit. Magic adds
   442 fF between the integrator's plates, because it counts the metal4 of the top plate over the
   metal3 of the bottom plate, which lengthens R C by 4.7%. The Schmitt trigger's inner nets carry
   17 to 34 fF of wiring, where the schematic had 5 fF, so each threshold's delay grew from 78 and
   96 ns to 206 and 220 ns (hysteresis bench, extracted). A wider track pitch cut the period only to
   21.6 us. Rin and Rf were first shortened to 16 segments of 57.83 um for 20.2 us. The MIM top plate
   shields most of that metal4 from the metal3, so a later review removed the plate overlap from the
   extracted netlist and found 19.33 us, too close to the lower limit. Rin and Rf are now 16 segments
   of 58.58 um (0.95 MOhm), which gives 20.43 us on the extracted core and 19.55 us without the plate
   overlap. The schematic without any layout runs at 18.84 us.

Phase margin of 62.6 degrees at ss with low passives
   With the loop bench's load raised to the real peak output current (1.6 uA at tt), the extracted
   integrator had 62.6 degrees at ss, 1.62 V, 0 C with low passives (loop bench of make crossings),
   and a review estimated about 2 degrees less without the plate overlap. A 76 kOhm nulling
   resistor gives 65.1 degrees there and 69.4 at fast_hot. At 86 kOhm the crossover jumped past the
   zero to 3.2 MHz at fast_hot and the margin fell to 64.8 degrees.

Linearity steps too short at slow_cold
   With the slower extracted loop a step at slow_cold held four pairs where the measurement needs
   five (signoff run signoff/nerasdm.toml, duty_linearity). The steps now last six periods of their
   input at 30 us.

Ramp timed on the release kick
   On the extracted integrator the ramp bench gave an R C of 12.0 us at tt and 21.1 us at
   slow_cold. At release the falling edge of the switches' disable net couples 9.5 fF into the OTA
   output and 4 fF into X, and kicks X and Y down by 59 to 75 mV for a few nanoseconds (x_low_mv),
   which crossed the bench's first threshold at -50 mV. The bench now times the ramp from -100 to
   -300 mV, starting 1 us after release, and gives 9.40, 11.47 and 7.60 us. The kick recovers within
   1 us and is part of every wake-up figure.

Loop gain crossing at 90 Hz
   With the loop opened at YOTA, the first operating-point path ran from Y through 10 MOhm to Z, with
   Z held to VCM by 1 uF. That capacitor cut the path at a few hertz, the loop gain fell through
   0 dB near 90 Hz, and the bench read its margin there. The path now runs through a 1 GH choke
   from Y to VIN, with VIN held at AC ground by 1 F, so it acts only at DC.

Hand-drawn macro
----------------

The entries below were met while the blocks were drawn again by hand placement, each by a script of
its own (``layout/nerasdm_bias.tcl``, ``nerasdm_integrator.tcl``, ``nerasdm_schmitt.tcl``,
``nerasdm_driver.tcl``, ``nerasdm_core.tcl`` and ``nerasdm.tcl``), on 2026-12-21. The DRC and LVS
figures are those of signoff on the block alone.

Resistor strings open in LVS
   A 0.26 um via1 whose centre lay off the 5 nm grid was written 0.255 um wide, and Magic drew no
   cut in it, so whole resistor strings of the integrator were open. Via centres are now put on the
   grid first.

Device generators failed on a script's own proc
   A Tcl proc named ``snap`` in the integrator's script replaced Magic's own command, which the kit's
   generators call, and they stopped with "key pdiffc not known". The proc was renamed.

Via enclosure errors on resistor pads
   A via1 on a 0.25 um resistor pad broke the one-direction enclosure rules of metal1 and metal2
   (Magic via.5a and met2.5, KLayout m2.5). Every such via is now 0.26 um with 0.26 by 0.32 um of
   metal around it.

Resistor length mismatch in LVS
   signoff's LVS merges a series string and compares its total length within 1%, so a string one
   segment short, or a resistor folded on the drawing alone, fails LVS as well as the extracted run.
   The schematics list exactly the drawn segments: Rin and Rf as 17 segments of 55.08 um (an odd
   count, so that each string begins at the switches and ends at the top), Rz as three of 24.48 um,
   and the bias resistor as eight of 32.14 um.

Metal4 over the MIM plates counted as capacitance
   The first drawing contacted each MIM unit's top plate over its whole area, and Magic counted that
   metal4 over the bottom plate's metal3: 437 fF between X and Y and 82 fF across the Miller
   capacitor, where the top plate in fact shields them. Each top plate is now contacted along one
   edge only (the generator's ``ccov``), which leaves 40 fF between X and Y and 4.4 fF across the
   Miller capacitor, so the period no longer has to be centred between two netlists.

Bias current dipping 6% when RDY rose
   On the extracted bias the startup bench's settling grew from 1.1 to 2.8 us at tt and RDY came
   0.2 us before it. The current had settled within 5% by 1.27 us, but RDY enables the Schmitt
   triggers, whose bias inputs then rise about 0.6 V from VSS. That step coupled into gate_p through
   the output tracks (3.1 and 1.9 fF from IBSP2 and IBCMP, where the gate_p track ran between the
   outputs) and dipped the current by 6.2% just after RDY, against 2.3% on the schematic. A larger
   delay capacitor only moved the dip with RDY. The gate_p track now leaves the output bundle, a
   14 by 20 um MIM capacitor holds gate_p to VSS, and the delay capacitor is 14 by 16 um. The dip is
   at most 4.3% (slow_cold_low_passives), and RDY follows the settling by 0.55 to 3.1 us at the three
   corners and four crossings. The capacitor goes to VSS, because to VDD it held the mirror off after
   the supply dip and the restart at slow_cold took 14.7 us.

Comparator's inner nets stuck near 5 fF
   Shortening the wires of left and right stalled at 4.9 and 5.1 fF, because about 3.7 fF of each
   net's extracted total belongs to the devices themselves (about 0.8 fF on a 4 um drain and 0.32 fF
   for the generator's gate contact on a 1 um gate). The six lvt loads now have a small gate contact
   of their own, which saves about 0.1 fF a gate and leaves 4.59, 4.77, 3.21 and 3.67 fF on left,
   right, decide and turn (``signoff extract`` of the Schmitt trigger). Placing the pair's and the
   cross-coupled pair's drains side by side on the axis doubled the coupling between left and right
   from 0.62 to 1.22 fF, so the drains stay apart. The comparator and driver delays are 97 and 78 ns
   at tt on the extracted blocks (hysteresis bench), against about 210 ns in the channel-routed
   drawing.

Generated cells read at half size
   Magic writes a generated cell that has no contacts in lambda, without a magscale line, and the
   rectangle reader divided every file by the half-lambda scale. The reader now takes the scale
   written in each file.

Pin clipped by a via stack
   A pin box drawn over a via stack came out 0.05 um wide on the driver's VREFN, although LVS still
   matched. Pin boxes stay clear of via stacks.

Core could not read the Schmitt trigger
   The Schmitt trigger's script placed its resistor segments without writing them to disk, so its
   own GDS was whole but the core's session found no file for them and wrote an empty GDS. Every
   block script now ends with ``writeall force``.

Y shorted to Z in the core
   The first core drawing took Z from the Schmitt trigger's metal2 pin up through a via2, and that
   via's metal3 touched the Schmitt trigger's own Y wire, which runs on metal3 just under the pin.
   LVS found one net for Y and Z. Z now leaves that pin on metal2, on the channel's lowest track.

LEF twice the size of the macro
   Magic's LEF took its size from the metal, 0.2 um short of the resistor implant at the top, so the
   top sets its bounding box. The first value was given in half-lambda and doubled the box, and a
   ``writeall`` in the top's session rewrote the blocks' saved views with it. The box is now given
   in lambda and the top saves only itself.

Period of 19.05 us at tt after the redraw
   With the comparator delay down from about 210 to under 100 ns, the plate overlap gone and the
   drawn bias's current 5% higher, the whole extracted macro ran at 19.05 us (convert bench at tt).
   Rin and Rf were lengthened from 55.08 to 58.2 um a segment, which gives 20.05 us.

Benches
-------

Wake-up figure missing at slow_cold
   At -0.5b a period is 31 us at slow_cold, so a 120 us run held only three high pulses after
   release, and the measurement asked for four. The run is now 125 us long, 123 us after the release
   edge at 2 us, and the measurement takes the settled width from the last two of at least three
   pulses.

Two settled pairs at -0.5b
   The convert bench took the pairs after a fixed 40 us and ran 150 us. The review of the first cut
   found a period of 27.4 us at zero input at ff, 1.98 V and 85 C with high resistors and
   capacitors, where only two pairs fitted at -0.5b, and a wake-up slower than 40 us but within the
   50 us limit would have been averaged into the decoded input. Pairs now begin at least 50 us after the PD release that the measurement finds in
   v(pd), three are needed, and convert and offset run long enough for three pairs at a period of
   27.4 us/(1 - (x/b)^2).

Load inverters wired in the wrong pin order
   The OUT load of the whole-converter benches and the RDY load of the startup bench had their
   output on the supply pin and their ground pin on an open net, because the kit cells take
   A VGND VNB VPB VPWR Y. The well of the inverter was forward biased, and the load supply drew
   6.3 mA at the operating point of the powerdown bench at tt, while OUT saw no real input. Both
   loads now follow the kit's pin order.

Power-down current missed after a burst
   With PD held from time zero, the powerdown bench gave 0.21 nA at tt and never saw the state
   that a running loop leaves. Entered from a loop running at +0.5b, the current of the five pins
   averages 688 nA in the first 4 us at tt, 109 nA from 4 to 10 us and 21.9 nA from 20 to 40 us,
   because the OTA's PMOS gates drift towards VDD through the off mirror and the current decays
   roughly as 1/t. The bench now enters PD from a running loop and averages 20 to 40 us after PD
   rose.

Counting logic flow
-------------------

Flow check stopped on three drivers without parasitics
   The first check of the routed nerasdm_tdc stopped because report_parasitic_annotation listed
   clkload0 to clkload2 as unannotated drivers. These are dummy loads that the clock tree builder
   adds to balance its branches. Their outputs drive no net, so 6_final.spef holds nothing for them.
   The check now stops only at a driver whose net exists and has no parasitics.

Counting logic power
--------------------

The entries below were met while nerasdm_tdc was given clock gates to bring its power under the
project's budget of 16 uW at tt. Each figure is power_uw of ``flow/run.sh`` (``make flow``) on the
version named, run on 2026-12-21: OpenSTA at tt (``sky130_fd_sc_hd__tt_025C_1v80``) on the routed block
with its SPEF, with the switching activity of the logic bench run on the routed netlist. The same
script measured the logic as it stood before the change at 70.45 uW, and the final version at 15.47 uW.

.. list-table:: Sinks at tt before and after, from the same script
   :header-rows: 1

   * - Sinks
     - Before: cells, clock
     - Before: power
     - After: cells, clock
     - After: power
   * - synchronizer and edge flops (asdm three, pd two)
     - 5, 20 MHz
     - 4.04 uW
     - 5, 20 MHz
     - 4.04 uW
   * - running
     - 1, 20 MHz
     - 0.81 uW
     - 1, 0.25 MHz
     - 0.01 uW
   * - counter, lowest bits
     - 1, 20 MHz
     - 1.69 uW
     - 2, 20 MHz (Johnson code)
     - 2.44 uW
   * - counter, upper bits
     - 9, 20 MHz
     - 7.94 uW
     - 8, 4.95 MHz
     - 1.93 uW
   * - capture, output, valid, capture_full and fresh flops
     - 31, 20 MHz
     - 25.17 uW
     - 31, 0.08 to 0.16 MHz
     - 0.14 uW
   * - clock gates (sky130_fd_sc_hd__dlclkp_1)
     - none
     -
     - 2 on clk, 5 on the word clock
     - 1.72 uW
   * - clock buffers, dummy clock loads
     - 5 clkbuf_16, 3 clkbuf_1
     - 29.68 uW
     - 3 clkbuf_1
     - 3.12 uW
   * - hold buffers
     - 4
     - 0.01 uW
     - 31
     - 1.04 uW
   * - other logic
     - 87 cells
     - 1.11 uW
     - 73 cells
     - 1.02 uW
   * - total
     -
     - 70.45 uW
     -
     - 15.47 uW

Only port activities read from the waveform
   The first power run annotated 20 pins, the ports, and left 505 to OpenSTA's propagation, because
   the bench dumped only the nets of the netlist's own scope, and OpenSTA matches a waveform signal
   to a pin by the cell's scope and pin name. The bench now dumps two levels, the nets and every
   cell's pins, and the flow stops unless every pin takes its activity from the waveform.

31.2 uW with a gate for each flop group
   The first gated version put one dlclkp on clk for each of six groups. Clock tree synthesis took
   the gates for macros, split clk into a macro tree and a register tree, built an H-tree of three
   buffers on every gated clock with two or more sinks, and balanced the trees' latencies with seven
   delay buffers at 20 MHz: 25 clock buffers drew 15.0 uW. The six gates drew 3.75 uW, since each
   gate's clock pin runs at 20 MHz even for a single flop, and the nine upper counter bits at 10 MHz
   drew 4.3 uW.

30.9 uW with the word gates behind one gate
   The five word groups' gates now hang from one gate that opens on any word event, and the upper
   counter bits load in two stages (one bit at 10 MHz, the rest at 5 MHz). The gates fell to 2.5 uW,
   but clock tree synthesis now inserted 16 delay buffers, and still 15 with
   ``-delay_buffer_derate 0``. With ``-no_insertion_delay`` and no dummy loads the figure was 21.4 uW, with
   18 clock buffers in H-trees on clk and on the gated clocks (6.3 uW) and 60 hold buffers.

18.4 uW with a tree on clk alone
   Clock tree synthesis now builds its tree on clk alone (``-clk_nets clk``) of clkbuf_1, and each
   gated clock drives its few flops from the gate cell. The tree is a root and two leaf buffers,
   3.1 uW, the fewest that its H-tree gives for nine sinks. Hold buffers then drew 1.9 uW. The
   capture register's clock comes through two gates, about 0.5 ns after the counter's at the fast
   corner, so its short paths from the counter bits took buffers that toggle with those bits at 20
   and 10 MHz. Holding the capture input at zero between emits gave only 18.0 uW, because the repair
   placed most of those buffers at the counter's outputs, ahead of the zeroing gates. A core at 45%
   utilization gave 18.5 uW, so it stays at 30%.

17.3 uW with running at 20 MHz
   running, the third stage of the pd path, changes only when pd_sync does. It now loads on the
   word clock, whose gate also opens whenever running must change, which took 0.8 uW off. A capture
   gate straight on clk, so that the capture clock came through one gate, gave 17.6 uW on this
   version and was not kept.

16.4 uW with the lowest counter bit at 20 MHz
   The lowest bit toggled on every edge (1.8 uW with its load), and its gate for the next bit
   drew 1.2 uW. The two lowest bits now count in a Johnson code, each toggling on every other edge,
   and the upper bits load on the carry out of them at 5 MHz. The figure was 16.4 uW, over the
   budget, because the conversion to binary ahead of the capture register was an XOR at 20 MHz with
   hold buffers behind it (0.6 uW for one of them). The capture and output registers now keep the
   Johnson code, and the conversion comes after the output register, which gave 15.47 uW. Without
   the zeroing of the capture input that figure rose to 16.22 uW, so the zeroing stays. A hold
   margin of 0.05 ns in place of the flow's 0.1 ns gave 15.76 uW and was not kept.

Detailed placement failed at 60% utilization
   With CORE_UTILIZATION at 60 the global route stage stopped with DPL-0036, unable to place
   pd_sync and running after its repairs. The core stays at 30%.

Model
-----

The entries below were met while the Verilog-A model and its benches were built, at tt unless
named, on 2026-12-20.

Threshold read at OUT instead of at S
   The hysteresis bench's delta_mv is read where OUT switches, so it holds the Y slope times the
   comparator and driver delay (310.2 mV at tt). A model that takes it and then adds the delays
   counts them twice. The bench now also reads Y where S crosses VCM (delta_s_mv, 300.1 mV), and
   the model takes that threshold with the delays after it.

Model bench without the integrator's network
   The first model bench stopped with 'unknown subckt' on nerasdm_integrator_network in the
   hysteresis deck. The corner's netlist of a drawn block holds its extracted subcircuit alone,
   and signoff adds the schematic subcircuits that a plain deck still needs, which a command
   bench must do itself. The model bench now writes each deck with the schematic subcircuits
   that the netlist lacks.

Operating point of the model singular with PD low
   An ideal integrator has no DC solution, and ngspice reported a singular matrix at the model's Y
   and Z in a deck that starts with PD low. The model now has the OTA's finite gain (a0, 80 dB) as
   a leak on Y.

Model run that did not finish
   With signoff's reltol of 1e-4 the first model run spent more than ten minutes on 200 us. The
   comparator delay was a lag whose time constant switched with the direction of the edge, so the
   charge of the lag was nonlinear in its own state. The rate is now blended and the charge is
   linear, and the same run takes about a second.

Edges that moved with the time step
   Between maximum steps of 100 ns and 10 ns, each half-period of the model moved by 30 to 50 ns,
   because the simulator stepped over the fold of the regenerative state and over the delay's
   midpoint. The model now bounds the step to 5 ns while Y is within 3% of the threshold ahead,
   while the decision moves and until the delayed decision has crossed. The two steps then agree
   within 0.1 us over 2 ms, and the period at tt moved from 20.35 to 20.44 us against the
   transistors' 20.43 us.

Ramp bench's reversal measure failed after reset
   The ramp bench's second run, which reverses Z to time the OTA lag, measured the Z edge against
   a level computed before ``reset``. The vector belonged to the first run's plot and was gone. The
   level is now computed again in the second run.

SNDR that moved by 5 dB with the time step
   With one phase of the counting clock, the SNDR of a 64-sample record moved from 56.5 to 61.6 dB
   when the step was halved, and by 1.8 dB (one standard deviation) when the clock was moved in
   5 ns steps on one record. The 50 ns counting dominates the noise, and its pattern depends on
   where each edge falls between clock edges. The sndr bench now averages the signal and noise
   powers over 20 clock phases, as an asynchronous clock would, and the two steps then agree
   within 0.75 dB at every corner (0.59, 0.24 and 0.74 dB at tt, slow_cold and fast_hot in the
   signoff run of make test).

SNDR step check missed by 0.04 dB
   With the drawn bias the model fitted at tt gave 57.40 dB at the sndr bench's 100 ns maximum step and
   58.44 dB at 50 ns, a change of 1.04 dB against the bench's own 1 dB check, so the stretch row had no figure
   in that signoff run, and the schematic fit missed it at fast_hot by 0.01 dB (``make schematic``). The
   maximum step is now 50 ns with its check at 25 ns, which moves the figure at tt by 0.36 dB (sndr bench
   at tt, 2026-12-21). The bench takes about a minute longer a corner.

Decoder refused a partial word of the same level
   The logic bench found that after PD or reset the first word, which is partial, can have the
   level of the last word before it, and the decoder refused it as a repeated level. The decoder
   now accepts a repeated level on a partial word.

Counting logic in the convert bench
-----------------------------------

Counting clock in the converter's transient
   With a 20 MHz pulse clock of 3 ns edges driving a kit inverter through 1 kOhm in the same
   circuit, the zero-input run of the convert deck took 101,745 time points and 334 s at tt, where
   it takes 4,990 points and 14.7 s without the clock (the deck run by hand with ngspice). Every
   clock edge is a breakpoint of the whole converter's matrix. A sine-driven inverter, which sets
   no breakpoints, still took 3.6 times as long over the first 20 us. The counting logic now runs after the three converter runs
   in a small circuit of its own that replays the recorded PD and OUT, with its own clock of 3 ns
   edges through 1 kOhm into 50 fF. Nothing in the bench drives the converter from the counting
   side, so the converter's waveforms are the same either way.

Kit parameters undefined under .if
   The first counting deck chose between the converter and the counting circuit with .if and
   alterparam. With any .if in the deck, even .if (1), ngspice reported the kit's rrdl undefined
   where the resistor models use it, ahead of the corner file that defines it. The counting circuit
   is now a netlist of its own, loaded with source after the converter runs, and needs no kit model.

Second Icarus run in one ngspice process
   After a reset, a second d_cosim run printed 'This VVP simulation has already run and can not be
   reused', took no inputs and made no words, and two d_cosim instances in one circuit crashed
   ngspice. The three inputs are now three channels of one Verilog top module in one d_cosim
   instance, counted in one transient.

Replay stopped at 162 us
   The counting transient of the core's own configuration failed with 'Timestep too small' at
   162 us, where the zero-input replay ends, because filesource reads past the end of its data. It
   had also warned about the header line of each wrdata file. The replay files are now written
   without the header, and each holds its last values to 1 ms.

Lost bit in the counted words at slow_cold
   The whole signoff run gave a word-decoded error of 0.66% FS at +0.5b and slow_cold, against
   0.14% from the edges. Bit 2 of that channel's count stayed 0 in ngspice while Icarus drove it,
   so 501 counts read as 497. The same counting circuit run alone in ngspice gave 501. After the
   three long converter runs in the same process, d_cosim drops an output's first change. With
   every word output driven high through reset, the reset word itself read 1019 (bit 2 low) and
   every later word was right. The reader now does so, and the error at +0.5b and slow_cold is
   0.05% FS (the deck run by hand in a copy of that run folder).

Model that ran through a short PD pulse
   On the model, the wake bench's 1 us PD pulse gave 15.9 us at fast_hot against 9.2 us on the
   transistors. The model's RDY was one lag of t_ready in both directions, so a 1 us pulse left it
   above its threshold and the loop never stopped. RDY now falls within tau_pd of PD, as the bias
   stops, and rises after t_ready.

Linearity steps missed on the model
   The linearity measurement marked a step where the input moved by 1% of b between two samples.
   The model's bounded step put up to 20 samples in a 100 ns input ramp, and at slow_cold it found
   7 of the 9 steps. Each sample is now compared with the level of the step so far.

Counting logic
--------------

Saturated word lost to a stalled reader
   A review found that a saturated high lost to a reader stall was replaced by the rest of that
   high, 477 counts with overrun set, and the decoder paired it with the next low into 0.25 V at
   zero input. The logic bench, given that sequence, reported the pair. The counter now marks a
   word partial when the word that it replaces was saturated, and the bench expects it. The same
   holds for a lost saturated low.

Corrupted words that passed the convert bench
   The same review found that the signoff run before the reset fix above (lost bit in the counted
   words) had passed with words 4 counts short at slow_cold, because nothing compared words with
   edges. The convert bench now fails when a settled word pair differs from the edge pair that it
   counted by more than one count in either width.

Second channel
--------------

The entries below were met while the bias was given its line switches and drawn again, the second
channel's macro nerasdm2 was drawn and both macros got their supply stripes, on 2026-12-21. Figures
on the schematic come from ``signoff sim signoff/nerasdm.toml BENCH --schematic`` at the corner
named, and those of the drawing from signoff on the block alone.

Bias current 1% low behind the line switches
   With a pfet_01v8 switch in each line, its gate at VSS, the output current fell from 0.5319 to
   0.5265 uA at tt (startup bench), 0.4338 to 0.4286 uA at slow_cold and 0.7119 to 0.7061 uA at
   fast_hot. A 1 Ohm resistor in place of the switch gave 0.5319 uA again, and a switch of 2 um in
   place of 0.84 um gave 0.5267 uA, so the loss is the headroom that the switch's threshold takes
   from the output unit, not its on-resistance. The switch stays at 0.84/1 um, and the rows of the
   bias's output current keep their bars about the one-channel values, which the new figures meet.

Metal3 too close to the MIM plates
   The first drawing of the changed bias failed capm.2b_a (metal3 at least 1.2 um from a bottom
   plate) and capm.11 (1.34 um from capm) where the IBCMP1 riser, its run under the channel 1 delay
   capacitor, the detector's via stack and the IBOTA1 vias passed the capacitors. The riser moved to
   x 26, the capacitor rose to y 2.5, the stacks moved and the output tracks were reordered. Nets
   that cross under the capacitor now do so on metal1. The top cells keep their metal3 in the gap at
   least 1.4 um from the bias's plates, which reach 0.34 um from its right edge.

Floating delay capacitor
   The link to the channel 1 delay capacitor's top plate stopped 0.1 um short of the plate's metal4,
   because the cell's bounds include the bottom plate's strip. LVS found the capacitor floating and
   sense, delay1 and delay2 unmatched, and DRC flagged met4.2. The link now runs 14 um into the plate.

Pins past the top edge
   The reference trunks of nerasdm2 and the VCM wire of nerasdm were drawn as wires from the edge,
   and a wire runs half its width past its end points. The LEF's VREFN, VREFP and VCM pins reached
   y 153.86, and nerasdm measured 32,507 um2 instead of 32,469 um2. Wires that start on an edge are
   now painted as boxes that end on it.

Antenna diodes with no room beside the pins
   The bias's PD1 and PD2 ports leave its bottom edge, and the pins are on the macro's bottom edge
   below them, so nothing fitted beside them with the bias at the bottom. Both tops now place the bias
   3 um up, with the diodes (and nerasdm's tie of PD2 to the VDD stripe) in the channel below it, and
   the lines jog down 3 um in the gaps to the cores' ports.

Planted faults that no longer applied
   pin_labels_exchanged, core_bias_shared and startup_ignores_pd patch the top's and the bias's
   scripts, which were written again, and ``patch`` refused them. Each was written again against the
   new script with the same slip, and core_bias_shared now takes the Schmitt trigger's line from the
   IBOTA jog in the gap, because the two lines no longer cross.

Pairs scattered by the time step
   At the benches' 50 ns step, the decoded pairs of nerasdm2 scattered by up to 0.15% FS, close to
   the 0.2% FS of the crosstalk, pulling and mode-change rows. At 20 ns the scatter is 0.03% FS and at
   10 ns about 0.001% FS, so the modes and pulling benches run at 20 ns. The 50 ns step also reads
   the period at tt about 0.5% short (19.76 us against 19.86 us at 20 and 10 ns, the nerasdm2
   convert deck on the schematic run by hand at each step), which the one-channel benches and the
   nerasdm2 convert bench share. The period rows keep the 50 ns step that they were centred with.

Runs outside signoff that differed
   A deck run by hand in a copy of a run folder gave other edges than signoff's run, until signoff's
   ``.spiceinit`` (``ngbehavior=hsa``, ``numdgt=10``) was copied in with it.

Period lost between two transients
   A control vector does not survive into the next run's plot in ngspice, so the pulling deck lost
   the period that its first run measured. It now keeps it in a ``set`` variable.

Offset of two channels in one row
   signoff refuses a statistic when a sample prints more than one value, so the offset of nerasdm2
   has a row for each channel.

CI at 44 minutes
   The first CI run with nerasdm2 took 44 min 25 s against a budget of 45. The one-channel macro ran
   beside nerasdm2 through both 545 us runs of the modes bench at a 20 ns step, for the current of a
   channel held in PD, and the planted line-switch fault reran that bench at tt and then at fast_hot,
   9 to 10 minutes each. That current now comes from a bench of its own, nerasdm2_idle, 110 us a
   channel (90 s at tt), the modes bench runs without the one-channel macro (4 min 39 s at tt against
   8 to 9), and the nerasdm2 benches are listed first, the longest at the top, so that they start first.
   The row holds the current within 0.2 uA either way, since a channel in PD may also draw a little
   less than the one-channel macro's idle second channel. The CI run after the change took 27 min 26 s, and the last
   one, after behaviour-preserving clean-ups, 29 min 38 s with the same figures.
