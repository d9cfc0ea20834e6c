* loop filter impedance bench

* filter driven at in with vctrl open
xfa ina vca 0 spremo_lf
va ina 0 dc 0.55 ac 1

* filter driven at vctrl with in held, which isolates R3 and C3
xfb inb vcb 0 spremo_lf
vbin inb 0 dc 0.55
vb vcb 0 dc 0.55 ac 1

.control
set noaskquit

* read C1 + C2 at 1 kHz
* The vctrl drive sees R3 and C3 in parallel, from which their series admittance at in is formed.
ac lin 1 1k 1k
let w = 2*pi*1e3
let ya = -i(va)
let yb = -i(vb)
let ys = 1/(1/real(yb) + 1/j(imag(yb)))
let ctotal = imag(ya - ys)/w
set ctotal_text = "$&ctotal"

* read R1, C2, R3 and C3 at 200 MHz
ac lin 1 200meg 200meg
let w = 2*pi*200e6
let ctotal = $ctotal_text
let ya = -i(va)
let yb = -i(vb)
let r3 = 1/real(yb)
let c3 = imag(yb)/w
let yr = ya - 1/(r3 + 1/j(w*c3))
let c2 = imag(yr)/w
let r1 = real(1/(yr - j(w*c2)))
let c1 = ctotal - c2
let c2 = c2 - c1/(1 + (w*r1*c1)^2)
let c1 = ctotal - c2
* The pole is that of R3 with the filter's own C3. In the PLL the oscillator load on vctrl (vco_cin
* bench) adds to C3, and with C2 in series with that load the pole lies near 0.92 GHz at tt.
let pole3 = 1/(2*pi*r3*c3)

* report in ohm, pF and MHz
let r1_ohm = real(r1)
let c1_pf = real(c1)*1e12
let c2_pf = real(c2)*1e12
let r3_ohm = real(r3)
let c3_pf = real(c3)*1e12
let pole3_mhz = real(pole3)/1e6
echo "lf_r1_ohm = $&r1_ohm"
echo "lf_c1_pf = $&c1_pf"
echo "lf_c2_pf = $&c2_pf"
echo "lf_r3_ohm = $&r3_ohm"
echo "lf_c3_pf = $&c3_pf"
echo "lf_pole3_mhz = $&pole3_mhz"
.endc
.end
