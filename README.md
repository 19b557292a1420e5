# Armquant

Armquant is a clocked, bias-free, digitally regulated rail for IHP SG13G2. It holds an external 1 uF tank (20 mOhm ESR) near one of 14 taps of a 3.0 V reference, from 0.1875 V (code 1) to 2.625 V (code 14), by adding at most one charge quantum per 2 MHz clock cycle. In the first half of each cycle a StrongARM latch compares the rail with the tap. Both latch inputs are sampled onto equal held capacitors as CLK rises, before the latch reset starts, so the kick of the reset and of the decision lands on the two inputs alike in calibration and in regulation. In the second half, if the rail was low, a segmented hv PMOS switch from VIN conducts for the charge window. Nothing is biased, so the VIN current is the switching charge of the latch, the level shifters and the switch gates. A successive-approximation search in the controller trims the active latch's offset at the selected tap after reset and after every code change.

```
 VREF 3.0 V -- ladder (16 x rppd) -- taps -- tapmux (hv TG tree) -- vtree
                                                                      |
 VOUT -- cal mux (VOUT or vtree) -- sample switch -- vfb (Cfb)        |
                            vtree -- matched TG -- sample switch -- vtap (Cdec)
                                                    |
                          PMOS-input latch, codes 1-7 | NMOS-input latch, codes 8-14   vsacore
                          inverter + AND2 on ON_P     | inverter + AND2 on ON_N
                          real and dummy loads, 6-bit trim, range select, half-LSB elements
                                                    |
                                                   OR -- fire -- superbuf -- pswitch (1,2,4,8,16) -- VOUT
 CLK, RST_N, CODE -- armquant_ctrl (VDDL) -- lshift x 23 -- tap, trim, range, segments,
                                                              cal, half-LSB, latch select, reg_en
                     dec and clock echo <-- dshift x 2 <-- vsacore, phase
```

## Results

