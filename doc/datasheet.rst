nerasdm datasheet
=================

nerasdm is a clockless asynchronous sigma-delta modulator (ASDM) for SKY130 1.8 V devices. It converts one
slow biopotential channel (ECG or EEG) into the duty cycle of a self-oscillating square wave, OUT, with no
sampling clock in the analog part. A counter in your digital domain, ``nerasdm_tdc``, measures each high and low
width of OUT in 50 ns steps, and each pulse pair decodes to one input value. The macro wakes from power-down to
settled pulses in under 18 us at every corner, so you can run it in bursts.

The IP has four parts:

- the analog macro ``nerasdm`` (bias, active-RC integrator, Schmitt trigger and feedback driver), drawn whole
  as a hard macro of 211.44 by 153.56 um with its GDS and LEF, and signed off on its extraction;
- the two-channel macro ``nerasdm2``, two such cores on one bias and one set of references, drawn as a hard macro
  of 357.48 by 153.56 um;
- the counting logic ``nerasdm_tdc`` in synthesisable SystemVerilog, taken through the kit's OpenROAD flow on
  sky130hd;
- a Verilog-A model for OpenVAF, fitted to block simulations at each corner.

.. code-block:: text

   VIN --Rin--+--[integrator: OTA, C]--Y--[Schmitt trigger, Ra/Rb]--C--[driver]--+--> OUT
              |                                                       |          |
              +--Rf-------------------------- Z <-------------------- +          +--> nerasdm_tdc --> words
   PD --> bias (EN releases the core)              Z = VREFP or VREFN

Operation
---------

With x = VIN - VCM, the integrator ramps Y between two thresholds, plus and minus delta, set by the resistor
ratio Ra/Rb times b. Each high width is 2 kappa delta/(b - x) and each low width 2 kappa delta/(b + x), with
kappa the integrator's R C and b = VREFP - VCM = VCM - VREFN = 0.6 V. The duty cycle of OUT is (1 + x/b)/2, and
the input of one pulse pair decodes as

   x = b (high - low)/(high + low).

The period at zero input is 20 us at tt. Full scale is x from -0.5b to +0.5b (duty 25% to 75%), where the
half-periods run from 6.8 to 20.5 us at tt. Comparator and driver delays and the OTA's bandwidth lengthen both
widths of a pair in proportion, so they move the period but not the duty cycle.

PD high turns the bias off, shorts the integrating capacitor, opens Rin, parks Z at VCM and holds OUT low. At PD
release the bias starts first. Its ready output EN then releases the integrator, driver and comparator
together, 2.1 to 5.5 us later, and the first high pulse already has its full width. The first counted word after
PD is marked partial and dropped by the decoder.

Pins
----

.. list-table:: nerasdm
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     -
   * - VIN
     - analog in
     - VCM - 0.3 V to VCM + 0.3 V
     - 0.97 MOhm (Rin) to the virtual ground at tt, open in PD
   * - VCM
     - reference in
     - VDD/2
     - mid-scale
   * - VREFP, VREFN
     - reference in
     - VCM + 0.6 V, VCM - 0.6 V
     - at most 1.5 uA peak while running, none in PD
   * - PD
     - digital in
     - VDD logic
     - high: power-down, OUT low
   * - OUT
     - digital out
     - VDD logic
     - asynchronous, duty (1 + x/b)/2

.. list-table:: nerasdm_tdc
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 20 MHz counting clock
   * - rst_n
     - in
     - reset, asserted low asynchronously, released synchronously to clk
   * - asdm
     - in
     - OUT of the macro, asynchronous, through a two-flop synchronizer
   * - pd
     - in
     - the macro's PD, through a two-flop synchronizer
   * - ack
     - in
     - clears valid at the next clock edge
   * - level
     - out
     - level of the half-period that the word measures (1 for high)
   * - count[9:0]
     - out
     - width in clock periods, 1 to 1023
   * - partial
     - out
     - a word whose start was not seen: the first after reset or PD, or one that replaces a lost saturated word
   * - saturated
     - out
     - 1023 counts with no edge, so the counter restarted on the same level
   * - valid
     - out
     - a word is held in the output register
   * - overrun
     - out
     - one word or more was lost before this one because the reader did not keep up

Operating conditions
--------------------

