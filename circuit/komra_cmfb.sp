* KOMRA common-mode loop
.subckt komra_cmfb colp coln vcmi ccm steer otatail vcc gnd

* collector common-mode sense, also the reference of the follower supply in komra_output
XRSEP colp ccm gnd rppd w=0.5u l=9.5u ; 5 kohm, keeps the sense pole above 500 MHz
XRSEN coln ccm gnd rppd w=0.5u l=9.5u ; mirror of XRSEP

* five-transistor OTA, sense on the output side so that a high common mode pulls out low
XM1 d1 vcmi otatail gnd sg13_hv_nmos w=40u l=0.5u ng=8 ; near weak inversion, low Vgs for headroom
XM2 out ccm otatail gnd sg13_hv_nmos w=40u l=0.5u ng=8 ; same as XM1
XM3 d1 d1 vcc vcc sg13_hv_pmos w=40u l=0.5u ng=8 ; low Vsg, leaves the input pair its Vds
XM4 out d1 vcc vcc sg13_hv_pmos w=40u l=0.5u ng=8 ; same as XM3

* level-shifting transconductor into the tail reference
XM5 steer out vcc vcc sg13_hv_pmos w=160u l=0.5u ng=32 ; four times XM4, about 310 uA at balance

* compensation
XCC out vcc cap_cmim w=50u l=50u ; 3.7 pF, dominant pole near 1 MHz, 65 deg or more at every crossing
.ends komra_cmfb
