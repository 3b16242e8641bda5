Design failures
===============

Each entry is a failure met while designing jabtick, with its cause and the fix that was kept. They are grouped by block and listed in the order they were met.

Oscillator (jt_vco)
-------------------

Bench aborts at the fast corner
   At ff, 29 of the 320 bench points stopped with a time step too small, reported at the ring supply node ``vring``. A decoupling capacitor on ``vring`` (200 fF, then 1 pF) did not cure it. Cause: the three load inverters on ``ck`` in the bench carried only their wire load, and their outputs rang under trap at 2 to 3 ps steps until Newton failed during the rising edge of ``ck``. Fix: each bench load inverter drives a 2 fF next-stage load. The 1 pF capacitor on ``vring`` stays as header decoupling, where it lowers the ripple from 49 to 41 mV peak to peak at ff.

Preset search too slow
   The preset first swept all 320 bench points. Fix: the band is found by bisection at 0.5 VDD and only the two bands around the target are swept finely, in about 90 s.

Gain too high for the pump trim
   With a 480-fin always-on header the gain was about -6 GHz/V at tt and -6.7 GHz/V at ff, which with the pump at its lowest trim puts the bandwidth above 8 MHz at N = 20. Fix: the always-on header was widened to 560 fins, which lowers the share of the current that ``vctrl`` controls, to about -5 GHz/V at tt while every band still tunes at least 13.9% at ss.

Fixed-length runs miss slow bands
   At ss the slowest bands run near 1.2 GHz, so a 6 ns run did not reach ten settled periods. Fix: the bench reruns a band for longer when a run holds too few periods, and with a finer step when it holds fewer than 50 steps a period.

Off band switches conducting in reverse
   The drain of an off band switch floated, rode the ring's swing and dipped to -0.147 V each cycle (tt, band 17 at 0.519 VDD, one 8 ns run of the bench deck), so the off switch conducted in reverse and its capacitor was partly on, lossy and noisy. Fix: a 1-fin PMOS from vdd on each switch drain, on while its band bit is low. At about 7.4 kohm it sits six times above the reactance of the 20 fF capacitor at 6.5 GHz, so an off capacitor still floats, and the 640 fF node settles with a time constant near 5 ns after a band change. The lowest off drain is now +0.168 V. The highest is 1.13 V on the bit-5 node, above vdd, which the models do not judge. The band moved from 6.407 to 6.444 GHz and its power from 5.10 to 5.11 mW. Over the vco bench at tt (commit 5cf29ee before, d8c24f3 after) the highest frequency rose from 14.00 to 14.11 GHz and the least overlap fell from 13.5 to 13.4%.

Bench too slow for CI
   The bench ran one transient for each band and control voltage, 320 a corner plus reruns, each with its own start-up, and the band-weight fault reran it at every corner. It took 1149 s of ngspice CPU at tt, 1364 s at ss and 1632 s at ff (commit 5cf29ee). Fix: one transient a band steps the control through every level (2.5 ns of start-up, then 0.5 ns of settling and five whole periods at each level), and the two end bands of a sweep run first so that every other band's level length is interpolated from them. The runs of commit d8c24f3 took 635, 776 and 674 s, pushing included, beside a similar load of other runs, and the table agreed with the old runs within 0.045% on bands 0, 21, 42 and 63 when the band bits were driven as before. The bench now drives the band bits through 500 ohm, as the loop deck does, which lowers band 0 by up to 0.15%.

First level held fast by the start-up
   Started from the ring held at 0 and vdd, the first level of a band ran fast for several nanoseconds, band 0 by 0.42% in its first period and still 0.1% after 1 ns (tt, runs of 2026-12-21). Cause: the held ring left the off band capacitors charged about 0.3 V away from their running level (``sw15`` of band 17 started at 0.94 V against 0.65 V running), and the 7 kohm keepers bring them back with time constants up to 5 ns. The 2.5 ns start-up of the bench had hidden most of it and still left band 0 0.02 to 0.06% fast in every level. Fix: the bench starts the ring nodes at 0.38, 0.44 and 0.41 vdd, near their running mean, so band 0 reads within 0.04% of its settled frequency from the second period on.

Bench still too slow for CI
   The bench took 724 to 860 s of ngspice CPU a corner beside a load of about 6, and the band-weight fault reran it at every corner. Fix: with the start-up above, a band's run holds 0.3 ns of start-up, then at each level skips two edges and at least 0.15 ns and averages three periods, at 50 steps a period of the fastest level, and the pushing run averages ten periods 1.5 ns after each step. The table agreed with the old runs within 0.13% at every corner, and the bench took 249 s of ngspice CPU at tt, 273 s at ss and 264 s at ff beside a load of about 5.5 (vco bench, commit 3b4d905, 2026-12-21).

Bench stops at slow-cold
   At ss, vdd 0.665 V and -40 C the first run of the vco bench stopped at its first time point, with a time step too small at ``vring``. Cause: the bench starts the ring nodes at 0.38, 0.44 and 0.41 vdd, which put ``ring3`` (0.273 V) at the switching point of the output buffer's skewed first inverter. With the buffer's second inverter and the bench's load inverters at high gain behind it, the operating point found no solution and ended with ``tap`` near 1e26 V. The same deck solved at once from 0.3, 0.5 and 0.4 vdd, or with no start (hand runs of band 63 at slow-cold, 2026-12-21). Fix: a run that stops at its first time point runs again from 0.3, 0.5 and 0.4 vdd, so no run at tt, ss or ff changes. At slow-cold 64 of the bench's 70 runs took the second start (make crossings at commit 9a5bb84).

Divider and retime flop (jt_div23, jt_mmd, jt_retime)
-----------------------------------------------------

No operating point at ss and ff
   The static latches have no unique DC solution. Fix: the benches ramp the supplies from 0 V over 50 ps and start with ``uic``, and the divider clears its power-up state within its first output period.

Time step too small on the bench clock input at ff
   A node with only gate capacitance behind a 100 ohm source. Fix: every bench net carries its wire capacitor.

No retime margin
   With two inverters of clock buffering in each cell, the ripple through four cells put ``div`` 102 to 136 ps after ``ck``, which leaves nothing at 7.5 GHz. Fix: the latches take ``cki`` directly on the side that opens first, which gives 40 to 80 ps over the corners.

Output too short for the logic
   Taking ``div`` from the first cell's ``mo`` pulse put the modulus sampling on the same clock edge as the ``div_r`` rise. Fix: ``div`` is the last cell's ``mo``, which puts the sampling 7 periods after ``div_r`` rises and holds high and low for at least 8 periods.

Time step too small with the logic bridges at a 4 ps step
   With the step limit raised from 2.7 and 3.1 ps (0.02 of a clock period) to 4 ps, two of the four divider runs at tt stopped at 6.5 GHz with a time step too small, cause unrecorded, at an ordinary clock edge early in the count (2.29 ns). The same deck without the ``dac_bridge`` ran past that edge, more Newton iterations (``itl4`` 100) did not help, and gear stopped later in the count. A 6 ps limit at 6.5 GHz and 8 ps at 7.5 GHz stopped within the first 1.4 ns, and a sine clock, which has no breakpoints, stopped at 4 ps. Fix: trap damped to ``xmu`` 0.4 with the 4 ps limit, which ran all four runs at tt and ss with no count error. At ff every run still stopped within 2 ns at 4 ps (``xmu`` 0.2 stopped at once) and ran at 3 ps, so a run that stops runs again at 3 ps and then at 2.5 ps.

DTC (jt_dtc)
------------

Range compressed at high codes
   Drivers with the NMOS at half the PMOS did not fully discharge the loaded nodes at high codes, which gave 33 ps of INL at tt. Fix: NMOS as strong as PMOS in the drivers.

Small bits light at ss
   The wire load on each floating bottom plate made the small bits, split in four pieces, up to 2% light. Fix: an unscaled 0.15 fF is added to each piece, because a scaled allowance over- or under-corrected at ss and ff.

Opposing bows in the delay curve
   The small inverter after each loaded node bent the curve one way with the node's slope, and the switch RC bent it the other way. Fix: a large follower inverter and switches of 0.875 fin per fF.

Gain mismatch between nodes
   Bits placed whole on single nodes met gains that differed by 1 to 5% between nodes, the last node being lighter. Fix: bits 1 to 6 are spread over all four nodes, and the output driver is sized like the chain drivers.

Sensitivity to wire load
   With a 4 fF LSB, doubled wire load gave 1.9 ps of INL and 3.8 ps of DNL at ss, because each bit's four plates lose a fixed charge. Fix: every capacitor and fin scaled by 4, which gives 0.75 and 0.92 ps. It costs about 0.4 mW.

Bench aborts at ff and ss
   A 4 ps step limit aborted up to half the codes at ff, and stop times off the step grid aborted nearly every code at ss. Fix: a 2 ps limit, stop times and source corners on a 10 ps grid, and a retry at 1 ps and then 0.5 ps for a code whose run aborts.

