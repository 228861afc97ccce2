KOMRA noise figure
* every block, then the top level, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp
.include $ROOT/circuit/komra.sp

* differential source, 50 ohm a side, open-circuit differential voltage v(vsd)
* The source resistors are noiseless, because the noise figure counts them at 290 K and not at
* the corner temperature.
VCMS cms 0 {vcmi}
VSD vsd 0 dc 0 ac 1
ESP sp cms vsd 0 0.5
ESN sn cms vsd 0 -0.5
RSP sp inp 50 noisy=0
RSN sn inn 50 noisy=0

* loads, noiseless, since the noise figure counts only the amplifier's own noise and the source's
RLP outp 0 1k noisy=0
RLN outn 0 1k noisy=0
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

* operating point
op
print v(inp) v(inn) v(outp) v(outn) v(xdut.colp) v(xdut.coln)

* gain from the open-circuit source
ac lin 1 5g 5g
let outd = v(outp) - v(outn)
wrdata noise_gain.txt outd
destroy all

* output noise of every device
noise v(outp, outn) vsd lin 1 5g 5g 1
setplot noise1
print all > noise_parts.txt
destroy all

* gain and output noise from 1 to 20 GHz, on the same points
* Sweep both in linear steps. A decade sweep of ac spreads its points evenly to end on the stop
* frequency, while one of noise steps by exact fractions of a decade and ends below it.
ac lin 39 1g 20g
let outd = v(outp) - v(outn)
wrdata noise_sweep_gain.txt outd
destroy all
noise v(outp, outn) vsd lin 39 1g 20g
setplot noise1
wrdata noise_sweep.txt onoise_spectrum
.endc
.end
