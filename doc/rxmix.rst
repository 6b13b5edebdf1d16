rxmix
=====

rxmix is a 5 GHz double-balanced Gilbert mixer for a direct-conversion receiver, built from the
IHP SG13G2 low-voltage devices for a 1.2 V supply. It follows the mixer of "Low Flicker-Noise and
Low Leakage Direct Conversion CMOS Mixer for 5GHz Application" (section III) without the
tail-tuning inductor and the output band-elimination filters, because the kit has no inductor
model. The switching quad is relieved by PMOS current injectors that conduct only near each LO
crossing. The top cell rxmix joins the core with injectors to its constant-gm bias cell
rxmix_bias. This page describes the parts that are built and states the rules that bind the parts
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
GRN, T, XP, XN, GLP and GLN, and in rxmix_core GIP, GIN, SA, SB, IA1, IC1, IB1 and ID1), so that
the merged netlist of ``make extract`` keeps the names that the testbenches probe. Each label is a
point on metal drawn for that net, clear of vias. The XP and XN labels sit at the west ends of
their buses, away from the injectors' drain vias, so that the open-injector fault still leaves the
drain bus of injector A (the drains of MPA2 and MPA4) on a net of its own. ``layout/extract.tcl``
stops when a net of the schematic is missing from the merged netlist.

In the quad, GLP takes the Metal3 gate line beside the source strap in both rows and GLN the line
beside the drain strap, and the XP trunks run on over the lower row to the top of the XN strap as
the XN trunks do. Each LO gate then couples to XP and XN alike. A difference between the two
would reach the IF as an offset, because the switches commutate the LO feedthrough on XP and XN
to DC. Without injectors the XN bus lies next to the GLP line alone, so the plain core keeps its
quad 4 um above that bus. On the merged extractions of ``make layout extract``, GLP couples
9.33 fF to XP and 9.74 fF to XN and GLN 4.37 and 4.36 fF in the plain core, and 9.20 and 9.17 fF
and 4.33 and 4.30 fF in rxmix_core.

Sizing
------

``ascsize size design/rxmix.toml`` takes ID/W at each device's gm/ID, L, VDS and VSB from the
tables at the typical corner, and rounds the width to fingers of exactly the tables' sweep width
(5 um) in multiples of four, so that each device splits into two halves of even finger count. The
fingers are kept at the sweep width because the kit's models carry a strong narrow-width effect:
near threshold at L = 0.5 um, a 9.76 um finger draws 26 % more current per um than a 5 um one
(ngspice operating points at VGS = 0.36 V, VDS = 0.2 V, tt), which a per-width scaling of the
tables would miss.

The sizing runs every corner at 1.08, 1.2 and 1.32 V, the supplies of ``[headroom]`` in
``design/rxmix.toml`` and both ends of the specification's supply range. The tail current and the
levels of the core's nodes come from the model of the bias cell at each of them (Bias cell,
below), with each resistor's corner sheet resistance, tc1 and tc2. The tail level and the
switch-source level come from one resistor string and are the same at every supply, and the
core's own tail node follows from VCMRF and the pair's VGS. The load drop is the largest that
keeps the switches saturated at every corner at 1.2 V and above, with one switch carrying its
pair's whole current, up to 0.40 V at the sizing corner (``load_drop_max``). At 1.08 V a switch
may sit up to 0.10 V inside triode at the LO peak, where it is fully on and its drain conductance
adds to the loads' (``low_supply_switch_margin`` in ``design/rxmix.toml``). MT must stay
saturated at every supply.

The switch-source level is that of the node at the LO crossings, where both switches of a pair
carry half its current, and the VCMLO replica holds it. Between the crossings the node follows the
higher switch gate, so its mean over an LO period lies higher (column MG drain of the section
Headroom of the sizing report). That mean is MG's drain: ``ascsize size`` sizes MG there, with the
quad solved over the LO period at the sizing corner, and judges MG's margin there. At the
crossings MG falls briefly into triode, where the commutation gives the RF current no weight, and
the same section gives that margin beside the mean one. The replica MGR in the bias cell runs at
the crossing level and sits in triode as well. The level is 0.30 V at the sizing corner. At
0.40 V, which kept MG saturated at the crossings, the switch that carries the pair current near
the LO peak had too little of a 1.08 V supply at 125 C, and the gain fell under the
specification's 6 dB there (Crossings, below).

The gain prediction is the ideal commutating gain (2/pi) gm RL times five losses, each from the
tables at that corner and supply:

* the switch-source node, where the MG drain, two switch sources, the limit device's drain in
  rxmix_core and the layout's wiring shunt the RF current away from the switches' input
  conductance at the crossing;
* the drain loss, the RF current that the switches leave on the switch-source node because
  their drain conductance works against the IF nodes at RF;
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
Its section "Tail current against the supply" predicts tail_dev_pct at the four supplies of the
tail_supply row at every corner, from the bias cell's model with the reference current solved at
each supply and the switch-source level of the running LO (Top cell, below).

The output conductance and the drain loss are found over an LO period at 64 phases. The
switch-source node is integrated over LO periods against its capacitance, with the pair current
drawn from it, until it repeats. At 5 GHz it cannot follow the quad, so it dips less at the
crossings than a node solved phase by phase and sits higher on average. At each phase the
conductance of the differential IF mode is taken from the tables' gm, gmb and gds of both
switches, with the MG drain conductance and, in rxmix_core, the injector's conductance at IF on
the source node. The mean over the period shunts the loads. The injector's conductance at RF,
which the switch-source node carries, passes through the capacitance of its inner nodes, which is
all but open at IF.

The drain loss comes from the same phases. With differential RF both IF nodes carry the RF
current that the conducting switches pass, so where one switch of a pair carries more than the
other, its drain conductance works against the IF node's impedance at RF (the loads, the IF load
and the switches' drains), and the switch takes less current from its source node. The loss is
the node's share with this drain term over its share with the drains held, each phase weighted
by the absolute cosine of the LO phase as commutation passes it to IF. The node itself stays at
the crossing. A node taken phase by phase with the drains held was tried, and it read lower than
the bench at every corner and supply.

The supply reaches the gain through the IF level. The predictions at 1.08 and 1.32 V take the
tail current, the levels, the LO amplitude and the injector's check at that supply, so the IF
level is that supply's less the load drop. Less headroom brings the switch that carries the pair
current towards triode at the LO peak, where its drain conductance rises steeply. This raises the
quad's output conductance and the drain loss together, most at the hot corners at 1.08 V. The
report's section "Gain and its losses" (``ascsize size design/rxmix.toml``) gives both at each
supply. ``tests/test_switch_quad.py`` checks the output conductance against an ngspice run of one
switch pair at frozen LO phases at ff_hot at 1.2 and 1.08 V, the settled switch-source node
against a transient of one pair, and the drain loss at the LO peak against frozen-phase AC runs
of the quad at 1.08 V.

The sizing report gives two gains. The gain carries the wiring that the merged extraction of the
layouts found (``design/rxmix.toml``, section wiring): 150 fF on each switch-source node, 41 fF
more there in rxmix_core for the injector's drain bus, and 70 fF on each RF gate. It stands for
the extracted cell. The schematic gain leaves the wiring out and is compared with the conv bench
on the schematic netlists.

``make compare`` (``ascsize compare design/rxmix.toml --supply-ends``) runs the conv bench on
the schematic netlists of both cores at all five corners, at each corner's own supply and at both
ends of the specification's supply range, with the bias predicted for that supply as ideal bench
sources. It runs the sign-off conv deck on the schematic of the rxmix top at the same supplies,
whose bias comes from its own bias cell, and adds the comparison to the sizing report's section
"Prediction against the conv bench". ``--supply`` picks supplies one by one. In the run of this
sizing (``make size compare``) every drawn cell lies within 1 dB at every corner and all three
supplies. The largest miss is at ff_hot and 1.08 V, where the prediction reads high, and the top
with its bias cell follows rxmix_core with ideal sources closely, so the bias cell sets the levels
that the sizing predicted. The study cell rxmix_core_series reads just over 1 dB high at ff_hot
and ff_cold at 1.08 V; it is not drawn and no test holds it. ``python3 doc/study/gain_stages.py``
splits the bench's gain with the drain currents of MG1, MG2 and the switches into the coupling,
the transconductance with the switch-source node, and the output stage.

The first form of the prediction missed the hot corners by 1.1 to 1.8 dB (5.41 dB simulated at
ff_hot against 6.82 dB predicted for the plain core of the first sizing). It had no output
conductance, and it added the layout's wiring in the comparison with the schematic, so the two
errors cancelled at tt. The same bench at ff_hot with the supply raised to 1.4 V and the same
bias, which gives the switches 0.2 V more, gained 0.78 dB, and its output stage lost 0.46 dB less
(``python3 doc/study/gain_stages.py --cell rxmix_core_plain --corner ff_hot --supply 1.4``).

