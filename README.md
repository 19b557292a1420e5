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

The comparator core is simulated as extracted from its drawn layout in every row that holds it (source extracted). The other blocks are hand-written transistor netlists with wire estimates on every net (source schematic). The real-number model of the loop (`model/`) and the controller's self-checking bench around it are built; the model's bench, which gives the model each corner's block sweeps and compares it with the transistors, is built (`make model-bench` under signoff) but out of the sign-off until the CI time holds it. The datasheet (`doc/datasheet.rst`, Performance) holds the table of every row with its figure, corner, source and the run that made it, and its curves.

The figures are from the clean-clone CI run of commit f1ce352 recorded under Simulation cost, read from its sign-off report and run folders. It gave the figures of the run of commit f2ce9de in every row, to the table's precision; that commit had the same netlists and the regulate decks on Sparse at every corner and the kick bench at a 0.1 ns step. All twelve regulate runs finished and met every regulation row, the three at ff_cold with that corner's tighter step rule (Simulation cost). One of the 24 offset runs, mismatch sample 12 at code 14, stopped with 'timestep too small' at a CLK rising edge 0.75 us in, before reset release, so offset (best figure 1.13 mV) and calibration_cycles (best figure 39 cycles) stand in `signoff/pending` as unmet with the figures of the other 23 samples; the same deck at the ff_cold step rule, run by ngspice alone, finished 0.58 mV from the tap after 38 cycles (design notes, A stop in offset sample 12 at code 14). The run ended with SIGNOFF OPEN for armquant, open on those two rows and the rows of the model, the logic bench and the flow, and SIGNOFF PASS for vsacore. The logic bench and the flow came in after it, and their figures are from `make logic-bench` and `make flow` (datasheet, Performance); no clean-clone CI run has included them yet. The offset bench's mismatch samples are other circuits than the trim bench's samples of the same number, since ngspice draws mismatch in netlist order (design notes, Mismatch draws follow the netlist).

`make crossings` runs each block's shortest bench at four corners beyond the sign-off set: ss_cold, ff_hot_3v0 (ff, 105 C, VIN 3.0 V, VDDL 1.08 V, fast passives), ss_mos_bcs_rc (slow transistors with fast passives) and ff_mos_wcs_rc (fast transistors with slow passives). It ran once, on 2026-12-24, on the netlist of commit 49460a9, with the schematic core and the level shifters of that commit. Every row met at every crossing, and no run stopped: quantum 1.05 mV to 2.44 mV, evaluation at most 1.44 ns, centre-code trip point within 0.18 mV, reset pulse 11.6 ns to 15.5 ns, armed flag cleared after 0.67 us to 1.05 us, dshift at most 1.24 ns, both level shifters low at power-up, tap settling 2.25 us to 2.75 us from code 1 to 14 and 3.75 us to 5.25 us from code 1 to 8. It has not been run again since the drawn core, the six-transistor level shifters and code 14's range 2 came in, so these figures are of that earlier netlist. The earlier run of these benches, before the 5 kOhm ladder units and the ladder bench's wire estimates, missed the mid-scale settling and stopped once (design notes, Crossing corners).

### Drawn core

