* jabtick detector, pump and filter in lock

* supplies, the bench drivers on their own rail
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference and divider through 500 ohm into small inverters
* The bench appends the PWL sources Vref (ref_src) and Vdiv (div_src), one edge pair a cycle with
* div at the pump's balance point, Vtick, whose corners hold the time step short while the pump
* switches, and the mismatched copies jt_pfd_mc and jt_cp_mc of the detector and pump.
Rref ref_src ref_in 500
Rdiv div_src div_in 500
Nref_n ref ref_in 0 0 nmos_lvt L=20n nfin=2
Nref_p ref ref_in vbench vbench pmos_lvt L=20n nfin=2
Ndiv_n div div_in 0 0 nmos_lvt L=20n nfin=2
Ndiv_p div div_in vbench vbench pmos_lvt L=20n nfin=2
Cw_ref_in ref_in 0 {cwire}
Cw_div_in div_in 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_div div 0 {cwire}

* static trim legs, enable and released force lines through a logic output's resistance
Vt1 t1_src 0 {on1*vdd}
Vt2 t2_src 0 {on2*vdd}
Vt3 t3_src 0 {on3*vdd}
Vt4 t4_src 0 {on4*vdd}
Vt5 t5_src 0 {on5*vdd}
Vt6 t6_src 0 {on6*vdd}
Vt7 t7_src 0 {on7*vdd}
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k
Rt6 t6_src t6 1k
Rt7 t7_src t7 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vforce force_src 0 0
Rforce0 force_src force0 1k
Rforce1 force_src force1 1k

* detector and pump into the filter
Xpfd ref div up dn vdd 0 jt_pfd_mc
Xcp up dn en t1 t2 t3 t4 t5 t6 t7 vctrl vdd 0 jt_cp_mc
Xlf vctrl force0 force1 vdd 0 jt_lf

* oscillator header as the load on vctrl
* Copies of the header and its always-on share feed a resistor that draws about the ring's
* current at 6.45 GHz (5 mW at 0.7 V), with the header node's decoupling, so the header gate
* sits in the region it runs in.
Nheader vring vctrl vdd vdd pmos_lvt L=40n nfin=1280
Nfloor vring 0 vdd vdd pmos_lvt L=40n nfin=560
Rring vring 0 {ring_load}
Cdec vring 0 {1p*cscale}
Cw_vring vring 0 {cwire}

* step control
Rtick tick 0 1k

* A shunt on every node lets ngspice start and step at ff, as in the pump's charge bench. The
* shunts on vctrl and the filter's zero node draw about 3 aC a cycle, which the lock takes up like
* leakage. With 1 Tohm the operating point failed at ff with mismatch seed 1, and with 10 Gohm
* the first step failed at ff with no mismatch.
.option rshunt=1e9

* filter nodes and the detector start at the lock point
* The detector's latches hold either state with both inputs low. At ff with one mismatch seed the
* solver took one with dn set, which put some 40 fC on the filter before the first edge, so both
* output gates start high. The pump's dummy node is left to its own operating point, which the
* bench checks against out.
.ic v(vctrl)={vstart} v(xlf.zero)={vstart} v(xpfd.upb)={vdd} v(xpfd.dnb)={vdd}

.tran {tstep} {tstop} 0 {tmax}
.control
run
wrdata spur.txt v(vctrl) v(xlf.zero) v(ref) v(div) i(vdd) v(xcp.dum) v(up) v(dn)
.endc
