KOMRA datasheet
===============

KOMRA is a fully differential, DC-coupled broadband gain stage in IHP SG13G2, built without
inductors. It is meant for the receive path of an optical link, after the transimpedance front
end and ahead of the limiting chain. You choose between two gain ranges with the HG pin. The
high range gives 14 dB or more to beyond 10 GHz, and the low range 6 to 9 dB. The offset is low
enough to need no trim.

Design
------

The input pair is an npn13G2 emitter-coupled pair of 16 separate devices a side, with rppd
collector loads. An rppd feedback resistor from each collector back to its own base sets the
gain and, at the same time, matches the input to a 100 ohm source, so the stage needs no
spiral inductor. The technique is that of D. Lin, B. Schleicher, A. Trasser and H. Schumacher,
"A Highly Compact SiGe HBT Differential LNA for 3.1-10.6 GHz Ultra-Wideband Applications",
ICUWB 2010, Section III. In the low range an sg13_hv PMOS switch adds a second feedback leg in
parallel. A MIM capacitor across the emitters of each device pair bypasses the emitter
degeneration at high frequency and extends the bandwidth. A small MIM capacitor from each
collector to the other side's base cancels part of the pair's collector-base capacitance, which
sits across the feedback resistor, and wins back bandwidth that the drawn wiring costs.

Emitter followers drive the outputs. Their collectors take their supply from a node that a
flipped follower holds near the sensed collector common mode plus 0.14 V, which keeps their Vce
low under overload and when VCMI is lost. A
degenerated npn13G2 mirror biases everything from the reference current. A five-transistor
sg13_hv OTA compares the sensed collector common mode with VCMI and steers the tail current,
so the collectors sit at VCMI and the outputs one Vbe below it.

The circuit is hand-written SPICE in four leaf blocks, komra_core, komra_bias, komra_output and
komra_cmfb, which the top level komra wires together. Every block is drawn, and the four drawn
blocks are assembled into one layout of the whole IP.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Pin
     - Direction
     - Level
     - Function
   * - INP, INN
     - input
     - VCMI, DC-coupled
     - Differential signal input, matched to a 100 ohm source. OUTP follows INP.
   * - OUTP, OUTN
     - output
     - VCMI less one Vbe
     - Differential output. Each side drives 1 kohm in parallel with 100 fF.
   * - HG
     - input
     - 2.5 V CMOS
     - High selects the high-gain range. A weak pull-up selects it when the pin is left open.
   * - VCMI
     - input
     - see operating conditions
     - Common-mode reference. It drives MOS gates only.
   * - IREF
     - input
     - about 1 V
     - Takes the reference current.
   * - VCC
     - supply
     - see operating conditions
     - Single positive supply.
   * - GND
     - supply
     - 0 V
     - Ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Quantity
     - Least
     - Typical
     - Greatest
     - Note
   * - Supply VCC
     - 2.375 V
     - 2.5 V
     - 2.625 V
     -
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
     -
   * - VCMI
     - 1.95 V
     - 2.0 V
     - 2.00 V
     - Window over which every row holds at the five corners, see Crossings
   * - IREF
     -
     - 200 uA
     -
     - Current into the IREF pin
   * - Load, each output to ground
     -
     - 1 kohm in parallel with 100 fF
     -
     -
   * - Source
     -
     - 100 ohm differential
     -
     - 50 ohm a side, common mode at VCMI

Use
---

You apply VCC, VCMI and IREF and drive INP and INN from a source whose common mode is VCMI. The
circuit needs no power-up sequence when VCC, VCMI and IREF ramp together in 100 ns or longer. A
10 ns ramp puts more than 1.5 V across the follower supply sink of the bias at fast_cold. Drive
HG to VCC for the high range and to 0 V for the low range. A range change moves the gate of the
LG switch slowly on purpose, because a fast edge kicks the collector common mode. The gate_edge
row below gives the edge. The pulse bench judges each range 1 us after its range change, so
allow that long before you rely on the new gain. A 0 dBm burst at 5 GHz, starting from idle,
puts more than 1.5 V across an output follower at slow_cold in the high range. The 10 ns ramp
and the 5 GHz burst were run as transients of the extracted assembly, which no bench of the
project runs.

