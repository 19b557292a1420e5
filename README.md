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

Every figure below is from the schematic (hand-written transistor netlists with estimated wire loads); nothing is drawn or extracted yet, and the real-number model does not exist yet. Each names the run that made it: `sim BENCH CORNER` is `signoff sim signoff/armquant.toml BENCH --corner CORNER` with the conditions given, run on 2026-12-22.

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| Cycle-averaged error, code 7, 100 uA, tt (main_tt) | at most 5 mV | not measured: the whole-circuit transient stops with 'timestep too small' (see below) | sim regulate tt code=7 | schematic |
| Charge quantum, every code, ss_hot | at least 0.6 mV | 0.814 mV (code 14) to 1.166 mV | sim quantum ss_hot | schematic |
| Charge quantum, every code, ff_cold | at most 5.5 mV | 2.87 mV to 3.98 mV (code 14) | sim quantum ff_cold | schematic |
| Charge quantum, every code, tt | | 1.80 mV to 2.05 mV | sim quantum tt | schematic |
| Evaluation at 1 mV, ss_cold | at most 40 ns | 1.40 ns (code 1), 0.73 ns (code 14) | sim evaluate ss_cold code=1,14 | schematic |
| Trim LSB, codes 1, 7, 8, 14, tt | at most 1.5 mV | 1.08 mV to 1.13 mV | sim trim tt | schematic |
| Trim LSB, ss_hot | at most 1.5 mV | 1.07 mV to 1.62 mV (code 14, missed) | sim trim ss_hot | schematic |
| Trim range each way, tt | at least 30 mV (project) | 31.7 mV to 34.8 mV | sim trim tt | schematic |
| Trim range each way, ss_hot / ss_cold / ff_cold | at least 30 mV (project) | 28.5 / 25.8 / 25.8 mV at worst (missed) | sim trim at each corner; ss_cold and ff_cold on the previous trim bench | schematic |
| Offset at the centre trim code, no mismatch, tt | reported | 0.37 mV to 1.11 mV | sim trim tt | schematic |
| Reset pulse | 10 ns to 20 ns (project) | 11.7 ns (ff_cold) to 16.3 ns (ss_hot) | sim phase at four corners | schematic |
| Armed flag cleared after the last edge | 0.6 us to 1.5 us (project) | 0.71 us (ff_cold) to 1.05 us (ss_cold) | sim phase at four corners | schematic |
| Tap settling, code 1 to 14, to 0.1 mV | at most 6 us (project) | 1.19 us (ff_cold) to 2.22 us (ss_hot) | sim ladder at four corners | schematic |
| dshift delay | at most 20 ns (project) | 0.42 ns to 1.18 ns | sim lshift at four corners | schematic |
| Level shifter power-up level with its input low | 0 (project) | 0 at every corner, with and without VDDL | sim lshift at four corners | schematic |
| Controller reset test, unknown outputs | 0 | 0 | make logic-reset | RTL |
| Calibration length in the controller's directed test | at most 64 cycles | 55 cycles from reset release | make test-logic | RTL |

The offset, the whole-circuit regulation rows, the safety cases and the late-supply case have benches that print their figures, but none has produced a figure yet. Every whole-circuit run so far has stopped with 'timestep too small' at a clock edge or at the end of the reset pulse, at times from 3 us to 45 us, with step arguments of 50 ns and 10 ns and with every gmin, reltol, abstol and integration method tried. Only a 2 ns step with ngspice's default trtol of 1 got past the first stop, and that run reached its 50-minute limit before the end. Finding the cause is the next piece of work.

The rows that are not met, and every part that is not built yet, are listed in `signoff/pending`, which CI prints.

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

Calibration runs after reset release and after every code change and takes 56 clock cycles. A code glitch shorter than two samples is ignored, a reset or code change during calibration restarts it, and a lost clock echo drops regulation until the echo returns and calibration has run again.

## Building and testing

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, tclsh 8.6 with tcltest and GNU make. `signoff` is the project's sign-off; only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make regulate` | the main job: the regulate bench at code 7, typical corner (`CORNER=` and `CODE=` select others) |
| `make check` | the test command: builds the controller, synthesises it, runs the tcltest and Icarus tests, runs `signoff run` whole on `signoff/armquant.toml` and prints `signoff/pending` |
| `make test` | the tcltest and Icarus tests alone |
| `make bench BENCH=trim CORNER=ss_cold` | one bench at one corner |

## Simulation cost

A whole-circuit run at typical costs about 35 CPU seconds per simulated microsecond, which is about 17.5 s per clock cycle (regulate deck at tt, the first 4 us with a 10 ns step argument, counted by ngspice's `rusage`). ngspice spends about 90 % of it evaluating the 720 PSP transistors, at about 5 Newton iterations per accepted time point, and each clock edge takes about 130 time points. A regulate run at typical (66 us) is then about 40 CPU minutes and an offset run about 18, so the 12 regulate runs and 24 offset runs of the specification's rows come to roughly 20 CPU hours at this speed. The benches are capped (`minutes` in `signoff/armquant.toml`) so that the CI run stays within its time, and the rows that the caps cut are listed in `signoff/pending`. The wall time of a whole CI run has not been measured yet: the local run on a clean clone was stopped before its sign-off step finished.

## Documents

- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- References, cited by title: "Low Power Reference Voltages for Stepwise Display Drivers" (Saas, Schwarzenbeck and Nossek), Section III, for the clocked voltage sense amplifier, its complementary twin and the dummy loads; "Circuit Techniques for Low-Power Data Drivers of TFT-LCDs" (Choi and Kwon), Section II, for stepwise charging from tank capacitors.
