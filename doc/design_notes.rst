Design notes
============

Each entry below is a failure met while the first cut was designed, with its cause and the fix
that went into the circuit or the benches. Figures are from ``signoff sim`` runs on the
schematic, unless an entry names the drawn core or the drawn blocks, whose figures come from
their extracted layouts.

Low gain could not be reached with half the collector load
----------------------------------------------------------

With twice the pair current and half the load (106 ohm), LG gain stayed at 9.7 to 10.5 dB and
LG S11 reached -7.8 dB at fast_cold. In the half circuit with loop gain a and load R_L, a matched
input needs R_f + R_L = 50 (1 + a). The low range then needs R_L of at least about 0.35 of
50 (1 + a), or its input resistance falls too low before its gain does. The load went back to
213 ohm with 2.35 mA a side, and the bandwidth came from emitter peaking instead.

High-gain bandwidth was 10.1 GHz at slow_hot
--------------------------------------------

The first cut reached 12.4 GHz at tt and 10.1 GHz at slow_hot. The off LG switch costs
2.1 GHz at tt and 2.6 GHz at slow_hot, and the estimated wiring 0.7 GHz. A 100 fF MIM
capacitor now bridges the emitters of each instance pair, so that the degeneration is bypassed
at high frequency. HG bandwidth at tt rose to 13.9 GHz. The record of the switch width against
HG bandwidth and LG gain is in ``doc/records/switch_sweep.txt`` (``make switch-sweep``).

Collector loads were sized for a wrong current rating
-----------------------------------------------------

The collector loads were widened from 4 to 8 um for a rating of 0.3 mA/um. That figure is the
kit's rating of one rppd contact, not of a micrometre of width. The rppd cell of the kit rates
1.2 mA per micrometre of width, so the 4 um loads would have carried their 2.35 mA. The loads
stay 8 um wide and now carry 3.7 mA at tt, and the 3 um mirror emitter resistors carry up to
1.23 mA at tt, each under half of its rating.

Common-mode loop had 39 degrees of phase margin
-----------------------------------------------

The loop crossed unity near 250 MHz, where the sense node (10 kohm against the OTA input gate)
and the steering node each put a pole. The compensation capacitor grew from 0.9 pF to 3 pF and
the sense resistors fell to 5 kohm. The crossing is now near 80 MHz, with 64 to 82 degrees over
the four corners.

Follower supply followed VCC
----------------------------

The flipped follower that feeds the follower collectors was biased through resistors, so its
current, and with it the supply, moved with VCC from 2.15 V at slow_hot to 2.42 V at fast_cold.
Two npn13G2 sinks of komra_bias now bias the level shift and the sense device, and the supply
holds 2.13 to 2.16 V at every corner.

Overload put 1.502 V across a follower at fast_cold
---------------------------------------------------

During the 0 dBm burst in high gain, a collector fell to 1.52 V, 0.48 V below VCMI. An
npn13G2 clamp on each collector, with its base and collector at VCC, now holds the collector
near VCC less one Vbe. With the regulated follower supply the largest Vce is 1.34 V at
fast_cold.

Range changes took hundreds of nanoseconds
------------------------------------------

The first gate driver of the LG switch was starved so far that the gate took 300 ns to fall and
700 ns to rise. A first fix gave a 9.4 ns rise, under the 10 ns that keeps the common-mode kick
small. The driver now gives about 28 ns at tt and 18.6 ns at fast_cold, and the pulse bench
holds the faster edge to the project's gate_edge row.

Pulse bench stopped in the high-gain burst at slow_hot
------------------------------------------------------

Once the clamps conducted, ngspice stopped with "timestep too small" where the burst cuts pair
devices off. Gear integration with a 5 ps maximum step passed but took eight minutes. The deck
now keeps Gear integration and adds breakpoints every 10 ps only through the two bursts, which
passes in 35 to 55 s.

Low-gain offset sigma was 2.27 mV at slow_hot
---------------------------------------------

The followers lie outside the feedback loop, so their mismatch, referred to the input, doubles
in low gain. With 8 followers a side, the LG sigma was 2.27 mV at slow_hot. These attempts were
run on the schematic at slow_hot.

============================  ===============  ================  ======================
Pair and followers per side   offset_lg sigma  bw_hg at          Result
                              at slow_hot      slow_hot
