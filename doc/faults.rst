Faults
======

A fault is a defect planted in a copy of the repository to show that a check of rxmix catches it,
or to record that none does. Each fault is a patch in ``tests/faults`` that is applied with
``patch -p1`` to a copy and never to the working tree, and its first lines state that it is a
deliberate test bug. No fault is a switch in the product.

Fault builds
------------

The benches of sign-off read the merged netlists in ``build/merged``, and sign-off copies the
build folder with the project, so a fault's build always ends with ``make extract``. A build that
stopped at ``make layout`` would leave the merged netlist of the unpatched layout in the copy, and
the benches would run on a cell without the fault. Every [[fault]] of ``signoff/rxmix.toml``
therefore names a build that ends with ``extract``, for example ``make export netlist layout
extract`` for a size fault.

Sign-off refuses a project netlist that does not match the schematic, and a refused netlist is
not a catch. A layout fault that is judged on a row of the specification and leaves the
schematic as it is (open_injector_iip3) must therefore also delete the cell's ``extracted`` key
from ``signoff/rxmix.toml`` in the same patch, so that sign-off simulates its own extraction of
the faulty layout. A fault judged by LVS keeps the key, because LVS extracts the layout itself,
and so does a fault that changes the schematic and the layout alike (no_startup).

Open injector on the schematic
------------------------------

In rxmix_core the injector of the switch-source node XP is the limit device MPL1 (gate VB) from
VDDM to SA and two stacks from SA, MPA1 over MPA2 and MPA3 over MPA4, whose lower drains (MPA2 and
MPA4) are XP. The patch ``tests/faults/open_injector_schematic.patch`` renames the labels at both
lower drains in the rxmix_core schematic from XP to INJA_OPEN, a net that joins the two drains and
nothing else, as the drain bus does in the layout once its via is cut. That injector then no
longer reaches XP. The injector of XN (MPL2 and MPB1 to MPB4) and the rest of the core are
unchanged. The layout form of the fault is described under Open injector in the layout.

The figures below were made by ``python3 doc/study/open_injector.py``. The script copies ``xschem``
twice into ``build/study/open_injector``, writes the sizes of ``design/sizes/rxmix.toml`` into each
copy as the Tcl dictionary of ``ascsize export``, applies the patch to the second copy and netlists
both with xschem as ``make netlist`` does. It finds the PMOS devices whose drains are XP in the
intact netlist, and it stops when a netlist holds an unevaluated size, when no such device exists,
or when the opened netlist differs from the intact one anywhere but in moving exactly those drains
to INJA_OPEN. It then runs the conv bench and the two-tone bench on both netlists at the five
corners of the specification, 20 ngspice runs of one thread and one folder each, six at a time. A
failed run or a missing output stops the study. The last run took 10.1 CPU-minutes, with 48 to 59
CPU-seconds for each two-tone run and 7 to 8 for each conv run.

The figures below are of the first design, made while rxmix_core held one series stack on each
side (MP3, MP4 and the limit device MP1, whose drain was XP) and the patch renamed MP1's drain.
They have not been made again for the injector in both LO orders. The run is on the schematic
netlist, without layout parasitics, and the bias ports are ideal bench sources. The sizes were
those of ``design/sizes/rxmix.toml`` with a SHA-256 beginning
8d1e8d945566c0f1, which has MP1 to MP6 at 100 um in 20 fingers and L = 0.13 um, RL of 4 by
7.08 um and CINJ of 30.53 um square. The bias is the sizing's prediction for rxmix_core at 1.2 V:

.. list-table:: Bench bias (V)
   :header-rows: 1

   * - Corner
     - VTAIL
     - VCMRF
     - VCMLO
     - VB
     - VCMINJ
   * - tt
     - 0.360
     - 0.754
     - 0.961
     - 0.497
     - 0.497
   * - ss_hot
     - 0.375
     - 0.771
     - 0.989
     - 0.460
     - 0.460
   * - ss_cold
     - 0.424
     - 0.817
     - 1.018
     - 0.415
     - 0.415
   * - ff_hot
     - 0.294
     - 0.675
     - 0.900
     - 0.608
     - 0.608
   * - ff_cold
     - 0.338
     - 0.725
     - 0.927
     - 0.545
     - 0.545

Two-tone bench
~~~~~~~~~~~~~~

The two-tone bench (``ascsize.twotone``) holds both tones at -25 dBm for 150 ns, ramps them to
-20 dBm in 1 ns and stops at 260 ns. The windows are 50 to 150 ns and 160 to 260 ns. The IIP3 of
the lower side comes from the 100 and 90 MHz products, that of the upper side from the 110 and
120 MHz products, both at -25 dBm. The measurement refuses a run in which either tone at the RF
pins did not rise by the 5 dB step within 0.1 dB.

