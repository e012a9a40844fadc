* read   butterfly of the bitcell at WL = BL = BLB = VDD
* ======================================================================
* read.sp   read butterfly curves of the bitcell
* ======================================================================

* ----------------------------------------------------------------------
* Standalone models and cell
* ----------------------------------------------------------------------
* Sign-off and the project's runner drop the model and cell lines and
* supply their own, and set vdd after this default.

.lib cornerMOSlv.lib mos_tt
.include ../build/column16/bitcell.spice
.param vdd=1.2

* ----------------------------------------------------------------------
* Supplies and bitlines
* ----------------------------------------------------------------------

vdd   VDD 0 {vdd}
vss   VSS 0 0
vwl   WL  0 {vdd}
vbl   BL  0 {vdd}
vblb  BLB 0 {vdd}

xdut BL BLB WL Q QB VDD VSS bitcell

* ----------------------------------------------------------------------
* Forcing paths
* ----------------------------------------------------------------------
* One swept source reaches Q and QB through two resistors. The control
* block sets one to 1 mOhm (forced) and the other to 1 TOhm (left to the
* cell) with alter, because alter keeps the mismatch that the models drew
* where alterparam and reset would parse the cell again.

vforce FORCE 0 0
rforceq  FORCE Q  1e-3
rforceqb FORCE QB 1e12

.dc vforce 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

alter rforceq  resistance = 1e-3
alter rforceqb resistance = 1e12
run
wrdata read_qb_of_q.txt v(QB)

alter rforceq  resistance = 1e12
alter rforceqb resistance = 1e-3
run
wrdata read_q_of_qb.txt v(Q)
.endc

.end
