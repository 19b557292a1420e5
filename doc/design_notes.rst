Design notes
============

Failures met while building the circuit, each with its cause and the fix.
The figures here come from the block benches and from plain ngspice runs at
the typical corner unless a corner is named; none of them is a sign-off
figure.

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

Comparator core
---------------

Slow operating point
   The operating point of vsacore took about a minute, and that of the whole
   circuit failed with NaN, because the trim cells' inner nodes see only
   capacitors and off switches at DC. Every simulation now runs with
   ``rshunt=1e12``, which gives each node 1 pA/V to ground and converges in
   a fraction of a second. The shunt discharges Cfb with a time constant of
   seconds, far beyond the 250 ns hold.

Trip point off by tens of millivolts
   With the trim centred, the trip point sat at -16 mV at code 14 and -50 mV
   at code 1, because the bit-0 cell's fixed load was on one output only. An
   always-out twin cell on the other output brought it under 1.2 mV.

No MSB step on the NMOS latch
   At code 8 the MSB moved the trip point by almost nothing, because the
   0.3 um trim switches had an Ron T product close to the regeneration time
   and the large cells never reached the output. 1 um switches fixed it.

A net named not
   ``not`` is a keyword of ngspice's expressions, so ``v(not)`` read 0 in the
   benches. The latch nodes are now nfb, ntap, pfb and ptap.

Vectors lost in the trim search
   Vectors made in ``.control`` after an analysis were lost on
   ``destroy all``, so the search forgot its results. They are now declared
   before the first analysis.

Reset kick on closed sample switches
   In the first circuit only VOUT was sampled, and the switch opened at the
   end of the reset pulse. The reset kick pulled vtap down by about 14 mV at
   code 1, and it recovered through the tap tree while vfb recovered from
   the stiff VOUT, so regulation saw a tap about 12 mV low that calibration
   never saw. Both inputs are now sampled onto equal held capacitors. With
   the switches still opening at the end of the reset pulse, the kick bench
   read 11.3 mV (code 1) and 5.4 mV (code 14) between regulation and
   calibration. The switch drive now comes from the clock level shifter's
   first node and the latch clocks start four inverter delays later, so the
   switches are open before the reset moves, which brought it to 0.58 mV and
   0.46 mV at tt (read where the outputs were 0.5 V apart).

Unequal source impedance at switch opening
   In regulation the Cfb switch opens against the stiff VOUT and the Cdec
   switch against the tap tree, so each puts a different share of its
   channel charge on its held node. A matched transmission gate, always on,
   in front of the Cdec switch copies the cal mux's leg on the VOUT side.
   It took the difference at code 14 from 0.87 mV to 0.49 mV and the
   calibration difference to nearly zero.

Calibration switches opening into a soft vtree
   In calibration both sample switches dump their channel charge into vtree,
   which bounced by 20 mV to 36 mV while the switches were still closing,
   whereas in regulation the feedback switch opens against the stiff VOUT.
   A 1 pF cap_cmim on vtree inside vsacore cuts the bounce to a few
   millivolts and took the kick difference at code 1 from about 0.30 mV to
   0.06 mV. Halving both sample switches (2/4 um) halves their charge and the
   dip vtap must recover from through the tree, which took code 14 from
   0.18 mV to 0.14 mV at tt. Half-size dummy switches on each held node were
   tried and dropped, since their charge is the same in both modes and
   cancels out of the difference.

Kick read point
   The kick bench first read the held difference where the latch outputs
   were 0.5 V apart. By then the regeneration itself kicks the inputs
   differentially by about 0.2 mV, with a sign that follows the decision, so
   it can count twice when the two modes decide opposite ways. The held
   difference is flat from the end of the reset until the outputs part, so
   the bench now reads it where they are 20 mV apart.

Tap settling with two held capacitors
   In calibration the tap tree charges both Cfb and Cdec (5 pF each) and the
   1 pF vtree reservoir, and only while CLK is low. With the first tree the
   tap took 6.75 us to settle to 0.1 mV at tt against 6 us. Gates three
   times wider gave 4.75 us at tt but 6.25 us at ss_hot, where the held
   error fell by only 0.44 a cycle. The gates were still about a fifth of
   the path resistance, the rest being the ladder's Thevenin and the core's
   tap leg and sample switch. The tree now grows towards vtree, from 8u/16u
   at the taps to 20u/40u at the output, and is about 7 % of the path:
   3.25, 4.25, 4.75 and 5.25 us at ff_cold, tt, ss_cold and ss_hot (ladder
   bench at each corner).