Memory of the previous code
   A bench sweep that stepped the code on the falling edge of the reference read up to 1.56 ps less than separate runs of each code at tt (code 64 after code 63), and the error took some 20 periods to decay. Cause: a bit turned off while its node is still high leaves its floating plate charged to the full swing, and the plate relaxes only slowly through the clamp and leakage of its switch. Fix in the bench: the code changes 0.3 ns before the rising edge of the reference, while the loaded nodes are low, and the sweep then agrees with the separate runs within 0.01 ps at tt. The loop itself loads the code near the falling edge, so it meets this memory. At ss the nodes of the high codes are never all low, because the delay passes half a period, and the DTC also drifts by about 0.05 ps a period at 125 C, so the sweep at ss reads 0.72 ps of INL where the separate runs of the CI run of commit a61a971 read 0.42 ps (dtc bench, tt and ss, runs of 2026-12-20).

Long sweeps abort
   One transient of all 128 codes (520 ns) aborted with a timestep too small at a code change at every step limit, at 504 ns (2 ps), 248 ns (1 ps) and 136 ns (0.5 ps). Fix: the sweep runs in parts of 16 codes (72 ns), two side by side, each after one settling period.

Coarser step limits move the delays
   Against a 2 ps limit, a 3 ps limit moved the delays of codes 0 to 15 at ff by up to 0.2 ps, 4 ps moved codes 112 to 127 at ss by 0.06 ps, and steps chosen by the truncation error with a 10 ps limit stopped at the first rise of ``out``, on the bare outputs of the bench's load inverters. With 2 fF after those inverters the error-controlled steps ran in half the iterations but moved the delays by 0.11 to 0.15 ps (hand runs of the bench's decks, tt, ss and ff, 2026-12-21). Part of the error was the straight line between the two samples around a fast edge. Fix: the bench reads each crossing from a cubic through four samples and steps at 2.5 ps, which holds codes 0 to 15 at ff within 0.08 ps of the 2 ps run.

Sweep too slow for CI
   The sweep held a 2.5 ps limit over every transient, and CI runs it four times a corner: in the dtc bench, in the model bench's DTC table, in the loop bench's preset and in the bit-weight fault's rerun of the model bench. Its decks took 216, 225 and 206 s of ngspice CPU at ff, tt and ss (519,673, 555,691 and 609,937 Newton iterations), rerun with ngspice's counts beside a load of about 5 (decks of commit 8d60f21, 2026-12-21). Fix: the sweep runs under the loop's step governor, which holds the 2.5 ps limit from 20 ps before each edge of the reference until the matching edge of ``out`` is past, while the DTC's nets move, and over the periods whose power the bench reads, and lets the step grow to 20 ps elsewhere. A first run of the lowest and the highest code, 8.2 ns at 2.5 ps throughout, gives the delays that size the windows, and a sweep whose output edge comes within 20 ps of the end of its window runs again at 2.5 ps throughout. The tables stayed within 0.0005 ps of the old ones at ff, 0.002 ps at tt and 0.003 ps at ss. INL moved by at most 0.0002 ps and DNL by at most 0.003 ps (ss), and range, LSB, offset and power kept their printed digits, but for the last digit of the LSB at ss (7.92332 to 7.92333 ps). The sweeps took 254,120, 362,168 and 535,564 iterations, 49, 65 and 88% of the old, and 116, 138 and 222 s of ngspice CPU beside a load of about 4 to 5 (dtc bench, commit 8d2fd38, 2026-12-21). At ss the windows of the two edges of the high codes meet, so little is saved there, and the CPU time follows the load more than the iterations: the old decks at ss took 227 s when run again beside a load of about 4.5.

Governed sweep stopped on the falling edge
   Under the governor with windows on the rising edges alone, a 20 ps coarse limit stopped every sweep at ff with a timestep too small during the falling edge. Windows on the chain's nets, as in the loop, let most sweeps pass, but not with a 5 ps limit inside those windows or with the window on ``nd`` narrowed to 0.4 to 0.6 of the supply. Even with them, the sweep of codes 64 to 79 at ff stopped on the falling edge of ``out`` at a 2.5 ps step, and again with a 10 ps coarse limit, while the sweep at 2.5 ps throughout passes the same edge. Fix: a window from 20 ps before each falling edge of the reference until the falling edge of ``out`` is past, sized from the probe's falling delays, starts the falling edge from the same steps as the run at 2.5 ps throughout. All eight sweeps at ff then passed, also with the narrow window on ``nd``, which saves 6 to 10% of the iterations. Against the windows on the nets alone, the falling windows cost 14% more iterations at tt (dtc bench, tt and ff, 2026-12-21).

Bang-bang detector (jt_bbpd)
----------------------------

Stuck outputs
   With rail-to-rail inputs the losing side of the StrongARM lost its path to ground once ``d`` reached a rail, and ``q`` stayed at mid-rail for over 300 ps. Fix: a one-fin keeper from each pair drain to the tail.

Hysteresis
   A NAND latch driven straight from the StrongARM loaded its outputs according to the state it held, which gave 6.7 ps of hysteresis. Fix: inverters between the StrongARM and a NOR latch, which leave 0.2 ps.

Uneven trim steps
   Binary capacitors gave most-significant steps 3 to 4 times the least, because an off switch leaves its capacitor in series with the plate's wire and switch capacitance. Fix: oversized low bits (0.19, 0.35, 0.56 and 0.99 fF).

Offset far from zero
   A copy of the clock buffer alone put the decision point 11 to 14 ps off, because the StrongARM's integration time adds delay on the clock side. Fix: one more inverter stage on the data path, which tracks over corners within 0.6 ps.

Offset spread from mismatch
   With 3-fin input pairs the latch and keeper mismatch gave about 2.3 ps rms. Fix: 8-fin devices, about 1.3 ps rms in a hand run.

Trim span missed the lock point
   The bench judged the trim span around zero, while the offset servo must null the detector against the pump's balance point, where the loop locks. The pump balances 0.4 to 3.5 ps late at ff, 1.3 to 4.7 ps at tt and 2.4 to 5.5 ps at ss (pump trims 0 and 7). The old span reached only +2.7 ps at ff and +4.8 ps at tt, so the servo would rail at trim 7 and ``bb`` would keep one sign. The bench's test edge also came 300 ps after the priming edge, which hid leakage at 125 C. Fix: the bench measures the balance points with the pump on transistors and judges the margin around them, the test edge comes one reference period after the priming edge, and the trim capacitors grow to 0.49, 0.87, 1.63 and 3.17 fF with the data path's copy at code 6. The span is then -9.2 to +17.6 ps at tt with 10.6 ps of margin (bbpd bench, tt, 2026-12-20), and -5.0 to +10.4 ps at ff with 5.3 ps of margin, about four times the detector's mismatch spread (hand runs of the bench's decks and of the pump's charge curve, ff, 2026-12-20).

Probes too slow with a 0.5 ps step throughout
   Each probe of the detector held a 0.5 ps step over its whole 4.6 ns, about 9,200 steps, and the pump's charge curves over nine offsets took 370 of the bench's 445 s at tt. Fix: breakpoints every 2 ps hold the step short in the decision window (4.2 to 4.45 ns) and on the priming sources' ramps, every 8 ps over the rest of the priming cycle and the clock's falling edge, and a 50 ps limit holds elsewhere, about 2,000 steps a probe against 9,200. With breakpoints every 4 ps in the decision window the decision point of code 0 moved by 0.4 ps, and with 8 ps under a source ramp (the test edge of d at ss) or after the priming clock edge at ff the probes stopped with a time step too small at ``clk_gate``, the gate of the bench's clock driver behind 500 ohm, which carried no wire load. The driver gates now carry their wire loads, as every driven net must. The pump is measured at three offsets 5 ps apart, and again over the wide ones when its balance point lies outside them.

Probes stop at ff with large passives
   At ff with the resistors and capacitors 20% high, which puts the passives against the transistors, every probe of the detector at trim code 15 stopped with a time step too small at ``clk_gate`` about 0.37 ns in, after the clock's first falling edge, at all three stop times. With a 10 ps step limit in place of 50 ps the same probe stopped sooner, at 0.13 ns (hand runs of the probe deck, 2026-12-21). The cause was not found. Fix: a probe that stops at every stop time runs once more under trap damped to xmu 0.4, as the divider bench does, and there every code-15 probe then ran (make crossings at commit 9a5bb84).

Trim span missed the balance under mismatch
   The spur bench at ff found the pump's balance point outside the trim span at mismatch seed 6 (balance -9.8 ps, codes 0 and 15 deciding at -7.5 and +7.5 ps, commit b2c28a8). Cause: the step of the MIM trim capacitors followed the clock inverter's drive and the capacitor spread, so the span was 2.8 times wider at ss than at ff (43.9 against 15.5 ps) and narrowest at ff, where mismatch spreads the pump's balance widest. Widening it at ff alone would have put the step near 5 ps at ss. After the PFD's reset stage was biased through a resistor (commit b982425), the spur bench put the balance at ff between -3.1 and +14.8 ps over the seeds, so the span must also sit later. Fix: the trim capacitors are gate capacitors of lvt devices at L = 40 nm (7, 12, 24 and 48 fins), and the data path's copy sits at code 6 with a fixed 5-fin gate capacitor on ``dn``. Hand runs of the clock buffer alone (the tail's edge at every code, 2026-12-22) gave spans of 28.1, 26.6 and 26.5 ps at ff, tt and ss against 12.0, 20.9 and 33.4 ps for the MIM trim. At L = 20 nm with the bits two fins wider, the bbpd bench's probes at ff and code 15 stopped with a time step too small about 60 ps after the priming clock edge, under damped trap too, while the same deck with MIM capacitors of the same size ran. At 40 nm no probe of the bbpd bench stopped at ff, while at tt 11 probes at code 0 ran only under damped trap. Two inverters that sharpened the clock into the tail did not cure the stops and added 6 to 8 ps of clock-to-q, so they were dropped. The bbpd bench (commit 578e413) then gives spans of 39.0, 40.8 and 38.7 ps at tt, ss and ff with 14.6, 16.0 and 13.9 ps of trim margin and clock-to-q within 0.8 ps of the MIM trim's, and the spur bench puts every seed's balance at least 6.4, 5.8 and 4.7 ps inside the span at tt, ss and ff (at ff seed 2, balance +14.8 ps, code 15 deciding at +19.5 ps).

