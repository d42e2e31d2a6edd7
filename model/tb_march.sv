`timescale 1ns / 1ps
// tb_march: March C- on una_sram_model over every word, with address-unique data.
//
//   {up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)}
//
// 0 is the word's background D(w) = {w, ~w, 8'h5a} (w the 4-bit address) and 1 its inverse:
// every word's data differs, every bit sees both values, and no word's inverse equals another
// word's background, so a read of the wrong word shows. 16 x 10 = 160 cycles at 200 kHz, the
// stimulus of tb_una_sram (inputs 1.25 us after clk falls, dout sampled 100 ns before it falls).
// Prints march_bit_errors and march_cycles; fails ($fatal) on any bit error or X/Z read.
// The model's parameters are top-level parameters, as in tb_una_sram (placeholder defaults).
module tb_march #(
    parameter real VDD_V       = 0.50,
    parameter real C_BL_FF     = 30.0,
    parameter real I_READ_NA   = 20.0,
    parameter real V_TRIP_V    = 0.35,
    parameter real T_WL_NS     = 300.0,
    parameter real T_BUF_NS    = 100.0,
    parameter real T_WLW_NS    = 300.0,
    parameter real T_FLIP_NS   = 200.0,
    parameter real T_SETTLE_NS = 500.0,
    parameter real PERIOD_NS   = 5000.0
);
    localparam real T_IN_NS     = 1250.0;
    localparam real T_SAMPLE_NS = 100.0;

    logic        clk   = 1'b0;
    logic        wr_en = 1'b0;
    logic [3:0]  a     = 4'd0;
    logic [15:0] din   = 16'h0000;
    logic [2:0]  trim  = 3'd4;
    wire  [15:0] dout;

    una_sram_model #(
        .VDD_V(VDD_V), .C_BL_FF(C_BL_FF), .I_READ_NA(I_READ_NA), .V_TRIP_V(V_TRIP_V),
        .T_WL_NS(T_WL_NS), .T_BUF_NS(T_BUF_NS), .T_WLW_NS(T_WLW_NS), .T_FLIP_NS(T_FLIP_NS),
        .T_SETTLE_NS(T_SETTLE_NS)
    ) dut (
        .clk(clk), .wr_en(wr_en), .a(a), .din(din), .trim(trim), .dout(dout)
    );

    integer bit_errors = 0, xz_bits = 0, cycles = 0, reads = 0, writes = 0;

    function automatic logic [15:0] background(input integer w, input bit inv);
        logic [3:0] n;
        n = w;
        background = inv ? ~{n, ~n, 8'h5a} : {n, ~n, 8'h5a};
    endfunction

    // One period from a falling clk; a read compares dout with want at the sample.
    task automatic cycle(input logic we, input logic [3:0] addr, input logic [15:0] d);
        logic [15:0] sample;
        #(T_IN_NS);
        wr_en = we; a = addr; din = d;
        #(PERIOD_NS / 2.0 - T_IN_NS);
        clk = 1'b1;
        #(PERIOD_NS / 2.0 - T_SAMPLE_NS);
        sample = dout;
        #(T_SAMPLE_NS);
        clk = 1'b0;
        cycles++;
        for (int i = 0; i < 16; i++) if (sample[i] !== 1'b0 && sample[i] !== 1'b1) xz_bits++;
        if (we) writes++;
        else begin
            reads++;
            for (int i = 0; i < 16; i++) if (sample[i] !== d[i]) bit_errors++;
        end
    endtask

    task automatic wr(input integer w, input bit v);  cycle(1'b1, w, background(w, v)); endtask
    task automatic rd(input integer w, input bit v);  cycle(1'b0, w, background(w, v)); endtask

    initial begin
        for (int w = 0;  w < 16;  w++) wr(w, 0);                // up(w0)
        for (int w = 0;  w < 16;  w++) begin rd(w, 0); wr(w, 1); end  // up(r0,w1)
        for (int w = 0;  w < 16;  w++) begin rd(w, 1); wr(w, 0); end  // up(r1,w0)
        for (int w = 15; w >= 0;  w--) begin rd(w, 0); wr(w, 1); end  // down(r0,w1)
        for (int w = 15; w >= 0;  w--) begin rd(w, 1); wr(w, 0); end  // down(r1,w0)
        for (int w = 0;  w < 16;  w++) rd(w, 0);                // up(r0)

        $display("march_cycles = %0d", cycles);
        $display("march_reads = %0d", reads);
        $display("march_writes = %0d", writes);
        $display("march_xz_bits = %0d", xz_bits);
        $display("march_bit_errors = %0d", bit_errors);
        if (bit_errors != 0 || xz_bits != 0) $fatal(1, "tb_march: FAIL");
        $finish(0);
    end
endmodule
