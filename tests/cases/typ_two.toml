include = "signoff/noaquad.limits.toml"

[library]
cells = ["bias", "testmode", "ota_if", "ota_lp", "ifgain", "gain_decoder", "mixer", "lodrv"]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "sequencer"
command = "make -s sequencer-check SEQUENCER_RTL=tests/cases/sequencer_garbled.sv LOGIC=build/tests/typ/garbled"
no_corners = "logic simulation of the sequencer around the real-number model"

[[bench]]
name = "sequencer_reset"
command = "make -s sequencer-reset"
no_corners = "logic simulation of the sequencer's reset"
