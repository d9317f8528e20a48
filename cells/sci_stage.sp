* sci_stage: shunt-capacitor inverter stage of the delay line
.subckt sci_stage in out band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* driver, split in four so that the threshold offsets of the mismatch runs average: with one
* device each, the drivers' offsets moved LOUT's duty cycle by up to 1.4% over the seeds
Nna out in vss vss nmos_rvt l=20n nfin=3 ; 12 fins in four devices: one fin of fine load moves the period by 0.06 to 0.07 ps at tt
Nnb out in vss vss nmos_rvt l=20n nfin=3 ; as Nna
Nnc out in vss vss nmos_rvt l=20n nfin=3 ; as Nna
Nnd out in vss vss nmos_rvt l=20n nfin=3 ; as Nna
Npa out in vdd vdd pmos_rvt l=20n nfin=3 ; 12 fins in four devices, matching the nmos so rise and fall are alike
Npb out in vdd vdd pmos_rvt l=20n nfin=3 ; as Npa
Npc out in vdd vdd pmos_rvt l=20n nfin=3 ; as Npa
Npd out in vdd vdd pmos_rvt l=20n nfin=3 ; as Npa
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

* fine loads: pmos gate capacitors, gate on out, source and drain on an active-high code net, so
* nothing switched hangs on out. They are of the same type as the fixed and band loads, which are
* large while out is low, so every load bends the ring's edges the same way and outdrv's trip point
* takes back the duty offset at every code. With nmos-type fine loads the full fine code moved the
* CKOUT duty cycle by 1.2% at ss (schematic, hand runs on commit bd43e5f).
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