``ascsize compare design/rxmix.toml --extracted --cell rxmix_core_plain --cell rxmix_core --cell
rxmix`` runs the same benches on the merged netlists of ``make extract`` and sets them beside the
gain with the wiring (section "Prediction against the conv bench after extraction" of the sizing
report). The wiring in ``design/rxmix.toml`` (section wiring) is the capacitance that the merged
extraction of this layout holds on XP and XN (150 fF in the plain core, 191 fF with the
injector's drain bus) and on the RF gates (70 fF). In its run on the present design every cell
lies within 1 dB at every corner, and the prediction reads high at ff_hot, where the wiring costs
the bench more than the model gives it. ``tests/test_gain_prediction.py`` holds both comparisons
to 1 dB.

The conv deck of the top on the merged netlist (``signoff run signoff/rxmix.toml``, current row)
draws 4.69 mA at tt and 5.89 mA at ff_hot from VDDM and VDDB together, against the prediction in
section Rows at 1.2 V of the sizing report.

Core with injectors (rxmix_core)
--------------------------------

rxmix_core is the plain core with one PMOS current injector on each switch-source node. In the
injector of XP the limit device MPL1 (gate VB) runs from VDDM to the node SA, which feeds two
half-width stacks into XP in both LO orders: MPA1 (gate GIP) over MPA2 (gate GIN) through IA1, and
MPA3 (gate GIN) over MPA4 (gate GIP) through IC1. The injector of XN is its mirror image, MPL2, MPB1
to MPB4, SB, IB1 and ID1. A stack conducts only while both of its LO devices do, which is near each
LO crossing. ``xschem/gen_core.py`` also writes the first design, one series stack on each side
(MP3, MP4 and the limit device MP1 at the tail node), as the study cell rxmix_core_series, and
``design/rxmix.toml`` (section injector, arrangement) chooses which of the two is rxmix_core. CINJ1
and CINJ2 couple LOP and LON to GIP and GIN, and rhigh resistors of the gate-bias size set their
level from VCMINJ. The loads are rppd resistors like the plain core's, longer by the share of the
pair current that the injector supplies, so that the IF level at tt equals the plain core's. Both
cores come from one device list in ``xschem/gen_core.py`` and differ only in the injectors and the
load length.

.. list-table:: Ports added to those of the plain core
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VB
     - input
     - gate of the limit devices MPL1 and MPL2
   * - VCMINJ
     - input
     - injector gate level, through the injector bias resistors

The injector is sized by its charge per crossing at tt, which ``design/rxmix.toml`` sets for each
arrangement (75 fC for the both-orders injector, 60 fC for the series stack). Every position of a
stack (the limit device and each LO position) has the same width at L = 0.13 um, and each LO
position is split into the two half-width devices of the two stacks. ``ascsize size`` runs the
2 ns check below at tt, scales the widths by the ratio of the asked to the simulated charge, rounds
them to even counts of 5 um fingers and runs again, at most six times. The run carries the wiring
that extraction of the layout found on each node (section wiring of ``design/rxmix.toml``). The
result and its charge are in section Injectors of the sizing report (``ascsize size
design/rxmix.toml``). CINJ is five times the gate capacitance of the LO devices on one LO side,
and the study cell rxmix_core_series shares it. VCMINJ and VB come from the bias cell's
diode-connected PMOS replicas at the supply, so they follow the PMOS threshold over the corners and
the supply. The VB replica runs at 25 uA/um, the density chosen by the injector study below, so
the limit device at VDDM sets the injector's current between crossings.

The series stack's VCMINJ puts 0.70 V across the LO devices at the crossing, so the device that
turns off reaches its threshold only near the LO peak, not after a quarter of the LO swing. A
quarter-swing level (VCMINJ near 0.60 V at tt) was rejected for it: at the same width it gives
less than half the charge (0.255 mA against 0.487 mA average), and its current between crossings
at 5.1 GHz is higher still (81 % of the peak against 77 %, ``doc/study/injector_reach.py``). The
both-orders injector keeps the same VCMINJ.

The layout of rxmix_core (``layout/rxmix_core.tcl``) sets the injector's procedures and then runs
the plain core's script, so both cores are drawn by the same code. The injectors sit in one row
between the switch-source buses and the quad, in the order DPa, MPA2, MPA1, MPL1, MPA3, MPA4,
MPB4, MPB3, MPL2, MPB1, MPB2, DPb, with injector B mirrored about the centre line. The row lies in
an N-well inside an N+ ring tied to VDDM, within the inner P+ ring of the core. Each device has one
Metal3 strap below its centre line and one above. SA and the lower drains take the lower straps,
so SA runs as one strap over MPA1, MPL1 and MPA3, and each node between two LO devices as one
upper strap over its two devices. The limit device's supply strap lies between those of IA1 and
IC1 and reaches the ring on Metal5. The gate lines of GIP and GIN leave the row to the east, where
CINJ1 and CINJ2 sit above and below the LO capacitors and the injector bias resistors and the VB
and VCMINJ trunks share a channel with the LO feeds, away from the RF and IF wiring.

The lower drain straps of an injector lie at the two ends of its half of the row and join one
Metal5 bus, and a single Metal4 riser takes that bus to the XP or XN bus through one via, drawn by
one line of the script, which the open_injector_lvs fault removes. The stacks onto the straps and
the riser sit in gaps between the quad's Metal4 trunks that are free on both sides of the centre.
Every width is read from the sizes, and each finger count must be even. With the committed sizes
(limit devices of 120 um in 24 fingers, LO devices of 60 um in 12) the cell is 249.12 by 171.39 um
(``make layout``). Its merged extraction (``make extract``) holds 26 to 27 fF of wiring on each of
IA1, IC1, IB1 and ID1, 56 and 57 fF on SA and SB, and 191 and 190 fF on XP and XN, which the
wiring entries of ``design/rxmix.toml`` carry into the sizing.

The same script was run on the committed sizes with other injector entries, as
``tests/test_layout_injectors.py`` does. It drew the cell with limit and LO devices of 12 and 6,
16 and 8, 20 and 10, 24 and 12, 28 and 14, 30 and 16, 20 and 16, and 40 and 10 fingers. With LO
devices of 4 fingers it stops, because the drain strap next to the centre leaves no gap between
the quad trunks for its stack. In copies of the project with 12 and 6 and with 30 and 16 fingers in
``design/sizes/rxmix.toml``, ``signoff run signoff/rxmix.toml --only drc,lvs`` passed every cell
that was drawn. One row of both injectors fits the top's 250 um up to limit devices of 24 fingers
with LO devices of 12 (249.12 um wide). At 150 and 80 um (30 and 16 fingers) the cell is 271.56 by
171.56 um, so those sizes need another arrangement, such as one row for each injector.

Injector check
--------------

For each corner at 1.08, 1.2 and 1.32 V, ``ascsize size`` runs a 2 ns transient of one stack into
a tail node held at its tabled voltage, with its own run folder, one ngspice thread and a fixed
seed. The LO devices' gates swing about VCMINJ by the amplitude that the sizing predicts at the
injector gates. Over the last two LO periods the check takes the average current, the peak, the
current at the crossings and the current between crossings, which is the largest current in the
middle quarter of each interval between two crossings. A pulse that lags its crossing by a
quarter period lands in that window. An injector whose current between crossings exceeds 10 % of
its peak is refused, and the sizing report marks it as a predicted miss. The report also gives
the two internal nodes, from the tables at the run's mean node voltages plus the wiring, against
0.3 pF.

The average current sets the share f of the pair current, the load length and the switch current
at the crossing in the gain prediction. ``tests/test_gain_prediction.py`` holds the injector's
average and peak current into XP in the conv bench of rxmix_core at tt, on the schematic without
wiring, to the check's. For the both-orders injector, the nodes the 0.3 pF limit applies to are
the nodes between two LO devices. The limit device's drain stores the pulse charge and is reported
beside them.

The check refuses both arrangements at every corner and supply (section Injectors of the sizing
report, which gives the current between crossings, the average share and the internal nodes of
each). ``python3 doc/study/injector_reach.py`` records three further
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

The limit is out of reach for any injector whose current holds only a DC part and a part at twice
the LO frequency. Such a current, never negative and peaking at both crossings, is at best the
raised cosine (1 + cos(4 pi phi)) / 2 of the LO phase phi in periods, and at the edges of the
middle quarter of each interval between crossings (phi = 3/16) it keeps (1 + cos(4 pi x 3/16)) / 2
= 0.146 of its peak. Holding the middle quarter under 10 % therefore needs current harmonics at four times the
LO frequency (20.4 GHz) and above. ``python3 doc/study/injector_harmonics.py`` runs the check of
the series stack and of the both-orders candidate at the five corners at 1.2 V, and prints
gm / (2 pi cgg) of each both-orders device from the tables at L = 0.13 um and at the node
voltages of the run at each crossing, at tt and ss_hot. Every device lies below 20.4 GHz there.
The comparison shows only that the harmonics that the limit needs lie above the fT that the
injector devices have at the bias of the check. It does not bound the current: fT is a
small-signal figure at one operating point, while the pulse is a large-signal event, and the
kit's lv PMOS reaches 20.4 GHz with a larger VSG and VDS together, whose least values the script
prints as well.

The check also gives the trough (the least current over the last two LO periods) and the lag of
the peak behind each crossing. The LO sources of the check deck cross at phase 0 and 0.5 of the
LO period, which the switch gates share, and the lag is the time of the largest current in the
half period centred on a crossing less the time of that crossing, so a peak ahead of its crossing
reads negative. The reported lag is the mean over both crossings, and each crossing's own lag,
peak and charge are kept beside it.

Injector study
--------------

The series stack pulses unequally at the two crossings of each LO period at 5.1 GHz: its inner
node charges while the lower LO device is off and empties at the crossing that turns that device
on. At the series stack's own drive at tt (VB = VCMINJ = 0.482 V) it gives about 48 and 67 fC in
the half periods around the two crossings, on a large constant current
(``tests/test_injector.py``, test_series_stack_pulses_at_one_crossing_of_two). Each switch pair
then gets more injection at one of its two switching events, and the switches commutate the LO
part of the injected current to DC. The both-orders injector (limit device at VDDM, two
half-width stacks in opposite LO orders) pulses at both crossings alike, so that part cancels.
``python3 doc/study/injector_study.py`` sets both into the rxmix schematic netlist with its bias
cell and scans the width per position and the VB replica's density (MVB and its sink MSB). Each
point runs the sign-off conv deck at the five corners, the sign-off offset deck without mismatch
at the five corners, the conv deck at ff_hot and 1.08 V and the 2 ns check at each corner. The
loads stay those of the drawn core. The core width is estimated from drawn layouts of the same
row. The densities are nominal, 10 uA per sink finger, and the sizing report gives the bias
cell's own. The tables below were printed by ``python3 doc/study/injector_study.py --tables``
from the run of ``python3 doc/study/injector_study.py --jobs 4`` on the committed design.

.. list-table:: Injector study at tt: VB at the schematic operating point and predicted, the check at the schematic operating point, and the systematic IF offset over the five corners
   :header-rows: 1

   * - Point
     - VB (V)
     - Charge per crossing (fC)
     - Trough / peak
     - Between / peak
     - Lag (ps)
     - Systematic offset (mV)
     - Nodes between LO devices (pF)
     - Limit drain node (pF)
     - Core width (um)
     - Gain at ff_hot, 1.08 V (dB)
   * - series, 100 um
     - 0.468 / 0.482
     - 65.4
     - 0.28
     - 0.72
     - 16.9
     - -45.70 to -20.10
     - 0.276
     - none
     - 233
     - 4.84
   * - both orders, 100 um, 10 uA/um
     - 0.601 / 0.618
     - 52.3
     - 0.25
     - 0.61
     - 11.8
     - -0.00 to 0.00
     - 0.129
     - 0.281
     - 237
     - 2.03
   * - both orders, 100 um, 20 uA/um
     - 0.524 / 0.540
     - 60.4
     - 0.30
     - 0.61
     - 11.9
     - -0.00 to 0.00
     - 0.131
     - 0.288
     - 237
     - 3.36
   * - both orders, 100 um, 25 uA/um
     - 0.494 / 0.509
     - 62.5
     - 0.31
     - 0.62
     - 12.0
     - -0.00 to 0.00
     - 0.131
     - 0.289
     - 237
     - 3.66
   * - both orders, 120 um, 10 uA/um
     - 0.601 / 0.618
     - 61.9
     - 0.27
     - 0.60
     - 11.5
     - -0.00 to 0.00
     - 0.150
     - 0.326
     - 249
     - 3.34
   * - both orders, 120 um, 20 uA/um
     - 0.524 / 0.540
     - 72.0
     - 0.32
     - 0.61
     - 11.6
     - -0.00 to 0.00
     - 0.152
     - 0.334
     - 249
     - 4.54
   * - both orders, 120 um, 25 uA/um
     - 0.494 / 0.509
     - 74.6
     - 0.33
     - 0.61
     - 11.7
     - -0.00 to 0.00
     - 0.153
     - 0.336
     - 249
     - 4.81
   * - both orders, 150 um, 10 uA/um
     - 0.601 / 0.618
     - 79.7
     - 0.30
     - 0.59
     - 11.1
     - -0.00 to 0.00
     - 0.192
     - 0.405
     - 272
     - 4.88
   * - both orders, 150 um, 20 uA/um
     - 0.524 / 0.540
     - 94.7
     - 0.35
     - 0.60
     - 11.2
     - -0.00 to 0.00
     - 0.195
     - 0.415
     - 272
     - 6.28
   * - both orders, 150 um, 25 uA/um
     - 0.494 / 0.509
     - 98.6
     - 0.36
     - 0.61
     - 11.3
     - -0.00 to 0.00
     - 0.195
     - 0.417
     - 272
     - 6.63

.. list-table:: Injector study at five corners: rxmix schematic conv gain (dB) and the switch pair's current at the crossing, averaged over both crossings (mA)
   :header-rows: 1

   * - Point
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - series, 100 um
     - 10.38 / 1.18
     - 8.90 / 1.03
     - 11.76 / 1.14
     - 7.71 / 1.27
     - 10.92 / 1.37
   * - both orders, 100 um, 10 uA/um
     - 9.82 / 1.21
     - 8.57 / 1.06
     - 11.84 / 1.00
     - 5.45 / 1.52
     - 9.53 / 1.48
   * - both orders, 100 um, 20 uA/um
     - 10.20 / 1.12
     - 8.84 / 0.97
     - 11.89 / 0.96
     - 6.44 / 1.34
     - 10.22 / 1.35
   * - both orders, 100 um, 25 uA/um
     - 10.28 / 1.10
     - 8.90 / 0.95
     - 11.90 / 0.95
     - 6.69 / 1.29
     - 10.39 / 1.31
   * - both orders, 120 um, 10 uA/um
     - 10.20 / 1.08
     - 8.81 / 0.94
     - 11.84 / 0.90
     - 6.38 / 1.31
     - 10.26 / 1.30
   * - both orders, 120 um, 20 uA/um
     - 10.47 / 0.97
     - 8.97 / 0.83
     - 11.87 / 0.84
     - 7.50 / 1.10
     - 10.98 / 1.15
   * - both orders, 120 um, 25 uA/um
     - 10.51 / 0.94
     - 8.99 / 0.81
     - 11.87 / 0.83
     - 7.76 / 1.05
     - 11.13 / 1.11
   * - both orders, 150 um, 10 uA/um
     - 10.44 / 0.84
     - 8.84 / 0.72
     - 11.73 / 0.72
     - 7.83 / 0.97
     - 11.22 / 1.00
   * - both orders, 150 um, 20 uA/um
     - 10.47 / 0.67
     - 8.77 / 0.58
     - 11.69 / 0.63
     - 8.63 / 0.69
     - 11.59 / 0.79
   * - both orders, 150 um, 25 uA/um
     - 10.45 / 0.63
     - 8.73 / 0.54
     - 11.67 / 0.61
     - 8.71 / 0.62
     - 11.62 / 0.73


Every both-orders point has no systematic offset on the schematic, and each lowers the switch
pair's current at the crossing against the series stack. The width sets the gain through the
share of the pair current, and the row sets the width. At 100 um the gain at ff_hot falls by 1.0
to 2.3 dB against the series stack, because the LO devices cannot deliver the series stack's
share at the bias cell's VCMINJ. At 150 um the gain rises, but one row of both injectors is then
about 272 um wide against the top's 250 um. At 120 um and 25 uA/um the gain is at or above the
series stack's at every corner on the schematic, the core is 249.12 um wide, and the nodes between
LO devices stay near 0.15 pF.

The both-orders injector at 120 um per position and a VB replica of 25 uA/um is adopted. The
switch pair's current at the crossing falls against the series stack at every corner (section
Switch pair current at the crossing of the sizing report, ``make compare``). On the merged top the
first layout of the quad still left a systematic offset of +3.4 to +7.0 mV without mismatch. It
was not the injector's: the plain core's own merged extraction gave +3.6 mV at tt with ideal bias,
averaging each extracted coupling capacitor with its mirror image took it to zero, and the
couplings of the switch gates to the two switch-source nodes carried it (GLP to XP 8.90 fF against
GLP to XN 6.23 fF, GLN to XN 9.37 fF against GLN to XP 3.99 fF). The quad's gate lines were
rerouted so that each LO gate couples to XP and XN alike (Plain core above), and the merged top
now reads -0.38 (ff_hot) to -0.62 mV (ss_cold) without mismatch, from the sign-off offset deck on
``build/merged/rxmix.spice`` at each corner. The sign-off rows of the merged top are in the table
of the top cell.

