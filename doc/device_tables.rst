Device tables
=============

The sizing tool reads every transconductance, threshold, saturation voltage and capacitance of the
thick-oxide devices from gm/ID tables that the project sweeps itself with ngspice. There is one table for
each device at each of five process and temperature pairs, so that a prediction made at a corner or a
crossing uses the device data of exactly that corner. The tables are built by ``make tables`` into
``build/tables/KIT/DEVICE-CORNER.npz`` and are not committed.

Devices and corners
-------------------

.. list-table::
   :header-rows: 1

   * - Kit
     - Device
     - Model
     - Lengths swept (um)
     - Finger width
   * - sky130
     - nfet_g5v0d10v5
     - sky130_fd_pr__nfet_g5v0d10v5, BSIM4, sections tt, ss and ff of ``libs.tech/combined/sky130.lib.spice``
     - 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1, 1.25, 1.5, 2, 2.5, 3, 4, 5, 6, 8
     - 2 um
   * - sky130
     - pfet_g5v0d10v5
     - sky130_fd_pr__pfet_g5v0d10v5, as above
     - as above
     - 2 um
   * - sky130
     - nfet_03v3_nvt
     - sky130_fd_pr__nfet_03v3_nvt, BSIM4, as above
     - 0.5, 0.6, 0.7, 0.8, 0.9
     - 2 um
   * - sky130
     - nfet_03v3_nvt_stack
     - stacks of 1 to 8 sky130_fd_pr__nfet_03v3_nvt fingers of L = 0.9 um in series
     - 0.9, 1.8, 2.7, 3.6, 5.4, 7.2 (total length of the stack)
     - 2 um
   * - ihp-sg13g2
     - sg13_hv_nmos
     - PSP 103 through OSDI, sections mos_tt, mos_ss and mos_ff of ``cornerMOShv.lib``
     - 0.45, then as above
     - 2 um
   * - ihp-sg13g2
     - sg13_hv_pmos
     - as above
     - 0.4, 0.45, then as above
     - 2 um

Every length bin edge of the SKY130 models (0.5, 0.6, 0.8, 1, 2, 4 and 8 um) is a grid point. The
smallest IHP lengths are the kit's own limits for its high-voltage devices. The native tables are described
in their own section below.

Each table is named after the corner that owns its process and temperature pair. The crossings share the
table of their pair, since supply and passives do not enter a device sweep.

.. list-table::
   :header-rows: 1

   * - Table
     - Process
     - Temperature
     - Corners and crossings that read it
   * - tt
     - tt
     - 27 C
     - tt
   * - ss_hot
     - ss
     - 85 C
     - ss_hot, ss_hot_fastpassive
   * - ff_cold
     - ff
     - -40 C
     - ff_cold, ff_cold_slowpassive
   * - ss_cold
     - ss
     - -40 C
     - ss_cold
   * - ff_hot
     - ff
     - 85 C
     - ff_hot_low

Grid and stored quantities
--------------------------

VGS runs from 0 to 3.6 V in 25 mV steps and VDS from 0 to 3.6 V in 100 mV steps. VSB takes the values 0 to
1.5 V in 0.25 V steps. The native tables start VGS at -0.5 V and stop VSB at 0.75 V. Each table also records
the kit, the model file and its section, the temperature, the ngspice version, the deck that made it and
the grid itself.

.. list-table::
   :header-rows: 1

   * - Name
     - Quantity
     - Unit
   * - id
     - drain terminal current, junction leakage included
     - A
   * - gm, gds, gmb
     - the model's own transconductances at its internal nodes
     - S
   * - cgg
     - total gate capacitance, overlaps included
     - F
   * - cgs, cgd
     - gate to source and gate to drain capacitance, overlaps included
     - F
   * - vth
     - the model's threshold at the bias point, body effect included
     - V
   * - vdsat
     - the model's saturation voltage
     - V

For a p-channel device every voltage and current is a magnitude, so vgs means VSG and id is the current out
of the drain. The models report their intrinsic capacitances apart from the overlaps (BSIM4 as cgso and
cgdo, PSP as cgsol, cgdol and the constant CGBOV), and the sweep adds them. All values are in SI units.

Drain noise
-----------

Each table also holds the drain thermal noise current PSD ``sid`` in A²/Hz, from ngspice ``.noise`` analyses
on a grid of its own. VGS runs from 0 to 3.6 V in 0.1 V steps, VDS takes the values 0.5, 1, 2 and 3 V and VSB
the values 0, 0.25, 0.5 and 1 V, which are the bulk voltages of the sizing tool's roles, at every table
length. Every point of this grid is also a point of the DC grid, so ``gamma = sid / (4 k T gm)`` is stored
with the DC sweep's own gm. Where gm is below 10 nS/um, gamma is nan.

