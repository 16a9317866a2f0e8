# Two-cycle paths between the 1 GHz registers of rx_logic

# The stock synthesis flattens the design and names each flop after its register
# (u_track.code[0][3]$_DFFE_PN0P_), so the dot in these patterns is part of the cell name, not a
# hierarchy divider. These instances hold only registers that load on the divider's enable, and
# rx_decode keeps its own under word_. No register that loads on every clk2g edge may match.
set slow_patterns {
    u_regs.*
    u_prbs.*
    u_cal.*
    u_track.*
    u_seq.*
    u_decode.word_*
}

# A pattern that selects no register would leave its paths at one cycle without a word, so it
# stops the constraints instead.
set slow_registers {}
set register_cells [all_registers -cells]
foreach pattern $slow_patterns {
    set matched 0
    foreach cell $register_cells {
        if {[string match $pattern [get_full_name $cell]]} {
            lappend slow_registers $cell
            incr matched
        }
    }
    if {$matched == 0} {
        error "multicycle.sdc: no register matches $pattern"
    }
}

set_multicycle_path -setup 2 -from $slow_registers -to $slow_registers
set_multicycle_path -hold 1 -from $slow_registers -to $slow_registers
