# lerassist-sizer

## 1 Design

lerassist sizes, draws and signs off a 6T SRAM column with a negative-bitline (NBL) write assist on IHP SG13G2. The column, `column16`, holds sixteen logic-rule bitcells on one bitline pair, a precharge and equalise stage, a write driver with its boost_en logic and a boost capacitor split into two equal halves. The devices are the kit's 1.2 V transistors sg13_lv_nmos and sg13_lv_pmos and its MIM capacitor cap_cmim. Every cell is drawn by the project's own KLayout Python generators, and every schematic is written from the sizing record designs/column16.toml.

The cells built so far are listed in the following table. Each is signed off on its own and ties its own wells. Its prBoundary is exactly one column pitch wide, which is the bitcell's width, and gives the size of its LEF view. The drawn extent of write_driver and column16 is wider, because the write driver's n-well runs past both edges of the column (section 1.2).

| Cell | Ports | Judged by |
| --- | --- | --- |
| bitcell | BL BLB WL Q QB VDD VSS | signoff drc, lvs, pex and lef, rows snm and snm_3sigma, own mirror-symmetry and wide-line checks |
| precharge | BL BLB PRE_N VDD VSS | signoff drc, lvs, pex and lef, own mirror-symmetry and wide-line checks |
| write_driver | BL BLB DIN WE WLEN CSEL NBLT NBLC BOOSTT BOOSTC VDD VSS | signoff drc, lvs, pex and lef, own wide-line check |
| boost_cap | NBLT NBLC BOOSTT BOOSTC VSS | signoff drc, lvs, pex and lef, own wide-line check, the planted fault cmim_spacing_cut |
| column16 | BL BLB WL0 to WL15 PRE_N WE WLEN CSEL DIN VDD VSS | signoff drc, lvs, pex and lef, rows nbl_depth, nbl_floor, write_ok, write_delay, boost_overlap and disturb, own LU.b, wide-line and matching-feature checks, the planted faults bl_blb_short, pullup_widened, cbl_dropped and boost_cap_halved |

### 1.1 Bitcell

The bitcell is 3.670 um wide and 2.425 um high, 8.90 um2 as `lerassist build column16` prints it. This is above the stretch row bitcell_area (at most 5 um2), which sign-off prints as missed. Its pull-down, access and pull-up transistors are 0.30, 0.30 and 0.20 um wide at 0.13 um length, as the cell stage of `lerassist size` chose them (section 1.7). The p-tap and n-tap strip lies along the top edge, so that a row mirrored about that edge shares it. BL and BLB run on Metal2 at the cell's sides, and VSS joins both halves on a Metal2 bar over the tie strip.

The devices, contacts, wells and implants are mirror images about the vertical axis. The cross-couple wiring is the one exception, because a latch that equals its own mirror would join Q to QB on the axis. Q therefore crosses on Metal1 at the gate-contact row and QB on Metal2. The generator reports the box of that wiring as the crossing window, and the mirror check refuses a window that is larger than the crossing on any side.

### 1.2 Periphery

The precharge cell holds two 0.60 um precharge PMOS and a 0.40 um equalise PMOS on the axis, all gated by PRE_N, and it equals its own mirror image.

The write driver pulls the bitline that receives a 0 down to its NBL node and boosts that node below ground once the bitline has fallen. WLEN is high while the selected word line is up. The gates of side T and the shared gates are listed in the following table. Side C is the mirror image of side T, with DIN in place of DIN_N and BLB in place of BL.

| Output | Gate | Inputs | NMOS and PMOS width (um) |
| --- | --- | --- | --- |
| DIN_N | inverter, shared | DIN | 1.50 and 2.50 |
| BOOST_EN_N | NAND3, shared | WE, CSEL, WLEN | 3.00 and 2.50 |
| BOOST_EN | inverter, shared | BOOST_EN_N | 1.50 and 2.50 |
| SELT_N | NAND3 | WE, CSEL, DIN_N | 3.00 and 2.50 |
| SENSET | sensing inverter | BL | 1.00 and 2.00 |
| SWT | NAND2, the switch gate | SENSET, BOOST_EN | 3.00 and 5.00 |
| KT | 1 break-before-make inverter, an odd count | SWT | 1.50 and 2.50 |
| BOOSTT | inverter, the boost driver | KT | 2.00 and 3.00 |
| SELT | NAND2, the pull-down gate | SELT_N, SWT | 1.50 and 2.50 |

