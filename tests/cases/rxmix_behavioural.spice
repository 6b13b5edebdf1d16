* behavioural rxmix for the measurement tests
.subckt rxmix VDDM VDDB VSS RFP RFN LOP LON IFP IFN
.param gain_db=8 ip3_peak=0.2 spur_dbc=-35 lo_peak=0.632 drop=0.4 fixed_ma=0 ripple_ma=0 if_offset=0 lo_ripple=0
.param gain={pow(10, gain_db/20)} cubic={-4/(3*ip3_peak*ip3_peak)} spur={pow(10, spur_dbc/20)}

* rf termination, 60 ohm differential
rtp RFP VSS 30
rtn RFN VSS 30

* normalised ports
brf rf VSS v = v(RFP, RFN)
blo lo VSS v = v(LOP, LON)/{lo_peak}

* 3*x - 4*x^3 turns the LO into its third harmonic of the same amplitude. Cubes are written
* as products because ngspice raises the magnitude, which would make them even.
bmix mix VSS v = {gain}*((v(rf) + {cubic}*v(rf)*v(rf)*v(rf))*v(lo)
+ + {spur}*v(rf)*(3*v(lo) - 4*v(lo)*v(lo)*v(lo)))

* outputs at their common mode, below VDDM by the load drop, with a DC offset and an LO ripple
* on the difference
bifp IFP VSS v = v(VDDM, VSS) - {drop} + v(mix) + {if_offset/2} + {lo_ripple}*v(lo)
bifn IFN VSS v = v(VDDM, VSS) - {drop} - v(mix) - {if_offset/2}

* supply currents at 1.2 V: 4 mA core, 0.5 mA bias
rcore VDDM VSS 300
rbias VDDB VSS 2400

* core current that does not follow the supply, and a ripple at the LO frequency that grows
* with the supply's distance from 1.2 V, so that a window of broken LO periods shows in the ratio
bfixed VDDM VSS i = {fixed_ma*1e-3} + {ripple_ma*1e-3}*v(lo)*(v(VDDM, VSS) - 1.2)/0.12
.ends
