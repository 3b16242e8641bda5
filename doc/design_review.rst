Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan and the limits. They worked concrete cases by reading and arithmetic and reported only faults that they could show. A second reading of the plan against the specification added cases S1 to S6, also found by reading alone. Each finding below has its failing case, its severity, the fix taken and the test or run that covers it. "Not built" names the part that will carry the test, and the case then stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The StrongARM settles 20 to 60 ps after the edges meet, so a flop on the rising edge of ``clk_div`` reads the previous decision. At a lag of one edge and N.f = 20.5 the LMS correlation is -1 and the gain runs to 127, raising a false ``cal_fail``.
     - Serious
     - ``bb`` is registered on the falling edge of ``clk_div`` as a same-source path and paired with the accumulator step whose code it judged, through a one-step delay.
     - Logic bench cases ``late0_*``, ``late1_*`` and ``late2_*`` at N.f = 20.25, 20.5 and 25.8. With ``bb`` on time every case settles within 2 LSB of Tvco/LSB. With ``bb`` one or two edges late the pairing is wrong by design and the cases are listed misses, because jt_lms requires the detector to settle within the high time of ``clk_div``.
   * - R2
     - The co-simulated logic had no reference clock and no way to load presets, so the pump stayed off and the gain kept its reset value. The uncancelled residual failed lock at every corner.
     - Serious
     - ``clk_ref`` joins the single input vector, and the loop top takes band, trim, gain, offset trim and N.f as presets. With Verilator the presets are parameters of the build, because d_cosim passes no arguments to the model.
     - The logic test of the preset top after reset, and the loop bench at every corner.
   * - R3
     - Pump mismatch over the reset overlap and StrongARM offset put the BBPD zero 1.5 to 5 ps from the PFD lock point. A balance test never declares lock and the sign-sign LMS stalls, leaving a -26 dBc spur at f = 0.01.
     - Serious
     - Lock is judged on cycle counts alone. jt_bbpd has a 4-bit capacitor trim on its clock input, servoed by the logic before the LMS starts.
     - The bbpd bench judges the trim span around the pump's balance point (project row bbpd_trim_span). Logic bench case ``offset_4ps`` (4 ps detector offset, lock declared and held). The model's frac_spur sweep includes the detector's offset from the bbpd bench.
   * - R4
     - At an integer N.f the LMS integrates the mean of ``bb`` and reaches 127 in 0.37 us. Near an integer it random-walks 2.8 LSB per half period, a spur near -16 dBc.
     - Serious
     - The mean of ``bb`` over 1024 cycles is subtracted, the gain has 10 fractional bits, and the gain holds within 16 words of an integer. Second-review cases S1, S2 and S6 show that this is not yet enough.
     - Logic bench cases ``integer_*`` at N.f = 20.0, 26.0, 20 + 1/65536, 20 + 1/1024 and 25 + 64/65536 with a 2 ps offset, and the model bench's frac_spur over fraction words 1 to 64 and 65472 to 65535 from an integer at each corner.
   * - R5
     - Rounding gain x (1 - acc) to whole LSBs leaves a periodic sawtooth whose line is -32.3 dBc at ss for N.f = 25 + 11/65536.
     - Serious
     - jt_accum carries the product to 4 fractional bits and adds a uniform 4-bit dither from a longer LFSR before truncation.
     - The jt_accum test of the mean code error at each accumulator phase (under 1/16 LSB), and the model bench's frac_spur sweep with the dtc bench's 128-code table at each corner.
   * - R6
     - Counts over 64 reference cycles and 8 uA trim steps left the bandwidth at 2.6 MHz at ss and 8.4 MHz at ff.
     - Serious
     - Counts at 0.4 and 0.6 VDD over 256 and 1024 cycles, and seven pump legs in equal 16% ratio steps.
     - The model bench's bandwidth and phase margin after the pump trim at N.f = 20.0, 25.8 and 26.0 at every corner, and the project row trim_room. The model's design table with count errors of +-2 (``make loop-design``).
   * - R7
     - A 5-bit bank could not cover the range over corners, and its worst overlap fell to 0.4% at the fast end.
     - Serious
     - A 6-bit bank with code 63 slowest, and a search that stops past code 0 or above 7.3 GHz.
     - The vco bench over every band at every corner (rows vco_low, vco_high, band_overlap), jt_seq's cocotb cases of ``search_fail``, and logic bench case ``overlap`` (target in a 3% overlap).
   * - R8
     - The loop bench ran the model first and could not finish a transistor run of 0.6 us in 25 minutes.
     - Serious
     - The loop bench measures only the preset it needs, saves only the nets it measures, and its form was chosen after timing a 20 ns run.
     - ``make timing``, with its figures in the datasheet.
   * - R9
     - The one-net skew calibration reads only the size of the sampler skew, so 1.5 ps of skew reads 100 ps as 97 ps.
     - Serious
     - A symmetric crossbar swaps the samplers' roles and the estimator takes the sign from the two swapped readings.
     - Estimator cases with +1.5 and -1.5 ps of skew (``test_signed_skew_is_subtracted`` and ``test_same_records_at_both_swaps_are_pooled``), and a skew with no swapped record flagged. The monitor bench bisects both samplers' decision points with a 10 mV offset on one sampler's input devices in each sign and prints the skew that each gives, and it reads the crossbar's skew in both swap states.
   * - R10
     - The force acted on ``vctrl`` only, so C1 behind R settled with a time constant of about one count window.
     - Minor
     - The force switches drive both ``vctrl`` and the R-C1 node, and the sequencer waits 1 us.
     - The lf bench steps the force and prints the settling time at every corner (project row force_settle), and logic bench case ``force_tau`` runs the search with the filter's time constant in the model.
   * - R11
     - A write of N.f in lock that needs another band left ``vctrl`` at a rail with nothing to restart the search.
     - Minor
     - On loss of lock, or an N.f outside the chosen band's counts, the sequencer searches again with the LMS held.
     - jt_seq's cocotb cases of a new search on loss of lock and on an N.f write outside the band, and logic bench case ``steps`` (N.f stepped 25.8, 20.0, 26.0 in lock).
   * - R12
     - The code for reference edge k+1 was loaded on divider edge k, so with the divider 200 ps early the code changed under edge k.
     - Minor
     - The code register loads on the falling edge of ``clk_div``.
     - The loop bench at tt runs with the divider 200 ps early and 200 ps late.
   * - R13
     - A noiseless phase lattice biases the monitor reading, and some budget lines were loose.
     - Minor
     - The monitor row is timed from noisy model edges at a fraction whose phase set exceeds 1,000,000, and the budget lines were corrected.
     - The model bench's row monitor_accuracy at every corner, a 100 ps delay read from 1,000,000 samples timed by the model's noisy edges at N.f = 25 + 52429/65536, and ``tests/test_monitor_model.py`` with the noise on and off. That fraction's phase set is 1,690,829, but its phases form a 129-phase comb that slides only 4.7 of its spacings over the samples, so noiseless edges read 99.87 to 100.40 ps. The four noiseless cases that show it are strict expected failures, and the comb is listed as open in ``signoff/pending``.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - For fraction words from about 17 to 400 from an integer, the loop tracks out most of each wrap's step before the BBPD sees it. The signs then mostly report the overshoot, and the LMS drives the gain the wrong way toward a false ``cal_fail``.
     - Serious
     - Rule for jt_lms: hold the gain within about 1,000 words of an integer and train at a fraction outside that region.
     - jt_lms's cocotb cases of the hold region and its edges, logic bench case ``word100_high`` (gain 50 ps high, converges), and the model bench's frac_spur over words 17 to 400.
   * - S2
     - A channel inside the hold region runs on a gain trained at another period, or on none after a cold start, which leaves a sawtooth and a spur near -13 dBc.
     - Serious
     - Rule for jt_seq and jt_lms: after a search or an N.f change into the hold region, train at 4,096 words from the integer first, then move to the requested word and hold.
     - jt_lms's cocotb training case, logic bench case ``retune`` (20.5 to 25 + 8/65536 from an untrained gain), and the model bench's frac_spur from an untrained gain.
   * - S3
     - With ``vctrl`` at its limit 0.3% short of the target, each 256-cycle window counts 255 or 256, so lock stays asserted while the loop slips a cycle every 325.
     - Serious
     - Rule for jt_lockdet: keep a running difference of reference and divider edges that is never cleared, and declare loss when it moves by 2 or more from its value at lock.
     - jt_lockdet's cocotb case of a divider that slips one edge in 325, and logic bench case ``shortfall`` (0.3% short, loss of lock raised).
   * - S4
     - Registers on the falling edge of ``clk_div`` assume a 2 ns high time, which a divider output taken from a short pulse or an uneven last stage does not give.
     - Serious
     - The mmd bench measures the shortest high and low times of ``div_r`` at every modulus and corner, and the logic is constrained with the worst of them.
     - The mmd bench (``high_min_ps`` and ``low_min_ps``), which holds both at 1000 ps or more, and ``flow/jt_logic.sdc``, which constrains ``clk_div`` at a 2000 ps period with a 1000 ps high time. The flow bench times the routed logic against it at the slow and fast corners (rows setup_slack and hold_slack).
   * - S5
     - At N.f = 24 + 1/65536 the phase set is large but its phases form three clusters with 485 ps gaps, so a delay edge in a gap reads wrong with no flag.
     - Serious
     - Rule for the estimator: compute the largest phase gap from N.f and the sample total, and report the reading as degenerate when the gap is too large for 3%.
     - ``jabtick.estimator`` computes the phase set from N.f, its largest gap over the stimulus period and a lattice bound from the gap and the sample total, and flags a reading degenerate when the set holds 2,000 phases or fewer, the gap exceeds 3% of the smaller delay or the bound exceeds 3%. Cases ``test_three_clusters_leave_gaps_of_485_ps`` and ``test_three_clusters_are_degenerate`` at this fraction. The gap rule alone misses the comb of R13, which a noiseless lattice reads 0.4% off with a 1.08 ps bound.
   * - S6
     - With mu = 2^-12 each update is 2^-13, below the gain's 2^-10 LSB, so the gain either never moves or falls one code every 2,048 cycles.
     - Serious
     - Rule for jt_lms: keep 22 fractional bits in the LMS accumulator and pass the top 10 to the multiplier.
     - jt_lms's cocotb cases at mu = 2^-8 and 2^-12, and logic bench cases ``mu8`` and ``mu12``.

