# lerassist-sizer

## 1 Design

lerassist sizes, draws and signs off a 6T SRAM column with a negative-bitline (NBL) write assist on IHP SG13G2. The column, `column16`, holds sixteen logic-rule bitcells on one bitline pair, a precharge and equalise stage, a write driver with its boost_en logic and a boost capacitor split into two equal halves. The devices are the kit's 1.2 V transistors sg13_lv_nmos and sg13_lv_pmos and its MIM capacitor cap_cmim. Every cell is drawn by the project's own KLayout Python generators, and every schematic is written from the sizing record designs/column16.toml.

The first cell built is the bitcell. Its cells, ports and checks are listed in the following table.

| Cell | Ports | Judged by |
| --- | --- | --- |
| bitcell | BL BLB WL Q QB VDD VSS | signoff drc, lvs, pex and lef, rows snm and snm_3sigma, own mirror-symmetry check |

The bitcell is 3.670 um wide and 2.455 um high, 9.01 um2 as `lerassist build column16` prints it. This is above the stretch row bitcell_area (at most 5 um2), which sign-off prints as missed. Its pull-down, access and pull-up transistors are 0.30, 0.20 and 0.15 um wide at 0.13 um length. These are the starting point taken from the plan's bitcell scan until the cell sizer exists. The p-tap and n-tap strip lies along the top edge, so that a row mirrored about that edge shares it. BL and BLB run on Metal2 at the cell's sides, and VSS joins both halves on a Metal2 bar over the tie strip.

The devices, contacts, wells and implants are mirror images about the vertical axis. The cross-couple wiring is the one exception, because a latch that equals its own mirror would join Q to QB on the axis. Q therefore crosses on Metal1 at the gate-contact row and QB on Metal2, inside a band that the generator reports to the mirror check.

## 2 Tools

The project needs the following tools on the machine. The sign-off command `signoff` judges what the project builds. Its last line is its verdict, and only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the rows of signoff/pending.

| Tool | Used for |
| --- | --- |
| signoff | DRC, LVS and extraction of every cell, the specification rows on the extracted netlists, the lock |
| ngspice | the benches of benches/, through signoff and through the project's runner |
| KLayout (Python module klayout) | the layout generators and the own checks |
| Python 3.11 | the package lerassist, with numpy, scipy, klayout, pint, click, rich, matplotlib and pytest from PyPI |

The kit is read from $PDK_ROOT/ihp-sg13g2. Every ngspice run sets PDK=ihp-sg13g2 itself, because the machine's default $PDK is another kit.

## 3 Commands

The two set-up commands are given in the following table.

| Command | What it does |
| --- | --- |
| `make` | sets up the Python environment in .venv and builds column16's cells into build/column16 |
| `make check` | builds, runs the unit tests, runs the own checks and runs `signoff run signoff/column16.toml` whole |

`lerassist build column16 --out build/` writes bitcell.gds, bitcell.spice, bitcell.lef and the generator's geometry record bitcell.json into build/column16. The test command of CI is `make check`, called by .ci/run, which prints signoff/pending at its end.

## 4 Open items

signoff/pending lists every row, cell, bench, view and fault that is not met or not built yet. The list is printed at the end of every CI run, and no release is cut while it holds a row.