============================  ===============  ================  ======================
16 and 8                      2.27 mV          10.67 GHz         offset missed
16 and 12                     1.96 mV          10.31 GHz         both met, kept
16 and 16                     1.86 mV          9.95 GHz          bandwidth missed
20 and 12, 181 ohm loads      not run          9.67 GHz          bandwidth missed
24 and 16, 181 ohm loads      not run          8.48 GHz          bandwidth missed
============================  ===============  ================  ======================

Both rows now hold at slow_hot with little margin. The split of the offset by device group is
in ``doc/records/offset_groups.txt`` (``make offset-groups``).

Operating point stalled in the self-heating VBIC
------------------------------------------------

Offset samples with mismatch on one device group failed their operating point, at tt and at
slow_hot. Gmin stepping, source stepping and the transient operating point all stalled, and
the kit's self-heating VBIC reported a NaN temperature. The same deck converged with
self-heating off (``selft=0``), which the sign-off runs never use. The emitters of the pair and
of the mirrors start Newton at 0 V, with Vbe near 2 V, which drives the thermal node to NaN. A
``.nodeset`` of the collectors alone made three of the 30 full-mismatch samples at tt fail in the
same way. The shared ``benches/nodeset.sp`` now sets every bias node and the emitter of every
npn13G2 near its expected value, and ``tests/test_nodeset.py`` fails when an emitter is left
out. An operating point at a 30 mV source also failed in LG, even from the balanced solution,
so the offset bench sweeps each range in two halves outward from zero. All 60 samples of the
offset rows and all 420 runs of ``make offset-groups`` then converge, with the same sigmas as
before. The start-up state is still judged from the transient of the startup bench, which sets
nothing.

ngspice measures printed helper values as figures
-------------------------------------------------

``meas`` prints each result as ``name = value``, so intermediate values reached signoff as
figures. The decks now write their vectors with ``wrdata`` and the post scripts in ``komra/``
print only the figures that rows name.

Crossings
---------

The entries below come from ``signoff sim`` runs of the ac, cmloop, pulse and noise benches at
the crossings that they name, on the schematic with 10 fF wire loads unless they name the
drawn core. A crossing is written as MOS, HBT, rppd and MIM corner, supply and temperature.
The whole record of the final circuit is ``doc/records/crossings.txt`` (``make crossings``).

=========  ====================================================  ===============
Name       Crossing                                              In the record
=========  ====================================================  ===============
LG low     ff, wcs, bcs, wcs, 2.375 V, 85 C                      ff_wbw_lv_hot
LG high    ss, bcs, wcs, bcs, 2.625 V, -20 C                     ss_bwb_hv_cold
HG low     ss, wcs, bcs, wcs, 2.375 V, 85 C                      ss_wbw_lv_hot
CM margin  ff, bcs, wcs, bcs, 2.625 V, -20 C                     ff_bwb_hv_cold
=========  ====================================================  ===============

HG gain and bandwidth were short at 2.375 V and 85 C
----------------------------------------------------

At 2.375 V and 85 C the pair has only 0.375 V of collector headroom, and with the bcs rppd
sheet its feedback resistor is low as well. HG gain was 13.94 dB at the HG low crossing, and the
HG bandwidth at slow_hot left no reserve for the drawn core. The collector loads were cut in
steps, so that the common-mode loop raises the pair current for the same headroom, and the HG
feedback resistor was lengthened with the bandwidth so won.

==============================  ==========  ==========  ==========  ==========
Loads and HG feedback (ohm)     213, 424    171, 424    152, 424    135, 461
==============================  ==========  ==========  ==========  ==========
HG gain, HG low crossing        13.94 dB    14.12 dB    14.15 dB    14.55 dB
HG gain, slow_hot               14.52 dB    14.80 dB    14.89 dB    15.30 dB
HG bandwidth, slow_hot          10.31 GHz   11.61 GHz   12.36 GHz   12.54 GHz
LG S11, fast_cold               -8.16 dB    -7.71 dB    -7.57 dB    -7.58 dB
HG bandwidth, drawn core        not drawn   10.09 GHz   10.85 GHz   11.09 GHz
HG gain, drawn core, HG low     not drawn   not run     13.97 dB    14.37 dB
==============================  ==========  ==========  ==========  ==========

