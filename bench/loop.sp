* jabtick closed loop

* power the loop
* The supply ramps from zero because the divider and detector latches have no
* unique operating point. The run starts with uic from that ramp.
vsupply vdd vss pwl(0 0 50p {vdd})
vground vss 0 0

* drive the reference with 30 ps edges through 500 ohm
* The second source takes over after reference_pulses periods, its edges reference_shift later.
vref ref_source ref_shifted pulse(0 {vdd} {reference_delay} 30p 30p 1.97n 4n {reference_pulses})
vref_shifted ref_shifted vss pulse(0 {vdd} {reference_delay+reference_pulses*4n+reference_shift} 30p 30p 1.97n 4n)
rref ref_source ref 500
cw_ref ref vss {cwire}

* place the loop
xloop ref p0 p1 p2 p3 c0 c1 c2 c3 c4 c5 c6 band0 band1 band2 band3 band4 band5
+ t1 t2 t3 t4 t5 t6 t7 en force0 force1 os0 os1 os2 os3 ref_d div_r bb rst_loop clk_out vctrl vdd vss jt_loop

* load the output with the monitor clock tree
cmonitor clk_out vss 50f

* Pulse rst_n low after time zero, because Verilator starts it at 0 and would see no falling edge.
vreset rst_n vss pwl(0 {vdd} 50p {vdd} 70p 0 300p 0 320p {vdd})

* Drive the code register's reset through 500 ohm, as the logic's outputs are driven below. Straight
* from the ideal source, run 2 at ss stopped with a time step too small on that source's branch at
* 1 ps and 2 ps limits.
rreset rst_n rst_loop 500
cw_rst_loop rst_loop vss {cwire}

* join the logic through 10 ps bridges
alogic_in [ref div_r bb rst_n] [dclk_ref dclk_div dbb drst_n] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [dclk_ref dclk_div dbb drst_n]
+ [dp3 dp2 dp1 dp0 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dband5 dband4 dband3 dband2 dband1 dband0
+ dt7 dt6 dt5 dt4 dt3 dt2 dt1 den dforce1 dforce0 dos3 dos2 dos1 dos0] jt_logic
.model jt_logic d_cosim simulation="./jt_loop_cosim.so" delay=10p
alogic_out [dp3 dp2 dp1 dp0 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dband5 dband4 dband3 dband2 dband1 dband0
+ dt7 dt6 dt5 dt4 dt3 dt2 dt1 den dforce1 dforce0 dos3 dos2 dos1 dos0]
+ [lp3 lp2 lp1 lp0 lc6 lc5 lc4 lc3 lc2 lc1 lc0 lband5 lband4 lband3 lband2 lband1 lband0
+ lt7 lt6 lt5 lt4 lt3 lt2 lt1 len lforce1 lforce0 los3 los2 los1 los0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

* Drive every logic output through 500 ohm, as a logic cell's output stage would. Ideal
* bridge outputs straight on the blocks' gates stopped trap at ff with a time step too small.
rlogic_p3 lp3 p3 500
cw_p3 p3 vss {cwire}
rlogic_p2 lp2 p2 500
cw_p2 p2 vss {cwire}
rlogic_p1 lp1 p1 500
cw_p1 p1 vss {cwire}
rlogic_p0 lp0 p0 500
cw_p0 p0 vss {cwire}
rlogic_c6 lc6 c6 500
cw_c6 c6 vss {cwire}
rlogic_c5 lc5 c5 500
cw_c5 c5 vss {cwire}
rlogic_c4 lc4 c4 500
cw_c4 c4 vss {cwire}
rlogic_c3 lc3 c3 500
cw_c3 c3 vss {cwire}
rlogic_c2 lc2 c2 500
cw_c2 c2 vss {cwire}
rlogic_c1 lc1 c1 500
cw_c1 c1 vss {cwire}
rlogic_c0 lc0 c0 500
cw_c0 c0 vss {cwire}
rlogic_band5 lband5 band5 500
cw_band5 band5 vss {cwire}
rlogic_band4 lband4 band4 500
cw_band4 band4 vss {cwire}
rlogic_band3 lband3 band3 500
cw_band3 band3 vss {cwire}
rlogic_band2 lband2 band2 500
cw_band2 band2 vss {cwire}
rlogic_band1 lband1 band1 500
cw_band1 band1 vss {cwire}
rlogic_band0 lband0 band0 500
cw_band0 band0 vss {cwire}
rlogic_t7 lt7 t7 500
cw_t7 t7 vss {cwire}
rlogic_t6 lt6 t6 500
cw_t6 t6 vss {cwire}
rlogic_t5 lt5 t5 500
cw_t5 t5 vss {cwire}
rlogic_t4 lt4 t4 500
cw_t4 t4 vss {cwire}
rlogic_t3 lt3 t3 500
cw_t3 t3 vss {cwire}
rlogic_t2 lt2 t2 500
cw_t2 t2 vss {cwire}
rlogic_t1 lt1 t1 500
cw_t1 t1 vss {cwire}
rlogic_en len en 500
cw_en en vss {cwire}
rlogic_force1 lforce1 force1 500
cw_force1 force1 vss {cwire}
rlogic_force0 lforce0 force0 500
cw_force0 force0 vss {cwire}
rlogic_os3 los3 os3 500
cw_os3 os3 vss {cwire}
rlogic_os2 los2 os2 500
cw_os2 os2 vss {cwire}
rlogic_os1 los1 os1 500
cw_os1 os1 vss {cwire}
rlogic_os0 los0 os0 500
cw_os0 os0 vss {cwire}

* Start at the control voltage of the target frequency. C1 and C2 return to vdd, so
* the filter nodes ride up with the supply ramp and start that far below.
.ic v(vctrl)={vctrl_start-vdd} v(xloop.xlf.zero)={zero_start-vdd}

* Start the pump's reference and the detector's reset bias at their operating points. The
* reference gate's pole capacitor returns to vdd, so it starts that far below too.
.ic v(xloop.xcp.pbias)={pump_bias_start-vdd} v(xloop.xpfd.vbias)={reset_bias_start}
.ic v(xloop.xcp.na)={pump_loop_start} v(xloop.xcp.nbias)={pump_sink_start} v(xloop.xcp.vref)={pump_reference_start}

* Run trap with the bench's step limit. The bench writes the .save line of the nets it measures,
* and the shunt on every node where a run needs it.
.options method=trap
.tran 1p {stop_time} 0 {max_step} uic

.control
run
rusage all
set filetype=binary
write loop.raw
.endc
