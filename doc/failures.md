# Design failures met, with cause and fix

Each note names the run that showed it. "Schematic" means the hand-written netlists in ip/
simulated with the kit's models and junction areas, and until the top was drawn (note 22) with
estimated wire loads.

## 1. Source-junction share of the ZTC branch (attempts 1 to 3)

- Run: `python3 design/ztc_sizing.py` (make sizing), tt and ff/res-low, first cut.
- Seen: the balance voltage V_B is 0.71-0.73 V for every L from 0.8 to 4 um. The forward-biased source junction of the body-tied device carries 8.7 % of the branch at 27 C and 45.6 % at 105 C (tt), and 37.9 % at 105 C (ff, res low), in the ideal loop. That loop's TCeff is 1384 ppm/C (tt). On the whole schematic the accuracy bench gives 17.0 % error and 1400 ppm/C at tt (`signoff sim signoff/nutrex.toml accuracy --corner tt`).
- Cause: with the body tied to the gate, V_BS = V_GS ≈ 0.7 V forward-biases the n+/p-well junction. Its current grows about 30 times from 27 to 105 C, and it reaches the output divided by (g_m R - 1).
- Attempt 1: the smallest source, two fingers on one shared middle source, and the shortest L whose fingers reach the kit's 0.42 um minimum (L = 2 um, W = 0.44 um). It left the rows above.
- Attempt 2: a partial replica of the source junction on node b and a lower balance point. Three ZTC fingers of 0.48/2 um (W/L 1.56 times the eq. (4) value) and one replica finger of 0.42/2 um, each finger with its own source strip, give k = 0.31. The resistor is 129 segments of w = 1, l = 2 um, heads 29 % of R, alpha_R = +360 ppm/K. V(a) falls from 0.69 to 0.63 V at tt. The sizing script's ideal loop gives 97, 138 and 147 ppm/C at tt, ss/res-high and ff/res-low, and 247 and 276 ppm/C at ss/res-low and ff/res-high. With the heads' unverified TC applied it gives 189, 302 and 99 ppm/C.
- Result of attempt 2 on the whole schematic, with the first-cut OTA (`signoff sim signoff/nutrex.toml accuracy --corner C --schematic`): 1.85, 1.46 and 2.11 % and 105, 159 and 149 ppm/C at tt, ss_cold and ff_hot. With the OTA of note 10: 1.62, 1.17 and 2.00 % and 99.6, 141.9 and 154.6 ppm/C. Both rows are met, so no third attempt was made.
- Left over: TCeff is above the 140 ppm/C design target at ss_cold and ff_hot. The curves show why. The output rises with temperature at ss_cold and falls at ff_hot, so one k and one alpha_R can only split the difference. The slope follows the process shift of the working point, divided by g_m R - 1.
- Attempt 3, against the 100 ppm/C stretch row: `python3 design/tceff_scan.py` on the model bench's records of `make model`, the model of each corner with the replica's current scaled from 0.5 to 1.6 times (k from 0.15 to 0.49) and the body's share of R scaled from 0.5 to 1.35 times at fixed R at 27 C, then in finer steps about the built point (`--replica 0.9 1.1 0.02 --body 0.8 1.2 0.05`). The worst of the three corners is least, 143 ppm/C, with the body share 0.95 times the built one (90, 143 and 142 ppm/C at tt, ss_cold and ff_hot). ss_cold never goes below 141 ppm/C. No k and alpha_R reach 100 ppm/C at all three corners, so the design keeps its sizes and the stretch row stays on signoff/pending with its best figure.

## 2. Start-up sink: the kit's ss model fails its own parameter check at L = 20 um

- Run: `signoff sim signoff/nutrex.toml op --corner ss_cold`.
- Seen: "Transient op failed", every node NaN. A one-device check at ss with nfet_01v8 W = 0.42 um, L = 20 um stops with "Fatal: Pclm = -0.0043 is not positive" (BSIM4 parameter check).
- Fix: the sink fingers are L = 18 um. L = 8-18 um passes at ss.

## 3. Start-up never released: the gate line was held low at every code

- Run: `signoff sim signoff/nutrex.toml function --corner tt` with the first sink (four 0.42/20 um nfets in series, 0.62 uA).
- Seen: code 63 gave the same 10.05 uA as code 32. The op showed ns = 0.69 V and st = 0.89 V, with MNP pulling 4.7 uA from vg against the OTA.
- Cause: the sink was stronger than the sensed copy (0.62 uA at code 32), so the start-up cell stayed armed.
- Fix: ten fingers in series (about 0.3 uA, half the sensed copy). Code 63 now gives 7.93 uA, as the trim law predicts.

## 4. Cascode bias: vcas at 0.08 V, then 0.60 V

- Run: `signoff sim signoff/nutrex.toml op --corner tt`.
- Seen: the vcas diode MPC at 0.42/20 um put vcas at 0.08 V. At 0.42/2 um it was 0.60 V, leaving the mirror's V_SD at 0.10 V, in triode.
- Fix: MPC is 0.42/10 um. vcas is 0.33 V at tt, and the mirror's V_SD is 0.32 V against a V_DSsat of 0.21 V.

## 5. Core never started in the transient: the start-up cell released with the cascodes off

