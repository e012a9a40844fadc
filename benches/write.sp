* write   assisted write of both data values into row 15 of column16
* ======================================================================
* write.sp   assisted write of both data values, both word-line times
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
* rise at any time from WE to t_wl_late after it. This bench raises them
* with WE, where the boost waits longest for the bitline, and at their
* latest rise.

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

* The run ends t_settle after the late word line falls. The cell is cut
* off from its bitlines by then, so the precharge that follows can't
* change its value and is left out to save CPU time.
.param t_stop     = {t_we + t_wl_late + t_wl_pulse + t_settle}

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

* word line and WLEN, with WE or at their latest rise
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

* The largest step is 10 ps. In a nominal run on the extracted column at
* ss_m40 and 0.9 V it put the overlap within 0.4 ps and the residual
* within 0.1 mV of a run with a 1 ps step.
.tran 10p {t_stop} 0 10p

.control
* ngspice starts two OpenMP threads unless told otherwise, whatever
* OMP_NUM_THREADS says, so the run asks for one.
set num_threads = 1

set data     = ( 0 1 0 1 )
set late     = ( 0 0 1 1 )
set labels   = ( t c late_t late_c )
set bitlines = ( bl blb bl blb )
set boosts   = ( xdut.boostt xdut.boostc xdut.boostt xdut.boostc )

foreach k 1 2 3 4
  alter vdata dc = $data[$k]
  alter vlate dc = $late[$k]
  run

  * word line, crossing and boost start
  let supply = v(vdd)[0]
  let half   = supply / 2
  meas tran wl_rise_$labels[$k] when v(wl15)=$&half rise=1
  meas tran wl_fall_$labels[$k] when v(wl15)=$&half fall=1
  let tcross_$labels[$k] = -1
  meas tran tcross_$labels[$k] when v(xdut.q15)=v(xdut.qb15) cross=last
  let boost_$labels[$k] = -1
  meas tran boost_$labels[$k] when v($boosts[$k])=$&half fall=1
  let wl_rise = wl_rise_$labels[$k]
  let wl_fall = wl_fall_$labels[$k]
  let tcross  = tcross_$labels[$k]
  let boost   = boost_$labels[$k]
  let last    = length(time) - 1

  * Boost start is the boost driver's output falling through 50 %. A boost
  * that never starts prints the time from the end of the run to the word
  * line's fall, an upper bound of its overlap.
  if boost < 0
    let overlap = wl_fall - time[last]
  else
    let overlap = wl_fall - boost
    meas tran residual_$labels[$k] find v($bitlines[$k]) at=$&boost
    let residual_mv = residual_$labels[$k] * 1e3
    echo "residual_mv = $&residual_mv"
    echo "residual_$labels[$k]_mv = $&residual_mv"
  end
  let overlap_ps = overlap * 1e12
  echo "overlap_ps = $&overlap_ps"
  echo "overlap_$labels[$k]_ps = $&overlap_ps"

  * The written bitline's level as the cell flips shows how far the
  * cell's pull-up holds it off ground during the fight.
  if tcross > 0
    meas tran fight_$labels[$k] find v($bitlines[$k]) at=$&tcross
    let fight_mv = fight_$labels[$k] * 1e3
    echo "fight_$labels[$k]_mv = $&fight_mv"
  end

  * row 15 split, positive when it holds DIN
  let signed = (2 * $data[$k] - 1) * (v(xdut.q15) - v(xdut.qb15))
  let split  = signed[last]
  meas tran split_low_$labels[$k] min signed from=$&wl_fall
  let split_low = split_low_$labels[$k]

  * A write that never crosses prints the time from the word line to the
  * end of the run, a lower bound of its delay.
  if tcross < 0
    let delay = time[last] - wl_rise
  else
    let delay = tcross - wl_rise
  end

  * failure of this write
  let failed = 0
  if tcross < 0
    let failed = 1
  end
  if tcross > wl_fall
    let failed = 1
  end
  if split < 0.8 * supply
    let failed = 1
  end

  * figures of this write
  let delay_ns = delay * 1e9
  let split_mv = split_low * 1e3
  echo "delay_ns = $&delay_ns"
  echo "delay_$labels[$k]_ns = $&delay_ns"
  echo "split_$labels[$k]_mv = $&split_mv"
  echo "failures_$labels[$k] = $&failed"
  set failed_$labels[$k] = "$&failed"
  set split_$labels[$k]  = "$&split_mv"
end

* all four writes
let failures     = $failed_t + $failed_c + $failed_late_t + $failed_late_c
let min_split_mv = $split_t
if $split_c < min_split_mv
  let min_split_mv = $split_c
end
if $split_late_t < min_split_mv
  let min_split_mv = $split_late_t
end
if $split_late_c < min_split_mv
  let min_split_mv = $split_late_c
end
echo "failures = $&failures"
echo "min_split_mv = $&min_split_mv"
.endc

.end
