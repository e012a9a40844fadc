* nbl   negative-bitline depth of both sides of column16
* ======================================================================
* nbl.sp   bitline depth, floor and residual of both boosted sides
* ======================================================================

* ----------------------------------------------------------------------
* Standalone models and cells
* ----------------------------------------------------------------------
* Sign-off and the project's runner drop these lines, supply their own
* models and cells, and set vdd.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/column16/bitcell.spice
.include ../build/column16/precharge.spice
.include ../build/column16/write_driver.spice
.include ../build/column16/boost_cap.spice
.include ../build/column16/column16.spice

* ----------------------------------------------------------------------
* Write timing
* ----------------------------------------------------------------------
* Every time is taken between 50 % points. The word line and WLEN may
* rise at any time from WE to t_wl_late after it, and this bench raises
* them with WE and at their latest rise. PRE_N falls 1 ns after WE.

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
* DATA selects the written value (0 or 1) and LATE the word line's rise,
* and both are altered between the transients. DIN follows DATA at the
* supply's level, and WLEN follows the word line.

* supplies
vdd      VDD     0 {vdd}
vss      VSS     0 0
vwloff   WLOFF   0 0

* data
vdata    DATA    0 dc 0
bdin     DIN     0 v = v(DATA) * v(VDD)

* write cycle
vpre     PRE_N   0 pulse(0 {vdd} {t_pre - t_edge/2} {t_edge} {t_edge} {t_pre_fall - t_pre - t_edge} {2*t_stop})
vwe      WE      0 pulse(0 {vdd} {t_we - t_edge/2} {t_edge} {t_edge} {t_we_fall - t_we - t_edge} {2*t_stop})
vcsel    CSEL    0 pulse(0 {vdd} {t_we - t_edge/2} {t_edge} {t_edge} {t_we_fall - t_we - t_edge} {2*t_stop})

* word line, with WE or at its latest rise
vlate    LATE    0 dc 0
vwlearly WLEARLY 0 pulse(0 {vdd} {t_we + t_wl - t_edge/2} {t_edge} {t_edge} {t_wl_pulse - t_edge} {2*t_stop})
vwllate  WLLATE  0 pulse(0 {vdd} {t_we + t_wl_late - t_edge/2} {t_edge} {t_edge} {t_wl_pulse - t_edge} {2*t_stop})
bwl15    WL15    0 v = v(WLEARLY) + v(LATE) * (v(WLLATE) - v(WLEARLY))
bwlen    WLEN    0 v = v(WL15)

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

* The largest step is 5 ps, because the boost and the precharge edge are
* fast. In the review's nominal extracted run at ff_m40 and 1.32 V a
* 20 ps step read the depth 8.4 mV shallow, and a test holds depth and
* floor within 2 mV of a 1 ps step there.
.tran 5p {t_stop} 0 5p

.control
* ngspice starts two OpenMP threads unless told otherwise, whatever
* OMP_NUM_THREADS says, so the run asks for one.
set num_threads = 1

set data     = ( 0 1 0 1 )
set late     = ( 0 0 1 1 )
set labels   = ( t c late_t late_c )
set bitlines = ( bl blb bl blb )
set boosts   = ( xdut.boostt xdut.boostc xdut.boostt xdut.boostc )
set nodes    = ( xdut.nblt xdut.nblc xdut.nblt xdut.nblc )

foreach k 1 2 3 4
  alter vdata dc = $data[$k]
  alter vlate dc = $late[$k]
  run

  * Boost start is the boost driver's output falling through 50 %, and the
  * residual is the written bitline's voltage at that time.
  let supply = v(vdd)[0]
  let level  = 0.9 * supply
  let half   = supply / 2
  meas tran we_rise_$labels[$k] when v(we)=$&half rise=1
  meas tran we_fall_$labels[$k] when v(we)=$&half fall=1
  meas tran wl_rise_$labels[$k] when v(wl15)=$&half rise=1
  meas tran precharge_$labels[$k] when v(pre_n)=$&level fall=1
  let boost_$labels[$k] = -1
  meas tran boost_$labels[$k] when v($boosts[$k])=$&half fall=1
  let boost = boost_$labels[$k]

  * The depth window closes when WE falls. A dead boost has no start, so
  * its window opens at WE and its depth prints the shallow bitline that
  * fails the depth rows.
  if boost < 0
    let start = we_rise_$labels[$k]
  else
    let start = boost
    meas tran residual_$labels[$k] find v($bitlines[$k]) at=$&boost
    let residual_mv = residual_$labels[$k] * 1e3
    echo "residual_mv = $&residual_mv"
    echo "residual_$labels[$k]_mv = $&residual_mv"
    let wait_ps = (boost - wl_rise_$labels[$k]) * 1e12
    echo "boost_wait_$labels[$k]_ps = $&wait_ps"
  end
  let stop = we_fall_$labels[$k]

  * A boost that starts after WE has fallen does not act within the write,
  * so its depth is the bitline's level as WE falls.
  if start < stop
    meas tran boost_low_$labels[$k] min v($bitlines[$k]) from=$&start to=$&stop
  else
    meas tran boost_low_$labels[$k] find v($bitlines[$k]) at=$&stop
  end
  let depth_mv = boost_low_$labels[$k] * 1e3
  echo "depth_mv = $&depth_mv"
  echo "depth_$labels[$k]_mv = $&depth_mv"

  * The floor is the lowest level of either bitline over the whole run,
  * the release and the precharge edge included.
  meas tran floor_bl_$labels[$k] min v(bl)
  meas tran floor_blb_$labels[$k] min v(blb)
  let floor = floor_bl_$labels[$k]
  if floor_blb_$labels[$k] < floor
    let floor = floor_blb_$labels[$k]
  end
  let floor_mv = floor * 1e3
  echo "floor_mv = $&floor_mv"
  echo "floor_$labels[$k]_mv = $&floor_mv"

  * The release runs from WE falling to the start of the precharge.
  let start = we_fall_$labels[$k]
  let stop  = precharge_$labels[$k]
  meas tran release_low_$labels[$k] min v($bitlines[$k]) from=$&start to=$&stop
  let release_mv = release_low_$labels[$k] * 1e3
  echo "release_mv = $&release_mv"
  echo "release_$labels[$k]_mv = $&release_mv"

  * The NBL node is back at ground when the precharge starts.
  meas tran node_$labels[$k] find v($nodes[$k]) at=$&stop
  let node_mv = node_$labels[$k] * 1e3
  echo "node_$labels[$k]_mv = $&node_mv"
end
.endc

.end