The figures below are given at three corners. Each figure in this datasheet was simulated on 2026-12-21, on
the tree that holds this document unless a note names another run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
     - VCM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - 0.9 V
   * - slow_cold
     - ss
     - 1.62 V
     - 0 C
     - high
     - 0.81 V
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low
     - 0.99 V

In every bench VIN, VCM, VREFP and VREFN are fed through 1 kOhm, PD comes from a sky130_fd_sc_hd__buf_1 and OUT
drives a sky130_fd_sc_hd__inv_1.

Characteristics
---------------

The schematic columns come from ``make schematic`` of the same day on this tree (``signoff sim signoff/nerasdm.toml
... --schematic --corner tt,slow_cold,fast_hot``), the same transistors with no layout. That run ends with an error
status, because it judges period_typical at every corner that it is given. The extracted columns come from
``signoff run signoff/nerasdm.toml`` in ``make test``, in the CI run of this tree in a fresh clone (2026-12-21, 29
min 38 s on 8 cores), with the whole macro drawn and extracted, bias and pins included. signoff's own tables mark
these figures "on the schematic", because the benches' kit cells (the PD buffer and the load inverter) are
simulated from their schematics. The model columns come from ``make model-figures``, which fits the model to the
extracted blocks and runs the macro's own convert, wake and linearity benches on it. A blank model cell is a figure
that the model does not represent (supply currents, mismatch, the OTA loop and the bias start-up).

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - Limit
     - Schematic tt
     - slow_cold
     - fast_hot
     - Extracted tt
     - slow_cold
     - fast_hot
     - Model tt
     - slow_cold
     - fast_hot
   * - wake_up, PD release to the rising edge of the first high pulse within 2% of its settled width, worst
       input (the first whole settled pair ends about one period later)
     - at most 50 us (stretch 25 us)
     - 12.8 us
     - 17.1 us
     - 9.8 us
     - 13.2 us
     - 17.7 us
     - 10.1 us
     - 13.5 us
     - 18.2 us
     - 10.3 us
   * - duty_linearity, largest distance from the best-fit line over nine inputs
     - at most 0.5% FS
     - 0.046%
     - 0.046%
     - 0.037%
     - 0.0103%
     - 0.0037%
     - 0.0310%
     - 0.0031%
     - 0.0062%
     - 0.0060%
   * - active_current, VDD at zero input
     - at most 20 uA at tt
     - 9.82 uA
     - 7.89 uA
     - 13.33 uA
     - 9.83 uA
     - 7.90 uA
     - 13.36 uA
     -
     -
     -
   * - powerdown_current, VDD, VIN, VCM, VREFP and VREFN together, 20 to 40 us after PD entered 39 us after
       release at +0.5b
     - at most 200 nA
     - 44.0 nA
     - 54.0 nA
     - 42.9 nA
     - 45.3 nA
     - 62.6 nA
     - 44.5 nA
     -
     -
     -
   * - the same, 180 to 200 us after PD, settled
     - none
     - 5.3 nA
     - 6.0 nA
     - 5.6 nA
     - 5.5 nA
     - 6.3 nA
     - 5.8 nA
     -
     -
     -
   * - duty_offset, mean less and plus 3 sigma of 30 fixed-seed mismatch samples
     - within 2% FS
     - -0.55 to 0.49%
     - -0.60 to 0.48%
     - -0.54 to 0.51%
     - -0.59 to 0.69%
     - -0.65 to 0.67%
     - -0.56 to 0.70%
     -
     -
     -
   * - period_typical, period at zero input
     - 19 to 21 us at tt
     - 19.77 us
     - 24.31 us
     - 15.85 us
     - 20.06 us
     - 24.66 us
     - 16.10 us
     - 20.11 us
     - 24.71 us
     - 16.16 us
   * - conversion_error, decoded input less applied at -0.5b, 0, +0.5b
     - within 2% FS
     - -0.128, 0.027, 0.195%
     - -0.157, 0.030, 0.111%
     - -0.109, 0.016, 0.140%
     - -0.137, -0.003, 0.176%
     - -0.151, -0.016, 0.137%
     - -0.109, 0.052, 0.176%
     - -0.073, 0.020, 0.112%
     - -0.101, 0.002, 0.105%
     - -0.050, 0.042, 0.130%
   * - the same, decoded from the words of nerasdm_tdc
     - none
     - -0.379, 0.063, 0.151%
     - -0.154, 0.103, 0.128%
     - -0.236, 0.211, 0.158%
     - -0.350, 0.000, 0.112%
     - -0.190, 0.051, 0.228%
     - -0.000, -0.000, 0.155%
     - -0.023, 0.062, 0.130%
     - -0.208, 0.051, 0.126%
     - -0.058, 0.052, 0.069%
   * - integrator_phase_margin, lowest of three load currents
     - at least 60 deg
     - 79.7 deg
     - 84.8 deg
     - 73.9 deg
     - 73.4 deg
     - 78.9 deg
     - 67.4 deg
     -
     -
     -
   * - bias_startup, reference current within 5%
     - at most 10 us
     - 1.99 us
     - 1.86 us
     - 1.49 us
     - 2.17 us
     - 2.25 us
     - 1.63 us
     -
     -
     -
   * - model_period, model less transistors, period at zero input
     - within 2%
     - 0.60%
     - 0.47%
     - 0.78%
     - 0.26%
     - 0.21%
     - 0.35%
     -
     -
     -
   * - model_duty, model less transistors, duty at -0.5b and +0.5b
     - within 1% FS
     - 0.053, -0.090%
     - 0.054, 0.005%
     - 0.056, -0.015%
     - 0.064, -0.064%
     - 0.050, -0.032%
     - 0.059, -0.046%
     -
     -
     -
   * - sndr, 250 Hz at 0.4b, counted at 20 MHz, resampled at 2 kS/s, 0 to 1 kHz
     - at least 44 dB (stretch)
     -
     -
     -
     -
     -
     -
     - 57.3 dB
     - 58.7 dB
     - 56.7 dB
   * - comparator_delay_down and _up, S crossing VCM to the Z edge, the project's own
     - at most 120 ns at tt
     -
     -
     -
     - 97.7, 78.6 ns
     -
     -
     -
     -
     -

