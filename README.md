# sabinamp

sabinamp is a microwatt three-op-amp instrumentation amplifier IP for IHP SG13G2. It reads an NTC thermistor bridge into a slow ADC with a differential gain of 20 (26 dB) and draws 8.12 uW from 1.2 V. The output is ref + 20 (inp - inn), so a ±12 mV bridge around a 0.45 V reference spans 0.21 to 0.69 V into the ADC's 2 pF sampling capacitor.

## 1 Block diagram

Two non-inverting buffers (A1, A2) share an R2-R1-R2 network of 19 + 2 + 19 rhigh units, which sets their differential gain to exactly 20. A unity-gain difference amplifier (A3 with a matched quad of 1 MOhm rhigh legs) subtracts their outputs and adds the reference. One mirror tree copies the 200 nA reference into each op-amp at 0.84 of its value (167 nA) and turns the channel off when pd is high. A monitor on the iref pin pulls out below the span when the reference current is missing, so that the ADC never reads a lost reference as a temperature.

```
            +------+ outp                          +-----------+
 inp ------>| A1 + |-----+------------------------>| pin       |
       +--->| A1 - |     R2 (19 units)             |   quad    |
       |    +------+     |                         |  + A3     |--+---> out (2 pF)
       +---------------- fbp                       |           |  |
                         R1 (2 units)        ref ->| ref    fb |<-+
       +---------------- fbn                       |           |
       |    +------+     |                         |           |
       +--->| A2 - |     R2 (19 units)             |           |
 inn ------>| A2 + |-----+------------------------>| nin       |
            +------+ outn                          +-----------+

 iref, pd ---> bias tree ---> 167 nA to each of A1, A2, A3
```

Every op-amp is the same two-stage Miller cell: a PMOS input pair on an NMOS self-cascoded mirror, an NMOS common-source second stage with a PMOS current-source load, and an rppd nulling resistor of 187 kOhm in series with a 4 pF cap_cmim. The difference amplifier (A3 with its quad) is drawn and extracted, and the other blocks are simulated from their schematics. The cells are listed below.

| Cell | Files | Contents |
|---|---|---|
| sabinamp | spice/sabinamp.spice | the channel, with out joined to fb |
| sabinamp_opamp | spice/sabinamp_opamp.spice | two-stage Miller op-amp (A1, A2, A3) |
| sabinamp_bias | spice/sabinamp_bias.spice | mirror tree with power-down |
| sabinamp_gainnet | spice/sabinamp_gainnet.spice | R2-R1-R2, 46 kOhm rhigh units |
| sabinamp_quad | spice/sabinamp_quad.spice | four 1 MOhm rhigh legs with dummies |
| sabinamp_irefmonitor | spice/sabinamp_irefmonitor.spice | open-iref detector that pulls out low |
| sabinamp_diffamp | spice/sabinamp_diffamp.spice, layout/sabinamp_diffamp.py | A3 and the quad, out and fb apart, drawn |

The drawn difference amplifier is 157.5 um by 122.3 um (19269 um2). Its quad stands in one row of 32 units interleaved ABCD DCBA with a dummy at each end, A3's input pair is common-centroid with dummies, and the two sides of the composite mirror are interdigitated. `make layout` writes build/gds/sabinamp_diffamp.gds, and `make layout-picture` draws the picture below.

![Layout of sabinamp_diffamp](doc/sabinamp_diffamp_layout.png)

## 2 Results

The table below gives every row of the specification and the project's own rows from one `signoff run` of each configuration. The channel rows come from `signoff run signoff/sabinamp.toml`, in which the difference amplifier is its extracted layout (capacitance only) and A1, A2, the bias tree and the gain network are schematics with estimated wire loads. This view is called "A3 extracted" below. The block row comes from `signoff run signoff/sabinamp_diffamp.toml` on the extracted cell alone, which also passes DRC on the kit's deck and LVS. Each figure is the worst of the typical, slow and fast corners unless a corner is named. The model rows compare the real-number model (model/sabinamp.sv), whose parameters the model bench takes from block runs at each corner, with the channel in the same run. The datasheet, doc/datasheet.rst, gives every row with its margin, the device sizing, the typical curves, the model's parameters and the behaviour outside normal operation.

| Row | Limit | Result | Worst at | Bench | View |
|---|---|---|---|---|---|
| Gain at 10 Hz | 25.6 to 26.4 dB | 25.89 dB (25.89 to 25.97) | fast | ac | A3 extracted |
| Bandwidth into 2 pF | at least 5 kHz | 13.6 kHz | fast | ac | A3 extracted |
| Phase margin, inp buffer | at least 55 deg | 69.1 deg | fast | stability | A3 extracted |
| Phase margin, inn buffer | at least 55 deg | 69.6 deg | fast | stability | A3 extracted |
| Phase margin, difference amplifier | at least 55 deg | 64.1 deg | fast | stability | A3 extracted |
| Phase margin, difference amplifier alone | at least 55 deg | 65.1 deg | fast | diffamp_loop | extracted |
| CMRR at 100 Hz, 30 samples a corner | at least 65 dB | 73.7 dB | fast, sample 9 | cmrr | A3 extracted |
| Offset sigma, 30 samples | at most 1.5 mV | 0.50 mV | tt | offset | A3 extracted |
| Power | at most 12 uW | 8.12 uW | tt | power | A3 extracted |
| Noise at 1 kHz | at most 300 nV/rtHz | 200 nV/rtHz | tt | noise | A3 extracted |
| Full-scale sweep gain, typical | 25.6 to 26.4 dB | 25.95 dB | tt | function | A3 extracted |
| Full-scale sweep gain | 25.6 to 26.4 dB | 25.88 dB | fast | function | A3 extracted |
| Start-up after pd release | at most 500 us | 72.5 us | fast | startup | A3 extracted |
| Model gain against transistors | at most 0.2 dB | 0.0009 dB | fast | model | model and A3 extracted |
| Noise, stretch | at most 150 nV/rtHz | 200 nV/rtHz, missed | tt | noise | A3 extracted |
| CMRR, stretch | at least 80 dB | 73.7 dB, missed | fast | cmrr | A3 extracted |

