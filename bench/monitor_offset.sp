* monitor offset: decision times of the two samplers against one clock

* supplies
Vbench vdd 0 pwl(0 0 50p {vdd})
Vmon vdd_mon 0 pwl(0 0 50p {vdd})

* sample clock stand-in
* The first rising edge sets both samplers to 0, the second times a rising data
* edge and the third a falling one.
Vclock clock 0 pulse(0 {vdd} 200p 15p 15p 385p 800p)
Rclock clock ck0 100
Nck1 ckm ck0 vdd vdd pmos_lvt L=20n nfin=2
Nck2 ckm ck0 0 0 nmos_lvt L=20n nfin=2
Nck3 clk_smp ckm vdd vdd pmos_lvt L=20n nfin=6
Nck4 clk_smp ckm 0 0 nmos_lvt L=20n nfin=6
Cw_ck0 ck0 0 {cwire}
Cw_ckm ckm 0 {cwire}
Cw_clk_smp clk_smp 0 {cwire}

* one data edge pair for each sampler
Va asrc 0 pwl(0 0 {xrise-10p} 0 {xrise+10p} {vdd} {xfall-10p} {vdd} {xfall+10p} 0)
Vb bsrc 0 pwl(0 0 {yrise-10p} 0 {yrise+10p} {vdd} {yfall-10p} {vdd} {yfall+10p} 0)
Ra asrc a {500*rscale}
Rb bsrc b {500*rscale}
Cw_a a 0 {cwire}
Cw_b b 0 {cwire}

* swap held low
Rsel swap 0 {500*rscale}
Cw_swap swap 0 {cwire}

* device under test, x with its offset copy
xswap a b swap x y vdd_mon 0 jt_swap
xsample_x x clk_smp sample_x vdd_mon 0 jt_sampler_offset
xsample_y y clk_smp sample_y vdd_mon 0 jt_sampler

* next stages: the counters' flop inputs
Nx1 xd sample_x vdd vdd pmos_lvt L=20n nfin=2
Nx2 xd sample_x 0 0 nmos_lvt L=20n nfin=2
Ny1 yd sample_y vdd vdd pmos_lvt L=20n nfin=2
Ny2 yd sample_y 0 0 nmos_lvt L=20n nfin=2
Cw_xd xd 0 {cwire}
Cw_yd yd 0 {cwire}

.options method=trap
.tran {tstep} 2.3n 0 {tstep}
.control
set num_threads=1
run
meas tran clock_rise when v(clk_smp)={vdd/2} rise=2
meas tran clock_fall when v(clk_smp)={vdd/2} rise=3
meas tran x_rise find v(sample_x) at=1.3n
meas tran y_rise find v(sample_y) at=1.3n
meas tran x_fall find v(sample_x) at=2.1n
meas tran y_fall find v(sample_y) at=2.1n
.endc
.end