Notes on the table:

- The binding rows hold at every corner on the whole extracted macro, and ``signoff run`` of the five
  configurations ended SIGNOFF PASS. period_typical binds at tt only. The drawn bias, core and macro are also
  signed off alone: the bias's startup and its output current within 5% of 0.532, 0.434 and 0.712 uA at the
  three corners (0.527, 0.429 and 0.706 uA), the core's and the macro's conversion errors of at most 0.186% and
  0.158% FS, and the macro's area of 32,469 um2 against a goal of 35,000 um2. nerasdm2 is signed off alone the same
  way, in its own configuration.
- The extracted offset at slow_cold and fast_hot comes from ``make offset-corners``. CI runs the offset bench at
  tt alone.
- The active current at slow_cold and fast_hot comes from ``make currents``, since the limit binds at tt only.
- The power-down current falls roughly as 1/t after PD while the OTA's PMOS gates drift towards VDD, so at the
  bench's entry the window figure is about eight to ten times the settled one. The window figure depends on where
  the loop is when PD rises, and at slow_cold other entry phases exceed 200 nA as the row counts it, because the
  current that VDD sends out through VCM is counted on both pins. The settled figure is the macro's power-down
  current.
- The model rows compare the model fitted to one set of blocks with the same transistors, so the schematic
  columns fit the model to the schematic blocks. The SNDR comes from the model fitted to the extracted blocks,
  and the schematic run gave 58.4, 58.9 and 57.4 dB.
- The word-decoded error counts OUT at 20 MHz, so each pair carries up to one count of error in each width. No
  row binds it, but the convert bench fails if a settled word differs from its edges by more than one count.

Counting logic
--------------

``nerasdm_tdc`` (``rtl/nerasdm_tdc.sv``) synchronizes OUT and PD with two flops each and counts each half-period
of the synchronized OUT in clock periods. At each edge the ended half-period goes into a capture register as a
word, and from there into the output register as soon as that is free, which sets valid. A word appears about
four clock periods after the edge that ends it. Read the word while valid is high and pulse ack for one clock
period. A word that arrives while the capture register still holds one that could not move replaces it, and the
new word carries overrun, so you know that words are missing before it. If the lost word was saturated, the new
word is also partial, since it carries on the same half-period.

Reset and PD discard the running count, and the first word after either is partial. When a half-period reaches
1023 counts (51 us) with no edge, a saturated word of the present level is sent and the count restarts, so a
stopped OUT (an input beyond the references) is still reported. ``nerasdm/decode.py`` pairs a high word with the
low word after it, drops every pair that holds a partial or saturated word and the first pair after a saturated
word, and never pairs across an overrun.

