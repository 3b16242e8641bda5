# Loop logic

The logic of the PLL sits under one top, `jt_logic`, in synthesisable SystemVerilog with one module a file. It holds the first-order accumulator (`jt_accum`), the DTC gain LMS with the detector offset servo (`jt_lms`), the lock detector (`jt_lockdet`), the start-up sequencer (`jt_seq`) and the register block (`jt_regs`). The accumulator and the LMS run on `clk_div`, the rest on `clk_ref`.

## jt_accum

On each rising edge of `clk_div` (the retimed divider output `div_r`) the 16-bit fraction is added to the accumulator. The carry selects the modulus of the divider period that ends on the next divider edge, `p = N + carry - 16`. The DTC code of the same step is gain x (1 - acc), rounded to 4 fractional bits, plus a uniform 4-bit dither, truncated and clipped to 0..127. The rounded product is registered on the rising edge of `clk_div`, from the accumulator's new value and the gain as it stands before the edge, so the multiply has a whole divider period. The dither register steps on the same edge, and the code is their sum, truncated and clipped after the registers, so it settles after each rising edge and must reach the pins within 1000 ps of it. The analog register `jt_codereg` passes the code to the DTC on the falling edge of `ref_d`, while the reference is low inside the DTC. At ss in the code_timing bench that edge comes about 1.6 ns after the divider edge, and the DTC holds its new code about 0.9 ns before the reference edge that meets the next divider edge enters it. Because `jt_lms` updates the gain on the same rising edge, a code uses the gain of one divider cycle before. The modulus and the code of one step therefore act on the same divider edge. Divider edge k is early by acc(k) oscillator periods, so the reference is delayed by (1 - acc(k)) periods plus a constant.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_div | in | 1 | retimed divider output |
| rst_n | in | 1 | asynchronous reset, active low |
| n_integer | in | 5 | N, 20 to 26 |
| n_fraction | in | 16 | fraction word of N.f |
| gain | in | 17 | DTC gain in LSB per oscillator period, 7 integer and 10 fractional bits |
| hold | in | 1 | holds the accumulator, with no carry |
| count_mode | in | 1 | forces p to 0 (modulus 16) for the band search |
| p | out | 4 | modulus less 16, changes on the rising edge |
| code | out | 7 | DTC code of the next divider edge, settles after the rising edge |
| acc | out | 16 | accumulator after the last rising edge |
| carry | out | 1 | carry of the last step |
| step | out | 1 | high when the last rising edge advanced the accumulator |

The parameters `RESET_P` and `RESET_GAIN` set the reset values of p and the rounded product (that of acc = 0 at `RESET_GAIN`), because a reset value must be a constant. Give them N - 16 and the reset gain of `jt_lms`, so that the code until the first rising edge is that of acc = 0 and the first reference edge is delayed like every later one. `jt_codereg` holds its masters open on that code while `rst_n` is low and loads it at the release, so connect the same `rst_n` to both.

## Co-simulation

`bench/cosim/jt_loop_cosim.v` wraps `jt_logic` in preset mode, with the bus idle and the monitor's inputs held low, in one input vector and one output vector, because vlnggen orders the ports of the top by itself. d_cosim maps the first net of a bracket list to the most significant bit, so the instance is written in this order:

| Vector | Nets, first to last |
|---|---|
| inputs[3:0] | clk_ref clk_div bb rst_n |
| outputs[30:0] | p3 p2 p1 p0 c6 .. c0 band5 .. band0 t7 .. t1 en force1 force0 os3 .. os0 |

You build the library with `jabtick.cosim.build(folder, band=..., trim=..., gain=..., os=..., n=..., fraction=...)`, which runs

```
ngspice -b /usr/local/share/ngspice/scripts/vlnggen -- --top-module jt_loop_cosim -Wno-fatal -GGAIN=52920 ... \
    rtl/jt_accum.sv rtl/jt_lms.sv rtl/jt_lockdet.sv rtl/jt_seq.sv rtl/jt_regs.sv rtl/jt_handshake.sv \
    rtl/jt_count.sv rtl/jt_logic.sv bench/cosim/jt_loop_cosim.v
```

