* lshift_single: VDDL to VIN level shifter with one output
.subckt lshift_single in out vddl vin vss

* input complement on VDDL
xinv inb in vddl vss sg13g2_inv_1    ; smallest kit inverter, it drives one hv gate

* cross-coupled core, x low when in high
* Same sizes as lshift, so x comes up high and out low when VIN ramps with no input drive.
xnx x in vss vss sg13_hv_nmos w=2u l=0.45u     ; overpowers xpx from a 1.08 V gate at ss and cold
xny y inb vss vss sg13_hv_nmos w=3u l=0.45u    ; wider than xnx to skew the power-up state
xpx x y vin vin sg13_hv_pmos w=0.6u l=1u       ; long and weak, wider than xpy for the power-up skew
xpy y x vin vin sg13_hv_pmos w=0.3u l=1u       ; long and weak, so xny wins easily

* output from x, never from y
* y floats when VDDL is absent, and an inverter on it would sit at mid-rail.
xnout out x vss vss sg13_hv_nmos w=1u l=0.45u  ; as lshift, about 20 fF of hv gates plus wire
xpout out x vin vin sg13_hv_pmos w=2u l=0.45u  ; twice the NMOS for equal edges

* wire estimates
cwire_inb inb vss 1f
cwire_x x vss 1f
cwire_y y vss 1f

.ends lshift_single
