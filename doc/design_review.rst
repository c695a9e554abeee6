Design review
=============

Before any design work, the design of INT1 and DAC1 on SKY130 was read for faults in ordinary operation,
at limits and mode changes, and against the budgets. Each fault that could be
shown with numbers is listed below with the failing case, its severity, the fix adopted in the design and
the test or run that covers it. No limit of the specification was changed. The status column tells you
whether the covering test exists yet.

Equation and table numbers refer to section 9.2.2 of the thesis chapter "Switched Current Micropower 2nd
Order Sigma-Delta A/D Converter". I is the unit current of 5 uA, N = 4 is the internal dynamic range of
INT1 and k is the unit count of OTA3.

.. list-table:: Faults found before design work
   :header-rows: 1
   :widths: 4 26 8 24 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - With Δv read as I_D/g_m, the stack of Table 9.1 (0.75 + 0.55 + 0.2 + 0.3 V of overdrive, doubled)
       needs about 3.6 V before any signal swing. An ``nfet_g5v0d10v5`` at ss and 85 C reaches
       I_D/g_m = 0.75 V only at V_GS = 2.02 V.
     - serious
     - Δv is read as V_GS - V_T, which is about 2 I_D/g_m, and g_ms = I/Δv_s for a pair whose tail
       current is I.
     - A unit test sizes Table 9.1 at ss_cold and asserts that the stack plus the N I swing fits in 3.0 V,
       and that C and I come within 5 % of 0.15 pF and 3.18 uA at 27 C.
     - Partly built. ``test_chapter_figures_at_27_c`` (C and I within 5 % at 27 C) and
       ``test_overdrive_is_vgs_less_vt`` pass. With Table 9.1's overdrives the OTA output stack fits
       3.0 V at ss_cold, but the storage node stack misses it by 0.73 V because it carries the memory
       device's V_GS at N I. The sizing study records this.
   * - R2
     - C in eqs 9.8 to 9.14 is the storage per unit g_ms. Built as the whole storage of a copier with
       G = 4 g_ms, it gives a noise bandwidth 4 times larger, and the SNR at tt falls by about 6 dB
       (70.7 to 64.7 dB), which fails rows snr_thermal and snr_prediction.
     - serious
     - The sizing tool writes the physical storage C_s = C G / g_ms and uses τ = C_s / G both in the
       settling model and in ``bigcopier size --check``.
     - A unit test compares the tool's sampled noise of one copier with .noise of the same copier at tt,
       within 1 dB.
     - Built on the whole block (design review T4). ``test_noise_model_against_the_bench`` holds the noise bench's
       SNR to ``size --check`` within 1 dB at tt, ss_hot and ff_cold; the runs differ by 0.07, 0.14 and 0.01
       dB.
   * - R3
     - In .op a held storage node sits at 0.117 V instead of its tracked 1.5 V (off switch, 150 fF, tt),
       so .noise and .ac would run the held copier and OTA3 at a bias that does not occur in operation.
     - serious
     - The .noise and .ac benches pin each held node to its tracked value through a 1 GH bench inductor,
       print both voltages and stop when they differ by more than 10 mV.
     - The noise bench at tt prints the held gate voltage from .op beside its value at the end of the
       track phase in a transient.
     - Built. The noise bench pins the held storage through 1 GH, prints the held and tracked gate voltages and stops
       beyond 10 mV. At tt the tracking storage sits 0.08 mV from its tracked value
       (``test_noise_bench_pins_the_held_storage``), and ``tests/test_bench_post.py`` holds the check at 9.9
       and 10.1 mV.
   * - R4
     - INT1 alone is a lossless integrator. An offset of 1.5 % per period reaches 4 I within 267 periods,
       so an open-loop start-up, mirror or ripple transient measures a clipped or drifting state, and
       settle_us has no final value.
     - moderate
     - Transient benches close INT1 in a first-order loop with a bench comparator. The start-up bench
       reads the supply current, the bias gates, the common mode of the summing nodes and the mean of the
       bit stream, with the storage started at 0 V and at VDD. The mirror step lasts one period.
     - The start-up bench at ss_hot on the extracted netlist prints the differential state at 20 us for
       both initial conditions.
     - Built on the schematic. The supply, mirror and start-up benches and the settling bench's growth
       runs close INT1 in the bench loop, and the start-up bench prints each run's peak state
       (``peak_state_low``, ``peak_state_high``). It runs at tt, ss_hot and ff_cold in ``signoff run``. The
       extracted netlist waits for the layout.
   * - R5
     - A pair holding the loop's peak state of 3.2 I of a 4 I tail keeps 0.67 of its balanced gm, so a
       copier sized for 6.91 time constants settles only to 0.97 %. A settling row stepped from rest sees
       0.976 of gm and passes.
     - serious
     - Settling is sized at the smallest gm of the window, and the settling bench also steps from a held
       state of 3.2 I. The row takes the worse of the two cases.
     - The settling bench at ss_hot with INT1 preloaded to 3.2 I and a full-scale step.
     - Built on the schematic. The settling bench steps into 3.2 I as row S2 asks and reads 0.634 % at ss_hot on the
       frozen native pair (1.708 % on the folded pair before it). It has not run on the extracted netlist (V1).
   * - R6
     - The gate side of the stack binds at ss, -40 C and 3.0 V, where a PMOS needs 0.22 V to 0.25 V more
       V_GS than at 85 C, and no device table covered that pair. The sweep also stopped at 3.3 V, while
       ff_cold runs at 3.6 V.
     - serious
     - Tables are built at five process and temperature pairs with VGS and VDS swept to 3.6 V. A lookup
       outside the grid or at a corner with no table stops with an error.
     - ``bigcopier size --check`` at ss_cold prints the stack margin at N I, and a unit test shows that a
       missing table or a lookup at 3.7 V exits non-zero.
     - Partly built. The tables cover all five pairs with VGS and VDS to 3.6 V, and
       ``test_lookup_command_errors`` and ``test_grid_edges`` pass (a missing table, a lookup at 3.7 V and
       a step past each grid edge stop). The stack margin at ss_cold belongs to the sizing tool, which is
       not built yet.
   * - R7
     - Signoff plants each fault in a copy of the project. An installed or editable ``bigcopier`` package
       runs the original code there, so the tiler faults draw all units and rings and no fault is caught.
     - serious
     - Make and the benches run ``PYTHONPATH=src python3 -m bigcopier``, and CI does not install the
       package.
     - A unit test applies the OTA3 patch to a temporary copy, runs ``make compile`` there and counts one
       unit fewer in the copy's layout.
     - Partly built. A unit test applies a patch that changes one unit's finger count in a temporary copy,
       runs ``make compile`` there and shows that the copy's netlist and layout changed while those of the
       original did not. The OTA3 patch test waits for the tiler.
   * - R8
     - Removing one guard ring around an NMOS array leaves its bodies tied through the other rings, so LVS
       still matches. A unit dropped from the unit list that the netlister and the tiler share leaves both views equal. At
       k = 16 one unit moves the scale by 3.2 %, and a design with a scale error of +1.5 % then still ends
       inside 2 %.
     - serious
     - The guard_ring patch removes all rings in the tiler, and the rings are the only body ties of the
       block. The OTA3 patch acts in the tiler after the unit list is shared with the netlister. k is
       chosen so that one unit moves the scale by more than 2 % at each corner.
     - ``signoff run --only faults`` on the built block, and the design notes giving k and the scale
       error of one missing unit.
     - Not built yet. The run will be carried by the signoff faults once the array compiler has its
       tiler.
   * - R9
     - At 85 C and m = 0.85 the chapter's C = 0.15 pF gives 69.96 dB by eq 9.14, which misses the 70 dB
       row even with a perfect prediction.
     - serious
     - The minimum-C optimisation targets 70 dB at 85 C plus a stated margin. The chapter's figures serve
       only as a check of the coded equations.
     - A unit test runs ``bigcopier size --check`` at ss_hot with C = 0.15 pF and expects 69.96 dB.
     - Built. ``test_chapter_storage_misses_70_db_at_85_c`` prints 69.96 dB.
   * - R10
     - With I fixed at 5 uA, 71.5 dB at ss_hot needs C = 0.239 pF and Δv_s = 0.709 V. Such a copier
       needs the whole settling window, with nothing left for the conveyor pole, the switch resistance or
       the wiring.
     - serious
     - Noise, settling and headroom are solved as one optimisation at the worst corner, and the sizing
       report states the margin of each. A row that does not close stays in the pending list with its
       best figure.
     - The sizing report, listing the three margins at each corner and crossing.
     - Built. ``bigcopier size`` reports the margin of noise, settling, headroom, supply and the
       conveyor at every corner and crossing. No point closes at I = 5 uA, and rows snr_thermal and
       settling_error carry the best figures.
   * - R11
     - Seven benches at three corners plus two Monte Carlo rows of 40 samples make 101 runs, about
       33 minutes at the first budgets, which brought the serial CI total to 63 minutes against a limit of
       60 minutes.
     - serious
     - The budget counts benches times corners plus samples. The Monte Carlo benches are short (.ac
       ripple and a one-period mirror), and each issue that adds a bench prints its measured time.
     - ``time signoff run signoff/int1_sky130.toml`` on a two-core machine, recorded in the CI budget
       table.
     - Not built yet. The figures will go into the CI budget table once the benches exist.
   * - R12
     - The core current of 75 uA plus the 15 uA of the other branches already makes up the whole 90 uA
       limit, and the 5 uA reference branch counts within the 15 uA. Four bias branches at I would give
       100 uA.
     - moderate
     - Each branch is listed with its current at each corner, with at least 3 % margin at ff_cold.
     - The supply bench at ff_cold and the branch list of the sizing report.
     - Partly built. The sizing report lists every branch at every corner (85.1 uA at ff_cold,
       5.5 % under 90 uA). The supply bench is not built yet.

