* disturb   unaccessed and half-selected cells of column16 under the boost
* ======================================================================
* disturb.sp   flips of held cells during writes and half-selects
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
* Every time is taken between 50 % points. The word line may rise at any
* time from WE to t_wl_late after it, and t_wl_late keeps the word line
* up before boost_en even at ff and 1.32 V, where the chain is fastest.
* PRE_N falls once boost_en has fallen at every corner. This bench raises
* the word line at its latest rise, and WE is held for the longest boost
* that the timing allows.

.param t_edge     = 50p
.param t_force    = 30p
.param t_pre      = 75p
.param t_we       = 150p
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
* DATA selects the written value (0 or 1) and SELECT the column, and both
* are altered between the transients. DIN follows DATA at the supply's
* level, and CSEL follows WE while SELECT is 1.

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
vsel     SELECT  0 dc 1
bcsel    CSEL    0 v = v(WE) * v(SELECT)
vwl15    WL15    0 pulse(0 {vdd} {t_we + t_wl_late - t_edge/2} {t_edge} {t_edge} {t_wl_pulse - t_edge} {2*t_stop})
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
* row thus starts with Q opposite to DIN. In a write, row 15 is written
* against its value and rows 0 to 14 hold the value that the negative
* bitline attacks. In a half-select, row 15 is accessed with DIN opposite
* to its value.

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

* The largest step stays at 20 ps, because this bench makes up most of
* the sign-off's CPU time. In nominal runs on the extracted column its
* hold figures lay within 1.2 mV of a run with a 1 ps step at ff_m40 and
* 1.32 V, and within 0.1 mV at fs_m40 and 0.9 V.
.tran 20p {t_stop} 0 20p

.control
* ngspice starts two OpenMP threads unless told otherwise, whatever
* OMP_NUM_THREADS says, so the run asks for one.
set num_threads = 1

set data       = ( 0 1 0 1 )
set select     = ( 1 1 0 0 )
set labels     = ( t c half_t half_c )
set unaccessed = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )
set every_row  = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

set flips    = 0
set min_hold = 1e6

foreach k 1 2 3 4
  alter vdata dc = $data[$k]
  alter vsel  dc = $select[$k]
  run

  * judged rows, row 15 when half-selected
  let selected = $select[$k]
  if selected > 0
    set judged = ( $unaccessed )
  else
    set judged = ( $every_row )
  end

  * A cell's hold is its Q - QB signed so that its stored value is
  * positive. Its lowest point over the run catches both a dip under the
  * boost or the read and a cell that ends with the wrong value.
  let stored = 1 - 2 * $data[$k]
  let last   = length(time) - 1
  let count  = 0
  let lowest = 1e6
  foreach row $judged
    let hold = stored * (v(xdut.q$row) - v(xdut.qb$row))
    if hold[last] < 0
      let count = count + 1
    end
    if vecmin(hold) < lowest
      let lowest = vecmin(hold)
    end
  end

  * figures of this transient
  let hold_mv = lowest * 1e3
  echo "flips_$labels[$k] = $&count"
  echo "hold_$labels[$k]_mv = $&hold_mv"

  * Vectors live in the plot of one transient, so the totals are carried
  * across the transients in variables.
  let total = $flips + count
  set flips = "$&total"
  if hold_mv < $min_hold
    set min_hold = "$&hold_mv"
  end
end

* all transients
echo "flips = $flips"
echo "min_hold_mv = $min_hold"
.endc

.end
