* div8sel: divide-by-8 Johnson counter on LOUT and the select window of the injection mux
* div8sel_tspc is the back end of a TSPC flip-flop. Its parent drives a, the low-transparent first
* stage with the clocked pmos next to a, so each flip-flop folds its own logic into that stage.
.subckt div8sel_tspc a ck qn vdd vss

* precharge stage
Nbp b ck vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: a whole low phase to precharge
Nbn1 b a b_mid vss nmos_rvt l=20n nfin=2 ; 2 fins: b falls fast, so qn dips little at the edge
Nbn2 b_mid ck vss vss nmos_rvt l=20n nfin=2 ; in series with Nbn1

* output stage
Nqnp qn b vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: qn rises into two or three gates
Nqnn1 qn ck qn_mid vss nmos_rvt l=20n nfin=1 ; 1 fin: weaker than Nbn1, so qn dips little while b falls
Nqnn2 qn_mid b vss vss nmos_rvt l=20n nfin=1 ; in series with Nqnn1

Cb b vss {0.15f*kc}
Cbmid b_mid vss {0.15f*kc}
Cqnmid qn_mid vss {0.15f*kc}
Cqn qn vss {0.15f*kc}
.ends div8sel_tspc

.subckt div8sel ck ref en sel selb div8 injecting cnt3 cnt2 cnt1 cnt0 vdd vss

* clock
Nckbp ckb ck vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: light load on LOUT
Nckbn ckb ck vss vss nmos_rvt l=20n nfin=2 ; as the pmos
Nckdp ckd ckb vdd vdd pmos_rvt l=20n nfin=6 ; 6 fins: eight flip-flops and the window gates
Nckdn ckd ckb vss vss nmos_rvt l=20n nfin=6 ; as the pmos

* counter: cnt0 <- not cnt3, cnt1 <- cnt0, cnt2 <- cnt1 or (cnt0 and cnt2), cnt3 <- cnt2
* The extra term in cnt2 leads each of the eight unused states into the count within five cycles.
* load sets all four bits.
Nc0p1 count0_p1 cnt3_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: half a period to charge the stage
Nc0p2 count0_p2 load count0_p1 vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc0p3 count0_a ckd count0_p2 vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc0n1 count0_a cnt3_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nc0n2 count0_a load vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xcount0 count0_a ckd cnt0_b vdd vss div8sel_tspc
Nc0qp cnt0 cnt0_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: three gates and the port
Nc0qn cnt0 cnt0_b vss vss nmos_rvt l=20n nfin=1 ; as the pmos

Nc1p1 count1_p1 cnt0 vdd vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc1p2 count1_p2 load count1_p1 vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc1p3 count1_a ckd count1_p2 vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc1n1 count1_a cnt0 vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nc1n2 count1_a load vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xcount1 count1_a ckd cnt1_b vdd vss div8sel_tspc
Nc1qp cnt1 cnt1_b vdd vdd pmos_rvt l=20n nfin=1 ; as Nc0qp
Nc1qn cnt1 cnt1_b vss vss nmos_rvt l=20n nfin=1 ; as Nc0qp

Nc2p1 count2_p1 cnt1 vdd vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc2p2 count2_p2 load count2_p1 vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc2p3 count2_p3 cnt0 count2_p2 vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc2p4 count2_p3 cnt2 count2_p2 vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc2p5 count2_a ckd count2_p3 vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc2n1 count2_a cnt1 vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nc2n2 count2_a load vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nc2n3 count2_a cnt0 count2_n1 vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nc2n4 count2_n1 cnt2 vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xcount2 count2_a ckd cnt2_b vdd vss div8sel_tspc
Nc2qp cnt2 cnt2_b vdd vdd pmos_rvt l=20n nfin=1 ; as Nc0qp
Nc2qn cnt2 cnt2_b vss vss nmos_rvt l=20n nfin=1 ; as Nc0qp

Nc3p1 count3_p1 cnt2 vdd vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc3p2 count3_p2 load count3_p1 vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc3p3 count3_a ckd count3_p2 vdd pmos_rvt l=20n nfin=1 ; as Nc0p1
Nc3n1 count3_a cnt2 vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nc3n2 count3_a load vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xcount3 count3_a ckd cnt3_b vdd vss div8sel_tspc
Nc3qp cnt3 cnt3_b vdd vdd pmos_rvt l=20n nfin=1 ; as Nc0qp
Nc3qn cnt3 cnt3_b vss vss nmos_rvt l=20n nfin=1 ; as Nc0qp

