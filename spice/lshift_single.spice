* lshift_single: VDDL to VIN level shifter with one output
.subckt lshift_single in out vddl vin vss

* input complement on VDDL
xinv inb in vddl vss sg13g2_inv_1    ; smallest kit inverter, it drives one hv gate

* cross-coupled core, out taken from it
* x carries only the gate of xpout, so it comes up first at power-up and holds out low.
xnx x in vss vss sg13_hv_nmos w=2u l=0.45u       ; overpowers xpx from a 1.08 V gate at ss and cold
xnout out inb vss vss sg13_hv_nmos w=4u l=0.45u  ; wider than xnx, so out is held lower by leakage without VDDL
xpx x out vin vin sg13_hv_pmos w=0.3u l=0.45u    ; short and narrow, a small gate on out keeps its float low
xpout out x vin vin sg13_hv_pmos w=0.3u l=1u     ; long and weak, drives about 20 fF of hv gates

* wire estimates
cwire_inb inb vss 1f
cwire_x x vss 1f

.ends lshift_single
