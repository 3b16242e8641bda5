* monitor sample clock divider
.subckt jt_tspc8 in out vdd vss

* first stage, clocked by the PLL output
N1 a1 q1 vss vss nmos_lvt L=20n nfin=2 $ input stage at 7.3 GHz with margin at ss
N2 p1 q1 vdd vdd pmos_lvt L=20n nfin=2 $ input stage at 7.3 GHz with margin at ss
N3 a1 in p1 vdd pmos_lvt L=20n nfin=2 $ input stage at 7.3 GHz with margin at ss
N4 b1 in vdd vdd pmos_lvt L=20n nfin=2 $ precharge within a 68 ps low phase at ss
N5 b1 a1 e1 vss nmos_lvt L=20n nfin=2 $ evaluate within a 68 ps high phase at ss
N6 e1 in vss vss nmos_lvt L=20n nfin=2 $ evaluate within a 68 ps high phase at ss
N7 q1 b1 vdd vdd pmos_lvt L=20n nfin=2 $ drives the second stage's clock gates
N8 q1 b1 f1 vss nmos_lvt L=20n nfin=2 $ drives the second stage's clock gates
N9 f1 in vss vss nmos_lvt L=20n nfin=2 $ drives the second stage's clock gates

* second stage at half rate
N10 a2 q2 vss vss nmos_lvt L=20n nfin=1 $ half rate, smallest device
N11 p2 q2 vdd vdd pmos_lvt L=20n nfin=1 $ half rate, smallest device
N12 a2 q1 p2 vdd pmos_lvt L=20n nfin=1 $ half rate, smallest device
N13 b2 q1 vdd vdd pmos_lvt L=20n nfin=1 $ half rate, smallest device
N14 b2 a2 e2 vss nmos_lvt L=20n nfin=1 $ half rate, smallest device
N15 e2 q1 vss vss nmos_lvt L=20n nfin=1 $ half rate, smallest device
N16 q2 b2 vdd vdd pmos_lvt L=20n nfin=1 $ half rate, smallest device
N17 q2 b2 f2 vss nmos_lvt L=20n nfin=1 $ half rate, smallest device
N18 f2 q1 vss vss nmos_lvt L=20n nfin=1 $ half rate, smallest device

* third stage at quarter rate
N19 a3 q3 vss vss nmos_lvt L=20n nfin=1 $ quarter rate, smallest device
N20 p3 q3 vdd vdd pmos_lvt L=20n nfin=1 $ quarter rate, smallest device
N21 a3 q2 p3 vdd pmos_lvt L=20n nfin=1 $ quarter rate, smallest device
N22 b3 q2 vdd vdd pmos_lvt L=20n nfin=1 $ quarter rate, smallest device
N23 b3 a3 e3 vss nmos_lvt L=20n nfin=1 $ quarter rate, smallest device
N24 e3 q2 vss vss nmos_lvt L=20n nfin=1 $ quarter rate, smallest device
N25 q3 b3 vdd vdd pmos_lvt L=20n nfin=1 $ quarter rate, smallest device
N26 q3 b3 f3 vss nmos_lvt L=20n nfin=1 $ quarter rate, smallest device
N27 f3 q2 vss vss nmos_lvt L=20n nfin=1 $ quarter rate, smallest device

* output buffer
N28 ob q3 vdd vdd pmos_lvt L=20n nfin=2 $ one small load on the dynamic node q3
N29 ob q3 vss vss nmos_lvt L=20n nfin=2 $ one small load on the dynamic node q3
N30 out ob vdd vdd pmos_lvt L=20n nfin=6 $ two sampler clocks and clk_smp with even edges
N31 out ob vss vss nmos_lvt L=20n nfin=6 $ two sampler clocks and clk_smp with even edges

* wire load
Cw_a1 a1 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_ob ob vss {cwire}
Cw_out out vss {cwire}
.ends jt_tspc8
