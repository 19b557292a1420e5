* Comparator core for the noise bench's device finder, drawn style
* Another cell with the same net names comes first and must be ignored.
.subckt decoy vfb ndf nt vss
X0 ndf vfb nt vss sg13_hv_nmos w=8u l=0.5u
.ends decoy

.subckt vsacore vout vtree cal calb samp sampb lckn lckp onn onp seln selp
+ tr0 tr0b tr1 tr1b tr2 tr2b tr3 tr3b tr4 tr4b tr5 tr5b rg0 rg0b rg1 rg1b hlu hld fire dec vin vss
* N pair, two fingers each, one with source and drain swapped
X12 ndf vfb nt vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u
X3 nt VFB ndf vss sg13_hv_nmos w = 4u l = 0.5u
X4 ndt vtap nt vss sg13_hv_nmos w=4u l=0.5u
X5 nt vtap ndt vss sg13_hv_nmos w=4u l=0.5u
* P pair, one device over two lines
X6 pdf vfb pt
+ vin sg13_hv_pmos w=8u l=0.5u
X7 pt vfb pdf vin sg13_hv_pmos w=8u l=0.5u ; second finger
* same nets, other model or gate: not the pair
X8 ndf vfb nt vss sg13_lv_nmos w=4u l=0.5u
X9 ndf vtap nt vss sg13_hv_nmos w=4u l=0.5u
* cross-coupled devices
X10 vin ntap nfb vin sg13_hv_pmos w=2u l=0.45u
X11 ntap nfb vin vin sg13_hv_pmos w=2u l=0.45u
X13 pfb ptap vss vss sg13_hv_nmos w=1u l=0.45u
* precharge, in either order
X20 nfb lckn vin vin sg13_hv_pmos w=1u l=0.45u
X21 vin lckn ntap vin sg13_hv_pmos w=1u l=0.45u
X22 ndf lckn vin vin sg13_hv_pmos w=1u l=0.45u
X23 vin lckn ndt vin sg13_hv_pmos w=1u l=0.45u
X24 nt lckn vss vss sg13_hv_nmos w=2u l=0.45u
X30 vss lckp pfb vss sg13_hv_nmos w=0.5u l=0.45u
X31 ptap lckp vss vss sg13_hv_nmos w=0.5u l=0.45u
X32 pdf lckp vss vss sg13_hv_nmos w=0.5u l=0.45u
X33 vss lckp pdt vss sg13_hv_nmos w=0.5u l=0.45u
X34 pt lckp vin vin sg13_hv_pmos w=4u l=0.45u
X40 vfb vss cap_cmim w=58u l=58u
C0 nfb vss 3.4e-14
Cw1 cal calb 9.5e-16
.ends vsacore
