KOMRA input-referred offset
.include $ROOT/circuit/komra.sp

* differential source, 50 ohm a side, swept by v(vsd) around the input common mode
VCMS cms 0 {vcmi}
VSD vsd 0 dc 0
ESP sp cms vsd 0 0.5
ESN sn cms vsd 0 -0.5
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

XDUT inp inn outp outn hg vcmi iref vcc 0 komra

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn)

foreach high 1 0
  set range = hg
  if $high = 0
    set range = lg
    alter vhg dc = 0
  end

  * sweep the source 30 mV either way
  * The pins see a third to a half of the source, and a 3 sigma LG sample at slow_hot lies near 7 mV,
  * so a narrower sweep can miss the zero.
  dc vsd -30m 30m 0.5m
  let vid = v(inp) - v(inn)
  let outd = v(outp) - v(outn)
  wrdata offset_{$range}.txt vid outd
  destroy all
end
.endc
.end
