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

``python3 doc/study/simulation_rate.py NETLIST`` runs the 40 ns conv bench of rxmix_core_plain at
tt with the predicted bias as ideal sources, after ``make size`` and ``signoff extract
signoff/rxmix.toml rxmix_core_plain``.

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU-seconds
     - CPU-seconds per simulated ns
     - Gain (dB)
   * - schematic (``build/netlist/rxmix_core_plain.spice``)
     - 5.4
     - 0.135
     - 6.52
   * - extracted (``build/extracted/rxmix_core_plain.spice``)
     - 137.9
     - 3.45
     - 5.64

Magic's extraction keeps every finger as a device of its own: the extracted core holds 428
sg13_lv_nmos instances of 5 um (20 of them dummies on VSS) and 132 capacitors. At 3.45 CPU-s/ns
the extracted benches do not fit the budget of 60 CPU-minutes for five corners: the conv bench
alone takes 11.5 CPU-minutes, and a two-tone run of about 250 ns takes 14 CPU-minutes a corner.
The short forms of the benches, or a netlist with the fingers of each device merged, must be
settled before the benches of the rxmix top are written.

CI stages
---------

``.ci/run`` prints the wall time of each stage. A run on a clean clone with an empty HOME
(``d=$(mktemp -d) && cp -r ../shared $d/ && git clone -q . $d/main && cd $d/main &&
HOME=$(mktemp -d) CI=true bash .ci/run``) on the development machine, with ``make`` taking
``JOBS`` from ``nproc`` (8), gave:

.. list-table::
   :header-rows: 1

   * - Stage
     - Command
     - Wall time (s)
   * - install
     - ``python3 -m pip install -q -e ".[test]"``
     - 6
   * - test
     - ``make test`` (tables, sizing with the injector transients, netlists, then pytest)
     - 58
   * - signoff
     - ``make signoff`` (sizing, comparison of both cores at five corners, netlists, layouts,
       ring checks, ``signoff run`` with the open_injector_lvs fault)
     - 41

The injector transients of ``ascsize size`` take about 0.5 CPU-seconds each, 11 to 16 of them a
sizing. ``make compare`` runs ten conv benches on the schematics, 5 to 9 CPU-seconds each.
