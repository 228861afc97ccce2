* KOMRA core
.subckt komra_core inp inn colp coln tail hg vcc gnd

* input pair, side p (base inp, collector coln)
* 16 separate instances, because the kit draws npn13G2 mismatch per instance
XQP1  coln inp ep1  gnd npn13G2 Nx=1 ; 230 uA each
XQP2  coln inp ep2  gnd npn13G2 Nx=1 ; same as XQP1
XQP3  coln inp ep3  gnd npn13G2 Nx=1 ; same as XQP1
XQP4  coln inp ep4  gnd npn13G2 Nx=1 ; same as XQP1
XQP5  coln inp ep5  gnd npn13G2 Nx=1 ; same as XQP1
XQP6  coln inp ep6  gnd npn13G2 Nx=1 ; same as XQP1
XQP7  coln inp ep7  gnd npn13G2 Nx=1 ; same as XQP1
XQP8  coln inp ep8  gnd npn13G2 Nx=1 ; same as XQP1
XQP9  coln inp ep9  gnd npn13G2 Nx=1 ; same as XQP1
XQP10 coln inp ep10 gnd npn13G2 Nx=1 ; same as XQP1
XQP11 coln inp ep11 gnd npn13G2 Nx=1 ; same as XQP1
XQP12 coln inp ep12 gnd npn13G2 Nx=1 ; same as XQP1
XQP13 coln inp ep13 gnd npn13G2 Nx=1 ; same as XQP1
XQP14 coln inp ep14 gnd npn13G2 Nx=1 ; same as XQP1
XQP15 coln inp ep15 gnd npn13G2 Nx=1 ; same as XQP1
XQP16 coln inp ep16 gnd npn13G2 Nx=1 ; same as XQP1

* input pair, side n (base inn, collector colp)
XQN1  colp inn en1  gnd npn13G2 Nx=1 ; mirror of XQP1
XQN2  colp inn en2  gnd npn13G2 Nx=1 ; mirror of XQP1
XQN3  colp inn en3  gnd npn13G2 Nx=1 ; mirror of XQP1
XQN4  colp inn en4  gnd npn13G2 Nx=1 ; mirror of XQP1
XQN5  colp inn en5  gnd npn13G2 Nx=1 ; mirror of XQP1
XQN6  colp inn en6  gnd npn13G2 Nx=1 ; mirror of XQP1
XQN7  colp inn en7  gnd npn13G2 Nx=1 ; mirror of XQP1
XQN8  colp inn en8  gnd npn13G2 Nx=1 ; mirror of XQP1
XQN9  colp inn en9  gnd npn13G2 Nx=1 ; mirror of XQP1
XQN10 colp inn en10 gnd npn13G2 Nx=1 ; mirror of XQP1
XQN11 colp inn en11 gnd npn13G2 Nx=1 ; mirror of XQP1
XQN12 colp inn en12 gnd npn13G2 Nx=1 ; mirror of XQP1
XQN13 colp inn en13 gnd npn13G2 Nx=1 ; mirror of XQP1
XQN14 colp inn en14 gnd npn13G2 Nx=1 ; mirror of XQP1
XQN15 colp inn en15 gnd npn13G2 Nx=1 ; mirror of XQP1
XQN16 colp inn en16 gnd npn13G2 Nx=1 ; mirror of XQP1

* emitter degeneration, one resistor an instance
XREP1  ep1  tail gnd rppd w=2u l=0.5u ; 100 ohm, 6.3 ohm a side, near 1/gm with re
XREP2  ep2  tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP3  ep3  tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP4  ep4  tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP5  ep5  tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP6  ep6  tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP7  ep7  tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP8  ep8  tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP9  ep9  tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP10 ep10 tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP11 ep11 tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP12 ep12 tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP13 ep13 tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP14 ep14 tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP15 ep15 tail gnd rppd w=2u l=0.5u ; same as XREP1
XREP16 ep16 tail gnd rppd w=2u l=0.5u ; same as XREP1
XREN1  en1  tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN2  en2  tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN3  en3  tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN4  en4  tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN5  en5  tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN6  en6  tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN7  en7  tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN8  en8  tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN9  en9  tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN10 en10 tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN11 en11 tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN12 en12 tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN13 en13 tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN14 en14 tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN15 en15 tail gnd rppd w=2u l=0.5u ; mirror of XREP1
XREN16 en16 tail gnd rppd w=2u l=0.5u ; mirror of XREP1

