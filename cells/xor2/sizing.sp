* XOR sizing bench: the TDTB pulse generator

* Time unit (s) and the grid, filled in by cells/xor2/sizing.tcl
.param tunit=@TUNIT@
* ideal input edge: 0-100 % ramp, start, half period, stop, fixed step count
.param tramp={20*tunit} tstart={20*tunit} thalf={2000*tunit}
.param tstop={tstart + 2*thalf} nstep=8000
.param cpg=5f
.csparam vddc={vdd}
.csparam tstop={tstop}
.csparam tstep={tstop/nstep}
.csparam tedge1={tstart}
.csparam tedge2={tstart + thalf}
.csparam cpgc={cpg}

* Lone devices: 0.29 um of contacted diffusion each side of the gate
.subckt nl d g s b w=0.42 l=0.15
X0 d g s b sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends nl
.subckt pl d g s b w=0.65 l=0.15
X0 d g s b sky130_fd_pr__pfet_01v8 w={w} l={l}
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends pl

* The library's unit inverter (reports/inv_sizing.md)
.subckt unit a y vp vn
XN y a vn vn nl w=0.42
XP y a vp vp pl w=0.65
.ends unit

* The XOR under test.  Input inverters make AN and BN; the XNOR core Y is
* pulled down by A.BN and AN.B and pulled up by (A|BN) in series with
* (B|AN); two output fingers drive X.  si scales the input inverters from
* the unit, wnc is every core pull-down, wpd the pull-ups on A and B, wpx
* the pull-ups on AN and BN, wpo each output pull-up.
.subckt xor a b x vp vn si=1 wnc=0.84 wpd=0.42 wpx=1.3 wpo=0.65
XIAN an a vn vn nl w={0.42*si}
XIAP an a vp vp pl w={0.65*si}
XIBN bn b vn vn nl w={0.42*si}
XIBP bn b vp vp pl w={0.65*si}
XCNA n1 a vn vn nl w={wnc}
XCNBN y bn n1 vn nl w={wnc}
XCNB y b n2 vn nl w={wnc}
XCNAN n2 an vn vn nl w={wnc}
XCPA m a vp vp pl w={wpd}
XCPBN m bn vp vp pl w={wpx}
XCPB y b m vp pl w={wpd}
XCPAN y an m vp pl w={wpx}
XON0 x y vn vn nl w=0.42
XON1 x y vn vn nl w=0.42
XOP0 x y vp vp pl w={wpo}
XOP1 x y vp vp pl w={wpo}
.ends xor

Vdd vp 0 {vdd}

* D: an ideal ramp into a copy of zoted__inv_4 (four unit fingers).  The
* ramp starts high, so D rises on the first edge and falls on the second.
Vin in 0 PULSE({vdd} 0 {tstart} {tramp} {tramp} {thalf - tramp} {4*thalf})
Xd0 in d vp 0 unit
Xd1 in d vp 0 unit
Xd2 in d vp 0 unit
Xd3 in d vp 0 unit

* Pulse generator: D to A directly; D to B through two unit inverters and
* a transmission gate (nfet_01v8_lvt 0.42, pfet_01v8 0.65, both on).
* Each inverter output carries cpg.  The capacitors set the delay in place
* of long gates, which the kit's pfet_01v8 cannot give at 0.5 V (see
* ion_p_l050 below); equal on both inverters, they keep the rising and
* falling delays alike.  0 V sources read the charge into A and B.
Vsa d a 0
Xg1 d g1 vp 0 unit
Cg1 g1 0 {cpg}
Xg2 g1 g2 vp 0 unit
Cg2 g2 0 {cpg}
XTN g2 vp tg 0 nl w=0.42
XTP g2 0 tg vp pl w=0.65
Vsb tg b 0
Xdut a b x vp 0 xor

* PULSE load: the gate of N1 (nfet_01v8 1/0.5), its other terminals on ground
XN1 0 x 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Held devices: pfet_01v8 0.65 at l = 0.15 and 0.5, gate at 0, drain at vdd/2
XH15 h15 0 vp vp sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
Vh15 h15 0 {vdd/2}
XH50 h50 0 vp vp sky130_fd_pr__pfet_01v8 w=0.65 l=0.5
Vh50 h50 0 {vdd/2}