To place the IP in a schematic, use the xschem symbol ``circuit/komra.sym``, whose pins follow
the port order of komra and which includes the block files into your netlist. For system
simulation, ``make touchstone`` writes a 4-port Touchstone file of each range at each corner to
``build/touchstone``, with ports INP, INN, OUTP and OUTN at 50 ohm each and the outputs loaded
as in the benches. Sdd21 of these files reads below the gain rows, because the 50 ohm output
ports load the outputs too.

Corners
-------

Every row is judged at the five corners of the sign-off configuration. The first four are those
of the specification. The fifth, slow_hot_low_rppd, is the crossing where the HG gain of the
first circuit missed its row.

Gain is 2 Vod / Vs, the differential output voltage across the stated loads over the
open-circuit differential voltage of the 100 ohm source. It is a voltage gain, not a power gain,
and not the gain between the input pins.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12 14

   * - Corner
     - MOS
     - HBT
     - rppd
     - MIM
     - VCC
     - Temperature
   * - tt
     - tt
     - typical
     - typical
     - typical
     - 2.5 V
     - 27 C
   * - slow_hot
     - ss
     - wcs
     - wcs
     - wcs
     - 2.375 V
     - 85 C
   * - slow_cold
     - ss
     - wcs
     - wcs
     - wcs
     - 2.375 V
     - -20 C
   * - fast_cold
     - ff
     - bcs
     - bcs
     - bcs
     - 2.625 V
     - -20 C
   * - slow_hot_low_rppd
     - ss
     - wcs
     - bcs
     - wcs
     - 2.375 V
     - 85 C

Results
-------

The figures below come from one whole ``signoff run signoff/komra.toml``, made by ``make test``
on a clean clone over the five corners. They are the figures of the results table in the
README, given here with their sources. In that run all four blocks are their extracted layouts.
This is what *extracted* means in the Source column. The HG bandwidth is also judged on the
extracted assembly, the whole IP with the wires between its blocks, by ``signoff run
signoff/komra_top.toml``, at 10.28 GHz at slow_hot, its least over the five corners. The Run column names the bench of that run that
made each figure. The rows from gain_hg to gd_var are those of the specification. The rows
marked *own* are rows of the project, which add the low range, the follower supply loop, the
gate edge and two more start-up sequences.

The three model rows come from the model bench of the same run, which fits the Python model at
each corner on the same netlists (see Model). p1db_lg and gd_var are stretch rows, printed and
gating nothing.

