* jabtick bang-bang detector
.subckt jt_bbpd clk d os0 os1 os2 os3 q vdd vss

* buffer the clock
N1 clkn clk vss vss nmos_lvt L=20n nfin=2 $ small load on the shared ref_d net, same as the data input
N2 clkn clk vdd vdd pmos_lvt L=20n nfin=2 $ small load on the shared ref_d net, same as the data input
N3 clkp clkn vss vss nmos_lvt L=20n nfin=3 $ turns the tail on, small so that the trim capacitors on clkn set the delay
N4 clkp clkn vdd vdd pmos_lvt L=20n nfin=4 $ drives the tail, its dummy and four precharge gates

* trim the offset
N49 trim0 clkn trim0 vss nmos_lvt L=40n nfin=7 $ LSB gate capacitor, about 2.6 ps at every corner, so that 15 steps span the pump's balance over mismatch seeds at ff with room on both sides while the largest step at ss stays near 3 ps
N50 trim1 clkn trim1 vss nmos_lvt L=40n nfin=12 $ gate capacitors rather than MIM, because their span moves under 6% over the corners where a MIM trim's moved 2.8 times, and at L = 40n because at 20n the detector's probes at ff stopped with a time step too small
N51 trim2 clkn trim2 vss nmos_lvt L=40n nfin=24 $ twice N50
N52 trim3 clkn trim3 vss nmos_lvt L=40n nfin=48 $ twice N51
N5 trim0 os0 vss vss nmos_lvt L=20n nfin=4 $ about one switch fin to two gate fins, so on-resistance times capacitance stays well under the edge
N6 trim1 os1 vss vss nmos_lvt L=20n nfin=6 $ as N5
N7 trim2 os2 vss vss nmos_lvt L=20n nfin=12 $ as N5
N8 trim3 os3 vss vss nmos_lvt L=20n nfin=24 $ as N5

* delay the data
N9 dly1 d vss vss nmos_lvt L=20n nfin=2 $ same input load as the clock buffer
N10 dly1 d vdd vdd pmos_lvt L=20n nfin=2 $ same input load as the clock buffer
N11 dly2 dly1 vss vss nmos_lvt L=20n nfin=2 $ sets the data delay that matches the StrongARM integration time
N12 dly2 dly1 vdd vdd pmos_lvt L=20n nfin=2 $ sets the data delay that matches the StrongARM integration time

* copy the clock buffer at code 6, and shift it about one code later
N13 dn dly2 vss vss nmos_lvt L=20n nfin=2 $ copy of N1
N14 dn dly2 vdd vdd pmos_lvt L=20n nfin=2 $ copy of N2
N15 dp dn vss vss nmos_lvt L=20n nfin=3 $ copy of N3
N16 dp dn vdd vdd pmos_lvt L=20n nfin=4 $ copy of N4
N53 replica0 dn replica0 vss nmos_lvt L=40n nfin=7 $ copy of N49
N54 replica1 dn replica1 vss nmos_lvt L=40n nfin=12 $ copy of N50
N55 replica2 dn replica2 vss nmos_lvt L=40n nfin=24 $ copy of N51
N56 replica3 dn replica3 vss nmos_lvt L=40n nfin=48 $ copy of N52
N17 replica0 vss vss vss nmos_lvt L=20n nfin=4 $ copy of N5, held off
N18 replica1 vdd vss vss nmos_lvt L=20n nfin=6 $ copy of N6, held on
N19 replica2 vdd vss vss nmos_lvt L=20n nfin=12 $ copy of N7, held on
N20 replica3 vss vss vss nmos_lvt L=20n nfin=24 $ copy of N8, held off
N57 vss dn vss vss nmos_lvt L=40n nfin=5 $ fixed gate capacitor worth about one code, which puts the span's middle near +3 ps at ff, the middle of the pump's balance over mismatch seeds
N21 vss clkn vss vss nmos_lvt L=20n nfin=8 $ matches the load of N24 on dn
N22 vss clkp vss vss nmos_lvt L=20n nfin=4 $ with the tail, matches the load of N25 on dp
N23 vdd dp vdd vdd pmos_lvt L=20n nfin=4 $ matches the four precharge gates on clkp

