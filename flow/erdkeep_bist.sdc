# erdkeep_bist timing constraints, read by the OpenROAD flow (flow/config.mk) and by the slack
# judge (flow/judge.tcl). Times in ns, loads in pF (sky130_fd_sc_hd Liberty units).

set clk_period 20
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on-chip variation on cells and nets, early and late; the judge sets the same before it reads
# the slack, so the flow repairs against what is judged
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- the SRAM macro's side. ce, we, a and d are launched on the falling edge (DR-13) and taken by
# the macro at the next rising edge, so their output delays count against the rising edge: the
# macro's setup (max) and minus its hold (min) at its pins.
# Measured by the pin-timing benches (benches/pins_*.sp, tools/gen_pins.py; signoff sim
# signoff/erdkeep.toml pins_a, pins_d, pins_we, pins_ce at ss and ff, the array from its
# extraction): every pin wrote and read right with its edge 0.04 ns before the clock's and held
# 0.44 ns after it (the largest at ss; ff needs 0.02 and 0.20 ns; docs/datasheet.md, Pin timing).
set macro_setup_ns 0.04
set macro_hold_ns  0.44
# q: the macro's read access after the rising edge that starts the read, taken by the BIST at the
# following rising edge. Latest 3.0 ns (read_access at ss measured 2.9 ns); earliest 0.5 ns.
set macro_tacc_max_ns 3.0
set macro_tacc_min_ns 0.5
# wire and pin load of a macro input (estimate: the predecoder's and the input latch's gates plus
# ~100 um of wire)
set macro_pin_load_pf 0.010

set macro_in  [get_ports {ce we a[*] d[*]}]
set_output_delay -clock clk -max $macro_setup_ns           $macro_in
set_output_delay -clock clk -min [expr {-$macro_hold_ns}]   $macro_in
set_load $macro_pin_load_pf $macro_in

set_input_delay -clock clk -max $macro_tacc_max_ns [get_ports {q[*]}]
set_input_delay -clock clk -min $macro_tacc_min_ns [get_ports {q[*]}]

# ---- the microcontroller's side. start and rst_n come from the microcontroller's registers on the
# same clock (rst_n is asserted asynchronously and released by its reset synchroniser), so both keep
# an input delay: start is timed to the registers it sets, and rst_n's release gets recovery and
# removal checks. busy, done, fail and the fail word go to its registers: 20% of the period each
# way at most for the outside logic, and no hold beyond zero.
set mcu_io_ns 4.0
set mcu_min_ns 0.5
set_input_delay -clock clk -max $mcu_io_ns  [get_ports {start rst_n}]
set_input_delay -clock clk -min $mcu_min_ns [get_ports {start rst_n}]
set mcu_in [get_ports {busy done fail fail_addr[*] fail_bits[*]}]
set_output_delay -clock clk -max $mcu_io_ns $mcu_in
set_output_delay -clock clk -min 0.0        $mcu_in
set_load 0.005 $mcu_in

# inputs driven by a small kit buffer (the macro's and the microcontroller's output drivers are
# at least as strong)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {start rst_n q[*]}]
