# Nutrex datasheet

Nutrex is a trimmed bias-current reference hard macro on SKY130 (sky130A, 1.8 V devices). It
sources two equal currents of 10.0 µA from vdd into loads held between 0.2 and 1.1 V. One trim at
27 °C and 1.8 V sets both, and they are meant to stay within ±4 % of 10.0 µA from −40 to 105 °C
and 1.62 to 1.98 V.

## Pins

| pin | kind | range | use |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | substrate and every source of the core |
| outa, outb | current outputs | 0.2 to 1.1 V | 10.0 µA each from vdd after trim |
| trim0 to trim5 | static inputs | vss or vdd | trim code, trim5 the most significant bit, high = 1 |

The trim pins drive an inverter each and draw no static current. They must sit at a rail, since
the inverters' thresholds are the only decision. Code 32 (trim5 high) is midscale.

## Operation

```
 vdd ──┬──────────────┬──────────────┬─────────────┬─────────────┬──────────────┐
       │ nutrex_mirror (common centroid, cascodes on vcas)          nutrex_trim   │
     [M1]           [M2]           [MA]          [MB]           [2×6-bit units]─┘
       │              │              │             │              (gates: vg or vdd)
       a              b             outa          outb
       │              ├── nutrex_rref (129 × res_high_po) ── vss
 nutrex_ztc           │
 ZTC device on a:     └── replica junction on b (gate = source = sr)
 g = d = body, DNW on a          nutrex_bias: vg ─► vcas, vbn (OTA bias, cascodes)
 sources s and sr meet vss       nutrex_startup: senses a cascoded PMOS copy of the branch
 in the top cell only            current; pulls vg low and feeds vbn until that copy passes
       │              │           half its working value
       └──(−) nutrex_ota (+)──┘ ──► vg  (gate line of every PMOS of the mirror and trim)
```

The reference is a forward-body-biased nfet at its zero-temperature-coefficient point. Its gate,
drain and body are tied to node a in an isolated p-well, so its source junction is forward biased
by the same voltage. The OTA holds V(a) = V(b) by driving the gate line vg of the PMOS mirror,
which feeds equal currents into a and b. Node b carries the res_high_po resistor R and a replica
of a share k of the ZTC device's source junction, so the loop settles where

I_D(V) + (1 − k)·I_J(V) = V/R.

The device's current falls with temperature above its ZTC point while R rises, so the two
balance. The outputs copy the branch current by W_out/W_ref(c), with W_out = 260 units and
W_ref(c) = 98 + c units. The trim switches units on the reference side only, so the core's
working point stays where it is and both outputs scale together. A start-up cell pulls vg low
until a copy of the branch current passes half its working value.

## Characteristics

Every row of the specification at each corner, with the netlists it was judged on. tt is
1.8 V and 27 °C, ss_cold is ss with res and cap high at 1.62 V and −40 °C, and ff_hot is ff with
res and cap low at 1.98 V and 105 °C. The accuracy, tceff and supply rows sweep 1.62 to 1.98 V,
−40 to 105 °C and both outputs at 0.2 and 1.1 V inside each process corner after one trim at
27 °C and 1.8 V.

<!-- results table: begin -->
<!-- results table: end -->

The output current against temperature after trim, at each corner's own supply with outa at
0.65 V, from the model bench's transistor sweep and its model.

![outa after trim against temperature](img/iout_temperature.png)

Against supply and against output voltage at 27 °C, from the accuracy bench's points and the
model.

![outa after trim against supply](img/iout_supply.png)

![outa after trim against output voltage](img/iout_vout.png)

Untrimmed against code, at each corner's own supply and temperature, from the function bench at
codes 0, 32 and 63 and the model at every code.

![outa against trim code](img/iout_code.png)

The plots are made by doc/make_plots.py from the same run as the table (`make docs`).

## Model

nutrex/model.py gives outa against temperature, supply, code and output voltage at each process
corner. It solves the loop above with the OTA's offset and the mirror's branch ratio,

(1 + e_b)·(I_D + I_J)(V_b + V_os) = V_b/R + k·I_J(V_b),

