Misard node listing for the stress benches

* read the netlists
.include build/netlist/lvlshift.spice
.include build/netlist/bias.spice
.include build/netlist/inbuf.spice
.include build/netlist/ecl_div2.spice
.include build/netlist/outbuf.spice
.include netlist/misard.spice

* place the macro with the port names of the stress decks
xdut inp inn outp outn en_bias en_div en_out vcc vdig 0 misard

* write the expanded netlist only
.control
listing e > nodes_listing.txt
quit
.endc

.end
