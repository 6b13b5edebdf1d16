v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 0 {}
T {@symname} 0 170 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -30 0 0 0.3 0.3 {hcenter=true}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VDDB dir=inout}
T {VDDB} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
T {VSS} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VTAIL dir=out}
T {VTAIL} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VCMRF dir=out}
T {VCMRF} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VCMLO dir=out}
T {VCMLO} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VB dir=out}
T {VB} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VCMINJ dir=out}
T {VCMINJ} -95 134 0 0 0.2 0.2 {}
