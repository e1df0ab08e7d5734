Design review
=============

The table has one row for each case found in the plan. J, O1–O5, L1–L5 and B1–B5 come from
its first reading, S1–S4 from its second, R1–R4 from revision 2 and R5–R9 from revision 3. K7 is
risk 7 of the plan, the budget that revision 3 gives the drawn top. Severity is high where the
case breaks a locked row or stops the part, medium where it spends a budget or hides a fault from
a bench, low where it only spends a margin.

Figures are from ``signoff run signoff/nutrex.toml`` of 2026-12-25, with the drawn macro and its
eight leaf cells extracted from their layouts with capacitance, unless the row names another run.
Every bench that instantiates the macro runs its flat extraction, and the loop bench runs the
extracted leaves with the drawn top's own loads (R8). Three figures given without corners are at
tt, ss_cold and ff_hot in that order. ``make sizing`` computes the ideal loop from the kit's
models, and ``make crossings`` runs outside CI on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 34 33

   * - id
     - case
     - severity
     - fix, or the reason for none
     - covered by
   * - J
     - The ZTC device's source junction is forward biased by V_GS and carries a large share of
       the branch, most of it at 105 °C.
     - high
     - A replica junction on node b, one 0.42/2 µm finger with gate and source on sr and its own
       DNW tied to b, cancels k = 0.309 of the junction current (``make sizing``). The ZTC
       device is three 0.48/2 µm fingers, each with its own source strip (doc/failures.md, note 1).
     - ``signoff sim signoff/nutrex.toml op --corner tt --schematic`` gives V(a) = 0.6317 V and
       I_J = 0.335 µA, 6.9 % of the 4.860 µA branch, and ``make sizing`` gives 55 % at 105 °C at
       tt. accuracy gives 1.662, 1.171 and 2.045 % against 4 %.
   * - O1
     - The TC balance lies above the ZTC point, so the junction conducts, and the vertical NPN
       is not in the kit's models.
     - high
     - Junction areas on every device, with the replica and the lower balance point of J. The
       NPN's collector is tied to its base (S1).
     - tceff gives 97.84, 144.1 and 152.3 ppm/°C against 200, which misses the 140 ppm/°C design
       target at ss_cold and ff_hot and the stretch row tceff_100 at all three (signoff/pending,
       stretch-tceff_100, doc/failures.md note 1). ``make crossings`` gives 273.8 ppm/°C at
       ff_res_high and 216.4 at ff_hot_low_supply, open on signoff/pending (crossing-tceff).
   * - O2
     - A pfet_01v8 input pair has no headroom above V(a) at 1.62 V, ss, −40 °C.
     - high
     - pfet_01v8_lvt pair of 32/2 µm a side, drawn in halves as a common centroid, on six tail
       units of 0.45 µA (doc/failures.md, notes 9, 10 and 19).
     - loop gives the tail V_SD in the closed loop over codes 0, 32 and 63 as 0.679–0.708,
       0.265–0.290 and 1.15–1.18 V. The res-low crossing is S2.
   * - O3
     - A start-up that senses node a releases before the loop has gain.
     - high
     - The start-up senses a PMOS copy of the branch current on vg through its own cascode on
       vcas and feeds vbn until that copy passes about 0.4 of its working value (doc/failures.md,
       notes 5 and 20).
     - startup gives the worst t_settle over codes 0, 32 and 63 as 13.01, 13.16 and 14.22 µs
       against 20 µs, inside the 15 µs design target.
   * - O4
     - A start-up or supply bench passes a core that never started.
     - medium
     - The start-up bench's final value is the .op of the same netlist, and it reports the stop
       time when that .op is no working core or a code is off the trim law. The supply bench
       prints idd_ua only while outa is within 7.5–12.5 µA.
     - The fault dead_core_startup fails startup with 60 µs, the stop time, at every corner, and
       dead_core_supply fails supply_current, which prints no idd_ua at tt. ztc_body_to_source
       fails the LVS of ``signoff run signoff/nutrex_ztc.toml``.
   * - O5
     - Mirror matching at gm/ID ≈ 10 makes the gate line 15–18 pF against 8 pF.
     - medium
     - Mirror fingers are pfet_01v8 0.42/10 µm at gm/ID 7.9, and one finger is two trim units
       (S3).
     - loop gives the gate line at code 63 as 35.01, 38.28 and 31.80 pF, nutrex_cvg's five
       plates (25 pF at tt, with the cap corner at ss_cold and ff_hot) included. output_match
       gives 0.2561 % σ at tt over 50 samples, against 0.5 %.
   * - L1
     - The junction is worst at ss, res low, 1.98 V, 105 °C, outside the locked corners.
     - high
     - That crossing is ss_res_low_hot in ``make crossings``.
     - Open. ``make crossings`` gives a source-junction current of 4.247 µA against a drain
       current of 1.988 µA there, and accuracy has no figure, since the reading is not
       trimmable (L2).
   * - L2
     - The res corner reaches the output multiplied by g_m R/(g_m R − 1) and can leave the trim
       range.
     - high
     - The resistor is sized for an untrimmed output below 10 µA at tt, and nutrex.trim raises
       outside 0…63 instead of clamping.
     - function gives 9.716–9.722 µA at code 32 at tt, 11.93–14.37 µA at code 0 and
       7.343–8.763 µA at code 63, and accuracy trims to codes 28, 20 and 43. Open at ss with res
       low, where ``make crossings`` reads 12.852 µA, which needs code 69 (signoff/pending,
       crossing-ss-res-low, doc/failures.md note 13).
   * - L3
     - A .dc temperature sweep can follow the zero-current state.
     - medium
     - accuracy checks every point alive and fails otherwise (nutrex.measure.check_alive).
     - tests/test_measure.py. On the drawn macro with the dead-core patch, accuracy stops at
       every corner, at a point in the zero state at tt and ss_cold and on an untrimmable
       reading at ff_hot (doc/failures.md, note 8).
   * - L4
     - Code 0 or 63 hides an instability or a failed start-up that code 32 does not show.
     - medium
     - loop, startup and function run codes 0, 32 and 63 and print the worst.
     - loop is worst at code 32 at tt, at code 0 at ss_cold and at code 63 at ff_hot, with
       78.24°, 74.48° and 83.41° against 55°. startup is worst at code 63 at every corner (O3, doc/results.md).
   * - L5
     - A model fitted at 27 °C alone, or on α1 alone, misses the sweep's ends by more than 1 %.
     - medium
     - nutrex/model.py carries α1 and α2 from two kit segments of unequal length, the heads
       without TC, the ZTC cell's I_D + I_J and the replica's k·I_J over V at every 1 °C from
       −40 to 105 °C, the OTA's offset and the mirror's ratios every 5 °C, each from block runs
       of the model bench at the same corner with the core extracted.
     - model_agreement gives 0.0009, 0.0009 and 0.0008 % against 1 %. The fault replica_on_a
       (the replica's ring strapped to a in the drawn top, which no block bench sees) moves it to 24.8,
       29.2 and 20.6 %. tests/test_model.py checks the loop, the resistor law and the agreement measure
       on known answers.
   * - B1
     - The junction's 0.3 % budget line needs V_BS far below the balance.
     - high
     - As J. The replica cancels most of the junction current in the output, in place of a
       V_BS below the balance.
     - ``make sizing`` gives a share at 105 °C of 63.7 % at ss, res high, and 46.6 % at ff, res
       low. The runs give no figure for the junction's own 0.3 % line, and accuracy (J) holds
       the whole error.
   * - B2
     - The output stack has 0.52 V at 1.62 V with the outputs at 1.1 V.
     - medium
     - Mirror gm/ID 7.9 and cascodes pfet_01v8 4/0.5 µm per 5 µA.
     - function at ss_cold gives 9.045–9.066 µA with the outputs at 0.2 and 1.1 V, within
       function_corners. The op run of J gives the output cascode V_SD as 0.384 V against a
       V_DSsat of 0.141 V.
   * - B3
     - The reciprocal trim law gives steps of 0.62–1.02 %, and a corner may need more range.
     - medium
     - W_ref(c) = 98 + c units, so a unit is W0/98. A crossing that needs a wider range is
       listed, not met by larger steps.
     - tests/test_trim.py (nutrex.trim.step_pct) and function at codes 0 and 63 (L2). The spread
       from ss with res low to ff with res high is wider than the range and is listed (L2).
   * - B4
     - Unit mismatch and the V_GS shift with code make the trim law itself err.
     - medium
     - One trim unit is half a mirror finger of the same size, the LSB two fingers in series.
     - trim over 30 samples gives 0.6594, 0.5449 and 0.487 % against 1 %.
   * - B5
     - A two-stage OTA with an lvt input and ≥ 75 µS of second-stage g_m does not fit 4 µA.
     - low
     - OTA allowance 6 µA. The one-stage OTA of revision 3 has no second stage.
     - ``signoff run signoff/nutrex_ota.toml`` gives the OTA bench's supply current as 6.12 µA at
       tt with the bench's own 0.5 µA into vbn, against 0.45 µA in place. supply gives 16.52 µA
       in total at tt, against 30 µA and the 20 µA target.
   * - S1
     - With the deep n-well at vdd, the n+ source, the p-well and the DNW form an NPN that is
       forward biased at 105 °C, and no kit model has it.
     - high
     - The ZTC device's DNW is tied to a and the replica's to b, both drawn with their rings, so
       each NPN's collector is its base.
     - LVS of nutrex_ztc matches (``signoff run signoff/nutrex_ztc.toml``), and its block row
       holds the currents of a and b within 2.3e-6 % of the schematic's devices.
   * - S2
     - The OTA's input headroom is smallest at ss, res low, 1.62 V, −40 °C, which no locked
       corner simulates.
     - medium
     - That crossing is ss_res_low_cold in ``make crossings``, with the ota, loop and trimmed
       accuracy benches.
     - ``make crossings`` gives the tail V_SD there as 0.214 V against 0.1 V and an open-loop
       gain of 70.45 dB. Open, since the untrimmed output is 12.56–12.60 µA, over 12.5 µA, and
       startup reports the 60 µs stop time (L2).
   * - S3
     - One mirror finger per trim unit makes the gate line three times its budget.
     - medium
     - One mirror finger is two trim units.
     - loop, as O5.
   * - S4
     - The start-up bench passes a circuit that settles in a wrong state at codes 0 and 63.
     - medium
     - benches/startup_post.py gives every code the stop time unless the code-32 .op is a
       working core's and each code's .op lies within 3 % of the trim law.
     - tests/test_startup_post.py (a dead core, a wrong code-63 state, codes 0 and 63 swapped).
       doc/failures.md, notes 3 and 5, hold the two circuits that showed it.
   * - R1
     - The resistor's TC rests on its head share, and the head's own TC is missing from the
       kit's model.
     - medium
     - 129 res_high_po segments of w = 1, l = 2 µm with heads 29 % of R give α_R = +360 ppm/K
       in ``make sizing``, which also prints TCeff with the heads' unverified TC applied.
     - ``make sizing`` gives 97, 138 and 147 ppm/°C at tt, ss res high and ff
       res low, and 189, 302 and 99 ppm/°C with the heads' −430 ppm/K and +12 ppm/K². The
       kit's model gives the heads no TC, so no simulation checks the second set.
   * - R2
     - Magic extracts res_high_po with l longer by 0.16 µm, so the extracted R moves against
       the schematic.
     - medium
     - layout/devices.res_high_po draws each segment so that Magic's l equals the schematic's
       2 µm. The rref block bench compares schematic and extracted R at −40, 27 and 105 °C.
     - The rref row of ``signoff run signoff/nutrex_rref.toml`` gives 6.1e-10, 3.3e-10 and
       2.1e-10 % against 0.3 %.
   * - R3
     - ext2spice can book the ZTC and replica source junctions on one device, which moves k
       far from its design value.
     - high
     - The sources s of the ZTC device and sr of the replica are separate ports, joined to vss
       only in ip/nutrex.spice, and every finger owns its source strip.
     - tests/test_ztc_junction.py extracts nutrex_ztc with ``signoff extract``, matches its as
       and ps sums per body net to the schematic's within 2 % and prints k = 0.3059.
   * - R4
     - Magic extracts no ps2dn diode from a drawn DNW, so a schematic holding it does not
       match the layout.
     - medium
     - Neither the drawn DNWs nor the schematic have a ps2dn diode, and the comment beside the
       cell says so.
     - LVS of nutrex_ztc, as S1.

   * - R5
     - An OTA sized for f_u ≥ 150 kHz at ff_hot, code 63, crosses over near node b's pole at
       ss_cold, code 0, where β is about six times higher and the gate line lighter.
     - medium
     - Two bounds in place of a window, f_u ≥ 100 kHz at ff_hot, code 63, and f_u ≤ f_b/3 at
       ss_cold, code 0, with C_b ≤ 0.55 pF. The pair is 32/2 µm a side on a 2.8 µA tail, and
       nutrex_cvg's 25 pF sets the dominant pole (doc/failures.md, notes 7 and 19).
     - loop gives f_u over codes 0, 32 and 63 as 262–341, 366–499 and 106–134 kHz, 105.6 kHz at
       ff_hot, code 63. At ss_cold, code 0, its node-b probe gives C_b = 0.174 pF and
       f_b = 6.30 MHz, so f_u is 0.08 f_b. The phase margin is 74.48° at least.
   * - R6
     - The trim switches leak 20 nA into vg at ff_hot, which a one-stage OTA carries as an
       input error of about 0.7 mV.
     - medium
     - Trim switches and pull-ups at L = 0.5 µm, leakage into vg ≤ 4 nA at ff_hot at every code.
     - ``signoff run signoff/nutrex_trim.toml`` gives 0.0015 nA into vg at code 0 and 0.017 nA at
       code 63 at ff_hot, and ``signoff run signoff/nutrex_startup.toml`` 0.0083 nA from vg and
       vbn once released. accuracy at ff_hot gives 2.045 % and 152.3 ppm/°C.
   * - R7
     - While armed, the kick takes vg low through C_vg before vcas falls, so outa peaks at
       several times its final value when the cascodes open.
     - medium
     - The kick pulls vcas down too, through a 0.42/1 µm pull-down beside the 0.42/4 µm one on
       vg. The startup bench prints the peak of outa over its final value, and ``make ramps``
       runs 1 µs, 10 µs and 1 ms supply ramps (doc/failures.md, note 20).
     - startup gives the peak over final as at most 1.528, 1.456 and 1.179. ``make ramps`` on
       the extracted macro meets peak ≤ 2 and t_settle ≤ 15 µs in all 27 cases, with peaks of at
       most 1.635 (doc/startup.md). Open: the pull takes V_SG 102 to 131 mV past its release
       point on the schematic, not the 50 mV asked, since the delay of the sense and the
       inverter sets most of it.
   * - R8
     - Once the top is drawn, the OTA's output and vg are one net, so the loop bench's copy of
       the top must carry nutrex_cvg and the drawn top's own capacitance of vg, a and b.
     - medium
     - The copy wires the extracted leaves, nutrex_cvg included, as ip/nutrex.spice does, and
       adds the drawn top's own capacitance of vg, a and b: the macro's flat extraction less
       the leaves' own, written into benches/loop.sp by design/top_loads.py (``make top-loads``).
       It gives vg 102.1 fF to vdd and 18.2 fF to vss, a 2.8 fF and b 4.4 fF to vss, and 3.3 fF
       between a and b.
     - tests/test_top_loads.py extracts the macro and the leaves with ``signoff extract`` and
       fails when the top's inner nets are not the copy's or a load differs by more than
       0.01 fF, and tests/test_wiring.py when the copy's instances differ from ip/nutrex.spice.
       loop gives 78.24°, 74.48° and 83.41° (R5).
   * - R9
     - An OTA with T0 of 40 dB lets a supply step move vg against its output resistance, about
       4 %/V at the output.
     - low
     - g_m·R_dn·β ≥ 1,600 (64 dB) at every corner and code, at the in-situ vg, which the loop's
       T0 shows.
     - loop gives T0 over codes 0, 32 and 63 as 84.06–84.62, 82.26–83.01 and 78.97–79.03 dB.
       supply_sensitivity gives 0.192, 0.400 and 0.119 %/V against 1 %/V, and
       ``signoff sim signoff/nutrex.toml supply --corner tt,ss_cold,ff_hot`` gives 16.52, 15.80
       and 18.61 µA.
   * - K7
     - The PSRR row rests on a divider of about 400:1 between the gate line's capacitance to
       vdd and to vss, which a strap over bare substrate, the trim switches' junctions or the
       OTA's output can spend.
     - medium
     - C(vg→vss) ≤ 60 fF on the drawn macro, extracted. The gate line runs on met4 over met3
       vdd sheets from each leaf's pin to one bus along the macro's bottom edge and onto
       nutrex_cvg's spine.
     - The row gate_line_to_vss of ``signoff run signoff/nutrex_macro.toml`` gives 30.35 fF
       against 60 fF, 12.1 fF of it inside the leaves. psrr gives 43.37, 42.57 and 42.47 dB
       against the 30 dB stretch row.

Three open items fall outside the cases above. The mirror's LVS merges parallel fingers and
holds their width within 1 %, so it misses the layout fault mirror_centroid_slip. That item is a
``tool:`` row on signoff/pending, and the mirror_ratio row of
``signoff run signoff/nutrex_mirror.toml`` catches the slip (doc/failures.md, note 12). vcas
carries 1.7 % of the supply ripple at 1 MHz at ss_cold against its 0.3 % line, a bound of the
headroom at 1.62 V (note 18). Single mismatch samples of the accuracy bench reach 272 ppm/°C
(note 21), though no row judges them.