Only seven flops see every clock edge: the synchronizers of OUT and PD, the edge detector and the two lowest
counter bits, which count in a Johnson code. Every other flop group loads through a clock gate of its own
(``sky130_fd_sc_hd__dlclkp_1``), so the logic draws about a fifth of its ungated power. The words, flags and
their timing are those of the ungated logic. The table gives the power of the two parts at tt, while the
converter runs.

.. list-table:: Power at tt, 1.8 V
   :header-rows: 1

   * - Part
     - Power
     - Source
   * - analog macro, VDD at zero input
     - 17.9 uW (9.93 uA)
     - active_current on the extracted macro, ``signoff run signoff/nerasdm.toml`` of 2026-12-21
   * - counting logic at 20 MHz, with the logic bench's switching activity
     - 15.5 uW
     - flow_power, ``make flow`` of 2026-12-21: OpenSTA with the routed block's parasitics and the logic
       bench run on the routed netlist
   * - both
     - 33.4 uW
     -

The logic's figure before the clock gates was 70.5 uW by the same script. It holds for the bench's mix of
running, reader stalls, PD and stopped outputs. The clock still runs through PD, so the synchronizers, the
counter's two lowest bits, the two gates on clk and the clock tree still draw about 10 uW then, unless you stop
clk. That figure is an estimate from the flow's table of sinks, not a run in PD.

.. list-table:: Logic checks (logic and reset benches and ``make flow``, 2026-12-21)
   :header-rows: 1

   * - Check
     - Figure
     - Limit
   * - self-checking bench in Icarus, 1,337 words from random inputs across full scale, with reader stalls,
       PD and reset in mid-word and a stopped output, every word and flag compared (logic_bench)
     - 0 failures
     - 0
   * - reset test in Icarus, every output bit known through and after reset (logic_reset)
     - 0 unknown outputs
     - 0
   * - stock OpenROAD flow on sky130hd, routing DRC and antenna violations (flow_violations)
     - 0
     - 0
   * - worst setup slack at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate (flow_setup_slack)
     - 4.341 ns
     - at least 0
   * - worst hold slack at the same corners (flow_hold_slack)
     - 0.119 ns
     - at least 0
   * - power at 20 MHz at tt, from the logic bench run on the routed netlist (flow_power, the project's own)
     - 15.47 uW
     - at most 16 uW
   * - the logic bench on the routed netlist with the kit's cell models (flow_netlist_bench, the project's own)
     - 0 failures
     - 0

The routed block is 79.28 um square with 47 flops and 7 clock gates. The kit's sky130hd Liberty stops at 1.95 V, so the fast corner is
30 mV short of the macro's 1.98 V. The convert bench counts the converter's OUT with ``nerasdm_tdc`` through
ngspice's d_cosim and Icarus at each corner, and decodes the words with the project's decoder. The counting runs
after the converter's three runs, in the same ngspice run, on the recorded OUT and PD with a 20 MHz clock of 3 ns
edges through 1 kOhm. Note that the counting does not run inside the converter's own transient, because a
20 MHz clock there multiplied its time points about twentyfold. Nothing in the bench drives the converter from
the counting side.

Verilog-A model
---------------

``model/nerasdm.va`` has the macro's eight pins and needs OpenVAF (``make osdi``). The integrator is a state Y
with kappa dy/dt = -(x + z), after a first-order lag for the OTA and with a finite gain. The Schmitt trigger is a
regenerative state q, with tau dq/dt = tanh(g (q - w y/delta)) - q, whose folds lie at plus and minus delta. A
lag for each edge direction gives the comparator and driver delay, and the driver connects Z to VREFP or VREFN
through its on-resistance. PD holds Y at mid-scale and OUT low at once, and RDY rises t_ready after PD release. The model has
no events, and it bounds its own time step near each threshold, so that its edges do not move with the
simulator's step.

