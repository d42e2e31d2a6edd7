`timescale 1ns / 1ps
// una_model_write: timing and validity of the assisted write (una_predec's write phase, una_wdrv,
// una_hdbias, the written cell). Times in ns.
//
//   t_write = T_WLW_NS + T_FLIP_NS
//     T_WLW_NS   clk 50% to WL 50% in a write (una_predec, write phase)
//     T_FLIP_NS  WL 50% to the written cell's Q/QB crossing on the assisted rails
//
// The cell flips t_write after clk rises only if clk is still high then: wl_flip is clk & wr_en
// through an inertial delay of t_write on its rise and none on its fall, so a clk-high phase
// shorter than t_write never raises it (una_model_check then makes the word X).
//
// T_FLIP_NS is measured on settled assist levels (hd_bias at its level). The generator runs from
// wr_en, which is stable T_SETUP_NS before clk rises, and the cell flips t_write after clk rises,
// so the levels have settled at the flip when
//
//   T_SETTLE_NS <= T_SETUP_NS + T_WLW_NS + T_FLIP_NS
//
// (T_SETTLE_NS: hd_bias within 10 mV of its final level after gen_en rises, from a cold
// generator: una_hdbias's block bench). The model does not change the write on that condition:
// a level still moving by more than 10 mV changes the flip time, not the data, and the
// transistors' own row (generator_startup) holds the settling. The condition is the output
// `settled`, which the testbench prints as a margin.
module una_model_write #(
    parameter real T_WLW_NS    = 300.0,   // placeholder, no measured meaning
    parameter real T_FLIP_NS   = 200.0,   // placeholder, no measured meaning
    parameter real T_SETTLE_NS = 500.0,   // placeholder, no measured meaning
    parameter real T_SETUP_NS  = 1000.0   // input setup before clk rises (architecture: 1 us)
) (
    input  logic        clk,
    input  logic        wr_en,
    input  logic [15:0] din,
    output wire         wl_flip,  // the written cells have flipped (high until clk falls); a net,
                                  // driven with rise and fall delays
    output wire  [15:0] wd,       // the data the cells take
    output wire         settled   // the assist levels have settled when the cell flips
);
    localparam real T_WRITE_NS = T_WLW_NS + T_FLIP_NS;                 // t_write (ns)
    localparam bit  SETTLED    = (T_SETTLE_NS <= T_SETUP_NS + T_WRITE_NS); // levels ready at the flip

    // rises t_write after clk if clk is still high; falls with clk
    assign #(T_WRITE_NS, 0.0) wl_flip = clk & wr_en;

    assign wd = din;
    assign settled = SETTLED;
endmodule
