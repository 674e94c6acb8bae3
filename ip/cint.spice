* Integrating capacitor

* 23 pF from twenty-five cap_cmim units
.subckt cint TOP BOT
* The units stay below 30 um, the widest metal that the kit allows without slits (Slt.c): 23 pF
* from a 4 x 4 array would need 30.8 um units, and 5 x 5 keeps the cell square. A 24.65 um unit
* gives 0.9154 pF with its rim, so twenty-five make 22.88 pF and the wiring's 116 fF brings the
* cell to 23.00 pF, which keeps it about 20 fF inside 20.7 to 25.3 pF at both cap corners.
XC1  TOP BOT cap_cmim w=24.65u l=24.65u
XC2  TOP BOT cap_cmim w=24.65u l=24.65u
XC3  TOP BOT cap_cmim w=24.65u l=24.65u
XC4  TOP BOT cap_cmim w=24.65u l=24.65u
XC5  TOP BOT cap_cmim w=24.65u l=24.65u
XC6  TOP BOT cap_cmim w=24.65u l=24.65u
XC7  TOP BOT cap_cmim w=24.65u l=24.65u
XC8  TOP BOT cap_cmim w=24.65u l=24.65u
XC9  TOP BOT cap_cmim w=24.65u l=24.65u
XC10 TOP BOT cap_cmim w=24.65u l=24.65u
XC11 TOP BOT cap_cmim w=24.65u l=24.65u
XC12 TOP BOT cap_cmim w=24.65u l=24.65u
XC13 TOP BOT cap_cmim w=24.65u l=24.65u
XC14 TOP BOT cap_cmim w=24.65u l=24.65u
XC15 TOP BOT cap_cmim w=24.65u l=24.65u
XC16 TOP BOT cap_cmim w=24.65u l=24.65u
XC17 TOP BOT cap_cmim w=24.65u l=24.65u
XC18 TOP BOT cap_cmim w=24.65u l=24.65u
XC19 TOP BOT cap_cmim w=24.65u l=24.65u
XC20 TOP BOT cap_cmim w=24.65u l=24.65u
XC21 TOP BOT cap_cmim w=24.65u l=24.65u
XC22 TOP BOT cap_cmim w=24.65u l=24.65u
XC23 TOP BOT cap_cmim w=24.65u l=24.65u
XC24 TOP BOT cap_cmim w=24.65u l=24.65u
XC25 TOP BOT cap_cmim w=24.65u l=24.65u
.ends cint
