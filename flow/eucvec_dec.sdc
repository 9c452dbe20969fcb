# eucvec_dec: timing constraints, read by the ORFS flow (flow/config.mk) and by the timing at each
# corner (flow/sta.tcl). Times in ns, loads in pF.
current_design eucvec_dec

# 100 MHz decoder clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
# jitter of the decoder clock on setup, a small allowance on hold
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on every cell and net delay: late paths 5 % slower, early paths 5 % faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs from the controller, launched by the same CLK edge. -max 2.0: a flip-flop's clock-to-Q at
# the slow corner (0.6 to 1.3 ns by type and load) plus the controller's output gates and the wire
# across the element, a fifth of the period. -min 0.1: the fastest launch, a sky130_fd_sc_hd flip-flop's clock-to-Q at
# the fast corner at light load (0.17 ns), less 0.07 ns for the controller's clock arriving early.
# Both count from the edge at the CLK pin; this block's own clock tree is timed inside.
set word_inputs [get_ports {PH[*] TM TSEL}]
set_input_delay -clock clk -max 2.0 $word_inputs
set_input_delay -clock clk -min 0.1 $word_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $word_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports RSTN]

# RSTN asserts at once, with no clock, and releases through the two-flop synchroniser (rst_meta,
# rstn_sync): it reaches only the synchroniser's asynchronous pins, and its release may fall
# anywhere against CLK by design (a release inside the recovery window resolves one edge later).
# No timing from the port is true, so it is a false path; the release that does need timing,
# rstn_sync into the output flip-flops' asynchronous pins, is timed as recovery and removal.
set_false_path -from [get_ports RSTN]

# Outputs into the analog core's DAC input inverters. The core's phase settles within 3.3 ns of
# the clock edge at every crossing (cross bench, settle_ns, drawn core, the RTL decoder switching at
# the edge), and the project holds it to 10 ns. -max 5.0 has the outputs valid within 4.75 ns of the
# edge (less the setup uncertainty), so the core has settled by about 8 ns, inside the period.
# -min 0.0: nothing downstream samples them. Load: an input inverter's gate (nfet 0.5/0.15 and
# pfet 1/0.15, about 3 fF) and about 100 um of wire to the core (about 17 fF).
set dac_outputs [get_ports {CI[*] CQ[*] EIP EIN EIT EQP EQN EQT}]
set_output_delay -clock clk -max 5.0 $dac_outputs
set_output_delay -clock clk -min 0.0 $dac_outputs
set_load 0.020 $dac_outputs
