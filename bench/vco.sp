* jt_vco bench: one band, control and supply in steps
.csparam stop={stop}
.csparam step={step}
.options method=trap

xvco vctrl band0 band1 band2 band3 band4 band5 ck supply 0 jt_vco

* oscillator supply (vsupply, written above) kept apart from the load supply for the power figure
vload load_supply 0 {vdd}

* control voltage
* The steps of vcontrol come through a source resistance low enough that vctrl
* settles within a ring period, well inside each level's settling time.
Rcontrol control vctrl 100
Cw_control control 0 {cwire}
Cw_vctrl vctrl 0 {cwire}

* band bits through a logic output's resistance
vband0 band0_in 0 {bit0*vdd}
vband1 band1_in 0 {bit1*vdd}
vband2 band2_in 0 {bit2*vdd}
vband3 band3_in 0 {bit3*vdd}
vband4 band4_in 0 {bit4*vdd}
vband5 band5_in 0 {bit5*vdd}
Rband0 band0_in band0 500
Rband1 band1_in band1 500
Rband2 band2_in band2 500
Rband3 band3_in band3 500
Rband4 band4_in band4 500
Rband5 band5_in band5 500
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_band3 band3 0 {cwire}
Cw_band4 band4 0 {cwire}
Cw_band5 band5 0 {cwire}

* load on ck
* Three nfin=4 inverters stand in for the divider's first 2/3 cell, the retime
* flop's clock and the output buffer's input until those blocks are settled.
Nload1n load1 ck 0 0 nmos_lvt L=20n nfin=4
Nload1p load1 ck load_supply load_supply pmos_lvt L=20n nfin=4
Nload2n load2 ck 0 0 nmos_lvt L=20n nfin=4
Nload2p load2 ck load_supply load_supply pmos_lvt L=20n nfin=4
Nload3n load3 ck 0 0 nmos_lvt L=20n nfin=4
Nload3p load3 ck load_supply load_supply pmos_lvt L=20n nfin=4
Cw_load1 load1 0 {cwire}
Cw_load2 load2 0 {cwire}
Cw_load3 load3 0 {cwire}

* next stage of each stand-in
* Each stand-in drives about a fanout of four. A bare output rings under trap at
* ps steps below the charge tolerance of the step control and aborts ff runs.
Cnext1 load1 0 {2f*cscale}
Cnext2 load2 0 {2f*cscale}
Cnext3 load3 0 {2f*cscale}

* start the ring off balance near its running mean
* Held at 0 and vdd, the ring nodes left the off band capacitors charged about
* 0.3 V away from their running level, which then took some 5 ns to settle through
* the keepers and held the first level up to 0.4% fast (band 0 at tt).
.ic v(xvco.ring1)={ring1_start*vdd} v(xvco.ring2)={ring2_start*vdd} v(xvco.ring3)={ring3_start*vdd}

.control
tran 0.5p $&stop 0 $&step
wrdata vco.txt v(ck) i(vsupply)
.endc
