# Ten-cycle run met a feedback edge that never came

The ten-cycle run placed the reference's first edge on the first feedback edge of the open-loop pre-run. With the extracted tank switch that failed at typical and slow in odd mode. At typical the pre-run's first feedback edge came at 2.69 ns, but in the lock run it came at 3.91 ns, so the reference led by 1.2 ns from its first edge, the pump drove vctrl from 0.57 to 0.73 V in ten cycles and the loop slipped. At slow both runs agreed, but the divider chain's first feedback period was 2.58 ns instead of 4.17 ns, so the periodic reference met only the first edge. vctrl then fell from 0.48 to 0.30 V and the run had too few edges.

The divider chain starts from its operating point, and its first edges depend on the smallest change of it. The pre-run had the pump disabled, and the pump's enable moves the shared bias enough to change which oscillator cycle the dividers start on: a run like the lock run with the pump enabled and no reference gave its first feedback edge at 3.913 ns, as the lock run did. Now two short runs start exactly as the lock run, with the pump on, its start voltages and its time step. The first gives the first feedback edge. The second, with a reference edge on it, gives the second. The lock run's reference has one edge on the first feedback edge and starts its train on the second.

The one-start run has since replaced this chain (see the note on the ten-cycle run that simulated its start four times).
