==================================
lerassist-sizer design review table
==================================

1 Scope
=======

This table follows the findings of the design review of the plan and the cases of its second review. Each entry gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. An entry whose part does not exist yet says "not built yet", and its part stands on signoff/pending.

2 Findings of the design review
===============================

The twelve findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The NBL switch injects its channel and overlap charge when it opens, so the bitline and the NBL node go deeper than the plain charge-sharing relation, by 15 % and 29 % with a 2 um switch at tt and 0.9 V.
     - The relation gains a switch-charge term from an operating-point run, the switch and boost driver are sized before Cboost, and the relation check compares both nodes with the same wire capacitance.
     - Unit tests of lerassist/sizing/assist.py against a hand calculation, and the relation check (python -m lerassist.sizing.relation), which compares the bitline and NBLT with the relation on the sign-off extraction. Its switch charge counts only what the gate edge couples below the switch's threshold, because the switch drains the rest while it conducts. At tt_m40 the relation is off by 6.7 %. `lerassist size` sizes the switch and the delay chain before the MIM side.
   * - 2
     - high
     - With the word line up, the flipped cell's access device and pull-down carry current into the negative bitline and clamp it, so a capacitor sized from the relation leaves row nbl_depth short.
     - Cboost is sized on nbl bench transients with the word line up and mismatch. The relation check runs with every word line low and prints the word-line-up depth beside it.
     - Row nbl_depth at tt_cmin_125 on the nbl bench, which keeps the written cell on the bitline, and the relation check, which prints the bitline with row 15's word line up (-152.5 mV at tt_m40) beside the depth with every word line low (-215.7 mV).
   * - 3
     - high
     - A delay chain timed on the slow corner started the boost with the bitline up to 17.8 % of VDD above ground at other corners, and opening the switch and falling the boost driver on one edge cost 56 mV at ff.
     - The delay chain was replaced by a sensing inverter on each bitline (section 4), and the switch opens before the driver falls. The residual bound of 2 % of VDD applies to the relation check, where every word line is low.
     - The write and nbl benches print residual_mv, the written bitline's voltage when the boost driver falls through 50 % of VDD. The relation check refuses a residual above 2 % of VDD. With the word line up the residual is judged through the depth rows, as finding T1 of section 4 explains.
   * - 4
     - high
     - A bitcell without ties fails sign-off alone, since lvs reports an untied well or substrate as an open and the deck checks LU.a and LU.b.
     - The bitcell carries its own p-tap and n-tap strip along its top edge, and rows mirrored about that edge share it.
     - signoff drc and lvs on bitcell in every CI run.
   * - 5
     - medium
     - A 1.14 um square MIM plate has 1.2996 um2 and breaks Mim.f.
     - The least legal side is the least 5 nm grid value meeting Mim.a and Mim.f from the kit's rule table, 1.145 um.
     - Unit tests of the kit reader and of the sizer's MIM helper at 1.14 um (refused) and 1.145 um (accepted). signoff drc on boost_cap in every CI run. A 1.14 um side drawn from a scratch record fails drc on MIM.f.
   * - 6
     - high
     - A halved boost capacitor asks for less than the MIM minimum, so a sizer that refuses stops the fault's build and one that clamps moves row nbl_depth by only 9 mV.
     - The MIM side in the record is the one field that sets the capacitor, and the generator draws what the record says. The halved plate fails row nbl_depth.
     - The fault boost_cap_halved with fails = spec:nbl_depth. Halving the plate area of the 2.125 um side that `lerassist size` chose gives a 1.505 um side, above Mim.a and Mim.f, and `signoff sim` on the patched copy found row nbl_depth missed at tt_cmin_125 (-93.9 mV in the worst of 40 extracted samples) and at tt_125 (-99.2 mV). With the 1.96 um side of the earlier record, halving (1.385 um) still met the row at -104.3 mV, so the fault was not built then. The generator draws a side below the kit's least square as recorded, and a 0.96 um side drawn from a scratch record fails drc on MIM.a and MIM.f.
   * - 7
     - high
     - Dropping CBL from the relation makes the sizer ask for a capacitor below the MIM minimum, which stops the build and is no catch. The fault only makes the capacitor smaller, so it can never break row nbl_floor.
     - One fault entry applies the patch and runs the relation check alone as its command, with the check's message as the catch.
     - The fault cbl_dropped as a command entry, which extracts the faulted copy and runs the relation check at tt_m40. On the committed design it reports the relation off by 62 % (the clean design is within 1.5 %).
   * - 8
     - high
     - A two- or threefold pull-up still writes at sf_m40, so a small patch is missed, and a write that never crosses voided the run through its crossing measure.
     - The patch width is the smallest that fails the worst sample at sf_m40, found by a run. Failures come from the cell levels at the end of the run, and the crossing measure is in may_fail.
     - The fault pullup_widened with fails = spec:write_ok at a pull-up of 0.725 um (0.20 um in the record), found again for the bitline-sensed trigger by `signoff sim` write runs at sf_m40 over 40 extracted samples, with the widths that were run listed in the patch's first lines. Widths of 0.60, 0.70 and 0.75 um wrote every sample, so the outcome is not monotonic in the width, whose pitch changes the bitcell and the column. The write bench takes its failures from the cell levels at the end of each write and lists its crossing measures in may_fail.
   * - 9
     - medium
     - The sizer needed the extraction of a layout built from the record that it was still writing, and make check judged layouts that CI had not built.
     - The sizer runs two passes with a scratch build and its extraction, and check depends on build.
     - check depends on build in the Makefile. `lerassist size` sizes on the schematic, builds the candidate into a scratch folder, extracts it with signoff extract and sizes again, then builds and extracts the chosen record once more before it writes. tests/test_sizer.py covers its choice rules and its stops, including a failed extraction, which writes nothing.
   * - 10
     - high
     - CI could not end within 60 minutes on two cores at 2 s a column run, with the faults in series at the end.
     - Column runs of at most 1 s, vmin by bisection, a 48 ns pattern with an end-of-run check, and make budget on two cores.
     - make budget on two cores, which runs one column bench and the whole sign-off on cores 0 and 1. The column runs are longer than planned, because ngspice spends about 1 s expanding the kit's device subcircuits of a 157-device column before it simulates.
   * - 11
     - medium
     - Two MIM halves side by side need at least 5.25 um, or 11.05 um with dummies, because of Mim.c and the TopMetal1 width and space.
     - The halves are stacked along the column with dummies at both ends, and neighbouring columns' capacitors are staggered below a 3.28 um pitch.
     - signoff drc on boost_cap and column16 and the matching-features check on column16 in every CI run. array16x16 is not built yet.
   * - 12
     - medium
     - A vmin bench stepping down from 1.2 V by 10 mV could never go below 0.80 V and printed its floor as Vmin.
     - Bisection from 0.75 of the supply to 0.5 V, to 10 mV, with a vmin_found flag.
     - The stretch row write_vmin. Not built yet.

