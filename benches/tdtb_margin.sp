* TDTB_1 margin bench

* The clock and data as ted_reg8 makes them: CLK through zoted__clkbuf_8,
* CLKD through the zoted__dly4 chain and a zoted__clkbuf_8, D from zoted__inv_4.
* Q drives a zoted__inv_4 and ERROR drives ERROR_LOAD, the project's one
* stated load on it (architecture, section 6: an OR2 input and its local
* route); the characteriser reads it from the line below and writes it as
* ERROR's max_capacitance.  Every edge is placed by .control from delays
* measured first in the same sample.
.param error_load=0.016p
.param ramp=1n t0=10n th=1u per=10u
.param dt1=1u dt2=2u dt3=3u dt4=4u dt5=5u dt6=6u
.param tick_td=1e3 tick_per=1 tick_n=1
vpwr vpwr 0 {vdd}
* Breakpoints only: keeps the quiet run's steps short while the cell is active
vtick tick 0 pulse(0 1m {tick_td} {tick_per} {tick_per} {tick_per} {3*tick_per} {tick_n})
rtick tick 0 1meg
vclk cs 0 pulse(0 {vdd} {t0} {ramp} {ramp} {th} {per})
* D's source is inverted by its driver: D rises at dt1, falls at dt2, ...
vd ds 0 pwl(0 {vdd} {dt1} {vdd} {dt1+ramp} 0 {dt2} 0 {dt2+ramp} {vdd}
+ {dt3} {vdd} {dt3+ramp} 0 {dt4} 0 {dt4+ramp} {vdd} {dt5} {vdd} {dt5+ramp} 0
+ {dt6} 0 {dt6+ramp} {vdd})
xclk cs clk vpwr 0 zoted__clkbuf_8
* CLKD chain: written by sizing/chain.tcl from cells/tdtb/clkd.tcl; do not edit
xdl1 cs cd1 vpwr 0 zoted__dly4
xdl2 cd1 cd2 vpwr 0 zoted__dly4
xdl3 cd2 cd3 vpwr 0 zoted__dly4
xdl4 cd3 cd4 vpwr 0 zoted__dly4
xdll1 cd4 cl1 vpwr 0 zoted__dlyl
xdll2 cl1 cl2 vpwr 0 zoted__dlyl
xdll3 cl2 cl3 vpwr 0 zoted__dlyl
xdll4 cl3 cl4 vpwr 0 zoted__dlyl
xdll5 cl4 cl5 vpwr 0 zoted__dlyl
xclkd cl5 clkd vpwr 0 zoted__clkbuf_8
* End of the CLKD chain
xdrv ds d vpwr 0 zoted__inv_4
xdut d clk clkd q error vpwr 0 zoted__tdtb_1
xqload q qn vpwr 0 zoted__inv_4
cerror error 0 {error_load}

* FO4 chain: each stage drives four inputs; stage 2 is measured
xf1 cs f1 vpwr 0 zoted__inv_4
xf2 f1 f2 vpwr 0 zoted__inv_4
xf2a f1 f2a vpwr 0 zoted__inv_4
xf2b f1 f2b vpwr 0 zoted__inv_4
xf2c f1 f2c vpwr 0 zoted__inv_4
xf3 f2 f3 vpwr 0 zoted__inv_4
xf3a f2 f3a vpwr 0 zoted__inv_4
xf3b f2 f3b vpwr 0 zoted__inv_4
xf3c f2 f3c vpwr 0 zoted__inv_4
* Gear integration: the steps span many FO4 delays when cold, where the
* trapezoidal rule rings on the cell's stiff nodes
.option method=gear
.csparam vdd_c={vdd}
.csparam quiet_c={quiet_ns}

.control
* One thread: signoff runs many samples side by side
set num_threads=1
setplot const
let vhalf = vdd_c/2
let vlow = vdd_c*0.2
let vhigh = vdd_c*0.8