.control
let k = 0
let v50 = vddc*0.5
op
let ion_p_l015 = i(vh15)
let ion_p_l050 = i(vh50)
echo "ion_p_l015 = $&ion_p_l015"
echo "ion_p_l050 = $&ion_p_l050"
foreach si @SIS@
  foreach wnc @WNCS@
    foreach wpx @WPXS@
      foreach wpo @WPOS@
        let k = k + 1
        alterparam xor si = $si
        alterparam xor wnc = $wnc
        alterparam xor wpx = $wpx
        alterparam xor wpo = $wpo
        reset
        echo "si_k$&k = $si"
        echo "wnc_k$&k = $wnc"
        echo "wpx_k$&k = $wpx"
        echo "wpo_k$&k = $wpo"
        tran $&tstep $&tstop 0 $&tstep
        let tend1 = tedge2 - tstep*10
        let tend2 = tstop - tstep*10
        * Clear the last point's results first: a failed measure leaves the
        * old vector in place.
        unlet td_rise tx_rise1 tx_fall1 td_fall tx_rise2 tx_fall2
        unlet tb_rise tb_fall tan_fall tan_rise tbn_fall tbn_rise
        unlet xpk1 xpk2 xend1 xend2 qa1 qa2 qb1 qb2 qin1 qin2
        unlet cin_a_rise cin_a_fall cin_b_rise cin_b_fall cin_drv
        * first half: D rises, X pulses; second half: D falls, X pulses
        meas tran td_rise when v(d)=$&v50 rise=1
        meas tran tx_rise1 when v(x)=$&v50 rise=1
        meas tran tx_fall1 when v(x)=$&v50 fall=1
        meas tran td_fall when v(d)=$&v50 fall=1
        meas tran tx_rise2 when v(x)=$&v50 rise=2
        meas tran tx_fall2 when v(x)=$&v50 fall=2
        * the delayed copy and the inverted inputs
        meas tran tb_rise when v(b)=$&v50 rise=1
        meas tran tb_fall when v(b)=$&v50 fall=1
        meas tran tan_fall when v(xdut.an)=$&v50 fall=1
        meas tran tan_rise when v(xdut.an)=$&v50 rise=1
        meas tran tbn_fall when v(xdut.bn)=$&v50 fall=1
        meas tran tbn_rise when v(xdut.bn)=$&v50 rise=1
        * pulse heights and the level at the end of each half
        meas tran xpk1 max v(x) from=$&tedge1 to=$&tedge2
        meas tran xpk2 max v(x) from=$&tedge2 to=$&tstop
        meas tran xend1 find v(x) at=$&tend1
        meas tran xend2 find v(x) at=$&tend2
        * input charge of each half, and the driver's for the hand check
        meas tran qa1 integ i(vsa) from=$&tedge1 to=$&tedge2
        meas tran qa2 integ i(vsa) from=$&tedge2 to=$&tstop
        meas tran qb1 integ i(vsb) from=$&tedge1 to=$&tedge2
        meas tran qb2 integ i(vsb) from=$&tedge2 to=$&tstop
        meas tran qin1 integ i(vin) from=$&tedge1 to=$&tedge2
        meas tran qin2 integ i(vin) from=$&tedge2 to=$&tstop
        let cin_a_rise = qa1/vddc
        let cin_a_fall = -qa2/vddc
        let cin_b_rise = qb1/vddc
        let cin_b_fall = -qb2/vddc
        let cin_drv = (qin1 - qin2)/(2*vddc)
        echo "td_rise_k$&k = $&td_rise"
        echo "tx_rise1_k$&k = $&tx_rise1"
        echo "tx_fall1_k$&k = $&tx_fall1"
        echo "td_fall_k$&k = $&td_fall"
        echo "tx_rise2_k$&k = $&tx_rise2"
        echo "tx_fall2_k$&k = $&tx_fall2"
        echo "tb_rise_k$&k = $&tb_rise"
        echo "tb_fall_k$&k = $&tb_fall"
        echo "tan_fall_k$&k = $&tan_fall"
        echo "tan_rise_k$&k = $&tan_rise"
        echo "tbn_fall_k$&k = $&tbn_fall"
        echo "tbn_rise_k$&k = $&tbn_rise"
        echo "xpk1_k$&k = $&xpk1"
        echo "xpk2_k$&k = $&xpk2"
        echo "xend1_k$&k = $&xend1"
        echo "xend2_k$&k = $&xend2"
        echo "cin_a_rise_k$&k = $&cin_a_rise"
        echo "cin_a_fall_k$&k = $&cin_a_fall"
        echo "cin_b_rise_k$&k = $&cin_b_rise"
        echo "cin_b_fall_k$&k = $&cin_b_fall"
        echo "cin_drv_k$&k = $&cin_drv"
      end
    end
  end
end
echo "vdd = $&vddc"
echo "cpg = $&cpgc"
.endc
