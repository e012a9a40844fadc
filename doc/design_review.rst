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
     - The chain leaves at most 2 % of VDD at boost start at all twelve corners, and the switch opens before the driver falls.
     - The nbl bench prints residual_mv, the written bitline's voltage when the boost driver falls through 90 % of VDD, for each side at every corner that it runs. With the chosen chain of four stages the bitline has reached ground at that time at all twelve corners in the nominal runs, and the figure is negative because the boost has begun. The sizing of the chain by the assist sizer is not built yet.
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
     - The MIM side in the record is the one field that sets the capacitor, and the generator draws what the record says. The halved plate fails row nbl_depth and DRC.
     - The fault boost_cap_halved with fails = spec:nbl_depth, not built. The side of 1.96 um, which `lerassist size` chose, leaves about 43 to 45 mV of margin to both limits, and halving the plate area (a 1.385 um side) still meets row nbl_depth, -104.3 mV in the worst of 40 samples at tt_cmin_125 in extracted runs through the project's runner. The 1.385 um half is also above Mim.a and Mim.f, and `signoff run --only drc` on a scratch copy with that side passed all five cells. The NBL node carries 17.3 fF, 8.4 fF of it on the Metal3 track from the switch strip to the capacitor, which is what keeps the capacitor this large. The generator draws a side below the kit's least square as recorded, and a 0.96 um side drawn from a scratch record fails drc on MIM.a and MIM.f.
   * - 7
     - high
     - Dropping CBL from the relation makes the sizer ask for a capacitor below the MIM minimum, which stops the build and is no catch. The fault only makes the capacitor smaller, so it can never break row nbl_floor.
     - One fault entry applies the patch and runs the relation check alone as its command, with the check's message as the catch.
     - The fault cbl_dropped as a command entry, which extracts the faulted copy and runs the relation check at tt_m40. It reports the relation off by 47 %.
   * - 8
     - high
     - A two- or threefold pull-up still writes at sf_m40, so a small patch is missed, and a write that never crosses voided the run through its crossing measure.
     - The patch width is the smallest that fails the worst sample at sf_m40, found by a run. Failures come from the cell levels at the end of the run, and the crossing measure is in may_fail.
     - The fault pullup_widened with fails = spec:write_ok at a pull-up of 0.60 um (0.20 um in the record), found by extracted write runs at sf_m40 over 40 samples and confirmed by signoff sim, with the widths that were run listed in the patch's first lines. Every 5 nm step from 0.555 to 0.595 um wrote all 40 samples, and widths below 0.555 um were run only at 0.40, 0.45, 0.50 and 0.55 um, so an untried width below 0.555 um may fail too. The write bench takes its failures from the cell levels at the end of each write and lists its crossing measures in may_fail.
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
