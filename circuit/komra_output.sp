* KOMRA output followers
.subckt komra_output colp coln outp outn ccm lssink regsink passgate vcc gnd

* follower p, 12 separate instances, for its offset in low gain
XQFP1 vfc colp outp gnd npn13G2 Nx=1 ; 0.36 mA each, fT near 230 GHz
XQFP2 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1
XQFP3 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1
XQFP4 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1
XQFP5 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1
XQFP6 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1
XQFP7 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1
XQFP8 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1
XQFP9 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1
XQFP10 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1
XQFP11 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1
XQFP12 vfc colp outp gnd npn13G2 Nx=1 ; same as XQFP1

* follower n
XQFN1 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN2 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN3 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN4 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN5 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN6 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN7 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN8 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN9 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN10 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN11 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1
XQFN12 vfc coln outn gnd npn13G2 Nx=1 ; mirror of XQFP1

* follower collector supply near the collector common mode + 0.14 V
* Hold the follower collectors near the collector common mode rather than VCC, because a
* collector at VCC puts more than 1.5 V across a follower when its base falls at the fast corner.
* Take the level from the sensed collector common mode ccm of komra_cmfb, not from VCMI, so that
* the supply falls with the collectors when the common-mode loop pulls them onto their clamps
* and rises with them as the loop recovers. From VCMI it rose in 5 ns after VCMI returned from
* 0 V while the collectors sat on their clamps for 35 ns, with 1.63 V across the followers.
XMLS vcc ccm lssink gnd sg13_hv_nmos w=20u l=1u ng=4 ; level shift, ccm less one Vgs, near weak inversion
XMR1 regsink lssink vfc vfc sg13_hv_pmos w=12u l=1u ng=2 ; sense device of the flipped follower, sets vfc = lssink + Vsg near ccm + 0.14 V
XMR2 vfc passgate vcc vcc sg13_hv_pmos w=640u l=0.4u ng=64 ; pass device, 9 mA with 0.22 V across at slow_hot
XCR  vfc gnd cap_cmim w=30u l=30u ; 1.4 pF, holds vfc at high frequency
XCM  vfc passgate cap_cmim w=10u l=10u ; about 150 fF, splits the poles of the supply loop, 50 to 76 deg at fast_cold and VCMI 1.9 V
* The top level joins passgate to regsink. The port lets a bench break this loop.
.ends komra_output
