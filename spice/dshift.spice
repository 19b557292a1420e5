* dshift: VIN to VDDL level shifter
.subckt dshift in out vddl vss

* first inverter on VDDL, gate takes the full VIN swing
* PMOS stays off with its gate above VDDL, so no static current
xn1 mid in vss vss sg13_hv_nmos w=1u l=0.45u
xp1 mid in vddl vddl sg13_hv_pmos w=2u l=0.45u

* second inverter, drives a kit standard-cell input
xn2 out mid vss vss sg13_hv_nmos w=1u l=0.45u
xp2 out mid vddl vddl sg13_hv_pmos w=2u l=0.45u

* wire estimate
cwire_mid mid vss 1f

.ends dshift
