# jabtick

jabtick is a fractional-N clock PLL with DTC cancellation on the ASAP7 predictive FinFET models. It multiplies a 250 MHz reference to 5.0 to 6.5 GHz and clocks the random-sampling delay-monitor array of a process-development test chip. A first-order accumulator toggles the divider between N and N+1 (N.f from 20.0 to 26.0), and a digital-to-time converter (DTC) on the reference path delays each reference edge by the divider's known quantization error, so the phase detector sees almost no fractional error. The blocks are hand-written ngspice subcircuits, the logic is synthesisable SystemVerilog, and the loop closes in ngspice with the logic co-simulated through d_cosim and Verilator. It is a pre-layout design: nothing is drawn.

## Block diagram

```
 ref 250 MHz ──► jt_dtc ──ref_d──┬──► jt_pfd ──up/dn──► jt_cp ──► jt_lf ──vctrl──► jt_vco ──ck──┬──► jt_outbuf ──► clk_out
                  ▲ code[6:0]    └──► jt_bbpd ──bb──┐      ▲ legs, en         ▲ force[1:0]    ▲ band[5:0]   │
                  │                 ▲ os[3:0]       │      │                  │               │             ▼
                  │           div_r │               ▼      │                  │               │   jt_mmd (16..31) ──div──► jt_retime (ck) ──► div_r
              ┌───┴──────────────────────────────────────────────────────────────────────────┐
              │ logic (rtl/, jt_logic): accumulator, DTC gain LMS and offset servo, sequencer, │
              │ lock detector, register block, monitor counters (jt_count)                    │
              └───┬───────────────────────────────────────────────────────────────────────────┘
                  └─► p[3:0] to jt_mmd
```

The delay monitor takes its sample clock from the PLL output and its stimulus from the reference:

```
 clk_out ──► jt_tspc8 (÷8) ──► clk_smp, the clock of both samplers and of jt_count

 ref ──► delay under test ──in──► a    jt_swap    x ──► jt_sampler ──► sample_x ──► jt_count (in jt_logic)
                          ──out─► b   sel = swap  y ──► jt_sampler ──► sample_y ──►
```

## Results

Each figure names its row of the specification, its corner, the run that made it and its source. The full tables are in `doc/datasheet.rst`.

Every figure whose source names no other run comes from `signoff run signoff/jabtick.toml --release` on a clean clone of commit 5daa3d4 (the release run, recorded in `doc/release.rst`), at the three corners of the locked limits, from transistor netlists with no layout. "Two-run form" is the loop bench: run 1 settles from the 200 ps step with the oscillator, divider and retime flop joined into one behavioural block fitted at that corner and every other block on transistors, and run 2, beside it, is ten cycles on transistors alone from 10 ps late of the pump's balance point at the preset trim, with the reference moved 20 ps later halfway. "Model" rows run the edge-by-edge loop model on the blocks that the model bench measures at that corner, with noise from the model bench's own device-noise estimates (sensitivities from charge kicks and `.noise` at the bias points, since ngspice has no periodic noise analysis). The spur bench puts a 10 mV threshold offset on every device of the detector, pump and bang-bang detector over fixed seeds. Rows with no corner are judged once, at tt in the table.