The gate, source and bulk sit on ideal sources, and each drain returns through its own zero-volt ammeter.
The ammeters drive 1 ohm CCVSs in series to make the output, which then carries every drain noise current
with unit gain and adds no noise of its own, and ngspice's noise summary of each instance splits it by
length.

``sid`` is the sum of every noise generator of the model except flicker, read at 100 kHz. The flicker noise
of both kits is still a large part of the drain noise of the short devices at 1 GHz, so no reading frequency
leaves it out, and the flicker generators are left out by name instead (1overf in BSIM4, flicker in PSP).
The PSP models also add induced gate noise and gate resistance noise that rise with frequency above about
1 MHz. The build stops unless ``sid`` at 10 kHz and at 100 kHz agree within 1 % at every point that carries
at least 1 nA/um.

The table below gives gamma at L = 2 um, one 2 um finger, VDS = 1 V and VSB = 0, printed by ``python3 -m
bigcopier lookup --kit KIT --device DEVICE --corner CORNER --length 2u --width 2u --gm-id 5 --vds 1`` (and
``--gm-id 10``) from the tables of ``make tables``. The range covers the five tables.

.. list-table::
   :header-rows: 1

   * - Device
     - gm/ID = 5 1/V, tt
     - gm/ID = 5 1/V, five tables
     - gm/ID = 10 1/V, tt
     - gm/ID = 10 1/V, five tables
   * - nfet_g5v0d10v5
     - 1.34
     - 1.33 to 1.36
     - 1.40
     - 1.38 to 1.40
   * - pfet_g5v0d10v5
     - 0.57
     - 0.55 to 0.58
     - 0.58
     - 0.57 to 0.58
   * - sg13_hv_nmos
     - 0.83
     - 0.80 to 0.86
     - 0.82
     - 0.81 to 0.83
   * - sg13_hv_pmos
     - 0.99
     - 0.98 to 1.00
     - 0.94
     - 0.93 to 0.96

None of them is the 2/3 of eq 9.1 of the thesis chapter "Switched Current Micropower 2nd Order Sigma-Delta
A/D Converter" (section 9.2.2). Gamma also rises with overdrive. With ``--vgs 2.4 --vds 2`` in place of
``--gm-id`` the lookup gives 1.72 for nfet_g5v0d10v5 at L = 2 um and 2.91 at L = 0.5 um.

The triode points are stored as the models give them, but they must not be used for the noise of a switch,
because the models read low thermal noise for a fully-on thick-oxide device. In deep triode at VDS = 0.5 V,
VGS above 3 V and the shortest lengths the BSIM4 noise of nfet_g5v0d10v5 is not a number. Those points stay
nan, ``noise_undefined`` in the metadata counts them, and a lookup next to one stops.

Building the tables
-------------------

``make tables`` builds both kits at all five pairs. To build a part of them, call the command yourself:

.. code-block:: sh

   PYTHONPATH=src python3 -m bigcopier tables --kit sky130 --corner ss_cold --jobs 2

Each table takes two ngspice runs with one thread each, the DC sweep and the noise sweep, which both cover
every length of one device at one pair. They are written from ``src/bigcopier/templates/sweep.spice.j2`` into
``build/tables/KIT/runs/DEVICE-CORNER/`` and from ``src/bigcopier/templates/noise.spice.j2`` into
``build/tables/KIT/runs/DEVICE-CORNER-noise/``, each together with its log. The runs go in parallel up to
``--jobs``, which defaults to the number of cores the process may use, and one line is printed as each run
finishes. A run that fails stops the build with the paths of its deck and log. A table is written only when
both of its runs are complete, under a temporary name that is renamed when the file is whole, so an
interrupted build leaves either the earlier table or none.

Looking up a point
------------------

.. code-block:: sh

   PYTHONPATH=src python3 -m bigcopier lookup --kit sky130 --device nfet_g5v0d10v5 --corner ss_cold \
       --length 1u --width 4u --vgs 1.2 --vds 1.5 --vsb 0.3

