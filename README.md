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

The figures are from the clean-clone CI run of commit 2b0f781, read from its run folders and its reports, and the regulation and clock-stop figures from the clean-clone CI run of commit a139ccb recorded under Simulation cost, which gave every other figure of that run again and changed only the 1 mA error and ripple at ff_cold, code 14 (1.57 mV and 4.38 mV against 1.70 mV and 4.58 mV). Every row of the specification and of the project that it ran met its limit: all twelve regulate runs finished (the three at ff_cold with that corner's tighter step rule), all 24 offset runs finished and met the offset and calibration-length rows, mismatch sample 12 at code 14 among them (0.55 mV after 38 cycles), and the trim, evaluation, quantum, kick, noise, phase, ladder, level-shifter, logic, flow and sequencing rows and the four planted faults passed. The sequencing configuration and the drawn core's own ended SIGNOFF PASS, and the models configuration SIGNOFF OPEN, failing only on the pending list's model_error and model_agreement, so `make check` passed. The clean-clone CI runs of commits 2b46d77 and a3396cd, with the same circuits and benches as a139ccb, passed `make check` again with every figure of that run. The run of 2b0f781 took 112.2 minutes, that of a139ccb 167.2, that of 2b46d77 177.1 and that of a3396cd 121.3, all more than the 100 that a measured run may take (Simulation cost). The logic bench's and the flow's figures are from the run of 2b0f781 too. The offset bench's mismatch samples are other circuits than the trim bench's samples of the same number, since ngspice draws mismatch in netlist order (design notes, Mismatch draws follow the netlist).

`make crossings` runs each block's shortest bench at four corners beyond the sign-off set: ss_cold, ff_hot_3v0 (ff, 105 C, VIN 3.0 V, VDDL 1.08 V, fast passives), ss_mos_bcs_rc (slow transistors with fast passives) and ff_mos_wcs_rc (fast transistors with slow passives). It ran once, on 2026-12-24, on the netlist of commit 49460a9, with the schematic core and the level shifters of that commit. Every row met at every crossing, and no run stopped: quantum 1.05 mV to 2.44 mV, evaluation at most 1.44 ns, centre-code trip point within 0.18 mV, reset pulse 11.6 ns to 15.5 ns, armed flag cleared after 0.67 us to 1.05 us, dshift at most 1.24 ns, both level shifters low at power-up, tap settling 2.25 us to 2.75 us from code 1 to 14 and 3.75 us to 5.25 us from code 1 to 8. It has not been run again since the drawn core, the six-transistor level shifters and code 14's range 2 came in, so these figures are of that earlier netlist. The earlier run of these benches, before the 5 kOhm ladder units and the ladder bench's wire estimates, missed the mid-scale settling and stopped once (design notes, Crossing corners).

### Drawn core

The comparator core is laid out by `layout/vsacore.tcl` (`make layout`), a hand-planned floorplan in Magic Tcl on the kit's device generators, 314 um by 201 um and plotted in `doc/vsacore_layout.png` by `layout/plot.py`. Device sizes come from the schematic, while the placement and every wire are written out in the script. Cfb and Cdec sit at the bottom as a mirrored pair with the vtree reservoir between them, and their sample switches and mux legs in the row above. Latch N, a centre row with the gates that combine both latches, and latch P follow. Each latch half is drawn once and mirrored about the latch axis, with the input pair in common centroid. A trim array stands beside each latch output. Its cell is drawn once and arrayed by abutment, its select lines run straight through the array, and its series capacitors reach the output on a TopMetal1 bus. The models configuration simulates the extraction of this layout in every row, so all the figures of the Results table that involve the core are on the drawn core. Its own configuration, `signoff/vsacore.toml`, checks DRC with the kit's KLayout deck, LVS against the schematic less its wire estimates, and the evaluation row on the extraction. A planted layout fault (no Vmim cut under the 1.39 um to 1.69 um trim capacitors) must fail LVS there.

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| DRC errors | 0 | 0 | CI, vsacore configuration | extracted |
| LVS | match | 309 devices and 34 ports match | as above | extracted |
| Evaluation at 1 mV, ss_cold | at most 40 ns | 2.47 ns (code 1), 1.55 ns (code 14) | CI | extracted |
| Latch output node, wiring plus series capacitors | under 150 fF (plan) | 82.9 fF and 83.0 fF (nfb, ntap) and 74.5 fF and 74.6 fF (pfb, ptap), of which 33.3 fF to 33.8 fF is wiring and the rest the series capacitors at the kit's 1.5 fF per um2; the latch devices' own capacitance comes on top | the schematic's capacitor sizes and its wire estimates, which equal the totals of `signoff extract signoff/vsacore.toml` net by net (extraction of commit bc43ea8, the last change of the layout and the core's schematic) | extracted |
| Trim cell inner nodes, drawn wire | equal within a latch | 9.77 fF to 9.80 fF on X of the N bit cells and 11.37 fF to 11.41 fF on X of the P bit cells; the half-LSB cells carry 11.04 fF and 13.31 fF | as above | extracted |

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