Ndivp div8 cnt3_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: one logic gate and its wire
Ndivn div8 cnt3_b vss vss nmos_rvt l=20n nfin=1 ; as the pmos

* enable synchroniser
Nenp1 enable_p1 en vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nenp2 enable_a ckd enable_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nenn enable_a en vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xenable enable_a ckd enabled_b vdd vss div8sel_tspc
Nenqp enabled enabled_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: one gate
Nenqn enabled enabled_b vss vss nmos_rvt l=20n nfin=1 ; as the pmos

* reference edge: REFB sampled on the falling edge of LOUT, and that sample again on the rising edge
Nrnp1 refnow_p1 ref vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nrnp2 refnow_a ckb refnow_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nrnn refnow_a ref vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xrefnow refnow_a ckb ref_now_b vdd vss div8sel_tspc
Nrop1 refold_p1 ref_now_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nrop2 refold_a ckd refold_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nron refold_a ref_now_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xrefold refold_a ckd ref_old vdd vss div8sel_tspc

* load: enabled, not yet armed, and a reference rise seen; it re-phases the count once an enable
Nldp1 load_p1 enabled_b vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: four in series drive twelve gates in half a period
Nldp2 load_p2 armed load_p1 vdd pmos_rvt l=20n nfin=2 ; as Nldp1
Nldp3 load_p3 ref_now_b load_p2 vdd pmos_rvt l=20n nfin=2 ; as Nldp1
Nldp4 load ref_old load_p3 vdd pmos_rvt l=20n nfin=2 ; as Nldp1
Nldn1 load enabled_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nldn2 load armed vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nldn3 load ref_now_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nldn4 load ref_old vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum

* armed <- enabled and (armed or load)
Ninp1 inject_p1 enabled vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ninp2 inject_p2 armed vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ninp3 inject_p1 load inject_p2 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ninp4 inject_a ckd inject_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ninn1 inject_a enabled inject_n1 vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ninn2 inject_n1 armed vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ninn3 inject_n1 load vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Xinject inject_a ckd armed_b vdd vss div8sel_tspc
Ninqp armed armed_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: three gates
Ninqn armed armed_b vss vss nmos_rvt l=20n nfin=1 ; as the pmos

* window due in the next cycle, latched while LOUT is low
* gate_b is low through the LOUT high phase that opens the window, and only if REFB was low when
* that phase began.
Ndup1 due_b cnt0 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ndup2 due_b cnt1_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ndup3 due_b armed vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ndun1 due_b cnt0 due_n1 vss nmos_rvt l=20n nfin=1 ; 1 fin: a whole low phase to settle
Ndun2 due_n1 cnt1_b due_n2 vss nmos_rvt l=20n nfin=1 ; as Ndun1
Ndun3 due_n2 armed vss vss nmos_rvt l=20n nfin=1 ; as Ndun1
Ngpp1 gate_p1 due_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: a whole low phase to settle
Ngpp2 gate_p2 ref gate_p1 vdd pmos_rvt l=20n nfin=1 ; as Ngpp1
Ngpp3 gate_pre ckd gate_p2 vdd pmos_rvt l=20n nfin=1 ; as Ngpp1
Ngpn1 gate_pre due_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ngpn2 gate_pre ref vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ngbp1 gate_b_p1 gate_pre vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ngbp2 gate_b ckd gate_b_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Ngbn gate_b gate_pre vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum

* window latch, set while LOUT is high and reset while it is low
* Set and reset each take about as long from their LOUT edge as FB takes plus an eighth of a ring
* period at 3.2 GHz, which centres the select edges where both mux inputs agree.
Nsetp1 set_p1 gate_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: slow on purpose, sets the open delay
Nsetp2 set ckb set_p1 vdd pmos_rvt l=20n nfin=1 ; as Nsetp1
Nsetn1 set gate_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nsetn2 set ckb vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nrstp1 reset_p1 ck vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: slow on purpose, sets the close delay
Nrstp2 reset quiet reset_p1 vdd pmos_rvt l=20n nfin=1 ; as Nrstp1
Nrstn1 reset ck vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nrstn2 reset quiet vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum

Nwinp1 window_p1 reset vdd vdd pmos_rvt l=20n nfin=3 ; 3 fins: stacked, a quick window rise
Nwinp2 window selb window_p1 vdd pmos_rvt l=20n nfin=3 ; as Nwinp1
Nwinn1 window reset vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nwinn2 window selb vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nselbp1 selb_p1 set vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins: stacked, drives the mux selb input
Nselbp2 selb window selb_p1 vdd pmos_rvt l=20n nfin=4 ; as Nselbp1
Nselbn1 selb set vss vss nmos_rvt l=20n nfin=2 ; 2 fins: selb falls within a gate delay of set
Nselbn2 selb window vss vss nmos_rvt l=20n nfin=2 ; as Nselbn1

* sel driver
* selb is the latch node itself. The set reaches it first and the reset reaches window first, so
* selb falls before sel rises and rises before sel falls: the two selects never sit low together
* while both mux inputs are high.
Nselp sel selb vdd vdd pmos_rvt l=20n nfin=3 ; 3 fins: sel rises soon after selb falls
Nseln sel selb vss vss nmos_rvt l=20n nfin=2 ; 2 fins: the mux select input and its wire

* injecting flag, set by the first window after arming and cleared by en
* A static latch on en and sel, so it needs no clock and falls as soon as en does.
Nflgp1 flag_b en vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: read by the logic through two flip-flops
Nflgp2 flag_p1 injecting vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: as Nflgp1
Nflgp3 flag_b sel flag_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: as Nflgp1
Nflgn1 flag_b en flag_n1 vss nmos_rvt l=20n nfin=1 ; 1 fin: a window holds sel high for half a ring period
Nflgn2 flag_n1 injecting vss vss nmos_rvt l=20n nfin=1 ; 1 fin: holds the flag
Nflgn3 flag_n1 sel vss vss nmos_rvt l=20n nfin=1 ; 1 fin: one gate on sel beside the mux
Nflgqp injecting flag_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: a logic input and its wire, level only
Nflgqn injecting flag_b vss vss nmos_rvt l=20n nfin=1 ; as the pmos

* self-close timer, runs while the window is open and LOUT is low
* It closes a window that REFB has not closed about 230 ps after LOUT falls at tt, so a reference
* stopped low stalls the ring for well under two ring periods. In the first window after an enable
* the extra capacitor is switched in and it waits about 2.5 times as long, because there the
* reference may come up to a whole ring period after LOUT falls.
Nrmpp1 ramp window vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: recharges the ramp within a phase
Nrmpp2 ramp ckb vdd vdd pmos_rvt l=20n nfin=1 ; as Nrmpp1
Nrmpn1 ramp window ramp_n1 vss nmos_rvt l=40n nfin=1 ; four long devices in series: the slow discharge
Nrmpn2 ramp_n1 ckb ramp_n2 vss nmos_rvt l=40n nfin=1 ; as Nrmpn1
Nrmpn3 ramp_n2 window ramp_n3 vss nmos_rvt l=40n nfin=1 ; as Nrmpn1
Nrmpn4 ramp_n3 ckb vss vss nmos_rvt l=40n nfin=1 ; as Nrmpn1
Nrmpc vss ramp vss vss nmos_rvt l=40n nfin=25 ; gate capacitor that sets the ramp time with the stack
Nextsw ramp first ramp_extra vss nmos_rvt l=20n nfin=2 ; 2 fins: adds the extra capacitor in the first window
Nextpre ramp_extra first vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: parks the extra capacitor at vdd
Nextc vss ramp_extra vss vss nmos_rvt l=40n nfin=45 ; extra gate capacitor, 1.8 times Nrmpc
Nexpp expired ramp vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nexpn expired ramp vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nqtp1 quiet_p1 ref vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: stacked
Nqtp2 quiet expired quiet_p1 vdd pmos_rvt l=20n nfin=2 ; as Nqtp1
Nqtn1 quiet ref vss vss nmos_rvt l=20n nfin=1 ; 1 fin: part of the close delay from REFB
Nqtn2 quiet expired vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum

* first-window flag, set by load and cleared in the LOUT high phase after the window
Nfbp1 first_b_p1 load vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfbp2 first_b first first_b_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfbn1 first_b first vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfbn2 first_b load vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsp1 first first_b first_p1 vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsp2 first_p1 ckd vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsp3 first_p1 cnt2 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsp4 first_p1 cnt3_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsn1 first first_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsn2 first ckd first_n1 vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsn3 first_n1 cnt2 first_n2 vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum
Nfsn4 first_n2 cnt3_b vss vss nmos_rvt l=20n nfin=1 ; 1 fin: minimum