* emitter peaking across each instance pair
XCE1 ep1 en1 cap_cmim w=8.2u l=8.2u ; 100 fF, bypasses the 200 ohm between emitters from about 8 GHz
XCE2 ep2 en2 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE3 ep3 en3 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE4 ep4 en4 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE5 ep5 en5 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE6 ep6 en6 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE7 ep7 en7 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE8 ep8 en8 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE9 ep9 en9 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE10 ep10 en10 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE11 ep11 en11 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE12 ep12 en12 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE13 ep13 en13 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE14 ep14 en14 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE15 ep15 en15 cap_cmim w=8.2u l=8.2u ; same as XCE1
XCE16 ep16 en16 cap_cmim w=8.2u l=8.2u ; same as XCE1

* collector loads
XRCP vcc colp gnd rppd w=8u l=3.9u ; 135 ohm, sets 3.7 mA with VCC - VCMI = 0.5 V, for HG gain and bandwidth at 2.375 V and 85 C
XRCN vcc coln gnd rppd w=8u l=3.9u ; mirror of XRCP

* HG feedback
XRF1P coln inp gnd rppd w=2u l=3.3u ; 461 ohm, about 16.7 dB at tt and 14.3 dB at the weakest crossing
XRF1N colp inn gnd rppd w=2u l=3.3u ; mirror of XRF1P

* LG legs, split around the switch so its capacitance sits behind resistance
XRF2AP coln lgp1 gnd rppd w=6u l=0.5u ; 33 ohm, with the switch centres LG between its extreme crossings
XMSP   lgp1 gate lgp2 vcc sg13_hv_pmos w=80u l=0.4u ng=16 ; about 135 ohm on, 27 fF an end off
XRF2BP lgp2 inp gnd rppd w=6u l=0.5u ; same as XRF2AP
XRF2AN colp lgn1 gnd rppd w=6u l=0.5u ; mirror of XRF2AP
XMSN   lgn1 gate lgn2 vcc sg13_hv_pmos w=80u l=0.4u ng=16 ; mirror of XMSP
XRF2BN lgn2 inn gnd rppd w=6u l=0.5u ; mirror of XRF2AP

* neutralizing capacitors, each collector to the other side's base
XCNP colp inp cap_cmim w=1.5u l=1.5u ; about 3.6 fF, the largest that keeps HG S11 of the drawn IP at slow_hot within -7.5 dB
XCNN coln inn cap_cmim w=1.5u l=1.5u ; mirror of XCNP

* collector clamps
* Tie the clamp bases to VCC, since no higher level exists. With the follower supply near
* VCMI this holds the largest follower Vce under 1.5 V in an overload.
XQCP vcc vcc colp gnd npn13G2 Nx=1 ; off by 0.3 V or more at the operating point
XQCN vcc vcc coln gnd npn13G2 Nx=1 ; mirror of XQCP

* HG pull-up, so an open pin selects high gain
XMPU hg gnd vcc vcc sg13_hv_pmos w=0.3u l=10u ; a few uA, any driver overrides it

* HG buffer
XMB1P hgb hg vcc vcc sg13_hv_pmos w=2u l=0.5u ; plain inverter
XMB1N hgb hg gnd gnd sg13_hv_nmos w=1u l=0.5u ; plain inverter
* slow the gate edge to 10 ns or more, because a fast edge kicks the collector common mode
XMB2P gate hgb vcc vcc sg13_hv_pmos w=1u l=1.6u ; about 25 uA, a rise near 28 ns on 0.6 pF at tt
XMB2N gate hgb gnd gnd sg13_hv_nmos w=1u l=5u ; about 33 uA, a fall near 27 ns on 0.6 pF at tt
XCG   gate gnd cap_cmim w=10u l=10u ; 150 fF, sets the edge with the slow inverter

.ends komra_core
