Sizing study
============

The sizing tool turns the specification into the unit sizes, storage capacitance and bias currents of INT1
and DAC1, and predicts the SNR, the settling error of each half phase, the supply current and the headroom
at every corner and crossing. It reads every overdrive, transconductance and gate capacitance from the
device tables and the largest INT1 state from the loop study. Nothing is typed in from a datasheet.

The question the block hangs on is whether thermal noise, settling and headroom close together with the
unit current fixed at 5 uA. They do not, in any topology tried here. The chapter's topology with
thick-oxide pairs (attempt A1) measures 66.92 dB at ff_cold and 1.708 % settling at ss_hot on the block's own
benches. Native memory pairs free about 0.8 V of the storage node stack (A7, 68.11 dB and 0.623 %), and
degenerated storage bus sinks bring the noise to 70.23 dB at ff_cold at 0.471 % settling at ss_hot (A15). The
frozen design (attempt A22) is A15 with less storage and measures 69.79 dB at ff_cold and 0.281 % settling at
tt, 0.21 dB and a factor of 2.8 short of rows snr_thermal and settling_error. Rows snr_thermal and
settling_error stay in ``signoff/pending`` with those figures.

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
above the risen tail, with three PMOS overdrives above the storage node, and with Δv_s = 0.30 V it keeps only
15 mV beyond the 50 mV rule at 3.0 V at ss_hot (A1). The stack binds at ss_hot rather than at ss_cold, because an
overdrive of a few hundred mV at N I lies above the point where V_GS stops falling with temperature. Table
9.1's own overdrives miss that stack by 0.65 V at ss_cold. With the headroom left out (A6) the search comes
within 3.2 dB of the noise target at a point that needs 1.02 V more than the supply gives. A shorter
non-overlap gap (A2) gains 0.07 dB. Degenerating thick-oxide pairs (A3, A4) gains 0.82 dB at gm R = 1, and
at gm R = 4 the resistor drop takes 0.52 V more than the stack has. PMOS pairs (A5), whose bulk is tied to
the tail, gain 0.68 dB against A1 with the tables' γ.

The native pair (A7) frees about 0.8 V and gains 1.5 dB and a factor of 2.5 in settling against A1 in the
model. Leg resistors on it (A8) gain a further 0.7 dB, split tails (A9) lose 0.8 dB against A8 to the tails'
noise, and a Z branch (A10, A11) costs noise and supply for the conveyor's 0.2 to 0.3 V. With the headroom
left out the native pair stays at A7's point (A12), because its headroom does not bind, so the gap is no
longer the stack. The last table estimates two-step copiers on the frozen design: the fine copier must
settle the coarse one's residue of 9.6 % to 0.1 % in half the window, and with the whole noise budget on it
that takes about 9.6 uA a side at an
overdrive of 1 V. The two fine copiers alone would then take the supply past row supply_current.

Closure attempts on the benches
-------------------------------

Each lever of the design description's section "Closing INT1 at I = 5 uA" was first put into the model and
then built as a topology of its own with a netlist template, and its design file in ``designs/attempts/``
was measured on the settling and noise benches of the block. ``python3 -m bigcopier attempts`` compiles
each file, runs both benches at tt, ss_hot, ff_cold, ss_cold, ff_cold_slowpassive and ff_hot_low, and
writes the table below beside ``size --check`` of the same file (settling at the bench's step of 1.85 I into
3.2 I). Each measurement is saved beside its build, and ``attempts --only A22`` measures only the named
attempts and takes the others' bench figures from their saved measurement, with the tool's figures from the
model as it is now. A whole run takes about half an hour on 8 cores and does not run in CI.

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
  is predicted at 67.35 dB at ff_cold and 2.30 % at ss_hot, worse than A7 on both rows.
