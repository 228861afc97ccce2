# KOMRA

KOMRA is an inductor-less, DC-coupled, fully differential broadband gain stage in IHP SG13G2. It sits in the receive path of an optical link, between the transimpedance front end and the limiting chain, and gives 14 dB or more of differential gain to beyond 10 GHz in its high range, with a second, low range and a low untrimmed offset.

The signal path is an npn13G2 emitter-coupled pair with rppd collector loads and shunt-shunt rppd feedback from each collector to its own base. The feedback sets the gain and matches the 100 ohm source at once, with no spiral inductor. This is the technique of D. Lin, B. Schleicher, A. Trasser and H. Schumacher, "A Highly Compact SiGe HBT Differential LNA for 3.1-10.6 GHz Ultra-Wideband Applications", ICUWB 2010, Section III. In the low range an sg13_hv PMOS switches a second feedback leg in parallel. A MIM capacitor across the emitters of each instance pair bypasses the emitter degeneration at high frequency, and a small MIM capacitor from each collector to the other side's base cancels part of the pair's collector-base capacitance. Emitter followers drive the outputs from a collector supply held near VCMI, a degenerated npn13G2 mirror biases the stage from the 200 uA reference, and an sg13_hv five-transistor OTA holds the collector common mode at VCMI by steering the tail.

```
          ┌───────────────────── komra_core ─────────────────────┐
 INP ────►│ 16 + 16 npn13G2, Re and peaking C, loads Rc          │ colp, coln ──► komra_output ──► OUTP, OUTN
 INN ────►│ Rf1 (HG) in parallel with Rf2a, MP, Rf2b (LG)        │                12 + 12 followers
 HG  ────►│ neutralizing C, clamps, HG pull-up, slow gate driver │                supply near the collector CM + 0.14 V
          └──────────────────────────┬───────────────────────────┘
                                     │ tail               colp, coln ──► komra_cmfb ◄── VCMI
 IREF ──────────────────────────► komra_bias ◄──────── steer ───────── sense R, 5T OTA, PMOS transconductor
                                  tail, follower sinks, OTA tail, follower supply sinks
```

## Results

The figures below come from one whole `signoff run signoff/komra.toml`, made by `make test` in `.ci/run` on a clean clone, over the five corners of `signoff/komra.toml`. These are the four corners of the specification (tt, slow_hot, slow_cold and fast_cold) and slow_hot_low_rppd, the crossing of ss MOS, wcs HBT, bcs rppd and wcs MIM at 2.375 V and 85 C. In that run all four blocks are their extracted layouts. The table gives the value at tt and the worst value with its corner. The assembled IP, with the wires between its blocks drawn and extracted, judges one row itself, the HG bandwidth, in `signoff run signoff/komra_top.toml` of the same CI run (see the last table row).

Gain is 2 Vod / Vs, the differential output voltage across the stated loads over the open-circuit differential voltage of the 100 ohm source. It is a voltage gain, not a power gain, and not the gain between the input pins.

