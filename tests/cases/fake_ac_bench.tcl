# stands in for the ac bench: a gain from the seed of its header, a failure at the seed
# in SPREAD_FAKE_FAIL, and a silent exit at the one in SPREAD_FAKE_SILENT
set channel [open $env(SIGNOFF_HEADER) r]
regexp -line {^\.option seed=(\d+)} [read $channel] -> seed
close $channel

# the samples running beside this one leave marks in the folder above
set marks [file join [file dirname $env(SIGNOFF_DIR)] running]
file mkdir $marks
close [open [file join $marks $seed] w]
after 200
set beside [llength [glob -directory $marks *]]
file delete [file join $marks $seed]

if {[info exists env(SPREAD_FAKE_FAIL)] && $seed == $env(SPREAD_FAKE_FAIL)} {
    puts stderr "ac: the loop sweep's .op lies 12.0 mV from the frame end, 10 mV at most, so no gain is given"
    exit 1
}
if {[info exists env(SPREAD_FAKE_SILENT)] && $seed == $env(SPREAD_FAKE_SILENT)} {
    puts "gain_db = 30"
    exit 3
}
puts "gain_db = [expr {30 + $seed / 10.0}]"
puts "gain_held_db = 60"
puts "ktc_vb1_uv = [expr {$seed % 2 ? 300 : -200}]"
puts "vb1_noise_uv = 5000"
puts "ktc_vb1_rms_uv = 250"
puts "ktc_vb2_uv = 4"
puts "vb2_noise_uv = 400"
puts "ktc_vb2_rms_uv = 4"
puts "running $beside threads $env(OMP_NUM_THREADS) seed $env(SIGNOFF_SEED)"
