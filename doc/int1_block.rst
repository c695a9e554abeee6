INT1 and DAC1 on SKY130
=======================

``bigcopier compile`` writes the block ``int1`` into ``build/sky130/spice/int1.spice`` from the design file
and the template of its topology. The frozen design is of topology ``native_sinks``, whose template
``int1_native_sinks.spice.j2`` extends that of ``native_pair``, which extends that of ``folded_pair`` in its
memory unit, its common-mode reference and its cascode gate. The other topologies of the closure attempts
(``native_legs``, ``native_split``, ``sinks_legs``, ``sinks_split``, ``cascoded_tails`` and ``pmos_sinks``)
are described in the sizing study. The file holds the
block together with the subcircuit of every unit it uses, so you can include it on its own. Every element of
the block is an instance of a unit cell or of the kit's ``cap_mim_m3_1``, and matched devices are repeated
instances of one unit.

The circuit
-----------

INT1 is built from two copiers, OTA1 and OTA2, on one folded-cascode current conveyor. Each copier is an NMOS
pair (``mem_n``, in ``native_pair`` a stack of eight 2 / 0.9 um native ``nfet_03v3_nvt`` fingers in series)
with an NMOS tail of N I (``bias_n``) and NMOS cascodes (``casc_n``) into the two summing
nodes ``xp`` and ``xn``. The summing nodes are the sources of the conveyor's PMOS common-gate devices
(``conv_p``), which carry the summing-node current to the storage bus ``zp`` and ``zn``. Cascoded PMOS sources
(``bias_p`` under ``casc_p``) feed each summing node with N I / 2 for each copier's load and 1 I for the
conveyor's own bias. In phi1 the storage bus drives OTA1's storage and in phi2 OTA2's, through transmission
gates, so the copier that tracks always closes its loop through the conveyor. OTA3 has half of OTA2's pair
and tail units, sits on OTA2's storage and delivers the 0.5-scaled state to ``outp`` and ``outn``.

.. list-table:: Device groups of topology folded_pair
   :header-rows: 1

   * - Group
     - Unit
     - Instances (design file count)
     - Current
   * - OTA1 and OTA2 pairs, per side
     - ``mem_n``
     - ``pair`` (2k)
     - N I / 2 at balance
   * - OTA1 and OTA2 tails
     - ``bias_n``
     - ``tail``
     - N I
   * - OTA3 pair per side and tail
     - ``mem_n``, ``bias_n``
     - ``ota3_pair`` (k), ``ota3_tail``
     - half of OTA2's
   * - loads of OTA1 and OTA2, per side
     - ``bias_p``, ``casc_p``
     - ``load`` each
     - N I / 2
   * - conveyor bias, per side
     - ``bias_p``, ``casc_p``
     - ``conv_load``
     - I
   * - conveyor device, per side
     - ``conv_p``
     - ``conveyor``
     - 1.5 I at balance
   * - storage bus sinks, per side
     - ``ref_n``, ``bias_n``
     - ``sink_trim`` fixed, ``cmr_sink`` under the common-mode loop
     - I / 2 and I
   * - DAC1
     - ``bias_p``, ``casc_p``, ``sw_p``
     - ``dac_source``
     - I
   * - DAC1's common-mode twin, per side
     - ``ref_p``, ``casc_p``, ``sw_p``
     - ``twin``
     - I / 2

The common-mode loop senses the storage bus with two difference pairs (``cmr_n``), one for each side, against
the reference ``vcm``, and mirrors their current into the gates of the ``cmr_sink`` devices. In
``folded_pair`` ``vcm`` sits between a PMOS diode from vdd and an NMOS diode stack to ground, so it moves by
about half of any change of vdd, which keeps the storage bus centred between the conveyor's limit above it and
the tails' limit below it. In ``native_pair`` the storage bus sits about 0.8 V lower. There ``vcm`` is two
diodes in series, each a narrow replica of the memory stack (``dio_cmn``, 0.7 um wide at I / 4) at the pair's
own current density, fed from a ``ref_p`` stack, so the tails sit one native gate voltage above vss at
balance in every corner. The difference pairs are native too, because a thick-oxide pair would need more
than the 0.8 to 1.1 V of ``vcm``, and the cascode gate ``vcp`` comes from two ``dio_cp`` diodes below vdd,
because the PMOS sources run at an overdrive of about 0.7 V.