Second review
-------------

A second reading of the specification, without simulation, found three more cases. Each of them holds for
the design as written. Their fixes are part of the design, and the rows are kept in the pending list until
the covering test or run passes.

.. list-table:: Cases found in the second reading
   :header-rows: 1
   :widths: 4 26 8 24 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - S1
     - A steady input plus the current of DAC1 cancels over the two phases. Let OTA2 hold 0 while a
       constant net current x enters the summing nodes. In phi1 OTA1 tracks and stores -x. In phi2 OTA2
       sees x - x and stores 0, so the state does not grow by x per period. Reversing the copier polarity
       gives 2x per period instead, which turns the loop swing of 3.2 I into 6.4 I, beyond N I = 4 I.
     - serious
     - Inside the block the input and DAC1 reach the summing nodes in phi1 only, and in phi2 they are
       steered to a low-impedance dump node. The block description states the timing rule that dp and
       dn change only during phi2 and that outp and outn are valid at the end of phi1. The benches drive
       a continuous input. The thesis chapter also connects DAC1 to the integrator on clock phase 1 only
       (section 9.2.2).
     - A transient bench with a continuous DC input of 0.1 I and the DAC data held for a period checks
       that the state grows by 0.1 I per period. It runs on the INT1 netlist from the array compiler and
       is part of the supply and settling benches.
     - Netlist timing built: ``test_summing_nodes_get_the_current_in_phi1_only`` reads the input's and DAC1's gate
       and dump currents in phi1, phi2 and the gap. The settling bench's growth check runs the bench loop at
       0.1 I DC and refuses its figure when a period's growth misses 1.1 I or -0.9 I by more than 2 %. With
       the input in both phases it reads no positive scale, and its step runs start at 0.98 I in place of
       1.35 I, so the bench refuses the case (``input_both_phases`` in ``tests/test_timing_cases.py``).
   * - S2
     - The settling bench steps away from the state of 3.2 I. Stepping outward from a held 3.2 I asks
       4.2 I of a 4 I tail, so both the run at 2.048 MHz and the fs/16 reference clip and the error reads
       near zero. Stepping inward ends at 2.2 I, where a square-law pair keeps 0.87 of its balanced gm
       rather than 0.67. A design that reads 0.1 % there (6.9 time constants) has only 5.3 time constants
       when it settles into 3.2 I, which gives about 0.5 % error.
     - serious
     - The settling bench steps from 2.2 I into 3.2 I in both polarities, with the current of DAC1
       counted in the step, and checks that the fs/16 run reaches the expected unclipped state. This
       replaces the step from a held 3.2 I of row R5.
     - The settling bench.
     - Built on the schematic. The settling bench steps by 1.85 I from 1.35 I into 3.2 I in both polarities and stops
       when a reference run misses 1.35 I or 3.2 I by more than 2 %. It has not run on the extracted netlist
       (V1).
   * - S3
     - The crossings are run only with the shortest bench (ripple, an .ac run with the held nodes
       pinned), which cannot see what they are meant to test. Pinning removes the leakage droop of
       ff_hot_low. At ss_cold the headroom binds at a large stored signal, which ripple does not apply.
       ss_hot_fastpassive has the lowest storage C at 85 C and the worst thermal noise, which ripple does
       not measure. With the storage varying by 10 % either way, 70.5 dB at ss_hot becomes about 69.6 dB
       there.
     - moderate
     - Once per release, outside CI, the bench of each binding row runs at all four crossings against the
       locked limits, and each miss is listed in the pending list.
     - The release crossing run.
     - Not built yet, listed in the pending list under ``release2:crossings``.

