* KOMRA operating point guess
* Set every bias node, and the emitter of every npn13G2, near its expected value. An emitter
* left at 0 V starts Newton with Vbe near 2 V, where the kit's self-heating VBIC returns a NaN
* temperature and gmin stepping, source stepping and the transient operating point all stall.
* Set the OTA nodes too, because one mismatch sample at slow_hot failed its operating point
* without them. Set the follower supply loop as well. With LSSINK and REGSINK at 0 V its sense
* and pass devices start fully on, and at ss_bbw_lv_cold the cmloop bench then failed its
* operating point. Guess LSSINK 0.1 V above its level of about VCMI less 1.1 V, since at that
* very level the LG operating point of the ac bench stalled at slow_hot with the schematic bias.
* Keep this list in step with the instances of komra_core and komra_bias.
.nodeset v(xdut.colp)={vcmi} v(xdut.coln)={vcmi} v(inp)={vcmi} v(inn)={vcmi}
.nodeset v(xdut.tail)={vcmi-0.85} v(outp)={vcmi-0.85} v(outn)={vcmi-0.85}
.nodeset v(iref)=1.0 v(xdut.steer)=1.0 v(xdut.xout.vfc)={vcmi+0.14}
.nodeset v(xdut.ccm)={vcmi} v(xdut.xcmfb.out)={vdd-0.8} v(xdut.xcmfb.d1)={vdd-0.8} v(xdut.otatail)={vcmi-0.95}
.nodeset v(xdut.lssink)={vcmi-1.0} v(xdut.regsink)={vcmi-1.0}
.nodeset v(xdut.xcore.ep1)={vcmi-0.8} v(xdut.xcore.en1)={vcmi-0.8} v(xdut.xcore.ep2)={vcmi-0.8} v(xdut.xcore.en2)={vcmi-0.8} v(xdut.xcore.ep3)={vcmi-0.8} v(xdut.xcore.en3)={vcmi-0.8} v(xdut.xcore.ep4)={vcmi-0.8} v(xdut.xcore.en4)={vcmi-0.8}
.nodeset v(xdut.xcore.ep5)={vcmi-0.8} v(xdut.xcore.en5)={vcmi-0.8} v(xdut.xcore.ep6)={vcmi-0.8} v(xdut.xcore.en6)={vcmi-0.8} v(xdut.xcore.ep7)={vcmi-0.8} v(xdut.xcore.en7)={vcmi-0.8} v(xdut.xcore.ep8)={vcmi-0.8} v(xdut.xcore.en8)={vcmi-0.8}
.nodeset v(xdut.xcore.ep9)={vcmi-0.8} v(xdut.xcore.en9)={vcmi-0.8} v(xdut.xcore.ep10)={vcmi-0.8} v(xdut.xcore.en10)={vcmi-0.8} v(xdut.xcore.ep11)={vcmi-0.8} v(xdut.xcore.en11)={vcmi-0.8} v(xdut.xcore.ep12)={vcmi-0.8} v(xdut.xcore.en12)={vcmi-0.8}
.nodeset v(xdut.xcore.ep13)={vcmi-0.8} v(xdut.xcore.en13)={vcmi-0.8} v(xdut.xcore.ep14)={vcmi-0.8} v(xdut.xcore.en14)={vcmi-0.8} v(xdut.xcore.ep15)={vcmi-0.8} v(xdut.xcore.en15)={vcmi-0.8} v(xdut.xcore.ep16)={vcmi-0.8} v(xdut.xcore.en16)={vcmi-0.8}
.nodeset v(xdut.xbias.er)=0.2 v(xdut.xbias.eot)=0.2 v(xdut.xbias.est)=0.2 v(xdut.xbias.els)=0.2 v(xdut.xbias.erg)=0.2 v(xdut.xbias.et1)=0.2
.nodeset v(xdut.xbias.et2)=0.2 v(xdut.xbias.et3)=0.2 v(xdut.xbias.et4)=0.2 v(xdut.xbias.et5)=0.2 v(xdut.xbias.et6)=0.2 v(xdut.xbias.esp1)=0.2
.nodeset v(xdut.xbias.esp2)=0.2 v(xdut.xbias.esp3)=0.2 v(xdut.xbias.esp4)=0.2 v(xdut.xbias.esn1)=0.2 v(xdut.xbias.esn2)=0.2 v(xdut.xbias.esn3)=0.2
.nodeset v(xdut.xbias.esn4)=0.2
