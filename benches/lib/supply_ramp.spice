* Start from a supply ramp

* Ramp supply, common mode and reference together
Vdd vdd 0 pwl(0 0 200u {vdd})
Vcm vcm_src 0 pwl(0 0 200u {vdd/2})
Iref vdd iref pwl(0 0 200u 50n)

* Tighten the tolerance, because at ss_cold the start-up collapses the time step at the default.
.options reltol=1e-4
