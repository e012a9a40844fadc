* write_trip   word-line sweep write trip of the bitcell at two bitline levels
* ======================================================================
* write_trip.sp   word-line sweep write trip of the bitcell
* ======================================================================

* ----------------------------------------------------------------------
* Standalone models and cell
* ----------------------------------------------------------------------
* Sign-off and the project's runner drop the model and cell lines and
* supply their own, and set vdd after this default.

.lib cornerMOSlv.lib mos_tt
.include ../build/column16/bitcell.spice
.param vdd=0.9

* The sized NBL depth, nbl_depth in V, from the sizing record.
.include ../build/column16/sized.spice
.csparam depth_v = {nbl_depth}

* ----------------------------------------------------------------------
* Supplies and bitlines
* ----------------------------------------------------------------------

vdd   VDD 0 {vdd}
vss   VSS 0 0
vwl   WL  0 0
vbl   BL  0 0
vblb  BLB 0 {vdd}

xdut BL BLB WL Q QB VDD VSS bitcell

* The cell starts holding Q high, the value that the low BL writes over,
* and each sweep point starts from the one before, so the sweep keeps the
* old value until the cell trips.
.nodeset v(Q)={vdd} v(QB)=0

.dc vwl 0 {vdd} 1m

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

run
wrdata write_trip_bl0.txt v(Q) v(QB)

* alter keeps the mismatch that the models drew for this cell.
let depth = const.depth_v
alter vbl dc = $&depth
run
wrdata write_trip_nbl.txt v(Q) v(QB)
.endc

.end
