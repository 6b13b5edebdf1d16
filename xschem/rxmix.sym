v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDDM dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VDDB dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=RFP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RFN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=LOP dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=LON dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=IFP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IFN dir=out}
T {VDDM} -40 -95 0 0 0.2 0.2 {hcenter=true}
T {VDDB} 40 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
T {RFP} -95 -67 0 0 0.2 0.2 {}
T {RFN} -95 -27 0 0 0.2 0.2 {}
T {LOP} -95 13 0 0 0.2 0.2 {}
T {LON} -95 53 0 0 0.2 0.2 {}
T {IFP} 95 -27 0 1 0.2 0.2 {}
T {IFN} 95 13 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -120 0 0 0.2 0.2 {}
