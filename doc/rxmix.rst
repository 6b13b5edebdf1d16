rxmix
=====

rxmix is a 5 GHz double-balanced Gilbert mixer for a direct-conversion receiver, built from the
IHP SG13G2 low-voltage devices for a 1.2 V supply. It follows the mixer of "Low Flicker-Noise and
Low Leakage Direct Conversion CMOS Mixer for 5GHz Application" (section III) without the
tail-tuning inductor and the output band-elimination filters, because the kit has no inductor
model. The switching quad is relieved by PMOS current injectors that conduct only near each LO
crossing. This page describes the parts that are built and states the rules that bind the parts
that are not.

Plain core (rxmix_core_plain)
-----------------------------

The plain core is the Gilbert cell without injectors. A tail device MT feeds the RF pair MG1 and
MG2, whose drains are the switch-source nodes XP and XN of the quad MS1 to MS4. The loads RL1 and
RL2 are rppd resistors, each of two parallel parts, from VDDM to the IF outputs. The RF port is
terminated on chip by two 25 ohm rppd halves whose centre tap is tied to VSS, and the RF and LO
reach the gates through cmim capacitors, with rhigh resistors from VCMRF and VCMLO setting the gate
levels.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDM
     - supply
     - core supply, 1.2 V
   * - VSS
     - ground
     - ground and substrate
   * - RFP, RFN
     - input
     - RF, 50 ohm differential, AC coupled, terminated on chip
   * - LOP, LON
     - input
     - LO, AC coupled, not terminated
   * - IFP, IFN
     - output
     - IF, DC coupled through the loads
   * - VTAIL
     - input
     - gate of MT
   * - VCMRF
     - input
     - RF gate level, through the RF bias resistors
   * - VCMLO
     - input
     - switch gate level, through the LO bias resistors

Every inner net of the schematic carries a label of the same name in the layout's top cell (GRP,
GRN, T, XP, XN, GLP and GLN, and in rxmix_core GIP, GIN, IA1, IA2, IB1 and IB2), so that the
merged netlist of ``make extract`` keeps the names that the testbenches probe. Each label is a
point on metal drawn for that net, clear of vias. The XP and XN labels sit at the west ends of
their buses, away from the injectors' drain vias, so that the open-injector fault still leaves
MP1's drain on a net of its own. ``layout/extract.tcl`` stops when a net of the schematic is
missing from the merged netlist.

Sizing
------

``ascsize size design/rxmix.toml`` takes ID/W at each device's gm/ID, L, VDS and VSB from the
tables at the typical corner, and rounds the width to fingers of exactly the tables' sweep width
(5 um) in multiples of four, so that each device splits into two halves of even finger count. The
fingers are kept at the sweep width because the kit's models carry a strong narrow-width effect:
near threshold at L = 0.5 um, a 9.76 um finger draws 26 % more current per um than a 5 um one
(ngspice operating points at VGS = 0.36 V, VDS = 0.2 V, tt), which a per-width scaling of the
tables would miss.

The tail current is scaled to every corner by the law of the planned constant-gm reference:
absolute temperature over the rppd value at that corner, with its sheet resistance and the
model's tc1 and tc2. The bias is taken to hold the tail node at 0.20 V and the switch-source node
at 0.40 V at 1.2 V (0.15 V and 0.30 V at 1.08 V). The load drop is the largest that keeps the
switches saturated, with one switch carrying its pair's whole current, at every corner at 1.2 V
and at 1.08 V.

The gain prediction is the ideal commutating gain (2/pi) gm RL times four losses, each from the
tables at that corner:

* the switch-source node, where the MG drain, two switch sources, the limit device's drain in
  rxmix_core and the layout's wiring shunt the RF current away from the switches' input
  conductance at the crossing;
* the commutation of the pairs by the LO amplitude left at the gates after the 25 ohm source and
  the coupling capacitor;
* the output loss, which is the quad's IF output conductance in parallel with the loads, and the
  IF pole of the loads against the IF load and the switches' drains;
* the RF coupling into the MG gates.

The LO amplitude comes from the 25 ohm source driving every branch on its side (the switch gates
through CLO and, in rxmix_core, the injector gates through CINJ), with each branch's gate
capacitance from the tables at the crossing. The report also predicts s11 from the termination
and the gate branch, the transconductor's IIP3 from the tables' ID(VGS) of the pair with an ideal
tail, and the white-noise floor of the SSB noise figure.