.. list-table::
   :header-rows: 1
   :widths: 16 26 12 10 13 15 10 8

   * - Row
     - Figure
     - Limit
     - At tt
     - Worst
     - Corner
     - Source
     - Run
   * - gain_hg
     - Gain at 5 GHz, HG
     - at least 14 dB
     - 16.47 dB
     - 14.31 dB
     - slow_hot_low_rppd
     - extracted
     - ac
   * - gain_lg
     - Gain at 5 GHz, LG
     - 6 to 9 dB
     - 8.19 dB
     - 7.23 to 8.24 dB
     - slow_hot_low_rppd, slow_cold
     - extracted
     - ac
   * - bw_hg
     - 3 dB bandwidth from the 1 GHz gain, HG
     - at least 10 GHz
     - 14.13 GHz
     - 10.52 GHz
     - slow_hot
     - extracted
     - ac
   * - bw_lg
     - 3 dB bandwidth from the 1 GHz gain, LG
     - at least 10 GHz
     - 31.70 GHz
     - 21.62 GHz
     - slow_hot
     - extracted
     - ac
   * - s11_hg
     - Largest S11 from 1 to 10 GHz, HG
     - at most -7 dB
     - -11.63 dB
     - -7.81 dB
     - slow_hot
     - extracted
     - ac
   * - s11_lg
     - Largest S11 from 1 to 10 GHz, LG
     - at most -7 dB
     - -10.58 dB
     - -7.58 dB
     - fast_cold
     - extracted
     - ac
   * - nf_hg
     - Noise figure at 5 GHz, HG, 100 ohm source at 290 K
     - at most 5 dB
     - 2.59 dB
     - 3.62 dB
     - slow_hot_low_rppd
     - extracted
     - noise
   * - offset_hg
     - Input offset sigma before trim, HG, 30 samples
     - at most 2 mV
     - 1.13 mV
     - 1.30 mV
     - slow_hot
     - extracted
     - offset
   * - power
     - Supply power, reference current included
     - at most 75 mW
     - 41.4 mW
     - judged at tt only
     -
     - extracted
     - pulse
   * - pulse_gain
     - Settled pulse gain, HG, after a range change
     - at least 14 dB
     - 16.79 dB
     - 14.74 dB
     - slow_hot_low_rppd
     - extracted
     - pulse
   * - pulse_rise
     - Output rise, HG, 20 ps source edge
     - at most 40 ps
     - 30.8 ps
     - judged at tt only
     -
     - extracted
     - pulse
   * - vce_max
     - Largest Vce of any npn13G2, with a 0 dBm burst of five cycles at 1 GHz
     - at most 1.5 V
     - 1.365 V
     - 1.444 V
     - slow_cold
     - extracted
     - pulse
   * - ccm_error
     - Collector common mode from VCMI, both ranges
     - at most 25 mV
     - 1.40 mV
     - 2.24 mV
     - fast_cold
     - extracted
     - ac
   * - ocm_drop
     - VCMI less the output common mode, both ranges
     - 0.70 to 1.00 V
     - 0.829 V
     - 0.789 to 0.879 V
     - slow_hot_low_rppd, slow_cold
     - extracted
     - ac
   * - k_factor
     - Least Rollett K, 10 MHz to 100 GHz, both ranges
     - at least 1
     - 7.43
     - 7.08
     - fast_cold
     - extracted
     - sp
   * - cm_loop_gain
     - Common-mode loop gain
     - at least 30 dB
     - 36.98 dB
     - 33.95 dB
     - slow_hot_low_rppd
     - extracted
     - cmloop
   * - cm_phase_margin
     - Common-mode loop phase margin, judged on the four extracted blocks without the wires
       between them. The assembled IP's margin is lower, close to the 60 deg limit at fast_cold
       in HG.
     - at least 60 deg
     - 73.2 deg
     - 67.0 deg
     - fast_cold
     - extracted
     - cmloop
   * - startup
     - Settling after a 100 ns ramp of everything
     - at most 1000 ns
     - 0.00 ns
     - 0.00 ns
     - every corner
     - extracted
     - startup
   * - model_s21
     - Model against transistors, HG gain at 5 GHz
     - at most 0.5 dB
     - 0.019 dB
     - 0.023 dB
     - slow_cold
     - model
     - model
   * - p1db_lg
     - Input 1 dB compression at 5 GHz, LG, stretch
     - at least -20 dBm
     - -8.54 dBm
     - -11.58 dBm
     - slow_hot
     - model
     - model
   * - gd_var
     - Group delay variation from 1 to 10 GHz, stretch
     - at most 20 ps
     - 3.96 ps
     - 5.31 ps
     - slow_cold
     - model
     - model
   * - offset_lg, own
     - Input offset sigma before trim, LG, 30 samples
     - at most 2 mV
     - 1.27 mV
     - 1.51 mV
     - slow_hot
     - extracted
     - offset
   * - supply_loop_gain, own
     - Follower supply loop gain, both ranges
     - at least 30 dB
     - 55.3 dB
     - 43.2 dB
     - slow_hot_low_rppd
     - extracted
     - cmloop
   * - supply_phase_margin, own
     - Follower supply loop phase margin, both ranges
     - at least 60 deg
     - 85.5 deg
     - 78.4 deg
     - fast_cold
     - extracted
     - cmloop
   * - startup_late, own
     - Settling with VCMI and IREF 1 us after VCC
     - at most 1000 ns
     - 0.00 ns
     - 1.35 ns
     - slow_hot_low_rppd
     - extracted
     - startup
   * - startup_slow, own
     - Settling after a 10 us ramp of everything
     - at most 1000 ns
     - 0.00 ns
     - 0.00 ns
     - every corner
     - extracted
     - startup
   * - gate_edge, own
     - LG switch gate edge, 10 to 90 percent, the faster of the two changes
     - at least 10 ns
     - 23.9 ns
     - 15.5 ns
     - fast_cold
     - extracted
     - pulse