The pull-down joins BL to NBLT under SELT and is 2.50 um wide. The switch joins NBLT to VSS under SWT and is 2.50 um wide. The hold PMOS joins BLB to VDD under SELT_N and is 0.60 um wide. Every device of the write driver is 0.13 um long.

When WE and CSEL rise with DIN at 0, SELT_N falls, SELT turns the pull-down on, and BL falls towards NBLT, which the switch holds at VSS. The sensing inverter trips near mid-supply, so SENSET rises as BL falls through it. Once WLEN is also up, SWT falls and opens the switch. The boost driver falls after the break-before-make inverters, so the switch is open before the capacitor couples the node below ground. SELT holds the pull-down on for as long as SWT is low. At the end of the write SWT rises before SELT can fall, so the switch brings the node back to ground with the pull-down still on, and the bitline follows it instead of being left floating. Meanwhile the hold PMOS holds BLB at VDD. Without it the written cell reads that bitline down and keeps its own value, which a schematic write at tt, -40 C and 0.9 V showed. A column with CSEL low keeps BOOST_EN low and both switches closed.

The two sides of the write driver are mirror images. From the bottom edge up it holds the boost drivers and break-before-make inverters, the shared logic, a routing channel of four rows, the SELT and SWT NANDs with the sensing inverters, and the switch row along the top edge. The shared logic stacks the NAND3 of BOOST_EN_N, then those of SELC_N and SELT_N, and under the channel the data inverter beside the BOOST_EN inverter. Each NAND3 fills a band across the whole column. Its P strip can lie closer to the cell edge than the n-well enclosure, so the n-well runs past the edge and merges with the well of the next column's band at the same height. WE, CSEL and WLEN enter on Metal2 at the left edge beside the BOOST_EN_N gate, and DIN beside the data inverter.

The pull-downs and switches sit in one strip along the write driver's top edge, next to the bitcells. The NBL nodes run from that strip down to the boost capacitor on their Metal3 tracks. Below the strip, the hold PMOS of each side sits in a well of its own. Each bitline continues on Metal2 past the hold PMOS to the row of the hold gate, drops to poly there and runs under the strip's VSS rail, through a gap in the rail's tie, to the gate of its sensing inverter. It can't cross that rail in metal, because the rail's supply drop takes the one track beside the bitline that the NBL track leaves free. The boost capacitor stacks a dummy, the half of NBLT, the half of NBLC and a second dummy along the column. Each plate is a cap_cmim square of 2.125 um side with its top plate on the NBL node and its bottom plate on the driver, and both plates of each dummy are tied to VSS.

The NBL and boost nets cross from the write driver to the boost capacitor on four Metal3 tracks, 0.25 um wide at 0.7 and 1.5 um from each edge. `lerassist size` takes the logic, NAND3, switch NAND, pull-down, hold and boost-driver widths from the record as they stand. The switch NAND is twice the logic width because it drives the switch gate, the pull-down gate and the break-before-make inverter over the height of the upper window. It sets the switch width, the break-before-make stages, the widths of the sensing inverter and the MIM side (section 1.6).

The sizes of the built cells are listed in the following table. They are printed by `lerassist build column16`.

| Cell | Width (um) | Height (um) | Area (um2) |
| --- | --- | --- | --- |
| bitcell | 3.670 | 2.425 | 8.900 |
| precharge | 3.670 | 2.425 | 8.900 |
| write_driver | 3.670 | 66.725 | 244.881 |
| boost_cap | 3.670 | 20.700 | 75.969 |
| column16 | 3.670 | 128.650 | 472.146 |

Sign-off extraction reports each half as a cap_cmim of w = l = 2.125 um with its top plate first. The kit's model gives 1.5 fF/um2 of plate area and 0.04 fF/um of perimeter at cap_typ, so a half is 7.113 fF, and the cap corners bcs and wcs scale the area term to give 6.436 and 7.791 fF. In the sign-off extraction of write_driver, each bitline carries 2.12 fF of wiring and the NBL nodes 12.08 fF (NBLT) and 12.11 fF (NBLC), most of it on the NBL track that runs the height of the cell.

