KOMRA four-port S-parameters
* every block, then the top level, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp
.include $ROOT/circuit/komra.sp

* input ports 1 and 2, 50 ohm each, at the input common mode
VP1 inp 0 dc {vcmi} ac 1 portnum 1 z0 50
VP2 inn 0 dc {vcmi} ac 1 portnum 2 z0 50

* output ports 3 and 4, 50 ohm each, DC-blocked
VP3 port3 0 dc 0 ac 1 portnum 3 z0 50
VP4 port4 0 dc 0 ac 1 portnum 4 z0 50
CB3 port3 outp 1u
CB4 port4 outn 1u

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

foreach high 1 0
  set range = hg
  if $high = 0
    set range = lg
    alter vhg dc = 0
  end

  * operating point
  op
  print v(inp) v(inn) v(outp) v(outn) v(xdut.colp) v(xdut.coln)

  * four ports
  sp dec 20 10meg 100g
  wrdata sp_{$range}.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  destroy all
end
.endc
.end