Mid-scale code changes outlast the settling wait
   The ladder's Thevenin resistance peaks at mid-scale (40 kOhm at code 8,
   against 17.5 kOhm at code 14), so a change from code 1 to code 8 takes
   6.25, 7.25, 8.25 and 8.75 us at ff_cold, tt, ss_cold and ss_hot (the
   ladder bench's settle_mid_us), longer than the controller's 12-cycle
   wait. No tree size fixes it. While it lasts, both held inputs follow
   vtree, so the unsettled tap is common mode to the early decisions, and
   regulation starts about 36 cycles after the wait. A longer wait no
   longer fits, since the range check takes two of the calibration's spare
   cycles. The ladder units are now 5 kOhm instead of 10 kOhm, which halves
   the Thevenin resistance and doubles the reference current to 37 uA at
   tt. The mid-scale change then settles in 3.25, 4.25, 5.25 and 5.25 us at
   ff_cold, tt, ss_cold and ss_hot, and the full-scale one in 2.25 us to
   3.25 us (ladder bench at each corner).

Trim range after wire estimates
   Half a femtofarad on every trim-cell node lowered the LSB by about 9 % at
   code 7, and the range at codes 7 and 8 fell to 29.0 mV and 29.4 mV at tt,
   short of 30 mV. Every step capacitor grew by 3 %, with its cell's fixed
   capacitor smaller by the same amount so that the cell total holds, which
   gives 30.6 mV at code 7 with an LSB of at most 1.16 mV.

Trim window over the corners
   A trim step is Cs0 squared over the cell's total T, and its weight at the
   latch input (mV per fF of step) is set by the input pair, not by the
   range select: it held within 2 % over the range settings, but spread
   over the four corners by 1.22 to 1 at codes 7 and 8, 1.41 at code 1 and
   1.78 at code 14 (trim bench at codes 0, 32 and 63). One range setting
   per code holds an LSB of at most 1.5 mV and a range of 30 mV each way
   only if that spread, times the step non-uniformity that the LSB figure
   picks up (1.0 to 1.13), stays under 1.55. The N array's range capacitors
   were rescaled (T of 14.8, 17.3, 22.5 and 25.0 fF), the P array's too
   (22.5, 40, 49.5 and 67 fF), and the range table was set from the bench,
   holding the LSB where both limits cannot hold. Codes 7 and 8 now pass at
   all four corners, and codes 1 and 14 meet the LSB but not the range at
   ff_cold (28.1 mV and 24.3 mV).

   The calibration now chooses between a fine and a coarse range. After the
   MSB, the controller sets the end code on the MSB's side (0 or 63) and
   reads one decision after the discarded one. If the trip point is still on
   the same side, the offset lies beyond the fine range's reach and the
   coarse range is taken for the remaining five bits. Near the fine reach
   either range trims the offset, so one decision is enough, and the check
   costs two cycles. The coarse range is one setting coarser, except at
   code 14, where the N array's range 1 is only 1.11 times coarser than
   range 0 and range 2 (1.45 times) is taken. The trim bench searches both
   ranges: lsb_mv is the fine range's step, which every offset within its
   reach gets, range_mv is the coarse range's reach, and the coarse step is
   printed as lsb_coarse_mv. At ff_cold, code 14 reads 35.8 mV with a
   coarse step of 1.16 mV, and code 1 reads 39.3 mV with a coarse step of
   1.35 mV (trim bench at ff_cold). Note that at ss_hot the coarse step at
   code 14 should be about 2 mV (1.46 mV times 1.45, not run yet), but it
   is only taken for offsets beyond the fine reach of 44 mV there. With the first coarse
   table (range 2 at code 1 as well), code 1 at ff_cold stepped 1.74 mV in
   the coarse range, since the P array's range 2 is 1.68 times coarser than
   its range 0, so code 1 takes range 1.

Half-LSB cells
   The half-LSB cells stepped 0.63 of an LSB. Sized to twice a bit cell's
   total they stepped only 0.36 to 0.47, since the step does not follow 1/T
   for the larger totals. Their totals are now cut to what halves the
   measured step at tt (0.50 to 0.57 of bit 0 at codes 7 and 8); the other
   corners and ranges 1 and 2 are not measured yet.

Copies of the range table
   Four benches carry a copy of the controller's range table, and the
   tables test held only two of them, so the new table first left the
   evaluate bench on the old one. The test now holds all four copies to the
   controller's.

One mismatch sample ends three LSBs off (trim range margin open)
   Under mismatch 23 of the 24 offset samples at codes 1 and 14 end within
   0.02 mV to 0.99 mV of the ladder tap, but sample 9 at code 1 ends at
   3.28 mV. Its calibration walked the trim from 32 down to 0, with every
   decision high. In a copy of the trim deck padded so that the core draws
   the same mismatch as in the offset deck, the trip point is 10.1 mV at
   trim 0, 44.0 mV at trim 32 and 75.8 mV at trim 63, monotonic in steps of
   0.70 mV to 1.29 mV: the offset is outside the trim range, and no search
   could do better than trim 0. Switching off one pair's mismatch at a time
   removes 17.1 mV (cross-coupled PMOS, 4u/0.45u), 15.0 mV (input pair),
   6.4 mV (cross-coupled NMOS) and 4.0 mV (precharge devices). Most of it is
   length mismatch, which the kit draws with a fixed sigma that does not
   shrink with area, and which the P latch's large overdrive at code 1
   turns into millivolts. Longer input and cross-coupled devices at the same
   W/L are the fix (32u/1u and 8u/0.9u gave 32.7 mV at trim 32 and -9.0 mV
   at trim 0 on this sample), with the trim arrays rescaled to the larger
   output nodes. Not done yet. The trim and offset benches at trim 0 still
   disagree by 6.8 mV on these same devices, which is not traced. With the
   rescaled trim arrays the offset deck draws other circuits for the same
   seeds, and all 24 samples end within 1.00 mV, but the untrimmed offset
   at code 1 is about 13 mV rms against a range of about 35 mV, so a
   sample outside the range remains likely at this size.

Mismatch draws follow the netlist
   ngspice draws each device's mismatch in netlist order, so a sample of the
   same seed is a different circuit in the trim deck and in the offset
   deck: only 244 of the core's 526 devices drew the same values. The
   untrimmed offsets of the trim bench therefore describe the trim bench's
   own samples, not the offset bench's.

Noise left after voting at code 1 (open)
   The noise bench biases the active latch at the start of its evaluation,
   with the clock partly on so that the pair is saturated and regeneration
   is held off, and refers the .noise output to vfb over a band from 31 kHz
   to 1/(2T), where T is the integration time before the cross-coupled pair
   turns on (377 ps at code 1, 253 ps at code 14, tt). The estimate is
   575 uV rms at code 1 and 322 uV at code 14, and the majority of five
   votes leaves 8/15 of it: 307 uV and 172 uV. At code 1 that is over the
   0.3 mV that the plan's offset budget gives to noise after voting, and
   ss_hot reads 422 uV (noise bench at the four corners, on the core with
   the rescaled trim arrays). The P latch's precharge devices, which only
   hold this operating point, carry almost all of the output noise at code
   1 and are subtracted device by device, so that figure rests on the split.
   It is an estimate from .noise: ngspice's devices are silent in transient.

Residual after seven votes
   The noise bench kept the residual after a majority of five votes, 8/15
   of the latch's noise, after the controller moved to majorities of seven
   votes at the final code and the code above it (commit 933f02b), so the
   vote_residual row read 8/15 of the noise where the controller leaves
   16/35 of it: a majority of 2m+1 votes is wrong at a rate whose slope at
   p = 1/2 is (2m+1) C(2m,m) / 4^m, 15/8 for five and 35/16 for seven, and
   it trips like one decision with the inverse of that slope times the
   noise. The bench now takes 16/35, and the row names seven votes. The
   row is reported, without a limit, so no verdict moved. In the clean-clone
   CI run of commit 2b0f781 it read 98 uV (ff_cold, code 14) to 407 uV
   (ss_hot, code 1), against 114 uV to 475 uV with 8/15 in that of commit
   e33328a.

Output load balance
   A lost dummy inverter moves the P latch's trip point by about 24 mV, and
   half of one moves the N latch's by 10 mV to 17 mV over the corners, while
   the trim's step and range move by about 1 %. A few femtofarads of
   imbalance between the two outputs of the drawn core would use up much of
   the trim range, so the systematic offset at the centre code is now a row
   (at most 2 mV either way, no mismatch), and the planted fault that drops
   the NMOS half of a dummy inverter fails it.

Trim step on the phase block's latch clocks
   The trim arrays, the half-LSB cells and the range table were sized on a
   trim bench whose latch clocks and sample switches came from PWL sources
   that ramped in 1 ns. The phase block drove the latch clocks straight from
   an inverter, with an edge of about 0.2 ns at ff_cold, so the tail
   integrated at a larger current and each femtofarad of output imbalance
   was worth more at the latch input. With the trim bench driven by the phase
   block (signoff sim of the trim bench at the four corners, commit
   efa3c98), the largest fine step read 1.65 mV at tt, code 7, 1.71 mV at
   ss_hot, code 14, and 1.85 mV at ff_cold, code 7, code 1 stepped 1.25 mV at
   ff_cold against its 1.2 mV, and code 7 reached only 29.5 mV at ss_cold.

   An rppd of 20 squares in series with each latch clock now sets its edge
   (10 % to 90 %) at 0.64 ns, 0.72 ns, 0.83 ns and 0.74 ns at ff_cold, tt,
   ss_hot and ss_cold, against about 0.8 ns for the bench's former ramp.
   With the old capacitors that held every step under its limit (the
   largest 1.40 mV at ff_cold, code 7, in signoff sim of the trim bench at
   the four corners on the netlist of commit efa3c98 with the rppd added), but the P latch's weight at code 7
   still spreads by 1.5 from ff_cold to ss_cold, and range 3 reached only
   27.3 mV at ss_cold, so no single range holds both the step and the reach
   there. Codes 6 and 7 now take range 2 as their fine range and range 3 as
   their coarse one, with the range check that the other codes already make,
   which costs them two cycles of calibration (39 instead of 37). The P
   cells' series capacitors are 1.038 times wider and their fixed capacitors
   smaller by the same area, so each cell keeps its total and every P step
   grows by about 1.16: range 3 then reaches 30.9 mV at code 7, ss_cold, and
   code 1 steps at most 1.04 mV (signoff sim of the trim bench at the four
   corners on the netlist of commit bc43ea8). A first try with 1.07 times
   wider series capacitors made the P steps 1.31 times larger, since a step
   goes as the square of its series capacitance, and code 1 stepped 1.24 mV
   at ss_hot (the same bench at tt and ss_hot on that netlist). These
   signoff sim runs limited the time step to 0.5 ns. On the bench as now
   committed (0.2 ns, reads from 0.4 ns after the latch clock), the
   clean-clone CI run of commit 3bdfaf1 read a largest fine step of 1.29 mV
   (tt, code 8), at most 1.13 mV at code 1 (ss_hot), a smallest step of
   0.21 mV (ff_cold, code 8) and a range of at least 30.9 mV (ss_cold,
   code 7).

Trim bench on the phase block
   Each evaluation now runs the phase block through a CLK edge and its reset
   pulse, and costs about 10 CPU seconds against about 2 s with the PWL
   clocks. A bisection to 35 uV took 85 evaluations at ff_cold, code 7, so
   each trip point is bisected only to a bracket of 0.4 mV and then
   interpolated on the latch's output difference 0.1 ns to 4 ns after its
   clock edge, at the latest read where both ends of the bracket are still
   small and of opposite sign. Against a bisection to 10 uV the interpolated
   trip points at ff_cold, code 7, were off by 28 uV (code 7) and 40 uV
   (code 8). The run starts from an operating point with CLK low, where the
   latch holds a decision, and without a nodeset the solver's path picked
   that decision, which moved the trip point by a few tens of microvolts from
   run to run. The bracket logic used to report the guess when a trip point
   lay outside both of its brackets, which made the ends of the range read
   -34.6 mV and 34.7 mV at ff_cold, code 7, where they lie at -58.8 mV and
   55.8 mV; such a run now gives no figures. With a 0.5 ns limit on the time
   step one evaluation at ff_cold, code 7, stopped with 'timestep too small'
   at 14.4 ns, as the reset pulse ended, in about 1,600 evaluations; the same
   evaluation ran with a 0.2 ns limit, which the bench now uses.

   In the clean-clone CI run of commit 4d434e2 the largest step at ss_hot,
   code 8, read 1.47 mV, against 1.29 mV at a 0.5 ns step limit. The step
   was from code 35 to 36, whose trip point had been interpolated at the
   first read, 0.1 ns after the latch clock's crossing, where the clock's
   own coupling sets the output difference: 4.336 mV, against 4.145 mV at a
   0.1 ns step limit, which then read the largest step as 1.28 mV (the
   deck of that run by ngspice alone). Every other trip point in that run
   was read 0.7 ns or more after the crossing. The reads in the first
   0.3 ns no longer count, and a code without a later read is bisected on
   to 70 uV.

Clock, level shifters and reference
-----------------------------------

Level shifter power-up with VDDL absent
   The latch's low node floated near 1.8 V, and the output inverter driven
   from it sat at mid-rail. outb is now taken from out, and the latch sizes
   are skewed so that its x node comes up high and out low.

Crowbar in the pulse delay
   The inverter on the slow RC ramp of the reset-pulse delay drew about 1 pC
   per edge. It was resized (0.5/1 um NMOS, 0.7/1 um PMOS) and the delay
   rppd lengthened to 400 um.

Armed string capacitance
   The 2 MOhm rppd string of the armed timer carries about 175 fF of its own,
   and with its switch at the bottom it pulled the timing node from VIN to
   about 0.8 VIN during CLK high. The switch is now at the top of the string.

Armed flag stuck at slow and cold
   A lone PMOS recharging the armed node stopped conducting near 1.3 V at
   ss_cold, so armed never cleared and a stopped clock would have left the
   switch on. It is now a transmission gate, with a larger timing capacitor
   and a wider detector PMOS.

Measures in a control block
   Netlist ``.meas`` lines that reuse other measures failed when the
   analysis ran from ``.control``, and their results were not yet there
   inside the block. The phase and ladder benches measure in ``.control``
   and read the code and VIN from probe nodes.

Six-transistor level shifters
   The 23 level shifters were 210 of the 592 transistors in every
   whole-circuit run, and ngspice spends most of its time evaluating them.
   Both shifters now take their outputs straight from the cross-coupled
   core behind the kit inverter, so each has six transistors and the whole
   circuit drops to 520. The core PMOS now charges the tap tree's level-0
   select lines (86 um2 of hv gates each) directly. xpoutb is 0.8u/0.45u and
   settles such a line to 90 % in 13.3 ns at ss_hot, and the NMOS are 10u
   and 12u wide so that they overpower it from a 1.08 V gate. The lshift
   bench loads both outputs with those gates. It feeds dshift through an hv
   inverter, because the shifter's slower edge let dshift trip before out
   reached mid-rail (ds_rise_s came out at -0.17 ns).

Floating output without VDDL
   With VDDL absent, out is now the core's floating low node. Coupling
   from VIN through the opposite PMOS's gate and the load's PMOS gates lifts
   it during the VIN ramp, and only leakage brings it back. It reached
   0.16 V to 0.54 V on light loads and about 1 V on a tap select line with
   the ladder unpowered (lshift bench, the four sign-off corners and the
   four crossing corners), which leaves the tap tree slightly conducting
   until VDDL comes up. The lines whose power-up state matters (cal,
   regen_h and the segment enables) stay at 0.16 V to 0.54 V, well below an
   hv threshold. To keep out low, its NMOS is the wider of the pair, and in
   the single shifter xpx is small so that out carries only a small gate.

Whole circuit
-------------

Time steps of the whole circuit
   The first whole-circuit runs took about 60 s of CPU per simulated
   microsecond. ngspice lowers trtol from 7 to 1 whenever XSPICE devices are
   present, and the transient's step argument of 2 ns capped every step
   between clock edges. ``set xtrtol=7`` and a 50 ns step argument brought it
   to about 32 s/us (tt, 3 us of the regulate deck, measured with
   ``rusage``); the edges still take about 130 time points each. The larger
   trtol turned out to be what let the Newton iterates run away at the
   edges (Whole-circuit transient stops below), so ``xtrtol`` is gone and
   the harness sets trtol itself.

Comparison read as a redirect
   In ngspice's control language ``>`` inside ``let`` redirects the output,
   so ``let x = a > b`` wrote a file named ``b`` and set x to a. The first
   bisection used it, and offset runs cut off before the handover still
   printed residuals of about 15 mV. The scripts now compare only inside
   ``if`` and ``while`` conditions,
   and the stand-in tests of the control files catch it.

Whole-circuit transient stops
   Every whole-circuit run with gear, reltol 1e-3 and ``set xtrtol=7``
   stopped with 'timestep too small', 0.6 ns into a CLK rising edge or
   12.5 ns after it where the reset pulse ends. The cause is Newton
   overshoot, not one device at a bad bias. The kit's PSP103 has no voltage
   limiting, so on the first step into a CLK edge the first iterate swings
   nets that carry only device capacitance by hundreds of volts (ck near
   385 V and pb near -820 V in the phase reproducer). Now and then an
   iterate reaches 1e8 V or more, where the junction current of the model
   comes back as NaN (first seen in xphase.xppb1 and xnlb, in a copy of the
   model compiled with reports added). ngspice evaluates OSDI devices at the
   previous iterate and keeps no predicted point, so after the failed step
   every retry starts from the NaN vector, down to a step of 1e-20 s. VIN
   was only named because it is the first node of that vector. The small
   deck ``tests/cases/phase_stop.sp`` reproduces it (``ngspice -n -b -D
   tmax=47n phase_stop.sp`` in that folder).

   Anything that shrinks the first iterate's overshoot helps: smaller steps
   at the edges (trtol), capacitance on thin nets, a smaller reltol. Counted
   on that deck with gear and reltol 1e-3, step arguments of 47, 50, 53 and
   56 ns and 40 edges a run:

   ============================  ==========  ==========  ==================
   Setting                       Blocks as   With wire   Time points of a
                                 they were   estimates   finished run
   ============================  ==========  ==========  ==================
   trtol 7                       4 of 4      1 of 4      4550 to 4570
   trtol 3                       1 of 4      0 of 4      7130 to 7490
   trtol 2                       1 of 4      0 of 4      8290 to 8440
   trtol 1                       0 of 4      0 of 4      10520 to 10620
   trap, trtol 7                 1 of 4      0 of 4      3330 to 3520
   reltol 1e-4, trtol 7          0 of 4                  12010
   ============================  ==========  ==========  ==================

   The deck is phase alone, so it sees only the clock edges. The whole
   circuit also stops where a latch regenerates: at the end of the reset
   pulse the Jacobian of a cross-coupled pair is nearly singular when the
   step is close to its regeneration time, and in one traced stop (with the
   reporting copy of the model) the P latch's outputs ran far negative and
   took the NMOS trim switches on their inner nodes to about -8e6 V, where
   their drain junctions returned NaN. Every net of every block now carries
   a wire estimate, and the whole-circuit settings were counted on the
   regulate bench at tt with its 10 ns step argument (each run is one code;
   a run cut by its time limit did not stop):

   ==========================  =====================  ====================
   Setting (gear)              Runs                   Result
   ==========================  =====================  ====================
   reltol 1e-3, trtol 1        codes 1, 7, 14         3 stops: 7.26, 4.76
                                                      and 6.27 us
   reltol 3e-4, trtol 1        code 14                stop at 8.75 us
   reltol 1e-3, trtol 0.5      code 14                stop at 60.75 us
   reltol 1e-4, trtol 1        codes 1, 7, 14         no stop; each cut at
                                                      50 CPU minutes, still
                                                      at 100 uA
   reltol 1e-3, trtol 0.25     codes 1, 7, 14         no stop; all three
                                                      finished (81.5 us to
                                                      95.5 us, about 37 to
                                                      45 CPU minutes)
   reltol 1e-3, trtol 0.25     offset, codes 1, 14    no stop; both
                                                      finished (33 us,
                                                      about 11 CPU minutes)
   reltol 1e-3, trtol 0.25     code 7 at ss_hot,      no stop; all three
                               ss_cold and ff_cold    finished (72.0 us,
                                                      77.5 us, 111.5 us)
   ==========================  =====================  ====================

   The whole-circuit benches therefore run with gear, reltol 1e-3 and
   trtol 0.25. These are eight regulate and offset runs without a stop at
   one step argument, five at tt and one at each other corner, besides
   every whole-circuit run of the CI runs; step variants of the whole
   circuit are not counted yet.

Cheaper time steps tried
   To fit the regulation rows into CI we looked for a cheaper step control.
   The yardstick was the regulate deck of the clean-clone CI run (tt, code
   7) cut to its first 5 us, two reset microseconds and six clock cycles,
   with ``rusage``. With gear, reltol 1e-3 and trtol 0.25 it takes 5180
   accepted and 2073 rejected time points and 78 CPU seconds. A cycle holds
   about 650 points, and all but about 45 of them fall within 20 ns of the
   two clock edges and the end of the reset pulse.

   ==============================  ========  ========  ======  ===========
   Setting (reltol 1e-3 unless     Accepted  Rejected  CPU s   Stop in
   given)                                                       5 us
   ==============================  ========  ========  ======  ===========
   gear, trtol 0.25                5180      2073      78      no
   gear, trtol 0.5                 4160      1620      67      no
   gear, trtol 1                   2004      716       42      at 3.26 us
   gear, trtol 0.25, chgtol 3e-14  3723      1322      62      no
   gear, trtol 0.25, chgtol 1e-13  2581      911       55      no
   gear, trtol 0.25, chgtol 1e-12  1240      262       31      no
   gear, trtol 0.5, chgtol 1e-13   1261      388       33      yes
   trap, trtol 0.25                3799      1495      68      no
   trap, trtol 0.35                2484      942       47      yes
   trap, trtol 0.5                 3052      1089      56      no
   ==============================  ========  ========  ======  ===========

   Most points are set by the charge floor (chgtol) on devices with small
   charges, so chgtol 1e-12 cut them by four. It stopped, though: on the
   reproducer (trtol 0.25, ``-D chgtol=1e-12``) in 3 of the 4 step
   arguments (at 8.1, 8.6 and 18.1 us; 56 ns ran its 40 edges), and on the
   whole circuit at tt in the regulate bench at codes 1 and 7 (5.26 us and
   8.25 us), at ff_cold code 7 (3.76 us) and in the offset bench without
   mismatch (13.25 us). The thin nets whose steps the charge floor lengthens
   are the ones whose Newton iterates run away. The trap rows stop too, or
   save little, and none was taken further. The harness keeps gear, reltol
   1e-3 and trtol 0.25.

   With the 23 level shifters replaced by behavioural sources in a copy of
   the same deck, the time points stay the same and the device evaluation
   falls from 62 s to 39 s. The level shifters are 230 of the 640
   transistors and take a third of the time, about in proportion to their
   count, so no single block dominates.

Charge edge cut by the start of the tail
   The uncapped regulate run at ss_hot, code 1 (commit 1860610) printed no
   figure. A charge edge crossed mid-rail just before the 1 mA tail began. The
   bench counted it as one of the tail's three events, but the post script
   counts only edges after that instant, so it found two and failed. The bench
   now counts only edges that rise after the tail starts. The rerun on commit
   5f02a12 with that change met every regulation row (0.60 mV at 100 uA).

Trim bench searches range 3 twice
   The trim bench reads the coarse range back from the operating point and
   skips its second search where that range equals the fine one (codes 6
   to 10). At those codes v(rgcoarse) reads one ulp above 3, while the fine
   range was rounded to exactly 3, and the control language's exact compare
   failed, so range 3 was searched twice. The coarse range is now rounded
   like the fine one, and codes 7 and 8 search a single range. Each inner
   code's bracket is now guessed between its nearest searched neighbours.
   The line through the end codes had missed the coarse range's centre by
   about 2 mV, which sent every inner code there to the wide retry.
   Mismatch samples, which a pair of identical probe transistors at the end
   of the netlist tells apart from nominal runs, search only the centre
   code. At tt a code-1 run takes 162 transients instead of 260, a code-7 run
   81 instead of 210 and a sample 11 instead of 280 (208 s, 104 s and 13 s
   of CPU against 381 s, 276 s and 392 s, single runs on a shared machine),
   with every figure within the bisection's resolution.

Single-output level shifter
   Ten of the 23 level shifters drove a complement that nothing used
   (hlu_h, hld_h, seln_h, selp_h, regen_h and the segment enables), each
   through an output inverter of two PSP transistors. Those ten are now
   lshift_single, which is lshift without that inverter, so its power-up
   state and its switching from a 1.08 V input are those of lshift. The
   whole circuit drops from 612 to 592 transistors. The output still comes
   from x, because y floats at power-up without VDDL. When VDDL falls after
   operation, the low node of the core is held by its charge alone, in both
   shifters, so an output that was high keeps its level on a floating x. At
   ss_hot that node drifted by about 40 mV in 200 us, far longer than the
   0.6 us to 1.5 us after which the armed flag ends the charge.

Regulation rows outside the CI time
   The regulation rows need 12 regulate runs (codes 1, 7 and 14 at four
   corners). With a 57-cycle calibration, the tank preset half a quantum
   above the ideal tap and every run going on through the load step and the
   1 mA tail, they came to about 500 CPU minutes, and the clean-clone CI run
   of commit de9bc68 already took 92 minutes with the regulate bench cut
   after 2 minutes. The fix was fewer simulated cycles and fewer
   transistors. Calibration decides each trim bit once and ends in 39 cycles
   (37 at codes 6 to 10). The code-7 runs end after the 100 uA window. The
   preset sits half the largest LSB plus 0.3 mV above the ladder tap, which
   lies below the ideal tap by its share of the drop on the reference's
   50 ohm. The trim bench lost its repeated search, ten level shifters their
   unused output inverter, and the safety cases 6 us. The clean-clone CI run
   of commit dd767fa then ran the regulate bench whole, spent 318 CPU minutes
   on it and 673 in all, and took 89 minutes. The run of commit 49460a9,
   with the same benches and netlists, took 291 and 640 CPU minutes and
   85 minutes.

Stops at ff_cold after the handover
   In that run the regulate runs at ff_cold, codes 7 and 14, stopped with
   'timestep too small', at 20.75 us (a CLK rising edge) and at 26.0 us (a
   CLK falling edge, where the charge window opens), each within a few
   cycles of the handover to regulation. The other ten runs finished, and
   every run logs 'Too many iterations without convergence' at the stop
   that the bench sets on the handover. On commit 1860610 ff_cold code 7 had
   finished and code 14 had stopped at 114.8 us. A stop moves with every
   change of netlist or stimulus (tool notes, Whole-circuit stops), and the
   shorter calibration, the preset and the single-output level shifters
   changed both here, so these two stops say no more than that ff_cold is
   where the step control is thinnest. The cause is not found, and the two
   runs stand in the pending list. This is the first recorded attempt on
   this circuit.

   With the extracted core in the models configuration the netlist changed
   again, and so did the stops. Run one at a time before the CI run,
   ff_cold code 7 finished (2.09 mV at 100 uA), while code 1 stopped at
   3.75 us and code 14 at 10.75 us, both still in calibration (signoff sim
   regulate at ff_cold on the netlist of commit 877b087, and the same in
   its clean-clone CI run). No step control was changed for the extracted
   core, since none has been counted on it.

   Three tighter settings were then tried on the extracted core. Each of
   the two decks of that CI run (ff_cold, codes 1 and 14) was run again by
   ngspice alone with one option line changed, seven runs at once on the
   eight cores.

   ======================================  ================  ================
   Setting (gear)                          Code 1            Code 14
   ======================================  ================  ================
   reltol 1e-3, trtol 0.25 (landed)        stop at 3.75 us   stop at 10.75 us
   reltol 1e-4, trtol 1                    finished, 52 min  finished, 58 min
   reltol 3e-4, trtol 0.25                 finished, 55 min  finished, 63 min
   reltol 1e-3, trtol 0.25, chgtol 1e-15   finished, 68 min  finished, 76 min
   ======================================  ================  ================

   The times are CPU minutes. The three settings agree within 0.01 mV. At
   code 1 the error is 1.87 mV at 100 uA and 1.20 mV at 1 mA, with 3.00 mV
   of ripple. At code 14 it is 2.53 mV and 2.00 mV, with 4.58 mV of
   ripple. Recovery is 0 us in every run. The cheapest of the three costs
   about twice the landed setting (ff_cold, code 7, took 26 CPU minutes in
   that CI run). Taking it for the three ff_cold regulate runs alone would
   add about 130 CPU minutes to the CI run, which we estimate at about
   106 minutes against the 120 allowed. This has not been measured. So
   the setting is not in CI yet, and the four rows stay in the pending list
   with these figures.

   The third recorded attempt takes one step rule for every whole-circuit
   deck at ff_cold. The harness sets a parameter from the corner's
   supplies (VIN above 3.5 V and VDDL above 1.3 V, which is the ff_cold
   corner of the specification and no other), and ``benches/step.inc``,
   which each control section includes before its transient, sets reltol
   1e-4 and trtol 1 where it is set and leaves reltol 1e-3 and trtol 0.25
   elsewhere. Each deck prints the setting beside its figures ('step
   control: gear, reltol 1e-4, trtol 1'). The rule holds the regulate,
   offset, safety, late_vin and VIN step decks, and the model's own
   whole-circuit run will take it too. It is the cheapest of the three
   settings that finished above. A deck that reruns itself at the tighter
   setting only after a stop was not tried, since the controller's
   co-simulation would have to restart cleanly from the stop and a second
   run would add its whole cost where the stop came late. KLU is not in
   the decks: only the two runs above were counted with it, against the
   twelve regulate decks, an offset code and the safety and late_vin decks
   that it needs first.

   Only whole decks were counted, one run a deck and setting, each on its
   own ngspice thread. The minutes of the first two rows are ngspice's CPU
   time; the others run from the deck to its last output file, which is
   its CPU time where the machine had a core free (the code-7 run of the
   third row shared it with other work):

   ====================  ===========  =================  =================  ========
   Deck (regulate,       Netlist      Setting (gear)     End or stop        Minutes
   ff_cold)
   ====================  ===========  =================  =================  ========
   codes 1 and 14        877b087      reltol 1e-3,       stops at 3.75 us   under 2
                                      trtol 0.25         and 10.75 us       each
   codes 1 and 14        877b087      the three tighter  all six finished   52 to 76
                                      settings above
   code 7                fc22149      reltol 1e-4,       finished           37     
                                      trtol 1
   codes 1, 7 and 14     0477d5f      reltol 1e-4,       all three          45.8, 28.7
                                      trtol 1            finished           and 53.2
   codes 1, 7 and 14     8f3cac9      reltol 1e-4,       all three          51.0, 31.1
   (CI)                               trtol 1            finished           and 58.1
   ====================  ===========  =================  =================  ========

   The last row is the design as it stands, with the six-transistor level
   shifters, code 14's coarse range 2 and code 12's fine range 1, run
   before the clean-clone CI run (signoff sim of regulate at ff_cold, eight
   ngspice runs on the eight cores). The row after it is that CI run's own
   three ff_cold runs, from its ledger, where the drawn core's configuration
   ran beside the eight runs for its first minutes. Code 1 ran to 83.5 us and code 14 to 97.0 us
   and read 1.87 mV and 2.63 mV at 100 uA, 1.20 mV and 2.10 mV at 1 mA,
   3.00 mV and 4.58 mV of ripple and 0 us of recovery; code 7 ran to
   53.5 us and read 2.14 mV at 100 uA.

CI time over 100 minutes
   The clean-clone CI run of commit 8f3cac9 took 6204 s, 103.4 minutes,
   against the 100 that a measured run may take. Its 171 runs summed to 799
   CPU minutes, 100 minutes on the eight cores by themselves, of which the
   three ff_cold regulate runs at the tighter step rule took 140 (README,
   Simulation cost). The late supply case, a project row that signoff
   starts only after every locked row's runs have started, began at minute
   81.8 and ran 20.1 minutes, and the planted faults ran after it. So the
   time must come out of the runs' sum, not out of their order. KLU, which
   saves about 8 % of a transient in a profile, was counted on the twelve
   regulate decks, the 12 offset samples at code 14 and the safety and
   late_vin decks before any deck took it, and went into the offset and
   late_vin decks (the next entry). With it the clean-clone CI run of
   commit f2ce9de took 5441 s, 90.7 minutes, and its runs summed to 717
   CPU minutes. With KLU in the regulate decks at tt and ff_cold and the
   kick bench at a 0.5 ns step (the entries after the next), the
   clean-clone CI run of commit f1ce352 took 4270 s, 71.2 minutes, and its
   runs summed to 544 CPU minutes, the late supply case starting at minute
   58.5. Part of that is a spread between runs: the decks that did not
   change ran 14 % to 23 % faster too (README, Simulation cost). The model's
   bench is projected to take the complete sign-off to about 83 minutes,
   or about 100 at the slower pace, if its block sweeps stay near 10 CPU
   minutes a corner. With the model's bench in, the clean-clone CI run of
   commit eef844d took 6378 s, 106.3 minutes, at the slower pace (804.7 CPU
   minutes, the model's four runs 109.4 of them), so the bench was taken
   out of the sign-off again until about 100 CPU minutes come out of the
   other runs.

   On 2026-12-26 this machine ran the same decks about 1.5 times slower in
   the afternoon and about 2.2 times slower in the morning than on
   2026-12-25 (README, Simulation cost). A clean-clone CI run of commit
   944d2ff was stopped at minute 78, heading for about 113 minutes, with
   the late supply case and the safety cases still to start after the
   locked rows. Those three runs now have their own configuration,
   signoff/sequencing.toml, which `make signoff` starts beside the regulate
   runs, and the ff_cold regulate decks at codes 1 and 14 take KLU (A stop
   at ff_cold on the rppd-limited latch clocks). The clean-clone CI run of
   commit e33328a then took 107.9 minutes, its rows ending at minute 104.8,
   so the runs' sum, about 115 minutes on the eight cores, is what sets the
   end, and about 70 CPU minutes must still come out of it at this pace.

   KLU for every regulate deck but code 7 at the two cold corners, the
   offset search from a 2 mV window, the evaluation transients ended at
   their crossing and the kick and level shifter benches at a 1 ns step
   took about 8 % out of the runs' sum, and the project rows now start the
   longer benches first. The clean-clone CI run of commit 2b0f781 passed
   `make check` in 112.2 minutes, that evening, when the decks that it left
   as they were ran 1.15 times as long as in the run of commit e33328a in
   the median (README, Simulation cost). So the sign-off still does not
   hold 100 minutes at this machine's slower pace, and about 100 CPU
   minutes more must come out of the runs. The regulate runs are 54 % of
   the sum and the offset runs 22 %, and most of each run is calibration
   (40 to 43 cycles from the start of a regulate or offset run to the
   handover, reset included) and the 100 uA limit cycle, 30 us to 41 us at
   ff_cold.

   The regulate decks at ff_cold on the harness's setting and KLU in every
   regulate and safety deck (Regulate decks at ff_cold on the harness's
   setting) would take about 65 minutes out of the run of commit 2b0f781,
   estimated from the decks left as they were. The clean-clone CI run of
   commit a139ccb, which holds them, passed `make check` with the same
   figures but for the 1 mA error and ripple at ff_cold, code 14, but it ran
   on the morning of 2026-12-27, when the unchanged decks took 1.34 to 1.49
   times as long as in the run of 2b0f781 in its first 105 minutes and
   about 1.85 times as long later, and it took 167.2 minutes (README,
   Simulation cost). The sign-off's time on this machine follows its pace
   more than any cut made so far.

   We then looked for a setting that leaves the figures alone and costs
   less, on the first 6 us of the tt code-7 regulate deck of the
   clean-clone CI run of commit a139ccb (four reset and eight calibration
   cycles), counted with ``rusage``, two or three runs sharing the cores.
   As run, the slice takes 6324 accepted and 2492 rejected time points
   and 29554 Newton iterations. A calibration cycle holds about 600 time
   points, 535 of them within 22 ns after the CLK rising edge or 16 ns
   after the falling edge, and a reset cycle about 440. With the latch
   clocks' rppd replaced by 1 mOhm it took 6359 and 2533 points and 162.9 s
   against 158.8 s, so the edge that the trim was mended with costs
   nothing here.
   vntol 1e-5 and 1e-4 took 1 % and 2 % of the iterations out and no time;
   itl4 20 and 40 gave the same counts to the point, so every rejected
   point is a truncation-error rejection and none a Newton failure. The
   heap on 2 MB pages (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``) ran eight
   copies side by side in 210 s against 208 s in the mean. None of these
   is taken.

   The eight offset runs at code 1, samples 1 to 8, of that CI run, run
   again from its run folders side by side at 09:32 the same day, gave the
   same figures to the last digit in 15.4 to 17.9 minutes, as in that
   run, against 9.5 to 12.1 in the run of commit 2b0f781 and 7.7 to 8.6 in
   that of commit eef844d. The clean-clone CI run of commit 2b46d77, which
   followed, passed `make check` with every figure of the run of a139ccb in
   177.1 minutes, and its regulate and offset runs, which the locked rows
   set, summed to 1120.5 minutes, 140 minutes on the eight cores by
   themselves (README, Simulation cost). At that pace no cut of the other
   benches brings the sign-off to 100 minutes; only a cheaper whole-circuit
   run can.

   That afternoon the same eight offset runs took 13.1 to 14.0 minutes,
   again with the same figures. We then counted the step tolerance on the
   first 8 us of the regulate decks at tt, code 7, and ff_cold, code 14, of
   the run of 2b46d77, six runs side by side with ``rusage``. As run they
   took 41337 and 43014 Newton iterations. trtol 0.5 took 16 % and 15 % of
   them out, and trtol 1 took 24 % and 22 %, with no stop in that span. Of
   the 7014 time points at tt from the first CLK edge after reset release
   to 8 us, 54 % fall within 5 ns after a CLK edge and 21 % between 13 ns
   and 20 ns after the rising edge, where the reset pulse ends and the latch
   regenerates; which nets set the steps was not read. The clean-clone CI
   run of commit a3396cd, with the same circuits and benches, then passed
   `make check` with every figure of the run of a139ccb in 121.3 minutes,
   its regulate, offset, trim and sequencing runs 0.66 to 0.76 times as
   long as in the run of 2b46d77. Its regulate and offset runs summed to
   781.8 minutes, 97.7 minutes on the eight cores by themselves (README,
   Simulation cost).

   Both values were then counted on whole decks: the eight regulate decks
   at codes 1 and 14 from the run folders of commit a3396cd, eight side by
   side, with only trtol changed. At trtol 1 six of the eight stopped with
   'timestep too small', all before the 1 mA step (ff_cold, code 14 at
   5.51 us and code 1 at 6.51 us, ss_cold, code 14 at 8.77 us, tt, code 1
   at 18.76 us and code 14 at 19.76 us, ss_hot, code 1 at 21.75 us), and
   the other two were cut after 10.4 minutes, past the handover. At trtol
   0.5 three stopped at 100 uA (ff_cold, code 14 at 40.25 us and code 1 at
   46.25 us, ss_cold, code 1 at 45.77 us). The five that finished gave the
   error and ripple figures of trtol 0.25 within 0.03 mV and its VIN
   current within 0.03 uA. Neither value is taken, and the harness keeps
   trtol 0.25.

Pending rows that signoff refuses
   The clean-clone CI run of commit e33328a ended SIGNOFF FAIL with every
   figure within its limit. signoff refuses a pending row under which
   nothing fails, and the model's two stretch rows (its worst error against
   the 3 mV stretch and its start-up time), which it prints as not measured
   while the model's bench is out of the sign-off, do not fail. Both rows
   now stand under keys without a colon in signoff/pending. On a scratch
   configuration with one such stretch row and no bench, signoff ended
   SIGNOFF FAIL with the row under a NAME:spec: key and SIGNOFF OPEN with
   it under a key without a colon. The clean-clone CI run of commit
   2b0f781 ended SIGNOFF OPEN on the models configuration, failing only
   on the pending list's model_error and model_agreement.

KLU counted on whole decks
   Each deck below ran whole with ``.options klu`` after the harness's
   option line and nothing else changed, on the netlist of commit 8f3cac9
   (signoff sim of regulate at the four corners and codes 1, 7 and 14 with
   five jobs, of offset at code 14, tt, with two, and of safety and then
   late_vin at tt with one, side by side, so that eight or nine ngspice
   runs shared the eight cores as in a CI run). Minutes run from a run's
   first file to its last; the Sparse column is the same deck's run in the
   clean-clone CI run of commit 8f3cac9 (CPU ledger).

   ==========================  ======================  ==========  ==========
   Deck (at tt unless named)   End or stop with KLU    KLU min     Sparse min
   ==========================  ======================  ==========  ==========
   regulate, tt, codes 1/7/14  all three finished      26.2, 13.7  33.8, 16.9
                                                       and 31.0    and 39.3
   regulate, ss_hot, 1/7/14    all three finished      22.6, 13.4  29.9, 16.6
                                                       and 20.7    and 26.9
   regulate, ss_cold, code 7   stops at 3.25 us        1.0         19.9
                               ('timestep too small')              (finished)
   regulate, ss_cold, 1/14     both finished           26.7, 23.1  33.6, 30.9
   regulate, ff_cold, 1/7/14   all three finished      41.5, 25.8  51.0, 31.1
                               (ff_cold step rule)     and 47.0    and 58.1
   offset, code 14, 12         11 finished; sample 12  6.9 to 8.0  8.4 to 9.3
   samples                     stops at 0.7508 us as
                               with Sparse
   safety, cases 1 and 2       both finished           21.0, 21.1  13.2, 13.3
   late_vin, code 14           finished                14.8        20.1
   ==========================  ======================  ==========  ==========

   With KLU the regulate decks that finished ran 17 % to 25 % faster and
   gave the error at 100 uA of the CI run to the 0.01 mV of the README's
   Results, but the ss_cold code-7 deck, which finishes with Sparse,
   stopped in calibration: KLU moves a stop as the step rules do (Stops at
   ff_cold after the handover). The safety decks ran 60 % slower; the
   cause was not looked for. The offset decks ran about 15 % faster,
   stopped where Sparse stops, and gave 0.01 mV to 1.13 mV and 38 to 39
   cycles, inside the spread of the CI run's samples. The late_vin deck ran
   26 % faster and read 1.00 mV against 1.06 mV. So KLU went into the
   offset and late_vin decks only, set in each deck after the harness, and
   they print 'linear solver: KLU' beside their figures; the regulate,
   safety and VIN step decks keep Sparse. The late_vin deck as committed
   was run once more (signoff sim of late_vin, tt) and read 1.00 mV again
   in 15.1 minutes. KLU was the third recorded attempt at sample 12 of the
   offset bench at code 14, after range 3 at commit 877b087 and range 2:
   the stop stayed.

KLU in the regulate decks at tt and ff_cold
   The clean-clone CI run of commit f2ce9de took 90.7 minutes. The late
   supply case, which starts once every locked row's runs have started,
   set its end, so only CPU time taken out of the locked rows moves it. The
   six regulate decks at tt and ff_cold all finished with KLU in the counts
   above and took 45 CPU minutes more with Sparse. The regulate deck now
   sets KLU from its control section, before its first analysis builds the
   matrix, where the supply is above 3.2 V (tt at 3.3 V and ff_cold at
   3.6 V), and keeps Sparse at the two slow corners, which share 3.0 V, so
   that ss_cold, where KLU stopped code 7, keeps the solver that finishes
   it; ss_hot keeps Sparse with it, though KLU finished it, because the
   deck sees the corner only through its supplies. The deck prints the
   solver beside its figures. ``option klu`` in the control section
   runs the same solver as ``.options klu`` in the netlist: signoff sim of
   regulate at tt, code 7 (the deck as now committed, netlists of commit
   1a99557) read
   1.5715 mV at 100 uA, handover at 20.005 us and 7.1724 uA from VIN,
   the figures of the counted KLU run, in 12.2 minutes by itself. ff_cold
   has since gone back to Sparse (the next entry).

A stop at ff_cold on the rppd-limited latch clocks
   With an rppd in series with each latch clock (Trim step on the phase
   block's latch clocks), the regulate deck at ff_cold, code 7, on KLU
   stopped with 'timestep too small' at 7.002 us, the end of a CLK falling
   ramp in calibration, with the step refused down to 1.25e-20 s at the
   switch's current probe. It did so in the clean-clone CI run of commit
   4d434e2 and again when that run's deck was run by ngspice alone, so the
   stop belongs to the deck. Three changes of that deck were then run whole,
   by ngspice alone, seven runs at once on the eight cores; the 3 fF are
   on the node between each latch clock's driver and its rppd:

   ==================================  ================  ========  =======
   Deck (ff_cold, code 7)              End               100 uA    CPU min
   ==================================  ================  ========  =======
   as in the CI run (KLU)              stop at 7.002 us  none      5.9
   Sparse instead of KLU               finished          1.44 mV   70.7
   KLU, 3 fF on the drivers' nodes     finished          1.44 mV   61.3
   KLU, no rppd (as before bc43ea8)    finished          1.34 mV   61.7
   ==================================  ================  ========  =======

   The two KLU decks that finished show the stop moving with the netlist,
   as the tool notes say of every stop. A wire estimate chosen because it
   moves a stop proves nothing for the other decks, and changing the
   netlist would have moved every whole-circuit deck at once, among them
   the offset samples, which all finish on the present netlist. Sparse is
   the solver on which the ff_cold regulate decks finished in the CI runs
   of commits 8f3cac9 and f2ce9de, so the regulate deck now takes KLU at tt
   only and keeps Sparse at ff_cold, about 15 % slower there. In the
   clean-clone CI run of commit 3bdfaf1 the three ff_cold decks finished on
   Sparse, codes 1, 7 and 14 in 120.6, 84.0 and 135.0 minutes, and read
   1.44 mV, 1.44 mV and 2.23 mV at 100 uA (README, Simulation cost).

   Codes 1 and 14 at ff_cold, whose decks KLU had finished about 19 %
   faster than Sparse (KLU counted on whole decks), take KLU again since
   commit e33328a, and code 7 there keeps Sparse. In the clean-clone CI run
   of that commit they finished in 62.1 and 66.9 minutes, the first 28 of
   them with twelve runs on the eight cores, against 65.5 and 73.1 minutes
   on Sparse in the clean-clone CI run of commit 944d2ff the same
   afternoon, and read 1.44 mV and 2.23 mV at 100 uA as on Sparse.

KLU at the slow corners
   The regulate deck told a corner only by its supplies, so ss_hot kept
   Sparse with ss_cold, where KLU had stopped code 7. The control section
   now reads the temperature that the corner sets and keeps Sparse only for
   code 7 at the two cold corners, ss_cold and ff_cold, where KLU stopped
   (KLU counted on whole decks; A stop at ff_cold on the rppd-limited latch
   clocks). The five decks that change were run whole on KLU first
   (signoff sim of regulate at ss_hot, codes 1, 7 and 14, with three jobs
   and at ss_cold, codes 1 and 14, with two, side by side, the netlists of
   commit 48527fa, eight ngspice runs on the eight cores for most of it),
   against the same decks on Sparse in the clean-clone CI run of commit
   48527fa that afternoon, whose first 28 minutes ran twelve runs on the
   eight cores and whose pace was about 1.2 times this count's (its offset
   samples took 480 s where three samples beside this count took 590 s):

   ===================  ==========  ==========  =====================
   Deck                 KLU min     Sparse min  100 uA, KLU / Sparse
   ===================  ==========  ==========  =====================
   ss_hot, code 1       33.4        41.4        0.09117 / 0.09117 mV
   ss_hot, code 7       22.5        20.6        0.34686 / 0.34686 mV
   ss_hot, code 14      29.0        38.4        0.32286 / 0.32285 mV
   ss_cold, code 1      36.1        46.1        0.25544 / 0.25543 mV
   ss_cold, code 14     32.9        41.5        1.41004 / 1.41002 mV
   ===================  ==========  ==========  =====================

   All five finished, with handovers, steps and ends at the same times and
   every figure of the 1 mA tail within 0.1 uV of Sparse's. One finished run
   a deck proves no more than the earlier count did (on the netlist of
   commit 8f3cac9 KLU finished these five decks 17 % to 25 % faster than
   Sparse), and the clean-clone CI runs count them again. In the
   clean-clone CI run of commit 2b0f781 all five finished, ss_hot codes 1,
   7 and 14 in 41.9, 20.2 and 37.1 minutes and ss_cold codes 1 and 14 in
   47.9 and 42.4, against 44.9, 21.5, 41.3, 51.3 and 45.8 on Sparse in the
   clean-clone CI run of commit e33328a, whose pace was about 1.15 times
   faster (README, Simulation cost), with the same figures to 0.01 mV.

Regulate decks at ff_cold on the harness's setting
   The three regulate decks at ff_cold ran at reltol 1e-4 and trtol 1, the
   rule of step.inc at that corner, since the harness's setting (reltol
   1e-3, trtol 0.25) had stopped them in calibration on the netlist of
   commit 877b087 (Stops at ff_cold after the handover), and the code-7
   decks at ss_cold and ff_cold kept Sparse where KLU had stopped them on
   earlier netlists. On the present netlist each of these decks was run
   whole at the harness's setting with KLU: signoff sim of regulate at
   ff_cold with three jobs and of regulate at ss_cold, code 7, with one,
   side by side, and later of safety at tt with two jobs, five to seven
   ngspice runs on the eight cores. Minutes run from a run's command file
   to its last output file:

   ==================  =======  ==================================  ==================
   Deck                Minutes  Figures                             Same deck in the CI
                                                                    run of 2b0f781
   ==================  =======  ==================================  ==================
   regulate, ff_cold,  62.2     1.44 mV at 100 uA, 0.75 mV at       71.0 min, 1.44 mV
   code 1                       1 mA, 3.00 mV ripple
   regulate, ff_cold,  43.9     1.44 mV at 100 uA                   48.5 min, 1.44 mV
   code 7
   regulate, ff_cold,  67.4     2.23 mV at 100 uA, 1.57 mV at       75.1 min, 2.23 mV,
   code 14                      1 mA, 4.38 mV ripple                1.70 mV, 4.58 mV
   regulate, ss_cold,  32.9     0.53 mV at 100 uA                   28.7 min (Sparse),
   code 7                                                           0.53 mV
   safety, case 1      20.3     0 quanta                            25.8 min (Sparse)
   safety, case 2      20.7     0 quanta                            26.8 min (Sparse)
   ==================  =======  ==================================  ==================

   All six finished, with recovery 0 us at codes 1 and 14. The CI run's
   first 27 minutes ran eleven runs on the eight cores, and the unchanged
   tt code-14 regulate deck, run beside this count, took 44.6 minutes
   against 42.7 in that CI run, so this count ran at that run's pace or
   slower. The 100 uA figures agree with the tighter setting's within
   0.01 mV; at code 14 the 1 mA error and ripple read 0.13 mV and 0.20 mV
   lower. The regulate deck now takes KLU at every corner and code and the
   harness's setting at ff_cold too (follow.inc prints it in place of
   step.inc), and the safety decks take KLU. The offset, late_vin and VIN
   step decks keep step.inc's ff_cold rule: the sign-off runs them at tt,
   and none of them has been counted at ff_cold on this netlist. One finished
   run a deck shows that the deck finishes, as the CI runs count it again;
   it proves nothing for a changed netlist.