| Figure | Limit | At tt | Worst | Corner | Bench |
|---|---|---|---|---|---|
| Gain at 5 GHz, HG | at least 14 dB | 16.47 dB | 14.31 dB | slow_hot_low_rppd | ac |
| Gain at 5 GHz, LG | 6 to 9 dB | 8.19 dB | 7.23 to 8.24 dB | slow_hot_low_rppd, slow_cold | ac |
| Bandwidth, HG | at least 10 GHz | 14.13 GHz | 10.52 GHz | slow_hot | ac |
| Bandwidth, LG | at least 10 GHz | 31.70 GHz | 21.62 GHz | slow_hot | ac |
| S11 from 1 to 10 GHz, HG | at most -7 dB | -11.63 dB | -7.81 dB | slow_hot | ac |
| S11 from 1 to 10 GHz, LG | at most -7 dB | -10.58 dB | -7.58 dB | fast_cold | ac |
| Noise figure at 5 GHz, HG | at most 5 dB | 2.59 dB | 3.62 dB | slow_hot_low_rppd | noise |
| Offset sigma, HG, 30 samples | at most 2 mV | 1.13 mV | 1.30 mV | slow_hot | offset |
| Offset sigma, LG, 30 samples | at most 2 mV | 1.27 mV | 1.51 mV | slow_hot | offset |
| Supply power | at most 75 mW | 41.4 mW |  | tt only | pulse |
| Pulse gain, HG, after a range change | at least 14 dB | 16.79 dB | 14.74 dB | slow_hot_low_rppd | pulse |
| Output rise, HG, 20 ps source edge | at most 40 ps | 30.8 ps |  | tt only | pulse |
| Largest Vce of any npn13G2, with a 0 dBm burst of five cycles at 1 GHz | at most 1.5 V | 1.365 V | 1.444 V | slow_cold | pulse |
| LG switch gate edge | at least 10 ns | 23.9 ns | 15.5 ns | fast_cold | pulse |
| Collector common-mode error | at most 25 mV | 1.40 mV | 2.24 mV | fast_cold | ac |
| VCMI less the output common mode | 0.70 to 1.00 V | 0.829 V | 0.789 to 0.879 V | slow_hot_low_rppd, slow_cold | ac |
| Least Rollett K, 10 MHz to 100 GHz | at least 1 | 7.43 | 7.08 | fast_cold | sp |
| Common-mode loop gain | at least 30 dB | 36.98 dB | 33.95 dB | slow_hot_low_rppd | cmloop |
| Common-mode loop phase margin, judged on the four extracted blocks without the wires between them. The assembled IP's margin is lower, close to the 60 deg limit at fast_cold in HG | at least 60 deg | 73.2 deg | 67.0 deg | fast_cold | cmloop |
| Follower supply loop gain | at least 30 dB | 55.3 dB | 43.2 dB | slow_hot_low_rppd | cmloop |
| Follower supply phase margin | at least 60 deg | 85.5 deg | 78.4 deg | fast_cold | cmloop |
| Start-up settling, 100 ns ramp of everything | at most 1000 ns | 0.00 ns | 0.00 ns | every corner | startup |
| Start-up settling, VCMI and IREF 1 us after VCC | at most 1000 ns | 0.00 ns | 1.35 ns | slow_hot_low_rppd | startup |
| Start-up settling, 10 us ramp of everything | at most 1000 ns | 0.00 ns | 0.00 ns | every corner | startup |
| Model against transistors, HG gain at 5 GHz | at most 0.5 dB | 0.019 dB | 0.023 dB | slow_cold | model |
| Input 1 dB compression at 5 GHz, LG, stretch | at least -20 dBm | -8.54 dBm | -11.58 dBm | slow_hot | model |
| Group delay variation from 1 to 10 GHz, stretch | at most 20 ps | 3.96 ps | 5.31 ps | slow_cold | model |
| Bandwidth, HG, assembled IP | at least 10 GHz | 13.80 GHz | 10.28 GHz | slow_hot | ac of komra_top |

The three model rows come from the Python model, fitted at each corner by the model bench on the same netlists (see Model). The last row is the assembled IP's own. The two stretch rows are printed and gate nothing. `doc/datasheet.rst` gives every row with its source and the plots of the main curves. The offset of the low range, the two loops of the follower supply, the gate edge and the two delayed start-up sequences are rows of the project's own, in `signoff/komra.toml`. The others are the locked rows of the specification.

The drawn cells are also signed off on their own. `signoff run` on `signoff/komra_core.toml` and `signoff/komra_output.toml` judges the HG bandwidth on the extracted core and followers, on `signoff/komra_bias.toml` and `signoff/komra_cmfb.toml` the common-mode phase margin on the extracted bias and loop, and on `signoff/komra_top.toml` the HG bandwidth on the extracted assembly. Each ends SIGNOFF PASS in the same CI run, with zero DRC errors and an LVS match.

