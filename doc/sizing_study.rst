Sizing study
============

The sizing tool turns the specification into the unit sizes, storage capacitance and bias currents of INT1
and DAC1, and predicts the SNR, the settling error of each half phase, the supply current and the headroom
at every corner and crossing. It reads every overdrive, transconductance and gate capacitance from the
device tables and the largest INT1 state from the loop study. Nothing is typed in from a datasheet.

The question the block hangs on is whether thermal noise, settling and headroom close together with the
unit current fixed at 5 uA. They do not, in any topology tried here. The chapter's topology with
thick-oxide pairs (attempt A1) measures 66.92 dB at ff_cold and 1.708 % settling at ss_hot on the block's own
benches. Native memory pairs free about 0.8 V of the storage node stack, and the frozen design (attempt A7)
measures 68.11 dB at ff_cold and 0.623 % at ss_hot, 1.89 dB and a factor of 6.2 short of rows snr_thermal
and settling_error. Rows snr_thermal and settling_error stay in ``signoff/pending`` with those figures.

The chapter's figures
---------------------

The tool codes eq 9.14 of the thesis chapter "Switched Current Micropower 2nd Order Sigma-Delta A/D
Converter" (section 9.2.2) and the settling current I = C Δv_s ln(1000) over the half phase of 244.1 ns.
With Table 9.1 these give the chapter's own results. C comes out at 0.145 pF for 72 dB at 27 C and
m = 1, within 3 % of the chapter's 0.15 pF, and the settling current of that C is 3.08 uA against the
chapter's 3.15 uA (3.18 uA with 0.15 pF itself). At 85 C and m = 0.85 the chapter's 0.15 pF gives 69.96 dB,
which misses row snr_thermal before any corner or prediction error is counted.

.. include:: sizing_chapter.inc

Reading Δv and C
----------------

Δv is read as V_GS - V_T from the tables, and g_ms = I / Δv_s for a pair whose tail current is I. For the
frozen memory device at 10 uA and tt the tables give V_GS - V_T = 0.299 V, while I_D / g_m is 0.166 V, so
reading I_D / g_m would nearly halve every Δv of eq 9.14 and double the overdrives of the stack.

C in eq 9.14 is the storage per unit g_ms. A copier OTA whose pair has the tail N I has the transconductance
G of one pair device at N I / 2, so the physical storage at each copier input is C_s = C G / g_ms. For the
frozen design C_s is 3.6 times C at tt (1.83 pF against 0.51 pF). Settling uses τ = C_s / G_state, with
G_state the slope of the pair while it holds the end state.

The model of INT1
-----------------

The chapter's Cascode II circuit is not available, so the tool sizes the project's own topology. Each
copier OTA is an NMOS pair with an NMOS tail, NMOS cascodes above the pair and cascoded PMOS sources as its
loads, and its output node is the summing node of the conveyor. The conveyor's output drives the storage
node of the tracking copier through a PMOS common-gate device whose source is the summing node. The release 2
netlist must follow the same roles.

