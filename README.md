# nerasdm

nerasdm is a clockless asynchronous sigma-delta modulator (ASDM) hard macro on SKY130 1.8 V devices, made for
wearable ECG and EEG sensor nodes that convert a few slow channels in bursts. An active-RC integrator sums the
input and a fed-back reference of plus or minus b, and a Schmitt trigger closes the loop through a
transmission-gate driver. The loop oscillates by itself with a 20 us period at zero input, and the input sets the
duty cycle of OUT. No clock reaches the analog part. A counter in the digital domain quantizes the high and low
widths, and each pulse pair decodes to one input value.

```
                 +------------------------- nerasdm ---------------------------+
                 |                                                             |
  PD ------------+--> bias (beta multiplier, start-up) --RDY--+                |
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

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, no layout),
in the run `signoff run signoff/nerasdm.toml` of 2026-12-20 on this tree, which ended SIGNOFF OPEN. The typical
corner is tt, 1.8 V, 27 C. slow_cold is ss, 1.62 V, 0 C with high resistors and capacitors, and fast_hot is ff,
1.98 V, 85 C with low ones.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| period_typical, period at zero input | 19 to 21 us, tt | 20.16 us | | | met |
| conversion_error, decoded input less applied, worst of -0.5b, 0, +0.5b | within 2% FS | 0.151% | -0.173% | 0.157% | met |
| wake_up, PD release to the first settled high pulse, worst input | at most 50 us | 12.4 us | 15.8 us | 9.7 us | met |
| wake_up_fast (stretch) | at most 25 us | 12.4 us | 15.8 us | 9.7 us | met |
| duty_linearity, distance from the best-fit line | at most 0.5% FS | 0.035% | 0.004% | 0.013% | met |
| active_current, VDD at zero input | at most 20 uA, tt | 7.93 uA | | | met |
| powerdown_current, VDD, VIN, VCM, VREFP and VREFN | at most 200 nA | 0.21 nA | 0.11 nA | 22.2 nA | met |
| duty_offset, mean and 3 sigma of 30 fixed-seed samples | within 2% FS | -1.49% to 1.63% | | | met |
| integrator_phase_margin, lowest of three load currents | at least 60 deg | 81.5 deg | 81.3 deg | 80.5 deg | met |
| bias_startup, reference current within 5% | at most 10 us | 1.10 us | 1.07 us | 0.89 us | met |
| model_period, model_duty, sndr | | | | | not built |
| logic_bench, logic_reset, flow rows | | | | | not built |

The rows that are not built yet stand in `signoff/pending`, which `make test` prints at the end, together with
the parts of the design that don't exist yet.

## Corner mismatch and crossing runs

Two more runs are make targets that CI does not call. Each was run once with `-j 3` on 2026-12-20 on
this tree, on the schematic.

`make offset-corners` runs the offset bench with 30 fixed-seed mismatch samples at slow_cold and fast_hot
(`signoff sim signoff/nerasdm.toml offset --samples 30 --corner slow_cold,fast_hot`). CI runs the same
bench at tt alone. The limit of duty_offset is plus and minus 2% FS about zero.

| Corner | Mean | 3 sigma | Mean less 3 sigma | Mean plus 3 sigma |
|---|---|---|---|---|
| slow_cold | 0.030% FS | 0.677% FS | -0.648% FS | 0.707% FS |
| fast_hot | 0.080% FS | 0.640% FS | -0.560% FS | 0.721% FS |

`make crossings` runs the shortest bench of each block at the crossings that the specification's ranges
allow (`signoff sim signoff/crossings/nerasdm_crossings.toml startup loop ramp hysteresis convert --corner
...`). That configuration includes `signoff/nerasdm.toml` and adds four corners, each with VCM = VDD/2 and
b = 0.6 V.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high_supply | ss | 1.98 V | 0 C | high |
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_cold_low_passives | ss | 1.62 V | 0 C | low |
| fast_hot_high_passives | ff | 1.98 V | 85 C | high |

Every block works at every crossing, and bias_startup, integrator_phase_margin and conversion_error are
met there. signoff also judges period_typical at each corner it is given, although the specification
sets that limit at tt only, because R and C move the period untrimmed. It is printed as missed at all
four crossings, which is the one reason that `make crossings` ends with an error status.

| Figure | Bench | slow_cold_high_supply | fast_hot_low_supply | slow_cold_low_passives | fast_hot_high_passives |
|---|---|---|---|---|---|
| bias_startup (t_settle_us), at most 10 us | startup | 1.15 us | 1.00 us | 0.77 us | 1.09 us |
| settling after PD, after the ramp (t_settle_pd_us, t_settle_ramp_us) | startup | 1.15, 0 us | 1.00, 0 us | 0.77, 0 us | 1.09, 0 us |
| RDY after PD release (t_rdy_us) | startup | 3.16 us | 1.78 us | 2.47 us | 2.77 us |
| bias output current (ib_ua, ib_ramp_ua) | startup | 0.434 uA | 0.653 uA | 0.562 uA | 0.502 uA |
| bias current of its own (i_core_ua) | startup | 0.487 uA | 0.738 uA | 0.629 uA | 0.568 uA |
| bias current in PD (i_pd_na) | startup | 0.068 nA | 0.329 nA | 0.058 nA | 0.355 nA |
| load diode voltage (v_load_mv) | startup | 616 mV | 543 mV | 628 mV | 529 mV |
| integrator_phase_margin (pm_deg), at least 60 deg | loop | 82.6 deg | 73.7 deg | 67.4 deg | 88.3 deg |
| crossover of that copy (ugf_mhz) | loop | 1.40 MHz | 1.86 MHz | 1.82 MHz | 1.44 MHz |
| OTA DC gain of that copy (gain_db) | loop | 87.4 dB | 85.0 dB | 84.3 dB | 88.1 dB |
| Y less VCM at the operating point, worst copy (y_dc_mv) | loop | -3.3 mV | -6.6 mV | -8.6 mV | 2.8 mV |
| effective R C (kappa_us) | ramp | 11.89 us | 7.88 us | 7.07 us | 13.30 us |
| ramp rate (ramp_v_per_us) | ramp | -0.0505 V/us | -0.0761 V/us | -0.0849 V/us | -0.0451 V/us |
| integrator supply (i_int_ua) | ramp | 4.67 uA | 7.07 uA | 5.76 uA | 5.58 uA |
| lowest X less VCM after release (x_low_mv) | ramp | 0.8 mV | 2.6 mV | -26.1 mV | -0.5 mV |
| hysteresis (delta_mv) | hysteresis | 304.3 mV | 302.9 mV | 302.7 mV | 304.7 mV |
| thresholds (y_dn_mv, y_up_mv) | hysteresis | -304.9, 303.7 mV | -303.4, 302.3 mV | -302.8, 302.6 mV | -305.6, 303.7 mV |
| comparator and driver delays (td_dn_ns, td_up_ns) | hysteresis | 105, 81 ns | 87, 69 ns | 87, 83 ns | 111, 74 ns |
| dead time (dead_dn_ns, dead_up_ns) | hysteresis | 2.33, 1.99 ns | 2.76, 2.41 ns | 3.99, 3.43 ns | 1.84, 1.59 ns |
| VREFP and VREFN gate on-resistance (ron_p_kohm, ron_n_kohm) | hysteresis | 1.21, 1.33 kOhm | 1.08, 1.41 kOhm | 1.52, 1.57 kOhm | 0.92, 1.23 kOhm |
| Schmitt trigger and driver supply (i_vdd_ua) | hysteresis | 1.56 uA | 2.31 uA | 1.91 uA | 1.87 uA |
| driver supply (i_driver_ua) | hysteresis | 0.0084 uA | 0.0073 uA | 0.0064 uA | 0.0119 uA |
| current in PD (i_pd_na) | hysteresis | 0.91 nA | 1.24 nA | 0.92 nA | 1.21 nA |
| C in PD and at release (c_pd_v, c_release_v) | hysteresis | 1.98, 1.98 V | 1.62, 1.62 V | 1.62, 1.62 V | 1.98, 1.98 V |
| OUT, and Z less VCM, in PD (out_pd_v, z_pd_mv) | hysteresis | 0.35 uV, 0.001 mV | 0.45 uV, 0.002 mV | 0.83 uV, 0.007 mV | 0.056 uV, 0.0002 mV |
| period at zero input (period_us), period_typical binds at tt only | convert | 24.80 us | 16.51 us | 14.87 us | 27.68 us |
| conversion_error (err_pct_fs) at -0.5b, 0, +0.5b, within 2% FS | convert | -0.111, 0.022, 0.142% FS | -0.120, 0.037, 0.190% FS | -0.235, -0.027, 0.173% FS | -0.078, 0.024, 0.118% FS |
| duty (duty_minus, duty_zero, duty_plus) | convert | 0.24945, 0.50011, 0.75071 | 0.24940, 0.50019, 0.75095 | 0.24882, 0.49986, 0.75087 | 0.24961, 0.50012, 0.75059 |
| decoded input (x_minus_mv, x_zero_mv, x_plus_mv) | convert | -300.67, 0.13, 300.85 mV | -300.72, 0.22, 301.14 mV | -301.41, -0.16, 301.04 mV | -300.47, 0.14, 300.71 mV |
| settled pairs (pairs_minus, pairs_zero, pairs_plus) | convert | 3, 3, 3 | 4, 5, 4 | 5, 6, 5 | 2, 3, 2 |

The X figure at slow_cold_low_passives is the dip right after release, while the OTA takes up the input
current. It has no limit.

## Using it

You need the machine's PDK (`$PDK_ROOT/sky130A`), ngspice, Python 3 and `signoff`, the project's sign-off command.
`signoff` is a tool the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed
off. A run that ends SIGNOFF OPEN has met everything except the items of `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | Installs the Python packages, then simulates the whole converter at tt and prints the period, the duty cycle and the decoded input at -0.5b, 0 and +0.5b |
| `make test` | Installs the Python packages, runs the Python tests, then `signoff run` on every configuration in `signoff/`, and prints the open items |
| `make BENCH CORNER=slow_cold` | Runs one bench at one corner (BENCH is one of convert, wake, linearity, active, powerdown, offset, loop, startup, ramp, hysteresis) |

CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## Ports

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| VIN | analog in | VCM - 0.3 V to VCM + 0.3 V | Rin to the virtual ground, opened in PD |
| VCM | reference in | VDD/2 | mid-scale |
| VREFP, VREFN | reference in | VCM + 0.6 V, VCM - 0.6 V | about 1.2 uA running, none in PD |
| PD | digital in | VDD logic | high: bias off, C shorted, Z parked, OUT low |
| OUT | digital out | VDD logic | asynchronous, duty (1 + x/b)/2 |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device.

| Block | File | Content |
|---|---|---|
| bias | `nerasdm_bias.sp` | beta multiplier on res_high_po (258 kOhm, 0.25 uA a branch), start-up injector gated by PD and a current detector, bias-ready output RDY, four 0.5 uA outputs of which two are spares for a second channel |
| OTA | `nerasdm_ota.sp` | two-stage Miller, nfet_01v8 input pair of 48 um2, pfet_01v8_lvt loads of 42 um2, output PMOS of four load units at four times the load current, 1.25 pF with 65 kOhm nulling resistor |
| integrator | `nerasdm_integrator.sp` | the OTA, Rin = Rf = 1.0 MOhm, C = 4 x 34 x 34 um MIM, PD switches, Rin switch with an equal always-on dummy in series with Rf |
| Schmitt trigger | `nerasdm_schmitt.sp` | Ra = 2 and Rb = 4 equal 250 kOhm units, NMOS pair with diode and cross-coupled loads, output inverter, C forced high in PD |
| driver | `nerasdm_driver.sp` | break-before-make gates from VREFP and VREFN to Z, Z park gate to VCM, OUT buffer held low in PD |
| core | `nerasdm_core.sp` | integrator, Schmitt trigger and driver |
| top | `nerasdm.sp` | bias and core, with RDY as the enable of the core |

