* Unit inverter sizing bench

* Filled in by cells/inv/sizing.tcl: the pull-down kind (@NFET@) and the
* corner's time unit in seconds (@TUNIT@), of which every time is a multiple.
* Each point prints "name_kK = number" lines, K the point's index.
.param tunit=@TUNIT@
* ideal input edge: 0-100 % ramp, start, half period, stop, fixed step count
.param tramp={20*tunit} tstart={20*tunit} thalf={3000*tunit}
.param tstop={tstart + 2*thalf} nstep=12000
.csparam vddc={vdd}
.csparam tstop={tstop}
.csparam tstep={tstop/nstep}

* Unit inverter.  Diffusion of a lone finger: 0.29 um past the gate each
* side (contacted), so the junction capacitance scales with the width.
.subckt unit a y vp vn wn=0.42 wp=0.65 l=0.15
XN y a vn vn sky130_fd_pr__@NFET@ w={wn} l={l}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l={l}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends unit

Vdd vp 0 {vdd}

* Delay chain: ideal ramp -> driver (an identical stage) -> DUT -> four
* identical loads (fan-out 4).
Vin in 0 PULSE(0 {vdd} {tstart} {tramp} {tramp} {thalf - tramp} {4*thalf})
Xdrv in a vp 0 unit
Xdut a y vp 0 unit
Xl1 y l1 vp 0 unit
Xl2 y l2 vp 0 unit
Xl3 y l3 vp 0 unit
Xl4 y l4 vp 0 unit

* Switching point: input tied to output.
Xvm m m vp 0 unit

* Leakage: each inverter on a supply of its own, input low and input high.
Vlk0 vlk0 0 {vdd}
Xlk0 0 ylk0 vlk0 0 unit
Vlk1 vlk1 0 {vdd}
Xlk1 vp ylk1 vlk1 0 unit

.control
let k = 0
foreach wn 0.42 0.65 0.84
  foreach wp 0.42 0.55 0.65 0.84 1.0 1.3
    let k = k + 1
    alterparam unit wn = $wn
    alterparam unit wp = $wp
    reset
    op
    let vm = v(m)
    let leak_lo = -i(vlk0)*vddc
    let leak_hi = -i(vlk1)*vddc
    echo "wn_k$&k = $wn"
    echo "wp_k$&k = $wp"
    echo "vm_k$&k = $&vm"
    echo "leak_lo_k$&k = $&leak_lo"
    echo "leak_hi_k$&k = $&leak_hi"
    tran $&tstep $&tstop
    let v50 = vddc*0.5
    let v20 = vddc*0.2
    let v80 = vddc*0.8
    * first edge: in rises, a falls, y rises (tpLH); second: a rises, y falls
    meas tran tplh trig v(a) val=$&v50 fall=1 targ v(y) val=$&v50 rise=1
    meas tran tphl trig v(a) val=$&v50 rise=1 targ v(y) val=$&v50 fall=1
    meas tran trise trig v(y) val=$&v20 rise=1 targ v(y) val=$&v80 rise=1
    meas tran tfall trig v(y) val=$&v80 fall=1 targ v(y) val=$&v20 fall=1
    * crossing times, for the hand check of the measure directions
    meas tran tin_rise when v(in)=$&v50 rise=1
    meas tran tin_fall when v(in)=$&v50 fall=1
    meas tran ta_fall when v(a)=$&v50 fall=1
    meas tran ty_rise when v(y)=$&v50 rise=1
    meas tran ta_rise when v(a)=$&v50 rise=1
    meas tran ty_fall when v(y)=$&v50 fall=1
    echo "tplh_k$&k = $&tplh"
    echo "tphl_k$&k = $&tphl"
    echo "trise_k$&k = $&trise"
    echo "tfall_k$&k = $&tfall"
    echo "tin_rise_k$&k = $&tin_rise"
    echo "tin_fall_k$&k = $&tin_fall"
    echo "ta_fall_k$&k = $&ta_fall"
    echo "ty_rise_k$&k = $&ty_rise"
    echo "ta_rise_k$&k = $&ta_rise"
    echo "ty_fall_k$&k = $&ty_fall"
    echo "tstop_k$&k = $&tstop"
  end
end
.endc
