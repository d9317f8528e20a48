* outdrv: non-inverting tap buffer from LOUT into the spine

* LOUT's low phase is longer than its high phase, because every line load is a pmos gate
* capacitor that acts while its stage output is low, and the chain to CKOUT inverts, so CKOUT would
* read about 52% duty. The first stage takes that back with a trip point below mid-rail. With
* 14:12 fins the nominal CKOUT duty was 51.0, 49.9 and 51.2% at tt, ss and ff (fine 1023, 3.2 GHz,
* hand runs of the spine bench's duty deck), and with 16:12 fins 49.4% at ss and 50.7% at ff. The
* devices are split so that the threshold offsets of the mismatch runs average.
.subckt outdrv in out vdd vss
Nn1a mid in vss vss nmos_slvt l=20n nfin=2 ; 16 fins in eight devices: trip point below mid-rail, about 1.2 fF on LOUT with the pmos
Nn1b mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1c mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1d mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1e mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1f mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1g mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1h mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Np1a mid in vdd vdd pmos_slvt l=20n nfin=2 ; 12 fins in six devices
Np1b mid in vdd vdd pmos_slvt l=20n nfin=2 ; as Np1a
Np1c mid in vdd vdd pmos_slvt l=20n nfin=2 ; as Np1a
Np1d mid in vdd vdd pmos_slvt l=20n nfin=2 ; as Np1a
Np1e mid in vdd vdd pmos_slvt l=20n nfin=2 ; as Np1a
Np1f mid in vdd vdd pmos_slvt l=20n nfin=2 ; as Np1a
Cmid mid vss {0.15f*kc*kw}

* output stage
Nn2a out mid vss vss nmos_slvt l=20n nfin=16 ; 32 fins in two devices: fanout of four into the first repeater
Nn2b out mid vss vss nmos_slvt l=20n nfin=16 ; as Nn2a
Np2a out mid vdd vdd pmos_slvt l=20n nfin=18 ; 36 fins in two devices, the repeaters' 9:8 ratio
Np2b out mid vdd vdd pmos_slvt l=20n nfin=18 ; as Np2a
Cout out vss {0.15f*kc*kw}
.ends outdrv
