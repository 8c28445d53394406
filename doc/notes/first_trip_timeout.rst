First-trip timeout
==================

The first search logic took its first-trip timeout on a single cycle with the count at TRIP_TIMEOUT − 1 and ended at code 31.
Code 31 latched after a timeout draws about 300 nA at 1.2 V, against the 200 nA supply limit.
A runt clock pulse at the carry into the count's top bit can load that bit alone, which leaves the count at its terminal value.
The logic bench (``benches/rtl_bench.py``, Icarus) models this as a short high pulse on clk in a low phase with the count forced to the terminal value.
On the first logic the timeout then came 1026 cycles after reset release instead of 2048 (short bench) and 16386 instead of 32768 (product wait), and the search ended at code 31 in both.

The timeout is now taken only when the count reads TRIP_TIMEOUT − 2 and then TRIP_TIMEOUT − 1 on the next cycle, and it ends the search at MIN_CODE with valid and done high.
A count that jumps to the terminal value wraps to zero and restarts the wait, so the same bench cases end after 3074 and 49154 cycles.
A partial load that lands exactly on TRIP_TIMEOUT − 2 is still taken one cycle later, because no check on the count can tell it from a real count.
