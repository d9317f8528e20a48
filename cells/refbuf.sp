* refbuf: reference clock buffer
.subckt refbuf refin refb vdd vss

Nn1 mid1 refin vss vss nmos_rvt l=20n nfin=2 ; 2 fins: small gate on the 50 ohm input, the slow input edge sets this stage anyway
Np1 mid1 refin vdd vdd pmos_rvt l=20n nfin=2 ; matches the nmos so the trip point sits near mid-rail
Nn2 mid2 mid1 vss vss nmos_rvt l=20n nfin=5 ; 5 fins: sharpens the edge that the input ramp leaves
Np2 mid2 mid1 vdd vdd pmos_rvt l=20n nfin=5 ; as the nmos
Nn3 mid3 mid2 vss vss nmos_rvt l=20n nfin=12 ; 12 fins: taper of about 2.5 toward the output stage
Np3 mid3 mid2 vdd vdd pmos_rvt l=20n nfin=12 ; as the nmos
Nn4 refb mid3 vss vss nmos_rvt l=20n nfin=32 ; 32 fins: REFB's edge as sharp as FB's, so both mux paths have the same delay
Np4 refb mid3 vdd vdd pmos_rvt l=20n nfin=32 ; as the nmos, so rise and fall match

Cmid1 mid1 vss {0.15f*kc}
Cmid2 mid2 vss {0.15f*kc}
Cmid3 mid3 vss {0.15f*kc}
Crefb refb vss {0.15f*kc}
.ends refbuf
