ALPIQ DAC code linearity
* Written by benches/write_dac_codes.py; change the script, not this file

* Plain Newton fails from any start on the segmented stacks, so go straight to source stepping
.options gminsteps=0

* Supply each DAC on its own, so that each draw can be read
Vdd vdd 0 {vdd}
Vdd_f0 vdd_f0 0 {vdd}
Vdd_q vdd_q 0 {vdd}

* Hold common mode
Vcm vcm 0 {vdd/2}

* Feed the reference current
Iref vdd iref dc 50n
Rref vdd iref 1g
Cref vdd iref 1p

* Drive the codes through 1 kohm, F = 9 and Q = 7 to start
Vf5 f5_src 0 dc 0
Rf5 f5_src f5 1k
Vf4 f4_src 0 dc 0
Rf4 f4_src f4 1k
Vf3 f3_src 0 dc {vdd}
Rf3 f3_src f3 1k
Vf2 f2_src 0 dc 0
Rf2 f2_src f2 1k
Vf1 f1_src 0 dc 0
Rf1 f1_src f1 1k
Vf0 f0_src 0 dc {vdd}
Rf0 f0_src f0 1k
Vq3 q3_src 0 dc 0
Rq3 q3_src q3 1k
Vq2 q2_src 0 dc {vdd}
Rq2 q2_src q2 1k
Vq1 q1_src 0 dc {vdd}
Rq1 q1_src q1 1k
Vq0 q0_src 0 dc {vdd}
Rq0 q0_src q0 1k

* Place the DACs as in the channel
Xf0dac iref f5 f4 f3 f2 f1 f0 ibf1 ibf2 ifq ibuf vdd_f0 0 f0dac
Vmeter_ifq ifq iin 0
Xqdac iin q3 q2 q1 q0 iout vdd_q 0 qdac

* Load each output with the input it drives in the channel
* Each current is read through a 0 V source, and the signal pins sit at common mode.
* First integrator
Vmeter_ibf1 ibf1 load_ibf1 0
Xvdta1 vcm vcm vcm vcm load_ibf1 vdd 0 vdta_first
* Second integrator
Vmeter_ibf2 ibf2 load_ibf2 0
Xvdta2 vcm vcm vcm vcm load_ibf2 vdd 0 vdta_first
* Damping stage
Vmeter_iout iout load_iout 0
Xdamping vcm vcm vcm vcm load_iout vdd 0 vdta_first
* Output buffer
Vmeter_ibuf ibuf load_ibuf 0
Xbuffer vcm out load_ibuf xd xd vdd 0 fvf_buffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Start every reading below zero
* An unsolved code then fails the post script. A failed analysis leaves the earlier plot
* current, so every plot goes first, and the readings live in the constants plot, which
* destroy leaves alone.
setplot const
let vhigh = @vdd[dc]
let f_sweep_ibf1 = 0*vector(64) - 1
let f_sweep_ibf2 = 0*vector(64) - 1
let f_sweep_ifq = 0*vector(64) - 1
let f_sweep_ibuf = 0*vector(64) - 1
let f_sweep_idd = 0*vector(64) - 1
let q_sweep_iin = 0*vector(16) - 1
let q_sweep_iout = 0*vector(16) - 1
let q_sweep_idd = 0*vector(16) - 1

* Step every F code at Q = 7
let n = 0
while n lt 64
  let level = vhigh*(floor(n/32) - 2*floor(n/64))
  alter vf5 dc = $&level
  let level = vhigh*(floor(n/16) - 2*floor(n/32))
  alter vf4 dc = $&level
  let level = vhigh*(floor(n/8) - 2*floor(n/16))
  alter vf3 dc = $&level
  let level = vhigh*(floor(n/4) - 2*floor(n/8))
  alter vf2 dc = $&level
  let level = vhigh*(floor(n/2) - 2*floor(n/4))
  alter vf1 dc = $&level
  let level = vhigh*(floor(n/1) - 2*floor(n/2))
  alter vf0 dc = $&level
  destroy all
  op
  let f_sweep_ibf1[n] = i(vmeter_ibf1)
  let f_sweep_ibf2[n] = i(vmeter_ibf2)
  let f_sweep_ifq[n] = i(vmeter_ifq)
  let f_sweep_ibuf[n] = i(vmeter_ibuf)
  let f_sweep_idd[n] = -i(vdd_f0)
  setplot const
  let n = n + 1
end

* Step every Q code at F = 9
alter vf5 dc = 0
alter vf4 dc = 0
alter vf3 dc = $&vhigh
alter vf2 dc = 0
alter vf1 dc = 0
alter vf0 dc = $&vhigh
let n = 0
while n lt 16
  let level = vhigh*(floor(n/8) - 2*floor(n/16))
  alter vq3 dc = $&level
  let level = vhigh*(floor(n/4) - 2*floor(n/8))
  alter vq2 dc = $&level
  let level = vhigh*(floor(n/2) - 2*floor(n/4))
  alter vq1 dc = $&level
  let level = vhigh*(floor(n/1) - 2*floor(n/2))
  alter vq0 dc = $&level
  destroy all
  op
  let q_sweep_iin[n] = i(vmeter_ifq)
  let q_sweep_iout[n] = i(vmeter_iout)
  let q_sweep_idd[n] = -i(vdd_q)
  setplot const
  let n = n + 1
end

* Write the tables for the post script
setplot new
let code = vector(64)
setscale code
let ibf1 = const.f_sweep_ibf1
let ibf2 = const.f_sweep_ibf2
let ifq = const.f_sweep_ifq
let ibuf = const.f_sweep_ibuf
let f0dac_idd = const.f_sweep_idd
wrdata dac_codes_f0.txt ibf1 ibf2 ifq ibuf f0dac_idd
setplot new
let code = vector(16)
setscale code
let iin = const.q_sweep_iin
let iout = const.q_sweep_iout
let qdac_idd = const.q_sweep_idd
wrdata dac_codes_q.txt iin iout qdac_idd
.endc

.end