.. list-table::
   :header-rows: 1

   * - Role
     - Unit
     - Device
     - Current per device
     - Overdrive
   * - copier pair (memory)
     - mem_n
     - nfet_g5v0d10v5, or a stack of nfet_03v3_nvt fingers in the native topologies
     - N I / 2 at balance
     - Δv_s
   * - tail
     - bias_n
     - nfet_g5v0d10v5
     - N I
     - Δv_1
   * - NMOS cascode
     - casc_n
     - nfet_g5v0d10v5
     - N I / 2
     - Δv_3
   * - PMOS cascode
     - casc_p
     - pfet_g5v0d10v5
     - N I / 2
     - Δv_2
   * - PMOS source (also DAC1's source)
     - bias_p
     - pfet_g5v0d10v5
     - N I / 2
     - Δv_b
   * - conveyor device
     - conv_p
     - pfet_g5v0d10v5
     - N I / 2
     - Δv_c

Every device is a whole number of 2 um fingers at one of the tables' lengths, so each operating point is
read from the tables without interpolation in length. A native memory unit is a stack of 0.9 um fingers in
series, read from the stacked unit's own table at the stack's total length. The memory pair is read at VDS = 1 V and VSB = 0.25 V.

The figures at each corner are found as follows.

- Noise is the sum of every current noise density at the summing nodes and on the storage bus, each read
  from the tables at its own device's size and current, sampled by each phase's tracking copier through its
  own pole (section "Model against the benches" below). Eq 9.14 is the special case in which only the pairs,
  the PMOS sources and the conveyor count. The target is 71.5 dB, which is the 70 dB of row snr_thermal plus
  the 1.5 dB of row snr_prediction.
- The sampling switch of each storage node sits in series with the conveyor's current output, so its noise
  voltage does not reach the storage node while the copier tracks, and the model carries no kT/C term for it.
  The noise bench confirms this: the storage switches carry about 0.1 % of the storage noise at tt.
- The storage C_s is the MIM capacitance plus the memory gates' capacitance. The MIM part follows the
  passives of the corner (0.89, 1 or 1.115 of nominal, from the kit's capacitor corners). OTA2's storage also
  carries OTA3's gates, which have half of OTA2's fingers, and OTA2's MIM is reduced by OTA3's gate
  capacitance at tt so that the two copiers match there.
- Each copier settles in its own half phase along the pair's large-signal current. The window is the half
  phase less the 10 ns non-overlap gap, 234.1 ns. The end state is the loop's largest INT1 state of 3.2 I
  plus a margin of 0.3 I toward N I, and the step into it is the loop's largest, 1.85 I. The storage
  integrates the difference between the target and the pair's current, whose differential gate voltage at
  each current is read from the tables, so the time to reach an error e is C_s times the integral of
  dv / (I_end - I) from the start of the step. The error of the worse half phase must be at most 0.1 %. The
  slope at the end state, G_state = 2 g_m1 g_m2 / (g_m1 + g_m2) of the pair devices at (N ± 3.5) I / 2, is
  still printed in the report.
- Headroom is checked along two stacks with the stored signal at N I. The on device of the pair then
  carries the whole tail and the off device I / 20, and with the gates' common mode held the tail node rises
  by the balanced V_GS less the mean of the two. The storage node stack is the tail's overdrive, that rise,
  the on device's V_GS, and the overdrives of the conveyor device, the PMOS cascode and the PMOS source above
  the summing node. The OTA output stack is the tail, the rise, the on device and its NMOS cascode at N I, the
  PMOS cascode and the PMOS source. Each saturated device keeps 50 mV above its overdrive. Every corner and
  crossing is checked.
- The supply current is the chapter's 15 I core (section 9.4), the 5 uA reference branch and five bias
  branches of I / 8. Each mirrored branch moves as if the whole departure of the supply from 3.3 V fell
  across its PMOS source, at the g_ds / I_D of that source at the drain voltage the stack leaves it. This
  bounds the cascoded branches from above. The reference stays at 5 uA. The sum must stay 3 % under row
  supply_current, at most 87.3 uA.
- The conveyor's branch bias of N I / 2 = 2 I must exceed one side's share of the loop's largest step into
  the peak (half of 1.85 I) plus DAC1's common mode of I / 2.
- The pair stays in class A while the settling state of 3.5 I is below N I.

The search sizes every role for its overdrive at tt. Δv_s runs from 0.20 to 1.20 V and Δv_b and Δv_c from
0.2 to 1.2 V, while Δv_1, Δv_2 and Δv_3 keep Table 9.1's values. For each candidate the MIM storage is the
least that meets noise at every corner and crossing. Where that exceeds the most that settles, the storage is
set where the noise and settling shortfalls are equal in dB of storage, and the candidate with the best such
figure among those that keep their headroom is chosen.

Why the noise is worst cold and fast
------------------------------------

With I fixed, the SNR goes as C_s Δv_s² / T, and the mobility makes Δv_s² fall faster than T. For the frozen
memory device Δv_s is 0.239 V at ff_cold and 0.352 V at ss_hot. Together with low passives this costs
2.30 dB at ff_cold against ss_hot, although ff_cold is 125 C colder. A unit test computes the same
difference from the tables' overdrives, temperatures and storage values. Settling is worst at ss_hot for the
same reason, because Δv_s is largest and G smallest there.

Attempts
--------

Every attempt keeps I, N, m, the corners and the limits. Its best point is given at its worst corners.

.. include:: sizing_attempts.inc

The attempts were made again with the tables' γ, the large-signal settling of the section below, the
degeneration with gm + gmb (design review U5) and even finger counts for the memory pair and for each PMOS
source unit, so that OTA3 takes exactly half and a ``ref_p`` finger carries half of I or less. A larger Δv_s
lowers G, which helps settling and, through eq 9.14, the noise as well, and larger Δv_b and Δv_c shrink the
bracket of eq 9.14. With thick-oxide pairs the storage node stack then needs the on device's V_GS at N I
above the risen tail, with three PMOS overdrives above the storage node, and with Δv_s = 0.35 V it already
comes within 77 mV of 3.0 V at ss_hot (A1). The stack binds at ss_hot rather than at ss_cold, because an
overdrive of a few hundred mV at N I lies above the point where V_GS stops falling with temperature. Table
9.1's own overdrives miss that stack by 0.73 V at ss_cold. With the headroom left out (A6) the search comes
within 1.7 dB of the noise target at a point that needs 2.3 V more than the supply gives. A shorter
non-overlap gap (A2) gains 0.07 dB. Degenerating thick-oxide pairs (A3, A4) gains 0.72 dB at gm R = 1, and
at gm R = 4 the resistor drop takes 0.65 V more than the stack has. PMOS pairs (A5) lose 0.74 dB against A1
with the tables' γ.

The native pair (A7) frees about 0.8 V and gains 1.9 dB and a factor of 4 in settling against A1 in the
model. Leg resistors on it (A8) gain a further 0.5 dB, split tails (A9) lose 0.5 dB to the tails' noise, and a
Z branch (A10, A11) costs noise and supply for the conveyor's 0.2 to 0.3 V. Even with the headroom left out the
native pair stops at 69.93 dB and 0.64 % (A12), so the gap is no longer the stack alone. The last table
estimates two-step copiers on the frozen design: the fine copier must settle the coarse one's residue of
9.8 % to 0.1 % in half the window, and with the whole noise budget on it that takes about 10.6 uA a side at
an overdrive of 1 V. The two fine copiers alone would then take the supply past row supply_current.

Closure attempts on the benches
-------------------------------

Each lever of the design description's section "Closing INT1 at I = 5 uA" was first put into the model and
then built as a topology of its own with a netlist template, and its design file in ``designs/attempts/``
was measured on the settling and noise benches of the block. ``python3 -m bigcopier attempts`` compiles
each file, runs both benches at tt, ss_hot, ff_cold, ss_cold, ff_cold_slowpassive and ff_hot_low, and
writes the table below beside ``size --check`` of the same file (settling at the bench's step of 1.85 I into
3.2 I). It takes about 4 minutes on 8 cores and does not run in CI.

.. include:: sizing_measured.inc

A1 to A9 were measured again with the reference diode under its cascode diodes and the storage bus short made
symmetric (design review W1 to W3). A8's noise bench at ff_cold reads a total spectrum that is not finite,
because the kit's fully-on NMOS devices read nan and the new half of the bus short adds one more of them, and
the table gives that run as refused. The last two columns quote each attempt at the storage that would settle
ss_hot to 0.1 % (round two's U1 in the design review): a single pole's exponent ln(100 / error) goes as 1 / C_s, and the
measured SNR moves by 10 log10 of the storage ratio. A refused settling run is not projected.

The levers were measured as follows.

- A7, native memory pair (topology ``native_pair``). The memory unit is a stack of eight 2 / 0.9 um
  ``nfet_03v3_nvt`` fingers, read from the stacked unit's own table. The freed headroom went into Δv_b = 0.7 V
  and Δv_c = 0.4 V, which shrink the bracket of eq 9.14, and into a storage of 1.07 pF per copier input in
  place of 1.81 pF. The common-mode reference is two narrow replicas of the memory stack in series, so the
  tails sit one native gate voltage above vss, and the common-mode loop's input pair is native as well. The
  bias units were set on the settling bench so that every stack device stays saturated at 3.2 I at tt,
  ss_hot and ff_cold. At ss_cold the PMOS cascode of the summing node sits 0.15 V out of saturation, and at
  ff_hot_low the state reaches 3.130 I, 2.2 % short, so the bench refuses the figure there.
- A8, leg resistors (topology ``native_legs``). Each memory unit has its own ``res_leg`` of 37.7 kohm, so
  that gm R is 1 at tt ((gm + gmb) R somewhat more) and OTA3's leg is twice OTA2's. The noise is the best of
  the attempts, 0.58 dB above A7 at ff_cold. The settling bench refuses every corner, because the degenerated copier loses about
  5 % of the integrator's state (1.29 I of the 1.35 I preload), and the bench checks the state to 2 % before
  it computes a figure. The raw errors of the runs are given for comparison.
- A9, split tails (topology ``native_split``). The sizes and resistor of A8 with the tails split over the
  two sides. The tails' noise costs 1.1 dB against A8 at ff_cold, as T1 predicts. Its settling is refused
  for the same reason as A8's.
- Lever 2, the conveyor's Z output in a branch of its own, was modelled and not built. With DAC1's common
  mode counted (design review U1) the branch needs 1.425 I a side, and the model's best native point with a
  Z branch of 1.5 I (A10 in the attempts of the model) needs 99.0 uA at ff_cold, past row supply_current, and
  is predicted at 68.51 dB and 2.07 % at ss_hot, worse than A7 on both rows.
- Lever 4, polarity by the kit's noise, was redone in the model (A5 with the tables' γ loses 0.74 dB against
  A1). The kit has no native PMOS, so it does not combine with lever 1, and no PMOS-pair netlist was built.

Closure round two measured these levers.

- A13 to A15, degenerated bus sinks (topology ``native_sinks``). Each common-mode sink sits on 20, 40 or
  60 kohm of ``res_sink`` units, each trim sink on 40, 100 or 140 kohm, so that both drop about the same
  voltage. The common-mode diode stack, a tenth of a sink, sits on ``res_bias`` units of ten segments, and
  the trim sinks take their gate from a replica ref_n diode on the trim resistors, fed by a ref_p finger at
  vbp. The same round set the bias gates again by the headroom bench, so that every stage keeps 50 mV at
  3.5 I at ss_hot and ss_cold (round two's U2 in the design review; the block document lists the changes). The sinks and their
  resistors carry 15 % of the variance at 60 kohm (phase 1 at ff_cold) in place of the sinks' 45 %, and the
  noise at ff_cold rises to 69.51, 70.00 and 70.23 dB. Settling at ss_hot reads 0.47 % on all three, against
  0.623 % on A7; the sinks and the bias changes were measured together, so the table does not tell their
  parts apart. Like A7, A13 to A15 lose the state at ff_hot_low and the bench refuses that corner (A15 is
  preloaded to 1.276 I in place of 1.35 I). There, at 3.0 V, 85 C and the fast process, the PMOS sources keep
  9 mV and A15's common-mode sinks 6 mV at the 3.2 I end state. The rule of U2 is read at ss_hot and
  ss_cold, and no row is read at ff_hot_low, but this is the corner a layout round must watch.
- The vbp capacitor (lever 2) was measured as a probe on the frozen A15 with a 30 x 30 um ``cap_mim_m3_1``
  (about 1.8 pF) from vbp to vdd: 70.33 against 70.23 dB at ff_cold, 72.57 against 72.43 dB at ss_hot and
  71.53 against 71.41 dB at tt. The gate capacitance of the PMOS fingers on vbp already filters the bias line
  below the copier's pole, and about 0.1 dB does not pay for 900 um2, so it is not kept.
- PMOS degeneration (lever 2) was measured as a probe on the frozen A15 with 79.4 um of ``res_high_po_0p35``
  (80 kohm) under each bias_p and ref_p finger: 70.17, 72.39 and 71.34 dB at ff_cold, ss_hot and tt, each
  below A15, and the headroom bench puts every PMOS source about 107 mV in triode at ss_hot. The sources keep
  about 150 mV of room at ss_hot, so a drop of 0.2 V needs a smaller overdrive, and at γ = 0.56 a resistor is
  only about 1.1 times quieter than the device per volt it takes. It is not kept.
- The degenerated pair with its state loss traced (lever 3), the C_s sweep (lever 5) and the PMOS memory
  pair (lever 6) belong to the settling step of round two and are not built yet.

IHP SG13G2 has no native device, so lever 1 does not carry over to sg13_hv devices. The column "On
sg13_hv" gives what each attempt becomes there.

The frozen design
-----------------

``python3 -m bigcopier size --topology native_pair --freeze`` wrote attempt A7 into
``designs/int1_sky130.toml`` in round one. Round two froze A15 in its place, the best of the measured
attempts by the worse relative shortfall of rows snr_thermal and settling_error: it meets row snr_thermal
on the schematic (70.23 dB at ff_cold) and settles to 0.471 % at ss_hot, against 0.623 % for A7. The figures
below are the tool's for the file. Its units, the native stacks and the two resistor units among them, pass
DRC, LVS and extraction in ``signoff run``.

.. include:: sizing_design.inc

.. figure:: figures/settling-ss_hot.svg

   The state read from OTA3 in the settling bench at ss_hot, both polarities: the slow reference and each
   half phase alone at 2.048 MHz (``python3 -m bigcopier bench-figure``)

.. figure:: figures/snr-storage.svg

   SNR of the frozen design at ff_cold against its storage per copier input, with the target and the largest
   storage that settles at ss_hot (``python3 -m bigcopier size-figures``)

Two-step copiers were estimated on the frozen design (last table of the attempts of the model). A fine
copier that takes the residue of the coarse one must carry the whole noise budget, because the coarse
copier's noise is part of the residue. Each copier then has half the window, and the fine one must settle
the coarse copier's residue to 0.1 % in it. S²I also changes the phases of the integrator, and with them the
data timing of design review R13, so it was not built.

Model against the benches
-------------------------

The settling and noise benches of the block (``doc/int1_block.rst``) measure the figures that the tool
predicts, and ``tests/test_benches.py`` holds the two side by side at tt, ss_hot and ff_cold. For settling
the tool is asked about the bench's own step with ``size --check --state 3.2 --step 1.85``. The figures of
the frozen native pair below come from the test's runs on the block with the reference and bus short of
design review W1 to W3 (attempt A7), and those of the folded pair from the same test's runs on the design that
was frozen before it and on the block before that change (attempt A1).

.. list-table:: Bench and tool
   :header-rows: 1

   * - Design and corner
     - Settling, bench (%)
     - Settling, tool (%)
     - Exponent ratio
     - SNR, bench (dB)
     - SNR, tool (dB)
   * - A1, tt
     - 0.459
     - 0.451
     - 1.003
     - 68.23
     - 68.16
   * - A1, ss_hot
     - 1.708
     - 1.458
     - 1.039
     - 69.37
     - 69.23
   * - A1, ff_cold
     - 0.0228
     - 0.0619
     - 0.881
     - 66.92
     - 66.93
   * - A7, tt
     - 0.0894
     - 0.126
     - 0.951
     - 69.40
     - 70.65
   * - A7, ss_hot
     - 0.623
     - 0.528
     - 1.033
     - 70.52
     - 71.63
   * - A7, ff_cold
     - 0.166
     - 0.0119
     - 1.412
     - 68.11
     - 69.48

The tool first modelled settling as a single pole at the slope of the pair holding the end state. Against the
bench that gave an exponent ln(100 / error) 30 to 36 % short at the three corners, because the pair's slope
only falls to its end value near the end of the step. The tool now integrates the step along the pair's
large-signal current from the tables, and on the folded pair the exponents agree within 12 %. On the native
pair of round one they agreed within 5 % at tt and ss_hot, where the row binds, and differed by 41 % at
ff_cold, where the conveyor, the common-mode loop and the stack's inner nodes, none of which are in the model,
set the end of the step. An ideal 0.085 I more into each summing node, which gives the conveyor back the
current it lost with W2, brought ff_cold back to 0.064 % there. On the frozen A15 the exponents agree within
8 % at tt and 2 % at ss_hot and differ by 36 % at ff_cold (0.129 % on the bench against 0.012 % from the
tool). The reviewer of the benches also found the bench's response crossing
zero near the end of the window at ff_cold (design review V4), so a single sample carries about 0.02
points there.

The noise model of round one was eq 9.14's bracket with each term scaled by its device's γ. On the native
pair it read 1.15 to 1.45 dB above the bench, because it had no term for the storage bus sinks, which carried
45 % of the variance, while its conveyor term stood for a device the bench reads at 0.3 % (round two's U5 in the design review).
The tool now adds every current noise density at the summing nodes and on the storage bus, each from the
tables at its own current and size: the pairs of both copiers, the PMOS sources and their cascodes (the
cascode's share reduced by gds / (gm + gmb + gds) of the source below), the bus sinks, DAC1 in phi1 and its
twin in phi2, the conveyor, and the noise of vbp and vbn, which DAC1 turns into a differential current
through the poles that the lines' gate capacitance sets. A source with a resistor R in its source lead has
the density (sid + 4kT (gm + gmb)² R) / (1 + (gm + gmb) R)². Each phase's tracking copier samples the sum
through its own pole G / (2π C_s), a flat density S giving S G / (4 C_s), and the SNR takes both phases. On
A13 to A15 the tool is within 0.10 dB of the bench at tt, ss_hot and ff_cold, on the frozen A15 within
0.09 dB (``signoff run``), on A1 within 0.09 dB and on A7 within 0.26 dB (the noise benches of ``bigcopier
attempts``). A9 reads 0.35 to 0.40 dB. A8, whose leg resistors the tool takes at the tables' balanced point,
reads 0.57 dB at tt, 0.59 dB at ss_hot and 0.64 dB at ss_cold, past the 0.5 dB the model is held to, and is
left as a miss of round one's topology. The noise bench reads a total spectrum that is not finite on A8 at
ff_cold and on A15 at ff_cold_slowpassive, where the kit's fully-on NMOS switch halves read nan, so those
two runs give no figure. Each group's share agrees with the bench's within 2 points
(``test_noise_groups_against_the_tool``). The tool takes the conveyor at its nominal 1.5 I, while the bench
reads about 1.7 I, because the tails run about 5 % low at their drain voltage. Design review Q6 (C = C_s g_ms
/ G with the tables' G) costs no measurable error. The bench removes every generator's flicker part, because
correlated double sampling removes it for the copiers. DAC1 reaches the summing nodes in phi1 only, so its
flicker noise is not removed that way, and the bench does not count it (design review V7).

The tool's headroom rule follows round two's U2 in the design review: the stacks are taken at the design file's largest state,
the on device at (N + state) I / 2 and the off device at the rest, and the bus sinks' resistor drop at the
corner's resistance lifts the tails where the off gate sits below it. The headroom bench measures the same
rule on the netlist, device by device.

The model gained these parts in the attempts, each with a test of its own in ``tests/test_levers.py``: the
native memory device read from the stacked unit's table, the body effect in a degenerated pair (design
review U5), the split tails' noise at (D - 1) / D (T1), the Z branch's current, slew, stack and noise with
DAC1's common mode (T3 and U1), the lift of the tails that keeps a native off gate above the storage bus
sinks, the missing OTA3 unit at a held state with its offset (T5 and U6), and the V_T mismatch of a stacked
unit (U9). The frozen design's OTA3 output spreads by 3.7 % (one sigma) against half of OTA2's at a held
state of I from the pairs' V_T mismatch alone (``threshold_sigma`` and ``scale_mismatch``, 2.39 mV a stack
of eight), against 8.5 % for the folded pair. That would be past row output_scale_mismatch if the mirror bench read the
offset as well as the slope. It reads the gain between two held states instead, and its 40 mismatch samples
at tt spread by 0.75 % (one sigma) about a mean error of 1.19 %, with the worst at 3.07 % (block document).

Commands
--------

.. code-block:: sh

   PYTHONPATH=src python3 -m bigcopier size --chapter [--temp C] [--m M]
   PYTHONPATH=src python3 -m bigcopier size [--gap NS] [--loop-gain K] [--freeze]
   PYTHONPATH=src python3 -m bigcopier size --check designs/int1_sky130.toml --corner ss_cold
   PYTHONPATH=src python3 -m bigcopier size-figures
   PYTHONPATH=src python3 -m bigcopier size --topology native_pair --freeze --design designs/attempts/native_pair.toml
   PYTHONPATH=src python3 -m bigcopier attempts
   PYTHONPATH=src python3 -m bigcopier bench-figure --corner ss_hot

``size --topology`` sizes another topology than the design file's and freezes it with its levers (the native
memory device, the leg resistors' gm R or split tails). ``attempts`` measures every design file of
``designs/attempts/`` and writes ``doc/sizing_measured.inc``, and ``bench-figure`` writes the settling figure.
``size --check`` also takes ``--state`` and ``--step`` in units of I, to evaluate the settling of another step
than the design file's. ``size --chapter`` prints ``snr_db``, ``c_pf`` and ``i_settle_ua``. ``size`` writes
``build/sky130/int1/sizing.toml`` and ``sizing_report.txt`` and prints the binding constraint and the
figures of every corner. ``size --check`` prints ``snr_db``, ``settling_error_pct`` of the worse half phase
and of each copier, ``idd_ua``, the headroom margin of each stack and a pass or fail per constraint for one
corner or crossing. It reads the loop study from ``build/loop/loop_study.toml`` (``make loop``).