Noise budget
------------

The white-noise floor of the SSB noise figure counts the source and the termination as seen at
the pins, the MG pair's drain noise from the tables referred to the pins through the RF coupling,
the switches' drain noise for the share of the LO period in which both switches of a pair
conduct, and the loads referred through the predicted gain. Both sidebands of the source, the
termination and the pair reach the IF, while the switch and load noise arise at the IF. Flicker
noise is left out, so the floor can only read low. The floor of both cores at tt stands in the
nf_ssb rows of the section "Rows at 1.2 V" of the sizing report (``ascsize size
design/rxmix.toml``), computed with the gain that carries the layout's wiring and the quad's output
conductance, and it lies over the specification's 10.6 dB stretch limit. Before the prediction
carried those two (13.8 dB at tt),
raising the termination to 2 x 35 ohm lowered the floor to 12.6 dB but left s11 only 1.5 dB
inside its limit at the worst corner before any pad or wiring capacitance, and MG at gm/ID 18 gave
13.2 dB with a switch-source node of 0.90 pF, so the termination stays at 2 x 25 ohm and MG at
gm/ID 14. Those two options were not run again with the present prediction.

Bias cell (rxmix_bias)
----------------------

rxmix_bias is a constant-gm reference with a start-up circuit, a PMOS mirror tree, two regulated
replicas and two PMOS level replicas. It runs from VDDB and sets every bias input of the core.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDB
     - supply
     - bias supply, 1.2 V
   * - VSS
     - ground
     - ground and substrate
   * - VTAIL
     - output
     - gate of MT
   * - VCMRF
     - output
     - RF gate level
   * - VCMLO
     - output
     - switch gate level
   * - VB
     - output
     - gate of the limit devices MPL1 and MPL2
   * - VCMINJ
     - output
     - injector gate level

