# Even-mode ten-cycle run compared with an oscillator timed with the pump off

In even mode each cycle's phase error in the ten-cycle run differed from the model's by up to 31 to 36 ps, against 1.5 to 4.9 ps in odd mode. In the three-start run at typical the difference grew by about 3.4 ps a cycle, from 0 at the step to 31.1 ps at the tenth cycle, and over the lead cycles at 240 MHz the feedback drifted from -1.9 to -10.7 ps against the reference. The oscillator ran fast of both the model and the reference. Over each feedback period of that run it ran 0.5 to 1.5 MHz above the tuning fit, while the open-loop run that the model took its offset from had given 6.19 MHz below it. The 6.9 MHz between them is 3.7 ps a cycle at N = 32.

The open-loop run had the pump disabled. A run like it with reference edges on its first two feedback edges, so that the phase detector stayed idle, gave 6.11 MHz below the fit. So the pump's enable moves the even-mode oscillator by about 7 MHz, and the phase detector's held down output does not. In odd mode the two offsets differ by about 0.4 MHz. The chain delay fit and the first feedback edge do not enter the comparison, since the model starts from the measured phase error at the step, and the averaging of the filter nodes was the same in all the runs compared here.

Read with the offset over the 12 oscillator cycles before the second feedback edge of the same record, with the pump on and before the lead cycles, the three-start even-mode run differs from the model by at most 1.53 ps and corrects 1.133 times the model. The one-start run times the oscillator with the pump on before its lead cycles, and at typical its largest difference is 1.26 ps in even mode and 4.19 ps in odd mode.
