# Phase detector started with its down output on

In the first transistor ten-cycle run in even mode, the pump node fell by 200 mV in the 4 ns before the first reference edge. The operating point of the tristate PFD with both inputs low had left the down output on, so the pump sank its full current from t = 0. Both lock decks now give the PFD outputs an initial condition of idle (up and dn low, their complements high), which the operating point holds and the PFD keeps until the first edge.