The first column is the first circuit, with 40 ohm fixed LG resistors, and the others have
33 ohm. The drawn-core rows come from ``signoff run signoff/komra_core.toml`` and from the ac
bench on the extracted core. The 135 ohm loads and 461 ohm feedback were kept. They carry
3.7 mA a side at tt, and the supply power at tt rose from 34.4 to 41.4 mW (pulse bench, drawn
core).

Larger peaking capacitors raised HG gain and bandwidth (120 fF gave 14.95 dB and 11.85 GHz at
slow_hot with 171 ohm loads) but took LG S11 at fast_cold from -7.71 to -7.37 dB, and 150 fF to
-6.97 dB, past its limit. The 100 fF capacitors stay.

Operating point failed with lower loads
---------------------------------------

With 152 ohm loads the HG operating point of the ac bench failed at the HG low crossing, and
one of the 30 offset samples at slow_hot failed in both ranges, with the kit's self-heating
VBIC stalled as before. The OTA nodes of komra_cmfb had no guess and started Newton far from
their levels. ``benches/nodeset.sp`` now sets them as well, and both runs converge.

LG gain left its window at the crossings
----------------------------------------

The loop gain of the half circuit follows gm times Rc, which the common-mode loop ties to
(VCC - VCMI)/VT, so the LG gain spans more than its 3 dB window over the crossings. Four cures
were tried.

1. The rescaled core above left the spread as it was. With 171 ohm loads, LG gain was
   6.02 dB at the LG low crossing and 10.17 dB at the LG high crossing, against 5.51 and
   10.01 dB before.
2. The switch gate was pulled in LG to a fixed level instead of to ground, through an ideal
   source as a probe. A level moves both ends together: 0.3, 0.6 and 0.9 V gave 6.76, 7.83
   and 9.46 dB at the LG low crossing and 11.04, 12.64 and 15.68 dB at the LG high crossing.
   With the fixed resistors of the LG leg cut from 40 to 20 ohm, the same probe gave
   8.63 dB at the LG high crossing with the gate at 0 V and 7.43 dB at the LG low crossing
   with 0.7 V. The window holds only if the level tracks the corner over about 0.7 V.
3. The level was made to track: an sg13_hv NMOS follower of VCMI fed a 16 kohm rppd that
   carried a quarter of the steering current down to the level node, sunk by an npn13G2 of
   komra_bias. The steering current follows (VCC - VCMI)/Rc, so the level falls as the
   headroom grows. The follower's source sat near 0.9 V, the level had to fall 0.6 V or more
   below it, and the sink saturated near 0.2 V at every crossing: LG gain was 4.94 dB at the
   LG low crossing and 9.39 dB at the LG high crossing. Between the sink's floor and the
   follower's source the level has less span than it needs.
4. A replica servo set the level: a PMOS of an eighth of the switch's width, with its L and
   body, carried a current of which about 70 percent followed the steering current and the
   rest IREF, and a two-stage sg13_hv amplifier held its drain-source voltage at VT ln 8,
   taken from npn13G2 level shifts of one and eight instances. A pure copy of the steering
   current made Ron follow 1/gm, which follows Rc and so adds the rppd corner to the LG gain.
   With 171 ohm loads and 12 ohm fixed LG resistors the servo held LG gain between 6.74 and
   8.76 dB at ten corners and crossings, with its own loop at 33 dB or more and 78 degrees or
   more where it was not saturated. It saturated at ss, bcs, bcs, bcs, 2.625 V and -20 C,
   where the switch reached its lowest Ron. LG S11 was -7.45 dB at fast_cold. With the
   135 ohm loads an earlier version of the servo gave LG S11 of -6.37 dB at fast_cold, and a
   fifth less of its steered current gave 7.38 to 9.18 dB of LG gain with S11 of -7.34 dB, so the flat gain and
   the match of the high-loop-gain corners pull against each other. The servo adds about 30
   devices and 3,300 um2 of capacitors to the drawn core.

The rescaled core is kept with a fixed LG leg, with 33 ohm fixed resistors. LG gain ranges
from 5.93 dB at ff_wbb_lv_hot to 10.01 dB at ss_bww_hv_cold over the crossings on the drawn blocks, and the crossings that
miss stand in ``signoff/pending``. The replica servo of attempt 4 is the candidate for them,
once its match at the high-loop-gain corners is solved.

CM phase margin was 59.8 degrees at the CM margin crossing
----------------------------------------------------------

