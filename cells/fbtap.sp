* fbtap: fifth inversion of the ring, a tapered chain that gives FB a sharp edge at every band
.subckt fbtap in out vdd vss
Nn1 m1 in vss vss nmos_rvt l=20n nfin=2 ; 2 fins: light load on LOUT, whose edge is slow at the upper bands
Np1 m1 in vdd vdd pmos_rvt l=20n nfin=2 ; matches the nmos
Cm1 m1 vss {0.15f*kc*kw}
Nn2 m2 m1 vss vss nmos_rvt l=20n nfin=4 ; 4 fins: taper of two
Np2 m2 m1 vdd vdd pmos_rvt l=20n nfin=4 ; matches the nmos
Cm2 m2 vss {0.15f*kc*kw}
Nn3 out m2 vss vss nmos_rvt l=20n nfin=8 ; 8 fins: FB edge under 15 ps into the mux input or the detector input
Np3 out m2 vdd vdd pmos_rvt l=20n nfin=8 ; matches the nmos for equal edges
Cout out vss {0.15f*kc*kw}
.ends fbtap
