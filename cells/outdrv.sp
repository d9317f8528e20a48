* outdrv: non-inverting tap buffer from LOUT into the spine

* LOUT's edges are 40 to 50 ps and its low phase is about 2% longer than its high phase at 3.2 GHz,
* which CKOUT shows as 52% duty. The first stage takes that back with a trip point below mid-rail.
* Nominal CKOUT duty in the spine bench with 12:15 fins was 52.1% at tt, 51.2% at ss and 52.4% at
* ff, and with 14:12 fins 50.7, 49.8 and 51.0%. Over the mismatch seeds and both ends of the fine
* code, 14:12 gives 47.3% (ss, fine 1023) to 52.3% (ff, fine 0). The devices are split so that the
* threshold offsets of the mismatch runs average.
.subckt outdrv in out vdd vss
Nn1a mid in vss vss nmos_slvt l=20n nfin=2 ; 14 fins in seven devices: about 1.1 fF on LOUT with the pmos
Nn1b mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1c mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1d mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1e mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1f mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1g mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Np1a mid in vdd vdd pmos_slvt l=20n nfin=3 ; 12 fins in four devices: trip point below mid-rail for the duty
Np1b mid in vdd vdd pmos_slvt l=20n nfin=3 ; as Np1a
Np1c mid in vdd vdd pmos_slvt l=20n nfin=3 ; as Np1a
Np1d mid in vdd vdd pmos_slvt l=20n nfin=3 ; as Np1a
Cmid mid vss {0.15f*kc*kw}

* output stage
Nn2a out mid vss vss nmos_slvt l=20n nfin=16 ; 32 fins in two devices: fanout of four into the first repeater
Nn2b out mid vss vss nmos_slvt l=20n nfin=16 ; as Nn2a
Np2a out mid vdd vdd pmos_slvt l=20n nfin=18 ; 36 fins in two devices, the repeaters' 9:8 ratio
Np2b out mid vdd vdd pmos_slvt l=20n nfin=18 ; as Np2a
Cout out vss {0.15f*kc*kw}
.ends outdrv