| Row | Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|---|
| vco_low | lowest band frequency (GHz) | 2.43 | 1.38 | 4.56 | at most 5.0 | vco bench, transistors |
| vco_high | highest band frequency (GHz) | 14.1 | 8.84 | 22.2 | at least 6.5 | vco bench, transistors |
| band_overlap | least adjacent overlap (%) | 13.5 | 8.9 | 15.2 | at least 3 | vco bench, transistors |
| dtc_range | DTC range (ps) | 518.9 | 1005.6 | 257.2 | at least 220 | dtc bench, transistors |
| divider | wrong divider periods | 0 | 0 | 0 | 0 | mmd bench, transistors |
| sample_clock | wrong sample clock periods and sampled levels | 0 | 0 | 0 | 0 | monitor bench, transistors (make crossings at commit b39a225) |
| sample_clock_extremes (project) | the same at the other temperature end of each corner, 5.0 to 7.3 GHz | 0 | 0 | 0 | 0 | monitor bench, transistors (make crossings at commit b39a225) |
| lock_typical, lock | phase error, worst of the last 10 cycles of run 1 (ps) | 4.11 | 10.97 | 3.90 | at most 20 | loop bench run 1, joined stand-in oscillator and divider |
| lock_count | wrong divider periods in run 2 | 0 | 0 | 0 | 0 | loop bench run 2, transistors |
| power | loop power in run 2, analog blocks only; the logic's power at typical is not measured (mW) | 5.79 |  |  | at most 32 at tt | loop bench run 2, transistors |
| agreement | model against run 1, rms (%) | 4.04 | 2.70 | 3.38 | at most 20 | loop bench, model against run 1 |
| correction_sign (project) | cycles of run 2 whose charge has the wrong sign | 0 | 0 | 0 | 0 | loop bench run 2, transistors |
| ref_spur | worst reference spur over mismatch seeds none and 1 to 6 (dBc) | -88.2 | -85.1 | -87.4 | at most -35 | spur bench, transistors |
| mismatch_trim_span (project) | seeds whose detector trim misses the pump's balance | 0 | 0 | 0 | 0 | spur bench, transistors |
| mismatch_overlap (project) | up and dn overlap in lock over the seeds, least and largest (ps) | 36.3, 41.8 | 39.3, 45.9 | 31.3, 37.8 | 30 to 50 | spur bench, transistors |
| jitter, jitter_stretch | integrated jitter 10 kHz to 125 MHz, worst of N.f = 20.0 and 25.8 (ps rms) | 0.66 | 0.76 | 0.58 | at most 5 (stretch 4) | model bench, model with device-noise estimates |
| bandwidth | unity-gain frequency, least and largest over N.f = 20.0, 25.8, 26.0 (MHz) | 4.50, 4.83 | 4.46, 5.82 | 4.28, 6.34 | 3 to 8 | model bench, model |
| phase_margin | least phase margin over the three N.f (deg) | 67.3 | 63.6 | 64.7 | at least 50 | model bench, model |
| frac_spur | worst line over 487 fraction words after LMS from gain 0 (dBc) | -37.0 | -41.0 | -46.0 | at most -35 | model bench, model with device noise while the LMS trains |
| monitor_accuracy | error of a 100 ps delay read from 1,000,000 samples (%) | 0.60 | 0.29 | 0.27 | at most 3 | model bench, model's noisy edges read by the estimator |
| logic_bench | failed cases, listed misses apart | 0 |  |  | 0 | logic bench, RTL in Icarus around the model |
| logic_reset | outputs unknown after reset | 0 |  |  | 0 | logic bench, RTL in Icarus |
| setup_slack | worst setup slack, slow and fast corners with a 5% derate (ns) | +0.026 |  |  | at least 0 | flow bench, routed logic (signoff sim on the rtl and flow of commit a1aef62) |
| hold_slack | worst hold slack, slow and fast corners with a 5% derate (ns) | +0.021 |  |  | at least 0 | flow bench, routed logic (signoff sim on the rtl and flow of commit a1aef62) |
| route_violations | routing, rule, antenna, placement and electrical violations | 0 |  |  | 0 | flow bench, routed logic |
| retrain_gain, retrain_spur (project) | gain error and worst line after a write of N.f in lock from 21 + 100/65536 to 20 + 100/65536 (LSB, dBc) | 0.42, -41.8 |  |  | at most 2, at most -35 | logic bench, RTL in Icarus around the model (signoff sim at commit cf40a21) |
| retrain_gain_model, retrain_spur_model (project) | largest gain error and worst line over three writes that change only the integer (LSB, dBc) | 0.16, -48.2 | 0.19, -42.3 | 0.29, -52.4 | at most 2, at most -35 | model bench, model (signoff sim at commit cf40a21) |
| lms_settles (project) | fraction words whose DTC gain still moves after 2,000,000 cycles | 0 | 0 | 0 | 0 | model bench, model |
| trim_room (project) | least room of the chosen pump trim to code 0 or 7 | 2 | 1 | 3 | at least 1 | model bench, model |
| code_timing (project) | reference edges whose DTC delay misses the static table by over one LSB, with the code at its latest constrained arrival | 0 | 0 | 0 | 0 | code_timing bench, transistors and RTL (clean-clone CI run of commit f1c765f) |
| force_settle (project) | force settling (ns) | 433 | 641 | 264 | at most 1000 | lf bench, transistors |
| divider_high_time, divider_low_time (project) | least high and low time of div_r (ps) | 1064, 1069 | 1064, 1069 | 1065, 1068 | at least 1000 | mmd bench, transistors |
| pump_compliance (project) | pump current change at 0.3 and 0.7 VDD (%) | 5.4 | 8.9 | 4.2 | at most 10 | cp bench, transistors |
| pfd_overlap (project) | up and down overlap (ps) | 41.5 | 44.4 | 37.1 | 30 to 50 | cp bench, transistors |
| bbpd_trim_span (project) | pump balance points inside the detector's trim span by (ps) | 14.1 | 15.6 | 13.3 | at least 0 | bbpd bench, transistors |

