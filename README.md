# nerasdm

nerasdm is a clockless asynchronous sigma-delta modulator (ASDM) hard macro on SKY130 1.8 V devices, made for
wearable ECG and EEG sensor nodes that convert a few slow channels in bursts. An active-RC integrator sums the
input and a fed-back reference of plus or minus b, and a Schmitt trigger closes the loop through a
transmission-gate driver. The loop oscillates by itself with a 20 us period at zero input, and the input sets the
duty cycle of OUT. No clock reaches the analog part. A counter in the digital domain quantizes the high and low
widths, and each pulse pair decodes to one input value. The macro is drawn whole, 211.44 by 153.56 um with its
bias and pins, and you place it from the GDS and LEF that `make layout` writes. A second macro, nerasdm2, puts
two such channels on one bias and one set of references.

```
                 +------------------------- nerasdm ---------------------------+
                 |                                                             |
  PD ------------+--> bias (beta multiplier, start-up) --EN---+                |
                 |          | IBOTA            | IBCMP        | EN (all blocks)|
                 |          v                  v              v                |
  VIN --Rin--sw--+--> integrator (OTA, C) --Y--> Schmitt trigger --C--> driver-+--> OUT
  VCM -----------+         ^   X                 (Ra/Rb sum of Y and Z)   |    |
                 |         +------Rf------------------------ Z <----------+    |
  VREFP, VREFN --+-------------------------------------------------------^     |
                 +-------------------------------------------------------------+
```

With x = VIN - VCM, each high width is 2 kappa delta/(b - x) and each low width 2 kappa delta/(b + x), where
kappa = R C and delta = b Ra/Rb. The decoded input of a pulse pair is x = b (high - low)/(high + low), and the duty
cycle is (1 + x/b)/2. These are the ASDM relations of the conference paper on an asynchronous sigma-delta
analog-to-digital converter with a double-buffered serial output interface, section 3.

## Results

The full datasheet, with every row at each corner on the schematic, the extracted macro and the model, the pins,
the counting logic, the model's parameters and the main curves, is [doc/datasheet.rst](doc/datasheet.rst).

The whole macro is drawn (bias, core and top cell with its pins and LEF) and extracted. Every row is signed off on
the whole extracted macro in the run `signoff run signoff/nerasdm.toml` of `make test`, in the CI run of this tree
(`.ci/run` in a fresh clone with an empty home folder, 2026-12-21, 29 min 38 s on 8 cores), which ended SIGNOFF
PASS with its six planted faults caught. The drawn bias, core and both macros each ended SIGNOFF PASS in their own
configurations in the same run. signoff's own tables mark the macro's figures "on the schematic", because the
benches' kit cells (the PD buffer and the load inverter) are simulated from their schematics. The schematic columns
come from `make schematic` of the same day on this tree (`signoff sim signoff/nerasdm.toml ... --schematic --corner
tt,slow_cold,fast_hot`): the same transistors without any layout. That run ends with an error status, because it
judges period_typical at every corner that it is given, although the limit binds at tt alone. The typical corner is
tt, 1.8 V, 27 C. slow_cold is ss, 1.62 V, 0 C with high resistors and capacitors, and fast_hot is ff, 1.98 V, 85 C
with low ones.

| Row | Limit | Schematic tt | slow_cold | fast_hot | Extracted tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|---|
| period_typical, period at zero input | 19 to 21 us, tt | 19.77 us |  |  | 20.06 us |  |  | met |
| conversion_error, worst of -0.5b, 0, +0.5b | within 2% FS | 0.195% | -0.157% | 0.140% | 0.176% | -0.151% | 0.176% | met |
| wake_up, PD release to the rising edge of the first settled high pulse, worst case (the first whole settled pair ends about one period later) | at most 50 us | 12.8 us | 17.1 us | 9.8 us | 13.2 us | 17.7 us | 10.1 us | met |
| wake_up_fast (stretch) | at most 25 us | 12.8 us | 17.1 us | 9.8 us | 13.2 us | 17.7 us | 10.1 us | met |
| duty_linearity, distance from the best-fit line | at most 0.5% FS | 0.046% | 0.046% | 0.037% | 0.0103% | 0.0037% | 0.0310% | met |
| active_current, VDD at zero input | at most 20 uA, tt | 9.82 uA |  |  | 9.83 uA |  |  | met |
| powerdown_current, five pins, 20 to 40 us after PD entered 39 us after release at +0.5b | at most 200 nA | 44.0 nA | 54.0 nA | 42.9 nA | 45.3 nA | 62.6 nA | 44.5 nA | met |
| the same, 180 to 200 us after PD, settled (no row) | | 5.3 nA | 6.0 nA | 5.6 nA | 5.5 nA | 6.3 nA | 5.8 nA | |
| duty_offset, mean and 3 sigma of 30 fixed-seed samples | within 2% FS | -0.55 to 0.49% | -0.60 to 0.48% | -0.54 to 0.51% | -0.59 to 0.69% | -0.65 to 0.67% | -0.56 to 0.70% | met |
| integrator_phase_margin, lowest of three load currents | at least 60 deg | 79.7 deg | 84.8 deg | 73.9 deg | 73.4 deg | 78.9 deg | 67.4 deg | met |
| bias_startup, reference current within 5% | at most 10 us | 1.99 us | 1.86 us | 1.49 us | 2.17 us | 2.25 us | 1.63 us | met |
| model_period, model less transistors at zero input | within 2% | 0.60% | 0.47% | 0.78% | 0.26% | 0.21% | 0.35% | met |
| model_duty, model less transistors at -0.5b, +0.5b | within 1% FS | 0.053, -0.090% | 0.054, 0.005% | 0.056, -0.015% | 0.064, -0.064% | 0.050, -0.032% | 0.059, -0.046% | met |
| sndr (stretch), on the model | at least 44 dB | 58.4 dB | 58.9 dB | 57.4 dB | 57.3 dB | 58.7 dB | 56.7 dB | met |
| comparator_delay_down and _up, the project's own | at most 120 ns, tt |  |  |  | 97.7, 78.6 ns |  |  | met |
| logic_bench, failures of the self-checking bench | 0 |  |  |  | 0 |  |  | met |
| logic_reset, unknown outputs of the reset test | 0 |  |  |  | 0 |  |  | met |
| flow_violations, routing DRC and antenna | 0 |  |  |  | 0 |  |  | met |
| flow_setup_slack, worst of slow and fast with 5% derate | at least 0 |  |  |  | 4.341 ns |  |  | met |
| flow_hold_slack, the same | at least 0 |  |  |  | 0.119 ns |  |  | met |
| flow_power, the logic at 20 MHz with the logic bench's activity, the project's own | at most 16 uW, tt |  |  |  | 15.47 uW |  |  | met |
| flow_netlist_bench, logic bench failures on the routed netlist, the project's own | 0 |  |  |  | 0 |  |  | met |
| placement_supply, supply nets left open under the stock power grid, nerasdm and nerasdm2, the project's own | 0 |  |  |  | 0 |  |  | met |
| bias_startup, the drawn bias alone | at most 10 us |  |  |  | 2.18 us | 2.25 us | 1.63 us | met |
| bias_current_tt, _slow_cold, _fast_hot, the project's own | within 5% of 0.532, 0.434, 0.712 uA |  |  |  | 0.527 uA | 0.429 uA | 0.706 uA | met |
| core_conversion_error, the drawn core with the bias's schematic | within 2% FS |  |  |  | 0.171% | -0.167% | 0.186% | met |
| macro_conversion_error, the drawn macro alone | within 2% FS |  |  |  | 0.158% | -0.158% | 0.156% | met |
| nerasdm.area_um2, goal | at most 35,000 um2 |  |  |  | 32,469 um2 |  |  | met |

