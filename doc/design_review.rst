Design review
=============

The table has one row for each case found in the plan. J, O1–O5, L1–L5 and B1–B5 come from
its first reading, S1–S4 from its second and R1–R4 from revision 2. Severity is high where the
case breaks a locked row or stops the part, medium where it spends a budget or hides a fault from
a bench, low where it only spends a margin. Figures are from the schematic, made by
``signoff run signoff/nutrex.toml`` in ``.ci/run`` on a clean clone (2026-12-24), unless the row
names another run.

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
     - None yet. Attempt 1 (smallest shared source, L = 2 µm) is in doc/failures.md, note 1.
       Attempts 2 and 3, the replica junction on node b and a lower balance point, are not
       measured yet.
     - ``make sizing`` at tt gives a share of 8.7 % at 27 °C and 45.6 % at 105 °C. The op bench at
       tt gives I_J = 0.465 µA, 9.5 % of the branch (README). Accuracy and tceff are on
       signoff/pending.
   * - O1
     - The TC balance lies above the ZTC point, so the junction conducts, and the vertical NPN
       is not in the kit's models.
     - high
     - Junction areas on every device. The NPN is shorted collector to base (S1). The junction
       share as J.
     - accuracy at tt gives 17.02 % and 1400 ppm/°C (limits 4 % and 200 ppm/°C).
   * - O2
     - A pfet_01v8 input pair has no headroom above V(a) at 1.62 V, ss, −40 °C.
     - high
     - pfet_01v8_lvt pair and tail, the pair in weak inversion so that the tail stays saturated.
     - loop at ss_cold gives the tail V_DS as 0.3195–0.3413 V over codes 0, 32 and 63. The
       res-low crossing is S2.
   * - O3
     - A start-up that senses node a releases before the loop has gain.
     - high
     - The start-up senses a PMOS copy of the branch current on vg, through its own cascode on
       vcas (doc/failures.md, note 5).
     - startup at the three corners and codes 0, 32 and 63. The worst t_settle is 19.62 µs
       (ss_cold, code 0), against 20 µs.
   * - O4
     - A start-up or supply bench passes a core that never started.
     - medium
     - The start-up bench's final value is the .op of the same netlist, over ≥ 60 µs. The supply
       bench prints idd_ua only while outa is within 7.5–12.5 µA.
     - Faults ztc_body_to_source (fails function_tt) and dead_core_startup (fails startup).
       dead_core_supply is a listed miss on signoff/pending.
   * - O5
     - Mirror matching at gm/ID ≈ 10 makes the gate line 15–18 pF against 8 pF.
     - medium
     - Mirror finger pfet_01v8 0.42/10 µm at gm/ID ≈ 7.9, two trim units a finger (S3).
     - loop gives the gate line at code 63 as 9.596, 9.929 and 9.128 pF (tt, ss_cold, ff_hot)
       against 10 pF. match gives σ(A − B) = 0.2648 % at tt over 50 samples.
   * - L1
     - The junction is worst at ss, res low, 1.98 V, 105 °C, outside the locked corners.
     - high
     - That crossing is in ``make crossings``.
     - Not run yet. ``make crossings`` will show it (signoff/pending, key crossings).
   * - L2
     - The res corner reaches the output multiplied by g_m R/(g_m R − 1) and can leave the trim
       range.
     - high
     - The resistor is sized for an untrimmed output below 10 µA at tt, so that the corners
       land inside the range. nutrex.trim raises outside 0…63 instead of clamping.
     - function at the three corners gives 12.42–13 µA at code 0 and 7.647–7.938 µA at
       code 63. accuracy trims the corners to codes 30, 18 and 47. tests/test_trim.py reads
       beyond both ends. The crossings are not run yet (``make crossings``).
   * - L3
     - A .dc temperature sweep can follow the zero-current state.
     - medium
     - accuracy checks every point alive and fails otherwise (nutrex.measure.check_alive).
     - tests/test_measure.py and tests/test_accuracy.py. The dead-core patch does not fail
       accuracy, because ngspice's op finds the live state. It is a listed miss
       (doc/failures.md, note 8).
   * - L4
     - Code 0 or 63 hides an instability or a failed start-up that code 32 does not show.
     - medium
     - loop, startup and function run codes 0, 32 and 63 and print the worst.
     - loop gives the worst phase margin as 77.35° (ff_hot, code 63), against 55°. Start-up as
       O3.
   * - L5
     - A model fitted at 27 °C alone, or on α1 alone, misses the sweep's ends by more than 1 %.
     - medium
     - The model carries α1, α2, the heads, the junction law and the ZTC device's I(V, T).
     - Not run yet. The model bench will show it (signoff/pending, key model-bench).
   * - B1
     - The junction's 0.3 % budget line needs V_BS far below the balance.
     - high
     - As J.
     - ``make sizing`` at ff, res low, gives a share of 37.9 % at 105 °C (doc/failures.md, note 1).
   * - B2
     - The output stack has 0.52 V at 1.62 V with the outputs at 1.1 V.
     - medium
     - Mirror gm/ID ≈ 7.9 and cascodes pfet_01v8 4/0.5 µm per 5 µA in moderate inversion.
     - function at ss_cold gives 9.421–9.442 µA with the outputs at 0.2 and 1.1 V, which meets
       function_corners.
   * - B3
     - The reciprocal trim law gives steps of 0.62–1.02 %, and a corner may need more range.
     - medium
     - Wu = W0/98. A crossing that needs a wider range is listed, not met by larger steps.
     - tests/test_trim.py (nutrex.trim.step_pct). Function at codes 0 and 63 as L2. The
       crossings are not run yet (``make crossings``).
   * - B4
     - Unit mismatch and the V_GS shift with code make the trim law itself err.
     - medium
     - One trim unit is half a mirror finger of the same size, the LSB two fingers in series.
     - trim over 30 samples gives 0.4723, 0.4906 and 0.402 % (tt, ss_cold, ff_hot), against 1 %.
   * - B5
     - A two-stage OTA with an lvt input and ≥ 75 µS of second-stage g_m does not fit 4 µA.
     - low
     - OTA allowance 5 µA.
     - supply at tt gives 15.44 µA, against 30 µA.
   * - S1
     - With the deep n-well at vdd, the n+ source, the p-well and the DNW form an NPN that is
       forward biased at 105 °C, and no kit model has it.
     - high
     - The DNW is tied to node a, so the NPN's collector is its base and what it collects
       returns to node a.
     - Not run yet. LVS of nutrex_ztc will show the tie in the drawn cell.
   * - S2
     - The OTA's input headroom is smallest at ss, res low, 1.62 V, −40 °C, which no locked
       corner simulates.
     - medium
     - That crossing is in ``make crossings``, with the OTA's bench and the trimmed accuracy bench.
     - Not run yet. ``make crossings`` will show it.
   * - S3
     - One mirror finger per trim unit makes the gate line three times its budget.
     - medium
     - One mirror finger is two trim units.
     - loop, as O5.
   * - S4
     - The start-up bench passes a circuit that settles in a wrong state at codes 0 and 63.
     - medium
     - benches/startup_post.py fails unless the code-32 .op is a working core's and each
       code's .op lies within 3 % of the trim law.
     - tests/test_startup_post.py (a wrong code-63 state, a dead core). doc/failures.md,
       notes 3 and 5, hold the two circuits that showed it.
   * - R1
     - The resistor's TC rests on its head share, and the head's own TC is missing from the
       kit's model.
     - medium
     - α_R is computed from the model and the drawn w and l. Heads stay ≤ 30 % of R. The sizing
       script prints TCeff with the head's unverified TC applied.
     - Not run yet. ``make sizing`` and the rref block bench will show it.
   * - R2
     - Magic extracts res_high_po with l longer by 0.16 µm, so the extracted R moves against
       the schematic.
     - medium
     - The rref block bench compares schematic and extracted R at −40, 27 and 105 °C within
       0.3 %.
     - Not run yet. The rref block row, extracted, will show it.
   * - R3
     - ext2spice can book the ZTC and replica source junctions on one device, which moves k
       far from its design value.
     - high
     - The replica's source and gate are on their own port sr, joined to vss only in the top
       cell. A test sums as and ps per body net of the extracted devices.
     - Not run yet. The as/ps test on ``signoff extract`` will show it.
   * - R4
     - Magic extracts no ps2dn diode from a drawn DNW, so a schematic holding it does not
       match the layout.
     - medium
     - The drawn cell and its schematic agree, and the choice is written beside the cell.
     - Not run yet. LVS of nutrex_ztc will show it.