### 1.3 Column

column16 stacks, from its bottom edge, the boost capacitor, the write driver, the sixteen bitcell rows and the precharge cell. Row 0 lies next to the write driver, and every odd row is mirrored about its tie edge, so that two rows share a tie side. The placed cells carry no labels of their own, and the column labels its ports in its top cell. The write driver's Metal4 straps run the height of the column, VSS at 0.205 and 3.465 um and VDD on the axis, and every row and the precharge cell drop to them through via stacks.

The bitline runs on Metal2 from the hold gate's row in the write driver to the precharge cell, 47.2 um in all, and on poly from there to the sensing inverter. `python -m lerassist.sizing.cbl` takes its capacitance from the drawn column, with the coefficients of the kit's Magic technology file for every layer within the halo and an operating-point run of the devices on the bitline at tt, 0.9 V and 27 C. The gate of the sensing inverter is among those devices, as sense_n and sense_p. The parts are listed in the following table.

| Part | CBL (fF) |
| --- | --- |
| wiring, from the drawn shapes | 8.753 |
| access-device drains, sixteen | 4.322 |
| precharge, equalise and hold-up drains | 1.411 |
| write pull-down drain | 2.136 |
| sensing inverter gate, NMOS (sense_n) | 1.749 |
| sensing inverter gate, PMOS (sense_p) | 2.172 |
| total | 20.542 |

The sign-off extraction of the built column puts 8.774 fF of wiring on BL, and a test holds the two wiring figures to 0.5 %.

`python -m lerassist.sizing.extraction` prints the wiring of BL and NBLT from three extractions side by side. klayout-pex 0.11.1 with its 2.5D engine runs on column16 in about 40 s on one core, in its own Python 3.12 environment .kpex that `make kpex` creates, and keeps the MIM as a cap_cmim device. The figures of the built column are listed in the following table, in fF.

| Net | Tiler's geometry | klayout-pex 2.5D | signoff extract (Magic) |
| --- | --- | --- | --- |
| BL | 8.753 | 7.660 | 8.774 |
| NBLT, without its wiring to BOOSTT | not built | 12.615 | 13.685 |

klayout-pex finds 12.7 % less on BL than Magic, and a test holds it within 20 % of the sign-off figure.

### 1.4 Write timing and benches

A write runs as follows, with every time between 50 % points. PRE_N rises 75 ps into the cycle, and WE and CSEL rise at 150 ps with DIN valid. The word line may rise at any time from WE up to 300 ps after it, and it is held for 1.5 ns. WLEN rises and falls with the word line, as the benches drive it. WE falls 100 ps after the latest word-line fall, and PRE_N falls 1 ns after WE. The write, nbl and disturb benches drive PRE_N, WE, CSEL, the word line and WLEN with 50 ps ramps (0 to 100 %) and hold DIN at its level through each run, and their figures in this section hold for edges of that speed. Slower edges on WE and WLEN start the boost later and lengthen the write delay, and at ss_m40 the overlap then falls below the 500 ps of row boost_overlap, so that row fails with such edges. The benches write DIN 0 and DIN 1 into row 15 in every sample, with the fifteen other rows holding the value that the negative bitline attacks. They are listed in the following table.

| Bench | Runs in each sample | Figures |
| --- | --- | --- |
| write | both DIN values, word line with WE and 300 ps after it | failures (sum), delay_ns, overlap_ps and residual_mv (each write), min_split_mv |
| nbl | both DIN values, word line with WE and 300 ps after it | depth_mv, floor_mv, residual_mv and release_mv of each run, the NBL node at the precharge (node_mv) for the sizer, and the time from the word line to boost start (boost_wait_ps) |
| disturb | both DIN values at the latest word-line rise, then CSEL low with WE high and row 15's word line up against DIN opposite to its value, for both values | flips (sum), min_hold_mv |

