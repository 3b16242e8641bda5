# Behavioural stand-ins

Each file here holds a stand-in for one analog block, with the same subcircuit name and port order as the transistor block in `spice/`. You swap a block by loading the stand-in in place of the transistor subcircuit (`jabtick.cosim.swap_cells`), so the loop netlist `spice/loop.sp` stays the same. The stand-ins are made of B sources, capacitors and, in `jt_mmd`, an XSPICE counter. They are never used in `spice/`.

| Block | Behaviour |
|---|---|
| jt_pfd | two flops set by the rising edges of `ref` and `div`, reset about 30 ps after both are high |
| jt_cp | 17.5 uA / rscale x 1.16^legs, `up` sinks from `out` and `dn` sources into it, off with `en` low |
| jt_lf | R 4.8 kohm in series with C1 37 pF, C2 1.5 pF, force to 0.4, 0.5 or 0.6 VDD on `vctrl` and the R-C1 node (`zero`) |
| jt_vco | f = f0 + kvco x (vctrl - v0), edges of about 10 ps, band inputs unused |
| jt_div23 | stub, unused by the jt_mmd stand-in |
| jt_mmd | modulus 16 + p, p read at the fourth oscillator edge of each period |
| jt_retime | master-slave flop on `ck`, a few picoseconds from clock to output |
| jt_dtc | delay = offset + code x lsb from the input's mid-supply crossing |
| jt_bbpd | flop on `clk` sampling `d`, so `q` is high when `d` rose first, offset trim unused |
| jt_outbuf | buffer into 50 fF |
| jt_vco_mmd | the oscillator, divider and retime flop as one block: div_r from the integrated phase, with the modulus from p (see below) |

`step_governor.va` is no stand-in. It is a Verilog-A module that the loop bench (for the settling run) and the dtc bench compile with OpenVAF, where it bounds ngspice's time step (see Step governor below).

The oscillator and DTC take their values from `.param` lines that the loop run writes after the netlist, where the last definition wins:

| Parameter | Default | Meaning |
|---|---|---|
| vco_f0 | 6.45 GHz | frequency at vco_v0 |
| vco_kvco | -3 GHz/V | oscillator gain |
| vco_v0 | 0.35 V | control voltage of vco_f0 |
| dtc_offset | 20 ps | delay at code 0 |
| dtc_lsb | 3 ps | delay step |

jt_vco_mmd reads the same three oscillator parameters.

The divider counter is `bench/cosim/jt_mmd_model.v`, which runs on Icarus through d_cosim. It needs `jt_mmd_model.vvp` in the run folder (`jabtick.cosim.build_divider`). The counter starts low, and `div` first rises on the fifteenth rising edge of `ck`.

## Joined oscillator and divider

jt_vco_mmd stands in for the oscillator, the divider and the retime flop together, so a loop run with it steps at reference and divider edges rather than at every oscillator edge. It is the only stand-in with its own ports (`vctrl p0 p1 p2 p3 div_r ck vdd vss`), and `jabtick.cosim.join_vco_mmd` puts it in place of `xvco`, `xmmd` and `xretime` of `spice/loop.sp`, taking the nets by port position. The same function leaves out the output buffer `xoutbuf`, which would only idle on the held `ck`.

The block integrates the oscillator phase in cycles, f0 x time plus the integral of kvco x (vctrl - v0), and compares it with two whole-cycle targets from the counter `bench/cosim/jt_vco_mmd_model.v` (Icarus, `jabtick.cosim.build_vco_mmd`). div_r rises where the phase passes the rise target and falls 13 cycles later. Once div_r has fallen, the counter moves the rise target on by 16 + p, so p sets the period under way, as in the transistor divider. The first rising edge comes at the fifteenth cycle. `ck` is held low, and the phase deviation is saved as `deviation` for the count check.

| Figure | Value |
|---|---|
| div_r edge | 10 ps, from 1 ohm into 4.5 pF |
| div_r high time | 13 cycles |
| target move | 100 ps after the edge that frees it, over 300 ps |
| edge time error, 25 ps step limit, alone | under 0.05 ps (tests/test_cosim.py) |

## Closed loop

The loop bench (`jabtick/benches/loop.py`, deck `bench/loop.sp`) runs its settling run with jt_vco_mmd fitted to the oscillator bench at the corner, and can run any other block as a stand-in with `JABTICK_STAND_INS` (comma separated, or `all`). The first loop was closed on all stand-ins before any transistor block was swapped in, at tt with 0.6 us runs, trap and a 3 ps maximum step:

