# Pair with an open row end

# Draw a pair from explicit rows through the package internals, because the pair
# generator refuses a row that does not start and end with a dummy.
proc draw_open_row {cell device rows} {
    set model [modmatch::check_device $device]
    set parsed [lmap row $rows {modmatch::pattern::parse $row}]
    set ports {DA DB GA GB S B}
    set command [list draw_open_row $cell $device $rows]
    set devices [modmatch::pattern::devices $parsed B]
    set netlist [modmatch::netlist_text $cell $ports $devices [dict get $model model] 2000 1000 $command]
    set symbol [modmatch::symbol_text $cell $ports $command]

    # draw 2 um by 1 um fingers with straps for 100 uA, as the reference pairs
    modmatch::draw::reset
    modmatch::draw::set_strip_current 200.0
    modmatch::draw_pair $parsed [dict get $model type] 2000 1000 1
    modmatch::emit $cell $ports $netlist $symbol
}
