# Armquant

Armquant is a clocked, bias-free, digitally regulated rail for IHP SG13G2. It holds an external 1 uF tank (20 mOhm ESR) near one of 14 taps of a 3.0 V reference, from 0.1875 V (code 1) to 2.625 V (code 14), by adding at most one charge quantum per 2 MHz clock cycle. In the first half of each cycle a StrongARM latch compares the rail with the tap. In the second half, if the rail was low, a segmented hv PMOS switch from VIN conducts for the charge window. Nothing is biased, so the VIN current is the switching charge of the latch, the level shifters and the switch gates. A successive-approximation search in the controller trims the active latch's offset at the selected tap after reset and after every code change.

```
 VREF 3.0 V -- ladder (16 x rppd) -- taps -- tapmux (hv TG tree) -- vtap (Cdec, dummy switch)
                                                                       |
 VOUT -- cal mux (VOUT or vtap) -- sample switch -- vfb (Cfb)          |
                                                    |                  |
                          PMOS-input latch, codes 1-7 | NMOS-input latch, codes 8-14   vsacore
                          inverter + AND2 on ON_P     | inverter + AND2 on ON_N
                          real and dummy loads, 6-bit trim, range select, half-LSB elements
                                                    |
                                                   OR -- fire -- superbuf -- pswitch (1,2,4,8,16) -- VOUT
 CLK, RST_N, CODE -- armquant_ctrl (VDDL, kit buffers) -- lshift x 23 -- tap, trim, range, segments,
                                                                           cal, half-LSB, latch select, reg_en
                     dec and clock echo <-- dshift x 2 <-- vsacore, phase
```

## Results

Every figure below is from the schematic (hand-written transistor netlists with estimated wire loads); nothing is drawn or extracted yet, and the real-number model does not exist yet. Each names the run that made it: `sim BENCH CORNER` is `signoff sim signoff/armquant.toml BENCH --corner CORNER` with the conditions given, run on 2026-12-22.

RESULTS_TABLE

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

CPU_TABLE

## Documents

- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- References, cited by title: "Low Power Reference Voltages for Stepwise Display Drivers" (Saas, Schwarzenbeck and Nossek), Section III, for the clocked voltage sense amplifier, its complementary twin and the dummy loads; "Circuit Techniques for Low-Power Data Drivers of TFT-LCDs" (Choi and Kwon), Section II, for stepwise charging from tank capacitors.