All bias currents come from the reference on ``ibias``: one ``bias_n`` diode that sinks I, with two
``casc_n`` diodes above it. Every NMOS mirror takes its gate from the diode (``vbn``). The PMOS sources take
their gate from one reference finger (``ref_n``) mirrored into ``ref_p`` fingers of the same size as the
``bias_p`` fingers. Both sides of that mirror are cascoded, the PMOS side so that its drain sits where the
sources' drains do, and the NMOS side from ``ibias`` so that its drain sits at ``vbn`` like the diode's. DAC1
then carries I within 0.25 % at every corner, and the vbp branch conducts without help from vbp, so the
block starts from a supply ramp (design review W1 and W2). The cascode gates and the conveyor gate come from
weak diodes on series stacks of reference fingers, whose currents need not be exact. Note that the ``ibias``
port sits one ``casc_n`` gate voltage above ``vbn``, 2.06 V at tt and 2.28 V at ss_cold, so the reference
source must leave it that much room.

The frozen design is topology ``native_sinks``, the native pair with degenerated storage bus sinks (attempt
A22 of the sizing study, which is A15 with 0.96 pF of MIM in place of 1.069 pF). Each ``cmr_sink`` sits on ``sink_res`` ``res_sink`` units in series (20.0 kohm a
unit at tt, 60 kohm in all) and each ``sink_trim`` on ``trim_res`` units (140 kohm), so that both drop about
0.36 V and their noise falls toward 4kT / R. The common-mode diode stack, which carries a tenth of a sink,
sits on ``res_bias`` units of ten ``res_sink`` segments each. The trim sinks take their gate ``vbt`` from a
replica ``ref_n`` diode on the same resistors, fed by one ``ref_p`` finger at vbp, so that each carries I / 2
at every corner from the block's own reference.

The bias gates of ``native_sinks`` are set so that every stage keeps 50 mV of V_DS - V_DSsat at the largest
state of 3.5 I at ss_hot and ss_cold (round two's U2 in the design review, the headroom bench below).

- ``vcp`` is one ``dio_cp`` diode (8 / 0.7 um) and ``vcp_res`` ``res_bias`` units below vdd at I / 2. Two
  diodes in series fell 0.44 V from ss_hot to ss_cold, and the resistor takes part of the drop without that
  temperature coefficient.
- ``vcn`` sits about 0.3 V below vdd at ss_hot, less than a vbp source's saturation voltage, so its diodes
  take I / 5 from a mirror of ``ref_pw`` fingers (2 / 1 um) at a small overdrive, fed by a weak sink at vbn.
- The PMOS cascodes have three fingers and the vbp branch's cascode (``ref_pc``) four, which leaves the
  PMOS sources room when ``vcp`` sits higher.
- DAC1 and its twin switch through ``sw_dac`` units of three fingers, whose smaller drop gives DAC1's
  cascode the room the other cascodes have.
- The conveyor has two ``conv_p`` units of three 2 / 0.5 um fingers a side and ``dio_cc`` is 4 / 2.2 um, so
  that ``vcc`` sits high enough for its weak sink at ss_cold while the summing nodes stay where the cascodes
  need them. The native common-mode diodes are 1.0 um wide, which lowers the storage bus by about 0.19 V at
  ss_hot and gives the conveyor its room at the largest state.

Timing
------

The input and DAC1 reach the summing nodes in phi1 only and go to the dump node whenever phi1 is low, that
is in phi2 and in both non-overlap gaps. DAC1's source of I is steered by ``dp`` and ``dn`` (``dp`` high puts
it into ``xp``). Because DAC1 adds I / 2 of common-mode current to each summing node in phi1 only, a twin
source of I / 2 per side does the opposite: it feeds the summing nodes whenever phi1 is low and is dumped in
phi1. The summing nodes then carry the same common-mode current in every phase, and the common-mode loop
only has to follow mismatch. In the gaps neither copier tracks, so the storage bus is shorted between its two
sides to keep the conveyor from driving it to a rail. The short is two series chains of transmission gates,
gated by phi1 and phi2, that are mirror images of each other, so both sides of the bus take the same clock
charge (design review W3). The outputs are held from the end of phi2 through
phi1, apart from a kick at each clock edge, which at phi1's rise takes about 100 ns to die out (design review W3).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V and ground
   * - inp, inn
     - input
     - differential input current, into the summing nodes in phi1 and into the dump otherwise
   * - outp, outn
     - output
     - differential output current, 0.5 times the state, to be held near vdd - 1.1 V
   * - dp, dn
     - input
     - DAC1 data and its complement, changed only while phi1 is low
   * - phi1, phi2
     - input
     - non-overlapping clock phases
   * - ibias
     - input
     - reference current I = 5 uA into the block

