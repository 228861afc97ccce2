Design notes
============

Each entry below is a failure met while the first cut was designed, with its cause and the fix
that went into the circuit or the benches. Figures are from ``signoff sim`` runs on the
schematic.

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

Collector loads exceeded the rppd current density
-------------------------------------------------

The 4 um wide collector loads carried 0.59 mA/um, about twice the kit's 0.3 mA/um for rppd.
They are 8 um wide now, and the mirror emitter resistors that carry 0.8 mA are 3 um wide.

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
Pair and followers per side   offset_lg sigma  bw_hg at         Result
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

The entries below come from ``signoff sim`` runs of the ac, cmloop, pulse and noise benches on
the schematic, with 10 fF wire loads, at the crossings that they name. A crossing is written
as MOS, HBT, rppd and MIM corner, supply and temperature. Two of them bound the LG gain.

=========  ====================================================
Name       Crossing
=========  ====================================================
LG low     ff, wcs, bcs, wcs, 2.375 V, 85 C
LG high    ss, bcs, wcs, bcs, 2.625 V, -20 C
HG low     ss, wcs, bcs, wcs, 2.375 V, 85 C
CM margin  ff, bcs, wcs, bcs, 2.625 V, -20 C
=========  ====================================================

HG gain was 13.94 dB at the HG low crossing
-------------------------------------------

At 2.375 V and 85 C the pair has only 0.375 V of collector headroom, and with the bcs rppd
sheet its current and gm fall further. The collector loads went from 213 to 171 ohm, so that
the common-mode loop raises the pair current from 2.35 to 2.9 mA a side for the same headroom.

===========================  ==============  ==============
Figure                       213 ohm loads   171 ohm loads
===========================  ==============  ==============
HG gain, HG low crossing     13.94 dB        14.12 dB
HG gain, slow_hot            14.52 dB        14.80 dB
HG bandwidth, slow_hot       10.31 GHz       11.58 GHz
NF at 5 GHz, slow_hot        4.12 dB         3.85 dB
Supply power, fast_cold      not run         45.9 mW
===========================  ==============  ==============

Loads of 152 ohm gave 14.89 dB and 12.34 GHz at slow_hot, but the HG operating point of the ac
bench failed at the HG low crossing, so 171 ohm was kept. Larger peaking capacitors raised HG
gain and bandwidth (120 fF gave 14.95 dB and 11.85 GHz at slow_hot) but took LG S11 at
fast_cold from -7.71 to -7.37 dB, and 150 fF to -6.97 dB, past its limit. The 100 fF
capacitors stay.

LG gain left its window at the crossings
----------------------------------------

The loop gain of the half circuit follows gm times Rc, which the common-mode loop ties to
(VCC - VCMI)/VT, so the LG gain spans more than its 3 dB window over the crossings. Three cures
were tried.

1. The rescaled core above left the spread as it was: LG gain was 6.02 dB at the LG low
   crossing and 10.17 dB at the LG high crossing, against 5.51 and 10.01 dB before.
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
   follower's source the level has less span than it needs, and a wider switch that reached
   the LG high crossing from that floor would add its off capacitance to every collector and
   base in HG.

The rescaled core was kept, with the fixed LG resistors cut from 40 to 33 ohm so that the two
ends miss by about the same: 5.52 dB at the LG low crossing and 9.71 dB at the LG high
crossing, and 7.08 to 7.93 dB over the four CI corners. The crossings that still miss stand in
``signoff/pending`` with their figures from ``make crossings``.

CM phase margin was 59.8 degrees at the CM margin crossing
----------------------------------------------------------

The common-mode loop's plant gain follows the collector headroom, which is largest at 2.625 V.
The compensation capacitor grew from 3 to 3.7 pF. With the rescaled core the margin at this
crossing went from 61.3 to 65.7 degrees, and the loop gain stays at 33.8 dB or more.
