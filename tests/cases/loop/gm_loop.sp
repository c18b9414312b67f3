* Loop with a known return ratio

* Drive node a from node b, loaded on both sides
Gforward a 0 b 0 10m
Ra a 0 1k
Ca a 0 1p
Rb b 0 2k
Cb b 0 0.5p

* Break the loop with the probe
Vprobe b a dc 0 ac 0
Iprobe 0 a dc 0 ac 0

.control
set num_threads=1
alter @vprobe[acmag]=1
ac dec 20 1e6 1e10
wrdata v.txt v(a) v(b) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1e6 1e10
wrdata i.txt v(a) v(b) i(vprobe)
.endc
.end
