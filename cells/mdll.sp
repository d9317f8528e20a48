* mdll: the whole core, reference input to the far end of the spine
.subckt mdll refin refb ckout early div8 injecting cnt3 cnt2 cnt1 cnt0 en band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss
Xref refin refb vdd vss refbuf
Xmux refb fb sel selb lin vdd vss nandmux
Xline lin lout fb band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dline
Xdiv lout refb en sel selb div8 injecting cnt3 cnt2 cnt1 cnt0 vdd vss div8sel
* The detector has its own tap. Its data input load changes with REFB's level, and on FB it made
* the ring period about 1 ps longer while REFB was high (spur bench, tt, first cut).
Xtappd lout fbpd vdd vss fbtap
Xpd refb fbpd early vdd vss bbpd
Xspine lout ckout vdd vss spine
.ends mdll
