ALPIQ block characterisation for the real-number model
* One VDTA stage at one bias current, the capacitor and the buffer, each on its own sources.
* benches/model.py runs it once for each of five bias currents that it takes from the DAC
* sweep at the same corner; one deck with all five stages found no operating point at ss.
.param bias=15n buffer_bias=25n

* Supply and common mode
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* Sweep the differential input
* The stage sees VP - VN = sweep about common mode; the buffer sees a third of it.
Vsweep sweep 0 dc 0 ac 0

* Stage
Ibias vdd ibf {bias}
Ep vp_drive cm sweep 0 0.5
En vn_drive cm sweep 0 -0.5
Vp vp vp_drive dc 0 ac 0
Vn vn vn_drive dc 0 ac 0
Vzp zp cm dc 0 ac 0
Vzn zn cm dc 0 ac 0
Xstage vp vn zp zn ibf vdd 0 vdta_first

* Capacitor
Vcap top cm dc 0 ac 0
Xcap top 0 cint

* Buffer with the next stage and the wires, biased as the DAC does
Ibuffer vdd buffer_ib {buffer_bias}
Ebuffer buffer_drive cm sweep 0 0.3333333
Vbuffer buffer_in buffer_drive dc 0 ac 0
Xbuffer buffer_in buffer_out buffer_ib buffer_xd buffer_xd vdd 0 fvf_buffer
Xload buffer_out 0 cap_cmim w=36.5u l=36.5u
Xwire_out buffer_out 0 cparasitic c=30f
Xwire_xd buffer_xd 0 cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the large-signal curves
* Each half starts from the balanced operating point; a sweep that starts at one end
* falls to source stepping at every point and takes minutes. A failed analysis leaves
* the earlier plot current, so every plot goes first.
destroy all
dc vsweep 0 0.3 0.01
wrdata model_rise_{$case}.txt i(vzp) i(vzn) v(buffer_out) v(cm)
destroy all
dc vsweep 0 -0.3 -0.01
wrdata model_fall_{$case}.txt i(vzp) i(vzn) v(buffer_out) v(cm)

* Measure the transconductance at 100 Hz
destroy all
alter vsweep ac = 1
ac lin 1 100 100
wrdata model_gm_{$case}.txt i(vzp) i(vzn)
alter vsweep ac = 0

* Measure the output admittances at 1 kHz
alter vzp ac = 1
destroy all
ac lin 1 1k 1k
wrdata model_zp_{$case}.txt i(vzp)
alter vzp ac = 0
alter vzn ac = 1
destroy all
ac lin 1 1k 1k
wrdata model_zn_{$case}.txt i(vzn)
alter vzn ac = 0

* Measure the input, capacitor and buffer admittances at 1 kHz
* The outputs' currents give the transcapacitance from each input to each output.
alter vp ac = 1
destroy all
ac lin 1 1k 1k
wrdata model_vp_{$case}.txt i(vp) i(vzp) i(vzn)
alter vp ac = 0
alter vn ac = 1
alter vcap ac = 1
alter vbuffer ac = 1
destroy all
ac lin 1 1k 1k
wrdata model_vn_{$case}.txt i(vn) i(vcap) i(vbuffer) i(vzp) i(vzn)
.endc
.end
