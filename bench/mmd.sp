* mmd: multi-modulus divider and retime flop from a buffered clock

* supplies
* Both supplies ramp from zero because the latches give the operating point
* no unique solution. The divider has no reset and clears its power-up state
* within the first output period, so the sequence opens with three states at
* modulus 16 and the planned moduli start after a full period of 16.
Vbench vdd 0 pwl(0 0 50p {vdd})
Vdut vdd_dut 0 pwl(0 0 50p {vdd})

* oscillator output stand-in
Vosc osc 0 pulse(0 {vdd} 100p 15p 15p {0.5/fck-15p} {1/fck})
Rosc osc ck0 100
Nbuf1 ckm ck0 vdd vdd pmos_lvt L=20n nfin=4
Nbuf2 ckm ck0 0 0 nmos_lvt L=20n nfin=4
Nbuf3 ck ckm vdd vdd pmos_lvt L=20n nfin=4
Nbuf4 ck ckm 0 0 nmos_lvt L=20n nfin=4
Cw_ck0 ck0 0 {cwire}
Cw_ckm ckm 0 {cwire}
Cw_ck ck 0 {cwire}

* device under test
xmmd ck p0 p1 p2 p3 div vdd_dut 0 jt_mmd
xretime div ck div_r vdd_dut 0 jt_retime

* next stages on div_r: PFD and BBPD inputs
Npfd1 pfd div_r vdd vdd pmos_lvt L=20n nfin=2
Npfd2 pfd div_r 0 0 nmos_lvt L=20n nfin=2
Nbb1 bbd div_r vdd vdd pmos_lvt L=20n nfin=4
Nbb2 bbd div_r 0 0 nmos_lvt L=20n nfin=4
Cw_pfd pfd 0 {cwire}
Cw_bbd bbd 0 {cwire}

* logic stand-in
* p steps through the moduli in sequence.txt, one state on each rising div_r,
* and follows it after pdelay through a 10 ps bridge, as the accumulator does.
* The state machine holds its last state at the end of the table. The input
* bridge sees div_r at the first time point after it crosses, half a step late
* on average, so the state machine's delay gives that half step back.
* The last state also raises done, which stops the run once the last planned
* period has closed. Its ramp of three clock periods crosses half way one and a
* half periods after that div_r edge, so a clock edge still follows it.
adiv [div_r] [div_d] bridge_in
asequence null div_d null [q0 q1 q2 q3 q4] sequence
adac [q0 q1 q2 q3] [pd0 pd1 pd2 pd3] bridge_out
adone [q4] [done] bridge_done
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model sequence d_state(clk_delay={pdelay-7p-tstep/2} reset_delay=1e-13 state_file="sequence.txt" reset_state=0)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.model bridge_done dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={3/fck} t_fall=10p)
Rdone done 0 1meg
Rp0 pd0 p0 500
Rp1 pd1 p1 500
Rp2 pd2 p2 500
Rp3 pd3 p3 500
Cw_p0 p0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p3 p3 0 {cwire}

* damp trap a little
* At a 4 ps step, undamped trap stopped with a time step too small at a clock
* edge early in the count at 6.5 GHz whenever the bridges were in the deck.
.options method=trap xmu=0.4
.tran {tstep} {tstop} 0 {tstep}
.save v(ck) v(div) v(div_r) v(p0) v(p1) v(p2) v(p3) i(vdut) v(done)
.control
stop when v(done) > 0.5
run
wrdata mmd.txt v(ck) v(div) v(div_r) v(p0) v(p1) v(p2) v(p3) i(vdut)
.endc
.end
