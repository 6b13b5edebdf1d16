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
tables at that corner: the switch-source node (MG drain, two switch sources and a wiring
estimate against the switches' input conductance at the crossing), the commutation of the pairs
by the LO amplitude left at the gates after the 25 ohm source and the coupling capacitor, the IF
pole, and the RF coupling into the MG gates. At tt the predicted gain of the plain core is 6.7 dB, against 6.5 dB from the conv bench on its
schematic and 5.6 dB on its extracted netlist (``make compare`` and
``doc/study/simulation_rate.py``). The lowest predicted gain is 5.5 dB at ff_cold, where the
load drop is smallest, so the plain core alone does not hold the gain row, and the injectors of
rxmix_core must add the rest. The report also predicts s11 from the termination
and the gate branch, the transconductor's IIP3 from the tables' ID(VGS) of the pair with an ideal
tail, and the white-noise floor of the SSB noise figure.

Noise budget
------------

The white-noise floor of the SSB noise figure counts the source and the termination as seen at
the pins, the MG pair's drain noise from the tables referred to the pins through the RF coupling,
the switches' drain noise for the share of the LO period in which both switches of a pair
conduct, and the loads referred through the predicted gain. Both sidebands of the source, the
termination and the pair reach the IF, while the switch and load noise arise at the IF. Flicker
noise is left out, so the floor can only read low. At tt it is 13.8 dB, over the 10.6 dB stretch
limit. Raising the termination to 2 x 35 ohm lowers the floor to 12.6 dB but leaves s11 only
1.5 dB inside its limit at the worst corner before any pad or wiring capacitance, and MG at
gm/ID 18 gives 13.2 dB with a switch-source node of 0.90 pF, so the termination stays at
2 x 25 ohm and MG at gm/ID 14.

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
