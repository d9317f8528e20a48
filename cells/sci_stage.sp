* sci_stage: shunt-capacitor inverter stage of the delay line
.subckt sci_stage in out band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* driver
* 14 fins a device type, because the stage carries about 500 fins of band, fine and fixed load and
* 12 fins left the top band at 3.19 GHz at ss and 105 C with doubled wire loads. Each type is seven
* 2-fin devices so that their threshold offsets average in the mismatch runs. A single device a
* type moved LOUT's duty cycle by up to 1.3% over the seeds.
Nna out in vss vss nmos_rvt l=20n nfin=2 ; 14 fins in seven devices: band 0 at fine 0 above 3.4 GHz at ss, 105 C, kw = 2
Nnb out in vss vss nmos_rvt l=20n nfin=2 ; as Nna
Nnc out in vss vss nmos_rvt l=20n nfin=2 ; as Nna
Nnd out in vss vss nmos_rvt l=20n nfin=2 ; as Nna
Nne out in vss vss nmos_rvt l=20n nfin=2 ; as Nna
Nnf out in vss vss nmos_rvt l=20n nfin=2 ; as Nna
Nng out in vss vss nmos_rvt l=20n nfin=2 ; as Nna
Npa out in vdd vdd pmos_rvt l=20n nfin=2 ; 14 fins in seven devices, as the nmos so rise and fall are alike
Npb out in vdd vdd pmos_rvt l=20n nfin=2 ; as Npa
Npc out in vdd vdd pmos_rvt l=20n nfin=2 ; as Npa
Npd out in vdd vdd pmos_rvt l=20n nfin=2 ; as Npa
Npe out in vdd vdd pmos_rvt l=20n nfin=2 ; as Npa
Npf out in vdd vdd pmos_rvt l=20n nfin=2 ; as Npa
Npg out in vdd vdd pmos_rvt l=20n nfin=2 ; as Npa
Cout out vss {0.15f*kc*kw}

* fixed load
Nfix vdd out vdd vdd pmos_rvt l=20n nfin=40 ; holds band 0 near 5 GHz at tt, so a band step stays inside the fine span

* band loads, each a series switch and a pmos gate capacitor; an off unit is parked at vdd
Nsw0 out band0 c0 vss nmos_rvt l=20n nfin=13 ; 13 fins a unit keep the switch RC well under the stage delay
Ncap0 vdd c0 vdd vdd pmos_rvt l=20n nfin=40 ; one unit, about 19 to 22 ps of period at tt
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

* fine loads
* pmos gate capacitors with the gate on out and source and drain on an active-high code net, so
* nothing switched hangs on out. Like the fixed and band loads they act while out is low, so the
* fine code bends both ring edges alike and outdrv's trip point holds the duty at every code. The
* nmos-type loads used before moved CKOUT's duty by 1.2% over the fine code at ss.
* port weights 1 1 1 2 .. 128 fins; dline spreads each code bit over the stages
Nf0 fine0 out fine0 vdd pmos_rvt l=20n nfin=1 ; one fin, the LSB on the first stage
Nf1 fine1 out fine1 vdd pmos_rvt l=20n nfin=1 ; one fin
Nf2 fine2 out fine2 vdd pmos_rvt l=20n nfin=1 ; one fin
Nf3 fine3 out fine3 vdd pmos_rvt l=20n nfin=2 ; 2 fins
Nf4 fine4 out fine4 vdd pmos_rvt l=20n nfin=4 ; 4 fins
Nf5 fine5 out fine5 vdd pmos_rvt l=20n nfin=8 ; 8 fins
Nf6 fine6 out fine6 vdd pmos_rvt l=20n nfin=16 ; 16 fins
Nf7 fine7 out fine7 vdd pmos_rvt l=20n nfin=32 ; 32 fins
Nf8 fine8 out fine8 vdd pmos_rvt l=20n nfin=64 ; 64 fins
Nf9 fine9 out fine9 vdd pmos_rvt l=20n nfin=128 ; 128 fins
.ends sci_stage