- Run: `signoff sim signoff/nutrex.toml startup --corner tt` (and ss_cold, ff_hot), first cut.
- Seen: at tt and ss_cold, outa stayed at pA for 60 us at codes 0, 32 and 63. At ff_hot it started only after 40-59 us. The supply bench printed no idd_ua.
- Cause: the sense device MPS read vg alone. With vg pulled low but vcas near vdd (the bias cell still dead), MPS showed a large current, so the cell released while no branch current flowed.
- Fix: MPS senses through its own cascode on vcas, like the mirror's. The start-up cell now stays armed, and MPI keeps feeding vbn until the branch current flows. Afterwards t_settle is 12.7-14.0 us at tt.

## 6. Newton iterations did not converge: a positive loop in the bias cell

- Run: the accuracy bench's sweep deck, with `rusage all`.
- Seen: every DC point fell back to gmin stepping, taking 13,382 iterations for one op and six points.
- Cause: the copy of I_REF that feeds the vbn diode was cascoded by vcas, and vcas is made from vbn. That closed a positive loop, vbn -> vcas -> vbn.
- Fix: the copy has no cascode. L = 10 um keeps its V_DS error small. The same deck now takes 3,309 iterations.

## 7. PSRR at 1 MHz: -18 dB against the 30 dB stretch row (attempts 1 to 4)

