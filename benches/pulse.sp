* berlux lidar returns from power-up

.include ../circuits/berlux.spice
.include photodiode.spice
.param vdd=1.2
.param gain=0
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vgain gain_drive 0 pwl(0 0 10u {gain*vdd})

* Step 100 uA of ambient light on at 12 us, then two 10 uA returns of 5 ns at 20 and 20.5 us
Iph 0 junction pwl(0 0 12u 0 12.0002u 100u
+ 20u 100u 20.0002u 110u 20.005u 110u 20.0052u 100u
+ 20.5u 100u 20.5002u 110u 20.505u 110u 20.5052u 100u)

* time marks every 0.5 ns across each return
* Their corners hold the steps short where the returns are measured, so the settling before them can take long steps.
Vmarks marks 0 pwl(0 0 19.9960u 0 19.9965u 1m 19.9970u 0 19.9975u 1m 19.9980u 0 19.9985u 1m 19.9990u 0
+ 19.9995u 1m 20.0000u 0 20.0005u 1m 20.0010u 0 20.0015u 1m 20.0020u 0 20.0025u 1m
+ 20.0030u 0 20.0035u 1m 20.0040u 0 20.0045u 1m 20.0050u 0 20.0055u 1m 20.0060u 0
+ 20.4960u 0 20.4965u 1m 20.4970u 0 20.4975u 1m 20.4980u 0 20.4985u 1m 20.4990u 0
+ 20.4995u 1m 20.5000u 0 20.5005u 1m 20.5010u 0 20.5015u 1m 20.5020u 0 20.5025u 1m
+ 20.5030u 0 20.5035u 1m 20.5040u 0 20.5045u 1m 20.5050u 0 20.5055u 1m 20.5060u 0)

* receiver with a sink ammeter, and its load
Xpd junction pd photodiode
Xdut pd outp outn vdd 0 gain tap tap rgate rgate sink berlux_open
Rgain gain_drive gain 1k
Cgain gain 0 0.2p
Vsink pd sink dc 0
Rload outp outn 100
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p

.control
* Start every node at 0 V, with steps of at most 20 ns until the returns
tran 0.1n 20.6u 0 20n uic
let vdiff = v(outp) - v(outn)

* check the settled state before the first return
meas tran settled_v avg vdiff from=19u to=20u
meas tran sink_current avg i(vsink) from=19u to=20u
echo "pulse: settled differential output $&settled_v V, sink current $&sink_current A"

* step of each return, averaged over its last 2 ns
meas tran before_first avg vdiff from=19.998u to=20u
meas tran top_first avg vdiff from=20.003u to=20.005u
meas tran before_second avg vdiff from=20.498u to=20.5u
meas tran top_second avg vdiff from=20.503u to=20.505u
let step_first = top_first - before_first
let step_second = top_second - before_second

* A loop that never settled, or a return of the wrong sign, fails the figure
if abs(settled_v) < 0.02 & abs(sink_current / 100u - 1) < 0.05 & step_first > 0 & step_second > 0
  let zt_dbohm = 20 * log10(step_first / 10u)
  print zt_dbohm
  let zt_dbohm = 20 * log10(step_second / 10u)
  print zt_dbohm
else
  echo "pulse: the receiver did not settle with its sink at 100 uA and its output at zero, or a return stepped the wrong way"
  echo "zt_dbohm = failed"
end
.endc
.end
