* berlux TIA loop margins

.include ../circuits/berlux.spice
.include photodiode.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0

* receiver with both TIA loops cut, and its load
Xpd junction pd photodiode
Xdut pd outp outn vdd 0 gain tap fb rgate rfb pd berlux_open
Rgain gain_drive gain 1k
Cgain gain 0 0.2p
Rload outp outn 100
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p

* Tian probes, return side first: Vprobe drive return, Iprobe into return
Vmain tap fb dc 0 ac 0
Imain 0 fb dc 0 ac 0
Vreplica rgate rfb dc 0 ac 0
Ireplica 0 rfb dc 0 ac 0

.control
* inject voltage, then current, into each loop
alter @vmain[acmag]=1
ac dec 40 1 5e10
wrdata main_v.txt v(fb) v(tap) i(vmain)
alter @vmain[acmag]=0
alter @imain[acmag]=1
ac dec 40 1 5e10
wrdata main_i.txt v(fb) v(tap) i(vmain)
alter @imain[acmag]=0
alter @vreplica[acmag]=1
ac dec 40 1 5e10
wrdata replica_v.txt v(rfb) v(rgate) i(vreplica)
alter @vreplica[acmag]=0
alter @ireplica[acmag]=1
ac dec 40 1 5e10
wrdata replica_i.txt v(rfb) v(rgate) i(vreplica)
.endc
.end
