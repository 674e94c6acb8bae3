# ALPIQ design notes

These notes keep each failure met while the channel was designed, with its cause and the fix that stands in the netlists. Figures are from the schematic, made by `signoff sim signoff/alpiq.toml BENCH --corner CORNER --samples 0 -j 1` with the bench that the note names, at tt unless a corner is named; a note that used another run names it.

## Channel

**Dead operating point with a tight tolerance.** With `reltol=1e-4` the operating point of the whole channel did not converge. ngspice then fell back to a transient start of its default 10 us, far too short for nanoamperes into 20 pF, and returned an unsettled state as the operating point, so the AC benches saw a dead channel. The configuration now uses `method=gear` at the default tolerance, a transient start of 20 ms (`optran` in the `[spice]` settings), and a node set of VDD/2 on `lp` and `bp` in the bench fixture.

**2 kHz code below its window.** The first DAC unit of 1.49 nA put the 2 kHz code at 1.75 kHz at tt, outside the 1.8 to 2.2 kHz of the specification. The VDTA bench measures an effective slope factor of 1.29, not the 1.15 of a long single device. The NMOS pair (10/1 um) alone gives 1.18 and the PMOS pair (L = 0.5 um) 1.25, the tails run about 2 % low, and about 4 % of gm is lost in the folding. The unit was raised by about 13 % (unit diode count 26 to 23 in `ip/write_f0dac.py`), which gives 1.98 kHz.

**Slow operating points.** Each operating point of the channel spent about 18 s in gmin stepping, which never converged, before source stepping found it in about 4 s. The Q sweep took 6 minutes a corner. Gmin stepping is now skipped (`gminsteps=0` in the `[spice]` options), which gives the same operating point.

**Output noise over the limit.** The first VDTA gave 92.8 uVrms at tt against 80. A per-device breakdown of `.noise` showed 45 % of the noise power in the PMOS reference branch of each stage (the NMOS copy of IBF and the PMOS diode). That branch feeds only the PMOS tail and the PMOS fold sources, so its noise is not cancelled by the NMOS fold sinks, and it ran at IB/2. It now runs at 2 IB with four times the gate area, which gives 67.8 uVrms at tt for about 60 nA more supply current.

**No operating point at ss_cold.** At ss and 0 C ngspice found no operating point of the whole channel: source stepping failed at every source factor, and the transient start ended in a collapsed time step or, worse, "successfully" in a dead state with VOUT near 0 V. Gmin stepping, gmin of 1e-15 and 1e-10, rshunt, reltol of 1e-4, itl4 of 100, `optran`'s own supply ramp and a bias on VDTA1's idle second stage did not help. What converges is continuation: the benches that need an operating point (bp, tune, qsweep, qsweep_mismatch, noise, psrr) run through `benches/continuation.py`, which solves the channel with the typical models at 27 C, then with the corner's models at 27 C, then at the corner, each step started from every node voltage of the last as `.nodeset` lines. Plain Newton then converges in seconds at every corner. The script fails the bench unless VOUT lies 0.05 to 0.4 V below VCM and bp within 50 mV of VCM in every step, so a dead state cannot pass. It runs at every corner alike.

**Continuation across codes.** Node sets from one code do not carry to another at ss_cold: tune's F = 63 from the F = 0 solution ran for more than ten minutes, and the Q sweep through all sixteen codes in one deck did not finish in 30 minutes. Each code is therefore a case of its own (`--case`), solved from 27 C again; the Q sweep takes 16 cases. Starting each Q code at the corner from the last code's solution (`--chain`) did not help either: at ss_cold Q code 1 ran for more than 7 minutes from Q code 0's solution. The DACs alone do converge that way (below).

**Corner's models at 27 C failed too.** With the PMOS mirror at 20 um long (below), the step at ss and 27 C failed as well, while the typical models at 27 C converged. The first step therefore uses the typical models, and the 20 um mirror was dropped. With the drawn sizes the step from the typical solution to ss at 27 C still stuck at the corner ss_cold_fast_passives of `runs/crossings.toml`: tune did not get past that step. A step with the MOS models halfway between typical and the corner now comes between: `benches/continuation.py` writes a library section whose parameters are the mean of the kit's `mos_tt` and the corner's section. Each step then converges in about 5 s, and tune takes 68 s at ss_cold and at ss_cold_fast_passives.

**DAC code sweep at ss_cold.** `dac_codes` stepped all 80 codes in one deck with `alter` and `op`, and each `op` starts over. With three whole `vdta_first` cells as loads every code fell to source stepping (6 minutes at tt), and at ss, 0 C and 1.32 V the bench did not finish in 30 minutes. The loads are now each stage's bias input alone, its four diode strips (the rest of the stage adds only picoamperes of gate leakage); that took 1 minute at tt, but at ss_cold code 9 still failed, by source stepping and by the transient start, with `itl1=1000`, `srcsteps=100` and `gminsteps=20` alike. A DC sweep of a behavioural code source failed in source stepping (its bits jump), and a transient that steps the codes stopped at the first edge with a time step too small at `iref`. What works is continuation across codes: each code is a case of its own that starts from the last code's solution (`--chain --sweep` of `benches/continuation.py`), and the deck reads the continuation's own operating point, because a second `op` in the same run starts over and failed at F = 39. The bench takes about 3 minutes at tt and 4 at ss_cold, and gives 0.068 LSB (f0 DAC) and 0.160 LSB (Q DAC) at tt against 0.072 and 0.160 with the whole cells as loads.

