# Phase accumulator setup at the slow corner

The first accumulator was a plain 8-bit register loop adding 4F each word clock, with three lane adders (F, 2F,
3F) and the fold into the quarter wave ahead of the output registers. Through the stock flow at 1 ns
(`bash logic/flow.sh`) it routed clean and held at the fast corner (setup +0.026 ns), but missed setup at the
kit's slow corner by 1.36 ns.

Cause. At the slow corner a flip-flop takes about 0.35 ns from clock to output and 0.20 ns of setup, so with the
clock tree and the 5 % derate about 0.43 ns of a 1 ns cycle is left for logic, two or three gates. The carry of
the accumulator loop and of each lane adder rippled through six bits in one cycle (about 1.5 ns). The output ports
also missed by 64 ps, because their budget was counted from the ideal clock edge.

Fix. The accumulator is pipelined at one gate per stage. Bits 7 to 2 of the phase accumulate one bit every two
clocks, each loop a 2:1 mux between precomputed next values, and the lanes follow at the same pace and are
realigned at the output, so a word's addresses and signs leave 16 word clocks after it is sampled (373
flip-flops). The port budgets count from the registers' mean clock arrival, as the sign-off does. The flow then
gives setup 0.080 ns and hold 0.124 ns at the slow corner, setup 0.593 ns and hold 0.081 ns at the fast one, and no
routing violation.
