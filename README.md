# tarn-lattice

tarn-lattice is a standard-cell library for the IHP SG13G2 process, made for
eFPGA fabrics. A fabric is mostly configuration bits and routing multiplexers
that are written once and then hold still, so the library spends its area on
those cells. The cells are tapless and sit in a five-track row of 2.10 um,
derived from the SG13G2 Layout Rules in `doc/template.rst`, instead of the
kit's nine-track 3.78 um `sg13g2_stdcell` row. Signal pins are Metal2 bars on
the 0.48 um site columns, and the rails are 0.30 um Metal1 centred on the
row edges. The tap cell `tl_tap_1` ties NWell to VDD and the substrate to VSS
and is also the row's end cap.

Every layout is drawn by KLayout PCells written in Python (`klayout.db`),
which a fabric team can reuse for its own tiles. The design is described in
the documents under `doc/`.

## 1. Cells

The cells built so far are listed below, with the area of the nearest kit
cell for comparison.

| Cell | Function | Devices (W/L, um) | Sites | Area (um2) | Kit cell | Kit area (um2) |
|---|---|---|---|---|---|---|
| `tl_inv_1` | Y = !A | N 0.50/0.13 and P 0.74/0.13, each as two parallel fingers | 4 | 4.0320 | `sg13g2_inv_1` | 5.4432 |
| `tl_mux4_1` | X = A[S1 S0] | N 0.30/0.13 and P 0.34/0.13, output inverter N 0.90/0.13 and P 1.47/0.13, each as three parallel fingers | 26 | 26.2080 | `sg13g2_mux4_1` | 38.1024 |
| `tl_tap_1` | NWell and substrate ties | none | 2 | 2.0160 | none | |
| `tl_cfglat_1` | latch, Q follows D while GATE is high | N and P 0.30/0.13, Q buffer N 0.50/0.13 and P 0.70/0.13, each as two parallel fingers | 10 | 10.0800 | `sg13g2_dlhq_1` | 30.8448 |
| `tl_fill_1` | filler | none | 1 | 1.0080 | `sg13g2_fill_1` | 1.8144 |

Areas are those of the cell boundary, as in the kit's LEF. The specification
rows such as `inv_1_area` are judged by `signoff` on the bounding box of every
drawn shape, which includes the halves of the rails beyond the boundary
(width by 2.40 um): 4.608 um2 for `tl_inv_1`, 11.52 um2 for `tl_cfglat_1`,
29.952 um2 for `tl_mux4_1` and 1.152 um2 for `tl_fill_1`.

`tl_cfglat_1` is a static latch: a transmission gate writes the storage node
while GATE is high, and a clocked inverter closes the loop while GATE is low.
Q is buffered, so its load never reaches the stored bit. The bench
`benches/cfglat_retention.sp` writes a 1 and a 0 and holds each for 1 ms
while D toggles at 1 MHz. Its figure `droop_pct`, the larger excursion of Q
from its rail in percent of VDD, is held to 10 % by the specification row
`cfglat_retention` at tt and ss.

`tl_mux4_1` is a two-level transmission-gate tree with its own select
inverters and a non-inverting output buffer, 20 devices. Its output inverter
drives like that of `sg13g2_mux4_1`, and the cell takes 0.69 of the kit
cell's area (26.208 against 38.1024 um2). At tt and slew 0.174 ns, load
0.039 pF, its A0 to X delays are 1.065 and 1.018 times the kit cell's and its
transitions 0.763 and 0.849 times (`doc/characterisation.rst` section 3). The transmission
gates of one select polarity share two poly bars in the N to P gap, and the
selects cross between the bars in two fields left by diffusion breaks, so the
gap's two Metal1 tracks stay free for the nets between the columns. Every
diffusion net shared by the N and P rows crosses the gap on Metal2. The pins
A0 to A3 and X are Metal2 bars that span both Cont rows, and S0 and S1 are
0.72 um bars.

`tl_tap_1` holds no device, so its extracted netlist is wire capacitance
alone, and its bench `benches/tap_ties.sp` stands in for the logic and arc
checks. The bench reads the coupling of the two rails at 1 MHz and at 1 mHz.
A tie without its Cont leaves the region under it as a floating net, which
couples the rails at 1 MHz only, so the row `tap_split` holds the coupling
lost between the two frequencies to 5 %. The rows `tap_leak` (at most 1 pA
between the rails) and `tap_rails` (at least 10 aF of coupling) hold the
rails themselves. No figure shows current through the ties, because the
netlist has no well junction.

