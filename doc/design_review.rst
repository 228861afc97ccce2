Design review
=============

The plan was reviewed before the circuit was designed, and a second review added two cases (C1
and C2). A review of the first circuit at the crossings of the corners added R11 to R26, and a
review of the signed-off specification, ahead of the drawn IP, the third gain range and the
offset-cancellation loop, added R27 to R38. A review of the documents of the assembled IP added
R39. This table keeps each failing case, its severity, the fix or the reason for none, and the
test or run that covers it. Figures come from the whole ``signoff run`` of the README's results
table, with all four blocks extracted, unless a record in ``doc/records/`` is named. Figures of
R1 to R26 were taken when only komra_core and komra_bias were drawn. What is still missed stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - LG gain leaves its 6 to 9 dB window when passives are crossed against transistors,
       because the loop ties Ic times Rc to VCC less VCMI.
     - serious
     - CI corners move passives, HBTs and MOS together. Degeneration near 1/gm, LG centred near
       7.5 dB (7.24 to 8.24 dB over the five corners).
     - gain_lg row at every corner, and ``make crossings`` (R11).
   * - R2
     - HG gain falls to 13 dB at a slow corner once the npn13G2's own emitter and base
       resistances are counted.
     - serious
     - HG set to 16.5 dB at tt. It is 14.95 dB at slow_hot and 14.31 dB at slow_hot_low_rppd.
     - gain_hg row at every corner.
   * - R3
     - A switch sized for low Ron loads the collector with about 110 fF and takes HG bandwidth
       at slow_cold to 5.8 GHz.
     - serious
     - Switch of 80 um with 33 ohm on each side, its Ron part of the LG leg. Emitter peaking
       recovers HG bandwidth, 10.65 GHz at slow_hot on the extracted core.
     - bw_hg row at every corner, and the recorded sweep ``doc/records/switch_sweep.txt``.
   * - R4
     - NF at 5 GHz reaches 4.8 dB at slow_hot.
     - serious
     - 16 pair instances a side, degeneration of 6 ohm a side. NF is 3.62 dB at
       slow_hot_low_rppd.
     - nf_hg row, and the noise bench prints each device group's share.
   * - R5
     - Offset sigma comes to about 2 mV with 12 pair and 4 follower instances.
     - serious
     - 16 pair instances and 12 followers a side.
     - offset_hg row (30 samples at tt and slow_hot), the follower-only run in
       ``doc/records/offset_groups.txt`` (0.435 mV in HG and 0.771 mV in LG at slow_hot, on the
       schematics), ``make offset-300`` (R26), and the model's 2000-draw yield in
       ``doc/records/offset_yield.txt`` (1.42 mV in HG and 1.70 mV in LG at slow_hot, every draw
       within 6 mV).
   * - R6
     - An overload switches the tail into one side and puts 1.75 V across its follower at
       fast_cold.
     - serious
     - Follower collectors fed from a supply regulated near the collector common mode plus
       0.14 V, and a clamp on each collector (see C1).
     - vce_max row, with a 0 dBm burst in each range.
   * - R7
     - A reversed common-mode loop passes every row but start-up, and a wrapped phase reads as a
       good margin.
     - serious
     - The loop gain counts only with negative feedback, and the margin is read from the
       unwrapped phase. The start-up figure is the run length if the band is never entered.
     - cm_loop_gain, cm_phase_margin and startup rows. The planted fault
       ``tests/faults/cmfb_inputs_swapped.patch`` takes cm_loop_gain to -28.6 dB, and
       ``signoff run`` counts it caught.
   * - R8
     - Vce is higher at a crossing (slow HBT, low rppd sheet, 2.625 V, -20 C) than at
       fast_cold, and start-up was not checked for Vce.
     - serious
     - The startup bench prints its largest Vce. The late sequence, with VCMI and IREF absent,
       puts up to 2.08 V across the input pair at zero current, which ``signoff/pending``
       lists with the three cures tried.
     - startup bench, and the pulse bench in ``make crossings``, whose largest Vce is
       1.497 V at ss_bbw_hv_hot.
   * - R9
     - A fast edge on the switch gate kicks the collector common mode and raises a follower Vce
       to 1.55 V.
     - minor
     - Gate edge of 23.9 ns at tt and 15.5 ns at fast_cold.
     - gate_edge row and vce_max row, from the pulse bench with both range changes.
   * - R10
     - A 50 mV shift of VCMI costs about 0.6 dB of LG gain.
     - minor
     - None in the circuit. Every row of the ac and cmloop benches holds at VCMI 1.95 and
       2.05 V at the four corners of the specification, which sets the VCMI window.
     - ``make crossings``, with VCMI at 1.95 and 2.05 V.
   * - C1
     - A clamp must sit above VCC to hold a collector 0.2 V below VCMI. With its base at VCC
       and the followers fed from VCC less 0.19 V, an overload still puts 1.59 to 1.71 V across
       a follower at fast_cold.
     - serious
     - The followers take their collectors from a node held near the sensed collector common
       mode plus 0.14 V by an sg13_hv PMOS flipped follower, and komra_output has a ccm port. The clamps stay, with
       their bases at VCC. The largest Vce is 1.41 V at fast_cold and 1.44 V at slow_cold.
     - vce_max row, and the supply_loop_gain and supply_phase_margin rows for the new loop.
   * - C2
     - Offset is judged in HG only, but LG refers the follower mismatch to the input at twice
       the HG value and can exceed 2 mV.
     - serious
     - The offset bench runs in both ranges, and the followers grew from 8 to 12 a side. LG
       sigma is 1.82 mV at slow_hot, and with 8 followers it was 2.27 mV.
     - offset_lg row of the project (2 mV, 30 samples at tt and slow_hot).
   * - R11
     - LG gain leaves its window at the crossings, from 5.51 dB where ff MOS meets 2.375 V and
       85 C to 10.01 dB where ss MOS meets 2.625 V and -20 C. The supply moves it by about
       2.4 dB through VCC less VCMI.
     - serious
     - Four cures were tried and are recorded in ``doc/design_notes.rst``. The rescaled core is
       kept with a fixed LG leg. LG gain spans 5.93 to 10.01 dB over the crossings on the drawn
       blocks, and the 13 crossings that miss stand in ``signoff/pending``. The replica servo
       of the fourth cure is the candidate for them.
     - ``make crossings`` (``doc/records/crossings.txt``), and the gain_lg row at every corner.
   * - R12
     - HG gain is 13.94 dB where ss MOS and bcs rppd meet 2.375 V and 85 C.
     - serious
     - Loads of 135 ohm and HG feedback of 461 ohm, so that the pair carries more current for
       the same headroom. The least HG gain over the crossings on the drawn blocks is
       14.17 dB at ss_wbb_lv_hot. The 14.5 dB budget is missed at some crossings with the row
       still met.
     - ``make crossings``, and the gain_hg row at the fifth corner slow_hot_low_rppd.
   * - R13
     - The common-mode loop's phase margin is 59.8 deg where ff MOS meets 2.625 V and -20 C.
     - minor
     - Compensation capacitor raised from 3 to 3.7 pF. The least margin over the crossings on
       the drawn blocks is 63.4 deg.
     - ``make crossings``, and the cm_phase_margin row on the extracted bias.
   * - R14
     - The schematic leaves almost no reserve for a drawn core, in HG bandwidth and in LG
       offset.
     - serious
     - The floorplan runs each collector trunk beside the other side's base trunk (see
       ``doc/design_notes.rst``). With the wires sized for current, HG bandwidth on the
       extracted core is 10.65 GHz at slow_hot, which meets the row and misses the 11.5 GHz
       budget. The offset reserve is R26.
     - bw_hg row of ``signoff/komra_core.toml`` on the extracted core, and the offset rows.
   * - R15
     - The startup bench ramps everything together in 100 ns and cannot tell a slow start
       from a good one.
     - minor
     - The bench adds VCC first with VCMI and IREF 1 us late, and a 10 us ramp of everything,
       in both ranges.
     - startup, startup_late and startup_slow rows, and the planted fault that swaps the OTA
       inputs.
   * - R16
     - Nothing shows what VCMI at 0 V or open, IREF open or HG open does to Vce and the
       supply current.
     - minor
     - A short transient for each. Every case recovers. VCMI at 0 V and IREF open put up to
       1.63 and 1.78 V across one npn13G2, which is not mended and stands in
       ``signoff/pending``.
     - ``make bad-inputs`` (``doc/records/bad_inputs.txt``).
   * - R17
     - A load rail at VCMI plus Vx drops out at both low-supply corners.
     - serious
     - No rail under the loads. The loads stay on VCC.
     - ``make crossings`` at VCMI 2.05 V, where every row holds.
   * - R18
     - Vx = IREF Rx makes gm Rc follow the rppd sheet and adds 0.9 dB to the LG spread.
     - serious
     - Not used. The replica servo of the fourth LG cure takes its level from a ratio of
       npn13G2 instances, VT ln 8.
     - ``make crossings``.
   * - R19
     - With less headroom than VCC less VCMI, HG falls to 12.1 to 13.4 dB at 2.375 V and 85 C.
     - serious
     - The loads stay on VCC, and the core was rescaled to lower loads and more pair current
       (R12).
     - gain_hg row at the fifth corner, ``make crossings``.
   * - R20
     - The startup row fails by construction on a sequence whose IREF and VCMI arrive 1 us
       late.
     - serious
     - The row stays on the 100 ns sequence. startup_late and startup_slow are rows of the
       project's own, timed from the end of their last ramp.
     - startup, startup_late and startup_slow rows.
   * - R21
     - The common-mode loop's plant gain follows the collector headroom.
     - minor
     - No cure lowers the headroom. The least loop gain over the crossings on the drawn blocks
       is 33.26 dB, at slow_hot with VCMI at 2.05 V.
     - cm_loop_gain and cm_phase_margin rows, ``make crossings``.
   * - R22
     - A reference with a resistor down from VCMI leaves its npn13G2 sink at about 1.8 V of
       Vce.
     - minor
     - The follower supply takes VCMI through an sg13_hv NMOS level shift, so its sinks sit
       near 1 V.
     - vce_max row, which counts every npn13G2.
   * - R23
     - ABBA rows cannot give the mirror symmetry of the plan.
     - minor
     - The pair is a checkerboard, ABAB over BABA, and the mirror about the axis maps side p
       onto side n.
     - LVS of ``signoff/komra_core.toml``, ``make lvs-klayout``, and ``doc/plots/layout_komra_core.png``.
   * - R24
     - A dummy with c, b and e shorted keeps its substrate pin, which LVS may count.
     - minor
     - Neither drawn block has dummy devices.
     - LVS of both drawn blocks.
   * - R25
     - A replica gate level sized at slow_hot saturates at ss, 85 C and bcs rppd.
     - minor
     - The replica servo is not adopted. In the fourth LG cure it saturated at ss, bcs, bcs,
       bcs, 2.625 V and -20 C, which ``doc/design_notes.rst`` records.
     - ``make crossings``, when a servo is merged.
   * - R26
     - The LG offset sigma of 1.96 mV on 30 samples passes on the draw.
     - serious
     - A 300-sample run at slow_hot. The upper 95 percent bounds are 1.58 mV in HG and
       1.86 mV in LG.
     - offset rows, ``make offset-300`` (``doc/records/offset_300.txt``).
   * - R27
     - The rows marked extracted stood on a half-extracted circuit. komra_output and komra_cmfb
       were schematics with estimated wire loads, and the wires between the blocks were not
       drawn, while the HG bandwidth kept only 0.26 GHz at the worst crossing.
     - serious
     - Both blocks are drawn, the IP is assembled by ``layout/komra.py``, every row of
       ``signoff/komra.toml`` is judged on the four extracted blocks, and the HG bandwidth on the
       extracted assembly. The drawing cost HG bandwidth, which ``doc/design_notes.rst`` records
       with its cures.
     - analog configurations ``signoff/komra_output.toml``, ``signoff/komra_cmfb.toml`` and
       ``signoff/komra_top.toml`` with their locked rows, and every row of ``signoff/komra.toml``.
   * - R28
     - The VCMI window of 1.95 to 2.05 V came from four corners. At 2.1 V the HG gain, the LG gain
       and the HG S11 miss at slow_hot, and at 1.9 V the LG gain nears its top at slow_cold.
     - serious
     - The window is stated from runs at VCMI 1.9, 1.95, 2.05 and 2.1 V at the five corners.
     - ``make crossings``, section VCMI window of ``doc/records/crossings.txt``.
   * - R29
     - At VCMI 2.1 V the follower supply loop has about 0.135 V across its pass device and falls
       to 19 dB at slow_hot_low_rppd.
     - minor
     - Stated as part of the window, whose top is below 2.1 V.
     - ``make crossings`` at VCMI 2.1 V.
   * - R30
     - Twelve of the 13 LG misses at the crossings are high, at MOS ss and 2.625 V, where the
       switch Ron is highest.
     - serious
     - A replica-switch servo referenced to rppd, planned with the third gain range. Not built
       yet.
     - ``crossing_gain_lg`` in ``signoff/pending`` until the servo is built.
   * - R31
     - The margins at the worst crossings are 0.17 dB of HG gain, 0.26 GHz of HG bandwidth,
       0.12 dB of LG S11 and 3 mV of Vce.
     - minor
     - Budgets at every crossing, and each missed budget written in the README.
     - the README's budget table, from ``make crossings``.
   * - R32
     - A tracked degeneration across the emitters cannot conduct where it must, and its gate
       capacitance would short the degeneration at 5 GHz.
     - serious
     - Dropped from the plan. No MOS element is placed at the pair's emitters.
     - none needed.
   * - R33
     - The pair cannot give a Gm times Rc of 11 inside the window at 2.375 V and 85 C, so any
       such target rails.
     - serious
     - No Gm target. The window's top is stated as bounded by headroom.
     - ``make crossings`` at VCMI 2.05 and 2.1 V.
   * - R34
     - A servo built from npn13G2 replicas moves the gain with its own mismatch, which the gain
       rows, run without mismatch, would not see.
     - serious
     - Planned with the servo, whose replica is a common-centroid array, with the gain of every
       range recorded over the mismatch samples. Not built yet.
     - none yet, since no servo is built.
   * - R35
     - An offset-correction pair on the collectors with its standing current in the loads costs
       33 mV or more of headroom and about 0.4 dB of HG gain.
     - serious
     - Planned with the offset-cancellation loop, whose standing current must not flow in the
       loads. Not built yet.
     - none yet, since no offset loop is built.
   * - R36
     - 30 samples cannot show an MG offset budget of 2 mV at an MG sigma near 1.73 mV.
     - minor
     - Planned with the third gain range, with ``make offset-300`` covering every range. Not
       built yet.
     - none yet, since the MG range is not built.
   * - R37
     - The LG budget window of 2 dB is narrower than the spread that any switch cure leaves.
     - serious
     - The LG budget holds at the CI corners, and the limit window is the aim at the crossings,
       with misses listed after three recorded attempts.
     - ``make crossings``, and ``crossing_gain_lg`` in ``signoff/pending``.
   * - R38
     - The README stated a VCMI window up to 2.05 V, while at slow_hot_low_rppd with VCMI at
       2.05 V the HG gain was 13.77 dB.
     - serious
     - The VCMI runs cover the five corners, and the stated window follows them.
     - ``make crossings`` at VCMI 2.05 V at slow_hot_low_rppd.
   * - R39
     - The crossing figures come from the four blocks without the wires between them. The
       assembled IP misses bw_hg and cm_phase_margin at seven crossings.
     - serious
     - Listed in ``signoff/pending`` and stated in the documents.
     - none in ``make``.