Review of the changed design
----------------------------

The design as changed for rows S1 to S3 was read once more by a further reviewer, and five faults were found
(R13 to R17). Each row below gives the fix adopted in the design and the test or run that covers it, and no
limit of the specification was changed.

.. list-table:: Faults found in the changed design
   :header-rows: 1
   :widths: 4 26 8 24 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R13
     - The outputs are valid from the end of phi2 and dp and dn can change at any time in phi2, so the
       earliest a comparator on outp - outn can move DAC1 is one period late. The first-order bench loop
       then reaches 3.5 I at a DC input of 0.85 I, against 1.8 I without the delay. At zero input it falls
       into a limit cycle of period 6, and the start-up never settles. The second-order loop of the thesis
       chapter becomes unstable, with poles at 1.19.
     - serious
     - dp and dn can change only while phi1 is low, and the dump node is selected for as long as phi1 is
       low. A comparator on the output latches at the falling edge of phi2 and must settle within the
       non-overlap gap. In the full modulator the comparator can instead read the phi1 copier of INT2 and
       latch at the start of phi2.
     - The growth check of the settling bench and the start-up bench, both run in the bench loop. They
       print the peak of the state, which is expected to be at most about 2 I at a DC input of 0.85 I.
     - Netlist timing built: the input and DAC1 go to the dump whenever phi1 is low
       (``test_summing_nodes_get_the_current_in_phi1_only``), and
       ``test_outputs_hold_from_the_end_of_phi2_through_phi1`` holds the output's drift in that window under
       0.1 % of a period's step. The bench comparator latches in the 2 ns after phi2 falls. A comparator that
       latches halfway through phi1 fails the growth check at 221 % (``data_in_phi1``), and one that latches
       just after phi2 rises drives the supply bench's peak state at 0.85 I DC to 3.2 I against 1.81 I
       (``latch_in_phi2_supply``), both in ``tests/test_timing_cases.py``. The start-up bench does not see
       the delay, because the delayed loop cycles +, +, -, - at zero input, whose 16-period mean is zero
       (``latch_in_phi2``, a listed miss).
   * - R14
     - At a fixed I the SNR scales as C_s Δv_s² / T. The combined models have a ute of -1.2 to -1.5 for
       the nfet and -1.2 to -2.1 for the pfet, and Δv_s² therefore falls faster than T as the temperature
       drops. Mobility times oxide capacitance is 12 to 14 % higher at ff than at ss, and low passives cost
       about 0.9 dB. A design that reaches 71.5 dB at ss_hot gives only about 69 to 70 dB at ff_cold, which
       is a CI corner.
     - serious
     - Noise is solved at the worst of all corners and crossings, which is expected to be ff_cold. The
       reasons given in the crossing table were corrected.
     - The margins of the sizing tool at each corner and crossing, and the noise bench at ff_cold.
     - Partly built. The sizing tool solves noise at every corner and crossing; the noise bench at
       ff_cold is not built yet.
   * - R15
     - Because OTA2 copies the value held by OTA1, the state after one period carries the errors of both
       copiers. A design that meets its budget of 0.1 % in each half phase reads about 0.2 % of the step.
       A start state that is reached by integration adds the errors of the earlier periods as well.
     - serious
     - The start state is preloaded with the slow clock in each run. Each half phase is measured alone
       while the other half phase runs at its fs/16 length.
     - Two runs of the settling bench at each corner, one for each half phase.
     - Built. The settling bench runs each half phase alone with the other at its fs/16 length, against a reference
       with both at fs/16.
   * - R16
     - At an input of 0.85 the loop enters states of 3.0 I and above with steps of 1.62 I to 1.85 I,
       starting from 1.43 I or less. A bench step of I loads the conveyor less than the loop does, and a
       conveyor can then stay linear in the bench while it slews in the loop.
     - moderate
     - The settling bench steps by 1.85 I from 1.35 I into 3.2 I in both polarities. The sizing tool
       checks the range of the conveyor for that step.
     - The settling bench, and the largest step into the largest state as given by the loop study.
     - Built. The settling bench steps by 1.85 I, and the sizing tool checks the conveyor bias against it.
   * - R17
     - When the DAC data alternate, the growth read over two periods cancels the +I and -I of DAC1. A
       DAC1 connected in both phases, in phi2 only or with dp and dn swapped then reads 0.2 I in each
       case. Because the growth is read at the output, the 2 % tolerance also has to absorb the output
       scale error.
     - moderate
     - The growth of each period is divided by the scale from the mirror bench and must be 1.1 I or
       -0.9 I within 2 %.
     - The growth check of the settling bench.
     - Built. The settling bench runs the bench loop at 0.1 I DC after its step runs, divides each
       period's growth by the scale of one period of +I and of -I, and refuses its figure beyond 2 %.
       On the schematic it reads 1.59 %, 1.48 % and 1.83 % at tt, ss_hot and ff_cold. DAC1 in both
       phases (112 %), DAC1 in phi2 only, and dp and dn swapped (both runs run away, so no scale or no
       common loop is read) are refused (``tests/test_timing_cases.py``).

