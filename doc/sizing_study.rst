Sizing study
============

The sizing tool turns the specification into the unit sizes, storage capacitance and bias currents of INT1
and DAC1, and predicts the SNR, the settling error of each half phase, the supply current and the headroom
at every corner and crossing. It reads every overdrive, transconductance and gate capacitance from the
device tables and the largest INT1 state from the loop study. Nothing is typed in from a datasheet.

The question the block hangs on is whether thermal noise, settling and headroom close together with the
unit current fixed at 5 uA. In the topology described below they do not. The best point that keeps its
headroom reaches 67.57 dB at ff_cold, 3.93 dB under the noise target, and settles only to 3.85 % at ss_hot,
and the recorded attempts move that by about 1 dB without breaking the headroom. The benches of the block
agree with the tool within 0.14 dB of noise and 12 % of the settling exponent at tt, ss_hot and ff_cold, and
the rows snr_thermal and settling_error stay in ``signoff/pending`` with the benches' figures.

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
     - nfet_g5v0d10v5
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
read from the tables without interpolation in length. The memory pair is read at VDS = 1 V and VSB = 0.25 V.

The figures at each corner are found as follows.

- Noise is eq 9.14 with Δv_s, Δv_b and Δv_c from the tables at the corner, the corner's temperature and
  C = C_s g_ms / G, but each term of its bracket is scaled from the 2/3 of eq 9.1 to the tables' γ of its
  own device at that device's operating point. The 4N pair term takes the memory device's γ, DAC1's switch
  pair (the +1 of 4N + 1) and the 6N + 1 source term take the PMOS source's, and the 2N conveyor term takes
  the conveyor device's. The smaller of OTA1's and OTA2's storage sets it. The target is 71.5 dB, which is
  the 70 dB of row snr_thermal plus the 1.5 dB of row snr_prediction.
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

The attempts were made again with the tables' γ and the large-signal settling of the section below, which
changed the chosen overdrives and moved the figures first recorded (A1 from 67.65 dB and 5.71 % to 67.57 dB
and 3.85 %). They show where the shortfall comes from. A larger Δv_s lowers G, which helps settling and, through eq 9.14,
the noise as well, and larger Δv_b and Δv_c shrink the bracket of eq 9.14. The storage node stack then needs
the on device's V_GS at N I above the risen tail, with three PMOS overdrives above the storage node, and with
Δv_s = 0.35 V it already comes within 76 mV of 3.0 V at ss_hot. The stack binds at ss_hot rather than at
ss_cold, because an overdrive of a few hundred mV at N I lies above the point where V_GS stops falling with
temperature. Table 9.1's own overdrives miss that stack by 0.73 V at ss_cold. With the headroom left out (A6)
the search reaches Δv_s = 0.95 V and Δv_b = Δv_c = 1.2 V and comes within about 1.1 dB of the noise target,
but that point needs 3.3 V more than the supply gives. A shorter non-overlap gap (A2) gains 0.07 dB.
Degenerating the pairs with poly resistors (A3, A4) makes G follow the resistor rather than the mobility and
narrows the spread, and at gm R = 1 (A3) it gains 0.55 dB while keeping its headroom. At gm R = 4 (A4) the
resistor drop at N I takes 0.64 V more headroom than the stack has. PMOS pairs (A5) lose 0.75 dB against A1 with
the tables' γ, where with 2/3 they were level with it.

The frozen design
-----------------

``python3 -m bigcopier size --freeze`` wrote the sizes of the first attempt into ``designs/int1_sky130.toml``
before the tool took the tables' γ and the large-signal settling. The netlist then set the tail to 8 fingers
and each PMOS source to 8, so that OTA3's tail is half of OTA2's and one ``bias_p`` unit carries I. The file
keeps those sizes, and the figures below are the tool's for them. The storage node stack misses by 11 mV at
ss_hot. Its units pass DRC, LVS and extraction in ``signoff run``.

.. include:: sizing_design.inc

.. figure:: figures/snr-storage.svg

   SNR of the frozen design at ff_cold against its storage per copier input, with the target and the largest
   storage that settles at ss_hot (``python3 -m bigcopier size-figures``)

Model against the benches
-------------------------

The settling and noise benches of the block (``doc/int1_block.rst``) measure the figures that the tool
predicts, and ``tests/test_benches.py`` holds the two side by side at tt, ss_hot and ff_cold. For settling
the tool is asked about the bench's own step with ``size --check --state 3.2 --step 1.85``. The figures
below come from that test's runs of ``bigcopier bench`` and ``size --check`` on the frozen design.

.. list-table:: Bench and tool on the frozen design
   :header-rows: 1

   * - Corner
     - Settling, bench (%)
     - Settling, tool (%)
     - Exponent ratio
     - SNR, bench (dB)
     - SNR, tool (dB)
   * - tt
     - 0.459
     - 0.451
     - 1.003
     - 68.23
     - 68.16
   * - ss_hot
     - 1.708
     - 1.458
     - 1.039
     - 69.37
     - 69.23
   * - ff_cold
     - 0.0228
     - 0.0619
     - 0.881
     - 66.92
     - 66.93

The tool first modelled settling as a single pole at the slope of the pair holding the end state. Against the
bench that gave an exponent ln(100 / error) 30 to 36 % short at the three corners, because the pair's slope
only falls to its end value near the end of the step. The tool now integrates the step along the pair's
large-signal current from the tables, and the exponents agree within 12 %. What remains is largest at
ff_cold, where the bench settles faster than the tool: the conveyor, the common-mode loop and the bus short
in the gaps are not in the model, and the reviewer of the benches found the bench's response crossing zero
near the end of the window there (design review V4), so a single sample carries about 0.02 points.

The noise agrees within 0.14 dB at the three corners once every device's γ comes from the tables. The terms
do not map one to one. The bench's noise bench prints the share of each device group, and at tt the pairs
carry 46 % of the storage voltage's thermal variance in phase 1 and the storage bus sinks 28 %
(``pair_noise1_pct`` and ``sink_noise1_pct`` of ``bigcopier bench noise --corner tt``). The sinks have no
term of their own in eq 9.14, and the bracket's conveyor and source terms stand in for them at about the same
weight in this design. A design that moves current between the sinks and the sources would need the sinks
modelled as they are. Design review Q6 (C = C_s g_ms / G with the tables' G) costs no measurable error here.
The bench removes every generator's flicker part, because correlated double sampling removes it for the
copiers. DAC1 reaches the summing nodes in phi1 only, so its flicker noise is not removed that way, and the
bench does not count it (design review V7).

Commands
--------

.. code-block:: sh

   PYTHONPATH=src python3 -m bigcopier size --chapter [--temp C] [--m M]
   PYTHONPATH=src python3 -m bigcopier size [--gap NS] [--loop-gain K] [--freeze]
   PYTHONPATH=src python3 -m bigcopier size --check designs/int1_sky130.toml --corner ss_cold
   PYTHONPATH=src python3 -m bigcopier size-figures

``size --check`` also takes ``--state`` and ``--step`` in units of I, to evaluate the settling of another step
than the design file's. ``size --chapter`` prints ``snr_db``, ``c_pf`` and ``i_settle_ua``. ``size`` writes
``build/sky130/int1/sizing.toml`` and ``sizing_report.txt`` and prints the binding constraint and the
figures of every corner. ``size --check`` prints ``snr_db``, ``settling_error_pct`` of the worse half phase
and of each copier, ``idd_ua``, the headroom margin of each stack and a pass or fail per constraint for one
corner or crossing. It reads the loop study from ``build/loop/loop_study.toml`` (``make loop``).
