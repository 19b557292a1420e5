Design review findings
======================

The plan was read by reviewers who had no part in it, in two rounds, and the
first circuit was read again block by block in a third. A fourth round
worked the CPU budget and the drawn core from the measured results, and a
fifth worked the rest of the specification against the CI time. Each finding was
worked as a concrete failing case. The table keeps what was found,
how the design answers it, and which test or run covers it. Where the run
has not been made yet, the entry says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Latch kickback lands on vtap, held by Cdec alone, but drains into the
       tank on the VOUT side. At code 14 vtap sits about 3 mV high when the
       latch decides, and calibration with both inputs on vtap never sees it.
     - high
     - VOUT is sampled onto its own Cfb, equal to Cdec, by a switch that opens
       as the latch starts to evaluate, with a matched dummy switch on vtap.
       The cal mux sits ahead of that switch.
     - offset bench (residual_mv, stiff VOUT) at codes 1 and 14
   * - R2
     - The idle PMOS latch fires the switch at codes 8 to 14, because its
       outputs rest low and its AND2 passes a shared ON.
     - high
     - Each latch's AND2 pair takes that latch's own ON, and dec comes from
       the selected latch only.
     - regulate bench at code 14, where the PMOS latch is idle
   * - R3
     - One trim array cannot hold both LSB and range over a latch's codes,
       because the input-referred weight follows the pair's overdrive.
     - high
     - A 2-bit range select, set per code by the controller's table.
     - trim bench: lsb_mv and range_mv at codes 1, 7, 8 and 14 at every
       corner
   * - R4
     - Trim units built from whole MIM capacitors load each output with about
       2 pF, so the latch alone draws 15 uA to 19 uA from VIN and evaluates
       fifty times slower.
     - high
     - An attenuated trim unit of at most 0.3 fF effective, each output node
       under 150 fF.
     - regulate (iin_100u_ua), evaluate (delay_ns) and trim benches
   * - R5
     - A 6-step successive approximation leaves a residual between 0 and one
       LSB of one sign.
     - high
     - Superseded by R14.
     - offset bench
   * - R6
     - A stopped clock or a lost VDDL leaves a held "fire" decision driving
       the switch, which charges VOUT towards VIN.
     - high
     - ON is gated by an armed flag in the VIN domain that an RC clears when
       clock edges stop.
     - safety bench, cases 1 (clock stopped low) and 2 (VDDL falls first)
   * - R7
     - Calibration can finish before VIN is present, leaving the trim at one
       end of its range.
     - high
     - Superseded by R15; the clock echo now only detects a lost clock path.
     - late_vin bench; controller test (lost echo)
   * - R8
     - The trim goes stale when VIN or temperature moves after calibration.
     - medium
     - Calibration runs at reset release and at every code write, and the
       host recalibrates through RST_N or a code write after VIN has moved.
       Background tracking is a later mode (R32).
     - ``make vin_step`` outside CI (calibration at 3.0 V, VIN stepped to
       3.6 V, the trip point searched again at codes 1, 7 and 14, tt),
       with its figures in the README
   * - R9
     - A quantum aimed at 0.8 mV at slow and hot exceeds 5.5 mV at code 14,
       fast and cold.
     - medium
     - Five binary-weighted segments chosen per code, code 14 aimed at about
       0.68 mV at slow and hot.
     - quantum bench at every code, ss_hot and ff_cold
   * - R10
     - Recovery measured on VOUT or on per-cycle averages never settles at
       fast and cold.
     - medium
     - Recovery is measured on a moving average one 1 mA limit cycle long,
       timed to its last exit from the 2 mV band.
     - tests/regulate.test on synthetic sawtooth records with a known
       recovery
   * - R11
     - The CPU plan missed the fault reruns and the slow offset ramps.
     - medium
     - The offset trip point is found by an 11-step bisection after
       calibration, and the tank starts near its regulated level.
     - CI wall time in the README
   * - R12
     - A tracking vote can compare VOUT with vtap instead of the shorted
       inputs, when cal rises on the edge whose reset pulse lasts only
       10 ns to 20 ns.
     - high
     - Every core-facing output changes on CLK falling edges, the sample
       switch is closed through CLK low, and a vote flag captured at the
       rising edge keeps the switch off after a vote.
     - controller test (outputs change only while CLK is low); the vote
       itself comes with background tracking, a later mode (R32)
   * - R13
     - A tracker without a hold state steps the trim a whole LSB back and
       forth forever.
     - high
     - Votes alternate between the two half-LSB elements, and the trim steps
       only when both majorities agree.
     - comes with background tracking, a later mode (R32)
   * - R14
     - A fixed half-LSB imbalance is trimmed out like any other offset, so
       the residual still lies between 0 and one LSB.
     - high
     - The lower half-LSB element is in only while the search runs and out in
       regulation, which centres the residual within half an LSB.
     - controller test (residual within 0.6 LSB over eight offsets); offset
       bench with the element out
   * - R15
     - The clock echo starts calibration at about 1 V of a ramping VIN, long
       before the tap is reachable.
     - high
     - RST_N stays low until VIN has reached 3.0 V and VDDL is in range, as
       the host's power-good.
     - late_vin bench at code 14, typical: VIN ramps over 50 us, reset is
       released on arrival, residual offset afterwards
   * - R16
     - The sample switch is still closed when the latch reset starts. At
       code 1 the reset kick pulls both inputs down by about 14 mV. vtap
       recovers through the tap tree and is still 12 mV low at the decision,
       while vfb is back at the stiff VOUT within nanoseconds, so regulation
       compares VOUT with a tap about 10 mV low that calibration never sees.
     - high
     - Both inputs are sampled. The switch onto Cfb and a twin switch from
       the tree output onto Cdec open at the CLK rising edge, and the latch
       clocks start four inverter delays later.
     - kick bench (kick_difference row: regulation against calibration, at
       most 0.3 mV at codes 1 and 14); regulate error rows
   * - R17
     - The shorted dummy switch on vtap puts all its channel charge there,
       while the real switch splits its charge between vfb and its source,
       which is the tank in regulation. About 2 mV at code 1 and 2.8 mV of
       the other sign at code 14 are left after calibration.
     - high
     - The twin series switch replaces the dummy, behind an always-on
       transmission gate that matches the cal mux leg, and the cal mux takes
       the tap from the tree output. Cdec moved into vsacore.
     - kick bench; offset row at codes 1 and 14
   * - R18
     - The offset bench read the trip point against vtap at one instant while
       vtap was still recovering, through a 1 ohm source that the switch
       moved, and the regulate script measured against the ideal tap, about
       0.8 mV from the ladder's tap 14.
     - high
     - Both benches measure against the selected ladder node, averaged over
       the window, print the ideal-tap figure beside it, and hold VOUT
       through 20 mOhm.
     - tests/regulate.test and tests/bench_control.test; offset and regulate
       rows
   * - R19
     - The regulate windows were fixed in time, so a limit cycle could fall
       outside them and recovery could never read more than 10 us.
     - high
     - The regulate bench follows the loop: to the second charge event at
       100 uA, then the load step, then 20 us and three more charge events.
     - tests/regulate.test (a synthetic 25 us recovery reads 25 us);
       regulate rows
   * - R20
     - The NMOS latch's range select spanned only 1.24 to 1, while its
       input-referred trim weight moves by up to 1.8 to 1 over the corners
       at code 14; the LSB reached 1.55 mV at ss_hot, and the range fell to
       24.7 mV at ss_cold code 7. The half-LSB cells stepped 0.63 LSB.
     - medium
     - Both arrays' range capacitors and the range table were set from the
       trim bench at every corner, and the half-LSB cells cut to half a
       step. Codes 7 and 8 hold both limits at every corner. At codes 1
       and 14 the calibration chooses the range: one decision at the end
       code after the MSB shows whether the offset lies beyond the fine
       range, and then a coarser range is taken (design notes, Trim window
       over the corners). On the drawn core the ranges were set again from
       the trim bench on the extraction. Code 14 takes range 2 as its
       coarse range, made coarser for it, since range 3 stepped 2.40 mV
       there and left a mismatch sample 1.75 mV from the tap, and code 12
       takes range 1 as its fine range (design notes, Residual offset
       beyond the fine range at code 14).
     - trim_lsb and trim_range at codes 1, 7, 8 and 14 at every corner;
       the range choice in the controller's directed test
   * - R21
     - Every whole-circuit run stopped with 'timestep too small', and the
       one setting known to finish cost about 55 CPU s per simulated us.
     - high
     - The stop was traced to Newton overshoot at CLK edges and at latch
       regeneration, where the kit's PSP103 returns NaN. Every block net
       carries a wire estimate and the whole circuit runs with gear,
       reltol 1e-3 and trtol 0.25. The offset bench holds the sense path
       without the switch, and the controller's output buffers left the
       harness. The regulate runs then still took 40 to 55 CPU minutes
       each and did not fit the CI time until the changes of R23.
     - tests/cases/phase_stop.sp with the counts in the design notes; the
       whole-circuit runs and the CI wall time in the README
   * - R22
     - A looser step control is not available. With chgtol 1e-13 added to
       gear, reltol 1e-3 and trtol 0.25, 4 of 4 whole regulate runs stopped
       with 'timestep too small' (tt codes 7, 1 and 14 at 3.26, 3.76 and
       38.3 us, ff_cold code 7 at 6.26 us).
     - high
     - The CPU budget counts only fewer simulated cycles and fewer
       transistors. A later change of wire estimates is counted again on
       whole runs before it changes the step control.
     - counted runs in the design notes (Whole circuit)
   * - R23
     - The 12 regulate runs of the regulation rows do not fit the CI time
       beside the other rows: 820 to 910 CPU minutes, 103 to 114 minutes on
       8 cores.
     - high
     - The code-7 runs end after the 100 uA window, calibration takes at
       most 40 cycles (R26), the regulate preset sits just above the
       highest trip point (R27), the trim bench searches range 3 once and
       its mismatch samples search the centre code alone, and the safety
       cases start their stop earlier. The README keeps the CPU ledger.
     - CI wall time with the regulate bench uncapped, and the ledger, in
       the README (Simulation cost)
   * - R24
     - The track bench cannot run its rows on transistors, because one trim
       step of the tracking takes about 320 us.
     - medium
     - Drift following is a record for the model. The transistor track
       bench checks one vote in regulation.
     - comes with background tracking, a later mode (R32)
   * - R25
     - The trim cells cannot absorb the extracted wiring at their present
       totals. On the first drawn core the extracted trim is not monotonic
       and the centre-code trip point misses the systematic-offset row.
     - high
     - Every inner node of a trim cell gets the same drawn wire, counted
       inside the cell total, and the arrays are sized again from the trim
       bench on the extracted core. The wire between X and the output,
       which does not scale with the MIM corner, is drawn small and taken
       off the series capacitors, and the input pair's drains and inputs
       get equal neighbours (design notes, Comparator core layout).
     - trim_lsb, trim_range, trim_monotonic and offset_systematic on the
       extracted core at every corner; offset and calibration_cycles under
       mismatch on it
   * - R26
     - A 40-cycle calibration that keeps five-vote majorities on the lower
       bits takes 48 cycles at code 14, and noise rather than single
       decisions sets the tail of the residual.
     - medium
     - Every trim bit is decided once, the echo wait overlaps the seven
       cycles of tap settling, and majorities of seven at the final code
       and at the code above it move the trim by one LSB where both point.
       Calibration takes 37 cycles at codes 8 to 10 and 39 elsewhere.
     - controller directed test (lengths printed, a flipped MSB decision);
       offset and calibration_cycles rows
   * - R27
     - A regulate preset just above the tap charges at once wherever the
       residual puts the trip point above it, and the first counted event
       then waits a whole limit cycle.
     - low
     - The preset is the tap plus half the largest trim LSB at that supply
       plus the 0.3 mV kick budget.
     - regulate run lengths in the README ledger
   * - R28
     - The layout script is a small general router whose long rows put 9 fF
       to 13 fF on the trim cells' inner nodes.
     - medium
     - A hand-planned floorplan, with the trim cell drawn once and arrayed
       by abutment, each latch half drawn once and mirrored, and the held
       capacitors with their switches below as matched pairs. The models
       configuration simulates its extraction.
     - vsacore configuration (DRC, LVS, extracted evaluation, the Vmim
       fault); every whole-circuit row on the extracted core
   * - R29
     - The complete sign-off does not fit the CI time. Built as planned it
       needs about 1,170 CPU minutes, about 10,500 s on 8 cores in row
       order against 7,200 s.
     - high
     - Tracking leaves the build (R32), the level shifters drop to six
       transistors, the drawn core's configuration runs beside the models
       configuration, the long project rows come first, and one step rule
       holds at ff_cold (R30), the offset and late_vin decks solve with
       KLU, and so do the regulate decks at tt and ff_cold. The clean-clone
       CI run of commit f1ce352 took 71.2 minutes before the model is in;
       with the model's bench, its block sweeps held to about 10 CPU
       minutes a corner, the complete sign-off is projected at about 83
       minutes, and at about 100 at the pace of the slower run before it
       (design notes, CI time over 100 minutes).
     - the README ledger, with each run's start and end, from a clean-clone
       CI run
   * - R30
     - The ff_cold step control has to hold every whole-circuit deck at that
       corner, not two regulate runs alone. Most recorded ff_cold regulate
       runs stopped at the landed setting.
     - high
     - The offset, safety, late_vin and VIN step decks at the fast corner
       at 3.6 V run at reltol 1e-4 and trtol 1. The three regulate decks
       there run at the harness's setting, on which each finished whole on
       the present netlist. Every deck prints its setting with its figures,
       and each time guard is at least 1.5 times its bench's longest
       measured run.
     - the counted ff_cold runs in the design notes (Stops at ff_cold after
       the handover; Regulate decks at ff_cold on the harness's setting) and
       the CI's regulate runs at ff_cold
   * - R31
     - A circuit fault that must move a model figure, written as a fault on
       a model row, reruns the model bench and its whole-circuit runs at four
       corners, about 190 CPU minutes.
     - high
     - A command fault that applies the patch, runs the patched block sweep
       at one corner and the model on it, and fails on the model's figure.
     - not written yet, listed in ``signoff/pending`` (fault_model)
   * - R32
     - The track bench cannot hold its rows in CI, since one trim step takes
       320 us, and calibration at reset and at a code change is the one
       logic job of the specification.
     - high
     - Background tracking becomes a later mode. The VIN drift of R8 is
       measured outside CI and recalibration is the host's remedy.
     - ``make vin_step`` and its figures in the README
   * - R33
     - The largest code-7 trim step (1.42 mV at tt) is above the 1 mV of the
       model's agreement row, so a model that ends one trim code away fails
       however good its loop equations are.
     - high
     - The agreement run is noiseless and steps through the transistors' own
       code-7 trim transfer, and the bench prints both final trim codes.
     - model_agreement, the model bench at four corners, which prints
       model_trim_code and transistor_trim_code
   * - R34
     - Trim sized on 1 ns PWL latch clocks; the phase block's 0.2 ns edge
       gave 1.85 mV steps.
     - high
     - rppd-limited latch clocks; codes 6 and 7 on two ranges.
     - phase-driven trim bench
   * - R35
     - A clock stopped low right after a charging decision keeps the switch
       on until armed clears, several quanta.
     - medium
     - None yet; the datasheet states it.
     - none; the safety runs stop after a decision not to charge
