# bigcopier-sizer

bigcopier-sizer designs the first integrator of a switched-current second-order sigma-delta modulator, INT1
together with its feedback DAC1, and takes it from a written specification to an extracted, signed-off
layout. The reference design is the fully differential, class A modulator of the thesis chapter "Switched
Current Micropower 2nd Order Sigma-Delta A/D Converter" (section 9.2). The first target is SKY130 with the
thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5) at 3.3 V. IHP SG13G2 follows.

The design file `designs/int1_sky130.toml` holds the unit cells of the block: their device, role, width per
finger, length and finger count. Each unit is described once. The compiler writes its SPICE subcircuit and
its layout from that description, so both views always carry the same devices. The layouts are drawn with
the project's own klayout.db primitives (diffusion, poly, contacts, local interconnect, metal 1, implants,
the thick-oxide marker, n-well, taps and guard rings), with layer numbers and rule values taken from the
kit's technology files.

A unit may also carry `stack`, the number of devices in series in each finger (1 to 8, default 1). The
devices of a stack share one gate and are drawn as one diffusion strip crossed by that many gates, with no
contacts between them, and the subcircuit writes them as that many instances joined by inner nodes
(`n1_1`, `n1_2` and so on). Besides `nfet` and `pfet`, the kit offers the native device `nvt`
(sky130_fd_pr__nfet_03v3_nvt), whose unit is drawn with the LVTN and LVID markers and takes lengths of 0.5 to
0.9 um only, the range of its model. The units of the sized roles cannot be stacked, because the sizing
tool sizes each role as one device.

The kit also offers the P+ poly resistor `rhigh` (sky130_fd_pr__res_high_po). A resistor unit has the role
`resistor`, and its `fingers` are segments in series, joined on metal 1 at alternate ends. It takes no `stack`.
Magic extracts a drawn high-po resistor as the fixed-width subcircuit of its width, so `w` must be 0.35, 0.69,
1.41, 2.85 or 5.73 um, and the subcircuit names that model (sky130_fd_pr__res_high_po_0p35 for 0.35 um). `l` is
the length of the poly.res marker between the inner edges of the contact slots, which is the length Magic
reports, and must be at least 0.51 um. The subcircuit has the ports `p`, `n` and `b`, where `b` is the substrate
that the tap ring contacts, and names the nodes between segments `mid1`, `mid2` and so on.

The `topology` key of the design file names the circuit of the block, and with it the template
`src/bigcopier/templates/int1_<topology>.spice.j2` that the block netlist is written from. The frozen design
is of topology `native_pair`, whose memory pairs are stacks of native `nfet_03v3_nvt` fingers. `folded_pair`
is the same circuit with thick-oxide pairs, and `native_legs` and `native_split` degenerate the native pairs
with poly resistors. The design files of the closure attempts are in `designs/attempts/`. The `[count]` table
gives the number of unit instances at each device position of the
topology, such as `pair` (memory units per side of the OTA1 and OTA2 pairs) or `load` (PMOS sources and
cascodes of each summing-node branch). A device that the sizing tool sizes is its unit's fingers times its
count, so the tail of 4 `bias_n` units of 2 fingers is a device of 8 fingers. OTA3 must take exactly half of
OTA2's pair and tail instances (`ota3_pair` and `ota3_tail`), and at most 12 of each. Every unit and count of
the topology must be given, and the block holds only instances of the unit cells and of the kit's MIM
capacitor, whose square side is set from `c_mim_pf` and `c_mim_ota2_pf` of the `[sizing]` table.

## Usage

You need these commands, run from the top of the repository.

| Command | What it does |
|---|---|
| `make` | Creates the Python environment on first use and runs the whole chain for the design file: tables, loop study, `size --check` at tt and the compile |
| `make compile` | Compiles the design file into `build/sky130/spice/` and `build/sky130/gds/` |
| `PYTHONPATH=src python3 -m bigcopier units tests/cases/native_units.toml --build build/native` | Compiles the unit cells of a unit file, which holds `kit`, `block` and units but no topology, into `build/native/sky130/` |
| `make tables` | Sweeps the thick-oxide devices of both kits, and the SKY130 native device with its stacks, at five process and temperature pairs into `build/tables/` |
| `make loop` | Runs the behavioural loop study and writes `build/loop/loop_study.toml`, which holds the largest INT1 state |
| `make size` | Sizes INT1 and DAC1 at every corner and crossing and writes `build/sky130/int1/sizing.toml` and its report |
| `make test` | Builds the tables, runs the unit tests, compiles the design and runs `signoff run signoff/int1_sky130.toml` |
| `PYTHONPATH=src python3 -m bigcopier attempts` | Measures every design file of `designs/attempts/` on the settling and noise benches at six corners and crossings and writes `doc/sizing_measured.inc` (about 4 minutes on 8 cores) |
| `PYTHONPATH=src python3 -m bigcopier bench settling --corner ss_cold` | Runs one bench of `benches/sky130/` (settling, noise, supply, mirror, startup or headroom) at a corner or crossing in `build/bench/` and prints its figures |

