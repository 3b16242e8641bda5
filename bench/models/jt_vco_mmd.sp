* jt_vco_mmd behavioural stand-in
.param vco_f0=6.45g vco_kvco=-3g vco_v0=0.35

* The oscillator, divider and retime flop as one block, which emits div_r from the integrated
* phase. A run with it steps at divider and reference edges rather than at every oscillator edge.
.subckt jt_vco_mmd vctrl p0 p1 p2 p3 div_r ck vdd vss f0={vco_f0} kvco={vco_kvco} v0={vco_v0}

* tie ck low, as nothing in the settling run reads it
rck ck vss 1k

* integrate the phase deviation from f0, in cycles
* The loop runs start with uic, so the integrator starts at zero.
bdeviation vss deviation i={1n*kvco*(v(vctrl)-v0)*u(time)}
cdeviation deviation vss 1n
rdeviation deviation vss 1t
.func phase() {f0*time+v(deviation)}

* count the cycles of each period
* The targets come from bench/cosim/jt_vco_mmd_model.v, compiled for Icarus into the run folder
* by jabtick.cosim.build_vco_mmd. They are whole cycles and the bridges settle on 0 and 1, so
* the sums below are exact and the edge times rest on the phase alone.
* A target moves 100 ps after the edge that frees it, when the other comparison holds div_r at
* exactly zero, and ramps over 300 ps. With 10 ps for both, div_r still moved by a fraction of a
* millivolt while a target swept past the phase, and trap stopped with a time step too small.
* Near N = 25 the rise target passes the phase about 0.58 of the way through its ramp, so the
* counter's next input event comes 100 ps later: 6 ps after the end of a 200 ps ramp, where
* ngspice rejected the step to that event at tt and ss after Icarus had taken it, a time reversal
* that Icarus cannot undo, and about 20 ps before the end of a 300 ps ramp.
abridge_target [passed fallen] [dpassed dfallen] vco_mmd_target
.model vco_mmd_target adc_bridge in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p
abridge_p [p3 p2 p1 p0] [dp3 dp2 dp1 dp0] vco_mmd_p
.model vco_mmd_p adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acount [dpassed dfallen dp3 dp2 dp1 dp0]
+ [drise15 drise14 drise13 drise12 drise11 drise10 drise9 drise8 drise7 drise6 drise5 drise4 drise3 drise2 drise1 drise0
+ dfall15 dfall14 dfall13 dfall12 dfall11 dfall10 dfall9 dfall8 dfall7 dfall6 dfall5 dfall4 dfall3 dfall2 dfall1 dfall0] vco_mmd_count
.model vco_mmd_count d_cosim simulation="ivlng" sim_args=["jt_vco_mmd_model.vvp"] delay=10p irreversible=3
abridge_out [drise15 drise14 drise13 drise12 drise11 drise10 drise9 drise8 drise7 drise6 drise5 drise4 drise3 drise2 drise1 drise0
+ dfall15 dfall14 dfall13 dfall12 dfall11 dfall10 dfall9 dfall8 dfall7 dfall6 dfall5 dfall4 dfall3 dfall2 dfall1 dfall0]
+ [rise15 rise14 rise13 rise12 rise11 rise10 rise9 rise8 rise7 rise6 rise5 rise4 rise3 rise2 rise1 rise0
+ fall15 fall14 fall13 fall12 fall11 fall10 fall9 fall8 fall7 fall6 fall5 fall4 fall3 fall2 fall1 fall0] vco_mmd_out
.model vco_mmd_out dac_bridge out_low=0 out_high=1 t_rise=300p t_fall=300p
.func rise_at() {1*v(rise0)+2*v(rise1)+4*v(rise2)+8*v(rise3)+16*v(rise4)+32*v(rise5)+64*v(rise6)
+ +128*v(rise7)+256*v(rise8)+512*v(rise9)+1024*v(rise10)+2048*v(rise11)+4096*v(rise12)
+ +8192*v(rise13)+16384*v(rise14)+32768*v(rise15)}
.func fall_at() {1*v(fall0)+2*v(fall1)+4*v(fall2)+8*v(fall3)+16*v(fall4)+32*v(fall5)+64*v(fall6)
+ +128*v(fall7)+256*v(fall8)+512*v(fall9)+1024*v(fall10)+2048*v(fall11)+4096*v(fall12)
+ +8192*v(fall13)+16384*v(fall14)+32768*v(fall15)}

* compare the phase with both targets
* The edges take about 10 ps, as the retime flop's do. Both comparisons are held low for the
* first 400 ps, because the bridges give the first targets only after their delays and ramps.
.func started() {u(time-400p)}
bpassed passed vss v={started()*0.5*(1+tanh((phase()-rise_at())/0.03))}
bfallen fallen vss v={started()*0.5*(1+tanh((phase()-fall_at())/0.03))}

* flag each div_r edge for the loop's step governor
* The flag rises half a cycle before each edge and falls 1.2 cycles after a rising edge, once the
* detectors have reset, and 0.7 cycles after a falling one. It stands at vdd around a rising edge,
* which asks for the fine step, and at 3/8 vdd around a falling edge, which asks for the middle step.
bnear near vss v={v(vdd,vss)*max(u(phase()-rise_at()+0.5)*u(rise_at()+1.2-phase()), 0.375*u(phase()-fall_at()+0.5)*u(fall_at()+0.7-phase()))}
rnear near vss 1meg

* drive div_r, high from the rise target to the fall target
bdiv divraw vss v={v(vdd,vss)*v(passed)*(1-v(fallen))}
* The edge is shaped by 1 ohm into 4.5 pF rather than a gate's 1 kohm into 4.5 fF. The time
* constant is the same, but the larger charge keeps trap's error control on the edge. With
* 4.5 fF the charge lay below chgtol, steps of 20 ps jumped into edges and moved them by a
* picosecond or two, and a rejected step could come after the counter had moved on.
rdiv divraw div_r 1
cw_div div_r vss 4.5p
.ends jt_vco_mmd
