* Noise grouping case, schematic netlist
* A cut-down KOMRA with two pair instances a side, as signoff writes cells.spice from the schematics
.subckt komra_core inp inn colp coln tail hg vcc gnd
XQP1 coln inp ep1 gnd npn13G2 Nx=1 ; pair
XQP2 coln inp ep2 gnd npn13G2 Nx=1
XQN1 colp inn en1 gnd npn13G2 Nx=1
XQN2 colp inn en2 gnd npn13G2 Nx=1
XREP1 ep1 tail gnd rppd w=2u l=0.5u ; degeneration
XREP2 ep2 tail gnd rppd w=2u l=0.5u
XREN1 en1 tail gnd rppd w=2u l=0.5u
XREN2 en2 tail gnd rppd w=2u l=0.5u
XCE1 ep1 en1 cap_cmim w=8.2u l=8.2u ; peaking
XCE2 ep2 en2 cap_cmim w=8.2u l=8.2u
XRCP vcc colp gnd rppd w=8u l=3.9u ; loads
XRCN vcc coln gnd rppd w=8u l=3.9u
XRF1P coln inp gnd rppd w=2u l=3.3u ; HG feedback
XRF1N colp inn gnd rppd w=2u l=3.3u
XRF2AP coln lgp1 gnd rppd w=6u l=0.5u ; LG legs and switches
XMSP lgp1 gate lgp2 vcc sg13_hv_pmos w=80u l=0.4u ng=16
XRF2BP lgp2 inp gnd rppd w=6u l=0.5u
XRF2AN colp lgn1 gnd rppd w=6u l=0.5u
XMSN lgn1 gate lgn2 vcc sg13_hv_pmos w=80u l=0.4u ng=16
XRF2BN lgn2 inn gnd rppd w=6u l=0.5u
XQCP vcc vcc colp gnd npn13G2 Nx=1 ; clamps
XQCN vcc vcc coln gnd npn13G2 Nx=1
XMPU hg gnd vcc vcc sg13_hv_pmos w=0.3u l=10u ; pull-up and gate driver
XMB1P hgb hg vcc vcc sg13_hv_pmos w=2u l=0.5u
XMB1N hgb hg gnd gnd sg13_hv_nmos w=1u l=0.5u
XMB2P gate hgb vcc vcc sg13_hv_pmos w=1u l=1.6u
XMB2N gate hgb gnd gnd sg13_hv_nmos w=1u l=5u
XCG gate gnd cap_cmim w=10u l=10u
.ends komra_core

.subckt komra_bias iref steer tail sinkp sinkn otatail lssink regsink vcc gnd
XQR iref iref er gnd npn13G2 Nx=1
XRR er gnd gnd rppd w=0.5u l=1.6u
XQT1 tail steer et1 gnd npn13G2 Nx=4
XRT1 et1 gnd gnd rppd w=3u l=2.5u
XCB iref gnd cap_cmim w=20u l=20u
.ends komra_bias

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

.subckt komra_cmfb colp coln vcmi steer otatail vcc gnd
XRSEP colp cm gnd rppd w=0.5u l=9.5u
XRSEN coln cm gnd rppd w=0.5u l=9.5u
XM1 d1 vcmi otatail gnd sg13_hv_nmos w=40u l=0.5u ng=8
XM2 out cm otatail gnd sg13_hv_nmos w=40u l=0.5u ng=8
XCC out vcc cap_cmim w=50u l=50u
.ends komra_cmfb
