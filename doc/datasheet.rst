==================
Armquant datasheet
==================

Armquant is a digitally regulated rail for IHP SG13G2. It holds an
external 1 uF tank (20 mOhm ESR) within 5 mV, cycle-averaged, of one of
14 taps of a 3.0 V reference, from 0.1875 V (code 1) to 2.625 V
(code 14). Once per 2 MHz clock cycle a clocked latch compares the rail
with the selected tap, and if the rail is low a PMOS switch from VIN adds
one charge quantum in the second half of the cycle. Nothing is biased, so
the VIN current is the switching charge of the latch, the level shifters
and the switch gate, about 7.5 uA at tt with 100 uA of load.

The latch's offset moves with common mode, and the load on its outputs
adds to it, so a controller trims it at the selected tap after every reset
and every code change. A 6-bit capacitive trim on the latch outputs, with
a 2-bit range, is searched from the MSB down with both latch inputs on the
tap, and majority votes at the end place the trip point within about half
an LSB of the tap.

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Port
     - Level
     - Function
   * - VIN
     - 3.0 V to 3.6 V
     - supply of the high-voltage devices and of the charge switch
   * - VDDL
     - 1.08 V to 1.32 V
     - controller, low side of the level shifters, return shifters
   * - VREF
     - 3.0 V
     - reference string only
   * - VOUT
     - the tap voltage
     - regulated rail, to an external 1 uF tank with its ESR
   * - CLK
     - VDDL
     - 2 MHz; high is setup and evaluate, low is the charge window
   * - RST_N
     - VDDL
     - active low; released only once VIN and VDDL are in range
   * - CODE[3:0]
     - VDDL
     - tap select; 0 and 15 turn the rail off

Power-up
========

VIN and VDDL come up with RST_N held low and the clock running. The level
shifters that drive the regulation enable and the calibration select come
up low without VDDL, so the switch stays off. The host releases RST_N
once VIN has reached 3.0 V and VDDL is in range. Calibration then takes
39 clock cycles (37 at codes 8 to 10) and regulation starts. A code
change recalibrates the same way, and a glitch on CODE shorter than two
samples is ignored. If the clock stops or VDDL falls before VIN, the
switch stops within about 1 us. The safety runs at tt each stopped after a
decision not to charge and saw no charge after the stop. A clock that
stops low right after a decision to charge is another case. The charge
enable is CLK low, regulation enabled, the armed flag and no vote, and
the latch holds its decision, so the switch stays on until the armed flag
clears, within about 1 us (0.71 us to 1.05 us after the last edge in
the phase bench, CI), and
VOUT rises by several quanta: this case fails the project's row of at
most one quantum.

The trim holds the offset at the VIN of the calibration. A step of VIN
from 3.0 V to 3.6 V afterwards moves the trip point by up to 7.1 mV at
code 14 (the VIN step bench at tt, README, Using it), so the host
recalibrates through RST_N or a code write after VIN has moved.

Performance
===========

Every figure names its corner, its source and the run that made it. CI is
the clean-clone CI run of commit 2b0f781, in which every configuration
ended signed off or open only on the pending list (README, Results). The
regulation rows (code 7 at 100 uA and codes 1 and 14 at 100 uA and 1 mA,
with VIN current and recovery) and the clock-stop row are from the
clean-clone CI run of commit a139ccb, which ran every regulate deck on KLU,
at ff_cold on the harness's step control, and the safety decks on KLU
(README, Simulation cost); every one of those figures equals that of
2b0f781 to the digits given, except the 1 mA error and the ripple at
ff_cold, code 14.
Extracted figures come from the
drawn comparator core's extraction inside the whole circuit, schematic
figures from the hand-written netlists with wire estimates, and RTL
figures from the controller in Icarus. Noise figures are estimates from
.noise, since ngspice's transient is noiseless.

