* nandmux: NAND2-NAND2 clock mux into the line
.subckt nandmux ref fb sel selb out vdd vss

* Devices on the clock paths are split into repeated one- or two-fin instances, because each
* instance draws its own threshold offset and the path skew then averages down.

* reference NAND
* The data input sits on top of the stack, next to n_ref. The select input below it is static, so
* mid_ref rests at vss and every data edge sees the same stack whatever came before.
Nrefn1a n_ref ref mid_ref vss nmos_rvt l=20n nfin=1 ; 4 x 1 fin: n_ref edges of 13 to 19 ps at tt for 8 fins of load on ref and fb
Nrefn1b n_ref ref mid_ref vss nmos_rvt l=20n nfin=1 ; repeat of Nrefn1a
Nrefn1c n_ref ref mid_ref vss nmos_rvt l=20n nfin=1 ; repeat of Nrefn1a
Nrefn1d n_ref ref mid_ref vss nmos_rvt l=20n nfin=1 ; repeat of Nrefn1a
Nrefn2a mid_ref sel vss vss nmos_rvt l=20n nfin=1 ; 4 x 1 fin: as the data device, so neither half of the stack limits
Nrefn2b mid_ref sel vss vss nmos_rvt l=20n nfin=1 ; repeat of Nrefn2a
Nrefn2c mid_ref sel vss vss nmos_rvt l=20n nfin=1 ; repeat of Nrefn2a
Nrefn2d mid_ref sel vss vss nmos_rvt l=20n nfin=1 ; repeat of Nrefn2a
Nrefp1a n_ref ref vdd vdd pmos_rvt l=20n nfin=1 ; 4 x 1 fin: n_ref rises at least as fast as the stack pulls it down
Nrefp1b n_ref ref vdd vdd pmos_rvt l=20n nfin=1 ; repeat of Nrefp1a
Nrefp1c n_ref ref vdd vdd pmos_rvt l=20n nfin=1 ; repeat of Nrefp1a
Nrefp1d n_ref ref vdd vdd pmos_rvt l=20n nfin=1 ; repeat of Nrefp1a
Nrefp2 n_ref sel vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: only holds n_ref high while the path is off

* feedback NAND, a copy of the reference NAND
Nfbn1a n_fb fb mid_fb vss nmos_rvt l=20n nfin=1 ; as Nrefn1a
Nfbn1b n_fb fb mid_fb vss nmos_rvt l=20n nfin=1 ; as Nrefn1a
Nfbn1c n_fb fb mid_fb vss nmos_rvt l=20n nfin=1 ; as Nrefn1a
Nfbn1d n_fb fb mid_fb vss nmos_rvt l=20n nfin=1 ; as Nrefn1a
Nfbn2a mid_fb selb vss vss nmos_rvt l=20n nfin=1 ; as Nrefn2a
Nfbn2b mid_fb selb vss vss nmos_rvt l=20n nfin=1 ; as Nrefn2a
Nfbn2c mid_fb selb vss vss nmos_rvt l=20n nfin=1 ; as Nrefn2a
Nfbn2d mid_fb selb vss vss nmos_rvt l=20n nfin=1 ; as Nrefn2a
Nfbp1a n_fb fb vdd vdd pmos_rvt l=20n nfin=1 ; as Nrefp1a
Nfbp1b n_fb fb vdd vdd pmos_rvt l=20n nfin=1 ; as Nrefp1a
Nfbp1c n_fb fb vdd vdd pmos_rvt l=20n nfin=1 ; as Nrefp1a
Nfbp1d n_fb fb vdd vdd pmos_rvt l=20n nfin=1 ; as Nrefp1a
Nfbp2 n_fb selb vdd vdd pmos_rvt l=20n nfin=2 ; as Nrefp2

* output NAND
* The pull-down is two stacks in parallel with the inputs in opposite order, so n_ref and n_fb each
* hold one top and one bottom position and both paths see the same network.
Noutn1a out n_ref mid_out1 vss nmos_rvt l=20n nfin=2 ; 4 x 2 fins a device, two stacks: out falls in 6 ps at tt (8 ps at ss) into the first line stage
Noutn1b out n_ref mid_out1 vss nmos_rvt l=20n nfin=2 ; repeat of Noutn1a
Noutn1c out n_ref mid_out1 vss nmos_rvt l=20n nfin=2 ; repeat of Noutn1a
Noutn1d out n_ref mid_out1 vss nmos_rvt l=20n nfin=2 ; repeat of Noutn1a
Noutn2a mid_out1 n_fb vss vss nmos_rvt l=20n nfin=2 ; as Noutn1a
Noutn2b mid_out1 n_fb vss vss nmos_rvt l=20n nfin=2 ; as Noutn1a
Noutn2c mid_out1 n_fb vss vss nmos_rvt l=20n nfin=2 ; as Noutn1a
Noutn2d mid_out1 n_fb vss vss nmos_rvt l=20n nfin=2 ; as Noutn1a
Noutn3a out n_fb mid_out2 vss nmos_rvt l=20n nfin=2 ; mirror of Noutn1a
Noutn3b out n_fb mid_out2 vss nmos_rvt l=20n nfin=2 ; mirror of Noutn1a
Noutn3c out n_fb mid_out2 vss nmos_rvt l=20n nfin=2 ; mirror of Noutn1a
Noutn3d out n_fb mid_out2 vss nmos_rvt l=20n nfin=2 ; mirror of Noutn1a
Noutn4a mid_out2 n_ref vss vss nmos_rvt l=20n nfin=2 ; mirror of Noutn2a
Noutn4b mid_out2 n_ref vss vss nmos_rvt l=20n nfin=2 ; mirror of Noutn2a
Noutn4c mid_out2 n_ref vss vss nmos_rvt l=20n nfin=2 ; mirror of Noutn2a
Noutn4d mid_out2 n_ref vss vss nmos_rvt l=20n nfin=2 ; mirror of Noutn2a
Noutp1a out n_ref vdd vdd pmos_rvt l=20n nfin=2 ; 5 x 2 fins: out rises in 8 ps at tt (12 ps at ss)
Noutp1b out n_ref vdd vdd pmos_rvt l=20n nfin=2 ; repeat of Noutp1a
Noutp1c out n_ref vdd vdd pmos_rvt l=20n nfin=2 ; repeat of Noutp1a
Noutp1d out n_ref vdd vdd pmos_rvt l=20n nfin=2 ; repeat of Noutp1a
Noutp1e out n_ref vdd vdd pmos_rvt l=20n nfin=2 ; repeat of Noutp1a
Noutp2a out n_fb vdd vdd pmos_rvt l=20n nfin=2 ; as Noutp1a
Noutp2b out n_fb vdd vdd pmos_rvt l=20n nfin=2 ; as Noutp1a
Noutp2c out n_fb vdd vdd pmos_rvt l=20n nfin=2 ; as Noutp1a
Noutp2d out n_fb vdd vdd pmos_rvt l=20n nfin=2 ; as Noutp1a
Noutp2e out n_fb vdd vdd pmos_rvt l=20n nfin=2 ; as Noutp1a

* local nets
Cnref n_ref vss {0.15f*kc*kw}
Cnfb n_fb vss {0.15f*kc*kw}
Cmidref mid_ref vss {0.15f*kc*kw}
Cmidfb mid_fb vss {0.15f*kc*kw}
Cmidout1 mid_out1 vss {0.15f*kc*kw}
Cmidout2 mid_out2 vss {0.15f*kc*kw}
Cout out vss {0.15f*kc*kw}
.ends nandmux
