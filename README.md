# Ovshift

Ovshift is a small thick-oxide cell kit for IHP SG13G2 that moves fast logic from the 1.2 V core supply (VDDL) to 3.3 V circuits built from sg13_hv devices (VDDH) and back. Its centre will be the LC2 limited-contention level converter, re-sized for SG13G2, beside a plain DCVS baseline. Every cell is laid out by our own generator `ovgen`, which places and routes the devices with a z3 model whose constraints are rule values read from the kit's DRC deck. It routes in Metal1 and poly, and adds Metal2 and Via1 only where Metal1 alone is proven unroutable.

## Cells

| cell | function | supplies | state |
|---|---|---|---|
| ovs_inv_1 | hv inverter, drive 1 | VDDH, VSS | drawn, drawn checks pass |
| ovs_tap | NWell tie to VDDH, substrate tie to VSS | VDDH, VSS | drawn, drawn checks pass |
| ovs_tie | hv tie-high (HI) and tie-low (LO) outputs | VDDH, VSS | drawn, drawn checks pass |
| ovs_keepbias | keeper bias for LC2 converters, VKEEP follows VDDH | VDDH, VSS | drawn, drawn checks and its bench rows pass |
| ovs_lc2_1 | LC2 level converter, VDDL to VDDH, Y = A. A must be driven by a logic gate. The figures here are for A edges of 100 ps. A slow edge on A, or A resting near VDDL/2, makes the converter oscillate, so that Y toggles and VDDH current flows. The greatest transition time of A comes with the Liberty. | VDDL, VDDH, VSS, VKEEP | schematic with restore paths for stranded nodes, sized in doc/lc2.md and held to its rows on the schematic; layout not drawn yet |

Widths, areas and the least width of each cell are in doc/cells.md, and the generator and its benchmark in doc/generator.md. The LC2 circuit, its keeper bias and the sizing study against the kit's sg13g2_LevelUp are in doc/lc2.md. The other cells of the plan, the Liberty views and the routed block are not built yet. Each has a row in signoff/pending.

## Set-up and use

Two commands do everything on a fresh Debian machine with the EDA tools and the ihp-sg13g2 kit in $PDK_ROOT:

```sh
make          # installs missing Debian packages, builds ovgen, generates every cell's GDS and LEF
make check    # unit tests (ctest), then signoff run signoff/ovshift.toml
make bench    # the generator benchmark of doc/generator.md, not part of CI
```

`make` installs cmake, g++, libz3-dev, nlohmann-json3-dev and libtomlplusplus-dev with apt-get where they are missing (scripts/install-packages). The generated GDS goes to build/gds/ and the LEF to build/lef/. After a change that moves a layout, `make lef` copies the rebuilt LEF over lef/, which must then be committed, because signoff holds the committed LEF to the rebuilt one.

## Sign-off

The project needs the `signoff` tool on PATH. `make check` ends with `signoff run signoff/ovshift.toml`, which judges the cells in the kit's DRC and LVS, after extraction, in abutment and against their views. Only a last line of `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failing check is listed in signoff/pending with its reason, and that file also lists each cell, figure and fault of the plan that is not built yet.

The thin region, the VDDL Metal2 pin and Metal2 routing are proven on three case cells from tests/cases before any converter is drawn: thin_input (the LC2 input stage), island_pmos and dcvs_thin (a DCVS converter with a thin input inverter, routed on Metal2). A second configuration, signoff/cases.toml, judges them with `signoff run signoff/cases.toml --only drc,abutment,lvs,pex,lef`, alone and abutted with the library cells. ctest runs it (test signoff_cases), and `make cases` builds their GDS and LEF under build/cases/.

CI runs .ci/run, which installs what it uses, builds, runs `make check` and prints signoff/pending.

## Layout

| path | contents |
|---|---|
| src/ | ovgen: rules, netlist, cell, template, geometry, solver, place, route, emit |
| cells/NAME/ | schematic (NAME.spice), cell description (NAME.toml), Verilog model (NAME.v) |
| lef/ | committed LEF of each cell and of the site ovs_hv |
| benches/ | SPICE benches and the Python benches of LC2 and its keeper bias (ovbench.py runs ngspice for them): keeper margin, lowest VDDL, settled current, turn-off, and the study scripts |
| signoff/ | ovshift.toml and pending |
| doc/ | row template, generator, cells, design review |
| tests/ | unit tests, tests/cases/ (own inputs, with the benchmark cases in tests/cases/bench/ and the LC2 schematic before its restore paths in tests/cases/lc2_original/), tests/faults/ (planted patches) |
| scripts/ | package install, benchmark |