in the folder and returns `jt_loop_cosim.so`. The keywords set the reset values of the registers (see `jt_logic` below). The command `python -m jabtick.cosim FOLDER` does the same with the defaults. Join the library with bridges of 10 ps delay and edges, with `out_low` 0 and `out_high` at VDD, and give d_cosim `delay=10p`.

Note these hazards when you write a deck around it:

- Verilator starts every input at 0, so a reset that is low from time zero is never seen. Pulse `rst_n` low after time zero.
- Two d_cosim instances in one run must have different `irreversible` values, or ngspice crashes at the first step.
- Two Verilator libraries in one run share their class names, so a second co-simulated model (the divider stand-in) runs on Icarus instead.
- adc_bridge reports an edge at the first time point past its threshold, which adds up to one time step of jitter. The logic only sets p and the code from `clk_div`, well before either is used, so that jitter does not reach the loop.
- `clk_smp`, `sample_x` and `sample_y` are tied low and `swap` is left open, so the monitor's counters never run in the loop bench and the two vectors keep the widths above.

## Tests

`pytest tests/logic` runs the cocotb cases on Icarus: every output of `jt_logic` known after reset in both modes, the presets after the first `clk_div` edge, the mean modulus and the mean code error at each accumulator phase at N.f = 25.8 and 20.25 (under 1/16 LSB), the clips at 0 and 127, hold and count mode, and the edge on which p and the code change. `pytest tests/test_cosim.py` builds the library and checks p and the code bits through the bridges at known times in ngspice.

## jt_lms

`jt_lms` trains the DTC gain that `jt_accum` multiplies by (1 - acc), and before that it nulls the offset of the bang-bang detector against the loop's lock point. It runs on `clk_div`. On each falling edge it registers `bb` and `acc[15]`, and it delays the sign by one more falling edge, so the decision on divider edge k+1 is paired with the sign of the step whose code delayed reference edge k+1. Every register of the state updates on the rising edge.

The gain is kept in a 29-bit accumulator with 7 integer and 22 fractional bits, of which the top 17 are the `gain` output. With s = +1 when the judged acc[15] is high and -1 otherwise, each rising edge adds

    s x (1024 x bb - mean) x 2^(12 - mu_shift)

to the accumulator, clipped to 0 and 2^29 - 1. The mean is the top 11 bits of a 21-bit register that moves by (1024 x bb - mean) each cycle, a running mean over about 1024 cycles that reads 1024 for a `bb` that is always high. The register starts at half scale. A step at mu_shift = 12 is 2^-13 of the gain, below the LSB of `gain`, and it still accumulates. Values of `mu_shift` below 8 act as 8 and values above 12 act as 12.

The phases are listed below. Each rising edge with `run` low returns the block to idle, and a rising edge with `restart` or `load` high (and `run` high) starts the servo again.

| Phase | Code | What happens |
|---|---|---|
| idle | 0 | nothing moves, left on the first rising edge with `run` high |
| servo | 1 | the offset accumulator (4 integer and 8 fractional bits) steps by -1 when `bb` is high and +1 when low, saturating, for 4096 cycles, and `os` is its integer part |
| train | 2 | the LMS runs for 65536 cycles, the first half at mu = 2^-6 and the second at 2^-8 whatever `mu_shift` holds, on the training word when the requested word lies within 4096 words of an integer, then the block moves to run; a new N.f starts the 65536 cycles again |
| run | 3 | the LMS runs on the requested word, or holds while that word is in the hold region; a new N.f returns the block to train |

The hold region is a fraction word below 4096 or above 61440, within 4096 words of an integer. The block trains at the end of the servo and again whenever a new N.f arrives, because from an untrained gain the run step 2^-10 needs over a million cycles near the edges of the hold region. It compares the whole of N.f with the value it saw last, because a new integer alone moves one oscillator period by about 5% in LSB, and in the hold region the run phase would keep the old gain. When the requested word lies in the hold region, the training runs on the training word, 4096 for a requested word below 32768 and 61440 otherwise, which `fraction_used` carries to `jt_accum`, because near an integer the detector sees the gain error only around each wrap. In the hold region the run phase then holds the gain. The training starts at 2^-6 because one oscillator period is up to 99 LSB at the fast corner. The servo keeps running through train and run, because a servo that stops before the gain is trained is left off by the wide residual of an untrained gain.

