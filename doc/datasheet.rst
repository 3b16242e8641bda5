jabtick datasheet
=================

jabtick is a charge-pump fractional-N PLL with DTC cancellation on the ASAP7 predictive FinFET models. It multiplies a 250 MHz reference to 5.0 to 6.5 GHz with N.f from 20.0 to 26.0. Every figure below is from the schematic netlists in ngspice (no layout exists). Unless a table says otherwise, the figures come from one run of ``.ci/run`` on a clean clone of commit a61a971, whose ``signoff run`` ran every bench at the three corners, and each table names its bench. "Transistors" means that every block in the run is a transistor subcircuit of ``spice/``. The loop figures come from the two-run form described under `Closed loop`_. The monitor's and the routed logic's figures, and the README's table of results, come from the release run of commit 5daa3d4 (``signoff run --release`` on a clean clone, recorded in ``doc/release.rst``), in which every row passed at every corner.

The corners are those of the locked limits:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - rscale, cscale
   * - tt
     - tt
     - 0.700 V
     - 25 C
     - 1.0
   * - ss
     - ss
     - 0.665 V
     - 125 C
     - 1.2
   * - ff
     - ff
     - 0.735 V
     - -40 C
     - 0.8

Every local net carries 0.15 fF of wire load (``cwire``). The spur bench draws a 10 mV threshold offset for every device of the detector, pump and bang-bang detector over fixed seeds (see `Reference spur`_). The block benches also run at the crossings of the corner ranges (see `Crossings`_), and every bench runs again with the wire load doubled (see `Doubled wire load`_).

Closed loop
-----------

The loop bench first measures its preset at the corner: the band and control voltage that give 6.45 GHz (N.f = 25.8) and the local oscillator gain there, with the band's fine tuning curve, from the oscillator bench, and the DTC's 128-code table from the DTC bench. The DTC gain word is the oscillator period in DTC LSB, and the pump trim is the code that holds Icp x Kvco / N at the bandwidth target with the trim-0 current of 17.5 uA. The logic is then built with Verilator at those presets (``jt_logic`` in preset mode) and joined through d_cosim.

The loop runs in the two-run form, because 20 ns of the whole transistor loop at tt took the time in `Run time`_, which scales to over 30 minutes a corner for a 0.6 us settling run:

Run 1, settling
   The loop from a 200 ps phase step, the divider late at tt and ff and early at ss, so that both signs are run and each corner costs one run. The run's length is set at each corner from the loop model on the blocks measured there, before the run: it ends where the model's worst error over the last ten cycles lies within 5 ps of its value at 0.6 us and stays there, and never later than 0.6 us. The filter's zero at 0.9 MHz sets a slow tail, so the lock figure still carries a few ps of it (see the table). A corner whose blocks the model cannot take runs 0.6 us. The oscillator, the divider and the retime flop are one behavioural block, fitted to the oscillator bench at that corner, which integrates the oscillator's phase from ``vctrl`` and emits ``div_r`` from it with the commanded modulus. The DTC, detectors, pump and filter are transistors. The output buffer hangs on the block's ``ck``, which the block holds low, so it is left out of this run. A step governor (``bench/models/step_governor.va``, compiled with OpenVAF) bounds the time step to 2 ps while the DTC's stages, the detector's reset or a rising ``div_r`` edge are under way, to 5 ps while the DTC's first four stages fall and around a falling ``div_r`` edge, and to 20 ps between them, because a longer step across a fast edge stops ngspice with a time step too small. The DTC's output stage keeps the 2 ps bound on both edges, because at 3 to 5 ps its falling edge stopped the run. The phase error is the worst of the last 10 reference cycles at the PFD inputs. The block counts its own phase, so the count check rests on run 2.

Run 2, transistors
   One run of 11 reference cycles on transistors alone, started from the preset control voltage with the divider 10 ps late of the pump's balance point, which the loop bench reads from the charge curve of the PFD and pump at the preset trim before either run. Nothing in run 2 comes from run 1, so the two runs go side by side, and the loop bench's wall time is run 1's. Halfway through the ten judged cycles the reference edges move 20 ps later, so that the divider is then as far early. Every band switch node of the oscillator starts at 0.54 VDD, near its running level, because from 0 V the nodes of the off capacitors took about 5 ns to settle and the ring ran fast until then. One short prelude on transistors then measures the oscillator's frequency and moves the start of ``vctrl`` and the R-C1 node once, so that the oscillator runs at 6.45 GHz from the first cycle. Run 2 gives the count check, the supply power over the judged cycles, and the sign check of the correction. The power counts the analog blocks only: the logic runs in Verilator, and its power at typical is not measured. Each cycle's pump charge is C1 dv(zero) + C2 dv(vctrl), averaged over six oscillator periods. The balance point is fitted from the judged cycles, and every cycle more than 2 ps from it must carry charge of the sign that reduces its error (project row correction_sign).

Both runs start the pump's reference and the detector's reset bias at their operating points at the corner, found by an operating point of the pump and detector, as they are when the loop is preset. From the supply ramp alone the pump reaches its full current 26 ns after the ramp begins at tt and 52 ns at ss (see `Phase detector, pump and filter (jt_pfd, jt_cp, jt_lf)`_), and the runs start from the operating points so that no cycle is lost to it.

Agreement
   The bench then runs the loop model from the same 200 ps step, with the preset band's fine curve, the DTC table and the pump's charge curve at the preset trim measured at the corner, and compares it with run 1 cycle by cycle as 100 x rms(model - transistors) / rms(transistors) (row agreement).

.. list-table:: loop bench at each corner (signoff run in the clean-clone ``.ci/run`` of commit e06549a)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Run 1 step
     - divider late
     - divider early
     - divider late
     -
   * - Run 1 length (ns)
     - 380
     - 300
     - 328
     -
   * - Phase error, worst of the last 10 cycles (ps)
     - 8.29
     - 14.94
     - 8.12
     - at most 20
   * - Lock point (ps)
     - -6.02
     - +8.31
     - -6.67
     -
   * - Wrong divider periods in run 2
     - 0
     - 0
     - 0
     - 0
   * - Loop power in run 2 (mW)
     - 5.79
     - 3.63
     - 9.53
     - at most 32 at tt
   * - Pump balance point at the preset trim (ps)
     - -0.29
     - +0.20
     - -1.22
     -
   * - Run 2 cycles corrected the wrong way, and balance point (ps)
     - 0 of 10, -1.75
     - 0 of 10, +0.36
     - 0 of 10, -2.71
     - 0 (project row)
   * - Model against run 1, rms (%)
     - 3.59
     - 2.60
     - 2.63
     - at most 20
   * - CPU of the whole bench (s)
     - 1474
     - 1420
     - 1392
     -

Run 1 took 66,889, 73,660 and 47,706 steps and run 2 24,694, 24,670 and 25,592 steps at tt, ss and ff, beside the rest of CI and a second CI run on 8 cores. With the settling run at 0.6 us at every corner (release run of commit 5daa3d4) the phase error read 4.11, 10.97 and 3.90 ps, the lock point -2.44, +3.91 and -2.60 ps and the model against run 1 4.04, 2.70 and 3.38%, with 105,146, 147,094 and 86,709 steps in run 1. The shorter runs end on the filter zero's tail, which adds about 4 ps to each lock figure and moves the lock point by the same amount, and the agreement is taken over 95, 75 and 82 cycles instead of 150. Run 2, the power and the count are unchanged.

