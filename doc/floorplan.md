# ALPIQ floor plan

The channel's wire loads are estimated from this floor plan. The VDTA stage (83.0 x 70.3 um) and the capacitor (139.5 x 139.5 um) are drawn by `layout/vdta.py` and `layout/cint.py`, and their sizes here are the drawn ones. The f0 DAC, the Q DAC and the buffer are not drawn yet, so their outlines are estimates from their gate and capacitor areas with about half of each outline for wiring and ties.

```
 y (um)
  240 ┌──────────────┐
      │    f0 DAC    │  ┌──────────┐      ┌──────────┐      ┌──────────┐          ┌────────────┐
      │ 100 x 100    │  │  VDTA1   │      │ VDTA2    │      │ VDTA2    │          │  buffer    │
      │  (estimate)  │  │  stage   │      │ first    │      │ damping  │          │  60 x 60   │
      │              │  │ 83 x 70  │      │ 83 x 70  │      │ 83 x 70  │          │ (estimate) │
  140 └──────────────┘  └──────────┘      └──────────┘      └──────────┘          └────────────┘
                                                                                  ┌────────────┐
                                                                                  │    hold    │
                                                                                  │  follower  │
                                                                                  │  60 x 60   │
   60                                                                             └────────────┘
  120 ┌─────────┐       ┌─────────────────────┐    ┌─────────────────────┐
      │  Q DAC  │       │         C1          │    │         C2          │
      │ 70 x 60 │       │     139 x 139       │    │     139 x 139       │
   60 └─────────┘       │        (lp)         │    │        (bp)         │
                        │                     │    │                     │
    0                   └─────────────────────┘    └─────────────────────┘
      x: -110    -10    0                    139  149                   289  300      360
```

The capacitors sit below the row of VDTA stages, and the DACs and the buffer at its ends, with the hold follower, a second instance of the buffer's cell, below the buffer. The three stages, 249 um side by side, fit over the capacitors' 289 um. The 23 pF capacitors, 10.2 um wider and taller than the 20 pF ones, lift the stage row, both DACs and the buffer by 10 um and move the buffer 20 um to the right, so ibuf and bp are 20 um longer than with 20 pF and the other routes keep their lengths. Every route between cells runs on Metal2 or Metal3 at the minimum width. The kit's extraction rules give about 0.07 fF/um for such a line to the substrate, so each estimate takes 0.1 fF/um to cover its neighbours as well.

| Net | Route | Length | Load |
|---|---|---|---|
| ibf1 | f0 DAC to VDTA1 | 60 um | 6 fF |
| ibf2 | f0 DAC to the VDTA2 first stage | 150 um | 15 fF |
| ifq | f0 DAC to Q DAC | 50 um | 5 fF |
| ibs2 | Q DAC to the damping stage | 340 um | 34 fF |
| ibuf | f0 DAC over the stage row to the buffer | 340 um | 34 fF |
| lp | VDTA1 ZP, C1 and the VDTA2 first stage's VP | 110 um | 11 fF |
| bp | both VDTA2 stages, VDTA1 VN, C2 and the buffer's input | 320 um | 32 fF |
| VCM | the pin, VDTA1, both VDTA2 stages and the hold follower's input | 400 um | 40 fF |
| hold | the unused outputs of the three stages to the hold follower's output | 400 um | 40 fF |
| ihold | f0 DAC over the stage row to the hold follower | 340 um | 34 fF |
| xd_hold | the hold follower's XD, as the buffer's XD | 100 um | 10 fF |
| VIN | the pin to the VDTA2 first stage | 150 um | 15 fF |
| IREF | the pin to the f0 DAC | 50 um | 5 fF |
| VOUT | the buffer to the pin | 30 um | 3 fF |

Inside the blocks that are not drawn yet, the nets that run across a whole array get a load as well. Each is written by the block's own netlist or its writer.

| Block | Net | Route | Load |
|---|---|---|---|
| f0 DAC | pbias, the unit gate line | across the three 64-unit arrays, 250 um | 25 fF |
| f0 DAC | IREF inside the block | the reference diode and the divider, 100 um | 10 fF |
| f0 DAC | buf_bias | the buffer bias branch, 50 um | 5 fF |
| Q DAC | qbias, the unit gate line | across the 16 units, 80 um | 8 fF |
| buffer | XD, joined to XG by the channel | input device, PMOS source array, shunt gate and compensation capacitor, 100 um | 10 fF |
| buffer | bias_p | PMOS diode and its NMOS copy to the gates of the 20-segment source array, 60 um | 6 fF |
| buffer | IB inside the block | bias diode, copy and the gates of the 8-stack sink, 60 um | 6 fF |
| buffer | source_t | the source array's common source to its resistor and triode device, 40 um | 4 fF |
| buffer | sink_degen | the sink stacks' common source to their resistor, 30 um | 3 fF |
| buffer | OUT inside the block | input device, shunt and sink to the block's edge, 60 um | 6 fF |

The drawn cells' extracted netlists hold the wiring inside each VDTA stage and each capacitor. Once a block is drawn, its estimated loads give way to its extraction.
