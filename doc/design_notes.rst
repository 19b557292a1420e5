Design notes
============

Failures met while building the circuit, each with its cause and the fix.

Charge switch and buffer
------------------------

Gate edges too fast
   The first segment NAND2s (2 um and 4 um for the 16-unit segment) gave
   0.3 ns gate edges and put about 30 fF on the fire line. They were shrunk
   to 0.3 um to 1 um, which gives 1 ns to 1.6 ns edges and about 2 fF at
   superbuf's input.

Segment table off centre
   The first code-to-segment table was taken from DC drain currents and left
   code 1 off centre in its window (0.83 mV at ss_hot, 2.15 mV at ff_cold).
   The table now comes from a transient sweep of all 31 unit counts per code
   at both corners, each code taking the geometric middle of its window.