The bitcell has a bench of its own for the write, benches/write_trip.sp. It sweeps the word line from 0 to VDD in 1 mV steps (DC) with BLB at VDD and BL first at 0 V and then at the sized depth, the record's shallowest transient depth, which `lerassist build` writes into build/column16/sized.spice. lerassist/measure/trip.py takes the trip as the word-line voltage at which Q falls through QB, and prints trip_v and margin_mv (VDD less the trip) for BL at 0 V and trip_nbl_v and margin_nbl_mv for the sized depth. A sweep in which the cell never flips fails. In the schematic bitcell at tt, 27 C and 0.9 V the trip is 658.4 mV at 0 V and 525.4 mV at -140.8 mV, and a transient write with the word line rising 1 mV a ns flipped the cell at 659.1 mV (tests/test_trip.py).

The figures of a write are taken from boost start, the boost driver's output falling through 50 %. The depth is the written bitline's minimum from boost start to WE falling, and a boost that starts after WE has fallen prints the bitline's level as WE falls. The floor is the lowest level of either bitline over the whole run, the release and the precharge edge included. The release is the written bitline's minimum from WE falling to the start of the precharge. The residual is the written bitline's level at boost start, and the overlap is the time from boost start to the word line's fall. A boost that never starts prints a negative overlap, the time from the end of the run to the word line's fall.

The rows measured after extraction with the sizes of the record are listed in the following table. They come from a whole `signoff run signoff/column16.toml` on the working tree that became the commit which wrote this table, with 40 samples at every corner that a row names and with the benches' 50 ps ramps on every timed input. The read rows are measured on the extracted bitcell.

| Row | Limit | Worst figure | Corner and sample | Range of all values | Verdict |
| --- | --- | --- | --- | --- | --- |
| nbl_depth | -250 to -100 mV | -140.8 mV | tt_cmin_125, sample 20 | -177.0 to -140.8 mV | met |
| nbl_floor | at least -300 mV | -260.7 mV | ff_m40 at 1.32 V, sample 8 | -260.7 to -224.4 mV | met |
| write_ok | 0 | 0 | every sample | 0 in all 480 | met |
| write_delay | at most 1.5 ns | 0.635 ns | ss_m40, sample 8 | 0.183 to 0.635 ns | met |
| boost_overlap | at least 500 ps | 526.2 ps | ss_m40, sample 28 | 526.2 to 1144 ps | met |
| disturb | 0 flips | 0, with min_hold_mv 732.7 at 0.9 V and 1042.5 at 1.32 V | ff_125, sample 3 at both supplies | 0 in all 960 | met |
| snm | at least 120 mV | 146.7 mV | fs_125, no mismatch | 146.7 to 250.9 mV | met |
| snm_3sigma | at least 50 mV | 109.8 mV | fs_125, 40 samples | 109.8 to 272.7 mV | met |

The smaller of the two margins of the NBL window is therefore 39.3 mV to the floor at ff_m40 and 1.32 V, against 40.8 mV to the shallow limit at tt_cmin_125. The planted faults are listed in the sign-off configuration. On patched copies of this design, cbl_dropped puts the relation off by 62 % at tt_m40, pullup_widened fails the write of DIN 1 in sample 3 at sf_m40 (`signoff sim ... write --corner sf_m40 --samples 40`), and boost_cap_halved misses row nbl_depth at tt_cmin_125 with -93.9 mV (`signoff sim ... nbl --corner tt_cmin_125 --samples 40`).

`make budget` at commit f37ec61 ran on cores 0 and 1 while a CI run held the other six. It measured one write run on the extracted netlist at ss_m40, sample 1, at 2.30 s of CPU and 46 MB of memory, and the whole sign-off at 80.1 minutes of wall time over 2652 simulation runs, the planted faults included. Both miss their budgets of 1 s a run and 60 minutes on two cores. About 1 s of each run is ngspice expanding the kit's device subcircuits before it simulates, and the fault pullup_widened repeats the 480 runs of row write_ok on one core. The CI run of the same commit took 36 minutes on six cores.

### 1.5 Charge-sharing relation

lerassist/sizing/assist.py holds the relation of the boost with every word line low, depth = -(VDD Cboost + Qsw - Vres CBL) / (Cboost + CBL + Cnode), and its inverse for Cboost. `python -m lerassist.sizing.relation` holds it against a transient of the extracted column (benches/relation.sp) at one corner and exits 1 with "relation off by N %" when the depth at the bitline or at NBLT differs from it by more than 10 %. WLEN keeps the word line's timing in that transient, so the boost fires as in a write although every word line is low. The terms are taken as follows.

