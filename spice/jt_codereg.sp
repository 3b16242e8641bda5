* jt_codereg DTC code register
.subckt jt_codereg d0 d1 d2 d3 d4 d5 d6 clk rst_n q0 q1 q2 q3 q4 q5 q6 vdd vss

* Buffer the clock. The flops' clock ckt is clk or not rst_n, so reset holds the masters open on the
* logic's reset code and its release loads that code, which the first reference edge then meets.
Nca_p ckn clk vdd vdd pmos_lvt L=20n nfin=2 $ the only load on ref_d, which also clocks the PFD and BBPD
Nca_n ckn clk vss vss nmos_lvt L=20n nfin=2 $ as Nca_p
Nct_p ckt ckn vdd vdd pmos_lvt L=20n nfin=6 $ drives 28 clock gates and Ncb
Nrt_p ckt rst_n vdd vdd pmos_lvt L=20n nfin=1 $ minimum, holds ckt high only while reset lasts
Nct_n ckt ckn nrt vss nmos_lvt L=20n nfin=8 $ two in series, wider than the 6-fin pull-up for the capture edge
Nrt_n nrt rst_n vss vss nmos_lvt L=20n nfin=8 $ as Nct_n, on at every edge after reset
Ncb_p ckb ckt vdd vdd pmos_lvt L=20n nfin=6 $ drives 28 clock gates
Ncb_n ckb ckt vss vss nmos_lvt L=20n nfin=6 $ as Ncb_p

* The flops take d on the falling edge of clk because the DTC's code may change only while its chain is low.
* Every latch node has a clocked keeper because a floating node leaks away within a few hundred ps at ff and 125 C.

* bit 0 master, open while clk is high
Nmd0_p mp0 d0 vdd vdd pmos_lvt L=20n nfin=1 $ minimum, d settles at least 300 ps ahead of the edge
Nmc0_p mb0 ckb mp0 vdd pmos_lvt L=20n nfin=1 $ minimum, in series with Nmd0_p
Nmc0_n mb0 ckt mn0 vss nmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmd0_n mn0 d0 vss vss nmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmi0_p m0 mb0 vdd vdd pmos_lvt L=20n nfin=1 $ minimum, drives the slave input and a keeper
Nmi0_n m0 mb0 vss vss nmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmk0_p kmp0 m0 vdd vdd pmos_lvt L=20n nfin=1 $ keeper, minimum
Nmg0_p mb0 ckt kmp0 vdd pmos_lvt L=20n nfin=1 $ keeper, minimum
Nmg0_n mb0 ckb kmn0 vss nmos_lvt L=20n nfin=1 $ keeper, minimum
Nmk0_n kmn0 m0 vss vss nmos_lvt L=20n nfin=1 $ keeper, minimum

* bit 0 slave, open while clk is low
Nsd0_p sp0 m0 vdd vdd pmos_lvt L=20n nfin=1 $ minimum, sb carries at most eight fins of gate
Nsc0_p sb0 ckt sp0 vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc0_n sb0 ckb sn0 vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsd0_n sn0 m0 vss vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsi0_p s0 sb0 vdd vdd pmos_lvt L=20n nfin=1 $ minimum, feeds the keeper only
Nsi0_n s0 sb0 vss vss nmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsk0_p ksp0 s0 vdd vdd pmos_lvt L=20n nfin=1 $ keeper, minimum
Nsg0_p sb0 ckb ksp0 vdd pmos_lvt L=20n nfin=1 $ keeper, minimum
Nsg0_n sb0 ckt ksn0 vss nmos_lvt L=20n nfin=1 $ keeper, minimum
Nsk0_n ksn0 s0 vss vss nmos_lvt L=20n nfin=1 $ keeper, minimum

