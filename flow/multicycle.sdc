# Two-cycle paths between the 1 GHz registers of rx_logic
#
# Every register of these instances loads only on the divider's enable, one clk2g edge in two,
# so a path between two of them has two clk2g periods. The stock synthesis flattens the design
# and names each flop after its register (u_track.code[0][3]$_DFFE_PN0P_), so the dot in these
# patterns is part of the cell name, not a hierarchy divider. No register that loads on every
# clk2g edge may match.
#
# rx_decode's 1 GHz registers are word_low, word_mid, word_up, word_align and word_a_first, but
# the stock synthesis names the first four after the output ports they drive (low_word,
# mid_word, up_word, align), so both names are listed and the group must come to exactly its
# 52 flops. Any other pattern that selects no register is an error, because its paths would
# silently stay at one cycle.

set slow_patterns {
    u_regs.*
    u_prbs.*
    u_cal.*
    u_track.*
    u_seq.*
}
set decoder_patterns {
    u_decode.word_*
    u_decode.low_word*
    u_decode.mid_word*
    u_decode.up_word*
    u_decode.align*
}
set decoder_flops 52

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

set matched 0
foreach cell $register_cells {
    set name [get_full_name $cell]
    foreach pattern $decoder_patterns {
        if {[string match $pattern $name]} {
            lappend slow_registers $cell
            incr matched
            break
        }
    }
}
if {$matched != $decoder_flops} {
    error "multicycle.sdc: $matched decoder registers match, not $decoder_flops"
}

set_multicycle_path -setup 2 -from $slow_registers -to $slow_registers
set_multicycle_path -hold 1 -from $slow_registers -to $slow_registers
