KOMRA start-up from a supply ramp
.include $ROOT/circuit/komra.sp

* supply, references, range and inputs ramp together over 100 ns
VCC vcc 0 pwl(0 0 100n {vdd})
VCMI vcmi 0 pwl(0 0 100n {vcmi})
IREF vcc iref pwl(0 0 100n {iref})
VHG hg 0 pwl(0 0 100n {vdd})

* differential source, 50 ohm a side, at the front end's common mode
VSP sp 0 pwl(0 0 100n {vcmi})
VSN sn 0 pwl(0 0 100n {vcmi})
RSP sp inp 50
RSN sn inn 50

* loads
RLP outp 0 1k
RLN outn 0 1k
CLP outp 0 100f
CLN outn 0 100f

XDUT inp inn outp outn hg vcmi iref vcc 0 komra

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* collector and emitter of every npn13G2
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

* flattened netlist, from which the post finds every npn13G2
listing expand > listing.txt

save vcc vcmi hg $terminals

* start in each range, HG following VCC and then held low
foreach high 1 0
  set range = hg
  if $high = 0
    set range = lg
    alter @vhg[pwl] = [ 0 0 100n 0 ]
  end
  tran 100p 1600n 0 2n
  wrdata startup_{$range}.txt vcc vcmi hg xdut.colp xdut.coln
  wrdata terminals_{$range}.txt $terminals
  destroy all
end
.endc
.end
