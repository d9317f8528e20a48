* sci_stage: shunt-capacitor inverter stage of the delay line
.subckt sci_stage in out band3 band2 band1 band0 fineb9 fineb8 fineb7 fineb6 fineb5 fineb4 fineb3 fineb2 fineb1 fineb0 vdd vss

* driver
Nn out in vss vss nmos_rvt l=20n nfin=12 ; 12 fins: one fin of fine load moves the period by about 0.05 ps
Np out in vdd vdd pmos_rvt l=20n nfin=12 ; matches the nmos so rise and fall are alike
Cout out vss {0.15f*kc*kw}

* fixed load
Nfix vdd out vdd vdd pmos_rvt l=20n nfin=40 ; holds band 0 near 4.5 GHz at tt, so a band step stays inside the fine span

* band loads, each a series switch and a pmos gate capacitor; an off unit is parked at vdd
Nsw0 out band0 c0 vss nmos_rvt l=20n nfin=13 ; 13 fins a unit keep the switch RC well under the stage delay
Ncap0 vdd c0 vdd vdd pmos_rvt l=20n nfin=40 ; one unit, about 22 ps of period at tt
Cc0 c0 vss {0.15f*kc*kw}
Npu0 c0 band0 vdd vdd pmos_rvt l=20n nfin=1 ; parks an off unit at vdd within 40 ps, so its node never floats
Nsw1 out band1 c1 vss nmos_rvt l=20n nfin=26 ; two units
Ncap1 vdd c1 vdd vdd pmos_rvt l=20n nfin=80 ; two units
Cc1 c1 vss {0.15f*kc*kw}
Npu1 c1 band1 vdd vdd pmos_rvt l=20n nfin=2 ; two units
Nsw2 out band2 c2 vss nmos_rvt l=20n nfin=52 ; four units
Ncap2 vdd c2 vdd vdd pmos_rvt l=20n nfin=160 ; four units
Cc2 c2 vss {0.15f*kc*kw}
Npu2 c2 band2 vdd vdd pmos_rvt l=20n nfin=4 ; four units
Nsw3 out band3 c3 vss nmos_rvt l=20n nfin=104 ; eight units
Ncap3 vdd c3 vdd vdd pmos_rvt l=20n nfin=320 ; eight units
Cc3 c3 vss {0.15f*kc*kw}
Npu3 c3 band3 vdd vdd pmos_rvt l=20n nfin=8 ; eight units

* fine loads: gate on out, source and drain on an active-low code net, so nothing switched hangs on out
* port weights 1 1 1 2 .. 128 fins; dline spreads each code bit over the stages
Nf0 fineb0 out fineb0 vss nmos_rvt l=20n nfin=1 ; one fin, the LSB on the first stage
Nf1 fineb1 out fineb1 vss nmos_rvt l=20n nfin=1 ; one fin
Nf2 fineb2 out fineb2 vss nmos_rvt l=20n nfin=1 ; one fin
Nf3 fineb3 out fineb3 vss nmos_rvt l=20n nfin=2 ; 2 fins
Nf4 fineb4 out fineb4 vss nmos_rvt l=20n nfin=4 ; 4 fins
Nf5 fineb5 out fineb5 vss nmos_rvt l=20n nfin=8 ; 8 fins
Nf6 fineb6 out fineb6 vss nmos_rvt l=20n nfin=16 ; 16 fins
Nf7 fineb7 out fineb7 vss nmos_rvt l=20n nfin=32 ; 32 fins
Nf8 fineb8 out fineb8 vss nmos_rvt l=20n nfin=64 ; 64 fins
Nf9 fineb9 out fineb9 vss nmos_rvt l=20n nfin=128 ; 128 fins
.ends sci_stage
