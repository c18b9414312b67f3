* berlux power-up waveform

.include receiver.spice
.param vdd=1.2
.param gain=0
.param ambient=100e-6
.csparam light={ambient}
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vgain gain_drive 0 pwl(0 0 10u {gain*vdd})
Iph 0 junction dc {ambient}
.save v(outp) v(outn)

.control
* Start every node at 0 V, with the light on and then with none, as the ready bench does
foreach run light dark
  strcmp lit $run light
  if $lit = 0
    alter @iph[dc] = $&light
  else
    alter @iph[dc] = 0
  end

  * The 2 ns step sets the grid of linearize, as the bench runs
  tran 2n 18u 0 20n uic
  let vdiff = v(outp) - v(outn)
  meas tran level avg vdiff from=17u to=18u
  echo "ready_curve: $run run settled at $&level V"
  linearize vdiff
  if $lit = 0
    set light_plot = $curplot
  else
    set dark_plot = $curplot
  end
end

* write both runs on the 2 ns grid, the light run first
wrdata ready.txt {$light_plot}.vdiff {$dark_plot}.vdiff
.endc
.end