``tests/test_netlist_timing.py`` runs three periods at tt with a steady input and DAC1 data. It reads the
current of the input and DAC1 gates and of their dump switches in phi1, in phi2 and in the gap after phi2,
and the drift of the output while it is held.

Benches
-------

The benches are plain ngspice decks under ``benches/sky130/`` with Python post scripts, and they are
``[[bench]]`` entries of ``signoff/int1_sky130.toml``. Until the block has a layout they run on the schematic.
You can also run one yourself at any corner or crossing with ``PYTHONPATH=src python3 -m bigcopier bench
settling --corner ss_cold``, which writes the same header of models and corner that signoff writes into
``build/bench/settling/ss_cold/``.

The settling bench (``settling.spice``, figure ``settling.error_pct``) first tracks both copiers together
with both phases high, which sets the state to zero. One period on the slow clock (fs/16) with 0.35 I of input
and DAC1 at +I then brings the state to 1.35 I. The next period adds 1.85 I (0.85 I of input and DAC1) and
ends in 3.2 I, the loop's largest state. In the reference run both half phases of that period are at their
fs/16 length, in the other two runs one of them is at its 2.048 MHz length. The state is read from the
outputs 100 ns into the following phi1. The figure is the worst of the four errors of the increment (both
polarities, each half phase) against the reference run, in percent of the increment. The post script stops
when the reference run does not reach 3.2 I within 2 %. It also prints each copier's pair slope and storage
C_s at the end state from the devices' own operating point, with the single-pole error
exp(-234.1 ns x slope / C_s) that they imply. A stacked memory unit's slope is solved from each series
device's gm, gds and gmbs. At the same point it prints the margin ``|vds| - |vdsat|`` of the tails, the
conveyor devices, OTA2's PMOS source and cascode and NMOS cascode and the storage bus sinks
(``saturation_v_<instance>`` and the least of them, ``least_saturation_v``), and the mean supply current over
the step period, reference branch included (``supply_ua``). These lines read device operating points, so they
need the schematic. The deck's device saves sit between two marker lines, and ``bigcopier bench`` writes them
afresh for the netlist it runs, because their names follow the memory unit's device and stack. The committed
deck holds those of the frozen design.

After its six step runs the settling bench closes INT1 in the bench loop (below) for three more runs. Two
of them differ only in one period of +I or -I of input, and the gain between the two states that period
leaves is the output scale, as in the mirror bench. The third runs 12 periods at 0.1 I DC. Each period's
growth, divided by that scale over 0.5, must be 0.1 I minus the period's DAC1 data: 1.1 I where DAC1 adds I
(``dp`` high) and -0.9 I where it takes I away (``dn`` high), within 2 %. The data are read as phi1 rises.
A growth read over two periods would cancel DAC1's +I and -I and pass a DAC1 in both phases, in phi2 only or
with ``dp`` and ``dn`` swapped (design review R17). The post script prints ``growth_error_pct``, the worst
period, and refuses the settling figure when it is over 2 %, as it does for a reference that misses 3.2 I.

The bench loop
~~~~~~~~~~~~~~