`cal_fail` is raised on the 65536th consecutive rising edge at which gain[16:10] reads 127, which means that the DTC range is shorter than one oscillator period. It is cleared only by `restart`, `load` or reset.

A load copies `preset_gain` to the gain and `preset_os` to the offset (with its fractional part at one half). Connect `fraction_used`, not the requested word, to the `n_fraction` input of `jt_accum`.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_div | in | 1 | retimed divider output |
| rst_n | in | 1 | asynchronous reset, active low |
| bb | in | 1 | detector output, high when the divider edge came first, settled before the falling edge |
| acc | in | 16 | `jt_accum`'s accumulator (only acc[15] is used) |
| n_integer | in | 5 | requested integer part of N.f, in the `clk_div` domain |
| n_fraction | in | 16 | requested fraction word, in the `clk_div` domain |
| mu_shift | in | 4 | mu = 2^-mu_shift, 8 to 12 |
| preset_gain | in | 17 | gain taken on `load`, 7 integer and 10 fractional bits |
| preset_os | in | 4 | offset trim taken on `load` |
| load | in | 1 | takes the presets on the rising edge, and restarts the servo when `run` is high |
| run | in | 1 | high to run the servo and the LMS, low to hold everything in idle |
| restart | in | 1 | restarts the servo and clears `cal_fail` |
| gain | out | 17 | DTC gain for `jt_accum` |
| os | out | 4 | detector offset trim |
| cal_fail | out | 1 | the gain has sat at 127 for 65536 cycles |
| fraction_used | out | 16 | word that `jt_accum` must add, combinational from the phase and `n_fraction` |
| phase | out | 2 | idle 0, servo 1, train 2, run 3 |

| Parameter | Default | Meaning |
|---|---|---|
| RESET_GAIN | 0 | gain held in reset |
| RESET_OS | 8 | offset trim held in reset |

The Python twin `jabtick.logic.lms` computes the same integers. Its `step` is one `clk_div` period (the rising edge with the control inputs, then the falling edge that registers `bb` and `acc`), and its docstring gives the order in which a loop model calls it.

## jt_lockdet

`jt_lockdet` judges lock on edge counts alone, so the detector's sign plays no part. A binary counter of divider edges in the `clk_div` domain is registered in gray code and crosses into `clk_ref` through two flops, where it is converted back to binary (`div_count`). The crossing holds for a divider faster than the reference, up to the 7.3 GHz / 16 of the band search, because consecutive divider edges are far apart compared with a flop's sampling window.

Every 256 reference cycles the detector closes a window and stores its divider count in `window_count`. It declares lock at the end of the second consecutive window that counts 255 to 257, and takes the difference of reference and divider counts at that moment. That difference is never cleared. When it moves by 2 or more from its value at lock, `loss` is raised and `lock` falls, so a divider that slips one edge every 325 reference cycles, which counts 255 or 256 in every window, is still caught. Lock is not declared again until `clear` is pulsed. A pulse on `clear` drops `lock` and `loss` and starts a new window. The synchronizer moves the difference by at most one, so a divider edge near a reference edge never raises `loss` alone.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference |
| clk_div | in | 1 | retimed divider output |
| rst_n | in | 1 | asynchronous reset, active low |
| clear | in | 1 | drops lock and loss and starts a new window, on `clk_ref` |
| lock | out | 1 | two good windows and no slip since |
| loss | out | 1 | sticky, the running difference moved by 2 or more after lock |
| div_count | out | 10 | divider edge count in the `clk_ref` domain, modulo 1024 |
| window_count | out | 10 | divider count of the last 256-cycle window |