3 Cases of the second review
============================

The second review read the plan and the specification without simulating. Each of its four cases held for the plan as written. Each case's rule was written into the reason of the rows that it concerns on signoff/pending, and the write, nbl and disturb benches are built to it. The latest word-line rise after WE is 300 ps, the parameter t_wl_late of the benches, which keeps the word line up before boost_en at ff and 1.32 V. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - No.
     - Case
     - Rule for the benches
     - Rows
   * - 1
     - Each bench writes one data value and so boosts one side. A dead boost on the other side passes every row, since an unassisted write at 0.9 V still succeeds, and the stacked capacitor halves give NBLT and NBLC different wiring after extraction.
     - The write, nbl and disturb benches write DIN 0 and DIN 1 in every sample. The shallowest and deepest depth, the longer delay and the sum of failures and flips are reported.
     - nbl_depth, nbl_floor, write_ok, write_delay, disturb
   * - 2
     - No bench holds CSEL low during a write, so the half-selected accessed cell in an unselected column, which sees a read at 0.9 V, is never judged, and a driver that ignores CSEL passes. The read half of the case was run on the extracted bitcell with `signoff sim signoff/column16.toml read --corner fs_125 --at vdd=0.9 --samples 40`, which gave a read SNM of 102.5 mV in the worst of 40 samples and 99.3 mV for the mean less three sigma. The driver half needs the column.
     - The disturb bench gains a phase with WE high, CSEL low, one word line up and DIN opposite to the stored value, for both stored values, and counts a flip of that cell.
     - disturb
   * - 3
     - boost_en is timed from WE and CSEL, so a word line that rises after the boost leaves no cell to clamp the bitline. With a 3 fF half at 1.1 of typical and 1.32 V the relation gives -1.32 x 3.3 / (3.3 + 7 + 3.5) = -316 mV, below the -300 mV floor.
     - The latest word-line rise after WE is to be specified, the chain must follow it at ff and 1.32 V, and nbl and disturb run with the word line at that limit.
     - nbl_floor, disturb
   * - 4
     - No document gives the word-line pulse of a write, so a bench with a long pulse can pass a sample that crosses after the 1.5 ns that a user builds.
     - The write bench holds the word line for 1.5 ns between 50 % points at every corner and counts a crossing after its end as a failure. The datasheet prints this pulse.
     - write_ok, write_delay

