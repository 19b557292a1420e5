* vsacore: StrongARM pair with output-imbalance trim, cal mux and sample switches
.subckt vsacore vout vtree cal calb samp sampb lckn lckp onn onp seln selp
+ tr0 tr0b tr1 tr1b tr2 tr2b tr3 tr3b tr4 tr4b tr5 tr5b rg0 rg0b rg1 rg1b hlu hld fire dec vin vss

* cal mux, VOUT or vtree onto vsel
xmuxon vsel calb vout vss sg13_hv_nmos w=4u l=0.45u ; same as the sample switch, Ron C well under 10 ns
xmuxop vsel cal vout vin sg13_hv_pmos w=8u l=0.45u ; twice the NMOS for a flat Ron
xmuxtn vsel cal vtree vss sg13_hv_nmos w=4u l=0.45u ; matches the VOUT leg
xmuxtp vsel calb vtree vin sg13_hv_pmos w=8u l=0.45u ; matches the VOUT leg

* tap leg, always on, matches the mux leg in front of the Cfb switch
* Without it the two sample switches see different source impedances when they open,
* and the held difference moves by about 0.4 mV more between calibration and regulation.
xtlegn vtsel vin vtree vss sg13_hv_nmos w=4u l=0.45u ; same as the mux leg
xtlegp vtsel vss vtree vin sg13_hv_pmos w=8u l=0.45u ; same as the mux leg

* idle twin of the mux's vtree leg, so that vtsel carries the same devices as vsel
xtdumn vtsel vss vtree vss sg13_hv_nmos w=4u l=0.45u ; always off
xtdump vtsel vin vtree vin sg13_hv_pmos w=8u l=0.45u ; always off

* sample switches, one onto each held capacitor
* The tap side takes vtree after the mux has tapped it, so each held node gets the
* channel charge of its own switch in calibration and in regulation alike.
xsampn vfb samp vsel vss sg13_hv_nmos w=2u l=0.45u ; half the channel charge of a 4 um switch, Ron Cfb about 20 ns
xsampp vfb sampb vsel vin sg13_hv_pmos w=4u l=0.45u ; twice the NMOS for a flat Ron
xsamptn vtap samp vtsel vss sg13_hv_nmos w=2u l=0.45u ; twin of the Cfb switch
xsamptp vtap sampb vtsel vin sg13_hv_pmos w=4u l=0.45u ; twin of the Cfb switch

* vtree reservoir
* The switches open against a stiff VOUT in regulation but against vtree in calibration.
* A bare vtree bounces by tens of mV with their charge while they are still closing, so
* 1 pF holds it to a few mV and both modes see a stiff source.
xcvtree vtree vss cap_cmim w=26u l=26u ; 1 pF, a fifth of Cdec

* held capacitors
xcfb vfb vss cap_cmim w=58u l=58u ; 5 pF, kick of a few mV
xcdec vtap vss cap_cmim w=58u l=58u ; equal to Cfb so the kickback is common mode
cwire_vsel vsel vss 20.30f
cwire_vtsel vtsel vss 19.98f
cwire_vfb vfb vss 56.21f
cwire_vtap vtap vss 56.53f

* latch N, NMOS input, codes 8 to 14
xntail nt lckn vss vss sg13_hv_nmos w=4u l=0.45u ; strong tail, fast at ss_cold
xninf ndf vfb nt vss sg13_hv_nmos w=8u l=0.5u ; 4 um2 for a few mV of offset
xnint ndt vtap nt vss sg13_hv_nmos w=8u l=0.5u ; 4 um2 for a few mV of offset
xnxnf nfb ntap ndf vss sg13_hv_nmos w=2u l=0.45u ; small, it sets the output node C
xnxnt ntap nfb ndt vss sg13_hv_nmos w=2u l=0.45u ; small, it sets the output node C
xnxpf nfb ntap vin vin sg13_hv_pmos w=2u l=0.45u ; small, it sets the output node C
xnxpt ntap nfb vin vin sg13_hv_pmos w=2u l=0.45u ; small, it sets the output node C
xnpreof nfb lckn vin vin sg13_hv_pmos w=1u l=0.45u ; precharge within the 15 ns pulse
xnpreot ntap lckn vin vin sg13_hv_pmos w=1u l=0.45u ; precharge within the 15 ns pulse
xnpredf ndf lckn vin vin sg13_hv_pmos w=1u l=0.45u ; precharge within the 15 ns pulse
xnpredt ndt lckn vin vin sg13_hv_pmos w=1u l=0.45u ; precharge within the 15 ns pulse
cwire_nof nfb vss 33.69f ; wire estimate
cwire_not ntap vss 33.75f ; wire estimate