The `jt_lms` and `jt_lockdet` cases in `tests/logic` check the RTL against the twin over 13,000 cycles of random `bb` and acc with every control toggled, the servo, training again on a new integer alone, both ends of mu, the hold region and its edges, training, `cal_fail` at exactly 65536 cycles, lock at steady counts with the divider 4 ps early or late, the 0.3% slip, a 1% error that never locks and the count of a fast divider.

## jt_logic

`jt_logic` joins the blocks above. The register block feeds N.f and the presets to the sequencer, and through a request and acknowledge handshake (`jt_handshake`) to the accumulator and the LMS in the `clk_div` domain. The sequencer's count mode and LMS run bit cross into `clk_div` through two flops each. The gain and `cal_fail` cross back to the status registers through a second handshake. The accumulator adds the LMS's `fraction_used`, and its gain is the LMS output. In count mode the accumulator holds and the divider runs at modulus 16. The monitor's counters (`jt_count`) take their start and total from the register block and return done and the counts to it.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference, 250 MHz |
| clk_div | in | 1 | retimed divider output |
| clk_smp | in | 1 | sample clock from `jt_tspc8`, 625 to 812.5 MHz |
| bb | in | 1 | bang-bang detector output |
| sample_x, sample_y | in | 1 each | q outputs of the two `jt_sampler` flops, on the crossbar's outputs x and y |
| rst_n | in | 1 | asynchronous reset, active low |
| addr | in | 4 | register address |
| wdata | in | 32 | write data |
| we | in | 1 | write enable, taken on the rising edge of `clk_ref` |
| rdata | out | 32 | read data, one cycle after the address |
| p | out | 4 | divider modulus less 16 |
| code | out | 7 | DTC code |
| band | out | 6 | oscillator band, 63 slowest |
| t | out | 7 (t[7:1]) | pump legs, thermometer code of the 3-bit trim |
| en | out | 1 | pump enable |
| force_level | out | 2 | filter force (`force1 force0`): 01 is 0.4, 10 is 0.5, 11 is 0.6 VDD, 00 released |
| os | out | 4 | detector offset trim |
| lock | out | 1 | lock from `jt_lockdet` |
| cal_fail | out | 1 | the DTC gain sat at its top |
| search_fail | out | 1 | the band search found no band |
| swap | out | 1 | `sel` of `jt_swap`, 0 for x = a (input of the delay under test) and y = b (its output), 1 for x = b and y = a |

The parameters set the reset values of the registers and of the blocks that hold presets. In the loop bench the reference has no edge before the loop starts, so no register can be written in time, and the presets act as straps: `PRESET = 1` starts the logic in preset mode with the pump on, the filter released, band, trim and offset trim at the parameters, p at N - 16 and the DTC code at the rounded gain. `jt_loop_cosim` sets `PRESET` to 1.

| Parameter | Default | Meaning |
|---|---|---|
| K | 823 | scale of the trim rule (see `jt_seq`) |
| PRESET | 0 | preset mode after reset |
| BAND | 32 | preset band |
| TRIM | 3 | preset pump trim, Icp = Icp0 x 1.16^TRIM |
| GAIN | 53248 | preset DTC gain, 17 bits |
| OS | 8 | preset detector offset trim |
| N | 25 | integer part of N.f |
| FRACTION | 52429 | fraction word of N.f (0.8) |
| MU_SHIFT | 10 | LMS step, mu = 2^-MU_SHIFT |

## jt_seq

After reset in search mode the sequencer sets band 63, forces `vctrl` to 0.6 VDD and keeps the pump off. The divider runs at modulus 16 and the accumulator holds. For each band from 63 down it waits 250 reference cycles (1 us) after the force change, counts divider edges over 256 reference cycles at 0.6 VDD, forces 0.4 VDD, waits again and counts at 0.4 VDD. A count at modulus 16 over 256 reference cycles is the oscillator frequency times 64 ns, so the target is N.f x 16, taken as `{n_integer, n_fraction[15:12]}` (412 at N.f = 25.8).