- Run: `signoff sim signoff/nutrex.toml psrr` at tt, ss_cold and ff_hot.
- Seen: -17.9 dB at tt. The rejection is 71.6 dB at 10 Hz and falls 20 dB a decade from the loop's dominant pole.
- Cause: above the loop's crossover the gate line does not follow the supply. The OTA's ground-referenced second stage and its Miller capacitor hold vg, so the output PMOS sees the whole ripple as V_SG. The cascode bias vcas does not follow the supply either, since vbn copies vg. With the output gates forced onto vdd in a scratch deck the row still reads +13.5 dB at tt because of vcas alone. 30 dB asks that V_SG carry at most 0.4 % of the ripple.
- Attempt 1: note 10, a vdd-referenced second stage, unstable.
- Attempt 2: about 10 pF of cap_mim_m3_1 from vg to vdd in a cell of its own (extracted core, bias and start-up as schematics). psrr -15.0, -17.0 and -12.5 dB, phase margin 48.8 degrees at ss_cold against 55. The OTA's output is a low impedance to ground at 1 MHz through its Miller capacitor, and ideal capacitors in a scratch deck need 1 nF for +21 dB at tt.
- Attempt 3: a gate-line driver, a PMOS diode of 20/1 um to vdd fed by a 2/2 um NMOS that the OTA sets, with the OTA's inputs swapped. psrr +17.9, +8.9 and +20.4 dB, phase margin 74.7, 60.8 and 79.1 degrees, idd 27.0 uA against the 18 uA target, accuracy 1.03, 1.45 and 2.13 %, TCeff 102.2, 158.2 and 149.4 ppm/C. The diode shares the mirror's V_SG, so its gm/ID stays near 8 to 12, and 0.4 % would need 25 to 37 uA in it, beyond the 30 uA supply row. The start-up deck's trapezoidal integration left a slow 1.5 % drift at tt (26.2 us), which gear integration removes (16.5, 17.2 and 17.9 us).
- Attempt 4: the output gates through a three-section RC ladder of about 155 kOhm and 5 pF to vdd outside the loop, on the schematic (the drawn mirror shares one gate poly a row). psrr +30.8, +14.9 and +33.4 dB, but start-up takes 47.0, 51.1 and 45.9 us against 20, from the ladder's 5 us pole, and at ss_cold vcas still carries 24 % of the ripple.
- Attempt 5: revision 3's one-stage loop, on the schematic. nutrex_ota is a folded cascode whose output is vg: a pfet_01v8_lvt pair of 32/2 um on six tail units (2.8 uA at tt), four NMOS sinks a side of 2/8 um on vbn, NMOS cascodes of 4/1 um, a cascoded lvt load of 16/4 um under 16/1 um, cascode biases made from vbn, no Miller capacitor. nutrex_cvg has five 50 um plates (25 pF) from vg to vdd, nutrex_bias a 45 um plate (about 4 pF) from vcas to vdd, and vg's wire load is 120 fF to vdd and 30 fF to vss. psrr is +34.5, +29.8 and +39.7 dB at tt, ss_cold and ff_hot. Over codes 0, 32 and 63 the loop bench gives a phase margin of 83.5-83.8, 80.2-80.4 and 86.6-87.1 degrees, f_u of 264-344, 366-503 and 106-135 kHz and T0 of 79.3-80.0, 77.5-78.0 and 74.8-75.1 dB. The supply current is 16.5 uA at tt. Accuracy is 1.64, 1.12 and 2.02 %, TCeff 98.2, 141.4 and 152.8 ppm/C, supply sensitivity 0.212, 0.414 and 0.149 %/V. Trim with 5 samples gives 0.58, 0.49 and 0.36 %, and output match 0.19 % sigma over 5 samples at tt. Start-up took 15.0-17.3, 14.1-16.6 and 17.4-20.1 us, run before the cascode bias branches were halved to bring the OTA from 6.0 to 5.6 uA. The OTA's own bench gives A0 70.0, 66.0 and 72.9 dB, under 70 dB at ss_cold. Runs: `signoff sim signoff/nutrex.toml BENCH --corner C --schematic` for loop, psrr, supply, accuracy, function, startup and ota, with `--samples 5` for trim and match.
- Attempt 6: attempt 5 with the cascodes at L = 2 um (NMOS 8/2 um, lvt 32/2 um) and the lvt loads at 16/8 um, for the OTA's gain at ss_cold. The OTA's own bench gives A0 74.0, 70.5 and 76.2 dB and g_m 24.5, 26.9 and 22.6 uS. psrr is +35.2, +29.8 and +40.9 dB. The phase margin is 79.2-79.3, 76.1-76.4 and 83.8-84.2 degrees, f_u 264-344, 369-503 and 107-135 kHz, and T0 84.1-84.6, 82.3-83.0 and 79.0 dB. Start-up takes 14.9-17.1, 14.1-16.5 and 17.2-19.8 us, and the supply current is 16.5 uA at tt. Accuracy is 1.66, 1.17 and 2.04 %, TCeff 97.8, 144.1 and 152.3 ppm/C, supply sensitivity 0.192, 0.400 and 0.119 %/V, and trim with 5 samples 0.43, 0.46 and 0.40 %. V(b) - V(a) is -0.09, -0.10 and -0.10 mV, and vcas carries 0.27, 1.7 and 0.21 % of the ripple at 1 MHz. Same runs as attempt 5.
- Attempt 7: attempt 6 with two cap_mim_m3_1 plates of 3.75 um (30.4 fF) in nutrex_mirror, from vdd to a and from vdd to b, top plates on a and b. Scratch decks of the psrr bench at ss_cold came first. With the 30 fF wires on sa and sb left out, psrr reads +37.2 dB, and with vcas held to vdd by an ideal capacitor instead, +31.8 dB. The trim rail on sa follows vdd, so the ripple drives its 30 fF to vss, and the loop takes that current for a change in the branch current. A plate from vdd to a gives the same current back to a, and b likewise (+37.4 dB with ideal 30 fF plates). Plates of 3, 3.5, 4 and 4.5 um give +35.1, +37.9, +42.0 and +44.4 dB at ss_cold. The larger ones overcancel (V(b) - V(a) rises from 8.4 to 21.5 mV for each volt of ripple) and make up for vcas at that corner alone, so the plates are sized to the rail. With the plates, MPC at L = 9, 9.5 and 11 um instead of 10 um gives +39.4, +39.7 and +39.2 dB at ss_cold, so nutrex_bias keeps its sizes. psrr is +43.2, +39.8 and +43.4 dB at tt, ss_cold and ff_hot. The phase margin is 78.8-78.9, 75.1-75.7 and 83.7-84.2 degrees, f_u 264-344, 369-502 and 107-135 kHz, and T0 84.1-84.6, 82.3-83.0 and 79.0 dB. The supply current is 16.5 uA at tt. Accuracy is 1.66, 1.17 and 2.04 %, TCeff 97.8, 144.1 and 152.3 ppm/C, supply sensitivity 0.192, 0.400 and 0.119 %/V, and trim with 5 samples 0.41, 0.44 and 0.45 %. At 1 MHz vg carries 0.061, 0.061 and 0.081 % of the ripple as V_SG, vcas 0.26, 1.73 and 0.22 %, and V(b) - V(a) is 3.0, 10.4 and 0.7 mV for each volt of ripple (scratch decks of the psrr bench). The OTA is unchanged, so its A0 is that of attempt 6. Start-up was not run. Runs: `signoff sim signoff/nutrex.toml BENCH --corner C --schematic` for psrr, loop, supply and function, and with `--samples 5` for accuracy and trim.
- Attempt 8: attempt 7 on the drawn macro, with the plates resized to its extracted rails. The flat extraction (`signoff extract signoff/nutrex_macro.toml nutrex`) gives 4.76 fF from sa to vss and 2.88 fF from sb to vss. The plates on a and b stay equal, and each size was set in layout/mirror.py and design/gen_arrays.py together and built with `make gds lef` before `signoff sim signoff/nutrex.toml psrr --corner tt,ss_cold,ff_hot -j 2`. Without plates psrr is +45.0, +39.1 and +42.8 dB at tt, ss_cold and ff_hot. Plates of 1.0, 1.25, 1.4, 1.5, 1.6, 1.75, 2.0, 2.5, 3.0 and 3.75 um (2.6 fF at the kit's 1 um least capm width, 3.9, 4.8, 5.5, 6.2, 7.3, 9.3, 14.1, 20.0 and 30.6 fF at tt) give +44.3, +43.9, +43.6, +43.4, +43.1, +42.8, +42.1, +40.5, +38.8 and +36.1 dB at tt, +40.9, +41.7, +42.2, +42.6, +42.9, +43.5, +44.2, +43.6, +40.4 and +35.4 dB at ss_cold, and +42.7, +42.6, +42.5, +42.5, +42.4, +42.3, +42.2, +41.9, +41.5 and +40.7 dB at ff_hot. tt and ff_hot fall as the plates grow, while ss_cold rises up to 2 um, where the plates make up for vcas as in attempt 7. So the worst corner is best at 1.5 um, +42.5 dB at ff_hot, against +41.7 dB at 1.25 um and +42.4 dB at 1.6 um. The vdd column of each bottom plate now stands at the plate's outer edge, since at 1.5 to 2.5 um past the gap it missed plates under 1.3 um. With 1.5 um plates the phase margin is 78.1-78.2, 74.1-74.8 and 83.4-83.8 degrees, f_u 262-341, 366-499 and 106-134 kHz and T0 84.1-84.6, 82.3-83.0 and 79.0 dB, from the loop bench's own copy of the top, which wires the leaves with each leaf's own extraction. t_settle is 11.8-13.0, 12.8-13.2 and 11.3-14.2 us with peak over final at most 1.53, 1.46 and 1.18. The output is 9.716-9.722 uA at code 32 at tt, 9.045-9.066 at ss_cold and 10.84 at ff_hot, and the supply current 16.5 uA at tt. The mirror's own ratio row gives 0.32, 0.79 and 0.21 %. Accuracy, TCeff, trim and match were not run. Runs: `signoff sim signoff/nutrex.toml BENCH --corner C` for psrr, loop, startup and function at tt, ss_cold and ff_hot and supply at tt, `signoff run signoff/nutrex_mirror.toml` and `signoff run signoff/nutrex_macro.toml`.
- Status: attempt 8 is built and adopted. With every leaf cell extracted and the plates of attempt 7 (`signoff run signoff/nutrex.toml`) psrr was +45.9, +42.4 and +43.8 dB at tt, ss_cold and ff_hot, and every adoption margin held: phase margin 77.7, 73.2 and 83.3 degrees, t_settle 13.0, 13.2 and 14.2 us with the start-up cell of note 20, 16.5 uA of supply current at tt, accuracy 1.66, 1.17 and 2.04 %, TCeff 97.8, 144.1 and 152.3 ppm/C and trim 0.52, 0.62 and 0.44 % over 30 samples. The extracted cells read higher than the schematic's +43.2, +39.8 and +43.4 dB. On the drawn macro those plates overcancel the extracted rails' capacitance to vss. The plates of 1.5 um of attempt 8 give +43.4, +42.6 and +42.5 dB there, over the 30 dB stretch row and the 35 dB target, and with them `signoff run signoff/nutrex.toml` on the drawn macro gives accuracy 1.66, 1.17 and 2.05 %, TCeff 97.8, 144.1 and 152.3 ppm/C, trim 0.66, 0.54 and 0.49 % over 30 samples and output match 0.26 % sigma over 50 samples at tt. vcas still carries 1.7 % of the ripple at ss_cold against its 0.3 % line (note 18).

## 8. The dead core was not caught by the accuracy bench

- Run: the dead-core patch (tests/faults/dead-core.patch) on a copy; the startup bench there, and the accuracy bench there at tt.
- Seen: ngspice's operating point finds the working state even with the start-up circuit removed (the startup bench's .op currents on the copy: 12.998, 9.809 and 7.936 uA at codes 0, 32 and 63, tt). The accuracy bench starts every sweep from an op, so it measures the live circuit: on the copy at tt it gave the same figures as the product (code 30, 17.02 %, 1400 ppm/C, 0.172 %/V; `signoff sim signoff/nutrex.toml accuracy --corner tt` in the patched copy). The startup bench (t_settle 60 us, never settled) and the supply bench (no idd_ua) do catch the fault.
- Status: a listed miss (signoff/pending, key dead-core-accuracy). The fault entries aim the patch at startup and supply only.
- With the one-stage loop the patched copy never starts in either transient. The startup bench gives 60 us at every code and the supply bench prints no idd_ua at tt, ss_cold and ff_hot, while the startup bench's .op still finds the working state at tt and ss_cold (`signoff sim signoff/nutrex.toml startup supply --corner tt,ss_cold,ff_hot --schematic` in the patched copy). The fault dead_core_supply, a listed miss with the two-stage OTA, now fails its row.

