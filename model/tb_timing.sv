`timescale 1ns / 1ps
// tb_timing: directed bench of the model's input timing check (una_model_check) and of a failed
// write. Each case moves an input inside the setup/hold window, or while clk is high, and reads
// back what the model documents: the affected word (or every word) X, the others kept.
// Fails ($fatal) on any case that reads otherwise; prints timing_cases_failed = N.
module tb_timing;
    localparam real PERIOD_NS   = 5000.0;
    localparam real T_SAMPLE_NS = 100.0;
    localparam logic [15:0] XW  = 16'hxxxx;

    logic        clk   = 1'b0;
    logic        wr_en = 1'b0;
    logic [3:0]  a     = 4'd0;
    logic [15:0] din   = 16'h0000;
    logic [2:0]  trim  = 3'd4;
    wire  [15:0] dout;

    una_sram_model dut (.clk(clk), .wr_en(wr_en), .a(a), .din(din), .trim(trim), .dout(dout));

    integer failed = 0, cases = 0;

    function automatic logic [15:0] data(input integer w);
        logic [3:0] n;
        n = w;
        data = {n, ~n, 8'h5a};
    endfunction

    // One period from a falling clk: wr_en and a take (we, addr) t_in after the fall and din takes
    // d t_din after it (t_in if t_din < 0); if t_move >= 0 the inputs take (we2, addr2, d2) t_move
    // after the fall (clk rises at PERIOD_NS / 2). If want_on, dout sampled T_SAMPLE_NS before
    // the fall must be want (X compared as X).
    task automatic cycle(input logic we, input logic [3:0] addr, input logic [15:0] d,
                         input real t_in, input bit want_on, input logic [15:0] want,
                         input string what, input real t_din = -1.0, input real t_move = -1.0,
                         input logic we2 = 1'b0, input logic [3:0] addr2 = 4'd0,
                         input logic [15:0] d2 = 16'h0000);
        realtime t0;
        t0 = $realtime;
        if (t_din < 0.0) t_din = t_in;
        if (t_din < t_in) begin
            #(t_din);        din = d;
            #(t_in - t_din); wr_en = we; a = addr;
        end else begin
            #(t_in);         wr_en = we; a = addr;
            #(t_din - t_in); din = d;
        end
        #(t0 + PERIOD_NS / 2.0 - $realtime);
        clk = 1'b1;
        if (t_move >= 0.0) begin
            #(t_move - PERIOD_NS / 2.0);
            wr_en = we2; a = addr2; din = d2;
        end
        #(t0 + PERIOD_NS - T_SAMPLE_NS - $realtime);
        if (want_on) begin
            cases++;
            if (dout !== want) begin
                failed++;
                $display("tb_timing: FAIL %s: dout %h, want %h", what, dout, want);
            end
        end
        #(T_SAMPLE_NS);
        clk = 1'b0;
    endtask

    task automatic reset_words();
        for (int w = 0; w < 16; w++) cycle(1'b1, w, data(w), 1250.0, 1'b0, XW, "reset");
    endtask

    initial begin
        reset_words();
        for (int w = 0; w < 16; w++) cycle(1'b0, w, 16'h0, 1250.0, 1'b1, data(w), "clean read");

        // din moves 0.5 us before clk rises in a write: that word X, the others kept
        cycle(1'b1, 4'd2, 16'h1234, 1250.0, 1'b0, XW, "", 2000.0);
        cycle(1'b0, 4'd2, 16'h0, 1250.0, 1'b1, XW, "din late in a write: word 2 X");
        cycle(1'b0, 4'd1, 16'h0, 1250.0, 1'b1, data(1), "din late in a write: word 1 kept");

        // din moves 0.5 us before clk rises in a read: no effect
        cycle(1'b0, 4'd3, 16'h1234, 1250.0, 1'b1, data(3), "din late in a read", 2000.0);

        // wr_en rises 0.5 us before clk rises (a unchanged): the word written X, the others kept
        cycle(1'b0, 4'd4, 16'h0, 1250.0, 1'b1, data(4), "read before wr_en late");
        cycle(1'b1, 4'd4, data(4), 2000.0, 1'b0, XW, "");
        cycle(1'b0, 4'd4, 16'h0, 1250.0, 1'b1, XW, "wr_en late: word 4 X");
        cycle(1'b0, 4'd5, 16'h0, 1250.0, 1'b1, data(5), "wr_en late: word 5 kept");

        // a moves while clk is high in a read: dout X; no word disturbed
        cycle(1'b0, 4'd1, 16'h0, 1250.0, 1'b1, XW, "a moves in a read: dout X", -1.0, 3000.0,
              1'b0, 4'd6);
        cycle(1'b0, 4'd1, 16'h0, 1250.0, 1'b1, data(1), "a moved in a read: word 1 kept");
        cycle(1'b0, 4'd6, 16'h0, 1250.0, 1'b1, data(6), "a moved in a read: word 6 kept");

        // inputs move 0.5 us after a read's falling clk: no effect
        cycle(1'b0, 4'd7, 16'h0, 500.0, 1'b1, data(7), "hold after a read");

        // wr_en and din move 0.5 us after a write's falling clk (a unchanged): that word X
        cycle(1'b1, 4'd8, ~data(8), 1250.0, 1'b0, XW, "");
        cycle(1'b0, 4'd8, 16'h0, 500.0, 1'b1, XW, "hold after a write: word 8 X");
        cycle(1'b0, 4'd9, 16'h0, 1250.0, 1'b1, data(9), "hold after a write: word 9 kept");

        // a moves 0.5 us before clk rises in a write: every word X
        cycle(1'b1, 4'd10, data(10), 1250.0, 1'b0, XW, "");
        cycle(1'b1, 4'd11, data(10), 2000.0, 1'b0, XW, "");
        cycle(1'b0, 4'd0, 16'h0, 1250.0, 1'b1, XW, "a late in a write: word 0 X");
        cycle(1'b0, 4'd15, 16'h0, 1250.0, 1'b1, XW, "a late in a write: word 15 X");

        // din moves while clk is high in a write: that word X, the others kept
        reset_words();
        cycle(1'b1, 4'd3, ~data(3), 1250.0, 1'b0, XW, "", -1.0, 3000.0, 1'b1, 4'd3, data(3));
        cycle(1'b0, 4'd3, 16'h0, 1250.0, 1'b1, XW, "din moves in a write: word 3 X");
        cycle(1'b0, 4'd12, 16'h0, 1250.0, 1'b1, data(12), "din moves in a write: word 12 kept");

        // a moves while clk is high in a write: every word X
        cycle(1'b1, 4'd13, ~data(13), 1250.0, 1'b0, XW, "", -1.0, 3000.0, 1'b1, 4'd14, ~data(13));
        cycle(1'b0, 4'd12, 16'h0, 1250.0, 1'b1, XW, "a moves in a write: word 12 X");

        // clean writes make every word known again
        reset_words();
        for (int w = 0; w < 16; w++) cycle(1'b0, w, 16'h0, 1250.0, 1'b1, data(w), "rewritten");

        $display("timing_cases = %0d", cases);
        $display("timing_cases_failed = %0d", failed);
        if (failed != 0) $fatal(1, "tb_timing: FAIL");
        $finish(0);
    end
endmodule