The reference is a beta multiplier of MRN1 and MRN2 (ratio 8, L = 1 um, gm/ID 22 at the sizing
corner) with MRP1 and MRP2 as its PMOS mirror. Its resistor is eight rsil segments in series with
a short rppd part. ``ascsize size`` scans the rsil share and takes the one that gives the
flattest load drop over the five corners: 95 % rsil, 7.52 kohm at tt, with the largest drop 1.286
times the smallest. The unit current I0 is 10.75 uA at tt, 8.83 uA at ss_cold and 13.43 uA at
ff_hot, and the core's tail follows it at 3.43 to 5.19 mA over the corners at 1.2 V.

Every mirror output is a whole number of units of I0 from PMOS devices at L = 1 um that share the
gate PB:

.. list-table:: Mirror tree
   :header-rows: 1

   * - Device
     - Units of I0
     - Feeds
   * - MPA
     - 12
     - the VCMRF stack
   * - MPB
     - 2
     - the resistor string
   * - MPC
     - 7
     - the MT replica and its shunt
   * - MPD
     - 2
     - the sink reference MND
   * - MPT, MPL
     - 1 each
     - the tails of the two amplifiers

The resistor string carries MPB's current from SREF through RSTR to TR and on through RTR, which
also carries the VCMRF stack's current, to VSS. TR is the tail level and SREF the switch-source
level. Both are rppd drops of an rsil current, so they hold over the supply and move over the
corners as the rppd to rsil ratio and temperature move them (section Bias cell of the sizing
report).

VCMRF comes from the MG replica MGR, which stands on TR and is diode-connected through the switch
replica MSR above it: MPA's current enters at VCMRF, the drain of MSR, whose gate is VCMLO, and
MSR's source SR is MGR's drain. MGR then runs at the core's current density and at the VDS that
MG has at the LO crossings, with no current source under it. VCMLO comes from the amplifier MA1 to MA8, which compares SR with SREF
and drives the gate of the PMOS feed MF from VDDB to VCMLO, with MFS as its sink and CC (20 by
20 um cmim) from VCMLO to MF's gate as its Miller capacitor. The loop holds the replica's switch-source node at the
string's level, so VCMLO follows the switch's VGS over the process. The feed drop of every corner
and supply is in the section Bias cell of the sizing report.