Review of the sizing model
--------------------------

The sizing tool adds a model of INT1 of the project's own (the storage and output stacks, the supply
rule, the conveyor check) and two measurement rules of the loop study. One fresh reviewer read these
additions with the specification's limits and the design description, and worked short numpy
calculations on the device tables. The model was changed for Q1, Q2, Q4, Q5 and Q7, and the frozen design
and the figures of the sizing study were made again after the change, which cost about 1 dB of the best
noise figure.

.. list-table:: Faults found in the sizing model
   :header-rows: 1
   :widths: 4 26 8 24 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - Q1
     - The storage node hangs below the summing node through the conveyor's common-gate device, and the
       summing node below VDD through the OTA's PMOS cascode and source. The storage node stack counted
       only one PMOS overdrive above the storage node, which left out the PMOS cascode (0.33 V at ss_hot)
       and turned a margin of 0.084 V into about -0.30 V.
     - serious
     - The storage node stack carries the conveyor device, the PMOS cascode and the PMOS source above the
       storage node.
     - ``test_storage_node_stack`` writes the sum out at ss_cold and ss_hot.
     - Built.
   * - Q2
     - With the gates' common mode held, the tail node rises when the pair unbalances (0.10 V at ss_hot
       and 3.9 I), so the on device's gate sits higher than the model's tail at its saturation voltage.
     - moderate
     - The stacks take the on device at N I and the off device at I / 20 with the gates' common mode held,
       and add the tail's rise.
     - ``test_storage_node_stack`` includes the rise.
     - Built. The memory VSB stays at the grid value of 0.25 V, so the body effect of the risen tail is
       not followed.
   * - Q3
     - The storage node stack binds at ss_hot (3.04 V) rather than at ss_cold (2.65 V), because the on
       device's overdrive at N I lies above the point where V_GS stops falling with temperature. A check at
       ss_cold alone would pass points about 0.39 V over the supply.
     - moderate
     - None needed in the tool, which holds headroom at every corner and crossing. The sizing study states
       that the stack binds at ss_hot.
     - ``test_storage_node_stack`` at ss_hot and ss_cold.
     - Built.
   * - Q4
     - The supply drift used the PMOS source's g_ds / I_D at VDS = 1 V, while the stack leaves it about
       0.6 V, where g_ds / I_D is nearly twice as large. At ff_cold that moves the total across the
       87.3 uA limit for some sizes.
     - moderate
     - The drift uses g_ds / I_D at the grid drain voltage at or above the source's overdrive plus 50 mV,
       with the whole supply change across it. The bias branches run at I / 8. The reference stays at
       5 uA.
     - ``test_supply_at_tt_is_the_branch_sum`` and the just-past-limit case of
       ``test_limits_just_past_and_just_inside``.
     - Built. The rule bounds the cascoded branches from above, and the supply bench will measure them.
   * - Q5
     - The conveyor check set the differential step of 1.85 I against the per-side bias of 2 I, so a
       2 I step would have failed a circuit with margin, and the summing nodes were not checked.
     - minor
     - The conveyor carries half the step plus DAC1's common mode of I / 2 on a side. The pair's class A
       range is checked as the settling state against N I.
     - ``test_conveyor_carries_one_side_of_the_step``.
     - Built.
   * - Q6
     - C = C_s g_ms / G takes G from the tables and g_ms = I / Δv_s from the square law. G Δv_s / (N I)
       is 0.93 for one memory size and 0.75 for another, so the prediction could be 0.3 to 1.3 dB off if
       eq 9.14 assumes G = N g_ms. This is a suspicion that no number here settles.
     - minor
     - None in the tool, which follows the project's reading of Δv and C (rows R1 and R2). The
       single-copier comparison with .noise decides it.
     - The noise bench's single-copier comparison at tt and at ff_cold.
     - Built on the schematic. The noise bench and ``size --check`` agree within 0.14 dB at tt, ss_hot and ff_cold,
       so the mix of the table's G and the square-law g_ms costs no measurable error in this design. Row
       snr_prediction stays pending only because the block has no layout.
   * - Q7
     - The OTA output stack took the NMOS cascode's overdrive at its balanced current, although at N I it
       carries twice as much (0.14 V against 0.10 V).
     - minor
     - The NMOS cascode is taken at N I.
     - ``bigcopier size --check`` prints the stack, and the sizing report lists its terms.
     - Built.
   * - Q8
     - The loop study calls an amplitude unstable only when a state passes 10 full scale, while INT1 clips
       at N I = 4. An input that drives INT1 between 4 and 10 would count as stable.
     - minor
     - The loop study also prints ``max_within_n``, the largest input on its stability grid whose INT1
       state stays within N I. It is 0.95, above the largest stable input of 0.93, so the stable range is
       not set by the clip.
     - ``test_loop_command_prints_its_figures``.
     - Built.

Review of the closure plan
--------------------------

After the sizing study, the design description gained the levers of its section "Closing INT1 at I = 5 uA",
and one fresh reviewer read them with written-out calculations. T4 decides where the benches run. T1 to T3 and
T5 belong to the closure attempts of the sizing study, and their covering tests came with them.

