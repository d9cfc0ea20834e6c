# Chain delay more sensitive to vdd10 than budgeted

The supply budget in Spremo architecture, section "Noise, spur and supply budgets", gives the vdd10 divider chain and output buffer 300 ps/V. The divider chain bench, with vdd10 moved 10 mV each way, measured from the tank to fb -1180 ps/V at typical, -1450 ps/V at slow and -870 ps/V at fast in odd mode, and from the tank to clk_a -1050, -1310 and -760 ps/V, on the schematic. Most of it comes from the converter and the divide-by-6/8, whose CMOS stages make up 500 of the 586 ps of chain delay at typical, and the chain delay changes by about 2% for each 1% of supply. At 0.4 mV of vdd10 ripple at slow the chain gives about 0.6 ps instead of the budgeted 0.12 ps. The figures are printed as chain_delay_{mode}_ps_per_v and outbuf_delay_{mode}_ps_per_v for the ripple model, and the budget has to be redone with them.
