KOMRA start-up from a supply ramp
* every block, then the top level, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp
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

* collector and emitter of every npn13G2, as the variable terminals
.include $ROOT/benches/terminals.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
