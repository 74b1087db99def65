Misard ecl_div2 toggle, the drawn cell alone

* read the netlists
.include build/netlist/ecl_div2.spice

* set the parameters
.param fin=17e9 amp=0.3 start=3n periods=24
.param stop={start + periods * 2 / fin}
.param step={1 / fin / 20}
.csparam fin={fin}
.csparam start={start}
.csparam stop={stop}
.csparam periods={periods}
.csparam step={step}

* apply the supply, the enables and the gate line from a diode-connected mirror
vcc vcc 0 pwl(0 0 0.5n {vdd})
ven en 0 pwl(0 0 0.5n {vdd})
venb enb 0 0
ibias vcc vg pwl(0 0 0.5n 1m)
xmirror vg vg 0 0 sg13_hv_nmos w=80u l=1u ng=4 m=1

* clock at L1, one Vbe under vcc as the input buffer's followers, from 50 ohm per side
xlevel vcc vcc level 0 npn13G2 Nx=1
rlevel level 0 2k
vclkp source_p level sin(0 {amp/2} {fin})
vclkn source_n level sin(0 {-amp/2} {fin})
rclkp source_p clkp 50
rclkn source_n clkn 50

* DUT, loaded by the next stage
xdut vcc 0 clkp clkn outp outn vg en enb ecl_div2
xload vcc 0 outp outn loadp loadn vg en enb ecl_div2

* save the measured nodes
.save v(clkp) v(clkn) v(outp) v(outn)

* run and write the results
.control
set num_threads=1
let finish = stop + 0.1e-9
tran 1p $&finish 0 $&step uic
echo "fin = $&fin" > toggle_settings.txt
echo "start = $&start" >> toggle_settings.txt
echo "periods = $&periods" >> toggle_settings.txt
wrdata toggle_wave.txt v(clkp)-v(clkn) v(outp)-v(outn)
.endc

.end
