* div8sel: divide-by-8 Johnson counter on LOUT and the select window of the injection mux
* div8sel_flop is the common back end of a TSPC flip-flop. The parent drives a, the first stage,
* low-transparent with its clocked pmos next to a, so each flop can fold its own logic into it.
.subckt div8sel_flop a ck q qn vdd vss

* precharge stage
Nbp b ck vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: a whole low phase to precharge
Nbn1 b a b_mid vss nmos_rvt l=20n nfin=2 ; 2 fins: b falls before qn dips far
Nbn2 b_mid ck vss vss nmos_rvt l=20n nfin=2 ; 2 fins: in series with Nbn1

* output stage
Nqnp qn b vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: overrides the qn keeper
Nqnn1 qn ck qn_mid vss nmos_rvt l=20n nfin=1 ; 1 fin: small dip on qn while b falls
Nqnn2 qn_mid b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: in series with Nqnn1

* buffered output
Nqp q qn vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: drives two or three gates
Nqn q qn vss vss nmos_rvt l=20n nfin=1 ; as the pmos

Cb b vss {0.15f*kc}
Cbmid b_mid vss {0.15f*kc}
Cqnmid qn_mid vss {0.15f*kc}
Cqn qn vss {0.15f*kc}
Cq q vss {0.15f*kc}
.ends div8sel_flop

.subckt div8sel ck ref en sel selb div8 cnt3 cnt2 cnt1 cnt0 vdd vss

* clock
Nckbp ckb ck vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: light load on LOUT
Nckbn ckb ck vss vss nmos_rvt l=20n nfin=2 ; as the pmos
Nckdp ckd ckb vdd vdd pmos_rvt l=20n nfin=6 ; 6 fins: fans out to eight flip-flops and the window gates
Nckdn ckd ckb vss vss nmos_rvt l=20n nfin=6 ; as the pmos

* counter, cnt0 <- not cnt3, cnt1 <- cnt0, cnt2 <- cnt1 or (cnt0 and cnt2), cnt3 <- cnt2
* The extra term in cnt2 leads any of the eight unused states back into the count within five
* cycles, and load sets all four bits.
Na0p1 a0_p1 qn3 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: half a period to charge a0
Na0p2 a0_p2 load a0_p1 vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na0p3 a0 ckd a0_p2 vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na0n1 a0 qn3 vss vss nmos_rvt l=20n nfin=1 ; 1 fin: the keeper holds a0 against it
Na0n2 a0 load vss vss nmos_rvt l=20n nfin=1 ; as Na0n1
Xcount0 a0 ckd cnt0 qn0 vdd vss div8sel_flop

Na1p1 a1_p1 cnt0 vdd vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na1p2 a1_p2 load a1_p1 vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na1p3 a1 ckd a1_p2 vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na1n1 a1 cnt0 vss vss nmos_rvt l=20n nfin=1 ; as Na0n1
Na1n2 a1 load vss vss nmos_rvt l=20n nfin=1 ; as Na0n1
Xcount1 a1 ckd cnt1 qn1 vdd vss div8sel_flop

Na2p1 a2_p1 cnt1 vdd vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na2p2 a2_p2 load a2_p1 vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na2p3 a2_p3 cnt0 a2_p2 vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na2p4 a2_p3 cnt2 a2_p2 vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na2p5 a2 ckd a2_p3 vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na2n1 a2 cnt1 vss vss nmos_rvt l=20n nfin=1 ; as Na0n1
Na2n2 a2 load vss vss nmos_rvt l=20n nfin=1 ; as Na0n1
Na2n3 a2 cnt0 a2_n vss nmos_rvt l=20n nfin=1 ; as Na0n1
Na2n4 a2_n cnt2 vss vss nmos_rvt l=20n nfin=1 ; as Na0n1
Xcount2 a2 ckd cnt2 qn2 vdd vss div8sel_flop

Na3p1 a3_p1 cnt2 vdd vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na3p2 a3_p2 load a3_p1 vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na3p3 a3 ckd a3_p2 vdd pmos_rvt l=20n nfin=1 ; as Na0p1
Na3n1 a3 cnt2 vss vss nmos_rvt l=20n nfin=1 ; as Na0n1
Na3n2 a3 load vss vss nmos_rvt l=20n nfin=1 ; as Na0n1
Xcount3 a3 ckd cnt3 qn3 vdd vss div8sel_flop

Ndivp div8 qn3 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: one logic gate and its wire
Ndivn div8 qn3 vss vss nmos_rvt l=20n nfin=1 ; as the pmos

* enable synchroniser
Naep1 ae_p1 en vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Naep2 ae ckd ae_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Naen ae en vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xenable ae ckd enabled enabled_b vdd vss div8sel_flop

* reference edge detector, sampled on the falling edge of LOUT and again on the next rising edge
Narp1 ar_p1 ref vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Narp2 ar ckb ar_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Narn ar ref vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xrefnow ar ckb ref_now ref_now_b vdd vss div8sel_flop