The offset at slow_cold and fast_hot comes from `make offset-corners`, and CI runs the offset bench at tt alone.
The offset figures moved from those before the bias got its line switches (-0.99 to 0.80% FS at slow_cold then),
since each seed's mismatch draws now fall on a bias with more devices. The model rows in the schematic columns fit the model to the
schematic blocks and compare it with the schematic macro. The logic and flow rows run once, and signoff files them
under tt. The comparator delays bind at tt, and `make schematic` does not run the hysteresis bench.

The power-down window figure depends on where the loop is when PD rises, and at slow_cold other entry phases
exceed 200 nA as the row counts it, because the current that VDD sends out through VCM is counted on both pins.
The settled figure is the macro's power-down current.

`signoff/pending` lists what is not met or not built, and `make test` prints it at the end. It is empty: every
row of the specification is built and met on the whole extracted macro, and every row of nerasdm2 below on the
whole extracted nerasdm2.

## Layout

![Macro layout](doc/nerasdm_layout.png)

The whole macro is drawn: 211.44 by 153.56 um (32,469 um2), with the bias on the left and the core beside it.
The integrator runs along the top, with the Rin and Rf strings at its left, the MIM array at its right, and the
OTA's input pair between them. The Schmitt trigger and the driver sit under it, next to the OTA's output. `make
layout` draws every cell from a script of its own in a fresh Magic session, with the kit's device generators
and the primitives of `layout/draw.tcl` (with `layout/devices.tcl` for the Schmitt trigger and the driver), and writes `build/layout/nerasdm.gds` and `nerasdm.lef` (never
committed). Every device group and every wire stands at a written place, or at an offset from a placed device.
Nothing is routed by search, and no track is assigned by a rule.

| Cell | Script | Size | Drawn as |
|---|---|---|---|
| nerasdm_bias | `layout/nerasdm_bias.tcl` | 44.4 x 77.8 um | the ratio device as eight 8/2 units around the diode unit in a 3 by 3 array, the PMOS mirror, its diode and the four outputs as 8/2 units in one row with end dummies, the 258 kOhm resistor in eight segments of 32.14 um with end dummies, the mirror decoupling and the two ready delay MIM capacitors beside them, a band of 1 um logic along the bottom (channel 2's ready delay, the shared logic, channel 1's ready delay), the line switches and clamps over the PMOS row, and its VDD and VSS on metal4 stripes along its left edge |
| nerasdm_integrator | `layout/nerasdm_integrator.tcl` | 148.54 x 99.56 um | the input pair as four 8/3 units a side in two facing rows (ABBA over BAAB) with X and VCM in the channel between them, loads and output PMOS in one row around their common centroid, Rin and Rf as 17 segments of 58.2 um interleaved segment by segment with end dummies, Rz in three segments, Cc and the eight 24 um capacitor units |
| nerasdm_schmitt | `layout/nerasdm_schmitt.tcl` | 70 x 48 um | Rb Ra Rb as rows across the block with end dummies, the pair and its loads mirrored about the block's axis, each inner net under 5 fF of wiring |
| nerasdm_driver | `layout/nerasdm_driver.tcl` | 56.1 x 20.4 um | the gate chain in one row, the reference and park switches at its Z end |
| nerasdm_core | `layout/nerasdm_core.tcl` | 153.04 x 153.56 um | the three blocks over one channel of six written metal2 tracks, metal3 drops to the blocks |
| nerasdm | `layout/nerasdm.tcl` | 211.44 x 153.56 um | bias 3 um up over the PD pin, its antenna diode and the tie of PD2 to VDD, core beside it, EN and the bias lines across the gap, the supply stripes over the whole height with 1 um feeds to the core, every port on a boundary pin, the LEF |
| nerasdm2 | `layout/nerasdm2.tcl` | 357.48 x 153.56 um | two cores mirrored about the bias's column, described below |

| Pin | Layer | Edge | Place (um from the lower left corner) |
|---|---|---|---|
| VSS | metal4 | whole height | x 7.20 to 8.80 |
| VDD | metal4 | whole height | x 9.40 to 11.00 |
| PD | metal2 | bottom | x 20.75 to 21.25, with the kit's antenna diode beside it |
| VCM | metal2 | left | y 140.75 to 141.25 |
| VIN | metal2 | left | y 151.58 to 152.18 |
| VREFP | metal3 | bottom | x 140.30 to 140.90 |
| VREFN | metal3 | bottom | x 143.50 to 144.10 |
| OUT | metal2 | bottom | x 190.33 to 190.93 |

Magic writes the LEF with `lef write -hide`, so it holds the pins and one obstruction a layer from local
interconnect to metal4 over the rest. Its size is set to the whole drawing, resistor implant included. VDD and VSS
are metal4 stripes 1.6 um wide over the macro's whole height, clear of the metal4 that the drawing uses, and the
macro has no metal5, so the power grid of the sky130hd platform, whose macro grid joins metal4 to metal5 straps,
reaches them where you place the macro. The stripes join the bias's own metal3 rails through via3, and metal2 bars
above the bias feed the core over 1 um wires down the gap. The placement bench (`benches/placement/run.sh nerasdm
nerasdm2`) places each macro's LEF in a small sky130hd floorplan, sources the platform's stock `pdn.tcl`, runs
pdngen and then check_power_grid on VDD and on VSS, and prints the number of supply nets left open, which the row
placement_supply holds at 0. The first drawing had VDD and VSS as 0.6 um metal3 stubs under the metal4
obstruction, and there pdngen found both pins 99.1% blocked and check_power_grid both nets open.