Changes from measurements
-------------------------

The block benches and the first loop runs showed the plan wrong in the places below. Each change is also listed in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Change
     - Covered by
   * - M1
     - 20 ns of the whole transistor loop at tt took 89.7 s of CPU, which scales to 44.8 minutes for 0.6 us, over the 30 minutes a corner that allows the whole run.
     - Serious
     - The loop bench uses the two-run form: a settling run with the oscillator, divider and retime flop as stand-ins fitted at the corner, then ten cycles on transistors alone from lock.
     - ``make timing`` (R8), and the loop bench at every corner.
   * - M2
     - The DTC's range spreads by 3.9 from ff to ss rather than 2.2, so with 257 ps at ff the LSB is 7.9 ps at ss, where R5's budget assumed 4.4 ps.
     - Serious
     - None yet in the circuit. The model must take the measured LSB, and the jitter and fractional-spur budgets must be recomputed with it.
     - The dtc bench prints the LSB at every corner. Not built: the model's jitter and frac_spur rows.
   * - M3
     - The oscillator gain at the lock point is about -5.5 GHz/V at tt and -6.1 GHz/V at ff, against the planned -3 GHz/V, so the pump sits at its lowest trim and can't lower the loop gain at ff.
     - Minor
     - None yet. The bandwidth estimate at tt is 5.2 MHz, inside 3 to 8 MHz.
     - The vco bench's local gain. Not built: the model's bandwidth and phase margin at ss and ff.
   * - M4
     - The low-threshold force switches of jt_lf leaked about 0.12 uA into C1 at ss and 125 C, which the loop cancels with a static phase offset of about 14 ps (run 1 at ss put the lock point at +14.2 ps).
     - Serious
     - The force switches are the high-threshold flavour, which leaks about 75 times less for 40% more on-resistance. The forced nodes then settle in 641 ns at ss.
     - The lf bench (force_settle, release_droop_mv) and the loop bench at ss.
   * - M5
     - Run 2 started from run 1's settled ``vctrl`` drifted to a 71 ps error at tt, because the transistor oscillator in the loop runs about 0.1% off the stand-in fitted from the oscillator bench, whose load is lighter.
     - Minor
     - Run 2 measures the transistor oscillator's frequency in a prelude and moves its start by that error over the local gain, and runs four more cycles before the ten that are judged.
     - The loop bench, run 2.
   * - M6
     - With twice the wire load (0.3 fF a net, the layout step on this kit) the PFD's up and down overlap read 62.7 ps at ss against at most 50 ps, because 0.15 fF more a net moved it by 10 to 14 ps.
     - Serious
     - The reset path's gates are wider, and its starved stage runs at a higher current into a gate capacitor on ``rstd``. The stage's diode takes its current from a resistor and a long PMOS together, so neither the resistor spread nor the process alone sets the overlap.
     - The cp bench (project row pfd_overlap) at tt, ss and ff, 38.9, 42.5 and 33.7 ps, and 41.1, 45.5 and 35.2 ps with twice the wire load, and at the five crossings 34.5 to 42.8 ps (``signoff sim`` at commit 049dcd1).
   * - M7
     - The spur bench at ff found the pump's balance point outside the detector's trim span at mismatch seed 6 (-9.8 ps against -7.5 to +7.5 ps). The MIM trim's span was 2.8 times wider at ss than at ff, so it could not widen at ff without steps near 5 ps at ss.
     - Serious
     - The trim capacitors are 40 nm gate capacitors, whose span moves by under 6% over the corners, and the data path's copy sits about one code later, so the span runs from about -16 to +22 ps at every corner.
     - The bbpd bench (project row bbpd_trim_span) at tt, ss and ff, 14.6, 16.0 and 13.9 ps, and the spur bench (project row mismatch_trim_span) at tt, ss and ff, where no seed lies outside the span and the nearest lies 6.4, 5.8 and 4.7 ps inside it (commit 578e413).
   * - M8
     - At ff and 125 C jt_tspc8 divided by 4, because a floating stage output near 0.8 vdd charged the next stage's held nodes.
     - Serious
     - Clock-gated minimum keepers hold a, b and q in stages 2 and 3.
     - Row sample_clock_extremes.

