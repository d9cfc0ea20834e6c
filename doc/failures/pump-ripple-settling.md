# Pump ripple charge read before the pump settled

The cp_ripple bench took the net charge of the third reference cycle after the operating point at each end of the 20 mV ripple, on the assumption that the charge had settled by then. A run of twelve cycles per case showed that it had not. Once the detector starts, the pump's bias and replica loops ring for about 40 ns, and the half-difference of the two charges moves by up to 0.07 fC between the third and the tenth cycle. At tt in odd mode it read -0.059 fC at 0.55 V and 0.113 fC at 0.73 V against -0.114 fC and 0.044 fC in the tenth cycle, and at slow in odd mode -0.012 fC and 0.202 fC against -0.054 fC and 0.183 fC. From the tenth to the twelfth cycle the half-difference moves by less than 0.006 fC in every case at tt and slow. The bench now takes the tenth cycle, which makes each run about three times as long.