`tl_fill_1` is one site of the row frame (rails, NWell, the pSD band and
DigiBnd) with no device. Its LEF class is CORE SPACER, which OpenROAD's
`filler_placement` takes as a filler, and the characteriser marks its Liberty
group `is_filler_cell` besides `dont_touch` and `dont_use`, as the kit does
for `sg13g2_fill_1`. Its bench `benches/fill_rails.sp` stands in for the logic
and arc checks. The rows `fill_leak` (at most 1 pA between the rails),
`fill_coupling` (at most 20 aF between the rails at 1 MHz, against 14 aF for
the drawn frame) and `fill_rails` (at least 20 aF from each rail to the
substrate) bound what the filler adds. A layout that shorts the rails cannot
be extracted, so it is caught by LVS before any bench runs.

The switch-box tile (`block/`, `doc/switchbox.rst`) is placed and routed by
OpenROAD from these cells. The rest of the plan (flip-flop, MUX2, tri-state
buffer, buffer and tie cells, and the tile's long lines and CFG_DONE gating
that need them) is not built yet and stands in `signoff/pending`.

## 2. Tools

The project needs the tools below on the PATH. They are read where they are
installed, and none of their files is copied into the repository.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, Liberty against ngspice and the specification rows |
| OpenROAD (`openroad`) | pin access analysis of the LEF abstracts (`make access`) and the tile flow |
| OpenROAD-flow-scripts at `$FLOW_HOME` (default `/opt/orfs/flow`), with Yosys and GNU time | the tile flow (`make tile`) |
| OpenSTA (`sta`) | the routed tile's hop delay (`make tile-sta`) |
| KLayout with its Python module `klayout.db` | layouts, through the PCells |
| Magic, Netgen | run by `signoff` |
| ngspice | the characteriser, and run by `signoff` |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the switch-box tile's testbench |
| the IHP SG13G2 kit under `$PDK_ROOT` | rules, models, decks and the kit cells compared against |
| GNU make, Python 3.11 or newer with `venv` | builds and tests |

`signoff` judges what the project has built. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list `signoff/pending`, which holds every unmet figure and
every cell, specification row and planted fault of the plan not built yet.

## 3. Commands

The library is built with the command below. It writes the layouts to
`build/gds/`, the LEF and Verilog views to `build/lef/` and `build/verilog/`,
the extracted netlists to `build/extracted/`, and the Liberty files of the tt
and ss corners to `build/lib/`.

    make library

The Liberty files come from the project's own characteriser
(`tarn/characterise`, also `make liberty`), which runs ngspice with the kit's
models on the extracted netlists, one thread a run and as many runs at once as
there are cores it may run on. It prints the core-seconds it spent for each
cell and corner and checks the estimate for the whole first-release library
against its budget of 2,400 core-seconds. The method is described in
`doc/characterisation.rst`. The Verilog models take their `specify` delays
and limits from the committed tt Liberty file.

`python -m tarn.drive` prints the A0 to X delays and X transitions of
`tl_mux4_1` from the committed Liberty files against those of
`sg13g2_mux4_1` from the kit's, with their ratios, at two entries of each
corner.

The switch-box tile is placed and routed by OpenROAD-flow-scripts with the
next command. It assembles the project's ORFS platform in `build/platform/`
(also `make platform`) and runs the flow in `build/block/orfs/`. The final
views are copied to `build/block/`, where signoff's routed check reads
`6_final.odb` and `6_final.gds`. It prints
the flow's core-seconds and fails above 400. The platform and its traps are
described in `doc/switchbox.rst`.

    make tile

`make tile-sta` then reports the worst track-to-track hop delay of the routed
tile at tt and ss with OpenSTA, checked against a hand sum of its path, and
the tile's die, core and cell areas, in `build/block/sta/`. `make tile-kit`
takes the same tile built from `sg13g2_stdcell` cells through the stock
ihp-sg13g2 platform in `build/block/kit/` and reports the same figures for
it. It spends about 180 core-seconds and is not part of `make check`. The
figures and the conditions they are taken at are in `doc/switchbox.rst`.

The tests and the sign-off run with the next command, which builds first,
then runs pytest, then the hit-point count, the height study, the tile
flow and the tile's hop delay and area, then `signoff run signoff/tarn.toml` whole, then prints
`signoff/pending`. It fails when any of them fails.

    make check

