KOMRA pulse response, range changes and overload
* every block, then the top level, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp
.include $ROOT/circuit/komra.sp

* differential source, 50 ohm a side, open-circuit differential voltage v(stim)
VCMS cms 0 {vcmi}
ESP sp cms stim 0 0.5
ESN sn cms stim 0 -0.5
RSP sp inp 50
RSN sn inn 50

* 20 mV pulses with 25 ps ramps, 20 ps from 10 to 90 percent
VPLG stim s1 pulse(0 20m 1200n 25p 25p 3n)
VPHG s1 s2 pulse(0 20m 2300n 25p 25p 3n)

* 0 dBm bursts at 1 GHz, 5 cycles each, 0.894 V open-circuit peak into 100 ohm
* The second source of each pair starts exactly five periods later in antiphase and cancels the first.
VBLG s2 s3 sin(0 0.894 1g 1210n)
VBLGX s3 s4 sin(0 -0.894 1g 1215n)
VBHG s4 s5 sin(0 0.894 1g 2310n)
VBHGX s5 0 sin(0 -0.894 1g 2315n)

* time points every picosecond through the HG edge
* The step control alone leaves about 8 ps between points on a 35 ps output edge, so this
* source adds breakpoints there. It is not connected to the circuit.
VTICK tick 0 pulse(0 1 2299.99n 1p 1p 1p 4p 60)
RTICK tick 0 1k

* time points through each burst
* Drive a 1 pF load with a 30 GHz sine through each burst, cancelled after 7 ns like the bursts,
* so that the truncation error control holds the step near 0.5 ps there. Breakpoint ticks did
* this before, but in the HG burst, where pair devices saturate against the clamps, the step
* after a tick corner now and then diverged, ngspice could not recover, and the run stopped
* with a timestep too small. These sources are not connected to the circuit.
VPACEL pacel 0 sin(0 1 30g 1209n)
VPACELX pacelx pacel sin(0 -1 30g 1216n)
CPACEL pacelx 0 1p
VPACEH paceh 0 sin(0 1 30g 2309n)
VPACEHX pacehx paceh sin(0 -1 30g 2316n)
CPACEH pacehx 0 1p

* loads
RLP outp 0 1k
RLN outn 0 1k
CLP outp 0 100f
CLN outn 0 100f

* supply, references and range, HG low from 200 to 1300 ns with 1 ns edges
VCC vcc 0 {vdd}
VCMI vcmi 0 {vcmi}
IREF vcc iref {iref}
VHG hg 0 pwl(0 {vdd} 200n {vdd} 201n 0 1300n 0 1301n {vdd})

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

* tighter tolerance and Gear integration through the overload
* With reltol=1e-4, ngspice stops with a timestep too small in the LG burst at slow_hot, where
* the burst cuts pair devices off and the kit's self-heating VBIC stalls.
option reltol=1e-5
option method=gear

save stim hg vcmi vcc xdut.xcore.gate vcc#branch $terminals
tran 10p 2330n 0 1n
wrdata pulse.txt stim outp outn xdut.colp xdut.coln hg vcmi vcc xdut.xcore.gate vcc#branch
wrdata terminals.txt $terminals
.endc
.end