The common-mode loop's plant gain follows the collector headroom, which is largest at 2.625 V.
The compensation capacitor grew from 3 to 3.7 pF. The margin at this crossing went from 61.3 to
65.7 degrees with 171 ohm loads. On the drawn blocks it is 63.38 degrees or more over every
crossing, since the level shift of the follower supply follows the sensed collector common mode.

Drawn core cost HG bandwidth
----------------------------

The first floorplan ran the two collector trunks side by side. Their coupling of 37.7 fF
counts twice for a differential signal, and the extracted core gave 8.82 GHz of HG bandwidth at
slow_hot with 171 ohm loads, against 11.61 GHz on the schematic. Runs with parts of the
extracted netlist removed showed that same-side collector-to-base coupling costs about
0.14 GHz per fF, collector capacitance to ground about 0.04 GHz per fF, and coupling of a
collector to the other side's base gains about 0.045 GHz per fF, since it cancels part of the
collector-base capacitance. Each collector trunk now runs beside the other side's base trunk,
the capacitors sit off the collector buses, and each row's crossing buses pass the axis once.
The collector nets carry 42 fF in all and the bases 44 fF, and the drawn core gave 10.09 GHz
with 171 ohm loads, which led to the lower loads above.

Wires sized for capacitance exceeded their current ratings
------------------------------------------------------------

The wires of the drawn blocks were first sized for capacitance. A version with every wire widened
to assumed ratings of 1 mA per um and one via for each 0.3 mA raised each collector net from 42 to
62 fF and took the HG bandwidth of the drawn core at slow_hot from 11.09 to 10.22 GHz, so it was not
adopted. ``make wire-current`` then judged the wiring against the kit's own ratings (SG13G2 Process
Specification, section 2.15) at every corner. At fast_cold, 86 pieces and cut groups were over
their rating. The worst were the two Via3 cuts from each collector line to its trunk, at 2.38 mA a
cut against 0.4 mA, and the 0.6 um Metal4 collector trunk, at 4.75 mA against 1.2 mA. The tail
spine, the supply bus and the ground line of the bias were also over.

The loads now land on 19 cuts along their terminal, each collector runs on a Metal5 line over its
Metal3 line and down a Metal5 trunk over the Metal4 trunk, tapered from 0.6 to 2.5 um so that each
row adds width only for the current that it adds. The tail spine and the supply bus are 5 um wide,
and the ground line of the bias 7.8 um. A first version without the taper cost 0.73 GHz. The
tapered version holds every piece within its rating at every corner, the worst at 0.97 of its
rating, and takes the HG bandwidth of the extracted core at slow_hot from 11.09 to 10.65 GHz
(``signoff run signoff/komra_core.toml``).

Pulse bench stopped in the HG burst on the drawn core
-----------------------------------------------------

With the drawn blocks and 135 ohm loads, the pulse bench stopped with "timestep too small" at
tt inside the HG burst, where the burst cuts pair devices off against the clamps. Breakpoint
ticks every 5 instead of every 10 ps through both bursts let it pass at the five corners, but the
crossings run still stopped in 6 of its 72 pulse runs. Each stop came on the step just after a
tick, where one Newton attempt in a saturated pair device diverged and ngspice did not recover.
More iterations, a smaller least step, other tolerances and denser ticks (2.5 ps) did not help.

The deck now paces the step through each burst with a 30 GHz sine across 1 pF, unconnected to
the circuit and cancelled after 7 ns like the bursts, so that the truncation error control holds
the step near 0.5 ps with no breakpoint inside the burst. The figures at tt are unchanged, and the
72 pulse runs of ``make crossings`` all run. The same pacing
in the bad-input deck of the HG burst (``benches/bad/hg_burst.sp``) stopped it at slow_hot as the
burst began, so that deck keeps its ticks every 20 ps, with which it runs at every corner.

Common-mode loop bench failed its operating point at two crossings
------------------------------------------------------------------

At ss_bbw_lv_cold and ss_bbb_lv_cold the operating point of the cmloop bench stopped with a
timestep too small, so those crossings had no loop figures. The guesses left the level shift and
the sense node of the follower supply at 0 V, where its sense and pass devices start fully on.
``benches/nodeset.sp`` and ``benches/cmloop.sp`` now set ``lssink``, ``regsink`` and, in the
broken loop, ``passgate`` near their levels, and both crossings converge.

Model fit put nVt below kT/q
----------------------------

