KOMRA bad input, VCMI open
* every block, then the top level, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp
.include $ROOT/circuit/komra.sp

* fault marker, high from 200 to 1200 ns with 1 ns edges centred there
VFAULT fault 0 pwl(0 0 199.5n 0 200.5n 1 1199.5n 1 1200.5n 0)

* An open pin is a bench-side driver of 1 kohm that the marker turns off, so the pin keeps
* only what its own devices, its 100 fF of pad and wire, and ngspice's gmin give it. Without the
* pad capacitance the HG pin stops the transient with a timestep too small as the driver returns.
VCMIS vcmis 0 {vcmi}
BVCMI vcmis vcmi I = (v(vcmis) - v(vcmi)) * (1 - v(fault)) / 1k
CVCMI vcmi 0 100f

* differential source, 50 ohm a side, at the front end's common mode
VSP sp 0 {vcmi}
VSN sn 0 {vcmi}
RSP sp inp 50
RSN sn inn 50

* loads
RLP outp 0 1k
RLN outn 0 1k
CLP outp 0 100f
CLN outn 0 100f

* supply, reference and range
VCC vcc 0 {vdd}
IREF vcc iref {iref}
VHG hg 0 {vdd}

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

save fault vcc vcmi hg outp outn xdut.colp xdut.coln vcc#branch $terminals
tran 100p 3700n 0 2n
wrdata bad.txt fault vcc vcmi hg outp outn xdut.colp xdut.coln vcc#branch
wrdata terminals.txt $terminals
.endc
.end
