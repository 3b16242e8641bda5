* jabtick charge pump

.subckt jt_cp up dn en t1 t2 t3 t4 t5 t6 t7 out vdd vss

* reference current
* A feedback device sets pbias so that the current through Rref puts vref at the gate
* voltage of a copy of the sink diode. Icp x R then follows that gate voltage alone
* (0.375 to 0.38 V over the corners), not vdd, and holds over rscale because Rref is
* the filter's kind of resistor.
Rref vref vss {91.7k*rscale} $ 4.2 uA at tt, sets trim 0 to 17.5 uA
N1 vref pbias vdd vdd pmos_lvt L=160n nfin=6 $ feeds Rref, as many fins as N17 and its copies
N17 nbias pbias vdd vdd pmos_lvt L=157n nfin=1 $ feeds the sink diode, one of six, 3 nm short of N1 to even up and dn against drain voltage
N97 nbias pbias vdd vdd pmos_lvt L=157n nfin=1 $ same as N17
N98 nbias pbias vdd vdd pmos_lvt L=157n nfin=1 $ same as N17
N99 nbias pbias vdd vdd pmos_lvt L=157n nfin=1 $ same as N17
N100 nbias pbias vdd vdd pmos_lvt L=157n nfin=1 $ same as N17
N101 nbias pbias vdd vdd pmos_lvt L=157n nfin=1 $ same as N17
N20 nbias nbias vss vss nmos_lvt L=480n nfin=1 $ sink diode, one of six, same L and density as the sink legs
N102 nbias nbias vss vss nmos_lvt L=480n nfin=1 $ same as N20
N103 nbias nbias vss vss nmos_lvt L=480n nfin=1 $ same as N20
N104 nbias nbias vss vss nmos_lvt L=480n nfin=1 $ same as N20
N105 nbias nbias vss vss nmos_lvt L=480n nfin=1 $ same as N20
N106 nbias nbias vss vss nmos_lvt L=480n nfin=1 $ same as N20

* bias density
* The diodes and every tail leg run at about 0.7 uA a fin at every trim. Single
* devices measured there give gm/Id 13 (sink, 2 Id/gm 0.15 V) and 14 (source,
* 0.14 V) at tt and 10 at ss, so 10 mV of threshold moves a current by 10 to 14%.
* Long channels keep that density on few fins. A higher density fails the 10%
* compliance at ss and 0.7 vdd.

* matching
* In this kit a threshold offset does not shrink with the device, so the copies that
* set up against dn (N17, the sink diode N20) and the two base legs are each split
* into equal devices of the same total fins. Each piece takes its own offset, and the
* up to dn mismatch that they leave falls by the square root of the count.

* reference loop
* N18 compares the sink diode's density at vref with the current that N90 copies from
* pbias, and N91 turns the difference at na back into pbias through the diode N92. na
* is the only high-impedance node of the loop and sits at the diode voltage, so N18
* sees the drain voltage of N20. From na the loop has a transconductance of about
* 70 uS, so Cn puts its crossing near 100 MHz, below the pole of pbias (N92 against
* the tail gates). From the supply ramp it settles without ringing at tt, ss, ff,
* slow-cold and fast-hot.
N18 na vref vss vss nmos_lvt L=480n nfin=2 $ copy of the sink diode at a third of its current
N90 na pbias vdd vdd pmos_lvt L=160n nfin=2 $ a third of N1, same density as N18
N91 pbias na vss vss nmos_lvt L=480n nfin=6 $ feedback, same density as the sink diode, so na sits at its voltage
N92 pbias pbias vdd vdd pmos_lvt L=160n nfin=6 $ pbias diode, same as N1
Cn na vss {100f*cscale} $ dominant pole of the reference loop

* start-up
* With no current nbias and vref sit at vss and na floats, so the loop also balances
* there, and from a low na it climbs out only on subthreshold currents. A skewed
* inverter senses nbias and lifts na through a follower until nbias passes about
* 0.22 V, well below its running level (0.32 to 0.44 V), and then stays off.
N93 sense nbias vdd vdd pmos_sram L=480n nfin=1 $ weak pull-up, under 0.5 uA while running
N94 sense nbias vss vss nmos_lvt L=160n nfin=4 $ strong pull-down sets the switch point near 0.22 V
N95 na sense kick vss nmos_lvt L=40n nfin=1 $ kick, lifts na to about a threshold below vdd, twice minimum length for low leakage
N96 kick en vdd vss nmos_lvt L=40n nfin=1 $ stops the kick while en is low, so it never fights N2