The first fit of the pair's hybrid pi to its common-emitter admittances gave a gm of 0.198 S for
3.68 mA, an nVt of 18.6 mV, with re at 4.6 ohm. The admittances alone do not part gm from re,
since the low-frequency transfer sets only gm over 1 + gm re. The model bench now reads each
device's own gm from its operating point (``@q...[gm]``), sums it over the instances and fits the
rest. The pair then reads 0.128 S (an nVt of 28.8 mV) with re at 1.8 ohm, and the model's HG gain
at 5 GHz lies within 0.02 dB of the transistors at tt.

Self-heating bent the admittances below 1 GHz
---------------------------------------------

With the fit starting at 100 MHz the hybrid pi left 41 percent of error in the admittances. The
kit's npn13G2 carries a thermal network, whose pole puts a positive imaginary part into y21 at
100 MHz that no hybrid pi gives. The fit now starts at 1 GHz, above that pole, and the signal
band starts there too.

Large-signal solve lost its way at large drive
----------------------------------------------

The DC solve of both sides, with the pair's collector currents as unknowns, stopped at 3.5 dBm in
LG at fast_cold, where one side of the pair turns off and its current was clipped at a floor.
It also refused the rest point at slow_hot_low_rppd, because the solver reported no progress at a
point whose residuals were already below 1e-15. The unknowns are now the pair's base-emitter
voltages, which keep the currents smooth, a step that Newton cannot take is halved until it can,
and a solve is judged by its residuals.

Follower supply outran the collectors after VCMI returned from 0 V
-------------------------------------------------------------------

While VCMI is at 0 V, the OTA drives the tail as hard as it can and the collectors rest on their
clamps, about one Vbe below VCC. The level shift of the follower supply took its gate from VCMI,
so the supply fell to about 1.39 V in the fault. When VCMI returned, the supply was back within
5 ns, while the compensation capacitor of the OTA held the collectors on their clamps for about
35 ns more. At slow_cold the followers then saw 2.15 V on their collectors and 0.52 V on their
emitters, 1.63 V. The level shift now takes its gate from the sensed collector common mode
``ccm`` of komra_cmfb. The supply stays about one Vgs plus 0.14 V above the collectors in the
fault, in its recovery and at the operating point, where ``ccm`` lies within 2.3 mV of VCMI.

==================  ================  ================================
Corner              Level shift from  Level shift from the sensed
                    VCMI              collector common mode
==================  ================  ================================
tt                  1.440 V           1.215 V
slow_hot            1.506 V           1.288 V
slow_cold           1.627 V           1.334 V
fast_cold           1.455 V           1.434 V (sense sink xbias.xqrg)
slow_hot_low_rppd   1.515 V           1.305 V
==================  ================  ================================

The table gives the largest Vce of any npn13G2 in the VCMI at 0 V case of the bad-input benches,
on the schematics of every block, from runs on a copy of the project with only this change. The
common-mode phase margin fell by up to 2.2 degrees, to 67.4 degrees at fast_cold. In the HG burst
the supply now follows the collectors up, and at ss_wbw_hv_cold the follower Vce rose from 1.454
to 1.474 V.

Sense sink of the follower supply sees the pass gate level with IREF open
-------------------------------------------------------------------------

The sense device of the flipped follower is sunk by an npn13G2 of komra_bias (``xqrg``), whose
collector is the gate of the pass device. With IREF open that sink carries nothing and its
emitter falls to 0 V, while its collector stays at VCC less the Vsg that the pass device needs
for the current of the two output loads, 1.60 V at tt and 1.78 V at fast_cold. Three versions of
one cure were tried, each on a copy of the project. The sense device got a mirror of its own in
komra_output, two sg13_hv_nmos referenced through rppd from VCC, and the top level joined the
former sense sink to the level shift, whose width was doubled for the doubled current.

==================================  =====================  ===========================
Mirror devices and reference        IREF open, fast_cold   Follower supply loop gain,
                                                           slow_hot_low_rppd
==================================  =====================  ===========================
none (the circuit as it is)         1.781 V                43.3 dB
2 um long, 30 kohm                  not recorded           33.3 dB
6 um long, 25 kohm                  not recorded           31.1 dB
6 um long, 28 kohm                  1.371 V (OTA tail)     36.1 dB
==================================  =====================  ===========================