| Run | Step | First error | Worst of last 10 | Count errors | CPU | Steps |
|---|---|---|---|---|---|---|
| all stand-ins, DTC LSB 3.0 ps | reference 200 ps late | +201.9 ps | -4.5 ps | 0 of 149 | 126 s | 245286 |
| all stand-ins, DTC LSB 3.0 ps | reference 200 ps early | -197.6 ps | +3.4 ps | 0 of 149 | 127 s | 245563 |
| pfd, cp and lf as transistors | reference 200 ps late | +201.5 ps | -8.4 ps | 0 of 149 | 600 s | 245157 |
| pfd, cp, lf, dtc, bbpd and outbuf as transistors | reference 200 ps late | +199.1 ps | +5.7 ps | 0 of 10 | 989 s | 224075 |

In this table the phase error is ref_d minus div_r. The first three rows used the stand-in DTC's defaults (20 ps offset, 3 ps LSB) and the oscillator stand-in's defaults (6.45 GHz at 0.35 V, -3 GHz/V); the last used the transistor DTC with the dtc bench's 4.09 ps LSB and the oscillator bench's -4.96 GHz/V. Swapping in the pump and filter doubled the residual error, because the pump's own offset and leakage set a static lock point a few picoseconds from zero, and it made the run five times slower. The 20 ns run with the divider and retime flop also on transistors took 65 s for 7476 steps, which scales to about 36 minutes for 0.6 us, so the divider and oscillator stay stand-ins in the settling run.

The separate jt_vco, jt_mmd and jt_retime stand-ins above are no longer used by the loop bench. jt_vco_mmd alone needs no step limit, but the transistor blocks of the settling run do: with jt_vco_mmd at tt, a 25 ps or 10 ps limit stopped trap with a time step too small inside the DTC at the first reference edge, and a 5 ps limit at 26 ns. The settling run keeps the 1 Tohm shunt and runs under the step governor below.

## Step governor

The transistor blocks of the settling run stop ngspice with a time step too small when one step of 5 ps or more crosses a fast edge, such as the DTC's output inverter. Newton diverges on that step, and ngspice starts each shorter retry from the diverged iterate, so the retries fail down to the smallest step. A step of 10 ps from the last accepted point converges. `step_governor.va` reads seven nets and a flag and drives no current. It calls `$bound_step` with the fine step (2 ps) for the first ns, through the supply ramp and the release of reset, and then while any net lies inside its window or the flag is above half the supply, and with the coarse step (20 ps) otherwise. At ff a 20 ps limit without that start stopped the settling prelude 28 ps into the supply ramp. A step that ends inside a window is rejected and taken again at the fine step.

Only the rising edges of `ref_d` and `div_r` make phase, so the governor has a middle bound (parameter `middle`, 5 ps in the settling run) for the falling edges of the DTC's first stages and of `div_r`, which need only a step that Newton survives. The falling edge of `ref_d` itself keeps the fine step, because the DTC's output stage stopped the run there at 3, 4 and 5 ps. A net marked `relaxed` asks for the middle bound instead of the fine one while its first net (`ref` in the loop) is below half the supply, and a flag between a quarter and half the supply asks for it too. The DTC chain's rising edges end well before `ref` falls, so `ref`'s level tells the chain's direction. The middle bound defaults to the coarse one and `relaxed` to 0, so the dtc bench's governor works as before.

| Net | Window (share of VDD) | Edge it covers | Bound |
|---|---|---|---|
| `ref` | 0.4 to 0.6 | both edges of the reference | fine |
| DTC `x0`, `na`, `nb`, `nc` | 0.4 to 0.6 | the DTC's stages, which set its delay | fine while `ref` is high, middle while it is low |
| PFD `rstd` | 0.3 to 0.7 | the detector's reset, slow while its bias starts up | fine |
| DTC `nd` | 0.1 to 0.9 | `ref_d` and the detectors' answer to both of its edges | fine |
| jt_vco_mmd `near` | flag at vdd | each rising div_r edge, from half a cycle before it to 1.2 cycles after | fine |
| jt_vco_mmd `near` | flag at 3/8 vdd | each falling div_r edge, from half a cycle before it to 0.7 cycles after | middle |

The loop bench checks that every sensed net is a net of its block before it runs. In 60 ns at tt from 200 ps late, with the governor of commit 4b56176, the governed run took 42,469 Newton iterations against about 87,500 with a 2 ps limit, and its phase error stayed within 0.19 ps of the 2 ps run in every cycle. On the DTC alone the windows on every stage held the delay within 0.14 ps of a 2 ps run at codes 0, 38 and 127, while a window on `nd` alone let it move by -2.9 to +1.7 ps with the code.

The dtc bench runs its sweeps under the same module, with a 2.5 ps fine step and the 20 ps coarse step. Its flag is a PWL source that is high from 20 ps before each edge of the reference until the matching edge of `out` is past, and over the periods whose power the bench reads. A short probe of the lowest and the highest code at 2.5 ps throughout gives the delays that size those windows. The module also senses `ref` and the DTC's `x0`, `na`, `nb`, `nc` and `nd` (0.4), and `out` (0.3). The window on `nd` is narrower than the loop's, which the windows on the falling edge allow. The code bits change while the step is coarse.