The model bench (``python3 -m nerasdm.model``) runs the ramp and hysteresis benches on the transistors at each
corner, takes the parameters below from them, then simulates the model and the transistors on one deck at -0.5b,
0 and +0.5b. The values are those of ``make model-figures``, fitted to the extracted blocks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
     - tt
     - slow_cold
     - fast_hot
   * - kappa
     - effective R C
     - ramp slope from -100 to -300 mV
     - 9.61 us
     - 11.79 us
     - 7.73 us
   * - tau_int
     - OTA lag
     - where the ramps meet when Z reverses
     - 125 ns
     - 163 ns
     - 96 ns
   * - delta
     - threshold distance
     - Y where S crosses VCM
     - 299.5 mV
     - 299.7 mV
     - 299.3 mV
   * - t_up, t_down
     - threshold to Z edge
     - S crossing to Z crossing
     - 78, 97 ns
     - 104, 109 ns
     - 59, 94 ns
   * - r_on_p, r_on_n
     - driver on-resistance
     - drop over current
     - 1.15, 1.32 kOhm
     - 1.52, 1.57 kOhm
     - 0.92, 1.23 kOhm
   * - r_in
     - load of Z (Rf with the Ra and Rb divider), also taken for VIN
     - Z over its current
     - 668 kOhm
     - 728 kOhm
     - 609 kOhm
   * - t_ready
     - PD release to RDY
     - ramp bench
     - 3.27 us
     - 5.49 us
     - 2.15 us

The sndr bench also runs .noise on the transistor integrator at each corner. The input-referred noise over 1 Hz
to 1 kHz, 21 uV rms at tt, is injected at VIN as seeded Gaussian steps every 2 us. This is an estimate, because
ngspice's devices are silent in a transient. The SNDR is the mean of the signal and noise powers over 20 phases
of the counting clock, and a run at half the 50 ns maximum step agrees within 0.85 dB at every corner (0.36, 0.85 and
0.08 dB at tt, slow_cold and fast_hot).

Curves
------

Every curve below comes from the run folders of ``make test`` in the CI run of this tree in a fresh clone
(``signoff run``, whole extracted macro) and of ``make currents``, both of 2026-12-21, drawn by ``doc/plots.py``
as ``make plots`` does.

.. figure:: duty_linearity.png

   Duty cycle against input at nine DC inputs, with the least-squares line of each corner, and the distance of
   each point from its line (linearity bench).

.. figure:: wake_up.png

   OUT after PD release at tt, at -0.5b, 0 and +0.5b (wake bench).

.. figure:: loop_gain.png

   Loop gain and phase of the OTA loop in the integrator, the copy without load current (loop bench).

.. figure:: sndr_spectrum.png

   Spectrum of the decoded and resampled record, 250 Hz at 0.4b over eight cycles, one clock phase, on the
   model (sndr bench).

.. figure:: supply_current.png

   Active VDD current at zero input and power-down current of the five pins 20 to 40 us after the powerdown
   bench's PD entry, by corner (active and powerdown benches).

Layout
------

.. figure:: nerasdm_layout.png

   The drawn macro, 211.44 by 153.56 um (32,469 um2): the bias on the left, the integrator along the top with
   its resistor strings, input pair and capacitor array, the Schmitt trigger and the driver under it.
   ``make layout`` draws it with the kit's device generators in Magic and writes ``build/layout/nerasdm.gds``
   and ``nerasdm.lef``.

Place the macro from its GDS and LEF. Every signal pin lies on the boundary, VDD and VSS are metal4 stripes
1.6 um wide over the macro's height, and the LEF covers the rest of the macro with obstructions on every metal
that it uses (local interconnect to metal4). The macro has no metal5, so a power grid of metal5 straps, such as
the sky130hd platform's stock grid, connects to the stripes where it crosses them. The placement bench proves
this for both macros: each LEF placed in a small sky130hd floorplan with that grid leaves no supply net open
(pdngen, then check_power_grid). The origin is the lower left corner.

.. list-table:: Pins of the drawn macro
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Place (um)
   * - VSS
     - metal4
     - whole height
     - x 7.20 to 8.80
   * - VDD
     - metal4
     - whole height
     - x 9.40 to 11.00
   * - PD
     - metal2
     - bottom
     - x 20.75 to 21.25, with the kit's antenna diode beside it
   * - VCM
     - metal2
     - left
     - y 140.75 to 141.25
   * - VIN
     - metal2
     - left
     - y 151.58 to 152.18
   * - VREFP
     - metal3
     - bottom
     - x 140.30 to 140.90
   * - VREFN
     - metal3
     - bottom
     - x 143.50 to 144.10
   * - OUT
     - metal2
     - bottom
     - x 190.33 to 190.93

