Design review
=============

The plan for og_vref (the architecture) was reviewed once before any cell was built. Three reviewers
read the requirements and the plan, each looking for one kind of failure, and every finding was shown
with kit simulations or hand calculation and fixed in the plan. No limit was eased. Each finding is
tracked by the test, signoff row or run that covers it, or by the step in the architecture's order of
work that will build that cover. At present og_pnp8 is the only cell built, in both units
(og_pnp8_w3p40 and og_pnp8_w0p68), with its xschem schematics, its layout, the centroid check and
the project rows ptat_ratio and dvbe_sigma. A row stands in the pending list while its item fails.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 3 17 22 8 24 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - R2/R1 was taken from the VEB slope at a constant current.
     - At R2/R1 = 10.7 an ideal-loop core drifts 81 to 84 ppm/K at every corner.
     - serious
     - The tool solves I(T) = ΔVBE/R1(T) and picks R2/R1 by the smallest box drift (the architecture,
       section Core).
     - The slope of VEB at PTAT bias, which the ratio rests on, is tested against an ngspice sweep
       (hand figures, within 0.05 mV/K). Step 2 adds the tool test of R2/R1 and drift against an
       ideal-loop sweep and the core_drift row.
   * - 2
     - A single-stage amplifier drove the source gates from an output referred to VSS.
     - The core gives 28.0 to 31.0 dB of PSRR at 1 kHz and drifts 76 to 135 ppm/K.
     - serious
     - The gates are driven from VDD's side through a PMOS master, the loop gain is at least 80 dB and
       each block has 57 dB of PSRR.
     - Step 2, with the core_psrr and core_balance rows and the loop-gain bench.
   * - 3
     - The amplifier output cannot reach the source gates at ff and 125 °C.
     - The output stops at 1.73 V, VA − VB is −24 mV and VREF is 1.489 V.
     - serious
     - The drive of finding 2, and a headroom check of every stack at ff and 125 °C and at ss and −40 °C.
     - Step 2, with the core_balance row at every corner and the tool's headroom test. The row is
       also run at the corner crossings in step 5.
   * - 4
     - The sigma budget understated M2 and the current sources and left out the amplifier load.
     - M2 moves VREF by −4.25 mV per +0.5 % (the plan had 1.5 mV), and the root sum is 8.0 to 8.9 mV
       against a 7 mV target.
     - serious
     - Every sensitivity comes from the loop equations, M2 is held to 0.2 % and the amplifier load stays
       inside its 0.5 mV (the architecture, section Budgets).
     - Step 2, with the sensitivity tests against perturbation runs and the per-part sigma benches, and
       the sigma row in step 4.
   * - 5
     - ptat_ratio rejected every W0p68 array and was checked at nominal current only.
     - The W0p68 ratio ΔVBE/(VT ln 8) is 1.037 to 1.054 at 27 °C and 1.066 at ff and 125 °C.
     - serious
     - The ratio is judged on ΔVBE/(nF VT ln 8) at each corner's current, with nominal windows of 120 nA
       to 6.4 µA (W3p40) and 120 nA to 0.64 µA (W0p68).
     - The ptat_ratio row, for both units at both ends of each derated window at every corner, and
       the tool's window test (W0p68 rejected at 0.7 µA and accepted at 0.6 µA, W3p40 rejected at
       6.5 µA and accepted at 6.3 µA, both rejected at 110 nA).
   * - 6
     - The start-up row passed a core that never starts.
     - A zero-current core settles at VREF = −1.1 nV, which lies within 1 % of its own final value.
     - serious
     - VOUT is judged against the same corner's operating point and 1.15 to 1.35 V, after a fast and a
       slow ramp.
     - Step 2, with the startup row and the no_startup fault.
   * - 7
     - The pending rule and the step order made CI fail in steps 2 and 3.
     - seven_q2 was to land with og_core, two steps before the og_vref drift bench that it must fail.
     - moderate
     - A row stands while its item fails, seven_q2_core fails core_drift, and a project row is written
       in the landing that meets it.
     - The pending list now. Each project row is written in the landing that meets it.
   * - 8
     - ngspice drops the body temperature coefficient of res_xhigh_po.
     - The kit's xhigh_po reads 147.3 kΩ at −40, 27 and 125 °C, while the card (−2.47e-3/K) and the
       silicon fall by about 40 % from −40 to 125 °C.
     - serious
     - R1 and R2 are res_high_po, and xhigh_po is used only where its coefficient enters no figure.
     - Step 2, with the core resistors on res_high_po and a tool test that rejects xhigh_po for R1 and
       R2.