Kick bench step
   The kick bench ran both its transients at a 0.1 ns step, about 5 CPU
   minutes a run and 40 for its eight runs in the clean-clone CI run of
   commit f2ce9de, which read 0.01817 mV at code 1 and 0.00870 mV at
   code 14, tt, against the 0.3 mV limit. At a 0.5 ns step, signoff sim of
   kick at tt (the bench as now committed, netlists of commit 1a99557)
   read 0.01817 mV and 0.00876 mV in 1.7 minutes a run, two runs side by
   side. The bench now steps at 0.5 ns; the CPU it frees is wanted for the
   model's bench.

   At a 1 ns step, signoff sim of kick at tt, code 14 (the bench of this
   entry's last change, netlists of commit 48527fa, eight ngspice runs on
   the eight cores) read 0.0086265 mV against 0.0085919 mV at 0.5 ns, in
   106 s against 153 s. The bench now steps at 1 ns. The figure sits far
   under its limit, so the bench names kick_mv as printed in mV, as it is.

Level shifter bench step
   The level shifter bench ran its 25 us, most of it the supply ramp of the
   power-up cases, at a 0.2 ns step. At 1 ns, signoff sim of lshift at tt
   (netlists of commit 48527fa) read every delay within 0.01 ns (the
   dshift delay 0.8699 ns against 0.8681 ns, the lshift delay 4.3935 ns
   against 4.3912 ns), the static currents within 0.1 % and the power-up
   levels alike, in 68 s against 226 s. The bench now steps at 1 ns.

