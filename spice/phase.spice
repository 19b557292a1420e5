* phase: clock level shifter, reset pulse, armed and vote flags, latch and charge enables
.subckt phase clk cal regen seln selp lckn lckp samp sampb onn onp echo vddl vin vss

* clock level shifter
* It is the only shifter that switches every cycle, so its pull-ups are short enough to
* keep the delay near 1 ns and the NMOS wide enough to win from a 1.08 V clock.
xclkinv clkb clk vddl vss sg13g2_inv_1
xnla la clk vss vss sg13_hv_nmos w=2u l=0.45u
xnlb lb clkb vss vss sg13_hv_nmos w=2u l=0.45u
xpla la lb vin vin sg13_hv_pmos w=0.5u l=0.7u
xplb lb la vin vin sg13_hv_pmos w=0.5u l=0.7u
cwire_lb lb vss 1f
cwire_clkb clkb vss 1f
cwire_la la vss 1f

* ck follows CLK at VIN level
xnck ck la vss vss sg13_hv_nmos w=0.5u l=0.45u
xpck ck la vin vin sg13_hv_pmos w=1u l=0.45u
xnckb ckb ck vss vss sg13_hv_nmos w=0.5u l=0.45u
xpckb ckb ck vin vin sg13_hv_pmos w=1u l=0.45u
cwire_ck ck vss 5f
cwire_ckb ckb vss 5f

* echo to the controller
xnecho echo ckb vss vss sg13_hv_nmos w=0.5u l=0.45u
xpecho echo ckb vin vin sg13_hv_pmos w=1u l=0.45u

* pulse delay, RC from ckb
* rppd and MIM keep the 10 ns to 20 ns pulse inside its window over corners;
* R is large and C small to keep the switched charge low.
xrdel ckb rc vss rppd w=0.5u l=400u
xcdel rc vss cap_cmim w=5.2u l=5.2u
xne e rc vss vss sg13_hv_nmos w=0.5u l=1u
xpe e rc vin vin sg13_hv_pmos w=0.7u l=1u
xneb eb e vss vss sg13_hv_nmos w=0.5u l=0.45u
xpeb eb e vin vin sg13_hv_pmos w=1u l=0.45u
cwire_rc rc vss 0.5f
cwire_e e vss 2f
cwire_eb eb vss 1f

* reset pulse, pb low from the CLK rise until e catches up
* latch clocks start four inverter delays after ck, so both sample switches
* are open before the reset kick reaches the held inputs
xnd1 ckd1 ck vss vss sg13_hv_nmos w=0.5u l=0.45u
xpd1 ckd1 ck vin vin sg13_hv_pmos w=1u l=0.45u
xnd2 ckd2 ckd1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xpd2 ckd2 ckd1 vin vin sg13_hv_pmos w=1u l=0.45u
xnd3 ckd3 ckd2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xpd3 ckd3 ckd2 vin vin sg13_hv_pmos w=1u l=0.45u
xnd4 ckd ckd3 vss vss sg13_hv_nmos w=0.5u l=0.45u
xpd4 ckd ckd3 vin vin sg13_hv_pmos w=1u l=0.45u
cwire_ckd1 ckd1 vss 2f
cwire_ckd2 ckd2 vss 2f
cwire_ckd3 ckd3 vss 2f
cwire_ckd ckd vss 2f

xnpb1 pb ckd npb vss sg13_hv_nmos w=0.5u l=0.45u
xnpb2 npb eb vss vss sg13_hv_nmos w=0.5u l=0.45u
xppb1 pb ckd vin vin sg13_hv_pmos w=0.5u l=0.45u
xppb2 pb eb vin vin sg13_hv_pmos w=0.5u l=0.45u
cwire_pb pb vss 3f
cwire_npb npb vss 0.5f

* sample switch drive, open while CLK is high
* Taken from the shifter's first node, so both switches are open before the delayed latch clocks move.
xnsampb sampb la vss vss sg13_hv_nmos w=0.7u l=0.45u    ; two PMOS 4u gates
xpsampb sampb la vin vin sg13_hv_pmos w=1.4u l=0.45u
xnsamp samp sampb vss vss sg13_hv_nmos w=0.7u l=0.45u   ; two NMOS 2u gates
xpsamp samp sampb vin vin sg13_hv_pmos w=1.4u l=0.45u
cwire_samp samp vss 5f
cwire_sampb sampb vss 5f