The first run of either command makes a Python environment in `.venv` with
`python3 -m venv` and installs the packages of `requirements.txt` into it
(`klayout` and `pytest`, from PyPI), so nothing else is installed by hand.
It is made again whenever `requirements.txt` changes. Another interpreter
that has both packages can be named with `PYTHON=...`, and then no `.venv`
is made.

`make access` counts the hit-points of every signal pin with OpenROAD's
`pin_access` on the built LEF, in a run folder of each cell under
`build/access/`. A hit-point is an access point with a Via2 on the tile's
routing grid, which has Metal2 tracks at an x offset of 0.24 um and a pitch
of 0.48 um, and Metal3 tracks at a y offset of 0 and a pitch of 0.42 um,
both from a core origin on the site grid. A pin with fewer than two fails.
Access points that OpenROAD places between the tracks are not counted.

`make views` copies the rebuilt LEF, Liberty and Verilog over the committed
ones in `lef/`, `lib/` and `verilog/`, which `signoff` compares with each fresh
build. The Verilog models are written from the committed Liberty, so `make
views` copies the Liberty first. Use
`make gds` to remake the layouts alone.

`make tile-netlist` writes the switch-box tile of `doc/switchbox.rst` as
mapped Verilog, from the library's cells to `build/block/switchbox.v` and
from `sg13g2_stdcell` cells to `build/block/switchbox_stdcell.v`. `make
tile-sim` then loads a fixed set of bitstreams into both in Icarus Verilog,
the library's tile also with its specify delays, and checks every configured
path.

The rule values, layer numbers, drawing grid and routing pitches are read
from the kit under `$PDK_ROOT` on every build, as described in
`doc/template.rst`.

## 4. PCells in KLayout

The PCells form one KLayout library, `TarnLattice`, with `MosStack`,
`EulerPair`, `PinStrap`, `RowFrame`, `TapCell` and `FillCell`. In a script it
is registered by importing the package.

    import klayout.db as db
    from tarn.library import library
    lib = library()

In the KLayout editor, start KLayout from the repository's root with the
package on its Python path and the loader macro, then pick `TarnLattice` in
the library browser.

    KLAYOUT_PYTHONPATH=$PWD klayout -e -rm klayout/tarn_lattice.py

The PCells read every number from `tarn/template.py` and the kit's layer
names from `tarn/layers.py`, so a change of the template rebuilds every cell.

`EulerPair` draws the N and P devices of a cell as two aligned rows of gate
columns. It takes the gate net of every column in each row (`-` where a row
has no device) and the net of every diffusion, one at each end and one
between each two columns, written `A|B` where the row has a diffusion break.
A column whose N and P gates differ is a split-gate column. Its poly is cut in
the N to P gap and each gate gets its own contact, stacked on the gate line
(`split = "stacked"`, in the narrower split-gate Activ bands) or side by side
(`split = "side"`). A diffusion between two devices whose net appears nowhere
else is left without Cont. The `contacts` parameter places each gate contact
as `y@dx` (`n/p` for a split column, `-` for none), and `spaces` and `shifts`
widen a diffusion or move its Cont column. `tarn.pcells.pair_parameters`
writes the gates, nets and widths from the columns of an Euler placement.

`tarn/floorplan.py` orders cells built from transmission gates and
inverters, such as `tl_mux4_1`. It pairs each transmission gate's devices in
one column, draws a device wider than its band as equal fingers, and
searches for the order of fewest diffusion breaks, then least Metal1 in the
gap, that keeps every net that needs a track within the gap's two Metal1
tracks and keeps each select's transmission gates in one run beside its
inverter. The five-track MUX4 takes its order from it, and the command below
prints the columns, breaks and tracks.

    .venv/bin/python -m tarn.floorplan cells/tl_mux4_1.spice tl_mux4_1

## 5. Repository

The folders are laid out as shown in the table.

| Folder | Contents |
|---|---|
| `tarn/` | template study, rule table, PCells, cell assemblies, LEF and Verilog writers, characteriser, platform assembly |
| `cells/` | schematics, written directly |
| `lef/`, `lib/`, `verilog/` | committed views, each naming its generator |
| `block/` | switch-box tile generator, bitstream writer and testbench |
| `signoff/` | `tarn.toml`, the locked `tarn.limits.toml` and `pending` |
| `tests/` | pytest, with `cases/` written here, `fixtures/` taken from elsewhere and `faults/` |
| `doc/` | template study, characterisation, review table, tile requirements and datasheet |