* N decision inverters, real on the tap side, dummy on the feedback side
xnblwinvp nblw ntap vin vin sg13_hv_pmos w=1u l=0.45u ; light load on the latch
xnblwinvn nblw ntap vss vss sg13_hv_nmos w=0.5u l=0.45u ; light load on the latch
xnabvinvp nabv nfb vin vin sg13_hv_pmos w=1u l=0.45u ; light load on the latch
xnabvinvn nabv nfb vss vss sg13_hv_nmos w=0.5u l=0.45u ; light load on the latch
xnfirebp1 nfireb nblw vin vin sg13_hv_pmos w=1u l=0.45u ; on gate
xnfirebp2 nfireb onn vin vin sg13_hv_pmos w=1u l=0.45u ; on gate
xnfirebn1 nfireb nblw nfirebm vss sg13_hv_nmos w=1u l=0.45u ; on gate
xnfirebn2 nfirebm onn vss vss sg13_hv_nmos w=1u l=0.45u ; on gate
xnfirep nfire nfireb vin vin sg13_hv_pmos w=2u l=0.45u ; drives the OR
xnfiren nfire nfireb vss vss sg13_hv_nmos w=1u l=0.45u ; drives the OR
xndecbp1 ndecb nblw vin vin sg13_hv_pmos w=1u l=0.45u ; dec select
xndecbp2 ndecb seln vin vin sg13_hv_pmos w=1u l=0.45u ; dec select
xndecbn1 ndecb nblw ndecbm vss sg13_hv_nmos w=1u l=0.45u ; dec select
xndecbn2 ndecbm seln vss vss sg13_hv_nmos w=1u l=0.45u ; dec select
xndumbp1 ndumb nabv vin vin sg13_hv_pmos w=1u l=0.45u ; on gate
xndumbp2 ndumb onn vin vin sg13_hv_pmos w=1u l=0.45u ; on gate
xndumbn1 ndumb nabv ndumbm vss sg13_hv_nmos w=1u l=0.45u ; on gate
xndumbn2 ndumbm onn vss vss sg13_hv_nmos w=1u l=0.45u ; on gate
xndump ndum ndumb vin vin sg13_hv_pmos w=2u l=0.45u ; drives the OR
xndumn ndum ndumb vss vss sg13_hv_nmos w=1u l=0.45u ; drives the OR
xnddecbp1 nddecb nabv vin vin sg13_hv_pmos w=1u l=0.45u ; dec select
xnddecbp2 nddecb seln vin vin sg13_hv_pmos w=1u l=0.45u ; dec select
xnddecbn1 nddecb nabv nddecbm vss sg13_hv_nmos w=1u l=0.45u ; dec select
xnddecbn2 nddecbm seln vss vss sg13_hv_nmos w=1u l=0.45u ; dec select

* latch P, PMOS input, codes 1 to 7
xptail pt lckp vin vin sg13_hv_pmos w=8u l=0.45u ; strong tail, fast at ss_cold
xpinf pdf vfb pt vin sg13_hv_pmos w=16u l=0.5u ; 8 um2, hv PMOS match worse
xpint pdt vtap pt vin sg13_hv_pmos w=16u l=0.5u ; 8 um2, hv PMOS match worse
xpxpf pfb ptap pdf vin sg13_hv_pmos w=4u l=0.45u ; small, it sets the output node C
xpxpt ptap pfb pdt vin sg13_hv_pmos w=4u l=0.45u ; small, it sets the output node C
xpxnf pfb ptap vss vss sg13_hv_nmos w=1u l=0.45u ; small, it sets the output node C
xpxnt ptap pfb vss vss sg13_hv_nmos w=1u l=0.45u ; small, it sets the output node C
xppreof pfb lckp vss vss sg13_hv_nmos w=0.5u l=0.45u ; precharge within the 15 ns pulse
xppreot ptap lckp vss vss sg13_hv_nmos w=0.5u l=0.45u ; precharge within the 15 ns pulse
xppredf pdf lckp vss vss sg13_hv_nmos w=0.5u l=0.45u ; precharge within the 15 ns pulse
xppredt pdt lckp vss vss sg13_hv_nmos w=0.5u l=0.45u ; precharge within the 15 ns pulse
cwire_pof pfb vss 33.31f ; wire estimate
cwire_pot ptap vss 33.40f ; wire estimate

