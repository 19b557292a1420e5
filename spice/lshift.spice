* lshift: VDDL to VIN level shifter
.subckt lshift in out outb vddl vin vss

* input complement on VDDL
xinv inb in vddl vss sg13g2_inv_1    ; smallest kit inverter, it drives one hv gate

* cross-coupled core, both outputs taken from it
* The select lines of the tap tree carry 86 um2 of hv gates each on both out and outb.
xnoutb outb in vss vss sg13_hv_nmos w=10u l=0.45u   ; overpowers xpoutb from a 1.08 V gate at ss and cold
xnout out inb vss vss sg13_hv_nmos w=12u l=0.45u    ; wider than xnoutb, so out is held lower by leakage without VDDL
xpoutb outb out vin vin sg13_hv_pmos w=0.8u l=0.45u   ; charges a tap select line to 90 % in about 13 ns at ss_hot
xpout out outb vin vin sg13_hv_pmos w=0.6u l=0.45u  ; narrower than xpoutb, so outb comes up first at power-up

* wire estimate
cwire_inb inb vss 1f

.ends lshift
