* ------------------------------------------------------------------------------
* fixtures.spice           Piezo source model for the benches
* ------------------------------------------------------------------------------

* Sinusoidal current source at 80 Hz with 0.2 uF across it. The current is
* scaled by v(envelope) (1 running, 0 stopped); switch it only at the instants
* the benches choose. The 1 Gohm leaks stand for the element's insulation and
* set the common mode of the floating source, which otherwise stalls ngspice
* once the detector switches during a stop.
.subckt piezo plus minus envelope voc=4
.param frequency = 80
.param twopi     = 6.283185307
.param capacitance = 0.2u
.param ipeak = {twopi * frequency * capacitance * voc}
bsource minus plus i = {ipeak} * sin({twopi * frequency} * time) * v(envelope)
cpiezo  plus  minus {capacitance}
rleakp  plus  0     1g
rleakn  minus 0     1g
.ends piezo