INT1 alone is a lossless integrator, so every transient bench here closes it in a first-order loop. A bench
comparator reads ``outp - outn`` in the 2 ns after phi2 falls and sets ``dn`` for a positive state and ``dp``
for a negative one, so DAC1's data change in the gap before phi1 rises. The supply and mirror benches and
the settling bench's loop runs start with both phases high and DAC1 off for 1 us, which sets both copiers to
one state, and then run the 2.048 MHz clock. The start-up bench starts from its supply ramp instead. The state
is read just before phi1 falls, and the data are counted as the loop study counts them, +1 where DAC1 takes I
from the state.

The supply bench (``supply.spice``, figure ``supply.idd_ua``) runs the loop at 0.85 I DC, the loop's largest
input, and averages the supply current, reference branch included, over 16 periods after the first 8. It also
prints the loop's peak state, about 1.8 I without delay and 3.2 I when the comparator latches a period late
(design review R13).

The mirror bench (``mirror.spice``, figure ``mirror.scale_error_pct``) runs the loop at zero input and puts
one period of +I into one run and of -I into the other. Up to that period the two runs are the same loop, and
the post script stops when they enter it more than 0.001 I apart. The scale is the gain between the two states
that the period leaves, read in the next hold phase, so OTA3's offset and the loop's own state cancel. The
figure is its error against 0.5 in percent.

The start-up bench (``startup.spice``, figure ``startup.settle_us``) ramps the supply and the reference current
from zero in 1 us with the clock running at the supply's level, and runs the loop at zero input for 32 us,
once with the storage nodes started at 0 V and once at VDD. For each period it takes the mean supply current,
the mean of each bias gate (``vbp``, ``vcp``, ``vcn``, ``vcc``, ``vcm``, ``vcmr``) and of the summing nodes'
common mode. Start-up is reached at the first period from which each of these stays within 1 % of its mean over
the last 16 periods and every 16-period mean of the bit stream is within 0.01 of the DC input. The figure is
the later of the two runs. A run that never settles reports its whole record, which is a lower bound. The
nodes it reads inside the block must be labelled in the layout.

The noise bench (``noise.spice``, figures ``noise.snr_db`` and ``noise.prediction_error_db``) first runs three
slow periods in which both copiers end up holding I / 2 of either sign, and reads the tracked storage voltages.
Each phase's track configuration is then set up with static clocks, and the held copier's storage is pinned to
its tracked value through 1 GH. The post script stops when the tracking copier's storage in that operating
point is more than 10 mV from its tracked value in the transient. .noise gives the differential storage
voltage with every generator listed. Its flicker parts are taken out, because correlated double sampling
removes them, and the rest is integrated from 100 Hz to 10 GHz. An .ac run of a test current into the summing
nodes gives the copier's transconductance, which turns the sampled voltage into an input-referred current.
The two phases' samples add, their power is spread over fs/2, and the 8 kHz band holds 1/R of it. The SNR is
that of a sine of 0.85 I against this noise. The post script then calls ``bigcopier size --check`` at the same
corner and prints the difference as ``prediction_error_db``.

The kit gives a fully-on ``nfet_g5v0d10v5`` a thermal noise that reads low or nan. The storage switches are
transmission gates, whose PMOS halves are pfets. The noise deck places a resistor of the NMOS half's own
on-resistance across each conducting gate, and that resistor carries the thermal noise of the NMOS half. The two
clock inverters' NMOS devices read nan, and the post script counts such devices in ``unread_devices``. They
drive only switch gates, so the total spectrum stays finite.

The post script also splits the storage voltage's thermal variance into device groups and prints each group's
share of it per phase (``pair_noise1_pct`` to ``rest_noise2_pct``). Each thermal generator of the .noise run
is placed in a group by the block instance after ``xdut`` in its name, or by the element's own name for the
bench's elements, and the rules of the table below are tried in order. ngspice lists each device's total
beside its generators, so only the generators are counted. Flicker generators and generators that read nan
are left out. The shares are taken against the generators' sum, so they add up to 100 %. The post script
stops when that sum is more than 2 % from the thermal variance of the total spectrum, and when a group other
than resistor and rest finds no generator, because the rules then no longer match the netlist's instance names.
When group rest carries more than 5 %, a text line names its largest instance and ``rest_largest1_pct`` or
``rest_largest2_pct`` gives that instance's share.