The comparator core is laid out by `layout/vsacore.tcl` (`make layout`), a hand-planned floorplan in Magic Tcl on the kit's device generators, 314 um by 201 um and plotted in `doc/vsacore_layout.png` by `layout/plot.py`. Device sizes come from the schematic, while the placement and every wire are written out in the script. Cfb and Cdec sit at the bottom as a mirrored pair with the vtree reservoir between them, and their sample switches and mux legs in the row above. Latch N, a centre row with the gates that combine both latches, and latch P follow. Each latch half is drawn once and mirrored about the latch axis, with the input pair in common centroid. A trim array stands beside each latch output. Its cell is drawn once and arrayed by abutment, its select lines run straight through the array, and its series capacitors reach the output on a TopMetal1 bus. The models configuration simulates the extraction of this layout in every row, so all the figures of the Results table that involve the core are on the drawn core. Its own configuration, `signoff/vsacore.toml`, checks DRC with the kit's KLayout deck, LVS against the schematic less its wire estimates, and the evaluation row on the extraction. A planted layout fault (no Vmim cut under the 1.34 um to 1.63 um trim capacitors) must fail LVS there.

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| DRC errors | 0 | 0 | CI, vsacore configuration | extracted |
| LVS | match | 309 devices and 34 ports match | as above | extracted |
| Evaluation at 1 mV, ss_cold | at most 40 ns | 2.41 ns (code 1), 1.55 ns (code 14) | CI | extracted |
| Latch output node, wiring plus series capacitors | under 150 fF (plan) | 85.3 fF (nfb, ntap) and 73.6 fF (pfb, ptap), of which 33.2 fF to 33.8 fF is wiring; the latch devices' own capacitance comes on top | the schematic's capacitor sizes and its wire estimates, which equal the totals of `signoff extract signoff/vsacore.toml` net by net (extraction of commit be63752, the last change of the layout and the core's schematic) | extracted |
| Trim cell inner nodes, drawn wire | equal within a latch | 9.77 fF to 9.80 fF on X of the N bit cells and 11.36 fF to 11.41 fF on X of the P bit cells; the half-LSB cells carry 11.04 fF and 13.30 fF | as above | extracted |

The schematic keeps its wire estimates for its own runs, and they are the extraction's totals net by net, including every trim cell's own; LVS takes the schematic without them.

Two planted circuit faults are [[fault]] entries: a 16-unit charge segment drawn at the 8-unit width, which takes codes 11 to 14 below 0.6 mV at ss_hot (quantum_min), and the NMOS half of the N latch's dummy inverter drawn at the PMOS half's width. The second rebuilds the drawn core from the patched schematic, LVS still matches, and the centre-code trip point at code 14 moves by about 9 mV (offset_systematic).

The rows that are not met, the rows that CI does not run whole, and every part that is not built yet are listed in `signoff/pending`, which CI prints.

### Model, logic and flow

The real-number model (`model/armquant_model.sv`) steps the loop once a clock cycle: the active latch decides against the tap plus its offset, a charging decision adds the charge of the code's segments at the present VOUT and VIN, and the tank integrates that charge less the load, with its ESR. The controller's own RTL closes the loop around it, so the model calibrates exactly as the controller does, stepping through the trip points of the transistors' code-7 trim transfer. Its parameters come from block sweeps at the same corner (`scripts/model_sweep.tcl`, described in `doc/model_parameters.rst`): the offset at the 14 taps, the code-7 trim transfer, the charge of one window against VOUT and VIN, the energy of a cycle and the latch noise, an estimate from .noise. The model's bench (`scripts/model_bench.tcl`) runs the sweeps, the model's code-by-load sweep and start-up from 0 V with that noise, the model's noiseless code-7 run, and the whole circuit at code 7 as the regulate bench runs it, and compares the two runs' average VOUT over the 100 uA window.

The controller's self-checking bench (`tests/ctrl_model_tb.sv`) runs the controller around the model on a hand-written tt parameter file and counts its failures; a planted patch that drops code 7's latch select must fail it. The stock OpenROAD flow takes the controller through `flow/flow.tcl` at the kit's slow and fast Liberty corners with a 5 % derate set in the SDC.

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

The trim is set at the VIN of the calibration and is not tracked afterwards. `make vin_step` calibrates at VIN 3.0 V, searches the trip point, steps VIN to 3.6 V in 3 us and searches it again with the trim unchanged, at two mismatch samples at each of codes 1, 7 and 14, tt. The trip point moved by +1.84 mV and -0.66 mV at code 1, -0.47 mV and +0.91 mV at code 7, and -7.09 mV and -3.66 mV at code 14 (signoff sim of the VIN step bench at tt on the netlist of commit 0477d5f, the same runs as `make vin_step`). After the step the trip point lies 0.50 mV to 1.81 mV from the tap at code 1, 0.50 mV to 1.31 mV at code 7 and 3.0 mV to 7.4 mV at code 14, against the 1.5 mV that calibration holds. So the host recalibrates through RST_N or a code write after VIN has moved. Tracking in the background is a later mode and is not built.

## Building and testing

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Magic for the drawn core, Icarus Verilog 13, Yosys with read_slang, tclsh 8.6 with tcltest and GNU make. `signoff` is the project's sign-off; only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make regulate` | the main job: the regulate bench at code 7, typical corner, run whole (`CORNER=` and `CODE=` select others); at code 7 the run ends after the 100 uA window, at other codes it goes on through the load step and the 1 mA tail |
| `make check` | the test command: builds the controller, synthesises it, runs the tcltest and Icarus tests, runs `signoff run` whole on `signoff/armquant.toml` and prints `signoff/pending` |
| `make test` | the tcltest and Icarus tests alone |
| `make model PARAMS=FILE` | the real-number model's code-by-load sweep, start-up from 0 V and noiseless code-7 run on one parameter file |
| `make logic-bench` | the controller's self-checking bench around the model, printing its failures |
| `make logic-fault` | the same bench on a copy of the controller with the planted logic fault, which must fail |
| `make model_sweep CORNER=ff_cold` | the model's block sweeps alone at one corner, writing the parameter file under build/model_sweep |
| `make flow` | the controller through the stock OpenROAD flow in build/flow, printing setup and hold slack and routing violations |
| `make bench BENCH=trim CORNER=ss_cold` | one bench at one corner, with longer time guards than CI |
| `make crossings` | each block's shortest bench at the crossing corners, results under build/crossings |
| `make vin_step` | the VIN step bench at codes 1, 7 and 14, tt, outside CI, results under build/vin_step |
| `make plots SPEC=DIR RUN="name"` | the datasheet's curves in doc/ from a sign-off run folder (build/signoff/armquant/spec of a CI clone), each titled with the run's name; needs gnuplot (Debian package gnuplot-nox), which CI does not use |
| `tclsh scripts/ledger.tcl -origin SECONDS DIR...` | the CPU ledger of run folders: each run's start, end and minutes, and a sum a bench |

## Simulation cost

The whole circuit holds 520 transistors, all PSP models, and ngspice spends most of its time evaluating them. Every whole-circuit deck (regulate, offset, safety, late_vin and the VIN step bench) runs with gear. `benches/harness.inc` sets reltol 1e-3 and trtol 0.25, and `benches/step.inc`, which each deck's control section includes before its transient, sets reltol 1e-4 and trtol 1 at ff_cold, the one corner with VIN above 3.5 V and VDDL above 1.3 V. Each deck prints its setting beside its figures. At ff_cold the first setting stopped with 'timestep too small' in calibration at codes 1 and 14, and the second finished every ff_cold regulate run counted with it, at about twice the cost (design notes, Stops at ff_cold after the handover, which lists each counted run). Looser settings stop elsewhere too (design notes, Whole circuit). One offset sample at tt still stops at the first setting (Results). The offset and late_vin decks solve with KLU, which ran them about 15 % and 26 % faster when counted on whole decks. The regulate deck takes KLU at tt and ff_cold, whose six decks all finished with it 17 % to 25 % faster, and keeps Sparse at the two slow corners, which share the 3.0 V supply by which the deck tells a corner, since with KLU the ss_cold code-7 deck stopped in calibration. The safety and VIN step decks keep Sparse; the safety decks ran slower with KLU. Each deck prints its solver beside its figures (design notes, KLU counted on whole decks; KLU in the regulate decks at tt and ff_cold).

The ledger is from the clean-clone CI run of commit f1ce352: `bash .ci/run` in a clean clone with an empty HOME on this 8-core machine, nothing else running, on 2026-12-25. It took 4270 s (71.2 minutes) from the start of `.ci/run` to its last line and ended SIGNOFF OPEN for armquant and SIGNOFF PASS for vsacore. The run before it, of commit f2ce9de, took 5441 s (90.7 minutes), and the one before that, of commit 8f3cac9 with Sparse in every deck, 6204 s (103.4 minutes). Each run's CPU time is the time from its command file to its last output file, since every run is one single-threaded ngspice. `doc/ci_ledger.txt` holds every run's start and end in minutes from the start of `.ci/run`, written by `tclsh scripts/ledger.tcl` from that clone's run folders.

| Bench | Runs | CPU minutes, sum | Longest run, minutes | First start, minute | Last end, minute |
|---|---|---|---|---|---|
| regulate, codes 1, 7 and 14 at four corners (KLU at tt and ff_cold) | 12 | 288.5 | 41.2 (ff_cold, code 14) | 0.2 | 45.2 |
| offset, 12 samples at codes 1 and 14, tt (KLU) | 24 | 134.4 | 6.3 | 27.3 | 56.5 |
| trim, codes 1, 7, 8, 14 at four corners and 24 samples | 40 | 47.4 | 4.4 | 51.1 | 61.0 |
| safety, two cases at tt | 2 | 17.5 | 8.8 | 58.4 | 67.3 |
| late_vin, code 14, tt (KLU) | 1 | 11.6 | 11.6 | 58.5 | 70.0 |
| kick, codes 1 and 14 at four corners | 8 | 11.3 | 1.5 | 61.0 | 64.5 |
| evaluate, both configurations and the faults | 18 | 10.8 | 1.6 | 0.2 | 71.2 |
| ladder, lshift, noise, phase, quantum, logic, faults | 66 | 22.7 | 2.2 | 1.8 | 71.2 |
| total | 171 | 544.2 | | | 71.2 |

The ff_cold regulate runs at codes 1, 7 and 14 took 36.1, 21.9 and 41.2 minutes at the tighter setting. The regulate bench runs uncapped, with a 90-minute guard on each run against a hang, over 1.5 times its longest run in any CI run so far (57.0 minutes); offset has 25 minutes, safety 40 and late_vin 50.

The ledger shows the critical path. signoff starts the runs in row order, the locked rows first, so the twelve regulate runs share the cores from the start, the offset samples follow from minute 27, the trim runs from minute 51 and the quantum runs from minute 58, and the project's safety and late_vin runs can start only after the last locked row's runs have started, at minute 58.5. The late supply case then ends at minute 70.0, and the planted faults of the models configuration, run after its rows, end the sign-off at 71.2. The sum of 544 CPU minutes is 68 minutes on the eight cores, so the run is packed to within about three minutes.

Two things took the 173 CPU minutes off against the run of commit f2ce9de, and they cannot be told apart in full. KLU in the six regulate decks at tt and ff_cold and the kick bench's 0.5 ns step (design notes, KLU in the regulate decks at tt and ff_cold; Kick bench step) changed those runs only. But the decks that did not change ran faster too: the six regulate decks at ss_hot and ss_cold, on Sparse in both runs, by 14 % to 21 %, the offset decks by 18 % and the safety decks by 23 %, with the same netlists and figures. That is a spread between two runs on this machine whose cause we did not look into, and a CI run of commit 1a99557, with the netlists and decks of commit f2ce9de, took 5099 s (85 minutes). The regulate decks that took KLU ran 28 % to 32 % faster, about 10 % beyond that spread, as the counted runs led us to expect. The savings that brought the regulation rows into the CI time before are these. Calibration went from 57 to 39 cycles, the code-7 regulate runs end after the 100 uA window, the regulate preset sits just above the highest trip point about the ladder tap, the trim bench searches range 3 once and its mismatch samples only the centre code, the 23 level shifters have six transistors each (the whole circuit went from 592 to 520 transistors), and the safety cases stop the clock 6 us sooner. The cheaper step controls that we tried, and why each was dropped, are in the design notes (Cheaper time steps tried), and KLU's count on every whole-circuit deck is in the design notes too (KLU counted on whole decks).

The model's bench, the logic bench and the flow then went in, and the clean-clone CI run of commit eef844d took 6378 s (106.3 minutes), over the 100 that a measured run may take, and ended SIGNOFF FAIL for armquant: the model's error at ss_hot read 33 mV, from a fault of the charge sweep that is now mended (design notes, Tank preset against the switch's leakage), while every other row met or stood in the pending list and all three planted faults of the models configuration were caught. `doc/ci_ledger.txt` now holds that run's 178 runs, 804.7 CPU minutes: regulate 348.6, offset 177.5, model 109.4 (21.8 to 34.8 a corner, sweeps and whole-circuit run together), trim 59.2, safety 26.7, kick 17.4, late_vin 16.6, flow 2.4 and the rest 46.9. The late supply case started at minute 86.8 and ended at 103.3, and the faults ended the run at 106.3. The benches that ran in both runs took 21 % more CPU than in the run of commit f1ce352 (regulate 348.6 against 288.5 minutes with the same decks), the slower pace of the runs before it, and a single-threaded model run at ss_hot shared the machine for about ten of its minutes. At this pace the sign-off needs about 100 CPU minutes taken out of it to come under 90 minutes; the table above and the projection below are from the faster run. The model's bench has therefore been taken out of the sign-off again, and its rows stand in `signoff/pending` with that run's figures; the configuration now in CI is that run's less the model's four runs, about 695 CPU minutes at that pace, and it has not had a clean-clone CI run of its own.

The complete sign-off adds the model's bench to this run, projected from the ledger above. The model's own whole-circuit run at code 7 to the end of the 100 uA window is the code-7 regulate deck at each corner, 66.1 CPU minutes over the four in this run (12.3 tt, 14.8 ss_hot, 17.1 ss_cold, 21.9 ff_cold). Its block sweeps (the trip point at the 14 taps, the code-7 trim transfer, the charge of one window at the 14 taps and against VIN, the energy of one cycle) are held to about 10 CPU minutes a corner, 40 in all, and the logic bench and the stock flow at two corners are estimated at about 15. That takes the sum to about 665 CPU minutes, about 83 minutes on eight cores, since the model's rows follow the regulation rows and its long runs start early. At the pace of the run of commit f2ce9de, about 20 % slower, the same sum would take about 100 minutes, so the block sweeps' budget has no room to grow, and the first CI run with the model will tell which pace holds.
## Documents

- `doc/datasheet.rst`: what Armquant is, its ports and power-up, every row with its figure, corner, source and run, and its curves.
- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- References, cited by title: "Low Power Reference Voltages for Stepwise Display Drivers" (Saas, Schwarzenbeck and Nossek), Section III, for the clocked voltage sense amplifier, its complementary twin and the dummy loads; "Circuit Techniques for Low-Power Data Drivers of TFT-LCDs" (Choi and Kwon), Section II, for stepwise charging from tank capacitors.
