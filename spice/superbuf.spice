* superbuf: two-stage tapered hv inverter chain
.subckt superbuf in out vin vss

* input stage
xp1 mid in vin vin sg13_hv_pmos w=0.6u l=0.45u     $ twice the NMOS for equal edges
xn1 mid in vss vss sg13_hv_nmos w=0.3u l=0.45u     $ near minimum, vsacore's AND2 drives this

* output stage
xp2 out mid vin vin sg13_hv_pmos w=2.4u l=0.45u    $ taper 4
xn2 out mid vss vss sg13_hv_nmos w=1.2u l=0.45u    $ taper 4, load is five NAND2 inputs and the fire wire

cwire_mid mid vss 1f     $ wire estimate
cwire_out out vss 10f    $ wire estimate, run to the switch array
.ends superbuf
