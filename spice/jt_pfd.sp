* jabtick phase-frequency detector

.subckt jt_pfd ref div up dn vdd vss

* input inverters
N1 refb ref vss vss nmos_lvt L=20n nfin=2 $ small load on the reference path
N2 refb ref vdd vdd pmos_lvt L=20n nfin=2 $ matches N1 rise and fall
N3 divb div vss vss nmos_lvt L=20n nfin=2 $ same as N1 so both inputs see one load
N4 divb div vdd vdd pmos_lvt L=20n nfin=2 $ same as N2

* reference side: edge gate ra = nand(refb, upb)
N5 ra refb ra_s vss nmos_lvt L=20n nfin=2 $ stacked pair, two fins for speed
N6 ra_s upb vss vss nmos_lvt L=20n nfin=2 $ same as N5
N7 ra refb vdd vdd pmos_lvt L=20n nfin=1 $ one pull-up path on at a time
N8 ra upb vdd vdd pmos_lvt L=20n nfin=1 $ same as N7

* reference side latch rb = nand(ra, rc), rc = nand(rb, rstd)
N9 rb ra rb_s vss nmos_lvt L=20n nfin=2 $ stacked pair, two fins for speed
N10 rb_s rc vss vss nmos_lvt L=20n nfin=2 $ same as N9
N11 rb ra vdd vdd pmos_lvt L=20n nfin=1 $ minimum, latch node
N12 rb rc vdd vdd pmos_lvt L=20n nfin=1 $ minimum, latch node
N13 rc rb rc_s vss nmos_lvt L=20n nfin=2 $ stacked pair, two fins for speed
N14 rc_s rstd vss vss nmos_lvt L=20n nfin=2 $ same as N13
N15 rc rb vdd vdd pmos_lvt L=20n nfin=1 $ minimum, latch node
N16 rc rstd vdd vdd pmos_lvt L=20n nfin=1 $ minimum, latch node

* reference side output gate upb = nand(ra, rb, rstd)
N17 upb ra upb_s1 vss nmos_lvt L=20n nfin=3 $ three-high stack, wider to keep the set delay short
N18 upb_s1 rb upb_s2 vss nmos_lvt L=20n nfin=3 $ same as N17
N19 upb_s2 rstd vss vss nmos_lvt L=20n nfin=3 $ same as N17
N20 upb ra vdd vdd pmos_lvt L=20n nfin=1 $ minimum, one path resets
N21 upb rb vdd vdd pmos_lvt L=20n nfin=1 $ minimum
N22 upb rstd vdd vdd pmos_lvt L=20n nfin=4 $ reset path, sets the falling edge of up, wide so that up turns quickly whatever the wire load on upb

* divider side: edge gate da = nand(divb, dnb)
N23 da divb da_s vss nmos_lvt L=20n nfin=2 $ mirror of N5
N24 da_s dnb vss vss nmos_lvt L=20n nfin=2 $ mirror of N6
N25 da divb vdd vdd pmos_lvt L=20n nfin=1 $ mirror of N7
N26 da dnb vdd vdd pmos_lvt L=20n nfin=1 $ mirror of N8

* divider side latch db = nand(da, dc), dc = nand(db, rstd)
N27 db da db_s vss nmos_lvt L=20n nfin=2 $ mirror of N9
N28 db_s dc vss vss nmos_lvt L=20n nfin=2 $ mirror of N10
N29 db da vdd vdd pmos_lvt L=20n nfin=1 $ mirror of N11
N30 db dc vdd vdd pmos_lvt L=20n nfin=1 $ mirror of N12
N31 dc db dc_s vss nmos_lvt L=20n nfin=2 $ mirror of N13
N32 dc_s rstd vss vss nmos_lvt L=20n nfin=2 $ mirror of N14
N33 dc db vdd vdd pmos_lvt L=20n nfin=1 $ mirror of N15
N34 dc rstd vdd vdd pmos_lvt L=20n nfin=1 $ mirror of N16

* divider side output gate dnb = nand(da, db, rstd)
N35 dnb da dnb_s1 vss nmos_lvt L=20n nfin=3 $ mirror of N17
N36 dnb_s1 db dnb_s2 vss nmos_lvt L=20n nfin=3 $ mirror of N18
N37 dnb_s2 rstd vss vss nmos_lvt L=20n nfin=3 $ mirror of N19
N38 dnb da vdd vdd pmos_lvt L=20n nfin=1 $ mirror of N20
N39 dnb db vdd vdd pmos_lvt L=20n nfin=1 $ mirror of N21
N40 dnb rstd vdd vdd pmos_lvt L=20n nfin=4 $ mirror of N22