* sense and regenerate
N24 xp dn tail vss nmos_lvt L=20n nfin=8 $ input pair, eight fins so that latch and keeper mismatch refers to under 0.5 ps
N25 xn dp tail vss nmos_lvt L=20n nfin=8 $ input pair, eight fins so that latch and keeper mismatch refers to under 0.5 ps
N26 tail clkp vss vss nmos_lvt L=20n nfin=4 $ tail, half the pair width to keep the load on clkp small
N27 xn vdd tail vss nmos_lvt L=20n nfin=1 $ keeps a path to ground on the losing side once dp or dn reaches a rail, which otherwise leaves the outputs stuck near mid-rail
N28 xp vdd tail vss nmos_lvt L=20n nfin=1 $ keeps a path to ground on the losing side once dp or dn reaches a rail, which otherwise leaves the outputs stuck near mid-rail
N29 setn resetn xn vss nmos_lvt L=20n nfin=2 $ latch pair, regeneration within about 30 ps
N30 resetn setn xp vss nmos_lvt L=20n nfin=2 $ latch pair, regeneration within about 30 ps
N31 setn resetn vdd vdd pmos_lvt L=20n nfin=2 $ latch pair, regeneration within about 30 ps
N32 resetn setn vdd vdd pmos_lvt L=20n nfin=2 $ latch pair, regeneration within about 30 ps
N33 setn clkp vdd vdd pmos_lvt L=20n nfin=1 $ precharge, 150 ps or more to restore
N34 resetn clkp vdd vdd pmos_lvt L=20n nfin=1 $ precharge, 150 ps or more to restore
N35 xn clkp vdd vdd pmos_lvt L=20n nfin=1 $ precharge of the pair drains against memory
N36 xp clkp vdd vdd pmos_lvt L=20n nfin=1 $ precharge of the pair drains against memory

* invert the outputs
N37 set setn vss vss nmos_lvt L=20n nfin=1 $ minimum, the same load on setn whatever q holds
N38 set setn vdd vdd pmos_lvt L=20n nfin=1 $ minimum, the same load on setn whatever q holds
N39 reset resetn vss vss nmos_lvt L=20n nfin=1 $ minimum, the same load on resetn whatever q holds
N40 reset resetn vdd vdd pmos_lvt L=20n nfin=1 $ minimum, the same load on resetn whatever q holds

* hold the decision
N41 pullq reset vdd vdd pmos_lvt L=20n nfin=2 $ stacked pull-up, doubled
N42 q qb pullq vdd pmos_lvt L=20n nfin=2 $ stacked pull-up, doubled
N43 q reset vss vss nmos_lvt L=20n nfin=1 $ minimum
N44 q qb vss vss nmos_lvt L=20n nfin=1 $ minimum
N45 pullqb set vdd vdd pmos_lvt L=20n nfin=2 $ stacked pull-up, doubled
N46 qb q pullqb vdd pmos_lvt L=20n nfin=2 $ stacked pull-up, doubled
N47 qb set vss vss nmos_lvt L=20n nfin=1 $ minimum
N48 qb q vss vss nmos_lvt L=20n nfin=1 $ minimum

* add wire loads
Cw_clkn clkn vss {cwire}
Cw_clkp clkp vss {cwire}
Cw_trim0 trim0 vss {cwire}
Cw_trim1 trim1 vss {cwire}
Cw_trim2 trim2 vss {cwire}
Cw_trim3 trim3 vss {cwire}
Cw_dly1 dly1 vss {cwire}
Cw_dly2 dly2 vss {cwire}
Cw_dn dn vss {cwire}
Cw_dp dp vss {cwire}
Cw_replica0 replica0 vss {cwire}
Cw_replica1 replica1 vss {cwire}
Cw_replica2 replica2 vss {cwire}
Cw_replica3 replica3 vss {cwire}
Cw_tail tail vss {cwire}
Cw_xn xn vss {cwire}
Cw_xp xp vss {cwire}
Cw_setn setn vss {cwire}
Cw_resetn resetn vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_set set vss {cwire}
Cw_reset reset vss {cwire}
Cw_pullq pullq vss {cwire}
Cw_pullqb pullqb vss {cwire}
.ends jt_bbpd