.. list-table:: Faults found in the closure plan
   :header-rows: 1
   :widths: 4 26 8 24 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - T1
     - At gm R = 4 (gm = 100 uS at 10 uA) a split-tail resistor of 80 kohm carries 9.75 uA at N I, so the on
       gate sits 0.78 V above the off tail, against 0.80 V with leg resistors. The split tails pass 0.92 of
       the undegenerated noise current at D = 5, the leg form 0.28.
     - serious
     - The model carries the N I R drop in the stack, the tails' noise at gain (D - 1) / D and the
       resistor's own noise.
     - A sizing test of the split-tail drop and tail noise against a hand calculation at one point, and the
       attempt's noise on the noise bench.
     - Built. ``test_split_tail_noise_at_t1`` gives 0.28 and 0.92 and holds the tails' transfer to a nodal
       solve, and ``test_split_tail_drop_in_the_stack`` the drop. Attempt A9 (split tails) reads 1.1 dB under
       A8 (legs) at ff_cold on the noise bench (``python3 -m bigcopier attempts``).
   * - T2
     - OTA2's pair is at least two units of 2 um fingers at L of at most 0.9 um, so a native pair sits at
       Δv_s of about 0.15 V at 10 uA, and the off device at N I sits near or below 0 V, outside a sweep
       from 0 V.
     - serious
     - A native unit is a stack of 0.9 um fingers with its own table swept from -0.5 V, the unit cell
       passes sign-off before the lever is measured, and the sg13_hv counterpart is recorded.
     - The native tables' lookup at a negative V_GS and outside 0.5 to 0.9 um, the stacked unit in
       ``signoff run``, and the attempt's row in the sizing study.
     - Built. ``test_native_lookup_below_zero_gate_voltage``, ``test_native_length_outside_the_model_stops``
       and ``test_stack_agrees_with_a_direct_simulation``. The frozen design's native units (a stack of 8
       for ``mem_n``, the common-mode replicas and ``cmr_n``) pass drc, lvs and pex in ``signoff run``.
   * - T3
     - A class A Z branch must carry one side's share of the step for lever 2, and two of them pass row
       supply_current at ff_cold. Taken from the conveyor's 2 I a side, the Z branch slews.
     - serious
     - The tool states the Z branch's current and source, checks supply and the slew of X and Z on the
       step, and adds the Z source, its mirror and the conveyor drain's sink to the noise.
     - A sizing test of the Z branch's supply and slew figures at ff_cold and ss_hot, and the settling
       bench on the attempt.
     - Model built. ``test_z_branch_supply_and_slew`` holds supply, slew, stack and noise to a hand
       calculation at ff_cold and ss_hot. With DAC1's common mode counted (U1) the branch needs 1.425 I a
       side, and the best native point with a Z branch of 1.5 I is predicted at 99.0 uA at ff_cold, 68.51 dB
       and 2.07 % at ss_hot, worse than A7 on every row. It has no netlist template and no bench run, for
       that reason.
   * - T4
     - A single copier on a bench carries about half of INT1's summing-node capacitance, no DAC1, no held
       second OTA and no OTA3 gates, so its conveyor pole sits about twice as high and its common-mode
       loop never sees DAC1's step of I / 2. A lever could pass there and fail in INT1.
     - serious
     - The settling and noise benches are built on the whole block, and the attempts are measured there.
     - The settling and noise benches of INT1 in ``signoff run``, and ``tests/test_benches.py``.
     - Built on the schematic. Both benches instantiate ``int1`` and run at tt, ss_hot and ff_cold in
       ``signoff run``. The noise bench prints the share of each device group. At tt the
       storage bus sinks carry 28.4 % of the thermal variance in phase 1 (``sink_noise1_pct`` of
       ``bigcopier bench noise --corner tt``).
   * - T5
     - With degeneration G follows the resistor, so one missing OTA3 unit of k = 12 moves the scale by
       4 % / D, 1.4 % at D = 3, and row output_scale no longer sees fault ota3_unit_scale.
     - serious
     - OTA3's legs are units of OTA2's array, and the tool computes the missing-unit shift from the
       degenerated pair at every corner and chooses k to keep it above 2 %.
     - A sizing test of the missing-unit shift at D = 1 and D = 3 against a hand calculation, and fault
       ota3_unit_scale in ``signoff run`` once the tiler exists.
     - Model built, with U6's correction: the unit is missing on one side only and the shift is read at a
       held state of I, offset included. ``test_missing_unit_shift_by_hand`` holds it to a square-law
       solve on the tail voltage at D = 1 and D = 3, and ``test_missing_unit_shift_from_the_tables`` to
       the tables. The fault is not planted yet (``fault:ota3_unit_scale``).

Review of the netlist and benches
---------------------------------

Once the block netlist and its settling and noise benches existed, one fresh reviewer read them with the
issue that asked for them, the locked limits and the design description. The reviewer ran the project's bench runner at
tt, ss_hot, ff_cold, ss_cold and ff_hot_low, own decks with more signals saved, and both benches on a copy
of the netlist with renamed instances in place of an extraction. No fault falsified a row's figure on the
schematic. The reviewer saw the sizing tool before its settling model was changed for V3.

