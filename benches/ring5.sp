* 5-stage ring oscillator of zoted__inv_4

* Each stage drives the next one's input only (fan-out 1).  The initial
* conditions alternate round the ring and clash at n1, so it starts at once.
vpwr vpwr 0 {vdd}
x1 n1 n2 vpwr 0 zoted__inv_4
x2 n2 n3 vpwr 0 zoted__inv_4
x3 n3 n4 vpwr 0 zoted__inv_4
x4 n4 n5 vpwr 0 zoted__inv_4
x5 n5 n1 vpwr 0 zoted__inv_4
.ic v(n1)=0 v(n2)={vdd} v(n3)=0 v(n4)={vdd}

* The run's own temperature, read once by an operating point
btemp ntemp 0 v=temper
.csparam vdd_c={vdd}

.control
* One thread: signoff runs many samples side by side
set num_threads=1
op
let tcorner = v(ntemp)
set tcorner = "$&tcorner"
setplot const
let vhalf = vdd_c/2
let v20 = 0.2*vdd_c
let v80 = 0.8*vdd_c
let pass = 0

* Run at the corner's temperature, then at -40 C and at 100 C
foreach tc $tcorner -40 100
  option temp=$tc
  setplot const
  let pass = pass + 1
  if pass = 1
    set names = ( period_ns rise_ns fall_ns tphl_ns tplh_ns )
  end
  if pass = 2
    set names = ( period_cold_ns rise_cold_ns fall_cold_ns tphl_cold_ns tplh_cold_ns )
  end
  if pass = 3
    set names = ( period_hot_ns rise_hot_ns fall_hot_ns tphl_hot_ns tplh_hot_ns )
  end

  * Find a window that holds three rising edges of n3: start at 10 ns and
  * widen eightfold, at most eight times, 2000 steps a try
  let twin = 1e-8
  let found = 0
  repeat 8
    let tstep = twin/2000
    set tstep = "$&tstep"
    set twin = "$&twin"
    tran $tstep $twin
    let probe_edge3 = 0
    meas tran probe_edge3 when v(n3)=$&vhalf rise=3
    set edge3 = "$&probe_edge3"
    setplot const
    let found = $edge3
    if found > 0
      break
    end
    let twin = twin*8
  end

  * Run about eight periods in 16000 steps and measure the fifth period
  let tstop = found*3
  let tstep = tstop/16000
  set tstep = "$&tstep"
  set tstop = "$&tstop"
  tran $tstep $tstop
  meas tran edge4 when v(n3)=$&vhalf rise=4
  meas tran edge5 when v(n3)=$&vhalf rise=5
  meas tran rise20 when v(n3)=$&v20 rise=4
  meas tran rise80 when v(n3)=$&v80 rise=4
  meas tran fall80 when v(n3)=$&v80 fall=4
  meas tran fall20 when v(n3)=$&v20 fall=4
  meas tran tphl trig v(n2) val=$&vhalf rise=4 targ v(n3) val=$&vhalf fall=4
  meas tran tplh trig v(n2) val=$&vhalf fall=4 targ v(n3) val=$&vhalf rise=4
  let period = (edge5 - edge4)*1e9
  let rise = (rise80 - rise20)*1e9
  let fall = (fall20 - fall80)*1e9
  let tphl_ns = tphl*1e9
  let tplh_ns = tplh*1e9
  echo "$names[1] = $&period"
  echo "$names[2] = $&rise"
  echo "$names[3] = $&fall"
  echo "$names[4] = $&tphl_ns"
  echo "$names[5] = $&tplh_ns"
  set period = "$&period"
  setplot const
  if pass = 2
    let cold = $period
  end
  if pass = 3
    let hot = $period
  end
end

let cold_over_hot = cold/hot
echo "cold_over_hot = $&cold_over_hot"
.endc
.end
