#!/usr/bin/env python3
"""DAC code bench writer."""

import pathlib
def load(name, top):
    nodes = [top] + [f"{name}{i}" for i in range(1, 8)] + ["0"]
    return [f"XL{name.upper()}{i+1} {nodes[i]} {top} {nodes[i+1]} 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u" for i in range(8)]
B = []
B.append("DAC code linearity")
B.append("* Written by benches/write_dac_codes.py; change the script, not this file")
B.append("")
B.append("* Plain Newton fails from any start on the segmented stacks, so go straight to source stepping")
B.append(".options gminsteps=0")
B.append("")
B.append("* Supplies, one for each DAC so that each draw can be read")
B.append("VDD vdd 0 {vdd}")
B.append("VDDF vdd_f0 0 {vdd}")
B.append("VDDQ vdd_q 0 {vdd}")
B.append("")
B.append("* Reference current")
B.append("IREF vdd iref dc 50n")
B.append("RREF vdd iref 1g")
B.append("CREF vdd iref 1p")
B.append("")
B.append("* Code pins through 1 kohm, F = 9 and Q = 7 to start")
for k in range(5, -1, -1):
    val = "{vdd}" if k in (3, 0) else "0"
    B.append(f"VF{k} f{k}_drive 0 dc {val}")
    B.append(f"RF{k} f{k}_drive f{k} 1k")
for k in range(3, -1, -1):
    val = "{vdd}" if k in (2, 1, 0) else "0"
    B.append(f"VQ{k} q{k}_drive 0 dc {val}")
    B.append(f"RQ{k} q{k}_drive q{k} 1k")
B.append("")
B.append("* DACs as in the channel")
B.append("XF0DAC iref f5 f4 f3 f2 f1 f0 ibf1 ibf2 ifq ibuf vdd_f0 0 f0dac")
B.append("VM_IFQ ifq iin 0")
B.append("XQDAC iin q3 q2 q1 q0 iout vdd_q 0 qdac")
B.append("")
B.append("* Bias diode loads, W/L = 1/80 in eight segments, read through 0 V sources")
for pin in ["ibf1", "ibf2", "ibuf", "iout"]:
    B.append(f"VM_{pin.upper()} {pin} load_{pin} 0")
    B += load(f"load_{pin}", f"load_{pin}")
B.append("")
B.append(""".control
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

.end""")
pathlib.Path(__file__).with_name("dac_codes.sp").write_text("\n".join(B) + "\n")
print(f"Wrote {len(B)} lines")