Evaluation transients end at the crossing
   The evaluate bench ran each of its two evaluations for 60 ns at a 0.02
   ns step, two thirds of a run, though its measures read only up to the
   output's crossing, about 2 ns after the latch clock's at 15.6 ns. Each
   now stops at the first time point past that crossing. The 60 ns stay,
   so the bench still reads an evaluation of up to 44 ns against the
   row's 40. signoff sim of evaluate at tt read the same figures to the
   last printed digit (2.05948 ns and 1.54297 mV at code 1, 1.39025 ns and
   -1.11328 mV at code 14) in 34 s to 38 s a run against 63 s to 68 s.

Offset search from a 2 mV window
   The bisection of the trip point after calibration searched +-16 mV in
   nine steps to 62.5 uV, with one more cycle to reach the first step:
   eleven of the offset run's 52 cycles. Every sample's residual in the CI
   runs lay within 1.2 mV. The search now starts within +-2 mV in six steps
   to the same 62.5 uV, and a trip point outside that window, which leaves
   one end of the bracket where it started, widens that end to 16 mV for
   eight steps more, so such a sample is still measured. The control
   section's tests hold a trip point 5 mV above and 9 mV below the tap
   node. signoff sim of offset at tt, code 14, samples 1 to 3 (netlists of
   commit 48527fa), read 0.680, 0.315 and 0.028 mV against 0.618, 0.378
   and 0.028 mV in the clean-clone CI run of that commit (stopped before
   its end, after its offset runs), one search step apart, with the same
   calibration cycles, and no stop.