Second review
-------------

A second reading of the architecture and the specification raised four more cases. They come from
reading the plan alone, and none of them has been simulated here. None of the parts
concerned (og_buffer, the error amplifier of og_core and the IBIAS leg) is built yet.

Buffer phase margin at light load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer_pm row checks only the 10 kΩ and 20 pF load, which hides the least stable state. With
10 kΩ to VSS at 1.23 V the output PMOS carries about 123 µA, and without the resistor it carries the
5 µA quiescent current. Its gm then falls about 5 times by square law and more in weak inversion, and
the output pole gm/20 pF falls with it. A two-pole loop that just meets 50° when loaded has its output
pole at 0.91 of the unity-gain product. With 20 pF and no resistor the pole drops to 0.18 and the
margin is about 24°. The current, drift and sigma rows are DC figures, so they pass even if the buffer
rings. This case is serious.

The buffer must hold a phase margin of at least 50° with its input at the VREF level for three loads
(10 kΩ to VSS with 20 pF, 20 pF alone, and no load), and buffer_pm gates the worst of them. The buffer
is not built yet. It comes with its stability bench in step 3, and the buffer_pm row with the three
loads is written in the landing that meets it. The case has not been simulated here.

Level shift of the error amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The option of equal resistors R3 above nodes A and B turns current-source mismatch into amplifier
offset. An NMOS pair needs about 1.2 V at its inputs and VEB is 0.68 V, so I·R3 is about 0.5 V. With M2
0.2 % above M1 (the budget's one sigma) the two R3 drops differ by 1 mV, which acts as amplifier
offset and moves VREF by 10.6 mV. The sensitivity to M2 becomes about 61 mV/% instead of 8.5, which
gives 12 mV from M2 alone and about 14 mV in total against the sigma limit of 10 mV. This case is
serious, because the area search would favour the smaller NMOS pair.

The R3 option is removed from the search, and the error amplifier keeps its PMOS input pair. The
amplifier is not built yet. It comes with og_core in step 2, where the sensitivity tests against
perturbation runs and the per-part sigma benches cover it, and the sigma row covers og_vref in step 4.
The case has not been simulated here.

Handover of the buffer input pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer's input pairs hand over inside the temperature range, so their mismatch adds a drift that
no row sees. At −40 °C the NMOS threshold is about 0.1 V higher and the NMOS pair loses its tail
current near VREF = 1.23 V, while at 125 °C it is fully on. With offsets of +4 mV on the PMOS pair and
−3 mV on the NMOS pair, the buffer's offset moves from 4 mV cold to 0.5 mV hot. That is 3.5 mV, or
17 ppm/K over 165 K, which takes the budgeted 33 ppm/K to 50 against the limit of 40. The drift row
runs without mismatch and the sigma row at 27 °C only. This case is serious.

A project row must hold the drift of og_vref at or below 40 ppm/K on fixed-seed mismatch samples, each
swept over −40 to 125 °C, and the tool's drift budget must carry the buffer's offset drift. Sizing the
buffer so that one pair alone carries VREF at every temperature and corner removes the term at its
source. Neither cell concerned is built yet. og_buffer comes in step 3, and the new row is written with
og_vref in the step 4 landing that meets it. The case has not been simulated here.

Definition of IBIAS
~~~~~~~~~~~~~~~~~~~

IBIAS is a pin of both og_core and og_buffer, but the plan gives it no type, direction or value.
Either cell can therefore be signed off with a bias that the other does not deliver, and the core's
current moves from 0.675 to 1.56 times nominal over the corners. This case is moderate.

IBIAS is a stated multiple of I, sourced by a cascoded PMOS leg in og_core into an NMOS diode in
og_buffer, and the leg is counted in the current budget. The buffer benches are driven with each
corner's core current (0.675 to 1.56 times nominal), and swing and buffer_pm are repeated on og_vref.
The leg is not built yet. It comes with og_core in step 2, the buffer benches with og_buffer in
step 3, and the swing and buffer_pm runs on og_vref in step 4. The case has not been simulated here.
