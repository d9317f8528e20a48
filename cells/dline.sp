* dline: fine-code drivers, four shunt-capacitor stages and the tap
* Fine code bit k >= 2 has a quarter of its fins on each stage. Bit 1 has one fin on each of the
* first two stages and bit 0 one fin on the first, so stages in opposite phase carry the same fins
* within one. An unused fine port is tied to vss, which holds its pmos-type load off.
.subckt dline lin lout fb band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss
Xdrv fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 vdd vss finedrv
Xs1 lin n1 band3 band2 band1 band0 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 vdd vss sci_stage
Xs2 n1 n2 band3 band2 band1 band0 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 vss vdd vss sci_stage
Xs3 n2 n3 band3 band2 band1 band0 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 vss vss vdd vss sci_stage
Xs4 n3 lout band3 band2 band1 band0 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 vss vss vdd vss sci_stage
Xtap lout fb vdd vss fbtap
.ends dline
