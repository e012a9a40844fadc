* relation   boost of column16 with every word line low, for the relation check
* ======================================================================
* relation.sp   boost depth with every word line low
* ======================================================================

* ----------------------------------------------------------------------
* Standalone models and cells
* ----------------------------------------------------------------------
* The relation check runs this deck on the sign-off extraction of the
* column only, because it probes the driver's nets by their extracted
* names and counts the same wire capacitance. It drops these lines and
* sets vdd.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/extracted/column16.spice

* ----------------------------------------------------------------------
* Write timing
* ----------------------------------------------------------------------
* Every time is taken between 50 % points. WLEN rises with WE in both
* transients, so the boost starts from the discharged bitline whether a
* word line is up or not. PRE_N falls once boost_en has fallen at every
* corner. This deck keeps every word line low, then raises row 15's with
* WE.

.param t_edge     = 50p
.param t_force    = 30p
.param t_pre      = 75p
.param t_we       = 150p
.param t_wl       = 0
.param t_wl_late  = 300p
.param t_wl_pulse = 1.5n
.param t_we_hold  = 100p
.param t_pre_hold = 1n
.param t_settle   = 200p

.param t_we_fall  = {t_we + t_wl_late + t_wl_pulse + t_we_hold}
.param t_pre_fall = {t_we_fall + t_pre_hold}
.param t_stop     = {t_pre_fall + t_settle}

* ----------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------
* DIN is 0, so BL is written and boosted through NBLT. UP raises row 15's
* word line with WE and is altered between the transients.

* supplies
vdd      VDD     0 {vdd}
vss      VSS     0 0
vwloff   WLOFF   0 0

* data
vdin     DIN     0 0

* write cycle
vpre     PRE_N   0 pulse(0 {vdd} {t_pre - t_edge/2} {t_edge} {t_edge} {t_pre_fall - t_pre - t_edge} {2*t_stop})
vwe      WE      0 pulse(0 {vdd} {t_we - t_edge/2} {t_edge} {t_edge} {t_we_fall - t_we - t_edge} {2*t_stop})
vcsel    CSEL    0 pulse(0 {vdd} {t_we - t_edge/2} {t_edge} {t_edge} {t_we_fall - t_we - t_edge} {2*t_stop})

* word line, low or with WE
vup      UP      0 dc 0
vwlearly WLEARLY 0 pulse(0 {vdd} {t_we + t_wl - t_edge/2} {t_edge} {t_edge} {t_wl_pulse - t_edge} {2*t_stop})
bwl15    WL15    0 v = v(UP) * v(WLEARLY)
bwlen    WLEN    0 v = v(WLEARLY)

* ----------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------

xdut BL BLB WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WL15
+ PRE_N WE WLEN CSEL DIN VDD VSS column16

* ----------------------------------------------------------------------
* Cell forcing
* ----------------------------------------------------------------------
* Initial conditions can't change between the transients of one run, so
* switches tie every row's Q to QSET and its QB to DIN until t_force. Each
* row thus starts with Q opposite to DIN. Row 15 is written against its
* value, and rows 0 to 14 hold the value that the negative bitline
* attacks.

* forcing level and window
bqset    QSET    0 v = v(VDD) - v(DIN)
vforce   FORCE   0 pulse(1 0 {t_force} {t_edge/5} {t_edge/5} {2*t_stop} {4*t_stop})
.model forcing sw vt=0.5 vh=0.1 ron=100 roff=1e12

* row switches
sq0    xdut.q0    QSET FORCE 0 forcing
sqb0   xdut.qb0   DIN  FORCE 0 forcing
sq1    xdut.q1    QSET FORCE 0 forcing
sqb1   xdut.qb1   DIN  FORCE 0 forcing
sq2    xdut.q2    QSET FORCE 0 forcing
sqb2   xdut.qb2   DIN  FORCE 0 forcing
sq3    xdut.q3    QSET FORCE 0 forcing
sqb3   xdut.qb3   DIN  FORCE 0 forcing
sq4    xdut.q4    QSET FORCE 0 forcing
sqb4   xdut.qb4   DIN  FORCE 0 forcing
sq5    xdut.q5    QSET FORCE 0 forcing
sqb5   xdut.qb5   DIN  FORCE 0 forcing
sq6    xdut.q6    QSET FORCE 0 forcing
sqb6   xdut.qb6   DIN  FORCE 0 forcing
sq7    xdut.q7    QSET FORCE 0 forcing
sqb7   xdut.qb7   DIN  FORCE 0 forcing
sq8    xdut.q8    QSET FORCE 0 forcing
sqb8   xdut.qb8   DIN  FORCE 0 forcing
sq9    xdut.q9    QSET FORCE 0 forcing
sqb9   xdut.qb9   DIN  FORCE 0 forcing
sq10   xdut.q10   QSET FORCE 0 forcing
sqb10  xdut.qb10  DIN  FORCE 0 forcing
sq11   xdut.q11   QSET FORCE 0 forcing
sqb11  xdut.qb11  DIN  FORCE 0 forcing
sq12   xdut.q12   QSET FORCE 0 forcing
sqb12  xdut.qb12  DIN  FORCE 0 forcing
sq13   xdut.q13   QSET FORCE 0 forcing
sqb13  xdut.qb13  DIN  FORCE 0 forcing
sq14   xdut.q14   QSET FORCE 0 forcing
sqb14  xdut.qb14  DIN  FORCE 0 forcing
sq15   xdut.q15   QSET FORCE 0 forcing
sqb15  xdut.qb15  DIN  FORCE 0 forcing

* ----------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------

* The largest step is 5 ps, as in the nbl bench, because the depth is
* taken on the same boost edge.
.tran 5p {t_stop} 0 5p

.control
* ngspice starts two OpenMP threads unless told otherwise, whatever
* OMP_NUM_THREADS says, so the run asks for one.
set num_threads = 1

set up     = ( 0 1 )
set labels = ( low up )

foreach k 1 2
  alter vup dc = $up[$k]
  run

  * The residual is taken while the switch still conducts, before its gate
  * edge injects, and the window closes as WE falls.
  let supply = v(vdd)[0]
  let level  = 0.9 * supply
  let half   = supply / 2
  meas tran we_fall_$labels[$k] when v(we)=$&half fall=1
  meas tran open_$labels[$k] when v(xdut.xdrv_swt)=$&level fall=1
  let open = open_$labels[$k]
  let stop = we_fall_$labels[$k]
  meas tran residual_$labels[$k] find v(bl) at=$&open
  meas tran bitline_low_$labels[$k] min v(bl) from=$&open to=$&stop
  meas tran node_low_$labels[$k] min v(xdut.nblt) from=$&open to=$&stop

  * Vectors live in the plot of one transient, so each prints its own.
  if $up[$k] = 0
    let residual_mv      = residual_low * 1e3
    let depth_bitline_mv = bitline_low_low * 1e3
    let depth_node_mv    = node_low_low * 1e3
    echo "residual_mv = $&residual_mv"
    echo "depth_bitline_mv = $&depth_bitline_mv"
    echo "depth_node_mv = $&depth_node_mv"
  else
    let depth_wl_up_mv = bitline_low_up * 1e3
    echo "depth_wl_up_mv = $&depth_wl_up_mv"
  end
end
.endc

.end