The flow rows are judged once: the flow times its own slow and fast corners in one run. The logic bench's listed misses (detector decisions one or two divider edges late) are in `tests/cases/logic_misses.txt`.

Every row of the specification is met. The open findings, the logic bench's listed misses and the layout fault, which has no layout to act on, are listed with their reasons in `signoff/pending`, which CI prints.

## What you need

- `signoff`, the project's sign-off command, installed on the machine. It runs every bench at the typical, slow and fast corners and judges each figure against the locked limits in `signoff/jabtick.limits.toml`. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with OSDI and XSPICE, Verilator 5, Icarus Verilog 13, OpenROAD and Yosys (with its built-in slang frontend) on the PATH, the ASAP7 kit under `$PDK_ROOT/asap7`, and the OpenROAD flow scripts with their asap7 platform in `$FLOW_HOME`.
- Debian's `python3` and `python3-venv`. The make targets create `.venv` and install the Python packages that the project imports (numpy, numba, scipy, matplotlib, pytest and cocotb) from PyPI.

## Getting started

Two commands set up a fresh machine and check it:

```
make lock    # runs the loop at the typical corner and prints its figures
make test    # runs the tests of the measurement code and the logic
```

Each of them creates the Python environment first. `make lock` runs `signoff sim signoff/jabtick.toml loop --corner tt` and passes the bench's progress lines through as they come. The bench measures the preset from the oscillator and DTC benches, builds the logic with Verilator, runs the loop from a 200 ps phase step, runs ten cycles on transistors from either side of lock, and compares run 1 with the loop model. It succeeds when the row lock_typical is met. Both commands were checked on a clean clone of commit 574f637 with an empty HOME: `make lock` took 30 minutes of wall time and 42.5 minutes of CPU on a loaded 8-core machine, and `make test` runs in every CI run.

Other targets:

| Target | What it does |
|---|---|
| `make sim BENCH=vco CORNER=ss` | one bench at one corner |
| `make signoff` | the whole sign-off, every bench at every corner, and the faults |
| `make flow` | the logic's OpenROAD flow through the flow bench, with its stages as they start (about an hour of CPU) |
| `make step` | the whole transistor loop from the 200 ps step at tt, compared with the model (outside sign-off) |
| `make timing` | 20 ns of the whole transistor loop at tt, with its steps and CPU time scaled to 0.6 us |
| `make bench-model` | the loop model's speed in numba against the same loop in plain Python |
| `make loop-design` | bandwidth, margin and the sequencer's trim constant over corners, from typed-in block figures |
| `make bbpd-sweep CORNER=tt` | the detector's decision point at every trim code |
| `make crossings` | the block benches at slow-cold and fast-hot (add `CROSSING_CASES="tt ss ff slow_cold fast_hot"` for the normal corners beside them), written to `doc/crossings.rst` (outside sign-off) |
| `make wire` | every command bench at every corner with 0.3 fF of wire load, against a normal run in `WIRE_NORMAL`, written to `doc/wire.rst` (outside sign-off, and as long as the sign-off's own bench runs, loop and model benches included) |
| `make cosim` | builds the co-simulated logic alone, into `build/cosim` |

CI runs `.ci/run`, which installs what it needs, builds the logic from source, runs `make test` and then `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and ends with its CPU time, children included. A clean-clone run of commit e06549a with an empty HOME printed 326.9 CPU minutes and took 107 minutes of wall time on 8 cores, beside a clean-clone run of commit 8f69340 that printed 388.5. On 2 cores that is about 163 minutes, past the 120-minute limit, so it stands as ci_cpu in `signoff/pending`, with each bench's CPU line in the datasheet's run-time section.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `loop.sp`, which instantiates them |
| `rtl/` | the logic, one module a file |
| `bench/` | ngspice deck bodies of the benches, the co-simulation wrapper, and behavioural stand-ins of every block (`bench/models/`) |
| `jabtick/` | the Python package: command benches (`jabtick/benches/`), the loop model (`jabtick/model/`), the logic's Python twins (`jabtick/logic/`), measurements, the ngspice runner and the logic build |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases of the measurements, cocotb cases of the logic, and the fault patches |
| `doc/` | datasheet, loop model, design review, design failures and plots |