The output conductance is found over an LO period. At each of 64 phases one side of the quad is
solved for the switch-source voltage that carries the pair current with both drains at the IF
level, and the conductance of the differential IF mode is taken from the tables' gm, gmb and gds
of both switches, with the MG drain conductance on the source node. The mean over the period
shunts the loads. Near the LO peaks the switch that carries the pair current has only 0.14 to
0.19 V across it at the hot corners, where the load drop is largest, and its drain conductance
rises steeply. The quad then adds 1.0 to 1.4 mS to the 6 mS of the loads and costs 1.6 to 2.3 dB,
against 0.4 to 0.7 dB at the cold corners. An ngspice run of one switch pair at frozen LO phases
(``tests/test_switch_quad.py``, ff_hot) checks the conductance and the source node.

The sizing report gives two gains. The gain carries the wiring that the merged extraction of the
layouts found (``design/rxmix.toml``, section wiring): 100 fF on each switch-source node, 30 fF
more there in rxmix_core for the injector's drain bus, and 50 fF on each RF gate. It stands for
the extracted cell. The schematic gain leaves the wiring out and is compared with the conv bench
on the schematic netlists.

``make compare`` runs the conv bench on the schematic netlists of both cores at all five corners,
with the predicted bias as ideal bench sources, and adds the comparison to the sizing report. The
run of this sizing gave:

.. list-table:: Conv bench on the schematic against the schematic gain, 1.2 V
   :header-rows: 1

   * - Corner
     - rxmix_core_plain predicted (dB)
     - rxmix_core_plain simulated (dB)
     - rxmix_core predicted (dB)
     - rxmix_core simulated (dB)
   * - tt
     - 6.30
     - 6.52
     - 7.69
     - 8.13
   * - ss_hot
     - 6.32
     - 6.41
     - 7.73
     - 7.80
   * - ss_cold
     - 6.22
     - 6.55
     - 7.33
     - 8.12
   * - ff_hot
     - 5.31
     - 5.41
     - 6.74
     - 6.75
   * - ff_cold
     - 5.37
     - 5.63
     - 6.70
     - 7.28

Every corner of both cores lies within 1 dB, and the prediction reads low everywhere, by at most
0.79 dB (rxmix_core at ss_cold). ``python3 doc/study/gain_stages.py`` splits the bench's gain
with the drain currents of MG1, MG2 and the switches into the coupling, the transconductance with
the switch-source node, and the output stage. Each of the prediction's stages agrees with its
simulated share within 0.25 dB at every corner, except the output stage of rxmix_core at tt and
the cold corners, which the prediction puts 0.3 to 0.6 dB too low.

The first form of the prediction missed the hot corners by 1.1 to 1.8 dB (5.41 dB simulated at
ff_hot against 6.82 dB predicted for the plain core). It had no output conductance, and it added
the layout's wiring in the comparison with the schematic, so the two errors cancelled at tt
(-0.9 dB against +0.5 dB). MT and MG at the edge of saturation were not the cause: in the bench
the tail node sits at 0.20 to 0.21 V and the transconductance stage agrees with the tables. The
same bench at ff_hot with the supply raised to 1.4 V and the same bias, which gives the switches
0.2 V more, gained 0.78 dB, and its output stage lost 0.46 dB less (``python3
doc/study/gain_stages.py --cell rxmix_core_plain --corner ff_hot --supply 1.4``).

``ascsize compare design/rxmix.toml --extracted`` runs the same bench on the merged netlists of
``make extract`` and sets it beside the gain with the wiring:

.. list-table:: Conv bench on the merged extraction against the gain with wiring, 1.2 V
   :header-rows: 1

   * - Corner
     - rxmix_core_plain predicted (dB)
     - rxmix_core_plain simulated (dB)
     - rxmix_core predicted (dB)
     - rxmix_core simulated (dB)
   * - tt
     - 5.82
     - 5.65
     - 6.91
     - 7.09
   * - ss_hot
     - 5.87
     - 5.36
     - 7.02
     - 6.57
   * - ss_cold
     - 5.62
     - 5.74
     - 6.35
     - 7.03
   * - ff_hot
     - 4.92
     - 4.49
     - 6.15
     - 5.62
   * - ff_cold
     - 4.84
     - 4.83
     - 5.84
     - 6.32

Every corner lies within 0.7 dB, but the prediction reads high at the hot corners here. With the
sizing's ideal bias, rxmix_core gives 5.62 dB at ff_hot after extraction, under the 6 dB of the
specification, and 6.57 dB at ss_hot. The loss at the hot corners comes from the load drop
(0.50 V at ff_hot), which the rppd law of the tail current raises with temperature and which
leaves the switches near triode at the LO peaks. The rsil reference of the bias cell holds the
tail current nearly flat over temperature (3.43 to 4.72 mA over the corners instead of 2.85 to
5.78 mA), and the bias cell's sizing must bring the ff_hot drop down with it. The gain row stays
open in ``signoff/pending`` until the rxmix top is signed off.