The comparator core is simulated as extracted from its drawn layout in every row that holds it (source extracted). The other blocks are hand-written transistor netlists with wire estimates on every net (source schematic). The real-number model does not exist yet. Each figure names the run that made it.

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| Cycle-averaged error against the ladder tap, 100 uA, code 7 (main_tt, main) | at most 5 mV | 1.52 mV (tt), 0.30 mV (ss_hot), 0.43 mV (ss_cold), 2.09 mV (ff_cold) | CI | extracted |
| Same, codes 1 and 14 (error_100u) | at most 5 mV (stretch 3 mV) | code 1: 1.02, 0.44, 0.56 mV (tt, ss_hot, ss_cold); code 14: 1.91, 0.37, 0.53 mV; ff_cold stopped at 3.75 us (code 1) and 10.75 us (code 14), in calibration | CI | extracted |
| Cycle-averaged error, 1 mA, codes 1 and 14 (error_1m) | at most 5 mV (stretch 3 mV) | 0.08 mV (ss_cold, code 14) to 1.33 mV (tt, code 14) | CI run folders | extracted |
| Ripple at 1 mA, codes 1 and 14 | at most 7 mV | 0.97 mV to 2.42 mV (tt, code 14) | CI run folders | extracted |
| Recovery after the step to 1 mA, codes 1 and 14 | at most 20 us | 0 us in every finished run (the one-limit-cycle average never leaves the 2 mV band) | CI run folders | extracted |
| VIN current at 100 uA, codes 1 and 14 | at most 15 uA at tt (stretch 8 uA) | 7.60 and 7.36 uA (tt); 7.18 uA at code 7, tt | CI | extracted |
| Kick difference, regulation against calibration, codes 1 and 14 | at most 0.3 mV (project) | 0.0001 mV to 0.025 mV over the four corners | CI | extracted |
| Trim LSB, codes 1, 7, 8, 14 | at most 1.5 mV (1.2 mV at code 1, project) | 0.77 mV to 1.42 mV (tt, code 7); at code 1 0.77 mV to 0.98 mV (ss_cold) | CI | extracted |
| Trim range each way with the calibration's range choice, codes 1, 7, 8, 14 | at least 30 mV (project) | 30.8 mV (ss_cold, code 7) to 54.8 mV | CI | extracted |
| Trip point at the centre trim code, no mismatch, codes 1 and 14 | -2 mV to 2 mV (project) | -1.35 mV (ss_hot, code 14) to 1.43 mV (tt, code 1) | CI | extracted |
| Evaluation at 1 mV, ss_cold | at most 40 ns | 2.41 ns (code 1), 1.55 ns (code 14) | CI | extracted |
| Latch input noise, rms, codes 1 and 14 (an estimate from .noise) | reported | 215 uV (ff_cold, code 14) to 860 uV (ss_hot, code 1); 650 uV and 307 uV at tt | signoff sim of the noise bench outside CI: tt in a clone of commit 2fba930; ff_cold and ss_hot on a netlist whose N-array range capacitors were already resized for a finer coarse range at code 14 (Design notes, Residual offset beyond the fine range at code 14), a change not in this design, which leaves code 1's P latch as it is; ss_cold not run | extracted |
| Noise left after five votes (an estimate from .noise) | reported | 114 uV (ff_cold, code 14) to 458 uV (ss_hot, code 1); 347 uV and 164 uV at tt | as above | extracted |
| Tap settling, code 1 to 14, held Cdec to 0.1 mV | at most 6 us (project) | 2.25 us to 3.25 us (ss_hot) | CI | schematic |
| Tap settling, code 1 to 8 | at most 6 us (project) | 3.75 us to 5.25 us (ss_hot) | CI | schematic |
| Charge quantum, every code, ss_hot | at least 0.6 mV | 0.814 mV (code 14) to 1.166 mV | CI | schematic |
| Charge quantum, every code, ff_cold | at most 5.5 mV | 2.87 mV to 3.98 mV (code 14) | CI | schematic |
| Reset pulse | 10 ns to 20 ns (project) | 11.5 ns (ff_cold) to 15.9 ns (ss_hot) | CI | schematic |
| Armed flag cleared after the last edge | 0.6 us to 1.5 us (project) | 0.71 us (ff_cold) to 1.05 us | CI | schematic |
| Residual offset under mismatch, 12 samples each at codes 1 and 14, tt | at most 1.5 mV | 0.02 mV to 0.91 mV in 23 samples; sample 10 at code 14 1.75 mV, missed | CI | extracted |
| Calibration length under mismatch, from reset release | at most 64 cycles | 38 to 39 cycles | CI | extracted |
| Offset before trim, the trim bench's own mismatch samples, codes 1 and 14, tt | reported | 0 mV to 42.6 mV | CI | extracted |
| VOUT rise after the clock stops low or VDDL falls first, code 7, tt | at most 1 quantum (project) | 0 quanta in both cases | CI | extracted |
| Residual offset after VIN ramps in 50 us, reset released on arrival, code 14, tt | at most 1.5 mV (project) | 0.91 mV | CI | extracted |
| dshift delay | at most 20 ns (project) | 0.45 ns (ff_cold) to 1.26 ns (ss_hot) | CI | schematic |
| Level shifters at power-up with the input low, both kinds | low (project) | low at every corner | CI | schematic |
| Controller reset test, unknown outputs | 0 | 0 | make logic-reset | RTL |
| Calibration length in the controller's directed test | at most 40 cycles (plan) | 37 cycles (codes 6 to 10) and 39 cycles (other codes) from reset release | make test-logic | RTL |

CI in this table is the sign-off step of the clean-clone CI run of commit 877b087 recorded under Simulation cost, read from its report and run folders. Blocks that did not change since commit 49460a9 read as they did there. Ten of the twelve regulate runs met every regulation row. The runs at ff_cold, codes 1 and 14, stopped with 'timestep too small' in calibration, so error_100u, error_1m, ripple_1m and recovery stand in `signoff/pending` for those two runs (design notes, Stops at ff_cold after the handover). At code 7 the regulate run ends after the 100 uA window, because main_tt and main need only that error. One of the 24 offset samples missed, which is also listed there. That run ended SIGNOFF FAIL on that sample alone, since the pending list did not yet hold it. The offset bench's mismatch samples are other circuits than the trim bench's samples of the same number, since ngspice draws mismatch in netlist order (design notes, Mismatch draws follow the netlist).

