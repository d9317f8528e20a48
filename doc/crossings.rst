Range crossings
===============

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges, with ``signoff sim`` and ``--at`` on a locked corner (``make crossings``, which runs
``tools/crossings.py``). Every figure is schematic. Commit 46cd3e7.

This file is written by ``tools/crossings.py`` from the outputs in build/crossings/.

slow cold (ss, temp=0)
----------------------

``refbuf`` (refbuf)

   row ref_edge, met on the schematic: 5.102 ps (at most 15) at ss temp=0.0

``mux`` (nandmux)

   row mux_skew, met on the schematic: 1.233 ps (at most 1.5) at ss temp=0.0

``bbpd`` (bbpd)

   row pd_offset, met on the schematic: 0.45 ps (at most 1) at ss temp=0.0
   row pd_decision, met on the schematic: 62.37 ps (at most 500) at ss temp=0.0

``div`` (div8sel)

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ss temp=0.0
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ss temp=0.0

``dl`` (sci_stage, finedrv, fbtap)

   not run

``spine`` (outdrv, spine_seg)

   not run

fast hot low supply (ff, temp=105, vdd=0.665)
---------------------------------------------

``refbuf`` (refbuf)

   row ref_edge, met on the schematic: 4.747 ps (at most 15) at ff temp=105.0 vdd=0.665

``mux`` (nandmux)

   row mux_skew, met on the schematic: 0.979 ps (at most 1.5) at ff temp=105.0 vdd=0.665

``bbpd`` (bbpd)

   row pd_offset, met on the schematic: 0.418 ps (at most 1) at ff temp=105.0 vdd=0.665
   row pd_decision, met on the schematic: 42.27 ps (at most 500) at ff temp=105.0 vdd=0.665

``div`` (div8sel)

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ff temp=105.0 vdd=0.665
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ff temp=105.0 vdd=0.665

``dl`` (sci_stage, finedrv, fbtap)

   not run

``spine`` (outdrv, spine_seg)

   not run

slow passives low (ss, kr=0.85, kc=0.85)
----------------------------------------

``refbuf`` (refbuf)

   row ref_edge, met on the schematic: 6.038 ps (at most 15) at ss kc=0.85 kr=0.85

``mux`` (nandmux)

   row mux_skew, met on the schematic: 1.225 ps (at most 1.5) at ss kc=0.85 kr=0.85

``bbpd`` (bbpd)

   row pd_offset, not measured: 1 of 1 runs gave no value: at ss kc=0.85 kr=0.85, the command of bench bbpd exited with 1: bench failed: seed6: no 10 fs bracket after 8 transients; see build/crossings/bbpd-slow_passives_low/signoff/spec/bbpd/ss_kc_0.85_kr_0.85/command.log
   row pd_decision, not measured: 1 of 1 runs gave no value: at ss kc=0.85 kr=0.85, the command of bench bbpd exited with 1: bench failed: seed6: no 10 fs bracket after 8 transients; see build/crossings/bbpd-slow_passives_low/signoff/spec/bbpd/ss_kc_0.85_kr_0.85/command.log

``div`` (div8sel)

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ss kc=0.85 kr=0.85 temp=0; 2 values from 5.8 to 5.8
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ss kc=0.85 kr=0.85 temp=0; 2 values from 0.9 to 0.9

``dl`` (sci_stage, finedrv, fbtap)

   not run

``spine`` (outdrv, spine_seg)

   not run

fast passives high (ff, kr=1.15, kc=1.15)
-----------------------------------------

``refbuf`` (refbuf)

   row ref_edge, met on the schematic: 3.645 ps (at most 15) at ff kc=1.15 kr=1.15

``mux`` (nandmux)

   row mux_skew, met on the schematic: 0.768 ps (at most 1.5) at ff kc=1.15 kr=1.15

``bbpd`` (bbpd)

   row pd_offset, met on the schematic: 0.282 ps (at most 1) at ff kc=1.15 kr=1.15
   row pd_decision, met on the schematic: 36.65 ps (at most 500) at ff kc=1.15 kr=1.15

``div`` (div8sel)

   row divider_fast, met on the schematic: 5.8 GHz (at least 5.5) at ff kc=1.15 kr=1.15 temp=0; 2 values from 5.8 to 5.8
   row divider_slow, met on the schematic: 0.9 GHz (at most 1) at ff kc=1.15 kr=1.15 temp=0; 2 values from 0.9 to 0.9

``dl`` (sci_stage, finedrv, fbtap)

   not run

``spine`` (outdrv, spine_seg)

   not run