The offset rows are judged at tt and slow_hot only, as the specification states offset at the
typical and the worst corner. The drawn blocks are extracted for capacitance only, which does
not move a DC operating point. Extraction renumbers the devices, though, so the fixed seeds fall
on other mismatch draws, and the sigmas differ from earlier runs with fewer drawn blocks by about
the spread of a 30-sample sigma. The 300-sample record bounds the sigma (see Offset).

Model
-----

The Python model in ``komra/model.py`` is a half circuit of the stage in each range. The model
bench (``komra/model_bench.py``) fits it at each corner to the devices of the netlists that the
benches simulate, so that its figures follow the circuit. It runs the whole circuit at its
operating point, then each pair, follower, clamp and sink device, each resistor, the peaking
and neutralizing capacitors and the LG switch alone at the voltages of the whole circuit, and fits a hybrid pi to
each transistor group and a pi to each passive group. The wire capacitance comes from the
extracted netlists. 200 fixed-seed mismatch copies of a pair device, a follower device and a load
give the spreads for the offset. The model's HG gain at 5 GHz lies within 0.023 dB of the
transistors at every corner (the model_s21 row). The README compares its other figures with the
benches.

You can use the model for what CI does not run on the transistors. ``make compression``,
``make group-delay`` and ``make yield`` write their records to ``doc/records/``. The records
below were made before komra_output and komra_cmfb were drawn and before the neutralizing and
Miller capacitors were added, and were not run again, so they describe that circuit.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 18

   * - Corner
     - HG P1dB
     - LG P1dB
     - HG delay variation
     - LG delay variation
     - Offset sigma, HG and LG
   * - tt
     - -12.69 dBm
     - -8.54 dBm
     - 1.54 ps
     - 3.88 ps
     - 1.23 and 1.41 mV
   * - slow_hot
     - -14.69 dBm
     - -11.58 dBm
     - 4.14 ps
     - 4.89 ps
     - 1.42 and 1.70 mV
   * - slow_cold
     - -15.02 dBm
     - -11.38 dBm
     - 2.85 ps
     - 5.14 ps
     -
   * - fast_cold
     - -12.87 dBm
     - -6.11 dBm
     - 0.60 ps
     - 2.62 ps
     -
   * - slow_hot_low_rppd
     - -13.66 dBm
     - -10.52 dBm
     - 2.16 ps
     - 4.09 ps
     -

The compression is the model's, from ``doc/records/compression.txt``. The model takes the
nonlinearity at DC and scales it by the small-signal gain at 5 GHz. The record checks three points
of each curve with a 40 ns transistor transient of the whole circuit at 5 GHz. The model lies
within 0.03 dB of the transistors at -30 dBm, within 0.30 dB at its 1 dB point and within 0.7 dB
6 dB beyond it. The delay variations are the model's, from ``doc/records/group_delay.txt``, and
lie within 0.13 ps of the transistors' ac runs. The offset sigmas are those of 2000 model draws
at tt and slow_hot, from ``doc/records/offset_yield.txt``. Every draw lies within 6 mV, three
times the 2 mV limit.

.. figure:: plots/compression.png

   Gain at 5 GHz against available input power, model lines at every corner and
   transistor transients as points. ``make compression``, model fitted on extracted komra_core
   and komra_bias with schematic komra_output and komra_cmfb.

.. figure:: plots/group_delay.png

   Group delay from 1 to 10 GHz in both ranges at every corner, model lines and the transistors'
   ac runs as points. ``make group-delay``, same netlists.

.. figure:: plots/offset_yield.png

   Input offset of 2000 model draws at tt and slow_hot in both ranges. ``make yield``, same
   netlists.

Crossings
---------