Nabp1 ab_p1 ref_now vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nabp2 ab ckd ab_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nabn ab ref_now vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xrefold ab ckd ref_old ref_old_b vdd vss div8sel_flop

* load = enabled and not injecting and a reference rise seen, once per enable
Nldp1 ld_p1 enabled_b vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: four in series drive eight gates
Nldp2 ld_p2 injecting ld_p1 vdd pmos_rvt l=20n nfin=2 ; as Nldp1
Nldp3 ld_p3 ref_now_b ld_p2 vdd pmos_rvt l=20n nfin=2 ; as Nldp1
Nldp4 load ref_old ld_p3 vdd pmos_rvt l=20n nfin=2 ; as Nldp1
Nldn1 load enabled_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nldn2 load injecting vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nldn3 load ref_now_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nldn4 load ref_old vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum

* injecting <- enabled and (injecting or load)
Naip1 ai_p1 enabled vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Naip2 ai_p2 injecting vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Naip3 ai_p1 load ai_p2 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Naip4 ai ckd ai_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nain1 ai enabled ai_n vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nain2 ai_n injecting vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nain3 ai_n load vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xinject ai ckd injecting injecting_b vdd vss div8sel_flop

* window cycle, latched while LOUT is low
* gate_b is low through the LOUT high phase that opens the window, and only if REFB was low at its start.
Ndcp1 due_b cnt0 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ndcp2 due_b qn1 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ndcp3 due_b injecting vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ndcn1 due_b cnt0 dc_n1 vss nmos_rvt l=20n nfin=1 ; 1 fin: a whole low phase to settle
Ndcn2 dc_n1 qn1 dc_n2 vss nmos_rvt l=20n nfin=1 ; as Ndcn1
Ndcn3 dc_n2 injecting vss vss nmos_rvt l=20n nfin=1 ; as Ndcn1

Ngxp1 gx_p1 due_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: a whole low phase to settle
Ngxp2 gx_p2 ref gx_p1 vdd pmos_rvt l=20n nfin=1 ; as Ngxp1
Ngxp3 gx ckd gx_p2 vdd pmos_rvt l=20n nfin=1 ; as Ngxp1
Ngxn1 gx due_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ngxn2 gx ref vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ngbp1 gb_p1 gx vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ngbp2 gate_b ckd gb_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ngbn gate_b gx vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum

* window latch, set while LOUT is high and reset while it is low
Nstp1 st_p1 gate_b vdd vdd pmos_rvt l=20n nfin=1 ; 2 fins: stacked, sets the open delay
Nstp2 set ckb st_p1 vdd pmos_rvt l=20n nfin=1 ; as Nstp1
Nstn1 set gate_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nstn2 set ckb vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum

Nrsp1 rs_p1 ck vdd vdd pmos_rvt l=20n nfin=1 ; 2 fins: stacked, sets the close delay
Nrsp2 reset quiet rs_p1 vdd pmos_rvt l=20n nfin=1 ; as Nrsp1
Nrsn1 reset ck vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nrsn2 reset quiet vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum

Nwnp1 wn_p1 reset vdd vdd pmos_rvt l=20n nfin=3 ; stacked pull-up of the latch
Nwnp2 window selb wn_p1 vdd pmos_rvt l=20n nfin=3 ; as Nwnp1
Nwnn1 window reset vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nwnn2 window selb vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nwbp1 wb_p1 set vdd vdd pmos_rvt l=20n nfin=4 ; stacked pull-up that also drives the mux
Nwbp2 selb window wb_p1 vdd pmos_rvt l=20n nfin=4 ; as Nwbp1
Nwbn1 selb set vss vss nmos_rvt l=20n nfin=2 ; pulls selb down within a gate delay of set
Nwbn2 selb window vss vss nmos_rvt l=20n nfin=2 ; as Nwbn1

* sel driver
* selb is the latch node itself: the set reaches it first and the reset reaches window first, so
* selb falls before sel rises and rises before sel falls.
Nselp sel selb vdd vdd pmos_rvt l=20n nfin=3 ; fast rise keeps sel close behind selb
Nseln sel selb vss vss nmos_rvt l=20n nfin=2 ; the mux select input and its wire

* self-close timer, runs while the window is open and LOUT is low
Nrmp1 ramp window vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: rearms the ramp within a phase
Nrmp2 ramp ckb vdd vdd pmos_rvt l=20n nfin=1 ; as Nrmp1
Nrmn1 ramp window rm_n1 vss nmos_rvt l=40n nfin=1 ; four long devices in series: the slow discharge
Nrmn2 rm_n1 ckb rm_n2 vss nmos_rvt l=40n nfin=1 ; as Nrmn1
Nrmn3 rm_n2 window rm_n3 vss nmos_rvt l=40n nfin=1 ; as Nrmn1
Nrmn4 rm_n3 ckb vss vss nmos_rvt l=40n nfin=1 ; as Nrmn1
Nrmc vss ramp vss vss nmos_rvt l=40n nfin=25 ; gate capacitor: with the stack, about 160 ps to mid-rail at tt
Nxsw ramp first ramp_x vss nmos_rvt l=20n nfin=2 ; 2 fins: adds the extra capacitor in the first window
Nxpre ramp_x first vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: parks the extra capacitor at vdd
Nxc vss ramp_x vss vss nmos_rvt l=40n nfin=45 ; extra gate capacitor: the first window waits about 2.5 times as long

