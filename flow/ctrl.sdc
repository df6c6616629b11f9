# times in ps and loads in fF, as the ASAP7 libraries give them
set period 4000

create_clock -name ref -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set tdc_inputs [get_ports {tdc_laps[*] tdc_sign tdc_done}]
set count_inputs [get_ports {fcnt[*]}]

# port delays count from the clock at the reset synchroniser's last flop, which stands for the arrival at every
# register of CTRL, because the bus master, the TDC and FCNT are clocked from ref behind a tree of their own
set reference [get_pins {reset_sync.stages\[1\]$_DFF_PN0_/CLK}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 10 [all_outputs]

# register bus, launched by the bus master's flops on the rising edge of ref
set_input_delay -clock ref -reference_pin $reference -max 1600 $bus_inputs
set_input_delay -clock ref -reference_pin $reference -min 0 $bus_inputs

# the TDC's capture flops take the result on ref falling and hold it to the next fall, so it is launched on
# the falling edge and has half a period to the rising edge that registers it
set_input_delay -clock ref -clock_fall -reference_pin $reference -max 200 $tdc_inputs
set_input_delay -clock ref -clock_fall -reference_pin $reference -min 0 $tdc_inputs

# FCNT stops counting once fcnt_en falls, which leaves CTRL on a rising edge, and the count is read on the
# next rising edge, so it is timed as launched on the rising edge with the counter's stop and ripple budgeted
set_input_delay -clock ref -reference_pin $reference -max 1500 $count_inputs
set_input_delay -clock ref -reference_pin $reference -min 0 $count_inputs

# rst_n is asynchronous and reaches only the reset synchroniser, whose two flops take up its release, so its
# own timing to their clear pins is not a path
set_input_delay -clock ref 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# outputs drive the DCO, TDC and FCNT code inputs and the bus read data
set_output_delay -clock ref -reference_pin $reference -max 1000 [all_outputs]
set_output_delay -clock ref -reference_pin $reference -min 0 [all_outputs]