The five corners move the passives and the transistors together. ``make crossings`` also runs
the ac, cmloop and pulse benches at the 64 crossings of the MOS, HBT, rppd and MIM corners with
both supply ends and both temperature ends, and at VCMI 1.90, 1.95, 2.05 and 2.10 V at the five
corners. ``doc/records/crossings.txt`` holds every figure of its last run, made on the four
extracted blocks. In that run the ac and cmloop benches ran on the present circuit, and the
pulse runs were read back from an earlier run on the circuit without the Miller capacitor of the
follower supply. The noise, sp, offset and startup benches are not run at the crossings.

Every row of the three benches holds at the five corners from VCMI 1.95 to 2.00 V, which sets
the VCMI window of the operating conditions. At 2.05 V the HG gain is 13.77 dB at
slow_hot_low_rppd, and at 1.90 V the LG gain is 9.15 dB at slow_cold. The LG gain leaves its
window at 13 crossings. Twelve of them are ss MOS at 2.625 V, where the gain is too high, and
one is ff_wbb_lv_hot, where it is too low. These stand in ``signoff/pending``. On the four
extracted blocks every other row holds at every crossing. The assembled IP has its HG bandwidth
below 10 GHz at ss_wwb_lv_hot and ff_wwb_lv_hot, and its common-mode phase margin in HG below 60
deg at ff_bwb_hv_cold, ff_wwb_hv_cold, ss_bwb_hv_cold, ss_wwb_hv_cold and ff_bww_hv_cold. These
come from ac and loop runs of the extracted assembly, which ``make crossings`` does not run, and
the two misses stand in ``signoff/pending`` too.

Every one of the 252 runs of that record gave its figures. The table gives the worst figure of
each row over the 64 crossings and the corners of the specification at VCMI 1.95 V. A crossing
is named by its MOS corner, then the HBT, rppd and MIM corners (w for wcs, b for bcs), the
supply (lv for 2.375 V, hv for 2.625 V) and the temperature. A corner of the specification with
a VCMI suffix has VCMI at that value.

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - Row
     - Limit
     - Worst over the crossings, four extracted blocks
     - Where
   * - gain_hg
     - at least 14 dB
     - 14.17 dB
     - ss_wbb_lv_hot
   * - gain_lg
     - 6 to 9 dB
     - 5.93 to 10.00 dB, missed
     - ff_wbb_lv_hot, ss_bww_hv_cold
   * - bw_hg
     - at least 10 GHz
     - 10.10 GHz
     - ss_wwb_lv_hot
   * - bw_lg
     - at least 10 GHz
     - 21.35 GHz
     - ss_wwb_lv_hot
   * - s11_hg
     - at most -7 dB
     - -7.68 dB
     - ss_wwb_lv_hot
   * - s11_lg
     - at most -7 dB
     - -7.20 dB
     - ff_bbw_hv_cold
   * - ccm_error
     - at most 25 mV
     - 3.32 mV
     - ss_wbw_hv_hot
   * - ocm_drop
     - 0.70 to 1.00 V
     - 0.767 to 0.879 V
     - ss_bbw_hv_hot, ff_www_lv_cold
   * - cm_loop_gain
     - at least 30 dB
     - 33.87 dB
     - ff_wbw_lv_hot
   * - cm_phase_margin
     - at least 60 deg
     - 62.69 deg
     - ff_wwb_hv_cold
   * - supply_loop_gain
     - at least 30 dB
     - 41.77 dB
     - ss_bbw_lv_hot
   * - supply_phase_margin
     - at least 60 deg
     - 76.88 deg
     - fast_cold_vcmi1v95
   * - power
     - at most 75 mW
     - 53.58 mW
     - fast_cold_vcmi1v95
   * - pulse_gain
     - at least 14 dB
     - 14.74 dB
     - ss_wbw_lv_hot
   * - pulse_rise
     - at most 40 ps
     - 39.67 ps
     - ss_wwb_lv_hot
   * - vce_max
     - at most 1.5 V
     - 1.495 V
     - ss_bbw_hv_hot
   * - gate_edge
     - at least 10 ns
     - 15.35 ns
     - fast_cold_vcmi1v95

Bad inputs
----------