`make crossings` runs each block's shortest bench at four corners beyond the sign-off set: ss_cold, ff_hot_3v0 (ff, 105 C, VIN 3.0 V, VDDL 1.08 V, fast passives), ss_mos_bcs_rc (slow transistors with fast passives) and ff_mos_wcs_rc (fast transistors with slow passives). It ran on 2026-12-24 on the netlist of commit 49460a9, with both level shifters. Every row met at every crossing, and no run stopped: quantum 1.05 mV to 2.44 mV, evaluation at most 1.44 ns, centre-code trip point within 0.18 mV, reset pulse 11.6 ns to 15.5 ns, armed flag cleared after 0.67 us to 1.05 us, dshift at most 1.24 ns, both level shifters low at power-up, tap settling 2.25 us to 2.75 us from code 1 to 14 and 3.75 us to 5.25 us from code 1 to 8. The earlier run of these benches, before the 5 kOhm ladder units and the ladder bench's wire estimates, missed the mid-scale settling and stopped once (design notes, Crossing corners).

### Drawn core

The comparator core is laid out by `layout/vsacore.tcl` (`make layout`), a hand-planned floorplan in Magic Tcl on the kit's device generators, 314 um by 201 um and plotted in `doc/vsacore_layout.png` by `layout/plot.py`. Device sizes come from the schematic, while the placement and every wire are written out in the script. Cfb and Cdec sit at the bottom as a mirrored pair with the vtree reservoir between them, and their sample switches and mux legs in the row above. Latch N, a centre row with the gates that combine both latches, and latch P follow. Each latch half is drawn once and mirrored about the latch axis, with the input pair in common centroid. A trim array stands beside each latch output. Its cell is drawn once and arrayed by abutment, its select lines run straight through the array, and its series capacitors reach the output on a TopMetal1 bus. The models configuration simulates the extraction of this layout in every row, so all the figures of the Results table that involve the core are on the drawn core. Its own configuration, `signoff/vsacore.toml`, checks DRC with the kit's KLayout deck, LVS against the schematic less its wire estimates, and the evaluation row on the extraction. A planted layout fault (no Vmim cut under the 1.34 um to 1.63 um trim capacitors) must fail LVS there.

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| DRC errors | 0 | 0 | CI, vsacore configuration | extracted |
| LVS | match | 309 devices and 34 ports match | as above | extracted |
| Evaluation at 1 mV, ss_cold | at most 40 ns | 2.41 ns (code 1), 1.55 ns (code 14) | CI | extracted |
| Latch output node, wiring plus series capacitors | under 150 fF (plan) | 85.3 fF (nfb, ntap) and 73.6 fF (pfb, ptap), of which 33.2 fF to 33.8 fF is wiring; the latch devices' own capacitance comes on top | `signoff extract signoff/vsacore.toml` on the CI commit, and the schematic's capacitor sizes | extracted |
| Trim cell inner nodes, drawn wire | equal within a latch | 9.81 fF to 9.84 fF on X of the N bit cells and 11.36 fF to 11.41 fF on X of the P bit cells; the half-LSB cells carry 11.1 fF and 13.3 fF | as above | extracted |

The schematic keeps its wire estimates for LVS and for schematic runs, and they now are the extraction's totals net by net, including every trim cell's own.

Two planted circuit faults are [[fault]] entries: a 16-unit charge segment drawn at the 8-unit width, which takes codes 11 to 14 below 0.6 mV at ss_hot (quantum_min), and the NMOS half of the N latch's dummy inverter drawn at the PMOS half's width. The second rebuilds the drawn core from the patched schematic, LVS still matches, and the centre-code trip point at code 14 moves by about 9 mV (offset_systematic).

The rows that are not met, the rows that CI does not run whole, and every part that is not built yet are listed in `signoff/pending`, which CI prints.

## Using it

| Port | Level | Function |
|---|---|---|
| VIN | 3.0 V to 3.6 V | supply of every hv device and of the charge switch |
| VDDL | 1.08 V to 1.32 V | controller, level shifters' low side, dshift |
| VREF | 3.0 V | reference string only |
| VOUT | tap voltage | regulated rail, external 1 uF tank |
| CLK | VDDL | 2 MHz; high is setup and evaluate, low is the charge window |
| RST_N | VDDL | must stay low until VIN has reached 3.0 V and VDDL is in range |
| CODE[3:0] | VDDL | tap select; 0 and 15 turn the rail off; a code is taken after two equal samples |

Calibration runs after reset release and after every code change. It takes 39 clock cycles from reset release in the controller's directed test, or 37 at codes 6 to 10, where the fine trim range is also the coarse one and the range check is skipped. The six trim bits are decided once each, and majorities of seven votes at the final code and at the code above it then move the trim by one LSB where both point, so a wrong upper-bit decision close to the trip point costs at most that LSB step. The calibration takes the coarse trim range only when the offset lies beyond the fine range's reach. A code glitch shorter than two samples is ignored, a reset or code change during calibration restarts it, and a lost clock echo drops regulation until the echo returns and calibration has run again.

