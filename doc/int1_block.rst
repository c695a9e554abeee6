INT1 and DAC1 on SKY130
=======================

``bigcopier compile`` writes the block ``int1`` into ``build/sky130/spice/int1.spice`` from the design file
and the template of its topology. The frozen design is of topology ``native_pair``, whose template
``int1_native_pair.spice.j2`` extends that of ``folded_pair`` in its memory unit, its common-mode reference
and its cascode gate. The topologies ``native_legs`` and ``native_split`` of the closure attempts extend it
in turn with resistors in the copier pairs (see the sizing study). The file holds the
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

All bias currents come from the reference diode on ``ibias``, one ``bias_n`` unit that sinks I. The PMOS
sources take their gate from one reference finger (``ref_n``) mirrored into ``ref_p`` fingers of the same
size as the ``bias_p`` fingers, with both sides of that mirror cascoded so that their drains sit where the
sources' drains do. The cascode gates
and the conveyor gate come from weak diodes on series stacks of reference fingers, whose currents need not be
exact.

Timing
------

The input and DAC1 reach the summing nodes in phi1 only and go to the dump node whenever phi1 is low, that
is in phi2 and in both non-overlap gaps. DAC1's source of I is steered by ``dp`` and ``dn`` (``dp`` high puts
it into ``xp``). Because DAC1 adds I / 2 of common-mode current to each summing node in phi1 only, a twin
source of I / 2 per side does the opposite: it feeds the summing nodes whenever phi1 is low and is dumped in
phi1. The summing nodes then carry the same common-mode current in every phase, and the common-mode loop
only has to follow mismatch. In the gaps neither copier tracks, so the storage bus is shorted between its two
sides to keep the conveyor from driving it to a rail. The outputs are held from the end of phi2 through
phi1, apart from a kick at each clock edge that dies out within about 20 ns.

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
device's gm, gds and gmbs. At the same point it prints the margin |vds| - |vdsat| of the tails, the
conveyor devices, OTA2's PMOS source and cascode and NMOS cascode and the storage bus sinks
(``saturation_v_<instance>`` and the least of them, ``least_saturation_v``), and the mean supply current over
the step period, reference branch included (``supply_ua``). These lines read device operating points, so they
need the schematic. The deck's device saves sit between two marker lines, and ``bigcopier bench`` writes them
afresh for the netlist it runs, because their names follow the memory unit's device and stack. The committed
deck holds those of the frozen design.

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
on-resistance across each conducting gate, and that resistor carries the thermal noise of the NMOS half. The post
script prints the share of the storage voltage's thermal variance that the storage switches and these
resistors carry (``switch_noise_pct``), which stays small because a switch sits in series with the conveyor's
current output. The two
clock inverters' NMOS devices read nan, and the post script counts such devices in ``unread_devices``. They
drive only switch gates, so the total spectrum stays finite.

.. list-table:: Bench figures of the frozen native pair on the schematic (``signoff run signoff/int1_sky130.toml``)
   :header-rows: 1

   * - Corner
     - Settling error (%)
     - SNR (dB)
     - Prediction error (dB)
   * - tt
     - 0.042
     - 69.33
     - 1.32
   * - ss_hot
     - 0.634
     - 70.48
     - 1.15
   * - ff_cold
     - 0.057
     - 68.03
     - 1.45

The project's own runner (``bigcopier bench`` and ``bigcopier attempts``) reads the same SNR and a settling
error within 0.006 points of these, 0.037 %, 0.637 % and 0.053 %. Where the difference comes from was not
traced.

The spec group of ``signoff run`` (both benches at the three corners) took 24 s on 8 cores on this machine,
and 42 s on 2 cores (``taskset -c 0,1``) for the folded pair. A settling run alone takes about 25 s and a
noise run about 15 s on one core.

Rows settling_error and snr_thermal miss, as the sizing study predicted for every topology it tried. The
sizing study holds the figures against the tool's predictions and gives the measured attempts.