``python3 doc/study/open_injector.py --settling`` runs the same bench with 100 ns of settling at
each level on both netlists at tt, ss_cold and ff_hot, and prints the IIP3 of each side for
window starts of 0 to 100 ns after each level change. From 10 ns after the step, the -20 dBm
figures stayed within 0.01 dB of those for a window start of 100 ns. The -25 dBm figures, whose
third-order products lie 51 to 56 dB below the IF tones, still moved by up to 0.22 dB for window
starts between 50 and 100 ns, which is about 0.04 dB/dB in the IM3 slope. In the study the IIP3
taken from the -20 dBm window agrees with the -25 dBm figure within 0.11 dB at every corner and
side.

Results
~~~~~~~

.. list-table:: tt (1.2 V, 27 C)
   :header-rows: 1

   * - Figure
     - Intact
     - Open
     - Limit
   * - Conversion gain (dB)
     - 8.13
     - 8.24
     - at least 6
   * - IIP3, lower side (dBm)
     - 2.19
     - 2.14
     - at least -10
   * - IIP3, upper side (dBm)
     - 2.13
     - 2.07
     - at least -10
   * - IM3 slope, lower side (dB/dB)
     - 2.974
     - 2.983
     - 2.5 to 3.5
   * - IM3 slope, upper side (dB/dB)
     - 2.948
     - 2.953
     - 2.5 to 3.5
   * - Supply current (mA)
     - 4.031
     - 4.028
     - at most 8
   * - IF common mode (V)
     - 0.831
     - 0.776
     -

.. list-table:: ss_hot (1.2 V, 125 C)
   :header-rows: 1

   * - Figure
     - Intact
     - Open
     - Limit
   * - Conversion gain (dB)
     - 7.80
     - 7.14
     - at least 6
   * - IIP3, lower side (dBm)
     - 1.47
     - 1.31
     - at least -10
   * - IIP3, upper side (dBm)
     - 1.43
     - 1.27
     - at least -10
   * - IM3 slope, lower side (dB/dB)
     - 2.964
     - 2.982
     - 2.5 to 3.5
   * - IM3 slope, upper side (dB/dB)
     - 2.934
     - 2.950
     - 2.5 to 3.5
   * - Supply current (mA)
     - 4.772
     - 4.762
     - at most 8
   * - IF common mode (V)
     - 0.710
     - 0.640
     -

.. list-table:: ss_cold (1.2 V, -40 C)
   :header-rows: 1

   * - Figure
     - Intact
     - Open
     - Limit
   * - Conversion gain (dB)
     - 8.12
     - 8.38
     - at least 6
   * - IIP3, lower side (dBm)
     - 0.47
     - 0.66
     - at least -10
   * - IIP3, upper side (dBm)
     - 0.43
     - 0.55
     - at least -10
   * - IM3 slope, lower side (dB/dB)
     - 2.948
     - 2.967
     - 2.5 to 3.5
   * - IM3 slope, upper side (dB/dB)
     - 2.933
     - 2.925
     - 2.5 to 3.5
   * - Supply current (mA)
     - 2.886
     - 2.885
     - at most 8
   * - IF common mode (V)
     - 0.922
     - 0.875
     -

.. list-table:: ff_hot (1.2 V, 125 C)
   :header-rows: 1

   * - Figure
     - Intact
     - Open
     - Limit
   * - Conversion gain (dB)
     - 6.75
     - 5.95
     - at least 6
   * - IIP3, lower side (dBm)
     - 2.90
     - 2.45
     - at least -10
   * - IIP3, upper side (dBm)
     - 2.90
     - 2.46
     - at least -10
   * - IM3 slope, lower side (dB/dB)
     - 2.979
     - 2.981
     - 2.5 to 3.5
   * - IM3 slope, upper side (dB/dB)
     - 2.970
     - 2.974
     - 2.5 to 3.5
   * - Supply current (mA)
     - 5.828
     - 5.815
     - at most 8
   * - IF common mode (V)
     - 0.689
     - 0.628
     -

.. list-table:: ff_cold (1.2 V, -40 C)
   :header-rows: 1

   * - Figure
     - Intact
     - Open
     - Limit
   * - Conversion gain (dB)
     - 7.28
     - 7.50
     - at least 6
   * - IIP3, lower side (dBm)
     - 2.10
     - 2.29
     - at least -10
   * - IIP3, upper side (dBm)
     - 2.04
     - 2.23
     - at least -10
   * - IM3 slope, lower side (dB/dB)
     - 2.963
     - 2.969
     - 2.5 to 3.5
   * - IM3 slope, upper side (dB/dB)
     - 2.944
     - 2.949
     - 2.5 to 3.5
   * - Supply current (mA)
     - 3.520
     - 3.518
     - at most 8
   * - IF common mode (V)
     - 0.913
     - 0.869
     -

