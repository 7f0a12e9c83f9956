source [file join [file dirname [info script]] .. scripts timestep.tcl]
source [file join [file dirname [info script]] harness.tcl]

cd [file join [file dirname [info script]] ..]
set cases tests/cases/timestep

check step_in_deck {[built_step $cases/plain.sp] eq "20n"}
check step_included {[built_step $cases/included.sp] eq "10n"}
check tolerance_included {[deck_param $cases/included.sp reltol_run] eq "1e-3"}
check tolerance_absent {[deck_param $cases/plain.sp reltol_run] eq ""}
fails step_twice {built_step $cases/twice.sp} "*more than one line*"
fails step_none {built_step $cases/none.sp} "*needs exactly one line*"
fails deck_missing {built_step $cases/no_such.sp} "*no file*"
check config_tolerance {[config_reltol $cases/options.toml] eq "1e-4"}
fails config_no_tolerance {config_reltol $cases/no_reltol.toml} "*sets no reltol*"

finish timestep
