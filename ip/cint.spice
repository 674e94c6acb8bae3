* Integrating capacitor

* 20 pF from sixteen cap_cmim units
.subckt cint TOP BOT
* A 28.755 um square unit gives 1.245 pF with its rim, so sixteen make 19.92 pF and the wiring's
* 81 fF brings the cell to 20.00 pF, which keeps it inside 18 to 22 pF at both cap corners.
XC1  TOP BOT cap_cmim w=28.755u l=28.755u
XC2  TOP BOT cap_cmim w=28.755u l=28.755u
XC3  TOP BOT cap_cmim w=28.755u l=28.755u
XC4  TOP BOT cap_cmim w=28.755u l=28.755u
XC5  TOP BOT cap_cmim w=28.755u l=28.755u
XC6  TOP BOT cap_cmim w=28.755u l=28.755u
XC7  TOP BOT cap_cmim w=28.755u l=28.755u
XC8  TOP BOT cap_cmim w=28.755u l=28.755u
XC9  TOP BOT cap_cmim w=28.755u l=28.755u
XC10 TOP BOT cap_cmim w=28.755u l=28.755u
XC11 TOP BOT cap_cmim w=28.755u l=28.755u
XC12 TOP BOT cap_cmim w=28.755u l=28.755u
XC13 TOP BOT cap_cmim w=28.755u l=28.755u
XC14 TOP BOT cap_cmim w=28.755u l=28.755u
XC15 TOP BOT cap_cmim w=28.755u l=28.755u
XC16 TOP BOT cap_cmim w=28.755u l=28.755u
.ends cint
