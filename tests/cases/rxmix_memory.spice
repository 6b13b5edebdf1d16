* behavioural rxmix whose IM3 sides differ, for the two-tone tests
.subckt rxmix VDDM VDDB VSS RFP RFN LOP LON IFP IFN memory=0 beat_ns=8
.param gain_db=8 ip3_peak=0.2 lo_peak=0.632 lo_hz=5.1e9 drop=0.4
.param gain={pow(10, gain_db/20)} cubic={-4/(3*ip3_peak*ip3_peak)}

* rf termination, 60 ohm differential
rtp RFP VSS 30
rtn RFN VSS 30

* normalised ports
brf rf VSS v = v(RFP, RFN)
blo lo VSS v = v(LOP, LON)/{lo_peak}

* The memory term mixes with the LO in quadrature, because mixed in phase its IM3 would move
* both sides alike. The quadrature is a capacitor's current, since ddt() in a B-source lags
* by about 5 degrees at 5.1 GHz and 2 ps steps.
cquad lo quad {1/(6.283185307179586*lo_hz)}
vquad quad VSS 0
bloq loq VSS v = i(vquad)

* rf squared through a low-pass of beat_ns
bsquare square VSS v = v(rf)*v(rf)
rbeat square beat 1k
cbeat beat VSS {beat_ns*1e-12}

bmix mix VSS v = {gain}*((v(rf) + {cubic}*v(rf)*v(rf)*v(rf))*v(lo)
+ + {memory}*v(rf)*v(beat)*v(loq))

* outputs at their common mode, below VDDM by the load drop
bifp IFP VSS v = v(VDDM, VSS) - {drop} + v(mix)
bifn IFN VSS v = v(VDDM, VSS) - {drop} - v(mix)

* supply currents at 1.2 V: 4 mA core, 0.5 mA bias
rcore VDDM VSS 300
rbias VDDB VSS 2400
.ends
