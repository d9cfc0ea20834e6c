# Chain delay against vdd10 depended on divider states

The divider chain bench took the chain's supply sensitivity from two runs started from zero at vdd10 10 mV low and 10 mV high, each reading the first fb and clk_a edges after 10 ns. The fb_cal divide-by-2 loads fb differently in its two states, which moves alternate fb edges by 0.4 to 0.6 ps at typical, and the divide-by-6/8 loads the clock so that alternate clk_a edges differ by 2.4 ps at typical. Which state each run ended up in was left to its start, which is up to 30 ps/V on the fb figure and 120 ps/V on the clk_a figure. At slow the two runs gave -1448 ps/V for fb in odd mode and -1056 ps/V for clk_a in even mode, against -1504 and -930 ps/V when the edges are taken from the same states after 14 ns. The fb_cal period was also read from 5 ns on, before the chain had settled (47.97 tank periods instead of 48 in odd mode at slow). The bench now runs each mode once, steps vdd10 from low to nominal to high, and compares fb edges four fb periods apart with the clk_a edge just before each, which come from the same divider states. The nominal chain delay is the mean over two fb edges in a row.
