# sabinamp

sabinamp is a microwatt three-op-amp instrumentation amplifier IP for IHP SG13G2. It reads an NTC thermistor bridge into a slow ADC with a differential gain of 20 (26 dB) and draws under 10 uW from 1.2 V. The output is ref + 20 (inp - inn), so a ±12 mV bridge around a 0.45 V reference spans 0.21 to 0.69 V into the ADC's 2 pF sampling capacitor.

## 1 Block diagram

Two non-inverting buffers (A1, A2) share an R2-R1-R2 network of 19 + 2 + 19 rhigh units, which sets their differential gain to exactly 20. A unity-gain difference amplifier (A3 with a matched quad of 1 MOhm rhigh legs) subtracts their outputs and adds the reference. One mirror tree copies the 200 nA reference into each op-amp and turns the channel off when pd is high.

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

 iref, pd ---> bias tree ---> 200 nA to each of A1, A2, A3
```

Every op-amp is the same two-stage Miller cell: a PMOS input pair on an NMOS self-cascoded mirror, an NMOS common-source second stage with a PMOS current-source load, and an rppd nulling resistor in series with a 4 pF cap_cmim. The cells are listed below.

| Cell | File | Contents |
|---|---|---|
| sabinamp | spice/sabinamp.spice | the channel, with out joined to fb |
| sabinamp_opamp | spice/sabinamp_opamp.spice | two-stage Miller op-amp (A1, A2, A3) |
| sabinamp_bias | spice/sabinamp_bias.spice | mirror tree with power-down |
| sabinamp_gainnet | spice/sabinamp_gainnet.spice | R2-R1-R2, 25 kOhm rhigh units |
| sabinamp_quad | spice/sabinamp_quad.spice | four 1 MOhm rhigh legs with dummies |
| sabinamp_diffamp | spice/sabinamp_diffamp.spice | A3 and the quad, out and fb apart |

## 2 Results

The table below gives every row of the specification and the project's own design rows, from one `signoff run signoff/sabinamp.toml` on the schematic (every block as transistors, with estimated wire loads). Each figure is the worst of the typical, slow and fast corners unless a corner is named. Nothing has been drawn or extracted yet, and there is no model.

| Row | Limit | Result | Worst at | Bench | View |
|---|---|---|---|---|---|
| Gain at 10 Hz | 25.6 to 26.4 dB | 25.86 dB (25.86 to 25.97) | fast | ac | schematic |
| Bandwidth into 2 pF | at least 5 kHz | 15.2 kHz | fast | ac | schematic |
| Phase margin, inp buffer | at least 55 deg | 67.4 deg | fast | stability | schematic |
| Phase margin, inn buffer | at least 55 deg | 65.8 deg | fast | stability | schematic |
| Phase margin, difference amplifier | at least 55 deg | 57.7 deg | fast | stability | schematic |
| CMRR at 100 Hz, 30 samples a corner | at least 65 dB | 72.3 dB | fast, sample 12 | cmrr | schematic |
| Offset sigma, 30 samples | at most 1.5 mV | 0.72 mV | tt | offset | schematic |
| Power | at most 12 uW | 9.65 uW | tt | power | schematic |
| Noise at 1 kHz | at most 300 nV/rtHz | 194 nV/rtHz | tt | noise | schematic |
| Full-scale sweep gain, typical | 25.6 to 26.4 dB | 25.94 dB | tt | function | schematic |
| Full-scale sweep gain | 25.6 to 26.4 dB | 25.85 dB | fast | function | schematic |
| Start-up after pd release | at most 500 us | 65.6 us | fast | startup | schematic |
| Model gain against transistors | at most 0.2 dB | not built | | | model |
| Noise, stretch | at most 150 nV/rtHz | 194 nV/rtHz, missed | tt | noise | schematic |
| CMRR, stretch | at least 80 dB | 72.3 dB, missed | fast | cmrr | schematic |

The own rows guard the design aims and the cases in which a broken channel would meet the rows above.

| Own row | Limit | Result | Worst at | Bench |
|---|---|---|---|---|
| Signed gain at each full-scale end | 19.06 to 20.89 | 19.54 and 19.68 | fast | function |
| Settled output at each end after release | 19.06 to 20.89 | 19.54 and 19.68 | fast | startup |
| Current with pd high | at most 50 nA | 19.0 nA | fast | startup |
| Saturation margin | at least 0 mV | 2.9 mV | fast | ac |
| First-stage output | at least 0.2 V | 0.344 V | fast | ac |
| Loaded open-loop gain, buffers | at least 66 dB | 59.8 dB, missed | fast | ac |
| Loaded open-loop gain, difference amplifier | at least 66 dB | 69.5 dB | fast | ac |
| Lowest unity-gain frequency | at least 200 kHz | 271 kHz | fast | ac |
| Thermal noise of R1, input-referred | at least 20 nV/rtHz | 27.3 nV/rtHz | tt | noise |
| Noise of A1's Rz, input-referred | above 0.001 nV/rtHz | 0.10 nV/rtHz | tt | noise |

Every figure not met, and every part not built yet, is listed in `signoff/pending`, which the test command prints. The design choices and the failures met on the way are in doc/design_notes.rst, and the review of the plan in doc/design_review.rst.

## 3 Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest, and the sign-off command `signoff`. Only the last line of `signoff run`, SIGNOFF PASS, signs the design off. SIGNOFF OPEN means that everything that failed is on the pending list, and is not a sign-off.

The whole channel at typical, every bench once, with its figures printed:

```
make sim
```

The project's tests and the whole sign-off run on each configuration, followed by the pending list:

```
make test
```

`make pair-noise` repeats the one-device noise run of the input pair. `make crossings` runs the channel's ac, stability and startup benches and the difference amplifier's loop bench at the crossings of the supply, temperature and passive corners, outside CI, and the sabinamp crossing runs give their latest figures. `.ci/run` installs what the tests need and calls `make test`.