* local nets
Cckb ckb vss {0.15f*kc}
Cckd ckd vss {0.15f*kc}
Cc0a count0_a vss {0.15f*kc}
Cc0p1 count0_p1 vss {0.15f*kc}
Cc0p2 count0_p2 vss {0.15f*kc}
Ccnt0 cnt0 vss {0.15f*kc}
Cc1a count1_a vss {0.15f*kc}
Cc1p1 count1_p1 vss {0.15f*kc}
Cc1p2 count1_p2 vss {0.15f*kc}
Ccnt1 cnt1 vss {0.15f*kc}
Cc2a count2_a vss {0.15f*kc}
Cc2p1 count2_p1 vss {0.15f*kc}
Cc2p2 count2_p2 vss {0.15f*kc}
Cc2p3 count2_p3 vss {0.15f*kc}
Cc2n1 count2_n1 vss {0.15f*kc}
Ccnt2 cnt2 vss {0.15f*kc}
Cc3a count3_a vss {0.15f*kc}
Cc3p1 count3_p1 vss {0.15f*kc}
Cc3p2 count3_p2 vss {0.15f*kc}
Ccnt3 cnt3 vss {0.15f*kc}
Cdiv8 div8 vss {0.15f*kc}
Cena enable_a vss {0.15f*kc}
Cenp1 enable_p1 vss {0.15f*kc}
Cenabled enabled vss {0.15f*kc}
Crna refnow_a vss {0.15f*kc}
Crnp1 refnow_p1 vss {0.15f*kc}
Croa refold_a vss {0.15f*kc}
Cropp1 refold_p1 vss {0.15f*kc}
Cload load vss {0.15f*kc}
Cldp1 load_p1 vss {0.15f*kc}
Cldp2 load_p2 vss {0.15f*kc}
Cldp3 load_p3 vss {0.15f*kc}
Cina inject_a vss {0.15f*kc}
Cinp1 inject_p1 vss {0.15f*kc}
Cinp2 inject_p2 vss {0.15f*kc}
Cinn1 inject_n1 vss {0.15f*kc}
Carmed armed vss {0.15f*kc}
Cdueb due_b vss {0.15f*kc}
Cdun1 due_n1 vss {0.15f*kc}
Cdun2 due_n2 vss {0.15f*kc}
Cgpre gate_pre vss {0.15f*kc}
Cgpp1 gate_p1 vss {0.15f*kc}
Cgpp2 gate_p2 vss {0.15f*kc}
Cgbp1 gate_b_p1 vss {0.15f*kc}
Cgateb gate_b vss {0.15f*kc}
Csetp1 set_p1 vss {0.15f*kc}
Cset set vss {0.15f*kc}
Crstp1 reset_p1 vss {0.15f*kc}
Creset reset vss {0.15f*kc}
Cwinp1 window_p1 vss {0.15f*kc}
Cwindow window vss {0.15f*kc}
Cselbp1 selb_p1 vss {0.15f*kc}
Cselb selb vss {0.15f*kc}
Csel sel vss {0.15f*kc}
Cflagb flag_b vss {0.15f*kc}
Cflgn1 flag_n1 vss {0.15f*kc}
Cflgp1 flag_p1 vss {0.15f*kc}
Cinjecting injecting vss {0.15f*kc}
Cramp ramp vss {0.15f*kc}
Crmpn1 ramp_n1 vss {0.15f*kc}
Crmpn2 ramp_n2 vss {0.15f*kc}
Crmpn3 ramp_n3 vss {0.15f*kc}
Crampx ramp_extra vss {0.15f*kc}
Cexpired expired vss {0.15f*kc}
Cqtp1 quiet_p1 vss {0.15f*kc}
Cquiet quiet vss {0.15f*kc}
Cfbp1 first_b_p1 vss {0.15f*kc}
Cfirstb first_b vss {0.15f*kc}
Cfirst first vss {0.15f*kc}
Cfsp1 first_p1 vss {0.15f*kc}
Cfsn1 first_n1 vss {0.15f*kc}
Cfsn2 first_n2 vss {0.15f*kc}
.ends div8sel
