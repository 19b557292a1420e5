Model parameters
================

The real-number model of the loop takes its view of the transistors from
one parameter file a corner. The file is written by the block sweeps in
``scripts/model_sweep.tcl``, a command bench that simulates the blocks
listed in its ``cell`` entry through the corner's header and netlist, with
the comparator core extracted from its drawn layout. ``make model_sweep
CORNER=tt`` runs it alone at one corner and leaves the file as
``model_parameters.txt`` in the run folder.

Sweeps
------

Each sweep is one ngspice run on a deck of its own in ``benches/``. Every
deck drives its blocks as the block benches do, through a real source
impedance with real edges and with the next stage as load.

``model_trip.sp``
   The trim bench's circuit. Its control section sets the code, range,
   latch select, trim and half-LSB element by ``alter`` and finds each trip
   point by bisection on VOUT, one 26 ns evaluation a step, as the trim
   bench does. It gives the offset at the 14 codes (trim 32, both half-LSB
   elements out, each code's fine range) and the code-7 trip point at every
   trim code with the lower half-LSB element in.

``model_charge.sp``
   The quantum bench's circuit. One charge window into the tank, with the
   tank's charge taken from its current and the gate drive and switch
   charge from VIN: each code at its own tap, the code-7 segments at every
   tap, and code 7 at VIN of 3.0 V, 3.3 V and 3.6 V.

``model_energy.sp``
   The sense path (``armquant_sense``) at code 7 with the controller's
   outputs static, regulating with VOUT held 10 mV above the tap, so that
   the latch decides every cycle and fire stays low. CLK comes
   through a kit buffer. The VIN charge of the third cycle is kept, and it
   must agree with the second within 10 %.

``noise.sp``
   The noise bench itself at code 1. Code 1 gave the larger figure of codes
   1 and 14 at tt in the CI run of commit f1ce352 (650 uV against 307 uV),
   and 700 uV at ff_cold here against 215 uV for code 14 in that CI run.

The script fails if any run reports an error, a failed measure, a stopped
transient or a missing or garbled point, if the idle cycles have not
settled or fire rose in them, or if a charge is not positive. It
then reads its own file back as the model will.

Parameter file
--------------

One record a line, fields split by blanks, ``#`` starts a comment. Values
are in V, C and J, or in mV where the name says so. The model must fail on
a missing, repeated or unparsed record, and ``model_sweep::parse_parameters``
does the same.

.. list-table::
   :header-rows: 1

   * - Record
     - Count
     - Meaning
   * - ``corner NAME``
     - 1
     - the corner of the sweeps
   * - ``vin V``, ``vddl V``
     - 1 each
     - the corner's supplies
   * - ``offset CODE MV``
     - 14
     - trip point of the active latch less its tap at codes 1 to 14, trim
       32, the code's fine range, both half-LSB elements out
   * - ``trim7 TRIM MV``
     - 64
     - code-7 trip point less the tap at trim 0 to 63, fine range, lower
       half-LSB element in, as in the calibration's search
   * - ``half7 MV``
     - 1
     - how far the lower half-LSB element pulls the code-7 trip point down (offset 7 less trim7 32), positive for a pull down as the model takes it
   * - ``charge CODE C``
     - 14
     - tank charge of one window, each code's segments at its tap
   * - ``charge_vout VOUT C``
     - 14
     - the same with the code-7 segments at each tap voltage
   * - ``charge_vin VIN C``
     - 3
     - code 7 at its tap, VIN at 3.0, 3.3 and 3.6 V
   * - ``energy_idle J``
     - 1
     - VIN energy of one clock cycle without a charge (latch, phase, level
       shifters, buffer), the corner's VIN times the cycle's charge
   * - ``energy_charge CODE J``
     - 14
     - VIN energy that a charging cycle adds, VIN times the switch charge
       and the gate drive of buffer and segments
   * - ``noise_uv UV``
     - 1
     - input-referred latch noise, rms, an estimate from .noise

A run prints a short summary (largest code-7 trim step, half-LSB step,
largest offset, charge at codes 1 and 14, idle and code-7 charging energy,
noise) and the CPU minutes of each part.

Accuracy and cost
-----------------

The trip points are the costly part, at 1.1 to 1.4 CPU s an evaluation,
most of it device evaluation of the extracted core and its 13 level
shifters. Each bracket spans a guess and is halved only as far as the use
of the figure needs, and an end that no decision has confirmed is tried
before the point is taken, so a poor guess costs runs and never gives a
wrong point. The offsets start from the previous code's value (4 mV wide at
codes 1 and 8) and stop at 125 uV, or 62.5 uV at code 7, whose offset sets
the half-LSB step. The trim codes are guessed from the step that the same
bit made at the nearest code below and stop at 75 uV. Against a run that
stopped at 50 uV, the 64 trim points moved by 25 uV rms and 50 uV at most,
which is the trip point's own spread at the header's reltol of 1e-4: at
tt, trim code 56 decided low at 32.675 mV, high at 32.725 mV and low again
at 32.75 mV. A step between neighbouring codes is therefore good to about
0.1 mV, and the largest code-7 step at tt read 1.53 mV in one run and
1.56 mV in the other.

Cheaper evaluations were tried on the offsets of codes 1 to 8, each
bisected to 10 uV in plain ngspice runs of an earlier version of the trip
deck at tt on the extracted core. reltol 1e-3 saved 24 % and driving the
trim lines from resistors instead of their level shifters saved 27 %, but
each moved the offsets by up to 86 uV, so both were dropped. A 3 ns
largest step saved 8 % and ending at 24 ns instead of the trim bench's
30 ns saved 3.5 %, and each moved the offsets by under 10 uV, so the deck
takes a 3 ns largest step and ends at 26 ns.

The charge of one window is read from the tank current, since the tank's
step of about 2 mV is resolved to only 1 uV. The idle cycle that is kept
was 0.4 % above cycles 4 to 6 of a longer run at tt. energy_charge leaves
out the few femtofarads of the fire net that vsacore's AND2 stage charges
in a charging cycle, since the quantum bench drives fire from a stand-in.

The CPU minutes below are from ``make model_sweep`` at each corner on
commit 4674ea8, one corner at a time beside two other jobs on the machine.
The same evaluations cost 1.17 s each at ff_cold in an earlier run and
1.45 s in this one, so the figures carry a spread of about 20 %.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - tt
     - ff_cold
   * - trip points (offsets and code-7 transfer)
     - 215 evaluations at tt, 244 at ff_cold
     - 4.19
     - 5.92
   * - charge of one window
     - 31 windows
     - 0.37
     - 0.38
   * - idle energy
     - 3.5 clock cycles
     - 0.77
     - 0.70
   * - noise at code 1
     - 1 .noise run
     - 0.51
     - 0.57
   * - total
     -
     - 5.85
     - 7.58
