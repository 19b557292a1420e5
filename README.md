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

Every figure below is from the schematic (hand-written transistor netlists with wire estimates on every net) unless its source says extracted. The comparator core is drawn (`make layout`) and signed off on its own configuration, but the whole-circuit rows still simulate its schematic, because on the extracted core the trim and the centre-code trip point miss (see Drawn core). The real-number model does not exist yet. Each names the run that made it. `sim BENCH` is `signoff sim signoff/armquant.toml BENCH` at the corners named, run on 2026-12-23 on the netlist of this commit, and `CI` is the sign-off step of the clean-clone CI run recorded under Simulation cost.

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| Cycle-averaged error against the ladder tap, 100 uA, code 7 (main_tt, main) | at most 5 mV | 1.04 mV (tt), 0.70 mV (ss_hot), 0.83 mV (ss_cold), 1.51 mV (ff_cold) | regulate uncapped, commit 1860610 | schematic |
| Same, codes 1 and 14 (error_100u) | at most 5 mV (stretch 3 mV) | code 1: 0.88, 0.60, 0.77, 1.29 mV; code 14: 0.61, 0.04, 0.19 mV (tt, ss_hot, ss_cold, ff_cold); ff_cold code 14 stopped at 114.8 us | as above; ss_hot code 1 from a rerun on commit 5f02a12 with this commit's mended tail count | schematic |
| Cycle-averaged error, 1 mA, codes 1, 7 and 14 (error_1m) | at most 5 mV (stretch 3 mV) | 0.02 mV to 1.02 mV (ff_cold, code 7) | as above | schematic |
| Ripple at 1 mA, codes 1, 7 and 14 | at most 7 mV | 0.97 mV to 3.00 mV (ff_cold, codes 1 and 7) | as above | schematic |
| Recovery after the step to 1 mA, codes 1, 7 and 14 | at most 20 us | 0 us in every run (the one-limit-cycle average never leaves the 2 mV band) | as above | schematic |
| VIN current at 100 uA, codes 1, 7 and 14 | at most 15 uA at tt (stretch 8 uA) | 6.28, 5.97 and 5.84 uA (tt); 5.05 uA to 7.76 uA at the other corners | as above | schematic |
| Kick difference, regulation against calibration, codes 1 and 14 | at most 0.3 mV (project) | 0.012 mV to 0.135 mV over the four corners | sim kick | schematic |
| Trim LSB, codes 1, 7, 8, 14 | at most 1.5 mV | 0.80 mV (ff_cold, code 14) to 1.46 mV (ss_hot, code 14) | sim trim, four corners | schematic |
| Trim range each way with the calibration's range choice, codes 1 and 14, ff_cold | at least 30 mV (project) | 39.3 mV (code 1) and 35.8 mV (code 14); the fine ranges reach 28.1 mV and 24.3 mV, and the coarse steps are 1.35 mV and 1.16 mV | sim trim at ff_cold, commit aa9cd60 | schematic |
| Trim range each way, fine range, codes 1, 7, 8, 14 | at least 30 mV (project) | 30.7 mV to 44.6 mV at tt, ss_hot and ss_cold and at codes 7 and 8 at ff_cold | sim trim, four corners, commit 8c79e3b | schematic |
| Trip point at the centre trim code, no mismatch, codes 1 and 14 | -2 mV to 2 mV (project) | -0.25 mV to 0.02 mV over the four corners | sim evaluate, four corners | schematic |
| Evaluation at 1 mV, ss_cold | at most 40 ns | 1.44 ns (code 1), 0.76 ns (code 14) | sim evaluate | schematic |
| Latch input noise, rms, codes 1 and 14 (an estimate from .noise) | reported | 575 uV (code 1) and 322 uV (code 14) at tt; 242 uV to 791 uV over the corners | sim noise, four corners | schematic |
| Noise left after five votes (an estimate from .noise) | reported | 307 uV (code 1) and 172 uV (code 14) at tt; 129 uV to 422 uV over the corners | sim noise, four corners | schematic |
| Tap settling, code 1 to 14, held Cdec to 0.1 mV | at most 6 us (project) | 2.25 (ff_cold), 2.75 (tt), 2.75 (ss_cold), 3.25 us (ss_hot) | sim ladder, four corners, 5 kOhm ladder units, before the ladder bench's added wire estimates (which moved the 10 kOhm figures by under 1 %) | schematic |
| Tap settling, code 1 to 8 | at most 6 us (project) | 3.25 (ff_cold), 4.25 (tt), 5.25 (ss_cold), 5.25 us (ss_hot) | as above | schematic |
| Reference current from VREF | reported | 33.3 uA (ss_hot) to 41.3 uA (ff_cold), 37.0 uA at tt | as above | schematic |
| Charge quantum, every code, ss_hot | at least 0.6 mV | 0.814 mV (code 14) to 1.166 mV | CI | schematic |
| Charge quantum, every code, ff_cold | at most 5.5 mV | 2.87 mV to 3.98 mV (code 14) | CI | schematic |
| Reset pulse | 10 ns to 20 ns (project) | 11.5 ns (ff_cold) to 15.9 ns (ss_hot) | CI | schematic |
| Armed flag cleared after the last edge | 0.6 us to 1.5 us (project) | 0.71 us (ff_cold) to 1.05 us (ss_cold) | CI | schematic |
| Residual offset under mismatch, 12 samples each at codes 1 and 14, tt | at most 1.5 mV | 0.01 mV to 1.00 mV in all 24 samples | offset bench of the clean-clone CI run of commit 8c79e3b (read from its run logs) | schematic |
| Calibration length under mismatch, from reset release | at most 64 cycles | 54 to 55 cycles | as above | schematic |
| Offset before trim, the trim bench's own mismatch samples, codes 1 and 14, tt | reported | 0.76 mV to 29.4 mV | CI of commit 455d9e5 | schematic |
| VOUT rise after the clock stops low or VDDL falls first, code 7, tt | at most 1 quantum (project) | 0 quanta in both cases | CI of commit 455d9e5 | schematic |
| Residual offset after VIN ramps in 50 us, reset released on arrival, code 14, tt | at most 1.5 mV (project) | 0.49 mV | CI of commit 455d9e5 | schematic |
| dshift delay | at most 20 ns (project) | 0.45 ns (ff_cold) to 1.26 ns (ss_hot) | CI | schematic |
| Controller reset test, unknown outputs | 0 | 0 | make logic-reset | RTL |
| Calibration length in the controller's directed test | at most 64 cycles | 55 cycles (code 7) and 57 cycles (code 14) from reset release | make test-logic | RTL |