* enable
N22 enb en vss vss nmos_lvt L=20n nfin=1 $ minimum, static
N23 enb en vdd vdd pmos_lvt L=20n nfin=1 $ minimum, static
N24 pbias en vdd vdd pmos_lvt L=20n nfin=2 $ pulls the source gates off and stops the reference
N25 nbias enb vss vss nmos_lvt L=20n nfin=1 $ pulls the sink gates off
N2 na enb vss vss nmos_lvt L=20n nfin=1 $ holds na, which floats while the reference is off

* trim decode
* The legs are switched at the tails, so the density of every mirror stays the same
* at all trims. Legs give 25, 29, 34, 39, 45, 52, 61, 70 fins, steps of 14.6 to 17.2%.
N40 t1b t1 vss vss nmos_lvt L=20n nfin=1 $ minimum, static
N41 t1b t1 vdd vdd pmos_lvt L=20n nfin=1 $ minimum, static
N42 t2b t2 vss vss nmos_lvt L=20n nfin=1 $ same as N40
N43 t2b t2 vdd vdd pmos_lvt L=20n nfin=1 $ same as N41
N44 t3b t3 vss vss nmos_lvt L=20n nfin=1 $ same as N40
N45 t3b t3 vdd vdd pmos_lvt L=20n nfin=1 $ same as N41
N46 t4b t4 vss vss nmos_lvt L=20n nfin=1 $ same as N40
N47 t4b t4 vdd vdd pmos_lvt L=20n nfin=1 $ same as N41
N48 t5b t5 vss vss nmos_lvt L=20n nfin=1 $ same as N40
N49 t5b t5 vdd vdd pmos_lvt L=20n nfin=1 $ same as N41
N50 t6b t6 vss vss nmos_lvt L=20n nfin=1 $ same as N40
N51 t6b t6 vdd vdd pmos_lvt L=20n nfin=1 $ same as N41
N52 t7b t7 vss vss nmos_lvt L=20n nfin=1 $ same as N40
N53 t7b t7 vdd vdd pmos_lvt L=20n nfin=1 $ same as N41

* sink tail (up pulls out low)
N21 ntail nbias vss vss nmos_lvt L=480n nfin=5 $ base leg, one of five, 17 uA at tt in all, 1 fin is 0.7 uA
N107 ntail nbias vss vss nmos_lvt L=480n nfin=5 $ same as N21
N108 ntail nbias vss vss nmos_lvt L=480n nfin=5 $ same as N21
N109 ntail nbias vss vss nmos_lvt L=480n nfin=5 $ same as N21
N110 ntail nbias vss vss nmos_lvt L=480n nfin=5 $ same as N21
N3 ntail ng1 vss vss nmos_lvt L=480n nfin=4 $ 25 to 29 fins
N4 ntail ng2 vss vss nmos_lvt L=480n nfin=5 $ 29 to 34 fins
N5 ntail ng3 vss vss nmos_lvt L=480n nfin=5 $ 34 to 39 fins
N6 ntail ng4 vss vss nmos_lvt L=480n nfin=6 $ 39 to 45 fins
N7 ntail ng5 vss vss nmos_lvt L=480n nfin=7 $ 45 to 52 fins
N8 ntail ng6 vss vss nmos_lvt L=480n nfin=9 $ 52 to 61 fins
N9 ntail ng7 vss vss nmos_lvt L=480n nfin=9 $ 61 to 70 fins
N54 ng1 t1 nbias vss nmos_lvt L=20n nfin=1 $ gate switch, carries no static current
N55 ng1 t1b vss vss nmos_lvt L=20n nfin=1 $ holds an off leg's gate at vss
N56 ng2 t2 nbias vss nmos_lvt L=20n nfin=1 $ same as N54
N57 ng2 t2b vss vss nmos_lvt L=20n nfin=1 $ same as N55
N58 ng3 t3 nbias vss nmos_lvt L=20n nfin=1 $ same as N54
N59 ng3 t3b vss vss nmos_lvt L=20n nfin=1 $ same as N55
N60 ng4 t4 nbias vss nmos_lvt L=20n nfin=1 $ same as N54
N61 ng4 t4b vss vss nmos_lvt L=20n nfin=1 $ same as N55
N62 ng5 t5 nbias vss nmos_lvt L=20n nfin=1 $ same as N54
N63 ng5 t5b vss vss nmos_lvt L=20n nfin=1 $ same as N55
N64 ng6 t6 nbias vss nmos_lvt L=20n nfin=1 $ same as N54
N65 ng6 t6b vss vss nmos_lvt L=20n nfin=1 $ same as N55
N66 ng7 t7 nbias vss nmos_lvt L=20n nfin=1 $ same as N54
N67 ng7 t7b vss vss nmos_lvt L=20n nfin=1 $ same as N55