- On the drawn macro (note 22) the patch leaves the start-up cell unplaced, and the accuracy bench stops at every corner: at tt and ss_cold a point of the sweep at 1.62 V lies in the zero state (40 and 65 C, outa 2.0e-11 and 4.6e-11 A), and at ff_hot the reading at 27 C is 1.7e-11 A, which no code trims (`signoff sim signoff/nutrex.toml accuracy` at tt, ss_cold and ff_hot in the patched copy). The listed miss is closed. A bench that stops gives its row no value, which signoff's fault check does not count as a catch, so the fault entries still aim the patch at startup and supply.

## 9. Start-up beyond 20 us at ff_hot once the core moved

- Run: `signoff sim signoff/nutrex.toml startup --corner C` with the core cells extracted, the new core and the first-cut OTA with its Miller capacitor cut to 6 pF.
- Seen: t_settle 14.8, 19.3 and 20.2 us at tt, ss_cold and ff_hot (code 63 at ff_hot misses the 20 us limit). At ff_hot the output reached 36 uA at the end of the supply ramp and then decayed with a time constant of about 1.5 us. At ss_cold it swung between 2 and 16 uA for 3 us after the start-up cell released, then climbed at 20 mV/us of gate line.
- Cause: the OTA's slew rate. Its weak-inversion pair ties the slew rate to the GBW, 0.5 uA / Cc, about 0.08 V/us, so the gate line could follow neither the 0.2 V/us supply ramp nor its own excursions. At ff_hot the loop is also slow, since the hot junction conductance on a and b cuts the loop gain (T0 77 dB against 92 dB at ss_cold).
- Fix: a moderate-inversion pair (8/8 um), two tail units (1 uA) and a 5 pF Miller capacitor (note 10). On the schematic t_settle is 13.3, 12.2 and 18.4 us at tt, ss_cold and ff_hot, worst code.
- Left over: hot corners stay slow. With the core extracted t_settle is 13.6, 12.6 and 18.9 us at tt, ss_cold and ff_hot (`signoff run signoff/nutrex.toml`), and the crossing ss with res low at 1.98 V and 105 C gives 19.9 us on the schematic (`make crossings`), just inside the 20 us limit. ff_hot is above the 15 us design target. A smaller capacitor speeds ff_hot (14.0 us at 3.2 pF) but leaves 34 degrees of phase margin at ss_cold, where the loop's crossover is four to six times higher.

