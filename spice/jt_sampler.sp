* monitor sampling flop
.subckt jt_sampler d ck q vdd vss

* local clock phases
N1 ckb ck vdd vdd pmos_lvt L=20n nfin=2 $ one small load on the sample clock
N2 ckb ck vss vss nmos_lvt L=20n nfin=2 $ one small load on the sample clock
N3 ckt ckb vdd vdd pmos_lvt L=20n nfin=2 $ drives four clock gates with a sharp edge
N4 ckt ckb vss vss nmos_lvt L=20n nfin=2 $ drives four clock gates with a sharp edge

* master, open while ck is low
N5 m1 d vdd vdd pmos_lvt L=20n nfin=2 $ data input, follows a 20 ps edge
N6 mb ckt m1 vdd pmos_lvt L=20n nfin=2 $ data input, follows a 20 ps edge
N7 mb ckb m2 vss nmos_lvt L=20n nfin=2 $ data input, follows a 20 ps edge
N8 m2 d vss vss nmos_lvt L=20n nfin=2 $ data input, follows a 20 ps edge
N9 m mb vdd vdd pmos_lvt L=20n nfin=2 $ regenerative loop, sets the resolution time
N10 m mb vss vss nmos_lvt L=20n nfin=2 $ regenerative loop, sets the resolution time
N11 k1 m vdd vdd pmos_lvt L=20n nfin=2 $ regenerative loop, as strong as the forward inverter
N12 mb ckb k1 vdd pmos_lvt L=20n nfin=2 $ regenerative loop, as strong as the forward inverter
N13 mb ckt k2 vss nmos_lvt L=20n nfin=2 $ regenerative loop, as strong as the forward inverter
N14 k2 m vss vss nmos_lvt L=20n nfin=2 $ regenerative loop, as strong as the forward inverter

* slave, open while ck is high
N15 s1 m vdd vdd pmos_lvt L=20n nfin=1 $ q has a whole sample period to settle
N16 qb ckb s1 vdd pmos_lvt L=20n nfin=1 $ q has a whole sample period to settle
N17 qb ckt s2 vss nmos_lvt L=20n nfin=1 $ q has a whole sample period to settle
N18 s2 m vss vss nmos_lvt L=20n nfin=1 $ q has a whole sample period to settle
N19 q qb vdd vdd pmos_lvt L=20n nfin=2 $ drives one flop input of the counters
N20 q qb vss vss nmos_lvt L=20n nfin=2 $ drives one flop input of the counters
N21 k3 q vdd vdd pmos_lvt L=20n nfin=1 $ keeper, smallest
N22 qb ckt k3 vdd pmos_lvt L=20n nfin=1 $ keeper, smallest
N23 qb ckb k4 vss nmos_lvt L=20n nfin=1 $ keeper, smallest
N24 k4 q vss vss nmos_lvt L=20n nfin=1 $ keeper, smallest

* wire load
Cw_ckb ckb vss {cwire}
Cw_ckt ckt vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_mb mb vss {cwire}
Cw_m m vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_k2 k2 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_qb qb vss {cwire}
Cw_q q vss {cwire}
Cw_k3 k3 vss {cwire}
Cw_k4 k4 vss {cwire}
.ends jt_sampler