## Building and testing

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Magic for the drawn core, Icarus Verilog 13, Yosys with read_slang, tclsh 8.6 with tcltest and GNU make. `signoff` is the project's sign-off; only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make regulate` | the main job: the regulate bench at code 7, typical corner, run whole (`CORNER=` and `CODE=` select others); at code 7 the run ends after the 100 uA window, at other codes it goes on through the load step and the 1 mA tail |
| `make check` | the test command: builds the controller, synthesises it, runs the tcltest and Icarus tests, runs `signoff run` whole on `signoff/armquant.toml` and prints `signoff/pending` |
| `make test` | the tcltest and Icarus tests alone |
| `make bench BENCH=trim CORNER=ss_cold` | one bench at one corner, with longer time guards than CI |
| `make crossings` | each block's shortest bench at the crossing corners, results under build/crossings |

## Simulation cost

The whole circuit holds 594 transistors, all PSP models, and ngspice spends most of its time evaluating them. It runs with gear, reltol 1e-3 and trtol 0.25, set in `benches/harness.inc`. Looser settings stop with 'timestep too small' when the Newton iterates at a clock edge or at a latch's regeneration run away to NaN (design notes, Whole circuit). No step control was changed for the extracted core. A whole-circuit run costs about 27 CPU s per simulated us, and a sense-path run (offset, late_vin) about 20 s.

The ledger below is from the sign-off step of the clean-clone CI run of commit 877b087, the first with the extracted core in every row, with eight simulations side by side. Each run's CPU time is taken as the time between its deck and its last output file, since every run is one single-threaded ngspice.

| Bench | Runs | CPU minutes, sum | Longest run, minutes |
|---|---|---|---|
| regulate, codes 1, 7 and 14 at four corners | 12 | 295 | 41 |
| offset, 12 samples at codes 1 and 14, tt | 24 | 204 | 9 |
| trim, codes 1, 7, 8, 14 at four corners and 24 samples | 40 | 64 | 7 |
| kick, codes 1 and 14 at four corners | 8 | 44 | 6 |
| safety, two cases at tt | 2 | 24 | 13 |
| late_vin, code 14, tt | 1 | 18 | 18 |
| ladder, lshift, evaluate, noise, phase, quantum | 56 | 29 | 3 |
| total | 143 | 678 | |

The two ff_cold regulate runs at codes 1 and 14 stopped within a few minutes. The extracted core costs about the same per run as the schematic core did (trim runs about 1.2 times longer).

That run, `bash .ci/run` in a clean clone with an empty HOME on this 8-core machine, took 5399 s (90 minutes) from the clone to the log's last line, and ended with SIGNOFF FAIL for armquant on the one offset sample that the pending list did not yet hold, and SIGNOFF PASS for vsacore. The commit after it adds that sample to the pending list and was not run again in a clean clone. The regulate bench runs uncapped, with a 75-minute guard on each run against a hang.

The order of the rows sets the wall time more than the sum does. signoff starts the runs in row order, the locked rows first, so the regulate runs hold the eight cores for about the first 25 minutes, the offset samples follow, and the safety and late_vin runs start only after the last locked row's run has started, about 70 minutes in. The late supply case then ends the sign-off. The savings that brought the regulation rows into the CI time are these. Calibration went from 57 to 39 cycles (offset runs from 33 us to about 26 us), the code-7 regulate runs end after the 100 uA window, the regulate preset sits just above the highest trip point about the ladder tap (tt code 7 ended at 48.0 us in CI against 56.0 us in a run on the same circuit with the preset taken about the ideal tap), the trim bench searches range 3 once and its mismatch samples only the centre code (45 CPU minutes in the CI run of commit 49460a9, against about 240 estimated from single runs of the previous bench at tt), ten level shifters lost their unused output inverter, and the safety cases stop the clock 6 us sooner. The cheaper step controls that we tried, and why each was dropped, are in the design notes (Cheaper time steps tried).

## Documents

- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- References, cited by title: "Low Power Reference Voltages for Stepwise Display Drivers" (Saas, Schwarzenbeck and Nossek), Section III, for the clocked voltage sense amplifier, its complementary twin and the dummy loads; "Circuit Techniques for Low-Power Data Drivers of TFT-LCDs" (Choi and Kwon), Section II, for stepwise charging from tank capacitors.