## 10. A vdd-referenced second stage was unstable

- Run: `signoff sim signoff/nutrex.toml loop --corner C --schematic` with an nmos-input first stage and a pmos common-source second stage whose nmos loads are biased from vbn.
- Seen: phase margin 0.2-17.8 degrees at ss_cold and 9.8-31.3 at tt.
- Cause: vbn comes from a copy of the branch current, so a lower gate line raises vbn, and nmos loads on vbn then pull the gate line lower still. That local loop is positive. The first-cut OTA's pmos loads close the same path with the opposite sign.
- Fix: the ground-referenced second stage stays, with the pair and capacitor of note 9. The PSRR stretch row stays missed (note 7).

## 11. Miller capacitor left open after it was resized

- Run: `signoff run signoff/nutrex_ota.toml --only drc,lvs` after the capacitor went from 70 to 55 um.
- Seen: LVS failed, and the extracted netlist held the top plate on a net of its own, so ngspice found a singular matrix in every operating point.
- Cause: the top plate was drawn from a fixed left edge, and the nulling resistor's strap to it lies at the right end. A smaller plate no longer covered the strap.
- Fix: the plate was placed so that its right edge lay 3 um past the resistor's head, whatever its size.

## 12. The mirror's LVS does not see one output finger on the other output

- Run: `signoff run signoff/nutrex_mirror.toml` with tests/faults/mirror-centroid-slip.patch.
- Seen: LVS matched ("364 devices and 9 ports match") with MA at 129 fingers and MB at 131.
- Cause: LVS merges parallel fingers and holds each merged width within 1 %, and one finger in 130 is 0.77 %.
- Status: the LVS item is a `tool:` row on signoff/pending. The mirror's ratio row stands in and catches the slip at tt and ss_cold (1.08 and 1.53 % against 1 %).

## 13. The res-low crossing at ss cannot be trimmed

- Run: `make crossings`, schematic.
- Seen: at ss with res low the untrimmed output is 12.43-12.59 uA, and the trim reading of 12.84 uA at 27 C and 1.8 V needs code 69.
- Cause: the res corner reaches the output multiplied by g_m R/(g_m R - 1). The spread between this crossing and ff with res high (7.77 uA) is 1.65:1, wider than the trim range (1.64:1), so no centring of the range holds both.
- Analysis: with the reading taken at code 32, the code for a reading I is c* = (W0 + 32)·I/(10 uA) − W0, whatever W_out. Holding 7.77 and 12.84 uA with two codes to spare at each end needs (W0 + 61)/(W0 + 2) ≥ 1.653, so W0 ≤ 88 units. The step at code 0 is then 1.14 % and the quantisation 0.57 %, over its 0.51 % budget line, and the mirror's reference and output arrays change size.
- Status: listed on signoff/pending. The trim range stays at W0 = 98, which holds the locked corners with codes 20 to 43.
- Rerun with the one-stage loop (`make crossings`, schematic): the untrimmed output is 12.47-12.60 uA, and the reading of 12.85 uA still needs code 69.

## 14. Model bench: the mirror block's operating point failed

- Run: `python3 benches/model.py` through signoff at ff_hot, first cut, and the fault replica_on_a at ff_hot in `make signoff` after nutrex_trim was drawn.
- Seen: "Transient op failed, timestep too small" in the mirror block, whose gate line was set by a voltage-controlled servo on V(a): at 40 C with a gain of 1e5, and at 55 C with a gain of 1e3 once the fault moved the trim code.
- Cause: each op started from scratch under a high-gain servo around the whole mirror, trim and bias cells.
- Fix: no servo. a and b are held by sources, the gate line is swept from 0.5 to 1.5 V below vdd in 10 mV steps, and each figure is read where the current into a crosses I_a. A .dc sweep follows its own solution from point to point. At 2 mV steps the ratios agree to within 1e-6.

## 15. Model: supply slope taken below the supply range

