KOMRA small-signal gain, bandwidth, match and common mode
* every block, then the top level, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp
.include $ROOT/circuit/komra.sp

* differential source, 50 ohm a side, open-circuit differential voltage of 1
VSP sp 0 dc {vcmi} ac 0.5
VSN sn 0 dc {vcmi} ac -0.5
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

foreach high 1 0
  set range = hg
  if $high = 0
    set range = lg
    alter vhg dc = 0
  end

  * common mode at the operating point
  op
  let ccm = 1000*abs((v(xdut.colp) + v(xdut.coln))/2 - v(vcmi))
  let ocm = v(vcmi) - (v(outp) + v(outn))/2
  echo "ccm_error_mv = $&ccm"
  echo "ocm_drop_v = $&ocm"

  * write output, input voltage and input current for komra.post_ac
  ac dec 40 100meg 100g
  let outd = v(outp) - v(outn)
  let vind = v(inp) - v(inn)
  let iind = (v(sp) - v(inp))/50
  wrdata ac_{$range}.txt outd vind iind
  destroy all
end
.endc
.end
