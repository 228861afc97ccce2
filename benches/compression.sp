KOMRA large-signal gain at 5 GHz
* every block, then the top level, so that signoff can swap in the drawn blocks
.include $ROOT/circuit/komra_core.sp
.include $ROOT/circuit/komra_bias.sp
.include $ROOT/circuit/komra_output.sp
.include $ROOT/circuit/komra_cmfb.sp
.include $ROOT/circuit/komra.sp

* The parameters hg (1 high gain, 0 low gain) and pin_dbm (available power into 100 ohm
* differential) come from signoff's --at. The deck gives them no default, so that a run
* without them stops on an unknown parameter.

* open-circuit differential peak, sqrt(8 * 100 ohm * P)
.param source_peak = {sqrt(0.8 * pwr(10, pin_dbm / 10))}

* differential source, 50 ohm a side, open-circuit differential voltage v(stim)
VCMS cms 0 {vcmi}
ESP sp cms stim 0 0.5
ESN sn cms stim 0 -0.5
RSP sp inp 50
RSN sn inn 50
VSTIM stim 0 sin(0 {source_peak} 5g 0)

* loads
RLP outp 0 1k
RLN outn 0 1k
CLP outp 0 100f
CLN outn 0 100f

* supply, references and range
VCC vcc 0 {vdd}
VCMI vcmi 0 {vcmi}
IREF vcc iref {iref}
VHG hg 0 {hg * vdd}

XDUT inp inn outp outn hg vcmi iref vcc 0 komra

* operating point guess
.include $ROOT/benches/nodeset.sp

* values for the control section
.csparam hg_value = {hg}
.csparam pin_value = {pin_dbm}
.csparam peak_value = {source_peak}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inputs as the deck read them
echo "hg = $&hg_value"
echo "pin_dbm = $&pin_value"
echo "source_peak_v = $&peak_value"

* 200 periods from the operating point, at most 4 ps a step, 50 points a period
* Run 40 ns, because at -10 dBm and above the signal lifts the collector common mode at once,
* and the common-mode loop takes some 20 ns to bring it back. The gain moves by up to 0.1 dB
* over that time.
save outp outn sp sn xdut.colp xdut.coln vcmi
tran 1p 40n 0 4p

* collector common mode over the last 10 periods
let ccm = (v(xdut.colp) + v(xdut.coln))/2 - v(vcmi)
meas tran ccm_mean avg ccm from=38n to=40n
let ccm_error = 1000*abs(ccm_mean)
echo "ccm_error_mv = $&ccm_error"

* differential output and source on a 1 ps grid for the harmonic fit
linearize outp outn sp sn
let outd = outp - outn
let sourced = sp - sn
wrdata compression.txt outd sourced
.endc
.end
