* monitor sampler crossbar
.subckt jt_swap a b sel x y vdd vss

* select phases
N1 selb sel vdd vdd pmos_lvt L=20n nfin=1 $ static select, smallest device
N2 selb sel vss vss nmos_lvt L=20n nfin=1 $ static select, smallest device
N3 selt selb vdd vdd pmos_lvt L=20n nfin=1 $ gives selt the same source as selb
N4 selt selb vss vss nmos_lvt L=20n nfin=1 $ gives selt the same source as selb

* straight paths, on while sel is low
N5 x selb a vss nmos_lvt L=20n nfin=2 $ equal to every other pass device, passes a 20 ps edge
N6 x selt a vdd pmos_lvt L=20n nfin=2 $ equal to every other pass device, passes a 20 ps edge
N7 y selb b vss nmos_lvt L=20n nfin=2 $ equal to every other pass device, passes a 20 ps edge
N8 y selt b vdd pmos_lvt L=20n nfin=2 $ equal to every other pass device, passes a 20 ps edge

* crossed paths, on while sel is high
N9 x selt b vss nmos_lvt L=20n nfin=2 $ equal to every other pass device, passes a 20 ps edge
N10 x selb b vdd pmos_lvt L=20n nfin=2 $ equal to every other pass device, passes a 20 ps edge
N11 y selt a vss nmos_lvt L=20n nfin=2 $ equal to every other pass device, passes a 20 ps edge
N12 y selb a vdd pmos_lvt L=20n nfin=2 $ equal to every other pass device, passes a 20 ps edge

* wire load
Cw_selb selb vss {cwire}
Cw_selt selt vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
.ends jt_swap