Core with injectors (rxmix_core)
--------------------------------

rxmix_core is the plain core with one PMOS current injector on each switch-source node. From VDDM
down, the injector of XP is MP3 (gate GIP), MP4 (gate GIN) and the limit device MP1 (gate VB),
whose drain is XP. The injector of XN is its mirror image, MP5 (gate GIN), MP6 (gate GIP) and MP2.
Current flows only while both LO devices conduct, which is near each LO crossing. CINJ1 and CINJ2
couple LOP and LON to GIP and GIN, and rhigh resistors of the gate-bias size set their level from
VCMINJ. The loads are rppd resistors like the plain core's, longer by the share of the pair
current that the injector supplies, so that the IF level at tt equals the plain core's. Both
cores come from one device list in ``xschem/gen_core.py`` and differ only in the injectors and
the load length.

.. list-table:: Ports added to those of the plain core
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VB
     - input
     - gate of the limit devices MP1 and MP2
   * - VCMINJ
     - input
     - injector gate level, through the injector bias resistors

The injector is sized by its charge per crossing. ``design/rxmix.toml`` asks for 49 fC at tt,
which is a quarter of the 2 mA pair current over the 98 ps between crossings. The three devices
of a stack have equal widths at L = 0.13 um. ``ascsize size`` runs the 2 ns check below at tt,
scales the widths by the ratio of the asked to the simulated charge, rounds them to even counts
of 5 um fingers and runs again, at most six times. The run carries the 45 fF of wiring that
extraction of the layout found on each inner node of a stack. The result is 100 um (20 fingers)
each, which gives 49.0 fC. CINJ is five times the gate capacitance of the two LO devices on one LO side.
VCMINJ and VB are predicted as the bias cell will set them, from a diode-connected LO device at
VDDM carrying 30 uA/um, so they follow the PMOS threshold over the corners and the supply (0.497 V
at tt and 1.2 V).

That level puts 0.70 V across the LO devices at the crossing, so the device that turns off reaches
its threshold only near the LO peak, not after a quarter of the LO swing. A quarter-swing level
(VCMINJ near 0.60 V at tt) was rejected: at the same width it gives less than half the charge
(0.255 mA against 0.487 mA average), so a stack sized for 49 fC would take its internal nodes to
about 0.5 pF and double the injector's load on the LO, and its current between crossings at
5.1 GHz is higher still (81 % of the peak against 77 %, ``doc/study/injector_reach.py``).

The layout of rxmix_core (``layout/rxmix_core.tcl``) sets the injector's procedures and then runs
the plain core's script, so both cores are drawn by the same code. The injectors sit in one row
between the switch-source buses and the quad, in the order DPa, MP3, MP4, MP1, MP2, MP6, MP5, DPb,
with injector B mirrored about the centre line. The row lies in an N-well inside an N+ ring tied
to VDDM, within the inner P+ ring of the core. The gate lines of GIP and GIN leave the row to the
east, where CINJ1 and CINJ2 sit above and below the LO capacitors and the injector bias resistors
and the VB and VCMINJ trunks share a channel with the LO feeds, away from the RF and IF wiring.
Each injector's drain bus meets the XP or XN bus through a single via, drawn by one line of the
script, which the open_injector_lvs fault removes. The cell is 201.25 by 147.88 um.

Injector check
--------------

For each corner at 1.2 V and 1.08 V, ``ascsize size`` runs a 2 ns transient of one stack into a
tail node held at its tabled voltage, with its own run folder, one ngspice thread and a fixed
seed. The LO devices' gates swing about VCMINJ by the amplitude that the sizing predicts at the
injector gates. Over the last two LO periods the check takes the average current, the peak, the
current at the crossings and the current between crossings, which is the largest current in the
middle quarter of each interval between two crossings. A pulse that lags its crossing by a
quarter period lands in that window. An injector whose current between crossings exceeds 10 % of
its peak is refused, and the sizing report marks it as a predicted miss. The report also gives
the two internal nodes, from the tables at the run's mean node voltages plus the wiring, against
0.3 pF.

The average current sets the share f of the pair current, the load length and the switch current
at the crossing in the gain prediction. In the conv bench of rxmix_core at tt, on the schematic
without wiring, the drain current of MP1 averaged 0.465 mA with a peak of 0.878 mA, against
0.500 mA and 0.801 mA from the check.

