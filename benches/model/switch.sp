bidquadmixer model: one switch at its LO crossing bias
.include $SIGNOFF_HEADER

* one switch of the quad, its fingers as extracted
$SWITCH

* terminals at the crossing, drain current read by a noiseless CCVS in volts per amp
vgate gate 0 dc $GATE ac 0
vsource source 0 dc $SOURCE
vdrain supply 0 dc $DRAIN
vsense supply drain 0
hsense sense 0 vsense 1

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
op
let switch_current = i(vsense)
print switch_current
noise v(sense) vgate $SWEEP 1
* the sweep leaves its integrated plot current, and the densities are the plot before it
setplot previous
wrdata switch_sweep.dat all
destroy all
noise v(sense) vgate lin 1 $IF $IF 1
echo block switch_if
print all
echo block end
.endc
.end