Corner parameters follow the deck
   The VIN step bench first ramped VIN to 3.3 V and never to 3.6 V. signoff
   writes the corner's supplies after the deck's own parameters, and the
   harness ramps VIN to vdd, so the deck's VIN levels were overwritten. The
   bench now writes VIN's PWL again from its control section with
   ``alter``, to hold vin_start through calibration and the first search
   and ramp to vin_end in 3 us, and it fails a run whose VIN averaged more
   than 10 mV from either level or moved more than 20 mV in a search.

A stop in the nominal VIN step deck at code 7
   The nominal deck at code 7, tt, stopped with 'timestep too small' at
   19.2507 us, 0.7 ns into a CLK rising edge after the handover. It paused
   at the handover then, and it stopped at the same time point when the
   pause was moved to 200 ns after a CLK rising edge, so the pause was not
   its cause; the same deck with KLU finished once. The bench now runs two
   mismatch samples at each code, so that the trim cancels a real offset,
   and each pause still falls between edges. All six sample decks finished
   at tt (signoff sim of the VIN step bench at codes 1, 7 and 14 on the
   netlist of commit 0477d5f, as ``make vin_step`` runs it). The cause of
   the nominal stop is not found.

A stop in offset sample 12 at code 14
   With the six-transistor level shifters the mismatch draws changed
   (Mismatch draws follow the netlist), and mismatch sample 12 of the offset
   bench at code 14, tt, stopped with 'timestep too small' at 0.7508 us,
   0.8 ns into the second CLK rising edge and before reset release, at
   gear, reltol 1e-3, trtol 0.25 (signoff sim of the offset bench at codes 1
   and 14, tt, commit 0477d5f). The run saved to the stop shows the clock
   edge half way up the bench's kit clock buffer input (0.49 V) and its
   inner net just starting to fall; nothing in the sense path had moved.
   The same deck run to 0.76 us with a 1 ns step argument instead of 10 ns
   passed the edge, which says again that the stop moves with the step and
   proves nothing about a setting. The whole deck at the ff_cold rule
   (gear, reltol 1e-4, trtol 1), run by ngspice alone, finished: 0.58 mV
   from the ladder tap after 38 cycles, in 10.9 CPU minutes against about
   8.8 for the other samples at the landed setting. Taking that rule for
   all 24 offset decks would add about 50 CPU minutes, some 6 minutes of
   the CI run, which the CI time has no room for now, and it has been
   counted on this one deck only.
   The other 23 samples meet offset and calibration_cycles, so both rows
   stay in the pending list for this one sample. A deck that runs itself
   again after a stop was weighed and left out: signoff reads 'Timestep too
   small' in a run's log as a failed run, whatever the deck does next.

   On the netlist of commit bc43ea8, with the latch clocks through their
   rppd and the P trim cells resized (Trim step on the phase block's latch
   clocks), the same sample finishes at the landed setting, 0.55 mV from the
   tap after 38 cycles in the clean-clone CI runs of commits 4d434e2 and
   3bdfaf1, and all 24 samples meet both rows. Both rows
   have left the pending list. The stop has moved with the netlist and its
   cause is still not known, so a later netlist change can bring it back.

