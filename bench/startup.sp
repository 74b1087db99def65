Bias start-up from enable, VCC step and VCC ramp

* read the netlists
.include build/netlist/bias.spice

* set the parameters
.param vstart=vdd tsup0=2n tsup1=2.01n cstart=0 ten=2n

* apply the sources
vsup vsrc 0 pwl 0 {vstart} {tsup0} {vstart} {tsup1} {vdd}
rsup vsrc vcc 1
vctl ctl 0 pwl 0 {cstart} {ten} {cstart} {ten+100p} 1
ben enr 0 v = v(vcc)*v(ctl)
benb enbr 0 v = v(vcc)*(1-v(ctl))
ren enr en 100
renb enbr enb 100

* place the device under test
xbias vcc 0 en enb vg_div vg_out mirror_gate mirror_gate vg_div vg_out bias

* load the gate lines with their drain-side switches closed, and wire estimates
* vg_div: inbuf 384u, two ecl_div2 960u, outbuf predriver 160u
* vg_out: outbuf output tail 1380u
vtail tail 0 1.5
xmdiv ddiv vg_div 0 0 sg13_hv_nmos w=1504u l=1u ng=75
xsdiv tail vcc ddiv 0 sg13_hv_nmos w=1504u l=0.5u ng=75
xwdiv vg_div 0 cparasitic c=100f
xmout dout vg_out 0 0 sg13_hv_nmos w=1380u l=1u ng=99
xsout tail vcc dout 0 sg13_hv_nmos w=1380u l=0.5u ng=99
xwout vg_out 0 cparasitic c=50f

* save the measured nodes
.save v(vcc) v(vg_div) v(vg_out) v(xbias.ne)

* run and write the results
.control
set num_threads=1

* Take the core current as the voltage on its PTAT resistor, because device
* names are not kept in every netlist. Below 10 mV at the end it counts as stuck.
let floor = 10e-3
let results = vector(3)
let enable_values = vector(3)
let k = 0
while k < 3
  if k = 0
    echo startup: enable at steady VCC
    alterparam vstart=vdd
    alterparam cstart=0
    alterparam tsup0=2n
    alterparam tsup1=2.01n
    reset
    tran 10p 102n 0 0.1n
    let origin = 2.05e-9
  end
  if k = 1
    echo startup: 10 ns VCC step, enable high
    alterparam vstart=0
    alterparam cstart=1
    alterparam tsup0=2n
    alterparam tsup1=12n
    reset
    tran 10p 102n 0 0.1n
    let origin = 2e-9
  end
  if k = 2
    echo startup: 1 us VCC ramp, enable high
    alterparam vstart=0
    alterparam cstart=1
    alterparam tsup0=2n
    alterparam tsup1=1002n
    reset
    tran 10p 1082n 0 0.5n
    let origin = 2e-9 + 0.98*1e-6
  end
  let core = v(xbias.ne)
  let npts = length(time)
  let final = core[npts-1]
  let outside = abs(core - final) - 0.02*abs(final)
  let last = npts - 1
  while last > 0
    if outside[last] > 0
      break
    end
    let last = last - 1
  end
  let settle = time[last+1] - origin
  if settle < 0
    let settle = 0
  end
  if final < floor
    let settle = time[npts-1] - origin
  end
  if last = npts - 1
    let settle = time[npts-1] - origin
  end
  let results[k] = settle*1e9
  echo startup: PTAT resistor voltage at the end $&final V
  if k = 0
    meas tran vgdiv_end find v(vg_div) at=100n
    meas tran vgout_end find v(vg_out) at=100n
    let enable_values[0] = final*1e3
    let enable_values[1] = vgdiv_end
    let enable_values[2] = vgout_end
  end
  let k = k + 1
end

let worst = vecmax(results)
let ptat_mv = enable_values[0]
let vg_div_v = enable_values[1]
let vg_out_v = enable_values[2]
echo ptat_mv = $&ptat_mv
echo vg_div_v = $&vg_div_v
echo vg_out_v = $&vg_out_v
let enable_ns = results[0]
let step_ns = results[1]
let ramp_ns = results[2]
echo enable_ns = $&enable_ns
echo step_ns = $&step_ns
echo ramp_ns = $&ramp_ns
echo settle_ns = $&worst
.endc
.end