After `make`, the device tables are in `build/tables/` and the loop study in `build/loop/`. The block
netlist `build/sky130/spice/int1.spice` holds the block with every unit cell it uses, so it can be included on
its own. Each unit cell is also written to its own files, `build/sky130/spice/int1_<unit>.spice` and
`build/sky130/gds/int1_<unit>.gds`. The block has no layout yet.

The circuit of the block, its timing and its benches are described in `doc/int1_block.rst`.
The benches are plain ngspice decks with Python post scripts, and `signoff run` runs them on the schematic at
tt, ss_hot and ff_cold until the block has a layout.

The device tables and their lookup are described in `doc/device_tables.rst`. To read one bias point, run for
example `PYTHONPATH=src python3 -m bigcopier lookup --kit sky130 --device nfet_g5v0d10v5 --corner ss_cold
--length 1u --width 4u --vgs 1.2 --vds 1.5`, which prints the drain current, transconductances, threshold,
saturation voltage and capacitances in SI units. The behavioural loop, its state distributions, its SNR
against amplitude and the comparison with Table 1 of the high-order paper are described in
`doc/loop_study.rst`; `PYTHONPATH=src python3 -m bigcopier loop --paper` prints the figures.

The sizing tool is described in `doc/sizing_study.rst`. `PYTHONPATH=src python3 -m bigcopier size --freeze`
writes its sizes into the design file. It keeps the counts and the units it does not size from the file it
replaces, and shares each role's fingers out over the role's count, so a role whose fingers do not divide by
its count is rounded to whole fingers a unit and the header of the file says so. `PYTHONPATH=src python3 -m
bigcopier size --check designs/int1_sky130.toml --corner ss_cold` prints the predicted SNR, settling error,
supply current and headroom of the frozen design at one corner or crossing. At I = 5 uA no point closes noise, settling and
headroom together, and the study gives the best figures and the attempts.

To compile another design file, give it to make (`make DESIGN=designs/other.toml`). The package always runs
from the working tree as `PYTHONPATH=src python3 -m bigcopier`, which is what the Makefile calls. Do not
install it with pip, because signoff plants faults in a copy of the project and an installed package would
run the original code there.

Unit cells that the block does not use yet are compiled from a unit file with the `units` command. To sign
them off, list them in the `[library]` of a configuration of your own that includes
`signoff/int1_sky130.limits.toml`, and run `signoff run` on it with `--only drc,lvs,pex`.

A design file that cannot be built stops the compiler with a message that names the file, the key and the
value. In that case nothing under `build/` is changed, because every view is written to a staging folder
first and moved into place only when all of them exist.

## Sign-off

Sign-off is the machine's `signoff` command, configured by `signoff/int1_sky130.toml`. The specification's
limits and corners are in `signoff/int1_sky130.limits.toml`, a locked copy that the project never edits.
The last line of a run is the verdict.

| Last line | Meaning |
|---|---|
| SIGNOFF PASS | Every check passed. Only this is signed off. |
| SIGNOFF OPEN | Everything that failed stands in `signoff/pending`, the list of what is not met or not built yet. |
| SIGNOFF FAIL | A check failed that is not on the pending list. |

At this stage the unit cells pass DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction.
The specification's rows stay open until the block and its benches exist, and `signoff/pending` says why
for each of them.

## Tools

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45 | benches and device sweeps |
| Magic | 8.3 | extraction and DRC, through signoff |
| netgen | 1.5 | LVS, through signoff |
| KLayout | 0.30 | DRC deck, through signoff |
| OpenVAF | | compiling the Verilog-A model |
| signoff | | the project's sign-off |
| Python | 3.11 or newer | the package, with numpy, scipy, klayout, jinja2 and pytest pinned in `requirements.txt` |

The kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2). On sky130A the models are loaded from
`libs.tech/combined/sky130.lib.spice`.

## Repository

| Path | Contents |
|---|---|
| `src/bigcopier/` | the package: kit descriptions, corners, design file reader, array compiler, device tables and their lookup, loop study, sizing tool |
| `src/bigcopier/templates/` | jinja2 templates of the block netlist, the sweep deck and the SVG plots |
| `designs/` | design files |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `benches/sky130/` | ngspice benches of the block and their post scripts |
| `doc/` | block and benches, device tables, loop study and sizing study with their figures, design review table |
| `scripts/` | characterisation runs whose figures the documents quote, such as the lookup accuracy score |
| `tests/` | unit tests, with their own inputs in `tests/cases/` and figures from the reference documents in `tests/fixtures/` |
| `.ci/run` | continuous integration, which installs what it needs and calls `make test` |
