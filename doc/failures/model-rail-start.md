# Loop model started at the pump's top

Started with every filter node at the pump's top (1.13 V at slow), the lock-time model did not follow the transistor PLL. Its pump gave the lock voltage's current at every voltage, its detector lost only the edges that came inside the reset, and above the control window it read the window's cubic beyond its range. The runs of `make rail-pullout` and `make rail-recovery` at slow in even mode showed three errors.

The sources have no headroom at the top. The run whose reference starts ahead of the first feedback edge spends four cycles in the detector's up state, and its charge per cycle gives 8.7 µA of up current there against 197 µA in the model. The model pumped vctrl up through those cycles, and its mean pump current over the run was 0.49 times the run's.

The transistor detector loses a feedback edge that comes less than about 0.57 ns after the reference edge that ended its down state, because the armed node is still held by the reset (lost at 536 ps, kept at 610 ps, code 0). Its down pulses therefore reach only 0.78 of the reference period at code 0 and 0.88 at code 4, and the detector slips before the phase error reaches a full period. With an ideal detector the model's mean pump current was 1.39 times the run's at code 0 and 1.19 times at code 4.

Code 4's cubic gives 7.81 GHz at 1.13 V, and its gain turns negative at 0.93 V. The run at code 4 measured 8.06 GHz there.

The model now has a pump table against the pump node's voltage. It holds the pump bench's points inside the window, keeps the down current of the window's top edge up to the supply, and lets the up current fall to zero at the supply. The detector has a blind time after a reset, set half way between the latest lost and the earliest kept feedback edge of the code-0 run. A blind time of zero, the default, leaves the lock-time figures as they were. Above the window the tuning follows the target-code run's own oscillator. The model's mean pump current is now 1.04, 1.04 and 0.98 times that of the three runs (code 0 starting in the down state and in the up state, code 4).