* bit 0 output
Nob0_p o0 sb0 vdd vdd pmos_lvt L=20n nfin=1 $ minimum, light load on the latch node
Nob0_n o0 sb0 vss vss nmos_lvt L=20n nfin=1 $ as Nob0_p
Npd0_p p0 o0 vdd vdd pmos_lvt L=20n nfin=1 $ minimum
Npd0_n p0 o0 vss vss nmos_lvt L=20n nfin=1 $ as Npd0_p
Nq0_p q0 p0 vdd vdd pmos_lvt L=20n nfin=1 $ minimum for 16 switch fins, as fast as the larger bits
Nq0_n q0 p0 vss vss nmos_lvt L=20n nfin=1 $ as Nq0_p

* bit 1 master, open while clk is high
Nmd1_p mp1 d1 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmc1_p mb1 ckb mp1 vdd pmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmc1_n mb1 ckt mn1 vss nmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmd1_n mn1 d1 vss vss nmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmi1_p m1 mb1 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmi1_n m1 mb1 vss vss nmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmk1_p kmp1 m1 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg1_p mb1 ckt kmp1 vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg1_n mb1 ckb kmn1 vss nmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmk1_n kmn1 m1 vss vss nmos_lvt L=20n nfin=1 $ as Nmk0_p

* bit 1 slave, open while clk is low
Nsd1_p sp1 m1 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc1_p sb1 ckt sp1 vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc1_n sb1 ckb sn1 vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsd1_n sn1 m1 vss vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsi1_p s1 sb1 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsi1_n s1 sb1 vss vss nmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsk1_p ksp1 s1 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg1_p sb1 ckb ksp1 vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg1_n sb1 ckt ksn1 vss nmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsk1_n ksn1 s1 vss vss nmos_lvt L=20n nfin=1 $ as Nsk0_p

* bit 1 output
Nob1_p o1 sb1 vdd vdd pmos_lvt L=20n nfin=1 $ minimum, light load on the latch node
Nob1_n o1 sb1 vss vss nmos_lvt L=20n nfin=1 $ as Nob1_p
Npd1_p p1 o1 vdd vdd pmos_lvt L=20n nfin=1 $ minimum
Npd1_n p1 o1 vss vss nmos_lvt L=20n nfin=1 $ as Npd1_p
Nq1_p q1 p1 vdd vdd pmos_lvt L=20n nfin=2 $ 24 switch fins in the DTC, about ten to one for even edges
Nq1_n q1 p1 vss vss nmos_lvt L=20n nfin=2 $ as Nq1_p

* bit 2 master, open while clk is high
Nmd2_p mp2 d2 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmc2_p mb2 ckb mp2 vdd pmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmc2_n mb2 ckt mn2 vss nmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmd2_n mn2 d2 vss vss nmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmi2_p m2 mb2 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmi2_n m2 mb2 vss vss nmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmk2_p kmp2 m2 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg2_p mb2 ckt kmp2 vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg2_n mb2 ckb kmn2 vss nmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmk2_n kmn2 m2 vss vss nmos_lvt L=20n nfin=1 $ as Nmk0_p

* bit 2 slave, open while clk is low
Nsd2_p sp2 m2 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc2_p sb2 ckt sp2 vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc2_n sb2 ckb sn2 vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsd2_n sn2 m2 vss vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsi2_p s2 sb2 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsi2_n s2 sb2 vss vss nmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsk2_p ksp2 s2 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg2_p sb2 ckb ksp2 vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg2_n sb2 ckt ksn2 vss nmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsk2_n ksn2 s2 vss vss nmos_lvt L=20n nfin=1 $ as Nsk0_p

* bit 2 output
Nob2_p o2 sb2 vdd vdd pmos_lvt L=20n nfin=1 $ minimum, light load on the latch node
Nob2_n o2 sb2 vss vss nmos_lvt L=20n nfin=1 $ as Nob2_p
Npd2_p p2 o2 vdd vdd pmos_lvt L=20n nfin=1 $ minimum
Npd2_n p2 o2 vss vss nmos_lvt L=20n nfin=1 $ as Npd2_p
Nq2_p q2 p2 vdd vdd pmos_lvt L=20n nfin=4 $ 48 switch fins in the DTC, about ten to one for even edges
Nq2_n q2 p2 vss vss nmos_lvt L=20n nfin=4 $ as Nq2_p