* first-window flag, set by load and cleared in the LOUT high phase after the window cycle
Nfbp1 first_b first fbp vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfbp2 fbp load vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfbn1 first_b first vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfbn2 first_b load vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsp1 first first_b fsp vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsp2 fsp ckd vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsp3 fsp cnt2 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsp4 fsp qn3 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsn1 first first_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsn2 first ckd fsn1 vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsn3 fsn1 cnt2 fsn2 vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsn4 fsn2 qn3 vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nexp expired ramp vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nexn expired ramp vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nqtp1 qt_p1 ref vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: stacked
Nqtp2 quiet expired qt_p1 vdd pmos_rvt l=20n nfin=2 ; as Nqtp1
Nqtn1 quiet ref vss vss nmos_rvt l=20n nfin=1 ; 1 fin: sets the close delay from REFB
Nqtn2 quiet expired vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum

* local nets
Cckb ckb vss {0.15f*kc}
Cckd ckd vss {0.15f*kc}
Ca0 a0 vss {0.15f*kc}
Ca0p1 a0_p1 vss {0.15f*kc}
Ca0p2 a0_p2 vss {0.15f*kc}
Ca1 a1 vss {0.15f*kc}
Ca1p1 a1_p1 vss {0.15f*kc}
Ca1p2 a1_p2 vss {0.15f*kc}
Ca2 a2 vss {0.15f*kc}
Ca2p1 a2_p1 vss {0.15f*kc}
Ca2p2 a2_p2 vss {0.15f*kc}
Ca2p3 a2_p3 vss {0.15f*kc}
Ca2n a2_n vss {0.15f*kc}
Ca3 a3 vss {0.15f*kc}
Ca3p1 a3_p1 vss {0.15f*kc}
Ca3p2 a3_p2 vss {0.15f*kc}
Cdiv8 div8 vss {0.15f*kc}
Cae ae vss {0.15f*kc}
Caep1 ae_p1 vss {0.15f*kc}
Car ar vss {0.15f*kc}
Carp1 ar_p1 vss {0.15f*kc}
Cab ab vss {0.15f*kc}
Cabp1 ab_p1 vss {0.15f*kc}
Cload load vss {0.15f*kc}
Cldp1 ld_p1 vss {0.15f*kc}
Cldp2 ld_p2 vss {0.15f*kc}
Cldp3 ld_p3 vss {0.15f*kc}
Cai ai vss {0.15f*kc}
Caip1 ai_p1 vss {0.15f*kc}
Caip2 ai_p2 vss {0.15f*kc}
Cain ai_n vss {0.15f*kc}
Cdueb due_b vss {0.15f*kc}
Cdcn1 dc_n1 vss {0.15f*kc}
Cdcn2 dc_n2 vss {0.15f*kc}
Cgx gx vss {0.15f*kc}
Cgxp1 gx_p1 vss {0.15f*kc}
Cgxp2 gx_p2 vss {0.15f*kc}
Cgbp1 gb_p1 vss {0.15f*kc}
Cgateb gate_b vss {0.15f*kc}
Cstp1 st_p1 vss {0.15f*kc}
Cset set vss {0.15f*kc}
Crsp1 rs_p1 vss {0.15f*kc}
Creset reset vss {0.15f*kc}
Cwnp1 wn_p1 vss {0.15f*kc}
Cwindow window vss {0.15f*kc}
Cwbp1 wb_p1 vss {0.15f*kc}
Csel sel vss {0.15f*kc}
Cselb selb vss {0.15f*kc}
Cramp ramp vss {0.15f*kc}
Crmn1 rm_n1 vss {0.15f*kc}
Crmn2 rm_n2 vss {0.15f*kc}
Crmn3 rm_n3 vss {0.15f*kc}
Cexpired expired vss {0.15f*kc}
Crampx ramp_x vss {0.15f*kc}
Cfbp fbp vss {0.15f*kc}
Cfirstb first_b vss {0.15f*kc}
Cfirst first vss {0.15f*kc}
Cfsp fsp vss {0.15f*kc}
Cfsn1 fsn1 vss {0.15f*kc}
Cfsn2 fsn2 vss {0.15f*kc}
Cqtp1 qt_p1 vss {0.15f*kc}
Cquiet quiet vss {0.15f*kc}
.ends div8sel