Resistor strings are drawn segment by segment, and each schematic lists exactly the drawn segments. signoff's LVS
merges a string and compares its length within 1%, and the extracted netlist holds every segment. Each MIM unit's
top plate is contacted along one edge only, so that Magic no longer counts metal4 over the bottom plate: the
extraction adds 40 fF between X and Y and 4.4 fF across the Miller capacitor, where the first drawing had 437 and
82 fF. The period is centred on this one netlist. The Schmitt trigger's inner nets (left, right, decide and turn)
carry 4.6, 4.8, 3.2 and 3.7 fF (both sets from `signoff extract` of the integrator and the Schmitt trigger), and
the comparator and driver delays are 97.7 and 78.6 ns at tt (comparator_delay_down and _up in the CI run), against
about 210 ns in the first, channel-routed drawing of 182 by 388 um. The picture above is made by
`$PYTHON_EXE layout/plot_layout.py build/layout/nerasdm.gds doc/nerasdm_layout.png 700` and is committed with that
generator.

## Two channels: nerasdm2

nerasdm2 converts two channels with one bias and one set of references. Its two cores are the core of nerasdm,
drawn once and placed twice, mirrored about a column that holds the bias. The bias runs while either channel runs.
Each channel's two bias lines pass a 1 um PMOS switch that its own PD opens, and an NMOS clamp holds its OTA's bias
input low in PD. A channel with PD high therefore draws leakage only, although the bias runs for the other one.
Each channel's enable rises one ready delay (a copy of the bias's own) after its lines close, so its OTA has
settled before its integrator short opens, whether the bias was already running or not. The same bias serves
nerasdm, with its second channel held in PD.

```
                 +---------------------------- nerasdm2 ------------------------------+
  PD1 -----------+--+                                                                 |
  PD2 -----------+--+--> bias: runs on PD1 and PD2, lines and EN of each channel      |
                 |        | IBOTA1, IBCMP1, EN1              | IBOTA2, IBCMP2, EN2    |
                 |        v                                  v                        |
  VIN1 ----------+--> core 1 ------------------------------------------------------> OUT1
  VIN2 ----------+--> core 2 ------------------------------------------------------> OUT2
  VCM, VREFP, ---+--> both cores, by paths of equal length                            |
  VREFN          +--------------------------------------------------------------------+
```

| Pin | Direction | Notes |
|---|---|---|
| VDD, VSS | supply | metal4 stripes over the macro's height, as in nerasdm |
| VIN1, VIN2 | analog in | each channel's input, VCM - 0.3 V to VCM + 0.3 V |
| VCM, VREFP, VREFN | reference in | shared, each drawing both channels' current |
| PD1, PD2 | digital in | each channel's power-down, with the kit's antenna diode; the bias stops when both are high |
| OUT1, OUT2 | digital out | each channel's output, as nerasdm's OUT |

Each figure below is the worst of the two channels. The rows are the project's own, in `signoff/nerasdm.toml`
beside the specification's, with the specification's limits wherever it names one. They come from the whole
extracted nerasdm2 in the CI run of this tree (`.ci/run` in a fresh clone, 2026-12-21, 29 min 38 s on 8 cores),
except the offset at slow_cold and fast_hot, which comes from `make offset-corners` of the same day.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| nerasdm2_period_typical, period at zero input, both at 0 | 19 to 21 us, tt | 20.06 to 20.12 us |  |  | met |
| nerasdm2_conversion_error, (-0.5b, +0.5b), (0, 0), (+0.5b, -0.5b) | within 2% FS | 0.166% | -0.159% | 0.186% | met |
| nerasdm2_wake_up, each alone, both, channel 2 beside a running channel 1, at -0.5b | at most 50 us | 13.2 us | 17.7 us | 10.2 us | met |
| nerasdm2_handover_wake, PD1 rising 10 ns after and before PD2 falls | at most 50 us | 12.8 us | 15.9 us | 10.2 us | met |
| nerasdm2_duty_linearity, channel 1 over nine inputs, channel 2 at +0.3b | at most 0.5% FS | 0.020% | 0.014% | 0.038% | met |
| nerasdm2_active_current, both channels at zero input | at most 20 uA, tt | 19.10 uA |  |  | met |
| nerasdm2_powerdown_current, six pins, 20 to 40 us after PD of both, entered 39 us after release, channel 1 at +0.5b and channel 2 at -0.5b | at most 200 nA | 88.6 nA | 132.9 nA | 89.0 nA | met |
| nerasdm2_duty_offset_1 and _2, mean and 3 sigma of 30 samples | within 2% FS | -0.85 to 0.92% | -0.92 to 0.92% | -0.82 to 0.92% | met |
| nerasdm2_crosstalk, shift when the other steps -0.5b to +0.5b | within 0.2% FS | 0.074 to 0.075% | 0.080 to 0.081% | 0.079 to 0.080% | met |
| nerasdm2_pulling, shift from the one-channel macro, released a quarter and a half period apart, at 0 and +0.4b | within 0.2% FS | -0.001 to 0.070% | -0.001 to 0.063% | 0.000 to 0.079% | met |
| nerasdm2_mode_step, running channel's pairs across the other's release and PD entry | within 0.2% FS | -0.052 to 0.143% | -0.071 to 0.065% | -0.100 to 0.159% | met |
| nerasdm2_mode_pairs, pairs lost or added through those events | 0 | 0 | 0 | 0 | met |
| nerasdm2_idle_current, one channel in PD, less the one-channel macro | within 0.2 uA, tt and fast_hot | -0.0006 to 0.0032 uA |  | -0.0005 to 0.0176 uA | met |
| macro_conversion_error of nerasdm2_macro, both channels | within 2% FS | 0.180% | -0.158% | 0.189% | met |
| nerasdm2.area_um2, goal | at most 55,000 um2 | 54,895 um2 |  |  | met |

The pulling bench releases channel 2 a quarter and a half period after channel 1, both at 0 and at +0.4b, with the
one-channel macro beside it at the same input on its own supply and references. The phase between the channels
moves by 0.0 to 8.2 degrees over a run at the three corners (at tt from 82.5 to 85.7 degrees after a quarter-period
release at 0, and from 171.6 to 173.4 degrees after a half-period one). Each channel decodes within 0.004% FS of
the one-channel macro at 0 and within 0.079% FS at +0.4b, where both channels draw their reference current through
the shared 1 kOhm. The crosstalk and mode-change rows come from one bench (nerasdm2_modes) that runs one channel at
zero input while the other is released at -0.5b, steps to +0.5b and enters PD, each channel in each role. A
full-scale step of one channel moves the other's decoded value by 0.074 to 0.081% FS, the pairs of the running
channel across the other's release and PD entry stay within 0.159% FS of its mean before each event, and no pair is
lost or added. The idle bench (nerasdm2_idle) runs one channel at zero input with the other in PD, beside the
one-channel macro on its own supply, each channel in turn, and compares the two VDD currents over two whole
periods. The difference is -0.0006 to 0.0176 uA at tt and fast_hot. The handover bench raises PD1 10 ns after and
10 ns before PD2 falls, so that in one order both are high for 10 ns, and channel 2 wakes in 9.8 to 15.9 us.

