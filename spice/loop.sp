* jabtick loop
.subckt jt_loop ref p0 p1 p2 p3 c0 c1 c2 c3 c4 c5 c6 band0 band1 band2 band3 band4 band5
+ t1 t2 t3 t4 t5 t6 t7 en force0 force1 os0 os1 os2 os3 ref_d div_r bb rst_n clk_out vctrl vdd vss

* reference path
* The DTC takes each code on the falling edge of ref_d, while the reference is low inside it.
xcodereg c0 c1 c2 c3 c4 c5 c6 ref_d rst_n k0 k1 k2 k3 k4 k5 k6 vdd vss jt_codereg
xdtc ref k0 k1 k2 k3 k4 k5 k6 ref_d vdd vss jt_dtc

* detectors
xpfd ref_d div_r up dn vdd vss jt_pfd
xbbpd ref_d div_r os0 os1 os2 os3 bb vdd vss jt_bbpd

* pump and filter
xcp up dn en t1 t2 t3 t4 t5 t6 t7 vctrl vdd vss jt_cp
xlf vctrl force0 force1 vdd vss jt_lf

* oscillator and output
xvco vctrl band0 band1 band2 band3 band4 band5 ck vdd vss jt_vco
xoutbuf ck clk_out vdd vss jt_outbuf

* divider
xmmd ck p0 p1 p2 p3 div vdd vss jt_mmd
xretime div ck div_r vdd vss jt_retime
.ends jt_loop
