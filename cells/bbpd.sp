* bbpd: StrongARM bang-bang phase detector with SR hold latch
.subckt bbpd ck d early vdd vss

* sense amplifier
* The second input is ck itself, so a rising d races a rising ck through matched halves and the
* time the amplifier takes to open is common to both. Against a mid-rail reference that time was
* the offset: 40 ps at tt with rvt inputs, 5 to 8 ps over the corners with slvt (first cut).
Ntail tail ck vss vss nmos_slvt l=20n nfin=18 ; 18 fins slvt: grounds the tail early in ck's rise, so ck's edge rate barely moves the offset
Nind1 drain_d d tail vss nmos_slvt l=20n nfin=1 ; 1 fin, six repeats: averages the 10 mV mismatch; slvt conducts well below mid-rail
Nind2 drain_d d tail vss nmos_slvt l=20n nfin=1 ; repeat of Nind1
Nind3 drain_d d tail vss nmos_slvt l=20n nfin=1 ; repeat of Nind1
Nind4 drain_d d tail vss nmos_slvt l=20n nfin=1 ; repeat of Nind1
Nind5 drain_d d tail vss nmos_slvt l=20n nfin=1 ; repeat of Nind1
Nind6 drain_d d tail vss nmos_slvt l=20n nfin=1 ; repeat of Nind1
Nink1 drain_k ck tail vss nmos_slvt l=20n nfin=1 ; mirror of Nind1
Nink2 drain_k ck tail vss nmos_slvt l=20n nfin=1 ; mirror of Nind1
Nink3 drain_k ck tail vss nmos_slvt l=20n nfin=1 ; mirror of Nind1
Nink4 drain_k ck tail vss nmos_slvt l=20n nfin=1 ; mirror of Nind1
Nink5 drain_k ck tail vss nmos_slvt l=20n nfin=1 ; mirror of Nind1
Nink6 drain_k ck tail vss nmos_slvt l=20n nfin=1 ; mirror of Nind1
Nlatd1 out_d out_k drain_d vss nmos_slvt l=20n nfin=1 ; 1 fin, two repeats: mismatch averaged; slvt keeps the three-high stack fast at 0.7 V
Nlatd2 out_d out_k drain_d vss nmos_slvt l=20n nfin=1 ; repeat of Nlatd1
Nlatk1 out_k out_d drain_k vss nmos_slvt l=20n nfin=1 ; mirror of Nlatd1
Nlatk2 out_k out_d drain_k vss nmos_slvt l=20n nfin=1 ; mirror of Nlatd1
Nlatpd out_d out_k vdd vdd pmos_slvt l=20n nfin=1 ; 1 fin slvt: restores the high side as soon as the other side falls
Nlatpk out_k out_d vdd vdd pmos_slvt l=20n nfin=1 ; mirror of Nlatpd
Npred out_d ck vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: precharge settles in a few ps
Nprek out_k ck vdd vdd pmos_rvt l=20n nfin=1 ; mirror of Npred
Nprdd drain_d ck vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: clears the drain node between decisions
Nprdk drain_k ck vdd vdd pmos_rvt l=20n nfin=1 ; mirror of Nprdd

* A sharper d edge moves the flip later by about 0.08 ps per ps (ck's edge by a fifth of that),
* and FB at about 6 ps is sharper than the 9 ps at which the halves balance. One fin of gate on
* out_d takes the 0.3 ps back.
Ntrim vss out_d vss vss nmos_rvt l=20n nfin=1 ; 1 fin: slows the d half by about 0.3 ps

* tail reset
* The tail is emptied while ck and d are both low. Left charged by the last d pulse, it would hold
* the pair off until Ntail pulls it down, well after ck's mid-rail crossing, and that late window
* favours the sharper input.
Nckbp ckb ck vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: drives one reset gate
Nckbn ckb ck vss vss nmos_rvt l=20n nfin=1 ; 1 fin: as Nckbp
Ndbp db d vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: same load on d as Nckbp on ck
Ndbn db d vss vss nmos_rvt l=20n nfin=1 ; 1 fin: as Ndbp
Nresetk tail ckb reset_mid vss nmos_slvt l=20n nfin=2 ; 2 fins slvt: empties the tail in a few ps
Nresetd reset_mid db vss vss nmos_slvt l=20n nfin=2 ; as Nresetk; off while d is high, so nothing fights the precharge

* output buffers
Nfirstpd d_first out_d vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: equal light load on both outputs
Nfirstnd d_first out_d vss vss nmos_rvt l=20n nfin=1 ; 1 fin: as Nfirstpd
Nfirstpk ck_first out_k vdd vdd pmos_rvt l=20n nfin=1 ; mirror of Nfirstpd
Nfirstnk ck_first out_k vss vss nmos_rvt l=20n nfin=1 ; mirror of Nfirstnd

* hold latch
* NOR pair behind the buffers. A NAND pair on out_d and out_k loaded them by its own state, so
* each decision leaned towards the last one.
Nearlyup1 mid_early ck_first vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: stacked pull-up of early
Nearlyup2 early late mid_early vdd pmos_rvt l=20n nfin=2 ; 2 fins: stacked pull-up of early
Nearlydn1 early ck_first vss vss nmos_rvt l=20n nfin=1 ; 1 fin: clears early on a late decision
Nearlydn2 early late vss vss nmos_rvt l=20n nfin=1 ; 1 fin: holds early low
Nlateup1 mid_late d_first vdd vdd pmos_rvt l=20n nfin=2 ; mirror of Nearlyup1
Nlateup2 late early mid_late vdd pmos_rvt l=20n nfin=2 ; mirror of Nearlyup2
Nlatedn1 late d_first vss vss nmos_rvt l=20n nfin=1 ; mirror of Nearlydn1
Nlatedn2 late early vss vss nmos_rvt l=20n nfin=1 ; mirror of Nearlydn2

* local nets
Ctail tail vss {0.15f*kc}
Cdraind drain_d vss {0.15f*kc}
Cdraink drain_k vss {0.15f*kc}
Coutd out_d vss {0.15f*kc}
Coutk out_k vss {0.15f*kc}
Cckb ckb vss {0.15f*kc}
Cdb db vss {0.15f*kc}
Cresetmid reset_mid vss {0.15f*kc}
Cdfirst d_first vss {0.15f*kc}
Cckfirst ck_first vss {0.15f*kc}
Cmidearly mid_early vss {0.15f*kc}
Cmidlate mid_late vss {0.15f*kc}
Clate late vss {0.15f*kc}
Cearly early vss {0.15f*kc}
.ends bbpd
