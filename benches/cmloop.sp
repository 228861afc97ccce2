KOMRA loop gains of the common-mode loop and the follower supply

* every block, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp

* source, 50 ohm a side at VCMI
VSP sp 0 dc {vcmi}
VSN sn 0 dc {vcmi}
RSP sp inp 50
RSN sn inn 50

* loads
RLP outp 0 1k
RLN outn 0 1k
CLP outp 0 100f
CLN outn 0 100f

* supply, references and range
VCC vcc 0 {vdd}
VCMI vcmi 0 {vcmi}
IREF vcc iref {iref}
VHG hg 0 {vdd}

* blocks wired as in the top level komra, with steer split into steera (komra_cmfb) and
* steerb (komra_bias), and regsink split from passgate, the pass device gate
Xcore inp inn colp coln tail hg vcc 0 komra_core
Xout colp coln outp outn ccm lssink regsink passgate vcc 0 komra_output
Xbias iref steerb tail outp outn otatail lssink regsink vcc 0 komra_bias
Xcmfb colp coln vcmi ccm steera otatail vcc 0 komra_cmfb

* breaks, closed at DC
VINJ steerb steera dc 0 ac 1
IINJ 0 steerb dc 0 ac 0
VSUP passgate regsink dc 0 ac 0
ISUP 0 passgate dc 0 ac 0

* operating point guess, as benches/nodeset.sp for the blocks wired here
.nodeset v(colp)={vcmi} v(coln)={vcmi} v(inp)={vcmi} v(inn)={vcmi}
.nodeset v(tail)={vcmi-0.85} v(outp)={vcmi-0.85} v(outn)={vcmi-0.85}
.nodeset v(iref)=1.0 v(steerb)=1.0 v(xout.vfc)={vcmi+0.14}
.nodeset v(ccm)={vcmi} v(xcmfb.out)={vdd-0.8} v(xcmfb.d1)={vdd-0.8} v(otatail)={vcmi-0.95}
* Guess the pass gate one Vsg of the pass device below VCC, where it sits, since with the drawn
* followers a guess near VCMI - 1.0 V lost the operating point at six hot crossings.
.nodeset v(lssink)={vcmi-1.0} v(regsink)={vdd-1.1} v(passgate)={vdd-1.1}
.nodeset v(xcore.ep1)={vcmi-0.8} v(xcore.en1)={vcmi-0.8} v(xcore.ep2)={vcmi-0.8} v(xcore.en2)={vcmi-0.8} v(xcore.ep3)={vcmi-0.8} v(xcore.en3)={vcmi-0.8} v(xcore.ep4)={vcmi-0.8} v(xcore.en4)={vcmi-0.8}
.nodeset v(xcore.ep5)={vcmi-0.8} v(xcore.en5)={vcmi-0.8} v(xcore.ep6)={vcmi-0.8} v(xcore.en6)={vcmi-0.8} v(xcore.ep7)={vcmi-0.8} v(xcore.en7)={vcmi-0.8} v(xcore.ep8)={vcmi-0.8} v(xcore.en8)={vcmi-0.8}
.nodeset v(xcore.ep9)={vcmi-0.8} v(xcore.en9)={vcmi-0.8} v(xcore.ep10)={vcmi-0.8} v(xcore.en10)={vcmi-0.8} v(xcore.ep11)={vcmi-0.8} v(xcore.en11)={vcmi-0.8} v(xcore.ep12)={vcmi-0.8} v(xcore.en12)={vcmi-0.8}
.nodeset v(xcore.ep13)={vcmi-0.8} v(xcore.en13)={vcmi-0.8} v(xcore.ep14)={vcmi-0.8} v(xcore.en14)={vcmi-0.8} v(xcore.ep15)={vcmi-0.8} v(xcore.en15)={vcmi-0.8} v(xcore.ep16)={vcmi-0.8} v(xcore.en16)={vcmi-0.8}
.nodeset v(xbias.er)=0.2 v(xbias.eot)=0.2 v(xbias.est)=0.2 v(xbias.els)=0.2 v(xbias.erg)=0.2 v(xbias.et1)=0.2
.nodeset v(xbias.et2)=0.2 v(xbias.et3)=0.2 v(xbias.et4)=0.2 v(xbias.et5)=0.2 v(xbias.et6)=0.2 v(xbias.esp1)=0.2
.nodeset v(xbias.esp2)=0.2 v(xbias.esp3)=0.2 v(xbias.esp4)=0.2 v(xbias.esn1)=0.2 v(xbias.esn2)=0.2 v(xbias.esn3)=0.2
.nodeset v(xbias.esn4)=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach high 1 0
  set range = hg
  if $high = 0
    set range = lg
    alter vhg dc = 0
  end

  * inject a series voltage
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1k 100g
  let returned = v(steera)
  let forward = v(steerb)
  wrdata cmloop_{$range}_voltage.txt returned forward
  destroy all

  * inject a shunt current, 1 A into steerb
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1k 100g
  let returned = -i(vinj)
  let forward = -i(vinj) + 1
  wrdata cmloop_{$range}_current.txt returned forward
  destroy all
  alter @iinj[acmag] = 0

  * break the follower supply loop the same way
  alter @vsup[acmag] = 1
  ac dec 20 1k 100g
  let returned = v(regsink)
  let forward = v(passgate)
  wrdata supply_{$range}_voltage.txt returned forward
  destroy all
  alter @vsup[acmag] = 0
  alter @isup[acmag] = 1
  ac dec 20 1k 100g
  let returned = -i(vsup)
  let forward = -i(vsup) + 1
  wrdata supply_{$range}_current.txt returned forward
  destroy all
  alter @isup[acmag] = 0
end
.endc
.end