* N-latch clock, lckn = pb AND seln
* The rppd sets the latch clock's edge near 0.8 ns. Driven straight from the
* inverter the edge took about 0.2 ns at ff_cold, and the tail then integrated
* at so much more current that a trim step was worth 1.4 times more there.
xnln1 lnb pb nln vss sg13_hv_nmos w=0.5u l=0.45u
xnln2 nln seln vss vss sg13_hv_nmos w=0.5u l=0.45u
xpln1 lnb pb vin vin sg13_hv_pmos w=0.5u l=0.45u
xpln2 lnb seln vin vin sg13_hv_pmos w=0.5u l=0.45u
cwire_lnb lnb vss 1f
cwire_nln nln vss 0.5f
xnlckn lckn_drv lnb vss vss sg13_hv_nmos w=1.5u l=0.45u     ; latch clock, up to 100 fF
xplckn lckn_drv lnb vin vin sg13_hv_pmos w=3u l=0.45u
xrlckn lckn_drv lckn vss rppd w=0.5u l=10u    ; sets the edge near 0.8 ns
cwire_lckn_drv lckn_drv vss 1f
cwire_lckn lckn vss 5f

* P-latch clock, lckp = NOT (pb AND selp), edge set as for lckn
xnlp1 lp pb nlp vss sg13_hv_nmos w=0.5u l=0.45u
xnlp2 nlp selp vss vss sg13_hv_nmos w=0.5u l=0.45u
xplp1 lp pb vin vin sg13_hv_pmos w=0.5u l=0.45u
xplp2 lp selp vin vin sg13_hv_pmos w=0.5u l=0.45u
xnlpb lpb lp vss vss sg13_hv_nmos w=0.5u l=0.45u
xplpb lpb lp vin vin sg13_hv_pmos w=1u l=0.45u
cwire_lp lp vss 1f
cwire_nlp nlp vss 0.5f
cwire_lpb lpb vss 1f
xnlckp lckp_drv lpb vss vss sg13_hv_nmos w=1.5u l=0.45u     ; latch clock, up to 100 fF
xplckp lckp_drv lpb vin vin sg13_hv_pmos w=3u l=0.45u
xrlckp lckp_drv lckp vss rppd w=0.5u l=10u    ; sets the edge near 0.8 ns
cwire_lckp_drv lckp_drv vss 1f
cwire_lckp lckp vss 5f

* armed flag
* Node a is recharged in every reset pulse and leaks through 2 MOhm only while CLK is low,
* so a running clock costs one 250 ns droop per cycle and a clock stuck low clears armed
* after about 0.7 RC. The switch is a transmission gate at the top of the string. At the bottom,
* the string's own capacitance pulls a down while CLK is high, and a lone PMOS at the top stops
* conducting near 1.3 V at ss and cold. The detector is long to limit its crowbar current on the
* slow edge, with its threshold near VIN/2.
xpa a pb vin vin sg13_hv_pmos w=1u l=0.45u
xca a vss cap_cmim w=18.5u l=18.5u
xnadis ra0 ckb a vss sg13_hv_nmos w=0.5u l=0.45u
xpadis ra0 ck a vin sg13_hv_pmos w=0.5u l=0.45u
xra1 ra0 ra1 vss rppd w=0.5u l=485u
xra2 ra1 ra2 vss rppd w=0.5u l=485u
xra3 ra2 ra3 vss rppd w=0.5u l=485u
xra4 ra3 ra4 vss rppd w=0.5u l=485u
xra5 ra4 ra5 vss rppd w=0.5u l=485u
xra6 ra5 ra6 vss rppd w=0.5u l=485u
xra7 ra6 ra7 vss rppd w=0.5u l=485u
xra8 ra7 vss vss rppd w=0.5u l=485u
xnab ab a vss vss sg13_hv_nmos w=0.5u l=2u
xpab ab a vin vin sg13_hv_pmos w=1.2u l=2u
xnarm armed ab vss vss sg13_hv_nmos w=0.5u l=0.45u
xparm armed ab vin vin sg13_hv_pmos w=1u l=0.45u
cwire_a a vss 1f
cwire_ra0 ra0 vss 0.5f
cwire_ra1 ra1 vss 0.5f
cwire_ra2 ra2 vss 0.5f
cwire_ra3 ra3 vss 0.5f
cwire_ra4 ra4 vss 0.5f
cwire_ra5 ra5 vss 0.5f
cwire_ra6 ra6 vss 0.5f
cwire_ra7 ra7 vss 0.5f
cwire_ab ab vss 1f
cwire_armed armed vss 2f