The check refuses the injector at every corner and both supplies. The current between crossings
is 73 % (cold corners) to 81 % (hot corners) of the peak, the average share is 0.21 to 0.29, and
the internal nodes are 0.25 to 0.28 pF. ``python3 doc/study/injector_reach.py`` records three further
attempts at tt, each on the sized stack unless stated:

.. list-table:: Lowest current between crossings over each attempt, as a share of the peak
   :header-rows: 1

   * - Attempt
     - Range
     - Lowest share
   * - Bias
     - VCMINJ 0.40 to 0.65 V, VB 0.30 to 0.60 V, 0.243 V LO per side
     - 0.74
   * - LO swing
     - 0.30, 0.45 and 0.60 V per side at three VCMINJ levels, against 0.243 V from the 0 dBm port
     - 0.66
   * - Stack size
     - 20, 50 and 100 um per device
     - 0.77
   * - LO frequency
     - 0.1 to 5.1 GHz, quarter-swing level and 0.30 V per side
     - 0.04 at 0.1 GHz, 0.13 at 0.5 GHz, 0.54 at 2 GHz, 0.81 at 5.1 GHz

The same stack meets the limit with a 100 MHz LO and not at 5.1 GHz, and neither a larger LO nor
a smaller stack changes that. The kit's lv PMOS at L = 0.13 um reaches an fT of about 19 GHz at
high current density and 11 GHz at 0.6 V across it (the tables at tt), and the charge on the
internal nodes drains through the limit device over much of the 98 ps between crossings. The
10 % limit is therefore out of reach with this stack at 5.1 GHz, and the miss is listed in
``signoff/pending`` (ascsize:sizing:injector_dynamic). At 5.1 GHz the injector works as a static
injector with a ripple at twice the LO frequency. Its average share still relieves the loads and
raises the conv gain on the schematic by 1.3 to 1.7 dB at every corner over the plain core.

Noise budget
------------

The white-noise floor of the SSB noise figure counts the source and the termination as seen at
the pins, the MG pair's drain noise from the tables referred to the pins through the RF coupling,
the switches' drain noise for the share of the LO period in which both switches of a pair
conduct, and the loads referred through the predicted gain. Both sidebands of the source, the
termination and the pair reach the IF, while the switch and load noise arise at the IF. Flicker
noise is left out, so the floor can only read low. At tt it is 14.3 dB for rxmix_core and 14.2 dB
for rxmix_core_plain, over the 10.6 dB stretch limit, with the gain that carries the layout's
wiring and the quad's output conductance. Before the prediction carried those two (13.8 dB at tt),
raising the termination to 2 x 35 ohm lowered the floor to 12.6 dB but left s11 only 1.5 dB
inside its limit at the worst corner before any pad or wiring capacitance, and MG at gm/ID 18 gave
13.2 dB with a switch-source node of 0.90 pF, so the termination stays at 2 x 25 ohm and MG at
gm/ID 14. Those two options were not run again with the present prediction.

Rules for the parts not built yet
---------------------------------

Bias cell
   The VCMRF replica must not stack a saturated current-source replica of MT under the
   diode-connected MG replica. Two current sources in series leave the node between them to the
   output conductance. An ngspice operating point of that stack at tt (MG replica 240 um, MT
   replica 620 um at the predicted VTAIL, fed with 2 mA) moved the tail replica by 33 mV and
   VCMRF by 38 mV for a 3 % change of the feed, which takes the MG margin of 0.04 V at tt to
   about zero. The node under the MG replica must be set by a resistor or a regulated device.
   The VCMLO feed must hold the switch-source node at its tabled voltage over the corners and the
   supply range. A plain resistor drop follows absolute temperature, while the needed drop from
   the supply to VCMLO follows the switch's VGS, which spreads with the process. Set at tt, a
   resistor feed leaves VCMLO 100 mV low at ss_hot and 83 mV high at ff_cold
   (``python3 doc/study/vcmlo_feed.py`` after ``make size``), so the feed must follow the
   switch's VGS, for example through a device whose gate is regulated to hold the replica's
   switch-source node.

Supply bench
   The tail_supply figure is taken with the LO running, as the mean supply current over whole
   LO periods after settling, at the bench supply and at 1.2 V. An operating point holds the LO
   at its crossing, where both injector PMOS conduct without pause and the headroom loss of the
   running mixer is hidden.

Noise study
   The comparison of trnoise with .noise also runs with the LO frozen at its peak, where the RF
   path reaches the IF, and not only at its crossing, where the RF path's noise cancels in the
   differential output. The source, the termination and the loads get noise sources of their
   own, so that none of them can be left out unnoticed.