The last version mended the fault at every corner and held every row at the five corners. At the
crossings it did not. The resistor reference raises the follower supply at 2.625 V with bcs rppd,
and in the HG burst at ss_wbw_hv_cold the follower Vce rose from 1.454 to 1.480 V with this cure
alone and to 1.500 V together with the level shift of the entry above, against the 1.5 V limit.
No version was kept, and ``signoff/pending`` lists the fault. A cure needs a sink whose current
does not rise with VCC, or a sense sink in the drawn bias that is not on the gate node.

Input pair saw 2.08 V while VCMI and IREF were absent
-----------------------------------------------------

When VCC is up and VCMI, IREF and the source common mode are not, the pair carries no current. Its
bases sit at the source, near 0.2 V, its emitters follow the unbiased tail to ground, and its
collectors hang from VCC through the loads and the HG feedback into the source, near 0.79 VCC,
1.97 V at tt and 2.08 V at fast_cold. No change in komra_output or komra_cmfb can mend it. Those
blocks reach only the collectors, which cannot be pulled below about VCC less one Vbe without the
collector clamps taking the current, and only the tail can raise the emitters, which komra_core
and komra_bias alone reach.

Three dividers from VCC to ground on the tail net were tried at the top level, on the drawn
blocks, on copies of the project. Each holds the emitters up while no sink pulls the tail. With
70 and 30 kohm the tail lagged a 100 ns VCC ramp. With 7.1 and 3.1 kohm, and with 6 and 4 kohm,
the pair stayed within 1.5 V while the references were absent, but still saw 1.69 V at fast_cold
while VCMI and IREF ramped, because the tail sinks turn on while the bases are near 1.3 V and the
collectors still near 2.3 V. None is a mend, so none was kept, and ``signoff/pending`` lists the
fault. A cure needs the tail or the collectors of the drawn core held while the references are
absent.

==================  ===========  =============  =============  ==============
Corner              No divider   70, 30 kohm    7.1, 3.1 kohm  6, 4 kohm
==================  ===========  =============  =============  ==============
tt                  1.973 V      1.711 V        1.495 V        1.490 V
slow_hot            1.870 V      1.640 V        1.387 V        1.281 V
slow_cold           1.870 V      1.460 V        1.425 V        1.295 V
fast_cold           2.076 V      1.795 V        1.696 V        1.688 V
slow_hot_low_rppd   1.878 V      1.604 V        1.388 V        1.295 V
==================  ===========  =============  =============  ==============

The figures are the largest Vce of the pair in the late sequence of the startup bench, both
ranges, on the drawn komra_core and komra_bias. The same sequence puts 1.53 V at tt and 1.64 V at
fast_cold across the OTA tail sink as VCMI ramps, whose collector sits one Vgs below the collector
common mode while it is unbiased.

LG operating point stalled at slow_hot with the schematic bias
--------------------------------------------------------------

With the level shift of the follower supply on ``ccm``, the ac bench of
``signoff/komra_core.toml``, which keeps komra_bias as its schematic, failed its LG operating
point at slow_hot. Gmin stepping, source stepping and the transient operating point all stopped.
The guess for ``lssink`` sat at its own level of VCMI less 1.1 V. ``benches/nodeset.sp`` now
guesses it 0.1 V higher, with which both ranges converge at every corner of both configurations
and every figure of ``signoff/komra.toml`` is unchanged.

Compression transients had not settled in 6 ns
-----------------------------------------------

The first compression bench ran 6 ns, and at -10 and 0 dBm its gain still moved by up to 0.08 dB
over 2 ns. A large sine lifts the collector common mode by about 16 mV at once, and the
common-mode loop takes 10 to 20 ns to bring it back. ``benches/compression.sp`` now runs 40 ns,
and ``scripts/compression_transistor.py`` refuses a run whose gain over its last 10 periods
differs by more than 0.01 dB from that of the 10 periods ending 10 ns earlier.

Drawn followers and the assembly cost HG bandwidth
--------------------------------------------------

With komra_output drawn, the HG bandwidth at slow_hot fell from 10.65 to 10.10 GHz on the
extracted blocks, and the first assembly gave 9.64 GHz against its limit of 10 GHz. The
extracted followers put 8.0 fF of base wiring to ground on each collector, and the first
assembly added 11.6 fF more (6.5 fF to ground and 1.2 fF between colp and coln, which counts
twice). Runs with groups of extracted capacitors removed showed that a collector's capacitance
to ground costs about 0.05 GHz per fF at slow_hot, its coupling to the other collector twice
that, and its coupling to its own output nothing, since the output follows it. The figures below
are bw_hg at slow_hot from ``signoff sim`` of the ac bench.