.. figure:: plots/lock_transient.png

   Phase error and ``vctrl`` at tt in run 1, from the 200 ps step with the divider late, over 0.6 us (``python -m jabtick.plots`` on the clean-clone CI run of commit d5d8621, before the run's length was set at each corner).

Run time
~~~~~~~~

``make timing`` runs 20 ns of the whole transistor loop at tt (every block a transistor subcircuit, the logic through d_cosim, trap with a 3 ps maximum step) after its 6 ns prelude, and scales the CPU time to a 0.6 us settling run.

.. list-table:: make timing, tt, whole transistor loop
   :header-rows: 1

   * - Figure
     - Value
   * - Steps in 20 ns
     - 7447
   * - Mean step
     - 2.69 ps
   * - CPU time for 20 ns
     - 89.7 s
   * - CPU time scaled to 0.6 us
     - 44.8 minutes

44.8 minutes is over the 25 minutes a corner that the plan allows for the whole run, and over the specification's 30 minutes, so the loop bench uses the two-run form. With a 2 ps maximum step run 1 took about 305,000 steps and 3,200 to 3,600 s of CPU a sign on a loaded machine (commit b643045). Under the step governor it takes 86,641 to 147,001 steps and 1133 to 1522 s a corner, and run 2, beside it, 625 to 717 s after one prelude (clean-clone ``.ci/run`` of commit d5d8621). Every command bench prints its CPU time, simulations included, as its last line. In the clean-clone ``.ci/run`` of commit f756370, summed over tt, ss and ff, the loop bench took 3512 s of CPU, the spur bench 1528 s, the model bench 1395 s, the mmd bench 529 s, the dtc bench 261 s, the vco bench 245 s, the bbpd bench 239 s, the cp bench 132 s and the lf bench 3 s. The faults reran the vco bench (394 s) and the model bench with the DTC fault (1532 s). The whole ``.ci/run`` took 176.1 CPU minutes and 51 minutes of wall time on 8 cores, beside the doubled-wire-load runs for most of that time, against the aims of 150 CPU minutes and 45 minutes (listed as ci_cpu in ``signoff/pending``).

CI's own run time was measured by two clean-clone ``.ci/run`` runs with an empty HOME started side by side on one 8-core machine, of commit 8f69340 before the cuts and of commit e06549a after them, so that both ran under the same load. Both signed off with SIGNOFF PASS. The run before printed 388.5 CPU minutes and the run after 326.9, 16% less and short of half. ``make test`` took 522 and 304 s of wall time. Each bench's own CPU line, in seconds at tt, ss and ff:

.. list-table:: CPU of each bench in the two CI runs (s)
   :header-rows: 1

   * - Bench
     - 8f69340
     - e06549a
     - Change
   * - loop
     - 1899 / 2128 / 1904
     - 1474 / 1420 / 1392
     - run 1's length set at each corner, shorter preludes
   * - flow
     - 4554
     - 3946
     - the router reuses global routing's access points
   * - model
     - 765 / 826 / 677
     - 730 / 793 / 639
     - detector probes start in the form they need, fewer duplicate runs
   * - spur
     - 627 / 703 / 770
     - 421 / 501 / 520
     - fewer lock cycles, detector walked from known cells
   * - monitor
     - 436 / 435 / 585
     - 443 / 439 / 606
     - unchanged
   * - mmd
     - 291 / 281 / 369
     - 240 / 233 / 341
     - each run stops once its last period has closed
   * - logic
     - 508
     - 273
     - one write a divider period, one CPU line
   * - dtc
     - 146 / 219 / 97
     - 113 / 178 / 82
     - sweeps end after their last window
   * - vco
     - 146 / 142 / 148
     - 113 / 118 / 130
     - unchanged code
   * - bbpd
     - 162 / 149 / 148
     - 122 / 116 / 126
     - probes start in the form they need, one warm-up cycle
   * - cp
     - 85 / 89 / 87
     - 77 / 85 / 81
     - unchanged code
   * - lf
     - 2 / 2 / 2
     - 2 / 2 / 3
     - unchanged code
   * - DTC fault (model)
     - 833 / 918 / 592
     - 874 / 981 / 633
     - as the model bench
   * - band-weight fault (vco)
     - 176 / 180 / 185
     - 194 / 193 / 203
     - unchanged code
   * - LMS-sign fault (logic)
     - 519
     - 353
     - as the logic bench

The benches whose work did not change (monitor, vco, cp, lf and the band-weight fault) moved by up to about 20% between the two runs, which is the spread of CPU time under load on this machine. The fault runs ran after every bench, and the DTC fault's copies of the model bench took more CPU than the model bench itself at tt and ss in both runs. What remains is listed as ci_cpu in ``signoff/pending``.

.. figure:: plots/tuning_curves.png

   Tuning curves of every band near 5.0 to 6.5 GHz at each corner, drawn through the bench's three levels, 0.3, 0.5 and 0.7 VDD (``python -m jabtick.plots`` on the vco bench logs of the clean-clone CI run of commit d5d8621).

Loop design
-----------

The filter is the planned first cut, R = 4.8 kohm, C1 = 37 pF and C2 = 1.5 pF (zero at 0.90 MHz, pole at 23 MHz), returned to vdd. The pump's trim-0 current is 17.5 uA at tt, so that the trim that the sequencer chooses keeps at least one code of room at every corner (row trim_room). The model bench judges bandwidth and phase margin at every corner (see `Loop model`_).

.. list-table:: Measured loop parameters at the lock point, 6.45 GHz (the loop bench's preset lines in the signoff sim runs of commit 5232edc, and the block benches of the signoff run of commit 83286a3)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Band
     - 17
     - 4
     - 44
     - loop preset
   * - Control voltage (V)
     - 0.362
     - 0.374
     - 0.368
     - loop preset
   * - Local gain, 0.025 VDD span (GHz/V)
     - -5.52
     - -4.57
     - -6.11
     - loop preset
   * - Pump trim chosen
     - 4
     - 5
     - 3
     - loop preset
   * - DTC gain word (LSB a period)
     - 37.9
     - 19.6
     - 76.5
     - loop preset
   * - Gain at 0.4 / 0.5 / 0.6 VDD near 6.45 GHz (GHz/V)
     - -3.96 / -4.96 / -3.91
     - -3.15 / -4.03 / -4.18
     - -4.33 / -5.29 / -3.28
     - vco bench
   * - Pump current, trim 0 / 7 (uA)
     - 17.5 / 48.7
     - 14.6 / 40.4
     - 21.4 / 59.7
     - cp bench
   * - DTC LSB (ps)
     - 4.09
     - 7.92
     - 2.03
     - dtc bench

Blocks
------

Oscillator (jt_vco)
~~~~~~~~~~~~~~~~~~~

A three-stage inverter ring of 640-fin devices at L = 40 nm under a 1280-fin PMOS header driven by ``vctrl``, in parallel with a 560-fin header that is always on. A 6-bit binary bank (20 fF to 640 fF) on each ring node sets 64 bands, and code 63 is the slowest. A one-fin keeper holds the drain of every off band switch at vdd, so an off capacitor floats instead of dipping below vss. ``ck`` is buffered from one ring node. The bench steps ``vctrl`` through 0.3, 0.5 and 0.7 VDD in one transient for each band, and through all five levels at the band that holds 6.45 GHz nearest 0.5 VDD and its two neighbours, where the gains are read.

The pushing is the frequency change per mV of vdd at the band and ``vctrl`` that give 6.45 GHz, with ``vctrl`` held against vss or moving with vdd. The filter returns to vdd, which gives the lower figure. It is still far above the 5.5 MHz/mV that the review assumed, because both headers have only about 0.1 V across them and ``vring`` follows vdd, so the reference spur bench must take it. The keeper lets the bit-5 drain swing above vdd, to about 1.13 V at tt with ``vctrl`` near 0.5 VDD, and higher at lower ``vctrl`` and at ff. No bench judges that swing yet.

.. list-table:: vco bench, every band at 0.3 to 0.7 VDD (clean-clone CI of commit d5d8621)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest frequency (GHz)
     - 2.43
     - 1.38
     - 4.56
     - at most 5.0
   * - Highest frequency (GHz)
     - 14.1
     - 8.84
     - 22.2
     - at least 6.5
   * - Least adjacent overlap (%)
     - 13.5
     - 8.9
     - 15.2
     - at least 3
   * - Least tuning of a band (%)
     - 14.8
     - 13.8
     - 13.9
     - (12, plan)
   * - Gain at 0.4 / 0.5 / 0.6 VDD near 6.45 GHz (GHz/V)
     - -3.97 / -4.97 / -3.91
     - -3.13 / -4.02 / -4.18
     - -4.35 / -5.29 / -3.28
     -
   * - Power at the table point nearest 6.5 GHz (mW)
     - 5.20
     - 3.32
     - 7.81
     -
   * - Supply pushing at the lock point, filter on vdd / on vss (MHz/mV)
     - 14.6 / 20.2
     - 14.3 / 18.9
     - 13.3 / 19.5
     -

The bank spans far more than 5.0 to 6.5 GHz at tt, because the ff-to-ss spread of drive and ``cscale`` together is about 2.6, and the bank must cover the band at both ends.

DTC (jt_dtc)
~~~~~~~~~~~~

An input inverter and four loaded 56-fin drivers at L = 40 nm, each followed by a 48-fin inverter. The code switches bottom-plate capacitors to ground on the nodes that rise with the reference's rising edge. The LSB sits on one node, and bits 1 to 6 are spread evenly over all four nodes, with a fixed capacitor on each node equal to its switched total, so that no node's load more than doubles.

.. list-table:: dtc bench, all 128 codes (signoff run of commit 83286a3)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Range, code 0 to 127 (ps)
     - 518.9
     - 1005.6
     - 257.2
     - at least 220
   * - LSB (ps)
     - 4.09
     - 7.92
     - 2.03
     -
   * - INL after best-fit gain (ps)
     - 0.14
     - 0.72
     - 0.11
     - (0.7, plan)
   * - DNL (ps)
     - 0.11
     - 0.54
     - 0.06
     -
   * - Delay at code 0 (ps)
     - 640
     - 1175
     - 344
     -
   * - Power at 250 MHz (uW)
     - 527
     - 568
     - 467
     -

The bench steps the code once a reference period in eight transients of 16 codes, and changes it 0.3 ns before each rising edge. A short probe of the lowest and highest code first sizes a window around each rising and falling edge, and the step governor of the loop bench holds the step at 2.5 ps inside those windows and while any loaded node switches, and lets it grow to 20 ps elsewhere. Against the sweep at 2.5 ps throughout this moved no delay by more than 0.003 ps and took 51%, 35% and 12% fewer ngspice iterations at ff, tt and ss (dtc bench runs of 2026-12-21, ``signoff sim``); at ss the windows of the two edges meet for the high codes. Its delays agree with one run a code within 0.009 ps at tt and 0.013 ps at ff. At ss the INL (0.72 ps) and DNL (0.54 ps) read worse than one run a code gave (0.42 and 0.23 ps), because at 125 C the delay drifts about 0.05 ps a period and the high codes' delay passes half a period, so the loaded nodes are never all low when the code changes. A code changed on the falling edge of the reference, as the logic changes it in the loop, leaves the newly-off capacitors charged, and the DTC then remembers the previous code for about 20 periods (1.55 ps short on the first edge at tt, in a run by hand). The model takes the static table, so that memory is not in its fractional spur yet.

The range spreads by 3.9 from ff to ss, where the plan assumed 2.2. The LSB at ss is therefore 7.9 ps rather than the planned 4.4 ps, which raises the DTC quantization noise that the jitter budget assumed, and the model must take the measured LSB. With the wire load doubled the INL at ss is 0.75 ps (dtc bench, ss, ``--at cwire=0.3e-15``).

The code reaches the DTC through ``jt_codereg``, seven static master-slave flops that take the logic's code on the falling edge of ``ref_d``. The DTC's code may change only while the reference is low inside its chain, because a bit switched off while its node is high leaves the floating plate to be pushed below vss by the next falling edge. The logic's code settles within 1000 ps of the rising edge of ``clk_div``, and ``ref_d`` falls about 1.6 ns after that edge at ss, so the code reaches the DTC about 0.9 ns before the next reference edge enters it. Each output driver is scaled to its bit's switch load, and the only load on ``ref_d`` is a 2-fin inverter. The flops' clock is ``ref_d`` or not ``rst_n``: reset holds the masters open on the logic's reset code, and its release loads that code, so the first reference edge meets the code of acc = 0 at the reset gain, as every later edge meets its own. A release while ``ref_d`` is low can change the code once while a reference edge is inside the DTC. Runs of the register into the DTC, its clock from an ideal source with 20 ps edges (by hand, not a bench), gave a clock to q of at most 65, 84 and 53 ps at tt, ss and ff on bits 0 and 6, the code loaded at the release of reset, and 11.1, 11.4 and 13.4 uW for the register and the idle DTC together, clocked at 250 MHz.

The code_timing bench (project row code_timing) runs the divider and retime flop from an ideal clock at N.f x 250 MHz, the DTC with ``jt_codereg`` on a 250 MHz reference, and the logic in preset mode through d_cosim, with every code bit delayed to the latest arrival that ``flow/jt_logic.sdc`` allows. It counts the reference edges whose DTC delay departs by more than one LSB from the static table for the code meant for them, at N.f = 22.5 and 23 + 1024/65536, 16 edges each. No edge departs at ss, where the worst departure is 0.73 ps against an LSB of 7.9 ps and the code reaches the DTC's pins 3.11 to 3.17 ns after a falling ``div_r`` edge, while the reference edge that it is meant for enters the DTC 53 to 169 ps after the next falling edge, about 0.9 ns later (``signoff sim`` of the code_timing bench at ss on the tree of commit e1409b4, 485 s of CPU beside one other bench). In the clean-clone CI run of commit f1c765f no edge departs at tt, ss or ff either, and the worst departures are 0.36, 0.73 and 0.24 ps against LSBs of 4.1, 7.9 and 2.0 ps.

Divider and retime flop (jt_div23, jt_mmd, jt_retime)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four static-latch 2/3 cells give moduli 16 to 31. ``div`` is the last cell's modulus output, which a static flop on ``ck`` retimes into ``div_r``. The program bits may change from 8 oscillator periods before a rising edge of ``div_r`` until 6 periods after it, and the logic changes them 10 to 60 ps after. The bench runs every modulus and N/N+1 toggle at 7.5 GHz with the bits moving 10 ps and 60 ps after ``div_r``. Every latch is static, with a clocked keeper on each storage node, so nothing fails at a lower frequency: at 6.5 GHz the hold margins and the bits' delay after ``div_r`` were the same within 0.1 ps, the setup margins 20.5 to 20.7 ps larger and the high and low times 164 ps longer, with no wrong period (CI run of commit 362c5eb), so the 6.5 GHz runs were dropped.

.. list-table:: mmd bench, every modulus and N/N+1 toggles at 7.5 GHz (clean-clone CI of commit d5d8621)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Wrong periods
     - 0
     - 0
     - 0
     - 0
   * - Retime setup, least (ps)
     - 74.1
     - 54.6
     - 87.3
     - (30, plan)
   * - Retime hold, least (ps)
     - 50.5
     - 66.0
     - 39.9
     - (30, plan)
   * - ``div_r`` high time, least (ps)
     - 1064
     - 1064
     - 1064
     - at least 1000 (project row)
   * - ``div_r`` low time, least (ps)
     - 1069
     - 1069
     - 1069
     - at least 1000 (project row)
   * - Power at 7.5 GHz, modulus 25 (mW)
     - 0.026
     - 0.023
     - 0.031
     -

Phase detector, pump and filter (jt_pfd, jt_cp, jt_lf)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PFD is a nine-NAND tristate detector whose reset path holds a starved stage. The starving device mirrors a diode fed from vdd through a resistor and a long PMOS together, so neither the resistor spread nor the process alone sets its current, and it discharges a gate capacitor on ``rstd``, so the wire load is a small part of that net's load. The up and down overlap stays between 36.7 and 47.5 ps over the corners, their crossings and twice the wire load (see the table below). The mirror is split into thirteen source and sixteen diode devices, so their threshold offsets average out, and under the spur bench's mismatch seeds the overlap stays between 32.0 and 45.8 ps. The pump's reference current is the sink diode's gate voltage over a resistor of the filter's kind, so Icp x R holds within 1% over the corners. A copy of the sink diode compares that current with a copy of the source mirror's, and a feedback device closes the loop through a PMOS diode on ``pbias``. The loop has exactly one operating point, because a skewed inverter on ``nbias`` lifts the loop's only high-impedance node through a follower while the reference carries no current and switches itself off well below the running level. The copy that feeds the sink diode, the sink diode and both base legs are split into equal devices of the same total fins, so their threshold offsets average and the pump's balance spreads less under mismatch. Its seven trim legs sit in the output tails, so every mirror keeps one current density at every trim, at about 0.7 uA a fin (gm/Id 13 to 14 at tt). The switch drivers are always-on transmission gates that match the other switch's inverter, and a transistor buffer holds the off side of both tails at ``out``. The filter returns to vdd, and its force ladder drives both ``vctrl`` and the R-C1 node.

The cp bench measures the currents from static sweeps of ``out`` and the net pump charge per reference cycle against the phase offset at the PFD inputs, from -20 to +20 ps, with the PFD and pump on transistors and the edges a reference period apart. The balance point is where that charge crosses zero.

The pump's start-up was measured by hand on the pump alone (commit cdcf531), with ``out`` held at 0.5 VDD, trim 0, up on and a 1 ns supply ramp. The table gives the time at which the current comes within 2% of its final value, from the start of the ramp with ``en`` high, and from a rising edge of ``en`` 20 ns later. The current neither overshoots nor rings in any case.

.. list-table:: Pump start-up, hand runs of the pump alone at commit cdcf531
   :header-rows: 1

   * - Case
     - From the supply ramp (ns)
     - From ``en`` (ns)
   * - tt
     - 26.4
     - 15.4
   * - ss
     - 52.3
     - 41.5
   * - ff
     - 9.8
     - 5.0
   * - slow-cold
     - 64.9
     - 35.2
   * - fast-hot
     - 11.9
     - 7.0

.. list-table:: cp and lf benches (make crossings at commit 9a5bb84, normal corners, and for the overlap and balance point rows the cp bench by ``signoff sim`` at commit 153b4e5)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Pump current, trim 0 / 7 (uA)
     - 17.5 / 48.7
     - 14.6 / 40.4
     - 21.4 / 59.7
     -
   * - Trim ratio step, least to largest (%)
     - 14.6 to 17.2
     - 14.5 to 17.1
     - 14.6 to 17.2
     - (16, plan)
   * - Up to down mismatch, worst (%)
     - 0.08
     - 1.61
     - 1.21
     -
   * - Current change at 0.3 and 0.7 VDD, worst (%)
     - 5.4
     - 8.9
     - 4.2
     - at most 10 (project row)
   * - Up and down overlap (ps)
     - 41.5
     - 44.4
     - 37.1
     - 30 to 50 (project row)
   * - Up and down overlap, twice the wire load (ps)
     - 43.7
     - 47.5
     - 38.6
     - 30 to 50 (project row)
   * - Balance point at trim 4 (ps, ``div_r`` minus ``ref_d``)
     - +0.08
     - +0.84
     - -0.82
     -
   * - Force settling to 1 mV (ns)
     - 433
     - 641
     - 264
     - at most 1000 (project row)
   * - Forced level error (mV)
     - 0.40
     - 0.74
     - 0.21
     -
   * - ``vctrl`` droop over 100 ns after release (mV)
     - 0.018
     - 0.019
     - 0.023
     -

Before the repairs of the first loop's review the pump balanced at +5.2 ps at tt (its charge curve on the old netlist), and trim 0 gave 32 uA.

Bang-bang detector and output buffer (jt_bbpd, jt_outbuf)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. _Bang-bang detector:

A StrongARM sense amplifier compares ``div_r`` with its inverted copy when ``ref_d`` rises, and a NOR latch holds the decision for the whole reference period. A 4-bit trim of gate capacitors on the clock inverter moves the decision point by about 2.6 ps a code, and the data path copies the clock path at code 6, so that the decision point tracks over corners. A fixed gate capacitor on the data side moves the copy about one code later, which puts the middle of the span near +3 ps at ff.

The trim capacitors are lvt devices at L = 40 nm (7, 12, 24 and 48 fins) whose channel side a switch ties to vss. A MIM trim's step follows the clock inverter's drive and the capacitor spread, so its span was 2.8 times wider at ss than at ff. A gate capacitor carries no capacitor spread, and the span of the gate trim moves by under 6% over the corners, so it can be wide enough at ff, where mismatch spreads the pump's balance point most, while its steps stay near 3 ps or less at ss.

The bbpd bench first measures the pump's balance points at pump trims 0 and 7 through the cp bench's charge curve, then bisects the detector's decision point at trim codes 0 and 15 with the test edge a reference period after the priming edge. ``make bbpd-sweep`` bisects every code. The trim margin is how far the balance points lie inside the span of the trim.

.. list-table:: bbpd bench (``signoff sim`` of commit 578e413)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Decision point at trim 0 (ps, ``div_r`` minus ``ref_d``)
     - -16.3
     - -16.9
     - -16.4
     -
   * - Trim range, code 0 to 15 (ps)
     - 39.0
     - 40.8
     - 38.7
     -
   * - Balance points inside the trim span by (ps)
     - 14.6
     - 16.0
     - 13.9
     - at least 0 (project row)
   * - Hysteresis (ps)
     - -0.01
     - 0
     - 0
     -
   * - Clock to output (ps)
     - 47.9
     - 63.5
     - 37.5
     -
   * - Output buffer power at 6.5 GHz (mW)
     - 0.24
     - 0.24
     - 0.24
     -
   * - Output buffer rise time, 20 to 80% (ps)
     - 7.5
     - 12.8
     - 4.5
     -

Not every code was bisected on this trim. Hand runs of the clock buffer alone, which time the tail's edge at each of the 16 codes (2026-12-22), gave a monotonic trim whose steps lie within 15% of their mean at every corner. With the mean steps of 2.6, 2.7 and 2.6 ps that the bench's ends give at tt, ss and ff, the largest step is near 3.0 ps at ss. At tt 11 of the bench's probes at code 0 and its clock-to-q probe stopped with a time step too small at every stop time and ran under damped trap.

The spur bench draws 10 mV threshold offsets into the PFD, the pump and the detector over seeds 1 to 6. With the pump's split mirrors it puts the pump's balance between -3.6 and +5.0 ps at tt, -2.6 and +5.2 ps at ss and -6.2 and +3.7 ps at ff, and at every seed and corner the mismatched detector's codes 0 and 15 decide on either side of it, at least 11.7, 15.3 and 9.2 ps inside the span (project row mismatch_trim_span, ``signoff sim`` of commit 7125e21).

A scratch run by hand at tt with 10 mV threshold offsets over 8 seeds gave a detector offset of about 1.3 ps rms on the MIM trim. That run is not a bench, and its seed repeatability was not checked. At the crossings the balance points lie 18.8 ps (slow-cold) and 12.2 ps (fast-hot) inside the trim span, and 10.0 ps at ff with resistors and capacitors 20% high, where the trim range stays at 38.7 ps (bbpd bench, ``signoff sim`` of commit 578e413 with ``--at``). The other crossings were not run on this trim.

Delay monitor (jt_tspc8, jt_swap, jt_sampler)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The monitor samples the input and output of a delay under test with two matched flops. The 4 ns reference drives the delay as its stimulus, and the sample clock is the PLL output divided by 8, 625 to 812.5 MHz over the output range. Because 8 / N.f is not a whole number of reference periods, the sample phases walk over the stimulus period, and the counters (``jt_count``) count each (x, y) pair over a given total. The estimator turns the counts into rising and falling delays (see `Delay monitor readout`_).

``jt_tspc8`` is three true single-phase clock divide-by-2 stages. Only the first runs at the PLL output, and its devices are 2-fin lvt at L = 20 nm so that it precharges and evaluates within a 68 ps phase at ss at 7.3 GHz, the top of the band search. The other two stages run at half and quarter rate with 1-fin devices, and a 6-fin inverter drives both samplers and ``clk_smp`` with even edges.

The nodes of a stage float for a whole phase of its clock, up to 100, 200 and 400 ps in the three stages at 5.0 GHz. At ff and 125 C a stage output that floats high sits near 0.8 vdd, and as the next stage's clock it lets that stage's PMOS devices charge nodes that must hold low. Keepers therefore hold ``a``, ``b`` and ``q`` in the second and third stages. Each keeper is of minimum size and is gated by a device that is off while a driver moves its node, so no keeper fights a driver. Their load adds about 20 ps to the divider's delay from input to output at slow-cold and 7.3 GHz (runs of the divider alone), and no figure of the monitor depends on that delay. The third stage takes the output inverter's input node as the inverse of ``q3``. The first stage has no keeper, because its nodes take over 700 ps to leak by a tenth of vdd at fast-hot.

``jt_swap`` is a symmetric crossbar of four equal transmission gates. With ``swap`` low the input of the delay goes to x and its output to y, and with ``swap`` high the other way round. Every path passes one gate of the same size, so a skew of the samplers keeps its sign when their roles swap while the delay changes sign, and the estimator takes the skew's sign from the pair.

``jt_sampler`` is a static master-slave flop with a regenerative master, 2-fin lvt devices on the data and clock side and a keeper on the slave. Both samplers are one subcircuit with the same load, so their skew comes only from mismatch and wiring.

The monitor bench (``jabtick.benches.monitor``) runs the whole monitor from a PLL output stand-in at 5.053, 6.534 and 7.3 GHz behind ``jt_outbuf``, with the reference through a delay of four loaded inverters, and switches ``swap`` halfway. It counts every sample clock period that does not hold exactly eight input periods and every sample whose flop output differs from the level that its data held 25 ps on either side of the clock edge at its pin (row sample_clock, ``monitor.count_errors``). Samples whose data moves inside that window are not judged, but their outputs must still settle before the next edge. Separate runs bisect the decision points of both samplers on rising and falling data with no offset and with a 10 mV threshold offset on the input devices of x in each sign. Short runs at 5.0, 6.5 and 7.3 GHz, five sample periods in each swap state, repeat the count at the other end of each corner's temperature range: tt at 125 C and 0.735 V and at -40 C and 0.665 V, ss at -40 C and 0.665 V, and ff at 125 C on both supplies (project row sample_clock_extremes, ``monitor.extreme_count_errors``).

.. list-table:: Monitor bench (make crossings at commit b39a225)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Wrong sample periods and samples (count_errors, 266 periods and about 514 judged samples)
     - 0
     - 0
     - 0
   * - Wrong sample periods and samples at the temperature ends (extreme_count_errors, 72, 36 and 72 periods)
     - 0
     - 0
     - 0
   * - Sample period error against 8 input periods (ps)
     - 0.35
     - 0.26
     - 0.25
   * - Sample clock duty cycle (%)
     - 49.31 to 49.53
     - 49.10 to 49.39
     - 49.46 to 49.65
   * - Clock to q, largest (ps)
     - 40.2
     - 34.0
     - 24.9
   * - Settling margin of q before the next edge, least (ps)
     - 1061
     - 1052
     - 1066
   * - Skew through the crossbar, swap 0 and swap 1 (ps)
     - +0.10, -0.11
     - +0.07, -0.07
     - +0.10, -0.10
   * - Decision skew with no offset, rising and falling data (ps)
     - 0.00, 0.00
     - 0.00, 0.00
     - 0.00, 0.00
   * - Decision skew with +10 mV on x, rising and falling data (ps)
     - +0.23, -0.23
     - +0.38, -0.15
     - +0.31, +0.83
   * - Decision skew with -10 mV on x, rising and falling data (ps)
     - -0.26, +0.26
     - -0.35, +0.35
     - -0.35, +0.35
   * - Monitor supply power, largest (uW)
     - 10.2
     - 9.2
     - 12.1

The bench took 522, 369 and 523 s of CPU at tt, ss and ff on two workers, beside the other benches of make crossings at a load of about 8. A 10 mV offset on one sampler moves its decision by 0.15 to 0.83 ps, and on rising and falling data by different amounts and mostly with opposite signs. The estimator takes one skew for both edges, so such an offset lies outside its model and can leave a few tenths of a ps on each delay, under 1% of 100 ps. No bench reads the monitor bench's counts with the estimator. At 6.534 GHz a data edge came within 0.2 ps of the clock edge at the pin at ss and ff, so the bench passes through decisions close to metastability and still counts no wrong sample. Such a decision also sets the largest clock to q at tt, 40.2 ps at 6.534 GHz against 25.9 and 26.2 ps in the runs at 5.053 and 7.3 GHz.

Crossings
~~~~~~~~~

The block benches also run at the crossings of the corner ranges: slow-cold (ss, vdd 0.665 V, -40 C) and fast-hot (ff, vdd 0.735 V, 125 C), both with the resistor and capacitor spread of their process corner, and fast-hot at the low supply (ff, 0.665 V, 125 C). Two more cases put the passives against the transistors: ss with resistors and capacitors 20% low (RC 0.8) and ff with them 20% high (RC 1.2). You run them with ``make crossings``, which writes the table below from the logs of ``signoff sim``.

Every block row whose bench finished is met at every crossing but one. The pump misses its compliance row at ss with RC 0.8 (14.9% against at most 10%), because its reference current follows the resistor (Icp x R is held), so its mirrors run at 1.7 times the current of the ss corner with the headroom of ss. At slow-cold the cp bench stops in its DC sweep with ``dn`` on at trim 0 (a time step too small at node ``up``), so the pump's compliance and the detector's overlap have no figure there. Both are listed as open in ``signoff/pending``. The monitor bench at ff with RC 1.2 finished only at a 2 ps step limit, added after its first run stopped (see the design failures), and that case ran at commit 1ce06c5.

At slow-cold the vco bench starts 64 of its 66 runs from a second ring start, because they stopped at their first time point otherwise (see the design failures).

.. include:: crossings.rst

Loop model
----------

The loop model (``jabtick.model``, described in ``doc/model.rst``) runs the loop edge by edge, one reference cycle at a time, in numba. It takes the blocks that the model bench measures at its corner through the corner's netlists: every band that the sequencer's choice reads at 0.4 and 0.6 VDD and the fine tuning curve of each chosen band, the DTC's 128-code table, the pump's currents and its charge per cycle against the phase offset at each chosen trim, the detector's decision point and trim step, and R, C1 and C2 from the filter's admittance. The logic's arithmetic is the RTL's own through the Python twins in ``jabtick.logic``. Noise enters from the model bench's own device-noise benches at its corner (see `Jitter and phase noise`_).

Bandwidth is the unity-gain frequency of the sampled open loop at the model's lock point after the pump trim that the sequencer's twin chooses. A small phase modulation in the time-domain model checks it, and the bench fails when the two differ by more than 10% or 5 degrees.

.. list-table:: model bench at N.f = 20.0, 25.8 and 26.0: band, trim, bandwidth (linear, modulation) and phase margin (signoff run in the clean-clone CI run of commit f756370)
   :header-rows: 1

   * - Corner
     - N.f = 20.0
     - N.f = 25.8
     - N.f = 26.0
   * - tt
     - 28, 4: 4.83 / 4.69 MHz, 67.3 deg
     - 19, 5: 4.51 / 4.37 MHz, 67.4 deg
     - 18, 4: 4.83 / 4.61 MHz, 67.3 deg
   * - ss
     - 10, 6: 5.83 / 5.67 MHz, 63.6 deg
     - 5, 6: 4.79 / 4.67 MHz, 65.7 deg
     - 5, 6: 4.46 / 4.28 MHz, 66.3 deg
   * - ff
     - 63, 4: 6.34 / 6.08 MHz, 66.9 deg
     - 48, 4: 4.28 / 4.11 MHz, 64.7 deg
     - 47, 4: 4.54 / 4.35 MHz, 65.2 deg

The trim rule's constant K = 823 keeps the chosen trims at 4 to 6 over the corners, with at least one code of room on both sides (project row trim_room). The fractional spur is the worst line over 487 fraction words after the LMS has converged from gain 0: words 1 to 64 and 17 to 400 above an integer, 65472 to 65535 below one, words at the outer end of the hold region, the words of the three N.f values, and 16 ordinary words.

.. list-table:: model bench, fractional spur, with the device noise while the LMS trains
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Worst line (dBc)
     - -37.2
     - -40.9
     - -46.2
     - at most -35
   * - Run
     - clean-clone CI run of commit f756370
     - clean-clone CI run of commit f756370
     - clean-clone CI run of commit f756370
     -

A write of N.f in lock that changes only the integer keeps the band wherever the new target lies inside the band's counts, and the LMS trains again on the new period. The model bench makes three such writes, from 21 + 100, 22 + 100 and 25 + 65436 (over 65536) one integer down, on its blocks with the bands, fine curves and charge tables that the writes read measured in runs of their own. Each write keeps its band at every corner. The rows retrain_gain_model and retrain_spur_model take the largest gain error against one period at the new N.f and the worst line of a 32,768-cycle record after the training.

.. list-table:: model bench, integer steps (signoff sim of the model bench at each corner on the tree of commit cf40a21)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Largest gain error (LSB)
     - 0.16
     - 0.19
     - 0.29
     - at most 2
   * - Worst line (dBc)
     - -48.2
     - -42.3
     - -52.4
     - at most -35

``make bench-model`` runs the same loop in numba and in plain Python side by side. On 2026-12-20, on a loaded machine, numba ran 259,793 reference cycles per CPU second and plain Python 2,546, a ratio of 102, with identical edges.

Jitter and phase noise
----------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so every jitter and phase-noise figure here is an estimate from simulated sensitivities and device noise. The model bench measures each source at its own corner and lock point and hands it to the loop model as a spectrum, white plus flicker, at one of two places:

- The oscillator. One transient of ``jt_vco`` at the chosen band and the lock point's control voltage puts 2 fC charge kicks on each ring node, on ``vring`` and on the band-bank nodes, and the edges' shifts against the same run without kicks give each node's impulse sensitivity function (ISF). Every ring, header and band-bank device is then held at its terminal voltages at 32 phases of the cycle, and ``.noise`` gives its drain current noise, split into white and 1/f parts. White noise is weighted by the square of the device's ISF over the cycle and flicker noise by the square of its mean (``jabtick.benches.vco_noise``). Twice the kick charge moved each node's ISF rms by under 0.4% at tt, and at tt the ring's white part lies 2.7 dB above Hajimiri's estimate at the same power.
- The PFD. The reference path (the DTC at code 64 and the detector's input inverter) and the retimed divider edge are kicked in the same way near their crossings, which gives each edge's sensitivity in seconds per coulomb, and the devices' noise along the edge gives its jitter (``jabtick.benches.edge_noise``). The pump's noise comes from ``.noise`` of ``jt_cp`` with both switches on, which reaches the filter only during the reset overlap of each cycle, and with both off (``jabtick.benches.pump_noise``). The filter resistor's 4kTR is referred to the PFD through the pump's gain and carries the R-C1 zero, below which it falls as f^2.

The loop model shapes a PFD source by G / (1 + G) and the oscillator's phase by 1 / (1 + G), with G the sampled open-loop gain at the sequencer's band and trim, and integrates from 10 kHz to 125 MHz (``jabtick.model.noise``). The row is judged at N.f 20.0 and 25.8. The jitter counts random device noise alone. The DTC's residual after the LMS is deterministic and is judged by the fractional-spur row. Some sources are not modelled: the oscillator's output tap and ``ck`` buffer, ``jt_outbuf`` and the divider's clock buffers (an nfin=2 inverter adds 39 fs an edge at tt, so six such stages stay under about 30 fs in the band), the PFD's core gates after its input inverters, the pump's switching edges (its deck is static), and the reference source, which is ideal. The pump's and the filter resistor's noise are referred to the PFD through the pump's charge slope at its balance point, which the loop gain also uses.

.. list-table:: model bench, integrated jitter from 10 kHz to 125 MHz (clean-clone CI run of commit f756370)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Jitter at N.f 20 (ps rms)
     - 0.66
     - 0.76
     - 0.58
     - at most 5 (stretch 4)
   * - Jitter at N.f 25.8 (ps rms)
     - 0.58
     - 0.72
     - 0.49
     - at most 5 (stretch 4)
   * - Oscillator L(1 MHz) at N.f 25.8 (dBc/Hz)
     - -96.3
     - -93.4
     - -99.0
     -

.. list-table:: model bench, sources at N.f 25.8 and their share of the jitter's square (clean-clone CI run of commit f756370)
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - reference path
     - 327 fs an edge, 2.4%
     - 676 fs an edge, 6.9%
     - 147 fs an edge, 0.7%
   * - pfd reference input
     - 39 fs an edge, 0.0%
     - 79 fs an edge, 0.1%
     - 25 fs an edge, 0.0%
   * - divider retime
     - 119 fs an edge, 0.3%
     - 200 fs an edge, 0.6%
     - 76 fs an edge, 0.2%
   * - pfd divider input
     - 45 fs an edge, 0.0%
     - 76 fs an edge, 0.1%
     - 31 fs an edge, 0.0%
   * - pump on
     - 449 fs an edge, 4.2%
     - 450 fs an edge, 2.9%
     - 429 fs an edge, 5.5%
   * - pump off
     - 1 fs an edge, 0.0%
     - 3 fs an edge, 0.0%
     - 1 fs an edge, 0.0%
   * - filter resistor
     - 1902 fs an edge, 63.8%
     - 1981 fs an edge, 49.3%
     - 1815 fs an edge, 73.6%
   * - vco ring white
     - -98.5 dBc/Hz at 1 MHz, 21.8%
     - -94.9 dBc/Hz at 1 MHz, 32.2%
     - -101.8 dBc/Hz at 1 MHz, 14.5%
   * - vco ring flicker
     - -102.6 dBc/Hz at 1 MHz, 2.4%
     - -101.9 dBc/Hz at 1 MHz, 1.8%
     - -103.9 dBc/Hz at 1 MHz, 2.4%
   * - vco header
     - -105.7 dBc/Hz at 1 MHz, 3.4%
     - -102.9 dBc/Hz at 1 MHz, 4.5%
     - -108.3 dBc/Hz at 1 MHz, 2.4%
   * - vco band bank
     - -109.8 dBc/Hz at 1 MHz, 1.6%
     - -107.9 dBc/Hz at 1 MHz, 1.6%
     - -114.7 dBc/Hz at 1 MHz, 0.7%

A PFD source is given as the rms jitter an edge of its white part, and the filter resistor's as its white level above the R-C1 zero. The filter resistor dominates at every corner. Its noise is set by R and the pump current, and a larger current with a smaller R would lower it, at the cost of the pump's compliance and the loop's trim range. The detector's own input-referred noise, 321, 462, 232 fs rms at tt, ss and ff, acts on the calibration and not on the loop's phase.

.. figure:: plots/phase_noise.png

   Output phase noise by source at tt, N.f 25.8, from the model bench's device-noise estimates (clean-clone CI run of commit f756370).

Reference spur
--------------

The spur bench (``jabtick.benches.spur``) puts the detector and pump as transistors in lock into the loop filter, with ``vctrl`` loaded by a copy of the oscillator's header and its always-on device. The divider edge sits at the offset where the pump's net charge a cycle is zero, found on the lock deck itself for each seed, at the highest trim that the sequencer can choose at N.f 20.0, 25.8 and 26.0. The ripple of ``vctrl`` at 250 MHz to 1.25 GHz becomes FM sidebands through the larger oscillator gain of the 6.45 GHz and 5.0 GHz bands, measured in the same bench, and the worst harmonic sets the figure. Every device of ``jt_pfd``, ``jt_cp`` and ``jt_bbpd`` gets a threshold offset drawn from N(0, 10 mV) by seed (``DELVTRAND``, seeds 1 to 6, and a run with none). With the same seeds the bench checks that codes 0 and 15 of the detector's offset trim decide on either side of the pump's balance point (project row ``mismatch_trim_span``).

.. list-table:: spur bench over seeds none and 1 to 6 (``signoff sim`` of commit 7125e21)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Worst reference spur (dBc)
     - -88.2
     - -85.1
     - -87.4
     - at most -35
   * - Oscillator gain taken (GHz/V)
     - 5.20
     - 4.46
     - 5.13
     -
   * - Pump balance point over the seeds (ps)
     - -3.6 to +5.0
     - -2.6 to +5.2
     - -6.2 to +3.7
     -
   * - Detector decision at code 0 (ps)
     - -16.5 to -13.5
     - -19.5 to -13.5
     - -16.5 to -13.5
     -
   * - Detector decision at code 15 (ps)
     - +19.5 to +25.5
     - +19.5 to +28.5
     - +19.5 to +25.5
     -
   * - Seeds whose trim misses the balance
     - 0
     - 0
     - 0
     - 0
   * - Up and dn overlap in lock over the seeds (ps)
     - 36.3 to 41.8
     - 39.3 to 45.9
     - 31.3 to 37.8
     - 30 to 50

Before the pump's mirrors were split, the clean-clone CI run of commit f756370 put the balance between -16.2 and +11.2 ps at tt, -9.3 and +8.9 ps at ss and -22.2 and +13.3 ps at ff, and seed 6 at ff fell outside the trim.

The bench's vdd is ideal. Its detector, pump and filter draw at most 3.9 uA at 250 MHz from vdd, and the oscillator pushes 13 to 15 MHz per mV of vdd, so a supply impedance of about 150 ohm at 250 MHz would bring that line to -35 dBc. No figure of the specification states the supply impedance, and the finding stays open. The 1 GHz line is partly an artefact of the bench's time step (14 uV against 0.5 uV at a step four times finer, by hand at tt with no mismatch), so where it sets the figure the figure is up to about 6 dB pessimistic.

Doubled wire load
-----------------

On ASAP7 no analog block is drawn, so the layout step is the wire load: every bench and the model run again with 0.3 fF on every local net instead of 0.15 fF, and the table gives each row's figure and margin at both loads. Sign-off stays at the locked 0.15 fF. You run it with ``make wire``, which writes the table from the logs of ``signoff sim``. The table's run was made in parts: the vco, dtc, mmd and lf benches at commit 90c2960, whose blocks have not changed since, the loop, cp, bbpd and model benches at commit eb50fe0, after the reset path, the pump's reference and dummy load and the detector's trim were redesigned, and the spur bench after them. The figures at 0.15 fF are those of the clean-clone CI run that the table names. Every row that is met at 0.15 fF is met at 0.3 fF except the detector's trim span under mismatch at tt, where one seed falls outside it (the row already misses at ff at both loads). The reset overlap moves by 1.5 to 3 ps and the loop's lock and agreement rows stay met at every corner.

.. include:: wire.rst

Logic
-----

The logic is synthesisable SystemVerilog under one top, ``jt_logic``, with one module a file in ``rtl/``. It holds the first-order accumulator (``jt_accum``), the DTC gain LMS with the detector offset servo (``jt_lms``), the lock detector (``jt_lockdet``), the start-up sequencer (``jt_seq``), the register block (``jt_regs``), the clock-domain handshake (``jt_handshake``) and the delay monitor's event counters (``jt_count``). ``rtl/README.md`` describes every module with its ports. The accumulator and the LMS run on ``clk_div``, the counters on the sample clock ``clk_smp``, and the rest on ``clk_ref``.

After reset in search mode the sequencer searches the bands from code 63 down. It counts the divider at modulus 16 over 256 reference cycles at 0.6 and 0.4 VDD, each after a 1 us wait, and takes the first band whose two counts bracket the target N.f x 16. It then counts that band over 1024 cycles and sets the pump trim so that Icp x Kvco / N stays near its design value, forces 0.5 VDD, enables the pump and releases the filter. Lock is declared from cycle counts alone. The LMS then starts: the detector offset servo runs for 4096 cycles, the gain trains for 65536 cycles (2^-6, then 2^-8), and the LMS runs at the step that ``mu_shift`` sets. Near an integer the gain trains 4096 words from it and then holds.

The band is chosen at the temperature of the search. A later change of temperature can take the oscillator out of its band, which raises loss of lock and starts a new search, so a monitor reading taken across it must be repeated.

.. list-table:: Ports of jt_logic
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk_ref
     - in
     - 1
     - reference, 250 MHz
   * - clk_div
     - in
     - 1
     - retimed divider output ``div_r``
   * - bb
     - in
     - 1
     - bang-bang detector output, high when the divider edge came first
   * - clk_smp
     - in
     - 1
     - monitor sample clock from ``jt_tspc8``, 625 to 812.5 MHz
   * - sample_x, sample_y
     - in
     - 1 each
     - outputs of the two ``jt_sampler`` flops behind the crossbar's x and y
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - addr, wdata, we
     - in
     - 4, 32, 1
     - register bus, written on the rising edge of ``clk_ref``
   * - rdata
     - out
     - 32
     - read data, one cycle after the address
   * - p
     - out
     - 4
     - divider modulus less 16
   * - code
     - out
     - 7
     - DTC code, settles after the rising edge of ``clk_div``; ``jt_codereg`` passes it to the DTC on the falling edge of ``ref_d``
   * - band
     - out
     - 6
     - oscillator band, 63 slowest
   * - t[7:1]
     - out
     - 7
     - pump legs, thermometer code of the 3-bit trim
   * - en
     - out
     - 1
     - pump enable
   * - force_level
     - out
     - 2
     - filter force: 01 is 0.4, 10 is 0.5, 11 is 0.6 VDD, 00 released
   * - os
     - out
     - 4
     - detector offset trim
   * - lock, cal_fail, search_fail
     - out
     - 1 each
     - status
   * - swap
     - out
     - 1
     - crossbar select of ``jt_swap``, MONITOR bit 1

.. list-table:: Registers of jt_regs
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Meaning
   * - 0
     - NF
     - 20:16, 15:0
     - RW
     - integer part of N.f (20 to 26) and its 16-bit fraction word, written together
   * - 1
     - CONTROL
     - 0, 7:4
     - RW
     - preset mode, and the LMS step 2^-mu_shift (held within 8 to 12)
   * - 2
     - PRESETS
     - 5:0, 10:8, 19:16
     - RW
     - preset band, pump trim and detector offset trim
   * - 3
     - GAIN
     - 16:0
     - RW
     - preset DTC gain, 7 integer and 10 fractional bits
   * - 4
     - STATUS
     - 0 to 4
     - RO, bit 1 RW1C
     - lock, loss of lock (kept until cleared), cal_fail, search_fail, search done
   * - 5
     - CHOSEN
     - 5:0, 10:8
     - RO
     - band and pump trim in use
   * - 6
     - GAIN_USED
     - 16:0
     - RO
     - DTC gain in use, from the LMS
   * - 7
     - MONITOR
     - 0, 1, 8
     - bit 0 W, bit 1 RW, bit 8 RO
     - writing 1 to bit 0 clears the counters and starts a run, bit 1 is the crossbar's swap, bit 8 is done
   * - 8
     - TOTAL
     - 23:0
     - RW
     - samples of the next run, up to 16,777,215
   * - 9 to 12
     - COUNT00, COUNT01, COUNT10, COUNT11
     - 23:0
     - RO
     - events of each (x, y) pair in the last run, 0 until done

The reset values of N.f, the mode, the presets and ``mu_shift`` are parameters of ``jt_logic``. In the loop bench the reference has no edge before the loop starts, so no register can be written in time and the presets act as straps (``PRESET = 1``).

Logic bench
~~~~~~~~~~~

The logic bench (bench ``logic``, no corners) first runs ``jt_logic`` in Icarus in preset and search mode and counts the outputs that are unknown after reset (row logic_reset). It then closes the logic's loops around the loop model: ``jt_logic`` runs in Icarus under cocotb, and the model gives each reference and divider edge and each detector decision from the logic's outputs. The block figures of each corner come from ``tests/cases/repaired_loop.json``, typed in from the block benches after the repairs of the first loop's review (signoff run of commit 83286a3, and the loop bench's preset lines of commit 5232edc). On those figures the detector's servo ends at offset codes 4 to 7 of 0 to 15 (signoff sim of the logic bench on commit c095804), and the five listed misses are the cases with ``bb`` one or two divider edges late. Each divider period of the cases is now one write to the harness, which gave the same verdict and figures in every case (signoff sim of the logic bench at commits 8f69340 and da3393b side by side), and the bench took 273 s of CPU in the clean-clone CI run of commit e06549a, in one CPU line that counts the reset check's and the cases' simulators. Every case has a pass rule, and a case that fails for a reason that the design accepts stays in the bench as a listed miss (``tests/cases/logic_misses.txt``) that does not count in ``logic.failures``.

The case ``integer_step`` searches, locks and trains at 21 + 100/65536 on the tt figures, and at divider period 150,000 writes 20 + 100/65536, which changes only the integer. The sequencer keeps band 27 and moves the trim from 5 to 4, and the LMS trains again on the training word. After the training and 16,384 more periods the case reads the gain against one oscillator period at the new N.f (project row retrain_gain) and the worst line of ``div_r``'s phase over 32,768 periods (project row retrain_spur, held to the frac_spur limit). It reads 0.417 LSB (48.48 against 48.90 LSB) and -41.83 dBc at 381 kHz, and 23 of the 28 cases pass, the five listed misses apart (signoff sim of the logic bench at tt on the tree of commit cf40a21, 140 s of CPU on a machine running three other benches).

Logic flow and layout
~~~~~~~~~~~~~~~~~~~~~

The logic goes through the kit's stock OpenROAD flow on ASAP7 with ``flow/config.mk`` and ``flow/jt_logic.sdc``. Yosys reads the SystemVerilog through its built-in slang frontend and synthesises at the slow corner with wrapped Booth multipliers and parallel-prefix adders, which the resizer may swap. The flow places, builds the clock trees, repairs and routes at the slow and fast corners together, with rvt, lvt and slvt cells, and the SDC derates every delay by 5% both ways. The flow bench (bench ``flow``, no corners) runs it with two threads and reads the flow's own final reports. You run it with ``make flow``.

The constraints follow the clocks' worst cases. ``clk_ref`` runs at 250 MHz. ``clk_div`` is constrained at 2000 ps with a 1000 ps high time, the bound that the mmd bench's rows divider_high_time and divider_low_time hold, because the registers on its falling edge get only the high time. ``clk_smp`` is timed at 1230 ps, the top of its range. The three clocks have no fixed phase and meet only through synchronizers and handshakes, so they are asynchronous groups. The register bus and the analog controls leave 1000 ps of each reference period to the wiring outside the logic, as do the modulus, the offset trim and the DTC code of each divider period after its rising edge.

.. list-table:: Routed logic (flow bench by signoff sim on a tree whose rtl and flow folders are those of commit a1aef62, 2179 s of CPU)
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack of the slow and fast corners, 5% derate (setup_slack)
     - +26.2 ps
   * - Worst hold slack (hold_slack)
     - +20.8 ps
   * - Routing and rule violations (route_violations)
     - 0 DRC after 4 router iterations, 0 antenna, 0 placement, 0 slew, capacitance and fanout
   * - Standard cells
     - 13,405
   * - Cell area
     - 1505.5 um2 at 50.0% utilization
   * - Power, slow and fast corners
     - 30.3 mW and 47.2 mW
   * - Worst supply drop of the flow's own grid analysis, slow corner
     - 63 mV on VDD, 60 mV on VSS

At global routing the worst setup path was jt_lms's gain update, from ``bb`` registered on the falling edge to the gain accumulator on the next rising edge. The bench reads the worst slack of each kind only, not each corner's own. The power is the flow's estimate at its default switching activity with ``clk_div`` at 500 MHz and ``clk_smp`` at 813 MHz at the slow and fast corners. The loop power row counts the analog blocks only, and the logic's power at typical is not measured, so whether the loop with its logic stays within the row's 32 mW is not known. The supply drop is not judged by any row and stands open in ``signoff/pending``. The flow's ``make lvs`` fails as installed and is not run, and the KLayout DRC of the GDS is not run either. The bench judges the router's own rule check.

On ASAP7 no analog block is drawn. The analog blocks stay schematic, and the doubled wire load of `Doubled wire load`_ stands in for their layout. The specification's layout fault therefore has nothing to act on, which ``signoff/pending`` states.

Changes from the plan
---------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - The loop bench runs in the two-run form.
     - 20 ns of the whole transistor loop scales to over 30 minutes a corner (see `Run time`_).
   * - The oscillator bank spans 2.4 to 14 GHz at tt rather than 4.6 to 7.1 GHz.
     - The measured spread between ss and ff is about 2.6, so a bank that covers 5.0 to 6.5 GHz at both ends reaches far past it at tt.
   * - The DTC LSB is 2.0, 4.1 and 7.9 ps at ff, tt and ss, against the planned 2.0, 3.0 and 4.4 ps.
     - An inverter chain's delay spreads by 3.9 from ff to ss. The range row is held at ff, so the other corners get a coarser LSB.
   * - The pump's trim-0 current is 17.5 uA at tt (Icp x R about 84 mV at every corner), and its trim legs sit in the output tails.
     - With 32 uA the sequencer's trim sat at code 0 at tt and ff, with no room to lower the loop gain, because the oscillator gain is about -5.5 GHz/V at the lock point against the planned -3 GHz/V. With the legs in the reference, trim 7 failed the pump's compliance.
   * - The pump's reference current is the sink diode's gate voltage over its resistor, set by a small amplifier.
     - A resistor from vdd spread Icp x R by -8 to +12% over the corners, and the amplifier holds it within 1%.
   * - The filter (C1, C2) returns to vdd.
     - The header is tuned against vdd, and the vco bench measured 13 to 15 MHz per mV of pushing with the filter on vdd against 19 to 20 MHz per mV on vss.
   * - The detector's offset servo runs through the LMS's training and run, not only before it.
     - A servo that stopped before the gain was trained was left off by the wide residual of the untrained gain, and the LMS then stalled 2.3 to 2.7 LSB from Tvco/LSB in the logic bench (cold start at ff, N.f = 20.5).
   * - The LMS trains for 2^16 cycles after every servo and every new N.f, at 2^-6 and then 2^-8, on word 4096 (or 61440) within 4096 words of an integer.
     - At the reset step 2^-10 the training moved the gain at most 32 LSB, against one period of 38 to 99 LSB, and words just outside the hold region did not settle from an untrained gain in a million cycles (the model's spur sweep).
   * - The DTC sweep changes the code 0.3 ns before each reference edge, in parts of 16 codes.
     - A code changed on the falling edge of the reference left the newly-off capacitors charged, so the DTC remembered the previous code for about 20 periods, and one 128-code transient aborted with a time step too small.
   * - Run 1 of the loop bench joins the oscillator, divider and retime stand-ins into one block that emits ``div_r`` from the integrated phase.
     - The old stand-ins resolved every oscillator cycle. The joined block cut run 1's CPU by 14% only, because the transistor DTC still needs a 2 ps step limit.
   * - The filter's force switches are the high-threshold flavour.
     - The low-threshold switches leaked about 0.12 uA into C1 at ss and 125 C, a static phase offset of about 14 ps.
   * - The loop bench drives the blocks' logic inputs through 500 ohm and holds its step to 2 ps.
     - Ideal bridge outputs and a 3 ps step stopped trap at ff.
   * - The logic's code settles after the rising edge of ``clk_div``, and ``jt_codereg`` passes it to the DTC on the falling edge of ``ref_d``.
     - Loaded on the falling edge of ``clk_div``, the code reached the DTC after the reference edge had entered it, because that edge comes 8 oscillator periods before the next divider edge and the DTC's delay at ss is over 1.1 ns.
   * - The second and third stages of the sample clock divider hold their nodes with clock-gated keepers.
     - Without them the divider divided by 4 at ff and 125 C, because a stage output that floats near 0.8 vdd let the next stage's held nodes charge.

Delay monitor readout
---------------------

The monitor's two samplers take the input and output of a delay under test at the sample clock, the PLL output divided by 8, while the 4 ns reference drives the delay as its stimulus. Each sample adds one to one of four 24-bit counters, COUNT00 to COUNT11, whose two digits are the (x, y) sampler outputs. The crossbar puts the input on x and the output on y when MONITOR bit 1 (swap) is 0, and the other way round when it is 1. You take a reading by writing the sample total to TOTAL, setting swap, writing 1 to MONITOR bit 0 and waiting for bit 8 (done), once with swap 0 and once with swap 1. A third record with both samplers on one net gives the samplers' skew. You then write the counts into a counter dump, and the estimator (``jabtick.estimator``) turns the dump into delays.

Counter dump
~~~~~~~~~~~~

A counter dump is a text file. ``#`` starts a comment and blank lines are ignored. Every other line is one of the following.

.. list-table:: Lines of a counter dump
   :header-rows: 1

   * - Line
     - Fields
     - Meaning
   * - ``n_f N WORD``
     - two integers
     - The PLL's N.f, N + WORD/65536, with WORD from 0 to 65535
   * - ``stimulus_ns PERIOD``
     - one number
     - Stimulus period in ns (4 with the 250 MHz reference)
   * - ``record NET SWAP TOTAL C00 C01 C10 C11``
     - a name and six integers
     - One readout. NET is ``dut`` for the samplers on the delay's input and output, or ``same`` for both samplers on one net. SWAP is the MONITOR swap bit, TOTAL the sample total and C00 to C11 the counters.

A dump must hold exactly one ``n_f`` line, one ``stimulus_ns`` line and ``dut`` records with swap 0 and swap 1. ``same`` records at either swap are optional but are needed for the skew correction. The counts of a record must sum to its total, and no count may exceed the counters' 16,777,215. The estimator refuses anything else (an unknown key, a wrong number of fields, a value that is not an integer, a negative value, a sum that does not match, a second line of one kind) with a message that names the file and the line. The example dump of `Reading a dump`_ holds:

.. code-block:: text

   n_f 25 2813
   stimulus_ns 4
   record dut 0 1000000 479625 20375 25375 474625
   record dut 1 1000000 480375 24626 19625 475374
   record same 0 1000000 499626 374 374 499626

Delays and standard error
~~~~~~~~~~~~~~~~~~~~~~~~~

The rising delay is the share of samples that find the input high and the output still low, times the stimulus period T. The falling delay uses the samples that find the input low and the output still high ("Random Sampling for On-Chip Characterization of Standard-Cell Propagation Delay", Section 3). The swap bit decides which counter holds each share.

.. list-table:: Counters of each edge
   :header-rows: 1

   * - Record
     - Rising delay, (in, out) = (1, 0)
     - Falling delay, (in, out) = (0, 1)
   * - ``dut``, swap 0
     - C10
     - C01
   * - ``dut``, swap 1
     - C01
     - C10

Each delay comes with the binomial standard error T sqrt(p (1 - p) / n) of its share p (the same reference, Section 5). Only distinct sample phases count as independent samples, so n is the smaller of the total and the phase set. For 100 ps from 1,000,000 samples of 4 ns this is 0.62 ps.

Skew correction
~~~~~~~~~~~~~~~

The skew s is counted positive when the x sampler samples later than the y sampler. A swap-0 record then reads d + s on both edges and a swap-1 record reads d - s. With both samplers on one net, C01 and C10 each count s/T of the samples whatever its sign, so a ``same`` record gives only the size of the skew. The estimator takes that size from the ``same`` records (pooled when there are two), takes the sign from the ``dut`` pair, (swap 0 - swap 1) / 2 averaged over both edges, and subtracts the signed skew from the swap-0 readings. The pair's own estimate of s is printed beside it as a consistency figure. Without a ``same`` record the swap-0 readings are given uncorrected and the reading is flagged.

Degenerate readings
~~~~~~~~~~~~~~~~~~~

Each sample moves 8/N.f of a stimulus period, so the sample phases form a lattice whose size, the phase set, is the denominator of 8/N.f in lowest terms. A lattice reads a delay well only if its phases cover the period evenly, and the estimator checks this for every reading. A reading is flagged as degenerate in any of the following cases:

- The phase set has 2,000 phases or fewer. The specification states its accuracy for fractions whose set exceeds 2,000.
- The largest gap between adjacent phases of the samples taken exceeds 3% of either delay. An edge can lie anywhere within a gap of g without changing a count, so a reading of d is held within 3% only when g is at most 0.03 d.
- The lattice alone can move either delay by more than 3%. This figure (the lattice bound) is the largest difference between the count in a window of the delay's length and its share of the total, over every position of the stimulus edge.
- A delay reads zero or less, the skew has no sign because the pair reads no skew at all, or there is no ``same`` record.

The largest gap comes from the three-distance theorem, which the estimator walks with the continued fraction of 8 x 65536 / (65536 N + WORD) in exact integers. The lattice bound is needed besides the gap. When the phases gather in clusters that overlap over part of the period, the gap is a few femtoseconds, but the phases are twice as dense where the clusters overlap.

You can judge a fraction before you take a reading with ``python -m jabtick.estimator --fraction N WORD``, which takes ``--total`` (1,000,000 by default) and ``--delays-ps`` (100 and 80 by default). The table gives its figures for 1,000,000 samples, from that command on commit 36b538d.

.. list-table:: Phase coverage of some fractions at 1,000,000 samples
   :header-rows: 1

   * - N.f
     - Phase set
     - Largest gap
     - Lattice bound on 100 ps
     - Lattice bound on 80 ps
     - Degenerate
   * - 25 + 2813/65536
     - 1,641,213
     - 0.007 ps
     - 0.008 ps
     - 0.008 ps
     - no
   * - 25 + 52429/65536
     - 1,690,829
     - 0.007 ps
     - 1.08 ps
     - 1.03 ps
     - no
   * - 24 + 1/65536
     - 1,572,865
     - 486 ps
     - 100 ps
     - 80 ps
     - yes, gap
   * - 24 + 2/65536
     - 786,433
     - 0.005 ps
     - 57.3 ps
     - 45.8 ps
     - yes, lattice
   * - 20 + 1/65536
     - 1,310,721
     - 0.006 ps
     - 34.5 ps
     - 27.6 ps
     - yes, lattice
   * - 25 + 32768/65536
     - 51
     - 78.4 ps
     - 56.9 ps
     - 76.9 ps
     - yes, set and gap
   * - 20 + 0/65536
     - 5
     - 800 ps
     - 700 ps
     - 720 ps
     - yes, set and gap

At 24 + 1/65536 the phases form three clusters with gaps of 486 ps. At 25 + 52429/65536 they form 129 clusters that overlap four or five deep, so a 100 ps reading can move by 1.08 ps, 1.7 times its standard error, although no rule flags it.

Reading a dump
~~~~~~~~~~~~~~

``make monitor`` prints the reading of ``tests/cases/monitor_dump.txt``, and ``make monitor DUMP=path`` prints the reading of your own dump. The example dump is synthetic. Its generator, ``tests/cases/monitor_dump.py``, samples a 4 ns square wave with a 100 ps rising and 80 ps falling delay at the sample times k x 8 x 4 ns / N.f, with the x sampler 1.5 ps late. On commit 2077172, ``make monitor`` prints:

.. code-block:: text

   Delay reading of tests/cases/monitor_dump.txt
   N.f 25 + 2813/65536 (25.042923), stimulus period 4 ns, 1,000,000 samples a record

     rising delay      100.00 ps   standard error 0.63 ps, lattice bound 0.012 ps
     falling delay      80.00 ps   standard error 0.57 ps, lattice bound 0.008 ps
     skew               +1.50 ps   standard error 0.05 ps, positive when x samples later than y
     pair's skew        +1.50 ps   from the role-swapped records alone
     phase set      1,641,213
     largest gap      0.00731 ps

   Reading valid

A degenerate reading ends with ``DEGENERATE`` and its reasons in place of ``Reading valid``. Either way the command exits 0. A dump that cannot be read ends it with status 1 and a message that names the file and the line.

Monitor accuracy
----------------

The monitor row reads a known 100 ps delay from samples that are timed by the loop model's own edges. The model bench runs this read at the end of its run, after it has measured the device-noise sources, and prints ``delay_error_pct``, the worse of the rising and falling errors against 100 ps. It also prints ``delay_error_quiet_pct``, the same read with every noise source off, and ``monitor_phase_set``. The specification's limit is 3% on ``delay_error_pct``.

The loop model runs locked at N.f = 25 + 52429/65536 on the blocks of the corner, from the sequencer's band and trim and the ideal DTC gain, for 20,000 reference cycles before the samples begin. The fraction word is odd, so 8 / N.f has a phase set of 1,690,829. The sample clock is the oscillator divided by 8, so a sample edge falls every 8 oscillator cycles. The model gives the time of each divider edge against an ideal clock at N.f x 250 MHz and the oscillator cycle count at that edge. Each sample edge takes the deviation of the two divider edges on either side, interpolated linearly in oscillator cycles. The samples therefore carry the loop's phase error from one reference cycle to the next. They leave out the oscillator's own phase wander inside one reference cycle and the ripple of vctrl between pump kicks.

The noise of the noisy run is the time-domain form of the device sources that the jitter row integrates at N.f 25.8. Each reference edge of the loop takes the white part of every edge source at the PFD, the pump takes its own and the filter resistor's white noise as charge, and the oscillator takes its white and flicker FM. The stimulus is the 4 ns reference square wave. Each of its rising and falling edges carries its own noise at the model's reference edge figure, which lumps every edge source at the PFD and so overstates the reference's own noise. The stimulus noise is drawn apart from the loop's draws with a fixed seed. The loop's seed is 5 and the stimulus seed is 9.

The delay under test delays both edges by 100 ps. The two samplers are ideal, and y samples 1.5 ps after x. Three records of 1,000,000 samples each are taken from successive stretches of the run, in this order:

.. list-table::
   :header-rows: 1

   * - Record
     - Sampler x
     - Sampler y
   * - dut, swap 0
     - input of the delay under test
     - output of the delay under test
   * - dut, swap 1
     - output of the delay under test
     - input of the delay under test
   * - same, swap 0
     - input of the delay under test
     - input of the delay under test

The records form a counter dump that the estimator (``jabtick.estimator``) reads exactly as it reads the test chip's. The bench writes both dumps to its corner folder as ``monitor_dump.txt`` and ``monitor_dump_quiet.txt``, so you can read them again with the estimator. A fraction whose phase set is small, such as N.f 24.0 or 20.0, is flagged as degenerate by the estimator, and the bench then fails with the estimator's reasons instead of printing a figure.

The figures below come from ``signoff sim signoff/jabtick.toml model --corner tt`` on commit 7d95d8b. The monitor's step took 1.9 s of CPU. The estimator of commit 2077172 reads the two dumps of that run to the same figures. In the release run of commit 5daa3d4, after the accumulator's product register moved the LMS gain by one divider cycle, the row read 0.600, 0.286 and 0.266% at tt, ss and ff with the noise on, and 0.556, 0.316 and 0.254% with it off.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Noise on
     - Noise off
   * - Rising delay
     - 100.310 ps
     - 100.306 ps
   * - Falling delay
     - 99.414 ps
     - 99.454 ps
   * - Skew (positive when x samples later)
     - -1.422 ps
     - -1.434 ps
   * - Delay error (``delay_error_pct``, ``delay_error_quiet_pct``)
     - 0.586%
     - 0.546%

Most of the error does not come from the noise. 25 + 52429/65536 lies 0.2 of a fraction step from 25.8 = 129/5, where 8 / N.f is 40/129. Over 1,000,000 samples the phases behave as a comb of 129 phases that slides by only 4.7 of its 31 ps spacings, so the comb passes over some phases four times and over others five. On noiseless edges at the ideal N.f clock, with no loop, this fraction reads 100 ps as 99.872 to 100.400 ps, while 25 + 40503/65536 reads 100 ps and 80 ps within 0.006 ps (``tests/test_monitor_model.py`` on commit 7d95d8b). The loop's deterministic phase error at this fraction adds about 0.3% to the read, and the device noise adds 0.04%. When you choose a fraction for the monitor, keep 8 / N.f far from every fraction whose denominator is small against the sample total, because the phase set alone does not show this.
