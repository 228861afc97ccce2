Design review
=============

The plan was reviewed before the circuit was designed, and a second review added two cases.
This table keeps each failing case, its severity, the fix or the reason for none, and the test
or run that covers it. Runs marked as pending are listed in ``signoff/pending`` and come with
the corner work. Figures are from the schematic, in the whole ``signoff run`` of the README's
results table, unless a record in ``doc/records/`` is named.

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
       7.5 dB (7.0 to 8.4 dB over the CI corners).
     - gain_lg row at every corner. The crossings run is pending.
   * - R2
     - HG gain falls to 13 dB at a slow corner once the npn13G2's own emitter and base
       resistances are counted.
     - serious
     - HG set to 16.3 dB at tt, and 14.5 dB at slow_hot.
     - gain_hg row at every corner.
   * - R3
     - A switch sized for low Ron loads the collector with about 110 fF and takes HG bandwidth
       at slow_cold to 5.8 GHz.
     - serious
     - Switch of 80 um with 40 ohm on each side, its Ron part of the LG leg. Emitter peaking
       recovers HG bandwidth.
     - bw_hg row at every corner, and the recorded sweep ``doc/records/switch_sweep.txt``.
   * - R4
     - NF at 5 GHz reaches 4.8 dB at slow_hot.
     - serious
     - 16 pair instances a side, degeneration of 6 ohm a side. NF is 4.1 dB at slow_hot.
     - nf_hg row, and the noise bench prints each device group's share.
   * - R5
     - Offset sigma comes to about 2 mV with 12 pair and 4 follower instances.
     - serious
     - 16 pair instances and 12 followers a side.
     - offset_hg row (30 samples at tt and slow_hot), and the follower-only run in
       ``doc/records/offset_groups.txt`` (0.44 mV in HG and 0.88 mV in LG at slow_hot). The
       2000-draw yield of the model is pending.
   * - R6
     - An overload switches the tail into one side and puts 1.75 V across its follower at
       fast_cold.
     - serious
     - Follower collectors fed from a supply regulated near VCMI plus 0.14 V, and a clamp on
       each collector (see C1).
     - vce_max row, with a 0 dBm burst in each range.
   * - R7
     - A reversed common-mode loop passes every row but start-up, and a wrapped phase reads as a
       good margin.
     - serious
     - The loop gain counts only with negative feedback, and the margin is read from the
       unwrapped phase. The start-up figure is the run length if the band is never entered.
     - cm_loop_gain, cm_phase_margin and startup rows. The planted fault that swaps the OTA
       inputs is pending.
   * - R8
     - Vce is higher at a crossing (slow HBT, low rppd sheet, 2.625 V, -20 C) than at
       fast_cold, and start-up was not checked for Vce.
     - serious
     - The startup bench prints its largest Vce (1.0 V or less in every run so far).
     - startup bench. The crossings run is pending.
   * - R9
     - A fast edge on the switch gate kicks the collector common mode and raises a follower Vce
       to 1.55 V.
     - minor
     - Gate edge of about 28 ns at tt and 18.6 ns at fast_cold.
     - gate_edge row and vce_max row, from the pulse bench with both range changes.
   * - R10
     - A 50 mV shift of VCMI costs about 0.6 dB of LG gain.
     - minor
     - None in the circuit. VCMI stays nominal at the CI corners.
     - The crossings run, with VCMI at 1.95 and 2.05 V, is pending.
   * - C1
     - A clamp must sit above VCC to hold a collector 0.2 V below VCMI. With its base at VCC
       and the followers fed from VCC less 0.19 V, an overload still puts 1.59 to 1.71 V across
       a follower at fast_cold.
     - serious
     - The followers take their collectors from a node held near VCMI plus 0.14 V by an
       sg13_hv PMOS flipped follower, and komra_output has a vcmi port. The clamps stay, with
       their bases at VCC. The largest Vce is 1.34 V at fast_cold and 1.42 V at slow_hot.
     - vce_max row, and the supply_loop_gain and supply_phase_margin rows for the new loop.
   * - C2
     - Offset is judged in HG only, but LG refers the follower mismatch to the input at twice
       the HG value and can exceed 2 mV.
     - serious
     - The offset bench runs in both ranges, and the followers grew from 8 to 12 a side. LG
       sigma is 1.96 mV at slow_hot, with 8 followers it was 2.27 mV.
     - offset_lg row of the project (2 mV, 30 samples at tt and slow_hot).