.. list-table:: iip3 row on the open injector
   :header-rows: 1

   * - Corner
     - Lowest IIP3 of both sides, open (dBm)
     - Limit (dBm)
     - Row
   * - tt
     - 2.07
     - at least -10
     - passes
   * - ss_hot
     - 1.27
     - at least -10
     - passes
   * - ss_cold
     - 0.55
     - at least -10
     - passes
   * - ff_hot
     - 2.45
     - at least -10
     - passes
   * - ff_cold
     - 2.23
     - at least -10
     - passes

The iip3 row (at least -10 dBm) does not catch the open injector at any corner. The lowest IIP3
of the opened core is 0.55 dBm at ss_cold, 10.6 dB above the limit, and opening the injector
moves the IIP3 by -0.45 dB (ff_hot) to +0.19 dB (ss_cold and ff_cold). The IM3 slopes of both
cores lie between 2.925 and 2.983. The supply current changes by less than 0.02 mA, because the
tail device sets it. The IF common mode falls by 0.044 to 0.070 V. The conversion gain falls by
0.65 dB at ss_hot and 0.79 dB at ff_hot and rises by 0.11 to 0.26 dB at the other corners. At
ff_hot the opened core keeps 5.95 dB on the schematic, 0.05 dB under the gain row's 6 dB, which
is too close to the limit to serve as the catch after extraction.

Open injector in the layout
---------------------------

In the layout of rxmix_core the lower drains of each injector's two stacks join one drain bus,
which meets its switch-source bus through one via, drawn by one line of
``layout/rxmix_core.tcl``. The patch ``tests/faults/open_injector.patch`` deletes the line of
injector A (the drains of MPA2 and MPA4 to XP). Sign-off runs it as the [[fault]]
open_injector_lvs, whose build is ``make layout extract`` and which must fail LVS. ``signoff run
signoff/rxmix.toml --only faults -j 2`` caught it: LVS of rxmix_core found 29 nets in the layout
against 28 in the schematic, and LVS of rxmix 47 against 46, with the two PMOS drains of the cut
bus on a net of their own. With the series stack the same cut left MP1's drain alone on its net
(27 nets against 26).

The same opening judged on the iip3 row is the [[fault]] open_injector_iip3. Its patch
``tests/faults/open_injector_iip3.patch`` deletes the same line and also the ``extracted`` keys of
rxmix_core and rxmix in ``signoff/rxmix.toml``, because sign-off refuses a merged netlist that no
longer matches the schematic. Sign-off then simulates its own extraction of the opened top, with
every finger as a device, and that costs about 40 CPU-minutes a corner for the two-tone deck
(Budget, Fault budget), so the entry carries ``release = true`` and runs only at a release.

The figures below were made with the series stack and have not been made again for the injector
in both LO orders. ``python3 doc/study/open_injector_iip3.py`` builds the opened layout in a copy
of the repository (the patch, then ``make export netlist benches layout extract``) and runs the
sign-off two-tone deck on the merged extraction of the intact and of the opened top at the five
corners:

.. list-table:: Two-tone bench of rxmix on the merged extraction, intact and with injector A open, 1.2 V
   :header-rows: 1

   * - Corner
     - IIP3 intact, lower / upper (dBm)
     - IIP3 open, lower / upper (dBm)
     - Gain intact (dB)
     - Gain open (dB)
   * - tt
     - 1.07 / 0.85
     - -0.65 / -0.83
     - 8.70
     - 8.19
   * - ss_hot
     - 2.09 / 1.79
     - 0.72 / 0.43
     - 6.93
     - 6.68
   * - ss_cold
     - 0.31 / 0.12
     - -0.42 / -0.65
     - 9.98
     - 10.05
   * - ff_hot
     - 1.51 / 1.26
     - 2.48 / 2.14
     - 6.31
     - 3.60
   * - ff_cold
     - -0.64 / -0.77
     - -0.66 / -0.82
     - 9.69
     - 8.18