.. list-table::
   :header-rows: 1
   :widths: 30 14 36 8 12

   * - Figure
     - Limit
     - Result
     - Run
     - Source
   * - Cycle-averaged error against the ladder tap, 100 uA, code 7, averaged over one limit cycle between two charge events (main_tt, main)
     - at most 5 mV
     - 0.77 mV (tt), 0.35 mV (ss_hot), 0.53 mV (ss_cold), 1.44 mV (ff_cold)
     - CI
     - extracted
   * - Same window, codes 1 and 14 (error_100u)
     - at most 5 mV (stretch 3 mV)
     - code 1: 0.64, 0.09, 0.26, 1.44 mV (tt, ss_hot, ss_cold, ff_cold); code 14: 1.54, 0.32, 1.41, 2.23 mV
     - CI
     - extracted
   * - Cycle-averaged error, 1 mA, codes 1 and 14, averaged over whole limit cycles (error_1m)
     - at most 5 mV (stretch 3 mV)
     - 0.11 mV (tt, code 1) to 1.57 mV (ff_cold, code 14)
     - CI
     - extracted
   * - Ripple at 1 mA, codes 1 and 14
     - at most 7 mV
     - 0.97 mV (ss_hot, code 14) to 4.38 mV (ff_cold, code 14)
     - CI
     - extracted
   * - Recovery after the step to 1 mA, codes 1 and 14
     - at most 20 us
     - 0 us in every run (the one-limit-cycle average never leaves the 2 mV band)
     - CI
     - extracted
   * - VIN current at 100 uA, codes 1 and 14
     - at most 15 uA at tt (stretch 8 uA)
     - 7.66 uA (code 1) and 7.34 uA (code 14), tt
     - CI
     - extracted
   * - Kick difference, regulation against calibration, codes 1 and 14
     - at most 0.3 mV (project)
     - 0.004 mV to 0.023 mV over the four corners
     - CI
     - extracted
   * - Trim LSB, codes 1, 7, 8, 14
     - at most 1.5 mV (1.2 mV at code 1, project)
     - 0.39 mV (ss_cold, code 7) to 1.29 mV (tt, code 8); at code 1 0.99 mV to 1.13 mV (ss_hot)
     - CI
     - extracted
   * - Smallest trim step, codes 1, 7, 8, 14
     - above 0.05 mV (project)
     - 0.21 mV (ff_cold, code 8) to 0.95 mV
     - CI
     - extracted
   * - Trim range each way with the calibration's range choice, codes 1, 7, 8, 14
     - at least 30 mV (project)
     - 30.9 mV (ss_cold, code 7) to 71.2 mV
     - CI
     - extracted
   * - Trip point at the centre trim code, no mismatch, codes 1 and 14
     - -2 mV to 2 mV (project)
     - -1.31 mV (ss_hot, code 14) to 1.58 mV (ss_hot, code 1)
     - CI
     - extracted
   * - Evaluation at 1 mV, ss_cold
     - at most 40 ns
     - 2.47 ns (code 1), 1.55 ns (code 14)
     - CI
     - extracted
   * - Latch input noise, rms, codes 1 and 14 (an estimate from .noise)
     - reported
     - 215 uV (ff_cold, code 14) to 891 uV (ss_hot, code 1); 663 uV and 307 uV at tt
     - CI
     - extracted
   * - Noise left after the majority of seven votes (an estimate from .noise)
     - reported
     - 98 uV (ff_cold, code 14) to 407 uV (ss_hot, code 1); 303 uV and 140 uV at tt
     - CI
     - extracted
   * - Tap settling, code 1 to 14, held Cdec to 0.1 mV
     - at most 6 us (project)
     - 2.25 us to 3.25 us (ss_hot)
     - CI
     - schematic
   * - Tap settling, code 1 to 8
     - at most 6 us (project)
     - 3.75 us to 5.25 us (ss_hot and ss_cold)
     - CI
     - schematic
   * - Charge quantum, every code, ss_hot
     - at least 0.6 mV
     - 0.814 mV (code 14) to 1.166 mV
     - CI
     - schematic
   * - Charge quantum, every code, ff_cold
     - at most 5.5 mV
     - 2.87 mV to 3.98 mV (code 14)
     - CI
     - schematic
   * - Reset pulse
     - 10 ns to 20 ns (project)
     - 11.5 ns (ff_cold) to 15.9 ns (ss_hot)
     - CI
     - schematic
   * - Armed flag cleared after the last edge
     - 0.6 us to 1.5 us (project)
     - 0.71 us (ff_cold) to 1.05 us
     - CI
     - schematic
   * - Residual offset under mismatch, 12 samples each at codes 1 and 14, tt
     - at most 1.5 mV
     - 0.10 mV to 0.53 mV at code 1 and 0.01 mV to 0.70 mV at code 14, 24 samples
     - CI
     - extracted
   * - Calibration length under mismatch, from reset release
     - at most 64 cycles
     - 38 to 39 cycles in the same 24 samples
     - CI
     - extracted
   * - Offset before trim, the trim bench's own mismatch samples, codes 1 and 14, tt
     - reported
     - 4.21 mV to 42.1 mV in 24 samples
     - CI
     - extracted
   * - VOUT rise after the clock stops low or VDDL falls first, code 7, tt
     - at most 1 quantum (project)
     - 0 quanta in both cases, each stopped after a decision not to charge. A clock stopped low right after a decision to charge keeps the switch on until the armed flag clears, within about 1 us, and fails this row (Power-up)
     - CI
     - extracted
   * - Residual offset after VIN ramps in 50 us, reset released on arrival, code 14, tt
     - at most 1.5 mV (project)
     - 0.56 mV
     - CI
     - extracted
   * - dshift delay
     - at most 20 ns (project)
     - 0.53 ns (ff_cold) to 1.47 ns (ss_hot)
     - CI
     - schematic
   * - Level shifters at power-up with the input low, both kinds
     - low (project)
     - low at every corner
     - CI
     - schematic
   * - Controller reset test, unknown outputs
     - 0
     - 0
     - CI
     - RTL
   * - Calibration length in the controller's directed test
     - at most 40 cycles (plan)
     - 37 cycles (codes 8 to 10) and 39 cycles (other codes) from reset release
     - CI (make test)
     - RTL
   * - Model: worst cycle-averaged error, codes 1 to 14 at 10 uA, 100 uA and 1 mA, latch noise drawn from the .noise estimate
     - at most 5 mV (stretch 3 mV)
     - 3.04 mV (tt), 2.16 mV (ss_cold), 3.78 mV (ff_cold); at ss_hot 33.1 mV in the CI run, from a fault of the charge sweep, and 2.63 mV with the sweep mended (signoff sim of the model bench at ss_hot, the sweep of commit d265e1a)
     - CI of commit eef844d; ss_hot as stated
     - model
   * - Model against transistors, cycle-averaged output, code 7, 100 uA, both calibrations ending on the same trim code
     - at most 1 mV
     - 0.14 mV (tt, trim code 32 in both), 0.11 mV (ss_hot, 31), 0.03 mV (ss_cold, 31), 0.18 mV (ff_cold, 32)
     - CI of commit eef844d
     - model and extracted
   * - Model: start-up from 0 V to within 5 mV of the tap at 100 uA, slowest code
     - reported
     - 486 us (tt), 642 us (ss_cold), 307 us (ff_cold); ss_hot awaits the mended sweep in CI
     - CI of commit eef844d
     - model
   * - Controller's self-checking bench around the model, failures
     - 0
     - 0, on the model with the hand-written tt parameters of tests/cases
     - CI
     - RTL
   * - Controller after the stock flow, worst setup slack at the slow and fast corners with a 5 % derate
     - at least 0 ns
     - 48.43 ns
     - CI
     - layout
   * - Same, worst hold slack
     - at least 0 ns
     - 0.12 ns
     - as above
     - layout
   * - Same, detailed-routing violations
     - 0
     - 0
     - as above
     - layout