The search stops at the first band whose counts bracket the target (count at 0.6 VDD <= target <= count at 0.4 VDD). When the target lies below a band's range and above the range of the band before it, the sequencer takes whichever band's nearer count is closer to the target, the slower band on a tie. A target below band 63 takes band 63. The search ends with `search_fail` when either count of a band exceeds 467 (7.3 GHz), or when band 0 still counts below the target. On a failure the pump stays off, the force holds 0.5 VDD and the band stays at the last one counted.

Next the chosen band is counted over 1024 cycles at 0.6 and 0.4 VDD, each after its 1 us wait. With D the count at 0.4 VDD less the count at 0.6 VDD (0 if negative), the trim is the number of steps t in 0 to 6 for which

    D x R_t < target x K,    R_t = round(1024 x 1.16^(t + 0.5)) = 1103, 1279, 1484, 1721, 1997, 2316, 2687,

which keeps Icp x Kvco / N near its design value. K follows from the loop design as K = 1024 x 2 pi x bandwidth x 0.2 VDD / (R x Icp0 x 62.5 MHz), where Icp0 is the trim-0 pump current and 62.5 MHz is 16 counts of 3.9 MHz over 1024 cycles. The default of 823 puts the first loop's D of 197 at tt between trims 3 and 4 at N.f = 25.8. The trim is recomputed from the stored D whenever N.f changes.

The sequencer then forces 0.5 VDD for 1 us with the divider back on N.f, turns the pump on and releases the filter in one cycle, clears the lock detector and waits for lock. On lock it starts the LMS. It searches again from band 63, with the LMS held, on loss of lock or on a write of N.f whose target lies outside the chosen band's two 256-cycle counts. A write of N.f during a search or after a failure also starts a new search.

In preset mode band and trim come straight from the registers, the pump is on, the filter is released and the divider runs on N.f. The sequencer waits for lock and then starts the LMS. Entering preset mode and every write of the preset or gain register loads the presets into the LMS and waits for lock again. Loss of lock in preset mode holds the LMS and waits for lock without a search. Leaving preset mode starts a search.

The divider count crosses from `clk_div` as a 12-bit gray code through two flops, like the lock detector's. The gray bus must be routed with less skew than one divider period.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref, clk_div, rst_n | in | 1 each | reference, divider output, asynchronous reset |
| goal | in | 9 | target, `{n_integer, n_fraction[15:12]}` |
| goal_write | in | 1 | pulse after a write of N.f |
| preset | in | 1 | preset mode |
| preset_write | in | 1 | pulse after a write of the preset or gain register |
| preset_band, preset_trim | in | 6, 3 | presets |
| lock, loss | in | 1 each | from `jt_lockdet` |
| band, trim | out | 6, 3 | band and pump trim in use |
| en, force_level | out | 1, 2 | pump enable and filter force |
| count_mode | out | 1 | divider at modulus 16 and accumulator held |
| lock_enable | out | 1 | low to clear the lock detector |
| lms_run | out | 1 | runs `jt_lms` |
| search_done, search_fail | out | 1 each | status |

The parameters are `K` and `PRESET`, the mode after reset.

The Python twin `jabtick.logic.seq` gives the same choices: `choose_band(count06, count04, target)` returns the band and `search_fail` from counts indexed by band code, `choose_trim(D, target, k)` the trim, `target(n_integer, n_fraction)` the target and `count(frequency, window)` the count that the sequencer takes of an oscillator frequency, truncated as when a divider edge meets the window's first sample. The functions are compiled with numba and can be called from numba code.

## jt_regs

