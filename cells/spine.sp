* spine: tap buffer, eight repeated segments and the receiver at the far end
.subckt spine in ckout vdd vss
Xdrv in s0 vdd vss outdrv
Xseg1 s0 s1 vdd vss spine_seg
Xseg2 s1 s2 vdd vss spine_seg
Xseg3 s2 s3 vdd vss spine_seg
Xseg4 s3 s4 vdd vss spine_seg
Xseg5 s4 s5 vdd vss spine_seg
Xseg6 s5 s6 vdd vss spine_seg
Xseg7 s6 s7 vdd vss spine_seg
Xseg8 s7 s8 vdd vss spine_seg

* receiver
Nrna ckout s8 vss vss nmos_slvt l=20n nfin=2 ; 12 fins in six devices: about 9 ps into 10 fF at tt
Nrnb ckout s8 vss vss nmos_slvt l=20n nfin=2 ; as Nrna
Nrnc ckout s8 vss vss nmos_slvt l=20n nfin=2 ; as Nrna
Nrnd ckout s8 vss vss nmos_slvt l=20n nfin=2 ; as Nrna
Nrne ckout s8 vss vss nmos_slvt l=20n nfin=2 ; as Nrna
Nrnf ckout s8 vss vss nmos_slvt l=20n nfin=2 ; as Nrna
Nrpa ckout s8 vdd vdd pmos_slvt l=20n nfin=2 ; 14 fins in seven devices, balanced against the nmos
Nrpb ckout s8 vdd vdd pmos_slvt l=20n nfin=2 ; as Nrpa
Nrpc ckout s8 vdd vdd pmos_slvt l=20n nfin=2 ; as Nrpa
Nrpd ckout s8 vdd vdd pmos_slvt l=20n nfin=2 ; as Nrpa
Nrpe ckout s8 vdd vdd pmos_slvt l=20n nfin=2 ; as Nrpa
Nrpf ckout s8 vdd vdd pmos_slvt l=20n nfin=2 ; as Nrpa
Nrpg ckout s8 vdd vdd pmos_slvt l=20n nfin=2 ; as Nrpa
Cload ckout vss {10f*kc*kw}
Cckout ckout vss {0.15f*kc*kw}
.ends spine
