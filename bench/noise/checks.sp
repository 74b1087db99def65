Kit resistor and npn13G2 noise in .noise

* read the models
.include $SIGNOFF_HEADER

* feed one rppd of the divider's load size from a noiseless current source
ires 0 resistor dc 1u ac 1
xres resistor 0 0 rppd w=2e-6 l=0.9e-6 m=1 b=0

* bias one npn13G2 from a stiff base source and sense its collector current
vbase base 0 dc 0.75 ac 1
vsupply supply 0 1.5
vsense supply collector 0
xnpn collector base 0 0 npn13G2 Nx=2
hsense sense 0 vsense 1

* run and write the results
.control
set num_threads=1
op
write checks_op.raw
noise v(resistor) ires dec 10 1e6 1e9 1
setplot noise1
write checks_resistor.raw
noise v(sense) vbase dec 10 1e6 1e9 1
setplot noise3
write checks_npn.raw
.endc

.end
