* core netlists for the injector device search of the crossing figure

* both stacks of one side reach XP, the limit device and the dummy do not
.subckt core_two_stacks VDDM VSS XP XN GIP GIN VB
XMG1 XP GRP T VSS sg13_lv_nmos w=320u l=0.13u ng=64 m=1
XMG2 XN GRN T VSS sg13_lv_nmos w=320u l=0.13u ng=64 m=1
XMPL1 SA VB VDDM VDDM sg13_lv_pmos w=150u l=0.13u ng=30 m=1
XMPA1 IA1 GIP SA VDDM sg13_lv_pmos w=80u l=0.13u ng=16 m=1
XMPA2 XP GIN IA1 VDDM sg13_lv_pmos w=80u l=0.13u ng=16 m=1
XMPA3 IC1 GIN SA VDDM sg13_lv_pmos w=80u l=0.13u ng=16 m=1
xmpa4 xp gip ic1 vddm
+ sg13_lv_pmos w=80u l=0.13u ng=16 m=1
XMPB2 XN GIN IB1 VDDM sg13_lv_pmos w=80u l=0.13u ng=16 m=1
XDPa VDDM VDDM VDDM VDDM sg13_lv_pmos w=10u l=0.13u ng=2 m=1
.ends

* the injector drains land on the other side of the switches
.subckt core_injector_off_tail VDDM VSS XP XN GIP GIN VB
XMG1 XP GRP T VSS sg13_lv_nmos w=320u l=0.13u ng=64 m=1
XMP3 IA1 GIP VDDM VDDM sg13_lv_pmos w=100u l=0.13u ng=20 m=1
XMP4 IA2 GIN IA1 VDDM sg13_lv_pmos w=100u l=0.13u ng=20 m=1
XMP1 IFP VB IA2 VDDM sg13_lv_pmos w=100u l=0.13u ng=20 m=1
.ends

* devices renamed as in a merged extraction
.subckt core_renamed VDDM VSS XP XN GIP GIN VB
X1 XP VB IA2 VDDM sg13_lv_pmos w=5u l=0.13u M=20 pre_layout=0
X5 XP GRP T VSS sg13_lv_nmos w=5u l=0.13u M=64 pre_layout=0
.ends

* the transconductor drawn on the other tail node
.subckt core_swapped_pair VDDM VSS XP XN GIP GIN VB
XMG1 XN GRP T VSS sg13_lv_nmos w=320u l=0.13u ng=64 m=1
XMP1 XP VB IA2 VDDM sg13_lv_pmos w=100u l=0.13u ng=20 m=1
.ends
