* berlux receiver

.subckt berlux pd outp outn vdd vss gain
Xopen pd outp outn vdd vss gain tap tap rgate rgate pd berlux_open
.ends berlux

* The receiver with its three loops cut open, for the loop probes of the testbenches
.subckt berlux_open pd outp outn vdd vss gain tap fb rgate rfb sink
Xcoil pd tap gate tcoil
Xcore gate fb rgate rfb post_p post_n vdd vss ib_tia ib_rep ib_pa high core
Xbuffer post_p post_n outp outn vdd vss ib_buf buffer
Xalc outp outn sink vdd vss ib_alc high alc
Xdecoder gain high vdd vss decoder
Xbias vdd vss ib_tia ib_rep ib_pa ib_buf ib_alc bias

* wire loads, estimated
Cw_gate gate vss 5f
Cw_tap tap vss 10f
Cw_post_p post_p vss 20f
Cw_post_n post_n vss 20f
Cw_sink sink vss 20f
Cw_outp outp vss 30f
Cw_outn outn vss 30f
.ends berlux_open

.include tcoil.spice
.include core.spice
.include buffer.spice
.include alc.spice
.include bias.spice
.include decoder.spice