4 Findings on the built column and its trigger
==============================================

The review of the built column (R1 to R3) and the review of the bitline-sensed trigger (T1 to T3) are listed in the following table. A run called nominal and extracted is a run of the project's write or nbl bench through the project's runner on the sign-off extraction of the committed layout, without mismatch. The sign-off figures come from the whole `signoff run signoff/column16.toml` whose table stands in section 1.4 of the README.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - At ss_m40 and 0.9 V the four-stage chain from WE started the boost 33 ps after the word line that rose with WE had fallen, so the slow-corner writes crossed without assist.
     - The chain was removed. A sensing inverter on each bitline, tripping near the middle of the supply, opens the switch through a NAND with boost_en once the written bitline has passed it, and boost_en is the NAND of WE, CSEL and WLEN. The assist stage of `lerassist size` walks the break-before-make stages (5, 3, 1) and the sensing gates (1.0/2.0 and 1.5/2.5 um) and keeps the first that holds 500 ps of overlap in eight samples at the twelve corners of row write_ok. The switch NAND is 3.00/5.00 um, because at 1.50/2.50 um the switch gate fell 272 ps after the sensing gate in a nominal extracted run at ss_m40, which left 437 ps of overlap.
     - Row boost_overlap, worst 526.2 ps at ss_m40 in sample 28. In the nominal extracted run at ss_m40 with the word line rising with WE, boost_en rises at 0.454 ns, the boost starts at 1.102 ns and the word line falls at 1.650 ns, 548 ps later. The sizer test test_trigger_after_the_flip_is_refused.
   * - R2
     - high
     - Row nbl_floor bound only the boost window, while the release and the PRE_N edge took the bitline lower (-301.7 mV against a depth of -212.7 mV at ss_m40).
     - The nbl bench prints floor_mv, the lowest level of either bitline over the whole run, and the row binds it. The pull-down's gate is the NAND of SELT_N and the switch gate, so the pull-down stays on while the switch is open and the bitline follows its NBL node back to ground. The sizer balances the MIM side against the floor and not the depth.
     - Row nbl_floor, worst -260.7 mV at ff_m40 and 1.32 V in sample 8. The nbl bench's floor is compared with its waveform in tests/test_benches.py.
   * - R3
     - medium
     - The benches' 20 ps largest step read the depth at the floor corner 8.4 mV shallow.
     - The nbl and relation benches take a 5 ps largest step and the write bench 10 ps.
     - tests/test_bench_step.py runs the nbl bench on the extracted column at ff_m40 and 1.32 V, nominal, with its step and with 1 ps, and holds depth_mv and floor_mv within 2 mV. On the committed layout the two steps differ by at most 0.7 mV, on the write of BL with the word line rising with WE (-240.7 against -240.0 mV).
   * - T1
     - high
     - Before a slow cell flips, its pull-up holds the written bitline at an estimated 11 to 58 mV, so a trigger at 2 % of VDD fires only after the flip and leaves too little overlap.
     - The sensing gate trips near the middle of the supply. The 2 % residual bound applies to the relation check alone, where every word line is low, and with the word line up the residual is judged through the depth rows.
     - The write bench prints fight_mv, the written bitline at the flip, which is 25.5 mV at ss_m40 and 23.2 mV at sf_m40 in nominal extracted runs, inside the estimate. The sizer test test_trigger_after_the_flip_is_refused gives a trigger that meets the 2 % bound only after the flip, and the sizer refuses it.
   * - T2
     - high
     - With the word line 300 ps after WE at ff_m40 and 1.32 V, a bitline-sensed boost would start before the written cell is on the bitline, and the unclamped floor was estimated at -316 mV.
     - WLEN, a new input of column16 that is high while the selected word line is up, qualifies boost_en, so the boost never starts before the word line.
     - The nbl bench's late-word-line writes at the floor corners. In the nominal extracted run at ff_m40 and 1.32 V the floor of the late writes is -255.9 mV on BL and -257.4 mV on BLB, with the cell on the bitline.
   * - T3
     - medium
     - boost_en precedes the boost by the break-before-make stages, so an overlap measured from boost_en reads long.
     - Boost start is the boost driver's output falling through 50 %, in the benches and in row boost_overlap.
     - tests/test_benches.py compares overlap_ps with the word-line fall less the boost driver's 50 % point in the write bench's waveform. In the nominal extracted runs boost_en leads boost start by 648 ps at ss_m40 and 349 ps at ff_m40.
