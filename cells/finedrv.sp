* finedrv: drivers of the active-low fine-load nets shared by the four stages
.subckt finedrv fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fineb9 fineb8 fineb7 fineb6 fineb5 fineb4 fineb3 fineb2 fineb1 fineb0 vdd vss
* Each driver has one fin for every eight load fins or fewer, because a weaker one lets its net
* follow out through the channel charge and the larger bits would count for less than their weight.
Nn0 fineb0 fine0 vss vss nmos_rvt l=20n nfin=1 ; 1 load fin
Np0 fineb0 fine0 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
C0 fineb0 vss {0.15f*kc*kw}
Nn1 fineb1 fine1 vss vss nmos_rvt l=20n nfin=1 ; 2 load fins
Np1 fineb1 fine1 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
C1 fineb1 vss {0.15f*kc*kw}
Nn2 fineb2 fine2 vss vss nmos_rvt l=20n nfin=1 ; 4 load fins
Np2 fineb2 fine2 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
C2 fineb2 vss {0.15f*kc*kw}
Nn3 fineb3 fine3 vss vss nmos_rvt l=20n nfin=1 ; 8 load fins
Np3 fineb3 fine3 vdd vdd pmos_rvt l=20n nfin=1 ; as the nmos
C3 fineb3 vss {0.15f*kc*kw}
Nn4 fineb4 fine4 vss vss nmos_rvt l=20n nfin=2 ; 16 load fins
Np4 fineb4 fine4 vdd vdd pmos_rvt l=20n nfin=2 ; as the nmos
C4 fineb4 vss {0.15f*kc*kw}
Nn5 fineb5 fine5 vss vss nmos_rvt l=20n nfin=4 ; 32 load fins
Np5 fineb5 fine5 vdd vdd pmos_rvt l=20n nfin=4 ; as the nmos
C5 fineb5 vss {0.15f*kc*kw}
Nn6 fineb6 fine6 vss vss nmos_rvt l=20n nfin=8 ; 64 load fins
Np6 fineb6 fine6 vdd vdd pmos_rvt l=20n nfin=8 ; as the nmos
C6 fineb6 vss {0.15f*kc*kw}
Nn7 fineb7 fine7 vss vss nmos_rvt l=20n nfin=16 ; 128 load fins
Np7 fineb7 fine7 vdd vdd pmos_rvt l=20n nfin=16 ; as the nmos
C7 fineb7 vss {0.15f*kc*kw}
Nn8 fineb8 fine8 vss vss nmos_rvt l=20n nfin=32 ; 256 load fins
Np8 fineb8 fine8 vdd vdd pmos_rvt l=20n nfin=32 ; as the nmos
C8 fineb8 vss {0.15f*kc*kw}
Nn9 fineb9 fine9 vss vss nmos_rvt l=20n nfin=64 ; 512 load fins
Np9 fineb9 fine9 vdd vdd pmos_rvt l=20n nfin=64 ; as the nmos
C9 fineb9 vss {0.15f*kc*kw}
.ends finedrv
