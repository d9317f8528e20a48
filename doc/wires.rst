Doubled wire loads
==================

On this kit no analog block is drawn, so the layout step is the doubling of every wire load on
the line and the spine. ``make wires`` (``tools/wires.py``) runs every bench that has corners at
tt, ss and ff with ``signoff sim`` and ``--at kw=2``, keeps each run's output in build/wires/
and writes this file. The transistor benches' figures are schematic. The model bench's rows are
model figures and random_jitter is an estimate, although signoff's lines say schematic for every
command bench.

Written at commit 05d805f; each run names the commit that it ran on.

This file is written by ``tools/wires.py`` from the outputs in build/wires/.

tt, kw = 2
----------

``loop``

   not run

``spine``

   not run

``dl``

   not run

``sel``

   not run

``model``

   not run

``div``, commit 05d805f

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at tt kw=2.0 temp=0; 2 values from 5.8 to 5.8
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at tt kw=2.0 temp=0; 2 values from 0.9 to 0.9
   div tt kw=2.0 temp=0: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.413, sim_ns=482.66, points=1.019e+05, cpu_s=307.83
   div tt kw=2.0 temp=105: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.42, sim_ns=482.66, points=99515, cpu_s=291.18

``mux``, commit 05d805f

   row mux_skew, met on the schematic: 0.855 ps (at most 1.5) at tt kw=2.0
   mux tt kw=2.0: tap_skew_rise_ps=-0.21, tap_skew_fall_ps=-0.279, out_rise_ps=9.114, out_fall_ps=6.23, delay_ref_rise_ps=18.255, delay_ref_fall_ps=12.431, delay_fb_rise_ps=18.013, delay_fb_fall_ps=12.555, skew_nominal_ps=0.242, skew_worst_seed=10, skew_ps=0.855, sim_ns=19.95, points=40887, cpu_s=111.07

``bbpd``, commit 05d805f

   row pd_offset, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench bbpd exited with 1: bench failed: nominal: no 10 fs bracket after 8 transients; see build/wires/bbpd-tt/signoff/spec/bbpd/tt_kw_2.0/command.log
   row pd_decision, not measured: 1 of 1 runs gave no value: at tt kw=2.0, the command of bench bbpd exited with 1: bench failed: nominal: no 10 fs bracket after 8 transients; see build/wires/bbpd-tt/signoff/spec/bbpd/tt_kw_2.0/command.log
   bbpd tt kw=2.0: the command of bench bbpd exited with 1: bench failed: nominal: no 10 fs bracket after 8 transients; see build/wires/bbpd-tt/signoff/spec/bbpd/tt_kw_2.0/command.log

``refbuf``, commit 05d805f

   row ref_edge, met on the schematic: 4.397 ps (at most 15) at tt kw=2.0
   refbuf tt kw=2.0: edge_rise_300mhz_ps=4.397, edge_fall_300mhz_ps=3.715, edge_rise_400mhz_ps=4.397, edge_fall_400mhz_ps=3.715, edge_rise_ps=4.397, edge_fall_ps=3.715, edge_ps=4.397, sim_ns=6.833, points=6900, cpu_s=8.55

ss, kw = 2
----------

``loop``

   not run

``spine``

   not run

``dl``

   not run

``sel``

   not run

``model``

   not run

``div``, commit 05d805f

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ss kw=2.0 temp=0; 2 values from 5.8 to 5.8
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ss kw=2.0 temp=0; 2 values from 0.9 to 0.9
   div ss kw=2.0 temp=0: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.44, sim_ns=482.66, points=97936, cpu_s=287.71
   div ss kw=2.0 temp=105: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.448, sim_ns=482.66, points=94096, cpu_s=274.91

``mux``, commit 05d805f

   row mux_skew, met on the schematic: 1.006 ps (at most 1.5) at ss kw=2.0
   mux ss kw=2.0: tap_skew_rise_ps=-0.237, tap_skew_fall_ps=-0.329, out_rise_ps=13.327, out_fall_ps=8.829, delay_ref_rise_ps=24.429, delay_ref_fall_ps=17.514, delay_fb_rise_ps=24.292, delay_fb_fall_ps=17.768, skew_nominal_ps=0.254, skew_worst_seed=10, skew_ps=1.006, sim_ns=19.95, points=40866, cpu_s=122.79

