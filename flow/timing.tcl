read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)

puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# earliest output move after the falling edge
set clock [get_clocks clk]
set falling [lindex [$clock waveform] 1]
set earliest {}
foreach port [get_ports {sel_top[*] sel_mid[*] sel_lsb[*]}] {
    set ends [find_timing_paths -path_delay min -fall_from $clock -to $port]
    if {[llength $ends] != 1} {
        error "no path from the falling edge of clk to [get_full_name $port]"
    }
    set delay [expr {([[lindex $ends 0] data_arrival_time] - $falling) * 1e9}]
    if {$earliest eq {} || $delay < $earliest} {
        set earliest $delay
    }
}
puts "earliest_output_ns = [format %.4f $earliest]"
