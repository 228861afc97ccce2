* KOMRA common-mode loop
.subckt komra_cmfb colp coln vcmi ccm steer otatail vcc gnd

* collector common-mode sense, also the reference of the follower supply in komra_output
* The layout sets the two resistors side by side between poly dummies, which are no devices.
XRSEP colp ccm gnd rppd w=0.5u l=9.5u ; 5 kohm, keeps the sense pole above 500 MHz
XRSEN coln ccm gnd rppd w=0.5u l=9.5u ; mirror of XRSEP

* five-transistor OTA, sense on the output side so that a high common mode pulls out low
* Each device is two halves in parallel, placed ABBA in its row so that each pair is common-centroid.
XM1A d1 vcmi otatail gnd sg13_hv_nmos w=20u l=0.5u ng=4 ; half of 40u, near weak inversion, low Vgs for headroom
XM1B d1 vcmi otatail gnd sg13_hv_nmos w=20u l=0.5u ng=4 ; other half of XM1, at the far end of the row
XM2A out ccm otatail gnd sg13_hv_nmos w=20u l=0.5u ng=4 ; half of 40u, same as XM1
XM2B out ccm otatail gnd sg13_hv_nmos w=20u l=0.5u ng=4 ; other half of XM2, in the middle of the row
XM3A d1 d1 vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ; half of 40u, low Vsg, leaves the input pair its Vds
XM3B d1 d1 vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ; other half of XM3, at the far end of the row
XM4A out d1 vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ; half of 40u, same as XM3
XM4B out d1 vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ; other half of XM4, in the middle of the row

* level-shifting transconductor into the tail reference
XM5 steer out vcc vcc sg13_hv_pmos w=160u l=0.5u ng=32 ; four times XM4, about 310 uA at balance

* compensation
XCC out vcc cap_cmim w=50u l=50u ; 3.7 pF, dominant pole near 1 MHz, 65 deg or more at every crossing
.ends komra_cmfb