The same deck on sign-off's own extraction of the opened top at tt, with every finger, gave
-0.64 / -0.83 dBm, within 0.01 dB of the merged figure (Budget, Fault budget). The iip3 row (at
least -10 dBm) does not catch the open injector at any corner, as the schematic run above
predicted. The lowest IIP3 with the fault is -0.83 dBm (tt, upper side), 9.2 dB inside
the limit, and opening the injector moves the IIP3 by -1.7 dB (tt) to +1.0 dB (ff_hot). The IM3
slopes stay between 2.85 and 3.01. The design's IIP3 is left as it is, and the miss stays in
``signoff/pending`` (ascsize:miss:open_injector_iip3). The gain row would catch the fault at
ff_hot, where the gain falls to 3.60 dB, but the fault is defined on the iip3 row.

Quarter-width RF pair
---------------------

The patch ``tests/faults/gm_quarter_width.patch`` cuts the finger width of MG1 and MG2 in
``design/sizes/rxmix.toml`` from 5 um to 1.25 um and keeps the 64 fingers, so the pair carries
its current on a quarter of the width. Sign-off runs it as the [[fault]] gm_quarter_width, whose
build is ``make export netlist layout extract`` and which must fail the gain row. The core's
layout takes the source and drain straps of a finger narrower than about 2 um outside the
device, so the patched pair is drawn, extracted and passes LVS like any other size.

The fault entry of ``signoff run signoff/rxmix.toml`` applies the patch to a copy of the project,
runs that build and the gain row on the merged extraction of rxmix. Its run beside the intact
design's sign-off gave:

.. list-table:: Conv bench of rxmix with the quarter-width pair, merged extraction, 1.2 V
   :header-rows: 1

   * - Corner
     - Gain with the fault (dB)
     - Gain without (dB)
     - Supply current with the fault (mA)
   * - tt
     - 6.29
     - 9.74
     - 4.12
   * - ss_hot
     - 4.02
     - 7.77
     - 3.46
   * - ss_cold
     - 6.99
     - 10.87
     - 3.38
   * - ff_hot
     - 5.03
     - 8.11
     - 5.12
   * - ff_cold
     - 7.66
     - 11.08
     - 5.02
   * - ss_bcs_hot
     - 4.52
     - 8.23
     - 4.60
   * - ff_wcs_hot
     - 4.54
     - 7.73
     - 3.86

The gain row misses at ss_hot, ff_hot and the two crossed-passive corners, so the fault is
caught. The supply current falls as well (4.12 against 4.69 mA at tt). The narrower pair needs
more VGS for its current, so from the same VCMRF the tail node sits lower and leaves MT less VDS.
That reading comes from the circuit and was not probed in the run.


No start-up
-----------

The patch ``tests/faults/no_startup.patch`` moves the drain of the start-up device MSU1 from PB to
VSS in ``xschem/gen_bias.py``, in the generated ``xschem/rxmix_bias.sch`` and in
``layout/rxmix_bias.tcl``, so that the start-up can no longer pull PB down. The schematic and the
layout change alike, so the merged extraction of the patched top matches its schematic and
sign-off simulates it on the startup row. Sign-off runs it as the [[fault]] no_startup, whose build
is ``make export netlist layout extract``. With the entry set to run at every sign-off,
``signoff run signoff/rxmix.toml --only faults -j 2`` gave on the merged extraction of the patched
top:

.. list-table:: Start-up bench of rxmix without its start-up, merged extraction, 1.2 V
   :header-rows: 1

   * - Corner
     - settle_ns, 1 us ramp
     - settle_ns, 100 us ramp
     - Without the fault, both ramps
   * - tt
     - 11.3
     - 0
     - 0
   * - ss_hot
     - 0
     - 0
     - 0
   * - ss_cold
     - 1147.5
     - 0
     - 0
   * - ff_hot
     - 0
     - 0
     - 0
   * - ff_cold
     - 66.6
     - 0
     - 0

The startup row does not catch the fault. The reference starts without its start-up within
1148 ns of the end of the 1 us ramp at ss_cold, against the specification's 2000 ns, because in
weak inversion its loop gain at small currents is close to the ratio of 8 (Bias cell, Start-up
study). The schematic of the patched cell is slower at ss_cold (1751 ns, ``tests/test_startup.py``)
and misses the row only at 1.08 V (3408 ns), where the row is not judged. The start-up is kept,
because with a leak of 1 Mohm at NB the reference without it never starts at ss_cold, and the
design is not made weaker to have the fault caught. The entry therefore runs only at a release,
and the miss is listed in ``signoff/pending`` (ascsize:miss:no_startup), with a test that runs the
patched schematic at ss_cold and calls it a listed miss.

The patched copy took 22 s to build and 116 s of wall time for the startup row at five corners
with two jobs. The faults check as a whole took 2607 s, because with ``--only faults`` sign-off
first runs every row of the specification on the clean copy.