The command prints ``id``, ``gm``, ``gds``, ``vth``, ``vdsat`` and ``cgg``, then ``gmb``, ``cgs``, ``cgd``,
``sid`` and ``gamma``, one ``name = value`` line each, so the point must also lie on the noise grid. Sizes
and voltages take SPICE suffixes (``1u``) or plain SI numbers. With ``--gm-id`` in place of ``--vgs`` it
first finds the gate voltage that gives that gm/ID and prints it as ``vgs``.

In Python, ``load_table(kit, device, corner)`` from ``bigcopier.tables`` returns a table with these methods:

.. list-table::
   :header-rows: 1

   * - Method
     - Result
   * - ``at(length, width, vgs, vds, vsb)``
     - every quantity at one bias point
   * - ``column(length, vds, vsb)``
     - every quantity along the swept gate voltages, per finger
   * - ``vgs_for_gm_id(gm_id, length, vds, vsb)``
     - the gate voltage of a gm/ID on the strong-inversion side of its peak
   * - ``at_gm_id(gm_id, length, vds, vsb)``
     - gate voltage, current density ``id_per_width`` (A/m, the same as uA/um), intrinsic gain
       ``gm_gds``, ``cgg_per_width`` and ``ft`` at a gm/ID
   * - ``noise_at(length, width, vgs, vds, vsb)``
     - ``sid`` at one bias point and ``gamma`` from it and the interpolated gm

Between grid points the lookup interpolates with cubics through the four nearest points along VSB, VGS and
VDS, and along log L. Where all four points are positive it interpolates the logarithm, which follows the
exponential current of weak inversion and the power laws in L. A lookup outside the grid, at a corner or
kit with no table, or on a table that cannot be read stops with an error that names the table and the
value. Nothing is extrapolated. ``sid`` is interpolated in the same way on the noise grid, and a point
outside that grid, such as VDS = 0.4 V, stops in the same way. A table without the noise part stops with
"rebuild with make tables".

The width must be a whole number of fingers of the table's 2 um. The models move with width through
narrow-width effects and, on SKY130, through width bins and a width term in the threshold, so a single
device of another width is not the table scaled. The run ``python3 scripts/score_tables.py --widths``
compares the drain current of one device of width W with the tt table scaled by width, at L = 1 um,
VGS 0.3 V above threshold, VDS = 1.5 V and VSB = 0:

.. list-table::
   :header-rows: 1

   * - Device
     - W = 1 um
     - W = 1.5 um
     - W = 2.6 um
     - W = 3.5 um
     - W = 6 um
   * - nfet_g5v0d10v5
     - +3.1 %
     - +1.0 %
     - -0.7 %
     - -1.2 %
     - -2.8 %
   * - pfet_g5v0d10v5
     - -19.6 %
     - -7.4 %
     - +5.7 %
     - +12.0 %
     - +22.4 %
   * - sg13_hv_nmos
     - -17.9 %
     - -8.2 %
     - +5.0 %
     - +8.8 %
     - +12.7 %
   * - sg13_hv_pmos
     - -4.4 %
     - -1.6 %
     - +1.3 %
     - +2.4 %
     - +3.9 %

A design that is sized from the tables must therefore use 2 um fingers, which is how the compiler
netlists a unit (one instance per finger). A lookup at 2.6 um stops with an error.

Accuracy
--------

The unit tests compare the lookup with separate ngspice runs of each device. At an off-grid point (three
2 um fingers, L = 1.37 um, and VGS, VDS and VSB between grid values) the drain current and gm agree within
2 %. The total gate capacitance and cgd at one point agree with an AC simulation within 2 %. The stored gm,
gds and gmb agree with central differences of the stored drain current within 2 %.

The run ``python3 scripts/score_tables.py`` draws 60 random points per device (seed 5), with L from the
minimum to 8 um on a log scale, VGS from 50 mV below threshold to 3 V, VDS from 0.3 to 3.3 V and VSB from 0
to 1.5 V, one 2 um finger each, and compares the lookup with one .op of all of them. It is a score, not a
gate. The errors at tt were:

.. list-table::
   :header-rows: 1

   * - Device
     - id, 95th percentile
     - id, largest
     - gm, 95th percentile
     - gm, largest
     - gds, 95th percentile
     - gds, largest
   * - nfet_g5v0d10v5
     - 0.19 %
     - 0.38 %
     - 0.27 %
     - 0.56 %
     - 0.46 %
     - 0.73 %
   * - pfet_g5v0d10v5
     - 2.07 %
     - 11.95 %
     - 0.79 %
     - 1.47 %
     - 2.55 %
     - 3.13 %
   * - sg13_hv_nmos
     - 0.30 %
     - 1.40 %
     - 0.43 %
     - 1.28 %
     - 0.57 %
     - 1.29 %
   * - sg13_hv_pmos
     - 1.16 %
     - 1.93 %
     - 0.85 %
     - 2.34 %
     - 1.30 %
     - 2.03 %