The block benches give these figures. In each, the bias block is released through its PD input and its RDY
enables the block, and every block drives its real next stage. Each was run once with
`signoff sim signoff/nerasdm.toml BENCH --corner CORNER` on 2026-12-20, on the schematic.

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| bias output current (ib_ua) | startup | 0.506 uA | 0.417 uA | 0.674 uA |
| bias current of its own (i_core_ua) | startup | 0.571 uA | 0.467 uA | 0.763 uA |
| RDY after PD release (t_rdy_us) | startup | 2.43 us | 3.60 us | 1.71 us |
| integrator supply while ramping, bias input not counted (i_int_ua) | ramp | 3.33 uA | 2.62 uA | 4.69 uA |
| effective R C (kappa_us) | ramp | 9.72 us | 11.89 us | 7.84 us |
| Schmitt trigger and driver supply, bias input not counted (i_vdd_ua) | hysteresis | 1.80 uA | 1.42 uA | 2.50 uA |
| hysteresis (delta_mv) | hysteresis | 303.9 mV | 304.8 mV | 303.2 mV |
| delay at the upper and lower threshold (td_up_ns, td_dn_ns) | hysteresis | 78, 96 ns | 99, 105 ns | 60, 94 ns |
| VREFP and VREFN gate on-resistance (ron_p_kohm, ron_n_kohm) | hysteresis | 1.15, 1.32 kOhm | 1.52, 1.57 kOhm | 0.92, 1.23 kOhm |

