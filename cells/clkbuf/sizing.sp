* Clock buffer sizing bench

* Time unit (s) and pull-up widths, filled in by cells/clkbuf/sizing.tcl
.param tunit=@TUNIT@
* ideal input edge: 0-100 % ramp, start, half period, stop, fixed step count
.param tramp={20*tunit} tstart={20*tunit} thalf={3000*tunit}
.param tstop={tstart + 2*thalf} nstep=12000
.param cload=0.064p
.csparam vddc={vdd}
.csparam tstop={tstop}
.csparam tstep={tstop/nstep}
.csparam tedge1={tstart}
.csparam tedge2={tstart + thalf}
.csparam cloadc={cload}

* One finger of a buffer stage.  The fingers of a stage share their
* diffusion columns, so each finger carries half an inner column (0.33 um
* wide) on either side, as Magic extracts zoted__inv_4.
.subckt finger a y vp vn wn=0.42 wp=1.3 l=0.15
XN y a vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l={l}
+ ad={wn*0.165} as={wn*0.165} pd={wn+0.33} ps={wn+0.33}
XP y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l={l}
+ ad={wp*0.165} as={wp*0.165} pd={wp+0.33} ps={wp+0.33}
.ends finger

* The library's unit inverter (reports/inv_sizing.md) as the driver, a lone
* finger with 0.29 um of diffusion each side.
.subckt unit a y vp vn
XN y a vn vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XP y a vp vp sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad={0.65*0.29} as={0.65*0.29} pd={2*(0.65+0.29)} ps={2*(0.65+0.29)}
.ends unit

Vdd vp 0 {vdd}
Vin in 0 PULSE(0 {vdd} {tstart} {tramp} {tramp} {thalf - tramp} {4*thalf})

* Output stage: eight fingers, as in the cell.
.subckt stage8 a y vp vn
X0 a y vp vn finger
X1 a y vp vn finger
X2 a y vp vn finger
X3 a y vp vn finger
X4 a y vp vn finger
X5 a y vp vn finger
X6 a y vp vn finger
X7 a y vp vn finger
.ends stage8

* Three buffers, first stage of 1, 2 and 3 fingers.  Each is driven by its
* own unit inverter from the ideal ramp through a 0 V source that reads the
* input charge, and loaded by cload.  The driver inverts the ramp, so the
* buffer's input falls on the first edge.
Xd1 in d1 vp 0 unit
Vs1 d1 a1 0
Xf1_0 a1 m1 vp 0 finger
Xo1 m1 x1 vp 0 stage8
Cl1 x1 0 {cload}

Xd2 in d2 vp 0 unit
Vs2 d2 a2 0
Xf2_0 a2 m2 vp 0 finger
Xf2_1 a2 m2 vp 0 finger
Xo2 m2 x2 vp 0 stage8
Cl2 x2 0 {cload}

Xd3 in d3 vp 0 unit
Vs3 d3 a3 0
Xf3_0 a3 m3 vp 0 finger
Xf3_1 a3 m3 vp 0 finger
Xf3_2 a3 m3 vp 0 finger
Xo3 m3 x3 vp 0 stage8
Cl3 x3 0 {cload}

* Output stage on held nodes: its pull-down with the input high and its
* pull-up with the input low, each with the output at vdd/2.
Xon vp yon vp 0 stage8
Vhn yon 0 {vdd/2}
Xop 0 yop vp 0 stage8
Vhp yop 0 {vdd/2}

.control
let k = 0
let v50 = vddc*0.5
let v20 = vddc*0.2
let v80 = vddc*0.8
foreach wp @WPS@
  let k = k + 1
  alterparam finger wp = $wp
  reset

  * read the output stage's held currents
  op
  let ion_n = -i(vhn)
  let ion_p = i(vhp)
  echo "wp_k$&k = $wp"
  echo "ion_n_k$&k = $&ion_n"
  echo "ion_p_k$&k = $&ion_p"

  tran $&tstep $&tstop 0 $&tstep
  let tend1 = tedge2 - tstep*10
  let tend2 = tstop - tstep*10
  foreach n 1 2 3
    * Clear the last copy's results first, because a failed measure leaves
    * the old vector in place (echo of a cleared one is an ngspice error).
    unlet df dr tfall trise ta_fall tx80_fall tx20_fall ta_rise tx20_rise tx80_rise
    unlet xend1 xend2 qa_fall qa_rise cin_fall cin_rise
    * first edge: A falls, X falls; second: A rises, X rises
    meas tran df trig v(a{$n}) val=$&v50 fall=1 targ v(x{$n}) val=$&v50 fall=1
    meas tran dr trig v(a{$n}) val=$&v50 rise=1 targ v(x{$n}) val=$&v50 rise=1
    meas tran tfall trig v(x{$n}) val=$&v80 fall=1 targ v(x{$n}) val=$&v20 fall=1
    meas tran trise trig v(x{$n}) val=$&v20 rise=1 targ v(x{$n}) val=$&v80 rise=1
    * crossing times, for the check of the edges
    meas tran ta_fall when v(a{$n})=$&v50 fall=1
    meas tran tx80_fall when v(x{$n})=$&v80 fall=1
    meas tran tx20_fall when v(x{$n})=$&v20 fall=1
    meas tran ta_rise when v(a{$n})=$&v50 rise=1
    meas tran tx20_rise when v(x{$n})=$&v20 rise=1
    meas tran tx80_rise when v(x{$n})=$&v80 rise=1
    * settled output at the end of each half period
    meas tran xend1 find v(x{$n}) at=$&tend1
    meas tran xend2 find v(x{$n}) at=$&tend2
    * input charge of each edge (A falls in the first half, rises in the second)
    meas tran qa_fall integ i(vs{$n}) from=$&tedge1 to=$&tedge2
    meas tran qa_rise integ i(vs{$n}) from=$&tedge2 to=$&tstop
    let cin_fall = -qa_fall/vddc
    let cin_rise = qa_rise/vddc
    echo "df_n{$n}_k$&k = $&df"
    echo "dr_n{$n}_k$&k = $&dr"
    echo "tfall_n{$n}_k$&k = $&tfall"
    echo "trise_n{$n}_k$&k = $&trise"
    echo "ta_fall_n{$n}_k$&k = $&ta_fall"
    echo "tx80_fall_n{$n}_k$&k = $&tx80_fall"
    echo "tx20_fall_n{$n}_k$&k = $&tx20_fall"
    echo "ta_rise_n{$n}_k$&k = $&ta_rise"
    echo "tx20_rise_n{$n}_k$&k = $&tx20_rise"
    echo "tx80_rise_n{$n}_k$&k = $&tx80_rise"
    echo "xend1_n{$n}_k$&k = $&xend1"
    echo "xend2_n{$n}_k$&k = $&xend2"
    echo "cin_fall_n{$n}_k$&k = $&cin_fall"
    echo "cin_rise_n{$n}_k$&k = $&cin_rise"
  end
end
echo "vdd = $&vddc"
echo "cload = $&cloadc"
.endc