* Find a window that holds one CLK pulse with CLKD's rise and fall: start
* at 100 ns and widen sixteenfold, at most eight times, in coarse runs of
* 500 steps; then run once more over three times the slower CLKD edge, in
* steps of a 2000th of that window.  CLK rises at a tenth of the window and
* falls at a half; D rises and falls with it.
let w = 1e-7
let found = 0
let refine = 0
let steps = 500
let screen = 1
let screen_steps = 50
let windows = 0
let probe_points = 0
repeat 9
  setplot const
  let p_t0 = w/10
  let p_ramp = w/2000
  if refine > 0
    let p_ramp = fo4
  end
  let p_th = w*0.4
  let p_per = w*10
  let p_far = w*100
  set t0v = "$&p_t0"
  set rampv = "$&p_ramp"
  set thv = "$&p_th"
  set perv = "$&p_per"
  set farv = "$&p_far"
  alterparam t0 = $t0v
  alterparam ramp = $rampv
  alterparam th = $thv
  alterparam per = $perv
  alterparam dt1 = $t0v
  let p_dt2 = p_t0 + p_ramp + p_th
  set dtv = "$&p_dt2"
  alterparam dt2 = $dtv
  let p_dt = p_far
  let i = 3
  repeat 4
    set iv = "$&i"
    set dtv = "$&p_dt"
    alterparam dt$iv = $dtv
    let p_dt = p_dt + w
    let i = i + 1
  end
  reset
  let windows = windows + 1

  * Screen the window in 50 steps and run it in full only if the screen
  * finds every edge, until some run has found all edges but CLKD's.  The
  * refine must take its ramp and window from a full run, because the main
  * run's reset figures move with them.  The ninth window is always run in
  * full, so that a search that finds nothing ends on a full run.
  let screening = screen
  if windows > 8
    let screening = 0
  end
  let complete = 1
  if screening > 0
    let tstep = w/screen_steps
    let probe_points = probe_points + screen_steps
    set tstep = "$&tstep"
    set tstop = "$&w"
    tran $tstep $tstop
    let probe_cb = 0
    let probe_cbf = 0
    let probe_drvf = 0
    let probe_td = 0
    let probe_tdf = 0
    let probe_drv = 0
    let probe_fo4r = 0
    let probe_fo4f = 0
    meas tran probe_cb trig v(cs) val=$&vhalf rise=1 targ v(clk) val=$&vhalf rise=1
    meas tran probe_td trig v(clk) val=$&vhalf rise=1 targ v(clkd) val=$&vhalf rise=1
    meas tran probe_tdf trig v(clk) val=$&vhalf fall=1 targ v(clkd) val=$&vhalf fall=1
    meas tran probe_drv trig v(ds) val=$&vhalf fall=1 targ v(d) val=$&vhalf rise=1
    meas tran probe_cbf trig v(cs) val=$&vhalf fall=1 targ v(clk) val=$&vhalf fall=1
    meas tran probe_drvf trig v(ds) val=$&vhalf rise=1 targ v(d) val=$&vhalf fall=1
    meas tran probe_fo4r trig v(f1) val=$&vhalf fall=1 targ v(f2) val=$&vhalf rise=1
    meas tran probe_fo4f trig v(f1) val=$&vhalf rise=1 targ v(f2) val=$&vhalf fall=1
    let others = probe_cb*probe_drv*probe_cbf*probe_drvf*probe_fo4r*probe_fo4f
    let complete = others*probe_td*probe_tdf
    set v1 = "$&complete"
    set v2 = "$&others"
    setplot const
    let complete = $v1
    if $v2 > 0
      let screen = 0
    end
  end
  if complete <= 0
    let w = w*16
  else
    let tstep = w/steps
    let probe_points = probe_points + steps
    set tstep = "$&tstep"
    set tstop = "$&w"
    tran $tstep $tstop

    * Measure the probe
    let probe_cb = 0
    let probe_cbf = 0
    let probe_drvf = 0
    let probe_td = 0
    let probe_tdf = 0
    let probe_drv = 0
    let probe_fo4r = 0
    let probe_fo4f = 0
    meas tran probe_cb trig v(cs) val=$&vhalf rise=1 targ v(clk) val=$&vhalf rise=1
    meas tran probe_td trig v(clk) val=$&vhalf rise=1 targ v(clkd) val=$&vhalf rise=1
    meas tran probe_tdf trig v(clk) val=$&vhalf fall=1 targ v(clkd) val=$&vhalf fall=1
    meas tran probe_drv trig v(ds) val=$&vhalf fall=1 targ v(d) val=$&vhalf rise=1
    meas tran probe_cbf trig v(cs) val=$&vhalf fall=1 targ v(clk) val=$&vhalf fall=1
    meas tran probe_drvf trig v(ds) val=$&vhalf rise=1 targ v(d) val=$&vhalf fall=1
    meas tran probe_fo4r trig v(f1) val=$&vhalf fall=1 targ v(f2) val=$&vhalf rise=1
    meas tran probe_fo4f trig v(f1) val=$&vhalf rise=1 targ v(f2) val=$&vhalf fall=1
    let probe_pd = 0
    let probe_pw = 0
    let probe_rpd = 0
    let probe_rpw = 0
    meas tran probe_pd trig v(d) val=$&vhalf rise=1 targ v(xdut.pulse) val=$&vhalf rise=1
    meas tran probe_pw trig v(xdut.pulse) val=$&vhalf rise=1 targ v(xdut.pulse) val=$&vhalf fall=1
    * D's fall makes a pulse of its own, through the other edge of each
    * inverter; it is measured from D's fall on
    let probe_pdf = 0
    let probe_pwf = 0
    let probe_dfall = 0
    meas tran probe_dfall when v(d)=$&vhalf fall=1
    if probe_dfall > 0
      set dfv = "$&probe_dfall"
      meas tran probe_pdf trig v(d) val=$&vhalf fall=1 targ v(xdut.pulse) val=$&vhalf rise=1 td=$dfv
      meas tran probe_pwf trig v(xdut.pulse) val=$&vhalf rise=1 td=$dfv targ v(xdut.pulse) val=$&vhalf fall=1 td=$dfv
    end
    meas tran probe_rpd trig v(clk) val=$&vhalf rise=1 targ v(xdut.rp) val=$&vhalf fall=1
    meas tran probe_rpw trig v(xdut.rp) val=$&vhalf fall=1 targ v(xdut.rp) val=$&vhalf rise=1
    set v1 = "$&probe_td"
    set v2 = "$&probe_tdf"
    set v3 = "$&probe_fo4r"
    set v4 = "$&probe_fo4f"
    set v5 = "$&probe_pd"
    set v6 = "$&probe_pw"
    set v7 = "$&probe_rpd"
    set v8 = "$&probe_rpw"
    set v9 = "$&probe_cb"
    set v10 = "$&probe_drv"
    set v11 = "$&probe_cbf"
    set v12 = "$&probe_drvf"
    set v13 = "$&probe_pdf"
    set v14 = "$&probe_pwf"
    setplot const
    let td = $v1
    let tdf = $v2
    let fo4 = ($v3 + $v4)/2
    let pd = $v5
    let pw = $v6
    let rpd = $v7
    let rpw = $v8
    let cb = $v9
    let drv = $v10
    let cbf = $v11
    let drvf = $v12
    let pdf = $v13
    let pwf = $v14
    let found = td*tdf*$v3*$v4*cb*drv*cbf*drvf
    if refine > 0
      break
    end
    if found > 0
      let refine = 1
      let steps = 2000
      * Size the refine from the slowest of CLKD's edges, PULSE and RP,
      * because at a high supply PULSE and RP outlast t_d
      let span = td
      if tdf > span
        let span = tdf
      end
      if pd + pw > span
        let span = pd + pw
      end
      if pdf + pwf > span
        let span = pdf + pwf
      end
      if rpd + rpw > span
        let span = rpd + rpw
      end
      let w = 3*span
    else
      let w = w*16
    end
  end