As in nerasdm, the nerasdm2 power-down window figure depends on where the loops are when PD rises, and the
current that VDD sends out through VCM is counted on both pins. Other entry phases were not run for nerasdm2, and
its bench has no settled window.

nerasdm2 has a configuration of its own, `signoff/nerasdm2_macro.toml` (kind analog), with the drawn macro, its
LEF, the locked macro row on both channels at every corner and its area as a goal of at most 55,000 um2. In the CI
run it ended SIGNOFF PASS with an area of 54,895 um2 and macro_conversion_error from -0.158 to 0.189% FS.

![nerasdm2 layout](doc/nerasdm2_layout.png)

The layout is 357.48 by 153.56 um. Core 2 is placed mirrored at the left, the bias sits 3 um up in the middle
column over its PD pins and their antenna diodes, and core 1 is at the right. Each 3.5 um gap between the bias and
a core holds that channel's three bias wires, the 1 um supply feeds to the core, and its VCM, VREFP and VREFN
drops. VCM, VREFP and VREFN leave their pins on the top edge on trunks that end on the column's centre line, and
every wire from there to either core is drawn twice, mirrored, so the two paths of each net are of equal length.
VREFP and VREFN reach each core's driver on metal4 along its bottom edge. The picture is made by `$PYTHON_EXE
layout/plot_layout.py build/layout/nerasdm2.gds doc/nerasdm2_layout.png 700`.

| Pin | Layer | Edge | Place (um from the lower left corner) |
|---|---|---|---|
| VSS | metal4 | whole height | x 156.74 to 158.34 |
| VDD | metal4 | whole height | x 158.94 to 160.54 |
| VCM | metal4 | top | x 174.44 to 175.04 |
| VREFN | metal2 | top | x 178.44 to 179.04 |
| VREFP | metal3 | top | x 182.44 to 183.04 |
| VIN2 | metal2 | top | x 152.84 to 153.84 |
| VIN1 | metal2 | top | x 203.64 to 204.64 |
| PD2 | metal2 | bottom | x 164.73 to 165.23, with the kit's antenna diode beside it |
| PD1 | metal2 | bottom | x 170.29 to 170.79, with the kit's antenna diode beside it |
| OUT2 | metal2 | bottom | x 20.51 to 21.11 |
| OUT1 | metal2 | bottom | x 336.37 to 336.97 |

## Corner mismatch and crossing runs

Two more runs are make targets that CI does not call. Each was run once on 2026-12-21 on this tree, with the
whole macro drawn and extracted.

`make offset-corners` runs the offset benches of nerasdm and nerasdm2 with 30 fixed-seed mismatch samples at
slow_cold and fast_hot (`signoff sim signoff/nerasdm.toml offset nerasdm2_offset --samples 30 --corner
slow_cold,fast_hot`). CI runs the same benches at tt alone. The limit of duty_offset is plus and minus 2% FS about
zero.

| Macro and channel | Corner | Mean | 3 sigma | Mean less 3 sigma | Mean plus 3 sigma |
|---|---|---|---|---|---|
| nerasdm | slow_cold | 0.012% FS | 0.663% FS | -0.651% FS | 0.675% FS |
| nerasdm | fast_hot | 0.067% FS | 0.629% FS | -0.562% FS | 0.696% FS |
| nerasdm2, channel 1 | slow_cold | -0.058% FS | 0.865% FS | -0.923% FS | 0.807% FS |
| nerasdm2, channel 2 | slow_cold | 0.008% FS | 0.914% FS | -0.906% FS | 0.923% FS |
| nerasdm2, channel 1 | fast_hot | 0.004% FS | 0.824% FS | -0.820% FS | 0.828% FS |
| nerasdm2, channel 2 | fast_hot | 0.065% FS | 0.858% FS | -0.793% FS | 0.923% FS |

`make crossings` runs the shortest bench of each block at the crossings that the specification's ranges allow
(`signoff sim signoff/crossings/nerasdm_crossings.toml startup loop ramp hysteresis convert --corner ...`). That
configuration includes `signoff/nerasdm.toml` and adds four corners, each with VCM = VDD/2 and b = 0.6 V.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high_supply | ss | 1.98 V | 0 C | high |
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_cold_low_passives | ss | 1.62 V | 0 C | low |
| fast_hot_high_passives | ff | 1.98 V | 85 C | high |

Every block works at every crossing, and bias_startup, integrator_phase_margin, conversion_error and the
comparator delays are met there. signoff also judges period_typical at each corner that it is given, although
the specification sets that limit at tt only, because R and C move the period untrimmed. It is printed as missed
at all four crossings, which is the one reason that `make crossings` ends with an error status.

| Figure | Bench | slow_cold_high_supply | fast_hot_low_supply | slow_cold_low_passives | fast_hot_high_passives |
|---|---|---|---|---|---|
| bias_startup (t_settle_us), at most 10 us | startup | 2.37 us | 1.87 us | 2.18 us | 2.22 us |
| settling after the supply dip (t_settle_dip_us) | startup | 1.53 us | 1.05 us | 0.90 us | 1.57 us |
| EN1 after PD release (t_rdy_us) | startup | 4.05 us | 2.49 us | 3.84 us | 3.30 us |
| bias output current (ib_ua) | startup | 0.447 uA | 0.683 uA | 0.577 uA | 0.526 uA |
| bias current in PD (i_pd_na) | startup | 0.068 nA | 0.294 nA | 0.042 nA | 0.334 nA |
| integrator_phase_margin (pm_deg), at least 60 deg | loop | 77.9 deg | 69.2 deg | 64.4 deg | 75.9 deg |
| crossover of that copy (ugf_mhz) | loop | 1.62 MHz | 2.09 MHz | 1.90 MHz | 2.72 MHz |
| Y less VCM at the operating point, worst copy (y_dc_mv) | loop | 0.37 mV | -0.64 mV | -0.76 mV | 0.35 mV |
| effective R C (kappa_us) | ramp | 11.74 us | 7.75 us | 6.96 us | 13.11 us |
| integrator supply (i_int_ua) | ramp | 4.29 uA | 6.67 uA | 5.04 uA | 5.40 uA |
| kick of X at release (x_low_mv) | ramp | -0.3 mV | 2.7 mV | -24.2 mV | -4.0 mV |
| hysteresis (delta_mv) | hysteresis | 304.4 mV | 302.9 mV | 302.9 mV | 304.6 mV |
| comparator and driver delays (td_dn_ns, td_up_ns), at most 120 ns at tt | hysteresis | 107, 82 ns | 88, 69 ns | 93, 89 ns | 109, 73 ns |
| dead time (dead_dn_ns, dead_up_ns) | hysteresis | 2.5, 2.0 ns | 3.0, 2.4 ns | 4.3, 3.4 ns | 1.6, 1.6 ns |
| VREFP and VREFN gate on-resistance (ron_p_kohm, ron_n_kohm) | hysteresis | 1.21, 1.33 kOhm | 1.08, 1.41 kOhm | 1.52, 1.57 kOhm | 0.92, 1.23 kOhm |
| Schmitt trigger and driver supply (i_vdd_ua) | hysteresis | 1.61 uA | 2.42 uA | 1.96 uA | 1.97 uA |
| current in PD (i_pd_na) | hysteresis | 0.81 nA | 1.06 nA | 0.80 nA | 1.01 nA |
| period at zero input (period_us), period_typical binds at tt only | convert | 24.46 us | 16.15 us | 14.62 us | 27.24 us |
| conversion_error (err_pct_fs), lowest and highest of -0.5b, 0, +0.5b, within 2% FS | convert | -0.110, 0.149% FS | -0.138, 0.188% FS | -0.247, 0.192% FS | -0.078, 0.128% FS |
| settled pairs (pairs_minus, pairs_zero, pairs_plus) | convert | 3, 4, 3 | 6, 6, 5 | 7, 7, 6 | 4, 3, 3 |

## Using it

You need the machine's PDK (`$PDK_ROOT/sky130A`), ngspice, Magic, OpenVAF, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`), Python 3 and `signoff`, the project's sign-off command. `signoff` is a tool
the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has met everything except the items of `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | Draws the bias, the core's three blocks, the core and both macros into `build/layout/*.gds`, and writes `build/layout/nerasdm.lef` and `nerasdm2.lef` |
| `make osdi` | Compiles the Verilog-A model into `build/model/nerasdm.osdi` |
| `make cosim` | Compiles `nerasdm_tdc` and the convert bench's word readers for d_cosim into `build/cosim` |
| `make flow` | Takes the counting logic through the stock OpenROAD flow in `build/flow`, runs the logic bench on the routed netlist, and prints its violations, slack and power at tt |
| `make run` | Installs the Python packages, then simulates the whole converter at tt and prints the period, the duty cycle and the decoded input at -0.5b, 0 and +0.5b |
| `make test` | Installs the Python packages, runs the Python tests, draws the macro, builds the model and the readers, then runs `signoff run` on every configuration in `signoff/` and prints the open items |
| `make BENCH CORNER=slow_cold` | Runs one bench at one corner (BENCH is one of convert, wake, linearity, active, powerdown, offset, loop, startup, ramp, hysteresis, model, model_figures, sndr, logic, reset, or a nerasdm2 bench such as nerasdm2_modes) |
| `make nerasdm2 CORNER=tt` | Runs every nerasdm2 bench at one corner |
| `make offset-corners`, `make crossings` | The runs of the section below |
| `make schematic`, `make currents`, `make model-figures` | The datasheet's schematic columns, its active current at slow_cold and fast_hot, and its model columns |
| `make plots` | Draws the datasheet's curves from the run folders of `make test` and `make currents` |

CI runs `.ci/run`, which installs what it uses, then calls `make run` on its clean checkout, as a new user would,
and then `make test`. Five configurations are signed off. `signoff/nerasdm.toml` (kind models) holds every row
of the macro on the whole extracted macro, and the rows of nerasdm2 on the whole extracted nerasdm2.
`signoff/nerasdm_bias.toml`, `signoff/nerasdm_core.toml` and `signoff/nerasdm_macro.toml` (kind analog) hold the
drawn bias, core and macro, each with its DRC, LVS, rows of its own and a planted fault, and the macro's with its
LEF and its area goal. `signoff/nerasdm2_macro.toml` (kind analog) holds nerasdm2 with its LEF and its area goal.
`make test` runs the whole macro's configuration in the background beside the other four and prints its report
when it ends.

## Ports

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| VIN | analog in | VCM - 0.3 V to VCM + 0.3 V | Rin to the virtual ground, opened in PD |
| VCM | reference in | VDD/2 | mid-scale |
| VREFP, VREFN | reference in | VCM + 0.6 V, VCM - 0.6 V | peak 0.6 V/Rf + 0.9 V/(Ra + Rb) while running, from the kit's resistor values 1.2 uA at tt and up to 1.5 uA with low resistors, none in PD |
| PD | digital in | VDD logic | high: bias off, C shorted, Z parked, OUT low |
| OUT | digital out | VDD logic | asynchronous, duty (1 + x/b)/2 |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device.

| Block | File | Content |
|---|---|---|
| bias | `nerasdm_bias.sp` | beta multiplier on res_high_po (258 kOhm in eight segments, 0.27 uA a branch at tt) that runs while PD1 or PD2 is low, start-up injector gated by that PD and a current detector, a decoupling capacitor on the mirror gate, four outputs of twice the branch current, two for each channel through a 1 um PMOS switch that the channel's PD opens, a clamp on each channel's OTA line in its PD, and a ready delay for each channel that releases its EN |
| OTA | `nerasdm_ota.sp` | two-stage Miller, nfet_01v8 input pair of 96 um2 a side, regular-Vt pfet_01v8 loads of 42 um2 at low gm/Id, output PMOS of six loads' worth of units at six times the load current, 1.8 pF with a 74 kOhm nulling resistor in three segments |
| integrator | `nerasdm_integrator.sp` | the OTA, Rin = Rf = 0.97 MOhm in 17 segments each, C = 8 x 24 x 24 um MIM, PD switches, Rin switch with an equal always-on dummy in series with Rf, the OTA output brought out as YOTA |
| Schmitt trigger | `nerasdm_schmitt.sp` | Ra = 2 and Rb = 4 equal 250 kOhm units of four segments each, NMOS pair with diode and cross-coupled loads, output inverter, C forced high in PD |
| driver | `nerasdm_driver.sp` | break-before-make gates from VREFP and VREFN to Z, Z park gate to VCM, OUT buffer held low in PD |
| core | `nerasdm_core.sp` | integrator, Schmitt trigger and driver, with YOTA joined to Y |
| top | `nerasdm.sp` | bias and core, with EN1 as the enable of the core, PD2 tied to VDD and the kit's antenna diode on PD, drawn |
| two-channel top | `nerasdm2.sp` | bias and two cores, channel k on the bias's lines and EN of channel k, VCM and the references shared, the kit's antenna diode on PD1 and PD2, drawn |

The block benches give these figures on the extracted blocks. In each, the bias block is released through its
PD input and its EN1 enables the block, and every block drives its real next stage. They come from
`signoff sim signoff/nerasdm.toml startup ramp hysteresis --corner tt,slow_cold,fast_hot` of 2026-12-21 on this
tree, run after the bias got its line switches.

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| bias output current (ib_ua) | startup | 0.527 uA | 0.429 uA | 0.706 uA |
| bias current of its own (i_core_ua) | startup | 0.565 uA | 0.458 uA | 0.761 uA |
| EN1 after PD release (t_rdy_us) | startup | 3.26 us | 5.48 us | 2.13 us |
| settling after the supply dip (t_settle_dip_us) | startup | 1.32 us | 1.53 us | 1.06 us |
| integrator supply while ramping, bias input not counted (i_int_ua) | ramp | 5.06 uA | 4.01 uA | 7.07 uA |
| effective R C (kappa_us) | ramp | 9.62 us | 11.79 us | 7.73 us |
| kick of X at release (x_low_mv) | ramp | 0.7 mV | -24.3 mV | -2.8 mV |
| hysteresis (delta_mv) | hysteresis | 303.7 mV | 304.7 mV | 302.9 mV |
| delay at the upper and lower threshold (td_up_ns, td_dn_ns) | hysteresis | 79, 98 ns | 104, 110 ns | 59, 94 ns |
| dead time (dead_dn_ns, dead_up_ns) | hysteresis | 2.8, 2.2 ns | 4.4, 3.4 ns | 2.0, 1.6 ns |
| VREFP and VREFN gate on-resistance (ron_p_kohm, ron_n_kohm) | hysteresis | 1.15, 1.32 kOhm | 1.52, 1.57 kOhm | 0.92, 1.23 kOhm |

At PD release the bias starts first. EN rises 2.1 to 5.5 us later (startup bench) and releases the integrator
short, Z (to VREFP) and the comparator together. Y then falls from mid-scale with a settled OTA, and the first high
pulse already has its full width.

The decks in `benches/` are plain ngspice decks, one a bench, that `signoff` runs at each corner. Figures that
ngspice's `.meas` can't make (settled pulse pairs, the least-squares line, the wake-up pulse) come from
`nerasdm/measure.py`, which reads the waveforms that the deck writes into its run folder.

| Bench | What it runs |
|---|---|
| convert | the whole converter at -0.5b, 0 and +0.5b for 200, 162 and 200 us, decoding the pairs that begin 50 us or more after PD release, three at least |
| wake | PD releases at -0.5b, 0 and +0.5b, and a 1 us PD pulse at 35 us while the loop runs at -0.5b, each run 123 us after its last release, with the worst case as the figure |
| linearity | nine DC steps across full scale, each six periods of its input at 30 us, 1.86 ms |
| active | mean VDD current over two periods, running at zero input |
| powerdown | PD entered at 40 us from a loop running at full-scale input, mean current of VDD, VIN, VCM, VREFP and VREFN from 20 to 40 us after PD rose (the row's figure), and the same from 180 to 200 us after (i_settled_na) |
| offset | zero input for 162 us, settled pairs as in convert, in 30 fixed-seed mismatch samples at tt |
| loop | Tian probe between YOTA and Y of the extracted integrator, with the real bias and Schmitt trigger, a 1 GH choke from Y to VIN and 1 F from VIN to VCM for the operating point, and 0 and plus and minus 1.5 uA of load at Y |
| startup | a 100 us supply ramp, a PD pulse, and a dip to 0.5 V for 20 us with PD low, with an OTA and a Schmitt trigger on each pair of bias outputs, and the latest of the three settling times as the figure |
| ramp, hysteresis | the integrator's effective R C with the Schmitt trigger on Y, timed from -100 to -300 mV starting 1 us after release, and the OTA's lag from where the ramps meet when Z reverses in a second run, then the Schmitt trigger's thresholds (at OUT and where S crosses VCM), delays and on-resistances with the integrator's own network on Z and Y, for the model |

PD comes from a kit buffer (sky130_fd_sc_hd__buf_1) on the logic supply, driven with 1 ns edges, in every bench
that has it. The current after PD entry falls roughly as 1/t while the OTA's PMOS gates drift towards VDD, so the
powerdown figure is the mean over the stated window and not the peak after entry. At the bench's entry the
settled current is about an eighth to a tenth of it.

## Decoder

`nerasdm/decode.py` turns a train of OUT edges, or the words of the counting logic, into one input value a pulse
pair.

```
python3 -m nerasdm.decode tests/cases/train_plus.txt
python3 -m nerasdm.decode --words tests/cases/words_overrun.txt
```

An edge file holds `time_s level` lines and a word file `level count partial saturated overrun` lines, with
counts of 50 ns. A pair is a high width and the low width after it. The decoder drops every pair that holds a
partial or saturated word and the first pair after a saturated word. A partial word may repeat the level of the word before it, since PD or reset may fall in either half-period. A word with overrun set follows lost
words, so the decoder never pairs across it and discards an unpaired word before it. A refused edge, word or line
raises `DecodeError`, whose message names it and whose `decoded` holds every sample decoded before it. An empty,
missing, unreadable or non-text file, fewer than one whole pair, a time that is not finite and a b that is not
positive are refused the same way, and the command prints one `error:` line and exits with status 1.

## Model

`model/nerasdm.va` is a Verilog-A model of the macro for OpenVAF, with the macro's pins. The integrator is a
state with its effective kappa and a lag for the OTA, the Schmitt trigger a regenerative state whose folds lie
at plus and minus delta, the comparator and driver delay a lag for each edge direction, and the driver connects
Z to VREFP or VREFN through its on-resistance. PD holds Y at mid-scale and OUT low. It has no events. signoff loads
it through `[spice] osdi`, and CI compiles it with `make osdi`.

| Bench | What it runs |
|---|---|
| model | `python3 -m nerasdm.model`: the ramp and hysteresis benches on the transistors, the parameters fitted to their figures, then the macro and the model on one deck (`benches/model.sp`) at -0.5b, 0 and +0.5b, and the period and duty errors of the model |
| model_figures | the same fit, then the macro's own convert, wake and linearity benches on the model (not run by CI; `make model-figures`) |
| sndr | the same fit, .noise on the transistor integrator (`benches/noise.sp`), then the model for 37.5 ms with a 250 Hz sine at 0.4b and the input noise injected as seeded Gaussian steps, at the maximum step of 50 ns and at half of it (`benches/sndr.sp`) |

The sndr bench counts OUT at 20 MHz, decodes each pair, holds its value over the pair, low-passes the result
with a 4 ms Blackman-windowed sinc at 1 kHz, and samples it at 2 kS/s from 3 to 35 ms, eight whole cycles
(`nerasdm/spectrum.py`). It averages the signal and noise powers over 20 phases of the counting clock, because
one phase alone spreads the figure by about 2 dB in 64 samples. It fails when halving the step moves the figure
by more than 1 dB. The model's planted fault feeds both of the core's bias inputs from the OTA's reference
output in the macro's netlist. The block benches bias each block from its own output, so the model fitted to them
misses the slower loop, and model_period catches it at -5.7 to -7.0%.

## Counting logic

`nerasdm_tdc` (`rtl/nerasdm_tdc.sv`) synchronizes OUT and PD with two flops each and counts each half-period at
20 MHz in 10 bits into a capture register and then a double-buffered output register with a valid flag that ack
clears. The first word after reset or PD is partial. At 1023 counts it emits a saturated word with the present
level and restarts. A word that arrives while the capture register still holds one that could not move replaces
it and carries overrun, so the decoder never pairs across the lost words. Where the replaced word was saturated,
the new word is also partial, because it carries on a half-period whose start was lost. Its ports and word format are in the
datasheet.

The logic draws 15.47 uW at 20 MHz at tt, against 70.45 uW before it was gated (the flow bench's figure, below),
because only seven flops see every clock edge: the two-flop synchronizers of OUT and PD, the edge detector's
flop and the two lowest counter bits. Those two bits count in a Johnson code, so each toggles on every other
edge, and they stay in that code up to the output, where `count` is converted to binary. Every other flop group
loads through a clock gate of its own, the kit's `sky130_fd_sc_hd__dlclkp_1` through the wrapper
`rtl/nerasdm_clock_gate.sv`, whose latch model serves the RTL benches.

| Flop group | Gate enable | Gate clock |
|---|---|---|
| counter bits 2 to 9 | carry out of the two lowest bits, emit, or the first cycle of a PD clear | clk |
| word clock: the five gates below, and running | emit, the first cycle of a PD clear, move, ack, or a cycle in which running must change | clk |
| capture register | emit | word clock |
| capture_full | emit or move | word clock |
| output register | move | word clock |
| valid | move or ack | word clock |
| fresh | emit or the first cycle of a PD clear | word clock |

A carry alone would not restart the upper counter bits at an emit, so their gate opens on emits and PD clears
too, and reset clears them directly. running, the third stage of the PD path, loads on the word clock, which runs
in every cycle in which it must change. The capture register's input is held at zero between emits, so the
counter's toggles stop short of it.

| Bench | What it runs | Figure |
|---|---|---|
| logic | `benches/logic/nerasdm_tdc_tb.sv` in Icarus: an ASDM edge source from the loop's equations with random inputs across full scale, reader stalls, PD and reset in mid-word, a stopped output and inputs at the ends of full scale, every word and flag compared with a scoreboard, pairs decoded | failures |
| reset | `benches/logic/nerasdm_tdc_reset_tb.sv` in Icarus: every output bit through and after reset, with the inputs undriven and then toggling | unknown_outputs |
| flow | `flow/run.sh`, below | violations, setup_slack_ns, hold_slack_ns, power_uw, netlist_failures |

`benches/logic/run.py` compiles and runs either bench in its run folder, and with `--netlist` it runs the logic
bench on a routed netlist with the kit's cell models in place of the RTL. The logic's two planted faults are
slips of this kind. One takes overrun without the move term, so a word that arrives in the cycle in which the
captured word moves is flagged although nothing was lost, and the logic bench catches it with 3 failures. The
other opens valid's clock gate on move alone, so ack no longer clears valid and the reader takes the same word
again, and the logic bench catches it with 312,442 failures.

The convert bench counts the converter's OUT with `nerasdm_tdc` through ngspice's d_cosim and Icarus, and prints
the word-decoded error (err_word_pct_fs) beside the edge-decoded one at each input. Each settled word pair must
match the edge pair that it counted within one count a width, or the bench fails. The counting runs after the
converter's three runs in the same ngspice run, on the recorded PD and OUT, in a circuit of its own
(`benches/convert_counting.sp`) with a 20 MHz clock of 3 ns edges through 1 kOhm into 50 fF. It does not run
inside the converter's own transient, because a 20 MHz clock there took the zero-input run from 14.7 to 334 s at
tt, and nothing in the bench drives the converter from the counting side. The three inputs are three channels of
one Verilog top module (`benches/convert_reader.sv`) in one d_cosim instance, because Icarus runs once in an
ngspice process.

## Counting logic flow

![Routed nerasdm_tdc](doc/nerasdm_tdc_layout.png)

`make flow` runs `flow/run.sh`, which takes `nerasdm_tdc` through the stock OpenROAD-flow-scripts flow of
`$FLOW_HOME` on sky130hd and then checks the routed block. Its work folders are `build/flow`, or `$SIGNOFF_DIR`
when signoff runs the script as the command bench `flow`. It needs only the installed tools, `$FLOW_HOME` and
`$PDK_ROOT`, and uses two cores unless `NUM_CORES` says otherwise. The design's settings are in `flow/config.mk`
and its constraints in `flow/constraint.sdc`.

Yosys reads the RTL through its built-in slang frontend (`SYNTH_HDL_FRONTEND = slang`), which covers the
SystemVerilog that the RTL uses, packed structs included. slang defines `SYNTHESIS`, so each clock gate of the
RTL becomes the kit's `sky130_fd_sc_hd__dlclkp_1`. No clock is declared on a gate's output: clk propagates through
the gate cells, whose Liberty carries their setup and hold checks. Clock tree synthesis builds its tree on clk
alone (`-clk_nets clk`) of `sky130_fd_sc_hd__clkbuf_1`, without latency balancing (`-no_insertion_delay`) or
dummy loads, and each gated clock drives its few flops straight from its gate cell. The flow repairs timing at
two Liberty corners at once (`CORNERS = slow fast`) with a hold margin of 0.1 ns. The timing repair after clock tree synthesis runs in
`flow/post_cts.tcl` (with `SKIP_CTS_REPAIR_TIMING = 1`), after the SDC is read again with the tree built, so that
it sees propagated clocks. The detailed router's seed is fixed (`OR_SEED = 7`).

| Corner | Liberty of sky130_fd_sc_hd | Why |
|---|---|---|
| slow | `ss_n40C_1v60` | less setup slack on this block than `ss_100C_1v60`, at 1.60 V, below the specification's 1.62 V |
| fast | `ff_n40C_1v95` | less hold slack on this block than `ff_100C_1v95` |

Note that the kit has no view above 1.95 V, so the fast corner stops 30 mV short of the specification's 1.98 V
and the hold figure does not cover that last step.

| Port | Constraint |
|---|---|
| clk | 50 ns, uncertainty 0.5 ns for setup and 0.1 ns for hold, propagated once the tree exists |
| ack | input delay 15 ns (30% of the period) late, 0 early |
| rst_n | input delay 15 ns late, 0 early, so that recovery and removal are timed at the release |
| asdm, pd | asynchronous, at most 5 ns from the pin to the first synchronizer flop, no hold check |
| level, count, partial, saturated, valid, overrun | output delay 15 ns late, 0 early, 10 fF load |
| every input | driven by sky130_fd_sc_hd__buf_2 |

rst_n is asserted asynchronously, but its release is timed as a clocked input, so it must come from a reset
synchronizer on clk. A 5% derate (0.95 early, 1.05 late) on cells and nets is part of the SDC and applies at both
corners, in the flow and in the figures.

After the flow, `flow/run.sh` runs the logic bench on the routed netlist (`6_final.v` with the kit's functional
cell models, `-DFUNCTIONAL`, and a 100 ps output delay on every flop), which dumps the netlist's nets
and every cell's pins into a waveform. `flow/report.tcl` then loads `6_final.odb` with both timing corners and
the platform's typical Liberty (`sky130_fd_sc_hd__tt_025C_1v80`) as a third corner, the SDC, the flow's extracted
parasitics (`6_final.spef`, from OpenRCX with the platform's one rule set) and the waveform, and prints the
figures below and a table of every flop, gate and clock buffer with its clock rate and power at tt. It stops with
an error when the detailed router's report (`5_route_drc.rpt`) or its log's final count is missing or the two
disagree, when a clock other than clk is declared, when `check_setup` finds an unconstrained path, when a net
lacks parasitics, or when any pin takes its activity from elsewhere than the waveform. The figures come from
`make flow` on 2026-12-21 on this tree. signoff labels the flow bench's run tt, and the script times its own two
corners and takes the power at tt. A run takes about 2.5 minutes on 2 cores.

| Figure | Printed as | Value | Limit |
|---|---|---|---|
| routing DRC violations after detailed routing | route_violations | 0 | |
| antenna violations (`check_antennas`) | antenna_violations | 0 | |
| sum of the two | violations | 0 | at most 0 |
| setup slack at slow, recovery included | setup_slack_slow_ns | 4.341 ns | |
| setup slack at fast, recovery included | setup_slack_fast_ns | 4.818 ns | |
| worst setup slack | setup_slack_ns | 4.341 ns | at least 0 |
| hold slack at slow, removal included | hold_slack_slow_ns | 0.609 ns | |
| hold slack at fast, removal included | hold_slack_fast_ns | 0.119 ns | |
| worst hold slack | hold_slack_ns | 0.119 ns | at least 0 |
| failures of the logic bench on the routed netlist | netlist_failures | 0 | 0 (flow_netlist_bench) |
| pins that took their activity from the waveform, none left out | annotated_pins | 513 | |
| power at 20 MHz at tt | power_uw | 15.47 uW | at most 16 uW (flow_power) |

The worst setup slack is that of the 5 ns bound on asdm and pd. Paths on clk have more than 30 ns of setup slack
at the slow corner. The worst hold slack is at the output register's overrun flop at the fast corner. The block
is 79.28 um square with 47 flops and 7 clock gates, and the flow added 31 hold buffers, many of them on the paths into the capture register, whose clock comes
through two gates, and on the reset's removal paths.

| Sinks at tt | Cells | Clock | Power |
|---|---|---|---|
| synchronizer and edge flops | 5 | 20 MHz | 4.04 uW |
| counter, two lowest bits | 2 | 20 MHz | 2.44 uW |
| counter, upper bits | 8 | 4.95 MHz | 1.93 uW |
| word registers, running | 32 | 0.08 to 0.25 MHz | 0.15 uW |
| clock gates | 7 | 2 on clk, 5 on the word clock | 1.72 uW |
| clock buffers (clkbuf_1) | 3 | 20 MHz | 3.12 uW |
| hold buffers | 31 | | 1.04 uW |
| other logic | 73 | | 1.02 uW |
| total | | | 15.47 uW |

Before the gates, the same script gave 70.45 uW: 47 flops on the 20 MHz clock (39.65 uW) and a tree of five
clkbuf_16 and three dummy loads (29.68 uW). The design notes give each step. Only the router's DRC and
the antenna check judge the layout. No full DRC deck or LVS is run on it, because the flow's `make lvs` fails as
installed. The picture above is made by `$PYTHON_EXE layout/plot_layout.py
build/flow/results/sky130hd/nerasdm_tdc/base/6_final.gds doc/nerasdm_tdc_layout.png 600` after `make flow`.

## Faults

`signoff run` plants nine faults in a copy of the project, each a slip a designer could make, redraws the
layout where the slip touches it, and requires that a check or row then fails.

| Configuration | Patch | Slip | Check or row that catches it |
|---|---|---|---|
| nerasdm | `tests/faults/startup_ignores_pd.patch` | start-up injector gated by the detector alone, in the schematic and the drawing, so it conducts through PD | powerdown_current |
| nerasdm | `tests/faults/short_rb_string.patch` | three Rb units where four belong, in the schematic and the drawing, so Ra/Rb is 2/3 | period_typical |
| nerasdm | `tests/faults/core_bias_shared.patch` | both of the core's bias inputs fed from the OTA's reference output, in the schematic and the top's drawing | model_period |
| nerasdm | `tests/faults/overrun_without_move.patch` | overrun taken without the move term | logic_bench |
| nerasdm | `tests/faults/valid_gate_without_ack.patch` | valid's clock gate opened on move alone, so ack no longer clears valid | logic_bench |
| nerasdm | `tests/faults/line2_gated_by_pd.patch` | channel 2's line switches and OTA clamp gated by the bias's own PD instead of PD2, in the schematic and the bias's drawing, so channel 2 in PD draws its full current while channel 1 runs | nerasdm2_idle_current |
| nerasdm_core | `tests/faults/rin_segment_left_out.patch` | one Rin segment shorted out of the drawn interleave | core_conversion_error (LVS sees the shorter string too) |
| nerasdm_bias | `tests/faults/bias_segment_left_out.patch` | one of the bias resistor's eight segments left out of the drawing, so the current is 14% high | bias_current_tt (LVS sees the shorter string too) |
| nerasdm_macro | `tests/faults/pin_labels_exchanged.patch` | the VREFP and VREFN pin labels of the top exchanged | LVS |

bias_startup settles against the bias's own final current and cannot see a wrong resistor, so the bias's
configuration holds ib_ua of the startup bench within 5% of the schematic's value at each corner (0.532 uA at tt,
0.434 uA at slow_cold and 0.712 uA at fast_hot), in three rows of the project's own.

## Documents

`doc/datasheet.rst` is the datasheet. `doc/design_review.rst` holds the reviews of the plan and of the first cut
with the run that covers each finding, and `doc/design_notes.rst` every design failure met so far, with its cause
and fix.
