* zoted__inv_4 against sky130_fd_sc_hd__inv_4

* Both extracted netlists and the corner's middle index slew (s) are filled
* in by benches/compare_inv4.tcl.  Every time is a multiple of the slew.
.include "@ZOTED@"
.include "@HD@"

.param slew=@SLEW@ load=0.016p
* Ideal linear ramps (0-100 % time = 20-80 % time / 0.6).  The input rises
* at trise, the outputs fall (both cells within tens of slews); it falls at
* tfall and the outputs rise, which takes the kit cell, whose pull-up is
* pfet_01v8_hvt, about 1000 slews at ss -40 C: hence the long second half.
.param tramp={slew/0.6} trise={slew} tfall={trise + 100*slew}
.param tstop={tfall + 6000*slew} nstep=100000
.param v20={0.2*vdd} v50={0.5*vdd} v80={0.8*vdd}

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
* one ideal source drives both inputs
Vin a 0 PWL(0 0 {trise} 0 {trise + tramp} {vdd} {tfall} {vdd} {tfall + tramp} 0)

Xz a yz vpwr vgnd zoted__inv_4
Cz yz 0 {load}
* kit cell: VNB tied to VGND, VPB to VPWR
Xh a vgnd vgnd vpwr vpwr yh sky130_fd_sc_hd__inv_4
Ch yh 0 {load}

.tran {tstop/nstep} {tstop}

* input rises first: the outputs fall (cell_fall), then rise (cell_rise)
.meas tran z_cell_fall trig v(a) val=v50 rise=1 targ v(yz) val=v50 fall=1
.meas tran z_cell_rise trig v(a) val=v50 fall=1 targ v(yz) val=v50 rise=1
.meas tran z_fall_tr   trig v(yz) val=v80 fall=1 targ v(yz) val=v20 fall=1
.meas tran z_rise_tr   trig v(yz) val=v20 rise=1 targ v(yz) val=v80 rise=1
.meas tran h_cell_fall trig v(a) val=v50 rise=1 targ v(yh) val=v50 fall=1
.meas tran h_cell_rise trig v(a) val=v50 fall=1 targ v(yh) val=v50 rise=1
.meas tran h_fall_tr   trig v(yh) val=v80 fall=1 targ v(yh) val=v20 fall=1
.meas tran h_rise_tr   trig v(yh) val=v20 rise=1 targ v(yh) val=v80 rise=1

* the input ramp's own 20-80 % time (must equal the slew)
.meas tran in_tr trig v(a) val=v20 rise=1 targ v(a) val=v80 rise=1
* crossing times, for the hand check of the measure directions
.meas tran t_a_rise  when v(a)=v50 rise=1
.meas tran t_a_fall  when v(a)=v50 fall=1
.meas tran t_yz_fall when v(yz)=v50 fall=1
.meas tran t_yz_rise when v(yz)=v50 rise=1
.meas tran t_yh_fall when v(yh)=v50 fall=1
.meas tran t_yh_rise when v(yh)=v50 rise=1
* settled: each output at the end of each half (the runner wants 5 % of the rail)
.meas tran z_end_low  find v(yz) at={tfall}
.meas tran z_end_high find v(yz) at={tstop - tramp}
.meas tran h_end_low  find v(yh) at={tfall}
.meas tran h_end_high find v(yh) at={tstop - tramp}
