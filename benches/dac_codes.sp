DAC code linearity
* Written by benches/write_dac_codes.py; change the script, not this file

* Plain Newton fails from any start on the segmented stacks, so go straight to source stepping
.options gminsteps=0

* Supplies, one for each DAC so that each draw can be read
VDD vdd 0 {vdd}
VDDF vdd_f0 0 {vdd}
VDDQ vdd_q 0 {vdd}

* Reference current
IREF vdd iref dc 50n
RREF vdd iref 1g
CREF vdd iref 1p

* Code pins through 1 kohm, F = 9 and Q = 7 to start
VF5 f5_drive 0 dc 0
RF5 f5_drive f5 1k
VF4 f4_drive 0 dc 0
RF4 f4_drive f4 1k
VF3 f3_drive 0 dc {vdd}
RF3 f3_drive f3 1k
VF2 f2_drive 0 dc 0
RF2 f2_drive f2 1k
VF1 f1_drive 0 dc 0
RF1 f1_drive f1 1k
VF0 f0_drive 0 dc {vdd}
RF0 f0_drive f0 1k
VQ3 q3_drive 0 dc 0
RQ3 q3_drive q3 1k
VQ2 q2_drive 0 dc {vdd}
RQ2 q2_drive q2 1k
VQ1 q1_drive 0 dc {vdd}
RQ1 q1_drive q1 1k
VQ0 q0_drive 0 dc {vdd}
RQ0 q0_drive q0 1k

* DACs as in the channel
XF0DAC iref f5 f4 f3 f2 f1 f0 ibf1 ibf2 ifq ibuf vdd_f0 0 f0dac
VM_IFQ ifq iin 0
XQDAC iin q3 q2 q1 q0 iout vdd_q 0 qdac

* Bias diode loads, W/L = 1/80 in eight segments, read through 0 V sources
VM_IBF1 ibf1 load_ibf1 0
XLLOAD_IBF11 load_ibf1 load_ibf1 load_ibf11 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF12 load_ibf11 load_ibf1 load_ibf12 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF13 load_ibf12 load_ibf1 load_ibf13 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF14 load_ibf13 load_ibf1 load_ibf14 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF15 load_ibf14 load_ibf1 load_ibf15 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF16 load_ibf15 load_ibf1 load_ibf16 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF17 load_ibf16 load_ibf1 load_ibf17 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF18 load_ibf17 load_ibf1 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VM_IBF2 ibf2 load_ibf2 0
XLLOAD_IBF21 load_ibf2 load_ibf2 load_ibf21 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF22 load_ibf21 load_ibf2 load_ibf22 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF23 load_ibf22 load_ibf2 load_ibf23 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF24 load_ibf23 load_ibf2 load_ibf24 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF25 load_ibf24 load_ibf2 load_ibf25 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF26 load_ibf25 load_ibf2 load_ibf26 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF27 load_ibf26 load_ibf2 load_ibf27 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBF28 load_ibf27 load_ibf2 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VM_IBUF ibuf load_ibuf 0
XLLOAD_IBUF1 load_ibuf load_ibuf load_ibuf1 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBUF2 load_ibuf1 load_ibuf load_ibuf2 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBUF3 load_ibuf2 load_ibuf load_ibuf3 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBUF4 load_ibuf3 load_ibuf load_ibuf4 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBUF5 load_ibuf4 load_ibuf load_ibuf5 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBUF6 load_ibuf5 load_ibuf load_ibuf6 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBUF7 load_ibuf6 load_ibuf load_ibuf7 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IBUF8 load_ibuf7 load_ibuf 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VM_IOUT iout load_iout 0
XLLOAD_IOUT1 load_iout load_iout load_iout1 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IOUT2 load_iout1 load_iout load_iout2 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IOUT3 load_iout2 load_iout load_iout3 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IOUT4 load_iout3 load_iout load_iout4 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IOUT5 load_iout4 load_iout load_iout5 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IOUT6 load_iout5 load_iout load_iout6 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IOUT7 load_iout6 load_iout load_iout7 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLLOAD_IOUT8 load_iout7 load_iout 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
op
let supply = v(vdd)
let idd_f0 = -i(vddf)
let idd_q = -i(vddq)
setplot const
let vhigh = op1.supply
let f0dac_idd_na = op1.idd_f0*1e9
let qdac_idd_na = op1.idd_q*1e9
destroy all

* Step every F code at Q = 7
let fcode = vector(64)
let code_ibf1 = vector(64)
let code_ibf2 = vector(64)
let code_ifq = vector(64)
let code_ibuf = vector(64)
let reads = 0
let n = 0
while n < 64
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
  let level = vhigh*(n - 2*floor(n/2))
  alter vf0 dc = $&level
  op
  let code_ibf1[n] = i(vm_ibf1)
  let code_ibf2[n] = i(vm_ibf2)
  let code_ifq[n] = i(vm_ifq)
  let code_ibuf[n] = i(vm_ibuf)
  let reads = reads + 1 + 0*i(vm_ibf1)*i(vm_ibf2)*i(vm_ifq)*i(vm_ibuf)
  destroy all
  let n = n + 1
end

* Step every Q code at F = 9
alter vf5 dc = 0
alter vf4 dc = 0
alter vf3 dc = $&vhigh
alter vf2 dc = 0
alter vf1 dc = 0
alter vf0 dc = $&vhigh
let qcode = vector(16)
let code_iout = vector(16)
let code_iin = vector(16)
let n = 0
while n < 16
  let level = vhigh*(floor(n/8) - 2*floor(n/16))
  alter vq3 dc = $&level
  let level = vhigh*(floor(n/4) - 2*floor(n/8))
  alter vq2 dc = $&level
  let level = vhigh*(floor(n/2) - 2*floor(n/4))
  alter vq1 dc = $&level
  let level = vhigh*(n - 2*floor(n/2))
  alter vq0 dc = $&level
  op
  let code_iout[n] = i(vm_iout)
  let code_iin[n] = i(vm_ifq)
  let reads = reads + 1 + 0*i(vm_iout)*i(vm_ifq)
  destroy all
  let n = n + 1
end

* Report only when all 80 operating points were read
if reads = 80
  let unit_ibf1 = code_ibf1[63]/64
  let unit_ibf2 = code_ibf2[63]/64
  let unit_ifq = code_ifq[63]/64
  let error_ibf1 = vecmax(abs(code_ibf1 - (fcode + 1)*unit_ibf1))/unit_ibf1
  let error_ibf2 = vecmax(abs(code_ibf2 - (fcode + 1)*unit_ibf2))/unit_ibf2
  let error_ifq = vecmax(abs(code_ifq - (fcode + 1)*unit_ifq))/unit_ifq
  let f0dac_inl_lsb = error_ibf1
  if error_ibf2 > f0dac_inl_lsb
    let f0dac_inl_lsb = error_ibf2
  end
  if error_ifq > f0dac_inl_lsb
    let f0dac_inl_lsb = error_ifq
  end
  let qdac_inl_lsb = vecmax(abs(code_iout - code_iin*(qcode + 1)/8)/(code_iin/8))
  let iu_na = unit_ibf1*1e9
  let ibf1_f0_ratio = code_ibf1[0]/unit_ibf1
  let ibuf_na = code_ibuf[9]*1e9
  print f0dac_inl_lsb
  print qdac_inl_lsb
  print iu_na
  print ibf1_f0_ratio
  print ibuf_na
  print f0dac_idd_na
  print qdac_idd_na
else
  echo "only $&reads of 80 operating points were read"
end
.endc

.end