* P decision inverters, real on the tap side, dummy on the feedback side
xpblwinvp pblw ptap vin vin sg13_hv_pmos w=1u l=0.45u ; light load on the latch
xpblwinvn pblw ptap vss vss sg13_hv_nmos w=0.5u l=0.45u ; light load on the latch
xpabvinvp pabv pfb vin vin sg13_hv_pmos w=1u l=0.45u ; light load on the latch
xpabvinvn pabv pfb vss vss sg13_hv_nmos w=0.5u l=0.45u ; light load on the latch
xpfirebp1 pfireb pblw vin vin sg13_hv_pmos w=1u l=0.45u ; on gate
xpfirebp2 pfireb onp vin vin sg13_hv_pmos w=1u l=0.45u ; on gate
xpfirebn1 pfireb pblw pfirebm vss sg13_hv_nmos w=1u l=0.45u ; on gate
xpfirebn2 pfirebm onp vss vss sg13_hv_nmos w=1u l=0.45u ; on gate
xpfirep pfire pfireb vin vin sg13_hv_pmos w=2u l=0.45u ; drives the OR
xpfiren pfire pfireb vss vss sg13_hv_nmos w=1u l=0.45u ; drives the OR
xpdecbp1 pdecb pblw vin vin sg13_hv_pmos w=1u l=0.45u ; dec select
xpdecbp2 pdecb selp vin vin sg13_hv_pmos w=1u l=0.45u ; dec select
xpdecbn1 pdecb pblw pdecbm vss sg13_hv_nmos w=1u l=0.45u ; dec select
xpdecbn2 pdecbm selp vss vss sg13_hv_nmos w=1u l=0.45u ; dec select
xpdumbp1 pdumb pabv vin vin sg13_hv_pmos w=1u l=0.45u ; on gate
xpdumbp2 pdumb onp vin vin sg13_hv_pmos w=1u l=0.45u ; on gate
xpdumbn1 pdumb pabv pdumbm vss sg13_hv_nmos w=1u l=0.45u ; on gate
xpdumbn2 pdumbm onp vss vss sg13_hv_nmos w=1u l=0.45u ; on gate
xpdump pdum pdumb vin vin sg13_hv_pmos w=2u l=0.45u ; drives the OR
xpdumn pdum pdumb vss vss sg13_hv_nmos w=1u l=0.45u ; drives the OR
xpddecbp1 pddecb pabv vin vin sg13_hv_pmos w=1u l=0.45u ; dec select
xpddecbp2 pddecb selp vin vin sg13_hv_pmos w=1u l=0.45u ; dec select
xpddecbn1 pddecb pabv pddecbm vss sg13_hv_nmos w=1u l=0.45u ; dec select
xpddecbn2 pddecbm selp vss vss sg13_hv_nmos w=1u l=0.45u ; dec select

* fire, OR of the two real gates
xfirebp1 firebm nfire vin vin sg13_hv_pmos w=2u l=0.45u ; NOR2
xfirebp2 fireb pfire firebm vin sg13_hv_pmos w=2u l=0.45u ; NOR2
xfirebn1 fireb nfire vss vss sg13_hv_nmos w=0.5u l=0.45u ; NOR2
xfirebn2 fireb pfire vss vss sg13_hv_nmos w=0.5u l=0.45u ; NOR2
xfirep fire fireb vin vin sg13_hv_pmos w=2u l=0.45u ; drives the buffer input
xfiren fire fireb vss vss sg13_hv_nmos w=1u l=0.45u ; drives the buffer input
xdumbp1 dumbm ndum vin vin sg13_hv_pmos w=2u l=0.45u ; NOR2
xdumbp2 dumb pdum dumbm vin sg13_hv_pmos w=2u l=0.45u ; NOR2
xdumbn1 dumb ndum vss vss sg13_hv_nmos w=0.5u l=0.45u ; NOR2
xdumbn2 dumb pdum vss vss sg13_hv_nmos w=0.5u l=0.45u ; NOR2
xdump dum dumb vin vin sg13_hv_pmos w=2u l=0.45u ; drives the buffer input
xdumn dum dumb vss vss sg13_hv_nmos w=1u l=0.45u ; drives the buffer input
xdumlp dumload dum vin vin sg13_hv_pmos w=0.6u l=0.45u ; replica of the superbuf input stage
xdumln dumload dum vss vss sg13_hv_nmos w=0.3u l=0.45u ; replica of the superbuf input stage

* dec from the selected latch
xdecp1 dec ndecb vin vin sg13_hv_pmos w=1u l=0.45u ; dec OR
xdecp2 dec pdecb vin vin sg13_hv_pmos w=1u l=0.45u ; dec OR
xdecn1 dec ndecb decm vss sg13_hv_nmos w=1u l=0.45u ; dec OR
xdecn2 decm pdecb vss vss sg13_hv_nmos w=1u l=0.45u ; dec OR
xddecp1 ddec nddecb vin vin sg13_hv_pmos w=1u l=0.45u ; dummy dec OR
xddecp2 ddec pddecb vin vin sg13_hv_pmos w=1u l=0.45u ; dummy dec OR
xddecn1 ddec nddecb ddecm vss sg13_hv_nmos w=1u l=0.45u ; dummy dec OR
xddecn2 ddecm pddecb vss vss sg13_hv_nmos w=1u l=0.45u ; dummy dec OR
xddeclp ddecload ddec vin vin sg13_hv_pmos w=2u l=0.45u ; replica of the dshift input
xddecln ddecload ddec vss vss sg13_hv_nmos w=1u l=0.45u ; replica of the dshift input

