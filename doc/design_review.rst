Design review
=============

The design review of the rxmix plan (findings R1 to R13) was written before design work began,
a second reading of the plan and the specification added five cases (S1 to S5), and a review of
the change to merged sign-off netlists added five more (C1 to C5), and a review of the both-orders injector added
five (D1 to D5). Each finding is listed here with the failing case, its severity, the fix taken in this
project or the reason for none, and the test or run that covers it. "Not yet covered" marks a part
that is not built, and the open item that holds it is named in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Conversion gain falls below 6 dB once the switch-source node, the LO amplitude at the gates
       and the current rise to ff_hot are counted.
     - high
     - An rsil reference that holds the load drop nearly flat over temperature, MG at gm/ID 15,
       switches at gm/ID 14 at the crossing, an RF coupling capacitor 20 times the pair's gate
       capacitance, 60 fC of injector charge, and a gain prediction that carries the node,
       drain, switching, output-conductance, IF-pole and RF-coupling losses at every corner and
       at 1.08, 1.2 and 1.32 V with the wiring of the present layout.
     - The gain row of sign-off on the merged extraction of rxmix at its seven corners, and the
       crossing rows at 1.08 V (table of the top cell and section Crossings in the rxmix design
       notes). ``tests/test_gain_prediction.py`` and ``make compare`` against the conv bench on the
       schematics at all five corners and at 1.08, 1.2 and 1.32 V, and on the merged extractions at
       1.2 V, every corner of both drawn cores within 1 dB.
   * - R2
     - The injector conducts continuously when the limit device sits at the supply or the stack's
       inner nodes are large.
     - high
     - LO pair at VDDM, limit device at the tail node, inner nodes of 0.25 to 0.28 pF with their
       wiring, and a 2 ns check of one injector at every corner at 1.2 V and 1.08 V that refuses a
       current between crossings above 10 % of the peak. The check refuses the sized injector
       at every corner and supply (column "Between / peak" of the section "Injectors" of the
       sizing report, ``ascsize size design/rxmix.toml``): the stack meets the limit with a
       100 MHz LO but not at 5.1 GHz with the kit's lv PMOS, whatever its bias, size or LO
       swing. Listed as
       ascsize:sizing:injector_dynamic.
     - ``tests/test_injector.py`` (a stack at a 100 MHz LO is accepted and refused with 1.5 pF on
       its inner nodes, and the check's reading of pulses, lag and smear);
       ``tests/test_gain_prediction.py`` (the check's average and peak against MP1's current in the
       conv bench of rxmix_core at tt); ``doc/study/injector_reach.py``.
   * - R3
     - A size fault in the committed sizes never reaches the netlist and the layout.
     - high
     - ``ascsize export`` writes the Tcl dict from ``design/sizes/rxmix.toml`` and judges
       nothing, ``ascsize size`` writes only ``build/sizes``, and the schematic and the layout
       read every size through the dict.
     - The [[rebuilt]] entry in sign-off, and the gm_quarter_width fault, whose build is ``make
       export netlist layout extract`` and which sign-off must see fail the gain row.
   * - R4
     - An open injector may leave the IIP3 row passing.
     - high
     - The fault cuts the single via of one injector's drain bus, and the open injector is first
       run on a schematic copy at five corners. That run held the case: with MP1's drain open the
       IF common mode fell by 0.044 to 0.070 V, IIP3 moved by at most 0.45 dB and stayed at
       0.55 dBm or above (ss_cold), 10.6 dB inside the row's limit at every corner. The design's
       IIP3 is left as it is.
     - ``doc/faults.rst`` (``doc/study/open_injector.py``) for the schematic run, the
       open_injector_lvs fault in sign-off, and the open_injector_iip3 fault, which runs only at
       a release. On the merged extraction of the opened top the IIP3 stays at -0.83 dBm or above
       (``doc/study/open_injector_iip3.py``), so the fault is not caught by the iip3 row and is
       listed (ascsize:miss:open_injector_iip3).
   * - R5
     - A 200-point Fourier grid aliases 3·LO - RF2 onto the lower IM3 bin.
     - high
     - ``ascsize.spectrum`` refuses a grid under 8192 points, a window that holds no whole
       number of periods and a tone above the grid's Nyquist frequency.
     - ``tests/test_spectrum.py``; ``tests/test_benches.py``, ``tests/test_twotone_bench.py``
       and ``tests/test_p1db_bench.py``, which run the sign-off conv, two-tone and compression
       decks on the behavioural mixer with a -35 dBc tone at 3·LO - RF2: gain, IIP3 of both sides
       and P1dB within 0.2 dB of the analytic values, the 90 MHz bin clear of the aliased product
       on 8192 points, a 200-point grid refused, and unequal IM3 sides printed each as its own.
   * - R6
     - A bias cell stuck at zero current passes the start-up row.
     - high
     - Settling judged against the operating-point current of the same deck, with a 100 us ramp.
       The post script ``python3 -m ascsize.measure startup`` refuses a reference below half the
       sizing's tail current, and prints a failed measure for a current that is outside the 5 %
       band at the end of a run.
     - The startup row of sign-off (0 ns after both ramps at every corner on the merged top),
       and ``tests/test_startup.py`` (a behavioural cell through the deck against the analytic
       settling, a cell that never settles, and a reference below half the prediction). The
       [[fault]] no_startup is not caught: the reference starts on its own within 1148 ns at
       ss_cold on the merged top, so the entry runs only at a release and the miss is listed
       (ascsize:miss:no_startup).
   * - R7
     - A strong-inversion reference takes the supply current over 8 mA at ff_hot.
     - medium
     - The reference runs in weak inversion with a 95 % rsil resistor, and the sizing predicts
       every current of the bias cell and the core from it with each resistor's corner sheet
       resistance, tc1 and tc2. The predicted supply current at ff_hot is 5.75 mA against the
       plan's 7.5 mA.
     - ``tests/test_bias.py`` (the tail current within 5 % of an operating point of the rxmix
       schematic at five corners, the ff_hot supply within the budget), ``make compare`` (the
       conv bench's supply current within 2.6 % of the prediction at every corner), and the
       current row of sign-off: 5.89 mA at ff_hot on the merged extraction.
   * - R8
     - The stack leaves saturation at 1.08 V, ss, -40 C.
     - medium
     - The report gives the stack at every corner at 1.08, 1.2 and 1.32 V with the levels that the
       bias cell sets there. The load drop is the largest that keeps the switches saturated at
       1.2 V, and at 1.08 V a switch may sit 0.10 V inside triode at the LO peak. MT stays
       saturated at every corner and supply, and MG at its drain's mean over the LO period in
       rxmix_core. At the LO crossings MG sits in triode by the choice of the switch-source level,
       which held the gain at 125 C and 1.08 V.
     - The sizing report, ``tests/test_predictions.py`` for the node voltages and margins at tt,
       and ``tests/test_bias.py`` for the bias cell's nodes at five corners. The thin margins are
       listed (ascsize:sizing:headroom). The crossing runs are in the study of the crossings
       (``python3 doc/study/crossings.py``), and their gain misses are kept as crossing rows of
       sign-off.
   * - R9
     - The benches, faults and studies did not fit the CI time.
     - medium
     - Stage times, the simulation rate and each bench's cost at five corners on the merged
       top are measured and recorded. The open_injector_iip3 fault, which sign-off must simulate
       on its own extraction at about 40 CPU-minutes a corner, runs only at a release.
     - ``doc/budget.rst``.
   * - R10
     - Refusing every predicted miss turns open rows into failures, and a negative-value rule
       refuses the specification's own limits.
     - medium
     - ``ascsize size`` always writes its outputs and marks misses, and exits non-zero only on an
       input error or with --strict. Only sizes and currents in ``design/rxmix.toml`` must be
       positive.
     - ``tests/test_size.py`` and ``tests/test_design.py``.
   * - R11
     - The tables stop at the nominal supply and an out-of-grid lookup returns NaN.
     - low
     - VGS and VDS to 1.5 V, VSB to 0.8 V, and a lookup outside the grid is an error naming
       device, axis and value.
     - ``tests/test_lookup.py``.
   * - R12
     - One width cannot feed both the xschem symbol and the Magic generator.
     - medium
     - The export carries total width, finger width and finger count, with the total their
       product.
     - ``tests/test_export.py`` and the LVS of rxmix_core_plain and rxmix_core, whose PMOS
       take their finger width from the same export.
   * - R13
     - An offset prediction from delvto alone reads low.
     - low
     - Every mismatch term of the kit in the prediction (delvto, factuo, dw and dl per instance,
       the rppd terms), loads 4 um wide, predicted 3 sigma below 16 mV.
     - ``tests/test_offset.py`` against 40 samples of the rxmix_core schematic with ideal bias,
       and the offset row (40 samples of the merged top, still open for its systematic part).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - The VCMRF replica stacks a current-source replica of MT under the MG replica, so the tail
       level is set by output conductance. An operating point of that stack at tt moved the tail
       replica by 33 mV and VCMRF by 38 mV for a 3 % change of the feed, enough to take MG to its
       saturation edge. The case held, with a smaller shift than the case estimated.
     - high
     - MGR stands on the resistor string's tail level and is diode-connected through the switch
       replica MSR, so no current source is stacked under it (rxmix design notes, Bias cell).
     - ``doc/study/vcmrf_replica.sp`` for the case, and ``tests/test_bias.py``: VCMRF and the
       tail level within 30 mV of the prediction at five corners, and the tail current within
       5 %.
   * - S2
     - tail_supply from operating points holds the LO at its crossing, where the injectors
       conduct without pause.
     - medium
     - The supply bench takes the mean VDDM current over 40 whole LO periods with the LO
       running, at the bench supply and at 1.2 V in one deck.
     - The tail_supply row of sign-off on the merged extraction, and ``tests/test_supply.py``
       (the deck on a behavioural mixer against the analytic figure, and the sizing's prediction
       against the deck on the schematic at five corners and four supplies).
   * - S3
     - A resistor drop from the supply follows absolute temperature, while the VCMLO that the
       headroom needs follows the switch's VGS, which spreads with the process. Set at tt, the
       resistor feed leaves VCMLO 100 mV low at ss_hot and 83 mV high at ff_cold at 1.2 V, and
       20 mV low at ss_cold and ff_hot at 1.08 V. The case held, worst at the process corners.
     - medium
     - VCMLO is fed by the PMOS MF, whose gate an amplifier drives to hold the switch replica's
       source at the string's switch-source level, so it follows the switch's VGS. The feed has
       0.134 V across it at ss_cold and 1.08 V, its least.
     - ``doc/study/vcmlo_feed.py`` for the case, ``tests/test_bias.py`` (VCMLO within 30 mV of
       the prediction at five corners, largest 26 mV at ff_hot), and ``ascsize loops`` (phase
       margin 58.0 to 67.2 deg at every corner and supply, ``tests/test_loops.py``).
   * - S4
     - The planned termination and transconductor cannot reach the 10.6 dB noise figure.
     - medium (stretch row)
     - The sizing carries a white-noise floor of the SSB noise figure, over the stretch limit
       at tt for both cores (nf_ssb rows of the section "Rows at 1.2 V" of the sizing report,
       ``ascsize size design/rxmix.toml``; 13.8 dB for rxmix_core before the prediction carried
       the layout's wiring and the quad's output conductance). With that earlier prediction a
       2 x 35 ohm termination gave 12.6 dB but left s11 1.5 dB inside its limit, and MG at gm/ID
       18 gave 13.2 dB with the switch-source node at 0.90 pF, so neither was taken.
     - The sizing report; ``tests/test_predictions.py`` checks the noise arithmetic against hand
       cases. Open in ``signoff/pending`` (ascsize:study:noise).
   * - S5
     - The noise method is checked at the LO state where the RF path's noise cancels.
     - medium
     - The rule is in the noise study's description: the comparison also runs with the LO at
       its peak, and the source, termination and loads get their own noise sources.
     - Not yet covered (noise study not built).

Findings of the review of the merged netlists
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Sign-off refuses a project netlist that does not match the schematic, so the open
       injector judged on the iip3 row would leave nothing to simulate, and a refusal is no catch.
     - high
     - Every fault build ends with ``make extract``, and a layout fault judged on a row of the
       specification also deletes the cell's ``extracted`` key in its copy, so sign-off simulates
       its own extraction of the faulty layout (Faults, Fault builds). open_injector_lvs now builds
       with ``make layout extract``.
     - ``tests/test_layout_injectors.py`` checks that the open_injector_iip3 patch removes the
       via and exactly the ``extracted`` keys of rxmix_core and rxmix. The fault runs only at a
       release, because sign-off's own extraction costs about 40 CPU-minutes a corner.
   * - C2
     - Magic names inner nets after device terminals, so a probe or .nodeset on an inner net of
       the merged netlist is ignored with a warning or voids the run.
     - high
     - Every net of the schematic (GRP, GRN, T, XP, XN, GLP, GLN, and GIP, GIN, IA1, IA2, IB1,
       IB2 in rxmix_core) is labelled in the top cell. ``layout/extract.tcl`` stops with a
       message that names a schematic net missing from the merged netlist, or an inner net that
       a bench in ``xschem/tb_*.sch`` names (xdut.xbias.pb, which sign-off calls xbias_pb in a
       flat netlist), and names the cell when its GDS is missing or unreadable or Magic writes no
       netlist.
     - ``tests/test_extract.py`` (an unlabelled T, a renamed port, a missing, a garbled and an
       empty GDS, and both cells extracted whole, and a net that a bench names and the layout
       lacks). The start-up deck's .nodeset nets PB and NB of the bias cell are labelled in the
       top cell as xbias_PB and xbias_NB, and its post script refuses an operating point whose
       tail current is below half the sizing's prediction.
   * - C3
     - Magic's netlist runs the kit's pre-layout model, which adds its own parasitic estimate
       to the extracted capacitance (0.49 dB of conv gain at tt).
     - medium-high
     - ``layout/extract.tcl`` writes ``pre_layout=0`` on every MOS and keeps Magic's as, ad, ps
       and pd.
     - ``tests/test_extract.py`` checks every MOS of both merged netlists. The conv bench at tt
       on the merged netlist and on sign-off's own extraction agree within 0.023 dB and 0.01 %
       of supply current for both cores (Budget, Simulation rate).
   * - C4
     - ``signoff extract`` writes ``build/extracted``, so a make rule on that path keeps the
       netlist with every finger and the benches run at 3.45 CPU-s/ns.
     - medium
     - The merged netlist has its own path, ``build/merged/{cell}.spice``, whose rule depends on
       the GDS, ``layout/extract.tcl`` and the schematic netlist. Each [[cell]] names it with
       ``extracted``, and ``make signoff`` builds it first.
     - The rates in Budget, Simulation rate (0.104 and 0.169 CPU-s/ns), and the CI stage times.
   * - C5
     - The gain prediction read 1.1 to 1.8 dB high at the hot corners against the conv bench on
       the schematic (5.41 dB simulated at ff_hot against 6.82 dB predicted for the plain core),
       and the MG replica of VCMRF runs at another VDS than the core.
     - medium
     - The prediction now carries the quad's IF output conductance over an LO period, which
       costs 1.6 to 2.5 dB at the hot corners where a switch is left with 0.14 to 0.19 V near
       the LO peaks, and it compares the schematic without the layout's wiring. The MT and MG
       margins were not the cause (rxmix design notes, Sizing). The replica rule stands in the
       bias cell's description.
     - ``tests/test_gain_prediction.py`` at all five corners for both cores, every corner within
       1 dB (the section "Prediction against the conv bench" of the sizing report, from ``make
       compare``), and ``tests/test_switch_quad.py`` against ngspice at frozen LO phases. The
       bias cell's MG replica runs at the core's VDS (rxmix design notes, Bias cell).

Findings of the review of the both-orders injector
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The candidate was judged at VCMINJ 0.60 V and an ideal VB, while the bias cell makes
       0.482 V at tt. Widened there to 60 fC its shared node passes 0.3 pF and the core grows
       past its width, and kept at 100 um it loses 1.2 to 1.3 dB of gain.
     - high
     - The injector study runs each point at the bias cell's own VCMINJ, with VB from a VB
       replica of the density scanned, at every corner. Its table (rxmix design notes, Injector
       study) chose 120 um per position, the widest that fits the core's one injector row, and a
       VB replica of 25 uA/um. The 0.3 pF limit holds on the nodes between LO devices, and the
       shared node is judged by its waveform.
     - The injector study, the gain row of sign-off, and section Injectors of the sizing report.
   * - D2
     - The static variant at the shared VB would carry more than MG.
     - high
     - Not yet covered, because the static variant is not built.
     - Not yet covered (ascsize:cell:rxmix_core_static).
   * - D3
     - Device currents are not probed on the merged netlist, and after the change MP1 no longer
       reaches XP.
     - medium-high
     - ``ascsize compare`` takes the switch pair's current at the crossing from the schematic
       runs alone. It finds the PMOS devices whose drains are XP in each netlist and refuses a
       merged netlist.
     - ``tests/test_crossing_current.py``, including a calculation from the device currents at
       one crossing of rxmix_core at tt.
   * - D4
     - The fault patches relabel MP1's drain. A via per stack would let one cut open half an
       injector.
     - medium
     - Both lower drains of an injector join one Metal5 bus with one riser and one via to XP.
       The patches and the open-injector study cut that connection.
     - open_injector_lvs in sign-off's faults, ``tests/test_layout_injectors.py`` and
       ``tests/test_open_injector.py``.
   * - D5
     - The switch-source node took the limit device's cdd, cjd and gds.
     - medium
     - The node takes the two lower LO devices of each injector, averaged over the LO period.
       Each device's conductance acts in series with its inner node's capacitance. The switches
       at the crossing share the pair current less the injector's average.
     - ``tests/test_gain_prediction.py`` at five corners on the schematic and on the merged
       extraction.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The tables are swept at 5 um fingers, and the kit's narrow-width effect makes a 9.76 um
       finger draw 26 % more current per um near threshold. The first sizing's conv bench drew
       5.0 mA for a 4.0 mA design.
     - high
     - Fingers are drawn exactly at the tables' sweep width.
     - ``tests/test_gain_prediction.py`` compares the conv bench's current with the prediction
       within 5 %.
   * - B2
     - The pair's IIP3 from linear interpolation of the tables jumped by 4.7 dB between two MG
       widths 4 % apart, because the 20 mV grid put all the curvature at the grid points.
     - medium
     - Drain current from a cubic spline through the table, and a root finder for the common
       source.
     - ``tests/test_predictions.py`` against a DC sweep of the pair at two widths.
   * - B3
     - The kit's rhigh and rppd subcircuits and their model each apply the width offset, so a
       single offset read rhigh 8.4 % low.
     - low
     - The offset counts twice in ``ascsize.passives``.
     - ``tests/test_passives.py`` against ngspice at typ 27 C and bcs 125 C.