.. list-table:: Noise groups of the noise bench (``GROUP_RULES`` in ``noise_post.py``)
   :header-rows: 1

   * - Group
     - Generators
   * - resistor
     - Every resistor inside ``xdut``, including the leg resistors that degenerate a pair, a sink or a source
   * - pair
     - ``xpair1*``, ``xpair2*``, ``xpair3*``
   * - sink
     - ``xcmsink*``, ``xsink*`` (the trim sinks ``xsink_trim*`` included)
   * - source
     - ``xsrc_*``, ``xcsp_*``, the PMOS sources at the summing nodes and their cascodes
   * - dac
     - ``xdac_*``, ``xtwin_*``, ``xbias_*``, ``xref*``
   * - switch
     - ``xsw*``, ``xgap*``, ``xphi*``, ``xin_*``, and the bench's resistors ``rsw1p``, ``rsw1n``, ``rsw2p`` and
       ``rsw2n``
   * - rest
     - Everything else, for example the conveyor, the tails, the common-mode loop, OTA3's sources, the dump
       device and the bench's pin resistors

The storage switches carry little, because a switch sits in series with the conveyor's current output. The
native pair of round one (A7) read the following shares in percent (``bigcopier bench noise``), and in every run
the generators' sum was within 0.15 % of the total spectrum's thermal variance. The frozen A22 reads 47 % for
the pairs, 25 % for the PMOS sources, 12 % for DAC1, 11 % for the sink resistors and 4 % for the sinks in phase 1
at ff_cold (its noise bench in ``bigcopier attempts``).

.. list-table:: Thermal variance shares of the native pair of round one, A7 (%)
   :header-rows: 1

   * - Corner, phase
     - pair
     - sink
     - source
     - dac
     - switch
     - resistor
     - rest
   * - tt, 1
     - 30.20
     - 44.48
     - 16.37
     - 8.23
     - 0.08
     - 0
     - 0.64
   * - tt, 2
     - 32.80
     - 47.21
     - 17.46
     - 1.78
     - 0.09
     - 0
     - 0.66
   * - ss_hot, 1
     - 30.18
     - 43.76
     - 16.47
     - 8.87
     - 0.14
     - 0
     - 0.58
   * - ss_hot, 2
     - 32.95
     - 46.79
     - 17.69
     - 1.80
     - 0.15
     - 0
     - 0.61
   * - ff_cold, 1
     - 30.08
     - 45.44
     - 16.16
     - 7.56
     - 0.06
     - 0
     - 0.70
   * - ff_cold, 2
     - 32.51
     - 47.85
     - 17.12
     - 1.75
     - 0.06
     - 0
     - 0.72

The headroom bench
~~~~~~~~~~~~~~~~~~

The headroom bench (``headroom.spice``) is not a signoff bench yet. You run it with ``PYTHONPATH=src python3 -m
bigcopier bench headroom --corner ss_hot``, and it takes about 5 s at ss_hot and 12 s at ss_cold on one core. It
holds INT1 at the largest state of 3.5 I with static clocks. phi1 is high, so OTA1 tracks through the conveyor,
and OTA2's storage is pinned through 1 GH to two voltage sources about the storage common mode. That common
mode is read first, from an operating point with OTA1 tracking and OTA2 pinned at zero difference. A bisection
then sets the pinned difference until OTA2's pair carries 3.5 I of differential drain current, read from the
top device of every memory stack. A secant sets a DC input current, with DAC1's data at ``dp`` high, until
OTA1 tracks 3.5 I as well. Both states must be within 0.5 % at one operating point within 40 steps. Otherwise
the deck prints an error line and records the run as not converged, and the post script stops. A second run
is the mirror image at -3.5 I with ``dn`` high.

Note that OTA1 tracks the negative of OTA2's state plus the input and DAC1, so the bench needs about 15 uA of
input a side (3 I) to put both pairs at +3.5 I. The loop never applies such an input. The bench places every
pair device at its own extreme, but it does not reproduce one operating point of the loop. The pinned common
mode is also the one read at the start, while OTA1's tracked common mode at 3.5 I sits 157 mV higher at ss_hot
and 117 mV higher at ss_cold, so OTA2's and OTA3's tails read less margin than a tracked state would give them.