* half-LSB selects inverted for the N array
xhlubp hlub hlu vin vin sg13_hv_pmos w=0.6u l=0.45u ; static
xhlubn hlub hlu vss vss sg13_hv_nmos w=0.3u l=0.45u ; static
xhldbp hldb hld vin vin sg13_hv_pmos w=0.6u l=0.45u ; static
xhldbn hldb hld vss vss sg13_hv_nmos w=0.3u l=0.45u ; static

* N trim array, every cell of one latch has the same total T at X
* T counts the drawn wire on X and on the range nodes. The range select puts
* it at 39.8, 52.8, 95.2 or 108.2 fF (range 3, 2, 1, 0), set with the trim
* bench on the extracted core for a 30 mV reach at code 8, ff_cold, and a
* step under 1.5 mV at code 14, ss_hot. Range 2 is code 14's coarse range,
* so it must reach 30 mV there at ff_cold with a step small enough that an
* offset beyond the fine range still ends within 1.5 mV of the tap at tt.
* Each series capacitor is drawn smaller by 0.78 of the wire between X and
* the output that lies beside it.
* The N cells switch to VIN with PMOS so that a floating X, pushed down
* by the falling output, never forward-biases a junction.
* bit 0 twin, always out, balances the fixed load of the other side
* cell nu0
xcsnu0 nfb nu0x cap_cmim w=1.539u l=1.539u ; step goes as its square
xcpnu0 nu0x vin cap_cmim w=3.129u l=3.129u ; brings the cell total to T
xcbnu0a nu0x nu0ya cap_cmim w=3.357u l=3.357u ; rg0 low raises T by 13.0 fF
xcbnu0b nu0x nu0yb cap_cmim w=6.379u l=6.379u ; rg1 low raises T by 55.4 fF
xswnu0 nu0x vin vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnu0a nu0ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnu0b nu0yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nd0
xcsnd0 ntap nd0x cap_cmim w=1.539u l=1.539u ; step goes as its square
xcpnd0 nd0x vin cap_cmim w=3.124u l=3.124u ; brings the cell total to T
xcbnd0a nd0x nd0ya cap_cmim w=3.358u l=3.358u ; rg0 low raises T by 13.0 fF
xcbnd0b nd0x nd0yb cap_cmim w=6.380u l=6.380u ; rg1 low raises T by 55.4 fF
xswnd0 nd0x tr0 vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnd0a nd0ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnd0b nd0yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nu1
xcsnu1 nfb nu1x cap_cmim w=1.539u l=1.539u ; step goes as its square
xcpnu1 nu1x vin cap_cmim w=3.123u l=3.123u ; brings the cell total to T
xcbnu1a nu1x nu1ya cap_cmim w=3.359u l=3.359u ; rg0 low raises T by 13.0 fF
xcbnu1b nu1x nu1yb cap_cmim w=6.380u l=6.380u ; rg1 low raises T by 55.4 fF
xswnu1 nu1x tr1b vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnu1a nu1ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnu1b nu1yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nd1
xcsnd1 ntap nd1x cap_cmim w=1.539u l=1.539u ; step goes as its square
xcpnd1 nd1x vin cap_cmim w=3.123u l=3.123u ; brings the cell total to T
xcbnd1a nd1x nd1ya cap_cmim w=3.359u l=3.359u ; rg0 low raises T by 13.0 fF
xcbnd1b nd1x nd1yb cap_cmim w=6.380u l=6.380u ; rg1 low raises T by 55.4 fF
xswnd1 nd1x tr1 vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnd1a nd1ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnd1b nd1yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nu2
xcsnu2 nfb nu2x cap_cmim w=1.855u l=1.855u ; step goes as its square
xcpnu2 nu2x vin cap_cmim w=2.943u l=2.943u ; brings the cell total to T
xcbnu2a nu2x nu2ya cap_cmim w=3.358u l=3.358u ; rg0 low raises T by 13.0 fF
xcbnu2b nu2x nu2yb cap_cmim w=6.379u l=6.379u ; rg1 low raises T by 55.4 fF
xswnu2 nu2x tr2b vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnu2a nu2ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnu2b nu2yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nd2
xcsnd2 ntap nd2x cap_cmim w=1.855u l=1.855u ; step goes as its square
xcpnd2 nd2x vin cap_cmim w=2.943u l=2.943u ; brings the cell total to T
xcbnd2a nd2x nd2ya cap_cmim w=3.358u l=3.358u ; rg0 low raises T by 13.0 fF
xcbnd2b nd2x nd2yb cap_cmim w=6.379u l=6.379u ; rg1 low raises T by 55.4 fF
xswnd2 nd2x tr2 vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnd2a nd2ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnd2b nd2yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nu3
xcsnu3 nfb nu3x cap_cmim w=2.228u l=2.228u ; step goes as its square
xcpnu3 nu3x vin cap_cmim w=2.670u l=2.670u ; brings the cell total to T
xcbnu3a nu3x nu3ya cap_cmim w=3.359u l=3.359u ; rg0 low raises T by 13.0 fF
xcbnu3b nu3x nu3yb cap_cmim w=6.380u l=6.380u ; rg1 low raises T by 55.4 fF
xswnu3 nu3x tr3b vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnu3a nu3ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnu3b nu3yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nd3
xcsnd3 ntap nd3x cap_cmim w=2.228u l=2.228u ; step goes as its square
xcpnd3 nd3x vin cap_cmim w=2.670u l=2.670u ; brings the cell total to T
xcbnd3a nd3x nd3ya cap_cmim w=3.359u l=3.359u ; rg0 low raises T by 13.0 fF
xcbnd3b nd3x nd3yb cap_cmim w=6.380u l=6.380u ; rg1 low raises T by 55.4 fF
xswnd3 nd3x tr3 vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnd3a nd3ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnd3b nd3yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nu4
xcsnu4 nfb nu4x cap_cmim w=2.670u l=2.670u ; step goes as its square
xcpnu4 nu4x vin cap_cmim w=2.226u l=2.226u ; brings the cell total to T
xcbnu4a nu4x nu4ya cap_cmim w=3.359u l=3.359u ; rg0 low raises T by 13.0 fF
xcbnu4b nu4x nu4yb cap_cmim w=6.379u l=6.379u ; rg1 low raises T by 55.4 fF
xswnu4 nu4x tr4b vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnu4a nu4ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnu4b nu4yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nd4
xcsnd4 ntap nd4x cap_cmim w=2.670u l=2.670u ; step goes as its square
xcpnd4 nd4x vin cap_cmim w=2.226u l=2.226u ; brings the cell total to T
xcbnd4a nd4x nd4ya cap_cmim w=3.359u l=3.359u ; rg0 low raises T by 13.0 fF
xcbnd4b nd4x nd4yb cap_cmim w=6.379u l=6.379u ; rg1 low raises T by 55.4 fF
xswnd4 nd4x tr4 vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnd4a nd4ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnd4b nd4yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nu5
xcsnu5 nfb nu5x cap_cmim w=3.194u l=3.194u ; step goes as its square
xcpnu5 nu5x vin cap_cmim w=1.390u l=1.390u ; brings the cell total to T
xcbnu5a nu5x nu5ya cap_cmim w=3.358u l=3.358u ; rg0 low raises T by 13.0 fF
xcbnu5b nu5x nu5yb cap_cmim w=6.379u l=6.379u ; rg1 low raises T by 55.4 fF
xswnu5 nu5x tr5b vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnu5a nu5ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnu5b nu5yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nd5
xcsnd5 ntap nd5x cap_cmim w=3.194u l=3.194u ; step goes as its square
xcpnd5 nd5x vin cap_cmim w=1.390u l=1.390u ; brings the cell total to T
xcbnd5a nd5x nd5ya cap_cmim w=3.358u l=3.358u ; rg0 low raises T by 13.0 fF
xcbnd5b nd5x nd5yb cap_cmim w=6.379u l=6.379u ; rg1 low raises T by 55.4 fF
xswnd5 nd5x tr5 vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnd5a nd5ya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnd5b nd5yb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* Half-LSB cells carry the bit 0 Cs. Twice a bit cell's total by capacitance
* gave 0.36 to 0.43 of the bit 0 step at tt, so the totals and range steps
* are the bit cells' times 1.64, the ratio that halved the measured step.
* cell nhu, half-LSB
xcsnhu nfb nhux cap_cmim w=1.532u l=1.532u ; step goes as its square
xcpnhu nhux vin cap_cmim w=4.960u l=4.960u ; half the bit 0 step on the trim bench
xcbnhua nhux nhuya cap_cmim w=4.150u l=4.150u ; rg0 low, holds the step at half
xcbnhub nhux nhuyb cap_cmim w=8.059u l=8.059u ; rg1 low, holds the step at half
xswnhu nhux hlub vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnhua nhuya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnhub nhuyb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
* cell nhd, half-LSB
xcsnhd ntap nhdx cap_cmim w=1.532u l=1.532u ; step goes as its square
xcpnhd nhdx vin cap_cmim w=4.960u l=4.960u ; half the bit 0 step on the trim bench
xcbnhda nhdx nhdya cap_cmim w=4.150u l=4.150u ; rg0 low, holds the step at half
xcbnhdb nhdx nhdyb cap_cmim w=8.059u l=8.059u ; rg1 low, holds the step at half
xswnhd nhdx hldb vin vin sg13_hv_pmos w=1u l=0.45u ; Ron T well under the regeneration time
xswnhda nhdya rg0 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch
xswnhdb nhdyb rg1 vin vin sg13_hv_pmos w=1u l=0.45u ; same as the trim switch