``make bad-inputs`` runs a short transient of the whole circuit for each of five faults at the
five corners, on the schematics of all four blocks. ``doc/records/bad_inputs.txt`` holds the
record, made before the neutralizing and Miller capacitors were added and not run again. The faults are VCMI at 0 V, VCMI open, IREF open and HG open for 1 us each, and HG low
for 60 ns within a 0 dBm burst. Every case recovers, the slowest within 46.4 ns (VCMI at 0 V at
slow_hot), against the 2000 ns that the record allows. With VCMI at 0 V no npn13G2 sees more
than 1.434 V. Two runs put more than 1.5 V across one npn13G2.

.. list-table::
   :header-rows: 1
   :widths: 24 20 20 36

   * - Fault
     - Corner
     - Largest Vce
     - Device
   * - IREF open
     - tt
     - 1.603 V
     - mirror device xbias.xqrg
   * - IREF open
     - fast_cold
     - 1.781 V
     - mirror device xbias.xqrg

The device carries no current while IREF is open. This is not mended and stands in
``signoff/pending``. Keep IREF present whenever VCC is up.

Offset
------

The offset rows of the results table judge 30 fixed-seed mismatch samples at tt and slow_hot.
To see how close the sigma of 30 samples is to that of the circuit, ``make offset-300`` runs
300 samples at slow_hot on the schematics of every block, and ``doc/records/offset_300.txt``
holds the record. The interval is the two-sided 95 percent confidence interval of the sigma.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Range
     - Sigma
     - 95 percent interval
     - Upper bound at most 2 mV
   * - HG
     - 1.452 mV
     - 1.345 to 1.579 mV
     - yes
   * - LG
     - 1.714 mV
     - 1.587 to 1.863 mV
     - yes

The offset is larger in the low range, because the followers lie outside the feedback loop and
their mismatch counts about twice as much at the input there. ``doc/records/offset_groups.txt``
splits the sigma by device group, with mismatch on one group at a time, over 30 fixed seeds on
the schematics. At slow_hot the pair gives 1.469 mV in HG and 1.662 mV in LG, the followers
0.435 and 0.771 mV, and the collector loads 0.248 and 0.281 mV. The model's 2000-draw yield of
the Model section gives the same picture from the device spreads.

Start-up
--------

The startup bench runs three sequences in both ranges. The first ramps VCC, VCMI and IREF
together in 100 ns. The second ramps VCC in 100 ns and brings VCMI and IREF 1 us later. The
third ramps everything together in 10 us. Each is timed from the end of its last ramp until the
collector common mode stays within 25 mV of VCMI. The results table gives the three settling
times as the startup, startup_late and startup_slow rows.

In the second sequence, while VCC is up and VCMI and IREF are still absent, the input pair
carries no current and sees up to 1.97 V between collector and emitter at tt and 2.08 V at
fast_cold, and the OTA tail sink up to 1.64 V as VCMI ramps. This is above the 1.5 V limit of
the vce_max row, is not mended, and stands in ``signoff/pending``. Bring VCMI and
IREF up with VCC where you can, since the stress lasts as long as they are absent.

Layout
------

Each of the four blocks is drawn by a klayout.db script in ``layout/``, and
``layout/komra.py`` places the four drawn blocks and draws the nets between them. ``make layout``
runs the block scripts and then the assembly into ``build/gds``.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Cell
     - Size
     - Matching
   * - komra_core
     - 92.6 by 99.9 um
     - Mirror-symmetric about the vertical axis. The pair is a checkerboard, ABAB over BABA, so
       each side is common-centroid in both directions. The trunks beside the axis run coln,
       inn, inp and colp, so that each collector runs beside the other side's base and the
       collectors stay apart. The neutralizing capacitors are mirror images beside the trunks.
   * - komra_bias
     - 131.5 by 54.2 um
     - Mirror rows with the reference in the centre, and the tail devices placed about the
       steering reference.
   * - komra_output
     - 129.5 by 62.2 um
     - One mirror-symmetric row of 24 followers, ABBAABBAABBA from the axis, so that each side is
       common-centroid. The pass device and its capacitor sit beside the row.
   * - komra_cmfb
     - 51.2 by 92.1 um
     - The two sense resistors side by side between dummies. The OTA's input pair and load are
       each two halves in ABBA rows, common-centroid.
   * - komra
     - 183.0 by 343.4 um
     - The bias, the followers, the core and the common-mode loop on one axis. colp and coln
       reach the followers and the sense resistors on mirror-image 0.2 um Metal5 lines.