| Term | Source |
| --- | --- |
| Cboost | the MIM model at the corner's cap level, plus the extracted wiring from BL and NBLT to BOOSTT |
| CBL | the extracted wiring of BL to every net that holds still, plus the drains of the access, precharge, equalise and hold-up devices and the gates of the sensing inverter from an operating point at 0 V |
| Cnode | the extracted wiring of NBLT to every net that holds still, plus the pull-down (on) and the switch (off) from the same operating point |
| Qsw | the switch's gate-drain overlap and the wiring from SWT, less the wiring from KT, times VDD |
| Vres | the bitline in the transient as the switch gate passes 90 % of VDD |

Note that Qsw counts the whole swing of the switch gate. Counting only the part below the switch's threshold, which suited the slower switch gate of the earlier driver, left the relation 10.4 to 13.6 % shallow of these transients. The check's figures at four corners, from `python -m lerassist.sizing.relation --corner C` on the built column, are listed in the following table.

| Corner | Relation | Bitline | NBLT | Off by | Bitline, word line up |
| --- | --- | --- | --- | --- | --- |
| tt_m40 | -210.9 mV | -214.0 mV | -214.1 mV | 1.5 % | -155.2 mV |
| tt_125 | -205.6 mV | -196.3 mV | -196.7 mV | 4.8 % | -152.1 mV |
| ss_m40 | -201.3 mV | -205.3 mV | -205.4 mV | 2.0 % | -146.8 mV |
| ff_m40 | -219.7 mV | -220.4 mV | -220.6 mV | 0.4 % | -164.0 mV |

At tt_m40 the terms are Cboost 8.645 fF (7.113 fF of MIM), CBL 19.172 fF (8.400 fF of wiring), Cnode 21.181 fF (11.821 fF of wiring), Qsw 2.581 fC and Vres 1.47 mV. The planted fault cbl_dropped leaves CBL out of the denominator, and the check then reports the relation off by 62 % at tt_m40 on a patched copy.

### 1.6 Assist sizer

`lerassist size --vdd 0.9 --rows 16 --corners tt,ss,ff,sf,fs` runs the cell stage (section 1.7) and then the assist stage (lerassist/sizing/sizer.py), and rewrites designs/column16.toml. The assist stage sets the NBL switch, the boost trigger and the MIM side. The trigger is the count of break-before-make stages together with the widths of the sensing inverter. The record's first line says that it is generated and by which command, and its table [sizing] holds the figures of the run. The precharge and the other write-driver widths are carried over as they stand. `--stages assist` runs the assist stage alone on the record's bitcell. The assist stage works in two passes. The first runs the schematic column with the tiler's bitline wiring added as capacitors to VSS. The second builds the candidate into a scratch folder with the same generators, extracts it with `signoff extract` and sizes again on the extracted netlist. The steps of each pass are listed in the following table.