* P trim array, every cell of one latch has the same total T at X
* T is 45.8, 100.7, 122.4 or 177.3 fF (range 3, 2, 1, 0). Range 2 is the fine
* range of codes 3 to 7 and range 3 their coarse one, which reaches 30 mV at
* code 7, ss_cold. Range 0 holds the code-1 step under 1.2 mV. The latch's
* weight at code 7 spreads by 1.5 from ff_cold to ss_cold, so no one range
* holds both the step and the reach there.
* bit 0 twin, always out, balances the fixed load of the other side
* cell pu0
xcspu0 ptap pu0x cap_cmim w=1.400u l=1.400u ; step goes as its square
xcppu0 pu0x vss cap_cmim w=3.366u l=3.366u ; brings the cell total to T
xcbpu0a pu0x pu0ya cap_cmim w=6.349u l=6.349u ; rg0 low raises T by 54.9 fF
xcbpu0b pu0x pu0yb cap_cmim w=7.422u l=7.422u ; rg1 low raises T by 76.6 fF
xswpu0 pu0x vss vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpu0a pu0ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpu0b pu0yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pd0
xcspd0 pfb pd0x cap_cmim w=1.400u l=1.400u ; step goes as its square
xcppd0 pd0x vss cap_cmim w=3.362u l=3.362u ; brings the cell total to T
xcbpd0a pd0x pd0ya cap_cmim w=6.350u l=6.350u ; rg0 low raises T by 54.9 fF
xcbpd0b pd0x pd0yb cap_cmim w=7.423u l=7.423u ; rg1 low raises T by 76.6 fF
xswpd0 pd0x tr0b vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpd0a pd0ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpd0b pd0yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pu1
xcspu1 ptap pu1x cap_cmim w=1.400u l=1.400u ; step goes as its square
xcppu1 pu1x vss cap_cmim w=3.366u l=3.366u ; brings the cell total to T
xcbpu1a pu1x pu1ya cap_cmim w=6.350u l=6.350u ; rg0 low raises T by 54.9 fF
xcbpu1b pu1x pu1yb cap_cmim w=7.421u l=7.421u ; rg1 low raises T by 76.6 fF
xswpu1 pu1x tr1 vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpu1a pu1ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpu1b pu1yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pd1
xcspd1 pfb pd1x cap_cmim w=1.400u l=1.400u ; step goes as its square
xcppd1 pd1x vss cap_cmim w=3.366u l=3.366u ; brings the cell total to T
xcbpd1a pd1x pd1ya cap_cmim w=6.350u l=6.350u ; rg0 low raises T by 54.9 fF
xcbpd1b pd1x pd1yb cap_cmim w=7.421u l=7.421u ; rg1 low raises T by 76.6 fF
xswpd1 pd1x tr1b vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpd1a pd1ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpd1b pd1yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pu2
xcspu2 ptap pu2x cap_cmim w=1.690u l=1.690u ; step goes as its square
xcppu2 pu2x vss cap_cmim w=3.227u l=3.227u ; brings the cell total to T
xcbpu2a pu2x pu2ya cap_cmim w=6.351u l=6.351u ; rg0 low raises T by 54.9 fF
xcbpu2b pu2x pu2yb cap_cmim w=7.422u l=7.422u ; rg1 low raises T by 76.6 fF
xswpu2 pu2x tr2 vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpu2a pu2ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpu2b pu2yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pd2
xcspd2 pfb pd2x cap_cmim w=1.690u l=1.690u ; step goes as its square
xcppd2 pd2x vss cap_cmim w=3.227u l=3.227u ; brings the cell total to T
xcbpd2a pd2x pd2ya cap_cmim w=6.351u l=6.351u ; rg0 low raises T by 54.9 fF
xcbpd2b pd2x pd2yb cap_cmim w=7.422u l=7.422u ; rg1 low raises T by 76.6 fF
xswpd2 pd2x tr2b vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpd2a pd2ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpd2b pd2yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pu3
xcspu3 ptap pu3x cap_cmim w=2.040u l=2.040u ; step goes as its square
xcppu3 pu3x vss cap_cmim w=3.014u l=3.014u ; brings the cell total to T
xcbpu3a pu3x pu3ya cap_cmim w=6.351u l=6.351u ; rg0 low raises T by 54.9 fF
xcbpu3b pu3x pu3yb cap_cmim w=7.422u l=7.422u ; rg1 low raises T by 76.6 fF
xswpu3 pu3x tr3 vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpu3a pu3ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpu3b pu3yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pd3
xcspd3 pfb pd3x cap_cmim w=2.040u l=2.040u ; step goes as its square
xcppd3 pd3x vss cap_cmim w=3.014u l=3.014u ; brings the cell total to T
xcbpd3a pd3x pd3ya cap_cmim w=6.351u l=6.351u ; rg0 low raises T by 54.9 fF
xcbpd3b pd3x pd3yb cap_cmim w=7.422u l=7.422u ; rg1 low raises T by 76.6 fF
xswpd3 pd3x tr3b vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpd3a pd3ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpd3b pd3yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pu4
xcspu4 ptap pu4x cap_cmim w=2.450u l=2.450u ; step goes as its square
xcppu4 pu4x vss cap_cmim w=2.687u l=2.687u ; brings the cell total to T
xcbpu4a pu4x pu4ya cap_cmim w=6.351u l=6.351u ; rg0 low raises T by 54.9 fF
xcbpu4b pu4x pu4yb cap_cmim w=7.422u l=7.422u ; rg1 low raises T by 76.6 fF
xswpu4 pu4x tr4 vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpu4a pu4ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpu4b pu4yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pd4
xcspd4 pfb pd4x cap_cmim w=2.450u l=2.450u ; step goes as its square
xcppd4 pd4x vss cap_cmim w=2.687u l=2.687u ; brings the cell total to T
xcbpd4a pd4x pd4ya cap_cmim w=6.351u l=6.351u ; rg0 low raises T by 54.9 fF
xcbpd4b pd4x pd4yb cap_cmim w=7.422u l=7.422u ; rg1 low raises T by 76.6 fF
xswpd4 pd4x tr4b vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpd4a pd4ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpd4b pd4yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pu5
xcspu5 ptap pu5x cap_cmim w=2.930u l=2.930u ; step goes as its square
xcppu5 pu5x vss cap_cmim w=2.153u l=2.153u ; brings the cell total to T
xcbpu5a pu5x pu5ya cap_cmim w=6.351u l=6.351u ; rg0 low raises T by 54.9 fF
xcbpu5b pu5x pu5yb cap_cmim w=7.421u l=7.421u ; rg1 low raises T by 76.6 fF
xswpu5 pu5x tr5 vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpu5a pu5ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpu5b pu5yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell pd5
xcspd5 pfb pd5x cap_cmim w=2.930u l=2.930u ; step goes as its square
xcppd5 pd5x vss cap_cmim w=2.153u l=2.153u ; brings the cell total to T
xcbpd5a pd5x pd5ya cap_cmim w=6.351u l=6.351u ; rg0 low raises T by 54.9 fF
xcbpd5b pd5x pd5yb cap_cmim w=7.421u l=7.421u ; rg1 low raises T by 76.6 fF
xswpd5 pd5x tr5b vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswpd5a pd5ya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswpd5b pd5yb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell phu, half-LSB
xcsphu ptap phux cap_cmim w=1.390u l=1.390u ; step goes as its square
xcpphu phux vss cap_cmim w=5.820u l=5.820u ; half the bit 0 step on the trim bench
xcbphua phux phuya cap_cmim w=8.489u l=8.489u ; rg0 low, holds the step at half
xcbphub phux phuyb cap_cmim w=9.961u l=9.961u ; rg1 low, holds the step at half
xswphu phux hlu vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswphua phuya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswphub phuyb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
* cell phd, half-LSB
xcsphd pfb phdx cap_cmim w=1.390u l=1.390u ; step goes as its square
xcpphd phdx vss cap_cmim w=5.820u l=5.820u ; half the bit 0 step on the trim bench
xcbphda phdx phdya cap_cmim w=8.489u l=8.489u ; rg0 low, holds the step at half
xcbphdb phdx phdyb cap_cmim w=9.961u l=9.961u ; rg1 low, holds the step at half
xswphd phdx hld vss vss sg13_hv_nmos w=1u l=0.45u ; Ron T well under the regeneration time
xswphda phdya rg0b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch
xswphdb phdyb rg1b vss vss sg13_hv_nmos w=1u l=0.45u ; same as the trim switch