``bbpd``, commit 05d805f

   row pd_offset, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench bbpd exited with 1: bench failed: decide: decisions [0 0 0], not 0 1 0; see build/wires/bbpd-ss/signoff/spec/bbpd/ss_kw_2.0/command.log
   row pd_decision, not measured: 1 of 1 runs gave no value: at ss kw=2.0, the command of bench bbpd exited with 1: bench failed: decide: decisions [0 0 0], not 0 1 0; see build/wires/bbpd-ss/signoff/spec/bbpd/ss_kw_2.0/command.log
   bbpd ss kw=2.0: the command of bench bbpd exited with 1: bench failed: decide: decisions [0 0 0], not 0 1 0; see build/wires/bbpd-ss/signoff/spec/bbpd/ss_kw_2.0/command.log

``refbuf``, commit 05d805f

   row ref_edge, met on the schematic: 6.042 ps (at most 15) at ss kw=2.0
   refbuf ss kw=2.0: edge_rise_300mhz_ps=6.042, edge_fall_300mhz_ps=4.953, edge_rise_400mhz_ps=6.042, edge_fall_400mhz_ps=4.954, edge_rise_ps=6.042, edge_fall_ps=4.954, edge_ps=6.042, sim_ns=6.833, points=6900, cpu_s=7.44

ff, kw = 2
----------

``loop``

   not run

``spine``

   not run

``dl``

   not run

``sel``

   not run

``model``

   not run

``div``, commit 05d805f

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ff kw=2.0 temp=0; 2 values from 5.8 to 5.8
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ff kw=2.0 temp=0; 2 values from 0.9 to 0.9
   div ff kw=2.0 temp=0: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.396, sim_ns=482.66, points=1.0567e+05, cpu_s=325.17
   div ff kw=2.0 temp=105: steps=50, steps_failed=0, fmax_ghz=5.8, fmin_ghz=0.9, injecting_delay_ns=5.402, sim_ns=482.66, points=1.0263e+05, cpu_s=326.48

``mux``, commit 05d805f

   row mux_skew, met on the schematic: 0.737 ps (at most 1.5) at ff kw=2.0
   mux ff kw=2.0: tap_skew_rise_ps=-0.203, tap_skew_fall_ps=-0.271, out_rise_ps=7.124, out_fall_ps=5.011, delay_ref_rise_ps=14.625, delay_ref_fall_ps=9.552, delay_fb_rise_ps=14.336, delay_fb_fall_ps=9.59, skew_nominal_ps=0.289, skew_worst_seed=10, skew_ps=0.737, sim_ns=19.95, points=40887, cpu_s=117.64

``bbpd``, commit 05d805f

   row pd_offset, met on the schematic: 0.365 ps (at most 1) at ff kw=2.0
   row pd_decision, met on the schematic: 32.97 ps (at most 500) at ff kw=2.0
   bbpd ff kw=2.0: offset_nominal_ps=-0.286, ck_edge_ps=3.86, d_edge_ps=4.04, decide_early_skew_ps=-0.5, decide_late_skew_ps=0.458, decide_early_ps=32.97, decide_late_ps=25.05, decide_ps=32.97, offset_seed1_ps=-0.365, offset_seed2_ps=-0.277, offset_seed3_ps=-0.335, offset_seed4_ps=-0.296, offset_seed5_ps=-0.328, offset_seed6_ps=-0.321, offset_seed7_ps=-0.312, offset_seed8_ps=-0.255, offset_seed9_ps=-0.298, offset_seed10_ps=-0.225, offset_seed11_ps=-0.278, offset_seed12_ps=-0.273, offset_seed13_ps=-0.34, offset_seed14_ps=-0.231, offset_seed15_ps=-0.303, offset_seed16_ps=-0.352, offset_seed17_ps=-0.323, offset_seed18_ps=-0.22, offset_seed19_ps=-0.364, offset_seed20_ps=-0.307, offset_ps=0.365, hysteresis_fs=36.6 and 4 more

``refbuf``, commit 05d805f

   row ref_edge, met on the schematic: 3.673 ps (at most 15) at ff kw=2.0
   refbuf ff kw=2.0: edge_rise_300mhz_ps=3.673, edge_fall_300mhz_ps=3.043, edge_rise_400mhz_ps=3.673, edge_fall_400mhz_ps=3.043, edge_rise_ps=3.673, edge_fall_ps=3.043, edge_ps=3.673, sim_ns=6.833, points=6900, cpu_s=7.76
