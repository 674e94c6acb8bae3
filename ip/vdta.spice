* Voltage differencing transconductance amplifier

.subckt vdta VP VN ZP ZN XP XN VR IBF IBS VDD VSS

* First stage
Xfirst VP VN ZP ZN IBF VDD VSS vdta_first

* Second stage from ZP against VR
Xsecond ZP VR XP XN IBS VDD VSS vdta_first

.ends vdta