| Step | Candidates | Condition |
| --- | --- | --- |
| switch | the pull-down's width and up in 0.25 um steps, nine widths | the NBL node within 2 % of VDD of ground when PRE_N falls, at ss_m40 and the sizing supply, both sides and both word-line times |
| trigger | 5, 3 and 1 break-before-make stages, each with a sensing inverter of 1.0 and 2.0 or 1.5 and 2.5 um (NMOS and PMOS) | the least overlap of the write bench over 8 samples at each corner of row write_ok and at its supply, at least the bound of row boost_overlap |
| MIM side | from the kit's least square, 1.145 um, to 3 um | the equal margins of the shallow edge (the shallowest depth at row nbl_depth's low-MIM corner, tt_cmin_125 at 0.9 V) and the deep edge (the lowest floor at row nbl_floor's corners at 1.32 V) |

The least switch that meets its condition is taken. The switch starts at the pull-down's width because the two carry the bitline's discharge in series. The trigger candidates are tried in the order of the table, most stages first and then the least sensing-gate width on the bitline, and the first whose overlap meets the bound is taken. More stages open the switch further ahead of the boost driver's fall, a smaller sensing gate loads the bitline less, and the overlap is expected to grow along that order. The second pass starts from the trigger of the first and judges the candidates that it skipped only when none it reached meets the bound. The residual at boost start is printed but not judged. A trigger that waited for the bitline to reach ground would fire after a slow cell had flipped, so a small residual comes with a short overlap.

The side is found by scipy's brentq on the difference of the two margins, which grows with the side, starting from the side at which the relation gives equal margins. The search runs 8 mismatch samples an edge in the second pass and 4 in the first, which only places the scratch build. In the second pass the plates of the extracted candidate are edited to each trial side. The grid sides about the result are then run at 40 samples on the same netlist, stepping along the grid until the difference changes sign between neighbours, and the better of the two is taken. The worst sample of 40 at the deep edge is not always among the first 8, so this step can move the side by a few grid steps. The walk keeps one netlist because a rebuilt layout can order its devices anew, which hands the mismatch samples to other devices. In a trial that built each side, the 40-sample margins moved by up to 2 mV between neighbouring sides from 1.835 to 1.87 um. The chosen record is then built and extracted once more, and the 40-sample margins of that build and its klayout-pex extraction are written to the record with the least overlap of the trigger step. A stop leaves the record as it was and says why. This happens for an unknown corner, a supply outside 0.9 to 1.32 V, a row count other than 16, a kit that can't be read, a failed extraction, a step in which no candidate meets its condition, or a side whose smaller margin is negative. A stop of the trigger step names the worst overlap, its run and its trigger.

The assist stage of the run that wrote the record sized the write driver and the MIM for the bitcell of section 1.7. Its sizes and figures are listed in the following table.

| Figure | Value |
| --- | --- |
| switch width | 2.50 um |
| break-before-make stages, sensing inverter NMOS and PMOS | 1 stage, 1.0 and 2.0 um |
| least overlap of the trigger step, with its run | 520.1 ps, ss_m40 at 0.9 V, sample 8, write t |
| MIM side, one half | 2.125 um, 7.113 fF at cap_typ |
| CBL from the tiler's geometry, klayout-pex 2.5D and signoff extract | 19.658, 18.565 and 19.679 fF |
| Cnode from klayout-pex 2.5D and signoff extract | 22.192 and 23.262 fF |
| relation, shallow edge and deep edge | -169.9 and -270.5 mV |
| nbl bench, shallowest depth at the shallow edge | -140.8 mV, tt_cmin_125 at 0.9 V, sample 20 |
| nbl bench, lowest floor at the deep edge | -260.7 mV, ff_m40 at 1.32 V, sample 8 |
| margin to row nbl_depth (-100 mV) | 40.8 mV |
| margin of the lowest floor to row nbl_floor (-300 mV) | 39.3 mV |

In the second pass, 3 stages gave a least overlap of 387.8 ps with a 1.0 and 2.0 um sensing inverter and 379.2 ps with 1.5 and 2.5 um, so the trigger step took 1 stage with 1.0 and 2.0 um.

CBL and Cnode hold the wiring of each extraction and the devices from an operating point at tt_cmin_125 with the bitline at 0 V. The relation describes a boost with every word line low, so it lies 29.1 mV deeper than the shallowest depth of the bench, in which the written cell holds the bitline up. At the deep edge it lies 9.8 mV below the lowest floor. The deep edge is judged on the floor because row nbl_floor binds the floor of the whole run, and the floor is never above the depth. The shallowest depth and the lowest floor are the figures that sign-off reports for rows nbl_depth and nbl_floor on the built column.

### 1.7 Cell sizer

The cell stage (lerassist/sizing/cell.py) sets the cell ratio (pull-down over access) and the pull-up ratio (pull-up over access) at the smallest bitcell area that the generator draws, subject to rows snm, snm_3sigma, write_ok and write_delay with guard bands. All lengths stay at 0.13 um. For each ratio pair the widths are the smallest that the generator draws, on the 5 nm grid and at least 0.15 um, with the pull-down at least 0.30 um, the narrowest that the generator draws. The figures come from the read bench on the bitcell and from the write bench on the schematic column with the tiler's bitline wiring. The guard bands are listed in the following table.

| Figure | Row limit | Guard band | Runs of the scan |
| --- | --- | --- | --- |
| snm_mv, least over the corners | at least 120 mV | 10 mV | every corner of row snm at 1.2 V |
| mean less 3 sigma of snm_mv | at least 50 mV | 10 mV | 8 samples at the corner with the least snm |
| write delay, greatest over corners and samples | at most 1.5 ns, the word-line pulse | 0.1 ns | every corner of row write_ok at 0.9 V, and 8 samples at the slowest |

The stage scans cell ratios 1.0, 1.25, 1.5, 1.75 and 2.0 against pull-up ratios 0.5, 0.75 and 1.0, fits each margin and the drawn area as a quadratic in the two ratios and solves with scipy's SLSQP, starting from the smallest scanned cell that meets every margin. The solution is snapped to the grid and confirmed at every corner with 40 samples. The drawn area is flat over most of the grid, so the snapped sizes are compared with the best scanned cell and the smaller drawn box is confirmed first. Every run is cached by its deck, cells, corner, supply and seed in build/size_cache, so a repeated call simulates nothing. A garbled cache entry is reported, removed and simulated again.

The cell stage of the run that wrote the committed record chose a cell ratio of 1.0 and a pull-up ratio of 0.667 (0.30, 0.30 and 0.20 um), 8.90 um2 against 9.01 um2 for the starting sizes. At every corner with 40 samples it confirmed 146.7 mV of snm at fs_125, a mean less 3 sigma of 101.9 mV, a write delay of at most 0.526 ns (ss_m40, sample 15) and no failure. The run that wrote the record simulated 792 of the cell stage's runs and took the other 792 from the cache of an earlier run. It is timed in the following table, and it misses the budget of 10 minutes for the whole command.

| Stage | ngspice runs | Wall time |
| --- | --- | --- |
| cell | 792, and 792 from the cache | 7.1 min |
| assist | 1234 | 17.4 min |
| whole command | 2026 | 24.5 min |

No plain grid search was run beside it, so the saving of the fit over a grid search is not measured.

## 2 Tools

The project needs the following tools on the machine. The sign-off command `signoff` judges what the project builds. Its last line is its verdict, and only a last line of SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the rows of signoff/pending.

| Tool | Used for |
| --- | --- |
| signoff | DRC, LVS and extraction of every cell, the specification rows on the extracted netlists, the lock |
| ngspice | the benches of benches/, through signoff and through the project's runner |
| KLayout (Python module klayout) | the layout generators and the own checks |
| Python 3.11 | the package lerassist, with numpy, scipy, klayout, pint, click, rich, matplotlib and pytest from PyPI |
| Python 3.12 | klayout-pex 0.11.1 from PyPI in .kpex; under pyenv, .ci/run adds the newest 3.12 to PYENV_VERSION so that python3.12 runs |

The kit is read from $PDK_ROOT/ihp-sg13g2. Every ngspice run sets PDK=ihp-sg13g2 itself, because the machine's default $PDK is another kit.

## 3 Commands

The commands are given in the following table.

| Command | What it does |
| --- | --- |
| `make` | sets up the Python environment in .venv and builds column16's cells into build/column16 |
| `make check` | builds, creates the klayout-pex environment, runs the unit tests and the own checks, and runs `signoff run signoff/column16.toml` whole |
| `make size` | runs `lerassist size --vdd 0.9 --rows 16 --corners tt,ss,ff,sf,fs` and rewrites designs/column16.toml, about 25 minutes |
| `make budget` | runs one column bench and the whole sign-off on cores 0 and 1 and prints the CPU time, memory, run count and wall time with the run that made each |

`lerassist build column16 --out build/` writes CELL.gds, CELL.spice, CELL.lef and the generator's geometry record CELL.json of each cell into build/column16. The own checks of `make check` are the mirror check of the bitcell and of the precharge cell, the wide-line spacing of Metal1 to Metal5 and TopMetal2 on every built cell (`python -m lerassist.checks.rules wide-space`), the LU.b substrate-tie distance on column16 (`lu-b`) and the matching features of column16 (`python -m lerassist.checks.features column`). The test command of CI is `make check`, called by .ci/run, which prints signoff/pending at its end.

## 4 Open items

signoff/pending lists every row, cell, bench, view and fault that is not met or not built yet, and each listed miss of the project's own tests. The list is printed at the end of every CI run, and no release is cut while it holds a row.