* drawn wire, latch tails and input drains
cwire_nt nt vss 16.25f
cwire_ndf ndf vss 12.66f
cwire_ndt ndt vss 12.75f
cwire_pt pt vss 24.80f
cwire_pdf pdf vss 16.82f
cwire_pdt pdt vss 16.89f

* drawn wire, decision gates
cwire_nblw nblw vss 9.47f
cwire_nabv nabv vss 9.47f
cwire_pblw pblw vss 10.02f
cwire_pabv pabv vss 10.02f
cwire_nfireb nfireb vss 8.52f
cwire_nfirebm nfirebm vss 2.24f
cwire_ndecb ndecb vss 11.19f
cwire_ndecbm ndecbm vss 2.61f
cwire_ndumb ndumb vss 8.52f
cwire_ndumbm ndumbm vss 2.24f
cwire_nddecb nddecb vss 11.19f
cwire_nddecbm nddecbm vss 2.61f
cwire_pfireb pfireb vss 9.36f
cwire_pfirebm pfirebm vss 2.23f
cwire_pdecb pdecb vss 10.84f
cwire_pdecbm pdecbm vss 2.65f
cwire_pdumb pdumb vss 9.36f
cwire_pdumbm pdumbm vss 2.23f
cwire_pddecb pddecb vss 10.83f
cwire_pddecbm pddecbm vss 2.65f
cwire_nfire nfire vss 5.79f
cwire_ndum ndum vss 5.79f
cwire_pfire pfire vss 8.21f
cwire_pdum pdum vss 8.21f
cwire_firebm firebm vss 3.34f
cwire_dumbm dumbm vss 3.34f
cwire_decm decm vss 2.81f
cwire_ddecm ddecm vss 2.45f
cwire_dumload dumload vss 1.60f
cwire_ddecload ddecload vss 2.32f
cwire_fireb fireb vss 6.59f
cwire_dumb dumb vss 6.56f
cwire_dum dum vss 4.64f
cwire_ddec ddec vss 5.45f

