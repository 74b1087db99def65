* Misard top level

.subckt misard inp inn outp outn en_bias en_div en_out vcc vdig vss

* enable level shifters, VDIG to VCC
xshift_bias vcc vdig vss en_bias bias_on bias_off lvlshift
xshift_div vcc vdig vss en_div div_on div_off lvlshift
xshift_out vcc vdig vss en_out out_on out_off lvlshift

* reference and gate lines
xbias vcc vss bias_on bias_off vg_div vg_out mirror_gate mirror_gate vg_div vg_out bias

* signal path
xinbuf vcc vss inp inn clock0_p clock0_n vg_div div_on div_off inbuf
xdiv1 vcc vss clock0_p clock0_n clock1_p clock1_n vg_div div_on div_off ecl_div2
xdiv2 vcc vss clock1_p clock1_n clock2_p clock2_n vg_div div_on div_off ecl_div2
xoutbuf vcc vss clock2_p clock2_n outp outn vg_div vg_out out_on out_off bias_on outbuf

.ends misard
