noaquad cosim_offset: the sequencer, started at the offset read, drives the chain to its sample
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer_first0.vvp"]
.param first_tshort=1 first_tinj=0 first_tq=0 first_iq=0

* the offset row's 3 mV input-referred limit times the chain gain (2/pi)*8
.param window_low_mv=-15.28 window_high_mv=15.28
.param trapezoidal=0
.include $ROOT/benches/sequencer_cosim.spice
.end
