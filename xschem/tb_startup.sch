v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias start-up after a supply ramp} 0 -560 0 0 0.5 0.5 {}
C {devices/vsource.sym} 400 -400 0 0 {name=VDDM value="dc \{vdd\} pwl(0 0 \{ramp\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l1 lab=VDDM}
C {devices/gnd.sym} 400 -370 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 520 -400 0 0 {name=VDDB value="dc \{vdd\} pwl(0 0 \{ramp\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l3 lab=VDDB}
C {devices/gnd.sym} 520 -370 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 640 -400 0 0 {name=VSS value=0 savecurrent=false}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l5 lab=VSS}
C {devices/gnd.sym} 640 -370 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 0 -160 0 0 {name=VRFP value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l7 lab=SRFP}
C {devices/gnd.sym} 0 -130 0 0 {name=l8 lab=GND}
C {devices/res.sym} 120 -160 0 0 {name=RRFP value=25 m=1}
C {devices/lab_pin.sym} 120 -190 0 0 {name=l9 lab=SRFP}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l10 lab=RFP}
C {devices/vsource.sym} 0 0 0 0 {name=VRFN value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l11 lab=SRFN}
C {devices/gnd.sym} 0 30 0 0 {name=l12 lab=GND}
C {devices/res.sym} 120 0 0 0 {name=RRFN value=25 m=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l13 lab=SRFN}
C {devices/lab_pin.sym} 120 30 0 0 {name=l14 lab=RFN}
C {devices/vsource.sym} 0 160 0 0 {name=VLOP value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 130 0 0 {name=l15 lab=SLOP}
C {devices/gnd.sym} 0 190 0 0 {name=l16 lab=GND}
C {devices/res.sym} 120 160 0 0 {name=RLOP value=25 m=1}
C {devices/lab_pin.sym} 120 130 0 0 {name=l17 lab=SLOP}
C {devices/lab_pin.sym} 120 190 0 0 {name=l18 lab=LOP}
C {devices/vsource.sym} 0 320 0 0 {name=VLON value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 290 0 0 {name=l19 lab=SLON}
C {devices/gnd.sym} 0 350 0 0 {name=l20 lab=GND}
C {devices/res.sym} 120 320 0 0 {name=RLON value=25 m=1}
C {devices/lab_pin.sym} 120 290 0 0 {name=l21 lab=SLON}
C {devices/lab_pin.sym} 120 350 0 0 {name=l22 lab=LON}
C {rxmix.sym} 520 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l23 lab=VDDM}
C {devices/lab_pin.sym} 560 -120 0 1 {name=l24 lab=VDDB}
C {devices/lab_pin.sym} 520 120 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l26 lab=RFP}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l27 lab=RFN}
C {devices/lab_pin.sym} 400 20 0 0 {name=l28 lab=LOP}
C {devices/lab_pin.sym} 400 60 0 0 {name=l29 lab=LON}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l30 lab=IFP}
C {devices/lab_pin.sym} 640 20 0 1 {name=l31 lab=IFN}
C {devices/capa.sym} 800 60 0 0 {name=CIFP value=1p m=1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l32 lab=IFP}
C {devices/gnd.sym} 800 90 0 0 {name=l33 lab=GND}
C {devices/capa.sym} 900 60 0 0 {name=CIFN value=1p m=1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l34 lab=IFN}
C {devices/gnd.sym} 900 90 0 0 {name=l35 lab=GND}
C {devices/code_shown.sym} 0 460 0 0 {name=MODELS only_toplevel=true
value="* models and supply for runs by hand, replaced in sign-off
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2"}
C {devices/code_shown.sym} 400 460 0 0 {name=BENCH only_toplevel=true
value="* The operating point at full supply, with the loop held at its working state, is the
* reference. Each transient then starts from zero supply. The loop settles in hundreds of ns,
* so a 5 ns step resolves it without following any RF.
.param ramp=1u
.nodeset v(xdut.xbias.nb)=0.25 v(xdut.xbias.pb)=0.73
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata startup_op.txt i(vddm) i(vddb) v(xdut.xbias.nb) v(xdut.xbias.pb)
tran 5n 5u 0 5n
wrdata startup_1us.txt i(vddm)
alterparam ramp=100u
reset
tran 5n 104u 0 5n
wrdata startup_100us.txt i(vddm)
.endc"}