.. list-table:: Faults found in the netlist and benches
   :header-rows: 1
   :widths: 4 26 8 24 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - V1
     - Neither bench runs on an extracted netlist. With the pair, switch and storage instances renamed, the
       settling runs stop on the saves of the pairs' gm and cgg and of the MIM value, and the noise bench
       stops on the storage switches' NMOS halves. The noise bench also pins the storage, storage-bus and
       summing nets, which exist after extraction only where they are labelled.
     - serious
     - Move the slope and C_s lines into a deck of their own that needs the schematic, read the switch
       resistance from a unit-cell run, and label the pinned nets in the top cell.
     - Both benches on a netlist with renamed instances, then on the extracted netlist.
     - Not built yet. The block has no layout, and the rows run on the schematic only. It is part of
       ``release2:int1_layout``.
   * - V2
     - At the end state of 3.2 I the conveyor device is out of saturation by 130 mV at ss_hot and 116 mV at
       ss_cold, and DAC1's cascode by 57 mV at ss_hot. The storage bus's common mode climbs with the
       state, by 105 mV against vcm at ss_hot, because the sense pairs leave their linear range.
     - moderate
     - A common-mode sense that stays linear over the state's swing, or more room for the conveyor at
       3.0 V. This is the headroom that the sizing study already finds short at ss_hot.
     - A saturation check of every device at both end states at ss_hot and ss_cold, and at 3.5 I.
     - Not built yet. It is a lever of the closure attempts (issue of the attempts).
   * - V3
     - The sizing tool's settling error, at the slope of the end state, was 30 to 36 % short in the
       exponent ln(100 / error) against the bench at tt, ss_hot and ff_cold, past the 15 % wanted.
     - moderate
     - The tool now integrates the step along the pair's large-signal current from the tables.
     - ``test_settling_model_against_the_bench`` at tt, ss_hot and ff_cold.
     - Built. The exponents now agree within 0.3, 3.9 and 11.9 %.
   * - V4
     - The settling response is not monotonic. At ff_cold the reference run's error crosses zero near the
       end of the window and reaches +0.02 % later, and at tt a tail of +0.015 % is still there at 400 ns,
       so one sample near a zero crossing can move by about 0.02 points.
     - moderate
     - Report the worst error over the end of the window plus and minus 10 ns, and find the slow tail's
       source.
     - A settling run with the gap changed.
     - Not built yet. The figure still samples the end of the window.
   * - V5
     - DAC1 stays at +I into the read period, so OTA1 is asked for 4.2 I there and the read state moves by
       about 0.1 % of the increment. Flipping the data before the read moves the errors by 0.008 to 0.013
       points.
     - minor
     - Flip dp and dn in the gap before the read period, or read in the gap after phi2.
     - The settling bench at tt and ss_hot.
     - Not built yet.
   * - V6
     - The reference check took the state's magnitude, so swapped outputs passed, and the 1.35 I start was
       not checked.
     - minor
     - The post script checks the signed start and end states of each polarity within 2 %.
     - ``test_settling_start_state_tolerance`` and ``test_settling_swapped_outputs_fail``.
     - Built.
   * - V7
     - DAC1 reaches the summing nodes in phi1 only, so its flicker noise is not removed by correlated
       double sampling. In the phase 1 configuration its path gives 1.73 nA rms in 100 Hz to 8 kHz,
       against 1.165 nA of in-band thermal noise. The loop's bit stream moves much of it out of band.
     - moderate
     - Print DAC1's flicker as a figure of its own and check it in the loop.
     - A noise bench line for DAC1's flicker and a loop run with its spectrum.
     - Not built yet. Row snr_thermal is thermal noise by its definition, and DAC1's flicker noise is
       listed here and in the closing note.
   * - V8
     - ngspice leaves a generator that reads nan out of the total without an error. The clock inverters'
       NMOS devices read nan, and a nan on a device in the signal path would give an optimistic SNR.
     - minor
     - Fail unless every device that reads nan is on a list of devices outside the signal path.
     - A post-script test with a nan on a pair device.
     - Not built yet. The post script counts such devices in ``unread_devices``.
   * - V9
     - At the rise of phi1 both input switches are off for about 0.3 ns and inp jumps by 0.5 V, and at the
       fall of phi1 the input and DAC1 start to move to the dump while the storage switch is still on,
       which moves the stored value by about 0.05 % of the step. Both are the same in every settling run,
       so they show as a gain error.
     - minor
     - Open the storage switches on an earlier edge than the input and DAC1 gates, and make the input
       switch make before it breaks.
     - The growth check and the mirror bench.
     - Not built yet.
   * - V10
     - In the reset state (dp and dn both high, phi1 high) DAC1's steering node floats, its source
       collapses and DAC1 overshoots to 5.21 uA at the start of the preload. The first operating point
       needs gmin stepping.
     - minor
     - Keep dp and dn complementary in the reset.
     - The operating point converging without gmin stepping at every corner.
     - Not built yet. The preload is on the slow clock, so the figure does not see it.
   * - V11
     - The noise bench read its tracked values at fixed times, which would go wrong if a timing parameter
       changed.
     - minor
     - The tracked values are read 2 ns before the clock edges that the deck measures.
     - The noise bench at tt, which gives the same figures as before.
     - Built.

Review of the closure attempts
------------------------------

Before the levers were built, one fresh reviewer read the closure plan with the specification's limits and
the design description only, and ran small ngspice simulations of the native device, stacks of it, the poly
resistors and degenerated pairs. The model was changed for U1, U5 and U6 and the native tables were built as
U7 asks. The figures of the attempts come from ``python3 -m bigcopier attempts``.

