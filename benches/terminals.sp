* KOMRA transistor terminals
* Name the collector and emitter net of every npn13G2 for the Vce check of the transient
* benches. Keep this list in step with the circuit; tests/test_nodeset.py checks it.
.control
set terminals = ( xdut.colp xdut.coln xdut.xcore.ep1 xdut.xcore.ep2 xdut.xcore.ep3 xdut.xcore.ep4 )
set terminals = ( $terminals xdut.xcore.ep5 xdut.xcore.ep6 xdut.xcore.ep7 xdut.xcore.ep8 )
set terminals = ( $terminals xdut.xcore.ep9 xdut.xcore.ep10 xdut.xcore.ep11 xdut.xcore.ep12 )
set terminals = ( $terminals xdut.xcore.ep13 xdut.xcore.ep14 xdut.xcore.ep15 xdut.xcore.ep16 )
set terminals = ( $terminals xdut.xcore.en1 xdut.xcore.en2 xdut.xcore.en3 xdut.xcore.en4 )
set terminals = ( $terminals xdut.xcore.en5 xdut.xcore.en6 xdut.xcore.en7 xdut.xcore.en8 )
set terminals = ( $terminals xdut.xcore.en9 xdut.xcore.en10 xdut.xcore.en11 xdut.xcore.en12 )
set terminals = ( $terminals xdut.xcore.en13 xdut.xcore.en14 xdut.xcore.en15 xdut.xcore.en16 )
set terminals = ( $terminals xdut.xout.vfc outp outn vcc )
set terminals = ( $terminals iref xdut.xbias.er xdut.otatail xdut.xbias.eot xdut.steer xdut.xbias.est )
set terminals = ( $terminals xdut.lssink xdut.xbias.els xdut.regsink xdut.xbias.erg )
set terminals = ( $terminals xdut.xbias.esp1 xdut.xbias.esp2 xdut.xbias.esp3 xdut.xbias.esp4 )
set terminals = ( $terminals xdut.xbias.esn1 xdut.xbias.esn2 xdut.xbias.esn3 xdut.xbias.esn4 )
set terminals = ( $terminals xdut.tail xdut.xbias.et1 xdut.xbias.et2 xdut.xbias.et3 )
set terminals = ( $terminals xdut.xbias.et4 xdut.xbias.et5 xdut.xbias.et6 )
.endc