* reset gate rst = nand(ra, rb, da, db)
N41 rst ra rst_s1 vss nmos_lvt L=20n nfin=8 $ four-high stack, wide so that its own wire load moves the reset little
N42 rst_s1 rb rst_s2 vss nmos_lvt L=20n nfin=8 $ same as N41
N43 rst_s2 da rst_s3 vss nmos_lvt L=20n nfin=8 $ same as N41
N44 rst_s3 db vss vss nmos_lvt L=20n nfin=8 $ same as N41
N45 rst ra vdd vdd pmos_lvt L=20n nfin=1 $ minimum, the rising edge only ends the reset
N46 rst rb vdd vdd pmos_lvt L=20n nfin=1 $ minimum
N47 rst da vdd vdd pmos_lvt L=20n nfin=1 $ minimum
N48 rst db vdd vdd pmos_lvt L=20n nfin=1 $ minimum

* reset delay
N49 rst1 rst vss vss nmos_lvt L=20n nfin=4 $ drives the starved switch and the release, strong against the wire on rst1
N50 rst1 rst vdd vdd pmos_lvt L=20n nfin=6 $ rising edge starts the delay, wider than N49 for the same reason
N51 rstd rst1 rstd_s vss nmos_lvt L=20n nfin=6 $ switch of the starved stage, wide so that N57 alone sets the current
N52 rstd rst1 vdd vdd pmos_lvt L=20n nfin=3 $ fast release of the reset
* The starving current source and its diode are each split into separate devices, because each
* device carries its own threshold offset, and the overlap follows the offset difference of the two
* sides. Thirteen against sixteen devices bring that difference to about a quarter of one pair's.
N57_1 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ starving device, 26 fins in all at 1.6 times the diode current, which centres the overlap near 42 ps over the corners at both wire loads
N57_2 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_3 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_4 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_5 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_6 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_7 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_8 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_9 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_10 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_11 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_12 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N57_13 rstd_s vbias vss vss nmos_lvt L=20n nfin=2 $ same as N57_1
N59 vss rstd vss vss nmos_lvt L=100n nfin=26 $ gate capacitance that sets the delay with N57, so the wire on rstd is a small part of its load

* starving bias
* The diode takes two currents. The one through R1 follows the resistor and rises
* when hot, which offsets the slower gates of ss at 125 C. The one from N60 follows
* the transistors and holds the delay where the resistor spread runs against the
* process (ss with resistors 20% low, ff with them 20% high). With R1 alone those
* two crossings set the spread of the overlap. R1 and N60 are sized for sixteen times
* the current of a two-fin diode, so the mirror runs at twice the current a fin and
* further above threshold, where an offset moves its current less.
R1 vdd vbias {14.19k*rscale} $ share of the diode current that follows the resistor
N60_1 vbias vss vdd vdd pmos_rvt L=1920n nfin=8 $ long, so that its share of the diode current is about 0.4
N60_2 vbias vss vdd vdd pmos_rvt L=1920n nfin=8 $ same as N60_1
N60_3 vbias vss vdd vdd pmos_rvt L=1920n nfin=8 $ same as N60_1
N60_4 vbias vss vdd vdd pmos_rvt L=1920n nfin=8 $ same as N60_1
N58_1 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ diode of the mirror, one of sixteen
N58_2 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_3 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_4 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_5 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_6 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_7 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_8 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_9 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_10 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_11 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_12 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_13 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_14 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_15 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
N58_16 vbias vbias vss vss nmos_lvt L=20n nfin=1 $ same as N58_1
C1 vbias vss {20f*cscale} $ holds vbias against kicks from the starving gate

* output drivers
N53 up upb vss vss nmos_lvt L=20n nfin=4 $ drives the pump switch gates
N54 up upb vdd vdd pmos_lvt L=20n nfin=5 $ rise matched to the fall of N53
N55 dn dnb vss vss nmos_lvt L=20n nfin=4 $ mirror of N53
N56 dn dnb vdd vdd pmos_lvt L=20n nfin=5 $ mirror of N54

* wire load
Cw_refb refb vss {cwire}
Cw_divb divb vss {cwire}
Cw_ra ra vss {cwire}
Cw_ra_s ra_s vss {cwire}
Cw_rb rb vss {cwire}
Cw_rb_s rb_s vss {cwire}
Cw_rc rc vss {cwire}
Cw_rc_s rc_s vss {cwire}
Cw_upb upb vss {cwire}
Cw_upb_s1 upb_s1 vss {cwire}
Cw_upb_s2 upb_s2 vss {cwire}
Cw_da da vss {cwire}
Cw_da_s da_s vss {cwire}
Cw_db db vss {cwire}
Cw_db_s db_s vss {cwire}
Cw_dc dc vss {cwire}
Cw_dc_s dc_s vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_dnb_s1 dnb_s1 vss {cwire}
Cw_dnb_s2 dnb_s2 vss {cwire}
Cw_rst rst vss {cwire}
Cw_rst_s1 rst_s1 vss {cwire}
Cw_rst_s2 rst_s2 vss {cwire}
Cw_rst_s3 rst_s3 vss {cwire}
Cw_rst1 rst1 vss {cwire}
Cw_rstd rstd vss {cwire}
Cw_rstd_s rstd_s vss {cwire}
Cw_vbias vbias vss {cwire}
Cw_up up vss {cwire}
Cw_dn dn vss {cwire}
.ends jt_pfd
