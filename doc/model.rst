Loop model
==========

The loop model (``jabtick.model``) runs jabtick edge by edge, one reference cycle at a time, on the figures that the block benches measure at one corner. It is written in Python with numba, and its logic is the RTL's own arithmetic through the Python twins in ``jabtick.logic``.

Each reference cycle goes through these steps:

1. The accumulator twin (``jabtick.logic.accum``) steps on the divider edge, which sets the modulus of the next divider period and registers the rounded DTC target, gain x (1 - acc), from the new accumulator and the gain from before the edge, and steps the dither, so the dithered code follows. The code register ``jt_codereg`` passes it to the DTC on the next falling edge of ``ref_d``, which the model places half a reference period after the last ``ref_d`` edge, so a reference edge that passes before then keeps the old code. The run starts with the code that the register loads at the release of reset, the logic's code of acc = 0 at the reset gain.
2. The LMS twin (``jabtick.logic.lms``) takes the detector's decision on that edge and updates the gain and the detector trim, in the RTL's order.
3. The reference edge is delayed by the DTC's measured 128-code table.
4. The PFD pairs ``ref_d`` and ``div_r`` edges as a tristate detector does, and the pump delivers the measured charge per cycle for the pair's phase offset, at the chosen trim. Past the table the charge runs on at the trim's current.
5. The filter (R, C1 and C2 at the corner's scaling) is solved exactly between charge kicks. The charge goes into C2 and then shares with C1 through R.
6. The oscillator runs on the chosen band's measured tuning curve (a monotonic cubic through the measured points, not one gain). Its phase is integrated over the divider period in closed form, and the divider edge is where it reaches the modulus.
7. The detector compares the divider edge with the nearest ``ref_d`` edge against its decision point at the current trim.

The phase error of a cycle is ``div_r`` minus the nearest ``ref_d`` at the PFD inputs, positive when the divider is late, as in ``jabtick.measure.phase_errors``.

Block figures
-------------

The model takes a ``Blocks`` record of one corner. Every field is checked when the record is made, and a missing, misshapen or non-monotonic figure raises ``BlockError`` with the field's name.

.. list-table::
   :header-rows: 1

   * - Field
     - Unit
     - Meaning
   * - ``r_filter``, ``c1``, ``c2``
     - ohm, F
     - filter elements with the corner's ``rscale`` and ``cscale``
   * - ``dtc_delays``
     - s
     - 128 delays of ``ref_d`` behind the reference, rising with the code; ``nan`` marks a code that was not measured, and a run that reaches such a code fails
   * - ``pump_currents``
     - A
     - mean of up and down current at 0.5 VDD for trims 0 to 7
   * - ``pump_tables``
     - s, C
     - trim to (offsets, charge per cycle), offsets rising, one zero crossing; a trim without a table scales the nearest one by current
   * - ``band_fractions``, ``band_hz``
     - VDD, Hz
     - every band's frequency at a few control levels, including 0.4 and 0.6 VDD
   * - ``curves``
     - VDD, Hz
     - band to its fine tuning curve, falling with the control; a band without one uses its row of ``band_hz``
   * - ``bbpd_offset``, ``bbpd_code``, ``bbpd_step``
     - s, code, s
     - the detector's decision point at one trim code and its move per code

``jabtick.model.synthetic`` makes a ``Blocks`` record from a few typed-in figures (``tests/cases/first_loop.json`` holds those of the first loop, each with its source). The tuning curves there are fitted to the vco bench's window gains and the loop preset's local gain, so they are estimates of the measured curves, not the curves themselves.

Functions
---------

.. list-table::
   :header-rows: 1

   * - Call
     - Result
   * - ``choose(blocks, n_f, k)``
     - ``Choice`` with the band, trim, 256-cycle counts of every band at 0.6 and 0.4 VDD, and the 1024-cycle trim counts, from the sequencer's twin (``jabtick.logic.seq``)
   * - ``linear(blocks, choice, n_f)``
     - unity-gain frequency of the open loop (Hz) and its phase margin (deg) at the lock point
   * - ``modulation(blocks, choice, n_f)``
     - the same two figures measured on the time-domain loop with a 5 ps phase modulation of the reference
   * - ``frac_spur(blocks, n_integer, words, mu_shift=10)``
     - worst line (dBc) over the fraction words, after the LMS has converged from gain 0 at the step mu = 2^-mu_shift (10 is the register's reset value); ``spurs`` gives each word's line, frequency, gain and cycles. With ``settle`` a word in the hold region settles for that many cycles instead of the convergence runs, and ``cycles`` sets the record length
   * - ``integer_step(blocks, start, goal)``
     - gain error against one period at ``goal`` (LSB), worst line (dBc), its frequency and whether the band was kept, after a write of N.f from ``start`` to ``goal`` in lock with the LMS trained at ``start``
   * - ``step(blocks, settings, step_s, cycles, start)``
     - phase error of each reference cycle, the first being ``step_s``, with ``vctrl`` starting at ``start`` x VDD (the lock point when ``None``)
   * - ``Analog(blocks, noise, seed)``
     - the analog side for the logic testbench; ``advance(modulus, code, band, trim, en, force, os)`` runs one divider period and returns ``(ref_d, div_r, bb)``

``n_f`` is N.f as a number, or as ``(n_integer, word)`` with the 16-bit fraction word. ``Settings`` holds N.f, band, trim, gain word, detector trim, ``mu_shift``, and whether the LMS runs.

The linear loop is the sampled loop that the time-domain model runs: one charge kick at each PFD edge, the filter's exact response, and the oscillator's phase integrated to the next edge, with the local tuning slope at the lock point and the pump table's slope over 2 ps around its balance point. It therefore carries the delay of the sampling without an approximation. The modulation run checks it, and agrees within 0.5% in bandwidth and 0.1 degree in margin at tt and N.f = 25.8.

The spur is read from the spectrum of each divider edge against an ideal clock at N.f x 250 MHz. The record is cut into segments of 16384 cycles, each through a flat-top window, so that a line reads within 0.1 dB wherever it falls, and the segment powers are averaged. The LMS converges with noise on, and the record is taken with the noise off, so the spectrum holds the lines. The DTC's own dither remains, and its floor peaks near -52 dBc at tt in a record of 65536 cycles, so a line below that cannot be told from it.

Fractional spur
---------------

After every servo and every new N.f the LMS trains for 2^16 cycles, the first half at 2^-6 and the second at 2^-8, whatever ``mu_shift`` holds. Within 4096 words of an integer (the hold region) it trains at word 4096 (or 61440) and then holds. The table gives the worst line over fraction words 1, 64, 300 and 1024 at N = 20 and 52429, 64511, 64512 and 65535 at N = 25, from gain 0 at the register's reset step (mu = 2^-10), with the noise at the plan's budget values while the LMS converges (``spurs`` on ``tests/cases/first_loop.json``, run on 2026-12-21 on the logic of commit c26c2da, when the hold region still ended 1024 words from an integer; the model bench's sweep of the same words at ss then read -34.5 dBc at word 1024, which widened the hold region to 4096 words).

.. list-table:: spurs on tests/cases/first_loop.json
   :header-rows: 1

   * - Corner
     - One period (LSB)
     - Worst line (dBc)
     - Worst word
     - Cycles to converge
   * - tt
     - 37.6 to 48.9
     - -46.5
     - 300 at N = 20 (1.14 MHz)
     - 102,400 to 331,776
   * - ss
     - 19.4 to 25.3
     - -43.4
     - 300 at N = 20 (1.13 MHz)
     - 102,400 to 167,936
   * - ff
     - 75.8 to 98.5
     - -47.7
     - 300 at N = 20 (1.14 MHz)
     - 135,168 to 200,704

Before the training was changed, 2^16 cycles at 2^-10 moved the gain from zero by at most 32 LSB, against 38 LSB at tt and 79 LSB at ff, and near-integer words read -11 dBc at tt and -4 dBc at ff. Training at 2^-8 alone left the gain 1.5 LSB short at ff and N = 20 (-33.6 dBc at word 300), and a word just outside the hold region (1024 at ff) trained on itself did not settle in a million cycles. The remaining lines of -43 to -62 dBc sit near the floor of the DTC's dither, which rises with the LSB (7.9 ps at ss).

The model bench runs its sweep of 487 words on the blocks that it measures at its corner, in two passes. In the first pass every word runs the servo and the training as above, a word in the hold region then settles for 2048 cycles on its own word, and its line is read from a single segment of 16384 cycles. The words whose line comes within 3 dB of the highest then run again in full, with the convergence runs of 32768 cycles and a record of 65536 cycles, and the row takes the highest of those, so the first pass picks the words and never sets the figure. In the runs of the table below the first pass read the 30 highest words of the full sweep from 2.4 dB below to 2.5 dB above their full reading. The word with the highest full line therefore runs in full unless its first reading and the highest first reading err by more than 3 dB between them, and the row can then read low by no more than that excess.

In a word of the hold region the line is set mostly by the gain that training left, 0.1 LSB rms from word to word at tt, and by where the record falls. Two records of 65536 cycles of one word differ by up to 0.7 dB at tt (word 169) and 1.1 dB at ss (word 65507 at N = 25, whose line at 110 kHz falls just below the 122 kHz that the reading skips). The table compares both passes with the full run of every word, on the blocks that the model bench measured at each corner (runs of 2026-12-21, before the charge curve changed).

.. list-table:: fraction sweep of the model bench, 487 words
   :header-rows: 1

   * - Corner
     - Worst word
     - Full run of every word (dBc)
     - Two passes (dBc)
     - Words run in full
   * - tt
     - 169 at N = 20
     - -42.64
     - -42.64
     - 36
   * - ss
     - 65507 at N = 25
     - -39.33
     - -39.33
     - 15
   * - ff
     - 329 at N = 20
     - -45.24
     - -45.24
     - 68

A write of N.f in lock runs through ``integer_step``. The loop locks at ``start``, and the LMS runs from gain 0 through the servo, the training and 32,768 more cycles. The goal is then written. When its target lies within the chosen band's 256-cycle counts the band is kept and the trim comes from the stored count difference, as in the sequencer. Otherwise the new search is taken as done at once, on the twin's new band and trim, with the LMS started again from idle. After 65,536 + 16,384 cycles a record of 32,768 cycles is taken with the noise off. The model bench writes 21 + 100, 22 + 100 and 25 + 65436 (over 65536), each one integer down, for the project rows retrain_gain_model and retrain_spur_model. On ``tests/cases/repaired_loop.json`` the first write leaves band 9 for a new search at ss, and the band is kept in every other write. On the blocks that the model bench measures, every write keeps its band at tt, ss and ff.

Noise
-----

The integrated jitter is computed in the frequency domain (``jabtick.model.noise``). Each device-noise source is a single-sided spectrum S(f) = white + flicker / f, either as the time error of the edges at the PFD (s^2/Hz) or as the free-running oscillator's phase, S(f) / f^2 (rad^2/Hz). The model's sampled open-loop gain G maps a time error at the PFD to the divider edge, and so to the output, in seconds, so a PFD source reaches the output through G / (1 + G) and the oscillator's phase through 1 / (1 + G), turned into time at the output frequency. The filter resistor's source carries the R-C1 zero, below which its noise falls as f^2. ``jitter(blocks, choice, n_f, sources)`` integrates the sum from 10 kHz to 125 MHz and returns each source's share. The sources come from the model bench's own device-noise benches at its corner (see the datasheet), so they are estimates from simulated sensitivities and ``.noise``, not a periodic noise analysis.

The time-domain kernel takes its noise as parameters (``Noise``): white jitter of the reference and DTC edges, white pump charge per cycle, and the oscillator's white and flicker frequency noise. ``noise.time_domain`` turns the device sources into these: the white part of every edge source becomes one jitter on each reference edge, where the detectors see it, the pump's and the filter resistor's white parts become pump charge a cycle through the pump's gain at its balance point, because they enter after the detectors, and the oscillator's white and flicker FM become its level at 1 MHz and its flicker corner. The kernel has no flicker at the PFD, so that part stays out of the time-domain runs, and the filter resistor's white part enters without its zero, which overstates its low-frequency part. The detector's own input-referred noise is not in the kernel. The fraction sweep trains the LMS on these sources. ``budget(blocks, choice, n_f)`` still sets the plan's budget values (the reference and DTC line of 0.8 ps and the pump line of 1.2 ps as white sources at the PFD, and -88 dBc/Hz at 1 MHz from 6.5 GHz as white FM) for the tests and hand runs that use it, and every figure made with them says so.

Loop design
-----------

``make loop-design`` computes the bandwidth and margin at every corner for N.f = 20.0, 25.8 and 26.0, and the trim constant K of the sequencer that keeps each chosen trim within 1 to 6 and the bandwidths nearest 4.9 MHz. The table below is its run on the first loop's figures, with the pump's trim-0 current set so that Icp x R is 82 mV (scaled at ss and ff by the first loop's Icp x R against tt), at K = 822.

.. list-table:: make loop-design on tests/cases/first_loop.json
   :header-rows: 1

   * - Corner
     - N.f
     - Band
     - Control (VDD)
     - Kvco (GHz/V)
     - Trim
     - Bandwidth (MHz)
     - Margin (deg)
     - Trim - 1 / + 1 (MHz)
   * - tt
     - 20.0
     - 29
     - 0.400
     - -2.95
     - 5
     - 3.93
     - 67.2
     - 3.43 / 4.51
   * - tt
     - 25.8
     - 19
     - 0.396
     - -3.71
     - 5
     - 3.85
     - 67.1
     - 3.35 / 4.42
   * - tt
     - 26.0
     - 18
     - 0.442
     - -4.81
     - 4
     - 4.23
     - 67.3
     - 3.69 / 4.86
   * - ss
     - 20.0
     - 11
     - 0.401
     - -2.28
     - 6
     - 3.62
     - 67.3
     - 3.15 / 4.15
   * - ss
     - 25.8
     - 5
     - 0.420
     - -3.17
     - 6
     - 3.88
     - 67.1
     - 3.38 / 4.45
   * - ss
     - 26.0
     - 4
     - 0.529
     - -4.32
     - 6
     - 5.11
     - 65.1
     - 4.47 / 5.84
   * - ff
     - 20.0
     - 63
     - 0.480
     - -4.82
     - 4
     - 5.70
     - 66.6
     - 4.97 / 6.55
   * - ff
     - 25.8
     - 48
     - 0.400
     - -4.28
     - 4
     - 4.05
     - 64.1
     - 3.55 / 4.63
   * - ff
     - 26.0
     - 47
     - 0.414
     - -4.88
     - 4
     - 4.53
     - 65.2
     - 3.96 / 5.19

The filter (R = 4.8 kohm, C1 = 37 pF, C2 = 1.5 pF) holds 3.6 to 5.7 MHz and at least 64 degrees everywhere, so it needs no change. K from 818 to 825 chooses the same trims. With count errors of 2 in D the bandwidth stays within 3.35 to 5.70 MHz.

Note that the band search takes the first band from code 63 whose counts bracket the target, so the loop locks near the fast end of a band, about 0.40 VDD, where the measured gain is 30% below its peak near 0.5 VDD. The trim counts over 0.4 to 0.6 VDD do not see this, and the bandwidth therefore moves with where the target falls within the band (3.85 MHz at tt and N.f = 25.8 at 0.396 VDD, 4.23 MHz at 26.0 at 0.442 VDD). The chosen trims sit at 4 to 6 of 0 to 7 with an Icp x R of 82 mV, so a trim-0 current about 20% higher would centre them.

Speed
-----

``make bench-model`` runs the closed loop at tt and N.f = 25.8 in numba and then the same functions with ``NUMBA_DISABLE_JIT=1`` in a child process, checks that both give the same edges, and prints the cycles per CPU second of each and their ratio.

Every step of the kernel is compiled without reference counting, because none allocates, and the counting on the array arguments had taken more than half of the loop's time. The pump table and the tuning curve are read without array slices, and a noise source of zero draws no random number. Only the three smallest steps are inlined: inlining every step ran about 25% faster, but took 42 s to compile instead of about 9 s, which a clean checkout pays in each bench run. The edges are the same to the last bit as before these changes.

.. list-table:: speed bench at tt, N.f = 25.8, run on 2026-12-21 beside other runs (load average near 19)
   :header-rows: 1

   * - Loop
     - Reference cycles a CPU second
   * - numba
     - 1,453,415
   * - plain Python
     - 5,089
   * - Ratio
     - 286