* bit 3 master, open while clk is high
Nmd3_p mp3 d3 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmc3_p mb3 ckb mp3 vdd pmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmc3_n mb3 ckt mn3 vss nmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmd3_n mn3 d3 vss vss nmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmi3_p m3 mb3 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmi3_n m3 mb3 vss vss nmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmk3_p kmp3 m3 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg3_p mb3 ckt kmp3 vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg3_n mb3 ckb kmn3 vss nmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmk3_n kmn3 m3 vss vss nmos_lvt L=20n nfin=1 $ as Nmk0_p

* bit 3 slave, open while clk is low
Nsd3_p sp3 m3 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc3_p sb3 ckt sp3 vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc3_n sb3 ckb sn3 vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsd3_n sn3 m3 vss vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsi3_p s3 sb3 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsi3_n s3 sb3 vss vss nmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsk3_p ksp3 s3 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg3_p sb3 ckb ksp3 vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg3_n sb3 ckt ksn3 vss nmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsk3_n ksn3 s3 vss vss nmos_lvt L=20n nfin=1 $ as Nsk0_p

* bit 3 output
Nob3_p o3 sb3 vdd vdd pmos_lvt L=20n nfin=1 $ minimum, light load on the latch node
Nob3_n o3 sb3 vss vss nmos_lvt L=20n nfin=1 $ as Nob3_p
Npd3_p p3 o3 vdd vdd pmos_lvt L=20n nfin=2 $ about a quarter of the driver
Npd3_n p3 o3 vss vss nmos_lvt L=20n nfin=2 $ as Npd3_p
Nq3_p q3 p3 vdd vdd pmos_lvt L=20n nfin=8 $ 84 switch fins in the DTC, about ten to one for even edges
Nq3_n q3 p3 vss vss nmos_lvt L=20n nfin=8 $ as Nq3_p

* bit 4 master, open while clk is high
Nmd4_p mp4 d4 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmc4_p mb4 ckb mp4 vdd pmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmc4_n mb4 ckt mn4 vss nmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmd4_n mn4 d4 vss vss nmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmi4_p m4 mb4 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmi4_n m4 mb4 vss vss nmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmk4_p kmp4 m4 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg4_p mb4 ckt kmp4 vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg4_n mb4 ckb kmn4 vss nmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmk4_n kmn4 m4 vss vss nmos_lvt L=20n nfin=1 $ as Nmk0_p

* bit 4 slave, open while clk is low
Nsd4_p sp4 m4 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc4_p sb4 ckt sp4 vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc4_n sb4 ckb sn4 vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsd4_n sn4 m4 vss vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsi4_p s4 sb4 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsi4_n s4 sb4 vss vss nmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsk4_p ksp4 s4 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg4_p sb4 ckb ksp4 vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg4_n sb4 ckt ksn4 vss nmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsk4_n ksn4 s4 vss vss nmos_lvt L=20n nfin=1 $ as Nsk0_p

* bit 4 output
Nob4_p o4 sb4 vdd vdd pmos_lvt L=20n nfin=1 $ minimum, light load on the latch node
Nob4_n o4 sb4 vss vss nmos_lvt L=20n nfin=1 $ as Nob4_p
Npd4_p p4 o4 vdd vdd pmos_lvt L=20n nfin=4 $ about a quarter of the driver
Npd4_n p4 o4 vss vss nmos_lvt L=20n nfin=4 $ as Npd4_p
Nq4_p q4 p4 vdd vdd pmos_lvt L=20n nfin=16 $ 168 switch fins in the DTC, about ten to one for even edges
Nq4_n q4 p4 vss vss nmos_lvt L=20n nfin=16 $ as Nq4_p

