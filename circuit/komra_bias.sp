* KOMRA bias mirror
.subckt komra_bias iref steer tail sinkp sinkn otatail lssink regsink vcc gnd

* reference, 200 uA at about 1 V on IREF
XQR  iref iref er gnd npn13G2 Nx=1 ; diode, 200 uA
XRR  er gnd gnd rppd w=0.5u l=1.6u ; 970 ohm, 0.19 V of degeneration

* follower sinks, 16 times the reference
XQSP1 sinkp iref esp1 gnd npn13G2 Nx=4 ; 0.8 mA, Nx=4 keeps the density of XQR
XQSP2 sinkp iref esp2 gnd npn13G2 Nx=4 ; same as XQSP1
XQSP3 sinkp iref esp3 gnd npn13G2 Nx=4 ; same as XQSP1
XQSP4 sinkp iref esp4 gnd npn13G2 Nx=4 ; same as XQSP1
XRSP1 esp1 gnd gnd rppd w=3u l=2.5u ; 240 ohm, a quarter of XRR, 3 um for 0.8 mA
XRSP2 esp2 gnd gnd rppd w=3u l=2.5u ; same as XRSP1
XRSP3 esp3 gnd gnd rppd w=3u l=2.5u ; same as XRSP1
XRSP4 esp4 gnd gnd rppd w=3u l=2.5u ; same as XRSP1
XQSN1 sinkn iref esn1 gnd npn13G2 Nx=4 ; mirror of XQSP1
XQSN2 sinkn iref esn2 gnd npn13G2 Nx=4 ; mirror of XQSP1
XQSN3 sinkn iref esn3 gnd npn13G2 Nx=4 ; mirror of XQSP1
XQSN4 sinkn iref esn4 gnd npn13G2 Nx=4 ; mirror of XQSP1
XRSN1 esn1 gnd gnd rppd w=3u l=2.5u ; mirror of XRSP1
XRSN2 esn2 gnd gnd rppd w=3u l=2.5u ; mirror of XRSP1
XRSN3 esn3 gnd gnd rppd w=3u l=2.5u ; mirror of XRSP1
XRSN4 esn4 gnd gnd rppd w=3u l=2.5u ; mirror of XRSP1

* OTA tail, half the reference
XQOT otatail iref eot gnd npn13G2 Nx=1 ; 100 uA
XROT eot gnd gnd rppd w=0.5u l=3.5u ; 1.96 kohm, twice XRR

* follower supply sinks, a quarter of the reference
XQLS lssink iref els gnd npn13G2 Nx=1 ; about 55 uA for the level shift in komra_output
XRLS els gnd gnd rppd w=0.5u l=7u ; 3.7 kohm, four times XRR
XQRG regsink iref erg gnd npn13G2 Nx=1 ; about 55 uA for the sense device in komra_output
XRRG erg gnd gnd rppd w=0.5u l=7u ; same as XRLS

* tail reference from the common-mode loop
XQST steer steer est gnd npn13G2 Nx=1 ; diode, about 310 uA from komra_cmfb
XRST est gnd gnd rppd w=0.5u l=1.6u ; 970 ohm, as XRR

* tail, 24 times the steering current
XQT1 tail steer et1 gnd npn13G2 Nx=4 ; 1.23 mA each
XQT2 tail steer et2 gnd npn13G2 Nx=4 ; same as XQT1
XQT3 tail steer et3 gnd npn13G2 Nx=4 ; same as XQT1
XQT4 tail steer et4 gnd npn13G2 Nx=4 ; same as XQT1
XQT5 tail steer et5 gnd npn13G2 Nx=4 ; same as XQT1
XQT6 tail steer et6 gnd npn13G2 Nx=4 ; same as XQT1
XRT1 et1 gnd gnd rppd w=3u l=2.5u ; 240 ohm, a quarter of XRST, 3 um for 0.8 mA
XRT2 et2 gnd gnd rppd w=3u l=2.5u ; same as XRT1
XRT3 et3 gnd gnd rppd w=3u l=2.5u ; same as XRT1
XRT4 et4 gnd gnd rppd w=3u l=2.5u ; same as XRT1
XRT5 et5 gnd gnd rppd w=3u l=2.5u ; same as XRT1
XRT6 et6 gnd gnd rppd w=3u l=2.5u ; same as XRT1

* base line decoupling
XCB iref gnd cap_cmim w=20u l=20u ; 0.6 pF, keeps follower signal off the sink bases
.ends komra_bias
