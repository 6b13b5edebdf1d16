* a top of the form of rxmix for the device list of the crossing runs
.subckt rxmix VDDM VDDB VSS RFP RFN LOP LON IFP IFN
xcore VDDM VSS RFP RFN LOP LON IFP IFN VTAIL VCMRF VCMLO VB VCMINJ rxmix_core
xbias VDDB VSS VTAIL VCMRF VCMLO VB VCMINJ rxmix_bias
.ends

.subckt rxmix_core VDDM VSS RFP RFN LOP LON IFP IFN VTAIL VCMRF VCMLO VB VCMINJ
XMT T VTAIL VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMG1 XP GRP T VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMS1 IFP GLP XP VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMPL1 SA VB VDDM VDDM sg13_lv_pmos w=10u l=0.13u ng=2 m=1
XRL1 VDDM IFP VSS rppd w=4u l=9.26u m=1 b=0
XDTa VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
.ends

.subckt rxmix_bias VDDB VSS VTAIL VCMRF VCMLO VB VCMINJ
XMRN1 NB NB VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
XMRN2 PB NB NR VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
XMSU1 PB X VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XCSU X VDDB cap_cmim w=10u l=10u m=1
XMPA VCMRF PB VDDB VDDB sg13_lv_pmos w=5u l=1u ng=1 m=1
XDPB1 VDDB VDDB VDDB VDDB sg13_lv_pmos w=10u l=1u ng=2 m=1
.ends
.end
