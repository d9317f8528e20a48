* spine_seg: inverting repeater and one pi section of the spine wire

* The repeater is slvt because rail noise acts through the spine delay. In a schematic run of the
* spine alone at ss, fed by sharp edges, rvt repeaters gave about 220 ps of delay and 4.8 ps rms of
* added jitter, slvt ones about 150 ps and 1.6 ps. Each device is split in four so that the
* threshold offsets of the mismatch runs average: split in two, the spine and its driver moved the
* duty cycle by up to 0.7% over the seeds.
.subckt spine_seg in out vdd vss
Nna a in vss vss nmos_slvt l=20n nfin=32 ; 128 fins in four devices: about 9 ps a segment into 60 fF at tt
Nnb a in vss vss nmos_slvt l=20n nfin=32 ; as Nna
Nnc a in vss vss nmos_slvt l=20n nfin=32 ; as Nna
Nnd a in vss vss nmos_slvt l=20n nfin=32 ; as Nna
Npa a in vdd vdd pmos_slvt l=20n nfin=35 ; 140 fins in four devices, slvt pmos is about 9% weaker per fin
Npb a in vdd vdd pmos_slvt l=20n nfin=35 ; as Npa
Npc a in vdd vdd pmos_slvt l=20n nfin=35 ; as Npa
Npd a in vdd vdd pmos_slvt l=20n nfin=35 ; as Npa
Ca a vss {0.15f*kc*kw}

* wire
R1 a out {40*kr*kw}
C1 a vss {30f*kc*kw}
C2 out vss {30f*kc*kw}
Cout out vss {0.15f*kc*kw}
.ends spine_seg
