set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

foreach corner {ss_100C_1v60 ff_n40C_1v95} {
    read_liberty $library/sky130_fd_sc_hd__$corner.lib
    read_verilog build/estimate/barley_core.v
    link_design barley_core

    create_clock -name clk_ref -period 8.0 [get_ports clk_ref]
    create_clock -name clk_div -period 4.0 [get_ports clk_div]
    set_clock_groups -asynchronous -group clk_ref -group clk_div
    set_input_delay 0 -clock clk_ref [delete_from_list [all_inputs] [get_ports {clk_ref clk_div}]]
    set_output_delay 0 -clock clk_ref [delete_from_list [all_outputs] [get_ports mod*]]
    set_output_delay 0 -clock clk_div [get_ports mod*]
    set_load 0.005 [all_outputs]

    puts "corner $corner"
    foreach clock {clk_ref clk_div} {
        set path [find_timing_paths -path_group $clock -path_delay max -group_path_count 1]
        set slack [get_property $path slack]
        set period [get_property [get_clocks $clock] period]
        puts [format "%s %s worst path %.3f ns, slack %.3f ns" $corner $clock [expr {$period - $slack}] $slack]
        report_checks -path_group $clock -path_delay max -format end -group_path_count 5
    }
    report_checks -path_delay min -format end -group_path_count 3
}
