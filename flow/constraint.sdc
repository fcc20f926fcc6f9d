# ----------------------------------------------------------------------------
# constraint.sdc    slice logic timing, ps and fF
# ----------------------------------------------------------------------------

current_design dq_slice

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# clk2 comes from the same source as clk at twice its rate, and every other
# clk2 rising edge coincides with a clk rising edge, so the two are timed as
# one synchronous pair.

create_clock -name clk  -period 1000 [get_ports clk]
create_clock -name clk2 -period 500  [get_ports clk2]

set strobe_clocks {}
for {set pin 0} {$pin < 8} {incr pin} {
    create_clock -name rx_clk2_$pin -period 500 [get_ports "rx_clk2\[$pin\]"]
    lappend strobe_clocks rx_clk2_$pin
}

# Each pin's demux divides its own strobe after its own deskew line, so
# the eight strobe domains have no fixed phase to one another.
set strobe_groups {}
foreach clock $strobe_clocks { lappend strobe_groups -group $clock }
set_clock_groups -asynchronous {*}$strobe_groups

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Word clock to clk2
# ----------------------------------------------------------------------------
# tx_gearbox takes the word only at the clk2 edge that coincides with the
# next clk edge, so a word path into it has one whole word clock, and its
# hold check stays at the common edge. The toggle that marks that edge must
# still settle within one clk2 period.

set gearbox [get_cells {transmit.nibble* transmit.second*}]
set_multicycle_path 2 -setup -end -from [get_clocks clk] -to $gearbox
set_multicycle_path 1 -hold  -end -from [get_clocks clk] -to $gearbox
set_multicycle_path 1 -setup -end -from [get_cells transmit.word_toggle*] -to $gearbox
set_multicycle_path 0 -hold  -end -from [get_cells transmit.word_toggle*] -to $gearbox

# ----------------------------------------------------------------------------
# Strobe domains to the word clock
# ----------------------------------------------------------------------------
# rx_fifo reads its memory straight into the clk domain, and training sets
# the read at least 250 ps after the write, so every path out of a strobe
# domain must settle within 250 ps of its rx_clk2 edge. Clock latencies stay
# in, because the 250 ps counts between the edges at the pins. Hold does not
# apply, since the read offset keeps the next write away from the entry read.

foreach clock $strobe_clocks {
    set_max_delay 250 -from [get_clocks $clock] -to [get_clocks {clk clk2}]
    set_false_path -hold -from [get_clocks $clock] -to [get_clocks {clk clk2}]
}

# ----------------------------------------------------------------------------
# Receive nibbles
# ----------------------------------------------------------------------------
# The demux changes q half a strobe period after the rx_clk2 edge that the
# gearbox uses and holds it valid at least 150 ps before the next one.

for {set pin 0} {$pin < 8} {incr pin} {
    set nibble [get_ports "rx_q\[[expr {4 * $pin}]\] rx_q\[[expr {4 * $pin + 1}]\]
                           rx_q\[[expr {4 * $pin + 2}]\] rx_q\[[expr {4 * $pin + 3}]\]"]
    set_input_delay -max 350 -clock rx_clk2_$pin $nibble
    set_input_delay -min 150 -clock rx_clk2_$pin $nibble
}

# ----------------------------------------------------------------------------
# Serialiser hand-off
# ----------------------------------------------------------------------------
# The serialisers capture d[3:0] on ck0, which is in phase with clk2 at the
# slice's pin. d may change from 50 ps after a ck0 edge to 50 ps before the
# next, which is the 400 ps window of the serialiser. dqs_run feeds the
# strobe serialiser and shares the window.

set handoff [get_ports {tx_nibble[*] dqs_run}]
set_output_delay -max  50 -clock clk2 $handoff
set_output_delay -min -50 -clock clk2 $handoff

# ----------------------------------------------------------------------------
# Word-clock ports
# ----------------------------------------------------------------------------
# The controller launches and captures these on its own clk registers.

set core_inputs  [get_ports {tx_data[*] reg_address[*] reg_write reg_write_data[*]}]
set core_outputs [get_ports {rx_data[*] rx_valid reg_read_data[*]}]
set_input_delay  -max 200 -clock clk $core_inputs
set_input_delay  -min 50  -clock clk $core_inputs
set_output_delay -max 200 -clock clk $core_outputs
set_output_delay -min 0   -clock clk $core_outputs

# The ZQ comparator decides on the zq_clk pulse of the previous word clock
# and may reset on the falling zq_clk launched by the edge that reads it,
# so zq_out gets half a word clock and no hold credit.
set_input_delay -max 500 -clock clk [get_ports zq_out]
set_input_delay -min 0   -clock clk [get_ports zq_out]

# ----------------------------------------------------------------------------
# Reset and static controls
# ----------------------------------------------------------------------------
# rst_n only reaches the reset synchronisers, whose release is retimed in
# every domain.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 1000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The analog controls change only while training, and the logic waits whole
# word clocks before it relies on them, so they are bounded by one word clock
# with no hold check.
set controls [get_ports {drv_pu[*] drv_pd[*] drv_en term_en rx_en vref_code[*]
                         deskew_code[*] demux_reset zq_pu[*] zq_pd[*] zq_phase
                         zq_swap zq_clk}]
set_max_delay 1000 -to $controls
set_false_path -hold -to $controls

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

set_load 2 [all_outputs]