* bit 5 master, open while clk is high
Nmd5_p mp5 d5 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmc5_p mb5 ckb mp5 vdd pmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmc5_n mb5 ckt mn5 vss nmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmd5_n mn5 d5 vss vss nmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmi5_p m5 mb5 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmi5_n m5 mb5 vss vss nmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmk5_p kmp5 m5 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg5_p mb5 ckt kmp5 vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg5_n mb5 ckb kmn5 vss nmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmk5_n kmn5 m5 vss vss nmos_lvt L=20n nfin=1 $ as Nmk0_p

* bit 5 slave, open while clk is low
Nsd5_p sp5 m5 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc5_p sb5 ckt sp5 vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc5_n sb5 ckb sn5 vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsd5_n sn5 m5 vss vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsi5_p s5 sb5 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsi5_n s5 sb5 vss vss nmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsk5_p ksp5 s5 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg5_p sb5 ckb ksp5 vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg5_n sb5 ckt ksn5 vss nmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsk5_n ksn5 s5 vss vss nmos_lvt L=20n nfin=1 $ as Nsk0_p

* bit 5 output
Nob5_p o5 sb5 vdd vdd pmos_lvt L=20n nfin=2 $ about a quarter of the predriver, 4 fins on the latch node
Nob5_n o5 sb5 vss vss nmos_lvt L=20n nfin=2 $ as Nob5_p
Npd5_p p5 o5 vdd vdd pmos_lvt L=20n nfin=8 $ about a quarter of the driver
Npd5_n p5 o5 vss vss nmos_lvt L=20n nfin=8 $ as Npd5_p
Nq5_p q5 p5 vdd vdd pmos_lvt L=20n nfin=32 $ 336 switch fins in the DTC, about ten to one for even edges
Nq5_n q5 p5 vss vss nmos_lvt L=20n nfin=32 $ as Nq5_p

* bit 6 master, open while clk is high
Nmd6_p mp6 d6 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmc6_p mb6 ckb mp6 vdd pmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmc6_n mb6 ckt mn6 vss nmos_lvt L=20n nfin=1 $ as Nmc0_p
Nmd6_n mn6 d6 vss vss nmos_lvt L=20n nfin=1 $ as Nmd0_p
Nmi6_p m6 mb6 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmi6_n m6 mb6 vss vss nmos_lvt L=20n nfin=1 $ as Nmi0_p
Nmk6_p kmp6 m6 vdd vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg6_p mb6 ckt kmp6 vdd pmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmg6_n mb6 ckb kmn6 vss nmos_lvt L=20n nfin=1 $ as Nmk0_p
Nmk6_n kmn6 m6 vss vss nmos_lvt L=20n nfin=1 $ as Nmk0_p

* bit 6 slave, open while clk is low
Nsd6_p sp6 m6 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc6_p sb6 ckt sp6 vdd pmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsc6_n sb6 ckb sn6 vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsd6_n sn6 m6 vss vss nmos_lvt L=20n nfin=1 $ as Nsd0_p
Nsi6_p s6 sb6 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsi6_n s6 sb6 vss vss nmos_lvt L=20n nfin=1 $ as Nsi0_p
Nsk6_p ksp6 s6 vdd vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg6_p sb6 ckb ksp6 vdd pmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsg6_n sb6 ckt ksn6 vss nmos_lvt L=20n nfin=1 $ as Nsk0_p
Nsk6_n ksn6 s6 vss vss nmos_lvt L=20n nfin=1 $ as Nsk0_p

