KOMRA start-up from supply sequences
* every block, then the top level, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp
.include $ROOT/circuit/komra.sp

* supply, references, range and inputs ramp together over 100 ns
* The control section moves these ramps for the other two sequences.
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

* levels of the corner, for the ramps of the control section
.csparam vdd_value = {vdd}
.csparam vcmi_value = {vcmi}
.csparam iref_value = {iref}

* collector and emitter of every npn13G2, as the variable terminals
.include $ROOT/benches/terminals.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* flattened netlist, from which the post finds every npn13G2
listing expand > listing.txt

save vcc vcmi hg $terminals

* every sequence in each range, HG following VCC and then held low
foreach high 1 0
  set range = hg
  let hg_end = vdd_value
  if $high = 0
    set range = lg
    let hg_end = 0
  end

  * ramp everything together over 100 ns
  alter @vcc[pwl] = [ 0 0 100n $&vdd_value ]
  alter @vhg[pwl] = [ 0 0 100n $&hg_end ]
  alter @vcmi[pwl] = [ 0 0 100n $&vcmi_value ]
  alter @vsp[pwl] = [ 0 0 100n $&vcmi_value ]
  alter @vsn[pwl] = [ 0 0 100n $&vcmi_value ]
  alter @iref[pwl] = [ 0 0 100n $&iref_value ]
  tran 100p 1600n 0 2n
  wrdata startup_{$range}.txt vcc vcmi hg xdut.colp xdut.coln
  wrdata terminals_{$range}.txt $terminals
  destroy all

  * ramp VCC and HG first, then VCMI, the source and IREF 1 us later
  alter @vcmi[pwl] = [ 0 0 1u 0 1.1u $&vcmi_value ]
  alter @vsp[pwl] = [ 0 0 1u 0 1.1u $&vcmi_value ]
  alter @vsn[pwl] = [ 0 0 1u 0 1.1u $&vcmi_value ]
  alter @iref[pwl] = [ 0 0 1u 0 1.1u $&iref_value ]
  tran 100p 2600n 0 2n
  wrdata startup_late_{$range}.txt vcc vcmi hg xdut.colp xdut.coln
  wrdata terminals_late_{$range}.txt $terminals
  destroy all

  * ramp everything together over 10 us
  alter @vcc[pwl] = [ 0 0 10u $&vdd_value ]
  alter @vhg[pwl] = [ 0 0 10u $&hg_end ]
  alter @vcmi[pwl] = [ 0 0 10u $&vcmi_value ]
  alter @vsp[pwl] = [ 0 0 10u $&vcmi_value ]
  alter @vsn[pwl] = [ 0 0 10u $&vcmi_value ]
  alter @iref[pwl] = [ 0 0 10u $&iref_value ]
  tran 100p 11500n 0 5n
  wrdata startup_slow_{$range}.txt vcc vcmi hg xdut.colp xdut.coln
  wrdata terminals_slow_{$range}.txt $terminals
  destroy all
end
.endc
.end
