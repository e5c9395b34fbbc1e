* DLY4 sizing bench

* Filled in by cells/dly/sizing.tcl: the point's time unit (s) for the
* first run, the point's temperature, the ladder of chain windows and
* their numbers, the step count, the candidate chains and their numbers
.param tunit=@TUNIT@
.csparam tempc=@TEMP@

* First run: P1's gate steps at tgate, window 2000 time units, fixed steps
.param tramp={2*tunit} tgate={10*tunit} tstop1={2000*tunit} nstep1=20000
* Chain runs: input edge at tin, half window thalf, set in .control
.param tin=1e-9 thalf=1e-6 tedge=1e-10
.csparam vddc={vdd}
.csparam tstop1={tstop1}
.csparam tstep1={tstop1/nstep1}

* One inverter stage for each pull-up and pull-down kind.  A lone finger
* has 0.29 um of contacted diffusion each side of its gate.
.subckt stage_svt_lvt a y vp vn wn=0.42 wp=0.42 ldn=1 lup=1
XN y a vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l={ldn}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l={lup}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stage_svt_lvt
.subckt stage_hvt_lvt a y vp vn wn=0.42 wp=0.42 ldn=1 lup=1
XN y a vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l={ldn}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vp vp sky130_fd_pr__pfet_01v8_hvt w={wp} l={lup}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stage_hvt_lvt
.subckt stage_svt_svt a y vp vn wn=0.42 wp=0.42 ldn=1 lup=1
XN y a vn vn sky130_fd_pr__nfet_01v8 w={wn} l={ldn}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l={lup}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stage_svt_svt
.subckt stage_hvt_svt a y vp vn wn=0.42 wp=0.42 ldn=1 lup=1
XN y a vn vn sky130_fd_pr__nfet_01v8 w={wn} l={ldn}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vp vp sky130_fd_pr__pfet_01v8_hvt w={wp} l={lup}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stage_hvt_svt

Vdd vp 0 {vdd}

* P1, the TDTB's keeper reset device (pfet_01v8_hvt 1/0.15), charging K
* (4 fF and its own drain) from 0 V once its gate steps to 0 V
Vg1 g1 0 PWL(0 {vdd} {tgate} {vdd} {tgate+tramp} 0)
XP1 k g1 vp vp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Ck k 0 4f
.ic v(k)=0

* Copies of P1 held on with the drain at vdd/2: its own width, for the
* hand check, and two more widths of the same device
Vh1 h1 0 {vdd/2}
XH1 h1 0 vp vp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Vh042 h042 0 {vdd/2}
XH042 h042 0 vp vp sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
Vh4 h4 0 {vdd/2}
XH4 h4 0 vp vp sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* Chains: ideal ramp, driver, DUT (a to x), load, all the same cell, each
* cell two stage instances.  The input rises at tin and falls half a
* window later.
Vin in 0 PWL(0 0 {tin} 0 {tin+tedge} {vdd} {tin+thalf} {vdd} {tin+thalf+tedge} 0)
@CHAINS@

.control
compose ladder values @LADDER@
echo "temp = $temp"
echo "tempc = $&tempc"
echo "vdd = $&vddc"
let v50 = vddc*0.5
let v90 = vddc*0.9
let v95 = vddc*0.95
let v05 = vddc*0.05

* Held currents and P1's drain junction capacitance
op
let ihold = i(vh1)
let ihold042 = i(vh042)
let ihold4 = i(vh4)
let capbd = @m.xh1.msky130_fd_pr__pfet_01v8_hvt[capbd]
echo "p1_ihold = $&ihold"
echo "hold_w042 = $&ihold042"
echo "hold_w4 = $&ihold4"
echo "p1_capbd = $&capbd"

* First run: P1's reset time, gate at 50 % to K at 90 % of vdd
tran $&tstep1 $&tstop1 0 $&tstep1
meas tran p1_reset trig v(g1) val=$&v50 fall=1 targ v(k) val=$&v90 rise=1
meas tran p1_tg when v(g1)=$&v50 fall=1
meas tran p1_tk when v(k)=$&v90 rise=1
meas tran p1_half trig v(g1) val=$&v50 fall=1 targ v(k) val=$&v50 rise=1
echo "p1_reset = $&p1_reset"
echo "p1_half = $&p1_half"
echo "p1_tg = $&p1_tg"
echo "p1_tk = $&p1_tk"
set p1v = "$&p1_reset"

* Chain runs, one for each window of the ladder: half a window for each
* edge is a multiple of P1's reset time.  A candidate is read from the
* shortest window in which X settles.
foreach j @WINDOWS@
  let half = ladder[$j - 1]*$p1v
  let edge = half/500
  let start = half/50
  let stop2 = start + 2*half
  let step2 = stop2/@NSTEP@
  let end1 = start + half - half/50
  let end2 = stop2 - half/50
  echo "half_w$j = $&half"
  echo "step_w$j = $&step2"
  set halfv = "$&half"
  set edgev = "$&edge"
  set startv = "$&start"
  set stop2v = "$&stop2"
  set step2v = "$&step2"
  set end1v = "$&end1"
  set end2v = "$&end2"
  alterparam thalf = $halfv
  alterparam tedge = $edgev
  alterparam tin = $startv
  reset
  tran $step2v $stop2v 0 $step2v
  foreach c @IDS@
    * X's level at the end of each half; the edges are measured only where
    * X settled, because a candidate may not switch in this window at all
    unlet dr df ta_rise tx_rise ta_fall tx_fall xend1 xend2
    meas tran xend1 find v(x{$c}) at=$end1v
    meas tran xend2 find v(x{$c}) at=$end2v
    echo "xend1_c{$c}_w$j = $&xend1"
    echo "xend2_c{$c}_w$j = $&xend2"
    if ( xend1 ge v95 ) and ( xend2 le v05 )
      * first edge: A rises, X rises (CLKD's rise); second: both fall
      meas tran dr trig v(a{$c}) val=$&v50 rise=1 targ v(x{$c}) val=$&v50 rise=1
      meas tran df trig v(a{$c}) val=$&v50 fall=1 targ v(x{$c}) val=$&v50 fall=1
      meas tran ta_rise when v(a{$c})=$&v50 rise=1
      meas tran tx_rise when v(x{$c})=$&v50 rise=1
      meas tran ta_fall when v(a{$c})=$&v50 fall=1
      meas tran tx_fall when v(x{$c})=$&v50 fall=1
      echo "dr_c{$c}_w$j = $&dr"
      echo "df_c{$c}_w$j = $&df"
      echo "ta_rise_c{$c}_w$j = $&ta_rise"
      echo "tx_rise_c{$c}_w$j = $&tx_rise"
      echo "ta_fall_c{$c}_w$j = $&ta_fall"
      echo "tx_fall_c{$c}_w$j = $&tx_fall"
    end
  end
end
.endc
