Budget
======

The figures below are measured on the development machine (8 cores, ngspice-45), each with the
command that produced it. The budgets are those of the plan.

Tables
------

``ascsize lut --jobs 4`` builds the ten tables of the specification's corners (sg13_lv_nmos and
sg13_lv_pmos at tt 27 C, ss 125 C, ss -40 C, ff 125 C and ff -40 C) in 140 ngspice runs, one per
device, process, temperature and L. The sweep took 68.9 CPU-seconds (67.1 in ngspice) and 18.3 s
of wall time, against a budget of 15 CPU-minutes. ``build/lut/sweep.json`` records the figures of
the last sweep.

Simulation rate
---------------

The benches of the specification run on the merged netlists that ``make extract`` writes into
``build/merged`` (``layout/extract.tcl``). Magic flattens the cell and extracts it with capacitance
to substrate and between nets, no capacitance threshold and no wire resistance, and writes the
fingers of each device as one instance with m. Every MOS instance carries ``pre_layout=0`` and
Magic's as, ad, ps and pd. ``make extract`` takes about 4 s for both cells.

``python3 doc/study/simulation_rate.py CELL NETLIST ...`` runs the 40 ns conv bench of one cell at
tt with the predicted bias as ideal sources, one netlist after the other. It was run after ``make
size netlist layout extract`` and ``signoff extract`` on a copy of ``signoff/rxmix.toml`` without
the ``extracted`` keys, which makes sign-off write its own extraction with every finger into
``build/extracted`` (with the keys, ``signoff extract`` hands back the project's netlist). The
netlists of sign-off were copied to ``build/own`` before the run:

.. code-block:: sh

   python3 doc/study/simulation_rate.py rxmix_core_plain build/merged/rxmix_core_plain.spice \
       build/own/rxmix_core_plain.spice build/netlist/rxmix_core_plain.spice
   python3 doc/study/simulation_rate.py rxmix_core build/merged/rxmix_core.spice \
       build/own/rxmix_core.spice build/netlist/rxmix_core.spice

.. list-table::
   :header-rows: 1

   * - Cell
     - Netlist
     - Transistor instances
     - CPU-seconds per simulated ns
     - Gain (dB)
     - Supply current (mA)
   * - rxmix_core_plain
     - merged
     - 9
     - 0.104
     - 5.654
     - 4.0327
   * - rxmix_core_plain
     - ``signoff extract``
     - 428
     - 3.305
     - 5.639
     - 4.0327
   * - rxmix_core_plain
     - schematic
     - 15
     - 0.139
     - 6.520
     - 4.0331
   * - rxmix_core
     - merged
     - 16
     - 0.169
     - 7.086
     - 4.0305
   * - rxmix_core
     - ``signoff extract``
     - 552
     - 4.417
     - 7.063
     - 4.0304
   * - rxmix_core
     - schematic
     - 23
     - 0.191
     - 8.133
     - 4.0314

The merged netlist gives the gain of sign-off's own extraction within 0.015 dB (rxmix_core_plain)
and 0.023 dB (rxmix_core), and the same supply current within 0.01 %, against the allowed 0.1 dB
and 1 %. It runs 32 and 26 times faster. The as and ad of a merged instance are those of its
first finger, so a net's junction area differs from the sum over its fingers, by about 4 % on
XP and XN and up to 16.5 % on IFP and IFN. The comparison above shows that this moves the gain by
less than the allowed 0.1 dB. A resistor body is a node of its own that holds only capacitance,
which leaves ngspice with a singular matrix, so ``layout/extract.tcl`` ties each such node to
ground through 1e15 ohm, as sign-off's own extraction does.

The rates above are those of the first layout of both cores. The rxmix top with its bias cell
(54 merged transistors and 567 capacitors) ran the sign-off conv deck of tt, copied from
``build/signoff/rxmix.sim.conv/spec/conv/tt`` after ``signoff sim signoff/rxmix.toml conv``, in
24.8 CPU-seconds for 40 ns, 0.62 CPU-s/ns, 3.7 times the rate of the merged rxmix_core. The sparam
deck of tt, copied the same way, took 0.72 CPU-seconds.

The merged netlist of the top was compared once with sign-off's own extraction, which keeps every
finger (830 transistor instances). On a copy of the project whose ``signoff/rxmix.toml`` had no
``extracted`` key for rxmix, ``signoff sim signoff/rxmix.toml conv --corner tt -j 1`` gave 8.739 dB
and 4.6861 mA, against 8.764 dB and 4.6860 mA on the merged netlist of the same layout, within the
plan's 0.1 dB and 1 %. The command took 328 CPU-seconds with sign-off's extraction, about
8 CPU-s/ns, 13 times the merged netlist's rate.

Extraction costs the rxmix top 0.97 to 1.45 dB of conv gain against its schematic at every corner
(``ascsize compare design/rxmix.toml --extracted --cell rxmix``, below the schematic comparison in
the sizing report, and rxmix design notes, Sizing).

.. list-table:: Prediction against the conv bench of rxmix, 1.2 V
   :header-rows: 1

   * - Corner
     - Schematic gain predicted (dB)
     - Schematic simulated (dB)
     - Gain with wiring predicted (dB)
     - Merged simulated (dB)
     - Supply predicted (mA)
     - Schematic simulated (mA)
     - Merged simulated (mA)
   * - tt
     - 9.50
     - 9.92
     - 8.63
     - 8.76
     - 4.61
     - 4.69
     - 4.69
   * - ss_hot
     - 7.71
     - 8.42
     - 6.67
     - 6.98
     - 4.05
     - 4.12
     - 4.12
   * - ss_cold
     - 10.56
     - 11.15
     - 9.68
     - 10.05
     - 3.80
     - 3.84
     - 3.84
   * - ff_hot
     - 7.86
     - 7.68
     - 6.99
     - 6.37
     - 5.75
     - 5.89
     - 5.89
   * - ff_cold
     - 10.72
     - 10.75
     - 9.98
     - 9.78
     - 5.45
     - 5.58
     - 5.58

The schematic columns come from ``make size compare``, the merged ones from ``ascsize compare
design/rxmix.toml --extracted --cell rxmix`` after ``make extract``, all with the sizes of
``design/sizes/rxmix.toml`` as committed while rxmix_core drew the series stack. The figures of
the both-orders injector are in the sizing report (sections Prediction against the conv bench and
Prediction against the conv bench after extraction, ``make compare`` and ``ascsize compare
design/rxmix.toml --extracted``). The merged columns were run at all five corners, so
they cover tt and ff_hot, the worst simulated corner. No corner misses by more than 1 dB; the
largest difference is 0.72 dB on the schematic (ss_hot, reading low) and 0.62 dB on the merged
netlist (ff_hot, reading high).

Bench budget
------------

The budget for the benches on extracted netlists is 60 CPU-minutes over five corners. The conv,
two-tone, p1db and s11 rows below are measured on the merged rxmix top at every corner by
``python3 doc/study/bench_cost.py --jobs 5`` after ``signoff run signoff/rxmix.toml``. The script
copies each run folder of sign-off with its ``.spiceinit`` and runs the deck again with ngspice
alone under getrusage. Five runs shared the machine with one more ngspice process, so the figures
may read about a tenth high. The supply row is measured the same way on the twenty runs of
``signoff sim signoff/rxmix.toml supply -j 2``, with ``python3 doc/study/bench_cost.py --runs
build/signoff/rxmix.sim.supply --jobs 2 supply``, while other runs shared the machine. A run took
15 to 25 CPU-seconds for its 24 simulated ns, 0.64 to 1.03 CPU-s/ns. The offset row is the user
time of ``signoff sim signoff/rxmix.toml offset -j 2`` on the merged top, 676 CPU-seconds, whose 40
samples took 12.7 to 21.6 seconds of ngspice analysis each on the shared machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time a corner
     - CPU-seconds a corner (least to most)
     - Five corners (CPU-minutes)
   * - conv (measured)
     - 40 ns
     - 27 to 41
     - 2.6
   * - two-tone (measured)
     - 260 ns at reltol 1e-5, about 130,000 time points
     - 176 to 224
     - 16.7
   * - p1db (measured)
     - nine steps of 40 ns
     - 269 to 295
     - 23.8
   * - s11 (measured)
     - AC at one frequency
     - under 1
     - 0.1
   * - supply (measured)
     - four supplies, each two transients of 12 ns with the LO running
     - 69 to 87
     - 6.3
   * - offset (measured)
     - 40 samples of 20 ns, tt only
     - 676
     - 11.3
   * - startup (measured)
     - 5 us and 104 us with LO and RF off, 5 ns steps, about 21,800 time points
     - 20 to 24
     - 1.8

The measured five-corner benches come to 51 CPU-minutes of their 60. The offset run has a budget of
its own, 15 CPU-minutes for the 40 samples, and takes 11.3. The p1db bench is the largest item. Its
nine transients each settle for 30 ns before their 10 ns window, and a shorter settling after the
first step was not tried. The start-up bench has no 5 GHz signal and runs with a 5 ns step. Its
row was measured by ``python3 doc/study/bench_cost.py --jobs 2 --runs build/signoff/rxmix.sim.startup
startup`` after ``signoff sim signoff/rxmix.toml startup -j 2`` on the merged top, with the machine
shared by other runs.

``signoff/rxmix.toml`` adds two crossings of the process and passive corners, ss with bcs passives
and ff with wcs passives at 125 C, where every row is judged as at the specification's corners,
and two crossing rows of the conv bench at 1.08 V (rxmix design notes, Crossings). They were not
measured with ``bench_cost.py``. From the per-corner figures above they add about 10 CPU-minutes a
corner and 4 CPU-minutes for the eight crossing conv runs, about 25 CPU-minutes in all, so the
bench runs of sign-off come to about 76 CPU-minutes, of which the specification's five corners
take the 51 above. The plan's budget of 60 CPU-minutes is for those five corners. The cost of the
two added corners falls on the CI time (CI stages, below).

Offset of merged and per-finger devices
---------------------------------------

The kit draws the width and length terms once per instance. ``build/merged`` writes the fingers
of a device as one instance with m, while sign-off's own extraction and the layout keep every
finger apart. ``python3 doc/study/offset_fingers.py --jobs 2`` runs the switch quad and the loads
of rxmix_core alone, with ideal tail currents into XP and XN and the LO at the predicted level and
amplitude at tt, once with the switches as merged instances and once with one instance per finger.
Each group is run with only its own models drawn from the kit's mismatch sections, with seeds 1
to 40:

.. list-table::
   :header-rows: 1

   * - Group
     - Merged sigma (mV)
     - Per-finger sigma (mV)
     - Ratio of sigmas
     - CPU-seconds (both forms)
   * - switch quad
     - 1.919
     - 1.233
     - 1.56
     - 621
   * - loads
     - 1.011
     - 1.011
     - 1.00
     - 693

The loads are the same rppd instances in both forms, so they draw alike. The ratio of the quad
depends on how its length term weighs against delvto, and that differs between this bench and the
running core, for which the prediction gives 1.94 (rxmix design notes, Offset). The spread of the
quad alone is also smaller than the quad's share in the prediction for rxmix, whose switch-source
nodes carry MG's drain and the injector. The two were not separated further.

``make offset`` repeats the 40 samples and the run without mismatch for the sizing report. With
``--jobs 2`` it took 560 CPU-seconds and 287 s of wall time.

Fault budget
------------

The budget for the faults is 25 CPU-minutes. In the run of ``signoff run signoff/rxmix.toml -j 6``
above, the faults check took 124 s of wall time for open_injector_lvs (layout, extraction and
LVS) and gm_quarter_width (export, netlists, layout, extraction and the conv bench at five
corners, about 3 CPU-minutes). open_injector_iip3 must run the two-tone deck on sign-off's own
extraction of the opened top, which keeps every finger. Its deck at tt, copied from
``build/signoff/rxmix.sim.twotone/spec/twotone/tt`` after ``signoff sim signoff/rxmix.toml twotone
--corner tt -j 1`` on a copy of the project with ``tests/faults/open_injector_iip3.patch`` applied
and ``make layout extract benches`` run, took 2407 CPU-seconds (40 minutes) in ngspice alone, with
the machine shared by other runs. It gave an IIP3 of -0.64 / -0.83 dBm, within 0.01 dB of the
merged extraction of the same opened layout (Faults, Open injector in the layout). At about
200 CPU-minutes for five corners the fault is eight times the budget, and sign-off's own run of
that deck stopped at its 30-minute time-out. The entry therefore runs only at a release, and the
two-tone bench allows 120 minutes a run. no_startup, which runs only at a release as well (Faults,
No start-up), took 22 s to build and its startup row at five corners 116 s of wall time with two
jobs, about 2 CPU-minutes.

CI stages
---------

``.ci/run`` prints the wall time of each stage. A run on a clean clone with an empty HOME
(``d=$(mktemp -d) && cp -r ../shared $d/ && git clone -q . $d/main && cd $d/main &&
HOME=$(mktemp -d) CI=true bash .ci/run``) of commit b3e5db3 on the development machine, with
``make`` taking ``JOBS`` from ``nproc`` (8) and pytest four workers, gave:

.. list-table::
   :header-rows: 1

   * - Stage
     - Command
     - Wall time (s)
   * - install
     - ``python3 -m venv build/venv`` and ``build/venv/bin/python -m pip install -q -e ".[test]"``
     - 19
   * - test
     - ``make test`` (tables, sizing with the injector transients and the offset sensitivities,
       netlists, layouts and merged extraction, then pytest in four workers with the runs that
       the tests make themselves; 690 passed and 5 listed misses)
     - 450
   * - signoff
     - ``make signoff`` (sizing, comparison of both cores and the top at five corners and three
       supplies, loop gains,
       netlists, bench decks, layouts, ring checks, merged extraction, the linearity runs at two
       corners, the 40 offset samples of ``make offset``, and ``signoff run`` with the conv,
       two-tone, p1db, sparam, supply, start-up and offset benches at seven corners and the
       open_injector_lvs and gm_quarter_width faults)
     - 1085

The run took 25.9 minutes in all, inside the 30 minutes on 8 cores of the plan, with no other run
on the machine. In that run the spec check of sign-off took 454 s and its faults check 108 s.
The slowest test is the open-injector case (``tests/test_open_injector.py``), about 4 minutes
of one core for the layout of the opened copy and its two-tone run at tt, which the other test
files share the machine with. The injector transients of ``ascsize size`` take about 0.5
CPU-seconds each, 33 of them in the present sizing of both injector arrangements at three supplies, and
the offset sensitivities 21 to 25 short transients, about 30 CPU-seconds. ``make compare`` runs
sixty conv benches on the schematics, forty-five of the three cores with ideal bias at 5 to 9
CPU-seconds each and fifteen of the top with its bias cell, at the five corners and three
supplies. ``tests/test_gain_prediction.py`` runs the two drawn cores again at both supply ends and
on their merged extractions.
``make offset`` repeats the 40 samples of sign-off's offset row, about 9 CPU-minutes, so that the
sizing report sets them beside the prediction. ``tests/test_supply.py`` runs the supply deck on
the schematic at the twenty points, 4.7 CPU-minutes.
