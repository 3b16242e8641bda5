* monitor sample clock divider
.subckt jt_tspc8 in out vdd vss

* first stage, clocked by the PLL output
* This stage has no keepers. Its phases are 100 ps at most, and at ff and 125 C
* its nodes take over 700 ps to leak by a tenth of vdd.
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

* second stage keepers
* q1 floats high at about 0.8 vdd for up to 100 ps of each high phase, and at
* that gate level N12 and N13 leak strongly at ff and 125 C. The keepers hold
* a2, b2 and q2 against this through phases of up to 200 ps. Each keeper is
* off while a driver moves its node, so none of them has to be weak.
N32 ab2 a2 vdd vdd pmos_lvt L=20n nfin=1 $ keeper inverter, smallest device
N33 ab2 a2 vss vss nmos_lvt L=20n nfin=1 $ keeper inverter, smallest device
N34 a2 ab2 e2 vss nmos_lvt L=20n nfin=1 $ smallest, footed by N15 so it never fights the pull-up
N35 bb2 b2 vdd vdd pmos_lvt L=20n nfin=1 $ keeper inverter, smallest device
N36 bb2 b2 vss vss nmos_lvt L=20n nfin=1 $ keeper inverter, smallest device
N37 b2 bb2 e2 vss nmos_lvt L=20n nfin=1 $ smallest, footed by N15 so it never fights the precharge
N38 kb2 a2 vdd vdd pmos_lvt L=20n nfin=1 $ smallest, off while a2 is high so it never fights the evaluation
N39 b2 bb2 kb2 vdd pmos_lvt L=20n nfin=1 $ smallest, off once b2 is low
N40 qb2 q2 vdd vdd pmos_lvt L=20n nfin=1 $ keeper inverter, smallest device
N41 qb2 q2 vss vss nmos_lvt L=20n nfin=1 $ keeper inverter, smallest device
N42 f2 qb2 vss vss nmos_lvt L=20n nfin=1 $ smallest, through N17 so it never fights q2 rising
N43 kq2 q1 vdd vdd pmos_lvt L=20n nfin=1 $ smallest, off while q1 is high so it never fights q2 falling
N44 q2 qb2 kq2 vdd pmos_lvt L=20n nfin=1 $ smallest, off once q2 is low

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

* third stage keepers
* These match the second stage's keepers, with ob from the output buffer as
* the inverse of q3.
N45 ab3 a3 vdd vdd pmos_lvt L=20n nfin=1 $ keeper inverter, smallest device
N46 ab3 a3 vss vss nmos_lvt L=20n nfin=1 $ keeper inverter, smallest device
N47 a3 ab3 e3 vss nmos_lvt L=20n nfin=1 $ smallest, footed by N24 so it never fights the pull-up
N48 bb3 b3 vdd vdd pmos_lvt L=20n nfin=1 $ keeper inverter, smallest device
N49 bb3 b3 vss vss nmos_lvt L=20n nfin=1 $ keeper inverter, smallest device
N50 b3 bb3 e3 vss nmos_lvt L=20n nfin=1 $ smallest, footed by N24 so it never fights the precharge
N51 kb3 a3 vdd vdd pmos_lvt L=20n nfin=1 $ smallest, off while a3 is high so it never fights the evaluation
N52 b3 bb3 kb3 vdd pmos_lvt L=20n nfin=1 $ smallest, off once b3 is low
N53 f3 ob vss vss nmos_lvt L=20n nfin=1 $ smallest, through N26 so it never fights q3 rising
N54 kq3 q2 vdd vdd pmos_lvt L=20n nfin=1 $ smallest, off while q2 is high so it never fights q3 falling
N55 q3 ob kq3 vdd pmos_lvt L=20n nfin=1 $ smallest, off once q3 is low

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
Cw_ab2 ab2 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_kb2 kb2 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_kq2 kq2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_ab3 ab3 vss {cwire}
Cw_bb3 bb3 vss {cwire}
Cw_kb3 kb3 vss {cwire}
Cw_kq3 kq3 vss {cwire}
Cw_ob ob vss {cwire}
Cw_out out vss {cwire}
.ends jt_tspc8