Findings of the review of the first loop
----------------------------------------

The first closed loop (three corners, two-run form) was read again as a design review, netlists, loop bench, datasheet and lock transient, with no new simulation. Each finding below was repaired and its bench rerun at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The pump's switch drivers were followers with a rail on their sources, so ``ups`` and ``dns`` swung only from about \|Vtp\| to vdd - Vtn, and neither tail was held at ``vctrl`` while off. Run 1 locked with the divider 3.4 to 5.5 ps late, three to seven times what the DC mismatch explains.
     - Serious
     - Always-on transmission gates match the inverter delay, and a transistor buffer holds the off side of each tail at ``vctrl``.
     - The cp bench's net charge per reference cycle against the phase offset at the PFD inputs (-20 to +20 ps), printed as ``cp.offset_ps`` at every corner: +0.48, +1.07 and -0.30 ps at tt, ss and ff against +5.2 ps before (signoff run of commit 83286a3).
   * - L2
     - The pump mirrors ran in weak inversion, where a 10 mV threshold offset moves the current by about 30%, and the trim only added current, so the preset chose code 0 at tt and ff with no room to lower the loop gain.
     - Serious
     - Mirrors in strong inversion and a lower trim-0 current, so the trim that the sequencer chooses has room on both sides.
     - The model bench's project row trim_room (at least 1) over N.f = 20.0, 25.8 and 26.0 at every corner (2, 1 and 3 codes at tt, ss and ff), and the cp bench's trim steps (14.5 to 17.2%).
   * - L3
     - The detector's trim span was judged around 0 ps instead of the pump's balance point, which lay outside the span at ff, and the bench's test edge came 150 ps after the previous one.
     - Serious
     - The span is judged around the balance point that the bbpd bench measures through the cp bench's charge curve, the trim is wider, and the test edge comes one reference period after the previous one.
     - The bbpd bench (project row bbpd_trim_span) at every corner: the balance points lie 7.5, 14.4 and 2.5 ps inside the span at tt, ss and ff (signoff run of commit 83286a3).
   * - L4
     - Run 2 was shorter than the R-C1 time constant and read the R-C1 node 1 ns after each edge, while charge still moved from C2 into C1, so its sign check read the wrong quantity.
     - Serious
     - Each cycle's pump charge is C1 dv(zero) + C2 dv(vctrl), judged against run 2's own balance point from starts well beyond the static offset. To keep CI within its CPU budget, run 2 is one run a corner that starts 10 ps late of the pump's balance point (from the charge curve at the preset trim) and moves the reference 20 ps later halfway through the judged cycles, instead of two runs, and the settling run takes one step a corner (divider late at tt and ff, early at ss).
     - The loop bench's project row correction_sign (``loop.correction_errors`` at 0) at every corner. A 300 ns run at tt found 0 of 11 judged cycles wrong, and run 2 alone at ss 0 of 10, where the old reading gave 4 of 19 on the same waveforms. In the runs of commit 6e7b9db at tt and ss run 2 drifted late by 2 to 4 ps a cycle, so only late cycles were judged, because the oscillator's band switch nodes started far from their running level. They now start near it, and in the loop bench runs of commit 93dbf4e run 2 judged all ten cycles at tt, ss and ff, five late and five early of the balance point (+4 to +21 ps and -4 to -15 ps from it), with none wrong.
   * - L5
     - The header is tuned against vdd while C1, C2 and the force ladder returned to vss, so supply ripple pushed the ring by about \|Kvco\|.
     - Serious
     - The vco bench measures the pushing for both references, and the filter returns to the rail with the lower figure (vdd).
     - The vco bench's ``pushing_vss_mhz_per_mv``, ``pushing_vdd_mhz_per_mv`` and ``pushing_mhz_per_mv`` at every corner: 14.6, 14.3 and 13.3 MHz/mV on vdd against 20.2, 18.9 and 19.5 on vss. The figure is still far above the review's estimate and stays open in ``signoff/pending``.
   * - L6
     - An off band switch let its drain dip about 0.15 V below vss each cycle, so an off capacitor was partly on, lossy and noisy.
     - Minor
     - A small keeper holds the drain of every off band switch high.
     - The vco bench at every corner (rows vco_low, vco_high, band_overlap). In an 8 ns run at tt the lowest off drain moved from -0.147 V to +0.168 V. The bit-5 drain now swings above vdd, to about 1.13 V at tt with ``vctrl`` near 0.5 VDD and higher at lower ``vctrl`` and at ff, which stays open in ``signoff/pending``.
   * - L7
     - The PFD's reset delay is starved from a fixed 0.35 VDD and relies on slow being hot and fast being cold.
     - Serious
     - The starving device mirrors a 2-fin diode fed from vdd through 455 kohm, so its current follows the resistor and not the threshold, and the starving device grew from 28 to 34 fins to centre the overlap. Before the fix the overlap read 120.7 ps at slow-cold and 23.5 ps at fast-hot.
     - The cp bench (project row pfd_overlap) at tt, ss and ff, 39.6, 48.4 and 32.1 ps, and at slow-cold and fast-hot, 47.9 and 33.0 ps, with every block bench at both crossings in the datasheet's Crossings section (make crossings at commit 9a5bb84). Row M6 widened the reset path again for twice the wire load.
   * - L8
     - CI took about an hour on 8 cores, and run 1 resolved every oscillator cycle of its stand-in (about 300,000 steps a corner).
     - Serious
     - CI prints its CPU total. Run 1's stand-in joins the oscillator and dividers and emits ``div_r`` edges from the integrated frequency, the vco bench reads its control voltages in one transient a band, and the DTC sweep steps the code every reference period in one transient.
     - The CPU total printed by ``.ci/run``, and each bench's CPU time on its standard error.
   * - L9
     - The pump's reference loop had a state with no current, started through a 5 Mohm resistor in about 200 ns, and had no operating point that ngspice found by itself at ff and trim 0, at slow-cold, at fast-hot in the bbpd bench's charge run and in the loop bench's bias deck with the wire load doubled.
     - Serious
     - A copy of the sink diode and a feedback device set ``pbias`` through a PMOS diode, and a skewed inverter on ``nbias`` lifts the loop through a follower while no current flows and then switches itself off. The charge runs no longer start from guesses.
     - The cp bench at tt, ss, ff, slow-cold and fast-hot and with the wire load doubled, the bbpd bench at fast-hot, and the loop bench's bias deck at every trim at ff with the wire load doubled (commit cdcf531). The start-up time is measured by hand only, and the operating point at trim 0 stays fragile when slow and cold (``signoff/pending``, pump_operating_point).

