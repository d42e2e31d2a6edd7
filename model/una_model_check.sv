`timescale 1ns / 1ps
// una_model_check: the macro's input timing check and the record of the words whose data is
// unknown. Times in ns.
//
// The macro has no latches: wr_en, a and din must be stable from T_SETUP_NS before clk rises to
// T_HOLD_NS after it falls (architecture: 1 us each, at the 50% points). The check stands where a
// specify block's $setuphold would; Icarus does not evaluate timing checks, so it is written out
// with $realtime. It is the one module of the model that is behavioural code rather than
// synthesisable style; a timing check has no hardware to synthesise, so under SYNTHESIS (defined
// by synthesis front ends such as read_slang) the module reports no violation and no unknown word.
//
// What a move of an input inside that window does (a is the address pin, a_cyc the address at
// the rising clk; the access "may write" when wr_en was 1 at the rising clk or is 1 now):
//   wr_en moves:                     words a_cyc and a unknown; dout X for the rest of the access
//   a moves, the access may write:   every word unknown (the static predecoder may pass through
//                                    any row's code while the write drivers drive the BLs)
//   a moves, a read:                 dout X for the rest of the access; no word is disturbed (a
//                                    read does not upset the cell)
//   din moves, the access may write: words a_cyc and a unknown
// In the hold window after a write, a move of a makes every word unknown and a move of wr_en or
// din makes word a_cyc unknown; after a read such a move has no effect (the WL is closing and
// the write drivers are off).
//
// A write that has not flipped the cell when clk falls (t_write longer than the clk-high phase)
// leaves its word unknown. A write that flips the cell with no violation in its window makes the
// word known again. unk starts X: at power-up no word is known.
module una_model_check #(
    parameter real T_SETUP_NS = 1000.0,
    parameter real T_HOLD_NS  = 1000.0
) (
    input  logic        clk,
    input  logic        wr_en,
    input  logic [3:0]  a,
    input  logic [15:0] din,
    input  logic        wl_flip,  // from una_model_write: the written cells have flipped
    output logic [15:0] unk,      // words whose data is unknown
    output logic        rd_x      // the access in progress is disturbed: dout X until clk falls
);
`ifdef SYNTHESIS
    assign unk  = 16'h0000;
    assign rd_x = 1'b0;
`else
    realtime t_we   = -1.0e30;  // last move of wr_en
    realtime t_a    = -1.0e30;  // last move of a
    realtime t_din  = -1.0e30;  // last move of din
    realtime t_fall = -1.0e30;  // last falling clk

    logic        clk_p, we_p, flip_p;  // values at the previous evaluation
    logic [3:0]  a_p;
    logic [15:0] din_p;

    logic        we_cyc;   // wr_en at the rising clk
    logic [3:0]  a_cyc;    // a at the rising clk
    logic        bad_cyc;  // a violation hit this access
    logic        flipped;  // the write of this access has flipped the cell

    // One move (or late input) of the access in progress.
    task automatic disturb(input bit m_we, input bit m_a, input bit m_din);
        bit may_write;
        may_write = (we_cyc === 1'b1) || (wr_en === 1'b1);
        if (m_we || m_a) rd_x = 1'b1;
        if (m_we || (m_din && may_write)) begin
            unk[a_cyc] = 1'b1;
            unk[a]     = 1'b1;
            bad_cyc    = 1'b1;
        end
        if (m_a && may_write) begin
            unk     = 16'hffff;
            bad_cyc = 1'b1;
        end
    endtask

    always @(clk, wr_en, a, din, wl_flip) begin : check
        realtime now;
        bit      m_we, m_a, m_din, rise, fall, flip;
        now   = $realtime;
        m_we  = (wr_en !== we_p);
        m_a   = (a !== a_p);
        m_din = (din !== din_p);
        rise  = (clk === 1'b1) && (clk_p !== 1'b1);
        fall  = (clk === 1'b0) && (clk_p === 1'b1);
        flip  = (wl_flip === 1'b1) && (flip_p !== 1'b1);
        if (m_we)  t_we  = now;
        if (m_a)   t_a   = now;
        if (m_din) t_din = now;

        if (rise) begin  // a new access: inputs that moved inside the setup window
            we_cyc  = wr_en;
            a_cyc   = a;
            bad_cyc = 1'b0;
            flipped = 1'b0;
            rd_x    = 1'b0;
            disturb(now - t_we < T_SETUP_NS, now - t_a < T_SETUP_NS, now - t_din < T_SETUP_NS);
        end else if (clk === 1'b1) begin  // inputs moving while clk is high
            disturb(m_we, m_a, m_din);
        end else if (now - t_fall < T_HOLD_NS && we_cyc === 1'b1) begin  // hold window of a write
            if (m_a) unk = 16'hffff;
            else if (m_we || m_din) unk[a_cyc] = 1'b1;
        end

        if (flip) begin
            flipped = 1'b1;
            if (!bad_cyc) unk[a_cyc] = 1'b0;
        end

        if (fall) begin
            t_fall = now;
            rd_x   = 1'b0;
            if (we_cyc === 1'b1 && !flipped) unk[a_cyc] = 1'b1;  // the write did not complete
        end

        clk_p  = clk;
        we_p   = wr_en;
        flip_p = wl_flip;
        a_p    = a;
        din_p  = din;
    end
`endif
endmodule