Phase detector, pump and filter (jt_pfd, jt_cp, jt_lf)
-------------------------------------------------------

Reset width spread over corners
   With inverters alone the up and down overlap was 22.5 ps at ff and 42 ps at ss, because gate delay varies by about 1.85 over the corners. Fix: a starved stage biased at 0.35 VDD from a resistor divider, whose near-threshold current rises when hot, which gives 35 to 42 ps.

Reset overlap at the crossings
   The starving device ran from a fixed 0.35 VDD divider, whose near-threshold current rises when hot, so the overlap held only while slow was hot and fast was cold. At slow-cold it read 120.7 ps and at fast-hot 23.5 ps against 30 to 50 ps (cp bench, commit d288d51). Fix: the starving device mirrors a 2-fin diode fed from vdd through 455 kohm, so its current follows the resistor instead of the threshold. With the starving device at its old 28 fins the overlap read 44.7, 53.6 and 36.8 ps at tt, ss and ff, and 54.4 ps at slow-cold, so it grew to 34 fins, which gives 39.6, 48.4 and 32.1 ps, and 47.9 and 33.0 ps at slow-cold and fast-hot (make crossings at commit 9a5bb84). The spread that is left comes mostly from the 20% resistor spread, which moves the starved current by 1.5 times from ss to ff, so only 1.6 ps of margin remains at ss and 2.1 ps at ff.

No operating point for the pump at fast-hot
   With the mirror bias the bbpd bench's charge run at pump trim 0 stopped at its first time point at fast-hot. Gmin stepping failed, and source stepping then failed with nan on every node. The pump alone fails gmin stepping there as well, and whether source stepping then succeeds changed with the detector's sizing (it succeeded with the divider bias and with a 28-fin starving device), so the operating point of the pump's reference loop is fragile at that crossing. Fix: a charge run that stops at its first time point runs again with starting guesses for the reference loop (``pbias`` at vdd - 0.3 V, ``nbias`` and ``vref`` at 0.37 V), from which it converged. This is a workaround and not a cure, because the same guesses did not rescue the deck with the divider bias (hand runs of the trim-0 charge deck at fast-hot, 2026-12-21).

Reset overlap at twice the wire load
   With the mirror bias the overlap read 39.6, 48.4 and 32.1 ps at tt, ss and ff, but with the wire load doubled to 0.3 fF, which stands in for layout on this kit, it read 49.6, 62.7 and 39.1 ps, so ss missed its 50 ps. Cause: the reset path was built from near-minimum gates, whose own capacitance is small against 0.15 fF of wire, and its starved stage drove the heavy ``rstd`` net at about 17 uA. With the starved stage shorted out, 0.15 fF more on every net still added 8.7 ps at tt (hand runs of the cp bench's aligned cycles, 2026-12-22). Fix: the four-high reset gate has 8 fins, the inverter behind it 4 and 6, the starved switch 6, and the pull-ups of ``upb`` and ``dnb`` on ``rstd`` 4. The starved stage runs at 23.5 times a 3.0 uA diode and its delay is set by a 26-fin gate capacitor of 100 nm length on ``rstd``, so the wire is a small part of that net's load. The diode takes 1.9 uA from a 227 kohm resistor and 1.2 uA from a long PMOS, because with the resistor alone the larger starved delay spread from 32.6 ps at ss with resistors 20% low to 50.4 ps at ff with them 20% high in the same hand runs. The overlap now reads 38.9, 42.5 and 33.7 ps at tt, ss and ff, 41.1, 45.5 and 35.2 ps with the doubled wire load, and 34.5 to 42.8 ps at the five crossings (cp bench, ``signoff sim`` at commit 049dcd1).

Reference loop with a fragile operating point and a slow start
   The amplifier of the pump's reference fed ``pbias`` back negatively through Rref and positively through the sink diode, and with no current its tail was off, so the loop also balanced with every node at a rail. ngspice found no operating point for the pump alone at trim 0 at ff, at slow-cold and with RC 0.8 at -40 C (every stepping method failed with nan on every node), the loop bench's bias deck stopped at ``xcp.vref`` at ff with the wire load doubled, and the 5 Mohm start-up resistor on the 100 fF pole took about 200 ns to start the pump after the supply ramp. A start-up inverter that pulled ``pbias`` down did not cure the operating point. Fix: a copy of the sink diode (N18) compares the current at ``vref`` with a copy of the source mirror's (N90), and a feedback device (N91) drives ``pbias`` through a PMOS diode (N92), so the loop's only high-impedance node is ``na``, with 100 fF on it. A skewed inverter on ``nbias`` lifts ``na`` through an NMOS follower while no current flows and turns off near 0.22 V. A kick into ``pbias`` instead had left ``na`` at vss and the pump relaxing on and off for over 100 ns. A PMOS kick behind a second inverter left the operating point fragile at slow-cold and trim 0: the flavour or length of one start-up device moved the failure between the bias deck and the cp bench's level sweeps with up or dn on. The cp bench now runs at tt, ss, ff, slow-cold and fast-hot and with the wire load doubled, the charge runs need no starting guesses (bbpd bench at fast-hot), and the loop bench's bias deck finds its operating point at every trim and at 0.3, 0.5 and 0.7 VDD at tt, ss and ff with the wire load doubled and at fast-hot (commit cdcf531). The loop bench at ff with the wire load doubled passed its preset and bias steps (``pbias`` at 0.3722 V at trim 3) and was stopped in its runs. The operating point is still fragile at trim 0 when cold and slow. The bias deck fails there at 0.3 and 0.7 VDD at slow-cold, a case that no bench runs, and the pump alone with up on fails at ss with RC 0.8 and -40 C. Removing a stray capacitor on a node that drives nothing moved the bias deck at slow-cold from passing to failing. The pump reaches its current 26 ns after the supply ramp begins at tt and 52 ns at ss, with no overshoot.

Force settling too slow at ss
   An 8 kohm ladder behind 8-fin transmission gates took 1.4 us to settle C1. Fix: a 4.8 kohm ladder and 40-fin pass gates, which settle in 515 ns at ss.

Forced level error
   The ladder's series switches shrank the 0.4 to 0.6 VDD span by 4.4%. Fix: 240-fin and 140-fin ladder switches, for an error under 1 mV.

Release glitch
   The tap multiplexer switched before the force switches opened, so at release ``vctrl`` briefly saw the 0.4 VDD tap and moved 1.2 to 1.5 mV. Fix: the tap select runs through slow inverters and the force switches open directly from the inputs.

Abort at release at ff
   ngspice stopped with a time step too small at ``force0``, because slow select inverters drove the ladder switches and the ladder turned off one end at a time, leaving floating nodes. Fix: both ladder ends switch together from fast dedicated inverters.

Pump current 40% high
   The first estimate of the reference device's gate voltage was wrong. Fix: the reference resistor was set to 55 kohm and the mirror fins and the down-side device retuned.

Supply pushing from the filter's rail
   The oscillator's header has its source on vdd and its gate on ``vctrl``, but C1 and C2 returned to vss, so supply ripple above the loop bandwidth changed the header's drive in full. The vco bench (commit d8c24f3) measures 20.2 MHz/mV at tt with ``vctrl`` held to vss (18.9 at ss, 19.5 at ff). Fix: C1 and C2 return to vdd, which gives 14.6 MHz/mV at tt (14.3 at ss, 13.3 at ff). The force ladder divides vdd to vss and needs no change, and force settling is unchanged (433 ns at tt). Most of the remainder comes from the ring itself. Both headers run with about 0.1 V across them, so ``vring`` follows vdd. In a trial at tt with the always-on header's gate moved with vdd by an ideal source, the figure fell only to 12.4 MHz/mV.

Static phase offset of the pump
   The first closed loop locked with the divider 3.4 to 5.5 ps late, and the new charge curve of the cp bench put the pump's balance point at +5.2 ps at tt and trim 4 (jt_cp of commit 5cf29ee). Cause: the drivers meant as always-on pass gates had the signal on their gates and a rail on their sources, so the up switch saw a weak, slow gate, and the tails were not held at ``out`` while steered away, so each tail's drain jumped when it was switched. Fix: real transmission gates of one fin, which match the delay of the inverters on the other switch within 1 ps, and a two-stage buffer that holds both dummy branches at ``out`` within 1 mV from 0.35 to 0.75 VDD. The balance point is now +0.48 ps at tt, +1.07 ps at ss and -0.30 ps at ff (cp bench, commit c5e2b18).

Pump mirrors in weak inversion, trim at its floor
   The reference branch ran at about 0.14 uA a fin, where gm/Id is near 30 and 10 mV of threshold moves the current by about 30%, and trim 0 gave 32 uA (Icp x R = 155 mV), so the sequencer had no code left to lower the loop gain at tt and ff. Fix: the trim legs moved into the tails, so every mirror keeps one density of about 0.7 uA a fin at every trim (gm/Id 13 to 14 at tt), and trim 0 is 17.5 uA at tt (Icp x R = 83 to 84 mV at every corner, cp bench, commit c5e2b18). A denser bias failed the 10% compliance at ss and 0.7 VDD. The reference current is now the sink diode's gate voltage over Rref, set by an amplifier, which holds Icp x R within 1% over the corners where the vdd-referenced resistor spread it by -8 to +12%.

Bias loop without an operating point at ff
   With a PMOS input pair the reference amplifier had no headroom at ff and -40 C, and ngspice found no operating point. Fix: an NMOS input pair. Both cp decks carry a 1 Gohm shunt on every node, because at ff Newton did not settle ``dum`` while the buffer drives it toward a rail against a latched tail, and the charge curve stopped with a time step too small. The bench adds back the 1.5 aC a cycle that the shunt on ``out`` draws.

Dummy node held near vss with the pump idle
   With the pump idle both tails are steered into ``dum``, and the buffer's second stage can pull it up by no more than the current of its load N88 (2.7 uA at tt, 3.4 uA at ff with 4 fins). With 10 mV of threshold offset a device, the sink tail's excess over the source tail reached 11.5 uA at ff, trim 4 and mismatch seed 1, and 17 uA at ff with all legs on and seed 3. The operating point then lay with ``dum`` near vss and the sink tail in triode (103 mV at ff, seed 1, from any nodeset), and the spur bench failed at ff with the node 256 mV below ``vctrl``. Fix: N87 and N88 have 32 fins, so the load carries 22 uA at tt, and ``dum`` settles within 15 mV of ``out`` from a nodeset at vss at tt and ff with seeds 1, 3 and 6 and all legs on. The spur bench at ss then ran every seed, and at ff the lock runs of every seed passed the check of the dummy node (commit 52a82a5). The cp bench's figures moved by at most 0.12 points of mismatch (1.77% against 1.65% at ss) and 0.03 ps of offset, and its power rose from 0.040 to 0.053 mW at tt.

Balance point set by the time step
   With a 5 ps step limit the balance point moved between 2.7 and 4.3 ps with the integration method, because the limit also held during the 30 ps edges. Fix: the charge curve holds the step to 1 ps from 10 ps before each rising input edge to 200 ps after it and around each falling edge, and to 10 ps elsewhere. That run agrees within 0.002 ps with 0.5 ps windows and with a 1 ps step throughout, in a third of the time of the latter.

Reset overlap under threshold mismatch
   With the reset path built for twice the wire load, the overlap followed the threshold offset difference of the starving device and its diode, which ran near threshold. Over the spur bench's seeds 1 to 6 at 10 mV a device it read 32.7 to 53.4 ps at ss and 23.9 to 47.7 ps at ff in lock, and the cp charge deck read 31.2 and 54.6 ps at tt with the two devices at +10 and -10 mV and the other way round. Cause: in this kit a threshold offset does not shrink with the device, so one wide starving device and one diode carry one offset each. Fix: the starving device is 13 devices of 2 fins and the diode 16 devices of 1 fin, each with its own offset, which brings the offset difference to about a quarter of one pair's. The resistor and the long PMOS carry 16 times their former current, so the diode runs at twice the current a fin and further above threshold. With 8 and 8 devices at the former density the cp charge deck still read 29.3 ps at ff with the spur bench's draws of seed 2 (hand runs, 2026-12-22). In lock the spur bench then read 39.5 to 43.5 ps at ss over seeds none and 1 to 5, and 33.5 to 37.4 ps at ff over seeds none, 1 and 2 (``signoff sim`` at commit 153b4e5). It stopped at ss seed 6 on the pump's dummy node and at ff seed 3 with a time step too small at ``clk_gate`` in the detector's balance probe, so the cp charge deck read the draws by hand: 36.2 to 43.4 ps at tt and 39.7 to 45.8 ps at ss over seeds 1 to 6, and 32.0 to 39.0 ps at ff over seeds 2 to 6, where seed 1 stopped at the deck's ``ref_in`` (2026-12-22). The spur bench run by hand at ff read 35.4 ps at seed 4 and stopped at seed 5 on the pump's dummy node and at seed 6 in its lock search. Without mismatch the cp bench reads 41.5, 44.4 and 37.1 ps at tt, ss and ff, 43.7, 47.5 and 38.6 ps with the doubled wire load, and 36.7 to 44.9 ps at the five crossings (``signoff sim`` at commit 153b4e5).

Pump balance spread by single reference copies
   The spur bench at ff put the pump's balance at -22.2 ps with mismatch seed 6, outside the detector's trim, whose code 0 decided at -19.5 to -13.5 ps over the seeds (clean-clone CI run of commit f756370). Cause: the copy that feeds the sink diode (N17), the sink diode (N20) and each base leg (N21, N19) were single devices, and in this kit each carries one 10 mV offset whatever its size, so up and dn differed by about 20% rms at trim 4. Runs of the spur bench's lock deck at ff seed 6 read -20.5 ps with offsets on the pump alone, -18.2 ps on its mirrors alone, -2.1 ps on the PFD alone and -0.3 ps on the dummy buffer alone (hand runs of the bench's functions, 2026-12-22). Fix: N17 and N20 are six 1-fin devices each and each base leg five 5-fin devices, with the same total fins, so the nominal pump does not move. The balance then spans -3.6 to +5.0 ps at tt, -2.6 to +5.2 ps at ss and -6.2 to +3.7 ps at ff, and every seed lies at least 11.7, 15.3 and 9.2 ps inside the trim (``signoff sim`` at commit 7125e21).

