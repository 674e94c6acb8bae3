VDTA stage transconductance and slope factor

* Supply
VDD vdd 0 {vdd}

* Inputs and outputs at half the supply
* VN carries no AC, so the AC of VP is VP - VN. The output sources read the output currents.
VCM cm 0 {vdd/2}
VP vp cm dc 0 ac 1
VN vn cm dc 0 ac 0
VZP zp cm dc 0 ac 0
VZN zn cm dc 0 ac 0

* Bias current
IBF vdd ibf 15n

* Read the run's temperature
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1meg

* Place the stage
Xdut vp vn zp zn ibf vdd 0 vdta_first

.control
set num_threads=1
set bias_current = 15e-9
save vdd ibf temperature vzp#branch vzn#branch

* Check the operating point
op
let thermal_voltage = boltz*(v(temperature) + 273.15)/echarge
let output_share = abs(i(vzp))/$bias_current
if thermal_voltage lt 0.02 or thermal_voltage gt 0.035
  echo "error: no temperature from the operating point"
  quit 1
end
if v(ibf) lt 0.1 or v(ibf) gt v(vdd)
  echo "error: the bias diode is not conducting"
  quit 1
end
if output_share gt 0.5
  echo "error: the output carries more than half the bias current at rest"
  quit 1
end
set thermal_voltage = $&thermal_voltage
echo "check: ZP carries $&output_share of IB at rest"

* Measure the transconductance at 100 Hz
ac lin 1 100 100
let transconductance = real(i(vzp))
let opposite = real(i(vzn))
if transconductance le 0 or opposite ge 0
  echo "error: no transconductance from VP - VN to ZP and ZN"
  quit 1
end
let gm_ns = transconductance*1e9
let balance = -opposite/transconductance
echo "check: ZN gives $&balance of the ZP transconductance"

* Slope factor from the stage's equation
* In weak inversion each pair with tail IB gives a differential drain current IB tanh(v/(2 n UT)),
* of which each output takes half. The folding adds the NMOS and PMOS pairs' halves at ZP, so
* IZP = IB tanh((VP - VN)/(2 n UT)), gm = IB/(2 n UT), and n = IB/(2 UT gm), UT = k T/q.
let slope_factor = $bias_current/(2*$thermal_voltage*transconductance)
echo "gm_ns = $&gm_ns"
echo "slope_factor = $&slope_factor"
.endc
.end