.. figure:: nerasdm_tdc_layout.png

   ``nerasdm_tdc`` after the stock OpenROAD flow on sky130hd, 80 um square (``make flow``).

Two channels: nerasdm2
----------------------

``nerasdm2`` converts two channels with one bias and one set of references, for a node that converts a few slow
channels in bursts. Its cores are the core of ``nerasdm``, mirrored about the bias. The bias runs while either
channel runs. Each channel's two bias lines pass a 1 um PMOS switch that its own PD opens, and an NMOS clamp holds
its OTA's bias input low in PD, so a channel in PD draws leakage only while the other runs. Each channel's EN rises
one ready delay after its lines close, so a channel released while the other runs starts on a settled OTA. Against
two one-channel macros, nerasdm2 saves 0.56 uA at tt (19.10 against twice 9.83 uA, both from the CI run) and a set
of reference pins.

.. code-block:: text

   PD1, PD2 --> bias (runs on PD1 and PD2) --IBOTA1, IBCMP1, EN1--> core 1 --> OUT1      VIN1 --> core 1
                                            --IBOTA2, IBCMP2, EN2--> core 2 --> OUT2      VIN2 --> core 2
   VCM, VREFP, VREFN --> both cores, over paths of equal length

.. list-table:: nerasdm2
   :header-rows: 1

   * - Pin
     - Direction
     - Notes
   * - VDD, VSS
     - supply
     - metal4 stripes over the macro's height
   * - VIN1, VIN2
     - analog in
     - each channel's input, VCM - 0.3 V to VCM + 0.3 V
   * - VCM, VREFP, VREFN
     - reference in
     - shared by the channels
   * - PD1, PD2
     - digital in
     - each channel's power-down, with the kit's antenna diode; the bias stops when both are high
   * - OUT1, OUT2
     - digital out
     - each channel's output, as OUT of ``nerasdm``

Each figure below is the worst of the two channels, on the whole extracted nerasdm2, from ``signoff run
signoff/nerasdm.toml`` in the CI run of this tree (``.ci/run`` in a fresh clone, 2026-12-21, 29 min 38 s on 8
cores). The offset at slow_cold and fast_hot comes from ``make offset-corners`` of the same day.

.. list-table:: Rows of nerasdm2, worst of the two channels
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Status
   * - nerasdm2_period_typical, period at zero input, both at 0
     - 19 to 21 us, tt
     - 20.06 to 20.12 us
     -
     -
     - met
   * - nerasdm2_conversion_error, (-0.5b, +0.5b), (0, 0), (+0.5b, -0.5b)
     - within 2% FS
     - 0.166%
     - -0.159%
     - 0.186%
     - met
   * - nerasdm2_wake_up, each alone, both, channel 2 beside a running channel 1, at -0.5b
     - at most 50 us
     - 13.2 us
     - 17.7 us
     - 10.2 us
     - met
   * - nerasdm2_handover_wake, PD1 rising 10 ns after and before PD2 falls
     - at most 50 us
     - 12.8 us
     - 15.9 us
     - 10.2 us
     - met
   * - nerasdm2_duty_linearity, channel 1 over nine inputs, channel 2 at +0.3b
     - at most 0.5% FS
     - 0.020%
     - 0.014%
     - 0.038%
     - met
   * - nerasdm2_active_current, both channels at zero input
     - at most 20 uA, tt
     - 19.10 uA
     -
     -
     - met
   * - nerasdm2_powerdown_current, six pins, 20 to 40 us after PD of both, entered 39 us after release, channel 1
       at +0.5b and channel 2 at -0.5b
     - at most 200 nA
     - 88.6 nA
     - 132.9 nA
     - 89.0 nA
     - met
   * - nerasdm2_duty_offset_1 and _2, mean and 3 sigma of 30 samples
     - within 2% FS
     - -0.85 to 0.92%
     - -0.92 to 0.92%
     - -0.82 to 0.92%
     - met
   * - nerasdm2_crosstalk, shift when the other steps -0.5b to +0.5b
     - within 0.2% FS
     - 0.074 to 0.075%
     - 0.080 to 0.081%
     - 0.079 to 0.080%
     - met
   * - nerasdm2_pulling, shift from the one-channel macro, released a quarter and a half period apart, at 0 and +0.4b
     - within 0.2% FS
     - -0.001 to 0.070%
     - -0.001 to 0.063%
     - 0.000 to 0.079%
     - met
   * - nerasdm2_mode_step, running channel's pairs across the other's release and PD entry
     - within 0.2% FS
     - -0.052 to 0.143%
     - -0.071 to 0.065%
     - -0.100 to 0.159%
     - met
   * - nerasdm2_mode_pairs, pairs lost or added through those events
     - 0
     - 0
     - 0
     - 0
     - met
   * - nerasdm2_idle_current, one channel in PD, less the one-channel macro
     - within 0.2 uA, tt and fast_hot
     - -0.0006 to 0.0032 uA
     -
     - -0.0005 to 0.0176 uA
     - met
   * - macro_conversion_error of nerasdm2_macro, both channels
     - within 2% FS
     - 0.180%
     - -0.158%
     - 0.189%
     - met
   * - nerasdm2.area_um2, goal
     - at most 55,000 um2
     - 54,895 um2
     -
     -
     - met


