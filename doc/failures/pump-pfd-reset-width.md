# PFD reset pulse wider than 100 ps

The first detector, a NAND flip-flop pair with two delay inverters in its reset path, held the output switches on for 137 ps at typical and 193 ps at slow at zero phase error, against the 100 ps allowed. Its reset loop ran through six gates because it needed the extra delay to keep the later pulse at full swing. The detector is now a dynamic one whose reset loop has three gates (the pulse gate, a nor of both pulse gates and the discharge of the armed node), and the on time at zero phase error is 85 ps at typical, 59 ps at fast and 116 ps at slow. At slow a fan-out-of-4 inverter alone takes about 100 ps at 1.14 V, so three gates and the driver stage of the pump switches cannot close within 100 ps there without losing the later pulse, and the slow corner stays about 16 ps over.
