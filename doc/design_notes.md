# ALPIQ design notes

These notes keep each failure met while the first cut of the channel was designed, with its cause and the fix that stands in the netlists. Figures are from the schematic, made by `signoff sim signoff/alpiq.toml BENCH --corner CORNER` with the bench that the note names, at tt unless a corner is named.

## Channel

**Dead operating point with a tight tolerance.** With `reltol=1e-4` the operating point of the whole channel did not converge. ngspice then fell back to a transient start of its default 10 us, far too short for nanoamperes into 20 pF, and returned an unsettled state as the operating point, so the AC benches saw a dead channel. The configuration now uses `method=gear` at the default tolerance, a transient start of 20 ms (`optran` in the `[spice]` settings), and a node set of VDD/2 on `lp` and `bp` in the bench fixture.

**2 kHz code below its window.** The first DAC unit of 1.49 nA put the 2 kHz code at 1.75 kHz at tt, outside the 1.8 to 2.2 kHz of the specification. The VDTA bench measures an effective slope factor of 1.29, not the 1.15 of a long single device. The NMOS pair (10/1 um) alone gives 1.18 and the PMOS pair (L = 0.5 um) 1.25, the tails run about 2 % low, and about 4 % of gm is lost in the folding. The unit was raised by about 13 % (unit diode count 26 to 23 in `ip/write_f0dac.py`), which gives 1.98 kHz.

**Slow operating points.** Each operating point of the channel spent about 18 s in gmin stepping, which never converged, before source stepping found it in about 4 s. The Q sweep took 6 minutes a corner. Gmin stepping is now skipped (`gminsteps=0` in the `[spice]` options), which gives the same operating point.

**Output noise over the limit.** The first VDTA gave 92.8 uVrms at tt against 80. A per-device breakdown of `.noise` showed 45 % of the noise power in the PMOS reference branch of each stage (the NMOS copy of IBF and the PMOS diode). That branch feeds only the PMOS tail and the PMOS fold sources, so its noise is not cancelled by the NMOS fold sinks, and it ran at IB/2. It now runs at 2 IB with four times the gate area, which gives 67.8 uVrms at tt for about 60 nA more supply current.

**No operating point at ss_cold.** At ss and 10 C or below, ngspice finds no operating point of the whole channel. Source stepping fails, and the transient start ends in a collapsed time step with NaN on every node. The channel converges at ss and 27 C and at tt and 0 C. Gmin stepping, gmin of 1e-15 and 1e-10, rshunt of 1e13 and 1e15, reltol of 1e-4, abstol of 1e-14 with vntol of 1e-7, itl4 of 100, a supply ramp in the transient start, and a bias on the idle second stage of VDTA1 were tried, and none converged. The cause is not found yet. Each block converges alone at ss_cold, and so do the two DACs with the buffer, but a single VDTA biased from the f0 DAC does not, so the search goes on at that joint. The channel itself starts at ss_cold: from a supply ramp with reltol of 1e-4 its gain is -1.44 dB. The channel and THD benches therefore start from a supply ramp with that tolerance, and the benches that need an operating point (tune, qsweep, noise, psrr) stay open at ss_cold.

**VDTA bench at ss_cold.** The 110 nA point of the VDTA bench did not converge at ss_cold with the default gmin of 1e-12. The bench sets gmin to 1e-15, which converges in about 20 s and is more accurate, not less.

## VDTA

**Damping stage starved at the code extremes.** The damping stage's current IBS = IF (Q+1)/8 spans 0.19 nA (F = 0, Q code 0) to 220 nA (F = 63, Q code 15). At 0.19 nA at ff_hot its NMOS diode sat at 2.7 UT, its PMOS tail copied 1.5 times its target and the pair lost its drain headroom. The stage is sized for the same 1.5 to 110 nA as the first stage instead, which holds every Q code at the 2 kHz code and Q code 7 at every f0 code. Codes with (F+1)(Q+1) below 8 or above 512 are outside that range.

**PMOS tail cascode in triode.** At ss_cold and the largest current the PMOS pair leaves its tail about 0.24 V, and the tail cascode needed more than the 0.06 V that its bias left it. The PMOS tail cascodes were removed, which gives every saturated device at least 14 mV of margin over the corners.

**Nanoampere NMOS diodes in triode.** A diode shaped like the input devices settles near 3 UT at ff_hot at 1.7 nA, and its mirror copies several times its current. Every NMOS diode and mirror is a series stack of thirty-two 0.5/0.13 segments, whose short-channel threshold is about 0.2 V above that of a long device, so the diode stays above 5 UT. The PMOS diodes are 1.2/10 devices.

## f0 and Q DACs

**Drain switch leakage.** A single minimum-length PMOS drain switch leaked about 0.3 nA at ff_hot, a fifth of a unit. Each switch is now a tee of two series PMOS devices whose middle node is pulled low by a PMOS clamp while the bit is off, which leaves about 1 pA.

**Clamp leakage.** An NMOS clamp on the tee leaked about 11 % of an LSB at ff_hot. A PMOS clamp replaced it.

**Gate tunnelling.** Gate current of thin-oxide NMOS devices rises from about 0.5 to 10 pA/um^2 between 0.3 and 0.6 V of gate bias, which at 1.5 nA per unit is not negligible. The NMOS stacks were made narrower and the Q DAC diode uses 0.585 um wide segments. The Q DAC still loses about 7 % of its gain at F = 63 at ff_hot.

**Simulator crash.** Result vectors named after nodes crashed ngspice with a heap error in the DAC bench, so the bench stores its results in vectors of its own names.

## Output buffer

**Input device in triode at ff_hot.** The follower's input device went into triode at ff_hot because the level shift was too small there. The shunt device was made a strong-inversion stack of 0.3 um wide segments and the level shifter a long weak-inversion device, which keeps V(XD) - V(OUT) at 0.155 V or more over the corners.

**Threshold spread of narrow devices.** The 0.15 um wide NMOS devices move about 50 % more in threshold over the corners than 0.3 um wide ones, so the shunt stack uses 0.3 um segments.

**No crossover at ss.** With XD raised, the loop gain at ss no longer crossed 0 dB in the first sizing. The compensation capacitor and the level shifter were resized together.

**Leaky filter capacitors.** MOS gate capacitors leak nanoamperes at these gate areas, so the compensation and filter capacitors are cap_cmim only.

**Noise of a narrow input device.** An input device of W/L 0.3 ran in moderate inversion and raised the buffer's noise. W/L of 1 (6/6 um) keeps it near weak inversion. The buffer still adds 16 to 17 uV with an ideal bias source, above its 10 uV budget, and the PSP gate noise term (igig) is a visible part of it.