Comparator core layout
----------------------

The drawn core (``make layout``, plotted in ``doc/vsacore_layout.png``) is a
hand-planned floorplan, 314 um by 200 um. From the bottom it holds Cfb and
Cdec with the vtree reservoir between them, the row of sample switches and
mux legs, latch N, a centre row with the gates that combine both latches,
and latch P. Each latch half is drawn once and mirrored about the latch
axis, with the input pair in common centroid. A trim array sits beside each
latch output, the P arrays above the N arrays. The trim cell is drawn once
and arrayed by abutment at a 16 um pitch, and its select lines run straight
through the array in a bus under the capacitors. A Metal5 corridor on the
axis carries vfb, vtap and the rails from block to block.

The notes under The first drawing belong to the row-and-channel layout with
a small router that the floorplan replaced.

Trim cells sized with their wire
   Every inner node of a trim cell carries the same drawn wire, so the
   schematic's wire estimates for them are now the extraction's totals,
   cell by cell: 9.8 fF to 11.1 fF on X and 6.1 fF to 8.3 fF on the range
   nodes of the N cells, 11.4 fF to 13.3 fF and 7.4 fF to 9.4 fF on the P
   cells (the half-LSB cells carry the most). Within a latch the bit cells
   differ by under 1 %. The wire is counted inside the cell total T, and
   a range capacitor that is switched out still adds its series value with
   the wire on its own node, so the range capacitors grew by 2.2 to 2.9 (N)
   and 1.3 to 1.5 (P) for the same range steps. The arrays were sized from
   the extraction of the drawn cells and checked with the trim bench on the
   extracted core, with two rounds of extraction each, since larger
   capacitors lengthen the lanes.