- Lever 4, polarity by the kit's noise, was redone in the model (A5 with the tables' γ gains 0.68 dB against
  A1 and stays 0.82 dB below A7). The kit has no native PMOS, so it does not combine with lever 1, and round one
  built no PMOS-pair netlist. Round two measured one (A19 below).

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
- The vbp capacitor (lever 2) was measured as a probe on A15 with a 30 x 30 um ``cap_mim_m3_1``
  (about 1.8 pF) from vbp to vdd: 70.33 against 70.23 dB at ff_cold, 72.57 against 72.43 dB at ss_hot and
  71.53 against 71.41 dB at tt. The gate capacitance of the PMOS fingers on vbp already filters the bias line
  below the copier's pole, and about 0.1 dB does not pay for 900 um2, so it is not kept.
- PMOS degeneration (lever 2) was measured as a probe on A15 with 79.4 um of ``res_high_po_0p35``
  (80 kohm) under each bias_p and ref_p finger: 70.17, 72.39 and 71.34 dB at ff_cold, ss_hot and tt, each
  below A15, and the headroom bench puts every PMOS source about 107 mV in triode at ss_hot. The sources keep
  about 150 mV of room at ss_hot, so a drop of 0.2 V needs a smaller overdrive, and at γ = 0.56 a resistor is
  only about 1.1 times quieter than the device per volt it takes. It is not kept.
- The state loss of A8 was traced with current probes on the settling bench's reference run, summed copy
  by copy until they give the bench's own preloaded state. Each copy loses g_z / G of the state, where g_z
  is the conductance of the storage bus (the common-mode sinks carry 79 % of it, the trim sinks 21 %) and
  G the pair's large-signal slope. On A8 at tt g_z is 709 nS against G = 23.3 uS, 3.04 % a copy, and the
  two copies of the preload period account for 0.080 I of the 0.075 I lost (OTA3's scale and the held
  copier's drift give back 0.006 I). Ideal tails move the state by only 5 % of the loss, and OTA3 is not the
  cause: the mirror bench's 5.1 % scale error on A8 is the same loss seen through the loop. A15 loses 0.83 %
  a copy at tt, 0.90 % at ss_hot and 3.2 % at ff_hot_low, where the low-side common-mode sink is 28 mV in
  triode (preloaded 1.332, 1.333 and 1.276 I). The common-mode detector also saturates under a large
  differential swing, so the bus common mode drifts up, by 0.28 V on A15 at 3.5 I at ss_hot.
- A16 to A18, the degenerated pair on the degenerated sinks (topologies ``sinks_legs`` and ``sinks_split``).
  Each memory unit has a ``res_leg`` of 44.3 kohm (gm R = 1 at tt, A16) or 88.6 kohm (gm R = 2, A17), or the
  tails are split with one 44.3 kohm resistor between the sources (A18). ``res_leg`` units under the
  common-mode reference lift the storage bus by the legs' drop, which gives the sinks their V_DS back: g_z
  falls to 97 nS at tt (85 nS at ss_hot, 155 nS at ff_hot_low), the loss to 0.5 % a copy, and A16 is
  preloaded to 1.347 I. At the same storage the legs buy 4.1 dB (A16) and 6.3 dB (A17) at ff_cold, but G
  falls to 17.6 and 10.7 uS at ss_hot, and at 3.5 I OTA2's storage needs a 1.10 V difference against 0.56 V
  on A15. The bus has about 0.8 to 0.9 V between the sinks and the pair's on side, so every attempt misses
  the headroom rule by hundreds of mV (A16 622 mV at ss_hot on the conveyor, A18 474 mV on the pair's on
  side, and A17 does not reach 3.5 I on the headroom bench), and the settling bench refuses A16 and A17 at
  ss_hot for a state that leaves 2 %. A18 settles to 9.39 % at ss_hot, which projects to 0.429 pF and
  67.60 dB at ff_cold. A run of A16 at the storage its settling asks for (0.359 pF of MIM) lost the noise
  bench at four corners, whose tracking storage sat 35 to 115 mV from its tracked value.
- A19, the PMOS memory pair (topology ``pmos_sinks``, lever 6), turns every polarity of A15: pfet_g5v0d10v5
  pairs of 2 / 6 um on a storage bus near vdd with degenerated PMOS bus sources (120 kohm), NMOS sources on
  60 kohm at the summing nodes near 1 V, an NMOS conveyor, and DAC1 and its twin as NMOS sinks. The benches
  hold its outputs at 1.0 V in place of vdd - 1.1 V, because its summing nodes sit near vss. It keeps the
  headroom rule (least 88.7 mV at ss_hot, 119.7 mV at ss_cold) and starts from the supply ramp in 1.5 us at
  tt. Its spread of G is the narrowest measured, 1.30 from ss_hot to ff_cold against 1.48 on A15, but the
  NMOS sources at the summing nodes and their resistors carry 53 % of the variance at ff_cold, so it reads
  68.80 dB there and projects to 68.68 dB at the storage that settles ss_hot, 0.44 dB below A15. The
  settling bench refuses it at ff_cold and ff_cold_slowpassive, where it is preloaded to 1.319 I, and the
  loss was not traced (about half of it scales as 1 / C_s). The model's best PMOS point that passes the
  tool's headroom check (80 kohm sources) reads 69.57 dB, but it failed the headroom rule on the bench.
- The storage sweep (lever 5) is the table and figure of the next section. Its settling at ss_hot is not a
  single pole in C_s but a single pole with an offset, and its settling at tt and ff_cold is an overshoot.
  The mechanism was found with probes at ff_cold (fast phi2, +0.129 % on A15): ideal tails in OTA1, OTA2 and
  OTA3 give +0.006 %, ideal tails in OTA1 and OTA2 -0.004 %, the bus common mode clamped by 1 mS a side
  -0.029 %, and 0.5 pF on vcmr -0.014 %, while a third conveyor device or 0.3 pF on each summing node barely
  move it. The storage bus's common mode rings for a few hundred ns after the 1.85 I step (+11 mV at tt,
  -30 mV at ss_hot and +33 mV at ff_cold at the end of the window), and the tails' output conductance turns
  the gates' common mode into tail current, which a pair that holds 3.2 I turns into differential current.
  With the common mode clamped A15 undershoots by 0.258, 0.864 and 0.029 % at tt, ss_hot and ff_cold.
