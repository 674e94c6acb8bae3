* Integrating capacitor

* 20 pF from sixteen cap_cmim units
.subckt cint TOP BOT
* 28.8 um square unit gives 1.249 pF with its rim, so sixteen make 19.98 pF
XC1  TOP BOT cap_cmim w=28.8u l=28.8u
XC2  TOP BOT cap_cmim w=28.8u l=28.8u
XC3  TOP BOT cap_cmim w=28.8u l=28.8u
XC4  TOP BOT cap_cmim w=28.8u l=28.8u
XC5  TOP BOT cap_cmim w=28.8u l=28.8u
XC6  TOP BOT cap_cmim w=28.8u l=28.8u
XC7  TOP BOT cap_cmim w=28.8u l=28.8u
XC8  TOP BOT cap_cmim w=28.8u l=28.8u
XC9  TOP BOT cap_cmim w=28.8u l=28.8u
XC10 TOP BOT cap_cmim w=28.8u l=28.8u
XC11 TOP BOT cap_cmim w=28.8u l=28.8u
XC12 TOP BOT cap_cmim w=28.8u l=28.8u
XC13 TOP BOT cap_cmim w=28.8u l=28.8u
XC14 TOP BOT cap_cmim w=28.8u l=28.8u
XC15 TOP BOT cap_cmim w=28.8u l=28.8u
XC16 TOP BOT cap_cmim w=28.8u l=28.8u
.ends cint