Heavy low bits from wire across the series capacitor
   The first extracted arrays were binary only on paper: at tt, code 1, the
   trip point at code 31 was 1.6 mV above the one at code 32. Each cell had
   0.53 fF to 0.63 fF of wire between X and the latch output, in parallel
   with the series capacitor, which makes a 2.2 fF bit capacitor 25 % heavier
   but the 8.8 fF MSB capacitor only 7 % heavier. The output now leaves the
   series capacitor straight up on TopMetal1 to a TopMetal1 bus over the
   array, and the capacitor's bottom plate joins X on Metal5 at its lower
   corner, away from the output. That halved the wire (0.28 fF to 0.38 fF).
   The series capacitors are drawn smaller by 0.78 of it. The whole of it
   over-corrects at the slow corners, where the capacitors come out larger
   and the fixed wire weighs less, and leaves the MSB step 0.7 LSB long at
   ss_cold; 0.78 leaves it a little short at every corner instead (0.2 mV
   to 0.9 mV against mean steps of 0.5 mV to 1.4 mV), which keeps the trim
   monotonic and the largest step near the mean.

Input pair drains beside the tail
   With the int halves innermost and unturned, each inf drain faced an int
   source, which is the tail. pdf then carried 0.44 fF more to pt than pdt
   did (0.33 fF in latch N), and the centre-code trip point read 4.8 mV at
   tt, code 1. The int halves are now turned so that the two drains face
   each other.

Inputs beside the tail track
   In the latch channel vfb lay next to the tail track and vtap next to the
   drains, so vfb carried 2.7 fF to nt and 3.2 fF to pt against 0.3 fF and
   0.5 fF on vtap. Both inputs now sit between two vss shield tracks, and
   both are drawn to the length of the longer one. They extract within
   0.3 fF of each other.

Unequal source nodes of the sample switches
   vsel carries the mux's vtree leg, which is off in regulation, and vtsel
   did not, so vsel extracted at 20.3 fF against 12.3 fF. Lumped into the
   schematic, that difference alone moved the centre-code trip point at
   tt, code 1, from -0.1 mV to 1.7 mV. vtsel now carries an idle twin of
   the vtree leg, and the two nodes extract at 20.3 fF and 20.0 fF.

Range reach and LSB on the extracted core
   With the steps of the schematic kept, the extracted core reached only
   24.9 mV at code 8, ff_cold, and stepped 1.93 mV at code 14, ss_hot, so
   the N array's range 3 was made 1.3 times coarser and its range 0 1.25
   times finer (T of 40, 57, 91 and 108 fF for ranges 3 to 0). At code 7
   the P latch's weight spreads by 1.28 over the corners, largest at tt and
   smallest at ss_cold, which leaves a window of about 1 % between an LSB
   of 1.5 mV at tt and a range of 30 mV at ss_cold. The P array's range 3
   sits in it (T of 46, 101, 122 and 177 fF). The P array's range 0 was also
   made finer than before, which holds the code-1 LSB under 1.2 mV. At
   code 14 the N array's range 2 reached only 29.5 mV at ff_cold, so the
   coarse range of code 14 is now range 3.

Dummy-load fault on the drawn core
   The planted fault that removed the NMOS half of a dummy inverter from
   the schematic no longer reaches the simulation, because the models
   configuration simulates the extraction of the drawn core. The fault is
   now a width slip in the same device (1 um instead of 0.5 um), which the
   layout script draws from the schematic, so the fault rebuilds the
   layout, LVS still matches, and the trip point at code 14, ss_cold, moves
   from -1.0 mV to 8.5 mV.

Residual offset beyond the fine range at code 14
   In the clean-clone CI run of commit 877b087, 23 of the 24 offset samples
   end within 0.02 mV to 0.91 mV of the ladder tap. Sample 10 at code 14
   ends at 1.75 mV (1.32 mV against the ideal tap) after 38 cycles. The
   first reading of that run took the trim and range from the initial
   operating point, which ngspice prints at time zero, and so wrongly
   concluded that the search stayed in the fine range. The same deck, run
   again with the trim and range saved, shows the calibration working as
   designed. The MSB sets trim 63, the trip point is still on the same side
   there, so range 3 is taken, and the search ends between codes 43 and 44
   of range 3. The sample's offset is therefore about 27 mV, beyond the
   fine reach of 23 mV at tt.

   The miss comes from the coarse step. Range 3 steps 2.40 mV at code 14,
   tt, so half a step is already 1.2 mV before kickback and noise are
   added. Range 2 steps 1.43 mV there, but it reached only 29.5 mV at
   ff_cold, which is why code 14 had moved to range 3. The fix is a range 2
   about 1.07 times coarser, with ranges 0 and 3 kept (the N array's rg0
   capacitor adding 13.0 fF instead of 16.8 fF, and its rg1 capacitor
   55.4 fF instead of 51.6 fF), and range 2 as code 14's coarse range
   again.

   That fix is now in. The fixed capacitor of each N cell grew slightly so
   that range 3 keeps its T, which puts T at 39.8, 52.8, 95.2 and 108.2 fF
   for ranges 3 to 0, and the half-LSB cells take the same ratios. The sizes
   and the wire estimates were iterated three times against the extraction,
   until all 134 estimates equalled its totals. At code 14 the trim bench
   on the extracted core reads a reach of 31.3 mV at ff_cold (46.1 mV at
   tt, 52.1 mV at ss_cold, 56.1 mV at ss_hot) and a coarse step of 1.05 mV
   to 2.51 mV (1.56 mV at tt). Offset sample 10 at code 14 now ends
   0.38 mV from the ladder tap after 38 cycles, and samples 1 to 9 end
   within 0.17 mV to 0.92 mV (signoff sim of the offset bench at code 14,
   tt, on the netlist of commit e91400a, which still had the level
   shifters with output inverters; samples 11 and 12 were not finished).
   The level shifters of six transistors change the netlist and so the
   mismatch draws (Mismatch draws follow the netlist), and the CI run
   gives the figures of this design.

Code 12 stepped over 1.5 mV at ss_hot
   Range 2 is also the fine range of codes 11 and 12, and no row holds the
   step at those codes. On the trim bench at ss_hot, code 12 stepped
   1.52 mV before range 2 was made coarser and 1.61 mV after, against the
   specification's 1.5 mV, while code 11 stepped 1.37 mV. Code 12 now takes
   range 1 as its fine range, which is 1.8 times finer, with range 3 as its
   coarse range as before. The trim bench at code 12 on the extracted core
   (signoff sim of trim at the four corners, commit c30d8a9) then steps
   0.58 mV (ff_cold) to 1.18 mV (ss_hot), with its smallest step 0.23 mV
   (ff_cold), and reaches 33.3 mV (tt) to 48.9 mV (ss_hot) each way with
   the calibration's range choice. The fine range alone reaches 17.5 mV
   (ff_cold) to 35.2 mV, so an offset beyond it takes the coarse range,
   which steps 1.42 mV to 2.55 mV.