The regulate figures come from `signoff sim build/whole.toml regulate --corner tt,ss_hot,ff_cold,ss_cold --at code=1,7,14` (the CI configuration with the time caps lifted) on commit 1860610. That run's ss_hot code 1 read no figure, because a charge event that the end of the recovery window cut was counted by the bench and not by the post script; the bench now skips such an edge, and the rerun on commit 5f02a12 with that change gives the figures above. ff_cold code 14 stopped with 'timestep too small' at 114.8 us, the one stop in these 13 runs. They predate the calibration's range choice (two more cycles of calibration) and the 5 kOhm ladder units of this commit, and were not rerun. In CI the regulate bench is cut after 2 minutes, because its 12 runs do not fit in the CI time beside the other rows, so every regulation row stands in `signoff/pending`. The offset bench's mismatch samples are other circuits than the trim bench's samples of the same number, since ngspice draws mismatch in netlist order (design notes, Mismatch draws follow the netlist).

`make crossings` runs each block's shortest bench at four corners beyond the sign-off set: ss_cold, ff_hot_3v0 (ff, 105 C, VIN 3.0 V, VDDL 1.08 V, fast passives), ss_mos_bcs_rc (slow transistors with fast passives) and ff_mos_wcs_rc (fast transistors with slow passives). It ran once on 2026-12-23 on the netlist of this commit. Every row met at every crossing (quantum 1.18 mV to 2.44 mV, evaluation at most 1.44 ns, centre-code trip point within 0.18 mV, reset pulse 11.6 ns to 15.5 ns, armed flag cleared after 0.67 us to 1.05 us, dshift at most 1.24 ns, level shifter default low, tap settling 3.75 us to 4.75 us), except two. The mid-scale tap settling missed as at the sign-off corners (6.25 us to 8.25 us), before the ladder units went to 5 kOhm. The ladder bench stopped with 'timestep too small' at 16 us at ss_mos_bcs_rc. That bench lacked the wire estimates that the sense path carries on the taps, the select lines and the controller stand-in's nets; with them it stopped in 0 of 14 step variants there, against 4 of 14 before (design notes, Crossing corners), and read 6.25 us for the mid-scale settling with the 10 kOhm units. `make crossings` was not run again after these changes.

### Drawn core