The last operating point of each run saves vds and vdsat of every transistor that must be saturated. These are
all devices except those of the switch units (``sw_n`` and ``sw_p``), the diodes and the lower devices of a
series stack, whose drain only meets the next device's source on the same gate. Resistor units hold no
transistors. ``bigcopier bench`` writes the list for the netlist it runs between the deck's second pair of
marker lines, and the committed deck holds the list of the frozen design. The post script takes ``|vds| - |vdsat|``
of each device. ngspice reports vds and vdsat of the PMOS devices as positive magnitudes (source less drain),
as a hand reading of an OTA2 PMOS cascode's node voltages at ss_hot shows. Its vds is 1.2 mV short of the
node difference, which is the drop across the model's drain and source resistances (``rsh`` times ``nrd`` and
``nrs``, about 117 ohm each for a 2 um finger) at its 5 uA.

The post script prints the least margin of each stage group in each run (``headroom.<group>_mv_pos`` and
``_neg``) and the worse of the two (``headroom.<group>_mv``), the least of all (``headroom.least_margin_mv``)
with its device on a text line, and ``headroom.stages_below_50mv``. A stage is an instance name without its
unit index, such as ``xcsp_ota2_p``, and every stage must keep 50 mV. A stage below 50 mV is printed on a text
line but does not fail the bench. The post script stops on a run that did not converge, a state more than
0.5 % from 3.5 I, a missing vector and an instance that no group places. The groups are kept by instance
prefix in ``STAGE_GROUPS`` of ``src/bigcopier/benches.py``.

.. list-table:: Stage groups of the headroom bench
   :header-rows: 1

   * - Group
     - Instances
   * - ``tail``
     - ``xtail1_*``, ``xtail2_*``
   * - ``pair_on``, ``pair_off``
     - ``xpair1_*``, ``xpair2_*``, split by the sign of each copier's state
   * - ``nmos_cascode``
     - ``xcsn1_*``, ``xcsn2_*``
   * - ``pmos_cascode``
     - ``xcsp_*``
   * - ``pmos_source``
     - ``xsrc_*``
   * - ``conveyor``
     - ``xconv_*``
   * - ``bus_sinks``
     - ``xsink_*``, ``xcmsink_*``
   * - ``dac1``
     - ``xdac_*``, ``xtwin_*`` and the dump follower ``xdump*``
   * - ``bias``
     - ``xbias_*``, ``xref*``
   * - ``common_mode``
     - ``xcmr_*``
   * - ``ota3``
     - ``xtail3_*``, ``xpair3_*``, ``xcsn3_*``, ``xcsp3_*``, ``xsrc3_*``

.. list-table:: Least margin of each group, worse of both runs, in mV (``bigcopier bench headroom``)
   :header-rows: 1

   * - Group
     - Native pair (A7), ss_hot
     - Native pair (A7), ss_cold
     - A15, ss_hot
     - A15, ss_cold
   * - tail
     - 286.29
     - 341.93
     - 179.06
     - 272.43
   * - pair_on
     - 101.41
     - 352.56
     - 199.88
     - 373.60
   * - pair_off
     - 744.21
     - 794.01
     - 841.27
     - 814.69
   * - nmos_cascode
     - 82.47
     - 189.14
     - 163.73
     - 86.82
   * - pmos_cascode
     - -3.42
     - -148.95
     - 95.72
     - 389.26
   * - pmos_source
     - 182.94
     - 535.37
     - 150.21
     - 280.58
   * - conveyor
     - -40.15
     - 208.17
     - 419.18
     - 336.80
   * - bus_sinks
     - 635.91
     - 739.12
     - 122.59
     - 290.62
   * - dac1
     - -119.20
     - -244.42
     - 58.52
     - 279.75
   * - bias
     - -406.12
     - -310.25
     - 143.17
     - 54.42
   * - common_mode
     - 273.58
     - 403.37
     - 321.92
     - 403.86
   * - ota3
     - -104.29
     - -233.87
     - 68.86
     - 171.22
   * - stages below 50 mV
     - 13
     - 13
     - 0
     - 0

