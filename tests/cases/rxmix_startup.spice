* behavioural rxmix for the start-up measurement tests: the core draws core_ma at the nominal
* supply, scaled by the supply seen through a first-order lag of time constant tau, and xbias
* carries the two nets that the bench sets with .nodeset
.subckt rxmix VDDM VDDB VSS RFP RFN LOP LON IFP IFN tau=500n core_ma=4 nominal=1.2

blag in VSS v = v(VDDM, VSS)/{nominal}
rlag in lag 1k
clag lag VSS {tau/1k}
bcore VDDM VSS i = {core_ma*1e-3}*v(lag)

rifp IFP VDDM 1k
rifn IFN VDDM 1k
xbias VDDB VSS bias
.ends

.subckt bias VDDB VSS
rpb VDDB pb 470k
rmid pb nb 480k
rnb nb VSS 250k
.ends
