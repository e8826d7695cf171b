Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix that is now
in the circuit or bench. The figures come from the block's own bench (startup for the bias, loop and
ramp for the OTA and integrator, hysteresis for the Schmitt trigger and driver, wake for the last
entry) at the corner named, run on the version of the block that failed, on 2026-12-20.

Bias
----

Output ratio of 1.58 instead of 2
   The 4 um core devices and the 8 um outputs fell in different width bins of the kit's model.
   Every mirror device now sits in the bin of 7 um and wider.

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
   release, and the measurement asked for four. The run is now 125 us after the release edge and
   the measurement takes the settled width from the last two of at least three pulses.
