* berlux supply current by block

* The receiver of receiver.spice on its own supply, and beside it the receiver of circuits/berlux.spice rebuilt
* with a zero-volt source in each block's supply. The drawn core has one supply pin, so the main TIA, the replica
* and the post-amplifier read as one line.
.include receiver.spice

.subckt split_receiver pd outp outn vss gain vsupply
Vcore vsupply vcore 0
Vbuffer vsupply vbuffer 0
Valc vsupply valc 0
Vdecoder vsupply vdecoder 0
Vbias vsupply vbias 0
Xcoil pd tap gate tcoil
Xcore gate tap rgate rgate post_p post_n vcore vss ib_tia ib_rep ib_pa high core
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
.param ambient=0
Vsupply vdd 0 {vdd}
Vgain gain_drive 0 {gain*vdd}
Iph 0 junction dc {ambient}

* split receiver, with the photodiode, pin and load of receiver.spice
Vsplit split_vdd 0 {vdd}
Isplit 0 split_junction dc {ambient}
Xsplit_pd split_junction split_pd photodiode
Xsplit split_pd split_outp split_outn 0 split_gain split_vdd split_receiver
Rsplit_gain gain_drive split_gain 1k
Csplit_gain split_gain 0 0.2p
Rsplit_load split_outp split_outn 100
Csplit_loadp split_outp 0 0.2p
Csplit_loadn split_outn 0 0.2p

.control
save vdd i(vsupply) i(v.xsplit.vcore) i(v.xsplit.vbuffer) i(v.xsplit.valc) i(v.xsplit.vdecoder) i(v.xsplit.vbias)
tran 1n 2u

* mean current of each block's supply over the last 0.5 us, in uA
foreach block core buffer alc decoder bias
  let block_ua = i(v.xsplit.v{$block}) * 1e6
  meas tran {$block}_ua avg block_ua from=1.5u to=2u
end
let sum_ua = core_ua + buffer_ua + alc_ua + decoder_ua + bias_ua
print sum_ua

* receiver's own supply
let receiver_ua = -i(vsupply) * 1e6
let receiver_mw = -v(vdd) * i(vsupply) * 1e3
meas tran total_ua avg receiver_ua from=1.5u to=2u
meas tran power_mw avg receiver_mw from=1.5u to=2u
.endc
.end