**PSRR at ss_hot.** The channel gives 36.6 dB at 100 Hz at ss_hot (extracted core) against the stretch 40 dB. Feeding the supply ripple to one block at a time (scratch runs of `benches/psrr.sp`), the shares are: output buffer 36.7 dB, VDTA1 60.3 dB, f0 DAC 62.7 dB, reference current 64.5 dB, VDTA2 76.5 dB and Q DAC 134 dB, so the buffer's supply path sets the figure. One attempt, a longer PMOS source and diode stack in the buffer (3 to 5 units), gave 32.2 dB, worse; why was not analysed further. The buffer stays as it was and the row stays a listed stretch miss.

**gmin moved the bias.** ngspice's gmin acts on the PSP devices only from the second analysis on, as a conductance at each gate, and each VDTA bias line drives 896 gates of its strips. At the default 1e-12 that moved the f0 of every analysis after the first by several percent at F = 0. Every configuration that simulates the channel sets `gmin=1e-14`; 1e-15 stopped the supply-ramp transient at ss_cold. The bias line's own gate leakage is real. `make gate-leakage` feeds one stage's IBF with 1.94 nA, the unit at F = 0 since the capacitors grew to 23 pF (under Capacitor), and compares the diode's channel current with it; with the 2 um strips (under VDTA) the line loses (model's leakage, first analysis / with gmin in a later one; schematic, `make gate-leakage`):

| Corner | Line voltage | Leakage, first analysis | Leakage with gmin 1e-14 |
|---|---|---|---|
| tt | 0.282 V | 15.3 pA (0.79 %) | 17.8 pA (0.92 %) |
| ss_hot | 0.308 V | 5.8 pA (0.30 %) | 8.6 pA (0.44 %) |
| ff_cold | 0.249 V | 42.5 pA (2.19 %) | 44.7 pA (2.30 %) |
| ss_cold | 0.383 V | 3.6 pA (0.19 %) | 7.2 pA (0.37 %) |
| ff_hot | 0.168 V | 34.9 pA (1.80 %) | 36.4 pA (1.88 %) |

With the 1 um strips of 32 before them (95.7 um^2 of gate on the line against 233 um^2 now), fed 1.68 nA, the line lost 0.13 % (ss_cold) to 1.03 % (ff_cold) in the first analysis and 0.28 to 1.14 % with gmin. The lines at higher codes carry more current over the same gates, so their share falls as 1/(F+1). Fewer, longer segments would lower the gate count, but unequal strips do not mirror by their width (under VDTA), so every strip on IBF keeps one width.

**Operating point tolerance.** At the default abstol of 1 pA, the plain operating point and the continuation gave f0 of 2007.9 and 2006.3 Hz at tt, 0.08 % apart, because 1 pA is 0.06 % of the 1.7 nA unit. With `abstol=1e-14` in the `[spice]` options they agree within 0.02 % (`make continuation-check`, extracted VDTA and capacitor): f0 is 2003.7 Hz as the first analysis after loading, 2003.4 Hz from an `ac` after an `op` and 2003.8 Hz by continuation at tt, and 2424.1, 2423.8 and 2424.1 Hz at ff_cold; the integrated noise is 69.999 uVrms at tt and 67.557 and 67.556 uVrms at ff_cold, plain and by continuation. abstol of 1e-15 stopped the supply-ramp transient at ss_cold.

**Start-up transient at ss_cold.** With the drawn strips in the schematic (below), the channel's supply-ramp transient at ss_cold stopped with a time step too small at node vcm, between 130 and 660 us, at a 200 us and a 1 ms ramp, with gmin of 1e-12, with reltol of 1e-5, with trap integration and with IREF ramped after VDD. A maximum time step of 1 us passes the start-up: the channel bench now uses it, as the THD bench already did.

**VDTA bench at ss_cold.** The VDTA bench found no operating point at ss_cold from 0 V. It sets node sets on each stage's inner nets at the levels of the ss_hot solution, from which every bias point converges.

**Dynamic range and the doublet.** At tt the channel reaches 1 % THD at 37.2 mVpp in (11.2 mVrms out) over 70.0 uVrms of noise, 44.1 dB against the stretch 46 dB (`make dynamic-range`, schematic; the model bench gives 44.07 dB). The weak-inversion tanh of the input pairs sets the THD, so a 1:4 multi-tanh doublet was tried in every stage, on the schematic in a scratch copy, after the single-pair stage had been drawn: two cross-coupled pairs a polarity (4 + 1 and 1 + 4 units of 5/1 um NMOS and 15/0.5 um PMOS), each on a tail of 0.75 IB, fold sources of 1.25 IB and output cascodes of twice the width. A 1:4 doublet gives 4A/(1+A)^2 = 0.64 of a single pair's gm for its tail current, so the two tails give 0.96, and vdta_gm measured 0.973 at tt. Single pair against doublet, 2 kHz code, Q code 7:

| Corner | f0 (Hz) | THD at 30 mVpp | 1 % THD input | Noise | DR | Supply |
|---|---|---|---|---|---|---|
| tt | 2013.2 / 1949.7 | 0.647 / 0.027 % | 37.2 / 91.6 mVpp | 70.0 / 93.6 uVrms | 44.1 / 49.3 dB | 0.618 / 0.693 uA |
| ss_hot | 1600.4 / 1555.1 | 0.438 / 0.024 % | not run | 71.6 / 96.9 uVrms | not run | 0.618 / 0.693 uA |
| ff_cold | 2435.7 / 2348.4 | 0.697 / 0.043 % | not run | 67.6 / 90.9 uVrms | not run | 0.615 / 0.688 uA |
| ss_cold | 2019.6 / 1982.9 | 0.782 / 0.020 % | 33.9 / 83.5 mVpp | 63.5 / 85.2 uVrms | 44.0 / 49.3 dB | 0.614 / 0.688 uA |
| ff_hot | 1935.5 / 1876.0 | 0.509 / 0.056 % | 41.9 / 102.0 mVpp | 76.9 / 103.7 uVrms | 44.4 / 49.5 dB | 0.633 / 0.707 uA |

The doublet's 1 % point at ss_cold is interpolated from two hand runs of the distortion deck, at 82 and 86 mVpp, because the bench's own transient stopped at 257 us with a time step too small at vcm. The doublet meets the dynamic range but fails the noise row, at most 80 uVrms, at every corner: the PMOS reference's noise reaches the outputs through fold sources of 1.25 IB instead of 0.75 IB (2.6 times its power), and the folds themselves give 1.7 times theirs. It also leaves the fold sources 4.6 UT at ff_cold and the smallest headroom 15.4 mV, and at ss_cold at 1.5 nA its stage bench found no operating point. The noise row binds and the dynamic range is a stretch row, so the single pairs stay, as drawn; the dynamic range stays a listed stretch miss. Larger capacitors with larger currents raise both: the 23 pF capacitors (under Capacitor) are the first step of that. With them, the folded follower and the hold follower, the model bench gives 44.7 dB at ff_cold and 45.5 dB at tt (the clean-clone `.ci/run` of 1f5d8f7). Scaling C and the VDTA and DAC currents, about 0.44 uA of the 0.79 uA at tt, by k raises the dynamic range by 10 log k, so 46 dB at ff_cold needs k of about 1.35 and about 0.95 uA at tt, past the 0.9 uA that keeps the supply row's margin; it was estimated, not tried.

**Signal current into VCM.** Every unused output (ZN of both first stages, XP of the damping stage) went to VCM, which is also VDTA1's VP and the damping stage's reference, so the outputs' signal currents came back on the inputs through VCM's source impedance. Stepped from 10 kohm to 3 Mohm (`make vcm-impedance`, on the channel with 20 pF and the level-shifted follower, extracted VDTA stage and capacitor), f0 at Q code 7 fell from 2001.6 Hz to 1911.9 Hz at 200 kohm and 1634.1 Hz at 1 Mohm at tt, Q at code 0 from 8.05 to 5.80 and 2.84 at ss_cold, and the spread of f0 over Q codes 0, 7 and 15 rose from 0.72 % to 4.50 % (ff_cold) at 200 kohm and 5.53 % at 250 kohm. The spread over the Q codes (at most 5 %) bounded VCM at 200 kohm, and the Q law (at most 10 %) at about 70 kohm, below what a microwatt reference gives; the effect is gm times the impedance, so higher f0 codes would have bounded it further. A first run of the bench at 10 Mohm also failed at ss_hot, because Q code 15's lower -3 dB point fell below the Q sweep's 300 Hz start. The unused outputs now go to a node of their own, `hold`, held about 0.19 V below VCM by a second instance of the follower with VCM at its input; the node feeds no input, and VCM drives only gates. At tt f0 is 2009.4 Hz with VCM through 10 kohm and 2010.4 Hz through 1 Mohm (`bp`, extracted core, scratch copy with the fixture at 1 Mohm). The hold follower takes 25 nA from a sixth f0 DAC output, IHOLD, and the supply rises from 0.640 to 0.791 uA at tt (`idd`).

## VDTA

**Damping stage starved at the code extremes.** The damping stage's current IBS = IF (Q+1)/8 spans 0.19 nA (F = 0, Q code 0) to 220 nA (F = 63, Q code 15). At 0.19 nA at ff_hot its NMOS diode sat at 2.7 UT, its PMOS tail copied 1.5 times its target and the pair lost its drain headroom. The stage is sized for the same 1.5 to 110 nA as the first stage instead, which holds every Q code at the 2 kHz code and Q code 7 at every f0 code. Since the unit grew for the 23 pF capacitors (under Capacitor) both stages are checked from 1.5 to 126.5 nA, and codes with (F+1)(Q+1) below 7 or above 512 are outside that range.

**PMOS tail cascode in triode.** At ss_cold and the largest current the PMOS pair leaves its tail about 0.24 V, and the tail cascode needed more than the 0.06 V that its bias left it. The PMOS tail cascodes were removed, which gives every saturated device at least 14 mV of margin over the corners.

**Nanoampere NMOS diodes in triode.** A diode shaped like the input devices settles near 3 UT at ff_hot at 1.7 nA, and its mirror copies several times its current. Every NMOS diode and mirror is a strip of 0.13 um segments in series, whose short-channel threshold is about 0.2 V above that of a long device, so the diode stays above 5 UT.

**Strips of unequal width.** A mirror drawn as strips of different widths does not copy by the width ratio in PSP: at 15 nA into a 4 um strip at tt, a 3 um strip copied 0.65 and a 1 um strip 0.148 of it, because the card has width terms. Every NMOS mirror was therefore made of repeated 1 um strips of 32 segments (`nstrip32`, since replaced by 2 um strips, below), and the cascode diode of one 0.5 um strip of 24 (`nstrip24`). The stage has about three times the devices of the first cut, and the bp bench takes 15 s instead of 5.

**PMOS diodes below 5 UT at ff_hot.** The PMOS reference diode (1.2/10 um fingers) sat at 4.2 UT at ff_hot at 1.5 nA, and the fold sources had 4.5 UT of source-drain voltage at ff_cold. A 20 um long mirror lifted both but broke the operating point search (under Channel). The mirror fingers are 0.4/10 um instead, which gives the diode 5.14 UT at ff_hot, and the cascode diode is 0.5/20 um, which gives the fold sources 5.22 UT at ff_cold. The narrower fingers raise the output noise to 76.9 uVrms at ff_hot against 80.

**Method of the VDTA bench.** `vdta_dc` judges a single device by PSP's own VDS - VDSsat (its `vsat` output): the PMOS tail, tail and output cascodes, fold sources, input pairs, the reference's cascode and the PMOS feed of the NMOS cascode diode. A strip's lower segments run in triode by design, so a strip is judged by its drain voltage against 4 UT, the VDSsat that PSP gives the long devices in weak inversion: NMOS tail, fold sinks, the reference copy and the PMOS cascode feed. The diodes (both NMOS bias diodes and both PMOS diodes) are judged by VGS in thermal voltages at 1.5 nA. The `@n` probes need the schematic, so the bench has its own configuration, `signoff/vdta_bias.toml`.

**Diode and tail strips grown for f0 mismatch.** f0 sigma was 3.25 % of the mean over the 30 fixed seeds of bp (extracted VDTA and capacitor, the `.ci/run` of 25108ab), and 30 samples put the 95 % upper bound of the true sigma at 4.38 %, above the 4 % limit. The NMOS strips on IBF set it: a 1 um strip of 32 segments has 4.16 um^2 of gate and about 1.9 mV of VT sigma (from the kit's A_VT of 3.9 mV um). The bias diode and the NMOS tail are now strips of 2 um by 64 segments (`nstrip64`), the unit's W/L at four times its area, four of each. Kept at 1 um, the diode's other copies would have copied through the card's width terms: at the same gate and 0.2 V of drain, at 1.5 nA, a 1 um strip of 32 carries 0.722 (ss_cold), 0.766 (ss_hot), 0.812 (tt), 0.861 (ff_cold) and 0.885 (ff_hot) of a 2 um strip of 64, and two 1 um strips of 64 side by side carry the same as one of 32, so the width makes the error and the segment count does not (a scratch deck of the strips, schematic, 1.5 to 110 nA). The PMOS tail and fold sources, copied from the reference branch, and the fold sinks would have run 11 to 28 % low against the NMOS tail, which leaves each output (1 - ratio)/2 of IB out of balance, 6 to 14 % of IB, an offset, and lowers the PMOS pair's share of gm. Strips of one width copy by their segment count: a 2 um strip of 32 carries 2.001 to 2.007 times a 2 um strip of 64 in the same deck at every corner. Every strip on IBF is therefore 2 um wide: the reference copy is four strips of 2 um by 32 (`nstrip32_wide`, IB/2 each, the gate area of its former eight strips), each fold sink one strip of 32 and one of 64 for 0.75 IB (twice its former area), and the PMOS cascode's feed one strip of 64. A stage has 940 devices instead of 780; the diode and tail alone would have made 1036, and strips of 64 in every copy 1516. In `vdta_dc` the PMOS tail now copies 0.985 to 1.018 of IB and the NMOS tail 0.972 to 0.993, at the three bias points of every corner.

Row 1 of the layout is now 28 columns of 2 um by 32 segments under its comb, a strip of 64 being two columns joined at their tops with its drain at the foot of the outer one, and every net's centroid at the row's centre; the cell is 83.0 x 70.3 um instead of 71.6 x 70.3 um. The figures, extracted VDTA and capacitor unless named, before (the `.ci/run` of 25108ab) and after (`signoff sim` of this design, one bench and corner at a time):

| Figure | Before | After |
|---|---|---|
| f0 sigma over the 30 seeds of bp, of the mean | 3.25 % | 1.35 % (27.0 Hz) |
| f0 at the 2 kHz code, tt | 2001.6 Hz | 2012.0 Hz |
| f0_low at ff_cold, f0_high at ss_hot | 242.2 Hz, 10115 Hz | 240.7 Hz, 10191 Hz |
| Noise at ff_hot | 76.92 uVrms | 76.74 uVrms |
| q_sweep_mismatch, 30 samples | 3.800 % | 2.948 % |
| IBF diode at ff_hot, F = 0 (1.68 nA, schematic, `make gate-leakage`) | 5.68 UT | 5.47 UT |
| Smallest diode at 1.5 nA (`vdta_dc`, schematic), the PMOS reference diode at ff_hot | 5.144 UT | 5.134 UT |
| CPU seconds of bp / channel at tt, one core | 14.0 / 234.3 | 15.4 / 234.3 |

The CPU seconds are from `/usr/bin/time` on the same machine before and after; bp's 30 samples took 402.7 CPU seconds and qsweep_mismatch's 1205 (6.2 and 20.9 CPU minutes in the `.ci/run` of 25108ab, on another machine). The larger gate area raises the bias line's gate leakage (under Channel).

## Capacitor

**Cap corner takes the whole band.** The kit's cap corners scale the MIM's area term by 1.1 and 0.9, so the 20 pF cell's 19.98 pF of MIM with 81 fF of extracted wiring read 22.055 pF at ss_hot, above 22. Its unit became 28.755 um instead of 28.8 um, so that MIM and wiring made 20.00 pF at tt; the unscaled rim and wiring then kept both cap corners about 13 fF inside 18 to 22 pF (`signoff run signoff/cint.toml`, extracted). The 23 pF cell is trimmed the same way (below).

**23 pF for the noise target.** The channel gave 76.7 uVrms at ff_hot with 20 pF, 4 % under the 80 uVrms limit, against a target of 72 uVrms at every corner (design review, findings 26 and 36). The VDTA stages' noise is about xi kT/C at bp, so both capacitors and every VDTA bias current are 1.15 times larger: their share falls by sqrt(1.15), and f0, which follows IB/C, stays. The f0 DAC's unit diode is 20 stacks instead of 23, so each unit carries 23/20 of its former current, 1.94 nA at tt (the model bench's DAC sweep, schematic), and the Q DAC and every stage bias follow it; the buffer's 25 nA comes from a branch of its own and stays. Sixteen units would need 30.8 um squares, wider than the 30 um that the kit allows a metal line without slits (Slt.c), so the cell is a 5 x 5 array of 24.65 um units and stays square: 22.88 pF of MIM with its rim and 116 fF of extracted wiring make 23.00 pF at tt, and the cap corners give 20.719 pF (ff_cold) to 25.283 pF (ss_hot), 17 fF or more inside 20.7 to 25.3 pF (`signoff run signoff/cint.toml`, extracted). The cost is 10.2 um a side of each capacitor (139.45 um square instead of 129.22 um, 19446 um^2 instead of 16698 um^2, 5496 um^2 more for the two, 11 % more drawn core), 20 um more route on ibuf and bp (ALPIQ floor plan) and 50 nA of supply. Before (20 pF and 23 stacks, with the 2 um strips under VDTA) and after, each a `signoff sim signoff/alpiq.toml BENCH --corner C --samples 0 -j 1` run on the extracted VDTA stage and capacitor with the schematic DACs and the follower that the folded one replaced (under Output buffer), the before runs on a scratch copy of this design with the 20 pF cell and the 23 stacks:

| Figure | Before | After |
|---|---|---|
| f0 at the 2 kHz code, tt (bp) | 2012.0 Hz | 2011.6 Hz |
| f0_low at ff_cold, f0_high at ss_hot (tune) | 240.7 Hz, 10191 Hz | 240.7 Hz, 10164 Hz |
| Noise at tt, ff_hot | 69.78, 76.74 uVrms | 66.64, 73.12 uVrms |
| The noise at ff_hot without the bench's buffer share (19.5 and 21.5 % of the power) | 68.85 uV | 64.80 uV |
| Supply current, tt (idd) | 0.619 uA | 0.669 uA |
| THD at ss_cold, 30 mVpp | 0.784 % | 0.782 % |
| q_top, f0 shift over the Q codes, Q law error, tt (qsweep) | 8.286, 0.095 %, 3.64 % | 8.192, 0.128 %, 2.54 % |

The bp and tune figures before are those of the strips' note (under VDTA). With that follower the noise at ff_hot missed the 72 uV target by 1.1 uV, because the buffer's share, about 34 uV there, does not scale; the VDTA stages alone give 64.8 uV. With the folded follower as well, the channel gives 68.50 uVrms at ff_hot and 0.640 uA at tt (`noise` and `idd`, extracted core). The model bench at tt gives f0 DAC and Q DAC INL of 0.077 and 0.152 LSB (schematic DACs), and `vdta_dc` now steps both stages to 126.5 nA, 1.15 times its former 110 nA, to cover F = 63, with the smallest VDS - VDSsat 29.3 mV at ff_cold and 39.5 mV at ss_cold (schematic).

## f0 and Q DACs

**Drain switch leakage.** A single minimum-length PMOS drain switch leaked about 0.3 nA at ff_hot, a fifth of a unit. Each switch is now a tee of two series PMOS devices whose middle node is pulled low by a PMOS clamp while the bit is off, which leaves about 1 pA.

**Clamp leakage.** An NMOS clamp on the tee leaked about 11 % of an LSB at ff_hot. A PMOS clamp replaced it.

**Gate tunnelling.** Gate current of thin-oxide NMOS devices rises from about 0.5 to 10 pA/um^2 between 0.3 and 0.6 V of gate bias, which at 1.5 nA per unit is not negligible. The NMOS stacks were made narrower and the Q DAC diode uses 0.585 um wide segments. The Q DAC still loses about 7 % of its gain at F = 63 at ff_hot.

**IFQ headroom at F = 63.** With the larger unit the Q DAC's input diode, fifteen 0.25/10 um segments in series (W/L 1/600), carries 124 nA at F = 63 and sits at 0.968 V at ss_hot, 45 mV higher than with the 23 stacks. The lower PMOS of each IFQ unit then runs 29 mV into triode (PSP's VDS - VDSsat; +16 mV before), and IFQ falls 2.2 % below IBF1 (0.4 % before), which raises Q by about as much at F = 63 at ss_hot. At tt, ss_cold and ff_cold IFQ stays within 0.3 % of IBF1, and IBF1 and IBF2 keep 0.37 V or more of VDS - VDSsat at every corner tried (an operating point of the tune bench's F = 63 deck at Q code 7 in a scratch copy, extracted VDTA and capacitor, schematic DACs; ss_cold from the ss_hot deck at 0 C). The model takes IFQ from the DAC sweep, so its rows include the loss. The clean-clone `.ci/run` of 1f5d8f7 then failed f0dac_linearity at ss_hot with 0.987 LSB against 0.5, the IFQ loss at F = 63. The input diode is now 12 segments (W/L 1/480) instead of 15, which keeps it at 5.2 UT at ff_hot at F = 0 (153.6 mV, a scratch operating point of the Q DAC alone) and gives 0.047 LSB (f0 DAC) and 0.369 LSB (Q DAC) at ss_hot, and 0.232 and 0.062 LSB at ff_hot (the DAC sweep of `benches/dac_codes.sp` in a scratch configuration, schematic).

**Simulator crash.** Result vectors named after nodes crashed ngspice with a heap error in the DAC bench, so the bench stores its results in vectors of its own names.

## Output buffer

**Input device in triode at ff_hot.** The follower's input device went into triode at ff_hot because the level shift was too small there. The shunt device was made a strong-inversion stack of 0.3 um wide segments and the level shifter a long weak-inversion device, which keeps V(XD) - V(OUT) at 0.155 V or more over the corners.

**Threshold spread of narrow devices.** The 0.15 um wide NMOS devices move about 50 % more in threshold over the corners than 0.3 um wide ones, so the shunt stack uses 0.3 um segments.

**No crossover at ss.** With XD raised, the loop gain at ss no longer crossed 0 dB in the first sizing. The compensation capacitor and the level shifter were resized together.

**Leaky filter capacitors.** MOS gate capacitors leak nanoamperes at these gate areas, so the compensation and filter capacitors are cap_cmim only.

**Noise of a narrow input device.** An input device of W/L 0.3 ran in moderate inversion and raised the buffer's noise. W/L of 1 (6/6 um) keeps it near weak inversion. The buffer still adds 16 to 17 uV with an ideal bias source, above its 10 uV budget, and the PSP gate noise term (igig) is a visible part of it.

**Headroom at ff_hot over bp's swing.** Stepped over the input range that bp reaches (VCM - 0.12 V to VCM + 0.12 V), the follower's input device keeps V(XD) - V(OUT) of only 0.055 V at ff_hot at the top of the range, against the project's 0.1 V, while at ss_cold the loop gain at the bottom of the range is only 3.8 dB, because XD comes within about 0.14 V of VDD and the PMOS source above it leaves saturation (`buffer_dc` and `buffer_loop`; `make crossings` at ss_cold_fast_passives). XD sits at the shunt device's VGS plus the level shift, which spreads by 0.44 V over the corners. Three attempts, each at ff_hot, ss_cold and ss_hot in a scratch copy:

| Attempt | Headroom at ff_hot | ss_cold and ss_hot |
|---|---|---|
| Level shifter 1/10 um instead of 4/10 um | 0.109 V | loop gain below 0 dB at the bottom step at both |
| Level shifter 2/10 um | 0.083 V | loop gain below 0 dB at the bottom step at both |
| Input device 6/12 um instead of 6/6 um | 0.069 V | loop closes, 66.2 and 68.9 deg |

None met the row without losing the loop at the slow corners: XD was set from VSS while OUT follows VCM, so no sizing of that follower could meet both bounds. The folded follower below replaced it.

**Folded flipped voltage follower.** The follower is rebuilt as the folded FVF of "The flipped voltage follower: a useful cell for low-voltage low-power circuit design" (Carvajal et al., IEEE Transactions on Circuits and Systems I, 2005), so that XD sits at VDD - VSG of the shunt and follows VDD while OUT follows VCM. The NMOS input device (two 10/10 segments in series) carries the PMOS source's current from XD into OUT; XD, through XG, drives the gate of a weak-inversion PMOS shunt (2/10) from VDD into OUT; an NMOS sink at OUT takes both currents; the compensation capacitor (cap_cmim, 32 x 32 um) goes from XD to VDD, so that the shunt's VSG holds against supply ripple. IB feeds two NMOS stacks that bias the sink and a copy at 25 nA for the PMOS diode. Figures from `signoff sim signoff/alpiq.toml buffer_dc` and `buffer_loop` at each corner (schematic):

| Corner | XD - OUT, low / mid / high step | DC loop gain, low / mid / high | Phase margin | idd | Gain at 2 kHz | VCM - OUT |
|---|---|---|---|---|---|---|
| tt | 0.523 / 0.414 / 0.305 V | 62.6 / 62.7 / 62.8 dB | 67.2 deg | 125.8 nA | -0.943 dB | 0.182 V |
| ss_hot | 0.410 / 0.303 / 0.195 V | 61.6 / 61.9 / 61.9 dB | 61.7 deg | 136.6 nA | -1.040 dB | 0.171 V |
| ff_cold | 0.640 / 0.530 / 0.420 V | 54.8 / 55.1 / 55.3 dB | 74.5 deg | 120.6 nA | -0.868 dB | 0.183 V |
| ss_cold | 0.427 / 0.319 / 0.211 V | 69.9 / 70.3 / 70.3 dB | 61.2 deg | 112.8 nA | -0.978 dB | 0.216 V |
| ff_hot | 0.628 / 0.518 / 0.409 V | 44.8 / 45.3 / 45.7 dB | 73.7 deg | 149.7 nA | -0.919 dB | 0.141 V |

The follower it replaces drew 154.2 nA at tt and 154.8 nA at ff_hot on the same bench (idd_na counts the cell's own supply, not the 25 nA of IB, which the bench draws from its own source). The source at XD keeps 0.28 V or more below VDD and the sink 0.21 V or more above VSS at the worst step of any corner.

**Noise of the bias chain.** In a plain mirror the noise of the f0 DAC's IBUF branch reaches VOUT as S_IB/(IB gm/ID)^2, whatever the mirror ratio, because the input device's gm grows with the current that the ratio sets; only a copy whose small-signal ratio is below its DC ratio lowers it. So the source at XD is a Widlar source: a wide PMOS (W/L 100) against a W/L 0.5 diode with about 0.12 V across its degeneration, which passes the gate line's noise at about 1/(1 + gm R), a quarter. The sink at OUT is degenerated the same way (about 0.08 V), because the loop absorbs the sink's noise only at low frequency and the sink's fourfold copy of IB was the larger path at the top of the band. Attempts, in a block deck of the buffer with the f0 DAC and an ideal input at VCM, buffer and DAC branch devices only, schematic (a scratch deck outside the tree):

| Attempt | Buffer and bias at ff_hot | Why not |
|---|---|---|
| Plain PMOS mirror of 3.5 from IB, triode degeneration (0.15/10 gate at VSS), sink a plain mirror | 26.6 uVrms (33.9 for the follower it replaces) | the PMOS diode of 0.3/10 ran in moderate inversion, and the sink's copy of IB reached OUT |
| Diode widened to 5/10, Widlar ratio 200 | 21.8 uVrms | the sink path, and the triode degeneration made the current follow VDD (supply gain -35 dB at ss_hot) |
| Sink degenerated by rhigh, source by rhigh and a triode device | 16.8 uVrms without the resistors' own noise, which the noise bench did not count then | delivered; see below |

**Supply rejection.** XD follows VDD, so the input device's drain moves with the supply, and the PSP model gives the 10 um long device only 35 to 45 of intrinsic gain at these currents: with a poly resistor alone as the source's degeneration, VDD to VOUT was -33 dB at ss_hot (block deck). A triode PMOS with its gate at VSS makes the source's current rise with VDD; as the only degeneration it overshoots at ss (-36 dB), so it takes about a quarter of the drop beside a rhigh resistor, whose body goes to VDD (the r3_cmc model moves its resistance with the body voltage, -35 dB with the body at VSS). The two paths then cancel to -47 to -60 dB over the corners and crossings (block deck), and the channel's PSRR at 100 Hz is 62.97 dB at ss_hot and 53.44 dB at ss_cold (`signoff sim signoff/alpiq.toml psrr`, extracted core), against 36.6 dB before.

**Noise of the channel.** With the folded follower alone the noise bench gave 72.71 uVrms at ff_hot and 64.24 uVrms at tt (`signoff sim signoff/alpiq.toml noise`, extracted core), with the buffer and its bias at about 17.8 uVrms of it at ff_hot against 33.9 before (buffer_share_pct 5.98 %, once the share script counted the kit resistors' sources: it read only the first word of each source name, and a kit resistor names its sources in words). That missed the 72 uVrms target by 0.7 uV: the input device (10/20 at 90 nA, about 9 uV) and the degeneration resistors' own noise set a floor, and both Widlar drops are at the headroom they have (the source keeps 0.155 V across its transistor at ff_hot and the sink 0.12 V at ss_cold). Both capacitors and the VDTA currents were therefore made 1.15 times larger (under Capacitor), which gives 68.50 uVrms at ff_hot with the buffer at 6.72 % of the power (`signoff sim signoff/alpiq.toml noise --corner ff_hot`, extracted core).

**Channel with the folded follower.** From a supply ramp the channel gives -1.146 dB at 2 kHz with VOUT 0.182 V below VCM at tt, and -1.312 dB with 0.216 V at ss_cold (`signoff sim signoff/alpiq.toml channel`, extracted core); bp at tt gives f0 1992.6 Hz and Q 1.004 (`bp`, extracted core).

## Model

**Stage curve is not one tanh.** The first fit took the stage's IB from the ends of its DC sweep and n from its transconductance at balance, which gave IB = 0.50 IBF and n = 0.64 at tt, and the model reached 1 % THD at 20.0 mVpp against 37.2 mVpp from the transistors' distortion transients (`make dynamic-range`, schematic). Below about 0.45 IBF the stage follows IBF tanh(v/(2 n UT)) with n = 1.28 to within 1 %, and there it clips hard at 0.50 IBF, where a fold source runs out. A tanh of a tanh, fitted within 60 mV of balance, pinned its IB at the end of the search. The model now clips IB tanh(v/(2 n UT)) at the limit IL, with IL from the ends and IB from the points below the clip (n = 1.155 and IB = 0.90 IBF at tt, the same gm), and gives 37.13 mVpp and 11.18 mVrms out against 37.20 mVpp and 11.20 mVrms of the transistors (run `signoff sim signoff/alpiq.toml model --corner tt`, extracted VDTA and capacitor).

**Euler step moved the peak.** With lp stepped first and bp from the new lp, the model's peak against its own linear equations was 0.31 % high at 500 steps a period (`tests/test_model.py`), because the damping acts a step late. The midpoint rule brings it within 0.2 %.

**Nodes started at 0 V.** The model's `initial` block read VCM before the bench had set it, so lp and bp started at 0 V and the settling hid it. Both nodes now start at VCM on the first step.

**Characterisation at ss.** A DC sweep of the stage from one end fell to source stepping at every point and took 7 minutes at tt; each half now starts from balance and takes about 7 s. A deck with the five stages, the capacitor and the buffer found no operating point at ss and 27 C in 5 minutes, while each stage alone converged in about 5 s. The deck now holds one stage, run at each bias in turn from the 2 kHz code's bias down and then up, and the characterisation takes 46 s at ss_cold.

## Simulation time

Figures in this section are CPU seconds of one `signoff sim signoff/alpiq.toml BENCH --corner CORNER --samples 0 -j 1` run each, from `/usr/bin/time`, on the extracted VDTA stage and capacitor.

**CI past its time-out.** A clean clone on a loaded machine ran `.ci/run` for 80 minutes, and qsweep at ss_hot reached signoff's 30-minute time-out, so the run failed. The run needed about 280 CPU minutes: every bench that needs an operating point solved each case from 27 C in up to four steps, the channel and THD transients ran 12 and 9 ms from a supply ramp, the model bench and dac_codes both swept all 80 DAC codes, and the model fault reran the whole model. The fixes, each with its bench before and after at tt:

| Change | Bench | Before | After |
|---|---|---|---|
| THD from the continuation's operating point, 2 us step, 1.5 ms settling, five periods (0.6514 % against 0.6520 % from the ramp; 0.7866 % against 0.7874 % at ss_cold) | thd | 301 s | 99 s |
| Channel window of two periods ending at 5 ms, once VOUT has settled | channel | 531 s | 247 s |
| The AC deck's own operating point checked (keepopinfo), so the corner's run solves the circuit once, and no warm step at tt | qsweep | 367 s | 189 s |
| The same, and bp's offset from that operating point | bp | 27 s | 14 s |
| The same | tune | 61 s | 29 s |
| One DAC sweep a corner, in the model bench, with no transient start in a chained case | model and dac_codes | 532 s and 204 s | 493 s |
| The model's typical row on a bench of its own | model fault | the model bench | 34 s |

**Settling of the channel window.** The channel from a supply ramp (30 mVpp at 2 kHz, Q code 7) settles within 0.04 mV of its mean and 0.5 % of its swing by 3 ms at tt, ss_hot and ss_cold, and within 0.01 mV and 0.02 % by 4 ms (12 ms runs of the earlier bench, read in periods of 0.5 ms). The bench now measures from 4 to 5 ms and fails unless its two windows agree within 0.5 mV and 1 %.

**Q codes do not chain.** Starting each Q code at the corner from the last code's solution fails: the code's select lines, tee and drain nodes flip between rails, and Newton diverges from the old code's values (to NaN at tt, and at ss_cold after 101 iterations, 9 s), while source stepping then takes 23 s, more than the steps. Dropping the Q DAC's nodes from the start failed at ss_cold as well. Each Q code therefore takes the steps from 27 C. A chained start keeps Newton and source stepping but never the 20 ms transient start, which at ss_cold made the DAC sweep take 1,129 s; it now takes 271 s there.

**Layout checks at every corner.** In the first CI run of `signoff/layout.toml`, signoff ran each command bench at all five corners although each carries `no_corners`, so the kit's KLayout LVS of both cells ran five times (about 3 CPU minutes). No corner bears on these checks, so the configuration now lists the typical corner alone.

**qsweep near a third of its time-out.** In the same run qsweep took 9.2 to 9.7 minutes at each corner but tt, against 10 minutes, a third of signoff's default time-out, because every Q code takes the steps from 27 C. Its entry now sets a time-out of 40 minutes; in the run that the README cites it took at most 9.6 minutes.

**The margins within the budget.** The 2 um strips add 160 devices to each stage (940 against 780), and the hold follower and the sixth DAC output about 40 to the channel. The clean-clone `.ci/run` of 3a1805d took 23 min 49 s and 168.8 CPU minutes on 8 cores against 23 min 36 s and 170.3 for 25108ab: bp at tt 0.4 minutes with its 30 samples 6.5 (6.2 before), the channel 4.5 to 4.9 a corner, qsweep 9.6 to 9.7 a corner but tt, the model 7.5 to 11.8, and qsweep_mismatch 19.5 (20.9 before). The new fault reruns buffer_loop, about a second a corner.