.. list-table:: Faults found in the closure plan before the attempts
   :header-rows: 1
   :widths: 4 26 8 24 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - U1
     - DAC1 adds I / 2 of common mode a side, so one side's current in a Z branch runs from -0.425 I to
       1.425 I, not ±0.925 I. The two Z branches then need 14.3 uA, and 85 + 14.3 uA passes 90 uA.
     - serious
     - The Z branch's class A margin counts DAC1's common mode as the conveyor's does.
     - ``test_z_branch_supply_and_slew`` at ff_cold and ss_hot.
     - Built. A Z branch of I now fails the slew check by 30 %, and 1.5 I passes it.
   * - U2
     - The kit's poly resistor spreads by a ratio of 1.415 between ss_hot (res high) and ff_cold (res low),
       so a degenerated G keeps most of the devices' spread over corners (1.44 against 1.56 undegenerated at
       (gm + gmb) R = 4).
     - serious
     - The tool takes R at each corner's passives and temperature (res_high_po's sheet resistance corners
       and temperature coefficients), and the study makes no claim that degeneration removes the spread.
     - A sizing test of the degenerated G at ss_hot and ff_cold against an ngspice .ac of the pair with the
       kit's resistor.
     - Model built. The .ac test is not written. On the noise bench the degenerated attempt A8 spreads by
       2.1 dB between ff_cold and ss_hot against 2.45 dB for A7.
   * - U3
     - With degeneration the worst noise corner moves to ff_hot_low and ss_hot_fastpassive, which the
       attempts were not to be measured at.
     - moderate
     - Size at every corner and crossing, and measure the attempts at ff_hot_low as well.
     - The attempts table.
     - Built for ff_hot_low, which every attempt runs. ss_hot_fastpassive runs in the model only.
   * - U4
     - ngspice does not apply res_xhigh_po's temperature coefficient to its behavioural body.
     - moderate
     - Degeneration uses res_high_po, whose coefficient ngspice applies.
     - The resistor unit of attempts A8 and A9.
     - Built. ``res_leg`` is res_high_po 0.35 um wide.
   * - U5
     - The degenerated sources move against a bulk at vss, so D = 1 + (gm + gmb) R, 24 % above the G of
       1 + gm R at one point.
     - serious
     - The tool degenerates with gm + gmb and lengthens R by gmb / gm in the large-signal settling.
     - A test of the degenerated G and tail noise against an ngspice .ac or .noise of the pair.
     - Model built. The ngspice comparison is not written, so the hand tests of T1 hold the formula at
       gmb = 0 only.
   * - U6
     - A missing OTA3 unit sits on one side with a fixed tail, so the main effect is an offset, not a
       change of slope, and k chosen from 4 % / D fails.
     - serious
     - The shift is solved with the unit missing on either side at a held state of I, offset included,
       and the smaller of the two is taken.
     - ``test_missing_unit_shift_by_hand`` and ``test_missing_unit_shift_from_the_tables``.
     - Built. With one memory unit a side in OTA3 the shift is far above 2 % at every corner.
   * - U7
     - A series stack has a lower γ (0.80 to 0.87 for four fingers) and other bias than a finger, so a
       finger table gives the wrong noise by up to 2.2 dB.
     - serious
     - The stacked unit has its own table with .noise, built from the stack's terminal currents.
     - ``test_stack_agrees_with_a_direct_simulation`` and ``test_stack_sid_agrees_with_a_lone_noise_run``.
     - Built. The tables agree with a direct .op and .noise of a stack of four within 0.01 %.
   * - U8
     - The polarity lever rests on a 3.8 dB ratio of the thick-oxide devices, shrinks to about 1.8 dB
       against the native stack, and PMOS pairs with lever 1 are undefined because the kit has no native
       PMOS.
     - moderate
     - The study records the PMOS pairs with the tables' γ (attempt A5 in the model) and does not combine
       them with lever 1.
     - A test of the tables' γ per device against .noise.
     - Model only. A5 loses 0.74 dB against A1 with the tables' γ. No PMOS-pair netlist was built.
   * - U9
     - Read directly, the kit's native mismatch parameter underestimates the stack, whose fingers carry
       1.37 (0.026 x 10 / w + 0.974) on it and weigh unequally.
     - minor
     - ``threshold_sigma`` takes the subcircuit's own expression and treats the stack's fingers alike,
       which is a lower bound (the reviewer's 4-finger run found 7 % more).
     - ``test_stacked_unit_mismatch_by_hand``, and a 40-sample Monte Carlo of the unit.
     - Estimate built. The Monte Carlo is part of ``release2:monte_carlo_40``.

Findings of the loop benches
----------------------------

The supply, mirror and start-up benches and the settling bench's growth runs were the first to run the block
at 2.048 MHz in a closed loop and from a supply ramp. They found four faults of the frozen design, and the
first three were mended in the block template. The figures come from ``signoff run`` and ``bigcopier bench``
at the corners named.

.. list-table:: Faults found by the loop benches
   :header-rows: 1
   :widths: 4 26 8 24 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - W1
     - The cascode of the vbp branch took its gate from vcn, and vcn comes from a branch that vbp itself
       biases. From a supply ramp the block stayed in a state with vbp near vdd and 6.7 uA of supply, at
       both storage starts, and never settled.
     - serious
     - The reference diode sits under casc_n diodes at the same current density, every NMOS mirror takes
       its gate from the diode (vbn), and the vbp branch's cascode takes ibias at the top. The vbp branch
       then conducts without vbp.
     - The start-up bench at tt, ss_hot and ff_cold, and ``vbp_cascode_on_vcn`` in
       ``tests/test_timing_cases.py``, which puts the old gate back and must not settle.
     - Built. Start-up reads 1.48 us to 1.96 us. The ibias port sits at 2.06 V at tt and 2.28 V at ss_cold,
       one casc_n gate voltage higher than before, which the reference source must allow for.
   * - W2
     - The vbp branch's NMOS mirror had its drain at 1.58 V and the reference diode at 1.01 V, so DAC1 and
       every PMOS source carried 1.7 % more than I at tt. Each period grew by 2.2 % more DAC1 current than
       input current (growth check 3.6 % at tt once W3 was mended, 4.6 % before).
     - serious
     - The mirror's drain is now held near vbn by the fix of W1 (14 mV below it at tt). DAC1 is within
       0.02 % of I at tt and 0.25 % at ss_cold.
     - The settling bench's growth check at tt, ss_hot and ff_cold.
     - Built. The PMOS sources also lost their 1.7 %, which lowered the conveyor's current by about 6 %. The
       settling error at ff_cold rose from 0.057 % to 0.166 % and at tt from 0.042 % to 0.089 %, and an
       ideal 0.085 I into each summing node gives 0.064 % back at ff_cold. The conveyor's bias is left to the
       settling step of closure round two.
   * - W3
     - The gap switch of the storage bus was one chain gated by phi1 on the zp side and by phi2 on the zn
       side, so the two sides took unequal clock charge. The state gained an offset of about -0.9 % of I a
       period, and the two polarities of the settling bench differed by up to 0.06 points.
     - moderate
     - A second chain, the mirror image of the first, makes the bus symmetric.
     - The settling bench, whose two polarities now read the same error within 0.001 points.
     - Built. Both sides of the bus now take their clock charge at phi1's rise together, and the held
       output settles within about 100 ns of that edge in place of 40 ns. In period 2 of
       ``test_outputs_hold_from_the_end_of_phi2_through_phi1`` it spreads by 6.27 nA, 0.20 % of the step,
       against 0.1 %, which stays in as a listed miss. The output is flat to 0.8 nA from 100 ns on.
   * - W4
     - Each period keeps about 98.55 % of the state, read from the supply bench's loop at tt, so the
       integrator leaks 1.45 % a period. The mirror's scale of 0.4943, 0.4940 and 0.4929 at tt, ss_hot and
       ff_cold shows the same loss on the step. The growth check reads 1.5 % to 1.8 % and the settling bench's
       reference reaches 3.14 I, 1.9 % short of 3.2 I, with the 2 % of that check nearly used up.
     - moderate
     - None here. The likely cause is the copier loop's finite gain into the storage bus sinks, which the
       sizing model does not carry. It is left to the noise step of closure round two, which degenerates the
       sinks.
     - The settling bench's growth check and its reference check.
     - Open. The leak passes both checks at tt, ss_hot and ff_cold.


Review of closure round two
---------------------------

Round one left rows snr_thermal and settling_error unmet, and the design description's section "Closing INT1
at I = 5 uA" was rewritten around the sum of noise densities that the tracking copier samples. One fresh
reviewer read it with the requirements and the locked limits, by hand calculation and the kit's passive corner
values, without simulation. The offset sensitivity of U3 was recomputed as 0.74 to 1.12 % per mV at a state of
I, which does not change the fix. The status column gives what closure round two built and measured (figures
from ``signoff run signoff/int1_sky130.toml`` and ``python3 -m bigcopier attempts``).

.. list-table:: Faults found in the plan of closure round two
   :header-rows: 1
   :widths: 4 26 8 24 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - U1
     - The levers were read at round one's C_s, where ss_hot settles to 0.63 to 0.70 %. Cutting C_s by 1.39
       for 0.1 % costs 1.44 dB at every corner, so the sinks' 69.77 dB at ff_cold becomes about 68.3 dB.
     - serious
     - Every attempt is quoted at the C_s that settles ss_hot to 0.1 %, projected from the measured figures,
       beside the C_s it was measured at. A PMOS memory pair joins round two as lever 6.
     - The measured attempts table of the sizing study (``bigcopier attempts``), and
       ``test_settled_storage`` in ``tests/test_attempts.py``.
     - Built. A13 to A15 project 68.36, 68.85 and 69.12 dB at ff_cold at the C_s that settles ss_hot to
       0.1 %. Lever 6 is not built yet.
   * - U2
     - Lever 4 asked for 50 mV at ss_hot at the 3.2 I end state, while the tool's rule was ss_cold at N I. A
       stage that follows a storage node can pass the first and be 90 mV in triode at the state the tool
       sizes for.
     - serious
     - One rule: every stage keeps 50 mV of V_DS - V_DSsat at 3.5 I at ss_hot and ss_cold, 3.0 V, with
       resistor drops at their high corner.
     - The headroom bench (``bigcopier bench headroom``) at ss_hot and ss_cold, the settling bench's
       ``least_saturation_v``, and ``test_storage_node_stack`` for the tool's stack at the largest state.
     - Partly met. The settling bench's signal path keeps +83 mV at ss_hot and +145 mV at ss_cold on A13 to
       A15. The headroom bench still finds the NMOS cascode gate's PMOS source (-408 mV), DAC1's cascode
       (-35 mV), OTA3's PMOS cascodes (-16 mV) at ss_hot and the conveyor gate's NMOS sink (-87 mV) at
       ss_cold below the rule on A15.
   * - U3
     - One missing OTA3 unit of k = 12 per side moves the scale by about 2.2 %, not 4 %, and a scale read at
       one point also counts OTA3's offset.
     - serious
     - The fault's shift is computed with the tail fixed, and the mirror bench reads the scale as the gain
       between held states of +I and -I.
     - The sizing test of the predicted shift, fault ota3_unit_scale and row output_scale_mismatch.
     - The mirror bench is built. The fault is not planted yet (``fault:ota3_unit_scale``).
   * - U4
     - The 34 ns bound was set against the balanced G, while settling follows the slope at the end state,
       about 0.67 of it.
     - minor
     - The bound is stated against the end-state slope G_end.
     - ``test_settling_model_against_the_bench`` at tt, ss_hot and ff_cold.
     - Built in round one (V3). The ff_cold case stays a listed miss.
   * - U5
     - A model that missed a term of 46 % read only 1.45 dB optimistic, so its other terms erred by about
       1.2 dB the other way.
     - minor
     - The tool's noise sum now takes every density at the summing nodes and on the storage bus from the
       tables at its own operating point (pairs of both copiers, PMOS sources and cascodes, bus sinks with
       their resistors, DAC1 and its twin, and the noise of vbp and vbn through their poles). The old bracket
       gave the conveyor a term of its own, which the bench reads at 0.3 %.
     - ``test_noise_model_against_the_bench`` and ``test_noise_groups_against_the_tool`` at tt, ss_hot and
       ff_cold, and ``tests/test_noise_model.py``.
     - Built. The tool is within 0.11 dB of the bench on A15 and within 0.26 dB on A7.
   * - U6
     - Fault storage_quarter cuts C_s to a quarter, but the planned test expected a quarter of the MIM area.
     - minor
     - The test computes the expected MIM area from the design file's gate capacitance.
     - The patch's unit test and fault storage_quarter in ``signoff run``.
     - Not built yet (``fault:storage_quarter``).
