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

* Keep the results in the constants plot, which every analysis leaves alone
setplot const
let f0_codes = vector(16)
let q_codes = vector(16)

* Every Q code
* A failed meas keeps its old value, so each starts at zero and is checked.
let code = 0
while code < 16
  alterparam qcode = $&code
  reset
  ac dec 200 100 40k
  let f_low = 0
  let f_high = 0
  meas ac peak max vdb(vout)
  let threshold = peak - 3.0103
  meas ac f_low when vdb(vout)=$&threshold rise=1
  meas ac f_high when vdb(vout)=$&threshold fall=1
  if f_low*f_high <= 0
    echo "error: no -3 dB points at Q code $&code"
    quit 1
  end
  let f0_code = sqrt(f_low*f_high)
  let q_code = f0_code/(f_high - f_low)
  let const.f0_codes[code] = f0_code
  let const.q_codes[code] = q_code
  echo "Q code $&code gives f0 $&f0_code Hz and Q $&q_code, peak $&peak dB"
  set number = "$&code"
  wrdata qsweep_code_$number vdb(vout)
  let code = code + 1
end

* Spread of f0 against Q code 7, and Q at the top setting
let f0_shift_pct = 100*(vecmax(const.f0_codes) - vecmin(const.f0_codes))/const.f0_codes[7]
let q_top = const.q_codes[0]

* Largest departure from Q = 8/(code+1), scaled to Q at code 7
let q_ideal = 8*const.q_codes[7]/(1 + vector(16))
let q_law_error_pct = 100*vecmax(abs(const.q_codes/q_ideal - 1))
print f0_shift_pct q_top q_law_error_pct
.endc
.end