* vote flag, cal captured at the rising edge of ck
* master, open while ck is low
xnm1 m ckb cal vss sg13_hv_nmos w=0.5u l=0.45u
xpm1 m ck cal vin sg13_hv_pmos w=0.5u l=0.45u
xnmb mb m vss vss sg13_hv_nmos w=0.5u l=0.45u
xpmb mb m vin vin sg13_hv_pmos w=1u l=0.45u
xnmf mf mb vss vss sg13_hv_nmos w=0.5u l=0.45u
xpmf mf mb vin vin sg13_hv_pmos w=0.5u l=0.45u
xnm2 m ck mf vss sg13_hv_nmos w=0.5u l=0.45u
xpm2 m ckb mf vin sg13_hv_pmos w=0.5u l=0.45u
* slave, open while ck is high
xns1 s ck mb vss sg13_hv_nmos w=0.5u l=0.45u
xps1 s ckb mb vin sg13_hv_pmos w=0.5u l=0.45u
xnvote vote s vss vss sg13_hv_nmos w=0.5u l=0.45u
xpvote vote s vin vin sg13_hv_pmos w=1u l=0.45u
xnsf sf vote vss vss sg13_hv_nmos w=0.5u l=0.45u
xpsf sf vote vin vin sg13_hv_pmos w=0.5u l=0.45u
xns2 s ckb sf vss sg13_hv_nmos w=0.5u l=0.45u
xps2 s ck sf vin sg13_hv_pmos w=0.5u l=0.45u
xnvoteb voteb vote vss vss sg13_hv_nmos w=0.5u l=0.45u
xpvoteb voteb vote vin vin sg13_hv_pmos w=1u l=0.45u
cwire_m m vss 0.5f
cwire_mb mb vss 1f
cwire_mf mf vss 0.5f
cwire_s s vss 0.5f
cwire_vote vote vss 1f
cwire_sf sf vss 0.5f
cwire_voteb voteb vss 1f

* charge enable common to both latches: CLK low, regen, armed, no vote
xnc1 cb ckb nc1 vss sg13_hv_nmos w=1u l=0.45u
xnc2 nc1 regen nc2 vss sg13_hv_nmos w=1u l=0.45u
xnc3 nc2 armed nc3 vss sg13_hv_nmos w=1u l=0.45u
xnc4 nc3 voteb vss vss sg13_hv_nmos w=1u l=0.45u
xpc1 cb ckb vin vin sg13_hv_pmos w=0.5u l=0.45u
xpc2 cb regen vin vin sg13_hv_pmos w=0.5u l=0.45u
xpc3 cb armed vin vin sg13_hv_pmos w=0.5u l=0.45u
xpc4 cb voteb vin vin sg13_hv_pmos w=0.5u l=0.45u
xncom com cb vss vss sg13_hv_nmos w=0.5u l=0.45u
xpcom com cb vin vin sg13_hv_pmos w=1u l=0.45u
cwire_cb cb vss 1f
cwire_nc1 nc1 vss 0.5f
cwire_nc2 nc2 vss 0.5f
cwire_nc3 nc3 vss 0.5f
cwire_com com vss 2f

* onn and onp
xnon1 onnb com non vss sg13_hv_nmos w=0.5u l=0.45u
xnon2 non seln vss vss sg13_hv_nmos w=0.5u l=0.45u
xpon1 onnb com vin vin sg13_hv_pmos w=0.5u l=0.45u
xpon2 onnb seln vin vin sg13_hv_pmos w=0.5u l=0.45u
xnonn onn onnb vss vss sg13_hv_nmos w=0.5u l=0.45u
xponn onn onnb vin vin sg13_hv_pmos w=1u l=0.45u
xnop1 onpb com nop vss sg13_hv_nmos w=0.5u l=0.45u
xnop2 nop selp vss vss sg13_hv_nmos w=0.5u l=0.45u
xpop1 onpb com vin vin sg13_hv_pmos w=0.5u l=0.45u
xpop2 onpb selp vin vin sg13_hv_pmos w=0.5u l=0.45u
xnonp onp onpb vss vss sg13_hv_nmos w=0.5u l=0.45u
xponp onp onpb vin vin sg13_hv_pmos w=1u l=0.45u
cwire_onnb onnb vss 1f
cwire_non non vss 0.5f
cwire_onpb onpb vss 1f
cwire_nop nop vss 0.5f

.ends phase
