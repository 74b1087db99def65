Misard input buffer gain into the first divider

* read the netlists
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice

* apply the supply, the enables and the gate line from a diode-connected mirror
* The tails take a fixed 1 mA mirror in place of the bias cell, because the
* self-biased reference has no operating point that ngspice finds from cold.
vcc vcc 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
ibias vcc vg 1m
xmirror vg vg 0 0 sg13_hv_nmos w=80u l=1u ng=4 m=1

* drive the input from a 100 ohm differential source, 1 V differential
vinp source_p 0 dc 0 ac 0.5
vinn source_n 0 dc 0 ac 0.5 180
rinp source_p inp 50
rinn source_n inn 50

* place the input buffer, loaded by the first divider
xinbuf vcc 0 inp inn clockp clockn vg en enb inbuf
xload vcc 0 clockp clockn loadp loadn vg en enb ecl_div2

* run and write the results
.control
set num_threads=1
ac lin 17 8e9 24e9
wrdata inbuf_gain.txt mag(v(clockp)-v(clockn))
.endc

.end