Calibration runs after reset release and after every code change. It takes 39 clock cycles from reset release in the controller's directed test, or 37 at codes 8 to 10, where the fine trim range is also the coarse one and the range check is skipped. The six trim bits are decided once each, and majorities of seven votes at the final code and at the code above it then move the trim by one LSB where both point, so a wrong upper-bit decision close to the trip point costs at most that LSB step. The calibration takes the coarse trim range only when the offset lies beyond the fine range's reach. A code glitch shorter than two samples is ignored, a reset or code change during calibration restarts it, and a lost clock echo drops regulation until the echo returns and calibration has run again.

The trim is set at the VIN of the calibration and is not tracked afterwards. `make vin_step` calibrates at VIN 3.0 V, searches the trip point, steps VIN to 3.6 V in 3 us and searches it again with the trim unchanged, at two mismatch samples at each of codes 1, 7 and 14, tt. The trip point moved by +1.84 mV and -0.66 mV at code 1, -0.47 mV and +0.91 mV at code 7, and -7.09 mV and -3.66 mV at code 14 (signoff sim of the VIN step bench at tt on the netlist of commit 0477d5f, the same runs as `make vin_step`). After the step the trip point lies 0.50 mV to 1.81 mV from the tap at code 1, 0.50 mV to 1.31 mV at code 7 and 3.0 mV to 7.4 mV at code 14, against the 1.5 mV that calibration holds. So the host recalibrates through RST_N or a code write after VIN has moved. Tracking in the background is a later mode and is not built.