and copies the branch current to the output by W_out/W_ref(c)·(1 + e_r), with a linear output
conductance. Every parameter comes from block runs that the model bench (benches/model.py) makes
at the same corner with the core cells extracted.

| parameter | block run |
|---|---|
| (I_D + I_J)(V, T) and k·I_J(V, T) | nutrex_ztc with a = b swept over 0.40 to 0.80 V and −40 to 105 °C in 1 °C steps |
| k | kit fingers of the ZTC and replica geometry with their channel off |
| R(T) = R_body·(1 + α1·ΔT + α2·ΔT²) + R_head | nutrex_rref over temperature, α1 and α2 from two kit segments of unequal length, ΔT from 30 °C |
| e_r, e_b | nutrex_mirror, nutrex_trim and nutrex_bias at the loop's working point, every 5 °C, and at codes 0, 32, 63 at −40, 27 and 105 °C |
| V_os | nutrex_ota with nutrex_bias at the gate line's voltage, at the same points |
| output and supply slopes | the same blocks at 0.2 and 1.1 V and at 1.62 and 1.98 V, 27 °C |

The bench trims the whole macro as production does, sweeps it from −40 to 105 °C at the corner's
supply, and prints the worst difference as model_err_pct.

<!-- model table: begin -->
<!-- model table: end -->

`make sweeps` evaluates the model at every code in 1 °C steps (doc/sweeps.md). Beyond the trim
code the model rests on the mirror's and OTA's figures at codes 0, 32 and 63.

## Trim

Read outa at 27 °C and 1.8 V with code 32 and both outputs at 0.65 V, then set the code that
`python3 -m nutrex.trim READING` prints. The code is the one whose predicted current lies
nearest 10.0 µA, so the error left is at most half a step, 0.51 % at code 0. Readings from 7.500
to 12.423 µA can be trimmed, and any other reading is refused. doc/trim.md has the law, the
command and its errors.

## Noise

The output noise is an estimate from ngspice .noise of the whole macro at code 32, outa at
0.65 V. The figure at tt is in the model table above. doc/noise.md has the spectra at the three
corners (`make noise`).

![outa's current noise density](img/noise.png)

## Mismatch

The specification judges mismatch on the whole macro by two rows, trim (30 samples a corner) and
output_match (50 samples at tt), both in the table above. The model adds the blocks' own spread
(doc/mismatch.md, `make mismatch`). Combined by the model's sensitivities, 30 samples of each
extracted block give outa an untrimmed sigma of 0.99 % at tt and 27 °C, mostly from the OTA's
offset, which the trim removes at 27 °C. The mirror block alone gives outa against outb 0.22 %
sigma.

## Layout

The core is drawn with gdstk (layout/core.py). Each cell is clean in Magic's and KLayout's DRC,
matched by netgen's LVS, and extracted with capacitance for every row above.

| cell | width × height (µm) |
|---|---|
| nutrex_ztc | 31.0 × 7.6 |
| nutrex_rref | 24.6 × 74.9 |
| nutrex_ota | 128.4 × 84.9 |
| nutrex_mirror | 71.2 × 64.0 |

nutrex_trim, nutrex_bias and nutrex_startup are not drawn yet. They are simulated as schematics
with estimated wire loads, and the macro has no floorplan or outline yet.

![the drawn core cells](img/core.png)

## Not met

These stand on signoff/pending with their reasons.

| item | figure | against |
|---|---|---|
| stretch row tceff ≤ 100 ppm/°C | 99.7, 141.9 and 154.8 ppm/°C at tt, ss_cold and ff_hot | 100 ppm/°C |
| stretch row PSRR at 1 MHz | −17.5, −17.1 and −15.7 dB | 30 dB |
| crossing ss with res low | reading 12.84 µA needs code 69 | codes 0 to 63 |
| crossing tceff | 276.8 ppm/°C at ff with res high, 219.3 at ff, 1.62 V and 105 °C | 200 ppm/°C |

The crossings are run outside CI (doc/crossings.md). The stretch rows' figures are from the same
run as the table.