On the native pair of round one the least device at both corners was ``xbias_vcn_p0``, the upper PMOS of the
NMOS cascode gate's bias branch, whose two diodes held ``vcn`` at 2.74 V (ss_hot) and 2.81 V (ss_cold) and left
the branch's PMOS stack 0.26 V and 0.19 V. The conveyor gate's NMOS stack (``xbias_vcc_n0``) was in triode as
well, with ``vcc`` at 0.16 V and 0.04 V. On A15 every stage keeps 50 mV. The least devices are DAC1's
cascode at ss_hot (58.5 mV) and the conveyor gate's sink at ss_cold (54.4 mV). The two runs read the same
figures, because the block is symmetric. The frozen A22 differs from A15 only in its MIM, which the headroom
bench's DC operating points do not see, so the table was not run again for it.

.. list-table:: Bench figures of the frozen design (A22) on the schematic (``signoff run signoff/int1_sky130.toml``)
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - Settling error (%)
     - Growth check (%)
     - SNR (dB)
     - Prediction error (dB)
     - Output scale error (%)
     - Start-up (us)
   * - tt
     - 87.16
     - 0.281
     - 0.95
     - 70.97
     - 0.04
     - 0.54
     - 1.96
   * - ss_hot
     - 86.92
     - 0.201
     - 0.97
     - 72.00
     - 0.07
     - 0.59
     - 11.73
   * - ff_cold
     - 87.24
     - 0.065
     - 0.94
     - 69.79
     - 0.02
     - 0.71
     - 1.96

The settling error at tt and ff_cold is an overshoot of the storage bus's common-mode loop and the one at
ss_hot an undershoot (sizing study). Row output_scale_mismatch runs the mirror bench on 40 mismatch samples at
tt. They read up to 2.58 % (sample 35), three of them past 2 %, with a mean of 0.95 % and a standard deviation
of 0.64 %. The settling bench's reference reaches 3.158 I to 3.167 I, 1.0 % to 1.3 % short of 3.2 I, against
1.8 % to 2.0 % on the native pair of round one. Its least saturation margin at the end state is 0.139, 0.099
and 0.160 V at tt, ss_hot and ff_cold. Start-up at ss_hot takes 11.7 us (14.2 us on A15), within row
start_up's 20 us, and its cause has not been traced.

The four crossings were run once on A22 with the settling and noise benches (``bigcopier attempts`` and
``bigcopier bench --corner ss_hot_fastpassive``):

.. list-table:: Crossings of the frozen design (A22) on the schematic
   :header-rows: 1

   * - Crossing
     - Settling error (%)
     - SNR (dB)
   * - ss_cold
     - 0.069
     - 71.21
   * - ss_hot_fastpassive
     - 0.043
     - 70.74
   * - ff_hot_low
     - fails, 0.913 against its own reference, which is preloaded to 1.276 I
     - 70.41
   * - ff_cold_slowpassive
     - fails, 0.407 against its own reference, which is preloaded to 1.322 I
     - no figure, the total spectrum is not finite at 10 GHz

Row settling_error fails at ff_hot_low and ff_cold_slowpassive. There the reference's preload misses 1.35 I
by more than 2 %, so the post script stops, and ``bigcopier attempts`` reads the step's errors against that
reference from the runs' waveforms. Both are past 0.1 %. At ff_hot_low the storage bus sinks sit in triode at
the preloaded state, and the bus's conductance takes 3.2 % of the state a copy (measured on A15). Both
failures stay in ``signoff/pending`` under ``release2:crossings``.

``bigcopier bench`` starts ngspice with the kit's HSPICE compatibility (``set ngbehavior=hsa``), as signoff
does. Without it the settling bench read the state 0.03 % lower at ff_cold.

The spec group of ``signoff run`` (the five benches at the three corners and the mirror bench's 40 mismatch
samples, 55 runs) took 84 s on 8 cores and 237 s on 2 cores (``taskset -c 0,1``) on this machine. One run on
one core takes about 6 s for the supply bench, 7 s for the mirror bench, 28 s for the start-up bench, 35 s
for the settling bench with its growth runs and 15 s for the noise bench.

Rows settling_error and snr_thermal miss, as the sizing study predicted for every topology it tried. The
sizing study holds the figures against the tool's predictions and gives the measured attempts.
