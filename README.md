# zapadfailsafe

zapadfailsafe is a thick-oxide IHP SG13G2 library for a pad slice that stays safe while its chip is powered down. A host may keep driving 3.3 V lines into the chip with VDD off, and no pad may leak into VDD or wake the core. The library follows the VDD_ESD bus scheme of Ker and Lin ("Design on ESD Protection Scheme for IC with Power-Down-Mode Operation", section II): every pad charges a separate ESD bus through diodes, and one RC-triggered BigFET clamp guards each bus. All devices are sg13_hv_nmos, sg13_hv_pmos and rppd, with the kit's ESD diodes.

The first cells are the two rail clamps and the input pad, with a row of them abutted.

| Cell | Size | Ports | Role |
|---|---|---|---|
| clamp_vdd | 240 × 180 µm | VDD, VDD_ESD, VSS | clamps VDD to VSS, with a return bank of diodes from VSS to VDD |
| clamp_esdbus | 240 × 180 µm | VDD, VDD_ESD, VSS | clamps VDD_ESD to VSS |
| iosafe_in | 160 × 180 µm | PAD, Y, VDD, VDD_ESD, VSS | input pad: Y follows PAD, and a powered-down chip draws nothing from a high pad |
| padrow_in | 800 × 180 µm | PAD1, Y1, PAD2, Y2, VDD, VDD_ESD, VSS | clamp_esdbus, iosafe_in, clamp_vdd and iosafe_in abutted as in a ring, so that DRC and LVS are checked across the joins |

Each block carries all three buses straight across its width, so that clamps and pad blocks abut in a ring. The user guide is in [doc/index.rst](doc/index.rst), and the specification's rows are in [signoff/zapadfailsafe.limits.toml](signoff/zapadfailsafe.limits.toml).

## Building and testing

On a fresh machine with the tools below, two commands do everything, including the set-up of the Python environment:

    make            # builds every cell: build/gds, build/lef, build/cdl
    make test       # runs every test: pytest, the stress rows on the resistive netlists (make stress) and signoff run

`make test` runs its steps side by side on every core (`JOBS=N` sets another count) and ends with `signoff run signoff/zapadfailsafe.toml`. signoff's last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in [signoff/pending](signoff/pending), the one list of unmet figures and of the cells, blocks and faults that are not built yet. CI runs `.ci/run`, which installs what it needs, calls `make test`, and prints the table of steps and that list.

Every step prints its wall time and its core-minutes (the CPU time of all its processes) through zapadfailsafe/timed.py. The row's klayout-pex run and signoff run are the longest steps, and each spends most of its time on one thread (klayout-pex's 2.5D engine, whose `--threads` sets only FasterCap's, and signoff's DRC). The row's extraction therefore starts as soon as its layout is written, and the blocks' extraction, pytest (spread over the cores by pytest-xdist, one test file to a worker) and the stress rows run beside it at a lower priority. signoff run follows once every netlist is written.

The clean-clone CI of commit 3daae4e on this 8-core machine took 22.8 minutes wall and 59.9 core-minutes. The table groups its steps by the budget lines of the architecture document (section Sign-off and CI).

| Step | Wall | Core-minutes | Budget for the first release |
|---|---|---|---|
| install, environment and the four layouts | 41 s | 1.8 | 4 |
| extraction of the blocks, reduction and networks | 177 s | 5.0 | 10 |
| klayout-pex of padrow_in | 706 s | 11.2 | 15 |
| pytest (744 tests) and the row tests | 252 s | 13.5 | 25 |
| stress rows on the resistive netlists | 129 s | 5.3 | 10 |
| signoff run, with its fault | 620 s | 23.1 | 25 |
| all steps | 1367 s | 59.9 | 104 |

The wall times overlap, so they don't add up. In that run, signoff's fault build also recorded its three steps (0.55 core-minutes) beside the signoff step that holds them. They are left out above, and since commit 805023f a step inside a recorded step records nothing. On 2 cores, in the clean-clone CI of commit 805023f run under `taskset -c 0,1` on the same machine, the same steps took 35.5 minutes wall and 68.9 core-minutes, within the specification's 60 minutes. There the row's klayout-pex run (802 s) held one core while pytest (814 s) ran on the other. signoff run took 906 s and 26.2 core-minutes, which is above its budget line of 25. Every other step stayed within its line, and the cause of signoff's extra CPU time on 2 cores was not looked into.

The same CI varies by about 20 % from run to run on this machine. The clean-clone CI of commit 1268d2d on 8 cores took 26.9 minutes wall and 74.8 core-minutes, with the row's klayout-pex run at 812 s and signoff run at 756 s (28.3 core-minutes), and every other step slower by about as much. A lone klayout-pex run of iosafe_in on the idle machine afterwards took 69 s, against 53 s inside the CI of 3daae4e. The plan's 23 minutes on 8 cores is therefore met only on a fast run, and the 25 core-minutes of signoff's budget line were exceeded in two of the three runs. The clean-clone CI of commit cb91889 took 30.0 minutes and 82.8 core-minutes, with the row's klayout-pex run at 914 s and 15.2 core-minutes, just above its line of 15. These stay open in signoff/pending (ci:wall:8_cores, ci:budget:row_extraction and ci:budget:signoff).

You can also run single steps with the environment's Python:

    .venv/bin/python -m zapadfailsafe build clamp_vdd
    make extract
    .venv/bin/python -m zapadfailsafe stress clamp_vdd --mode pos --corner slow
    .venv/bin/python -m zapadfailsafe stress standin --mode PD --corner slow
    .venv/bin/python -m zapadfailsafe stress iosafe_in --mode PD --corner slow
    .venv/bin/python -m zapadfailsafe powerdown iosafe_in --corner fast
    .venv/bin/python -m zapadfailsafe toggle iosafe_in --corner typ
    .venv/bin/python -m zapadfailsafe resistance clamp_vdd