The register block holds N.f, the mode and the presets, and reads back the status. A write takes effect on the rising edge of `clk_ref` with `we` high. `rdata` shows the register at `addr` one cycle later. A write of N.f is atomic, because integer and fraction share one register.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | NF | 20:16 | RW | N | integer part of N.f, 20 to 26 |
| 0 | NF | 15:0 | RW | FRACTION | fraction word of N.f |
| 1 | CONTROL | 0 | RW | PRESET | preset mode |
| 1 | CONTROL | 7:4 | RW | MU_SHIFT | LMS step 2^-mu_shift, written values held within 8 to 12 |
| 2 | PRESETS | 5:0 | RW | BAND | preset band |
| 2 | PRESETS | 10:8 | RW | TRIM | preset pump trim |
| 2 | PRESETS | 19:16 | RW | OS | preset detector offset trim |
| 3 | GAIN | 16:0 | RW | GAIN | preset DTC gain, 7 integer and 10 fractional bits |
| 4 | STATUS | 0 | RO | 0 | lock |
| 4 | STATUS | 1 | RW1C | 0 | loss of lock, kept until a 1 is written here |
| 4 | STATUS | 2 | RO | 0 | cal_fail |
| 4 | STATUS | 3 | RO | 0 | search_fail |
| 4 | STATUS | 4 | RO | 0 | search done (band and trim chosen) |
| 5 | CHOSEN | 5:0 | RO | | band in use |
| 5 | CHOSEN | 10:8 | RO | | pump trim in use |
| 6 | GAIN_USED | 16:0 | RO | GAIN | DTC gain in use, from the LMS |
| 7 | MONITOR | 0 | WO | 0 | start, a 1 clears the counters and starts a run, reads 0 |
| 7 | MONITOR | 1 | RW | 0 | swap |
| 7 | MONITOR | 8 | RO | 0 | done, the last run has reached its total |
| 8 | TOTAL | 23:0 | RW | 0 | sample total at which counting stops |
| 9 | COUNT00 | 23:0 | RO | 0 | samples with (x, y) = (0, 0), 0 until done |
| 10 | COUNT01 | 23:0 | RO | 0 | samples with (x, y) = (0, 1), 0 until done |
| 11 | COUNT10 | 23:0 | RO | 0 | samples with (x, y) = (1, 0), 0 until done |
| 12 | COUNT11 | 23:0 | RO | 0 | samples with (x, y) = (1, 1), 0 until done |

Other addresses and bits read 0. The block's other ports carry the fields above to the sequencer and, through the top's handshake, to the accumulator and the LMS. `goal_write` and `preset_write` pulse for one cycle after a write of N.f and of the preset or gain register, and `monitor_start` after a write of MONITOR with bit 0 set. A write of MONITOR always sets swap from bit 1, so give bit 1 with every start.

## jt_count

`jt_count` holds the delay monitor's four 24-bit event counters, one for each pair (sample_x, sample_y) of 00, 01, 10 and 11. On each rising edge of `clk_smp` during a run it registers the pair from the two samplers and adds one to the counter of the pair it registered on the edge before, so the first pair counted is the one sampled on the edge that takes the start. Counting stops when the four counts sum to the total. The counters never wrap, because no count can exceed a total of 24 bits.

To take a count, you write the total to TOTAL, then write MONITOR with bit 0 set and bit 1 at the swap you want, and poll MONITOR until bit 8 (done) is set. Then read COUNT00 to COUNT11, which sum to the total. A start during a run clears the counters and starts again, and a run keeps the total it started with, so write TOTAL before the start. A total of 0 ends the run at once with every count 0. The largest total, 2^24 - 1, takes 20.6 ms at 812.5 MHz and 26.8 ms at 625 MHz. Swap changes as soon as MONITOR is written, several sample clock cycles before the start reaches the counters, so one write can set swap and start.

Start and total cross from `clk_ref` into `clk_smp` through a `jt_handshake`, together with a 3-bit run number that counts the starts. The counters start a run when the run number that arrives differs from the last one taken, so a run always starts with its own total. The run number and the end of the run cross back through a second handshake. `done` is high only when the run that ended is the last one started, so it falls on the reference edge that takes a start.