## Building and testing

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Magic for the drawn core, Icarus Verilog 13, Yosys with read_slang, tclsh 8.6 with tcltest and GNU make. `signoff` is the project's sign-off; only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make regulate` | the main job: the regulate bench at code 7, typical corner, run whole (`CORNER=` and `CODE=` select others); at code 7 the run ends after the 100 uA window, at other codes it goes on through the load step and the 1 mA tail |
| `make check` | the test command: builds the controller, synthesises it, runs the tcltest and Icarus tests, runs `signoff run` whole on `signoff/armquant.toml`, with `signoff/sequencing.toml` (the clock stop, VDDL falling first and VIN arriving late, started beside the regulate runs) and `signoff/vsacore.toml` (the drawn core's DRC, LVS and evaluation) side by side, and prints `signoff/pending` |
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

The whole circuit holds 520 transistors, all PSP models, and ngspice spends most of its time evaluating them. Every whole-circuit deck (regulate, offset, safety, late_vin and the VIN step bench) runs with gear. `benches/harness.inc` sets reltol 1e-3 and trtol 0.25. `benches/step.inc`, which the offset, safety, late_vin and VIN step control sections include before their transients, sets reltol 1e-4 and trtol 1 at ff_cold, the one corner with VIN above 3.5 V and VDDL above 1.3 V, where the first setting once stopped the regulate decks in calibration (design notes, Stops at ff_cold after the handover); the sign-off runs those four decks at tt only. The regulate decks take the first setting at every corner: on the present netlist the three at ff_cold finished on it, with their 100 uA figures within 0.01 mV of the tighter setting's (design notes, Regulate decks at ff_cold on the harness's setting). Looser settings stop elsewhere too (design notes, Whole circuit). One offset sample at tt stopped at the first setting on the netlists before commit bc43ea8 and finishes on the present one (Results). Every whole-circuit deck of the sign-off solves with KLU, which ran the regulate, offset and late_vin decks 15 % to 26 % faster than Sparse where both were counted on whole decks; on the present netlist it finished every regulate deck, the code-7 decks at ss_cold and ff_cold among them, where it had stopped on earlier netlists, and the safety decks, which had run slower on it before (design notes, KLU counted on whole decks; KLU at the slow corners; Regulate decks at ff_cold on the harness's setting). The VIN step deck keeps Sparse. Each deck prints its step control and its solver beside its figures.

The ledger is from the clean-clone CI run of commit a3396cd: `bash .ci/run` in a clean clone with an empty HOME on this 8-core machine, nothing else running, started on 2026-12-27 at 15:32. It took 7276 s, 121.3 minutes, and `make check` passed: the models configuration ended SIGNOFF OPEN, failing only on the pending list's model_error and model_agreement, and the sequencing and drawn-core configurations SIGNOFF PASS. Its figures are those of the clean-clone CI run of commit a139ccb to the last digit (both values.csv files compared), as its circuits and benches are. Each run's minutes are the time from its command file to its last output file; every run is one single-threaded ngspice, but until minute 32 more than eight runs shared the eight cores (eight regulate runs, the three sequencing runs, which ended at minutes 24 and 32, and the drawn core's configuration in the first minutes), so the runs of that time took longer than their CPU time. `doc/ci_ledger.txt` holds every run's start and end in minutes from the start of `.ci/run`, written by `tclsh scripts/ledger.tcl` from that clone's run folders.

| Bench | Runs | Minutes, sum | Longest run, minutes | First start, minute | Last end, minute |
|---|---|---|---|---|---|
| regulate, codes 1, 7 and 14 at four corners (KLU) | 12 | 509.4 | 63.8 (ff_cold, code 14) | 0.3 | 79.6 |
| offset, 12 samples at codes 1 and 14, tt (KLU) | 24 | 272.4 | 12.8 | 50.8 | 101.6 |
| trim, codes 1, 7, 8, 14 at four corners and 24 samples | 40 | 112.4 | 8.0 | 93.2 | 113.7 |
| safety (2) and late_vin (1), tt, sequencing configuration (KLU) | 3 | 78.8 | 31.8 (late_vin) | 0.3 | 32.1 |
| the other benches, the flow and the planted faults | 95 | 66.4 | 4.4 | 1.0 | 121.2 |
| all runs | 174 | 1039.4 | | | 121.2 |

The same circuits and benches ran three times on 2026-12-27: the clean-clone CI run of commit a139ccb took 167.2 minutes from 04:09 (1419.0 minutes summed over its runs), that of commit 2b46d77 177.1 minutes from 09:50 (1505.6) and that of a3396cd 121.3 minutes from 15:32, and the one of commit 2b0f781 took 112.2 minutes the evening before (969.5). The run of a3396cd took 0.72 times the minutes of the run of 2b46d77 on the regulate runs, 0.66 on the offset runs and 0.68 on the trim runs. The decks that commit a139ccb left as they were took 1.34 to 1.49 times as long in its first 105 minutes as in the run of 2b0f781 and about 1.85 times as long later (the 24 offset runs 395.5 minutes against 214.3). The decks that it changed (the regulate decks at ff_cold on the harness's step control, KLU in every regulate and safety deck) took 0.68 to 0.79 times the unchanged decks' factor, about 65 of 969.5 minutes at the pace of 2b0f781; that is an estimate from the unchanged decks, not a measurement. The eight offset runs at code 1, samples 1 to 8, of the run of a139ccb, run again from its run folders side by side, gave the same figures to the last digit in 15.4 to 17.9 minutes at 09:32 and in 13.1 to 14.0 at 14:56, against 9.5 to 12.1 in the run of 2b0f781 and 7.7 to 8.6 in that of commit eef844d (design notes, CI time over 100 minutes). In the run of a3396cd the regulate and offset runs, which the locked rows set, sum to 781.8 minutes, 97.7 minutes on the eight cores by themselves (1120.5 minutes in the run of 2b46d77 and 742.1 in that of 2b0f781), so at the pace of that afternoon no cut of the other benches brings the sign-off to 100 minutes. The regulate runs are 49 % of the sum and the offset runs 26 %, and most of each run is calibration (40 to 43 cycles from the start of a regulate or offset run to the handover) and the 100 uA limit cycle, 30 us to 41.5 us at ff_cold.

The regulate bench runs with a 205-minute guard on each run against a hang, offset with 31, safety with 48 and late_vin with 63, each at least 1.5 times the longest run of its bench seen so far (the late supply case took 42.0 minutes, a safety case 31.4 and an offset run 20.6 in the clean-clone CI run of commit 2b46d77).

The same sign-off ran faster on 2026-12-25. The clean-clone CI run of commit f1ce352 took 4270 s (71.2 minutes, 544 CPU minutes, the longest run 41.2 minutes at ff_cold, code 14), and the one of commit eef844d, with the model's bench, 6378 s (106.3 minutes, 804.7 CPU minutes, of which the model's four runs took 109.4), after which the model's bench was taken out of the sign-off again. The savings that brought the regulation rows into the CI time at that pace are these. Calibration went from 57 to 39 cycles, the code-7 regulate runs end after the 100 uA window, the regulate preset sits just above the highest trip point about the ladder tap, the trim bench searches range 3 once and its mismatch samples only the centre code, the 23 level shifters have six transistors each (the whole circuit went from 592 to 520 transistors), and the safety cases stop the clock 6 us sooner. The cheaper step controls that we tried, and why each was dropped, are in the design notes (Cheaper time steps tried; trtol 0.5 and 1 on the eight regulate decks at codes 1 and 14 under CI time over 100 minutes, where both stopped decks), and KLU's count on every whole-circuit deck is in the design notes too (KLU counted on whole decks).

## Documents

- `doc/datasheet.rst`: what Armquant is, its ports and power-up, every row with its figure, corner, source and run, and its curves.
- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- References, cited by title: "Low Power Reference Voltages for Stepwise Display Drivers" (Saas, Schwarzenbeck and Nossek), Section III, for the clocked voltage sense amplifier, its complementary twin and the dummy loads; "Circuit Techniques for Low-Power Data Drivers of TFT-LCDs" (Choi and Kwon), Section II, for stepwise charging from tank capacitors.

The commits that these documents name as efa3c98, bc43ea8, 4d434e2, 3bdfaf1, 944d2ff, e33328a, 48527fa, 2b0f781 and b85c076 were made in a copy whose history was not kept. The runs named by them were made on those commits' trees, and all of their changes are in commit 417bcb3.