`make extract` extracts each cell, one MOS instance a drawn finger: clamp_esdbus with `signoff extract` (Magic) into build/extracted/CELL.spice, and clamp_vdd, iosafe_in and the row padrow_in, which hold the kit's ESD diodes that Magic can't extract, with klayout-pex (engine 2.5D, the kit's KLayout LVS deck) into build/pex/CELL.spice. It then runs `python -m zapadfailsafe reduce CELL`, which merges the fingers that share all four nets and every instance parameter into one kit device with m = N and writes build/reduced/CELL.spice. Last, `python -m zapadfailsafe network CELL` draws the block again and joins the lumped resistance of the metal that carries a discharge to the reduced netlist, with one node for every 16 fingers of a BigFET column and one for each diode, in build/resistive/CELL.spice. The row gets no resistive netlist, because the network is drawn block by block. `make blocks` does all of this but the row, whose klayout-pex run takes about twelve minutes and which only signoff and the row tests (pytest marker row) read.

Each kind of netlist has one place, and the cell's record in zapadfailsafe/cells.py hands it out (`cell(name).netlist(kind)`), so that every bench and test finds its netlists the same way. The kinds are schematic, extracted, reduced, resistive and fullres. fullres is klayout-pex's resistance-only extraction of iosafe_in at full resolution, which tests/test_wiring_runs.py writes to build/fullres, and the commands don't offer it, because the clamps have none.

The stress command simulates the resistive netlists unless you give `--netlist reduced`, `--netlist extracted` or `--netlist schematic`, and prints each wiring term from a second run on the reduced netlists. signoff and the power-down commands simulate the reduced netlists (`extracted` in signoff/zapadfailsafe.toml), because ngspice's DC sweep of the power-down deck fails on the resistive ones and signoff gives every bench the one netlist of a cell. tests/test_stress_rows.py holds the stress and clamp rows on the resistive netlists at typ, slow and fast in its place, and signoff/pending says so. `python -m zapadfailsafe resistance CELL` prints the point-to-point resistance from each port to each group of ESD devices, and `resistance paths` prints the stress budget, with D3's and DN's drops from the kit's model card, and sums the resistance along each stress mode against the allowance that the budget leaves. iosafe_in's PAD is fed along the edge where its bond pad joins the pad strip (x 45 to 115 µm), in the lumped network and, through PAD's labels along that edge, in klayout-pex. tests/test_wiring_runs.py compares the two, and holds iosafe_in's PD and ND rows at slow on klayout-pex's full-resolution extraction too, in runs cut to the first 50 ns.

The clamp modes of `stress` are clamp (BigFET at 1.33 A), ramp (supply ramps of 1 ms and 10 µs), pos and neg (2 kV human-body stress from the rail to VSS) and kit (BigFET current at 3.0 V and 5.3 V, against the clamp of the kit's sg13g2_IOPadIOVdd). The cell `standin` is one pad made of the kit's ESD devices on both clamps, with the modes PS, NS, PD and ND (2 kV human-body stress on the pad) and edge (the first host edge into a powered-down pad). The cell iosafe_in takes the same four stress modes, with both clamps, and `--volts 4000` runs its decks at 4 kV. `powerdown` runs iosafe_in with both clamps in power-down at −40, 25 and 125 °C: the pad current at 3.3 V beside the traditional scheme's, and the first host edge. `toggle` toggles its pad at 50 MHz while VDD floats, and prints the settled VDD.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, LEF and the specification's benches |
| IHP SG13G2 PDK under $PDK_ROOT | devices, models, DRC deck |
| ngspice, Magic, Netgen, KLayout | simulation, extraction, DRC |
| klayout-pex 0.6.12 | extraction of the cells that hold ESD diodes (clamp_vdd, iosafe_in), pinned in requirements.in, and the full-resolution resistance extraction that a test compares with the lumped network |
| Python 3.12 with uv | the environment in .venv (requirements.txt, pinned by `make lock` from requirements.in) |
| gdsfactory 9.51, ihp-gdsfactory 2.0.1 | layout generators (ihp-gdsfactory is installed with --no-deps) |
| pytest 9.2 with pytest-xdist 3.9 | the tests, spread over the cores |
| python3 (any 3.9 or later) | the step timer, which runs before the environment is set up |

## Layout route

The plan's route, gdsfactory 9.51 with ihp-gdsfactory 2.0.1, works for the clamps and the input pad, and no kit PCell is needed. The generators in zapadfailsafe/layout take single devices from ihp-gdsfactory (one finger of `nmos_hv` or `pmos_hv`, one `rppd` segment, and the ESD diodes `diodevdd_2kv`, `diodevdd_4kv` and `diodevss_4kv`), keep their drawing layers as KLayout regions, and place the fingers, taps, wiring, slits and buses with klayout.db in nm. The finished shapes are written through a gdsfactory component to build/gds. All three cells drawn this way pass the kit's DRC in `signoff run`, and clamp_esdbus and iosafe_in pass its LVS. signoff's LVS of clamp_vdd goes through the kit's KLayout deck, which drops the VDD_ESD bus that only passes through the cell, so that item stays open in signoff/pending with a 'tool:' reason, and tests/test_lvs_clamp_vdd.py stands in for it.

ihp-gdsfactory 2.0.1 also requires gdsfactoryplus, which the generators don't use. As the plan says, it is installed with `--no-deps` from requirements-nodeps.txt, after its other requirements (gdsfactory, gplugins[sax], pdk-schema and scikit-rf) are installed from the pinned requirements.txt.
