Bias and gate-line loop return ratios

* read the netlists
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice

* apply the sources
* The bias runs and both groups sit on their dumps, so every tail mirror
* hangs on its line as in the sequencer's first step. The switch gates sit at
* the level shifters' rail levels from sources, because the operating point
* failed with the shifters in.
vsup vcc 0 {vdd}
vbias_on bias_on 0 {vdd}
vbias_off bias_off 0 0
vdiv_on div_on 0 0
vdiv_off div_off 0 {vdd}
vout_on out_on 0 0
vout_off out_off 0 {vdd}

* place the macro's own blocks as the top level wires them, with the bias's
* three loop ports opened for the probes
xbias vcc 0 bias_on bias_off vg_div vg_out nb nbp div_in out_in bias
xinbuf vcc 0 inp inn clock0_p clock0_n vg_div div_on div_off inbuf
xdiv1 vcc 0 clock0_p clock0_n clock1_p clock1_n vg_div div_on div_off ecl_div2
xdiv2 vcc 0 clock1_p clock1_n clock2_p clock2_n vg_div div_on div_off ecl_div2
xoutbuf vcc 0 clock2_p clock2_n outp outn vg_div vg_out out_on out_off bias_on outbuf

* terminate the input and load the output
rinp inp 0 50
rinn inn 0 50
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* add the wire estimates of the lines
xwdiv vg_div 0 cparasitic c=100f
xwout vg_out 0 cparasitic c=50f

* Tian probes, closed while their loop is not measured
.param va_core=1 ia_core=0 va_div=0 ia_div=0 va_out=0 ia_out=0
vprobe nb nbp dc 0 ac {va_core}
iprobe 0 nbp dc 0 ac {ia_core}
vprobe_div vg_div div_in dc 0 ac {va_div}
iprobe_div 0 div_in dc 0 ac {ia_div}
vprobe_out vg_out out_in dc 0 ac {va_out}
iprobe_out 0 out_in dc 0 ac {ia_out}

* run and write the results
.control
set num_threads=1

* Define the results before the first analysis, so that they sit in the
* constant plot and stay visible from every later one.
let margins = vector(2)
let crossovers = vector(2)
let line = 0

* run the core's voltage injection
echo loop: core, voltage injection
ac dec 20 1k 100G
let tv = -v(nb)/v(nbp)
set voltage_plot = $curplot

* run the core's current injection
alterparam va_core=0
alterparam ia_core=1
reset
echo loop: core, current injection
ac dec 20 1k 100G
let ti = -i(vprobe)/(i(vprobe) + 1)

* combine the two runs
let tv = {$voltage_plot}.tv
let ret = (tv*ti - 1)/(2 + tv + ti)
let ret_db = db(ret)
let peak = vecmax(ret_db)
let dc_db = ret_db[0]
echo dc_gain_db = $&dc_db
echo peak_gain_db = $&peak
alterparam ia_core=0

* Measure each line driver the same way. The phase margin is 180 degrees plus
* the continuous phase of the return ratio where its magnitude crosses 1, the
* worst crossing if there are several. A loop with no crossing, one still above
* unity at the top of the sweep, or one that is positive feedback at low
* frequency, scores 0.
while line < 2
  if line = 0
    echo loop: div driver, voltage injection
    alterparam va_div=1
  else
    echo loop: out driver, voltage injection
    alterparam va_out=1
  end
  reset
  ac dec 50 1k 100G
  if line = 0
    let tv = -v(vg_div)/v(div_in)
  else
    let tv = -v(vg_out)/v(out_in)
  end
  set voltage_plot = $curplot

  if line = 0
    echo loop: div driver, current injection
    alterparam va_div=0
    alterparam ia_div=1
  else
    echo loop: out driver, current injection
    alterparam va_out=0
    alterparam ia_out=1
  end
  reset
  ac dec 50 1k 100G
  if line = 0
    let ti = -i(vprobe_div)/(i(vprobe_div) + 1)
  else
    let ti = -i(vprobe_out)/(i(vprobe_out) + 1)
  end
  alterparam ia_div=0
  alterparam ia_out=0

  * find the unity crossings
  let tv = {$voltage_plot}.tv
  let ret = (tv*ti - 1)/(2 + tv + ti)
  let gain_db = db(ret)
  let phase_deg = cph(ret)*180/pi
  * Take the real part of frequency, because an ac plot holds it as complex
  * and a complex value can't be stored in the results.
  let decade = log10(real(frequency))
  let margin = 0
  let crossover = 0
  let found = 0
  let npts = length(gain_db)
  let index = 1
  while index < npts
    let below = gain_db[index-1]
    let above = gain_db[index]
    if below*above <= 0
      let fraction = below/(below - above)
      let phase_at = phase_deg[index-1] + fraction*(phase_deg[index] - phase_deg[index-1])
      let candidate = 180 + phase_at
      if found = 0
        let margin = candidate
        let crossover = 10^(decade[index-1] + fraction*(decade[index] - decade[index-1]))
      end
      if candidate < margin
        let margin = candidate
        let crossover = 10^(decade[index-1] + fraction*(decade[index] - decade[index-1]))
      end
      let found = found + 1
    end
    let index = index + 1
  end
  if abs(phase_deg[0]) > 90
    let margin = 0
  end
  if gain_db[0] < 0
    let margin = 0
  end
  if gain_db[npts-1] > 0
    let margin = 0
  end
  let dc_line_db = gain_db[0]
  echo loop: $&found unity crossings, low-frequency gain $&dc_line_db dB
  let margins[line] = margin
  let crossovers[line] = crossover/1e6
  let line = line + 1
end

let div_margin_deg = margins[0]
let out_margin_deg = margins[1]
let div_crossover_mhz = crossovers[0]
let out_crossover_mhz = crossovers[1]
let line_margin_deg = vecmin(margins)
echo div_margin_deg = $&div_margin_deg
echo div_crossover_mhz = $&div_crossover_mhz
echo out_margin_deg = $&out_margin_deg
echo out_crossover_mhz = $&out_crossover_mhz
echo line_margin_deg = $&line_margin_deg
.endc

.end