==========================================================  ================  ==========
Attempt                                                     Netlist           bw_hg
==========================================================  ================  ==========
Base lines 0.3 um on Metal5 under the follower row          komra_output      12.09 GHz
Base lines over their own side's outputs, 5.0 um pitch      komra_output      12.44 GHz
The same, in the whole circuit                              four blocks       10.10 GHz
Assembly stacked upward, colp 145 um a side                 assembly          9.46 GHz
Followers under the core, loop over it, TopMetal2 lanes     assembly          9.64 GHz
Collector trunks outside the base trunks                    assembly          9.81 GHz
Neutralizing capacitors of 1.5 um                           assembly          10.06 GHz
Explicit assembly, colp on 0.2 um Metal5 without stacks     assembly          10.28 GHz
==========================================================  ================  ==========

The komra_output rows have every other block as its schematic. The follower base lines run on
0.2 um Metal5 over the follower's own emitter, which keeps their field off the substrate. In the
core, the two collector trunks ran side by side 0.4 um apart on Metal5. They now run outside the
base trunks (coln, inn, inp, colp from the left), and the collector line's Metal5 starts 1.65 um
off the axis, which took the coupling between colp and coln from 9.6 to 5.7 fF. The assembly's
first script ran colp and coln on 2 um TopMetal2 with via stacks at both ends. The explicit
script runs them on 0.2 um Metal5 from the followers' base line to the core's collector straps
and from the core's collector line to the sense resistors, clear of the core's gate capacitor,
whose TopMetal1 plate put 1.0 fF on colp and 0.2 fF on coln. The wiring between the blocks now
adds 5.3 fF to each collector.

Neutralization and peaking trade against S11
--------------------------------------------

A capacitor from each collector to the other side's base cancels part of the collector-base
capacitance of the pair, which sits across the feedback resistor. It buys bandwidth but raises
the input resistance at high frequency, and at slow_hot the HG input resistance is already 171
ohm at 1 GHz. Probes on the extracted blocks, before the trunks were moved, gave 10.50 GHz and
-7.36 dB of HG S11 at slow_hot for about 10 fF, and 12.08 GHz and -3.69 dB for about 30 fF, against
10.10 GHz and -8.21 dB without. The drawn capacitors were tried on the assembly at four sizes.

=======  ===========  ==============
Size     bw_hg        HG S11
=======  ===========  ==============
1.5 um   10.04 GHz    -7.56 dB
1.6 um   10.07 GHz    -7.49 dB
1.7 um   10.10 GHz    -7.42 dB
1.8 um   10.13 GHz    -7.34 dB
=======  ===========  ==============

The 1.5 um capacitors are kept, the largest that holds HG S11 within the budget of -7.5 dB.
Larger peaking capacitors were tried again on the schematics. 8.6 um plates in place of 8.2 um
gave 0.13 GHz more at slow_hot and took LG S11 at fast_cold from -7.50 to -7.29 dB, because in LG
at fast_cold the input resistance is 42 ohm at every frequency and more emitter peaking lowers
it further. The peaking capacitors stay at 8.2 um.

Drawing komra_output and komra_cmfb
-----------------------------------

The kit's deck asked for these mends.

- An n tap inside the thick-oxide marker needs 0.62 um of NWell around it (NW.e1).
- Every part of the 640 um pass device of the follower supply must lie within 20 um of a well
  tie (LU.a), so ties sit above its gate bar as well as at its ends.
- TopMetal1 wider than 30 um needs slits (Slt.c.TM1), so the supply column is split at the axis.
- A TopVia1 snapped edge by edge came out off size (TV1.a). Its centre is snapped instead.
- A well tie's Metal1 drawn 0.03 um inside its diffusion left notches where a tie column met a
  tie row (M1.b). The tie Metal1 is now the diffusion's box.
- A widened shield strip of the follower base lines let the emitter straps reach the ground rail
  on Metal2, which LVS showed as outp shorted to gnd. The shield stops 0.4 um short of the rail.

