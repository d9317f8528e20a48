* finedrv: non-inverting drivers of the active-high fine-load nets shared by the four stages
.subckt finedrv fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 load9 load8 load7 load6 load5 load4 load3 load2 load1 load0 vdd vss
* Two inverters a bit, because the pmos-type loads are on while their net is high. The output
* inverter has one fin for every eight load fins or fewer, because a weaker one lets its net
* follow out through the channel charge and the larger bits would count for less than their weight.
Nin0 inv0 fine0 vss vss nmos_rvt l=20n nfin=1 ; 1 fin drives the output stage's gates
Nip0 inv0 fine0 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
Ci0 inv0 vss {0.15f*kc*kw}
Nn0 load0 inv0 vss vss nmos_rvt l=20n nfin=1 ; 1 load fin
Np0 load0 inv0 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
C0 load0 vss {0.15f*kc*kw}
Nin1 inv1 fine1 vss vss nmos_rvt l=20n nfin=1 ; 1 fin drives the output stage's gates
Nip1 inv1 fine1 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
Ci1 inv1 vss {0.15f*kc*kw}
Nn1 load1 inv1 vss vss nmos_rvt l=20n nfin=1 ; 2 load fins
Np1 load1 inv1 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
C1 load1 vss {0.15f*kc*kw}
Nin2 inv2 fine2 vss vss nmos_rvt l=20n nfin=1 ; 1 fin drives the output stage's gates
Nip2 inv2 fine2 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
Ci2 inv2 vss {0.15f*kc*kw}
Nn2 load2 inv2 vss vss nmos_rvt l=20n nfin=1 ; 4 load fins
Np2 load2 inv2 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
C2 load2 vss {0.15f*kc*kw}
Nin3 inv3 fine3 vss vss nmos_rvt l=20n nfin=1 ; 1 fin drives the output stage's gates
Nip3 inv3 fine3 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
Ci3 inv3 vss {0.15f*kc*kw}
Nn3 load3 inv3 vss vss nmos_rvt l=20n nfin=1 ; 8 load fins
Np3 load3 inv3 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
C3 load3 vss {0.15f*kc*kw}
Nin4 inv4 fine4 vss vss nmos_rvt l=20n nfin=1 ; 1 fin drives the output stage's gates
Nip4 inv4 fine4 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
Ci4 inv4 vss {0.15f*kc*kw}
Nn4 load4 inv4 vss vss nmos_rvt l=20n nfin=2 ; 16 load fins
Np4 load4 inv4 vdd vdd pmos_rvt l=20n nfin=2 ; as the nmos
C4 load4 vss {0.15f*kc*kw}
Nin5 inv5 fine5 vss vss nmos_rvt l=20n nfin=1 ; 1 fin drives the output stage's gates
Nip5 inv5 fine5 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
Ci5 inv5 vss {0.15f*kc*kw}
Nn5 load5 inv5 vss vss nmos_rvt l=20n nfin=4 ; 32 load fins
Np5 load5 inv5 vdd vdd pmos_rvt l=20n nfin=4 ; as the nmos
C5 load5 vss {0.15f*kc*kw}
Nin6 inv6 fine6 vss vss nmos_rvt l=20n nfin=1 ; 1 fin drives the output stage's gates
Nip6 inv6 fine6 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
Ci6 inv6 vss {0.15f*kc*kw}
Nn6 load6 inv6 vss vss nmos_rvt l=20n nfin=8 ; 64 load fins
Np6 load6 inv6 vdd vdd pmos_rvt l=20n nfin=8 ; as the nmos
C6 load6 vss {0.15f*kc*kw}
Nin7 inv7 fine7 vss vss nmos_rvt l=20n nfin=2 ; 2 fins: one for every eight fins of the output stage
Nip7 inv7 fine7 vdd vdd pmos_rvt l=20n nfin=2 ; as the nmos
Ci7 inv7 vss {0.15f*kc*kw}
Nn7 load7 inv7 vss vss nmos_rvt l=20n nfin=16 ; 128 load fins
Np7 load7 inv7 vdd vdd pmos_rvt l=20n nfin=16 ; as the nmos
C7 load7 vss {0.15f*kc*kw}
Nin8 inv8 fine8 vss vss nmos_rvt l=20n nfin=4 ; 4 fins: one for every eight fins of the output stage
Nip8 inv8 fine8 vdd vdd pmos_rvt l=20n nfin=4 ; as the nmos
Ci8 inv8 vss {0.15f*kc*kw}
Nn8 load8 inv8 vss vss nmos_rvt l=20n nfin=32 ; 256 load fins
Np8 load8 inv8 vdd vdd pmos_rvt l=20n nfin=32 ; as the nmos
C8 load8 vss {0.15f*kc*kw}
Nin9 inv9 fine9 vss vss nmos_rvt l=20n nfin=8 ; 8 fins: one for every eight fins of the output stage
Nip9 inv9 fine9 vdd vdd pmos_rvt l=20n nfin=8 ; as the nmos
Ci9 inv9 vss {0.15f*kc*kw}
Nn9 load9 inv9 vss vss nmos_rvt l=20n nfin=64 ; 512 load fins
Np9 load9 inv9 vdd vdd pmos_rvt l=20n nfin=64 ; as the nmos
C9 load9 vss {0.15f*kc*kw}
.ends finedrv
