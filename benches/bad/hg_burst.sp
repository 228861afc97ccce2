KOMRA bad input, HG toggled under a 0 dBm burst
* every block, then the top level, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp
.include $ROOT/circuit/komra.sp

* fault marker, high over the burst from 200 to 330 ns with 1 ns edges centred there
VFAULT fault 0 pwl(0 0 199.5n 0 200.5n 1 329.5n 1 330.5n 0)

* differential source, 50 ohm a side, open-circuit differential voltage v(stim)
VCMS cms 0 {vcmi}
ESP sp cms stim 0 0.5
ESN sn cms stim 0 -0.5
RSP sp inp 50
RSN sn inn 50

* 0 dBm burst at 1 GHz for 130 cycles, 0.894 V open-circuit peak into 100 ohm
* The second source starts exactly 130 periods later in antiphase and cancels the first.
VB stim s1 sin(0 0.894 1g 200n)
VBX s1 0 sin(0 -0.894 1g 330n)

* time points every 20 ps through the burst
* Gear integration alone stops with a timestep too small at slow_hot as the burst starts and
* cuts pair devices off against the clamps. This source holds the step short only where the
* burst is, and it is not connected to the circuit.
VTICK tick 0 pulse(0 1 199n 2p 2p 8p 20p 6600)
RTICK tick 0 1k

* loads
RLP outp 0 1k
RLN outn 0 1k
CLP outp 0 100f
CLN outn 0 100f

* supply and references, HG low from 210 to 270 ns with 1 ns edges, within the burst
VCC vcc 0 {vdd}
VCMI vcmi 0 {vcmi}
IREF vcc iref {iref}
VHG hg 0 pwl(0 {vdd} 210n {vdd} 211n 0 270n 0 271n {vdd})

XDUT inp inn outp outn hg vcmi iref vcc 0 komra

* operating point guess
.include $ROOT/benches/nodeset.sp

* collector and emitter of every npn13G2, as the variable terminals
.include $ROOT/benches/terminals.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* flattened netlist, from which the post finds every npn13G2
listing expand > listing.txt

* tighter tolerance and Gear integration through the fault
option reltol=1e-5
option method=gear

save stim fault vcc vcmi hg outp outn xdut.colp xdut.coln vcc#branch $terminals
tran 100p 2830n 0 2n
wrdata bad.txt stim fault vcc vcmi hg outp outn xdut.colp xdut.coln vcc#branch
wrdata terminals.txt $terminals
.endc
.end
