* outdrv: non-inverting tap buffer from LOUT into the spine

* LOUT's edges are 40 to 50 ps and its rise is slower than its fall, so this stage sets most of
* the spine's duty error. With 12:15 fins the spine's rise and fall delays stayed within 1.3 ps of
* each other at the three corners (schematic, spine alone fed by recorded LOUT waveforms). The
* devices are split so that the threshold offsets of the mismatch runs average.
.subckt outdrv in out vdd vss
Nn1a mid in vss vss nmos_slvt l=20n nfin=2 ; 12 fins in six devices: about 1.1 fF on LOUT with the pmos
Nn1b mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1c mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1d mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1e mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Nn1f mid in vss vss nmos_slvt l=20n nfin=2 ; as Nn1a
Np1a mid in vdd vdd pmos_slvt l=20n nfin=3 ; 15 fins in five devices: trip point within 7 mV of mid-rail
Np1b mid in vdd vdd pmos_slvt l=20n nfin=3 ; as Np1a
Np1c mid in vdd vdd pmos_slvt l=20n nfin=3 ; as Np1a
Np1d mid in vdd vdd pmos_slvt l=20n nfin=3 ; as Np1a
Np1e mid in vdd vdd pmos_slvt l=20n nfin=3 ; as Np1a
Cmid mid vss {0.15f*kc*kw}

* output stage
Nn2a out mid vss vss nmos_slvt l=20n nfin=16 ; 32 fins in two devices: fanout of four into the first repeater
Nn2b out mid vss vss nmos_slvt l=20n nfin=16 ; as Nn2a
Np2a out mid vdd vdd pmos_slvt l=20n nfin=18 ; 36 fins in two devices, the repeaters' 9:8 ratio
Np2b out mid vdd vdd pmos_slvt l=20n nfin=18 ; as Np2a
Cout out vss {0.15f*kc*kw}
.ends outdrv