The own rows guard the design aims and the cases in which a broken channel would meet the rows above. They come from the same run of the channel. The model's rows judge the real-number model, whose parameters come from block decks with A3 extracted.

| Own row | Limit | Result | Worst at | Bench | View |
|---|---|---|---|---|---|
| Signed gain at each full-scale end | 19.06 to 20.89 | 19.58 and 19.77 | fast | function | A3 extracted |
| Settled output at each end after release | 19.06 to 20.89 | 19.58 and 19.77 | fast | startup | A3 extracted |
| Current with pd high | at most 50 nA | 16.1 nA | fast | startup | A3 extracted |
| Saturation margin | at least 20 mV | 32.6 mV | fast | ac | A3 extracted |
| Saturation margin, 30 samples | at least 0 mV | 27.9 mV | fast, sample 24 | ac | A3 extracted |
| Gain at 3 sigma, 30 samples a corner | 25.6 to 26.4 dB | 25.751 to 26.110 dB | fast | ac | A3 extracted |
| First-stage output | at least 0.2 V | 0.344 V | fast | ac | A3 extracted |
| Loaded open-loop gain, buffers | at least 66 dB | 60.9 dB, missed | fast | ac | A3 extracted |
| Loaded open-loop gain, difference amplifier | at least 66 dB | 68.1 dB | fast | ac | A3 extracted |
| Lowest unity-gain frequency | at least 200 kHz | 244 kHz | fast | ac | A3 extracted |
| Thermal noise of R1, input-referred | at least 20 nV/rtHz | 38.1 nV/rtHz | tt | noise | A3 extracted |
| Noise of A1's Rz, input-referred | above 0.001 nV/rtHz | 0.15 nV/rtHz | tt | noise | A3 extracted |
| Model's own gain at 10 Hz | 25.6 to 26.4 dB | 25.89 dB (25.89 to 25.97) | fast | model | model |
| Failed checks of the model's full bridge sweep | 0 | 0 | every corner | model | model |
| Lowest output over the bridge sweep, -20 to 85 C | at most 0.21 V | 0.075 V | fast | overdrive | A3 extracted |
| Highest output over the bridge sweep | at least 0.69 V | 1.057 V | fast | overdrive | A3 extracted |
| Largest fall of out between 0.5 C points | at most 1 mV | 0.032 mV | slow | overdrive | A3 extracted |
| Recovery from overdrive to 1 mV | at most 200 us | 77.8 us | fast | overdrive | A3 extracted |
| Highest out from 500 us after release, iref removed | at most 0.21 V | 0.53 mV | fast | iref_open | A3 extracted |

The last row was added with the iref monitor, after the last full run, and its figure comes from `signoff sim signoff/sabinamp.toml iref_open --corner tt,slow,fast`. The rows without samples were rerun the same way with the monitor in place, and only the current with pd high moved at the precision shown (16.4 nA at fast). The rows with samples were not rerun. The sabinamp design notes, section 15, give the figures.

The drawn block's own figures are listed below. Area and wiring capacitance come from the lvs and pex checks of `signoff run signoff/sabinamp_diffamp.toml`, and the kit rules from `make kit-rules` (tests/kit_rules.py on the built GDS).

| Figure | Result |
|---|---|
| Area | 19269 um2 |
| Extracted capacitance | 1086 fF, of which 752 fF sits on the floating resistor-body nodes |
| DRC errors on the kit's deck | 0 |
| LVS | 50 devices and 8 ports matched |
| Largest N+ distance to a substrate tie (LU.b, at most 20 um) | 14.6 um |
| Wide-line spacing violations (Metal1 to Metal5, TopMetal2) | 0 |

Every figure not met, every part not built yet, and every fault found in the sign-off command or the kit's decks (rows whose reason starts with 'tool:') is listed in `signoff/pending`, which the test command prints. The design choices and the failures met on the way are in doc/design_notes.rst, the reviews in doc/design_review.rst, and the runs at the crossings of the supply, temperature and passive corners in doc/crossings.rst.

## 3 Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 12 or 13 (iverilog and vvp, for the model), Python 3 with pytest, a Python with KLayout's klayout module at `$PYTHON_EXE` (for the layout script and tests/kit_rules.py), and the sign-off command `signoff`, which runs KLayout, Magic and netgen for the drawn block. Only the last line of `signoff run`, SIGNOFF PASS, signs the design off. SIGNOFF OPEN means that everything that failed is on the pending list, and is not a sign-off.

The whole channel at typical, every bench once with the drawn difference amplifier built and extracted, with its figures printed:

```
make sim
```

The project's tests, the kit-rule figures of the drawn block and the whole sign-off run on each configuration, followed by the pending list:

```
make test
```

`make model-check`, which `make test` also runs, runs the model's gain, recovery and full bridge sweep testbenches in Icarus on the model's typical defaults. `make plots` draws the datasheet's typical curves, and `make records` runs the recorded cases outside normal operation (ADC reconnect, pd pulse, supply ramp, open iref), both outside CI. `make pair-noise` repeats the one-device noise run of the input pair. `make crossings` runs the channel's ac, stability, startup and function benches and the difference amplifier's loop bench at the crossings of the supply, temperature and passive corners, outside CI, and doc/crossings.rst gives their figures. `.ci/run` installs what the tests need and calls `make test`.