Noise bench on the drawn core
   The extracted core names its devices X0, X1 and so on and splits the
   input pair into fingers, so the noise bench can no longer read the pair's
   gm by its schematic name. scripts/noise.tcl now finds each device by its
   model, gate and source and drain nets in the simulated netlist (the N
   pair, for example, is every sg13_hv_nmos with its gate on vfb between
   ndf and nt) and hands the lists to the bench. The bench sums gm over the
   pair's fingers, takes the largest vdss and the mean threshold of the
   cross-coupled device, and subtracts every precharge finger's noise. The
   same script serves the schematic core, where each list holds one device,
   and a role that finds no device stops the run.

   At tt the drawn core reads 650 uV at code 1 and 307 uV at code 14
   (schematic core 614 uV and 311 uV). The precharge share at code 1 falls
   from 0.995 to 0.84. On the drawn core the output-side precharge devices
   carry 27 % each of the output noise and the drain-side ones 14 % each,
   against 50 % and 0.1 % on the schematic.

The first drawing
~~~~~~~~~~~~~~~~~

The first drawing was 524 um by 200 um. Its rows were, from the bottom:
Cfb, Cdec and the vtree reservoir, the cal mux and sample switches, latch
N, the N trim cells, the N and P decision gates, the P trim cells, latch P,
and the fire and dec gates. Each row wired into a channel of Metal3 tracks
above it, and nets that reached more than one channel joined on Metal5
jumpers.

Open top plates on the small trim capacitors
   LVS found the top plates of the 1.16 um to 1.52 um trim capacitors open.
   The generator's Vmim contact area sits 0.2 um inside the MIM and Magic
   keeps a further 0.36 um from its edge, so below about 1.6 um no cut fits.
   The script now draws a 1.14 um contact area over the centre of every
   capacitor under 1.7 um, which leaves exactly one cut with the enclosure
   the rules ask for. Magic still warns once for each of those four cells.

Trim nodes loaded by edge trunks
   The first wiring joined every net of more than one channel on a Metal4
   trunk at the left or right edge. The trim cells' inner nodes then carried
   about 90 fF against 0.5 fF in the schematic's estimate, and nfb and ntap
   92 fF and 132 fF. The trunks became Metal5 jumpers near the middle of
   each net's pins, and each trim cell now has its switches in the same row
   as its capacitors, so the inner nodes stay in one channel. A jumper only
   has to pass the capacitor rows between plates, since Metal5 is free over
   the transistors.

pSD too close to the gates
   With only the upper gate contact, the guard ring comes nearer the lower
   end of the gate, and KLayout gave 98 pSD.i and 98 pSD.j errors. Both gate
   contacts are drawn now. The lower one has only its own Metal2, which we
   lengthen downwards to meet M2.d.

Generator's 0.3 um transistors
   For w = 0.3 um the generator puts the gate contact's Metal1 0.16 um from
   the source and drain Metal1 (M1.b), whose areas are also under M1.d. The
   script passes ``gate_to_polycont 0.35`` for such devices and pads every
   source and drain contact with Metal1.

Trip point at the search bound
   The first extracted core tripped beyond the evaluate bench's ±40 mV
   search window at both codes, so the 1 mV points could not be set. The two
   outputs of each latch differed by 4 fF to 12 fF of wiring, and ndf took
   5 fF from the lckn track beside it against 0.2 fF on ndt. The script now
   draws the feedback half as an exact mirror of the tap half (capacitor
   tabs, ring corners and the tail in two halves included), wires every
   net whose pins mirror another net's as its mirror image, and keeps four
   empty tracks on each side of the outputs and of the input pair's drains.
   The outputs now carry 46.2 fF and 46.4 fF (N) and 49.6 fF and 49.8 fF
   (P) of wiring.

   The trip point still moves by millivolts with fractions of a femtofarad
   on the drains of the input pair. With two empty tracks it read -5.8 mV to
   -12.8 mV at code 14 over the four corners. Moving latch N's outputs and
   drains to the lowest tracks of their channel brought code 14 to -1.5 mV
   (ss_cold), but the same move for latch P took code 1 from -0.4 mV to
   -18 mV, so only latch N has it. At the centre trim code the trip point
   now reads -0.4 mV to -4.0 mV at code 1 and -1.5 mV to -2.8 mV at code 14
   over the four corners, outside the 2 mV of offset_systematic in six of
   the eight cases. What remains comes from pairs that cross the axis and
   so lie one track above the other (the cross-coupled outputs and the
   input pair's drains), and from the common-centroid halves, whose drains
   run beside the tail's pins at different lengths. A twist of each such
   pair at the axis is the next step.

Wire load on the trim cells
   The trim cells' inner nodes carry 9 fF to 13 fF of wiring against the
   0.5 fF of the former estimate, which is a large part of a cell's total
   T (14.8 fF to 67 fF). The trim step, the range and the half-LSB cells were
   sized on the estimate. On the extracted core the trim bench (no mismatch)
   reads an LSB of 2.49 mV at code 1 and 1.53 mV at code 7 (tt), and 2.35 mV
   and 2.32 mV at codes 1 and 14 (ss_hot), against 1.5 mV. The range falls
   to 17.5 mV to 24.7 mV at codes 7, 8 and 14 (tt) and to 18.5 mV and 19.8 mV
   at codes 7 and 8 (ss_hot), against 30 mV. The arrays have to be sized
   again on the extracted core. The slow, cold and the fast, cold corners
   were not run.

Crossing corners
----------------

Ladder bench stop at ss MOS with bcs resistors
   At the crossing corner ss_mos_bcs_rc (ss, 3.3 V, 27 C, res, cap and hbt
   at bcs) the ladder bench stopped with 'timestep too small' at 16.0006 us,
   0.6 ns into a CLK rising edge, with the step refused down to 1e-20 s and
   the trouble at t1. Nothing moves at t1 before it (187.486 mV to the last
   accepted point), and t1 is the first free node after vref in the node
   list, so we take it to be the whole-circuit stop described above, where
   every node runs away at once and the first is named. Which device ran
   away first was not traced.

   The bench had fewer wire estimates than the sense path. The ladder taps
   (2 fF each), the select lines (10, 6, 4 and 3 fF per pair) and the
   controller stand-in's nets (10 fF at each source node, 2 fF from each
   kit buffer to its level shifter) carried only their devices'
   capacitance. The bench now carries the same tap and select-line
   estimates as the sense path, and estimates on its own stand-in nets.
   No block changed.

   Counted on the whole bench at ss_mos_bcs_rc, each run to 53 us:

   ===================================  ==========  ==========
   Step argument (max step)             Before      After
   ===================================  ==========  ==========
   8, 9, 10, 11, 12, 13, 14 and 15 ns   1 of 8      0 of 8
   10 ns (9.5, 10.5, 16, 20, 25 and     3 of 6      0 of 6
   30 ns)
   ===================================  ==========  ==========

   Every stop before came 0.6 ns into a CLK rising edge (16.0 us at 10 ns,
   7.0 us at a 10.5 ns max step, 37.0 us at 16 ns and 30 ns), and the named
   node was t1 or vref. Why the other corners did not stop is not found,
   since each of them was run at one step only. The wire estimates cannot
   be split between the two groups either, because either alone (the taps
   and select lines, or the stand-in nets) took the 10 ns run past 17 us.
   The deck ``tests/cases/ladder_crossing_stop.sp`` keeps the bench as it
   was, to 17 us. It stops at 16.0006 us with ``ngspice -n -b -D tstep=10n
   ladder_crossing_stop.sp`` in that folder and finishes at 9 ns.

   The figures at tt and ss_hot did not move (settle_us 4.25 and 5.25 us,
   settle_mid_us 7.25 and 8.75 us, tap_err_mv 0.65 and 0.53 mV). At
   ss_mos_bcs_rc settle_mid_us is 6.25 us in every run, before and after,
   which misses the 6 us limit as the locked corners do.

Model, logic and flow
---------------------

Sign of the half-LSB step
   The block sweeps first wrote half7 as the centre trim code's trip point
   with the lower half-LSB element in, less the offset with both elements
   out, which is negative (-0.633 mV at tt), while the model reads half7 as
   how far that element pulls the trip point down and refuses a value that
   is not positive. The parameter file's description had said only how far
   the element moves the trip point. The sweeps now write the offset less
   the centre code's trip point, the description says which way is
   positive, and a test of each side reads a known pull down of 1.1 mV as
   +1.1 mV.

The model bench's whole-circuit deck
   The model bench writes its own copy of the regulate deck at code 7 from
   signoff's header and cell netlist. Its first copy included the level
   shifter's schematic a second time, through the harness, beside the cell
   netlist's, and, run by hand, loaded no PSP model, since signoff gives
   ngspice its start-up file through SPICE_USERINIT_DIR. The copy now leaves
   out any include whose first subcircuit the cell netlist holds, and
   by-hand runs take signoff's start-up folder. Written from the header and
   cells of the tt code-7 regulate run of the clean-clone CI run of commit
   f1ce352 and run by ngspice alone, it read 1.57146 mV at 100 uA, that
   run's figure, and trim code 32, in 11 minutes.

Clock tree fanout in the stock flow
   With a root buffer distance of 100 um the stock flow's clock tree root
   drove 16 loads against the kit Liberty's limit of 8, and neither the
   slack nor the routing violations showed it. The flow now builds the tree
   with a distance of 50 um, after which the final report holds no fanout,
   slew or capacitance violation. The flow script reads slack and routing
   violations only, so such a violation must be looked for in its report.

Tank preset against the switch's leakage
   The charge sweep first set the tank's starting voltage through 1 GOhm
   from a preset source. The charge switch leaks 0.56 nA at ss_hot with its
   gate high (the quantum bench's idle figure), which that resistor turned
   into 0.42 V above the tap, so every window at ss_hot charged from too
   high a VOUT, 0.29 nC at code 14 against the quantum bench's 0.81 mV.
   The model then took 1 mA at code 14 with too small a quantum, and its
   error at ss_hot read 33 mV (the model bench in the clean-clone CI run of
   commit eef844d). tt and ff_cold started 14 mV and 92 mV high. The preset
   now stands 100 kOhm off, which holds the tank within 0.1 mV of the tap
   and takes under 0.01 % of a window's charge.