The counts have no synchronizer of their own. They pass to the outputs only while `done` holds, and they are static then, because the run has ended and a new start drops `done` before it can reach the counters. Give the timing flow a false path from the counter flops (`counts`, on `clk_smp`) to `rdata` (on `clk_ref`) for that reason. The sampler outputs are flops on `clk_smp`, so they need no synchronizer either. They are registered once before the pair is decoded, because a sampler that resolves late would otherwise enable two counters or none, and the sum would no longer match the total.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference |
| clk_smp | in | 1 | sample clock |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | one-cycle pulse on `clk_ref` that clears the counters and starts a run |
| total | in | 24 | sample total, on `clk_ref` |
| sample_x, sample_y | in | 1 each | sampler outputs, timed by `clk_smp` |
| done | out | 1 | on `clk_ref`, the last run started has reached its total |
| count00, count01, count10, count11 | out | 24 each | counts by (x, y), 0 while `done` is low |

### Counter dump

The estimator reads the counts of several runs from a text file, the counter dump. A `#` starts a comment and blank lines are ignored. Every other line holds one key and its fields, separated by spaces.

| Key | Fields | Meaning |
|---|---|---|
| n_f | N, fraction word | N.f of the runs, as read from NF |
| stimulus_ns | period | stimulus period in ns, 4 for the reference |
| record | net, swap, total, COUNT00, COUNT01, COUNT10, COUNT11 | one run, with net `dut` for the samplers on the input and output of the delay under test and `same` for both samplers on one net |

A dump holds one n_f line, one stimulus_ns line, and `dut` records with swap 0 and swap 1. Skew correction needs a `same` record as well. The counts of a record must sum to its total. For example:

```
n_f 25 52429
stimulus_ns 4
record dut 0 1000000 474910 25012 25078 475000
record dut 1 1000000 474890 25030 25060 475020
record same 0 1000000 499250 750 750 499250
```

## jt_handshake

`jt_handshake` carries a word from one clock to another. When the source word differs from the last one sent and no transfer is open, the source copies it to a shadow register and flips a request bit. The destination takes the shadow two flops after the request, pulses `received` and returns the request as the acknowledge, which reaches the source two flops later. A word that changes during a transfer is sent when the transfer closes, so the last word always arrives. `RESET` is the value of both ends in reset.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_source, clk_destination, rst_n | in | 1 each | the two clocks and the asynchronous reset |
| data | in | WIDTH | word in the source domain |
| held | out | WIDTH | word in the destination domain |
| received | out | 1 | pulse in the destination domain when `held` is loaded |

## Logic bench

The logic bench (`signoff sim signoff/jabtick.toml logic`) runs without corners, because RTL simulation has none. It builds `jt_logic` with Icarus in preset mode and in search mode, samples every output in reset, just after reset and after 300 reference cycles, and then reads every register from 0 to 12. On the way it writes TOTAL and MONITOR to count 100 samples of the reference and its copy 100 ps later, so that the counts are read after done. It prints `unknown_outputs`, the number of outputs and register reads with an x or z bit, summed over both modes. It fails when Icarus cannot build or run the testbench.

The sequencer and register cases in `tests/logic` run `jt_seq` against a behavioural divider clock set from a count table for each band and force level: the force timing, a target bracketed by one band, a target in a 3% overlap, targets between two bands nearer to either, a target below band 63, `search_fail` above 7.3 GHz and past code 0, four trims, the new search on loss of lock and on an N.f outside the band, and preset mode from reset and on entry. Every search is compared with `choose_band` and `choose_trim` on the counts that the sequencer took, including four random tables. The register cases check reset values, read-back, the mu_shift limits, the write pulses and the sticky loss bit, and the monitor registers with the start pulse.

The `jt_count` cases drive the samplers with seeded random streams of known counts from the edge on which the counters take the start. They check that the counts sum to the total and stay there for 500 more cycles, that each pair is counted exactly, that a start clears a run in progress and a finished one, a total of 0, the total 2^24 - 1 on one counter, and that the counts read 0 until done while the counters move. The `jt_logic` monitor cases check that swap reaches its output, read the counts over the bus after done, and write a counter dump of three runs into the test's folder, whose fields they check against the counts of the streams. A `jt_logic` case with a behavioural oscillator and divider runs from reset in search mode to lock, checks that the LMS starts, writes N.f = 20.5 and locks again on the twin's band.
