# KOMRA

KOMRA is an inductor-less, DC-coupled, fully differential broadband gain stage in IHP SG13G2. It sits in the receive path of an optical link, between the transimpedance front end and the limiting chain, and gives 14 dB or more of differential gain to beyond 10 GHz in its high range, with a second, low range and a low untrimmed offset.

The signal path is an npn13G2 emitter-coupled pair with rppd collector loads and shunt-shunt rppd feedback from each collector to its own base. The feedback sets the gain and matches the 100 ohm source at once, with no spiral inductor. This is the technique of D. Lin, B. Schleicher, A. Trasser and H. Schumacher, "A Highly Compact SiGe HBT Differential LNA for 3.1-10.6 GHz Ultra-Wideband Applications", ICUWB 2010, Section III. In the low range an sg13_hv PMOS switches a second feedback leg in parallel. A MIM capacitor across the emitters of each instance pair bypasses the emitter degeneration at high frequency. Emitter followers drive the outputs from a collector supply held near VCMI, a degenerated npn13G2 mirror biases the stage from the 200 uA reference, and an sg13_hv five-transistor OTA holds the collector common mode at VCMI by steering the tail.

```
          ┌───────────────────── komra_core ─────────────────────┐
 INP ────►│ 16 + 16 npn13G2, Re and peaking C, loads Rc          │ colp, coln ──► komra_output ──► OUTP, OUTN
 INN ────►│ Rf1 (HG) in parallel with Rf2a, MP, Rf2b (LG)        │                12 + 12 followers
 HG  ────►│ collector clamps, HG pull-up and slow gate driver    │                supply near VCMI + 0.14 V ◄── VCMI
          └──────────────────────────┬───────────────────────────┘
                                     │ tail               colp, coln ──► komra_cmfb ◄── VCMI
 IREF ──────────────────────────► komra_bias ◄──────── steer ───────── sense R, 5T OTA, PMOS transconductor
                                  tail, follower sinks, OTA tail, follower supply sinks
```

## Results

Every figure below comes from the schematic, with estimated wire loads, in one whole run of `signoff run signoff/komra.toml` over the four corners of the specification (tt, slow_hot, slow_cold and fast_cold). The worst value and its corner are given. No block is drawn yet, so no figure comes from an extracted layout, and the Python model does not exist yet.

| Figure | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| Gain at 5 GHz, HG | at least 14 dB | 14.52 dB (16.31 dB at tt) | slow_hot | ac |
| Gain at 5 GHz, LG | 6 to 9 dB | 6.94 to 8.34 dB (8.08 dB at tt) | slow_hot, fast_cold | ac |
| Bandwidth, HG | at least 10 GHz | 10.31 GHz (13.39 GHz at tt) | slow_hot | ac |
| Bandwidth, LG | at least 10 GHz | 21.97 GHz | slow_hot | ac |
| S11 from 1 to 10 GHz, HG | at most -7 dB | -10.47 dB | slow_hot | ac |
| S11 from 1 to 10 GHz, LG | at most -7 dB | -8.16 dB | fast_cold | ac |
| Noise figure at 5 GHz, HG | at most 5 dB | 4.12 dB (2.91 dB at tt) | slow_hot | noise |
| Offset sigma, HG, 30 samples | at most 2 mV | 1.53 mV (1.28 mV at tt) | slow_hot | offset |
| Offset sigma, LG, 30 samples | at most 2 mV | 1.96 mV (1.51 mV at tt) | slow_hot | offset |
| Supply power | at most 75 mW | 34.4 mW | tt | pulse |
| Pulse gain, HG, after a range change | at least 14 dB | 15.28 dB | slow_hot | pulse |
| Output rise, HG, 20 ps source edge | at most 40 ps | 32.3 ps | tt | pulse |
| Largest Vce of any npn13G2, overload included | at most 1.5 V | 1.419 V | slow_hot | pulse |
| LG switch gate edge | at least 10 ns | 18.6 ns | fast_cold | pulse |
| Collector common-mode error | at most 25 mV | 1.24 mV | slow_hot | ac |
| VCMI less the output common mode | 0.70 to 1.00 V | 0.79 to 0.88 V | slow_hot, slow_cold | ac |
| Least Rollett K, 10 MHz to 100 GHz | at least 1 | 6.11 | fast_cold | sp |
| Common-mode loop gain | at least 30 dB | 34.1 dB | slow_hot | cmloop |
| Common-mode loop phase margin | at least 60 deg | 63.8 deg | fast_cold | cmloop |
| Follower supply loop gain | at least 30 dB | 44.1 dB | slow_hot | cmloop |
| Follower supply phase margin | at least 60 deg | 72.9 deg | fast_cold | cmloop |
| Start-up settling after the supply ramp | at most 1000 ns | 0 ns | every corner | startup |

