# Two-cycle paths between the 1 GHz registers of rx_logic
#
# Every register of these instances loads only on the divider's enable, one clk2g edge in two,
# so a path between two of them has two clk2g periods. The stock synthesis flattens the design
# and names each flop after its register (u_track.code[0][3]$_DFFE_PN0P_), so the dot in these
# patterns is part of the cell name, not a hierarchy divider. rx_decode keeps its 1 GHz
# registers under the word_ prefix. No register that loads on every clk2g edge may match.
# A pattern that selects no register is an error, because the paths would silently stay at one
# cycle.

set slow_patterns {
    u_regs.*
    u_prbs.*
    u_cal.*
    u_track.*
    u_seq.*
    u_decode.word_*
}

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
