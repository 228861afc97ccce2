KOMRA input-referred offset
* every block, then the top level, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp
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

* operating point guess
.include $ROOT/benches/nodeset.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn)

foreach high 1 0
  set range = hg
  if $high = 0
    set range = lg
  end

  * sweep the source 30 mV either way, each half outward from zero
  * The pins see a third to a half of the source, and a 3 sigma LG sample at slow_hot lies near
  * 7 mV, so a narrower sweep can miss the zero. The operating point at the end of the sweep
  * does not always converge in LG, not even from the balanced solution, so each half starts
  * afresh at zero and steps outward.
  foreach half 1 -1
    reset
    if $high = 0
      alter vhg dc = 0
    end
    let stop = 30m*$half
    let step = 0.5m*$half
    set direction = up
    if $half < 0
      set direction = down
    end
    dc vsd 0 $&stop $&step
    let vid = v(inp) - v(inn)
    let outd = v(outp) - v(outn)
    wrdata offset_{$range}_{$direction}.txt vid outd
    destroy all
  end
end
.endc
.end
