`timescale 1ns / 1ps
// tb_una_sram: self-checking bench of una_sram_model at 200 kHz.
//
// Stimulus as in the transistor benches: clk low for the first half of each period, inputs
// changing T_IN_NS after clk falls, dout sampled T_SAMPLE_NS before clk falls. Every word is
// first written with the inverse checkerboard (the reset writes: afterwards nothing may be
// unknown); then the checkerboard is written to words 0..15 and read, its inverse written and
// read twice.
//
// Figures (the last three lines printed):
//   model_read_access_us  worst over the reads of clk rising to dout taking the read word (every
//                         word read has 0s, so this is the BL of a 0 reaching the trip point)
//   model_write_time_us   worst over the writes of clk rising to the addressed word taking din
//   model_bit_errors      read bits that differ from the written data (X counts)
// The bench fails ($fatal, non-zero exit of vvp) on any bit error, any X or Z on dout at a sample
// after the reset writes, a dout not precharged to 1 while clk is low, an access that does not
// complete while clk is high (its figure is then not printed), or a parameter out of range.
//
// The model's parameters are top-level parameters, set by the caller from the block simulations:
//   iverilog -g2012 -s tb_una_sram -P tb_una_sram.I_READ_NA=12.5 ...
// The defaults are placeholders with no measured meaning.
module tb_una_sram #(
    parameter real VDD_V       = 0.50,    // V      placeholder
    parameter real C_BL_FF     = 30.0,    // fF     placeholder
    parameter real I_READ_NA   = 20.0,    // nA     placeholder
    parameter real V_TRIP_V    = 0.35,    // V      placeholder
    parameter real T_WL_NS     = 300.0,   // ns     placeholder
    parameter real T_BUF_NS    = 100.0,   // ns     placeholder
    parameter real T_WLW_NS    = 300.0,   // ns     placeholder
    parameter real T_FLIP_NS   = 200.0,   // ns     placeholder
    parameter real T_SETTLE_NS = 500.0,   // ns     placeholder
    parameter real PERIOD_NS   = 5000.0   // ns     200 kHz
);
    localparam real T_IN_NS     = 1250.0;  // inputs change 1.25 us after clk falls
    localparam real T_SAMPLE_NS = 100.0;   // dout sampled 100 ns before clk falls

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

    logic [15:0] ref_mem [16];  // what each word must hold
    integer  bit_errors = 0;    // read bits that differ from ref_mem
    integer  xz_bits    = 0;    // X/Z bits of dout at the samples after the reset writes
    integer  pre_errors = 0;    // samples in precharge where dout is not all 1
    integer  slow_reads = 0, slow_writes = 0;  // accesses not complete while clk was high
    integer  reads = 0, writes = 0, cycles = 0;
    realtime read_access = 0.0, write_time = 0.0;  // worst figures (ns)
    bit      checking = 1'b0;

    function automatic integer n_wrong(input logic [15:0] got, input logic [15:0] want);
        n_wrong = 0;
        for (int i = 0; i < 16; i++) if (got[i] !== want[i]) n_wrong++;
    endfunction

    function automatic integer n_xz(input logic [15:0] v);
        n_xz = 0;
        for (int i = 0; i < 16; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n_xz++;
    endfunction

    function automatic logic [15:0] checkerboard(input integer w);
        checkerboard = w[0] ? 16'h5555 : 16'haaaa;
    endfunction

    // The access in flight: clk rising to dout (read) or the word (write) taking its data.
    bit          watch = 1'b0;
    bit          watch_we;
    logic [15:0] watch_want;
    realtime     t_rise, t_done;
    always @(dout, dut.q, watch)
        if (watch && (watch_we ? dut.q === watch_want : dout === watch_want)) begin
            t_done = $realtime - t_rise;
            watch  = 1'b0;
        end

    // One clock period, starting at a falling clk.
    task automatic cycle(input logic we, input logic [3:0] addr, input logic [15:0] data);
        logic [15:0] want, sample;
        bit          measure;
        want    = we ? data : ref_mem[addr];
        measure = checking && !(we && ref_mem[addr] === data);  // a write must change the word
        #(T_IN_NS);
        wr_en = we;
        a     = addr;
        din   = data;
        #(PERIOD_NS / 2.0 - T_IN_NS - T_SAMPLE_NS);
        if (checking && dout !== 16'hffff) pre_errors++;
        #(T_SAMPLE_NS);
        clk        = 1'b1;
        t_rise     = $realtime;
        t_done     = -1.0;
        watch_we   = we;
        watch_want = want;
        watch      = measure;
        #(PERIOD_NS / 2.0 - T_SAMPLE_NS);
        sample = dout;
        #(T_SAMPLE_NS);
        clk   = 1'b0;
        watch = 1'b0;
        cycles++;
        if (we) begin
            ref_mem[addr] = data;
            writes++;
        end else begin
            reads++;
            bit_errors += n_wrong(sample, want);
        end
        if (checking) xz_bits += n_xz(sample);
        if (measure) begin
            if (t_done < 0.0) begin
                if (we) slow_writes++; else slow_reads++;
            end else if (we) begin
                if (t_done > write_time) write_time = t_done;
            end else begin
                if (t_done > read_access) read_access = t_done;
            end
        end
    endtask

    initial begin : run
        bit fail;
        if (!(VDD_V > 0.0 && C_BL_FF > 0.0 && V_TRIP_V > 0.0 && V_TRIP_V < VDD_V &&
              T_WL_NS >= 0.0 && T_BUF_NS >= 0.0 && T_WLW_NS >= 0.0 && T_FLIP_NS >= 0.0 &&
              T_SETTLE_NS >= 0.0 && PERIOD_NS > 2.0 * (T_IN_NS + T_SAMPLE_NS)))
            $fatal(1, "tb_una_sram: parameter out of range (VDD_V %g C_BL_FF %g V_TRIP_V %g PERIOD_NS %g)",
                   VDD_V, C_BL_FF, V_TRIP_V, PERIOD_NS);
        $display("tb_una_sram: VDD_V %g C_BL_FF %g I_READ_NA %g V_TRIP_V %g T_WL_NS %g T_BUF_NS %g",
                 VDD_V, C_BL_FF, I_READ_NA, V_TRIP_V, T_WL_NS, T_BUF_NS);
        $display("tb_una_sram: T_WLW_NS %g T_FLIP_NS %g T_SETTLE_NS %g PERIOD_NS %g",
                 T_WLW_NS, T_FLIP_NS, T_SETTLE_NS, PERIOD_NS);

        for (int w = 0; w < 16; w++) cycle(1'b1, w, ~checkerboard(w));  // reset writes
        checking = 1'b1;
        for (int w = 0; w < 16; w++) cycle(1'b1, w, checkerboard(w));
        for (int w = 0; w < 16; w++) cycle(1'b0, w, 16'h0000);
        for (int w = 0; w < 16; w++) cycle(1'b1, w, ~checkerboard(w));
        for (int pass = 0; pass < 2; pass++)
            for (int w = 0; w < 16; w++) cycle(1'b0, w, 16'h0000);

        $display("tb_una_sram: %0d cycles (%0d reads, %0d writes); X/Z bits on dout %0d; precharge errors %0d; reads not complete %0d; writes not complete %0d",
                 cycles, reads, writes, xz_bits, pre_errors, slow_reads, slow_writes);
        if (slow_reads == 0) $display("model_read_access_us = %.6f", read_access / 1000.0);
        else $display("tb_una_sram: no read access figure: %0d reads did not complete while clk was high", slow_reads);
        if (slow_writes == 0) $display("model_write_time_us = %.6f", write_time / 1000.0);
        else $display("tb_una_sram: no write time figure: %0d writes did not complete while clk was high", slow_writes);
        $display("model_bit_errors = %0d", bit_errors);
        fail = bit_errors != 0 || xz_bits != 0 || pre_errors != 0 || slow_reads != 0 || slow_writes != 0;
        if (fail) $fatal(1, "tb_una_sram: FAIL");
        $finish(0);
    end
endmodule
