* berlux supply paths by block

* The receiver of circuits/berlux.spice with each block on its own supply, so that one block at a time takes the ripple
.include ../circuits/berlux.spice
.include photodiode.spice

.subckt split_receiver pd outp outn vss gain vmain vreplica vpostamp vbuffer valc vbias vdecoder
Xcoil pd tap gate tcoil
Xmain gate tap tia_out vmain vss ib_tia high tia
Xreplica rgate rgate reference vreplica vss ib_rep high replica
Xpostamp reference tia_out post_p post_n vpostamp vss ib_pa postamp
Xbuffer post_p post_n outp outn vbuffer vss ib_buf buffer
Xalc outp outn pd valc vss ib_alc high alc
Xdecoder gain high vdecoder vss decoder
Xbias vbias vss ib_tia ib_rep ib_pa ib_buf ib_alc bias

* wire loads of berlux_open
Cw_gate gate vss 5f
Cw_tap tap vss 10f
Cw_post_p post_p vss 20f
Cw_post_n post_n vss 20f
Cw_sink pd vss 20f
Cw_outp outp vss 30f
Cw_outn outn vss 30f
.ends split_receiver

.param vdd=1.2
.param gain=0
Vmain vmain 0 {vdd}
Vreplica vreplica 0 {vdd}
Vpostamp vpostamp 0 {vdd}
Vbuffer vbuffer 0 {vdd}
Valc valc 0 {vdd}
Vbias vbias 0 {vdd}
Vdecoder vdecoder 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc 0

* bench as receiver.spice, with the split receiver
Xpd junction pd photodiode
Xdut pd outp outn 0 gain vmain vreplica vpostamp vbuffer valc vbias vdecoder split_receiver
Rgain gain_drive gain 1k
Cgain gain 0 0.2p
Rload outp outn 100
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p

.control
* Ripple on one block's supply at a time, then on all of them. ngspice cannot compare strings, so the
* last pass counts its way to all.
set paths = ( main replica postamp buffer alc bias decoder )
let pass = 0
foreach path $paths all
  let pass = pass + 1
  foreach source $paths
    alter @v{$source}[acmag] = 0
    if pass = 8
      alter @v{$source}[acmag] = 1
    end
  end
  if pass < 8
    alter @v{$path}[acmag] = 1
  end
  ac dec 20 1e6 3e9

  * differential output per volt of ripple, in dB
  let out_db = vdb(outp, outn)
  meas ac {$path}_1mhz_db find out_db at=1e6
  meas ac {$path}_10mhz_db find out_db at=10e6
  meas ac {$path}_100mhz_db find out_db at=100e6
  meas ac {$path}_1ghz_db find out_db at=1e9
  destroy all
end
.endc
.end
