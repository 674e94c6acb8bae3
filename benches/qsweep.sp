ALPIQ Q sweep at the 2 kHz code
.param fcode=9 qcode=0
.include lib/fixture.spice

* Sources
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Iref vdd iref 50n
Vin in_src 0 dc {vdd/2} ac 1

.control
set num_threads=1
save vout
let const.f0_codes = vector(16)
let const.q_codes = vector(16)

* Every Q code
let code = 0
while code < 16
  alterparam qcode = $&code
  reset
  ac dec 400 100 40k
  meas ac peak max vdb(vout)
  let threshold = peak - 3.0103
  meas ac f_low when vdb(vout)=$&threshold rise=1
  meas ac f_high when vdb(vout)=$&threshold fall=1
  let f0_code = sqrt(f_low*f_high)
  let q_code = f0_code/(f_high - f_low)
  let const.f0_codes[code] = f0_code
  let const.q_codes[code] = q_code
  echo "Q code $&code gives f0 $&f0_code Hz and Q $&q_code, peak $&peak dB"
  let code = code + 1
end

* Spread of f0 against Q code 7, and Q at the top setting
let f0_shift_pct = 100*(vecmax(const.f0_codes) - vecmin(const.f0_codes))/const.f0_codes[7]
let q_top = const.q_codes[0]
print f0_shift_pct q_top
.endc
.end
