# Root of the clk_125 tree
# The gearbox's divider register drives the clock pins of the clk_125 registers, its own toggle,
# the word pairing and the clk_125 port. We leave it with two loads: clk_125_data, which drives the
# port and the logic, and clk_125_root, which drives the clock pins and on whose output the SDC
# creates clk_125. The SDC is then read again to find the buffer.
set register_clocks [get_pins -of_objects [get_nets clk_125] \
    -filter "direction == input && is_register_clock == 1"]
if {[llength $register_clocks] == 0} {
    error "no register clock pin on clk_125"
}

# insert_buffer crashes without a name and makes the one it is given unique (clk_125_data1), so
# each buffer is named once more. The clock tree builder skips a net that a buffer of the
# resizer's own drives (CTS-0105), so both buffers count as netlist cells.
proc named_buffer {buffer name} {
    set instance [sta::sta_to_db_inst $buffer]
    $instance rename $name
    $instance setSourceType NETLIST
}

named_buffer [insert_buffer -net clk_125 -buffer_cell sg13g2_buf_4 -buffer_name clk_125_data] \
    clk_125_data
set divider [[[[ord::get_db_block] findInst clk_125_data] findITerm A] getNet]
$divider rename clk_125_divider
foreach pin $register_clocks {
    set iterm [sta::sta_to_db_pin $pin]
    $iterm disconnect
    $iterm connect $divider
}
named_buffer [insert_buffer -net clk_125_divider -load_pins $register_clocks -buffer_cell sg13g2_buf_8 \
    -buffer_name clk_125_root] clk_125_root

# Both buffers and the register's own net stay as they are. The placer's buffer removal and the
# resizer would otherwise rebuild them and put their buffers into clk_125's source path.
set_dont_touch [get_cells {clk_125_root clk_125_data}]
set_dont_touch [get_nets clk_125_divider]
read_sdc $::env(SDC_FILE)
