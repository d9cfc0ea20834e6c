* Dual-mode oscillator

.subckt spremo_vco vdd10 vdd12 vss en hold isnk_a isnk_b mode_even band0 band1 band2 vctrl ap an bp bn

* Coils, centre taps to ground
xcoil_a ap an vss spremo_coil
xcoil_b bp bn vss spremo_coil

* Cores
xcore_a vdd10 vss en hold isnk_a mode_even vctrl ap an spremo_vco_core
xcore_b vdd10 vss en hold isnk_b mode_even vctrl bp bn spremo_vco_core

* Mode switches and bank
xswitch vdd10 vdd12 vss en mode_even band0 band1 band2 ap an bp bn spremo_tank_switch

.ends