- A20 and A22 are A15 at 0.86 and 0.96 pF of MIM in place of 1.069 pF. A20 sits where the sweep's settling
  at ss_hot and ff_cold passes through zero and A22 where the larger of the tt overshoot and the ss_hot
  undershoot is least. The tt overshoot grows as the storage falls (0.206, 0.281, 0.295, 0.306 and 0.318 %
  at 1.069, 0.96, 0.93, 0.90 and 0.86 pF), so no storage settles tt, ss_hot and ff_cold together.
- A21 cascodes every tail (topology ``cascoded_tails``), biased from a replica of a tail unit, with the
  storage bus lifted by ``res_sink`` units to make the cascodes' room. It removes most of the overshoot at
  tt and ss_hot (+0.064 / -0.042 % at tt on A15's storage against +0.203 / +0.206 %), but the bus common
  mode then oscillates at about 4.3 MHz at ff_cold (86 mV peak to peak at 0.78 pF of MIM, 3.5 mV on A15),
  because the tails' output conductance was what damped the common-mode loop. At 0.72 pF of MIM it settles
  to 0.116 % at tt, 0.068 % at ss_hot and 0.082 % at ff_cold, but the noise bench refuses ff_cold and reads
  64.10 dB at tt, where the common-mode resonance lifts DAC1's noise to 68 % of phase 1. Compensating the
  common-mode loop (0.5 pF on vcmr, 5 pF on the tails' gate lines, other sink resistors) did not damp it.
- A probe with native gate capacitance in place of most of the MIM (203 ``nfet_03v3_nvt`` fingers of
  2 / 0.9 um per input on A20, whose gate capacitance does not follow the passives corner) was run once at
  tt, ss_hot and ff_cold. The settling bench refused it at tt (a growth error of 2.08 %) and at ff_cold
  (preloaded to 1.283 I) and read 1.08 % at ss_hot, the noise bench refused tt and ff_cold, and it was not
  traced further.

IHP SG13G2 has no native device, so lever 1 does not carry over to sg13_hv devices. The column "On
sg13_hv" gives what each attempt becomes there.

Storage sweep
-------------

``python3 -m bigcopier cs-sweep`` runs the settling bench at ss_hot and ff_cold and the noise bench at
ss_hot, ff_cold and tt on copies of a design file whose MIM storage is scaled, OTA2's by the same ratio as
OTA1's. The table and figure below are its run on A15 at eleven MIM values, made while A15 was the frozen
design file and written again from the stored figures under A15's attempt file, which holds the same units. G does not move with the
storage (37.1 uS at ss_hot and 55.1 uS at ff_cold), and the SNR follows 10 log10 C_s within 0.01 dB.

.. include:: sizing_sweep.inc

.. figure:: figures/cs-sweep.svg

   Settling error and SNR of A15 against its storage at ss_hot, with rows settling_error and snr_thermal
   and A15's own point marked (``python3 -m bigcopier cs-sweep``)

The ss_hot errors fit e = b - 100 exp(-k / C_s) with k = 6.39 pF and b = +0.20 % (copier 1, rms 0.013 %),
which is a single pole at an effective G of 27.3 uS, near the mean slope along the step (25.4 to 27.3 uS),
and a constant overshoot of the common-mode term above. The ff_cold errors fit e = 0.60 % - 0.49 % pF / C_s,
and the tt overshoot grows as C_s falls (A20 and A22 above). The window of MIM 0.81 to 0.90 pF in which ss_hot
and ff_cold both read within 0.1 % exists only because the two terms cancel there, and tt reads 0.306 and
0.318 % at 0.90 and 0.86 pF in it. At the largest storage that settles ss_hot the SNR at ff_cold is 69.53 dB (0.90 pF).
A hand calculation with the bench's own figures holds the sweep's settling at ss_hot: with the slope
averaged over the track phase (26.9 uS) and the storage of 1.261 pF, exp(-234.1 ns / τ) gives an exponent of
4.99 against the bench's 5.41 (ratio 0.92, ``tests/test_cs_sweep.py``). The end-state slope gives 4.49
(0.83), because one side of the pair is starved at 3.2 I and the end-state slope is the least along the
step.

The rows that stay unmet, each with at least three measured attempts:

- settling_error. A15 (0.471 % at ss_hot, an undershoot of the pair's slope over C_s), A20 (0.318 % at tt,
  an overshoot of the common-mode term), A22 (0.281 % at tt, the same), A21 (settles the three corners to
  0.116 % at most, but its common-mode loop oscillates and the noise bench refuses ff_cold), A18 (9.39 %
  at ss_hot, G halved by the legs) and A19 (0.121 % at ss_hot, refused at ff_cold for a state loss). The
  sweep cannot close it, because the tt overshoot grows as C_s falls while the ss_hot undershoot grows as
  C_s rises. A closure needs tails of high output impedance together with a common-mode loop that is damped
  without them (A21 shows the first alone is not enough).
- snr_thermal at the storage that settles. A20 (69.35 dB at ff_cold), A22 (69.79 dB), A19 (68.68 dB
  projected), A18 (67.60 dB projected), and A15 projected to 0.971 pF (69.12 dB). The legs' 4 dB at a
  given storage are lost to the headroom, and the PMOS pair's quieter channel to its NMOS summing-node
  sources.

The frozen design
-----------------

``python3 -m bigcopier size --topology native_pair --freeze`` wrote attempt A7 into
``designs/int1_sky130.toml`` in round one. The noise step of round two froze A15 in its place, and the
settling step froze A22, the best of the measured attempts by the worse relative shortfall of rows
snr_thermal and settling_error. A22 settles to 0.281 % at tt and 0.201 % at ss_hot and reads 69.79 dB at
ff_cold, against 0.471 % and 70.23 dB for A15, so it trades 0.44 dB of noise for the smaller settling miss.
A19 settles closer (0.121 %) but loses the state at ff_cold, and A21 closer still (0.116 %) but its
common-mode loop oscillates at ff_cold, so neither is a candidate. The figures below are the tool's for the
file. Its units, the native stacks and the two resistor units among them, pass DRC, LVS and extraction in
``signoff run``, and the MIM is not a unit cell.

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
current it lost with W2, brought ff_cold back to 0.064 % there. The design review's V4 found the bench's
response crossing zero near the end of the window at ff_cold, so a single sample carries about 0.02 points
there.

Round two found the two terms behind those misses (storage sweep above). The tails carry the current of
their mirror at their own drain voltage, 3.85 to 3.88 I in place of 4 I, so the off device of a pair at
3.2 I loses much of its gm. The tool now reads the tail at the tail role's drain voltage from the tables
(``settle.mirrored_current``), which lowers A15's end-state slope from 25.4 to 23.7 uS at ss_hot against the
bench's 24.3 uS. The second term is the common-mode overshoot, which the tool does not carry, so the test
compares signed errors and an overshoot fails it. On A15, A14, A13, A7 and A1 the tool's exponent agrees
within 6 % with a settling bench whose storage bus common mode is clamped by 1 mS a side (15 runs, scratch
probes outside the project). Against the free bench the frozen A22 agrees at ss_hot (ratio 0.88) and
overshoots at tt (+0.281 %) and ff_cold (+0.065 %), which stay listed misses of
``test_settling_model_against_the_bench``.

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
A13 to A15, A20 and A22 the tool is within 0.10 dB of the bench at tt, ss_hot and ff_cold, on the frozen
A22 within 0.07 dB (``signoff run``), on A1 within 0.09 dB, on A7 within 0.26 dB and on A16, A18 and A19
within 0.17 dB (the noise benches of ``bigcopier attempts``). A9 reads 0.35 to 0.40 dB and A17 0.81 dB at
ss_hot. A8, whose leg resistors the tool takes at the tables' balanced point, reads 0.57 dB at tt, 0.59 dB at
ss_hot and 0.65 dB at ss_cold, past the 0.5 dB the model is held to, and is left as a miss of round one's
topology. A21 reads 5.74 dB above the bench at tt, where its common-mode resonance lifts DAC1's noise. The
noise bench reads a total spectrum that is not finite on A8 at ff_cold and on A15, A20 and A22 at
ff_cold_slowpassive (there at the top frequency of 10 GHz only), where the kit's fully-on NMOS switch
halves read nan, so those runs give no figure. Each group's share agrees with the bench's within 2 points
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
   PYTHONPATH=src python3 -m bigcopier attempts [--only A22]
   PYTHONPATH=src python3 -m bigcopier cs-sweep designs/int1_sky130.toml --pf 0.81 0.9 0.96 1.06885
   PYTHONPATH=src python3 -m bigcopier bench-figure --corner ss_hot

``size --topology`` sizes another topology than the design file's and freezes it with its levers (the native
memory device, the leg resistors' gm R or split tails). ``attempts`` measures every design file of
``designs/attempts/`` and writes ``doc/sizing_measured.inc``, ``cs-sweep`` writes ``doc/sizing_sweep.inc`` and
its figure, and ``bench-figure`` writes the settling figure.
``size --check`` also takes ``--state`` and ``--step`` in units of I, to evaluate the settling of another step
than the design file's. ``size --chapter`` prints ``snr_db``, ``c_pf`` and ``i_settle_ua``. ``size`` writes
``build/sky130/int1/sizing.toml`` and ``sizing_report.txt`` and prints the binding constraint and the
figures of every corner. ``size --check`` prints ``snr_db``, ``settling_error_pct`` of the worse half phase
and of each copier, ``idd_ua``, the headroom margin of each stack and a pass or fail per constraint for one
corner or crossing. It reads the loop study from ``build/loop/loop_study.toml`` (``make loop``).