- Run: doc/make_plots.py on the model bench's records, against the accuracy bench's points at 1.62, 1.8 and 1.98 V.
- Seen: at ss_cold the model rose 0.39 % from 1.62 to 1.98 V where the transistors stay within 0.02 %. Away from the trim code it was 0.53 % low at code 63 and −40 C.
- Cause: the mirror block's supply slope was taken at the corner's supply ± 0.18 V, 1.44 V at ss_cold, where the mirror runs out of headroom. The per-code figures were taken at 27 C alone.
- Fix: the slope is taken at 1.62 and 1.98 V, and the per-code figures at −40, 27 and 105 C. The model is now within 0.07 % of the function bench at codes 0, 32 and 63 at every corner.

## 16. TCeff at the fast crossings

- Run: `make crossings` (schematic), then `make tceff-scan`, which records the model at three crossings (`signoff sim crossings/crossings.toml model`) and scans it with the locked corners' records.
- Seen: 276.8 ppm/C at ff with res high and 219.3 at ff, 1.62 V and 105 C, against 200. The model at those crossings gives 274.7 and 216.9, and 186.1 at ss, 1.98 V and −40 C.
- Cause: as note 1, the output's slope follows the process and res corners through the working point, and at ff with res high the junction's share is least (2.4 % at 27 C), so the replica overcancels.
- Attempt 1: the built design (k = 0.306, heads at 29 % of R). Attempt 2: the body's share 0.95 times, the best point for the locked corners in note 1, gives 262.0 ppm/C at ff with res high and 205.2 at ff, 1.62 V and 105 C. Attempt 3: the scan of k from 0.80 to 1.10 times and of the body's share of R from 0.72 to 1.0 times. 0.72 is the share of segments of w = 0.35, l = 0.5 um, heads at 49 % of R. Its best worst case over the locked corners and the three crossings is 210 ppm/C (k 0.300, body 0.72 times), with ss_cold at 174. Only heads at about 65 % of R (body 0.5 times, segments near l = 0.15 um) bring every point under 200 (180 ppm/C at k 0.281), and then tt rises to 108 ppm/C.
- Status: listed on signoff/pending (crossing-tceff). The design keeps its sizes, which hold the locked corners with the most margin.
- Rerun with the one-stage loop (`make crossings`, schematic): 273.8 ppm/C at ff with res high and 216.4 at ff, 1.62 V and 105 C.

## 17. Gate-line capacitor: met4 over the plates added wiring capacitance

- Run: `signoff run signoff/nutrex_cvg.toml`, first drawing, with one met4 sheet on vg over all four plates.
- Seen: the extracted cell had 874 fF of vg to vdd wiring capacitance beside the plates, 4.4 % over the four kit devices against the 2 % row, and 13.0 fF from vg to vss.
- Cause: Magic's sky130 tech file puts the MIM layer's plane above met4, so the capm layer does not shield met4 from the met3 bottom plate. It books about 0.084 fF/um² of met4 over met3 across the whole plate.
- Fix: met4 runs only over the via3 bands of the plates. The wiring adds 52 fF (0.26 %), and C(vg to vss) is 3.3 fF.

## 18. PSRR at ss_cold: the loop carries the reference branches' own ripple onto the gate line

- Run: `signoff sim signoff/nutrex.toml psrr --corner ss_cold --schematic`, attempt 6 of note 7, and scratch decks of the same netlist.
- Seen: +29.8 dB at ss_cold, against the 30 dB stretch row and the 35 dB target. At 1 MHz vg carries 0.32 % of the ripple as V_SG and vcas 1.7 %.
- Cause: sa and sb follow vdd through the reference fingers and the trim units, so the ripple drives the rails' capacitance to vss, and a common ripple current enters a and b through the cascodes, 186 nA/V at tt, about 3.8 % of the branch. a and b have unequal impedances, so it shows as V(b) - V(a), and the OTA moves vg to hold the reference current, which spoils the outputs. With the OTA cut off from vg at 1 MHz the gate line carries 0.098 % at tt instead of 0.23 %. The 30 fF of wire to vss costs 4 dB at tt. At ss_cold vcas sits at 0.13 V, so MNC works at the edge of saturation (V_DS 0.128 V against V_DSsat 0.104 V, 2.2 MOhm) against MPC's 650 kOhm, and vcas carries 1.7 % with 4 pF to vdd (3.7 % with 1.8 pF, 0.27 % at tt). With vg and vcas both held to vdd by ideal capacitors the row reads +46 dB at ss_cold.
- Fix: two plates of 30 fF from vdd to a and to b in nutrex_mirror give the rails' current back to the core (note 7, attempt 7). psrr at ss_cold rises to +39.8 dB, and vg carries 0.061 % of the ripple. The plates cancel only as far as they match the rails' capacitance to vss. Plates of 20 fF against the 30 fF estimate give +35.1 dB at ss_cold, so on the drawn macro they follow the extracted C(sa to vss) and C(sb to vss).
- Status: the plates follow the drawn macro's extracted rails, at 1.5 um since attempt 8 of note 7. The vcas line of 0.3 % stays unmet at ss_cold (1.7 %). Headroom bounds it. At 1.62 V and -40 C the cascodes' V_SG of 1.25 V leaves 0.37 V for the mirror's V_DSsat of 0.20 V and MNC's of 0.105 V, and MPC at L = 10 um already splits the 70 mV left at the best point (43 and 23 mV). A longer MNC of the same W/L carries more current and takes vcas lower still (2/8 um gives 11.5 %). Only a lower cascode V_SG in the mirror would give MNC room. The crossover at ss_cold can't be lowered while f_u at ff_hot, code 63, stays above 100 kHz, since the loop's beta falls about six times from ss_cold to ff_hot.

