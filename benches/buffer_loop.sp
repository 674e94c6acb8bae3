buffer loop gain by double injection
VDD vdd 0 {vdd}

* input node at VCM
VCM cm 0 dc {vdd/2}
RIN cm in 10k
CIN in 0 20p

* bias current from the DAC
IBIAS vdd ib 25n
RBIAS vdd ib 1g
CBIAS vdd ib 1p

* buffer with its loop broken between XD and XG
XBUF in out ib xd xg vdd 0 fvf_buffer
XLOAD out 0 cap_cmim w=36.5u l=36.5u

* probe at the break, the voltage source also closes the loop at DC
VPROBE xg xd dc 0 ac 1
IPROBE 0 xd dc 0 ac 0

.control
set num_threads=1

* inject the voltage, then the current
ac dec 40 1 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 100meg

* combine the two runs into the loop gain
let v_voltage = ac1.v(xg)
let i_voltage = -ac1.i(vprobe)
let v_current = ac2.v(xg)
let i_current = -ac2.i(vprobe)
let sum = v_voltage + i_current
let cross = i_voltage*v_current - i_current*v_voltage
let loop_gain = (1 - sum - 2*cross)/(sum + 2*cross)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
let freq = real(frequency)

* find the first downward crossing of 0 dB
let points = length(gain_db)
let index = 0
let crossing = -1
while index < points - 1
  if crossing < 0
    if gain_db[index] >= 0
      if gain_db[index+1] < 0
        let crossing = index
      end
    end
  end
  let index = index + 1
end

* a loop without a crossover stops here with no figure
if crossing < 0
  echo "error: loop gain never crosses 0 dB between 1 Hz and 100 MHz"
  quit 1
end

* interpolate the crossover in log frequency
let low = crossing
let high = crossing + 1
let fraction = gain_db[low]/(gain_db[low] - gain_db[high])
let log_fc = log10(freq[low]) + fraction*(log10(freq[high]) - log10(freq[low]))
let fc = 10^log_fc
let phase_fc = phase_deg[low] + fraction*(phase_deg[high] - phase_deg[low])
let pm = 180 + phase_fc
let dc_gain_db = gain_db[0]
echo "dc_loop_gain_db = $&dc_gain_db"
echo "fc_hz = $&fc"
echo "pm_deg = $&pm"
.endc
.end
