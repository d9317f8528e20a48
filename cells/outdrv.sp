* outdrv: non-inverting tap buffer from LOUT into the spine

* Input stage, drawn as one-fin devices. LOUT has 50 ps edges, so a threshold error here moves the
* duty cycle more than anywhere else in the spine, and separate fins average the mismatch.
.subckt outdrv in out vdd vss
Nn1a mid in vss vss nmos_rvt l=20n nfin=1 ; six fins in all: about 0.5 fF on LOUT
Nn1b mid in vss vss nmos_rvt l=20n nfin=1 ; as Nn1a
Nn1c mid in vss vss nmos_rvt l=20n nfin=1 ; as Nn1a
Nn1d mid in vss vss nmos_rvt l=20n nfin=1 ; as Nn1a
Nn1e mid in vss vss nmos_rvt l=20n nfin=1 ; as Nn1a
Nn1f mid in vss vss nmos_rvt l=20n nfin=1 ; as Nn1a
Np1a mid in vdd vdd pmos_rvt l=20n nfin=1 ; eight fins in all: equal delay for LOUT's rise and fall
Np1b mid in vdd vdd pmos_rvt l=20n nfin=1 ; as Np1a
Np1c mid in vdd vdd pmos_rvt l=20n nfin=1 ; as Np1a
Np1d mid in vdd vdd pmos_rvt l=20n nfin=1 ; as Np1a
Np1e mid in vdd vdd pmos_rvt l=20n nfin=1 ; as Np1a
Np1f mid in vdd vdd pmos_rvt l=20n nfin=1 ; as Np1a
Np1g mid in vdd vdd pmos_rvt l=20n nfin=1 ; as Np1a
Np1h mid in vdd vdd pmos_rvt l=20n nfin=1 ; as Np1a
Cmid mid vss {0.15f*kc*kw}

* output stage, slvt like the repeaters it drives
Nn2a out mid vss vss nmos_slvt l=20n nfin=16 ; 32 fins in two halves: fanout near 8 into the first repeater
Nn2b out mid vss vss nmos_slvt l=20n nfin=16 ; as Nn2a
Np2a out mid vdd vdd pmos_slvt l=20n nfin=18 ; 36 fins in two halves, the repeaters' 9:8 ratio
Np2b out mid vdd vdd pmos_slvt l=20n nfin=18 ; as Np2a
Cout out vss {0.15f*kc*kw}
.ends outdrv
