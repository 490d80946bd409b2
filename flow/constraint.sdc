# lane_logic constraints, ns and pF

# Clocks
# clk_word falls early. Its waveform holds the least high time of clk4, the lane's net for it, at
# half supply in the demux bench on the schematic over both divider skews, cut to the picosecond:
#   signoff sim signoff/wolim.toml demux --corner ss_hot   word_high_min_ns = 1.9612
#   signoff sim signoff/wolim.toml demux --corner ff_cold  word_high_min_ns = 1.9817
# An early fall launches dout and eout early, which is the hold case at the gearbox's clk_125
# registers. The largest high time goes into the max input delay of the words below.
create_clock -name clk_word -period 4.0 -waveform {0 1.961} [get_ports clk_word]
create_clock -name clk_ref -period 25.0 [get_ports clk_ref]

# The flow puts a buffer, clk_125_root, between the gearbox's divider register and the clock pins
# it drives (flow/clock_root.tcl), and clk_125 is created on the buffer's output, because a clock
# created on the register's own output is known to stop the clock tree builder. In the flow's first
# read, before the buffer is in, the register's output stands in.
set clk_125_pin [get_pins -quiet clk_125_root/X]
if {[llength $clk_125_pin] == 0} {
    set clk_125_pin [get_pins -of_objects [get_nets clk_125] -filter "direction == output"]
}
create_generated_clock -name clk_125 -source [get_ports clk_word] -divide_by 2 $clk_125_pin

# Every signal between clk_ref and the lane clocks passes a two-flop or a bus synchronizer.
set_clock_groups -name lane_and_ref -asynchronous -group [get_clocks {clk_word clk_125}] \
    -group [get_clocks clk_ref]

# The gearbox holds the earlier word only on the clk_word edges where clk_125 falls, so the held word
# that the clk_125 registers take changes again one clk_word period after their edge, not at it.
set_multicycle_path -hold 1 -from [get_cells u_gearbox.first_*] \
    -to [get_cells {u_gearbox.data* u_gearbox.edges*}]

# rst_word_n also resets clk_125 registers, the gearbox's data and edges registers and clk_125's
# reset synchronizer. Its release may land on a clk_125 edge, which is harmless, because everything after
# them stays in reset until rst_125_n releases two clk_125 edges later. Only their recovery is
# checked.
set_false_path -hold -from [get_cells u_reset_word.rst_sync_n*] -to [get_clocks clk_125]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Words from the demultiplexers
# dout and eout change after clk_word falls and are taken on its next rising edge, the earlier word of
# a pair by clk_word registers and the later one by the clk_125 registers behind the divider. The delays run
# from clk_word falling at our clk_word port to the earliest and latest change of any dout or eout
# pin, in the demux bench on the schematic (python3 -m wolim.benches.demux), whose divider runs
# 100 ps late and then 100 ps early, so the spread is wider than in the lane:
#   max  signoff sim signoff/wolim.toml demux --corner ss_hot   word_delay_max_ns = 0.736
#   min  signoff sim signoff/wolim.toml demux --corner ff_cold  word_delay_min_ns = 0.426
# The max also carries the largest high time of the same ss_hot run, word_high_max_ns = 1.9668, less
# the waveform's 1.961 ns, because a late fall is the setup case. From the unrounded figures,
# 0.7356 + 1.9668 - 1.961 = 0.7414, rounded up.
set words [get_ports {dout[*] eout[*]}]
set_input_delay -clock clk_word -clock_fall -max 0.742 $words
set_input_delay -clock clk_word -clock_fall -min 0.426 $words

# rst_n, scl and sda_in are asynchronous and pass synchronizers, so only their route to the first
# flop is bounded, by one clk_word period, and no hold is checked.
set asynchronous [get_ports {rst_n scl sda_in}]
set_max_delay -ignore_clock_latency 4.0 -from $asynchronous
set_false_path -hold -from $asynchronous

# Output delays on clk_125 count from its edge at clk_125_root. clk_125 itself leaves as the chip's
# word clock and takes no delay.

# Front-end codes into the CTLE, LA and offset DAC. Every count waits at least 4 updates after a
# code changes, so one clk_125 period is ample.
set front_end [get_ports {cal ctle[*] fb[*] os[*]}]
set_output_delay -clock clk_125 -max 0.0 $front_end
set_output_delay -clock clk_125 -min 0.0 $front_end

# Interpolator controls. Their delay after clk_125 adds to the CDR loop delay, so it is held to
# half a clk_125 period.
set interpolators [get_ports {sgnid sgnqd td[*] sgnie sgnqe te[*]}]
set_output_delay -clock clk_125 -max 4.0 $interpolators
set_output_delay -clock clk_125 -min 0.0 $interpolators

# Word and pattern for the chip, which takes them on the next edge of the clk_125 port and gets
# half of the period
set chip_words [get_ports {word[*] pattern[*]}]
set_output_delay -clock clk_125 -max 4.0 $chip_words
set_output_delay -clock clk_125 -min 0.0 $chip_words

# sda_oe, ready and error are levels on clk_ref for the SDA pad and the chip, half a period each
set status [get_ports {sda_oe ready error}]
set_output_delay -clock clk_ref -max 12.5 $status
set_output_delay -clock clk_ref -min 0.0 $status

# Drivers and loads
# The demux4 output flops end in a 0.3 um nmos and 0.5 um pmos inverter, about an sg13g2_inv_1. The
# divider's output stage and the chip's drivers are taken as an sg13g2_buf_4, and every output
# drives about 100 um of route (20 fF).
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $words
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_word clk_ref rst_n scl sda_in}]
set_load 0.02 [all_outputs]