VTAIL comes from the amplifier MB1 to MB4, which drives the gate of the MT replica MTR (four of
MT's fingers, 1/62 of MT) so that its drain FR sits at TR. MTR therefore runs at the tail level
with six units, while RFR takes the seventh unit of MPC at the same level. VB and VCMINJ come from
diode-connected PMOS replicas MVB and MVI from VDDB, each pulled down by a sink (MSB, MSI)
mirrored from MND at the density that the injector's sizing asks for.

``ascsize loops`` opens each loop at a gate with a probe source that keeps the operating point,
and runs an AC loop gain at every corner and at 1.2 V and 1.08 V (Makefile target ``loops``,
section "Amplifier loops of the bias cell" of the sizing report). The VTAIL loop is opened at the
gate of the amplifier's sensing input (MB1 on FR) and the VCMLO loop at the replica switch's gate
(MSR on VCMLO). The VCMLO loop was first opened at MA2 on SR as well. With the switch level at
0.30 V, MGR sits in triode and VCMRF follows SR, so the reference input SREF moves with SR through
MPA's output conductance and the string. Opened at MA2, the loop then read 180 deg at 1 kHz,
although the operating point holds SR on SREF, and one cut through MSR's gate carries both paths.
The section gives the margins of the present sizing.

The start-up circuit is MSU1 (1 by 1 um NMOS), which pulls PB low while its gate X is high, the
capacitor CSU (10 by 10 um cmim) from X to VDDB, and MSU3 (5 by 1 um NMOS, gate NB), which holds X
at VSS once NB rises. A rising supply lifts X through CSU, so MSU1 pulls PB down until the loop
carries current. Nothing holds X up at a steady supply. Once the loop runs, X sits at VSS, no
current flows from VDDB into the start-up, and MSU1 only leaks into PB. The start-up built before
held X up with a weak PMOS instead of CSU (MSU2, 0.15 by 10 um, gate at VSS), which drew 0.28 to
1.06 uA whenever the supply was up.

``tests/test_startup.py`` measures the start-up's current at the working state of the rxmix
schematic at the five corners and at 1.08, 1.2 and 1.32 V. It puts a 0 V source on every terminal
by which a start-up device reaches the rest of the cell (PB, NB and VDDB) and on the drain of
MRN1, whose current is I0, and fails when the start-up draws 1 % of I0 or more. The largest draw
is 34.6 nA (0.24 % of I0) at ff_hot and 1.32 V, which is MSU1's leakage into PB. Every other
corner stays at 3.2 nA or less.

Start-up study
~~~~~~~~~~~~~~

``python3 doc/study/startup.py`` runs the start-up bench's two ramps on the rxmix schematic with
three start-up circuits at the five corners and at 1.08, 1.2 and 1.32 V. The circuits are the
former pull-up, the capacitor as built, and none (MSU1's drain at VSS, as in the no_startup
fault). Each run takes its reference from an operating point held at the working state, as the
bench does. ``python3 doc/study/startup.py --held`` repeats the cold corners with 1 Mohm from NB
to VSS, a leak that holds the reference at zero current when nothing starts it, and tries CSU at
5 and 3.5 um at ss_cold and 1.08 V. The last runs took 855 and 419 CPU-seconds in ngspice.

.. list-table:: Start-up circuits on the rxmix schematic, largest figures over the corners and supplies run
   :header-rows: 1

   * - Start-up
     - NB held by 1 Mohm
     - settle_ns, 1 us ramp
     - settle_ns, 100 us ramp
     - Drawn once running
   * - pull-up MSU2
     - no
     - 46 (ss_cold, 1.08 V)
     - 0
     - 1063 nA (ff_cold, 1.32 V)
   * - CSU 10 um (built)
     - no
     - 0
     - 0
     - 34.6 nA (ff_hot, 1.32 V)
   * - none
     - no
     - 3408 (ss_cold, 1.08 V), 1751 at 1.2 V
     - 0
     - none
   * - pull-up MSU2
     - ss_cold, ff_cold
     - 48 (ss_cold, 1.08 V)
     - 0
     - as above
   * - CSU 10 um (built)
     - ss_cold, ff_cold
     - 0
     - 0
     - as above
   * - none
     - ss_cold, ff_cold
     - never (ss_cold at every supply)
     - never (ss_cold at every supply, ff_cold at 1.08 V)
     - none
   * - CSU 5 um
     - ss_cold, 1.08 V
     - 0
     - 0
     - not run
   * - CSU 3.5 um
     - ss_cold, 1.08 V
     - 85
     - never
     - not run

Without a start-up the reference still starts in these runs, unless NB is held. The reference pair
runs in weak inversion with a ratio of 8, so at currents far below I0 the resistor's drop is small
and the loop gain is close to the ratio. Leakage and the coupling of the supply ramp are then
enough to start it, slowly at the cold corners, where the leakage is least. The capacitor start-up
starts the held reference at both cold corners, every supply and both ramps, as the pull-up did,
and draws only leakage once the loop runs. CSU is sized by the held runs at ss_cold and 1.08 V. At
3.5 um the held reference no longer starts after the 100 us ramp, at 5 um it still does, and 10 um
gives four times that capacitance against the leakage of MSU3 and the wiring capacitance of X in
the layout. The reference needs no start-up at the hot corners in these runs (none: 0 ns after both
ramps at ss_hot and ff_hot), so MSU3's leakage there, the concern against a capacitor before it was
built, does not decide the start.

The sizing report's section "Bias cell" gives the currents, every node voltage and the
saturation margins of the bias cell's devices at every corner and supply. ``tests/test_bias.py``
compares it with an operating point of the rxmix schematic at the five corners at 1.2 V. The run
of this sizing gave:

.. list-table:: Operating point of the rxmix schematic against the prediction, 1.2 V
   :header-rows: 1

   * - Corner
     - Tail current simulated (mA)
     - Tail current predicted (mA)
     - Bias cell simulated (mA)
     - Bias cell predicted (mA)
     - Largest node error (mV)
   * - tt
     - 4.205
     - 4.158
     - 0.458
     - 0.437
     - 15 (VB)
   * - ss_hot
     - 3.691
     - 3.652
     - 0.402
     - 0.385
     - 13 (VB)
   * - ss_cold
     - 3.453
     - 3.430
     - 0.367
     - 0.357
     - 9 (VB)
   * - ff_hot
     - 5.281
     - 5.186
     - 0.584
     - 0.548
     - 24 (VCMLO)
   * - ff_cold
     - 5.010
     - 4.921
     - 0.547
     - 0.515
     - 18 (VB)

The tail current lies within 1.8 % of the prediction at every corner against the test's 5 %, the
bias cell's own current within 6.6 % against 10 %, and every node within 24 mV against 30 mV. The
supply current that the sizing predicts at ff_hot stands against the plan's budget of 7.5 mA in
the same section of the report.

The fixed levels of ``design/rxmix.toml`` (section headroom) set the string at the sizing corner
only. At other corners and supplies the levels are those of the bias cell, and the replicas carry
the core's VGS into VTAIL, VCMRF and VCMLO. MT stays saturated at 1.08 V at every corner, by
0.007 V at ss_hot, its least (Headroom in the sizing report), and the thin margins are listed
under ascsize:sizing:headroom.

The layout (``layout/rxmix_bias.tcl``) is as wide as the core and sits under it. The NMOS devices
stand in rows inside a P+ ring: the reference pair with MRN2 split about MRN1, the amplifiers'
NMOS mirrors, the sinks and the replicas, each group with a dummy at both ends. The PMOS devices
stand in an N-well inside an N+ ring tied to VDDB: the mirror tree split in halves mirrored about
the centre with MRP1 and MRP2 innermost, the amplifiers' input pairs interleaved as ABBA, and the
feed, loads and level replicas. The rsil string has a dummy segment at each end, with the rppd
resistors beside it, CSU east of them and CC at the east end. Each capacitor's top plate reaches a
feed west of it on TopMetal2, and CSU's bottom plate joins the N-well ring of VDDB through a link
stub. The cell routes itself on Metal3 to Metal5. Each
output leaves the north edge on a short Metal4 column under the core's pin, drops to a Metal5 track
of its own under the outer ring, and joins its net's track through a link stub at any free x, so
that no output column crosses a device row. A sweep of 200 made-up sets of core pin positions,
run with scripts that are not kept in the repository, routed every one. Where no room is left the
router stops with a message that names the blocked track or link.

Top cell (rxmix)
----------------

rxmix holds rxmix_core and rxmix_bias, with VDDM for the core and VDDB for the bias cell. Its
ports are those of the plan's top cell: VDDM, VDDB, VSS, RFP, RFN, LOP, LON, IFP and IFN.
``xschem/gen_top.py`` writes the symbols of both cells and the top schematic from the cells' port
lists. The layout (``layout/rxmix.tcl``) places the bias cell at the origin and the core over it,
with a VSS strip over both cells' rings between them, and straps each of the bias cell's north
pins to the core's south pin of the same net. The RF, LO and IF pins stay where the core puts
them. The bias cell is 248.95 by 44.45 um and the top 249.12 by 217.84 um (``make layout``),
inside the plan's 250 by 250 um.

The sign-off benches (``xschem/tb_conv.sch``, ``xschem/tb_sparam.sch``, ``xschem/tb_twotone.sch``
and ``xschem/tb_p1db.sch``, decks in ``build/bench`` from ``make benches``) drive the top from the
specification's sources and read the gain, the summed supply current of VDDM and VDDB, s11, the
IIP3 and IM3 slope of each side and P1dB. The two-tone deck runs at reltol 1e-5, which ngspice
takes from the deck's own option line after sign-off's reltol=1e-4. The compression deck steps
one tone with ``alter`` from -40 dBm (the small-signal gain) through eight levels from -22 to
-4.5 dBm and interpolates the 1 dB point linearly in dB. ``signoff run`` judges them on the merged
extraction of the top at the specification's five corners and at the two crossings that
``signoff/rxmix.toml`` adds (Crossings, below):

.. list-table:: Sign-off rows of rxmix on the merged extraction, 1.2 V
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Supply current (mA)
     - s11 (dB)
     - IIP3, lower / upper (dBm)
     - IM3 slope, lower / upper
     - P1dB (dBm)
   * - tt
     - 9.74
     - 4.69
     - -12.99
     - 1.66 / 1.32
     - 2.988 / 2.958
     - -7.97
   * - ss_hot
     - 7.77
     - 4.12
     - -13.41
     - 2.35 / 1.93
     - 2.982 / 2.960
     - -7.23
   * - ss_cold
     - 10.87
     - 3.85
     - -12.85
     - 0.54 / 0.24
     - 2.972 / 2.951
     - -9.03
   * - ff_hot
     - 8.11
     - 5.89
     - -12.88
     - 2.51 / 2.25
     - 3.011 / 2.998
     - -6.96
   * - ff_cold
     - 11.08
     - 5.58
     - -12.37
     - 0.96 / 0.72
     - 3.013 / 2.981
     - -8.75
   * - ss_bcs_hot
     - 8.23
     - 5.49
     - -13.11
     - 2.78 / 2.49
     - 3.001 / 2.987
     - -6.77
   * - ff_wcs_hot
     - 7.73
     - 4.44
     - -13.28
     - 2.42 / 2.00
     - 2.979 / 2.955
     - -7.12

These are the figures of ``signoff run signoff/rxmix.toml`` after ``make size netlist benches
layout extract``, with the switch-source level at 0.30 V. Every row is met, with 1.73 dB of margin
on the gain (ff_wcs_hot), 2.1 mA on the current, 2.37 dB on s11 (ff_cold), 10.2 dB on the IIP3
(ss_cold, upper side), 0.45 on the IM3 slope and 11.0 dB on P1dB (ss_cold). The crossing rows at
1.08 V are in the section Crossings.

The supply bench (``xschem/tb_supply.sch``, bench ``supply``) drives the top with the sources of
the conv bench, the RF sources at zero. Its control block runs two transients of 12 ns in one
deck, the first at the bench supply and the second at 1.2 V after ``alterparam vdd=1.2`` and
``reset``, and takes the mean VDDM current of each over the 40 LO periods that follow the first
21. tail_dev_pct is the first mean against the second, in percent, and the tail_supply row judges
it at 1.08, 1.14, 1.26 and 1.32 V at every corner. ``signoff run signoff/rxmix.toml`` gave on
the merged extraction at the seven corners of the configuration:

.. list-table:: tail_dev_pct of rxmix on the merged extraction (%)
   :header-rows: 1

   * - Corner
     - 1.08 V
     - 1.14 V
     - 1.26 V
     - 1.32 V
   * - tt
     - -4.23
     - -2.05
     - +1.94
     - +3.78
   * - ss_hot
     - -3.92
     - -1.91
     - +1.81
     - +3.52
   * - ss_cold
     - -5.01
     - -2.43
     - +2.29
     - +4.46
   * - ff_hot
     - -3.49
     - -1.69
     - +1.58
     - +3.09
   * - ff_cold
     - -4.33
     - -2.10
     - +1.97
     - +3.85
   * - ss_bcs_hot
     - -4.15
     - -2.02
     - +1.90
     - +3.70
   * - ff_wcs_hot
     - -3.28
     - -1.59
     - +1.51
     - +2.95

The row is met with 5.0 points of margin, the least at ss_cold and 1.08 V. On the design before the
switch-source level was lowered, ``signoff sim signoff/rxmix.toml supply --schematic`` gave every
figure within 0.03 points of the merged ones; it was not run again. The supply reaches the tail through
the reference current of the bias cell. MRP2 has the supply less VGS of MRN1 across it and MRN2 has
the supply on its drain, while MRP1 is a diode, so the beta multiplier's output conductance moves
I0 with the supply, and every mirror of PB follows it. ``python3 doc/study/supply_currents.py``
(operating points of the schematic at tt) shows the current of MRN2, which MRP1 mirrors to the
cell, falling by 3.9 % from 1.2 to 1.08 V, the feed of the MT replica (MPC) by 4.4 % with its own
output conductance, and MT by 4.4 %, while VTAIL moves by 2.3 mV. The LO raises the tail current by
about 1 % (4.233 mA in the schematic bench against 4.195 mA at the operating point, tt and 1.2 V)
and hardly changes its slope. The sizing report predicts the figure at every corner and supply
(``ascsize size design/rxmix.toml``, section "Tail current against the supply"), and
``tests/test_supply.py`` holds that prediction within a fifth of the schematic bench at all twenty
points.

The start-up bench (``xschem/tb_startup.sch``) ramps VDDM and VDDB from 0 to vdd in 1 us and,
after ``alterparam`` and ``reset``, in 100 us, with the LO and RF sources at 0 V behind their
25 ohm and 1 pF on each IF output. Each transient runs 4 us past the end of its ramp with a
maximum step of 5 ns. The loop settles in hundreds of ns and the deck carries no RF, so the 2 ps
step of the other benches is not needed. Before the transients, an operating point at full supply
with ``.nodeset v(xdut.xbias.nb)=0.25 v(xdut.xbias.pb)=0.73`` (the working state at tt) gives the
reference, the VDDM current. The top cell labels PB and NB of the bias cell as xbias_PB and
xbias_NB, the names that sign-off gives xdut.xbias.pb and xdut.xbias.nb in the flat merged
netlist, and ``layout/extract.tcl`` stops when a net that a bench names is missing from it.

The post script ``python3 -m ascsize.measure startup`` reads what the deck writes. It refuses the
run when the reference is below half the sizing's tail current at the same corner and supply
(``build/sizes/rxmix_predictions.json``, written by the same ``ascsize size`` run whose sizes
[[rebuilt]] compares with the committed ones), so a .nodeset that did not hold the loop cannot pass
a dead cell. It also refuses a transient that does not start from zero current, ends less than 4 us
after its ramp or takes a step over 5 ns. settle_ns is the time from the end of the ramp to the
last entry of the VDDM current into the 5 % band around the reference, interpolated at the band's
edge, and both ramps print it under that name. A current outside the band at the end of a run
prints ``settle_ns = failed``, which sign-off takes as a failed measure and so as a missed row.
``signoff run signoff/rxmix.toml`` on the merged extraction gave:

.. list-table:: Start-up bench of rxmix on the merged extraction, 1.2 V
   :header-rows: 1

   * - Corner
     - Reference (mA)
     - Predicted tail (mA)
     - settle_ns, 1 us ramp
     - settle_ns, 100 us ramp
   * - tt
     - 4.205
     - 4.158
     - 0
     - 0
   * - ss_hot
     - 3.691
     - 3.652
     - 0
     - 0
   * - ss_cold
     - 3.453
     - 3.430
     - 0
     - 0
   * - ff_hot
     - 5.281
     - 5.186
     - 0
     - 0
   * - ff_cold
     - 5.010
     - 4.921
     - 0
     - 0
   * - ss_bcs_hot
     - 4.931
     - 3.430 (least)
     - 0
     - 0
   * - ff_wcs_hot
     - 3.969
     - 3.430 (least)
     - 0
     - 0

The sizing predicts the specification's five corners. At the two corners that only
``signoff/rxmix.toml`` adds, the post script holds the reference against the least tail that the
sizing predicts at that supply, which still refuses a loop that the .nodeset left dead.

The VDDM current is within the band before either ramp ends at every corner, so the startup row
is met with its whole 2000 ns. ``signoff run signoff/rxmix.toml --only spec -j 2`` with the
capacitor start-up gave the same startup figures and the other rows within 0.02 dB and 0.01 mA of
the sign-off rows of the top above (6.39 dB of gain at ff_hot). The step was checked on the
slowest case at hand, the no_startup fault at ss_cold (Faults, No start-up): its deck with a 1 ns
step gave 1147.54 ns against 1147.55 ns at 5 ns. ``tests/test_startup.py`` runs the deck on a
behavioural top whose supply current follows the supply through a 500 ns lag, which settles
1078.6 ns after the 1 us ramp by the closed form of a first-order lag and 0 ns after the 100 us
ramp. The post script reads 1078.58 and 0 ns.

Linearity
---------

The sizing report predicts the transconductor's IIP3 from the tables' ID(VGS) of the RF pair with
an ideal tail. ``make linearity`` (``ascsize linearity design/rxmix.toml``) runs the sign-off
two-tone deck on the merged extraction of the top and on its schematic at tt and at the corner
with the lowest predicted transconductor IIP3, which is ss_cold, and adds the section "Linearity"
to the sizing report. In the schematic run a zero-volt source sits in series with each drain of
MG1 and MG2, so the IM3 of the pair's differential drain current at 5.19 and 5.22 GHz gives the
pair's own intercept inside the running top, against the same available input power. The rest of
the chain, the switches and the loads at the IF level, follows from the cascade rule
1/A^2 = 1/A_pair^2 + 1/A_rest^2 on the input-referred intercept amplitudes, which assumes that the
IM3 of both parts adds in phase. The run of this design gave:

.. list-table:: IIP3 of the transconductor and of rxmix, lower / upper IM3 side, 1.2 V
   :header-rows: 1

   * - Corner
     - Transconductor predicted (dBm)
     - Pair in the top (dBm)
     - Schematic at IF (dBm)
     - Merged at IF (dBm)
     - Rest of the chain (dBm)
   * - tt
     - 1.29
     - 2.36 / 2.27
     - 0.91 / 0.63
     - 1.66 / 1.32
     - 6.38 / 5.67
   * - ss_cold
     - -0.25
     - 1.03 / 0.93
     - -0.19 / -0.45
     - 0.54 / 0.24
     - 5.92 / 5.20

The RF pair sets the intercept at both corners. Its own intercept in the top lies 1.1 to 1.3 dB
above the prediction with an ideal tail, and the switches with the loads add IM3 whose
input-referred intercept lies 4 to 5 dB above the pair's. With the switch-source level at 0.40 V
the rest of the chain lay only 1.6 dB (tt) and 3.3 dB (ss_cold) above the pair: the switches'
larger share of the supply at the LO peak made them more linear as well. The merged extraction
reads 0.7 to 0.8 dB higher than the schematic, which fits its lower gain and smaller IF swing, but
the two were not separated further. The two-tone rows of sign-off are in the table of the top cell above.

Offset
------

The offset testbench (``xschem/tb_offset.sch``, deck ``build/bench/offset.spice``) drives the top
as the conv bench does, with the RF sources at zero behind their 25 ohm. It runs a 20 ns transient
from the operating point with a 2 ps maximum step and takes the mean of 1000 (v(IFP) - v(IFN))
over exactly 51 LO periods (10 ns) ending at the stop time, printed as offset_mv. The control
section only sets the thread count. Because the deck holds a ``.meas`` line, ngspice in batch mode
runs its transient after the control section, so a ``run`` there would simulate the deck twice.
Sign-off draws the kit's mismatch with seeds 1 to 40 at tt and judges the mean minus and plus 3
sigma.

The IF nodes settle within a nanosecond, but the bias loops move more slowly once the LO starts.
``python3 doc/study/offset_settling.py`` ran the deck on the merged top with the series stack at tt
without mismatch to 60 ns. The window ending at 20 ns read -14.212 mV, and the one ending at 60 ns
-14.149 mV, so the 20 ns deck reads the settled value within 0.07 mV.

.. list-table:: Offset of the merged rxmix with the both-orders injector, 1.2 V
   :header-rows: 1

   * - Run
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
   * - 40 samples, tt
     - -0.19
     - 5.14
     - -15.60
     - +15.22
   * - no mismatch, tt
     - -0.59
     -
     -
     -
   * - no mismatch, ss_hot
     - -0.57
     -
     -
     -
   * - no mismatch, ss_cold
     - -0.66
     -
     -
     -
   * - no mismatch, ff_hot
     - -0.46
     -
     -
     -
   * - no mismatch, ff_cold
     - -0.56
     -
     -
     -
   * - no mismatch, ss_bcs_hot
     - -0.49
     -
     -
     -
   * - no mismatch, ff_wcs_hot
     - -0.56
     -
     -
     -

The samples come from ``signoff run signoff/rxmix.toml`` on the committed design, and the runs
without mismatch from the sign-off deck on ``build/merged/rxmix.spice`` at each corner (the same
deck and netlist as ``signoff sim signoff/rxmix.toml offset --samples 0``, which gave them). The
row is met with 4.4 mV of margin at its lower end. Lowering the switch-source level raised the
gain and, with it, the sigma from 4.58 to 5.14 mV. The both-orders injector has no systematic part on the
schematic, while the series stack had -18 to -38 mV there because it pulsed at one LO crossing of
two, and the quad's balanced gate lines (Plain core) leave -0.46 to -0.66 mV on the merged top.

``ascsize size`` predicts the offset at tt for the merged netlist, as sign-off judges it (section
"Offset" of the sizing report). The sensitivities come from a transient of one side of rxmix_core
(MS1, MS2, MG1 and the injector on XP) with the predicted levels, LO amplitudes and IF level as
ideal sources and the layout's wiring on XP and the injector's inner nodes. Each kit term of each
device is moved in turn, and the change of I(MS1) - I(MS2) reaches the IF through the loads in
parallel with the quad's output conductance. The devices of the other side contribute the same.
delvto and factuo scale with the whole area of a device, while the kit draws the width and length
terms once per instance, which the prediction counts in the form of the merged netlist. The RF
pair reaches the IF only in second order, because a change of MG1 against MG2 moves pair current
from one side to the other and both sides carry the same systematic part. The loads count with
the kit's rppd terms, and the bias cell with the replicas that set VB, VCMINJ, VCMLO and the tail
current. Its reference, mirror tree, string and amplifiers are left out.

The prediction (section Offset of the sizing report) gives a sigma about 1.24 times that of the
40 samples. The switch quad makes most of the variance, mostly through the length term of 2 nm on
switches of 0.13 um, and the bias cell, the injectors and the loads share the rest. With the
series stack the same model gave -23.20 mV of systematic part against -14.21 mV on the merged top.
With the both-orders injector it gives none, and the merged top keeps -0.59 mV at tt from what
remains unequal in its wiring (ascsize:miss:offset_systematic_merged_tt). The prediction is also compared with a run on the
schematic of rxmix_core with ideal bias, without wiring and without the bias cell's terms
(``python3 -m pytest -rP tests/test_offset.py -k predicted``).

``make offset`` (``ascsize offset design/rxmix.toml``) runs the sign-off deck on the merged top
with the same 40 seeds and once without mismatch, and sets the figures beside the prediction in
the report's section "Offset". It uses the kit's mismatch sections and ``.option seed`` as
sign-off does, and gave the same figures as sign-off above. It is part of ``make signoff``.

The kit draws dw and dl once per instance. A merged instance moves all its fingers together,
whereas the fingers of the layout vary apart, so the offset row on the merged netlist errs on the
pessimistic side. The section Offset of the sizing report gives the sigma of the prediction's
sensitivities with one instance per finger beside the merged form. The ratio measured on the
quad and the loads alone is given in the budget notes (Offset of merged and per-finger devices).
The loads are drawn as the same instances in both forms. The systematic part holds no mismatch
and is the same in both forms, so the present miss is not an effect of merging.

Crossings
---------

Sign-off judges the five corners at 1.2 V, while the specification's ranges are 1.08 to 1.32 V
and -40 to 125 C. ``python3 doc/study/crossings.py --jobs 4 --tables`` runs the sign-off conv deck
on the merged extraction of the top, read by the bench's post script, at the five corners at 1.2,
1.08 and 1.32 V, at tt, 125 C and 1.08 V, with ss and bcs passives and with ff and wcs passives at
-40 and 125 C and at 1.2 and 1.08 V, and with sf and fs at -40, 27 and 125 C and 1.2 V. At each
condition it also takes an operating point of the merged top and of its schematic with the
start-up bench's .nodeset and the RF and LO sources at 0 V, so that every injector device
conducts. The levels and supply currents of the two netlists agree within 0.1 uA and 0.1 mV, and
the table gives those of the merged top. The margins are VDS - VDSAT of the schematic, because the
merged netlist renames devices, over MT, MG1, MG2, the switches and the devices of the bias cell
other than its dummies, diodes and start-up devices. Each run has a folder of its own under
``build/study/crossings`` and loads the kit's corner sections, with one ngspice thread and seed 1,
and an operating point whose supply current lies more than 10 % from the conv run's is refused.
On the committed design (after ``make netlist benches extract``) the five corners at 1.2 V give the
gain and current of the sign-off table of the top (Top cell, above). ``signoff sim conv`` printed
the study's gain and current to its five digits at ff_hot with ``--at vdd=1.08``, at tt with
``--at vdd=1.08 --at temp=125``, and at ss with bcs passives, -40 C and 1.08 V through a
configuration that includes ``signoff/rxmix.toml`` and adds that corner. With the switch-source
level at 0.40 V, the design before this table, the gain row's 6 dB was missed at four crossings,
all at 125 C and 1.08 V: ff with bcs passives (3.01 dB), tt (4.81 dB), ss with bcs passives
(4.81 dB) and ff with wcs passives (4.76 dB). The switch that carries the pair current near the LO
peak then had too little of the supply, and the quad's output conductance shunted the loads. With
the level at 0.30 V (Sizing, above) every crossing holds the 6 dB. The last table of this section
is the run on the committed design. Its margins at the operating point are those of the crossing state, with
the LO at 0 V, where MG and its replica MGR sit in triode by design.

Sign-off keeps the four crossings that missed as rows of ``signoff/rxmix.toml``:
crossing_gain_low holds the conv gain at 1.08 V at every corner of the configuration, which adds
ss with bcs passives and ff with wcs passives at 125 C (corners ss_bcs_hot and ff_wcs_hot, where
every other row is judged at 1.2 V as well), and crossing_gain_tt_hot_low holds it at tt, 125 C
and 1.08 V. The attempts that led to the level are in the next table, from
``python3 doc/study/switch_level.py --jobs 3 --threads 1 --tables``. Each attempt sizes rxmix again
in a copy of the design with another switch-source level and load-drop ceiling and runs the
sign-off conv deck on the schematic of its top at the five corners at 1.2 and 1.08 V and the
two-tone deck at tt and ff_hot. The schematic reads about 1.4 dB above the merged top at ff_hot.

.. list-table:: Attempts at the gain at low supply, schematic of the rxmix top
   :header-rows: 1

   * - Attempt
     - Switch-source level (V)
     - Load drop ceiling (V)
     - ff_hot, 1.08 V (dB)
     - tt, 1.2 V (dB)
     - ss_hot, 1.2 V (dB)
     - ss_cold, 1.2 V (dB)
     - ff_hot, 1.2 V (dB)
     - ff_cold, 1.2 V (dB)
     - Least at 1.08 V (dB)
     - Current at ff_hot (mA)
     - IIP3 at tt / ff_hot (dBm)
   * - before
     - 0.40
     - 0.45
     - 4.80
     - 10.51
     - 8.98
     - 11.86
     - 7.75
     - 11.12
     - 4.80
     - 5.87
     - -0.79 / 0.61
   * - level 0.30
     - 0.30
     - 0.45
     - 6.99
     - 11.73
     - 10.12
     - 12.96
     - 9.71
     - 12.61
     - 6.99
     - 5.89
     - -0.45 / -0.18
   * - level 0.26
     - 0.26
     - 0.45
     - refused by the sizing: CRF: a cmim of 77.48 x 77.48 um is over the kit's largest MIM device of 5625 um2 (MIM.g)
     -
     -
     -
     -
     -
     -
     -
     -
   * - level 0.26, drop 0.40
     - 0.26
     - 0.40
     - refused by the sizing: CRF: a cmim of 75.26 x 75.26 um is over the kit's largest MIM device of 5625 um2 (MIM.g)
     -
     -
     -
     -
     -
     -
     -
     -
   * - level 0.30, drop 0.40
     - 0.30
     - 0.40
     - 7.93
     - 11.14
     - 9.51
     - 12.26
     - 9.55
     - 12.22
     - 7.93
     - 5.89
     - 0.63 / 1.32

At 0.26 V MG's drain sits lower and MG widens for its gm/ID, so CRF grows past the kit's largest
MIM device and the sizing refuses the attempt. At 0.30 V with the drop at most 0.40 V the least
gain at 1.08 V rises from 4.80 to 7.93 dB on the schematic, and every corner at 1.2 V gains 0.4 to
1.8 dB, with the same current and a higher intercept. That attempt is the design.


.. list-table:: rxmix at the crossings: the merged top, and the saturation margins of its schematic
   :header-rows: 1

   * - Condition
     - Gain (dB)
     - IDD (mA)
     - Tail, VDDM (mA)
     - Bias cell, VDDB (mA)
     - VTAIL (V)
     - VCMRF (V)
     - VCMLO (V)
     - VB (V)
     - VCMINJ (V)
     - Least margin (V)
     - Least margin in MT, MG, MS (V)
   * - tt, typ, 27 C, 1.2 V
     - 9.74
     - 4.69
     - 4.205
     - 0.458
     - 0.363
     - 0.753
     - 0.840
     - 0.494
     - 0.468
     - -0.050 (bias MGR)
     - -0.008 (MG1)
   * - ss, wcs, 125 C, 1.2 V
     - 7.77
     - 4.12
     - 3.691
     - 0.402
     - 0.352
     - 0.746
     - 0.826
     - 0.482
     - 0.454
     - -0.068 (bias MGR)
     - -0.023 (MG1)
   * - ss, wcs, -40 C, 1.2 V
     - 10.87
     - 3.85
     - 3.453
     - 0.367
     - 0.435
     - 0.799
     - 0.871
     - 0.443
     - 0.421
     - -0.035 (bias MGR)
     - -0.006 (MG1)
   * - ff, bcs, 125 C, 1.2 V
     - 8.11
     - 5.89
     - 5.281
     - 0.584
     - 0.281
     - 0.695
     - 0.815
     - 0.565
     - 0.534
     - -0.064 (bias MGR)
     - -0.003 (MG1)
   * - ff, bcs, -40 C, 1.2 V
     - 11.08
     - 5.58
     - 5.010
     - 0.547
     - 0.357
     - 0.755
     - 0.855
     - 0.516
     - 0.490
     - -0.035 (bias MGR)
     - +0.007 (MG1)
   * - tt, typ, 27 C, 1.08 V
     - 9.08
     - 4.48
     - 4.020
     - 0.429
     - 0.361
     - 0.739
     - 0.820
     - 0.388
     - 0.363
     - -0.054 (bias MGR)
     - -0.023 (MG1)
   * - ss, wcs, 125 C, 1.08 V
     - 7.19
     - 3.95
     - 3.538
     - 0.379
     - 0.349
     - 0.733
     - 0.808
     - 0.375
     - 0.348
     - -0.072 (bias MGR)
     - -0.038 (MG1)
   * - ss, wcs, -40 C, 1.08 V
     - 10.33
     - 3.64
     - 3.272
     - 0.339
     - 0.432
     - 0.783
     - 0.849
     - 0.337
     - 0.317
     - -0.039 (bias MGR)
     - -0.019 (MG1)
   * - ff, bcs, 125 C, 1.08 V
     - 6.59
     - 5.68
     - 5.095
     - 0.557
     - 0.279
     - 0.683
     - 0.797
     - 0.458
     - 0.427
     - -0.067 (bias MGR)
     - -0.021 (MG1)
   * - ff, bcs, -40 C, 1.08 V
     - 9.99
     - 5.33
     - 4.789
     - 0.512
     - 0.355
     - 0.740
     - 0.833
     - 0.409
     - 0.385
     - -0.038 (bias MGR)
     - -0.008 (MG1)
   * - tt, typ, 27 C, 1.32 V
     - 10.13
     - 4.88
     - 4.370
     - 0.483
     - 0.365
     - 0.765
     - 0.857
     - 0.602
     - 0.574
     - -0.047 (bias MGR)
     - +0.006 (MG1)
   * - ss, wcs, 125 C, 1.32 V
     - 8.15
     - 4.28
     - 3.827
     - 0.423
     - 0.354
     - 0.757
     - 0.842
     - 0.589
     - 0.560
     - -0.066 (bias MGR)
     - -0.009 (MG1)
   * - ss, wcs, -40 C, 1.32 V
     - 11.28
     - 4.03
     - 3.614
     - 0.392
     - 0.436
     - 0.811
     - 0.889
     - 0.550
     - 0.527
     - -0.032 (bias MGR)
     - +0.006 (MG1)
   * - ff, bcs, 125 C, 1.32 V
     - 8.68
     - 6.08
     - 5.448
     - 0.610
     - 0.284
     - 0.706
     - 0.832
     - 0.674
     - 0.642
     - -0.060 (bias MGR)
     - +0.013 (MG1)
   * - ff, bcs, -40 C, 1.32 V
     - 11.55
     - 5.81
     - 5.208
     - 0.578
     - 0.358
     - 0.768
     - 0.873
     - 0.623
     - 0.597
     - -0.031 (bias MGR)
     - +0.021 (MG1)
   * - tt, typ, 125 C, 1.08 V
     - 6.97
     - 4.70
     - 4.213
     - 0.456
     - 0.312
     - 0.705
     - 0.796
     - 0.418
     - 0.390
     - -0.074 (bias MGR)
     - -0.033 (MG1)
   * - ss, bcs, -40 C, 1.2 V
     - 11.20
     - 5.13
     - 4.615
     - 0.486
     - 0.450
     - 0.833
     - 0.917
     - 0.409
     - 0.385
     - -0.034 (bias MGR)
     - -0.007 (MG1)
   * - ss, bcs, -40 C, 1.08 V
     - 10.46
     - 4.85
     - 4.366
     - 0.448
     - 0.447
     - 0.816
     - 0.892
     - 0.305
     - 0.282
     - -0.038 (bias MGR)
     - -0.021 (MG1)
   * - ss, bcs, 125 C, 1.2 V
     - 8.23
     - 5.49
     - 4.931
     - 0.531
     - 0.376
     - 0.787
     - 0.879
     - 0.439
     - 0.408
     - -0.065 (bias MGR)
     - -0.024 (MG1)
   * - ss, bcs, 125 C, 1.08 V
     - 7.22
     - 5.25
     - 4.719
     - 0.500
     - 0.373
     - 0.772
     - 0.858
     - 0.334
     - 0.304
     - -0.069 (bias MGR)
     - -0.040 (MG1)
   * - ff, wcs, -40 C, 1.2 V
     - 10.76
     - 4.20
     - 3.757
     - 0.415
     - 0.341
     - 0.718
     - 0.806
     - 0.550
     - 0.527
     - -0.037 (bias MGR)
     - +0.008 (MG1)
   * - ff, wcs, -40 C, 1.08 V
     - 10.18
     - 4.01
     - 3.595
     - 0.389
     - 0.340
     - 0.704
     - 0.787
     - 0.442
     - 0.421
     - -0.040 (bias MGR)
     - -0.006 (MG1)
   * - ff, wcs, 125 C, 1.2 V
     - 7.73
     - 4.44
     - 3.969
     - 0.445
     - 0.257
     - 0.652
     - 0.760
     - 0.607
     - 0.578
     - -0.067 (bias MGR)
     - -0.001 (MG1)
   * - ff, wcs, 125 C, 1.08 V
     - 6.98
     - 4.28
     - 3.835
     - 0.425
     - 0.255
     - 0.642
     - 0.744
     - 0.498
     - 0.470
     - -0.071 (bias MGR)
     - -0.018 (MG1)
   * - sf, typ, -40 C, 1.2 V
     - 11.04
     - 4.61
     - 4.139
     - 0.446
     - 0.419
     - 0.802
     - 0.886
     - 0.513
     - 0.489
     - -0.033 (bias MGR)
     - +0.002 (MG1)
   * - sf, typ, 27 C, 1.2 V
     - 9.99
     - 4.69
     - 4.207
     - 0.458
     - 0.388
     - 0.779
     - 0.866
     - 0.528
     - 0.502
     - -0.045 (bias MGR)
     - -0.004 (MG1)
   * - sf, typ, 125 C, 1.2 V
     - 8.01
     - 4.89
     - 4.384
     - 0.482
     - 0.340
     - 0.746
     - 0.843
     - 0.562
     - 0.533
     - -0.065 (bias MGR)
     - -0.012 (MG1)
   * - fs, typ, -40 C, 1.2 V
     - 10.76
     - 4.60
     - 4.127
     - 0.445
     - 0.370
     - 0.751
     - 0.835
     - 0.448
     - 0.424
     - -0.039 (bias MGR)
     - -0.003 (MG1)
   * - fs, typ, 27 C, 1.2 V
     - 9.72
     - 4.67
     - 4.189
     - 0.456
     - 0.339
     - 0.725
     - 0.812
     - 0.459
     - 0.433
     - -0.052 (bias MGR)
     - -0.009 (MG1)
   * - fs, typ, 125 C, 1.2 V
     - 7.79
     - 4.88
     - 4.369
     - 0.480
     - 0.290
     - 0.690
     - 0.787
     - 0.488
     - 0.458
     - -0.073 (bias MGR)
     - -0.019 (MG1)

Rules for the parts not built yet
---------------------------------

Noise study
   The comparison of trnoise with .noise also runs with the LO frozen at its peak, where the RF
   path reaches the IF, and not only at its crossing, where the RF path's noise cancels in the
   differential output. The source, the termination and the loads get noise sources of their
   own, so that none of them can be left out unnoticed.
