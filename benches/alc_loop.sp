* berlux cancellation loop margin

.include ../circuits/berlux.spice
.include photodiode.spice
.param vdd=1.2
.param gain=0
.param ambient=100e-6
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc {ambient}

* receiver with the cancellation loop cut at its sink, and its load
Xpd junction pd photodiode
Xdut pd outp outn vdd 0 gain tap tap rgate rgate sink berlux_open
Rgain gain_drive gain 1k
Cgain gain 0 0.2p
Rload outp outn 100
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p

* Tian probe: the sink returns, the photodiode node drives
Vsink pd sink dc 0 ac 0
Isink 0 sink dc 0 ac 0

.control
* Start far below the corner, where the signed return ratio is real
alter @vsink[acmag]=1
ac dec 20 1e-2 1e10
wrdata alc_v.txt v(sink) v(pd) i(vsink)
alter @vsink[acmag]=0
alter @isink[acmag]=1
ac dec 20 1e-2 1e10
wrdata alc_i.txt v(sink) v(pd) i(vsink)
.endc
.end