The model rows (model against transistors, and the stretch rows for compression and group delay) are not measured yet, because the model is not built. `signoff/pending` lists these and every other part not built yet. The offset of the low range, the follower supply loop and the gate edge are rows of the project's own, in `signoff/komra.toml`. The others are the locked rows of the specification.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | input | VCMI, DC-coupled | Signal from a 100 ohm differential source. OUTP follows INP |
| OUTP, OUTN | output | VCMI less one Vbe | Each drives 1 kohm in parallel with 100 fF |
| HG | input | 2.5 V CMOS | High selects the high-gain range. A weak pull-up selects it when the pin is open |
| VCMI | input | 2.0 V | Common-mode reference. It drives MOS gates only |
| IREF | input | about 1 V | Takes the 200 uA reference current |
| VCC, GND | supply | 2.375 to 2.625 V | Single supply |

A range change moves the switch gate in 18 to 42 ns over the corners. The pulse bench measures each range 1 us after its range change, and the settling in between is not measured yet.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuit/`. The top level `komra` only wires the four leaf blocks.

| Block | Ports | Contents |
|---|---|---|
| komra_core | inp inn colp coln tail hg vcc gnd | Input pair of 16 separate npn13G2 a side, 100 ohm emitter resistors and 100 fF peaking capacitors, 213 ohm loads, HG feedback of 424 ohm, LG legs of 40 ohm, an 80 um switch and 40 ohm, collector clamps, HG pull-up and gate driver |
| komra_bias | iref steer tail sinkp sinkn otatail lssink regsink vcc gnd | Degenerated npn13G2 mirror from IREF. Sinks the two follower currents, the OTA tail and two follower supply currents. The tail takes its reference from `steer` |
| komra_output | colp coln outp outn vcmi lssink regsink passgate vcc gnd | Two emitter followers of 12 npn13G2 each, and the flipped follower that holds their collector supply near VCMI plus 0.14 V. The top level joins `passgate` to `regsink` |
| komra_cmfb | colp coln vcmi steer otatail vcc gnd | 5 kohm sense resistors, five-transistor OTA against VCMI, PMOS transconductor into `steer`, 3 pF compensation |
| komra | inp inn outp outn hg vcmi iref vcc gnd | Top level |

## Set-up and test

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. It also needs ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Install the remaining packages with these two commands.

```
apt-get install -y make
python3 -m pip install -r requirements.txt
```

Run the tests with `make test`. This runs the known-answer tests of the measurement code in `komra/`, then `signoff run` on every configuration in `signoff/`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Runs every bench at tt on the whole circuit and prints the results tables |
| `make test` | Known-answer tests, then `signoff run` on every configuration |
| `make switch-sweep` | Records the LG switch width against HG bandwidth and LG gain in `doc/records/switch_sweep.txt` |
| `make offset-groups` | Records the offset sigma with mismatch on one device group at a time in `doc/records/offset_groups.txt` |
| `make clean` | Removes the build folder |

While you design, run one bench at one corner with `signoff sim signoff/komra.toml BENCH --corner tt`.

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
| startup | transient from a 100 ns ramp of VCC, VCMI and IREF, in both ranges | settling time of the collector common mode, and the largest Vce as a note |

Every bench that starts from an operating point includes `benches/nodeset.sp`, which sets each bias node and each npn13G2 emitter near its expected value. The kit's self-heating VBIC can otherwise stall ngspice's operating point. The pulse and startup benches take the collector and emitter nets of every npn13G2 from `benches/terminals.sp`. `tests/test_nodeset.py` fails when either list falls out of step with the circuit.

## Documents

- `doc/design_review.rst` holds the review of the plan, with the test or run that covers each case.
- `doc/design_notes.rst` records each design failure met so far, with its cause and fix.
- `doc/records/` holds the recorded design runs made outside CI.
