* Noise grouping case, extracted netlist
* The cut-down KOMRA of the schematic case, with komra_core and komra_bias as Magic extracts them
* komra_core, extracted by Magic
.subckt komra_core inp inn colp coln tail hg vcc gnd
X0 lgp1 gate lgp2 vcc sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=40u l=0.4u pre_layout=0
X1 en2 tail gnd rppd l=0.5u w=2u b=0
X2 tail ep1 gnd rppd l=0.5u w=2u b=0
X3 lgn2 gate lgn1 vcc sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=40u l=0.4u pre_layout=0
X4 ep1 en1 cap_cmim l=8.2u w=8.2u
X5 inn colp gnd rppd l=3.3u w=2u b=0
X6 hgb hg gnd gnd sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X7 en1 tail gnd rppd l=0.5u w=2u b=0
X8 lgp2 gate lgp1 vcc sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=40u l=0.4u pre_layout=0
X9 inp lgp2 gnd rppd l=0.5u w=6u b=0
X10 colp vcc gnd rppd l=3.9u w=8u b=0
X11 lgn1 gate lgn2 vcc sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=40u l=0.4u pre_layout=0
X12 en2 ep2 cap_cmim l=8.2u w=8.2u
X13 hg gnd vcc vcc sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
X14 ep2 tail gnd rppd l=0.5u w=2u b=0
X15 coln inp gnd rppd l=3.3u w=2u b=0
X16 lgp1 coln gnd rppd l=0.5u w=6u b=0
X17 vcc coln gnd rppd l=3.9u w=8u b=0
X18 colp lgn1 gnd rppd l=0.5u w=6u b=0
X19 lgn2 inn gnd rppd l=0.5u w=6u b=0
X20 gate gnd cap_cmim l=10u w=10u
X21 hgb hg vcc vcc sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X22 gate hgb vcc vcc sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1.6u pre_layout=0
X23 gate hgb gnd gnd sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=5u pre_layout=0
XQN2 colp inn en2 gnd npn13g2 nx=1
XQP1 coln inp ep1 gnd npn13g2 nx=1
XQCN vcc vcc coln gnd npn13g2 nx=1
XQN1 colp inn en1 gnd npn13g2 nx=1
XQP2 coln inp ep2 gnd npn13g2 nx=1
XQCP vcc vcc colp gnd npn13g2 nx=1
Cw0 coln colp 9.58535e-15
Cw1 coln en1 5.097e-17
Cw2 inp tail 2.1e-16
Rfloat0 net_15_1_20_8 0 1e15
.ends komra_core

* komra_bias, extracted by Magic
.subckt komra_bias iref steer tail sinkp sinkn otatail lssink regsink vcc gnd
X0 gnd et1 gnd rppd l=2.5u w=3u b=0
X1 er gnd gnd rppd l=1.6u w=0.5u b=0
X2 iref gnd cap_cmim l=20u w=20u
XQT1 tail steer et1 gnd npn13g2 nx=4
XQR iref iref er gnd npn13g2 nx=1
Cw0 iref gnd 1.2e-15
Rfloat0 net_3_2 0 1e15
.ends komra_bias

* komra_output, schematic
.subckt komra_output colp coln outp outn vcmi lssink regsink passgate vcc gnd
XQFP1 vfc colp outp gnd npn13G2 Nx=1
XQFN1 vfc coln outn gnd npn13G2 Nx=1
XMLS vcc vcmi lssink gnd sg13_hv_nmos w=20u l=1u ng=4
XMR1 regsink lssink vfc vfc sg13_hv_pmos w=12u l=1u ng=2
XMR2 vfc passgate vcc vcc sg13_hv_pmos w=640u l=0.4u ng=64
XCR vfc gnd cap_cmim w=30u l=30u
CWOP outp gnd 10f
CWON outn gnd 10f
.ends komra_output

* komra_cmfb, schematic
.subckt komra_cmfb colp coln vcmi steer otatail vcc gnd
XRSEP colp cm gnd rppd w=0.5u l=9.5u
XRSEN coln cm gnd rppd w=0.5u l=9.5u
XM1 d1 vcmi otatail gnd sg13_hv_nmos w=40u l=0.5u ng=8
XM2 out cm otatail gnd sg13_hv_nmos w=40u l=0.5u ng=8
XCC out vcc cap_cmim w=50u l=50u
.ends komra_cmfb
