* nerasdm model, 250 Hz sine at 0.4b
.include ../cells/nerasdm.sp

.param sigma=0

.include supplies.sp

* input with the integrator's noise, as seeded Gaussian steps every 2 us
vin vin_source 0 sin({vcm} {0.4*b} 250 0 0 0)
vnoise vin_source vin_noisy dc 0 trrandom(2 2u 0 {sigma} 0)
rin vin_noisy vin 1k

* power-down released at 1 us
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* The record runs from 3 to 35 ms, eight whole cycles, and the filter takes 2 ms either side of it.
.control
set filetype=binary
save v(out)
tran 50n 37.5m 0 50n
write sndr_out.raw v(out)
.endc

.end