* source tail (dn pushes out high)
N19 ptail pbias vdd vdd pmos_lvt L=160n nfin=5 $ base leg, one of five, 17 uA at tt in all
N111 ptail pbias vdd vdd pmos_lvt L=160n nfin=5 $ same as N19
N112 ptail pbias vdd vdd pmos_lvt L=160n nfin=5 $ same as N19
N113 ptail pbias vdd vdd pmos_lvt L=160n nfin=5 $ same as N19
N114 ptail pbias vdd vdd pmos_lvt L=160n nfin=5 $ same as N19
N10 ptail pg1 vdd vdd pmos_lvt L=160n nfin=4 $ 25 to 29 fins
N11 ptail pg2 vdd vdd pmos_lvt L=160n nfin=5 $ 29 to 34 fins
N12 ptail pg3 vdd vdd pmos_lvt L=160n nfin=5 $ 34 to 39 fins
N13 ptail pg4 vdd vdd pmos_lvt L=160n nfin=6 $ 39 to 45 fins
N14 ptail pg5 vdd vdd pmos_lvt L=160n nfin=7 $ 45 to 52 fins
N15 ptail pg6 vdd vdd pmos_lvt L=160n nfin=9 $ 52 to 61 fins
N16 ptail pg7 vdd vdd pmos_lvt L=160n nfin=9 $ 61 to 70 fins
N68 pg1 t1b pbias vdd pmos_lvt L=20n nfin=1 $ gate switch, carries no static current
N69 pg1 t1 vdd vdd pmos_lvt L=20n nfin=1 $ holds an off leg's gate at vdd
N70 pg2 t2b pbias vdd pmos_lvt L=20n nfin=1 $ same as N68
N71 pg2 t2 vdd vdd pmos_lvt L=20n nfin=1 $ same as N69
N72 pg3 t3b pbias vdd pmos_lvt L=20n nfin=1 $ same as N68
N73 pg3 t3 vdd vdd pmos_lvt L=20n nfin=1 $ same as N69
N74 pg4 t4b pbias vdd pmos_lvt L=20n nfin=1 $ same as N68
N75 pg4 t4 vdd vdd pmos_lvt L=20n nfin=1 $ same as N69
N76 pg5 t5b pbias vdd pmos_lvt L=20n nfin=1 $ same as N68
N77 pg5 t5 vdd vdd pmos_lvt L=20n nfin=1 $ same as N69
N78 pg6 t6b pbias vdd pmos_lvt L=20n nfin=1 $ same as N68
N79 pg6 t6 vdd vdd pmos_lvt L=20n nfin=1 $ same as N69
N80 pg7 t7b pbias vdd pmos_lvt L=20n nfin=1 $ same as N68
N81 pg7 t7 vdd vdd pmos_lvt L=20n nfin=1 $ same as N69

