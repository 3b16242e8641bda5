* jabtick code timing: the logic's DTC code at its latest arrival

* power the blocks
* The supply ramps from zero because the divider latches have no unique
* operating point. The run starts with uic from that ramp.
vsupply vdd vss pwl(0 0 50p {vdd})
vground vss 0 0

* clock the divider from an ideal oscillator with 15 ps edges through 200 ohm
vclock clock_source vss pulse(0 {vdd} 100p 15p 15p {0.5/fck-15p} {1/fck})
rclock clock_source ck 200
cw_ck ck vss {cwire}

* place the divider and retime flop
xmmd ck p0 p1 p2 p3 div vdd vss jt_mmd
xretime div ck div_r vdd vss jt_retime

* load div_r with the PFD and BBPD inputs
npfd_p pfd_div div_r vdd vdd pmos_lvt L=20n nfin=2
npfd_n pfd_div div_r vss vss nmos_lvt L=20n nfin=2
nbbpd_p bbpd_div div_r vdd vdd pmos_lvt L=20n nfin=4
nbbpd_n bbpd_div div_r vss vss nmos_lvt L=20n nfin=4
cw_pfd_div pfd_div vss {cwire}
cw_bbpd_div bbpd_div vss {cwire}

* drive the reference at 250 MHz with 20 ps edges through 1 kohm
* A prelude sets reference_delay beyond its stop time, so the reference stays low.
vref ref_source vss pulse(0 {vdd} {reference_delay} 20p 20p {2n-20p} 4n)
rref ref_source ref 1k
cw_ref ref vss {cwire}

* place the DTC
xdtc ref c0 c1 c2 c3 c4 c5 c6 ref_d vdd vss jt_dtc

* load ref_d with the PFD reference input and the BBPD clock
npfd_ref_p pfd_ref ref_d vdd vdd pmos_lvt L=20n nfin=2
npfd_ref_n pfd_ref ref_d vss vss nmos_lvt L=20n nfin=2
nbbpd_ref_p bbpd_ref ref_d vdd vdd pmos_lvt L=20n nfin=4
nbbpd_ref_n bbpd_ref ref_d vss vss nmos_lvt L=20n nfin=4
cw_pfd_ref pfd_ref vss {cwire}
cw_bbpd_ref bbpd_ref vss {cwire}

* Pulse rst_n low after time zero, because Verilator starts it at 0 and would see no falling edge.
vreset rst_n vss pwl(0 {vdd} 50p {vdd} 70p 0 300p 0 320p {vdd})

* Drive the code register's reset through 500 ohm, as the logic's code is driven below, because
* the loop bench's run 2 stopped at ss with the register's reset straight on an ideal source.
rreset rst_n rst_reg 500
cw_rst_reg rst_reg vss {cwire}

* Hold bb low. The LMS waits for lock, which takes far longer than the run.
vbb bb vss 0

* join the logic through 10 ps bridges
alogic_in [ref div_r bb rst_n] [dclk_ref dclk_div dbb drst_n] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [dclk_ref dclk_div dbb drst_n]
+ [dp3 dp2 dp1 dp0 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dband5 dband4 dband3 dband2 dband1 dband0
+ dt7 dt6 dt5 dt4 dt3 dt2 dt1 den dforce1 dforce0 dos3 dos2 dos1 dos0] jt_logic
.model jt_logic d_cosim simulation="./jt_loop_cosim.so" delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

* drive the modulus through 500 ohm, as a logic cell's output stage would
alogic_p [dp3 dp2 dp1 dp0] [lp3 lp2 lp1 lp0] logic_out
rlogic_p3 lp3 p3 500
rlogic_p2 lp2 p2 500
rlogic_p1 lp1 p1 500
rlogic_p0 lp0 p0 500
cw_p3 p3 vss {cwire}
cw_p2 p2 vss {cwire}
cw_p1 p1 vss {cwire}
cw_p0 p0 vss {cwire}

* watch the code at the logic's port
aport [dc6 dc5 dc4 dc3 dc2 dc1 dc0] [port6 port5 port4 port3 port2 port1 port0] port_probe
.model port_probe dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p

* Carry the code from the logic's port to the DTC. Each bit leaves code_delay after the logic
* changes it, the latest arrival that flow/jt_logic.sdc allows, and is driven through 500 ohm.
* This block is the whole of the code path.
acode_delay6 dc6 ld6 code_delay
acode_delay5 dc5 ld5 code_delay
acode_delay4 dc4 ld4 code_delay
acode_delay3 dc3 ld3 code_delay
acode_delay2 dc2 ld2 code_delay
acode_delay1 dc1 ld1 code_delay
acode_delay0 dc0 ld0 code_delay
.model code_delay d_buffer rise_delay={code_delay} fall_delay={code_delay} input_load=0
acode_out [ld6 ld5 ld4 ld3 ld2 ld1 ld0] [lc6 lc5 lc4 lc3 lc2 lc1 lc0] logic_out
rlogic_c6 lc6 d6 500
rlogic_c5 lc5 d5 500
rlogic_c4 lc4 d4 500
rlogic_c3 lc3 d3 500
rlogic_c2 lc2 d2 500
rlogic_c1 lc1 d1 500
rlogic_c0 lc0 d0 500
cw_d6 d6 vss {cwire}
cw_d5 d5 vss {cwire}
cw_d4 d4 vss {cwire}
cw_d3 d3 vss {cwire}
cw_d2 d2 vss {cwire}
cw_d1 d1 vss {cwire}
cw_d0 d0 vss {cwire}

* pass the code to the DTC on the falling edge of ref_d and at the release of reset
xcodereg d0 d1 d2 d3 d4 d5 d6 ref_d rst_reg c0 c1 c2 c3 c4 c5 c6 vdd vss jt_codereg
cw_c6 c6 vss {cwire}
cw_c5 c5 vss {cwire}
cw_c4 c4 vss {cwire}
cw_c3 c3 vss {cwire}
cw_c2 c2 vss {cwire}
cw_c1 c1 vss {cwire}
cw_c0 c0 vss {cwire}

* Run trap, damped a little, with the bench's step limit and a 1 Tohm shunt on every node.
.options method=trap xmu=0.4 rshunt=1e12
.tran 1p {stop_time} 0 {max_step} uic
.save v(ref) v(ref_d) v(div_r) v(port0) v(port1) v(port2) v(port3) v(port4) v(port5) v(port6)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(p0) v(p1) v(p2) v(p3)

.control
run
rusage all
set filetype=binary
write code_timing.raw v(ref) v(ref_d) v(div_r) v(port0) v(port1) v(port2) v(port3) v(port4) v(port5) v(port6) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(p0) v(p1) v(p2) v(p3)
.endc