end
echo "probe_window_s = $&w"
echo "probe_points = $&probe_points"

* Fall back on shares of t_d where the cell gave no PULSE or RP, so that a
* planted fault gives wrong figures rather than a void run.  The flags tell
* the counting script which figures stand on a substituted value, and
* fallbacks counts the measures that fell back.
let pulse_fallback = 0
let rp_fallback = 0
let fallbacks = 0
if pd <= 0
  let fallbacks = fallbacks + 1
end
if pw <= 0
  let fallbacks = fallbacks + 1
end
if pdf <= 0
  let fallbacks = fallbacks + 1
end
if pwf <= 0
  let fallbacks = fallbacks + 1
end
if rpd <= 0
  let fallbacks = fallbacks + 1
end
if rpw <= 0
  let fallbacks = fallbacks + 1
end
echo "fallbacks = $&fallbacks"
if pd <= 0
  let pd = fo4
  let pulse_fallback = 1
end
if pw <= 0
  let pw = td/4
  let pulse_fallback = 1
end
* PULSE ends at the later of its two edges' pulses; without a pulse on
* D's fall the rising edge's stands, flagged as substituted
let v = (pd + pw)*1e9
echo "pulse_rise_end_ns = $&v"
let v = (pdf + pwf)*1e9
echo "pulse_fall_end_ns = $&v"
if pdf <= 0
  let pulse_fallback = 1