At PD release the bias starts first. RDY rises 1.7 to 3.6 us later (startup bench) and releases the integrator short, Z (to VREFP)
and the comparator together. Y then falls from mid-scale with a settled OTA, and the first high pulse already has
its full width.

The decks in `benches/` are plain ngspice decks, one a bench, that `signoff` runs at each corner. Figures that
ngspice's `.meas` can't make (settled pulse pairs, the least-squares line, the wake-up pulse) come from
`nerasdm/measure.py`, which reads the waveforms that the deck writes into its run folder.

| Bench | What it runs |
|---|---|
| convert | the whole converter at -0.5b, 0 and +0.5b for 200, 162 and 200 us, decoding the pairs that begin 50 us or more after PD release, three at least |
| wake | PD releases at -0.5b, 0 and +0.5b, and a 1 us PD pulse at 35 us while the loop runs at -0.5b, each run 123 us after its last release, with the worst case as the figure |
| linearity | nine DC steps across full scale, each six periods of its input at slow_cold, 1.62 ms |
| active | mean VDD current over two periods, running at zero input |
| powerdown | PD entered at 40 us from a loop running at full-scale input, mean current of VDD, VIN, VCM, VREFP and VREFN from 20 to 40 us after PD rose |
| offset | zero input for 162 us, settled pairs as in convert, in 30 fixed-seed mismatch samples at tt |
| loop | Tian probe between the OTA output and Y, with the real bias and Schmitt trigger, 10 MOhm across C for the operating point, and 0 and plus and minus 1.5 uA of load at Y |
| startup | a 100 us supply ramp, a PD pulse, and a dip to 0.5 V for 20 us with PD low, with an OTA and a Schmitt trigger on each pair of bias outputs, and the latest of the three settling times as the figure |
| ramp, hysteresis | the integrator's effective R C with the Schmitt trigger on Y, and the Schmitt trigger's thresholds and delays with the integrator's own network on Z and Y, for the model |

PD comes from a kit buffer (sky130_fd_sc_hd__buf_1) on the logic supply, driven with 1 ns edges, in every bench
that has it. The current after PD entry falls roughly as 1/t while the OTA's PMOS gates drift towards VDD, so the
powerdown figure is the mean over the stated window and not the peak after entry.

## Decoder

`nerasdm/decode.py` turns a train of OUT edges, or the words of the counting logic, into one input value a pulse
pair.

```
python3 -m nerasdm.decode tests/cases/train_plus.txt
python3 -m nerasdm.decode --words tests/cases/words_overrun.txt
```

An edge file holds `time_s level` lines and a word file `level count partial saturated overrun` lines, with
counts of 50 ns. A pair is a high width and the low width after it. The decoder drops every pair that holds a
partial or saturated word and the first pair after a saturated word. A word with overrun set follows lost
words, so the decoder never pairs across it and discards an unpaired word before it. A refused edge, word or line
raises `DecodeError`, whose message names it and whose `decoded` holds every sample decoded before it.

## Counting logic

The counting logic, `nerasdm_tdc`, is not built yet. It will synchronize OUT with two flops, count each half-period
at 20 MHz in 10 bits into a capture register and then a double-buffered output register with a valid flag that
ack clears, and mark the first word after reset or PD partial. At 1023 counts it emits a saturated word with the
present level and restarts. When a word is lost because the reader stalled, overrun must be stored with the word
that replaces it, so that the decoder knows that words are missing before that word.

## Faults

`signoff run` plants two faults in a copy of the project, each a slip a designer could make, and requires that a
row then fails.

| Patch | Slip | Row that catches it |
|---|---|---|
| `tests/faults/startup_ignores_pd.patch` | start-up injector gated by the detector alone, so it conducts through PD | powerdown_current |
| `tests/faults/short_rb_string.patch` | three Rb units where four belong, so Ra/Rb is 2/3 | period_typical |

## Documents

`doc/design_review.rst` holds the review of the plan with the run that covers each finding, and
`doc/design_notes.rst` every design failure met so far, with its cause and fix.
