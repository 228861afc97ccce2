KOMRA loop gains of the common-mode loop and the follower supply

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
Xout colp coln outp outn vcmi lssink regsink passgate vcc 0 komra_output
Xbias iref steerb tail outp outn otatail lssink regsink vcc 0 komra_bias
Xcmfb colp coln vcmi steera otatail vcc 0 komra_cmfb

* breaks, closed at DC
VINJ steerb steera dc 0 ac 1
IINJ 0 steerb dc 0 ac 0
VSUP passgate regsink dc 0 ac 0
ISUP 0 passgate dc 0 ac 0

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
