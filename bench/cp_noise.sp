* jabtick pump output current noise

* supplies and static inputs through 1 kohm
* The driver resistors are noiseless, so the output holds the pump's own noise alone.
Vdd vdd 0 {vdd}
Vup up_src 0 {upon*vdd}
Vdn dn_src 0 {dnon*vdd}
Ven en_src 0 {vdd}
Vt1 t1_src 0 {on1*vdd}
Vt2 t2_src 0 {on2*vdd}
Vt3 t3_src 0 {on3*vdd}
Vt4 t4_src 0 {on4*vdd}
Vt5 t5_src 0 {on5*vdd}
Vt6 t6_src 0 {on6*vdd}
Vt7 t7_src 0 {on7*vdd}
Rup up_src up 1k noisy=0
Rdn dn_src dn 1k noisy=0
Ren en_src en 1k noisy=0
Rt1 t1_src t1 1k noisy=0
Rt2 t2_src t2 1k noisy=0
Rt3 t3_src t3 1k noisy=0
Rt4 t4_src t4 1k noisy=0
Rt5 t5_src t5 1k noisy=0
Rt6 t6_src t6 1k noisy=0
Rt7 t7_src t7 1k noisy=0

* pump with out held at 0.5 vdd
Xcp up dn en t1 t2 t3 t4 t5 t6 t7 out vdd 0 jt_cp
Vsense out hold 0
Vhold hold 0 dc {0.5*vdd} ac 1

* current into out as a voltage, 1 V per A
Hsense sense 0 Vsense 1

* A shunt on every node lets Newton settle dum, which the off tail drives toward a rail
.option rshunt=1e9

* KLU breaks .noise
.option sparse

.control
set num_threads=1
noise v(sense) vhold dec 10 1k 10g
setplot noise1
wrdata cp_noise.txt onoise_spectrum
.endc