## 19. One stage too slow and too low in gain at ff_hot with the first folded-cascode sizes

- Run: `signoff sim signoff/nutrex.toml loop --corner ff_hot --schematic` with the pair at 8/8 um, four tail units and sinks of 1/4 um.
- Seen: f_u 41-48 kHz and T0 61.5-65.3 dB at ff_hot over codes 0, 32 and 63.
- Cause: at ff_hot the pair's W/L of 1 is in strong inversion (g_m/I_D 7, V_DSsat 0.24 V). The sinks worked at V_DS 0.195 V against a V_DSsat of 0.155 V, at 257 nS each, which held the output resistance near 160 MOhm.
- Fix: the pair at 32/2 um (the same 64 um2, g_m/I_D 14.2 at ff_hot), six tail units, sinks of 2/8 um with vbnc from a 0.42/16 um diode, which leaves them 0.18-0.28 V. f_u is 107 kHz and T0 79 dB at ff_hot, code 63 (note 7, attempt 6). The cascode bias branches run at half a unit, which takes the OTA from 6.0 to 5.6 uA at tt.

## 20. Start-up against the 25 pF gate line: outa at 4 to 7 times its final value (attempts 1 to 3)

- Run: `signoff sim signoff/nutrex.toml startup --corner tt,ss_cold,ff_hot -j 2 --schematic` with the one-stage OTA, nutrex_cvg and the stage-3 start-up cell.
- Seen: peak over final 4.30-7.19, 2.51-4.34 and 4.12-6.71, and t_settle 15.1-17.3, 14.2-16.6 and 17.4-20.1 us at tt, ss_cold and ff_hot over codes 0, 32 and 63. The cell armed only once vdd passed about 1.2 V, pulled vg to about 0.2 V, and vcas stayed near vdd until vbn rose.
- Cause: with vcas high the cascodes stayed off, so the sense read no current and the pull went on. When vcas fell, every PMOS opened at V_SG near vdd, and the OTA then slewed the 30 pF of the gate line back at about 0.1 V/us.
- Attempt 1: a second pull-down on vcas (0.42/1 um) with the kick, the vg pull-down at 0.42/8 um in place of 0.42/1 um, and a 7 x 7 um MIM plate from ns to vss to arm the cell earlier in the ramp. Peak 1.08-1.44, 1.03-1.28 and 1.00-1.42, t_settle 12.2-13.9, 13.4-14.2 and 11.2-16.4 us (trapezoidal integration). At ff_hot, code 63, the plate delayed the release, vg ended 44 mV below its final value and the loop took 5 us to bring it back. Without the plate: 12.4-13.5, 13.5-15.4 and 13.8-16.0 us.
- Attempt 2: the vg pull-down at 0.42/4 um. With the plate, t_settle at ss_cold, code 63, read 17.8 us: trapezoidal integration rang on outa from step to step, 0.06 uA peak to peak with the same mean as Gear's method within 0.01 %, and crossed the 1 % band after outa had settled. The startup and ramps benches integrate with Gear's method since, which gives 13.2 us there. The built cell leaves the plate out, since it armed the cell only about 0.5 us earlier and delayed the release. Its sink has eleven fingers in place of ten, since ten drew 0.321 uA at tt against the 0.3 uA static budget (`signoff sim signoff/nutrex.toml op --corner C --schematic`: 0.292, 0.242 and 0.325 uA now). Peak 1.00-1.46, 1.00-1.37 and 1.00-1.17, t_settle 10.7-12.8, 12.0-13.0 and 11.2-14.1 us (`signoff sim signoff/nutrex.toml startup --corner C --schematic`). All 27 cases of `make ramps` meet peak over final 2 and t_settle 15 us (doc/startup.md).
- Rerun of attempt 2 with the OTA schematic whose cascodes are at L = 2 um and lvt loads at 16/8 um: peak 1.05-1.49, 1.05-1.43 and 1.00-1.15, t_settle 11.7-12.9, 12.7-13.1 and 10.8-13.9 us at tt, ss_cold and ff_hot (`signoff sim signoff/nutrex.toml startup --corner C --schematic`).
- Attempt 3: attempt 2 with the vg pull-down at 0.42/12 um. Peak at most 1.18, but t_settle 12.8-13.5, 14.2-15.1 and 12.8-16.1 us.
- Status: attempt 2 is built. Its pull-down takes the mirror's V_SG 102 to 131 mV past the static release point at codes 0 and 63 (vdd less the release bench's vg_switch_v, against the largest V_SG of the transient about the release), not the 50 mV the plan asks. Attempt 3 still goes 80 to 100 mV past it, so the delay of the sense and the inverter, not the pull-down's size, sets most of it. The release point lies 95 to 104 mV of V_SG short of the working point (switch_lift_mv), so V_SG ends within 48 mV of its working value, which keeps the peak at 1.46 or below.

## 21. TCeff of single mismatch samples above 200 ppm/C

