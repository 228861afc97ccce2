v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path komra_core.sp]
.include [abs_sym_path komra_bias.sp]
.include [abs_sym_path komra_output.sp]
.include [abs_sym_path komra_cmfb.sp]
.include [abs_sym_path komra.sp])"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inp dir=in sim_pinnumber=1}
T {INP} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in sim_pinnumber=2}
T {INN} -95 -46 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out sim_pinnumber=3}
T {OUTP} 95 -46 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=outn dir=out sim_pinnumber=4}
T {OUTN} 95 -6 0 1 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=hg dir=in sim_pinnumber=5}
T {HG} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vcmi dir=in sim_pinnumber=6}
T {VCMI} -95 34 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=iref dir=in sim_pinnumber=7}
T {IREF} -95 74 0 0 0.2 0.2 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vcc dir=inout sim_pinnumber=8}
T {VCC} 0 -115 0 0 0.2 0.2 {hcenter=true}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=gnd dir=inout sim_pinnumber=9}
T {GND} 0 103 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -25 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 5 0 0 0.2 0.2 {hcenter=true}
