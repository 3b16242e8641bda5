* monitor: sample clock divider, crossbar and samplers from the PLL output

* supplies
* Both supplies ramp from zero because the dynamic nodes of the divider and the
* latches of the samplers give the operating point no unique solution.
Vbench vdd 0 pwl(0 0 50p {vdd})
Vmon vdd_mon 0 pwl(0 0 50p {vdd})

* PLL output stand-in
Vpll pll 0 pulse(0 {vdd} 100p 15p 15p {0.5/fck-15p} {1/fck})
Rpll pll ck 100
Cw_ck ck 0 {cwire}
xoutbuf ck clk_out vdd 0 jt_outbuf

* rest of the monitor clock load
* jt_outbuf is sized for 50 fF of monitor clock load, of which the divider's
* first stage takes about 0.4 fF.
Cclock clk_out 0 {49.6f*cscale}

* stimulus from the reference
Vref ref 0 pulse(0 {vdd} {tref} 30p 30p 1.97n 4n)
Rref ref dut_in {500*rscale}
Cw_dut_in dut_in 0 {cwire}

* delay under test, four loaded inverters
N1 dly1 dut_in vdd vdd pmos_lvt L=20n nfin=1
N2 dly1 dut_in 0 0 nmos_lvt L=20n nfin=1
N3 dly2 dly1 vdd vdd pmos_lvt L=20n nfin=1
N4 dly2 dly1 0 0 nmos_lvt L=20n nfin=1
N5 dly3 dly2 vdd vdd pmos_lvt L=20n nfin=1
N6 dly3 dly2 0 0 nmos_lvt L=20n nfin=1
N7 dut_out dly3 vdd vdd pmos_lvt L=20n nfin=2
N8 dut_out dly3 0 0 nmos_lvt L=20n nfin=2
Cdly1 dly1 0 {cdelay*cscale}
Cdly2 dly2 0 {cdelay*cscale}
Cdly3 dly3 0 {cdelay*cscale}
Cw_dly1 dly1 0 {cwire}
Cw_dly2 dly2 0 {cwire}
Cw_dly3 dly3 0 {cwire}
Cw_dut_out dut_out 0 {cwire}

* swap from the logic
Vsel selsrc 0 pwl(0 0 {tsel} 0 {tsel+20p} {vdd})
Rsel selsrc swap {500*rscale}
Cw_swap swap 0 {cwire}

* device under test
xmon clk_out dut_in dut_out swap clk_smp sample_x sample_y vdd_mon 0 jt_monitor

* next stages: the counters' clock buffer and flop inputs
Nsmp1 smpb clk_smp vdd vdd pmos_lvt L=20n nfin=4
Nsmp2 smpb clk_smp 0 0 nmos_lvt L=20n nfin=4
Nx1 xd sample_x vdd vdd pmos_lvt L=20n nfin=2
Nx2 xd sample_x 0 0 nmos_lvt L=20n nfin=2
Ny1 yd sample_y vdd vdd pmos_lvt L=20n nfin=2
Ny2 yd sample_y 0 0 nmos_lvt L=20n nfin=2
Cw_smpb smpb 0 {cwire}
Cw_xd xd 0 {cwire}
Cw_yd yd 0 {cwire}

.options method=trap
.tran {tstep} {tstop} 0 {tstep}
.save v(clk_out) v(clk_smp) v(dut_in) v(dut_out) v(xmon.x) v(xmon.y) v(sample_x) v(sample_y) v(swap) i(vmon)
.control
set num_threads=1
set filetype=binary
run
write monitor.raw v(clk_out) v(clk_smp) v(dut_in) v(dut_out) v(xmon.x) v(xmon.y) v(sample_x) v(sample_y) v(swap) i(vmon)
.endc
.end
