Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix that is now
in the circuit or bench. The figures come from the block's own bench (startup for the bias, loop and
ramp for the OTA and integrator, hysteresis for the Schmitt trigger and driver, and for the bench
entries the wake or powerdown bench that each names) at the corner named, run on the version that
failed, on 2026-12-20. The settled-pair entry quotes the review of the first cut instead.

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