### Crossings and the VCMI window

`make crossings` runs the ac, cmloop and pulse benches at the 64 crossings of the MOS, HBT, rppd and MIM corners, the two supply ends and the two temperature ends, and at VCMI 1.90, 1.95, 2.05 and 2.10 V at the five corners. `doc/records/crossings.txt` holds every figure of its last run, on the four extracted blocks, and every one of its 252 runs gave its figures. In that run the ac and cmloop benches ran on the present circuit, and the pulse runs were read back from an earlier run of the same command on the circuit without the Miller capacitor of the follower supply (`--reuse pulse`, 50 minutes of runs). The record's header says so.

Over the 64 crossings, LG gain leaves its window at 13 crossings (5.93 to 10.00 dB), twelve of them high at ss MOS and 2.625 V and one low at ff_wbb_lv_hot. These stand in `signoff/pending`, and `doc/design_notes.rst` records the four LG cures tried. On the four extracted blocks every other row holds at every crossing. On the blocks the HG bandwidth is 10.10 GHz at worst, at ss_wwb_lv_hot. The assembled IP has its HG bandwidth below 10 GHz at ss_wwb_lv_hot and ff_wwb_lv_hot, and its common-mode phase margin in HG below 60 deg at ff_bwb_hv_cold, ff_wwb_hv_cold, ss_bwb_hv_cold, ss_wwb_hv_cold and ff_bww_hv_cold. These come from ac and loop runs of the extracted assembly, which `make crossings` does not run, and the two misses stand in `signoff/pending`.

Every row of the three benches holds at the five corners from VCMI 1.95 to 2.00 V, which is the VCMI window. At 2.05 V the HG gain is 13.77 dB at slow_hot_low_rppd, and at 1.90 V the LG gain is 9.15 dB at slow_cold. At 2.10 V seven rows miss at slow_hot and slow_hot_low_rppd, among them the follower supply's loop gain at 19.1 dB, since its pass device keeps only about 0.135 V across it. The window's top is set by the collector headroom VCC less VCMI at 2.375 V and 85 C. The 2.05 V point held at the four corners of the specification, so the window is narrower than the earlier 1.95 to 2.05 V only by the fifth corner. `signoff/pending` lists the window against its goal of 1.90 to 2.05 V.

#### Budgets

The plan set budgets inside the limits, to leave a reserve. This table gives the worst figure over the 64 crossings of the same record, or over the five corners of the results table where a bench does not run at the crossings. Each budget that is missed is written here with its row still met.

| Quantity | Budget | Worst | Where | Budget met |
|---|---|---|---|---|
| Supply power, typical | at most 45 mW | 41.4 mW | tt | yes |
| HG gain at 5 GHz | at least 14.5 dB | 14.17 dB | ss_wbb_lv_hot | no |
| LG gain at 5 GHz | 6.5 to 8.5 dB at the five corners, the limits at the crossings | 7.23 to 8.24 dB at the five corners, 5.93 to 10.00 dB at the crossings | | yes at the five corners, no at 13 crossings |
| HG bandwidth, whole IP drawn and assembled | at least 11 GHz | 10.28 GHz | slow_hot, extracted assembly | no |
| S11, 1 to 10 GHz | at most -7.5 dB | -7.20 dB (LG) | ff_bbw_hv_cold | no |
| NF at 5 GHz | at most 4.5 dB | 3.62 dB | slow_hot_low_rppd | yes, at the five corners |
| Offset sigma, upper 95 percent bound of 300 samples | at most 2 mV | 1.86 mV (LG) | slow_hot, before the drawn followers | yes |
| Largest Vce | at most 1.45 V | 1.495 V | ss_bbw_hv_hot | no |
| CM and supply loops | at least 33 dB and 63 deg | 33.87 dB, 62.7 deg (CM) | ff_wbw_lv_hot, ff_wwb_hv_cold | no, by 0.3 deg |
| Whole CI run | at most 20 minutes | 11.3 minutes | `.ci/run` on a clean clone | yes |

