* Integrator OTA loop phase margin

.include ../cells/nerasdm_integrator.sp
.include ../cells/nerasdm_schmitt.sp
.include ../cells/nerasdm_bias.sp

.param vac=1 iac=0

.subckt loop_copy vdd vcms ota y
RVCM vcms vcm 1k
RZ vcms z 1k
XBIAS vdd 0 0 vdd rdy rdy2 ib ibcmp ibota2 ibcmp2 nerasdm_bias
XINT vdd 0 vin z vcm y ota ib vdd nerasdm_integrator

* give .op a path from Y back to the virtual ground through Rin
* The choke is open and the capacitor shorted above a few microhertz, so VIN is an AC ground.
LDC y vin 1g
CDC vin vcms 1

* load Y with the comparator
XSCHMITT vdd 0 y z vcm c ibcmp vdd nerasdm_schmitt
.ends loop_copy

* feed supplies
VDD vdd 0 {vdd}
VCMS vcms 0 {vcm}
VLOW low 0 {vcm-0.5}

* set the load current to the peak output current, 0.5 V over 316 um of res_high_po
* The peak is 0.9 V/Rin plus 0.9 V/(Ra + Rb) and a little overshoot, 1.6 uA at tt. The reference is a
* res_high_po resistor, so the load follows R across corners.
XRL vcms sense 0 sky130_fd_pr__res_high_po w=0.35 l=316
VSENSE sense low 0

* copy 1, no load
X1 vdd vcms ota1 y1 loop_copy
VP1 ota1 y1 DC 0 AC {vac}
IP1 0 y1 DC 0 AC {iac}

* copy 2, 1.5 uA drawn from Y
X2 vdd vcms ota2 y2 loop_copy
VP2 ota2 y2 DC 0 AC {vac}
IP2 0 y2 DC 0 AC {iac}
FL2 y2 0 VSENSE 1

* copy 3, 1.5 uA pushed into Y
X3 vdd vcms ota3 y3 loop_copy
VP3 ota3 y3 DC 0 AC {vac}
IP3 0 y3 DC 0 AC {iac}
FL3 0 y3 VSENSE 1

.control
save v(ota1) v(y1) i(vp1) v(ota2) v(y2) i(vp2) v(ota3) v(y3) i(vp3) v(vcms) i(vsense)

* check the operating point
op
let ydc = 0
let n = 1
while n < 4
  let offset = 1000*(v(y{$&n}) - v(vcms))
  echo "copy $&n: Y - VCM $&offset mV"
  if abs(offset) > abs(ydc)
    let ydc = offset
  end
  let n = n + 1
end
echo "y_dc_mv = $&ydc"

* A margin read around a saturated stage is worthless, so an operating point off by more than 50 mV voids the run.
if abs(ydc) > 50
  echo "error: the operating point puts Y $&ydc mV from VCM"
end

* inject voltage
echo "ac run with voltage injection"
ac dec 40 1 1g

* inject current
echo "ac run with current injection"
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1 1g

* combine both runs and keep the worst copy
let pmlow = 360
let n = 1
while n < 4
  let va = ac1.v(ota{$&n})
  let vb = ac1.v(y{$&n})
  let tv = -va/vb
  let i1 = i(vp{$&n})
  let ti = -i1/(i1 + 1)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fc = 0
  let phc = 0
  meas ac fc when tdb=0 cross=1
  meas ac phc find tph at=$&fc
  let margin = 180 + phc

  * keep the unloaded copy's loop gain for the datasheet
  if n = 1
    set wr_singlescale
    set wr_vecnames
    wrdata loop_gain.txt tdb tph
  end

  * A failed measure keeps the old value, so a copy without a crossing is given zero margin.
  if fc < 1
    echo "copy $&n: no unity-gain crossing"
    let margin = 0
  end
  let crossover = fc/1e6
  echo "copy $&n: pm $&margin deg, ugf $&crossover MHz"
  if margin < pmlow
    let pmlow = margin
    let ugflow = crossover
  end
  let n = n + 1
end

echo "pm_deg = $&pmlow"
echo "ugf_mhz = $&ugflow"
.endc

.end