The evaluate and noise benches and the model's trip sweep drive the latch
clocks from a PWL ramp of 1 ns, about 0.8 ns from 10 % to 90 %, while the
phase block's own edge takes 0.64 ns to 0.83 ns over the corners (design
notes, Trim step on the phase block's latch clocks). Their evaluation
times, noise estimates and trip points therefore carry the bias of that
difference. The trim, kick and whole-circuit benches run the phase block
itself.

The model's bench ran in the CI run of commit eef844d and has since been taken out of the sign-off, because that run took 106.3 minutes, so the three model rows stand unmet in the pending list with these figures. They come from a charge
sweep whose tank started above the tap, by the switch's leakage through
the preset's 1 GOhm: 14 mV at tt, 92 mV at ff_cold and 0.42 V at ss_hot
(design notes, Tank preset against the switch's leakage). Only ss_hot has
been run again with the mended sweep, so the tt and ff_cold figures stand
until the next CI run.

Curves
======

.. figure:: load_step.png

   VOUT against the ladder tap through a load step from 100 uA to 1 mA,
   code 14, tt, drawn by ``make plots`` from the regulate run of the
   clean-clone CI run of commit f1ce352. The spikes are the charge and
   sampling currents on the ESR; the red trace is the average over one
   clock cycle.

.. figure:: quantum.png

   Charge quantum against code at the two corners of its limits, from the
   quantum runs of the clean-clone CI run of commit f1ce352, drawn by
   ``make plots``.

.. figure:: vsacore_layout.png

   The drawn comparator core, 314 um by 201 um, from ``layout/plot.py``.

The model's error against code and load, the code-7 trim transfer and
the calibration's residual over 1,000 noise draws are drawn by
``make plots`` and ``make model-records`` from a CI run's model bench;
they wait for the first CI run with the mended charge sweep.