### Other records

The records of `make offset-300`, `make bad-inputs`, `make switch-sweep`, `make offset-groups`, `make compression`, `make group-delay` and `make yield` were made before komra_output and komra_cmfb were drawn and before the neutralizing capacitors and the Miller capacitor of the follower supply were added, and were not run again. The capacitors do not move a DC operating point, so the two offset records on the schematics still hold. The other five describe the circuit as it was then. The crossings, wire current and KLayout LVS records were made on the present circuit.

| Record | Command | What it holds |
|---|---|---|
| `doc/records/offset_300.txt` | `make offset-300` | Offset sigma of 300 samples at slow_hot on the schematics. The upper 95 percent bounds are 1.58 mV in HG and 1.86 mV in LG |
| `doc/records/bad_inputs.txt` | `make bad-inputs` | VCMI at 0 V or open, IREF open, HG open and HG toggled in a burst, at the five corners, on the schematics. Every case recovers, and IREF open at tt and fast_cold puts more than 1.5 V across one npn13G2 |
| `doc/records/lvs_klayout.txt` | `make lvs-klayout` | Verdict of the kit's own KLayout LVS deck on the four drawn blocks and the assembly, each MATCH |
| `doc/records/switch_sweep.txt` | `make switch-sweep` | LG switch width against HG bandwidth and LG gain at slow_cold, on the schematics |
| `doc/records/offset_groups.txt` | `make offset-groups` | Offset sigma with mismatch on one device group at a time, on the schematics |
| `doc/records/compression.txt` | `make compression` | Input 1 dB compression at 5 GHz of the model in both ranges at the five corners, with three points of each curve run as transistor transients of the whole circuit. The model lies within 0.30 dB of the transistors up to 1 dB of compression, and within 0.7 dB at 6 dB beyond it |
| `doc/records/group_delay.txt` | `make group-delay` | Group delay from 1 to 10 GHz of the model beside the transistors' ac run, in both ranges at the five corners. The variations agree within 0.13 ps |
| `doc/records/offset_yield.txt` | `make yield` | Offset of 2000 model draws in both ranges at tt and slow_hot. The sigma is 1.23 to 1.70 mV, and every draw lies within 6 mV |
| `doc/records/wire_current.txt` | `make wire-current` | DC current of every wire piece, cut group and MOS contact strip of the drawn blocks at every corner, against the ratings of the SG13G2 Process Specification, section 2.15, for the four drawn blocks. No item is over its rating |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | input | VCMI, DC-coupled | Signal from a 100 ohm differential source. OUTP follows INP |
| OUTP, OUTN | output | VCMI less one Vbe | Each drives 1 kohm in parallel with 100 fF |
| HG | input | 2.5 V CMOS | High selects the high-gain range. A weak pull-up selects it when the pin is open |
| VCMI | input | 1.95 to 2.00 V | Common-mode reference. It drives MOS gates only |
| IREF | input | about 1 V | Takes the 200 uA reference current |
| VCC, GND | supply | 2.375 to 2.625 V | Single supply |

A range change moves the switch gate in 15 to 36 ns over the corners. The pulse bench measures each range 1 us after its range change.

A 0 dBm burst at 5 GHz, starting from idle, puts more than 1.5 V across an output follower at slow_cold in the high range. This comes from a transient of the extracted assembly that no bench of the project runs.

## Views

`circuit/komra.sym` is an xschem symbol of the top level with its nine pins in the port order of `komra`. Place it in your receiver's schematic with `circuit/` on `XSCHEM_LIBRARY_PATH`. The symbol is not expanded into a schematic. It includes the five block files of `circuit/` into your netlist, so that your simulation uses the same subcircuits as the benches. `tests/test_symbol.py` netlists it with xschem and checks the pin order.