Changes from the logic bench and the model
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Change
     - Covered by
   * - C1
     - With the offset servo run only before the LMS, the untrained gain's wide residual kept ``bb`` mixed. At ff the trim moved from 8 to 11 only, and at N.f = 20.5 the residual's two phases left it anywhere between them. The sign LMS then stalled 2.3 to 2.7 LSB from Tvco/LSB.
     - Serious
     - The servo keeps running through training and run. It moves only the detector's decision point, and the LMS subtracts the mean of ``bb``, so the two do not fight.
     - Logic bench cases ``cold_ff``, ``late0_20.5`` and ``late2_20.5``.
   * - C2
     - The model showed that 2^16 training cycles at the reset step 2^-10 move the gain at most 32 LSB, while one oscillator period is 38 LSB at tt and 79 LSB at ff. Near-integer channels then held a short gain, with spurs of -11 dBc at tt and -4 dBc at ff.
     - Serious
     - jt_lms trains for 2^16 cycles whatever ``mu_shift`` holds, the first half at mu = 2^-6 and the second at 2^-8, then runs at ``mu_shift``. The coarse half was added when a run of the model at ff (98.5 LSB a period at N = 20) left the gain 1.5 LSB short after training at 2^-8 alone, at -33.6 dBc.
     - The model bench's frac_spur over near-integer words at every corner, and logic bench case ``retune``.
   * - C3
     - The model bench's fraction sweep found that words just outside the hold region (1024 at N = 20, 64511 at N = 25) did not settle from an untrained gain in 2,000,000 cycles at the run step 2^-10, and word 1024 stopped 1.7 LSB short at -29.4 dBc.
     - Serious
     - jt_lms trains after every servo and every new N.f, on the training word when the requested word lies within 4096 words of an integer and on the requested word otherwise. With both changes the model on the first loop's figures reads -43 to -62 dBc at words 1, 64, 300 and 1024 (N = 20) and 52429, 64511, 64512 and 65535 (N = 25) at every corner.
     - The model bench's frac_spur at every corner, and jt_lms's cocotb training and convergence cases.
   * - C4
     - The model bench at ss (``signoff sim``, commit d9e9ba5) read -34.5 dBc at word 1024 (N = 20) and -35.1 dBc at word 64511 (N = 25), against -35 dBc. Just outside a hold region that ended 1024 words from an integer, the LMS drifted 0.65 LSB the wrong way from its trained gain, and at ss one LSB is 7.9 ps.
     - Serious
     - The hold region covers every word within 4096 words of an integer, the same region in which the gain trains 4096 words away, so S1's rule holds with a wider margin.
     - The model bench's frac_spur at every corner, with words 1 to 400 and 1024 to 4095 from an integer in its sweep, and jt_lms's cocotb hold-region case.
   * - C5
     - An integer-only write of N.f in lock kept the old period's gain, 2.65 LSB low, -25.2 dBc at 20 + 100/65536.
     - Serious
     - jt_lms trains again on any change of N.f.
     - Rows ``retrain_gain``, ``retrain_spur`` and their model rows.
   * - C6
     - With the code at its latest constrained arrival, 1000 ps after falling clk_div, 18 of 32 edges at ss missed the table by over one LSB.
     - Serious
     - Code settles after rising clk_div; jt_codereg loads it on falling ref_d and at reset release.
     - Row ``code_timing``.