* drawn wire, half-LSB selects along the N array
cwire_hlub hlub vss 39.19f
cwire_hldb hldb vss 28.01f

* wire of the drawn trim cells, the extraction's totals cell by cell
cwire_nu0x nu0x vss 9.77f
cwire_nu0ya nu0ya vss 5.96f
cwire_nu0yb nu0yb vss 7.46f
cwire_nd0x nd0x vss 9.78f
cwire_nd0ya nd0ya vss 5.98f
cwire_nd0yb nd0yb vss 7.49f
cwire_nu1x nu1x vss 9.78f
cwire_nu1ya nu1ya vss 5.99f
cwire_nu1yb nu1yb vss 7.49f
cwire_nd1x nd1x vss 9.78f
cwire_nd1ya nd1ya vss 5.99f
cwire_nd1yb nd1yb vss 7.49f
cwire_nu2x nu2x vss 9.79f
cwire_nu2ya nu2ya vss 5.99f
cwire_nu2yb nu2yb vss 7.49f
cwire_nd2x nd2x vss 9.79f
cwire_nd2ya nd2ya vss 5.99f
cwire_nd2yb nd2yb vss 7.49f
cwire_nu3x nu3x vss 9.80f
cwire_nu3ya nu3ya vss 5.99f
cwire_nu3yb nu3yb vss 7.49f
cwire_nd3x nd3x vss 9.80f
cwire_nd3ya nd3ya vss 5.99f
cwire_nd3yb nd3yb vss 7.49f
cwire_nu4x nu4x vss 9.80f
cwire_nu4ya nu4ya vss 5.99f
cwire_nu4yb nu4yb vss 7.49f
cwire_nd4x nd4x vss 9.80f
cwire_nd4ya nd4ya vss 5.99f
cwire_nd4yb nd4yb vss 7.49f
cwire_nu5x nu5x vss 9.80f
cwire_nu5ya nu5ya vss 5.99f
cwire_nu5yb nu5yb vss 7.49f
cwire_nd5x nd5x vss 9.80f
cwire_nd5ya nd5ya vss 5.99f
cwire_nd5yb nd5yb vss 7.49f
cwire_nhux nhux vss 11.04f
cwire_nhuya nhuya vss 6.41f
cwire_nhuyb nhuyb vss 8.41f
cwire_nhdx nhdx vss 11.04f
cwire_nhdya nhdya vss 6.41f
cwire_nhdyb nhdyb vss 8.41f
cwire_pu0x pu0x vss 11.37f
cwire_pu0ya pu0ya vss 7.37f
cwire_pu0yb pu0yb vss 7.95f
cwire_pd0x pd0x vss 11.38f
cwire_pd0ya pd0ya vss 7.40f
cwire_pd0yb pd0yb vss 7.97f
cwire_pu1x pu1x vss 11.37f
cwire_pu1ya pu1ya vss 7.40f
cwire_pu1yb pu1yb vss 7.93f
cwire_pd1x pd1x vss 11.37f
cwire_pd1ya pd1ya vss 7.40f
cwire_pd1yb pd1yb vss 7.93f
cwire_pu2x pu2x vss 11.38f
cwire_pu2ya pu2ya vss 7.40f
cwire_pu2yb pu2yb vss 7.93f
cwire_pd2x pd2x vss 11.38f
cwire_pd2ya pd2ya vss 7.40f
cwire_pd2yb pd2yb vss 7.93f
cwire_pu3x pu3x vss 11.39f
cwire_pu3ya pu3ya vss 7.40f
cwire_pu3yb pu3yb vss 7.93f
cwire_pd3x pd3x vss 11.39f
cwire_pd3ya pd3ya vss 7.40f
cwire_pd3yb pd3yb vss 7.93f
cwire_pu4x pu4x vss 11.41f
cwire_pu4ya pu4ya vss 7.40f
cwire_pu4yb pu4yb vss 7.93f
cwire_pd4x pd4x vss 11.41f
cwire_pd4ya pd4ya vss 7.40f
cwire_pd4yb pd4yb vss 7.93f
cwire_pu5x pu5x vss 11.40f
cwire_pu5ya pu5ya vss 7.41f
cwire_pu5yb pu5yb vss 7.93f
cwire_pd5x pd5x vss 11.40f
cwire_pd5ya pd5ya vss 7.41f
cwire_pd5yb pd5yb vss 7.93f
cwire_phux phux vss 13.31f
cwire_phuya phuya vss 8.51f
cwire_phuyb phuyb vss 9.37f
cwire_phdx phdx vss 13.31f
cwire_phdya phdya vss 8.51f
cwire_phdyb phdyb vss 9.37f

.ends vsacore