- Run: `signoff sim signoff/nutrex.toml accuracy --corner tt,ss_cold,ff_hot --schematic --samples 5`, with attempt 7 of note 7. The accuracy bench trims every sample at 27 C as production does.
- Seen: over five samples a corner the error after trim is at most 2.18, 2.97 and 2.99 % at tt, ss_cold and ff_hot, inside the 4 % row, but TCeff reaches 237, 227 and 272 ppm/C, and two samples of five exceed 200 ppm/C at tt and at ff_hot. Without mismatch the same run gives 97.8, 144.1 and 152.3 ppm/C.
- Cause: not analysed yet. The trim removes each sample's error at 27 C only, so any mismatch that moves the balance point, such as the OTA's offset, the replica's share k or the resistor's heads, reaches the slope of the output. The OTA's offset is the largest single term of outa's untrimmed spread, 2.07 mV sigma against its 1 mV budget line (doc/mismatch.md, `make mismatch`).
- Status: open. The locked accuracy and tceff rows are judged without mismatch, and mismatch is judged by the trim and output_match rows, so no row fails. The stage-3 design was not run this way, so it is not known whether the one-stage loop changed the spread.

## 22. Planted faults no longer reached the drawn macro

- Run: `signoff run signoff/nutrex.toml` once the macro was listed with its layout, with the faults of stage 4.
- Seen: dead_core_startup and dead_core_supply left startup and supply_current passing, and replica_on_a stopped the model bench at tt with `.nodeset syntax error` in its noise run, which is no catch.
- Cause: the patches edited ip/nutrex.spice, which only LVS reads once every deck that instantiates nutrex runs the macro's flat extraction. The replica patch made that LVS fail, so the extraction named the inner nets by their places, and the noise deck's nodeset on xdut.vg, xdut.a and xdut.b named nodes that no longer existed.
- Fix: both patches now change layout/top.py, and their fault entries rebuild the macro. dead-core.patch leaves the start-up cell unplaced, and replica-body-on-a.patch leads the strap from the ZTC cell's b ring onto the a track. The noise and psrr decks lose their nodeset, which gave the same figures without it (43.372 dB and 2.588 nA rms at tt, `signoff sim signoff/nutrex.toml psrr` and `noise --corner tt`).
- Status: on a patched copy the start-up bench gives 60 µs, its stop time, the supply bench prints no idd_ua at tt (`signoff run signoff/nutrex.toml --only faults`), and the model bench gives model_err_pct 24.76, 29.19 and 20.62 % at tt, ss_cold and ff_hot (`signoff sim signoff/nutrex.toml model` on the patched copy).

## 23. Supply rejection and start-up away from the three corners

- Run: `signoff sim signoff/nutrex.toml BENCH --corner C --at vdd=V --at temp=T` on the extracted macro (op on the schematic), with the startup and op decks as built and, for psrr, an uncommitted copy of its deck with the outputs' voltage and the code as parameters. For ff with nominal res and cap, the same decks ran on a copy of crossings/crossings.toml with a corner of 1.98 V and −40 C added.
- Seen, supply rejection: at ss with res and cap high, 1.62 V and 105 C, code 20, psrr_1mhz reads 42.53 dB with the outputs at 0.65 V and 28.02 dB at 1.1 V. At tt, code 28, it reads 39.17 dB at 1.0 V and 29.64 dB at 1.1 V. At ss_cold, code 20, the 10 Hz figure falls from 38.97 dB at 0.65 V to 33.07 dB at 1.1 V, 2.2 %/V, and at 1.1 V outa's .op rises from 9.9488 to 9.9524 uA between 1.62 and 1.64 V, a local slope of 1.8 %/V.
- Seen, start-up: at ss with res and cap high, 1.62 V and 105 C, t_settle is 20.08, 19.08 and 14.13 us at codes 0, 32 and 63. At ff with res and cap low, 1.98 V and −40 C, the peak over final is 1.21, 1.59 and 1.92.
- Seen, start-up cell: at ff with nominal res and cap, 1.98 V and −40 C, st stays at 0.67 V at code 56 and 0.84 V at code 63, and outa's .op is 7.91 and 7.90 uA. With res and cap high st is 0.81 V at code 40. The start-up bench there reports its stop time, since code 63's .op lies 5.4 % above the trim law, and outa at code 63 swings from 7.47 to 8.66 uA between 40 and 60 us. At the trim codes of those two processes, 19 and 3 from readings of 9.023 and 7.774 uA, st is below 0.1 uV.
- Cause: at 1.62 V and 105 C vcas sits at 0.17 V, so with an output at 1.1 V the output cascode has 0.141 V of V_SD against a V_DSsat of 0.165 V and no longer isolates the output (op, ss with res and cap high, code 32). The start-up sink of eleven L = 18 um nfets grows with fast transistors, high supply and cold, while the sensed copy of the branch falls as 1/(98 + c) with the code, so at high codes the sink outweighs the copy at the working point.
- Fix: none built. The datasheet states where each figure holds.
- Status: no row that signoff judges is missed, and supply_sensitivity, taken between 1.62 and 1.98 V, holds. The misses are on signoff/pending (range-psrr-1mhz, range-startup-slow-hot, range-startup-high-codes).
