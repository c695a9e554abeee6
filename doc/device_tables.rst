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
smallest IHP lengths are the kit's own limits for its high-voltage devices.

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
1.5 V in 0.25 V steps. Each table also records the kit, the model file and its section, the temperature,
the ngspice version, the deck that made it and the grid itself.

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

Without the noise sweeps ``make tables`` took 41 s on eight cores.

The target for the CI set is at most 4 minutes on two cores.