else
  if pwf <= 0
    let pulse_fallback = 1
  else
    if pdf + pwf > pd + pw
      let pd = pdf
      let pw = pwf
    end
  end
end
if rpd <= 0
  let rpd = fo4
  let rp_fallback = 1
end
if rpw <= 0
  let rpw = td/2
  let rp_fallback = 1
end
echo "pulse_fallback = $&pulse_fallback"
echo "rp_fallback = $&rp_fallback"
let guard = pd + pw + 2*fo4
let setup = 4*fo4
let thigh = 2*td + guard + setup
let tlow = tdf + 3*guard + 4*fo4
let period = thigh + tlow
let v = td*1e9
echo "td_ns = $&v"
let v = tdf*1e9
echo "td_fall_ns = $&v"
let v = fo4*1e9
echo "fo4_ns = $&v"
let v = pd*1e9
echo "pulse_delay_ns = $&v"
let v = pw*1e9
echo "pulse_width_ns = $&v"
let v = rpd*1e9
echo "rp_delay_ns = $&v"
let v = rpw*1e9
echo "rp_width_ns = $&v"
let v = guard*1e9
echo "guard_ns = $&v"
let v = setup*1e9
echo "setup_ns = $&v"
let v = thigh*1e9
echo "clk_high_ns = $&v"
let v = period*1e9
echo "period_ns = $&v"