Closed loop
-----------

Run 2 drifted from lock
   The ten cycles on transistors started from run 1's settled ``vctrl`` drifted to 71 ps at tt and 102 ps at ss. Cause: the transistor oscillator in the loop runs about 0.1% off the stand-in, which is fitted to the oscillator bench with a lighter load, and the pump's bias start-up moves ``vctrl`` for a few cycles. Fix: a prelude on transistors measures the oscillator's frequency before the first divider edge, the start moves by that error over the local gain, and four more cycles run before the ten that are judged.

Static phase offset at ss
   Run 1 at ss locked 14.2 ps from zero. Cause: the low-threshold force switches of jt_lf leaked about 0.12 uA into C1 at 125 C, which the pump must cancel every cycle. Fix: high-threshold force switches.

Loop deck aborts at ff
   The settling run at ff stopped with a time step too small, first at a bridge output (``alogic_out#branch``) and then, with no cause given, at reference edges. Cause: ideal bridge outputs straight on the blocks' gates, and trap's ringing on small internal nodes of the detector at a 3 ps step. Fix: every logic output drives its block through 500 ohm, as a logic cell would, and the loop deck holds its step to 2 ps with a 1 Tohm shunt on every node. Adding capacitance to the detector's nodes moved the abort but did not cure it.

Joined stand-in started on a stale target
   The first div_r edge of jt_vco_mmd came at cycle 40 rather than 15. Cause: the Icarus shim passes on a model's outputs only once Icarus has run, which waits for an input event, so both targets read zero until the comparisons themselves changed and advanced the counter. Fix: the model sets its first targets 1 ps in, and the comparisons are held low for the first 300 ps.

Joined stand-in edges moved with the time step
   With a 50 ps step limit the edges of jt_vco_mmd wandered by up to 0.03 oscillator cycles (about 5 ps), and Icarus reported a time reversal. Cause: div_r was driven through 1 kohm into 4.5 fF, a charge below trap's ``chgtol``, so the error control let 20 ps steps jump into an edge, and a rejected step could come after the counter had moved on. A rippled spare capacitor near each edge did not help, because trap cannot see a ripple that a long step aliases. Fix: 1 ohm into 4.5 pF, the same 4.5 ps time constant, which holds each period to 0.0003 cycles.

Joined stand-in stopped trap while moving a target
   In the loop the prelude stopped with a time step too small 20 ps after the first falling edge of div_r. Cause: the rise target swept past the phase in 10 ps while the fall comparison still let a fraction of a millivolt through to div_r. Fix: a target moves 100 ps after the edge that frees it, when the other comparison holds div_r at exactly zero, and ramps over 200 ps.

The settling run could not take longer steps
   With jt_vco_mmd in place of the oscillator and divider, the settling run still stopped with a time step too small at tt: inside the DTC at the first reference edge with a 25 ps or 10 ps step limit, at 26 ns with 5 ps, and with the DTC stand-in at a logic edge. Swapping the detector, pump or filter for stand-ins did not move the stop. Fix: none yet. The settling run keeps the 2 ps limit and the 1 Tohm shunt, so the joined stand-in saves only the work of the oscillator edges.

Agreement lost with the pump's new reference
   With the pump's redesigned reference the loop bench's agreement read 15.97% at tt and 9.65% at ff, and 38.05% at ss, with twice the wire load (``signoff sim`` at commit 9b1f94f), against 4.26, 7.50 and 5.21% before. Cause: the loop deck starts with ``uic`` and set only the reference gate ``pbias`` and the detector's reset bias to their operating points, and the new reference's other nodes (``na``, ``nbias``, ``vref``) started at vss. The reference then took 26 ns at tt and 52 ns at ss to reach its current, while the model's pump runs at full current from the first cycle. Fix: the bias deck reads every node of the reference loop, and the loop deck starts each at its operating point. The agreement then read 3.38% at tt and 4.11% at ss (``signoff sim`` at commit 469043d).

Logic and co-simulation
-----------------------

Reset never happened in Verilator
   Verilator starts every input at 0, so an ``rst_n`` low from time zero has no falling edge and the registers kept their zero values. Fix: every deck pulses ``rst_n`` low after time zero.

Crash with two d_cosim instances
   Both used the default ``irreversible=1``. Fix: ``irreversible=2`` on the divider stand-in.

A second Verilator model could run the wrong code
   Two libraries made by vlnggen share the class name ``Vlng`` and are loaded globally. Fix: the divider stand-in runs on Icarus.

The Icarus divider never toggled
   With no ``timescale`` the Icarus shim steps in seconds. Fix: ``timescale 1ps/1ps`` in the model.

Cycle slip with the divider 200 ps early
   The code register loads on the falling edge of ``clk_div``, near the reference's falling edge, and the DTC stand-in's clearing ramp glitched ``ref_d``. Fix: the stand-in's output is gated by its input. The transistor DTC is checked for the same hazard by the loop runs.

LFSR loop warning
   An ``always_comb`` that read its own variable. Fix: the dither steps are written as explicit XOR terms.

Reset value from a port
   The reset value of ``p`` came from an input port. Fix: reset values are parameters set by the top.

Offset trim wrapped from 15 to 0
   The servo's sum of the offset accumulator and its step was 13 bits signed, so one step up from the top code read 4096 as -4096 and the trim fell to 0. The cocotb comparison with the Python twin caught it. Fix: the sum is 14 bits wide before it saturates.

Running mean of bb would overflow
   The plan gave the mean register of jt_lms 20 bits, but with ``bb`` high in every cycle it settles at 2^20 and would wrap to 0. This was found by reading, before the RTL was written. Fix: 21 bits, so the mean reads 1024 for a ``bb`` that is always high.

Two preset writes loaded nothing
   The logic top flipped one bit for each preset write and carried it with the presets into ``clk_div``, where a change of the bit loads the presets into jt_lms. A write of the preset register and one of the gain register crossed in one handshake, the bit flipped twice, and the LMS kept its old offset trim. The cocotb case that writes every register in preset mode caught it. Fix: a 3-bit count of preset writes crosses instead, which cannot wrap within one round trip of the handshake.

Setup of the DTC code at the slow corner
   The routed logic missed setup by 142 ps at the slow corner with the 5% derate (the flow by hand at commit 93a99c4). The path ran from ``acc``, registered on the rising edge of ``clk_div``, through 1 - acc, the 17 x 17 multiply by the gain, the rounding, the dither add and the clip, to the code register on the falling edge, so it had only the 1000 ps high time. Wrapped Booth and parallel-prefix operators with resizer swapping and three threshold flavours had brought it from -1295 ps to -142 ps. Fix: ``jt_accum`` registers the rounded product on the rising edge, from the accumulator's next value and the gain from before that edge, and the falling edge only adds the dither, truncates and clips. The code is the same function of the accumulator as before, but it takes the gain of one divider cycle earlier, and the twin and the model follow it. The routed logic then met setup by 42.19 ps and hold by 21.06 ps with no routing violation (the flow by hand at commit 4d5b38a). Its worst setup path is now jt_lms's gain update from the falling edge, and the model bench's fractional spur at tt moved from -37.11 to -37.01 dBc at the same word (``signoff sim`` at tt before and after).

Code arrived after the reference edge entered the DTC
   The flow's constraints let the code arrive 1000 ps after the falling edge of ``clk_div``, but that edge comes 8 oscillator periods before the next divider edge, and at ss the reference edge meant for it enters the DTC about 1.2 ns before it. With the code at that latest arrival the code_timing bench counted 21, 18 and 18 of 32 edges whose delay missed the static table by more than one LSB at tt, ss and ff (commit 8ad6f6a). The constraint had been set from the divider period, not from the DTC. Fix: the logic's code settles after the rising edge of ``clk_div``, constrained to 1000 ps after it, and ``jt_codereg`` passes it to the DTC on the falling edge of ``ref_d``, while the reference is low inside the DTC. A first form registered the whole code, multiply, dither and clip, on the rising edge. It met setup only to +1.5 ps after clock tree synthesis and -11.8 ps at global routing, and the detailed router stopped on an assertion in its pin access. With the product registered as before and the dither and clip after the registers, the routed logic met setup by 26.2 ps and hold by 20.8 ps. Attempt 1 (commit a1aef62, reverted) gave the register no reset, and the clean-clone CI run of commit 9a91dd3 failed the loop bench: at tt run 1 reported "time reversal in Icarus Shim VPI", and at ss the model against run 1 read 80.3% against at most 20%. Attempt 2: the register's clock is ``ref_d`` or not ``rst_n``, so reset holds its masters open on the logic's reset code and the release loads it, and the model starts from that code. The reversal was not the register's doing: with the reset, run 1 reported it again at tt at 100.39 ns and at ss at 380.84 ns (``signoff sim`` of the loop bench at each corner). In both, ngspice had tried a step to an input event of the stand-in's counter 6 ps after the end of a target's 200 ps ramp, and Icarus, which cannot go back, had taken the event before ngspice rejected the step and took a shorter one. Near N = 25 a target passes the phase about 0.58 of the way through its ramp and the counter's next input comes 100 ps after that, so with 200 ps ramps that event always fell just after a ramp's end. The targets now ramp over 300 ps, which puts the event about 20 ps before the end, and a settling run that still reports a reversal runs once more with a 10 ps coarse step. Before the ramp was changed, that rerun of the tt deck ran clean, with 74,599 steps and 2224 s of CPU against 61,484 and 1734 s, and its last ten phase errors within 0.42 ps of the first run's (by hand on the deck of that bench run). With the 300 ps ramps run 1 ran clean at tt (61,891 steps, 1479 s of CPU, 11.75 ps over the last ten cycles, model against it 3.34%) and at ss (148,890 steps, 2423 s, 3.81 ps) (``signoff sim`` of the loop bench at each corner). But run 2 at ss then stopped with a time step too small on the branch of the deck's reset source, at 3.88 ns with a 1 ps limit and at 19.9 ns with 2 ps, because the register's reset came straight from that ideal source. The loop and code_timing decks now drive it through 500 ohm, as they drive the logic's outputs, and the same run 2 deck then ran its 48.5 ns at 2 ps (by hand). In the clean-clone CI run of commit f1c765f, with the resistor, run 1 still reported reversals at tt (164.49 ns) and ff (272.40 ns), ran again with the 10 ps coarse step and met every row, while ss ran clean. The 300 ps ramp moved the coincidence but did not remove it, and which step rejection takes the counter's event is not run down; the reruns cost about 2600 s of CPU at each of tt and ff, which signoff/pending holds.

Sequencer bench ran out of memory
   The bench's divider clock waited for its half period, which was unknown at time zero, so Icarus scheduled the toggle with no delay and grew without end. Fix: the clock rests while its half period is zero or unknown.

N.f write case chose the same band again
   The case wrote a target one count above the chosen band's count at 0.4 VDD, and the search that followed counted that band one higher and chose it again. The divider's phase against the reference moves a count by one. Fix: the case writes a target 8 counts above the band.

Offset servo stopped short while the gain was untrained
   In the closed-loop logic bench the LMS stalled 2.7 LSB from Tvco/LSB in the cold start at ff and 2.3 LSB away at N.f = 20.5. Cause: the offset servo ran its 4096 cycles before the LMS, while the gain was still far off. The wide residual kept ``bb`` mixed, so the trim moved only from 8 to 11 at ff, and at a fraction of 0.5 the residual has two phases and reads half high at any trim between them. The sign LMS then stopped once the residual fitted inside the offset that was left. Fix: the servo keeps running through train and run. It moves the detector's decision point only, never the loop's phase, and the LMS subtracts the mean of ``bb``, so the two loops do not fight. The three cases now pass (gain within 1.3, 0.2 and 0.2 LSB).

Late detector decisions
   With ``bb`` one or two divider edges late, the LMS pairs each decision with the wrong accumulator step. At fractions where that correlation is zero or negative the gain stays off or runs toward 127, as the design review predicted. This is kept as a requirement rather than fixed, because jt_lms registers ``bb`` on the falling edge of ``clk_div``. The detector must settle within the high time of ``clk_div``. The six cases stay in the bench as listed misses.

Gain not trained again after a new integer alone
   After a write of N.f in lock from 21 + 100/65536 to 20 + 100/65536 the sequencer kept band 27 and lock held, but the gain stayed at 46.25 LSB against one period of 48.90 LSB at the new N.f, and div_r's phase carried a line of -25.2 dBc at 381 kHz (logic bench case ``integer_step`` on the repaired tt figures, on the RTL of commit fa6fe8c). The model's twin on the same figures read -25.8, -26.6 and -25.8 dBc at tt, ss and ff. Cause: jt_lms started training again only when the fraction word changed. Within 4096 words of an integer it trains on the training word and then holds the gain, and the sequencer keeps the band when the new target lies inside the band's counts, so an integer-only write never trained and the gain kept the old period. The model bench's sweep trains each word from gain 0 and the logic bench's N.f steps changed the fraction or searched again, so no bench had made such a write. Fix: jt_lms and its twin compare the whole of N.f, integer and fraction, with the value seen last. The case now reads 0.417 LSB and -41.83 dBc (signoff sim of the logic bench at tt on the tree of commit cf40a21).

Loop model
----------

Fractional loop faster than its linear model
   At N.f = 25.25 the time-domain loop's closed-loop gain at 6 MHz was 1.18 against 0.71 from the linear loop, with strong harmonics of the modulation, while at N = 25.0 both agreed. Cause: when the divider edge came first, the pending reference edge was delayed by the code meant for the next edge, because the model applied a new code at once. The RTL loads the code on the falling edge of ``clk_div``. Fix: the model keeps the code register and changes it half a divider period after the divider edge. The two now agree within 0.5%.

Accumulator restarted between runs
   A run carried forward in pieces restarted the accumulator twin at zero at each piece, which moved the divider's phase and corrupted the modulation measurement. Fix: the accumulator's state lives with the run.

LMS still moving at the edge of the hold region
   At fraction word 1024 the gain from zero was still 2 LSB short of one period after 160,000 cycles, which left a -27 dBc line at the fraction's 3.9 MHz. Cause: the spur sweep stopped after a fixed count, and near an integer the detector sees the gain error only near each wrap, so the last LSB converges slowly. Fix: the sweep runs the LMS until its mean gain moves by less than 1/32 LSB over 32,768 cycles (about 400,000 cycles at word 1024).

Model bench
-----------

Gain trained short near an integer
   At tt (model bench, commit 1c796d3) every fraction word in the LMS hold region gave a line of -6.9 to -19.9 dBc, against the limit of -35 dBc. At N = 20 the gain after training read 29.2 LSB against a period of 48.9 LSB, and at N = 25 below 26 it read 28.2 against 37.6. Cause: at the register's reset step (mu = 2^-10) the 2^16 cycles of training move the gain from zero by at most 32 LSB, and the gain then holds short. Not fixed yet: a larger training step, a longer training or a gain preset from the DTC's measured LSB is needed.

LMS unsettled just outside the hold region
   In the same run the LMS did not settle within 2,000,000 cycles at word 64511 of N = 25 (gain 31.2 against 37.7 LSB), and at word 1024 of N = 20 it stopped 1.7 LSB short after 1,642,496 cycles, with a -29.4 dBc line. Ordinary words settled within 300,000 cycles at -53 to -57 dBc. Not fixed yet. The bench keeps both words in its sweep and fails until they converge.

Bench over its CPU budget
   The tt run above took 1,424 s of CPU (13 min 20 s of wall time) beside a load of about 10 on 8 cores, against a budget of about 480 s. The oscillator bands took 297 s, the DTC table 334 s, the detector's two trim ends 254 s, the charge tables of two trims 98 s and the fraction sweep of 481 words 384 s. Not fixed yet. The block benches' own sweeps set most of it, and the 464 near-integer words cost 0.7 s each in the model.

Stale compiled model after a change of the logic twins
   After a change of ``jabtick/logic/lms.py`` the loop model gave exactly the old spurs. Cause: numba's on-disk cache of the model's kernel does not notice a change in a function that the kernel calls from another module. Fix: delete the ``*.nbi`` and ``*.nbc`` files under ``jabtick`` after changing a twin. CI starts from a clean clone and has no cache.

Filter fit missed at ss
   The model bench fits R, C1 and C2 to the filter's admittance from 1 kHz to 1 GHz and requires the fit within 1% everywhere. At ss the fit missed by 2.0% at 1 kHz. Cause: at 125 C the off force switches leak about 5.8 nS across the filter, which carries more real current at 1 kHz than the capacitors do. Fix: the fit reads the leakage at the lowest frequency, takes it into the check, and fails when it is more than 1% of the admittance at 1 MHz. The model leaves the leakage out, because the pump cancels its 2 nA with a static offset of about 0.5 ps.

Band table measured in full
   The model bench measured all 64 bands at 0.4 and 0.6 VDD, which took 286 s of CPU at tt, while the band search reads only the bands from 63 down to the first whose count at 0.4 VDD reaches the target, and the band above it. Fix: the bench finds those bands by bisection on the band code for the targets of the three N.f values and of every word of the fraction sweep. It measures 9 bands at tt and gives every other band the row of the nearest measured band of higher code, which is slower and so cannot change the choice. In the model bench at tt (runs of 2026-12-21) the choices and the loop figures did not change, and the bands took 40 s.

Held words ran an idle run before their record
   The spur sweep judged the first 32,768-cycle run after training against no earlier run, so a word in the LMS hold region, whose gain stands still after training, ran two such runs before its record. Fix: the first run is judged against the gain at its start, and a held word records after one run. In the same model bench runs the fraction sweep took 309 s of CPU instead of 405 s, under a heavier load, and the worst spur was -42.38 dBc in both runs, although a held word now records 32,768 cycles earlier.

Integer steps outside the measured bands
   The model bench's first run of the integer steps stopped at tt, ss and ff, for example with band 20 not reaching 5.5004 GHz on its measured curve at tt (22 + 100/65536). Cause: the bench measures band rows, fine curves and charge tables for the search targets of N.f = 20.0, 25.8 and 26.0 and the fraction sweep only, so the bands that a step at N = 21 or 22 chooses had no fine curve, and their rows were filled from slower bands. Fix: the steps take a copy of the bench's blocks with the band rows, fine curves and charge tables that they read, measured in runs of their own, so that every other row's blocks stay as they were. The bench's other figures at tt, ss and ff read as in the release run of commit 5daa3d4 (signoff sim of the model bench at each corner on the tree of commit cf40a21), and the steps add 15 to 55 s of CPU a corner.


Hold region too narrow at ss
   The model bench at ss read -34.5 dBc at word 1024 (N = 20) and -35.1 dBc at word 64511 (N = 25), against -35 dBc. Cause: just outside a hold region that ended 1024 words from an integer, the loop tracks out most of each wrap's step before the detector sees it, and the LMS drifted 0.65 LSB the wrong way from its trained gain, which at 7.9 ps an LSB is a 5 ps sawtooth at 3.9 MHz. Fix: the hold region covers every word within 4096 words of an integer, where the gain trains 4096 words away and then holds.

Loop started with the filter a supply above its preset
   After the filter was returned to vdd, run 1 of the loop bench at tt and ss ended with only 7 and 8 divider edges in the last ten reference cycles. Cause: the deck sets ``vctrl`` and the R-C1 node with ``.ic`` at time zero and then ramps the supply from zero, and with C1 and C2 on vdd the ramp lifted both nodes by VDD, to 0.97 V, so the oscillator started near half its frequency and the loop never pulled in within 0.6 us. Fix: the initial conditions sit one VDD below the preset, and a 3 ns run at tt then started ``vctrl`` at 0.3623 V against its preset of 0.3624 V.

Step model not built in the loop bench
   The loop bench builds the step model from the pump's charge curve at the preset trim and control level. It called ``cp.pump_current``, which the cp bench no longer has, and at tt the charge-curve deck at 0.518 VDD aborted with a time step too small at node ``ref_in``. Either stopped the whole bench after run 2, so the lock rows would have gone unmeasured with agreement. Fix: the bench takes the trim's current from ``cp.currents``, and a step model that can't be built leaves agreement unmeasured while the lock rows stand. The abort at tt was mended later in the charge-curve deck (see the entry below, Charge curve aborted with the divider 40 ps late).

Settling run stopped on a diverged Newton iterate
   The settling run's time-step aborts (see The settling run could not take longer steps) come from Newton, not from the error control. At tt with a 25 ps limit the run stopped 2.1 ns in, on the step after the DTC's output inverter began to switch. From the last accepted point a step of 1, 3 or 10 ps converged at once, but the 25 ps step that ngspice tried first diverged, and ngspice starts each shorter retry from the diverged iterate, so every retry failed down to the smallest step. The node that ngspice names is only the first one that failed its test. Gear, ``xmu``, ``reltol``, ``abstol``, ``chgtol``, ``trtol``, ``itl4``, ``gmin``, the shunt and the Sparse solver all left the stop in place, and swapping the detector and pump for stand-ins did not move it. Fix: a step governor (``bench/models/step_governor.va``, compiled with OpenVAF) reads the DTC's stages, the detector's reset node and a flag from jt_vco_mmd around each div_r edge, and bounds the step to 2 ps for the first ns and while any of them is under way, and to 20 ps otherwise. Without the first ns, the prelude at ff stopped 28 ps into the supply ramp at both 20 and 10 ps limits, and passed with it. In 60 ns at tt its phase error stayed within 0.19 ps of the 2 ps run in every cycle. Over 600 ns at tt (commit 4b56176) run 1 took 119,775 steps and 1302 s of CPU against 305,510 steps and 3224 s with the 2 ps limit (commit b643045), and the worst of the last ten cycles was -4.64 ps against -4.67 ps. Windows on the DTC's output node alone let the delay move by up to 2.9 ps with the code, and windows that closed too soon after ``ref_d`` fell stopped the run at the detectors' answer 75 ps later.

Stand-in phase check failed at a repeated time point
   The 600 ns settling run at tt with the 2 ps limit ended with "the stand-in's phase does not rise throughout the run". Cause: ngspice wrote two samples at the same time near 536 ns, so the phase did not rise between them. Fix: the check drops repeated time points and still fails on time or phase running backwards.

Pump reference not started in the loop runs
   In the settling run at tt the pump delivered -1.1 fC in the first cycle against a 199 ps error, instead of about -6.3 fC, and the error fell by only 4 to 6 ps a cycle for 200 ns. Run 2 read a pump charge of -0.94 to -0.70 fC in every judged cycle on both sides of its start, so its balance point came out at -106 ps and no cycle could be judged wrong. Cause: the loop deck starts from a supply ramp, and the pump's reference gate ``pbias`` rode up with vdd on its 100 fF pole capacitor and came down only through the 5 Mohm start-up resistor (0.692 V 3 ns in at tt). Fix: the loop bench finds the operating points of ``pbias`` and of the detector's reset bias at the corner and starts every run from them. The pump then gave -5.88 fC in the first cycle, and the error passed zero after 60 ns.

Start search of run 2 stopped short
   At tt the start search moved the transistor oscillator from 2.8e-3 to 2.8e-4 off its target in its first round, and its second and third rounds only to 2.6e-4 and 2.5e-4, against a tolerance of 1e-4. Each round is an 8 ns transistor prelude. Fix: the search makes one move, which gives the same start. Run 2 is now one run whose reference moves 20 ps later halfway through the judged cycles, instead of two runs.

Charge curve aborted with the divider 40 ps late
   At tt the charge-curve deck at trim 4, 0.518 VDD and offsets of -40 to +40 ps (the loop bench's step model) stopped at 95.088 ns, in the cycle at +40 ps, with a time step too small at ``ref_in``. With ngspice's debug output every node was not a number, and ``ref_in`` is only the first node that it checks. The integration method was not the cause: with gear, and with 10 fF more on ``ref_in`` and ``div_in``, the deck stopped at the same instant. Cause: the 1 ps step windows sat around the reference edges only. At +40 ps the divider's falling input edge ends 70 ps after the reference's, the detector's divider side was still re-arming when the window closed 80 ps after the reference's edge, and the step grew to 4 ps in the middle of that switching, where the device models returned a number that was not finite. A deck with no windows at the falling edges stopped at the first one (3.045 ns). Fix: the windows cover every rising and falling edge of both sources, so each side of the detector switches on the fine step whatever the offset. The same call then ran at tt, ss and ff (runs of 2026-12-21).

Charge curve over its CPU budget
   A charge curve of 9 offsets took 100 to 160 s of CPU a trim, so the model bench's two tables at tt took 205 to 316 s. Cause: each offset was held for two cycles, and every 1 ps corner of the step source is a breakpoint after which ngspice restarts at a tenth of the step, so the windows took about five steps a picosecond and 1,750 points a cycle. Fix: two aligned cycles, then one cycle for each offset, with the rising windows ending 150 ps after each edge, where the charge has settled within 0.2% at ss. A curve of 9 offsets at tt took 59 s beside a load of about 5, and the cp bench took 58 to 94 s at tt, ss and ff in runs beside a load of about 5 (commits 3c0b710 and cbcbcad) instead of 141 to 186 s. One cycle for each offset moved the balance point at trim 4 from +0.46 to +0.48 ps in the model bench's table and ``cp.offset_ps`` from +0.475 to +0.509 ps at tt, because each measured cycle now follows one a few picoseconds away and the pump remembers about 0.001 fC of it. With two cycles for each offset the new windows gave +0.464 ps. Ticks 2 ps apart moved the balance point by a further 0.04 ps, and a windowed sine on a capacitor, which holds the step by its truncation error without breakpoints, by 0.01 to 0.02 ps at two thirds of the time, so the ticks stay 1 ps apart.

Loop kernel spent its time counting references
   The loop model ran about 260,000 reference cycles a CPU second, and the fraction sweep took 333 to 424 s of CPU a corner. Cause: numba increments and decrements an atomic reference count for each array passed to each step of the kernel, and that took more than half of the loop's time; ``np.interp`` also built an array for each pump kick. Fix: every step is compiled without reference counting (none allocates), the three smallest are inlined, the pump table and the tuning curve are read without slices, and a noise source of zero draws nothing. The loop runs 1.0 to 1.5 million cycles a CPU second, and every edge is the same to the last bit. Inlining every step ran about 25% faster again, but took 42 s to compile instead of about 9 s, which a clean checkout pays in each run of the model bench.

Fraction sweep read in full for every word
   Each of the 487 words ran at least 32,768 cycles after training and a record of 65,536 cycles, although only the highest line sets the row. Fix: a first pass reads every word from a record of 16,384 cycles, a held word settling for 2,048 cycles after training, and only the words within 3 dB of the highest run again in full. On the blocks of the model bench runs of 2026-12-21 the row read the same word and the same value as the full sweep at every corner (word 169 at N = 20, -42.64 dBc at tt; word 65507 at N = 25, -39.33 dBc at ss; word 329 at N = 20, -45.24 dBc at ff), and the sweep took 66 to 77 s of CPU beside a load of 2 to 4.

Run 2 drifted to one side of its balance point
   In the loop bench runs of commit 6e7b9db the error of run 2 rose by about 2 ps a cycle at tt and 4 ps a cycle at ss, so every judged cycle lay late of the balance point (+10 to +30 ps at tt, +34 to +55 ps at ss, balance points -1.88 and -1.73 ps), also after the reference moved 20 ps later. The sign check therefore judged only late cycles. The start search read the oscillator at 2.8e-4 above its target at tt and 6.3e-4 below it at ss, while the runs' drift needs it about 6e-4 and 1e-3 below. Cause: the loop deck starts from a supply ramp with ``uic``, so the oscillator's band switch nodes started at zero. After the ramp the nodes of the off capacitors sat near the ring nodes' mean, 0.3 to 0.35 V below their running level, and rose through the minimum-size keepers with a time constant near 5 ns. Until then the ring ran fast (12 MHz fast 1 ns in and 7 MHz at 2.75 ns in a prelude at tt), so the prelude, which reads the frequency 1 to 3 ns in, set a start that ran slow once the nodes had settled. At ff the preset band leaves no 640 fF capacitor off, and run 2 drifted less there. Fix: the deck starts every band switch node at 0.54 VDD, which the ramp carries to within about 30 mV of its running level, and a prelude at tt then read 6.440 to 6.442 GHz from 0.5 to 2.75 ns. One prelude now sets the start, and the first divider edge of a moved start is scaled from the prelude's by the change of frequency. In the loop bench runs of commit 93dbf4e, run 2 judged all ten cycles at tt, ss and ff, five on each side of the balance point, with none wrong, and it took 24,693, 24,667 and 25,583 steps against 33,998 at ff for commit f642119.

Run 2 under the step governor ran away from its start
   Run 2 was tried under the step governor with 2 ps in its windows and 3 ps elsewhere. It ran clean at tt, ss and ff and took 26,279 steps and 576 s of CPU at tt against 32,818 steps and 636 s with 2 ps throughout, side by side under the same load. Cause of its rejection: the ring's simulated frequency moves with the step. From the same start a prelude at ss read 6.4510 GHz under the governor and 6.4547 GHz at 2 ps, and at tt 6.4596 against 6.4615 GHz. The prelude, with the reference held, runs almost entirely at 3 ps, while run 2 spends about a third of each cycle in the windows at 2 ps, so at ss run 2 ran about 2 MHz faster than the start had set, a drift near 1.2 ps a cycle. Fix: run 2 keeps the 2 ps limit everywhere.

DTC gain left wandering under the bit-weight fault
   In the landing run of commit 571c38e the DTC bit-weight fault made the model bench fail at ss instead of raising its line: the LMS gain at word 52429 of N = 25 still moved by more than 1/32 LSB from one run of 32,768 cycles to the next after 2,000,000 cycles (gain 19.56 against a period of 19.57 LSB), and the model raised an error. A model that gives no figure is not a failing figure, so the fault counted as missed there. Cause: with one bit weighing 8 fF short, the error that the LMS reads depends on the code, and the gain dithers about the period instead of standing still. The logic runs on with such a gain, so the line it leaves is the loop's line. Fix: a word whose gain still moves at the cap is recorded where its gain stands, and the spur row judges its line like any other. The count of such words is printed as ``model.unsettled_words`` and held at 0 by the project row ``lms_settles``, so a gain that doesn't settle still fails CI without a fault. With the fault applied, the model bench at ss then read -26.97 dBc (``signoff sim`` of 2026-12-21 on a patched copy).

Settling run stopped at the falling edge of ref_d under a middle step
   To save steps in run 1 of the loop bench, the step governor was given a middle bound for the falling edges of the DTC chain, chosen by the level of ``ref``, because those edges move no lock figure. With the window on ``nd`` also at the middle bound, 150 ns probes stopped with a time step too small at 5 ps at tt (15.9 ns) and ff (4.1 ns), at 4 ps at ff (4.1 ns), and at 3 ps at ff (72.0 ns), each time 0.4 to 0.6 ns after ``ref`` fell, where the DTC's output stage drives the falling edge of ``ref_d``. Cause: as in the first governor trials, Newton diverges on a step longer than 2 ps across that fast edge. Fix: the window on ``nd`` keeps the fine step on both edges, and only ``x0``, ``na``, ``nb`` and ``nc`` while ``ref`` is low, and the window of each falling ``div_r`` edge, take the 5 ps middle step. The loop bench then ran clean at tt, ss and ff, and run 1 took 105,067, 147,054 and 86,614 steps against 117,201, 166,041 and 95,373 (``signoff sim`` of 2026-12-21 against the clean-clone CI run of commit 362c5eb). The lock figures moved from 3.76, 11.44 and 3.41 ps to 3.57, 11.43 and 3.39 ps, and the lock points from -1.81, +4.38 and -2.10 ps to -1.92, +4.39 and -2.08 ps. At tt two of the five codes of the fractional cycle now give ``ref_d`` edges 0.25 ps later and 0.29 ps earlier than with 2 ps on the falling chain, which sets the worst cycle. The logic changes the code while the falling chain is under way, so the middle step likely changes how the newly switched capacitors settle. This was not checked further.

Loop preset's DTC fit moved by the DTC's memory at ss
   The loop bench's preset swept all 128 DTC codes, 118 to 251 s of CPU a corner, although the step model with the LMS off reads only the ten or so codes that the accumulator and dither give at N.f = 25.8, and the gain word needs only the LSB. The preset now fits the LSB and offset to 16 codes spread over the range and then measures the codes of the step that the fit left out, and the model refuses to run on a code that was not measured. At tt and ff the 16 codes came within 0.05 ps of the 128-code sweep and the gain word within 1 of 1024 a code. At ss the gain word came out 7 higher. Cause: at 125 C the DTC remembers earlier codes, so a code reached in a jump of 8 or 9 codes read up to 1.5 ps off the in-order sweep (code 68 after code 59), and the codes of the step up to 0.5 ps off. Not changed: neither sweep gives the loop's own history of codes, the reset code stayed the same, and step_error_pct of the CI run of 2026-12-21, with the model on the new table at the old gain word, read 5.23% against 5.36% at ss and moved by less than 0.01 at tt and ff. The DTC now costs 44, 53 and 32 s of CPU at tt, ss and ff against 179, 251 and 118 s for the whole table, side by side under a load of about 5 to 8.

Charge table read lower early in its deck
   The model bench's charge tables at nine offsets took 142 s of CPU at tt for two trims. With five offsets (-10 to +10 ps) a table took 32 s instead of 62 s at tt, trim 4, under the same load, but the charge at -3 ps read 1.6% lower (0.1262 against 0.1282 fC), and the same at five offsets from -6 to +6 ps. Cause: the charge of a cycle depends on its place in the deck, and -3 ps now comes two cycles earlier. Kept: bandwidth_mhz moved by -0.7 to -0.8% at tt and ss and by +0.2% at ff, and phase_margin_deg by less than 0.1 deg (model bench on the blocks of the CI run of 2026-12-21).

Delay monitor and estimator
---------------------------

Largest gap passed overlapping clusters
   The estimator first judged a fraction by its phase set and its largest phase gap alone. At N.f = 24 + 2/65536 the largest gap is 5 fs, yet an even-looking set of samples moved a 100 ps delay by 57 ps. Cause: the phases form clusters that overlap, so the gaps are tiny while some stretches of the stimulus period hold twice the samples of others. A small gap does not make the phase density even. Fix: the estimator also counts how often each phase is hit over the sample total and takes the worst difference, over every position of the delay's window, between the hits inside the window and its even share. A reading whose lattice error exceeds 3% of a delay is flagged degenerate (commit 36b538d), and the example dump moved to 25 + 2813/65536, whose lattice error is 0.01 ps.

Comb at the accuracy row's fraction
   The row monitor_accuracy reads 100 ps at N.f = 25 + 52429/65536, whose phase set holds 1,690,829 phases. Its phases form a comb of 129 phases that slides by only 4.7 of its spacings over 1,000,000 samples, so noiseless edges read 100 ps as 99.87 to 100.40 ps and 80 ps as 79.1 to 81.0 ps, depending on where the edges fall. The lattice bound of 1.08 ps stays under 3% and does not flag it. With the loop model's edges the row reads 0.586% at tt (model bench, ``signoff sim`` of commit 7d95d8b), within its 3%. Not fixed: 25 + 40503/65536 reads within 0.006 ps noiseless, but the row keeps the fraction of the plan, and the four noiseless cases stand as strict expected failures in ``tests/test_monitor_model.py``. The finding is open in ``signoff/pending``.

Sample clock divided by 4 at fast-hot
   At ff and 125 C ``jt_tspc8`` divided by 4 instead of 8: every sample period was wrong at 5.0 GHz on both supplies and at 6.5 GHz on 0.735 V (extreme_count_errors 89, monitor bench at ff at commit 2708bca). The monitor bench had run only at the three corners of the limits, where ff is cold, and ``make crossings`` did not run it. Cause: a stage output that floats high falls to about 0.8 vdd when the precharged ``b`` node shares its charge with ``f``, and that output clocks the next stage. At fast-hot a PMOS gated at 0.8 vdd conducts about 0.66 uA against 12 nA fully off, so the next stage's ``a`` and ``b`` charged while they had to hold low (``b3`` reached 0.44 V at 0.735 V and 5.0 GHz). A first fix with weak keepers that fight the drivers, stacked ``pmos_rvt`` at L = 60 nm, held every node but added about 10 ps a stage at slow-cold, because L = 60 nm still gives 0.67 of the current of L = 20 nm. A second, with the gated ``b``-high stack in the other order, put the charge of ``kb`` onto ``b`` after evaluation, a 77 mV bump on ``b2``. Fix: stages 2 and 3 hold ``a``, ``b`` and ``q`` with keepers of minimum size, each gated by a device that is off while a driver moves its node. Stage 1 keeps no keeper, because its nodes take over 700 ps to leak by a tenth of vdd at fast-hot against its phases of 100 ps at most. The monitor bench now also runs each corner at the other end of its temperature range (row sample_clock_extremes), and ``make crossings`` runs the monitor bench.

Monitor run stopped on the clock input at ff with large passives
   The first run of the monitor bench at ff with resistors and capacitors 20% high (make crossings at commit b39a225) stopped at 5.053 GHz with a time step too small at node ``ck``, the input of ``jt_outbuf``, at each of its step limits of 4, 3 and 2.5 ps. The old divider stopped the same way at all three limits (the same deck by hand), so the stop comes from the bench's clock input and not from the divider. Fix: the bench runs a deck that stops once more at a 2 ps limit, which finished.

Device-noise benches
--------------------

Kick taken as a step
   A charge kick written as a pulse with zero width took ngspice's default width, the stop time, and became a step, so the edge sensitivities came out many times too large. Fix: every kick is a trapezoid with a 1 ps top.

Kicked runs off at a 5 ps step
   The edge-noise runs at a 5 ps step limit throughout gave edge shifts up to a third off, three of 24 kicks 0.7 ps off, and stops at the static ``ref`` node. Fix: the step governor holds 1 ps while a path's fast nets move and 5 ps elsewhere, and a run that stops runs again at 0.5 ps.

Kick breakpoints doubled the time points
   Every kick source adds breakpoints to every run that holds it, so chunks of 52 kicks doubled the time points. Fix: the kicks run in chunks of 8, which cost a fifth less.

Detector latch at mid-rail at ff
   At ff the operating point left the BBPD's output latch at mid-rail, a nodeset did not move it, and every kicked run stopped. Fix: an ``.ic`` holds ``q`` low, and the runs end 20 ps after the edge, because at ff they stopped with a time step too small as the latch decided 28 ps after the crossings.

Kick on a source corner
   A kick that started exactly on the corner of the clock source's edge gave one shift of the wrong sign at three times the charge. Fix: the kicks start 5 ps after the input edge.

Ring stopped at its first time point in the ISF run
   At tt the unkicked ISF run of band 19 at 0.397 VDD stopped at its first time point with ``tap`` of the output buffer unresolved (model bench, commit 689c5ca), as the vco bench did at slow-cold. Fix: when either run of the pair stops there, both run again from the second ring start, so the kicked and unkicked runs keep one start.

CI run time
-----------

Limits in seconds failed sound runs under load
   A clean-clone CI run of commit 8f69340, started beside single-corner bench runs at a load of about 30 on 8 vCPUs, stopped the mmd bench at tt and ss with "ngspice ... ran past 20 minutes", while the bench's CPU line read 233 s. Cause: every ngspice run, the reset check's vvp and the Verilator build had a limit in seconds of wall time, which grows with the machine's load and not with the work. Fix: the project's runners set no time limit, and a run that hangs is stopped by the bench's own limit in signoff.

Every detector probe at code 0 ran four times
   At tt every probe of the detector at code 0 primed high stopped 0.34 ns in, in the priming cycle, at all three stop times, and ran only under damped trap: 33 stopped runs in the bbpd bench and 21 in the model bench (release run of commit 5daa3d4). Fix: a detector's later probes start in the form that its last probe needed, and one probe of a detector with no known form runs first in its round. Three stopped runs remain in each bench, and every figure is unchanged (signoff sim of the model and bbpd benches at tt, commit 8f69340 against a04aa8c).

The logic bench's CPU line read 1 s
   The logic bench was two processes, the reset check and the closed-loop cases, and CI's log took the first one's line, 0 or 1 s, while the cases printed 625 s in a line of their own. Fix: one module runs both through the common bench main, whose CPU count includes the simulators, also those still running.