* switch drivers
* An always-on transmission gate stands in for the inverter delay, so each
* switch and its dummy move at the same time on both sides.
N26 upb up vss vss nmos_lvt L=20n nfin=3 $ drives the sink dummy switch
N27 upb up vdd vdd pmos_lvt L=20n nfin=3 $ same as N26
N28 ups vdd up vss nmos_lvt L=20n nfin=1 $ pass gate to the sink switch, one fin matches the delay of N26, N27
N29 ups vss up vdd pmos_lvt L=20n nfin=1 $ same as N28
N30 dnb dn vss vss nmos_lvt L=20n nfin=3 $ drives the source switch
N31 dnb dn vdd vdd pmos_lvt L=20n nfin=4 $ quick rise of dnb trims the source pulse to the sink pulse
N32 dns vdd dn vss nmos_lvt L=20n nfin=1 $ pass gate to the source dummy, one fin matches the delay of N30, N31
N33 dns vss dn vdd pmos_lvt L=20n nfin=1 $ same as N32

* steering
N34 out ups ntail vss nmos_lvt L=20n nfin=16 $ small drop at 0.3 vdd, and its overlap charge evens out that of N37
N35 dum upb ntail vss nmos_lvt L=20n nfin=16 $ same as N34 so ntail sees one load
N37 out dnb ptail vdd pmos_lvt L=20n nfin=20 $ small drop at 0.7 vdd, where the source tail has least room
N38 dum dns ptail vdd pmos_lvt L=20n nfin=20 $ same as N37 so ptail sees one load

* dummy buffer
* A two-stage amplifier holds dum at out, so each tail's drain stays at out while
* it is steered away. The off currents of the two tails cancel in dum only up to
* their mismatch, and the second stage can pull up no more than the current of N88.
* The load is therefore sized to carry the sink tail's excess over the source tail
* with the pump idle, which reached 17 uA at ff with all legs on over the mismatch
* seeds. With 4 fins a larger excess held dum near vss, the only operating point.
N82 btail pbias vdd vdd pmos_lvt L=160n nfin=2 $ 1.4 uA from pbias
N83 bx dum btail vdd pmos_slvt L=40n nfin=4 $ input pair, low threshold for headroom up to 0.6 vdd
N84 bo out btail vdd pmos_slvt L=40n nfin=4 $ same as N83
N85 bx bx vss vss nmos_lvt L=160n nfin=1 $ mirror load
N86 bo bx vss vss nmos_lvt L=160n nfin=1 $ same as N85
N87 dum bo vss vss nmos_lvt L=160n nfin=32 $ second stage, 32 times N85 to match N88 with no offset
N88 dum pbias vdd vdd pmos_lvt L=160n nfin=32 $ 22 uA load from pbias at tt
Cc bo dum {100f*cscale} $ Miller compensation
Cd dum vss {100f*cscale} $ holds dum against the tail current while only one side is steered

* wire load
Cw_vref vref vss {cwire}
Cw_na na vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_sense sense vss {cwire}
Cw_kick kick vss {cwire}
Cw_enb enb vss {cwire}
Cw_t1b t1b vss {cwire}
Cw_t2b t2b vss {cwire}
Cw_t3b t3b vss {cwire}
Cw_t4b t4b vss {cwire}
Cw_t5b t5b vss {cwire}
Cw_t6b t6b vss {cwire}
Cw_t7b t7b vss {cwire}
Cw_ng1 ng1 vss {cwire}
Cw_ng2 ng2 vss {cwire}
Cw_ng3 ng3 vss {cwire}
Cw_ng4 ng4 vss {cwire}
Cw_ng5 ng5 vss {cwire}
Cw_ng6 ng6 vss {cwire}
Cw_ng7 ng7 vss {cwire}
Cw_pg1 pg1 vss {cwire}
Cw_pg2 pg2 vss {cwire}
Cw_pg3 pg3 vss {cwire}
Cw_pg4 pg4 vss {cwire}
Cw_pg5 pg5 vss {cwire}
Cw_pg6 pg6 vss {cwire}
Cw_pg7 pg7 vss {cwire}
Cw_ptail ptail vss {cwire}
Cw_ntail ntail vss {cwire}
Cw_upb upb vss {cwire}
Cw_ups ups vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_dns dns vss {cwire}
Cw_dum dum vss {cwire}
Cw_btail btail vss {cwire}
Cw_bx bx vss {cwire}
Cw_bo bo vss {cwire}
Cw_out out vss {cwire}
.ends jt_cp