`make touchstone` runs the sp bench at the five corners and writes `build/touchstone/komra_RANGE_CORNER.s4p`, a 4-port Touchstone file of each range at each corner from 10 MHz to 100 GHz. Ports 1 to 4 are INP, INN, OUTP and OUTN, each 50 ohm, with the outputs loaded by 1 kohm and 100 fF as in the benches. Each file's comment names the netlists of its run. Read them in any RF simulator, or with scikit-rf, whose `Network.se2gmm(p=2)` gives the differential Sdd in this port order. Sdd21 of these files reads below the gain rows, because the 50 ohm output ports load the outputs too. The files are simulation output, so they are written under `build/` and never committed.

## Start-up

The circuit needs no power-up sequence when VCC, VCMI and IREF ramp together in 100 ns or longer. A 10 ns ramp puts more than 1.5 V across the follower supply sink of the bias at fast_cold, in a transient of the extracted assembly that no bench of the project runs. The startup bench runs three sequences in both ranges. The first ramps VCC, VCMI and IREF together in 100 ns. The second ramps VCC in 100 ns and brings VCMI and IREF 1 us later. The third ramps everything together in 10 us. Each is timed from the end of its last ramp until the collector common mode stays within 25 mV of VCMI. While VCC is up and VCMI and IREF are still absent, the input pair carries no current and sees up to 1.97 V between collector and emitter at tt and 2.08 V at fast_cold, and the OTA tail sink up to 1.64 V as VCMI ramps. `signoff/pending` lists this with the three cures tried, which `doc/design_notes.rst` records.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuit/`. The top level `komra` only wires the four leaf blocks.

| Block | Ports | Contents |
|---|---|---|
| komra_core | inp inn colp coln tail hg vcc gnd | Input pair of 16 separate npn13G2 a side, 100 ohm emitter resistors and 100 fF peaking capacitors, 135 ohm loads, HG feedback of 461 ohm, LG legs of 33 ohm, an 80 um switch and 33 ohm, neutralizing capacitors of 1.5 by 1.5 um from each collector to the other side's base, collector clamps, HG pull-up and gate driver |
| komra_bias | iref steer tail sinkp sinkn otatail lssink regsink vcc gnd | Degenerated npn13G2 mirror from IREF. Sinks the two follower currents, the OTA tail and two follower supply currents. The tail of 7.4 mA takes its reference from `steer` |
| komra_output | colp coln outp outn ccm lssink regsink passgate vcc gnd | Two emitter followers of 12 npn13G2 each, and the flipped follower that holds their collector supply near the sensed collector common mode `ccm` plus 0.14 V, with a 150 fF Miller capacitor from its pass gate to the supply that splits the poles of its loop. The top level joins `passgate` to `regsink` |
| komra_cmfb | colp coln vcmi ccm steer otatail vcc gnd | 5 kohm sense resistors onto `ccm`, five-transistor OTA against VCMI, PMOS transconductor into `steer`, 3.7 pF compensation |
| komra | inp inn outp outn hg vcmi iref vcc gnd | Top level |

## Layout

Each block is drawn by a klayout.db script in `layout/`, which places the kit's PCells one at a time and draws the wires as plain rectangles and vias. `layout/komra.py` then places the four drawn blocks and draws the nets between them, which makes the IP's GDS. `make layout` writes `build/gds/komra_core.gds`, `komra_bias.gds`, `komra_output.gds`, `komra_cmfb.gds` and, last, `komra.gds`.

| Cell | Size | Matching |
|---|---|---|
| komra_core | 92.6 by 99.9 um | Mirror-symmetric about the vertical axis. The pair is a checkerboard, ABAB over BABA, so that each side is common-centroid in both directions and the mirror maps side p onto side n. The trunks beside the axis run coln, inn, inp, colp, so that each collector runs beside the other side's base and the two collectors stay apart. The neutralizing capacitors are mirror images beside the trunks |
| komra_bias | 131.5 by 54.2 um | Mirror rows with the reference in the centre, and the tail devices placed about the steering reference |
| komra_output | 129.5 by 62.2 um | One mirror-symmetric row of 24 followers at a 5 um pitch, ABBAABBAABBA from the axis, so that each side is common-centroid and the mirror maps side p onto side n. The pass device and its capacitor sit beside the row |
| komra_cmfb | 51.2 by 92.1 um | The two sense resistors side by side between dummies. The OTA's input pair and load are each two halves in ABBA rows, common-centroid, with the transconductor and the 50 by 50 um compensation capacitor above them |
| komra | 183.0 by 343.4 um | The bias, the followers, the core and the common-mode loop stacked on one axis. colp and coln reach the followers and the sense resistors on mirror-image 0.2 um Metal5 lines, 22.7 um down to the followers and 58.7 um up to the sense resistors |

The wires that carry DC current are sized for the currents at fast_cold, the corner of the largest currents, within the kit's ratings. In the core each collector runs from its load on a Metal5 line over the Metal3 line and down a tapered Metal5 trunk over the Metal4 trunk, and the tail spine and the supply bus are widened. In the bias the ground line is widened. The follower outputs run on 4.6 um of Metal3 and the follower supply on TopMetal1. `make wire-current` judges every wire piece and cut group of the four blocks at every corner and writes `doc/records/wire_current.txt`. The wires between the blocks are sized by `layout/komra.py` itself, which checks the cuts of every landing against the current of its net at fast_cold and draws the supply and sink channels on TopMetal1 and TopMetal2, but no mesh solve judges them.

`doc/plots/layout_komra.png` and one picture of each block in `doc/plots/` show the layouts (`make layout-png`, or `make plots` with the other plots).

## Set-up and test

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. It also needs ngspice, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Install the remaining packages with these two commands.

```
apt-get install -y make
python3 -m pip install -r requirements.txt
```

Run the tests with `make test`. This runs the known-answer tests of the measurement code in `komra/`, draws the layouts, holds the current of every wire and cut of the drawn blocks to the kit's ratings, then runs `signoff run` on every configuration in `signoff/`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Configuration | Cells | What it judges |
|---|---|---|
| `signoff/komra.toml` | all four leaf blocks, each drawn and extracted | Every row of the specification and of the project, at five corners, the model bench, and the planted faults that swap the OTA inputs and draw the sense resistors ten times too short |
| `signoff/komra_core.toml` | komra_core | DRC, LVS, extraction and HG bandwidth of the drawn core, and the planted layout fault that lands an HG feedback resistor on the wrong base |
| `signoff/komra_bias.toml` | komra_bias | DRC, LVS, extraction and common-mode phase margin of the drawn bias |
| `signoff/komra_output.toml` | komra_output | DRC, LVS, extraction and HG bandwidth of the drawn followers |
| `signoff/komra_cmfb.toml` | komra_cmfb | DRC, LVS, extraction and common-mode phase margin of the drawn common-mode loop |
| `signoff/komra_top.toml` | komra, with its four blocks as schematics for LVS | DRC, LVS, extraction and HG bandwidth of the assembled IP, and the planted layout fault that leaves the pass gate of the follower supply open |

`signoff run --release` holds the release bars, under which nothing of what signoff judges may be open. It was not run at the commit of the results table. The six items of `signoff/pending` are the project's own, judged by `make crossings`, `make bad-inputs`, the startup bench's Vce note and runs of the extracted assembly at the crossings, rather than by a row of signoff. The first three items stay open with their best figures, each after three or more recorded attempts in `doc/design_notes.rst`. The two misses of the assembled IP at the crossings are listed without a cure, as the specification's crossing rule allows.

`signoff run` applies each planted fault to a copy of the project and holds that its row fails there. Each patch in `tests/faults/` begins by saying that it is a deliberate test bug.

| Patch | Slip | Row that catches it |
|---|---|---|
| `cmfb_inputs_swapped.patch` | The two inputs of the common-mode OTA are swapped in the drawn komra_cmfb and its schematic, so the loop latches | cm_loop_gain, on the cmloop bench of `signoff/komra.toml` |
| `sense_resistor_short.patch` | The two sense resistors of the drawn komra_cmfb and its schematic are 0.95 um long in place of 9.5 um, near 500 ohm each. HG gain falls to 13.64 dB at slow_hot_low_rppd, and at tt the model's HG gain falls from 16.48 to 15.88 dB with the transistors' (`signoff sim` of the ac and model benches on a copy with the patch applied) | gain_hg, on the ac bench of `signoff/komra.toml` |
| `core_feedback_wrong_base.patch` | The drawn core lands each side's HG feedback resistor on the other side's base | lvs of `signoff/komra_core.toml` |
| `top_passgate_open.patch` | The assembly leaves the follower supply's pass gate off its link to regsink | lvs of `signoff/komra_top.toml` |

| Command | What it does |
|---|---|
| `make` | Draws the layouts, runs every bench at tt on the whole circuit, the benches side by side, and prints the results tables |
| `make test` | Known-answer tests, the wire current check, then `signoff run` on every configuration |
| `make layout` | Draws the four blocks and then the assembly into `build/gds` |
| `make layout-png` | Draws the layout pictures in `doc/plots/` |
| `make lvs-klayout` | Runs the kit's KLayout LVS deck on the four drawn blocks and the assembly |
| `make crossings` | Runs the ac, cmloop and pulse benches at every crossing and VCMI end |
| `make offset-300` | Runs 300 offset samples at slow_hot |
| `make bad-inputs` | Runs the bad-input transients |
| `make switch-sweep` | Sweeps the LG switch width |
| `make offset-groups` | Runs the offset with mismatch on one device group at a time |
| `make wire-current` | Judges the DC current of every wire and cut of the drawn blocks against the kit's ratings |
| `make compression` | Sweeps the model's compression at every corner and checks three points of each curve on the transistors |
| `make group-delay` | Sets the model's group delay beside the transistors' at every corner |
| `make yield` | Draws the offset of the model 2000 times at tt and slow_hot |
| `make touchstone` | Writes the 4-port S-parameters of each range at every corner to `build/touchstone` |
| `make plots` | Draws the datasheet's plots in `doc/plots/` from runs at every corner and from the model's records |
| `make clean` | Removes the build folder |

The records go to `doc/records/`. While you design, run one bench at one corner with `signoff sim signoff/komra.toml BENCH --corner tt`.

## Benches

Each bench in `benches/` is a plain ngspice deck. It drives the inputs through 50 ohm a side and loads each output with 1 kohm in parallel with 100 fF. A post script in `komra/` turns the data that the deck writes into the figures.

| Bench | Analysis | Figures |
|---|---|---|
| ac | operating point and ac in both ranges | gain, bandwidth and S11 of each range, collector common-mode error, output common-mode drop |
| noise | noise at 5 GHz, HG, source resistors counted at 290 K | noise figure, and each device group's share of the output noise |
| sp | 4-port S-parameters from 10 MHz to 100 GHz in both ranges, converted to Sdd | least Rollett K |
| cmloop | double-injection loop gain of the common-mode loop, broken at `steer`, and of the follower supply, broken at `passgate`, in both ranges | loop gain and phase margin of each loop |
| offset | DC sweeps outward from zero in both ranges, 30 fixed-seed mismatch samples | input-referred offset of each range |
| pulse | transient with a 20 ps pulse in each range, both range changes and a 0 dBm burst in each range | pulse gain, rise time, largest Vce of all 77 npn13G2, supply power, gate edge |
| startup | transients of three start-up sequences in both ranges (see Start-up) | settling time of the collector common mode after each sequence, and the largest Vce as a note |
| model | command bench `komra/model_bench.py`, see Model | the model's error on HG gain at 5 GHz, LG compression and group delay variation, with the model's other figures beside the transistors' |

The noise bench also sweeps the noise figure from 1 to 20 GHz for the datasheet plot. `scripts/records.toml` adds the compression bench (`benches/compression.sp`), a 40 ns transient of the whole circuit with a 5 GHz sine of a given available power in either range, which `make compression` runs outside CI.

Every bench that starts from an operating point includes `benches/nodeset.sp`, which sets each bias node and each npn13G2 emitter near its expected value. The kit's self-heating VBIC can otherwise stall ngspice's operating point. The pulse and startup benches take the collector and emitter nets of every npn13G2 from `benches/terminals.sp`. `tests/test_nodeset.py` fails when either list falls out of step with the circuit.

## Model

`komra/model.py` models one half of the stage in each range, at small and at large signal. At small signal it is a nodal half circuit from the input pin to the output pin: the pair and the followers as hybrid pi (gm, rpi, Cpi, Cmu, rb, re, ro and the collector-substrate capacitance), the emitter resistors with their peaking capacitors, the loads, the HG feedback, the LG legs with the switch's on-resistance or off capacitance, the loading of the sense resistors, clamps and sinks, and the wire capacitance of the netlists, with each capacitance between the two sides folded onto one half. scikit-rf turns the half circuit into a two-port, loads it with 1 kohm in parallel with 100 fF, and gives the gain, S11 and group delay. The noise figure sums the thermal and shot noise of every part at the output. At large signal it solves both sides at DC, with exponential pair, follower and clamp devices, for each point of a 5 GHz sine, and scales the fundamental by the small-signal gain at 5 GHz. The offset comes from the DC solve's sensitivity to a shift in each pair and follower base and each load.

The model bench, `komra/model_bench.py`, takes every parameter from simulations at the corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so a change in a block moves the model. It runs the whole circuit at its operating point in both ranges, places each kit device of the leaf blocks by the nets it joins, and then simulates each device alone, its terminals held at the voltages of the whole circuit, exciting one terminal at a time from 100 MHz to 100 GHz. It fits the hybrid pi from 1 GHz up, with gm from each device's operating point, and reads the wire capacitors from the netlist. 200 fixed-seed mismatch copies of a pair device, a follower device and a load give the spreads of the offset. The bench also runs the whole circuit at 5 GHz in HG for `s21_err_db`, writes the fitted parameters to `model.json` in its run folder, and exits non-zero when any simulation or fit fails. `tests/test_model.py` holds its known-answer tests.

| Figure, model against transistors | tt | Largest difference over the five corners |
|---|---|---|
| HG gain at 5 GHz | 16.492 against 16.473 dB | 0.023 dB, slow_cold |
| LG gain at 5 GHz | 8.191 against 8.186 dB | 0.010 dB, slow_hot |
| Group delay variation, 1 to 10 GHz | 1.19 against 1.25 ps (HG) | 0.14 ps, fast_cold HG |
| HG bandwidth | 14.15 against 14.13 GHz | 0.04 GHz, fast_cold |
| Largest S11 from 1 to 10 GHz, HG | -12.20 against -11.63 dB | 0.58 dB, fast_cold |
| Largest S11 from 1 to 10 GHz, LG | -10.53 against -10.58 dB | 0.06 dB, fast_cold |
| Noise figure at 5 GHz, HG | 2.43 against 2.59 dB | 0.26 dB, slow_cold |
| Offset sigma, against 30 samples | 1.26 against 1.13 mV (HG) | 0.22 mV, slow_hot LG |

The figures of both columns come from the model bench and the benches of the whole `signoff run signoff/komra.toml` of the results table. The model reads S11 in HG up to 0.58 dB lower and the noise figure up to 0.26 dB lower than the transistors.

## Documents

- `doc/design_review.rst` holds the review of the plan, with the test or run that covers each case.
- `doc/design_notes.rst` records each design failure met so far, with its cause and fix.
- `doc/records/` holds the recorded design runs made outside CI.
