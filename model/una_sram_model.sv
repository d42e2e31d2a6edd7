`timescale 1ns / 1ps
// una_sram_model: real-number behavioural model of una-sram, the 256-bit (16 words x 16 bits)
// subthreshold SRAM macro. Its ports are the pins of the transistor subcircuit una_sram, in its
// order: clk wr_en a0..a3 din0..din15 trim0..trim2 dout0..dout15. The supply is the real
// parameter VDD_V and vss is implied: real-valued supply ports are awkward in Icarus Verilog.
// trim is a static pin with no effect here: the parameters are measured with the code held.
//
// Operation (times from the rising clk at its 50% point):
//   clk low            precharge: dout = 1 (the BL is precharged to vdd and dout = Q follows it)
//   clk high, wr_en 0  read:  dout = the addressed word from t_read (una_model_read)
//   clk high, wr_en 1  write: the word takes din at t_write (una_model_write), if clk is still
//                      high then; else the word is X
//   inputs inside the setup/hold window: una_model_check
//
// Every parameter is set by the caller from the block simulations of the same corner; the
// defaults are placeholders with no measured meaning. Times in ns.
//
// Synthesis: the modules are written in synthesisable style apart from una_model_check (a timing
// check). The two real-valued delays (t_read in una_model_read, t_write in una_model_write) carry
// the model's timing and have no hardware equivalent, so a synthesis front end stops at them:
// `read_slang` reports "unsynthesizable timing control" there, and `read_slang --ignore-timing`
// elaborates the hierarchy with no error or warning (make -C model parse). What such a netlist
// would be is not the macro, which is transistors; the model is for simulation.
module una_sram_model #(
    parameter real VDD_V       = 0.50,    // supply (V)
    parameter real C_BL_FF     = 30.0,    // BL capacitance (fF)
    parameter real I_READ_NA   = 20.0,    // net read current of the cell (nA)
    parameter real V_TRIP_V    = 0.35,    // trip point of the high-trip read inverter (V)
    parameter real T_WL_NS     = 300.0,   // clk 50% to the WL's effective opening, read (ns)
    parameter real T_BUF_NS    = 100.0,   // BL at the trip point to dout 50% (ns)
    parameter real T_WLW_NS    = 300.0,   // clk 50% to WL 50%, write (ns)
    parameter real T_FLIP_NS   = 200.0,   // WL 50% to the written cell's flip (ns)
    parameter real T_SETTLE_NS = 500.0,   // wr_en rising to hd_bias/hd_vdd settled (ns)
    parameter real T_SETUP_NS  = 1000.0,  // input setup before clk rises (ns)
    parameter real T_HOLD_NS   = 1000.0   // input hold after clk falls (ns)
) (
    input  logic        clk,
    input  logic        wr_en,
    input  logic [3:0]  a,
    input  logic [15:0] din,
    input  logic [2:0]  trim,
    output logic [15:0] dout
);
    wire         wl_flip;
    wire         settled;  // assist levels settled at the flip (reported by the testbench)
    logic        rd_x;
    logic [15:0] wd;
    logic [15:0] unk;
    logic [15:0] q;

    una_model_write #(
        .T_WLW_NS(T_WLW_NS), .T_FLIP_NS(T_FLIP_NS), .T_SETTLE_NS(T_SETTLE_NS),
        .T_SETUP_NS(T_SETUP_NS)
    ) u_write (
        .clk(clk), .wr_en(wr_en), .din(din), .wl_flip(wl_flip), .wd(wd), .settled(settled)
    );

    una_model_check #(
        .T_SETUP_NS(T_SETUP_NS), .T_HOLD_NS(T_HOLD_NS)
    ) u_check (
        .clk(clk), .wr_en(wr_en), .a(a), .din(din), .wl_flip(wl_flip), .unk(unk), .rd_x(rd_x)
    );

    una_model_array u_array (
        .wl_flip(wl_flip), .a(a), .wd(wd), .unk(unk), .q(q)
    );

    una_model_read #(
        .VDD_V(VDD_V), .C_BL_FF(C_BL_FF), .I_READ_NA(I_READ_NA), .V_TRIP_V(V_TRIP_V),
        .T_WL_NS(T_WL_NS), .T_BUF_NS(T_BUF_NS)
    ) u_read (
        .clk(clk), .wr_en(wr_en), .wl_flip(wl_flip), .rd_x(rd_x), .q(q), .dout(dout)
    );
endmodule
