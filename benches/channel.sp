ALPIQ channel from a supply ramp
.param fcode=9 qcode=7
.include lib/fixture.spice

* VCM through the largest source impedance of the VCM pin
.param vcm_ohms=1meg

.include lib/supply_ramp.spice
Vin in_src vcm_src sin(0 15m 2k)

.control
set num_threads=1
save vout vin vcm

* Start up, then measure two windows of one period
* VOUT settles within 0.5 mV by about 3 ms at Q code 7 at tt, ss_hot and ss_cold, so the
* windows from 4 to 4.5 ms and 4.5 to 5 ms must agree, or the channel has not settled.
* The time step is held to 1 us, because at ss_cold a 2 us step collapsed during the start-up.
tran 1u 5m 0 1u

* Measure both windows
* A failed meas keeps its old value, so each starts out of bounds and is checked.
let vin_pp = 0
let vout_pp = 0
let vout_pp_early = 0
let vout_mean = -1
let vout_mean_early = -1
let vcm_mean = -1
meas tran vin_pp pp v(vin) from=4.5m to=5m
meas tran vout_pp pp v(vout) from=4.5m to=5m
meas tran vout_pp_early pp v(vout) from=4m to=4.5m
meas tran vout_mean avg v(vout) from=4.5m to=5m
meas tran vout_mean_early avg v(vout) from=4m to=4.5m
meas tran vcm_mean avg v(vcm) from=4.5m to=5m

* Check for a live, settled channel
* 30 mVpp in gives 10 to 60 mVpp at VOUT, which sits 0.05 to 0.4 V below VCM.
let vout_below_vcm_v = vcm_mean - vout_mean
let settle_drift_mv = abs(vout_mean - vout_mean_early)*1000
let settle_swing_pct = 0
if vout_pp_early gt 0
  let settle_swing_pct = abs(vout_pp/vout_pp_early - 1)*100
end
if vin_pp lt 0.025 or vin_pp gt 0.035
  echo "error: input swing out of bounds from 4.5 to 5 ms"
  quit 1
end
if vout_pp lt 0.01 or vout_pp gt 0.06 or vout_pp_early le 0
  echo "error: output swing out of bounds from 4 to 5 ms"
  quit 1
end
if vout_below_vcm_v lt 0.05 or vout_below_vcm_v gt 0.4
  echo "error: VOUT level against VCM out of bounds"
  quit 1
end
if settle_drift_mv gt 0.5 or settle_swing_pct gt 1
  echo "error: VOUT has not settled by 4 ms"
  quit 1
end
let gain_db = 20*log10(vout_pp/vin_pp)
let vcm_source_ohms = @rcm[resistance]
print gain_db vout_below_vcm_v settle_drift_mv settle_swing_pct vcm_source_ohms
.endc
.end