* bit 6 output
Nob6_p o6 sb6 vdd vdd pmos_lvt L=20n nfin=3 $ about a quarter of the predriver, 6 fins on the latch node
Nob6_n o6 sb6 vss vss nmos_lvt L=20n nfin=3 $ as Nob6_p
Npd6_p p6 o6 vdd vdd pmos_lvt L=20n nfin=14 $ about a quarter of the driver
Npd6_n p6 o6 vss vss nmos_lvt L=20n nfin=14 $ as Npd6_p
Nq6_p q6 p6 vdd vdd pmos_lvt L=20n nfin=64 $ 672 switch fins in the DTC, about ten to one for even edges
Nq6_n q6 p6 vss vss nmos_lvt L=20n nfin=64 $ as Nq6_p

* wire load
Cw_ckn ckn vss {cwire}
Cw_ckt ckt vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_mp0 mp0 vss {cwire}
Cw_mn0 mn0 vss {cwire}
Cw_mb0 mb0 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_kmp0 kmp0 vss {cwire}
Cw_kmn0 kmn0 vss {cwire}
Cw_sp0 sp0 vss {cwire}
Cw_sn0 sn0 vss {cwire}
Cw_sb0 sb0 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_ksp0 ksp0 vss {cwire}
Cw_ksn0 ksn0 vss {cwire}
Cw_o0 o0 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_mp1 mp1 vss {cwire}
Cw_mn1 mn1 vss {cwire}
Cw_mb1 mb1 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_kmp1 kmp1 vss {cwire}
Cw_kmn1 kmn1 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sb1 sb1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_ksp1 ksp1 vss {cwire}
Cw_ksn1 ksn1 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_mp2 mp2 vss {cwire}
Cw_mn2 mn2 vss {cwire}
Cw_mb2 mb2 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_kmp2 kmp2 vss {cwire}
Cw_kmn2 kmn2 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_sb2 sb2 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_ksp2 ksp2 vss {cwire}
Cw_ksn2 ksn2 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_mp3 mp3 vss {cwire}
Cw_mn3 mn3 vss {cwire}
Cw_mb3 mb3 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_kmp3 kmp3 vss {cwire}
Cw_kmn3 kmn3 vss {cwire}
Cw_sp3 sp3 vss {cwire}
Cw_sn3 sn3 vss {cwire}
Cw_sb3 sb3 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_ksp3 ksp3 vss {cwire}
Cw_ksn3 ksn3 vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_mp4 mp4 vss {cwire}
Cw_mn4 mn4 vss {cwire}
Cw_mb4 mb4 vss {cwire}
Cw_m4 m4 vss {cwire}
Cw_kmp4 kmp4 vss {cwire}
Cw_kmn4 kmn4 vss {cwire}
Cw_sp4 sp4 vss {cwire}
Cw_sn4 sn4 vss {cwire}
Cw_sb4 sb4 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_ksp4 ksp4 vss {cwire}
Cw_ksn4 ksn4 vss {cwire}
Cw_o4 o4 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_mp5 mp5 vss {cwire}
Cw_mn5 mn5 vss {cwire}
Cw_mb5 mb5 vss {cwire}
Cw_m5 m5 vss {cwire}
Cw_kmp5 kmp5 vss {cwire}
Cw_kmn5 kmn5 vss {cwire}
Cw_sp5 sp5 vss {cwire}
Cw_sn5 sn5 vss {cwire}
Cw_sb5 sb5 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_ksp5 ksp5 vss {cwire}
Cw_ksn5 ksn5 vss {cwire}
Cw_o5 o5 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_mp6 mp6 vss {cwire}
Cw_mn6 mn6 vss {cwire}
Cw_mb6 mb6 vss {cwire}
Cw_m6 m6 vss {cwire}
Cw_kmp6 kmp6 vss {cwire}
Cw_kmn6 kmn6 vss {cwire}
Cw_sp6 sp6 vss {cwire}
Cw_sn6 sn6 vss {cwire}
Cw_sb6 sb6 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_ksp6 ksp6 vss {cwire}
Cw_ksn6 ksn6 vss {cwire}
Cw_o6 o6 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_q6 q6 vss {cwire}
.ends jt_codereg
