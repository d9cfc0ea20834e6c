* Centre-tapped tank coil

.subckt spremo_coil p n ct

* Size the coil for the extracted tank
* The drawn tank switch adds about 50 fF from each tank node to ground, so the coil is 0.673 nH rather
* than the first 0.8 nH, and the coupling capacitance grows with it to keep the two modes apart.
.param coil_l = 0.673e-9

* Split the loss into series and parallel parts so that Q is flat from 5.76 to 7.68 GHz.
* With x = 2 pi f L at both ends, rs rp = x1 x2 and 1/Q = rs (1/x1 + 1/x2).
.param coil_x1 = {6.2831853*5.76e9*coil_l}
.param coil_x2 = {6.2831853*7.68e9*coil_l}
.param coil_rs = {coil_x1*coil_x2/((coil_x1+coil_x2)*coil_q*1.035)}
.param coil_rp = {(coil_x1+coil_x2)*coil_q*1.035}

* Windings
lhalf_p p wp {coil_l/2}
rpar_p p wp {coil_rp/2}
rser_p wp ct {coil_rs/2}
lhalf_n n wn {coil_l/2}
rpar_n n wn {coil_rp/2}
rser_n wn ct {coil_rs/2}

* Inter-winding capacitance
cwind p n 4f

* Oxide and substrate at each end
cox_p p sp 12f
rsub_p sp 0 400
cox_n n sn 12f
rsub_n sn 0 400

.ends
