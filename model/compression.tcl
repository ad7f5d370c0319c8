#!/usr/bin/env tclsh
# The transistor amplifier at typical, driven at the model's IP1dB

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts scratch.tcl]
cd $scratch::root
set out build/compression
file mkdir $out

# the model's IP1dB
scratch::simulate signoff/caurix.toml model typical 1 $out/model $out/model.log
set ip1db [scratch::value $out/model/spec/model/typical/command.log ip1db_dbm]

# the transistors at that drive
scratch::config $out/check.toml model/compression.tcl typical {[[bench]]
name = "compression"
deck = "benches/compression.sp"
minutes = 20

[[spec]]
name = "compression"
figure = "compression.compression_db"
min = 0
max = 2
unit = "dB"
about = "transistor gain compression at the model's IP1dB, 1 dB predicted"} \
    [dict create typical "params = {pin_dbm = $ip1db}"]

scratch::simulate $out/check.toml compression typical 1 $out/check $out/check.log
set run [scratch::run $out/check compression typical]
set compression [scratch::value $run/run.log compression_db]

set result [format "model IP1dB %.2f dBm at typical; transistor compression there %.2f dB, model 1 dB" $ip1db $compression]
set handle [open $out/result.txt w]
puts $handle $result
close $handle
puts $result
if {abs($compression - 1) > 1} {
    scratch::fail "the transistors compress by [format %.2f $compression] dB at the model's IP1dB, more than 1 dB from the model"
}
