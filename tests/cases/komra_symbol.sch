v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {komra.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -120 -80 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -120 -40 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 -40 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -120 0 0 0 {name=l5 sig_type=std_logic lab=HG}
C {lab_pin.sym} -120 40 0 0 {name=l6 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} -120 80 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 -140 0 0 {name=l8 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 140 0 0 {name=l9 sig_type=std_logic lab=GND}
