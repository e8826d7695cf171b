* Integrator input noise

.include ../cells/nerasdm_integrator.sp
.include ../cells/nerasdm_schmitt.sp
.include ../cells/nerasdm_bias.sp

* feed supplies and references through 1 kOhm
VDD vdd 0 {vdd}
VCMS vcms 0 {vcm}
RVCM vcms vcm 1k
RZ vcms z 1k
VIN vin_source 0 DC {vcm} AC 1

* integrator with its comparator load, enabled
XBIAS vdd 0 0 vdd rdy rdy2 ib ibcmp ibota2 ibcmp2 nerasdm_bias
XINT vdd 0 vin z vcm y y ib vdd nerasdm_integrator
XSCHMITT vdd 0 y z vcm c ibcmp vdd nerasdm_schmitt

* give .op a path from Y back to the virtual ground through Rin
* The choke is 6 TOhm at 1 Hz, so the loop is open across the band, and VIN sees the source alone.
LDC y vin 1e12
CDC vin_source vin_coupled 1
RVIN vin_coupled vin 1k

.control
op
let y_offset = 1000*(v(y) - v(vcms))
echo "y_dc_mv = $&y_offset"

* refer the noise at Y to VIN over the signal band
noise v(y) VIN dec 20 1 1k
setplot noise1
let density = inoise_spectrum
let power = integ(density*density)
let total = sqrt(power[length(power)-1])*1e6
let band = frequency[length(frequency)-1] - frequency[0]
let white = sqrt(power[length(power)-1]/band)*1e9
echo "noise_uv_rms = $&total"
let top = density[length(density)-1]*1e9
echo "noise_nv_per_rthz = $&white"
echo "noise_1khz_nv_per_rthz = $&top"
.endc

.end
