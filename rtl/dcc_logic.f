// ---------------------------------------------------------------------------
// dcc_logic.f  Logic source files in compile order
// ---------------------------------------------------------------------------

rtl/dcc_pkg.sv
rtl/dcc_sync.sv
rtl/dcc_reset_sync.sv
rtl/dcc_encoder.sv
rtl/dcc_control.sv
rtl/dcc_regs.sv
rtl/dcc_clock_monitor.sv
rtl/dcc_logic.sv
