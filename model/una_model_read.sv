`timescale 1ns / 1ps
// una_model_read: timing of the read path (una_predec's WL, the bitline of una_column, una_colpre's
// high-trip inverter and dout driver). Times in ns.
//
//   t_read = T_WL_NS + t_bl + T_BUF_NS
//   t_bl   = C_BL_FF * (VDD_V - V_TRIP_V) / I_READ_NA        [fF * V / nA = us]
//     T_WL_NS    the WL's effective opening in a read: clk 50% to the time at which a WL stepped
//                to vdd would have drawn the charge the cell drew (the cell's current follows its
//                WL exponentially in subthreshold, so WL 50% opens little; una_predec block bench)
//     t_bl       the read cell's net current discharging the BL capacitance from vdd to the trip
//                point of the high-trip inverter
//     C_BL_FF    BL capacitance of the column (fF)
//     I_READ_NA  net read current (nA): the cell's read current less the leakage of the 15 off
//                TGs and the keeper's current
//     V_TRIP_V   trip point of the high-trip inverter (V)
//     T_BUF_NS   BL at the trip point to dout 50% (inverter and dout driver)
//
// A net read current that is not positive, or a trip point at or above vdd, never completes a
// read (t_bl is then T_NEVER_NS, longer than any clk-high phase).
//
// dout = Q follows the BL: clk low precharges the BL, so dout is 1. In a read, dout is X (the BL
// on its way) until t_read after clk rises, then the word; a read slower than the clk-high phase
// leaves dout X for the whole cycle. In a write the BL is driven to din and dout follows the
// written word from the flip on.
module una_model_read #(
    parameter real VDD_V     = 0.50,    // supply (V); placeholder, no measured meaning
    parameter real C_BL_FF   = 30.0,    // placeholder, no measured meaning
    parameter real I_READ_NA = 20.0,    // placeholder, no measured meaning
    parameter real V_TRIP_V  = 0.35,    // placeholder, no measured meaning
    parameter real T_WL_NS   = 300.0,   // placeholder, no measured meaning
    parameter real T_BUF_NS  = 100.0    // placeholder, no measured meaning
) (
    input  logic        clk,
    input  logic        wr_en,
    input  logic        wl_flip,  // from una_model_write: the written cells have flipped
    input  logic        rd_x,     // from una_model_check: this access is disturbed
    input  logic [15:0] q,        // Q of the addressed word
    output logic [15:0] dout
);
    localparam real T_NEVER_NS = 1.0e9;
    localparam real T_BL_NS    = (I_READ_NA > 0.0 && VDD_V > V_TRIP_V)
                               ? 1.0e3 * C_BL_FF * (VDD_V - V_TRIP_V) / I_READ_NA  // us -> ns
                               : T_NEVER_NS;
    localparam real T_READ_NS  = T_WL_NS + T_BL_NS + T_BUF_NS;

    wire bl_trip;  // a BL reading 0 has reached the trip point and dout has followed (a net: a
                   // continuous assignment with rise and fall delays drives a net)

    // rises t_read after clk in a read if clk is still high; falls with clk
    assign #(T_READ_NS, 0.0) bl_trip = clk & ~wr_en;

    always_comb
        if (!clk)                  dout = 16'hffff;   // precharge
        else if (rd_x)             dout = 16'hxxxx;   // disturbed access
        else if (bl_trip | wl_flip) dout = q;
        else                       dout = 16'hxxxx;   // access in progress
endmodule