Findings of the review of the device noise, spur and wire load
--------------------------------------------------------------

The device-noise benches, their use in the loop model, the spur bench, the crossings and wire-load tables and the PFD's new reset bias were read again as a design review. The noise formulas were recomputed by hand (edge variance, white and flicker weights of the ISF, the pump's on-window aliasing, the filter resistor's referral and its zero, the closed-loop shaping, the narrow-band FM spur) and found right. The findings below were shown by runs or by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The reset delay's starving device and its diode run near threshold, so the up and dn overlap follows their offset difference. With the spur bench's seeds at 10 mV a device the cp charge deck read 41.0 to 52.4 ps at ss and 23.9 to 38.2 ps at ff, against 30 to 50 ps, and no bench judged the overlap under mismatch.
     - Serious
     - The starving device is split into 13 devices of 2 fins and its diode into 16 of 1 fin, each with its own offset, and the diode runs at twice the current a fin, so the offset difference is about a quarter of one pair's. In lock the spur bench read 39.5 to 43.5 ps at ss (seeds none and 1 to 5) and 33.5 to 37.4 ps at ff (seeds none, 1 and 2), ``signoff sim`` at commit 153b4e5. It stopped at ss seed 6 on the pump's dummy node and at ff seed 3 in the detector's balance probe, and the cp charge deck read those draws by hand at 32.0 to 39.0 ps at ff and 39.7 to 45.8 ps at ss. The mismatch trim span missed by 2.0 ps at ff seed 1, where the new draws put the pump's balance point at -3.54 ps.
     - Project row ``mismatch_overlap``: the spur bench reads the overlap in its lock runs at every seed and corner.
   * - N2
     - The noise steps add about 230 s of CPU to each model bench run, which the DTC fault runs again, and the spur bench about 1,000 s over three corners, on top of a CI that is already over its CPU aim. The oscillator run at N.f 20.0 started from a 6.45 GHz guess and ran twice, 108 s against 57 s.
     - Medium
     - The ISF run starts from the N.f's own frequency. The remaining cost is recorded in the ``ci_cpu`` row of the pending list.
     - The model bench's CPU lines in the clean-clone CI run.
   * - N3
     - The datasheet described a doubled-wire-load run of every bench while ``doc/wire.rst`` held the lf bench at tt alone.
     - Medium
     - ``make wire`` runs every command bench at every corner, and the table takes its normal figures from a signoff run's values table.
     - ``doc/wire.rst`` and its run.
   * - N4
     - ``noise.time_domain`` put the pump's and the filter resistor's white noise on the reference edge, where the detector and the LMS see it, although it enters after the detectors. At ss the kernel got 2.65 ps an edge against 0.71 ps from the edge sources alone, and single words of the fraction sweep moved 1 to 5 dB.
     - Low
     - Those sources enter the kernel as pump charge a cycle through the pump's gain.
     - ``tests/test_noise.py`` (a filter-resistor source lands in the pump charge), and the model bench's frac_spur.
   * - N5
     - The pump's and the resistor's noise were referred to the PFD with the static current (35.1 uA at ss, trim 6), while the loop gain uses the charge slope at the balance point (40.6 uA), which overstated their power by 1.34.
     - Low
     - The model bench refers them through ``pump_gain`` at the chosen trim.
     - The model bench's jitter figures.
   * - N6
     - Sources that a PLL designer would expect were not stated as left out: the oscillator's output buffers and ``jt_outbuf``, the divider's clock buffers, the PFD's core gates, the pump's switching edges and the reference source. The spur bench's detector decision points lie on a 3 ps grid, so its printed trim margin carries 1.5 ps.
     - Low
     - The datasheet states each left-out source with its bound (six inverter stages stay under about 30 fs in the band). The trim-span row counts seeds whose direct probes at the balance point fail to straddle, not the bisected margin.
     - The datasheet's jitter section and the row ``mismatch_trim_span``.
   * - N7
     - With the pump idle the dummy buffer could pull ``dum`` up by only its 2.7 uA load, while the sink tail's excess over the source tail reached 11.5 uA at ff, trim 4 and mismatch seed 1. The only operating point then held ``dum`` near vss, and the pump's first switching cycles put charge on the filter. The spur bench failed at ff with the node 256 mV below ``vctrl``.
     - Serious
     - The buffer's load and second stage have 32 fins (22 uA at tt), above the largest excess of 17 uA (ff, all legs on, seeds 1 to 6).
     - The spur bench's check of the dummy node at every seed, and a run of the pump alone from the supply ramp.
   * - N8
     - The pump's feed to the sink diode, the sink diode and both base legs were single devices, each with its own 10 mV offset, so the spur bench put the pump's balance at -22.2 ps at ff with seed 6, outside the detector's trim (code 0 at -19.5 to -13.5 ps over the seeds). An earlier trim that was recentred had held every seed until the draws moved.
     - Serious
     - N17 and N20 are split into six 1-fin devices and each base leg into five 5-fin devices of the same total fins, so their offsets average and the nominal pump is unchanged. The pump alone gave -20.5 of the -22.2 ps at that seed.
     - Project row ``mismatch_trim_span`` in the spur bench at tt, ss and ff, with the nearest seed 11.7, 15.3 and 9.2 ps inside the trim (``signoff sim`` at commit 7125e21), with the cp and bbpd benches at every corner and the loop bench at tt, whose rows stay met.

Changes for CI's CPU time
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The clean-clone CI run of commit 08a9429 printed 413.1 CPU minutes on an 8-core machine, about 207 minutes of wall time on 2 cores, past the 120-minute limit. The settling run alone took 1,600 to 2,000 CPU s a corner for a fixed 0.6 us, while the loop model on the corner's blocks puts its worst error of the last ten cycles within 5 ps of the 0.6 us value after 300 to 380 ns.
     - Serious
     - Run 1's length is set at each corner from the loop model on the blocks measured there, at most 0.6 us, and its lock figure carries the tail that is left (about 4 ps). The other benches drop repeated runs and restarts, the logic cases write each divider period at once, the detailed router reuses global routing's access points, and no runner has a limit in seconds.
     - The lock, lock_typical, agreement and every other row at every corner in CI, ``tests/test_loop.py`` (the settling length), and the ci_cpu row of ``signoff/pending``.