The largest pfet_g5v0d10v5 error is at a point below threshold with 3 V across the drain, where drain
leakage is a large part of the current. At ff_cold (``--corner ff_cold``) one sg13_hv_pmos point at 44 fA
reads a negative gm, because the table's gm is at the leakage floor there. For this reason the gm/ID
lookup uses only points above 1 nA/um.

Characteristics at tt
---------------------

The figures show each device at tt with VDS = 1.5 V and VSB = 0, at the smallest length, 1 um and 4 um.
They were made by ``python3 -m bigcopier table-figures`` from the tables of ``make tables``. At 1 um and
4 um nfet_g5v0d10v5 shows a hump in weak inversion, where gm/ID peaks between 0.01 and 0.1 uA/um and falls
again at lower current, so its gain curves fold back at their high gm/ID end.

.. figure:: figures/gmid-nfet_g5v0d10v5.svg

   gm/ID against current density of nfet_g5v0d10v5 (``python3 -m bigcopier table-figures``)

.. figure:: figures/gain-nfet_g5v0d10v5.svg

   gm/gds against gm/ID of nfet_g5v0d10v5 (``python3 -m bigcopier table-figures``)

.. figure:: figures/gmid-pfet_g5v0d10v5.svg

   gm/ID against current density of pfet_g5v0d10v5 (``python3 -m bigcopier table-figures``)

.. figure:: figures/gain-pfet_g5v0d10v5.svg

   gm/gds against gm/ID of pfet_g5v0d10v5 (``python3 -m bigcopier table-figures``)

.. figure:: figures/gmid-sg13_hv_nmos.svg

   gm/ID against current density of sg13_hv_nmos (``python3 -m bigcopier table-figures``)

.. figure:: figures/gain-sg13_hv_nmos.svg

   gm/gds against gm/ID of sg13_hv_nmos (``python3 -m bigcopier table-figures``)

.. figure:: figures/gmid-sg13_hv_pmos.svg

   gm/ID against current density of sg13_hv_pmos (``python3 -m bigcopier table-figures``)

.. figure:: figures/gain-sg13_hv_pmos.svg

   gm/gds against gm/ID of sg13_hv_pmos (``python3 -m bigcopier table-figures``)

Threshold per corner
--------------------

The threshold below is the model's own at VGS = 1 V, VDS = 1.5 V and VSB = 0, read from each table by
``python3 -m bigcopier table-figures``. The pfet_g5v0d10v5 threshold at 1 um is 0.26 V higher at ss_cold
than at ss_hot, which is why the gate side of the headroom stack binds at ss_cold (design review R6).

.. include:: device_thresholds.inc

Native devices
--------------

The native device sky130_fd_pr__nfet_03v3_nvt is a 3.3 V thick-oxide n-channel device without a threshold
implant, so its threshold is near zero and the off device of a native pair sits near or below 0 V. Its
model covers lengths from 0.5 to 0.908 um in two bins. A 2 um finger falls in the width bin from 1 to 4 um.
Longer native units are therefore drawn as stacks of 0.9 um fingers, and two tables are built at the five
process and temperature pairs:

.. list-table::
   :header-rows: 1

   * - Table
     - Unit
     - Length axis (um)
   * - nfet_03v3_nvt
     - one finger, W = 2 um
     - 0.5, 0.6, 0.7, 0.8, 0.9
   * - nfet_03v3_nvt_stack
     - S fingers of W/L = 2/0.9 um in series for S = 1, 2, 3, 4, 6 and 8, with one common gate, the bottom
       finger's source as the source and every bulk on the bulk node
     - S x 0.9 = 0.9, 1.8, 2.7, 3.6, 5.4, 7.2

Both tables sweep VGS from -0.5 to 3.6 V in 25 mV steps and VDS as the other tables do. VSB takes only the
values 0, 0.25, 0.5 and 0.75 V, which are the bulk voltages of a memory pair. The noise grid also starts at
VGS = -0.5 V and takes the same four bulk voltages, with VDS at 0.5, 1, 2 and 3 V as before. The other
devices keep their grids unchanged. The figures and the threshold table above leave the native tables out.

The lookup and the sizing tool read a stack as one device whose length is the stack's total length, so a
unit of four fingers is read at L = 3.6 um. The width still counts 2 um fingers, which for this table means
stacks in parallel:

.. code-block:: sh

   PYTHONPATH=src python3 -m bigcopier lookup --kit sky130 --device nfet_03v3_nvt_stack --corner tt \
       --length 3.6u --width 4u --vgs 0.4 --vds 1 --vsb 0.25

The single-finger table answers at any length from 0.5 to 0.9 um and interpolates between its grid lengths
like the other tables. The stack table answers only at its six total lengths, because a stack of another
length is not the table interpolated. Each table records these limits in its metadata, and any other length
stops with an error that names the table, the length and the modelled range:

.. code-block:: text

   build/tables/sky130/nfet_03v3_nvt-tt.npz: length = 1e-06 m is outside the modelled range of
   sky130_fd_pr__nfet_03v3_nvt (5e-07 to 9e-07 m per finger)
   build/tables/sky130/nfet_03v3_nvt_stack-tt.npz: length = 2e-06 m is not a modelled stack length
   (S x 9e-07 m for S = 1, 2, 3, 4, 6, 8, 9e-07 to 7.2e-06 m)

Stack quantities
~~~~~~~~~~~~~~~~

The single-finger table stores the model's own values, as the other tables do. For a stack these would be
one finger's, so the stack sweep (``src/bigcopier/templates/stack_sweep.spice.j2``) derives every quantity at
the stack's terminals instead. Its deck places every stack seven times. The base copy sits on the swept
voltages, and each of the six other copies has its gate, drain or bulk moved 1 mV up or down by a series
source, so one DC sweep solves all of them together.

.. list-table::
   :header-rows: 1

   * - Name
     - How it is made for a stack
   * - id
     - drain terminal current of the base copy
   * - gm, gds, gmb
     - central differences of the drain terminal current between the up and down copies of the gate, the
       drain and the bulk
   * - cgg
     - slope of the stack's gate charge along the gate: the central difference of the fingers' summed
       intrinsic gate charge, plus each finger's cgso, cgdo and cgbo times the step that its own source,
       drain and bulk take
   * - cgd
     - minus the slope of the same charge along the drain
   * - cgs
     - cgg - cgd - cgb, with cgb as minus the slope along the bulk, because the gate charge does not change
       when all four terminals move together
   * - vth
     - the model's threshold of the bottom finger, whose source and bulk are the stack's
   * - vdsat
     - the drain voltage at which the top finger leaves saturation, taken as its source voltage plus its
       own vdsat
   * - sid, gamma
     - ngspice ``.noise`` of the stack's drain current in the noise deck of the other tables, summed over
       every generator of every finger except flicker; gamma from the stack's gm

The intrinsic gate charge is BSIM4's ``[qg]``, which in a DC sweep leaves out the overlap charge. A run of
one finger showed that its slope along the gate is the model's cgg without cgso and cgdo, which is why the
overlaps are added separately.

vth and vdsat are defined quantities, not the model's own for the stack. In deep off, below 10 pA, the
model's vdsat of the top finger turns negative in stacks of two or more fingers, and the stack's vdsat with
it. The stack of one reads the same current as the single finger at 0.9 um within 0.1 %, which
is ngspice's relative tolerance of the two sweeps. Its gm is lower by the drop across the finger's source
and drain resistance, which the model's own gm leaves out. At tt and VDS = 1.5 V the single finger's gm is
0.4 % above the terminal value at 7 uA and 2.6 % above it at 800 uA, and the largest gap at a point above
1 nA is 5.8 %.

The overlap part takes the step of each finger's outer nodes, whereas the model places the overlaps behind
the source and drain resistance. A separate run compared the four-finger stack of the tt table at nine grid
points, from VGS = -0.4 to 3 V, with an ``.op`` and AC runs at 1 Hz of a deck of its own. id, gm, gds, gmb,
cgg, cgs and cgd agreed within 0.06 % down to 0.5 nA. At 3 pA (VGS = -0.4 V, VDS = 0.3 V, VSB = 0.75 V) the
table's gm was 0.7 % low and its cgs 0.3 % low. At such currents the capacitances of the inner nodes already
shift an AC reading at 1 kHz by several percent, so the reference must be taken at a lower frequency.

