# athwart-sizer

athwart-sizer turns a specification into a sized double-edge-triggered coarse/fine digital LDO on SKY130, writes its schematics, netlists, benches and layouts, and signs the block off. The design follows the reference paper (A Double-Edge-Triggered Digital LDO with Built-In Adaptive VCO Clock, Sections 2 and 3). This release holds the sense front end and the clock: the main comparator (cells double_tail and main_comparator), the res_xhigh_po ladder that sets VOUT, the sense cell that joins them with the reference resistor and the input decoupling, and ring_clock, the adaptive ring oscillator whose currents all come from VREF-gated nfet units. The other cells are listed in signoff/pending. Each cell's topology, sizing rule and floorplan live in one module under athwart_sizer/cells/. The project's own checks are the package athwart_sizer/checks/, one module for each figure, and every ngspice run of the checks and of characterise goes through athwart_sizer/simulate.py. A cell imports no check (tests/test_imports.py).

## Commands

Set up, size, build and sign off what exists, from specs/dldo.toml:

    make all

Set up and pass the tests (the command CI runs):

    make test

The tests run in parallel, one pytest-xdist worker per core that the process may use, and the run closes by listing the 15 slowest tests with their times.

Check a specification file and print every field it holds:

    .venv/bin/python -m athwart_sizer spec specs/dldo.toml

Both make commands create a virtual environment in .venv and install the package with its Python dependencies (numpy, scipy, sympy, spicelib, jinja2, klayout, pytest and pytest-xdist) from PyPI. Every one of them is served there, so no substitute is used.

## Tools the project needs

| Tool | Used for |
|---|---|
| ngspice 45 | characterisation, benches and the project's own checks |
| xschem | netlisting the schematics that the views step writes |
| Magic 8.3 | the kit's device generators, and extraction inside signoff |
| netgen | LVS inside signoff |
| KLayout 0.30 | placement and routing (klayout.db), and DRC inside signoff |
| signoff | the project's sign-off command |
| the sky130A kit | under $PDK_ROOT |

CI (.ci/run) prints each stage's wall time and core time, and doc/ci_budget.rst holds the measured budget on two and eight cores. `signoff run signoff/dldo.toml` judges the built block. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which shrinks as the remaining cells are drawn.

## Steps

Every step runs from the project's root, and its default paths are relative to it. The size step writes the sizing file and its report as a pair under one lock. The sizing file records the path and sha256 of its specification, and the report names the sha256 of the sizing file it describes. Every reader refuses a sizing file whose report names another one, and every step that takes a specification refuses a sizing written from another specification, so a mixed or stale pair stops the build until `make size` runs again.

| Make target | Writes |
|---|---|
| characterise | kit/*.csv, tables from ngspice runs on the kit (not run by CI, the tables are committed) |
| size | design/sizing.json and design/sizing_report.md, refusing with the field's name a specification that the kit tables do not cover |
| views | build/xschem, build/netlist and build/benches |
| devices | build/devices, one GDS per distinct device from Magic's generators |
| layout | build/gds, one GDS per cell |
| commit-views | the committed copies in design/ and benches/ that signoff holds equal to the built ones |
| signoff | build/signoff/dldo/report.json |
| check | the project's own checks: the delay to Q and QB at tt, ss_cold, ff_hot, sf and fs and the supply current against the sizer's prediction in nominal runs, and the Monte Carlo offset sigma of the sign-off run against the predicted one, each within a band narrower than a factor of 2, then the extracted ladder's taps, the extracted sense cell's kick and follow time at the steady rate and at the ring's ceiling, the trip point sigma of the sign-off run (Sense checks note), the buffered decision and register setup against the ceiling's high phase (Decision note), and the extracted ring's rates, high phase and stage delays against equation (6) and the sizer's bounds (Ring clock note) |
| check-extracted-delay | the delay check on the extracted netlist, a listed miss in signoff/pending |
| check-ring-startup | the extracted ring's steady rate against the least that the sizer's first estimate of start-up allows, a listed miss in signoff/pending |
| crossings | doc/crossings.rst, the shortest bench of each drawn cell once at each crossing corner of signoff/crossings.toml (not run by CI) |

The ring's sizing reads design/decision.csv, the extracted main comparator's decision through its output buffer and the register setup at 1.2 V. It is written by `.venv/bin/python -m athwart_sizer checks decision --write` after `signoff extract signoff/dldo.toml main_comparator`, committed, and held by `checks decision` in make check.
