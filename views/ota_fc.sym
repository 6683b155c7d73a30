v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
generated="msizer views from build/ota_fc/ota_fc.spice; do not edit"
}
V {}
S {}
E {}
L 4 -40 -60 -40 60 {}
L 4 -40 -60 60 0 {}
L 4 -40 60 60 0 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -80 -20 -40 -20 {}
L 4 -80 20 -40 20 {}
L 4 60 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {+} -36 -28 0 0 0.2 0.2 {}
T {-} -36 12 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