``signoff run`` on ``signoff/komra_core.toml``, ``komra_bias.toml``, ``komra_output.toml``,
``komra_cmfb.toml`` and ``komra_top.toml`` judges each drawn cell on its own. Each ends SIGNOFF
PASS, with zero DRC errors and an LVS match. The kit's own KLayout LVS deck also matches every
block and the assembly (``make lvs-klayout``, recorded in ``doc/records/lvs_klayout.txt``).
``make wire-current`` judges the DC current of every wire piece and cut of the four blocks
against the kit's ratings at every corner, and its record ``doc/records/wire_current.txt`` finds
no item over its rating. The wires between the blocks are sized by ``layout/komra.py``, which
checks the cuts of each landing against its current at fast_cold. No mesh solve judges them.

.. figure:: plots/layout_komra.png
   :width: 50%

   The assembled IP as drawn by ``layout/komra.py``, rendered from ``build/gds/komra.gds`` by
   ``make plots``.

.. figure:: plots/layout_komra_core.png
   :width: 60%

   komra_core as drawn by ``layout/komra_core.py``, rendered from ``build/gds/komra_core.gds``
   by ``make plots``.

.. figure:: plots/layout_komra_bias.png
   :width: 80%

   komra_bias as drawn by ``layout/komra_bias.py``, rendered from ``build/gds/komra_bias.gds``
   by ``make plots``.

.. figure:: plots/layout_komra_output.png
   :width: 80%

   komra_output as drawn by ``layout/komra_output.py``, rendered from
   ``build/gds/komra_output.gds`` by ``make plots``.

.. figure:: plots/layout_komra_cmfb.png
   :width: 40%

   komra_cmfb as drawn by ``layout/komra_cmfb.py``, rendered from ``build/gds/komra_cmfb.gds``
   by ``make plots``.

Plots
-----

``make plots`` draws every picture in ``doc/plots``, which are generated files. It runs
``signoff sim signoff/komra.toml ac --corner C --out build/plots/ac_C -j 1`` and the same for
the noise bench at each of the five corners, three runs at once, and draws one curve a corner.
In these runs all four blocks are their extracted layouts. The script checks that each curve
gives again the figure that its run printed at 5 GHz or over 1 to 10 GHz. In the run that drew
these plots every such figure equals the results table to its printed digits. The three plots of
the Model section come from the tables of the model's records, so run ``make compression``,
``make group-delay`` and ``make yield`` before ``make plots`` when the circuit changes.

.. figure:: plots/gain_hg.png

   Gain in the high range from 100 MHz to 100 GHz, with the 14 dB limit at 5 GHz and
   the 10 GHz bandwidth limit marked. ac bench of ``make plots``, the four extracted
   blocks.

.. figure:: plots/gain_lg.png

   Gain in the low range, with the 6 to 9 dB window at 5 GHz and the 10 GHz
   bandwidth limit marked. The window holds at 5 GHz only, so the peak near 25 GHz at fast_cold
   does not miss it. ac bench of ``make plots``, the four extracted blocks.

.. figure:: plots/s11_hg.png

   Differential S11 in the high range from 100 MHz to 30 GHz, with the -7 dB limit over its 1 to
   10 GHz window shaded. ac bench of ``make plots``, the four extracted blocks.

.. figure:: plots/s11_lg.png

   Differential S11 in the low range, marked as above. ac bench of ``make plots``, the four
   extracted blocks.

.. figure:: plots/noise_figure.png

   Noise figure in the high range from 1 to 20 GHz in 0.5 GHz steps, with the 5 dB limit at
   5 GHz marked. The noise bench's sweep of ``make plots``, the four extracted blocks.

From 1 to 10 GHz the noise figure stays at or below 3.76 dB at every corner, the most at
slow_hot_low_rppd and 10 GHz. Above 10 GHz it rises, to 5.01 dB at 20 GHz at slow_hot. The
noise bench computes the sweep with the same noise figure as its 5 GHz row, and checks that
the two agree at 5 GHz.