Without text labels on vfc, d1 and out, the drawn blocks' nets took extracted names, and the
``.nodeset`` lines of the benches and of the wire check named no node, so ngspice stopped with a
syntax error. Each of these nets now carries a text label. The two planted faults of the
common-mode loop patched only ``circuit/komra_cmfb.sp``, which no longer reaches the simulation
once the block is drawn, so each now patches the layout script and the schematic together.

Drawing the assembly
--------------------

The flat extraction of the assembly keeps only the top cell's net names, so the ``.nodeset``
names of the benches (``xcore.ep1``, ``xbias.et1``) found no node. The script copies the blocks'
inner-net labels into the top cell under their instance names. The kit's KLayout LVS in flat mode
turned every block label into a top pin and failed its strict port check with matching netlists,
so ``scripts/lvs_klayout.py`` runs it without that check and checks instead that each of the nine
ports of komra sits on a layout pin of its own name. TopMetal2 lanes narrower than 2.0 um failed
TM2.a, and Metal4 pads of 0.31 um failed the least area of M4.d. The first script searched for its
own via landings. It is now an explicit script of placements, stacks and wires.

Common-mode loop bench lost its operating point with all blocks drawn
---------------------------------------------------------------------

With komra_output and komra_cmfb drawn, the cmloop bench failed its operating point at
slow_hot_low_rppd. Its own guess for ``lssink`` sat at VCMI less 1.1 V, the level at which the ac
bench had stalled before, and now sits at VCMI less 1.0 V, as ``benches/nodeset.sp`` has it. The
crossings run then lost the operating point at six hot crossings (ss_wbw_lv_hot, ss_wbb_lv_hot,
ff_www_hv_hot, ff_wwb_hv_hot, ff_bbw_lv_hot and ff_bbb_lv_hot), each after 6 to 7 minutes of a
failing transient operating point. The guess for the pass gate and ``regsink`` was VCMI less
1.0 V, while they sit one Vsg of the 640 um pass device below VCC, 1.51 V at fast_cold. The bench
now guesses VCC less 1.1 V there, and every crossing converges. At fast_cold the operating point
still comes from ngspice's transient fallback. The point it reaches was printed and is the
expected one (colp and ccm at 2.002 V, outp at 1.140 V, vfc at 2.131 V, passgate at 1.511 V), and
the loop figures are the same to their printed digits with either guess.

Follower supply phase margin fell with the drawn followers
-----------------------------------------------------------

The follower supply's phase margin at fast_cold fell from 73.1 to 62.5 degrees with the drawn
followers, and the crossings run found it below its row of 60 degrees at four ff, 2.625 V, cold
crossings and at fast_cold with VCMI at 1.90 and 1.95 V, down to 50.3 degrees. It falls as VCMI
falls, since the pass device then has more Vsd and more gain. Capacitors were added to a copy of
the extracted netlist of that worst run and the bench run again.

=====================================================  ===============
Change at fast_cold, VCMI 1.90 V                        Supply margin
=====================================================  ===============
None                                                   50.3 deg
Supply capacitor XCR 20 by 20 um in place of 30 by 30  59.2 deg
Supply capacitor XCR 42 by 42 um                       41.0 deg
150 fF from the pass gate to VCC                       50.8 deg
150 fF from the pass gate to vfc                       75.5 deg
=====================================================  ===============

The last splits the poles of the loop, the pass gate's and that of vfc, and is kept as XCM, a
10 by 10 um cmim drawn above the sense devices of komra_output. The least supply margin over the
crossings is now 75.6 degrees, and every crossing holds it.

Planted fault's build lost a file of the kit
--------------------------------------------

On a clean clone, ``signoff run signoff/komra.toml`` built the two faults of komra_cmfb at the
same time, and one build stopped because ``/tmp/via_stack_code_pre.py`` was missing. The kit's
PCell library writes that file to the temporary folder, imports it and deletes it, so two
drawings at once remove it under each other. ``make layout`` now gives each drawing a temporary
folder of its own.

Miller capacitor met the assembly's ccm landing
-----------------------------------------------

The TopMetal1 plate of the follower supply's Miller capacitor came 1.16 um from the pad on which
the assembly lands ``ccm`` on the followers' track (TM1.b, 1.64 um). The landing moved along the
track to x = 35 um, which keeps 2 um of TopMetal1 from the plate and 2 um of TopMetal2 from the
assembly's strap beside it. komra_output passed its own DRC before, so only the assembly's DRC
showed the clash.
