* write_trip_ramp   transient write of the bitcell at a slow word-line ramp
* ======================================================================
* write_trip_ramp.sp   slow-ramp transient write for the trip test
* ======================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../build/column16/bitcell.spice
.param vdd=0.9

* The word line rises from 0 to VDD in 900 ns, 1 mV a ns at 0.9 V.
.param ramp = 900n
.csparam ramp_s = {ramp}

vdd   VDD 0 {vdd}
vss   VSS 0 0
vwl   WL  0 pwl(0 0 {ramp} {vdd})
vbl   BL  0 0
vblb  BLB 0 {vdd}
xdut BL BLB WL Q QB VDD VSS bitcell
.ic v(Q)={vdd} v(QB)=0

.tran 1n {ramp} 0 1n uic

.control
set num_threads = 1
run
meas tran flip when v(q)=v(qb) fall=1
let supply     = v(vdd)[0]
let wl_at_flip = flip / const.ramp_s * supply
echo "trip_ramp_v = $&wl_at_flip"
.endc

.end