The comparator core is laid out by `layout/vsacore.tcl`, a Magic script that places the kit's device generators and wires them (`make layout`, about 524 um by 200 um, plotted in `doc/vsacore_layout.png` by `layout/plot.py`). Its own configuration, `signoff/vsacore.toml`, checks it alone: DRC with the kit's KLayout deck, LVS against the schematic less its wire estimates, and the evaluation row on the extracted netlist. A planted layout fault (the Vmim cut left off the three larger small trim capacitors) must fail LVS there.

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| DRC errors | 0 | 0 | signoff run signoff/vsacore.toml, commit of this README | extracted |
| LVS | match | 307 devices and 34 ports match | as above | extracted |
| Evaluation at 1 mV, ss_cold | at most 40 ns | 2.78 ns (code 1), 1.65 ns (code 14) | as above | extracted |
| Trim LSB, tt and ss_hot | at most 1.5 mV | 2.49 mV (tt, code 1), 2.35 mV and 2.32 mV (ss_hot, codes 1 and 14), missed | sim trim with the layout key in the models configuration, before the range choice | extracted |
| Trim range, tt and ss_hot | at least 30 mV (project) | 17.5 mV to 24.7 mV at codes 7, 8 and 14 (tt), missed | as above | extracted |
| Centre-code trip point, four corners | -2 mV to 2 mV (project) | -0.4 mV to -4.0 mV (code 1), -1.5 mV to -2.8 mV (code 14), missed in 6 of 8 | sim evaluate with the layout key | extracted |

The trim cells' inner nodes carry 9 fF to 13 fF of wiring against the 0.5 fF estimate, so the arrays need sizing again on the extracted core, and the pairs that cross the latch axis need a twist. Until then the whole-circuit rows run on the schematic core, and the drawn core stands in `signoff/pending` (design notes, Comparator core layout).

Two planted circuit faults are [[fault]] entries: a 16-unit charge segment drawn at the 8-unit width, which takes codes 11 to 14 below 0.6 mV at ss_hot (quantum_min), and the NMOS half of a dummy inverter lost from the N latch, which moves its centre-code trip point by 9.7 mV to 17.3 mV (the trip-point row).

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

The whole circuit holds about 640 transistors, all PSP models, and ngspice spends most of its time evaluating them. It runs with gear, reltol 1e-3 and trtol 0.25, set in `benches/harness.inc`. Looser settings stop with 'timestep too small' when the Newton iterates at a clock edge or at a latch's regeneration run away to NaN (design notes, Whole circuit). The figures below were taken on this machine (8 cores) with about eight simulations sharing it, from the start and end times of each run.

| Run | Simulated | CPU | Per simulated us |
|---|---|---|---|
| regulate, tt, code 7 (make regulate, this netlist) | 85.5 us | about 39 min | about 27 s |
| regulate, tt, code 7 (commit 54ad46f) | 81.5 us | about 37 min | about 27 s |
| regulate, tt, codes 1 and 14 (commit 54ad46f) | 87.0 us, 95.5 us | about 43 min each | about 28 s |
| offset, tt, codes 1 and 14 (sense path only), and each of its 24 mismatch runs in CI | 33 us | 10 to 12 min each | about 20 s |
| regulate, tt, reltol 1e-4 and trtol 1 | cut at 50 min, still at 100 uA | 50 min | |

At these speeds the 12 regulate runs of the regulation rows need about 500 CPU minutes. At tt a run simulates 81.5 us to 95.5 us, and from the quanta we estimate 65 us at ss_hot and up to 120 us at ff_cold, where the quantum and so the 100 uA limit cycle are largest. The CI run below spent about 510 CPU minutes (the sum of its runs' durations) on every other row, 281 of them in the 24 offset runs. Over 1000 CPU minutes do not fit in the CI time on 8 cores, and signoff starts the project rows' long runs (safety and late_vin) only after every locked row's run has started. CI therefore cuts the regulate bench after 2 minutes, and the regulation rows stand in `signoff/pending`. `make regulate` and `make bench` run the same benches without the caps. The cheaper step controls that we tried, and why each was dropped, are in the design notes (Cheaper time steps tried).

A clean clone of commit de9bc68, run as `bash .ci/run` with an empty HOME on this 8-core machine, took 5518 s (92 minutes) and ended with SIGNOFF OPEN for armquant and SIGNOFF PASS for vsacore. That is over the 90-minute goal. The trim bench now searches two ranges, and at codes 7 and 8 it searches the same range twice, because its check for an equal coarse range does not take; its 24 mismatch runs and 16 corner runs took most of the added time. The landing check of commit 1860610 passed in 3542 s (59 minutes). A clean clone of commit 455d9e5 (the same benches, configuration and pending rows as this commit, whose later changes are to documents and pending texts only), run as `bash .ci/run` with an empty HOME on this 8-core machine, took 4678 s (78 minutes), 4670 s of it in the sign-off step, and ended with SIGNOFF OPEN. For its first 16 minutes it shared the machine with the end of an earlier clean-clone run. That earlier run, on commit 92cb104, took 80 minutes with one to three other simulations beside it, and failed on the offset sample and tap_settle rows, which the pending list now holds.

## Documents

- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- References, cited by title: "Low Power Reference Voltages for Stepwise Display Drivers" (Saas, Schwarzenbeck and Nossek), Section III, for the clocked voltage sense amplifier, its complementary twin and the dummy loads; "Circuit Techniques for Low-Power Data Drivers of TFT-LCDs" (Choi and Kwon), Section II, for stepwise charging from tank capacitors.
