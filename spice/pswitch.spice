* pswitch: five binary-weighted hv PMOS charge segments, each gated by its own NAND2
.subckt pswitch fire en0 en1 en2 en3 en4 vout vins vin vss

* segment gate drivers
xpa0 g0 fire vin vin sg13_hv_pmos w=0.3u l=0.45u    $ minimum, one-unit gate is about 3 fF
xpb0 g0 en0 vin vin sg13_hv_pmos w=0.3u l=0.45u
xna0 g0 fire na0 vss sg13_hv_nmos w=0.3u l=0.45u
xnb0 na0 en0 vss vss sg13_hv_nmos w=0.3u l=0.45u

xpa1 g1 fire vin vin sg13_hv_pmos w=0.3u l=0.45u    $ minimum
xpb1 g1 en1 vin vin sg13_hv_pmos w=0.3u l=0.45u
xna1 g1 fire na1 vss sg13_hv_nmos w=0.3u l=0.45u
xnb1 na1 en1 vss vss sg13_hv_nmos w=0.3u l=0.45u

xpa2 g2 fire vin vin sg13_hv_pmos w=0.3u l=0.45u    $ minimum
xpb2 g2 en2 vin vin sg13_hv_pmos w=0.3u l=0.45u
xna2 g2 fire na2 vss sg13_hv_nmos w=0.3u l=0.45u
xnb2 na2 en2 vss vss sg13_hv_nmos w=0.3u l=0.45u

xpa3 g3 fire vin vin sg13_hv_pmos w=0.5u l=0.45u    $ gate edges of 1 ns to 2 ns on 8 units
xpb3 g3 en3 vin vin sg13_hv_pmos w=0.5u l=0.45u
xna3 g3 fire na3 vss sg13_hv_nmos w=0.5u l=0.45u
xnb3 na3 en3 vss vss sg13_hv_nmos w=0.5u l=0.45u

xpa4 g4 fire vin vin sg13_hv_pmos w=1u l=0.45u      $ gate edges of 1 ns to 2 ns on 16 units
xpb4 g4 en4 vin vin sg13_hv_pmos w=1u l=0.45u
xna4 g4 fire na4 vss sg13_hv_nmos w=1u l=0.45u
xnb4 na4 en4 vss vss sg13_hv_nmos w=1u l=0.45u

* switch segments
* A unit is 3 um, so that code 14 (0.375 V of headroom at slow and hot) needs 26 of the 31 units.
xm0 vout g0 vins vins sg13_hv_pmos w=3u l=0.45u ng=1
xm1 vout g1 vins vins sg13_hv_pmos w=6u l=0.45u ng=2
xm2 vout g2 vins vins sg13_hv_pmos w=12u l=0.45u ng=4
xm3 vout g3 vins vins sg13_hv_pmos w=24u l=0.45u ng=8
xm4 vout g4 vins vins sg13_hv_pmos w=48u l=0.45u ng=16

cwire_fire fire vss 10f    $ wire estimate, fire bus along the array
cwire_vout vout vss 20f    $ wire estimate
cwire_g0 g0 vss 2f
cwire_g1 g1 vss 2f
cwire_g2 g2 vss 2f
cwire_g3 g3 vss 2f
cwire_g4 g4 vss 2f
cwire_na0 na0 vss 0.5f
cwire_na1 na1 vss 0.5f
cwire_na2 na2 vss 0.5f
cwire_na3 na3 vss 0.5f
cwire_na4 na4 vss 0.5f
.ends pswitch