The unit tests compare one point of the tt stack table with simulations of their own: two 4-finger stacks
in parallel (L = 3.6 um, W = 4 um) at VGS = 0.413 V, VDS = 1.234 V and VSB = 0.37 V. id, vth and vdsat come
from an ``.op`` and the conductances and capacitances from AC runs at 1 kHz with each terminal driven in
turn.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Table
     - Direct simulation
     - Difference
   * - id
     - 14.434 uA
     - 14.434 uA
     - below 0.01 %
   * - gm
     - 78.42 uS
     - 78.42 uS
     - below 0.01 %
   * - gds
     - 1.1861 uS
     - 1.1861 uS
     - below 0.01 %
   * - gmb
     - 13.107 uS
     - 13.107 uS
     - -0.01 %
   * - cgg
     - 30.65 fF
     - 30.65 fF
     - below 0.01 %
   * - cgs
     - 26.96 fF
     - 26.96 fF
     - below 0.01 %
   * - cgd
     - 1.566 fF
     - 1.566 fF
     - below 0.01 %
   * - vth
     - 100.5 mV
     - 99.6 mV
     - +0.88 %
   * - vdsat
     - 330.3 mV
     - 330.3 mV
     - below 0.01 %

The vth difference comes from the interpolation along VSB. At one 4-finger stack, VGS = 0.4 V, VDS = 1 V
and VSB = 0.25 V (a point of the noise grid) the table's sid of 5.315e-25 A²/Hz agrees with a separate
``.noise`` run of the stack within 0.01 %, reading its whole output noise less the flicker generators of all
four fingers. Flicker is 65 % of the drain noise there at 100 kHz, so leaving it out matters.

The lower fingers of a stack are in deep triode, where the kit's BSIM4 noise is not a number. In the stack
tables this happens at every VDS from VGS = 2.1 V up at tt and from 1.3 V up at ff_cold, and in the
single-finger tables at VDS = 0.5 and 1 V from VGS = 1.7 V up. As for the other tables, those points stay
nan and a lookup next to one stops.

Gate voltage at 10 uA
~~~~~~~~~~~~~~~~~~~~~

The gate voltage of a native device of W/L = 4/0.9 um (two 2 um fingers) at 10 uA and VSB = 0, read from the
single-finger tables by the sizing tool's inverse of the current:

.. list-table::
   :header-rows: 1

   * - Table
     - VDS = 0.5 V
     - VDS = 1.5 V
   * - tt
     - 0.112 V
     - 0.068 V
   * - ss_hot
     - 0.106 V
     - 0.060 V
   * - ff_cold
     - 0.127 V
     - 0.085 V
   * - ss_cold
     - 0.195 V
     - 0.154 V
   * - ff_hot
     - 0.035 V
     - -0.012 V

Separate DC sweeps of the two fingers gave the same values within 1 mV at tt, ss_hot and ff_cold. The drain
lowers the gate voltage by about 45 mV per volt. ss_hot lies below tt, so at this current the higher
temperature outweighs the slow process.

Native build time
~~~~~~~~~~~~~~~~~

The native tables add 20 ngspice runs to the sky130 build. The stack's DC run is the longest of all, 26 to
34 s per pair, and it is queued first. With ``python3 -m bigcopier tables --kit sky130 --jobs 3`` on this
project's machine (eight cores, other work running):

.. list-table::
   :header-rows: 1

   * - Build
     - ngspice runs
     - Time
   * - sky130 before the native tables
     - 20
     - 56.0 s, 52.4 s
   * - sky130 with the native tables
     - 40
     - 141.0 s, 129.3 s

The IHP build is unchanged (46.6 s with three jobs). On two cores (``taskset``, two jobs) the sky130 build
with the native tables took 174.6 s and both kits together 235 s, just inside the CI target below. The
reduced bulk points of the native tables keep this down. With the seven bulk points of the other tables,
their DC runs would take about 7/4 as long, an estimate from the run times that was not built.

Build time
----------

These times were measured with ``make tables`` and with ``python3 -m bigcopier tables --kit sky130`` on
this project's machine, on two cores (the process confined to two CPUs with ``taskset``, two jobs) and on
eight, with the noise sweeps in. Other work was running on the machine at the same time.

.. list-table::
   :header-rows: 1

   * - Build
     - ngspice runs
     - Two cores
     - Eight cores
   * - ``tables --kit sky130``, all five pairs
     - 20
     - 79 s
     - 27 s
   * - ``make tables``, both kits at all five pairs (the CI set)
     - 40
     - 153 s
     - 56 s

Without the noise sweeps ``make tables`` took 41 s on eight cores. These figures were measured before the
native tables were added, and the section on native devices gives the time they add.

The target for the CI set is at most 4 minutes on two cores.
