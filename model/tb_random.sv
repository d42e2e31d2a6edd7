`timescale 1ns / 1ps
// tb_random: a long random read/write sequence on una_sram_model against a reference memory.
//
// Every word is first written (the reset writes, from the same random stream); then N_CYCLES
// cycles each pick wr_en, the address and the data from $urandom with the fixed seed SEED. A
// read compares dout, sampled 100 ns before clk falls, with the reference. Stimulus as in
// tb_una_sram (200 kHz, inputs 1.25 us after clk falls). Prints random_bit_errors, the cycles,
// reads and writes; fails ($fatal) on any bit error or X/Z on dout.
// The model's parameters are top-level parameters, as in tb_una_sram (placeholder defaults).
module tb_random #(
    parameter real VDD_V       = 0.50,
    parameter real C_BL_FF     = 30.0,
    parameter real I_READ_NA   = 20.0,
    parameter real V_TRIP_V    = 0.35,
    parameter real T_WL_NS     = 300.0,
    parameter real T_BUF_NS    = 100.0,
    parameter real T_WLW_NS    = 300.0,
    parameter real T_FLIP_NS   = 200.0,
    parameter real T_SETTLE_NS = 500.0,
    parameter real PERIOD_NS   = 5000.0,
    parameter integer N_CYCLES = 100000,
    parameter integer SEED     = 20261224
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

    logic [15:0] ref_mem [16];
    integer      bit_errors = 0, xz_bits = 0, cycles = 0, reads = 0, writes = 0;
    int unsigned seed = SEED;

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
        if (we) begin
            ref_mem[addr] = d;
            writes++;
        end else begin
            reads++;
            for (int i = 0; i < 16; i++) if (sample[i] !== ref_mem[addr][i]) bit_errors++;
        end
    endtask

    initial begin
        for (int w = 0; w < 16; w++) cycle(1'b1, w, $urandom(seed));
        for (int n = 0; n < N_CYCLES; n++) begin
            logic        we;
            logic [3:0]  addr;
            logic [15:0] d;
            we   = $urandom(seed);
            addr = $urandom(seed);
            d    = $urandom(seed);
            cycle(we, addr, d);
        end
        $display("random_seed = %0d", SEED);
        $display("random_cycles = %0d", cycles);
        $display("random_reads = %0d", reads);
        $display("random_writes = %0d", writes);
        $display("random_xz_bits = %0d", xz_bits);
        $display("random_bit_errors = %0d", bit_errors);
        if (bit_errors != 0 || xz_bits != 0) $fatal(1, "tb_random: FAIL");
        $finish(0);
    end
endmodule
