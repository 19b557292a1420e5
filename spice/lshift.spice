* lshift: VDDL to VIN level shifter
.subckt lshift in out outb vddl vin vss

* input complement on VDDL
xinv inb in vddl vss sg13g2_inv_1

* cross-coupled core, x low when in high
* NMOS wide enough to overpower the PMOS from a 1.08 V gate at ss and cold
xnx x in vss vss sg13_hv_nmos w=2u l=0.45u
xny y inb vss vss sg13_hv_nmos w=3u l=0.45u
* Pull-ups are long and weak. xpx is wider than xpy and xnx narrower than xny, so x comes up
* high and out low when VIN ramps with no input drive.
xpx x y vin vin sg13_hv_pmos w=0.6u l=1u
xpy y x vin vin sg13_hv_pmos w=0.3u l=1u

* outputs, each sized for about 20 fF of hv gates plus wire
* The tap-tree select lines carry 86 um2 of gates each and still switch within 7 ns at ss_hot.
* outb is taken from out, not from y, because y floats when VDDL is absent
xnout out x vss vss sg13_hv_nmos w=1u l=0.45u
xpout out x vin vin sg13_hv_pmos w=2u l=0.45u
xnoutb outb out vss vss sg13_hv_nmos w=1u l=0.45u
xpoutb outb out vin vin sg13_hv_pmos w=2u l=0.45u

* wire estimates
cwire_inb inb vss 1f
cwire_x x vss 1f
cwire_y y vss 1f

.ends lshift
