ALPIQ channel from a supply ramp
.param fcode=9 qcode=7
.include lib/fixture.spice

.include lib/supply_ramp.spice
Vin in_src vcm_src sin(0 15m 2k)

.control
set num_threads=1
save vout vin

* Start up, then measure eight periods at steady state
* The time step is held to 1 us, because at ss_cold a 2 us step collapsed during the start-up.
* A failed meas keeps its old value, so each starts at zero and is checked.
tran 1u 12m 0 1u
let vin_pp = 0
let vout_pp = 0
meas tran vin_pp pp v(vin) from=8m to=12m
meas tran vout_pp pp v(vout) from=8m to=12m
meas tran vout_mean avg v(vout) from=8m to=12m
if vin_pp*vout_pp <= 0
  echo "error: no input or output swing from 8 to 12 ms"
  quit 1
end
let gain_db = 20*log10(vout_pp/vin_pp)
print gain_db vout_mean
.endc
.end
