Coil quality factor

* Drive the coil differentially
xcoil p n 0 spremo_coil
vp p 0 dc 0 ac 0.5
vn n 0 dc 0 ac -0.5

.control
ac lin 3 5.76g 7.68g
let zdiff = 1/(-vp#branch)
let qdiff = imag(zdiff)/real(zdiff)
let ldiff = imag(zdiff)/(2*pi*real(frequency))
let coil_q_5g76 = qdiff[0]
let coil_q_7g68 = qdiff[2]
let coil_l_5g76_nh = ldiff[0]*1e9
let coil_l_7g68_nh = ldiff[2]*1e9
print coil_q_5g76 coil_q_7g68 coil_l_5g76_nh coil_l_7g68_nh
.endc

.end