* Place the cycles.  Cycle k starts at t0 + k period (source times); the
* pins lag the sources by cb and cbf (CLK's rise and fall) and drv and drvf
* (D's rise and fall at the pin), and each D edge is placed so that it
* reaches the pin where its case wants it.  The main run's CLKD
* edges do not come exactly where the probe's t_d and t_d fall put them,
* because its steps are coarser: at ss -40 C, in steps of four FO4, up to
* 7.7 FO4 off (0.5 % of t_d) over seeds 1 to 12, 57, 90, 153 and 199.  So
* an edge meant just past a band is placed four FO4 and a hundredth of that
* CLKD delay past it.
*   0 warm-up, no D change
*   1 on time: D at CLK's rise
*   2 early: D four FO4 more than guard before CLK's rise, CLKD low
*   3 late: D halfway between CLKD's rise and CLK's fall
*   4 late, window just open: D past CLKD's rise + guard, as above
*   5 clean
*   6 setup: D at setup before CLK's fall
*   7 clean
*   8 after hold: D past CLKD's fall + guard, as above
let start = guard + 4*fo4
let ramp = fo4
let s1 = start + period
let s2 = start + 2*period
let s3 = start + 3*period
let s4 = start + 4*period
let s6 = start + 6*period
let s8 = start + 8*period
let t_1 = s1 + cb - drv
let t_2 = s2 + cb - drvf - guard - 4*fo4
let t_3 = s3 + cb - drv + (td + thigh)/2
let t_4 = s4 + cb - drvf + td + guard + 4*fo4 + td/100
let t_5 = s6 + ramp + thigh + cbf - drv - setup
let t_6 = s8 + ramp + thigh + cbf - drvf + tdf + guard + 4*fo4 + tdf/100
let tstop = start + 9*period + cb + 4*fo4
* Steps of at most two FO4 delays where that takes at most 4000 steps, as
* at tt (at most 1561 over the 200 samples of CI's run at 6e3d1f5), and
* else of at most four: at ss -40 C, where t_d is 1100 to 2300 FO4 delays,
* two FO4 take up to 28 713 steps, while steps of 9.6 FO4 or more let
* ngspice flip the keeper loop as CLKD switches, with PULSE low
let main_points = floor(tstop/(2*fo4)) + 1
if main_points > 4000
  let main_points = floor(tstop/(4*fo4)) + 1
end
let tstep = tstop/main_points
echo "main_points = $&main_points"
set v1 = "$&start"
set v2 = "$&ramp"
set v3 = "$&thigh"
set v4 = "$&period"
alterparam t0 = $v1
alterparam ramp = $v2
alterparam th = $v3
alterparam per = $v4
set v1 = "$&t_1"
set v2 = "$&t_2"
set v3 = "$&t_3"
set v4 = "$&t_4"
set v5 = "$&t_5"
set v6 = "$&t_6"
alterparam dt1 = $v1
alterparam dt2 = $v2
alterparam dt3 = $v3
alterparam dt4 = $v4
alterparam dt5 = $v5
alterparam dt6 = $v6
reset
set tstep = "$&tstep"
set tstop = "$&tstop"
tran $tstep $tstop

* Every edge at the cell's pins, D's level before its first edge, and
* ERROR and Q at each cycle's end
echo "vdd_v = $&vdd_c"
let tfirst = start/2
set tv = "$&tfirst"
meas tran d_level_0 find v(d) at=$tv
let k = 1
repeat 10
  set kv = "$&k"
  meas tran clk_rise_$kv when v(clk)=$&vhalf rise=$kv
  let k = k + 1
end
let k = 1
repeat 9
  set kv = "$&k"
  meas tran clk_fall_$kv when v(clk)=$&vhalf fall=$kv
  meas tran clkd_rise_$kv when v(clkd)=$&vhalf rise=$kv
  meas tran clkd_fall_$kv when v(clkd)=$&vhalf fall=$kv
  let k = k + 1
end
let k = 1
repeat 6
  set kv = "$&k"
  meas tran d_edge_$kv when v(d)=$&vhalf cross=$kv
  let k = k + 1
end
* D's 20-80 % times at the pin, first rise and fall (the Liberty's
* max_transition of D)
meas tran d_rise_raw trig v(d) val=$&vlow rise=1 targ v(d) val=$&vhigh rise=1
meas tran d_fall_raw trig v(d) val=$&vhigh fall=1 targ v(d) val=$&vlow fall=1
let k = 2
repeat 9
  set kv = "$&k"
  let c = k - 1
  set cv = "$&c"
  let tend = 0
  meas tran tend when v(clk)=$&vhalf rise=$kv
  let tend = tend - fo4
  set tv = "$&tend"
  meas tran error_end_$cv find v(error) at=$tv
  meas tran q_end_$cv find v(q) at=$tv
  let k = k + 1
end

* The reset after the late case: CLK's rise to ERROR's fall, RP's fall to
* K's rise through half the supply
meas tran tc4 when v(clk)=$&vhalf rise=5
set tv = "$&tc4"
meas tran reset_ns_raw trig v(clk) val=$&vhalf rise=5 targ v(error) val=$&vhalf fall=1 td=$tv
meas tran k_reset_raw trig v(xdut.rp) val=$&vhalf fall=5 targ v(xdut.k) val=$&vhalf rise=1 td=$tv

* Quiet window: CLK high for quiet_ns with D still, in a transient of its
* own with a bounded point count
setplot const
let qstart = start
let qhigh = quiet_c*1e-9
let qstop = qstart + cb + qhigh
let qper = 4*qstop
set v1 = "$&qstart"
set v2 = "$&qhigh"
set v3 = "$&qper"
set v4 = "$&p_far"
alterparam t0 = $v1
alterparam th = $v2
alterparam per = $v3
let i = 1
let p_dt = 2*qstop
repeat 6
  set iv = "$&i"
  set dtv = "$&p_dt"
  alterparam dt$iv = $dtv
  let p_dt = p_dt + qstop
  let i = i + 1
end
* Steps of at most two FO4 delays while the cell is active, from CLK's
* rise to two t_d after it, then a thousand for the rest.  Every corner of
* the tick source is a breakpoint after which ngspice restarts on a short
* step, so the corners are placed exactly two FO4 apart, three a period.
let qperiods = floor((cb + 2*td)/(6*fo4)) + 1
let qticks = 3*qperiods
let qtick = 2*fo4
set v1 = "$&qtick"
set v2 = "$&qperiods"
set v3 = "$&qstart"
alterparam tick_td = $v3
alterparam tick_per = $v1
alterparam tick_n = $v2
reset
let quiet_points = 1000 + qticks
let tstep = qstop/1000
set tstep = "$&tstep"
set tstop = "$&qstop"
tran $tstep $tstop
meas tran quiet_error find v(error) at=$tstop
meas tran quiet_clkd find v(clkd) at=$tstop
echo "quiet_points = $&quiet_points"
.endc
.end