The pulling bench releases channel 2 a quarter and a half period after channel 1, both at 0 and at 0.4b, beside the
one-channel macro on its own supply and references. The phase between the channels moves by 0.0 to 8.2 degrees over
a run at the three corners (at tt from 82.5 to 85.7 degrees after a quarter-period release at 0, and from 171.6 to
173.4 degrees after a half-period one). Each channel decodes within 0.004% FS of the one-channel macro at 0 and
within 0.079% FS at 0.4b, where both channels draw their reference current through the shared 1 kOhm.

The modes bench runs one channel at zero input while the other is released at -0.5b, steps to 0.5b and enters PD. A
full-scale step of one channel moves the other's decoded value by 0.074 to 0.081% FS, the pairs of the running
channel across the other's release and PD entry stay within 0.159% FS of its mean before each event, and no pair is
lost or added. With one channel in PD, nerasdm2 draws -0.0006 to 0.0176 uA more than the one-channel macro at tt
and fast_hot (idle bench). The handover bench raises PD1 10 ns after and 10 ns before PD2 falls, so that in one
order both are high for 10 ns, and channel 2 wakes in 9.8 to 15.9 us.

As in nerasdm, the nerasdm2 power-down window figure depends on where the loops are when PD rises, and the
current that VDD sends out through VCM is counted on both pins. Other entry phases were not run for nerasdm2, and
its bench has no settled window.

.. figure:: nerasdm2_layout.png

   The drawn nerasdm2, 357.48 by 153.56 um (54,895 um2): core 2 mirrored at the left, the bias in the middle
   column over the PD pins and their antenna diodes, core 1 at the right. ``make layout`` writes
   ``build/layout/nerasdm2.gds`` and ``nerasdm2.lef``.

.. list-table:: Pins of nerasdm2
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Place (um)
   * - VSS
     - metal4
     - whole height
     - x 156.74 to 158.34
   * - VDD
     - metal4
     - whole height
     - x 158.94 to 160.54
   * - VCM
     - metal4
     - top
     - x 174.44 to 175.04
   * - VREFN
     - metal2
     - top
     - x 178.44 to 179.04
   * - VREFP
     - metal3
     - top
     - x 182.44 to 183.04
   * - VIN2
     - metal2
     - top
     - x 152.84 to 153.84
   * - VIN1
     - metal2
     - top
     - x 203.64 to 204.64
   * - PD2
     - metal2
     - bottom
     - x 164.73 to 165.23
   * - PD1
     - metal2
     - bottom
     - x 170.29 to 170.79
   * - OUT2
     - metal2
     - bottom
     - x 20.51 to 21.11
   * - OUT1
     - metal2
     - bottom
     - x 336.37 to 336.97


Limitations
-----------

- The bias's start-up relies on about 8 fF on its detector node holding that node low through the supply
  ramp. The startup bench ramps the supply in 100 us, and a much slower ramp is not covered.
- The bias mirror's decoupling capacitor goes to VSS, so a fast step on VDD moves the mirror's gate-source
  voltage. No bench covers supply steps.
- EN stays high through a supply dip to 0.5 V, although the bias is dead for that time.
- The OTA's unity-gain frequency at slow_cold is 1.2 to 1.4 MHz.
- The counting logic's fast timing corner is at 1.95 V, the highest that the kit's Liberty gives.
